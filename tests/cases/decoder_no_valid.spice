* decoder with no VALID pulse

.include benches/decoder.spice

v9 d9 0 0
v8 d8 0 1.8
v7 d7 0 0
v6 d6 0 0
v5 d5 0 1.8
v4 d4 0 0
v3 d3 0 1.8
v2 d2 0 1.8
v1 d1 0 0
v0 d0 0 0
vvalid valid 0 0
xdecoder d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 code code_decoder

.control
set num_threads=1
tran 10n 5u
meas tran first find v(code) when v(valid)=0.9 rise=1
echo "CODES $&first"
.endc
.end
