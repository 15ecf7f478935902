* field conversion
.param vcm=0.3 vref=0.6
.param field=6400 gap=2u
.param vf={field * gap}
.param vinj_step=0 test=0
.param tclk=520.8333n
.param trst={20 * tclk}
.param tdemod={trst + 25.5 * tclk}
.param tperiod={128 * tclk}
.param tswap={tdemod + tperiod + tclk}
.csparam field={field}
.csparam tperiod={tperiod}

.include benches/channel.spice

.control
save v(valid) v(code) i(vdd) v(xdut.outp) v(xdut.outn) v(demod)
* The largest step is 200 ns, since the comparator steps hold it fine over every decision.
* At tt this read the same codes as 50 ns.
tran 20n 168u 0 200n

* Read the two codes at the VALID pulses
meas tran code_pos find v(code) when v(valid)=0.9 rise=1
meas tran code_neg find v(code) when v(valid)=0.9 rise=2
echo "code_pos = $&code_pos"
echo "code_neg = $&code_neg"

* Gain error against 256 codes at 6.4 kV/m
let expected = field / 25
let gain_err = abs((code_pos - code_neg) / 2 / expected - 1) * 100
echo "gain_err_pct = $&gain_err"

* Channel offset at the middle trim codes, read as field
let offset_codes = (code_pos + code_neg) / 2
echo "offset_codes = $&offset_codes"

* Supply current over the second period, and DC at the demodulator input
meas tran t_start when v(demod)=0.9 rise=2
let t_stop = t_start + tperiod
meas tran idd_avg avg i(vdd) from=$&t_start to=$&t_stop
let idd = -idd_avg * 1000
echo "idd_ma = $&idd"
let diff = v(xdut.outp) - v(xdut.outn)
meas tran diff_avg avg diff from=$&t_start to=$&t_stop
let dc_diff = abs(diff_avg) * 1000
echo "dc_diff_mv = $&dc_diff"
meas tran diff_pp pp diff from=$&t_start to=$&t_stop

* Lowest amplifier output while converting
meas tran outp_min min v(xdut.outp) from=$&t_start to=$&t_stop
meas tran outn_min min v(xdut.outn) from=$&t_start to=$&t_stop
let out_min = outp_min * 1000
if outn_min < outp_min
  let out_min = outn_min * 1000
end
echo "out_min_mv = $&out_min"
let swing = diff_pp * 1000
echo "swing_mv = $&swing"
.endc
.end
