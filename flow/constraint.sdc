# ============================================================================
# constraint.sdc: rowramp_ctrl clocks, port budgets and trip latches
# ============================================================================
source /opt/signoff/sdc.tcl

current_design rowramp_ctrl

set period 5.0

# ----------------------------------------------------------------------------
# Clocks
# ----------------------------------------------------------------------------
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.10 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# Each comparator output clocks its own channel latch. A channel trips once
# a conversion, so the period only times the hit flag against a repeated edge.
for {set channel 0} {$channel < 5} {incr channel} {
  create_clock -name trip$channel -period $period [get_ports "trip\[$channel\]"]
}
set trips [get_clocks trip*]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# ----------------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------------
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -late  -net_delay  1.05

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
set chip_inputs  [get_ports {rst_n start trim_load trim_in[*] delay_load delay_in[*]}]
set chip_outputs [get_ports {busy cal_done cal_fault cal_code[*] code0[*] code1[*] code2[*] code3[*]}]
set core_outputs [get_ports {samp az sel ramp_reset steer half trim[*]}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

set outside [at_mean_arrival clk]

# chip side, a fifth of the period each way
set_input_delay  {*}$outside -max 1.0 $chip_inputs
set_input_delay  {*}$outside -min 0.1 $chip_inputs
set_output_delay {*}$outside -max 1.0 $chip_outputs
set_output_delay {*}$outside -min 0.0 $chip_outputs

# The switch drivers and the trim DAC in the analog core have no registers.
# Their controls must arrive within a half period, because the count takes
# its first step on the opposite edge when the count-start delay is one.
set_output_delay {*}$outside -max [expr {$period / 2}] $core_outputs
set_output_delay {*}$outside -min 0.0 $core_outputs

# ----------------------------------------------------------------------------
# Count-start delay
# ----------------------------------------------------------------------------
# count_delay is loaded only while busy is low. steer is then low and holds
# the count clear, and it rises at least 20 cycles later. The register's
# paths are given four cycles.
set delay_registers [get_cells count_delay*]
set_multicycle_path -setup 4 -from $delay_registers
set_multicycle_path -hold  3 -from $delay_registers

# ----------------------------------------------------------------------------
# Trip latches
# ----------------------------------------------------------------------------
# The trips are asynchronous to clk. The Gray count changes one bit at a
# time, a half period apart, so a latch reads one of two neighbouring codes
# as long as the changes reach it in order, which needs the spread of the
# bits' arrivals to stay well under a half period. Every bit is held within
# a half period of its launching edge, and none arrives before its
# register's clock-to-output delay.
set gray_registers [get_cells {lsb_rise* lsb_fall* upper_rise* upper_fall*}]
set_max_delay -ignore_clock_latency [expr {$period / 2}] -from $gray_registers -to $trips

# armed must release the latches before the earliest trip, which follows the
# steering edge by at least the comparator delay (1.7 ns at ff_hot).
set_max_delay -ignore_clock_latency 1.5 -from [get_cells armed*] -to $trips

# no hold check across either crossing
set_false_path -hold -from [get_clocks clk] -to $trips

# The sequencer reads the codes at the ramp end, at least 1.5 cycles after
# the last trip that can change them, and the early flag samples the trip
# level on the arming edge.
set_max_delay -ignore_clock_latency $period -from $trips -to [get_clocks clk]
set_false_path -hold -from $trips -to [get_clocks clk]
