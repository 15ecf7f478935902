noise: sense amplifier noise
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

* source: 4.2 pF plate and the shutter's 200 fF, both driven by the input
vin src 0 dc 0 ac 1
cp src sens 4.2p
c0 src sens 200f

xdut vdd 0 ib_amp ib_trim vcm vref vinj sens out rst rstb injon injonb t6 t5 t4 t3 t2 t1 t0 sense_amp
cload out 0 300f

.control
set num_threads=1

* noise at the middle and both end codes
let en = vector(3)
let codes = vector(3)
let codes[0] = 64
let codes[1] = 0
let codes[2] = 127
let k = 0
while k < 3
  let c = codes[k]
  alterparam code = $&c
  reset
  noise v(out) vin lin 3 14e3 16e3 1
  let p = 2 * k + 1
  setplot noise$&p
  let e = 1e9 * inoise_spectrum[1]
  let const.en[k] = e
  echo "progress: code $&c, en = $&e nV/rtHz"
  let k = k + 1
end
setplot const
let en_nv = vecmax(en)
echo "en_nv = $&en_nv"
.endc
.end
