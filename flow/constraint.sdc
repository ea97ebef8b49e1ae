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
set chip_inputs  [get_ports {start}]
set async_inputs [get_ports {rst_n bias_good trim_load trim_in[*] delay_load delay_in[*]}]
set chip_outputs [get_ports {busy cal_done cal_fault}]
set code_outputs [get_ports {bias_lost cal_code[*] code0[*] code1[*] code2[*] code3[*]}]
set core_outputs [get_ports {samp az sel ramp_reset steer half trim[*]}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

set outside [at_mean_arrival clk]

# chip side, a fifth of the period each way
set_input_delay  {*}$outside -max 1.0 $chip_inputs
set_input_delay  {*}$outside -min 0.1 $chip_inputs
set_input_delay  {*}$outside -max 1.0 $async_inputs
set_input_delay  {*}$outside -min 0.1 $async_inputs
set_output_delay {*}$outside -max 1.0 $chip_outputs
set_output_delay {*}$outside -min 0.0 $chip_outputs

# The code pins are judged at the macro's edge, where the conversion ends.
set_output_delay {*}$outside -max 0.0 $code_outputs
set_output_delay {*}$outside -min 0.0 $code_outputs

# The switch drivers and the trim DAC in the analog core have no registers.
# Their controls must arrive within a half period, because at a count-start
# delay of one the count starts on the falling edge after the steering edge.
set_output_delay {*}$outside -max [expr {$period / 2}] $core_outputs
set_output_delay {*}$outside -min 0.0 $core_outputs

# ----------------------------------------------------------------------------
# Asynchronous inputs
# ----------------------------------------------------------------------------
# rst_n reaches only the three flops of the reset synchroniser, and
# bias_good, the load pins and their data words only the first flop of
# their own synchronisers. Those flops may go metastable, so the paths get
# no hold check and only a bound of one period on the wire. Recovery and
# removal of every other register are timed from reset_sync or reset_fall
# as ordinary paths.
set first_stages [get_cells {reset_meta* reset_sync* reset_fall* *capture.load_meta* *capture.data_meta* bias_meta*}]
set_max_delay -ignore_clock_latency $period -from $async_inputs -to $first_stages
set_false_path -hold -from $async_inputs -to $first_stages

# ----------------------------------------------------------------------------
# Count-start delay
# ----------------------------------------------------------------------------
# delay_two, the count-start delay, is loaded only while the controller is
# idle. armed and armed_fall are then low and hold the count and the freeze
# flags clear, and steer rises at least 21 cycles later. The register's
# paths are given four cycles.
set delay_registers [get_cells delay_two*]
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

# The freeze flag rises on the edge that enters code 127 and stops a latch
# from taking a trip. A trip that races it reads 126 or 127 in either order
# of arrival. The last trip that a latch can take therefore arrives within
# this bound of the freeze edge.
set freeze_registers [get_cells {freeze_rise* freeze_fall*}]
set_max_delay -ignore_clock_latency [expr {$period / 2}] -from $freeze_registers -to $trips

# armed releases the latch clear on the steering edge. A trip that rises
# before the release is complete gives its latch no edge and must reach the
# early flag, which takes the trip level on the next rising edge. This bound
# and the one on the early flag below add up to less than that period.
set_max_delay -ignore_clock_latency 1.5 -from [get_cells armed*] -to $trips

# no hold check across either crossing
set_false_path -hold -from [get_clocks clk] -to $trips

# The latch contents are held on the falling edge 131 half-periods after
# the steering edge, two half-periods after the freeze at count delay 2 and
# three at delay 1. The freeze bound above and this one add up to the two
# half-periods. The same bound takes the trip level to the early flag.
set_max_delay -ignore_clock_latency [expr {$period / 2}] -from $trips -to [get_clocks clk]
set_false_path -hold -from $trips -to [get_clocks clk]

# ----------------------------------------------------------------------------
# Code pins
# ----------------------------------------------------------------------------
# The code pins decode the contents held on the falling edge 131
# half-periods after the steering edge, with no register after them. They
# change only on that edge, and the chip reads them once busy falls, on the
# rising edge 138 half-periods after the steering edge, 3.5 cycles after
# the hold edge.
set held_registers [get_cells {*held_hit* *held_early* *held_rise* *held_fall*}]
set_multicycle_path -setup 4 -from $held_registers -to $code_outputs
set_multicycle_path -hold  3 -from $held_registers -to $code_outputs

# bias_lost is held with the codes and may still rise on the falling edges
# 133 and 135 half-periods after the steering edge, 1.5 cycles before the
# read.
set lost_register [get_cells bias_lost*]
set_multicycle_path -setup 2 -from $lost_register -to $code_outputs
set_multicycle_path -hold  1 -from $lost_register -to $code_outputs
