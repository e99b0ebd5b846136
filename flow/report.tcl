# ------------------------------------------------------------------------------
# report.tcl    routed slack of one tier at one corner
# ------------------------------------------------------------------------------
# One corner is loaded at a time, because a session with several corners gives a
# generated clock the latency of whichever corner traced it first.
read_db     $::env(FLOW_RESULTS)/6_final.odb
read_liberty $::env(FLOW_LIBERTY)
read_sdc    $::env(FLOW_RESULTS)/6_final.sdc
read_spef   $::env(FLOW_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# The constraints hold the resizer to seven loads a net, so that a diode of the
# antenna repair after routing still fits Liberty's limit. The check is
# Liberty's own limit of eight.
set_max_fanout 8 [current_design]

# Size, fill excluded
set block [ord::get_db_block]
set die   [$block getDieArea]
set cells 0
foreach inst [$block getInsts] {
    if {[[$inst getMaster] getType] ne "CORE_SPACER"} {
        incr cells
    }
}
puts "die area [format %.1f [expr {double([$die dx]) * [$die dy] / [$block getDbUnitsPerMicron] ** 2}]]"
puts "cells $cells"

# Slack
puts "corner $::env(FLOW_CORNER)"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
puts "setup violations [sta::endpoint_violation_count max]"
puts "hold violations [sta::endpoint_violation_count min]"

# Electrical limits
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "slew violations [sta::max_slew_violation_count]"
puts "capacitance violations [sta::max_capacitance_violation_count]"
puts "fanout violations [sta::max_fanout_violation_count]"

# Worst paths, for the log
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
