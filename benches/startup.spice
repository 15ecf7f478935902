startup: sense amplifier start-up
.param ramp=10u
.param hold=100u
.param trel={ramp + hold}
.param tstop={trel + 400u}
.csparam trel={trel}
.csparam tstop={tstop}
.include spice/sense_amp.spice
.include benches/shutter.spice

* supply, references and bias ramp together
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vcm vcm 0 pwl(0 0 {ramp} 0.3)
vref vref 0 pwl(0 0 {ramp} 0.6)
vinj vinj 0 pwl(0 0 {ramp} 0.34)
ibias vdd ibias 5u
xbias vdd 0 ibias ib_ampp ib_ampn ib_trimp ib_trimn ib_demod bias
xdemodload ib_demod ib_demod 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* native offsets that codes 127 and 0 null: each amplifier sees its own shifted VCM
vosp vcmp vcm -8.7m
vosn vcmn vcm 8.8m

* reset from a bench pulse through kit inverters; RST_N is released at trel
vrstn rstn_d 0 pwl(0 0 {trel} 0 {trel + 2n} {vdd})
rrstn rstn_d rstn 1k
xinv1 rstn 0 0 vdd vdd rst sky130_fd_sc_hd__inv_2
xinv2 rst 0 0 vdd vdd rstb sky130_fd_sc_hd__inv_2

* injection off, TRIMP = 127, TRIMN = 0
rinjon injon 0 1k
rinjonb vdd injonb 1k
rtp6 vdd tp6 1k
rtp5 vdd tp5 1k
rtp4 vdd tp4 1k
rtp3 vdd tp3 1k
rtp2 vdd tp2 1k
rtp1 vdd tp1 1k
rtp0 vdd tp0 1k
rtn6 tn6 0 1k
rtn5 tn5 0 1k
rtn4 tn4 0 1k
rtn3 tn3 0 1k
rtn2 tn2 0 1k
rtn1 tn1 0 1k
rtn0 tn0 0 1k

* shutter with no field
vfld fld vcm 0
xshutter fld sensp sensn 0 shutter

xampp vdd 0 ib_ampp ib_trimp vcmp vref vinj sensp outp rst rstb injon injonb tp6 tp5 tp4 tp3 tp2 tp1 tp0 sense_amp
xampn vdd 0 ib_ampn ib_trimn vcmn vref vinj sensn outn rst rstb injon injonb tn6 tn5 tn4 tn3 tn2 tn1 tn0 sense_amp
cloadp outp 0 300f
cloadn outn 0 300f

.control
set num_threads=1
save v(sensp) v(sensn) v(outp) v(outn) v(rst) v(xampp.xcore.xtrim.pg) v(xampn.xcore.xtrim.pg)
echo "progress: transient to $&tstop s"
tran 0.2u $&tstop 0 0.5u

* last time a condition was broken after the release
let last = length(time) - 1
let finalp = v(sensp)[last]
let finaln = v(sensn)[last]
let bad = (abs(v(sensp) - finalp) gt 1m) or (abs(v(sensn) - finaln) gt 1m) or (abs(v(outp) - v(outn)) gt 10m) or (time lt trel)
if bad[last] > 0.5
  let settle_us = 1e6 * (tstop - trel)
  echo "progress: not settled at the end of the run"
else
  meas tran settled when bad = 0.5 cross = last
  let settle_us = 1e6 * (settled - trel)
  if settle_us < 0
    let settle_us = 0
  end
end
let outdiff_mv = 1000 * (v(outp)[last] - v(outn)[last])
echo "outdiff_mv = $&outdiff_mv"
echo "settle_us = $&settle_us"
.endc
.end
