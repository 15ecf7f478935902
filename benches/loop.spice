loop: sense loop gain
.param vdd=1.8
.param code=64
.param reset_on=0
.include spice/sense_amp.spice
.include benches/shutter.spice

* trim code bits, offset binary
.param bit6 = {floor(code / 64) - 2 * floor(code / 128)}
.param bit5 = {floor(code / 32) - 2 * floor(code / 64)}
.param bit4 = {floor(code / 16) - 2 * floor(code / 32)}
.param bit3 = {floor(code / 8) - 2 * floor(code / 16)}
.param bit2 = {floor(code / 4) - 2 * floor(code / 8)}
.param bit1 = {floor(code / 2) - 2 * floor(code / 4)}
.param bit0 = {code - 2 * floor(code / 2)}

* supply, references and bias
vdd vdd 0 {vdd}
vcm vcm 0 0.6
vref vref 0 0.6
vinj vinj 0 0.64
ibias vdd ibias 5u
xbias vdd 0 ibias ib_amp ib_ampn ib_trim ib_trimn ib_demod bias
rampn vdd ib_ampn 100k
rtrimn vdd ib_trimn 100k

* logic inputs through 1 kohm
vrst rst_d 0 {vdd * reset_on}
vrstb rstb_d 0 {vdd * (1 - reset_on)}
vinjon injon_d 0 0
vinjonb injonb_d 0 {vdd}
rrst rst_d rst 1k
rrstb rstb_d rstb 1k
rinjon injon_d injon 1k
rinjonb injonb_d injonb 1k
v6 t6_d 0 {vdd * bit6}
v5 t5_d 0 {vdd * bit5}
v4 t4_d 0 {vdd * bit4}
v3 t3_d 0 {vdd * bit3}
v2 t2_d 0 {vdd * bit2}
v1 t1_d 0 {vdd * bit1}
v0 t0_d 0 {vdd * bit0}
r6 t6_d t6 1k
r5 t5_d t5 1k
r4 t4_d t4 1k
r3 t3_d t3 1k
r2 t2_d t2 1k
r1 t1_d t1 1k
r0 t0_d t0 1k

* shutter at rest and plates; SENSN holds a dummy plate
vfld fld 0 0.6
xshutter fld sens sensn 0 shutter
rsensn sensn 0 1g

* probe at the input gate: GATE is the amplifier side, SENS the returning side
vprobe gate sens dc 0 ac 0
iprobe 0 sens dc 0 ac 0
xdut vdd 0 ib_amp ib_trim vcm vref vinj sens gate out rst rstb injon injonb t6 t5 t4 t3 t2 t1 t0 sense_amp_open

* demodulator as load, held in its sampling phase
vhi hi 0 {vdd}
xdemod vdd 0 ib_demod vcm out vcm heldp heldn hi 0 0 hi hi 0 0 hi hi 0 hi 0 demod

.control
set num_threads=1

* normal operation: voltage then current injection
alter vprobe acmag = 1
alter iprobe acmag = 0
ac dec 20 10 1g
let tv = -v(sens) / v(gate)
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 20 10 1g
let ti = (1 + i(vprobe)) / (-i(vprobe))
let t = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let mag = db(t)
let ph = 180 / pi * cph(t)
meas ac fc when mag = 0 fall = last
meas ac phc find ph at = fc
let pm_deg = 180 + phc
echo "progress: normal loop crosses over at $&fc Hz"

* reset: the tia follows its own plate
alterparam reset_on = 1
reset
alter vprobe acmag = 1
alter iprobe acmag = 0
ac dec 20 10 1g
let tv = -v(sens) / v(gate)
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 20 10 1g
let ti = (1 + i(vprobe)) / (-i(vprobe))
let t = (ac3.tv * ti - 1) / (ac3.tv + ti + 2)
let mag = db(t)
let ph = 180 / pi * cph(t)
meas ac fcr when mag = 0 fall = last
meas ac phr find ph at = fcr
let pm_reset_deg = 180 + phr
echo "progress: reset loop crosses over at $&fcr Hz"

echo "pm_deg = $&ac2.pm_deg"
echo "pm_reset_deg = $&pm_reset_deg"
.endc
.end
