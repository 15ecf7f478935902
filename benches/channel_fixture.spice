* channel fixture

.include benches/shutter.spice
.include benches/decoder.spice
.include spice/readout.spice

* Supplies and references
vdd vdd_src 0 {vdd}
rdd vdd_src vdd 0.5
vss vss 0 0
ibias vdd ibias_pin 5u
vcm vcm 0 {vcm}
vref vref 0 {vref}

* Shutter and injection level, from the bench's fld_src and vinj_src
rinjsrc vinj_src vinj 1k
rfld fld_src fld 1k
xshutter fld sensp sensn vss shutter phase={-2 * 3.141592653589793 * 15k * tdemod}

* Clocks with real edges, DEMOD half a CLK from CLK
vclk clk_src 0 pulse(0 {vdd} 0 2n 2n {tclk / 2 - 2n} {tclk})
rclk clk_src clk 100
vdem dem_src 0 pulse(0 {vdd} {tdemod} 2n 2n {tperiod / 2 - 2n} {tperiod})
rdem dem_src demod 100
vrst rst_src 0 pwl(0 0 {trst} 0 {trst + 2n} {vdd})
rrst rst_src rst_n 100

* Static logic pins: SEL 00, TEST off, mid trim codes
rsel1 sel1 0 10k
rsel0 sel0 0 10k
vtest test_src 0 {test * vdd}
rtest test_src test 10k
vinjclk inj_src 0 pulse(0 {test * vdd} {tdemod} 2n 2n {tperiod / 2 - 2n} {tperiod})
rinj inj_src inj 100
vtrimhi trimhi 0 {vdd}
rp6 trimhi tp6 10k
rp5 tp5 0 10k
rp4 tp4 0 10k
rp3 tp3 0 10k
rp2 tp2 0 10k
rp1 tp1 0 10k
rp0 tp0 0 10k
rn6 trimhi tn6 10k
rn5 tn5 0 10k
rn4 tn4 0 10k
rn3 tn3 0 10k
rn2 tn2 0 10k
rn1 tn1 0 10k
rn0 tn0 0 10k

xdut vdd vss ibias_pin vcm vref sensp sensn test inj vinj sel1 sel0
+ tp6 tp5 tp4 tp3 tp2 tp1 tp0 tn6 tn5 tn4 tn3 tn2 tn1 tn0
+ clk demod rst_n d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 valid readout

* Output code for the measures
xdecoder d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 code code_decoder

* Next stage of the outputs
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
