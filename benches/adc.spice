SAR ADC bench with its controller

.param vref=0.6 vin_cm=0.6
.param lsb=1.171875m
.param tclk=520.8333n
.param trst={20 * tclk}
.param tdemod={trst + 25.5 * tclk}
.param tperiod={128 * tclk}
.csparam tclk={tclk}
.csparam tdemod={tdemod}
.csparam tperiod={tperiod}
.csparam lsb={lsb}
.csparam supply={vdd}
.include spice/sar_adc.spice
.include benches/decoder.spice

* Fine steps over every comparator evaluation
* The latch regenerates in well under a nanosecond, and with the run's usual steps ngspice makes
* wrong, repeatable decisions on inputs of a few mV. The include puts breakpoints 0.25 ns apart
* over each evaluation, and its source is 1 inside those windows for the checks below.
.include benches/comparator_steps.spice

* Supplies and reference
* The ADC has a supply of its own, so that idd_ua leaves out the bench's buffers.
vdd vdd 0 {vdd}
vadc vdd_adc 0 {vdd}
vref vref_src 0 {vref}
rref vref_src vref 1k

* Logic pins, DEMOD half a CLK from CLK
* CLK is a logic oscillator straight into the controller: the breakpoints of an analog clock's
* edges would cost about 50 time points a CLK, most of the run.
vosc osc_control 0 0
aclk osc_control d_clk clock_source
.model clock_source d_osc(cntl_array=[-1 1] freq_array=[{1 / tclk} {1 / tclk}] duty_cycle=0.5
+ init_phase=180 rise_delay=1p fall_delay=1p)
vdem dem_src 0 pulse(0 {vdd} {tdemod} 2n 2n {tperiod / 2 - 2n} {tperiod})
rdem dem_src demod 100
vrst rst_src 0 pwl(0 0 {trst} 0 {trst + 2n} {vdd})
rrst rst_src rst_n 100
rsel1 sel1 0 10k
rsel0 sel0 0 10k

* Input of each conversion in LSB, changed at the DEMOD fall before its sampling
* Conversion k (DEMOD rise k) samples at the end of the period before it: first a sweep in
* quarter LSB, then inputs near zero each right after a code of about +200 or -200 LSB. Small
* inputs lie an eighth of an LSB off the quarter grid, because without mismatch the code
* transitions fall on whole LSB, and a comparator given exactly zero decides on numerical residue.
.param tx={tdemod + 0.5 * tperiod}
vinput input 0 pwl(0 0
+ {tx + 0 * tperiod} -2.875      {tx + 1 * tperiod} -2.875      {tx + 1 * tperiod + 10n} -2.625
+ {tx + 2 * tperiod} -2.625      {tx + 2 * tperiod + 10n} -2.375
+ {tx + 3 * tperiod} -2.375      {tx + 3 * tperiod + 10n} -2.125
+ {tx + 4 * tperiod} -2.125      {tx + 4 * tperiod + 10n} -1.875
+ {tx + 5 * tperiod} -1.875      {tx + 5 * tperiod + 10n} -1.625
+ {tx + 6 * tperiod} -1.625      {tx + 6 * tperiod + 10n} -1.375
+ {tx + 7 * tperiod} -1.375      {tx + 7 * tperiod + 10n} -1.125
+ {tx + 8 * tperiod} -1.125      {tx + 8 * tperiod + 10n} -0.875
+ {tx + 9 * tperiod} -0.875      {tx + 9 * tperiod + 10n} -0.625
+ {tx + 10 * tperiod} -0.625     {tx + 10 * tperiod + 10n} -0.375
+ {tx + 11 * tperiod} -0.375     {tx + 11 * tperiod + 10n} -0.125
+ {tx + 12 * tperiod} -0.125     {tx + 12 * tperiod + 10n} 0.125
+ {tx + 13 * tperiod} 0.125      {tx + 13 * tperiod + 10n} 0.375
+ {tx + 14 * tperiod} 0.375      {tx + 14 * tperiod + 10n} 0.625
+ {tx + 15 * tperiod} 0.625      {tx + 15 * tperiod + 10n} 0.875
+ {tx + 16 * tperiod} 0.875      {tx + 16 * tperiod + 10n} 1.125
+ {tx + 17 * tperiod} 1.125      {tx + 17 * tperiod + 10n} 1.375
+ {tx + 18 * tperiod} 1.375      {tx + 18 * tperiod + 10n} 1.625
+ {tx + 19 * tperiod} 1.625      {tx + 19 * tperiod + 10n} 1.875
+ {tx + 20 * tperiod} 1.875      {tx + 20 * tperiod + 10n} 2.125
+ {tx + 21 * tperiod} 2.125      {tx + 21 * tperiod + 10n} 2.375
+ {tx + 22 * tperiod} 2.375      {tx + 22 * tperiod + 10n} 2.625
+ {tx + 23 * tperiod} 2.625      {tx + 23 * tperiod + 10n} 2.875
+ {tx + 24 * tperiod} 2.875      {tx + 24 * tperiod + 10n} 3.125
+ {tx + 25 * tperiod} 3.125      {tx + 25 * tperiod + 10n} 200
+ {tx + 26 * tperiod} 200        {tx + 26 * tperiod + 10n} -0.125
+ {tx + 27 * tperiod} -0.125     {tx + 27 * tperiod + 10n} -200
+ {tx + 28 * tperiod} -200       {tx + 28 * tperiod + 10n} -0.125
+ {tx + 29 * tperiod} -0.125     {tx + 29 * tperiod + 10n} 200
+ {tx + 30 * tperiod} 200        {tx + 30 * tperiod + 10n} 0.125
+ {tx + 31 * tperiod} 0.125      {tx + 31 * tperiod + 10n} -200
+ {tx + 32 * tperiod} -200       {tx + 32 * tperiod + 10n} 0.125
+ {tx + 33 * tperiod} 0.125      {tx + 33 * tperiod + 10n} 200
+ {tx + 34 * tperiod} 200        {tx + 34 * tperiod + 10n} 0.375
+ {tx + 35 * tperiod} 0.375      {tx + 35 * tperiod + 10n} -200
+ {tx + 36 * tperiod} -200       {tx + 36 * tperiod + 10n} 0.375
+ {tx + 37 * tperiod} 0.375)
rinput input 0 1meg
binp inp_src 0 v = {vin_cm} + v(input) * {lsb / 2}
binn inn_src 0 v = {vin_cm} - v(input) * {lsb / 2}
rinp inp_src inp 1k
rinn inn_src inn 1k

