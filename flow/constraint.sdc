# Readout controller constraints

source /opt/signoff/sdc.tcl

# Clock at 128 per shutter period of 15 kHz
create_clock -name clk -period 520.8 [get_ports clk]
set period [get_property [get_clocks clk] period]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Derate cells and nets by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load the ports as the channel does
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Count port budgets from the mean clock arrival at the registers
set outside [at_mean_arrival clk]

# Comparator decision
# COMP is launched by cmp_clk, which rises with CLK's fall, and the comparator decides in
# under 100 ns.
set_input_delay {*}$outside -clock_fall -max 100 [get_ports comp]
set_input_delay {*}$outside -clock_fall -min 0 [get_ports comp]

# Switch, DAC and result lines
# The DAC and the switches must settle in CLK's high half, before the comparator fires.
set data_outputs [get_ports {amp_rst s1 s2 chop dump enp enn adc_sample dp[*] dn[*] dout[*] valid}]
set_output_delay {*}$outside -max [expr {$period / 2}] $data_outputs
set_output_delay {*}$outside -min 0 $data_outputs

# cmp_clk is CLK's low half, gated, and carries no data, so it has no output delay

# Asynchronous inputs
# DEMOD and SEL have no phase to CLK and each enters a two-flop synchroniser, and RST_N clears
# at once and is released through one. Their wire to the first flop is bounded to a small part
# of the period, and no hold check applies.
set async_inputs [get_ports {demod rst_n sel[*]}]
set_max_delay 10 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs
