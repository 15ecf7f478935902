* sense amplifier stand-in for the sysoffset deck without the first stage's load nodes, which the
* deck must refuse

.param sys_uv=20 half_uv=65

vcm vcm 0 0.3
bsens sens vcm v = {1e-6 * (sys_uv + half_uv * (code - 63.5) / abs(code - 63.5))}
rsens sens 0 1meg
