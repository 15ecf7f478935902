* tolfield-readout channel

.include spice/sense_amp.spice
.include spice/sar_adc.spice
.include spice/demod.spice

* Kit-cell driver: true and complement of one control line
.subckt switch_drive A X XB VDD VSS
xbuf A VSS VSS VDD VDD X sky130_fd_sc_hd__buf_2
xinv A VSS VSS VDD VDD XB sky130_fd_sc_hd__inv_2
.ends switch_drive

.subckt readout VDD VSS IBIAS VCM VREF SENSP SENSN TEST INJ VINJ SEL1 SEL0
+ TRIMP6 TRIMP5 TRIMP4 TRIMP3 TRIMP2 TRIMP1 TRIMP0
+ TRIMN6 TRIMN5 TRIMN4 TRIMN3 TRIMN2 TRIMN1 TRIMN0
+ CLK DEMOD RST_N DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 VALID

* Bias
xbias VDD VSS IBIAS ib_ampp ib_ampn ib_trimp ib_trimn ib_demod bias

* Sense amplifiers
xampp VDD VSS ib_ampp ib_trimp VCM VREF VINJ SENSP outp rst rstb injp injpb
+ TRIMP6 TRIMP5 TRIMP4 TRIMP3 TRIMP2 TRIMP1 TRIMP0 sense_amp
xampn VDD VSS ib_ampn ib_trimn VCM VREF VINJ SENSN outn rst rstb injn injnb
+ TRIMN6 TRIMN5 TRIMN4 TRIMN3 TRIMN2 TRIMN1 TRIMN0 sense_amp

* Injection gating: P follows INJ, N its complement, both only under TEST
xinjb INJ VSS VSS VDD VDD inj_b sky130_fd_sc_hd__inv_2
xnandp TEST INJ VSS VSS VDD VDD injpb sky130_fd_sc_hd__nand2_1
xinvp injpb VSS VSS VDD VDD injp sky130_fd_sc_hd__inv_2
xnandn TEST inj_b VSS VSS VDD VDD injnb sky130_fd_sc_hd__nand2_1
xinvn injnb VSS VSS VDD VDD injn sky130_fd_sc_hd__inv_2

* Demodulator: a positive field makes OUTN of the sense pair rise in the DEMOD-high half
xdemod VDD VSS ib_demod VCM outn outp heldp heldn s1 s1b s2 s2b chop chopb dump dumpb
+ enn ennb enp enpb VREF demod

* ADC
xadc VDD VSS VREF heldp heldn sample_l cmpclk_l dp8_l dp7_l dp6_l dp5_l dp4_l dp3_l dp2_l dp1_l dp0_l
+ dn8_l dn7_l dn6_l dn5_l dn4_l dn3_l dn2_l dn1_l dn0_l comp sar_adc

* Input buffers of the logic pins
xbclk CLK VSS VSS VDD VDD clk_i sky130_fd_sc_hd__buf_2
xbdem DEMOD VSS VSS VDD VDD demod_i sky130_fd_sc_hd__buf_2
xbrst RST_N VSS VSS VDD VDD rstn_i sky130_fd_sc_hd__buf_2
xbsel1 SEL1 VSS VSS VDD VDD sel1_i sky130_fd_sc_hd__buf_2
xbsel0 SEL0 VSS VSS VDD VDD sel0_i sky130_fd_sc_hd__buf_2

* Controller: the logic runs in Icarus through d_cosim
* Note that the bridge thresholds are one level: an X between two levels reads as a second clock edge.
ain [clk_i demod_i rstn_i sel1_i sel0_i comp] [d_clk d_demod d_rstn d_sel1 d_sel0 d_comp] to_logic
adut [d_clk d_demod d_rstn d_sel1 d_sel0 d_comp]
+ [d_rst d_s1 d_s2 d_chop d_dump d_enp d_enn d_sample d_cmpclk
+ d_dp8 d_dp7 d_dp6 d_dp5 d_dp4 d_dp3 d_dp2 d_dp1 d_dp0
+ d_dn8 d_dn7 d_dn6 d_dn5 d_dn4 d_dn3 d_dn2 d_dn1 d_dn0
+ d_o9 d_o8 d_o7 d_o6 d_o5 d_o4 d_o3 d_o2 d_o1 d_o0 d_valid] controller
aout [d_rst d_s1 d_s2 d_chop d_dump d_enp d_enn
+ d_sample d_cmpclk d_dp8 d_dp7 d_dp6 d_dp5 d_dp4 d_dp3 d_dp2 d_dp1 d_dp0
+ d_dn8 d_dn7 d_dn6 d_dn5 d_dn4 d_dn3 d_dn2 d_dn1 d_dn0
+ d_o9 d_o8 d_o7 d_o6 d_o5 d_o4 d_o3 d_o2 d_o1 d_o0 d_valid]
+ [rst_l s1_l s2_l chop_l dump_l enp_l enn_l
+ sample_l cmpclk_l dp8_l dp7_l dp6_l dp5_l dp4_l dp3_l dp2_l dp1_l dp0_l
+ dn8_l dn7_l dn6_l dn5_l dn4_l dn3_l dn2_l dn1_l dn0_l
+ o9_l o8_l o7_l o6_l o5_l o4_l o3_l o2_l o1_l o0_l valid_l] to_level
.model to_logic adc_bridge in_low={vdd / 2} in_high={vdd / 2}
.model to_level dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/readout_ctrl.vvp"]

* Switch drivers of the sense amplifiers and the demodulator
xdrst rst_l rst rstb VDD VSS switch_drive
xds1 s1_l s1 s1b VDD VSS switch_drive
xds2 s2_l s2 s2b VDD VSS switch_drive
xdchop chop_l chop chopb VDD VSS switch_drive
xddump dump_l dump dumpb VDD VSS switch_drive
xdenp enp_l enp enpb VDD VSS switch_drive
xdenn enn_l enn ennb VDD VSS switch_drive

* Output buffers
xo9 o9_l VSS VSS VDD VDD DOUT9 sky130_fd_sc_hd__buf_2
xo8 o8_l VSS VSS VDD VDD DOUT8 sky130_fd_sc_hd__buf_2
xo7 o7_l VSS VSS VDD VDD DOUT7 sky130_fd_sc_hd__buf_2
xo6 o6_l VSS VSS VDD VDD DOUT6 sky130_fd_sc_hd__buf_2
xo5 o5_l VSS VSS VDD VDD DOUT5 sky130_fd_sc_hd__buf_2
xo4 o4_l VSS VSS VDD VDD DOUT4 sky130_fd_sc_hd__buf_2
xo3 o3_l VSS VSS VDD VDD DOUT3 sky130_fd_sc_hd__buf_2
xo2 o2_l VSS VSS VDD VDD DOUT2 sky130_fd_sc_hd__buf_2
xo1 o1_l VSS VSS VDD VDD DOUT1 sky130_fd_sc_hd__buf_2
xo0 o0_l VSS VSS VDD VDD DOUT0 sky130_fd_sc_hd__buf_2
xov valid_l VSS VSS VDD VDD VALID sky130_fd_sc_hd__buf_2

.ends readout
