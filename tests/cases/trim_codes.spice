* trim offset from the code bits

.param trim_step=0.1
.param jump_code_1=1000 jump_mv_1=0
.param jump_code_2=1000 jump_mv_2=0

vdd vdd 0 {vdd}
vcm vcm 0 0.3

* bit sources that the sweep alters
v6 t6 0 0
v5 t5 0 0
v4 t4 0 0
v3 t3 0 0
v2 t2 0 0
v1 t1 0 0
v0 t0 0 0

* code from the bits, then the plate offset in mV
bcode code 0 v = (64 * v(t6) + 32 * v(t5) + 16 * v(t4) + 8 * v(t3) + 4 * v(t2) + 2 * v(t1) + v(t0)) / v(vdd)
bsens sens vcm v = 1e-3 * (trim_step * (v(code) - 64) + jump_mv_1 * u(v(code) - jump_code_1 + 0.5) + jump_mv_2 * u(v(code) - jump_code_2 + 0.5))
rsens sens 0 1meg
