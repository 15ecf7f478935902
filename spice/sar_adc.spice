* SAR ADC

.subckt sar_adc VDD VSS VREF INP INN SAMPLE CLKC DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0 DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0 COMP

* drive the sampling switch
xsample1 SAMPLE VSS VSS VDD VDD sample_b sky130_fd_sc_hd__inv_1
xsample2 sample_b VSS VSS VDD VDD sample_buf sky130_fd_sc_hd__inv_1

* drive the bottom-plate switches
* The VSS switch turns off one gate delay before the VREF switch turns on, so a rising bit never shorts VREF.
xdp8_1 DP8 VSS VSS VDD VDD dp8_b sky130_fd_sc_hd__inv_1
xdp8_2 dp8_b VSS VSS VDD VDD dp8_buf sky130_fd_sc_hd__inv_1
xdp7_1 DP7 VSS VSS VDD VDD dp7_b sky130_fd_sc_hd__inv_1
xdp7_2 dp7_b VSS VSS VDD VDD dp7_buf sky130_fd_sc_hd__inv_1
xdp6_1 DP6 VSS VSS VDD VDD dp6_b sky130_fd_sc_hd__inv_1
xdp6_2 dp6_b VSS VSS VDD VDD dp6_buf sky130_fd_sc_hd__inv_1
xdp5_1 DP5 VSS VSS VDD VDD dp5_b sky130_fd_sc_hd__inv_1
xdp5_2 dp5_b VSS VSS VDD VDD dp5_buf sky130_fd_sc_hd__inv_1
xdp4_1 DP4 VSS VSS VDD VDD dp4_b sky130_fd_sc_hd__inv_1
xdp4_2 dp4_b VSS VSS VDD VDD dp4_buf sky130_fd_sc_hd__inv_1
xdp3_1 DP3 VSS VSS VDD VDD dp3_b sky130_fd_sc_hd__inv_1
xdp3_2 dp3_b VSS VSS VDD VDD dp3_buf sky130_fd_sc_hd__inv_1
xdp2_1 DP2 VSS VSS VDD VDD dp2_b sky130_fd_sc_hd__inv_1
xdp2_2 dp2_b VSS VSS VDD VDD dp2_buf sky130_fd_sc_hd__inv_1
xdp1_1 DP1 VSS VSS VDD VDD dp1_b sky130_fd_sc_hd__inv_1
xdp1_2 dp1_b VSS VSS VDD VDD dp1_buf sky130_fd_sc_hd__inv_1
xdp0_1 DP0 VSS VSS VDD VDD dp0_b sky130_fd_sc_hd__inv_1
xdp0_2 dp0_b VSS VSS VDD VDD dp0_buf sky130_fd_sc_hd__inv_1
xdn8_1 DN8 VSS VSS VDD VDD dn8_b sky130_fd_sc_hd__inv_1
xdn8_2 dn8_b VSS VSS VDD VDD dn8_buf sky130_fd_sc_hd__inv_1
xdn7_1 DN7 VSS VSS VDD VDD dn7_b sky130_fd_sc_hd__inv_1
xdn7_2 dn7_b VSS VSS VDD VDD dn7_buf sky130_fd_sc_hd__inv_1
xdn6_1 DN6 VSS VSS VDD VDD dn6_b sky130_fd_sc_hd__inv_1
xdn6_2 dn6_b VSS VSS VDD VDD dn6_buf sky130_fd_sc_hd__inv_1
xdn5_1 DN5 VSS VSS VDD VDD dn5_b sky130_fd_sc_hd__inv_1
xdn5_2 dn5_b VSS VSS VDD VDD dn5_buf sky130_fd_sc_hd__inv_1
xdn4_1 DN4 VSS VSS VDD VDD dn4_b sky130_fd_sc_hd__inv_1
xdn4_2 dn4_b VSS VSS VDD VDD dn4_buf sky130_fd_sc_hd__inv_1
xdn3_1 DN3 VSS VSS VDD VDD dn3_b sky130_fd_sc_hd__inv_1
xdn3_2 dn3_b VSS VSS VDD VDD dn3_buf sky130_fd_sc_hd__inv_1
xdn2_1 DN2 VSS VSS VDD VDD dn2_b sky130_fd_sc_hd__inv_1
xdn2_2 dn2_b VSS VSS VDD VDD dn2_buf sky130_fd_sc_hd__inv_1
xdn1_1 DN1 VSS VSS VDD VDD dn1_b sky130_fd_sc_hd__inv_1
xdn1_2 dn1_b VSS VSS VDD VDD dn1_buf sky130_fd_sc_hd__inv_1
xdn0_1 DN0 VSS VSS VDD VDD dn0_b sky130_fd_sc_hd__inv_1
xdn0_2 dn0_b VSS VSS VDD VDD dn0_buf sky130_fd_sc_hd__inv_1

* connect the capacitor DAC
xdac VDD VSS VREF INP INN sample_buf sample_b dp8_buf dp7_buf dp6_buf dp5_buf dp4_buf dp3_buf
+ dp2_buf dp1_buf dp0_buf dp8_b dp7_b dp6_b dp5_b dp4_b dp3_b dp2_b dp1_b dp0_b dn8_buf dn7_buf
+ dn6_buf dn5_buf dn4_buf dn3_buf dn2_buf dn1_buf dn0_buf dn8_b dn7_b dn6_b dn5_b dn4_b dn3_b dn2_b
+ dn1_b dn0_b top_p top_n sar_dac

* clock the comparator
xclock CLKC VSS VSS VDD VDD clock sky130_fd_sc_hd__buf_2
xcomp VDD VSS top_p top_n clock out_p out_n comparator

* buffer the decision
* The unused OUTN gets the same buffer to keep the two latch outputs equally loaded.
xcomp_p out_p VSS VSS VDD VDD COMP sky130_fd_sc_hd__buf_1
xcomp_n out_n VSS VSS VDD VDD comp_n sky130_fd_sc_hd__buf_1

.ends sar_adc
