# tcltest cases for scripts/kvfit.tcl and the model bench's measurements, on the tables that
# tests/cases/make_fit_cases.tcl writes (each case's construction is given there).
package require tcltest 2
namespace import ::tcltest::*
set root [file normalize [file dirname [info script]]/..]
source $root/scripts/model_bench.tcl
proc case {name} { return [kvmeas::read_table $::root/tests/cases/$name] }
proc col {c name} { return [kvmeas::column $c $name] }
proc near {a b tol} { expr {abs($a - $b) <= $tol} }

# ---- LEAST SQUARES ---------------------------------------------------------------------------------
test lstsq-1 {three unknowns of very different sizes from exact data} -body {
    set rows {}; set y {}
    foreach x {0 1 2 3 4 5} {
        lappend rows [list 1.0 [expr {1e-3 * $x}] [expr {1e6 * $x * $x}]]
        lappend y [expr {0.9 - 0.3 * 1e-3 * $x + 2e-9 * 1e6 * $x * $x}]
    }
    lassign [kvfit::lstsq $rows $y] a b c
    list [near $a 0.9 1e-9] [near $b -0.3 1e-6] [near $c 2e-9 1e-15]
} -result {1 1 1}
test lstsq-2 {dependent columns are refused} -body {
    kvfit::lstsq {{1 2} {2 4} {3 6}} {1 2 3}
} -returnCodes error -match glob -result {*linearly dependent*}
test lstsq-3 {a short row is refused} -body {
    kvfit::lstsq {{1 2} {2} {3 6}} {1 2 3}
} -returnCodes error -match glob -result {*has 1 values, not 2*}

