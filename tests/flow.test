# tcltest: the report parsers of flow/seq_flow.tcl, on reports from its own runs in tests/cases/flow_*.
package require tcltest 2
namespace import ::tcltest::*
set root [file normalize [file dirname [info script]]/..]
set ::flow_library 1
source $root/flow/seq_flow.tcl
proc case {name} { return $::root/tests/cases/$name }

# ROUTING
test flow-1 {a clean route leaves an empty DRC report} -body {
    drc_violations [case flow_drc_empty.rpt]
} -result 0
test flow-2 {one short after the router's first iteration} -body {
    drc_violations [case flow_drc_one.rpt]
} -result 1
test flow-3 {a DRC report with a foreign line fails} -body {
    drc_violations [case flow_drc_garbled.rpt]
} -returnCodes error -match glob -result {*unparsed line*DRT-0073*}
test flow-4 {a missing DRC report fails} -body {
    drc_violations [case flow_drc_none.rpt]
} -returnCodes error -match glob -result {missing report *}
test flow-5 {a verbose antenna report with no violation counts none} -body {
    antenna_violations [case flow_antenna_verbose.log]
} -result 0
test flow-6 {two violating nets, one of them at two pins} -body {
    antenna_violations [case flow_antenna_two.log]
} -result 2
test flow-7 {a missing antenna report fails} -body {
    antenna_violations [case flow_antenna_none.log]
} -returnCodes error -match glob -result {missing report *}
test flow-8 {the route log's last counts, after two iterations with one violation} -body {
    route_log_counts [case flow_route.log]
} -result {drc 0 antenna 0}
test flow-9 {a route log cut before its final antenna check fails} -body {
    route_log_counts [case flow_route_cut.log]
} -returnCodes error -match glob -result {*no final DRC or antenna count}

# TIMING
test flow-10 {the slow corner's figures} -body {
    corner_figures [case flow_sta_slow.log]
} -result {setup 56.6902 hold 0.4210 registers 12 clocked 12 unrouted 0}
test flow-11 {the fast corner's hold is the worst, in either order} -body {
    set slow [corner_figures [case flow_sta_slow.log]]
    set fast [corner_figures [case flow_sta_fast.log]]
    list [worst_slack [list $slow $fast]] [worst_slack [list $fast $slow]]
} -result {0.1399 0.1399}
test flow-12 {a setup miss at one corner is the worst, in either order} -body {
    set slow [corner_figures [case flow_sta_setup_miss.log]]
    set fast [corner_figures [case flow_sta_fast.log]]
    list [worst_slack [list $slow $fast]] [worst_slack [list $fast $slow]]
} -result {-0.2500 -0.2500}
test flow-13 {an infinite slack (no path timed) fails} -body {
    corner_figures [case flow_sta_garbled.log]
} -returnCodes error -match glob -result {*hold is "INF", not a number}
test flow-14 {an unclocked register fails} -body {
    corner_figures [case flow_sta_unclocked.log]
} -returnCodes error -match glob -result {*11 of 12 registers are clocked}
test flow-15 {a missing timing log fails} -body {
    corner_figures [case flow_sta_none.log]
} -returnCodes error -match glob -result {missing report *}
test flow-16 {a log of another step fails} -body {
    corner_figures [case flow_route.log]
} -returnCodes error -match glob -result {*expected one line for setup}

cleanupTests
