dcpath: DC path corner
.param code=64
.param reset_on=0

.include benches/sense_fixture.spice
rdemod ib_demod 0 50k

* signal coupled into SENS through the plate capacitance
vin src 0 dc 0 ac 1
cp src sens 4.2p
c0 sens 0 200f

xdut vdd 0 ib_amp ib_trim vcm vref vinj sens out rst rstb injon injonb t6 t5 t4 t3 t2 t1 t0 sense_amp
cload out 0 300f

.control
set num_threads=1
op
ac dec 20 1e-4 1e4
let gain = mag(v(out))

* corner where the gain falls 3 dB below its value at 1 kHz
meas ac midband find gain at = 1e3
let target = midband / sqrt(2)
meas ac corner_hz when gain = target rise = 1
.endc
.end
