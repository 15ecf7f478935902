sysoffset: systematic offset of the sense amplifier at the middle trim codes
* The amplifier in reset, without mismatch, at trim codes 64 and 63. Code 64 lies half a step
* above the DAC's centre and code 63 half a step below, so the mean of the two plate offsets is the
* amplifier's own systematic offset, and half their difference is the half step. The first stage's
* load nodes are read at code 64 (R27).
.param code=64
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
* as in the trim sweep: Newton stops within a few microvolts of the solution
option reltol=1e-4

op
let plate64 = 1e6 * (v(sens) - v(vcm))
let trim_diff = 1e3 * (v(xdut.xcore.trimb) - v(xdut.xcore.trima))
alterparam code = 63
reset
op
let plate63 = 1e6 * (v(sens) - v(vcm))
let sys = (op1.plate64 + plate63) / 2
let half = (op1.plate64 - plate63) / 2
echo "progress: plate at code 64 $&op1.plate64 uV, at code 63 $&plate63 uV"
echo "sys_offset_uv = $&sys"
echo "half_step_uv = $&half"
echo "trim_diff_mv = $&op1.trim_diff"
.endc
.end
