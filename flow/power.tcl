read_liberty $::env(POWER_LIB)
read_db $::env(POWER_RESULTS)/6_final.odb
read_sdc $::env(POWER_RESULTS)/6_final.sdc
read_spef $::env(POWER_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]
report_power -digits 6 > $::env(POWER_VECTORLESS)

# The simulation of the routed netlist gives the activity of every net. read_vcd takes the
# ports alone, so each other net takes its own on the pin that drives it.
read_vcd -scope $::env(POWER_SCOPE) $::env(POWER_VCD)
set activity [dict create]
set stream [open $::env(POWER_ACTIVITY)]
while {[gets $stream line] >= 0} {
  lassign $line name toggles duty
  dict set activity $name [list $toggles $duty]
}
close $stream

set nets 0
set annotated 0
set clock [get_clocks clk_ref]
foreach net [get_nets *] {
  incr nets
  set name [get_full_name $net]
  if {![dict exists $activity $name]} {
    continue
  }
  set drivers [get_pins -quiet -of_objects $net -filter "direction == output"]
  if {[llength $drivers] == 0} {
    set drivers [get_ports -quiet $name -filter "direction == input"]
    if {[llength $drivers] > 0} {
      incr annotated
    }
    continue
  }
  lassign [dict get $activity $name] toggles duty
  set_power_activity -pins $drivers -activity $toggles -duty $duty -clock $clock
  incr annotated
}
set report [open $::env(POWER_ANNOTATION) w]
puts $report "nets $nets"
puts $report "annotated $annotated"
close $report
report_power -digits 6 > $::env(POWER_GEAR2)
