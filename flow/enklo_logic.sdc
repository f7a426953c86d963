source /opt/signoff/sdc.tcl

# CLOCKS
# The gated search and trim clocks need no clocks of their own, since ref_clk propagates through
# the kit's gating cell and the cell's Liberty times the enable.
create_clock -name ref_clk -period 5.0 [get_ports ref_clk]
create_clock -name fb_clk -period 20.0 [get_ports fb_clk]
create_clock -name pclk -period 20.0 [get_ports pclk]

set_clock_uncertainty -setup 0.10 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# DRIVE AND LOAD
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# CLOCK CROSSINGS
# Every crossing ends on a two-flop synchroniser or on a word held still under a toggle handshake,
# so it gets a bound of one ref_clk period instead of a clock group. The bound keeps the bits of a
# held word together and leaves the synchroniser most of its cycle to resolve, and hold does not
# apply across unrelated clocks.
set domains {ref_clk fb_clk pclk}
foreach launch $domains {
  foreach capture $domains {
    if {$launch eq $capture} continue
    set_max_delay 5.0 -ignore_clock_latency -from [get_clocks $launch] -to [get_clocks $capture]
    set_false_path -hold -from [get_clocks $launch] -to [get_clocks $capture]
  }
}

# ASYNCHRONOUS INPUTS
# ph_err and rst_n are sampled by synchronisers and reset synchronisers only, so they keep a
# one-period bound and no hold check.
set asynchronous [get_ports {ph_err rst_n}]
set_input_delay 0.0 -clock ref_clk $asynchronous
set_max_delay 5.0 -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous

# APB
set apb_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set apb_outputs [get_ports {prdata[*] pready pslverr}]
set apb_clock [at_mean_arrival pclk]
set_input_delay {*}$apb_clock -max 6.0 $apb_inputs
set_input_delay {*}$apb_clock -min 0.0 $apb_inputs
set_output_delay {*}$apb_clock -max 6.0 $apb_outputs
set_output_delay {*}$apb_clock -min 0.0 $apb_outputs

# ANALOG CONTROLS
# The controls are static while the analog blocks use them, but each still settles within
# 60 % of a ref_clk period. lock is masked from fb_clk, and that path keeps the crossing bound
# less the same output delay.
set analog_outputs [get_ports {en bank[*] trim[*] loop_en pre_lo pre_mid pre_hi en1 en2 en4 \
                               div2_en div4_en lock cal_fail}]
set reference_clock [at_mean_arrival ref_clk]
set_output_delay {*}$reference_clock -max 2.0 $analog_outputs
set_output_delay {*}$reference_clock -min 0.0 $analog_outputs

# MULTICYCLE PATHS
# The counter loads count four ref_clk cycles after gate_pos falls. The rising-edge count stops
# as gate_pos falls and the falling-edge count at most one and a half cycles later, so both hold
# still for at least two cycles before the load.
set edge_counts [get_cells {u_counter.rising_count* u_counter.falling_count*}]
set_multicycle_path 2 -setup -from $edge_counts -to [get_cells u_counter.count*]
set_multicycle_path 1 -hold -from $edge_counts -to [get_cells u_counter.count*]

# Trim loads low_count and high_count as their count windows end, and no register takes them in
# before the twelve steps of the product (high_count) or the high preset's settling (low_count).
set trim_counts [get_cells {u_trim.low_count* u_trim.high_count*}]
set_multicycle_path 2 -setup -from $trim_counts
set_multicycle_path 1 -hold -from $trim_counts

# The product of the two counts is read on the next cycle by the position search, but by the
# final checks only in FINISH, after the ratio, target and divide steps.
set trim_product [get_cells u_trim.product*]
set trim_checks [get_cells {u_trim.fail* u_trim.close_preset*}]
set_multicycle_path 2 -setup -from $trim_product -to $trim_checks
set_multicycle_path 1 -hold -from $trim_product -to $trim_checks

# The position search loads span_room from accumulator only in the middle cycle of each split step.
# accumulator changes only as a step ends, so it has held for two cycles by then.
set trim_accumulator [get_cells u_trim.accumulator*]
set trim_span_room [get_cells u_trim.span_room*]
set_multicycle_path 2 -setup -from $trim_accumulator -to $trim_span_room
set_multicycle_path 1 -hold -from $trim_accumulator -to $trim_span_room
