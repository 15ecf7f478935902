demodulator offset with both inputs at VCM
.param tclk=520.8333n
.param trst={4 * tclk}
.param tdemod={trst + 10.5 * tclk}
.param tperiod={128 * tclk}
.param tstop={tdemod + tperiod + 6 * tclk}
.csparam tstop={tstop}

.include spice/demod.spice

* supplies and references
vdd vdd_src 0 {vdd}
rdd vdd_src VDD 0.5
vss VSS 0 0
vcm VCM 0 0.3
vref VREF 0 0.6
ibias VDD IBIAS 10u

* both sense amplifier outputs at rest
rinp VCM INP 1k
rinn VCM INN 1k

* clocks with real edges, DEMOD half a CLK from CLK
vclk clk_src 0 pulse(0 {vdd} 0 2n 2n {tclk / 2 - 2n} {tclk})
rclk clk_src clk 100
vdem dem_src 0 pulse(0 {vdd} {tdemod} 2n 2n {tperiod / 2 - 2n} {tperiod})
rdem dem_src demod 100
vrst rst_src 0 pwl(0 0 {trst} 0 {trst + 2n} {vdd})
rrst rst_src rst_n 100

* SEL 00, comparator output low
rsel1 sel1 0 10k
rsel0 sel0 0 10k
rcomp comp 0 10k

* input buffers of the logic pins
xbclk clk VSS VSS VDD VDD clk_i sky130_fd_sc_hd__buf_2
xbdem demod VSS VSS VDD VDD demod_i sky130_fd_sc_hd__buf_2
xbrst rst_n VSS VSS VDD VDD rstn_i sky130_fd_sc_hd__buf_2
xbsel1 sel1 VSS VSS VDD VDD sel1_i sky130_fd_sc_hd__buf_2
xbsel0 sel0 VSS VSS VDD VDD sel0_i sky130_fd_sc_hd__buf_2
xbcomp comp VSS VSS VDD VDD comp_i sky130_fd_sc_hd__buf_2

* controller of the channel, run in Icarus
ain [clk_i demod_i rstn_i sel1_i sel0_i comp_i] [d_clk d_demod d_rstn d_sel1 d_sel0 d_comp] to_logic
adut [d_clk d_demod d_rstn d_sel1 d_sel0 d_comp]
+ [d_rst d_s1 d_s2 d_chop d_dump d_enp d_enn d_sample d_cmpclk
+ d_dp8 d_dp7 d_dp6 d_dp5 d_dp4 d_dp3 d_dp2 d_dp1 d_dp0
+ d_dn8 d_dn7 d_dn6 d_dn5 d_dn4 d_dn3 d_dn2 d_dn1 d_dn0
+ d_o9 d_o8 d_o7 d_o6 d_o5 d_o4 d_o3 d_o2 d_o1 d_o0 d_valid] controller
aout [d_s1 d_s2 d_chop d_dump d_enp d_enn d_sample] [s1_l s2_l chop_l dump_l enp_l enn_l sample_l] to_level
.model to_logic adc_bridge in_low=0.9 in_high=0.9
.model to_level dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/readout_ctrl.vvp"]

* kit-cell drivers, true and complement
.subckt switch_drive A X XB VDD VSS
xbuf A VSS VSS VDD VDD X sky130_fd_sc_hd__buf_2
xinv A VSS VSS VDD VDD XB sky130_fd_sc_hd__inv_2
.ends switch_drive

xds1 s1_l s1 s1b VDD VSS switch_drive
xds2 s2_l s2 s2b VDD VSS switch_drive
xdchop chop_l chop chopb VDD VSS switch_drive
xddump dump_l dump dumpb VDD VSS switch_drive
xdenp enp_l enp enpb VDD VSS switch_drive
xdenn enn_l enn ennb VDD VSS switch_drive

xdut VDD VSS IBIAS VCM INP INN OUTP OUTN s1 s1b s2 s2b chop chopb dump dumpb
+ enp enpb enn ennb VREF demod

* ADC sampling switches, their drivers and the DAC as 4 pF a side
* The held output is read on these plates, because the switches open about two gate delays
* after the CLK edge where DUMP and CHOP change.
xsample1 sample_l VSS VSS VDD VDD sample_b sky130_fd_sc_hd__inv_1
xsample2 sample_b VSS VSS VDD VDD sample_buf sky130_fd_sc_hd__inv_1
xswpn OUTP sample_buf topp VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswpp OUTP sample_b topp VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswnn OUTN sample_buf topn VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswnp OUTN sample_b topn VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
cdacp topp VSS 4p
cdacn topn VSS 4p

.control
set num_threads=1
save v(OUTP) v(OUTN) v(topp) v(topn) v(xdut.xopen.xcore.xp) v(xdut.xopen.xcore.xn) v(sample_l) v(sample_buf) v(demod) i(vdd)
tran 20n $&tstop 0 50n

* find where the ADC's nfet switch opens
let diff = v(OUTP) - v(OUTN)
let common = (v(OUTP) + v(OUTN)) / 2
let plates = v(topp) - v(topn)
meas tran t_sample when v(sample_l)=0.9 fall=1
meas tran t_open when v(sample_buf)=0.6 fall=1
let t_edge = t_sample - 1n
let t_late = t_open + 520.8333n
let t_before = t_sample - 4 * 520.8333n
echo "demodoff: switch gate at VREF $&t_open s, CLK edge at $&t_sample s"

* read the held output and what the DAC kept
* The output is read 1 ns before the CLK edge, since the next time point already lies past the
* phase changes and interpolation would mix them in.
meas tran held_edge find diff at=$&t_edge
meas tran held_open find diff at=$&t_open
meas tran held_before find diff at=$&t_before
meas tran held find plates at=$&t_late
meas tran common_v find common at=$&t_edge
let held_mv = held * 1000
let drift_uv = (held_edge - held_before) * 1e6
let race_uv = (held_open - held_edge) * 1e6
let kept_uv = (held - held_edge) * 1e6
echo "demodoff: DAC plates hold $&held_mv mV"
echo "demodoff: held output moved $&drift_uv uV over the last 4 CLK of the hold"
echo "demodoff: held output moved $&race_uv uV from the CLK edge until the switch gate reaches VREF"
echo "demodoff: DAC plates differ from the held output at the edge by $&kept_uv uV"
echo "demodoff: output common mode $&common_v V"

* amplifier offset at the summing nodes
let summing = v(xdut.xopen.xcore.xp) - v(xdut.xopen.xcore.xn)
meas tran amp_offset find summing at=$&t_before
let amp_offset_mv = amp_offset * 1000
let suppression = abs(held_edge / amp_offset)
echo "demodoff: amplifier offset $&amp_offset_mv mV at the summing nodes, held output $&suppression of it"

* supply current over the period
meas tran t_start when v(demod)=0.9 rise=1
let t_stop = t_start + 128 * 520.8333n
meas tran idd_avg avg i(vdd) from=$&t_start to=$&t_stop
let idd_ua = -idd_avg * 1e6
echo "demodoff: supply current $&idd_ua uA, with the 10 uA bias input"

* one LSB is 1.2 V over 1024 codes, differential
let offset_lsb = abs(held) / (1.2 / 1024)
echo "offset_lsb = $&offset_lsb"
echo "idd_ua = $&idd_ua"
.endc
.end
