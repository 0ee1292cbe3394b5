# CLOCK
set lane_period 4.0

create_clock -name rx_lane_clk -period $lane_period [get_ports clk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

set_clock_uncertainty -setup 0.10 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# PORTS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [get_ports {seed* rst_n rx_data* rx_edge* freeze gain_p* gain_i*
  edge_offset* data_offset* prbs_mode clear_toggle align_enable idle_arm idle_word* deliver_enable deliver_word*}]
set_load 0.010 [all_outputs]

# The seed is tied off at the top.
set_false_path -from [get_ports seed*]

# The exchange, the word FIFO and the reset synchroniser beside the lane sit on the top's tree
# for the same lane clock, so once our tree is built their budgets count from one of our own
# registers. The demux and the PIs are clocked without a tree, so their pins count from the
# clock at the port.
proc lane_reference {} {
  if {!([info exists ::clock_tree_built] && $::clock_tree_built)} {
    return {}
  }
  set names {}
  foreach pin [all_registers -clock_pins] {
    lappend names [get_full_name $pin]
  }
  return [list -reference_pin [get_pins [lindex [lsort $names] 0]]]
}
set reference [lane_reference]

set controls [get_ports {freeze gain_p* gain_i* edge_offset* data_offset* prbs_mode clear_toggle
                         align_enable idle_arm idle_word* deliver_enable deliver_word*}]
set status   [get_ports {write_enable write_word* word_edge errors* cleared locked word_state* idle_slips*}]
set codes    [get_ports {data_code* edge_code*}]
set demux    [get_ports {rx_data* rx_edge*}]

# Controls and reset from the exchange and the synchroniser, status to the exchange and the FIFO.
set_input_delay  -max [expr {0.4 * $lane_period}] -clock rx_lane_clk {*}$reference [concat $controls [get_ports rst_n]]
set_input_delay  -min 0.0                          -clock rx_lane_clk {*}$reference [concat $controls [get_ports rst_n]]
set_output_delay -max [expr {0.4 * $lane_period}] -clock rx_lane_clk {*}$reference $status
set_output_delay -min 0.0                          -clock rx_lane_clk {*}$reference $status

# The demux's 1.0 ns at the top's port, with 0.3 ns for the top's wiring to the lane, and the PI
# codes settled 0.5 ns before the lane period ends at the top's port.
set_input_delay  -max 1.3 -clock rx_lane_clk $demux
set_input_delay  -min 0.0 -clock rx_lane_clk $demux
set_output_delay -max 0.5 -clock rx_lane_clk $codes
set_output_delay -min 0.0 -clock rx_lane_clk $codes

# The data code goes to the exchange as well as to its PI, so it meets both budgets.
set_output_delay -max [expr {0.4 * $lane_period}] -clock rx_lane_clk {*}$reference -add_delay [get_ports data_code*]
set_output_delay -min 0.0                          -clock rx_lane_clk {*}$reference -add_delay [get_ports data_code*]

# WORD-RATE PATHS
# The word logic loads only on its word edge, and the controls land on that edge at the top,
# so both are two-cycle paths, as in the word-rate file of the whole logic.
set word_registers [get_cells -filter "ref_name =~ sky130_fd_sc_hd__df*" word.*]
if {[llength $word_registers] == 0} {
  error "articl_rx_lane.sdc: no flops match word.*"
}
set_multicycle_path -setup 2 -from $word_registers -to $word_registers
set_multicycle_path -hold 1  -from $word_registers -to $word_registers
set_multicycle_path -setup 2 -from $controls -to $word_registers
set_multicycle_path -hold 1  -from $controls -to $word_registers
