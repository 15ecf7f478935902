* channel codes and VALID pulses

.param code_first=266 code_second=-254 code_before=7 code_third=-250
.param valid_first=80u valid_second=150u valid_second_level=1
* A third VALID, after the field and inject benches' runs end, for the overload bench
.param valid_third=220u valid_third_level=1
.param idd_stand_in=0.5m

* code steps 1 us ahead of each VALID rise and holds until the next
vcode code 0 pwl(0 {code_before} {valid_first - 1u} {code_before} {valid_first - 1u + 10n} {code_first}
+ {valid_second - 1u} {code_first} {valid_second - 1u + 10n} {code_second}
+ {valid_third - 1u} {code_second} {valid_third - 1u + 10n} {code_third})
rcode code 0 1meg

* VALID pulses of 0.5 us with 2 ns edges
vvalid valid 0 pwl(0 0 {valid_first} 0 {valid_first + 2n} {vdd} {valid_first + 0.5u} {vdd} {valid_first + 0.5u + 2n} 0
+ {valid_second} 0 {valid_second + 2n} {vdd * valid_second_level} {valid_second + 0.5u} {vdd * valid_second_level}
+ {valid_second + 0.5u + 2n} 0
+ {valid_third} 0 {valid_third + 2n} {vdd * valid_third_level} {valid_third + 0.5u} {vdd * valid_third_level}
+ {valid_third + 0.5u + 2n} 0)
rvalid valid 0 1meg

* supply drawing a fixed current
vdd vdd 0 {vdd}
idd vdd 0 {idd_stand_in}

* DEMOD and the nets that the field bench reads
vdemod demod 0 pulse(0 {vdd} {tdemod} 2n 2n {tperiod / 2 - 2n} {tperiod})
.subckt readout_outputs
voutp outp 0 sin(0.6 10m 15k)
voutn outn 0 sin(0.6 -10m 15k)
vheldp heldp 0 0.6
vheldn heldn 0 0.6
.ends readout_outputs
xdut readout_outputs
