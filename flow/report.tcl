# ------------------------------------------------------------
# report.tcl  routed timing and violations of the controller
# ------------------------------------------------------------
proc fail {message} {
    puts stderr "report: $message"
    exit 1
}

proc figure {name value} {
    puts [format "FIGURE %s = %s" $name $value]
}

# ------------------------------------------------------------
# Libraries and design
# ------------------------------------------------------------
if {$::env(CORNERS) ne "slow fast"} {
    fail "CORNERS is '$::env(CORNERS)', expected 'slow fast'"
}
define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
    foreach library $::env([string toupper $corner]_LIB_FILES) {
        read_liberty -corner $corner $library
    }
}

read_db $::env(RESULTS_DIR)/6_final.odb
read_spef $::env(RESULTS_DIR)/6_final.spef

set ::clock_tree_built 1
read_sdc $::env(CONTROLLER_SDC)

# Derate, as in the SDC
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# The release of running into the shift and mode registers is a
# recovery and removal check, so it counts in both slacks.
set sta_recovery_removal_checks_enabled 1

# ------------------------------------------------------------
# Slack
# ------------------------------------------------------------
report_checks -path_delay max -group_path_count 3 -format end
report_checks -path_delay min -group_path_count 3 -format end
report_checks -path_delay max -fields {slew cap fanout}
report_checks -path_delay min -fields {slew cap fanout}

foreach {name side} {setup_slack_ns max hold_slack_ns min} {
    set slack [worst_slack -$side]
    if {![string is double -strict $slack] || abs($slack) > 1e6} {
        fail "no constrained $side path, worst slack '$slack'"
    }
    set slacks($name) $slack
}

# ------------------------------------------------------------
# Route violations
# ------------------------------------------------------------
# An empty marker file is a clean route, so the router's metric must be
# there too and agree with it.
set report $::env(REPORTS_DIR)/5_route_drc.rpt
if {![file readable $report]} {
    fail "$report is missing"
}
set channel [open $report]
set markers [regexp -all -line {^\s*violation type:} [read $channel]]
close $channel

set metrics $::env(LOG_DIR)/5_2_route.json
if {![file readable $metrics]} {
    fail "$metrics is missing"
}
set channel [open $metrics]
set text [read $channel]
close $channel
if {![regexp {"detailedroute__route__drc_errors":\s*(\d+)} $text -> counted]} {
    fail "$metrics holds no detailedroute__route__drc_errors"
}
if {$counted != $markers} {
    fail "$report holds $markers markers, the router counted $counted"
}

# ------------------------------------------------------------
# Block
# ------------------------------------------------------------
set block [ord::get_db_block]
set die [$block getDieArea]
set units [$block getDbUnitsPerMicron]
set cells 0
set taps 0
foreach instance [$block getInsts] {
    switch [[$instance getMaster] getType] {
        CORE         { incr cells }
        CORE_WELLTAP { incr taps }
    }
}
puts [format "block: %d cells and %d taps, die %.2f x %.2f um" $cells $taps \
    [expr {[$die dx] / double($units)}] [expr {[$die dy] / double($units)}]]

figure setup_slack_ns [format %.3f $slacks(setup_slack_ns)]
figure hold_slack_ns  [format %.3f $slacks(hold_slack_ns)]
figure route_violations $markers
