# Static timing of the routed drive at one Liberty corner, with the routed parasitics
foreach name {RESULTS_DIR STA_LIB STA_CORNER STA_REPORT SDC_FILE} {
  if { ![info exists ::env($name)] } {
    puts stderr "sta.tcl: $name is not set"
    exit 1
  }
}

# Liberty ahead of the database, so the cells link to it
read_liberty $::env(STA_LIB)
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
read_spef $::env(RESULTS_DIR)/6_final.spef

# 5 % on every cell and net delay, late paths slower and early paths faster
set_timing_derate -late 1.05
set_timing_derate -early 0.95

set report [open $::env(STA_REPORT) w]
puts $report "corner $::env(STA_CORNER)"
puts $report "liberty $::env(STA_LIB)"
puts $report "derate late 1.05 early 0.95"
puts $report "parasitics $::env(RESULTS_DIR)/6_final.spef"

# An output with no timed path would leave its slack out of the worst, so count them.
set untimed 0
foreach port [get_ports -filter "direction == output"] {
  if { [llength [find_timing_paths -to $port -path_delay max]] == 0 } {
    puts $report "untimed output [get_full_name $port]"
    incr untimed
  }
}
puts $report "untimed outputs $untimed"

puts $report "worst slack max [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts $report "worst slack min [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"
# OpenSTA's fanout count crashes unless a check report has run first.
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts $report "max slew violations [sta::max_slew_violation_count]"
puts $report "max capacitance violations [sta::max_capacitance_violation_count]"
puts $report "max fanout violations [sta::max_fanout_violation_count]"
close $report

report_checks -path_delay max -format full_clock_expanded -fields {slew cap} -digits 4
report_checks -path_delay min -format full_clock_expanded -fields {slew cap} -digits 4
