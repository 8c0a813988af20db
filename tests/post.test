# tcltest cases for the whole-loop checks of scripts/post.tcl, on the runs in tests/cases/loop_*.txt
# and clockloss_*.txt (written by tests/cases/make_cases.tcl, where each case's timing is given).
package require tcltest 2
namespace import ::tcltest::*
set root [file normalize [file dirname [info script]]/..]
source $root/scripts/post.tcl
proc case {name} { return [kvmeas::read_table $::root/tests/cases/$name] }
set sched {vdd 1.8 tck 100e-9 ten 200e-9}

test loop-1 {the good run passes both checks; READY crosses half the supply at 2322.5 ns, between samples} -body {
    set c [case loop_good.txt]
    loop_ran $c $sched 2.5e-6 3.0e-6 20
    sequence_ok $c $sched 3.0e-6
} -output "ready_us = 2.123\n"
test loop-2 {a switcher that never switches is refused} -body {
    loop_ran [case loop_stalled.txt] $sched 2.5e-6 3.0e-6
} -returnCodes error -match glob -result {VSW rose 0 times in 5 switching periods*}
test loop-3 {a READY that never rises is refused by the window} -body {
    loop_ran [case loop_no_ready.txt] $sched 2.5e-6 3.0e-6 20
} -returnCodes error -match glob -result {READY is not high over the window*}
test loop-4 {a READY that never rises is refused by the sequence} -body {
    sequence_ok [case loop_no_ready.txt] $sched 3.0e-6
} -returnCodes error -match glob -result {READY rose 0 times*}
test loop-5 {a READY four periods late is refused by the window} -body {
    loop_ran [case loop_late_ready.txt] $sched 2.5e-6 3.0e-6 20
} -returnCodes error -match glob -result {READY is not high over the window*}
test loop-6 {a READY four periods late is refused by the sequence} -body {
    sequence_ok [case loop_late_ready.txt] $sched 3.0e-6
} -returnCodes error -match glob -result {READY rose 12.00 clock periods after sw_en, not 8*}
test loop-7 {an inductor carrying half the load is refused at 20 ohm} -body {
    loop_ran [case loop_half_share.txt] $sched 2.5e-6 3.0e-6 20
} -returnCodes error -match glob -result {the inductor carries 50.0% of the load current*}
test loop-8 {with no load the share is not asked} -body {
    loop_ran [case loop_half_share.txt] $sched 2.5e-6 3.0e-6
} -result {}
test loop-9 {int_pre pulsing a second time is a mis-step} -body {
    sequence_ok [case loop_misstep.txt] $sched 3.0e-6
} -returnCodes error -match glob -result {int_pre rose 2 times*}
test loop-10 {the window's switching is counted in both directions of a miss} -body {
    loop_ran [case loop_good.txt] [dict replace $sched tck 50e-9] 2.5e-6 3.0e-6 20
} -returnCodes error -match glob -result {VSW rose 5 times in 10 switching periods*}

test loop-11 {a ring across mid-supply in each high phase is one swing, not two edges} -body {
    loop_ran [case loop_ringing.txt] $sched 2.5e-6 3.0e-6 20
} -result {}

# CLOCK LOSS
set clsched [dict merge $sched {lv 0.9 rl 20 ckhi 1 ckstop 3.55e-6 ckback 5.55e-6}]
test clockloss-1 {the recovering run gives each time, level and current at its own edge} -body {
    clockloss [case clockloss_good.txt] $clsched
} -output [join {
    {ready_us = 2.123} {t_lost_ns = 297.5} {t_ready_off_ns = 302.5} {t_sw_en_off_ns = 307.5}
    {sw_en_lag_ns = 5} {ready_rises_in_loss = 0} {vpa_dev_mv = 0} {vsw_min_v = -0.05}
    {vsw_max_v = 1.95} {il_end_ma = 2} {t_sw_en_back_ns = 272.5} {t_ready_back_us = 1.072}
    {vpa_end_v = 0.9} {clockloss_ok = 1} {}} \n]
test clockloss-2 {a READY that never falls is refused} -body {
    clockloss [case clockloss_no_fall.txt] $clsched
} -returnCodes error -output "ready_us = 2.123\n" -result {READY did not go down while CLK was held}
test clockloss-3 {a 30 mV dip of VPA through the loss is measured and fails the run} -body {
    clockloss [case clockloss_dip.txt] $clsched
} -match regexp -output {vpa_dev_mv = 30\n.*clockloss_ok = 0\n$}
test clockloss-4 {sw_en falling at the next clock edge, not with READY, fails the run} -body {
    clockloss [case clockloss_late_sw.txt] $clsched
} -match regexp -output {t_sw_en_off_ns = 407.5\nsw_en_lag_ns = 105\n.*clockloss_ok = 0\n$}
test clockloss-5 {a clock the bench did not hold is refused} -body {
    clockloss [case clockloss_not_held.txt] $clsched
} -returnCodes error -match glob -output * -result {CLK crossed mid-supply 40 times while held*}
test clockloss-6 {a READY that never returns is refused} -body {
    clockloss [case clockloss_no_back.txt] $clsched
} -returnCodes error -match glob -output * -result {READY rose 0 times after CLK returned*}
test clockloss-7 {a return taken one period earlier moves both recovery times by one period} -body {
    clockloss [case clockloss_good.txt] [dict replace $clsched ckback 5.45e-6]
} -match regexp -output {t_sw_en_back_ns = 372.5\nt_ready_back_us = 1.17[23]\n}

cleanupTests
