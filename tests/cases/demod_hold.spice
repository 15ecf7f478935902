* ADC plates holding a known difference

.param plate_track=4m plate_held=0.7m plate_second=2m
.param sample_fall={tdemod + tperiod / 2} reclose={tdemod + 0.6 * tperiod} second_fall={tdemod + 0.8 * tperiod}
.param buffer_low=0

* SAMPLE falls over 2 ns and its buffer 0.5 ns later, then both close again and open a second time
vsample sample_l 0 pwl(0 {vdd} {sample_fall} {vdd} {sample_fall + 2n} 0 {reclose} 0 {reclose + 2n} {vdd}
+ {second_fall} {vdd} {second_fall + 2n} 0)
vbuffer sample_buf 0 pwl(0 {vdd} {sample_fall + 0.5n} {vdd} {sample_fall + 2.5n} {buffer_low}
+ {reclose} {buffer_low} {reclose + 2n} {vdd} {second_fall + 0.5n} {vdd} {second_fall + 2.5n} {buffer_low})

* plates track, hold from the moment the buffer passes VREF, and track the second value once closed
bplates topp 0 v = 0.3 + v(plates) / 2
bplaten topn 0 v = 0.3 - v(plates) / 2
vplates plates 0 pwl(0 {plate_track} {sample_fall + 1.8n} {plate_track} {sample_fall + 3n} {plate_held}
+ {reclose + 1n} {plate_held} {reclose + 2n} {plate_second})

* held output, summing nodes and DEMOD for the printed lines
voutp OUTP 0 {0.6 + 0.25m}
voutn OUTN 0 {0.6 - 0.25m}
.subckt summing_nodes
vxp xp 0 0.301
vxn xn 0 0.299
.ends summing_nodes
.subckt demod_core
xcore summing_nodes
.ends demod_core
.subckt demod_open
xopen demod_core
.ends demod_open
xdut demod_open
vdemod demod 0 pulse(0 {vdd} {tdemod} 2n 2n {tperiod / 2 - 2n} {tperiod})

* supply drawing 200 uA
vdd vdd 0 {vdd}
rdd vdd 0 9k
