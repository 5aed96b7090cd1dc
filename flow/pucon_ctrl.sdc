current_design pucon_ctrl

set period 12.5

# clocks
create_clock -name clk_ref -period $period [get_ports clk_ref]
create_clock -name fb_clk -period $period [get_ports fb_clk]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]
# propagated once a flow has built the clock tree and reads this file again
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# 5% on-chip variation, cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
set_load 0.02 [all_outputs]

# Once the clock tree is built, the bus and bank ports' budgets count from the clock at a
# register that takes or gives them, as the SoC's registers beside the same tree would see them,
# and not from the clock's root. Counted from the root, an input's hold check gains the whole
# latency of the tree.
proc port_reference {cells} {
  if {![info exists ::clock_tree_built] || !$::clock_tree_built} {
    return {}
  }
  set pins [get_pins -of_objects [get_cells $cells] -filter "is_clock == 1"]
  if {[llength $pins] == 0} {
    error "no clock pin on $cells to count the port budgets from"
  }
  return [list -reference_pin [lindex $pins 0]]
}
set apb_in_reference [port_reference {state[0]*}]
set apb_out_reference [port_reference pready*]
set bank_reference [port_reference {trk[0]*}]

# The APB requester is a register on clk_ref in the SoC, and its clock-to-output and
# wiring take 40% of the period. The SoC captures prdata, pready and pslverr on clk_ref
# with 40% of the period for its wiring and setup.
set apb_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set apb_outputs [get_ports {prdata[*] pready pslverr}]
set_input_delay -max [expr 0.4 * $period] -clock clk_ref {*}$apb_in_reference $apb_inputs
set_input_delay -min 0 -clock clk_ref {*}$apb_in_reference $apb_inputs
set_output_delay -max [expr 0.4 * $period] -clock clk_ref {*}$apb_out_reference $apb_outputs
set_output_delay -min 0 -clock clk_ref {*}$apb_out_reference $apb_outputs

# The phase detector's last stage is a latch open while the reference is low, and its clock is
# the net that drives clk_ref, so early is launched from the falling edge at the clock's root.
# The latch passed the decision 0.10 to 0.22 ns after that edge at tt, ss and ff (loop bench).
set_input_delay -max 0.4 -clock clk_ref -clock_fall [get_ports early]
set_input_delay -min 0.05 -clock clk_ref -clock_fall [get_ports early]

# The bank switches and the bias have no clock. A new code must settle within 60% of
# the period, ahead of the next phase decision.
set bank_outputs [get_ports {pvt[*] acq[*] trk[*] ibias[*] dco_en locked cal_fail mon_flag}]
set_output_delay -max [expr 0.4 * $period] -clock clk_ref {*}$bank_reference $bank_outputs
set_output_delay -min 0 -clock clk_ref {*}$bank_reference $bank_outputs

# The reset is asynchronous. It is released on clk_ref through two flops, and on fb_clk
# directly, where a late release only delays the first count, so it keeps a bound but no
# removal check.
set_input_delay 0 -clock clk_ref [get_ports rst_n]
set_max_delay -ignore_clock_latency [expr 0.4 * $period] -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# crossings, the Gray count and the loss flag into clk_ref, the count's first flop on the falling edge
# a bound, not a false path: Gray bits that all land within 40% of a period leave one bit in flight, so a sample is off by one count at most
set_max_delay -ignore_clock_latency [expr 0.4 * $period] -from [get_clocks fb_clk] -to [get_cells {monitor.gray_meta* monitor.lost_sync*}]
set_false_path -hold -from [get_clocks fb_clk] -to [get_cells {monitor.gray_meta* monitor.lost_sync*}]

# the reference phase into the feedback counter's own synchroniser
set_max_delay -ignore_clock_latency [expr 0.4 * $period] -from [get_clocks clk_ref] -to [get_cells feedback.phase_sync*]
set_false_path -hold -from [get_clocks clk_ref] -to [get_cells feedback.phase_sync*]
