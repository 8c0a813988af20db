#!/usr/bin/env tclsh
# The model's command bench: block fits at signoff's corner, the model's ripple and the transistors'.
set root [file normalize [file dirname [info script]]/..]
source $root/scripts/kvmeas.tcl
source $root/scripts/kvfit.tcl
source $root/scripts/post.tcl

# post.tcl's checks print the wake-up time as a figure; here both runs make one, so it is kept
rename figure post_figure
proc figure {name value {fmt %.4g}} { set ::checked($name) $value }

proc report {name value {fmt %.6g}} {
    kvfit::number $value $name
    puts "$name = [format $fmt $value]"
}

proc need_env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { fail "$name is not set" }
    return $::env($name)
}

# ---- NGSPICE RUNS ---------------------------------------------------------------------------------
# Each deck body (title line, no models or cells) runs in its own folder with signoff's header and
# netlist in front of it. A run fails on a non-zero exit, an error line or a failed measure.
proc deck_start {name body_file} {
    set dir $::env(SIGNOFF_DIR)/$name
    file mkdir $dir
    set f [open $body_file]; set body [read $f]; close $f
    set lines [split [string map [list {$ROOT} $::root] $body] \n]
    set out [open $dir/deck.sp w]
    puts $out [lindex $lines 0]
    puts $out ".include $::env(SIGNOFF_HEADER)"
    puts $out ".include $::env(SIGNOFF_NETLIST)"
    puts $out [join [lrange $lines 1 end] \n]
    close $out
    set out [open $dir/.spiceinit w]
    puts $out "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
    close $out
    set here [pwd]
    cd $dir
    set ::runs($dir) [open "|/usr/bin/time -f {kvcpu %U %S} -o cpu.txt ngspice -b deck.sp >& run.log" w]
    cd $here
    return $dir
}

proc deck_wait {dir} {
    set rc [catch {close $::runs($dir)} msg]
    unset ::runs($dir)
    set f [open $dir/run.log]; set log [read $f]; close $f
    if {$rc || [regexp -line -nocase {^\s*error} $log]
            || [regexp -line -nocase {^(?!.*(gmin|source) stepping).*\mmeas\M.*fail} $log]} {
        fail "[file tail $dir]: ngspice failed ([expr {$rc ? $msg : {error in its log}}]); see $dir/run.log"
    }
    return $log
}

# logged LOG NAME -> the number the deck echoed as 'NAME = value', exactly once
proc logged {log name} {
    set hits [regexp -all -line -inline "^$name = (\\S+)\\s*\$" $log]
    if {[llength $hits] != 2} { fail "the log holds [expr {[llength $hits] / 2}] lines '$name = ...', not one" }
    return [kvfit::number [lindex $hits 1] $name]
}

# cpu_time DIR -> user and system seconds of the run in DIR, as /usr/bin/time wrote them
proc cpu_time {dir} {
    set f [open $dir/cpu.txt]; set text [read $f]; close $f
    if {![regexp {kvcpu (\S+) (\S+)} $text -> u s]} { fail "$dir/cpu.txt holds no CPU time" }
    return [expr {[kvfit::number $u "user time"] + [kvfit::number $s "system time"]}]
}

proc schedule_of {log} {
    set lines [regexp -all -line -inline {^kvsched .*$} $log]
    if {[llength $lines] != 1} { fail "the log holds [llength $lines] kvsched lines, not one" }
    set s {}
    foreach kv [lrange [regexp -all -inline {\S+} [lindex $lines 0]] 1 end] {
        if {![regexp {^(\w+)=(\S+)$} $kv -> k v] || ![string is double -strict $v]} {
            fail "unparsed schedule item '$kv'"
        }
        dict set s $k $v
    }
    return $s
}

# ---- FITS -------------------------------------------------------------------------------------------
# Zout kernel: 0.5 ns bins over 15 ns; feedthrough kernel: 0.5 ns bins over 20 ns
set zbin 0.5e-9
set ztaps 30
set fbin 0.5e-9
set ftaps 40