# ---- ZOUT AND FEEDTHROUGH KERNELS --------------------------------------------------------------------
test zout-1 {R0 of 0.3 ohm and kernel 20, 5, 0 nH with their signs} -body {
    set c [case fit_zout.txt]
    set z [kvfit::zout [col $c time] [col $c v(vpa)] [col $c ia] [col $c q] 100e-9 400e-9 0.5e-9 3]
    lassign [dict get $z kernel] k0 k1 k2
    list [near [dict get $z v0] 0.9 1e-6] [near [dict get $z r0] 0.3 1e-3] \
        [near $k0 20e-9 1e-11] [near $k1 5e-9 1e-11] [near $k2 0 1e-11]
} -result {1 1 1 1 1}
test zout-1b {every other sample gives the same fit} -body {
    set c [case fit_zout.txt]
    set z [kvfit::zout [col $c time] [col $c v(vpa)] [col $c ia] [col $c q] 100e-9 400e-9 0.5e-9 3 2]
    list [near [dict get $z r0] 0.3 1e-3] [near [lindex [dict get $z kernel] 0] 20e-9 1e-11]
} -result {1 1}
test zout-2 {an uneven record is refused} -body {
    set c [case ripple_window.txt]
    set t [col $c time]
    kvfit::zout $t [col $c v(vpa)] [col $c v(vpa)] [col $c v(vpa)] 0.5e-6 1.5e-6 6e-9 2
} -returnCodes error -match glob -result {*not on a fixed step*}
test zout-3 {a kernel reaching before the record is refused} -body {
    set c [case fit_zout.txt]
    kvfit::zout [col $c time] [col $c v(vpa)] [col $c ia] [col $c q] 1e-9 400e-9 0.5e-9 3
} -returnCodes error -match glob -result {*before the record's start*}
test feed-1 {feedthrough kernel 0, 2, 0, -1, 0 ps} -body {
    set c [case fit_feed.txt]
    set f [kvfit::feedthrough [col $c time] [col $c v(vpa)] [col $c v(vsw)] 100e-9 400e-9 0.5e-9 5]
    set ok {}
    foreach k [dict get $f kernel] e {0 2e-12 0 -1e-12 0} { lappend ok [near $k $e 1e-15] }
    set ok
} -result {1 1 1 1 1}

# ---- INTEGRATOR -------------------------------------------------------------------------------------
proc rc_case {rz ci cp} {
    set f {}; set re {}; set im {}
    foreach fi {1e4 3e4 1e5 3e5 1e6 3e6 1e7 3e7 1e8} {
        set w [expr {2 * acos(-1) * $fi}]
        # Y = j w Cp + 1 / (Rz + 1 / (j w CI))
        set zr $rz; set zi [expr {-1.0 / ($w * $ci)}]
        set d [expr {$zr * $zr + $zi * $zi}]
        set yr [expr {$zr / $d}]; set yi [expr {-$zi / $d + $w * $cp}]
        set d [expr {$yr * $yr + $yi * $yi}]
        lappend f $fi; lappend re [expr {$yr / $d}]; lappend im [expr {-$yi / $d}]
    }
    return [list $f $re $im]
}
test integ-1 {R_z 12 kohm, C_I 53 pF, C_p 2.7 pF} -body {
    set r [kvfit::rc_branch {*}[rc_case 12e3 53e-12 2.7e-12]]
    list [near [dict get $r rz] 12e3 12] [near [dict get $r ci] 53e-12 0.5e-12] [near [dict get $r cp] 2.7e-12 0.03e-12]
} -result {1 1 1}
test integ-2 {C_p and C_I in the other order of size: 40 pF across, 5 pF in series} -body {
    set r [kvfit::rc_branch {*}[rc_case 5e3 5e-12 40e-12]]
    list [near [dict get $r rz] 5e3 10] [near [dict get $r ci] 5e-12 0.05e-12] [near [dict get $r cp] 40e-12 0.4e-12]
} -result {1 1 1}
test integ-3 {a garbled impedance is refused} -body {
    lassign [rc_case 12e3 53e-12 2.7e-12] f re im
    kvfit::rc_branch $f [lreplace $re 3 3 nan] $im
} -returnCodes error -match glob -result {*is not a number*}
test integ-4 {two frequencies are too few} -body {
    kvfit::rc_branch {1e4 1e5} {1 1} {-1 -1}
} -returnCodes error -match glob -result {*three or more frequencies*}

# ---- RAMP AND COMPARATOR ------------------------------------------------------------------------------
test ramp-1 {bottom 0.25 V, 7 mV/ns from 5 ns after CLK, 0.679 V pp} -body {
    set c [case fit_ramp.txt]
    set r [kvfit::ramp [col $c time] [col $c v(ramp)] [col $c v(clk)] 1.8 100e-9 400e-9]
    list [near [dict get $r bottom] 0.25 1e-6] [near [dict get $r slope] 7e6 1e3] \
        [near [dict get $r start] 5e-9 0.01e-9] [near [dict get $r vpp] 0.679 1e-4]
} -result {1 1 1 1}
test ramp-2 {a ramp that does not run is refused} -body {
    set c [case fit_ramp.txt]
    set flat [lmap x [col $c v(ramp)] {expr {0.25}}]
    kvfit::ramp [col $c time] $flat [col $c v(clk)] 1.8 100e-9 400e-9
} -returnCodes error -match glob -result {*not running*}
test cmp-1 {PWM falls 2.5 ns after RAMP crosses VC and rises 1.0 ns after the reset} -body {
    set c [case fit_ramp.txt]
    set d [kvfit::cmp_delays [col $c time] [col $c v(ramp)] [col $c v(vc)] [col $c v(pwm)] 1.8 100e-9 400e-9]
    list [near [dict get $d fall] 2.5e-9 0.02e-9] [near [dict get $d rise] 1.0e-9 0.02e-9]
} -result {1 1}
test cmp-2 {a PWM that never moves is refused} -body {
    set c [case fit_ramp.txt]
    set low [lmap x [col $c v(pwm)] {expr {0.0}}]
    kvfit::cmp_delays [col $c time] [col $c v(ramp)] [col $c v(vc)] $low 1.8 100e-9 400e-9
} -returnCodes error -match glob -result {*PWM does not go*}

# ---- POWER STAGE ------------------------------------------------------------------------------------
test switch-1 {R_on 0.6 and 0.4 ohm, 0.65 V diode, unequal delays and dead times} -body {
    set c [case fit_stage.txt]
    set s [kvfit::switch [col $c time] [col $c v(vsw)] [col $c v(pwm)] 0.045 1.8 100e-9 400e-9]
    set ok {}
    foreach {k e tol} {ron_hs 0.6 1e-6 ron_ls 0.4 1e-6 diode 0.65 1e-9 lsoff 4.0446e-9 0.01e-9
                       hsoff 4.536e-9 0.01e-9 dead_rise 1.519e-9 0.01e-9 dead_fall 1.119e-9 0.01e-9} {
        lappend ok [near [dict get $s $k] $e $tol]
    }
    set ok
} -result {1 1 1 1 1 1 1}
test switch-2 {no load current is refused} -body {
    set c [case fit_stage.txt]
    kvfit::switch [col $c time] [col $c v(vsw)] [col $c v(pwm)] 0 1.8 100e-9 400e-9
} -returnCodes error -match glob -result {*needs a load current*}
test energy-1 {10 mA for 2 ns a period beyond the high side's current: 36 pJ} -body {
    set c [case fit_stage.txt]
    set e [kvfit::energy [col $c time] [col $c i(vsp)] [col $c v(vsw)] 0.045 1.8 100e-9 100e-9 400e-9]
    near $e 36e-12 0.2e-12
} -result 1
test energy-2 {a window of a fraction of a period is refused} -body {
    set c [case fit_stage.txt]
    kvfit::energy [col $c time] [col $c i(vsp)] [col $c v(vsw)] 0.045 1.8 100e-9 100e-9 350e-9
} -returnCodes error -match glob -result {*not a whole number of periods*}

# ---- MODEL AGAINST TRANSISTORS ------------------------------------------------------------------------
test err-1 {a model 10% low} -body { kvfit::err_pct 9.0 10.0 } -match glob -result 10.0*
test err-2 {a model 10% high} -body { kvfit::err_pct 11.0 10.0 } -match glob -result 10.0*
test err-3 {the transistors' figure is the reference: swapped, 11.1%} -body {
    format %.2f [kvfit::err_pct 10.0 9.0]
} -result 11.11
test err-4 {a garbled figure is refused} -body { kvfit::err_pct 9.0 abc } \
    -returnCodes error -match glob -result {*is not a number*}
test err-5 {a zero reference is refused} -body { kvfit::err_pct 9.0 0 } \
    -returnCodes error -match glob -result {*is not positive*}

set sched {vdd 1.8 tck 100e-9 ten 200e-9 lv 0.9 rl 20 tw0 2.5e-6 tw1 3.0e-6}
test ripple-1 {the loop ran: 8 mV pp} -body {
    format %.4f [expr {1e3 * [ripple_of [case fit_loop_good.txt] $sched]}]
} -result 8.0000
test ripple-2 {a switcher that never started gives no ripple figure} -body {
    ripple_of [case fit_loop_no_sw.txt] $sched
} -returnCodes error -match glob -result {*int_pre fell 0 times while EN was high*}
test ripple-3 {a missing table is refused} -body {
    ripple_of [case fit_loop_none.txt] $sched
} -returnCodes error -match glob -result {*no such file*}

# ---- THE MODEL'S PARAMETERS -------------------------------------------------------------------------
# tests/cases/model_params_tt.txt: a full parameter set, as the bench fitted it at tt
proc run_model_case {params args} {
    set dir [makeDirectory kvfit_model]
    set vvp $dir/tb.vvp
    exec iverilog -g2012 -o $vvp $::root/model/tb_ripple.sv $::root/model/kv_model.sv $::root/rtl/kv_seq.sv
    set f [open $dir/params.txt w]; puts -nonewline $f $params; close $f
    return [exec vvp -n $vvp +params=$dir/params.txt +out=$dir/model.txt +level=0.9 +rload=20 \
        +vdd=1.8 +ten_ns=200 {*}$args 2>@1]
}
proc params_case {} {
    set f [open $::root/tests/cases/model_params_tt.txt]; set p [read $f]; close $f
    return $p
}
test model-1 {the inductor's ripple over the period to 3 us at 0.9 V on 1.8 V is V (1 - D) T / L = 9.57 mA pp, within 5%} -body {
    run_model_case [params_case] +tstop_ns=3000 +tdense_ns=2500
    set c [kvmeas::read_table [file join [temporaryDirectory] kvfit_model model.txt]]
    set ipp [kvmeas::pp [col $c time] [col $c i(vil)] 2.9e-6 3.0e-6]
    near $ipp 9.574e-3 0.48e-3
} -result 1
test model-2 {a missing parameter stops the model} -body {
    regsub -line {^drv_ron_hs_ohm .*$} [params_case] {} p
    run_model_case $p +tstop_ns=300 +tdense_ns=0
} -returnCodes error -match glob -result {*parameter 'drv_ron_hs_ohm' is missing*}
test model-3 {a garbled value is not read as a parameter} -body {
    regsub -line {^zout_r_ohm .*$} [params_case] {zout_r_ohm abc} p
    run_model_case $p +tstop_ns=300 +tdense_ns=0
} -returnCodes error -match glob -result {*parameter 'zout_r_ohm' is missing*}

cleanupTests
