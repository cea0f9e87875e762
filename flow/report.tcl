# Slack, electrical, antenna and placement figures of the routed selector

foreach name {RESULTS_DIR SLOW_LIB_FILES FAST_LIB_FILES SELECTOR_SDC} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
}

define_corners slow fast
foreach lib $::env(SLOW_LIB_FILES) { read_liberty -corner slow $lib }
foreach lib $::env(FAST_LIB_FILES) { read_liberty -corner fast $lib }
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SELECTOR_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

# The derate is set again here so that the figures never rest on the SDC keeping it.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# electrical
# OpenSTA 26Q2 crashes in max_fanout_violation_count unless report_check_types has run first.
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "selector_report max_slew [sta::max_slew_violation_count]"
puts "selector_report max_capacitance [sta::max_capacitance_violation_count]"
puts "selector_report max_fanout [sta::max_fanout_violation_count]"

# constraints
# check_setup returns 1 when nothing is missing
puts "selector_report setup_problems [expr {[check_setup -verbose] ? 0 : 1}]"

# slack
# -max takes setup and recovery, -min hold and removal
foreach corner {slow fast} {
    report_checks -path_delay min_max -scenes $corner -format end
    puts "selector_report slack $corner setup [sta::worst_slack -scene $corner -max]"
    puts "selector_report slack $corner hold [sta::worst_slack -scene $corner -min]"
}

# antennas, placement and routing
puts "selector_report antenna_nets [check_antennas]"
set placement_errors [catch {check_placement -verbose} message]
if {$placement_errors} { puts $message }
puts "selector_report placement $placement_errors"
puts "selector_report unrouted [expr {[design_is_routed] ? 0 : 1}]"

# area
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set area 0.0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[$master getType] eq "CORE_SPACER"} continue
    set area [expr {$area + double([$master getWidth]) * [$master getHeight] / ($dbu * $dbu)}]
}
set die [$block getDieArea]
puts "selector_report area_um2 $area"
puts "selector_report die_um [expr {double([$die dx]) / $dbu}] [expr {double([$die dy]) / $dbu}]"