proc fit_core {dir log} {
    set s [schedule_of $log]
    set tab [kvmeas::read_table $dir/fit_core.txt]
    set t [kvmeas::column $tab time]
    set vpa [kvmeas::column $tab v(vpa)]
    set inj [kvmeas::column $tab i(vinj)]
    set rl [dict get $s rl]
    set ia {}; set q {}
    foreach v $vpa i $inj {
        lappend ia [expr {$v / $rl - $i}]
        lappend q [expr {-$i}]
    }
    set t0 [dict get $s tw0]; set t1 [dict get $s tw1]
    set z [kvfit::zout $t $vpa $ia $q $t0 $t1 $::zbin $::ztaps]

    # sense ratio: ISNS into VC against ia
    lassign [kvmeas::window $t $ia $t0 $t1] wt wia
    lassign [kvmeas::window $t [kvmeas::column $tab i(vsn)] $t0 $t1] - wsn
    lassign [kvfit::line $wia $wsn] g off
    if {$g <= 0} { fail "ISNS falls as ia rises (slope $g): the sense's sign is wrong" }

    set p [dict create]
    dict set p la_gain [logged $log fit_gain_dc]
    dict set p la_f3db_hz [logged $log fit_f3db_hz]
    dict set p la_offset_v [expr {[dict get $z v0] - [dict get $p la_gain] * [dict get $s lv]}]
    dict set p zout_r_ohm [dict get $z r0]
    dict set p zout_fit_rms_v [dict get $z rms]
    set k 0
    foreach x [dict get $z kernel] { dict set p zout_k${k}_nh [expr {$x * 1e9}]; incr k }
    dict set p sense_n [expr {1.0 / $g}]
    dict set p sense_offset_a $off
    return $p
}

proc fit_stage {dir log} {
    set s [schedule_of $log]
    set tab [kvmeas::read_table $dir/fit_stage.txt]
    set t [kvmeas::column $tab time]
    set vsw [kvmeas::column $tab v(vsw)]
    set t0 [dict get $s tw0]; set t1 [dict get $s tw1]
    set vdd [dict get $s vdd]; set isw [dict get $s isw]
    set sw [kvfit::switch $t $vsw [kvmeas::column $tab v(pwm)] $isw $vdd $t0 $t1]
    set ft [kvfit::feedthrough $t [kvmeas::column $tab v(vpa)] $vsw $t0 $t1 $::fbin $::ftaps]
    set p [dict create]
    foreach {key name scale} {ron_hs drv_ron_hs_ohm 1 ron_ls drv_ron_ls_ohm 1 diode drv_diode_v 1
                              lsoff drv_lsoff_ns 1e9 hsoff drv_hsoff_ns 1e9
                              dead_rise drv_dead_rise_ns 1e9 dead_fall drv_dead_fall_ns 1e9} {
        dict set p $name [expr {[dict get $sw $key] * $scale}]
    }
    dict set p drv_energy_j [kvfit::energy $t [kvmeas::column $tab i(vsp)] $vsw $isw $vdd \
        [dict get $s tck] $t0 $t1]
    dict set p ft_fit_rms_v [dict get $ft rms]
    set k 0
    foreach x [dict get $ft kernel] { dict set p ft_k${k}_ps [expr {$x * 1e12}]; incr k }
    dict set p iq_stage_a [expr {-[kvmeas::mean $t [kvmeas::column $tab i(vsa)] $t0 $t1]}]
    dict set p i_pd_stage_a [logged $log fit_stage_pd_a]
    return $p
}

