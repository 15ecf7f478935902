SAR ADC block bench

.param vdd=1.8 vin_cm=0.6 vdiff=0 vearly=0
.param tsample=1040n tstatic=1060n
.param dp8=0 dp7=0 dp6=0 dp5=0 dp4=0 dp3=0 dp2=0 dp1=0 dp0=0
.param dn8=0 dn7=0 dn6=0 dn5=0 dn4=0 dn3=0 dn2=0 dn1=0 dn0=0
.param tb8=tstatic tb7=tstatic tb6=tstatic tb5=tstatic tb4=tstatic tb3=tstatic tb2=tstatic tb1=tstatic tb0=tstatic
.include spice/sar_adc.spice

* feed the supplies and reference
vdd vdd 0 {vdd}
vref vref_source 0 0.6
rref vref_source vref 1k

* hold the input at vearly until 900 ns, then at vdiff
vinp inp_source 0 pwl(0 {vin_cm+vearly/2} 900n {vin_cm+vearly/2} 910n {vin_cm+vdiff/2})
vinn inn_source 0 pwl(0 {vin_cm-vearly/2} 900n {vin_cm-vearly/2} 910n {vin_cm-vdiff/2})
rinp inp_source inp 1k
rinn inn_source inn 1k

* stand in for the controller
* CLKC pulses during sampling too, to flush the state the output latch powers up in.
vsample sample_source 0 pwl(0 0 10n 0 12n {vdd} {tsample} {vdd} {tsample+2n} 0)
vclkc clkc_source 0 pulse(0 {vdd} 260n 2n 2n 258n 520n)
rsample sample_source sample 1k
rclkc clkc_source clkc 1k
vp8 dp8_source 0 pwl(0 0 {tb8} 0 {tb8+2n} {dp8*vdd})
rp8 dp8_source dp8 1k
vp7 dp7_source 0 pwl(0 0 {tb7} 0 {tb7+2n} {dp7*vdd})
rp7 dp7_source dp7 1k
vp6 dp6_source 0 pwl(0 0 {tb6} 0 {tb6+2n} {dp6*vdd})
rp6 dp6_source dp6 1k
vp5 dp5_source 0 pwl(0 0 {tb5} 0 {tb5+2n} {dp5*vdd})
rp5 dp5_source dp5 1k
vp4 dp4_source 0 pwl(0 0 {tb4} 0 {tb4+2n} {dp4*vdd})
rp4 dp4_source dp4 1k
vp3 dp3_source 0 pwl(0 0 {tb3} 0 {tb3+2n} {dp3*vdd})
rp3 dp3_source dp3 1k
vp2 dp2_source 0 pwl(0 0 {tb2} 0 {tb2+2n} {dp2*vdd})
rp2 dp2_source dp2 1k
vp1 dp1_source 0 pwl(0 0 {tb1} 0 {tb1+2n} {dp1*vdd})
rp1 dp1_source dp1 1k
vp0 dp0_source 0 pwl(0 0 {tb0} 0 {tb0+2n} {dp0*vdd})
rp0 dp0_source dp0 1k
vn8 dn8_source 0 pwl(0 0 {tb8} 0 {tb8+2n} {dn8*vdd})
rn8 dn8_source dn8 1k
vn7 dn7_source 0 pwl(0 0 {tb7} 0 {tb7+2n} {dn7*vdd})
rn7 dn7_source dn7 1k
vn6 dn6_source 0 pwl(0 0 {tb6} 0 {tb6+2n} {dn6*vdd})
rn6 dn6_source dn6 1k
vn5 dn5_source 0 pwl(0 0 {tb5} 0 {tb5+2n} {dn5*vdd})
rn5 dn5_source dn5 1k
vn4 dn4_source 0 pwl(0 0 {tb4} 0 {tb4+2n} {dn4*vdd})
rn4 dn4_source dn4 1k
vn3 dn3_source 0 pwl(0 0 {tb3} 0 {tb3+2n} {dn3*vdd})
rn3 dn3_source dn3 1k
vn2 dn2_source 0 pwl(0 0 {tb2} 0 {tb2+2n} {dn2*vdd})
rn2 dn2_source dn2 1k
vn1 dn1_source 0 pwl(0 0 {tb1} 0 {tb1+2n} {dn1*vdd})
rn1 dn1_source dn1 1k
vn0 dn0_source 0 pwl(0 0 {tb0} 0 {tb0+2n} {dn0*vdd})
rn0 dn0_source dn0 1k

