* sense amplifier fixture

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
vcm vcm 0 0.3
vref vref 0 0.6
vinj vinj 0 0.34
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