proc fit_ramp {dir log} {
    set s [schedule_of $log]
    set tab [kvmeas::read_table $dir/fit_ramp.txt]
    set t [kvmeas::column $tab time]
    set ramp [kvmeas::column $tab v(ramp)]
    set vdd [dict get $s vdd]
    set t0 [dict get $s tw0]; set t1 [dict get $s tw1]
    set r [kvfit::ramp $t $ramp [kvmeas::column $tab v(clk)] $vdd $t0 $t1]
    set d [kvfit::cmp_delays $t $ramp [kvmeas::column $tab v(vc)] [kvmeas::column $tab v(pwm)] $vdd $t0 $t1]
    set p [dict create]
    dict set p ramp_bottom_v [dict get $r bottom]
    dict set p ramp_vpp_v [dict get $r vpp]
    dict set p ramp_slope_v_per_ns [expr {[dict get $r slope] * 1e-9}]
    dict set p ramp_start_ns [expr {[dict get $r start] * 1e9}]
    dict set p cmp_delay_fall_ns [expr {[dict get $d fall] * 1e9}]
    dict set p cmp_delay_rise_ns [expr {[dict get $d rise] * 1e9}]
    set ivdda [kvmeas::column $tab i(vdda)]
    dict set p iq_ramp_a [expr {-[kvmeas::mean $t $ivdda $t0 $t1]}]
    dict set p i_pd_ramp_a [expr {-[kvmeas::mean $t $ivdda [dict get $s tpd0] [dict get $s tpd1]]}]
    return $p
}

proc fit_integ {dir log} {
    set ac [kvmeas::read_table $dir/fit_integ_ac.txt]
    set f [kvmeas::column $ac frequency]
    set rc [kvfit::rc_branch $f [kvmeas::column $ac zre] [kvmeas::column $ac zim]]
    set dc [kvmeas::read_table $dir/fit_integ_dc.txt]
    set i [kvmeas::column $dc [lindex [dict get $dc names] 0]]
    set v [kvmeas::column $dc vclamp]
    if {[lindex $i 0] > -10e-6 || [lindex $i end] < 10e-6} { fail "the clamp sweep does not reach +-10 uA" }
    set p [dict create]
    dict set p integ_rz_ohm [dict get $rc rz]
    dict set p integ_ci_f [dict get $rc ci]
    dict set p integ_cp_f [dict get $rc cp]
    dict set p integ_clamp_lo_v [kvmeas::interp $i $v -10e-6]
    dict set p integ_clamp_hi_v [kvmeas::interp $i $v 10e-6]
    set lo [logged $log fit_integ_pre_lo_v]
    set hi [logged $log fit_integ_pre_hi_v]
    set elo [logged $log fit_integ_env_lo_v]
    set ehi [logged $log fit_integ_env_hi_v]
    dict set p integ_pre_gain [expr {($hi - $lo) / ($ehi - $elo)}]
    dict set p integ_pre_v0_v [expr {$lo - [dict get $p integ_pre_gain] * $elo}]
    dict set p iq_integ_a [logged $log fit_integ_idd_a]
    dict set p i_pd_integ_a [logged $log fit_integ_pd_a]
    return $p
}

# ---- MODEL ----------------------------------------------------------------------------------------
proc write_params {file p} {
    set out [open $file w]
    dict for {k v} $p { puts $out "$k [format %.10g $v]" }
    close $out
}

proc run_model {dir params s} {
    set vvp $dir/tb_ripple.vvp
    if {[catch {exec iverilog -g2012 -o $vvp $::root/model/tb_ripple.sv $::root/model/kv_model.sv \
            $::root/rtl/kv_seq.sv 2>@1} msg]} { fail "iverilog: $msg" }
    set ns 1e9
    if {[catch {exec vvp -n $vvp +params=$params +out=$dir/model.txt +level=[dict get $s lv] \
            +rload=[dict get $s rl] +vdd=[dict get $s vdd] +ten_ns=[expr {[dict get $s ten] * $ns}] \
            +tstop_ns=[expr {[dict get $s tw1] * $ns + 1}] \
            +tdense_ns=[expr {[dict get $s tw0] * $ns - 100}] > $dir/model.log 2>@1} msg]} {
        fail "the model's run failed: $msg (see $dir/model.log)"
    }
    set f [open $dir/model.log]; set log [read $f]; close $f
    if {[regexp -nocase {fatal|error} $log]} { fail "the model's run reported an error (see $dir/model.log)" }
    return [kvmeas::read_table $dir/model.txt]
}

