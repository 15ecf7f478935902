noise: sense amplifier noise
.param code=64
.param reset_on=0

.include benches/sense_fixture.spice
rdemod ib_demod 0 50k

* source: 4.2 pF plate and the shutter's 200 fF, both driven by the input
vin src 0 dc 0 ac 1
cp src sens 4.2p
c0 src sens 200f

xdut vdd 0 ib_amp ib_trim vcm vref vinj sens out rst rstb injon injonb t6 t5 t4 t3 t2 t1 t0 sense_amp
cload out 0 300f

.control
set num_threads=1

* tail headroom of the input pair at the middle code, and the first stage's load nodes: the
* second stage is sized to the loads' current density, so TRIMB - TRIMA shows how far the trim
* DAC's standing current leaves the loads off that density (R27)
op
let tail_vsd_mv = 1e3 * (v(vdd) - v(xdut.xcore.xtia.tail))
let trim_diff_mv = 1e3 * (v(xdut.xcore.trimb) - v(xdut.xcore.trima))
let vout = v(out)
echo "progress: out at $&vout V, tail at $&tail_vsd_mv mV below the supply"
setplot const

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
* the input noise spectrum at the middle code for the datasheet, in the run's folder
alterparam code = 64
reset
noise v(out) vin dec 10 10 10meg 1
setplot previous
let en_nv_rthz = 1e9 * inoise_spectrum
set wr_singlescale
set wr_vecnames
wrdata noise_curve.txt en_nv_rthz
setplot const
let en_nv = vecmax(en)
echo "en_nv = $&en_nv"
echo "tail_vsd_mv = $&op1.tail_vsd_mv"
echo "trim_diff_mv = $&op1.trim_diff_mv"
.endc
.end
