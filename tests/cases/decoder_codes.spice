* decoder with known codes

.include benches/decoder.spice

* +300 (0100101100), then -77 (1110110011), then -512, then +511
v9 d9 0 pwl(0 0 5u 0 5.01u 1.8 10u 1.8 15u 1.8 15.01u 0)
v8 d8 0 pwl(0 1.8 10u 1.8 10.01u 0 15u 0 15.01u 1.8)
v7 d7 0 pwl(0 0 5u 0 5.01u 1.8 10u 1.8 10.01u 0 15u 0 15.01u 1.8)
v6 d6 0 pwl(0 0 15u 0 15.01u 1.8)
v5 d5 0 pwl(0 1.8 10u 1.8 10.01u 0 15u 0 15.01u 1.8)
v4 d4 0 pwl(0 0 5u 0 5.01u 1.8 10u 1.8 10.01u 0 15u 0 15.01u 1.8)
v3 d3 0 pwl(0 1.8 5u 1.8 5.01u 0 15u 0 15.01u 1.8)
v2 d2 0 pwl(0 1.8 5u 1.8 5.01u 0 15u 0 15.01u 1.8)
v1 d1 0 pwl(0 0 5u 0 5.01u 1.8 10u 1.8 10.01u 0 15u 0 15.01u 1.8)
v0 d0 0 pwl(0 0 5u 0 5.01u 1.8 10u 1.8 10.01u 0 15u 0 15.01u 1.8)
vvalid valid 0 pulse(0 1.8 3u 1n 1n 0.5u 5u)
xdecoder d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 code code_decoder

.control
set num_threads=1
tran 10n 20u
meas tran first find v(code) when v(valid)=0.9 rise=1
meas tran second find v(code) when v(valid)=0.9 rise=2
meas tran third find v(code) when v(valid)=0.9 rise=3
meas tran fourth find v(code) when v(valid)=0.9 rise=4
echo "CODES $&first $&second $&third $&fourth"
.endc
.end
