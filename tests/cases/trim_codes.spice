* trim offset from the code bits

.param trim_step=0.1
.param jump_code_1=1000 jump_mv_1=0
.param jump_code_2=1000 jump_mv_2=0
.param stuck_bit=-1

vdd vdd 0 {vdd}
vcm vcm 0 0.3

* swept code and its bits
* A bit named by stuck_bit is held low, to check that the sweep refuses codes that never arrived.
* The test is written with abs() because numparam in ngspice 45 reads stuck_bit == 6 as 0.
vcode code 0 0
bc6 c6 0 v = {vdd * (abs(stuck_bit - 6) > 0.5)} * (floor((v(code) + 0.5) / 64) - 2 * floor((v(code) + 0.5) / 128))
bc5 c5 0 v = {vdd * (abs(stuck_bit - 5) > 0.5)} * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))
bc4 c4 0 v = {vdd * (abs(stuck_bit - 4) > 0.5)} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
bc3 c3 0 v = {vdd * (abs(stuck_bit - 3) > 0.5)} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
bc2 c2 0 v = {vdd * (abs(stuck_bit - 2) > 0.5)} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
bc1 c1 0 v = {vdd * (abs(stuck_bit - 1) > 0.5)} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
bc0 c0 0 v = {vdd * (abs(stuck_bit - 0) > 0.5)} * (floor(v(code) + 0.5) - 2 * floor((v(code) + 0.5) / 2))

* code rebuilt from the bits, then the plate offset in mV
bapplied applied 0 v = (64 * v(c6) + 32 * v(c5) + 16 * v(c4) + 8 * v(c3) + 4 * v(c2) + 2 * v(c1) + v(c0)) / v(vdd)
bsens sens vcm v = 1e-3 * (trim_step * (v(applied) - 64) + jump_mv_1 * u(v(applied) - jump_code_1 + 0.5) + jump_mv_2 * u(v(applied) - jump_code_2 + 0.5))
rsens sens 0 1meg
