trimsweep: trim sweep
.param code=64
* Hold the amplifier in reset for the sweep, because through the pseudo-resistor alone
* ngspice resolves the sense node to only about 10 uV, which reads as 5% step noise.
.param reset_on=1

.include benches/sense_fixture.spice
rdemod ib_demod 0 50k

* Drive the trim bits from one swept source, each through 1 kohm as in the fixture, so that one
* DC sweep starts every code from the solution at the code before. At tt and ff_hot no code then
* needs gmin stepping, but at ss_cold every code still falls back to it, as every operating point
* did before. Rounding keeps the bits exact when the code node is a hair off the integer. The
* fixture's own bit nets are left open.
vcode code 0 0
bcode6 c6_d 0 v = vdd * (floor((v(code) + 0.5) / 64) - 2 * floor((v(code) + 0.5) / 128))
bcode5 c5_d 0 v = vdd * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))
bcode4 c4_d 0 v = vdd * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
bcode3 c3_d 0 v = vdd * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
bcode2 c2_d 0 v = vdd * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
bcode1 c1_d 0 v = vdd * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
bcode0 c0_d 0 v = vdd * (floor(v(code) + 0.5) - 2 * floor((v(code) + 0.5) / 2))
rcode6 c6_d c6 1k
rcode5 c5_d c5 1k
rcode4 c4_d c4 1k
rcode3 c3_d c3 1k
rcode2 c2_d c2 1k
rcode1 c1_d c1 1k
rcode0 c0_d c0 1k

* plate: sensor parasitic and shutter rest capacitance
cp sens 0 4.2p
c0 sens 0 200f

xdut vdd 0 ib_amp ib_trim vcm vref vinj sens out rst rstb injon injonb c6 c5 c4 c3 c2 c1 c0 sense_amp
cload out 0 300f

.control
set num_threads=1

* Converge each operating point to a few microvolts. At the default reltol of 1e-3 Newton may stop
* up to 0.3 mV from the solution at the 0.3 V plate, which reads as a false trim step; at 1e-6 the
* three-amplifier trim deck no longer converges.
option reltol=1e-4

* sweep every code
save code vdd sens vcm c6 c5 c4 c3 c2 c1 c0 xdut.xcore.xtrim.seg1 xdut.xcore.xtrim.seg2 xdut.xcore.xtrim.seg3
+ xdut.xcore.xtrim.seg4 xdut.xcore.xtrim.seg5 xdut.xcore.xtrim.seg6 xdut.xcore.xtrim.seg7
+ xdut.xcore.xtrim.bit3 xdut.xcore.xtrim.bit2 xdut.xcore.xtrim.bit1 xdut.xcore.xtrim.bit0
dc vcode 0 127 1
echo "progress: 128 codes done"

* check that every code reached the amplifier, or print no figures
let applied = 0 * v(code)
foreach bit c6 c5 c4 c3 c2 c1 c0
  let applied = 2 * applied + v($bit) / v(vdd)
end
let code_miss = vecmax(abs(applied - v(code)))
echo "codes applied to within $&code_miss"
if code_miss > 0.01
  echo "error: trim codes not applied"
  quit 1
end

* the transfer curve for the datasheet, a line a code in the log
let offset = 1000 * (v(sens) - v(vcm))
let i = 0
while i < 128
  let v = offset[i]
  echo "curve $&i $&v"
  let i = i + 1
end

* lowest unit drain over all codes
let unit_vsd = 10
foreach net seg1 seg2 seg3 seg4 seg5 seg6 seg7 bit3 bit2 bit1 bit0
  let lowest = vecmin(v(xdut.xcore.xtrim.$net))
  if lowest < unit_vsd
    let unit_vsd = lowest
  end
end

* reach and steps
let step = offset[1,127] - offset[0,126]
let reach_neg = offset[0] - offset[64]
let reach_pos = offset[127] - offset[64]
let step_max = vecmax(abs(step))
let step_min = vecmin(step)
let unit_vsd_mv = 1000 * unit_vsd
echo "reach_neg_mv = $&reach_neg"
echo "reach_pos_mv = $&reach_pos"
echo "step_max_mv = $&step_max"
echo "step_min_mv = $&step_min"
echo "unit_vsd_mv = $&unit_vsd_mv"
.endc
.end