xdut vdd 0 vref inp inn sample clkc
+ dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ comp sar_adc
ccomp comp 0 5f

.control
set num_threads=1
set values = ( 0.3 -0.1 1.2e-3 0 )
set k = 1

* run the binary search for each input
foreach name p300 m100 p1p2 zero
  set vin = $values[$k]
  echo "converting $vin V"
  alterparam vdiff=$vin
  alterparam vearly=$vin
  foreach bit 8 7 6 5 4 3 2 1 0
    alterparam dp$bit=0
    alterparam dn$bit=0
  end

  * take the sign with every bottom plate at VSS
  reset
  tran 0.2n 1560n
  meas tran decision find v(comp) at=1550n
  set code = 0
  set last = 0
  if decision > 0.9
    set code = 512
    set last = 1
  end
  destroy all

  * switch one capacitor a step and compare again
  foreach bit 8 7 6 5 4 3 2 1 0
    if $last = 1
      alterparam dn$bit=1
    else
      alterparam dp$bit=1
    end
    reset
    tran 0.2n 1560n
    meas tran decision find v(comp) at=1550n
    set last = 0
    if decision > 0.9
      let sum = $code + 2^$bit
      set code = "$&sum"
      set last = 1
    end
    destroy all
  end
  let signed = $code - 512
  let ideal = floor($vin / 1.171875e-3)
  echo "  ideal code $&ideal before the top-plate parasitic"
  echo "code_$name = $&signed"
  let kk = $k + 1
  set k = "$&kk"
end

* replay the zero-input conversion at controller timing
echo "replaying one conversion"
alterparam vearly=0
alterparam vdiff=0
foreach bit 8 7 6 5 4 3 2 1 0
  let edge = (1560 + 520 * (8 - $bit)) * 1e-9
  alterparam tb$bit=$&edge
end
reset
tran 0.2n 6240n
meas tran idd avg i(vdd) from=0 to=6240n
meas tran iref avg i(vref) from=0 to=6240n
let idd_ua = -idd / 1u
let iref_ua = -iref / 1u
echo "idd_ua = $&idd_ua"
echo "iref_ua = $&iref_ua"

* read the top-plate parasitic from the MSB step, both samples in reset
meas tran top_p0 find v(xdut.top_p) at=1290n
meas tran top_n0 find v(xdut.top_n) at=1290n
meas tran top_p1 find v(xdut.top_p) at=1810n
meas tran top_n1 find v(xdut.top_n) at=1810n
meas tran reference find v(vref) at=1810n
let step = abs(top_p1 - top_p0)
if abs(top_n1 - top_n0) > step
  let step = abs(top_n1 - top_n0)
end
let parasitic_pct = 100 * (0.5 * reference / step - 1)
echo "parasitic_pct = $&parasitic_pct"

* time a 1 mV decision at the first compare
echo "timing the comparator"
foreach bit 8 7 6 5 4 3 2 1 0
  alterparam tb$bit=1060n
end
alterparam vearly=-1m
alterparam vdiff=1m
foreach bit 8 7 6 5 4 3 2 1 0
  alterparam dp$bit=0
  alterparam dn$bit=0
end
reset
tran 0.1n 1560n
meas tran clock_edge when v(clkc)=0.9 rise=3
meas tran comp_edge when v(comp)=0.9 rise=last
let decision_ns = (comp_edge - clock_edge) / 1n
echo "decision_ns = $&decision_ns"
destroy all
.endc
.end
