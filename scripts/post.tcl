#!/usr/bin/env tclsh
# Post-processing of Kabvolt's whole-loop benches: signoff runs it after each run of a deck as
#   tclsh scripts/post.tcl BENCH
# in the project's root, with SIGNOFF_DIR the run's folder. It reads the table the deck wrote
# there (BENCH.txt, ngspice wrdata) and the deck's schedule (the line 'kvsched k=v ...' that the
# deck echoes into run.log), and prints the bench's figures as 'name = number'. Anything it can't
# measure is an error and a non-zero exit, never a figure.
set root [file normalize [file dirname [info script]]/..]
source $root/scripts/kvmeas.tcl

proc fail {msg} { return -code error $msg }

proc schedule {dir} {
    set f [open $dir/run.log]; set log [read $f]; close $f
    set lines [regexp -all -line -inline {^kvsched .*$} $log]
    if {[llength $lines] != 1} { fail "run.log holds [llength $lines] kvsched lines, not one" }
    set s {}
    foreach kv [lrange [regexp -all -inline {\S+} [lindex $lines 0]] 1 end] {
        if {![regexp {^(\w+)=(\S+)$} $kv -> k v] || ![kvmeas::number $v]} {
            fail "unparsed schedule item '$kv'"
        }
        if {[dict exists $s $k]} { fail "the schedule gives $k twice" }
        dict set s $k $v
    }
    return $s
}

proc figure {name value {fmt %.4g}} {
    if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
        fail "$name is '$value', not a finite number"
    }
    puts "$name = [format $fmt $value]"
}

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

# The linear amplifier alone holds VPA at its level when the switcher never starts, so a figure
# is refused unless the whole loop ran over its window: READY and sw_en high, VSW swinging from
# below a quarter to above three quarters of the supply once a switching period (one more or less
# for the window's ends), and with a load of rl ohm the
# inductor carrying at least 90% of the load current.
proc loop_ran {tab s t0 t1 {rl {}}} {
    set t [kvmeas::column $tab time]
    set half [expr {[dict get $s vdd] / 2.0}]
    foreach {name vec} {READY v(ready) sw_en v(xdut.sw_en)} {
        lassign [kvmeas::extremes $t [kvmeas::column $tab $vec] $t0 $t1] lo
        if {$lo < $half} {
            fail [format "%s is not high over the window %.3f-%.3f us: no figure" $name \
                [expr {$t0 * 1e6}] [expr {$t1 * 1e6}]]
        }
    }
    set vdd [dict get $s vdd]
    set edges [kvmeas::swings $t [kvmeas::column $tab v(vsw)] [expr {0.25 * $vdd}] [expr {0.75 * $vdd}] $t0 $t1]
    set periods [expr {round(($t1 - $t0) / [dict get $s tck])}]
    if {$periods < 2} {
        fail "the window holds $periods switching periods, too few to show the switcher running"
    }
    if {abs($edges - $periods) > 1} {
        fail "VSW rose $edges times in $periods switching periods: the switcher did not run, no figure"
    }
    if {$rl ne {}} {
        set iload [expr {[kvmeas::mean $t [kvmeas::column $tab v(vpa)] $t0 $t1] / $rl}]
        set share [expr {100.0 * [kvmeas::mean $t [kvmeas::column $tab i(vil)] $t0 $t1] / $iload}]
        if {$share < 90.0} {
            fail [format "the inductor carries %.1f%% of the load current, under 90%%: no figure" $share]
        }
    }
}

# The wake-up sequence as the kit's cells stepped it: after EN rises, bias_en, la_en, int_pre,
# sw_en and READY rise once each, 3, 6, 2 and 8 clock periods apart (a quarter period of
# tolerance), int_pre falls as sw_en rises, and nothing else moves before tend. A flop that
# mis-steps (the step control on the kit's cells) fails the run instead of giving a figure.
proc sequence_ok {tab s tend} {
    set t [kvmeas::column $tab time]
    set half [expr {[dict get $s vdd] / 2.0}]
    set ten [dict get $s ten]; set tck [dict get $s tck]
    foreach {name vec} {bias_en v(xdut.bias_en) la_en v(xdut.la_en) int_pre v(xdut.int_pre)
                        sw_en v(xdut.sw_en) READY v(ready)} {
        set v [kvmeas::column $tab $vec]
        set up($name) [kvmeas::crossings $t $v $half up $ten $tend]
        set down($name) [kvmeas::crossings $t $v $half down $ten $tend]
        if {[llength $up($name)] != 1} {
            fail "$name rose [llength $up($name)] times after EN rose, not once: the sequence mis-stepped"
        }
        set n [expr {$name eq "int_pre" ? 1 : 0}]
        if {[llength $down($name)] != $n} {
            fail "$name fell [llength $down($name)] times while EN was high, not $n: the sequence mis-stepped"
        }
    }
    if {[lindex $up(bias_en) 0] - $ten > 4 * $tck} {
        fail "bias_en rose more than 4 clock periods after EN: the synchronizer mis-stepped"
    }
    foreach {a b n} {bias_en la_en 3 la_en int_pre 6 int_pre sw_en 2 sw_en READY 8} {
        set gap [expr {([lindex $up($b) 0] - [lindex $up($a) 0]) / $tck}]
        if {abs($gap - $n) > 0.25} {
            fail [format "%s rose %.2f clock periods after %s, not %d: the sequence mis-stepped" $b $gap $a $n]
        }
    }
    if {abs([lindex $down(int_pre) 0] - [lindex $up(sw_en) 0]) > 0.25 * $tck} {
        fail "int_pre did not fall as sw_en rose: the sequence mis-stepped"
    }
    figure ready_us [expr {([lindex $up(READY) 0] - $ten) * 1e6}]
}

