loop: sense loop gain
.param code=64
.param reset_on=0
.include benches/shutter.spice

.include benches/sense_fixture.spice
.include spice/demod.spice

* shutter at rest and plates; SENSN holds a dummy plate
vfld fld 0 0.3
xshutter fld sens sensn 0 shutter
rsensn sensn 0 1g

* probe at the input gate: GATE is the amplifier side, SENS the returning side
vprobe gate sens dc 0 ac 0
iprobe 0 sens dc 0 ac 0
xdut vdd 0 ib_amp ib_trim vcm vref vinj sens gate out rst rstb injon injonb t6 t5 t4 t3 t2 t1 t0 sense_amp_open

* demodulator as load, held in its sampling phase
vhi hi 0 {vdd}
xdemod vdd 0 ib_demod vcm out vcm heldp heldn hi 0 0 hi hi 0 0 hi hi 0 hi 0 vref demod

.control
set num_threads=1

* normal operation: voltage then current injection
alter vprobe acmag = 1
alter iprobe acmag = 0
ac dec 20 10 1g
let tv = -v(sens) / v(gate)
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 20 10 1g
let ti = (1 + i(vprobe)) / (-i(vprobe))
let t = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let mag = db(t)
let ph = 180 / pi * cph(t)
meas ac fc when mag = 0 fall = last
meas ac phc find ph at = fc
let pm_deg = 180 + phc
echo "progress: normal loop crosses over at $&fc Hz"
* the loop's gain and phase for the datasheet, in the run's folder
set wr_singlescale
set wr_vecnames
wrdata loop_curve.txt mag ph

* reset: the tia follows its own plate
alterparam reset_on = 1
reset
alter vprobe acmag = 1
alter iprobe acmag = 0
ac dec 20 10 1g
let tv = -v(sens) / v(gate)
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 20 10 1g
let ti = (1 + i(vprobe)) / (-i(vprobe))
let t = (ac3.tv * ti - 1) / (ac3.tv + ti + 2)
let mag = db(t)
let ph = 180 / pi * cph(t)
meas ac fcr when mag = 0 fall = last
meas ac phr find ph at = fcr
let pm_reset_deg = 180 + phr
echo "progress: reset loop crosses over at $&fcr Hz"

echo "pm_deg = $&ac2.pm_deg"
echo "pm_reset_deg = $&pm_reset_deg"
.endc
.end
