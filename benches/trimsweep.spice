trimsweep: trim sweep
.param vdd=1.8
.param code=64
.include spice/sense_amp.spice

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
rdemod ib_demod 0 50k
rampn vdd ib_ampn 100k
rtrimn vdd ib_trimn 100k

* logic inputs through 1 kohm
vrst rst_d 0 0
vrstb rstb_d 0 {vdd}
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

* plate: sensor parasitic and shutter rest capacitance
cp sens 0 4.2p
c0 sens 0 200f

xdut vdd 0 ib_amp ib_trim vcm vref vinj sens out rst rstb injon injonb t6 t5 t4 t3 t2 t1 t0 sense_amp
cload out 0 300f

.control
set num_threads=1

* sweep every code
let offset = vector(128)
let i = 0
while i < 128
  alterparam code = $&i
  reset
  op
  let const.offset[i] = 1000 * (v(out) - v(vcm))
  let i = i + 1
end
setplot const
echo "progress: 128 codes done"

* reach and steps
let step = offset[1,127] - offset[0,126]
let reach_neg = offset[0] - offset[64]
let reach_pos = offset[127] - offset[64]
let step_max = vecmax(abs(step))
let step_min = vecmin(step)
echo "reach_neg_mv = $&reach_neg"
echo "reach_pos_mv = $&reach_pos"
echo "step_max_mv = $&step_max"
echo "step_min_mv = $&step_min"
.endc
.end
