# tcltest cases for the whole-loop checks of scripts/post.tcl, on the runs in tests/cases/loop_*.txt
# and clockloss_*.txt (written by tests/cases/make_cases.tcl, where each case's timing is given),
# and for every bench's figures through main, on the runs in tests/cases/post/ (written by
# tests/cases/make_post_cases.tcl).
package require tcltest 2
namespace import ::tcltest::*
set root [file normalize [file dirname [info script]]/..]
source $root/scripts/post.tcl
proc case {name} { return [kvmeas::read_table $::root/tests/cases/$name] }
proc bench {name bench} {
    set ::env(SIGNOFF_DIR) $::root/tests/cases/post/$name
    main $bench
}
proc lines {args} { return [join [concat $args {{}}] \n] }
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

test clockloss-8 {VPA 30 mV above its level through the loss is measured and fails the run} -body {
    clockloss [case clockloss_bump.txt] $clsched
} -match regexp -output {vpa_dev_mv = 30\n.*clockloss_ok = 0\n$}
test clockloss-9 {25 mV below and 15 mV above: the deviation is the larger, 25 mV} -body {
    clockloss [case clockloss_dip_25_bump_15.txt] $clsched
} -match regexp -output {vpa_dev_mv = 25\n.*clockloss_ok = 0\n$}
test clockloss-10 {15 mV below and 25 mV above: the deviation is the larger, 25 mV} -body {
    clockloss [case clockloss_dip_15_bump_25.txt] $clsched
} -match regexp -output {vpa_dev_mv = 25\n.*clockloss_ok = 0\n$}

# FIGURES OF EACH BENCH
# Every run wakes as loop_good but sampled every 10 ns, so READY crosses at 2325 ns (2.125 us
# after EN), and the switcher carries 98% of the load unless said otherwise.
test post-ripple-1 {a 12 mV pp triangle on 0.9 V; a 50 mV sample before the window is left out} -body {
    bench ripple_good ripple
} -output [lines {ready_us = 2.125} {ripple_mvpp = 12} {vpa_mean_v = 0.9}]
test post-ripple-2 {VPA 15 mV above its level is still at the level} -body {
    bench ripple_in_band ripple
} -output [lines {ready_us = 2.125} {ripple_mvpp = 12} {vpa_mean_v = 0.915}]
test post-ripple-3 {VPA 25 mV above its level gives no figure} -body {
    bench ripple_off_level ripple
} -returnCodes error -output "ready_us = 2.125\n" \
  -result {VPA averages 0.9250 V over the window, not 0.900 V +- 20 mV: no figure}
test post-tone-1 {45 mV out of 50 mV at 5 MHz over 2 cycles: 20 log10(0.9) = -0.9151 dB} -body {
    bench tone_good tone
} -output [lines {ready_us = 2.125} {gain_db = -0.9151}]
test post-tone-2 {no tone at env_s gives no gain} -body {
    bench tone_none tone
} -returnCodes error -output * -match glob -result {kvmeas: no input tone at 5e+06 Hz*}
test post-tone-3 {a schedule of 2.5 cycles is refused, not cut to 2} -body {
    bench tone_part_cycle tone
} -returnCodes error -output * -match glob -result {*whole number of cycles (got 5e+06, 2.5)}
test post-eff-1 {98 mW into 20 ohm from 20 mW (VDDA) and 100 mW (VDDP): 98/120 = 81.67%} -body {
    bench eff_good eff
} -output [lines {ready_us = 2.125} {pa_mw = 20} {pp_mw = 100} {pout_mw = 98} {pin_mw = 120} \
    {efficiency_pct = 81.67} {vpa_mean_v = 1.4}]
test post-idle-1 {4 mW (VDDA) and 7.5 mW (VDDP) over the window: 11.5 mW} -body {
    bench idle_good idle
} -output [lines {ready_us = 2.125} {pa_mw = 4} {pp_mw = 7.5} {idle_mw = 11.5} {vpa_mean_v = 0.9}]
test post-pd-1 {sw_en, la_en, bias_en off 55, 455, 855 ns after EN; 0.12 uA (VDDA) and 0.05 uA (VDDP)} -body {
    bench pd_good pd
} -output [lines {ready_us = 2.125} {vpa_over_mv = 3.5} {t_sw_en_off_ns = 55} {t_la_en_off_ns = 455} \
    {t_bias_en_off_ns = 855} {pd_order_ok = 1} {vsw_min_v = -0.04} {vsw_max_v = 0.95} \
    {ipd_vdda_ua = 0.12} {ipd_vddp_ua = 0.05} {ipd_ua = 0.17}]
test post-pd-2 {bias_en, la_en, sw_en off in that order fail the order} -body {
    bench pd_reversed pd
} -match regexp -output {t_sw_en_off_ns = 855\nt_la_en_off_ns = 455\nt_bias_en_off_ns = 55\npd_order_ok = 0\n}
test post-pd-3 {bias_en off 2005 ns after EN is over the 2 us, though 1950 ns after sw_en} -body {
    bench pd_slow pd
} -match regexp -output {t_bias_en_off_ns = 2005\npd_order_ok = 0\n}
test post-wake-1 {within 20 mV for good after the 35 mV sample at 2000 ns: 1.8 us from EN} -body {
    bench wake_good wake
} -output [lines {ready_us = 2.125} {wake_us = 1.8} {vpa_over_mv = 35}]
test post-levels-1 {errors 2, 5, 9 mV and shares 99, 96, 93%: the worst of each is the last} -body {
    bench levels_rising levels
} -output [lines {ready_us = 2.125} \
    {err_mv_1 = 2} {sw_share_pct_1 = 99} {ripple_mvpp_1 = 4} \
    {err_mv_2 = 5} {sw_share_pct_2 = 96} {ripple_mvpp_2 = 8} \
    {err_mv_3 = 9} {sw_share_pct_3 = 93} {ripple_mvpp_3 = 12} \
    {err_mv = 9} {sw_share_pct = 93}]
test post-levels-2 {errors 9, 5, 2 mV and shares 93, 96, 99%: the worst of each is the first} -body {
    bench levels_falling levels
} -output [lines {ready_us = 2.125} \
    {err_mv_1 = 9} {sw_share_pct_1 = 93} {ripple_mvpp_1 = 12} \
    {err_mv_2 = 5} {sw_share_pct_2 = 96} {ripple_mvpp_2 = 8} \
    {err_mv_3 = 2} {sw_share_pct_3 = 99} {ripple_mvpp_3 = 4} \
    {err_mv = 9} {sw_share_pct = 93}]
test post-levels-3 {shares 102, 101, 103%: the least is 101%, not clipped at 100%} -body {
    bench levels_over levels
} -match regexp -output {err_mv = 3\nsw_share_pct = 101\n$}

# GARBLED SCHEDULES AND FIGURES
test post-garble-1 {a schedule that gives a time twice is refused} -body {
    schedule $root/tests/cases/post/sched_twice
} -returnCodes error -result {the schedule gives tw1 twice}
test post-garble-2 {a figure that is not a finite number is refused} -body {
    figure gain_db -Inf
} -returnCodes error -output {} -result {gain_db is '-Inf', not a finite number}
test post-garble-3 {a window of one switching period can't show the switcher running} -body {
    loop_ran [case loop_good.txt] $sched 2.9e-6 3.0e-6 20
} -returnCodes error -match glob -result {the window holds 1 switching periods*}
test post-garble-4 {a window past the record's end is refused} -body {
    loop_ran [case loop_good.txt] $sched 2.5e-6 3.5e-6 20
} -returnCodes error -match glob -result {*outside the record*}

cleanupTests