* Logic pin buffers
xbdem demod 0 0 vdd vdd demod_i sky130_fd_sc_hd__buf_2
xbrst rst_n 0 0 vdd vdd rstn_i sky130_fd_sc_hd__buf_2
xbsel1 sel1 0 0 vdd vdd sel1_i sky130_fd_sc_hd__buf_2
xbsel0 sel0 0 0 vdd vdd sel0_i sky130_fd_sc_hd__buf_2

* Controller in Icarus through d_cosim
ain [demod_i rstn_i sel1_i sel0_i comp] [d_demod d_rstn d_sel1 d_sel0 d_comp] to_logic
adut [d_clk d_demod d_rstn d_sel1 d_sel0 d_comp]
+ [d_rst d_s1 d_s2 d_chop d_dump d_enp d_enn d_sample d_cmpclk
+ d_dp8 d_dp7 d_dp6 d_dp5 d_dp4 d_dp3 d_dp2 d_dp1 d_dp0
+ d_dn8 d_dn7 d_dn6 d_dn5 d_dn4 d_dn3 d_dn2 d_dn1 d_dn0
+ d_o9 d_o8 d_o7 d_o6 d_o5 d_o4 d_o3 d_o2 d_o1 d_o0 d_valid] controller
aout [d_sample d_cmpclk d_dp8 d_dp7 d_dp6 d_dp5 d_dp4 d_dp3 d_dp2 d_dp1 d_dp0
+ d_dn8 d_dn7 d_dn6 d_dn5 d_dn4 d_dn3 d_dn2 d_dn1 d_dn0
+ d_o9 d_o8 d_o7 d_o6 d_o5 d_o4 d_o3 d_o2 d_o1 d_o0 d_valid]
+ [sample_l cmpclk_l dp8_l dp7_l dp6_l dp5_l dp4_l dp3_l dp2_l dp1_l dp0_l
+ dn8_l dn7_l dn6_l dn5_l dn4_l dn3_l dn2_l dn1_l dn0_l
+ o9_l o8_l o7_l o6_l o5_l o4_l o3_l o2_l o1_l o0_l valid_l] to_level
.model to_logic adc_bridge in_low={vdd / 2} in_high={vdd / 2}
.model to_level dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/readout_ctrl.vvp"]

* ADC, its kit-cell drivers inside
xdut vdd_adc 0 vref inp inn sample_l cmpclk_l dp8_l dp7_l dp6_l dp5_l dp4_l dp3_l dp2_l dp1_l dp0_l
+ dn8_l dn7_l dn6_l dn5_l dn4_l dn3_l dn2_l dn1_l dn0_l comp sar_adc

