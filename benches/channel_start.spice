* whole channel start-up from a supply ramp (R30)
* The supply, references, bias current and field electrode ramp from 0 together; CLK starts at the
* ramp's end, RST_N is released 20 CLK later, and the channel converts a constant field six times.
* The sense nodes are read at each DEMOD rise, where the shutter's phase is the same each period,
* so that their settling is read against a fraction of an LSB at a plate (1 mV is 20 LSB there).
.param vcm=0.3 vref=0.6
.param field=6400 gap=2u
.param vf={field * gap}
.param tclk=520.8333n
* The ramp is a whole number of CLK, so that CLK and DEMOD keep the channel benches' phase
.param ramp={20 * tclk}
.param trst={ramp + 20 * tclk}
.param tdemod={trst + 25.5 * tclk}
.param tperiod={128 * tclk}
.param tstop={tdemod + 6 * tperiod + 20 * tclk}
.csparam trst={trst}
.csparam tstop={tstop}
.csparam tperiod={tperiod}

.include benches/shutter.spice
.include benches/decoder.spice
.include spice/readout.spice

* Hold the step fine over every SAR decision, as the field bench does
.include benches/comparator_steps.spice

* Supplies, references, bias current and field ramp together
vdd vdd_src 0 pwl(0 0 {ramp} {vdd})
rdd vdd_src vdd 0.5
vss vss 0 0
ibias vdd ibias_pin pwl(0 0 {ramp} 5u)
vcm vcm 0 pwl(0 0 {ramp} {vcm})
vref vref 0 pwl(0 0 {ramp} {vref})
vfld fld_src 0 pwl(0 0 {ramp} {vcm + vf})
rfld fld_src fld 1k
xshutter fld sensp sensn vss shutter phase={-2 * 3.141592653589793 * 15k * tdemod}

* CLK from the ramp's end, DEMOD half a CLK from CLK, RST_N low until trst
vclk clk_src 0 pulse(0 {vdd} {ramp} 2n 2n {tclk / 2 - 2n} {tclk})
rclk clk_src clk 100
vdem dem_src 0 pulse(0 {vdd} {tdemod} 2n 2n {tperiod / 2 - 2n} {tperiod})
rdem dem_src demod 100
vrst rst_src 0 pwl(0 0 {trst} 0 {trst + 2n} {vdd})
rrst rst_src rst_n 100

* SEL 00, TEST and INJ off, injection level at VCM, mid trim codes (64) tied to the ramping supply
rsel1 sel1 0 10k
rsel0 sel0 0 10k
rtest test 0 10k
rinj inj 0 10k
rvinj vcm vinj 1k
rp6 vdd tp6 10k
rp5 tp5 0 10k
rp4 tp4 0 10k
rp3 tp3 0 10k
rp2 tp2 0 10k
rp1 tp1 0 10k
rp0 tp0 0 10k
rn6 vdd tn6 10k
rn5 tn5 0 10k
rn4 tn4 0 10k
rn3 tn3 0 10k
rn2 tn2 0 10k
rn1 tn1 0 10k
rn0 tn0 0 10k

xdut vdd vss ibias_pin vcm vref sensp sensn test inj vinj sel1 sel0
+ tp6 tp5 tp4 tp3 tp2 tp1 tp0 tn6 tn5 tn4 tn3 tn2 tn1 tn0
+ clk demod rst_n d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 valid readout

* Output code for the measures, and the next stage's load on each output
xdecoder d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 code code_decoder
cd9 d9 0 10f
cd8 d8 0 10f
cd7 d7 0 10f
cd6 d6 0 10f
cd5 d5 0 10f
cd4 d4 0 10f
cd3 d3 0 10f
cd2 d2 0 10f
cd1 d1 0 10f
cd0 d0 0 10f
cvalid valid 0 10f

.control
save v(valid) v(code) v(sensp) v(sensn) v(demod) v(xdut.outp) v(xdut.outn)
* The largest step is 200 ns, as in the field bench
tran 20n $&tstop 0 200n

* The six codes
meas tran code1 find v(code) when v(valid)=0.9 rise=1
meas tran code2 find v(code) when v(valid)=0.9 rise=2
meas tran code3 find v(code) when v(valid)=0.9 rise=3
meas tran code4 find v(code) when v(valid)=0.9 rise=4
meas tran code5 find v(code) when v(valid)=0.9 rise=5
meas tran code6 find v(code) when v(valid)=0.9 rise=6
echo "code1 = $&code1"
echo "code2 = $&code2"
echo "code3 = $&code3"
echo "code4 = $&code4"
echo "code5 = $&code5"
echo "code6 = $&code6"

* The first conversion from which every code is within one code of the last
* (compose would read negative codes such as "-3 -2" as one difference)
let codes = vector(5)
let codes[0] = code1
let codes[1] = code2
let codes[2] = code3
let codes[3] = code4
let codes[4] = code5
let settled = 6
let k = 4
while k >= 0
  if abs(codes[k] - code6) > 1
    break
  end
  let settled = k + 1
  let k = k - 1
end
echo "settled_conversion = $&settled"

* The sense nodes at the seven DEMOD rises, and each rise's move to the last, in uV
meas tran t1 when v(demod)=0.9 rise=1
meas tran t2 when v(demod)=0.9 rise=2
meas tran t3 when v(demod)=0.9 rise=3
meas tran t4 when v(demod)=0.9 rise=4
meas tran t5 when v(demod)=0.9 rise=5
meas tran t6 when v(demod)=0.9 rise=6
meas tran t7 when v(demod)=0.9 rise=7
meas tran p1 find v(sensp) at=$&t1
meas tran p2 find v(sensp) at=$&t2
meas tran p3 find v(sensp) at=$&t3
meas tran p4 find v(sensp) at=$&t4
meas tran p5 find v(sensp) at=$&t5
meas tran p6 find v(sensp) at=$&t6
meas tran p7 find v(sensp) at=$&t7
meas tran n1 find v(sensn) at=$&t1
meas tran n2 find v(sensn) at=$&t2
meas tran n3 find v(sensn) at=$&t3
meas tran n4 find v(sensn) at=$&t4
meas tran n5 find v(sensn) at=$&t5
meas tran n6 find v(sensn) at=$&t6
meas tran n7 find v(sensn) at=$&t7
let m1 = 1e6 * max(abs(p1 - p7), abs(n1 - n7))
let m2 = 1e6 * max(abs(p2 - p7), abs(n2 - n7))
let m3 = 1e6 * max(abs(p3 - p7), abs(n3 - n7))
let m4 = 1e6 * max(abs(p4 - p7), abs(n4 - n7))
let m5 = 1e6 * max(abs(p5 - p7), abs(n5 - n7))
let m6 = 1e6 * max(abs(p6 - p7), abs(n6 - n7))
compose moves values $&m1 $&m2 $&m3 $&m4 $&m5 $&m6
compose rises values $&t1 $&t2 $&t3 $&t4 $&t5 $&t6
echo "plate_move_uv = $&m6"

* Time from the end of reset to the first DEMOD rise from which both sense nodes stay within
* 25 uV (half an LSB at a plate) of their level at the last rise
let plate_settle_us = 1e6 * (t7 - trst)
let k = 5
while k >= 0
  if moves[k] > 25
    break
  end
  let plate_settle_us = 1e6 * (rises[k] - trst)
  let k = k - 1
end
echo "plate_settle_us = $&plate_settle_us"
.endc
.end
