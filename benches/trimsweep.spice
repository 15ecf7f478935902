trimsweep: trim sweep
.param vdd=1.8
.param code=64
* Hold the amplifier in reset for the sweep, because through the pseudo-resistor alone
* ngspice resolves the sense node to only about 10 uV, which reads as 5% step noise.
.param reset_on=1

.include benches/sense_fixture.spice
rdemod ib_demod 0 50k

* plate: sensor parasitic and shutter rest capacitance
cp sens 0 4.2p
c0 sens 0 200f

xdut vdd 0 ib_amp ib_trim vcm vref vinj sens out rst rstb injon injonb t6 t5 t4 t3 t2 t1 t0 sense_amp
cload out 0 300f

.control
set num_threads=1

* Converge each operating point to a few microvolts. At the default reltol of 1e-3 Newton may stop
* up to 0.3 mV from the solution at the 0.3 V plate, which reads as a false trim step; at 1e-6 the
* three-amplifier trim deck no longer converges.
option reltol=1e-4

* sweep every code
let offset = vector(128)
let unit_vsd = 10
let vsup = 0
* Solve once at the default code for the supply's value, then set each code by altering the bit
* sources: no reset, so the deck is expanded once and the mismatch sample is the same for every code
let i = 0
op
let const.vsup = v(vdd)
while i < 128
  let bit = const.vsup * (floor(i / 64) - 2 * floor(i / 128))
  alter v6 dc = $&bit
  let bit = const.vsup * (floor(i / 32) - 2 * floor(i / 64))
  alter v5 dc = $&bit
  let bit = const.vsup * (floor(i / 16) - 2 * floor(i / 32))
  alter v4 dc = $&bit
  let bit = const.vsup * (floor(i / 8) - 2 * floor(i / 16))
  alter v3 dc = $&bit
  let bit = const.vsup * (floor(i / 4) - 2 * floor(i / 8))
  alter v2 dc = $&bit
  let bit = const.vsup * (floor(i / 2) - 2 * floor(i / 4))
  alter v1 dc = $&bit
  let bit = const.vsup * (i - 2 * floor(i / 2))
  alter v0 dc = $&bit
  op
  let const.offset[i] = 1000 * (v(sens) - v(vcm))
  * track the lowest unit drain
  foreach net seg1 seg2 seg3 seg4 seg5 seg6 seg7 bit3 bit2 bit1 bit0
    if v(xdut.xcore.xtrim.$net) < const.unit_vsd
      let const.unit_vsd = v(xdut.xcore.xtrim.$net)
    end
  end
  let i = i + 1
end
setplot const
echo "progress: 128 codes done"
* the transfer curve for the datasheet, a line a code in the log
let i = 0
while i < 128
  let v = offset[i]
  echo "curve $&i $&v"
  let i = i + 1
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