* Output buffers and code
xo9 o9_l 0 0 vdd vdd d9 sky130_fd_sc_hd__buf_2
xo8 o8_l 0 0 vdd vdd d8 sky130_fd_sc_hd__buf_2
xo7 o7_l 0 0 vdd vdd d7 sky130_fd_sc_hd__buf_2
xo6 o6_l 0 0 vdd vdd d6 sky130_fd_sc_hd__buf_2
xo5 o5_l 0 0 vdd vdd d5 sky130_fd_sc_hd__buf_2
xo4 o4_l 0 0 vdd vdd d4 sky130_fd_sc_hd__buf_2
xo3 o3_l 0 0 vdd vdd d3 sky130_fd_sc_hd__buf_2
xo2 o2_l 0 0 vdd vdd d2 sky130_fd_sc_hd__buf_2
xo1 o1_l 0 0 vdd vdd d1 sky130_fd_sc_hd__buf_2
xo0 o0_l 0 0 vdd vdd d0 sky130_fd_sc_hd__buf_2
xov valid_l 0 0 vdd vdd valid sky130_fd_sc_hd__buf_2
xdecoder d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 code code_decoder

.control
set num_threads=1
let conversions = 37
let stop = tdemod + conversions * tperiod + 16 * tclk
save v(input) v(code) v(valid) v(sample_l) v(cmpclk_l) v(comparator_steps) v(vref) i(vadc) i(vref)
+ v(xdut.clock) v(xdut.top_p) v(xdut.top_n) v(xdut.xcomp.latchp) v(xdut.xcomp.latchn)
tran 20n $&stop 0 50n

* Count the VALID rises
* Measures past the last edge would fail and void the run, so edges are counted first and a
* missing or extra one is charged to the figure it spoils.
let high = v(valid) gt 0.9
let points = length(high)
let found = floor(mean(high[1, points - 1] * (1 - high[0, points - 2])) * (points - 1) + 0.5)

* Read each code and its input at VALID
let read = found
if read gt conversions
  let read = conversions
end
let codes = vector(conversions) * 0
let inputs = vector(conversions) * 0
let k = 0
while k lt read
  let rise = k + 1
  meas tran code_at find v(code) when v(valid)=0.9 rise=$&rise > /dev/null
  meas tran input_at find v(input) when v(valid)=0.9 rise=$&rise > /dev/null
  let codes[k] = floor(code_at + 0.5)
  let inputs[k] = input_at
  let code_now = codes[k]
  echo "conversion $&rise: input $&input_at LSB, code $&code_now"
  let k = k + 1
end

* Mark the evaluations
* Every rise of the comparator clock from the first DEMOD rise on starts an evaluation: six
* flush the comparator while the ADC samples, then ten decide. The latch has settled when its
* outputs are 0.9 VDD apart. SAMPLE falls with CLKC on the same ramp, so a low threshold on it
* keeps that fall from reading as a rise of a deciding clock.
let half = supply / 2
let nearly = 0.9 * supply
let expected = 16 * conversions
let running = time gt tdemod
let deciding = (v(sample_l) lt 0.45) * running
let split = abs(v(xdut.xcomp.latchp) - v(xdut.xcomp.latchn))
let high = v(xdut.clock) gt half
let edge_marks = high[1, points - 1] * (1 - high[0, points - 2]) * running[1, points - 1]
let high = split * (v(cmpclk_l) gt 0.9) * running gt nearly
let settle_marks = high[1, points - 1] * (1 - high[0, points - 2])
let evaluation = v(cmpclk_l) * deciding
let regeneration = split * (v(cmpclk_l) gt 0.9) * deciding

* Count the edges and settlings outside a window
let window = v(comparator_steps)
let outside = window[1, points - 1] lt 0.5
let edges = floor(mean(edge_marks) * (points - 1) + 0.5)
let settles = floor(mean(settle_marks) * (points - 1) + 0.5)
let windows_missed = floor(mean(edge_marks * outside + settle_marks * outside) * (points - 1) + 0.5)
let windows_missed = windows_missed + abs(edges - expected) + abs(settles - expected)
echo "read $&found VALID rises of $&conversions, $&edges evaluations and $&settles settlings of $&expected"

* Time each decision from CLKC
* Measures store their results to seven digits, so the delays are measured whole rather than
* as differences of two times past 1 ms.
let decision_ns = 0
let settle_ns = 0
let high = evaluation gt 0.9
let timed = floor(mean(high[1, points - 1] * (1 - high[0, points - 2])) * (points - 1) + 0.5)
let high = regeneration gt nearly
let timed = min(timed, floor(mean(high[1, points - 1] * (1 - high[0, points - 2])) * (points - 1) + 0.5))
let k = 1
while k le timed
  meas tran decided trig evaluation val=0.9 rise=$&k targ regeneration val=$&half rise=$&k > /dev/null
  meas tran settled trig evaluation val=0.9 rise=$&k targ regeneration val=$&nearly rise=$&k > /dev/null
  let decision_ns = max(decision_ns, decided / 1n)
  let settle_ns = max(settle_ns, settled / 1n)
  let k = k + 1
