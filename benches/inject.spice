* injected gain
.param vcm=0.3 vref=0.6
.param field=0 gap=2u
.param vf={field * gap}
.param vinj_step=40m test=1
.param cinj_nominal=50f
.param tclk=520.8333n
.param trst={20 * tclk}
.param tdemod={trst + 25.5 * tclk}
.param tperiod={128 * tclk}
.param tswap={tdemod + tperiod + tclk}
.csparam charge_fc={cinj_nominal * vinj_step * 1e15}

.include benches/channel.spice

.control
save v(valid) v(code)
* The largest step is 200 ns, as in the field bench; at tt this read the same codes as 50 ns
tran 20n 168u 0 200n

* Read the codes at +40 mV and -40 mV of injection
meas tran code_inj_pos find v(code) when v(valid)=0.9 rise=1
meas tran code_inj_neg find v(code) when v(valid)=0.9 rise=2
echo "code_inj_pos = $&code_inj_pos"
echo "code_inj_neg = $&code_inj_neg"

* Gain per injected charge, from the nominal Cinj
let gain = (code_inj_pos - code_inj_neg) / (2 * charge_fc)
echo "gain_lsb_per_fc = $&gain"
.endc
.end
