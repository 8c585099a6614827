# Timing at slow and fast
read_db $::env(FLOW_RESULTS)/6_final.odb
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)

# The flow extracts one set of parasitics, which both corners take.
read_spef -corner slow $::env(FLOW_RESULTS)/6_final.spef
read_spef -corner fast $::env(FLOW_RESULTS)/6_final.spef
read_sdc $::env(NELQUAD_ROOT)/flow/nelquad_ctrl.sdc
set_propagated_clock [all_clocks]

set report [open $::env(FLOW_REPORT) w]

# worst slack of each corner
foreach corner {slow fast} {
  puts $report "setup_slack $corner [format %.4f [sta::worst_slack -max -scene $corner]]"
  puts $report "hold_slack $corner [format %.4f [sta::worst_slack -min -scene $corner]]"
}
close $report

# die of the routed block
set die [ord::get_die_area]
set area [open $::env(FLOW_AREA) w]
puts $area "die [lindex $die 0] [lindex $die 1] [lindex $die 2] [lindex $die 3]"
close $area

# load, slew and their limits at each enable output, slow
set enables [open $::env(FLOW_ENABLES) w]
foreach port {core_en full_en half_en} {
  sta::redirect_string_begin
  report_check_types -scenes slow -max_slew -max_capacitance -net $port -verbose -digits 4
  set text [sta::redirect_string_end]
  if {![regexp {\nmax slew\s+(\S+)\s*\nslew\s+(\S+)} $text -> max_slew slew]
      || ![regexp {\nmax capacitance\s+(\S+)\s*\ncapacitance\s+(\S+)} $text -> max_load load]} {
    error "no slew or capacitance check on $port at slow"
  }
  puts $enables "enable $port load $load max_load $max_load slew $slew max_slew $max_slew"
}
close $enables

# unconstrained endpoints, missing port delays, loops
check_setup -verbose > $::env(FLOW_CHECKS)

# paths and electrical limits for the reader
foreach corner {slow fast} {
  report_checks -scenes $corner -path_delay min_max -format full_clock_expanded \
    -fields {slew cap fanout}
}
report_check_types -max_slew -max_capacitance -max_fanout -violators