end

* Find the comparator offset from the sweep
* Sweep conversions are those with a small input after a small input, repeats have a small
* input after a large one.
let large = 10
let offset = 0
let swept = 0
let k = 0
while k lt read
  let previous = 0
  if k gt 0
    let previous = inputs[k - 1]
  end
  if abs(inputs[k]) lt large and abs(previous) lt large
    let offset = offset + codes[k] - inputs[k]
    let swept = swept + 1
  end
  let k = k + 1
end
if swept gt 0
  let offset = offset / swept
end

* Count the wrong codes and the steps down
* A sweep code is wrong more than 1 LSB from its input plus the sweep's mean offset, a repeat
* is wrong unless it reads as the sweep did at the same input, and a large code is wrong more
* than 5 % plus 1 LSB from its input, which leaves room for the top-plate parasitic. Every
* conversion without a VALID counts as wrong.
let wrong_decisions = abs(found - conversions)
let nonmonotone_steps = 0
if swept eq 0
  let wrong_decisions = conversions
end
let last = -1
let k = 0
while k lt read
  let previous = 0
  if k gt 0
    let previous = inputs[k - 1]
  end
  let deviation = codes[k] - inputs[k] - offset
  if abs(inputs[k]) ge large
    if abs(deviation) gt 0.05 * abs(inputs[k]) + 1
      let wrong_decisions = wrong_decisions + 1
    end
  end
  if abs(inputs[k]) lt large and abs(previous) lt large
    if abs(deviation) gt 1
      let wrong_decisions = wrong_decisions + 1
    end
    if last ge 0
      if (codes[k] - codes[last]) * (inputs[k] - inputs[last]) lt 0
        let nonmonotone_steps = nonmonotone_steps + 1
      end
    end
    let last = k
  end
  if abs(inputs[k]) lt large and abs(previous) ge large
    let matched = 0
    let j = 0
    while j lt read
      let before = 0
      if j gt 0
        let before = inputs[j - 1]
      end
      if abs(inputs[j] - inputs[k]) lt 0.01 and abs(before) lt large
        let matched = 1
        if codes[j] ne codes[k]
          let wrong_decisions = wrong_decisions + 1
        end
      end
      let j = j + 1
    end
    if matched eq 0
      let wrong_decisions = wrong_decisions + 1
    end
  end
  let k = k + 1
end

* Print the figures
* Over the sweep, the mean of code less input is a floor staircase's offset less half an LSB,
* with the offset rounded to the nearest quarter LSB.
let sweep_offset_lsb = offset + 0.5
echo "sweep_offset_lsb = $&sweep_offset_lsb"
echo "wrong_decisions = $&wrong_decisions"
echo "nonmonotone_steps = $&nonmonotone_steps"
echo "windows_missed = $&windows_missed"
if timed eq 10 * conversions
  echo "decision_ns = $&decision_ns"
  echo "settle_ns = $&settle_ns"
else
  echo "timed only $&timed decisions, so no decision time is given"
end

* Read the supply and reference over the converting periods
let from = tdemod + tperiod
let to = tdemod + conversions * tperiod
meas tran idd avg i(vadc) from=$&from to=$&to > /dev/null
meas tran iref avg i(vref) from=$&from to=$&to > /dev/null
let idd_ua = -idd / 1u
let iref_ua = -iref / 1u
echo "idd_ua = $&idd_ua"
echo "iref_ua = $&iref_ua"

* Read the top-plate parasitic from the first MSB step
let early = tdemod + tperiod + 3.4 * tclk
let late = tdemod + tperiod + 3.95 * tclk
meas tran top_p0 find v(xdut.top_p) at=$&early > /dev/null
meas tran top_n0 find v(xdut.top_n) at=$&early > /dev/null
meas tran top_p1 find v(xdut.top_p) at=$&late > /dev/null
meas tran top_n1 find v(xdut.top_n) at=$&late > /dev/null
meas tran reference find v(vref) at=$&late > /dev/null
let step = max(abs(top_p1 - top_p0), abs(top_n1 - top_n0))
let parasitic_pct = 100 * (0.5 * reference / step - 1)
echo "parasitic_pct = $&parasitic_pct"
.endc
.end
