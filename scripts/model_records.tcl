#!/usr/bin/env tclsh
# Long records on the model: tclsh scripts/model_records.tcl track|effcurve PARAMS OUT
set root [file normalize [file dirname [info script]]/..]
source $root/scripts/model_bench.tcl

proc compile {dir} {
    file mkdir $dir
    if {[catch {exec iverilog -g2012 -o $dir/tb.vvp $::root/model/tb_ripple.sv \
            $::root/model/kv_model.sv $::root/rtl/kv_seq.sv 2>@1} msg]} { fail "iverilog: $msg" }
    return $dir/tb.vvp
}

# Model runs in the background (two at a time); each returns its table.
proc model_start {vvp params out args} {
    return [open "|vvp -n $vvp +params=$params +out=$out $args >& $out.log" w]
}

proc model_finish {chan out} {
    if {[catch {close $chan} msg]} { fail "the model's run failed: $msg (see $out.log)" }
    set f [open $out.log]; set log [read $f]; close $f
    if {[regexp -nocase {fatal|error} $log]} { fail "the model's run reported an error (see $out.log)" }
    return [kvmeas::read_table $out]
}

# ---- TRACKING ---------------------------------------------------------------------------------
# 500 kHz, 0.6 V pp around 0.85 V into 20 ohm, from 3 us; three cycles from 5 us are measured.
proc track {params out} {
    set dir [file rootname $out]
    set vvp [compile $dir]
    set f 500e3; set t0 5e-6; set cycles 3
    set chan [model_start $vvp $params $dir/track.txt +level=0.85 +rload=20 +vdd=1.8 +ten_ns=200 \
        +sine_vpp=0.6 +sine_hz=$f +sine_t0_ns=3000 +tstop_ns=11001 +tdense_ns=1e9 +sparse_ns=2]
    set tab [model_finish $chan $dir/track.txt]
    set t1 [expr {$t0 + $cycles / $f}]
    set s [dict create vdd 1.8 tck 100e-9 ten 200e-9 lv 0.85 rl 20]
    loop_ran $tab $s $t0 $t1 20
    set t [kvmeas::column $tab time]
    set env [kvmeas::column $tab v(env)]
    set vpa [kvmeas::column $tab v(vpa)]
    lassign [kvmeas::fourier $t $env $f $t0 $cycles] ai pi
    lassign [kvmeas::fourier $t $vpa $f $t0 $cycles] ao po
    set m [kvmeas::mean $t $vpa $t0 $t1]
    set w [expr {2.0 * acos(-1) * $f}]
    set r2 {}
    foreach ti $t v $vpa { lappend r2 [expr {($v - $m - $ao * cos($w * $ti + $po)) ** 2}] }
    set rms [expr {sqrt([kvmeas::mean $t $r2 $t0 $t1])}]
    set phase [expr {($po - $pi) * 180.0 / acos(-1)}]
    set phase [expr {$phase - 360.0 * round($phase / 360.0)}]
    set fo [open $out w]
    puts $fo "# model, parameters $params: ENV 0.85 V + 0.3 V sin(2 pi 500 kHz t) into 20 ohm, cycles 5-11 us"
    puts $fo "gain_db phase_deg residual_rms_mv vpa_mean_v"
    puts $fo [format "%.4f %.3f %.3f %.4f" [expr {20.0 * log10($ao / $ai)}] $phase [expr {$rms * 1e3}] $m]
    close $fo
}

# ---- EFFICIENCY ---------------------------------------------------------------------------------
# 0.3 to 1.4 V into 20 ohm, load power over supply power from 3.5 to 4.5 us
proc effcurve {params out} {
    set dir [file rootname $out]
    set vvp [compile $dir]
    set levels {0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4}
    set runs {}
    set rows {}
    foreach lv $levels {
        set file $dir/eff_$lv.txt
        lappend runs $lv [model_start $vvp $params $file +level=$lv +rload=20 +vdd=1.8 +ten_ns=200 \
            +tstop_ns=4501 +tdense_ns=3400 +dense_ns=0.1]
        if {[llength $runs] == 4 || $lv eq [lindex $levels end]} {
            foreach {l chan} $runs { lappend rows $l [model_finish $chan $dir/eff_$l.txt] }
            set runs {}
        }
    }
    set fo [open $out w]
    puts $fo "# model, parameters $params: DC levels into 20 ohm, 3.5-4.5 us"
    puts $fo "level_v vpa_mean_v pout_mw pin_mw efficiency_pct"
    set s [dict create vdd 1.8 tck 100e-9 ten 200e-9 rl 20]
    foreach {lv tab} $rows {
        set t [kvmeas::column $tab time]
        set vpa [kvmeas::column $tab v(vpa)]
        loop_ran $tab $s 3.5e-6 4.5e-6 20
        set pl [lmap v $vpa {expr {$v * $v / 20.0}}]
        set po [kvmeas::mean $t $pl 3.5e-6 4.5e-6]
        set pin [kvmeas::mean $t [kvmeas::column $tab p_in] 3.5e-6 4.5e-6]
        puts $fo [format "%.2f %.4f %.3f %.3f %.2f" $lv [kvmeas::mean $t $vpa 3.5e-6 4.5e-6] \
            [expr {$po * 1e3}] [expr {$pin * 1e3}] [expr {100.0 * $po / $pin}]]
    }
    close $fo
}

# eff_transistors DIR OUT: the efficiency of each run of benches/eff.sp that `signoff sim --out DIR`
# made, with its level from the run's schedule, appended to the table OUT
proc eff_transistors {dir out} {
    set logs [lsort [glob -nocomplain $dir/spec/eff/*/post.log]]
    if {[llength $logs] == 0} { fail "no run of the eff bench in $dir" }
    set rows {}
    foreach log $logs {
        set run [file dirname $log]
        set f [open $run/run.log]; set s [schedule_of [read $f]]; close $f
        set f [open $log]; set text [read $f]; close $f
        if {![regexp -line {^efficiency_pct = (\S+)$} $text -> eff]} { fail "$log holds no efficiency" }
        lappend rows [list [dict get $s lv] [kvfit::number $eff efficiency_pct]]
    }
    set fo [open $out a]
    puts $fo "# transistors (benches/eff.sp at tt, the level changed), 4-5 us"
    puts $fo "level_v efficiency_pct"
    foreach r [lsort -real -index 0 $rows] { puts $fo [format "%.2f %.2f" {*}$r] }
    close $fo
}

if {[info script] eq $::argv0} {
    lassign $argv what params out
    if {$what ni {track effcurve eff_transistors} || $params eq "" || $out eq ""} {
        puts stderr "usage: model_records.tcl track|effcurve|eff_transistors PARAMS|DIR OUT"
        exit 2
    }
    if {[catch {$what [file normalize $params] [file normalize $out]} msg]} {
        puts stderr "model_records: $msg"
        exit 1
    }
}
