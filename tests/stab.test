# The stability deck on a dead amplifier: benches/stab.sp with LA_EN held low, run at tt on the
# schematic (scripts/simblock.tcl, about a minute), must print neither the row's margins nor any
# loop's worst. Needs ngspice and the kit, as the benches do.
package require tcltest 2
namespace import ::tcltest::*
set root [file normalize [file dirname [info script]]/..]

proc dead_stab {} {
    set dir [file join $::root build tests stab_dead]
    file delete -force $dir
    file mkdir $dir
    set f [open $::root/benches/stab.sp]; set deck [read $f]; close $f
    if {![regsub -line {^VEN en_s 0 \{vdd\}$} $deck {VEN en_s 0 0} deck]} {
        error "stab.sp has no line 'VEN en_s 0 {vdd}' to hold low"
    }
    set f [open $dir/stab_dead.sp w]; puts -nonewline $f $deck; close $f
    exec tclsh $::root/scripts/simblock.tcl $dir/stab_dead.sp tt $dir/run > $dir/run.log 2>@1
    set f [open $dir/run.log]; set log [read $f]; close $f
    return $log
}

test stab-dead-1 {with LA_EN low no loop crosses, and no margin or crossover is printed} -body {
    set log [dead_stab]
    list [regexp -line {^glob_points = 0$} $log] \
        [regexp -line {^stab: the global loop crossed unity at 0 of 46 points} $log] \
        [regexp -all -line {^(pm|gm)_([a-z]+_)?(deg|db) = } $log] \
        [regexp -all -line {^[a-z]+_fc_min_mhz = } $log]
} -result {1 1 0 0}

cleanupTests