# Times at which a logic vector first crosses half the supply downward after t0 (or -1: never).
proc fall_time {t v t0 half} {
    set d [kvmeas::crossings $t $v $half down $t0]
    return [expr {[llength $d] ? [lindex $d 0] : -1}]
}

# Clock loss while the loop runs (design-review R8), CLK held from ckstop to ckback. The limits:
# READY falls 150-700 ns into the hold with sw_en within 10 ns of it, READY stays low until CLK
# returns, and VPA stays within 20 mV of its level until 1 us after that. clockloss_ok is 1 when
# all of them hold.
proc clockloss {tab s} {
    set t [kvmeas::column $tab time]
    set vpa [kvmeas::column $tab v(vpa)]
    set half [expr {[dict get $s vdd] / 2.0}]
    set tck [dict get $s tck]; set lv [dict get $s lv]; set rl [dict get $s rl]
    set t0 [dict get $s ckstop]; set t1 [dict get $s ckback]; set tend [lindex $t end]

    # BEFORE THE HOLD
    sequence_ok $tab $s $t0
    loop_ran $tab $s [expr {$t0 - 1e-6}] $t0 $rl
    at_level $t $vpa $s [expr {$t0 - 1e-6}] $t0

    # THE HOLD
    set clk [kvmeas::column $tab v(clk)]
    set n [llength [concat [kvmeas::crossings $t $clk $half up $t0 $t1] \
                           [kvmeas::crossings $t $clk $half down $t0 $t1]]]
    if {$n} { fail "CLK crossed mid-supply $n times while held: the bench did not hold it" }
    foreach {name vec dir} {lost v(xdut.lost) up READY v(ready) down sw_en v(xdut.sw_en) down} {
        set off($name) [lindex [kvmeas::crossings $t [kvmeas::column $tab $vec] $half $dir $t0 $t1] 0]
        if {$off($name) eq {}} { fail "$name did not go $dir while CLK was held" }
    }
    figure t_lost_ns [expr {($off(lost) - $t0) * 1e9}]
    figure t_ready_off_ns [expr {($off(READY) - $t0) * 1e9}]
    figure t_sw_en_off_ns [expr {($off(sw_en) - $t0) * 1e9}]
    figure sw_en_lag_ns [expr {($off(sw_en) - $off(READY)) * 1e9}]
    set rises [llength [kvmeas::crossings $t [kvmeas::column $tab v(ready)] $half up $off(READY) $t1]]
    figure ready_rises_in_loss $rises %d
    lassign [kvmeas::extremes $t $vpa $t0 [expr {$t1 + 1e-6}]] lo hi
    set dev [expr {1e3 * max($lv - $lo, $hi - $lv)}]
    figure vpa_dev_mv $dev
    # VSW from READY's fall on, so that the dead times of the last switching periods are left out
    lassign [kvmeas::extremes $t [kvmeas::column $tab v(vsw)] $off(READY) $t1] lo hi
    figure vsw_min_v $lo
    figure vsw_max_v $hi
    figure il_end_ma [expr {1e3 * [kvmeas::mean $t [kvmeas::column $tab i(vil)] [expr {$t1 - $tck}] $t1]}]

    # RECOVERY
    foreach {name vec} {sw_en v(xdut.sw_en) READY v(ready)} {
        set u [kvmeas::crossings $t [kvmeas::column $tab $vec] $half up $t1 $tend]
        if {[llength $u] != 1} { fail "$name rose [llength $u] times after CLK returned, not once" }
        set back($name) [lindex $u 0]
    }
    set gap [expr {($back(READY) - $back(sw_en)) / $tck}]
    if {abs($gap - 8) > 0.25} {
        fail [format "READY rose %.2f clock periods after sw_en on recovery, not 8: the sequence mis-stepped" $gap]
    }
    figure t_sw_en_back_ns [expr {($back(sw_en) - $t1) * 1e9}]
    figure t_ready_back_us [expr {($back(READY) - $t1) * 1e6}]
    loop_ran $tab $s [expr {$tend - 1e-6}] $tend $rl
    figure vpa_end_v [at_level $t $vpa $s [expr {$tend - 1e-6}] $tend]

    set toff [expr {($off(READY) - $t0) * 1e9}]
    set ok [expr {$toff >= 150 && $toff <= 700 && abs($off(sw_en) - $off(READY)) <= 10e-9
                  && $rises == 0 && $dev <= 20}]
    figure clockloss_ok $ok %d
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
            # Mean of VPA and of the inductor's current over a window at the end of each level,
            # and VPA's peak to peak there (the switching ripple at 0.3 and 1.4 V).
            sequence_ok $tab $s [dict get $s tl3]
            set il [kvmeas::column $tab i(vil)]
            set err 0.0; set share Inf
            foreach k {1 2 3} {
                set t1 [dict get $s tl$k]; set t0 [expr {$t1 - [dict get $s tw]}]
                loop_ran $tab $s $t0 $t1
                set lv [dict get $s lv$k]
                set m [kvmeas::mean $t $vpa $t0 $t1]
                set iload [expr {$m / [dict get $s rl]}]
                set sh [expr {100.0 * [kvmeas::mean $t $il $t0 $t1] / $iload}]
                set e [expr {1e3 * abs($m - $lv)}]
                figure err_mv_$k $e
                figure sw_share_pct_$k $sh
                figure ripple_mvpp_$k [expr {1e3 * [kvmeas::pp $t $vpa $t0 $t1]}]
                set err [expr {max($err, $e)}]
                set share [expr {min($share, $sh)}]
            }
            figure err_mv $err
            figure sw_share_pct $share
        }
        wake {
            # Settled and running over the record's last microsecond; the highest excursion above
            # the level anywhere after EN rose (a glitch as the amplifier is enabled).
            set tend [lindex $t end]
            sequence_ok $tab $s $tend
            loop_ran $tab $s [expr {$tend - 1e-6}] $tend [dict get $s rl]
            set ts [kvmeas::settle_time $t $vpa [dict get $s lv] 0.02 [dict get $s ten]]
            figure wake_us [expr {$ts * 1e6}]
            lassign [kvmeas::extremes $t $vpa [dict get $s ten] $tend] - hi
            figure vpa_over_mv [expr {1e3 * ($hi - [dict get $s lv])}]
        }
        ripple {
            set t0 [dict get $s tw0]; set t1 [dict get $s tw1]
            sequence_ok $tab $s $t1
            loop_ran $tab $s $t0 $t1 [dict get $s rl]
            at_level $t $vpa $s $t0 $t1
            figure ripple_mvpp [expr {1e3 * [kvmeas::pp $t $vpa $t0 $t1]}]
            figure vpa_mean_v [kvmeas::mean $t $vpa $t0 $t1]
        }
        tone {
            set t0 [dict get $s t0]; set t1 [expr {$t0 + [dict get $s cycles] / [dict get $s f]}]
            sequence_ok $tab $s $t1
            loop_ran $tab $s $t0 $t1 [dict get $s rl]
            at_level $t $vpa $s $t0 $t1
            figure gain_db [kvmeas::gain_db $t [kvmeas::column $tab v(env_s)] $vpa \
                [dict get $s f] $t0 [dict get $s cycles]]
        }
        eff - idle {
            set t0 [dict get $s tw0]; set t1 [dict get $s tw1]
            sequence_ok $tab $s $t1
            loop_ran $tab $s $t0 $t1 [expr {$bench eq "eff" ? [dict get $s rl] : {}}]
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
            sequence_ok $tab $s $td
            loop_ran $tab $s [expr {$td - 1e-6}] $td [dict get $s rl]
            lassign [kvmeas::extremes $t $vpa $td [dict get $s tw0]] - hi
            figure vpa_over_mv [expr {1e3 * ($hi - [dict get $s lv])}]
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
        clockloss { clockloss $tab $s }
        default { fail "no post-processing for bench '$bench'" }
    }
}

if {[info script] eq $::argv0} {
    if {[llength $argv] != 1} { puts stderr "usage: post.tcl BENCH"; exit 1 }
    if {[catch {main [lindex $argv 0]} msg]} { puts stderr "post: $msg"; exit 1 }
}
