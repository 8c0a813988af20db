#!/usr/bin/env tclsh
# Post-processing of Kabvolt's whole-loop benches: signoff runs it after each run of a deck as
#   tclsh scripts/post.tcl BENCH
# in the project's root, with SIGNOFF_DIR the run's folder. It reads the table the deck wrote
# there (BENCH.txt, ngspice wrdata) and the deck's schedule (the line 'kvsched k=v ...' that the
# deck echoes into run.log), and prints the bench's figures as 'name = number'. Anything it can't
# measure is an error and a non-zero exit, never a figure.
set root [file normalize [file dirname [info script]]/..]
source $root/scripts/kvmeas.tcl

proc fail {msg} { puts stderr "post: $msg"; exit 1 }

proc schedule {dir} {
    set f [open $dir/run.log]; set log [read $f]; close $f
    set lines [regexp -all -line -inline {^kvsched .*$} $log]
    if {[llength $lines] != 1} { fail "run.log holds [llength $lines] kvsched lines, not one" }
    set s {}
    foreach kv [lrange [regexp -all -inline {\S+} [lindex $lines 0]] 1 end] {
        if {![regexp {^(\w+)=(\S+)$} $kv -> k v] || ![string is double -strict $v]} {
            fail "unparsed schedule item '$kv'"
        }
        dict set s $k $v
    }
    return $s
}

proc figure {name value {fmt %.4g}} { puts "$name = [format $fmt $value]" }

# A figure defined at a level (1.4 V for efficiency, 0.9 V for ripple, idle, tone) is refused when
# VPA is not at that level over the window: the loop did not do its job, so the figure would not be
# the specification's.
proc at_level {t vpa s t0 t1} {
    set m [kvmeas::mean $t $vpa $t0 $t1]
    set lv [dict get $s lv]
    if {abs($m - $lv) > 0.02} {
        fail [format "VPA averages %.4f V over the window, not %.3f V +- 20 mV: no figure" $m $lv]
    }
    return $m
}

# Times at which a logic vector first crosses half the supply downward after t0 (or -1: never).
proc fall_time {t v t0 half} {
    set prev {}
    foreach ti $t vi $v {
        if {$ti >= $t0 && $prev ne {} && $prev >= $half && $vi < $half} { return $ti }
        if {$ti >= $t0} { set prev $vi }
    }
    return -1
}

proc main {bench} {
    if {![info exists ::env(SIGNOFF_DIR)]} { fail "SIGNOFF_DIR is not set" }
    set dir $::env(SIGNOFF_DIR)
    set s [schedule $dir]
    set tab [kvmeas::read_table $dir/$bench.txt]
    set t [kvmeas::column $tab time]
    set vpa [kvmeas::column $tab v(vpa)]
    switch -- $bench {
        levels {
            # Mean of VPA and of the inductor's current over a window at the end of each level.
            set il [kvmeas::column $tab i(vil)]
            set err 0.0; set share 100.0
            foreach k {1 2 3} {
                set t1 [dict get $s tl$k]; set t0 [expr {$t1 - [dict get $s tw]}]
                set lv [dict get $s lv$k]
                set m [kvmeas::mean $t $vpa $t0 $t1]
                set iload [expr {$m / [dict get $s rl]}]
                set sh [expr {100.0 * [kvmeas::mean $t $il $t0 $t1] / $iload}]
                set e [expr {1e3 * abs($m - $lv)}]
                figure err_mv_$k $e
                figure sw_share_pct_$k $sh
                set err [expr {max($err, $e)}]
                set share [expr {min($share, $sh)}]
            }
            figure err_mv $err
            figure sw_share_pct $share
        }
        wake {
            set ts [kvmeas::settle_time $t $vpa [dict get $s lv] 0.02 [dict get $s ten]]
            figure wake_us [expr {$ts * 1e6}]
        }
        ripple {
            at_level $t $vpa $s [dict get $s tw0] [dict get $s tw1]
            figure ripple_mvpp [expr {1e3 * [kvmeas::pp $t $vpa [dict get $s tw0] [dict get $s tw1]]}]
            figure vpa_mean_v [kvmeas::mean $t $vpa [dict get $s tw0] [dict get $s tw1]]
        }
        tone {
            at_level $t $vpa $s [dict get $s t0] [expr {[dict get $s t0] + [dict get $s cycles] / [dict get $s f]}]
            figure gain_db [kvmeas::gain_db $t [kvmeas::column $tab v(env_s)] $vpa \
                [dict get $s f] [dict get $s t0] [expr {int([dict get $s cycles])}]]
        }
        eff - idle {
            set t0 [dict get $s tw0]; set t1 [dict get $s tw1]
            at_level $t $vpa $s $t0 $t1
            set pin [expr {[kvmeas::mean $t [kvmeas::column $tab pa] $t0 $t1]
                           + [kvmeas::mean $t [kvmeas::column $tab pp] $t0 $t1]}]
            if {$pin <= 0} { fail "supply power $pin W is not positive" }
            figure pa_mw [expr {1e3 * [kvmeas::mean $t [kvmeas::column $tab pa] $t0 $t1]}]
            figure pp_mw [expr {1e3 * [kvmeas::mean $t [kvmeas::column $tab pp] $t0 $t1]}]
            if {$bench eq "eff"} {
                set po [kvmeas::mean $t [kvmeas::column $tab pl] $t0 $t1]
                figure pout_mw [expr {$po * 1e3}]
                figure pin_mw [expr {$pin * 1e3}]
                figure efficiency_pct [expr {100.0 * $po / $pin}]
            } else {
                figure idle_mw [expr {$pin * 1e3}]
            }
            figure vpa_mean_v [kvmeas::mean $t $vpa $t0 $t1]
        }
        pd {
            # Power-down entered from a running loop (the second review's case 1): the order and
            # time of the steps after EN falls, VSW's excursion through the drain, then the current.
            set td [dict get $s tdown]; set half [expr {[dict get $s vdd] / 2.0}]
            foreach sig {sw_en la_en bias_en} {
                set tf($sig) [fall_time $t [kvmeas::column $tab v(xdut.$sig)] $td $half]
                if {$tf($sig) < 0} { fail "$sig never fell after EN fell" }
                figure t_${sig}_off_ns [expr {($tf($sig) - $td) * 1e9}]
            }
            set ok [expr {$tf(sw_en) <= $tf(la_en) && $tf(la_en) < $tf(bias_en)
                          && $tf(bias_en) - $td <= [dict get $s tmaxoff]}]
            figure pd_order_ok $ok %d
            lassign [kvmeas::window $t [kvmeas::column $tab v(vsw)] $td [dict get $s tw0]] wt wv
            set sv [lsort -real $wv]
            figure vsw_min_v [lindex $sv 0]
            figure vsw_max_v [lindex $sv end]
            set ia [kvmeas::mean $t [kvmeas::column $tab ia] [dict get $s tw0] [dict get $s tw1]]
            set ip [kvmeas::mean $t [kvmeas::column $tab ip] [dict get $s tw0] [dict get $s tw1]]
            figure ipd_vdda_ua [expr {$ia * 1e6}]
            figure ipd_vddp_ua [expr {$ip * 1e6}]
            figure ipd_ua [expr {($ia + $ip) * 1e6}]
        }
        default { fail "no post-processing for bench '$bench'" }
    }
}

if {[llength $argv] != 1} { fail "usage: post.tcl BENCH" }
if {[catch {main [lindex $argv 0]} msg]} { fail $msg }
