* field overload and return
* Three conversions: field_back, then field_over beyond full scale (+-12.8 kV/m at 25 V/m a code),
* then field_back again. The overload's code must clip at its end of the range, and the
* conversion after the field returns must read the first one's code. field_back is a quarter of
* field_over with the other sign, so that one --at field_over=... sets the case. By default the
* overload is positive: a positive field step lowers each amplifier's output (C0/Cf times the
* step, held by the pseudo-resistor for seconds), toward the second stage's lower headroom.
.param vcm=0.3 vref=0.6
.param field_over=25600 gap=2u
.param field_back={-field_over / 4}
.param vback={field_back * gap}
.param vover={field_over * gap}
.param vinj_step=0 test=0
.param tclk=520.8333n
.param trst={20 * tclk}
.param tdemod={trst + 25.5 * tclk}
.param tperiod={128 * tclk}
* The field moves one CLK after the second and third DEMOD rises, as in the field bench
.param tover={tdemod + tperiod + tclk}
.param tback={tdemod + 2 * tperiod + tclk}
.csparam field_over={field_over}
.csparam tperiod={tperiod}

.include benches/channel_fixture.spice

* Hold the step fine over every SAR decision, as the field bench does
.include benches/comparator_steps.spice

* Field electrode: field_back, field_over from the second period, field_back from the third
vfld fld_src 0 pwl(0 {vcm + vback} {tover} {vcm + vback} {tover + 100n} {vcm + vover}
+ {tback} {vcm + vover} {tback + 100n} {vcm + vback})
vinj vinj_src 0 {vcm}

.control
save v(valid) v(code) v(xdut.outp) v(xdut.outn) v(demod)
* The largest step is 200 ns, as in the field bench
tran 20n 235u 0 200n

* The three codes at the VALID pulses
meas tran code_ref find v(code) when v(valid)=0.9 rise=1
meas tran code_over find v(code) when v(valid)=0.9 rise=2
meas tran code_back find v(code) when v(valid)=0.9 rise=3
echo "code_ref = $&code_ref"
echo "code_over = $&code_over"
echo "code_back = $&code_back"

* The overload's distance from its end of the range (0 when it clips at -512 or 511)
let clip_codes = abs(code_over - 511)
if field_over < 0
  let clip_codes = abs(code_over + 512)
end
echo "clip_codes = $&clip_codes"

* The return's error against the conversion before the overload
let back_err = code_back - code_ref
echo "back_err_codes = $&back_err"

* Lowest and highest amplifier output over the overload's period
meas tran t_over when v(demod)=0.9 rise=2
let t_end = t_over + tperiod
meas tran outp_min min v(xdut.outp) from=$&t_over to=$&t_end
meas tran outn_min min v(xdut.outn) from=$&t_over to=$&t_end
meas tran outp_max max v(xdut.outp) from=$&t_over to=$&t_end
meas tran outn_max max v(xdut.outn) from=$&t_over to=$&t_end
let out_min = outp_min * 1000
if outn_min < outp_min
  let out_min = outn_min * 1000
end
let out_max = outp_max * 1000
if outn_max > outp_max
  let out_max = outn_max * 1000
end
echo "out_min_mv = $&out_min"
echo "out_max_mv = $&out_max"
.endc
.end