# ripple_of TABLE SCHEDULE -> VPA's peak to peak over the window once the loop is shown to have run
proc ripple_of {tab s} {
    set t0 [dict get $s tw0]; set t1 [dict get $s tw1]
    sequence_ok $tab $s $t1
    loop_ran $tab $s $t0 $t1 [dict get $s rl]
    set t [kvmeas::column $tab time]; set vpa [kvmeas::column $tab v(vpa)]
    at_level $t $vpa $s $t0 $t1
    return [kvmeas::pp $t $vpa $t0 $t1]
}

# ---- MAIN -------------------------------------------------------------------------------------------
proc main {} {
    foreach n {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_TEMP} { need_env $n }
    set vdd [kvfit::number $::env(SIGNOFF_VDD) SIGNOFF_VDD]

    # block fits, then the transistors' ripple: one ngspice run at a time, as signoff counts a
    # bench's cores
    set fits {}
    set cpu 0.0
    foreach name {fit_core fit_stage fit_ramp fit_integ} {
        set dir [deck_start $name $::root/benches/model/$name.sp]
        set log [deck_wait $dir]
        lappend fits $name [list $dir $log]
        set cpu [expr {$cpu + [cpu_time $dir]}]
    }

    # the clock-loss timer's own bench: its trip time and currents
    set cdir [deck_start fit_clkdet $::root/benches/blocks/clkdet.sp]
    set clog [deck_wait $cdir]
    set cpu [expr {$cpu + [cpu_time $cdir]}]
    set t_lost [expr {0.5 * ([logged $clog clkdet_trip_hi_ns] + [logged $clog clkdet_trip_lo_ns])}]

    set p [dict create vdd_v $vdd tck_ns 100 t_lost_ns $t_lost ind_l_h 4.7e-6 ind_rs_ohm 0.2 ind_rp_ohm 11.8e3 \
        zout_dt_ns [expr {$::zbin * 1e9}] zout_taps $::ztaps ft_dt_ns [expr {$::fbin * 1e9}] ft_taps $::ftaps]
    dict for {name run} $fits {
        set p [dict merge $p [$name {*}$run]]
    }
    dict set p iq_run_a [expr {[dict get $p iq_stage_a] + [dict get $p iq_ramp_a] + [dict get $p iq_integ_a]
                              + 1e-6 * [logged $clog clkdet_irun_ua]}]
    dict set p i_pd_a [expr {[dict get $p i_pd_stage_a] + [dict get $p i_pd_ramp_a] + [dict get $p i_pd_integ_a]
                            + 1e-6 * [logged $clog clkdet_ipd_ua]}]
    write_params $::env(SIGNOFF_DIR)/params.txt $p

    # the transistors' schedule sets the model's run
    set rdir [deck_start ripple $::root/benches/ripple.sp]
    set rlog [deck_wait $rdir]
    set s [schedule_of $rlog]
    set ttab [kvmeas::read_table $rdir/ripple.txt]
    set mtab [run_model $::env(SIGNOFF_DIR) $::env(SIGNOFF_DIR)/params.txt $s]
    set model [ripple_of $mtab $s]
    set model_ready $::checked(ready_us)
    set trans [ripple_of $ttab $s]

    report ripple_err_pct [kvfit::err_pct $model $trans] %.3f
    report ripple_model_mvpp [expr {$model * 1e3}] %.4f
    report ripple_transistor_mvpp [expr {$trans * 1e3}] %.4f
    report fit_cpu_s $cpu %.1f
    report ready_model_us $model_ready %.4f
    report ready_transistor_us $::checked(ready_us) %.4f
    dict for {k v} $p { report $k $v }
}

# A failed step ends the runs still going: each ngspice under its /usr/bin/time, then the timer.
proc stop_runs {} {
    foreach dir [array names ::runs] {
        foreach p [pid $::runs($dir)] {
            catch {
                set f [open /proc/$p/task/$p/children]; set kids [read $f]; close $f
                exec kill {*}$kids
            }
            catch {exec kill $p}
        }
    }
}

if {[info script] eq $::argv0} {
    if {[catch {main} msg]} {
        stop_runs
        puts stderr "model_bench: $msg"
        exit 1
    }
}
