* sense amplifier stand-in for the sysoffset deck: a plate offset of sys_uv plus half_uv above
* the middle code (64) and sys_uv minus half_uv below it (63), and fixed load nodes

.param sys_uv=20 half_uv=65 trima_v=0.66 trim_diff_mv=13

vcm vcm 0 0.3
* +1 at code 64, -1 at code 63
bsens sens vcm v = {1e-6 * (sys_uv + half_uv * (code - 63.5) / abs(code - 63.5))}
rsens sens 0 1meg

.subckt standin_core
vtrima trima 0 {trima_v}
vtrimb trimb 0 {trima_v + 1e-3 * trim_diff_mv}
.ends
.subckt standin_amp
xcore standin_core
.ends
xdut standin_amp
