* channel start-up stand-in: six codes, DEMOD, and plates settling exponentially from the release

.param c1=0 c2=5 c3=9 c4=10 c5=10 c6=9
.param stepp=1m taup=20u stepn=1m taun=20u five_valid=0

* each code steps 1 us ahead of its VALID rise, 8 us after the DEMOD rise that ends its period
.param tv1={tdemod + tperiod + 8u} tv2={tdemod + 2 * tperiod + 8u} tv3={tdemod + 3 * tperiod + 8u}
.param tv4={tdemod + 4 * tperiod + 8u} tv5={tdemod + 5 * tperiod + 8u} tv6={tdemod + 6 * tperiod + 8u}
vcode code 0 pwl(0 0 {tv1 - 1u} 0 {tv1 - 1u + 10n} {c1} {tv2 - 1u} {c1} {tv2 - 1u + 10n} {c2}
+ {tv3 - 1u} {c2} {tv3 - 1u + 10n} {c3} {tv4 - 1u} {c3} {tv4 - 1u + 10n} {c4}
+ {tv5 - 1u} {c4} {tv5 - 1u + 10n} {c5} {tv6 - 1u} {c5} {tv6 - 1u + 10n} {c6})
rcode code 0 1meg

* VALID pulses of 0.5 us; the sixth is left out where five_valid = 1
vvalid valid 0 pwl(0 0 {tv1} 0 {tv1 + 2n} {vdd} {tv1 + 0.5u} {vdd} {tv1 + 0.5u + 2n} 0
+ {tv2} 0 {tv2 + 2n} {vdd} {tv2 + 0.5u} {vdd} {tv2 + 0.5u + 2n} 0
+ {tv3} 0 {tv3 + 2n} {vdd} {tv3 + 0.5u} {vdd} {tv3 + 0.5u + 2n} 0
+ {tv4} 0 {tv4 + 2n} {vdd} {tv4 + 0.5u} {vdd} {tv4 + 0.5u + 2n} 0
+ {tv5} 0 {tv5 + 2n} {vdd} {tv5 + 0.5u} {vdd} {tv5 + 0.5u + 2n} 0
+ {tv6} 0 {tv6 + 2n} {vdd * (1 - five_valid)} {tv6 + 0.5u} {vdd * (1 - five_valid)} {tv6 + 0.5u + 2n} 0)
rvalid valid 0 1meg

vdemod demod 0 pulse(0 {vdd} {tdemod} 2n 2n {tperiod / 2 - 2n} {tperiod})

* plates: 0.3 V plus a step that decays from the release at trst
bsensp sensp 0 v = 0.3 + {stepp} * exp(-max(time - {trst}, 0) / {taup})
bsensn sensn 0 v = 0.3 + {stepn} * exp(-max(time - {trst}, 0) / {taun})

.subckt readout_outputs
voutp outp 0 0.6
voutn outn 0 0.6
.ends readout_outputs
xdut readout_outputs
