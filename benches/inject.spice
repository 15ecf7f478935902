* injected gain
.param vdd=1.8
.param vcm=0.6 vref=0.6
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
save v(valid) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
tran 20n 168u 0 50n

* Read the codes at +40 mV and -40 mV of injection
let code = vector(2)
let k = 0
while k < 2
  let pulse = k + 1
  let w = 0
  let bit = 0
  foreach node d0 d1 d2 d3 d4 d5 d6 d7 d8 d9
    meas tran level find v($node) when v(valid)=0.9 rise=$&pulse
    if level > 0.9
      if bit = 9
        let w = w - 512
      else
        let w = w + 2^bit
      end
    end
    let bit = bit + 1
  end
  let code[k] = w
  let k = k + 1
end
let code_inj_pos = code[0]
let code_inj_neg = code[1]
echo "code_inj_pos = $&code_inj_pos"
echo "code_inj_neg = $&code_inj_neg"

* Gain per injected charge, from the nominal Cinj
let gain = (code[0] - code[1]) / (2 * charge_fc)
echo "gain_lsb_per_fc = $&gain"
.endc
.end
