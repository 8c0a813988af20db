# The kv_core benches on a dead circuit, each a copy of the deck with one line changed, run at tt on
# the schematic (scripts/simblock.tcl): a disabled core prints no resting current, a disabled sense
# prints no kick deviation, and an open ENV input prints no input resistance.
package require tcltest 2
namespace import ::tcltest::*
set root [file normalize [file dirname [info script]]/..]

proc dead_run {deck args} {
    set name [file rootname [file tail $deck]]
    set dir [file join $::root build tests dead_$name]
    file delete -force $dir
    file mkdir $dir
    set f [open $::root/$deck]; set text [read $f]; close $f
    foreach {from to} $args {
        set n [string first $from $text]
        if {$n < 0} { error "$deck has no line '$from' to change" }
        set text [string replace $text $n [expr {$n + [string length $from] - 1}] $to]
    }
    set f [open $dir/$name.sp w]; puts -nonewline $f $text; close $f
    exec tclsh $::root/scripts/simblock.tcl $dir/$name.sp tt $dir/run > $dir/run.log 2>@1
    set f [open $dir/run.log]; set log [read $f]; close $f
    return $log
}

test dead-rest {with LA_EN low core_rest prints no resting current} -body {
    set log [dead_run benches/core_rest.sp "VEN en_s 0 PWL(0 0 0.2u 0 0.201u {vdd})" "VEN en_s 0 0"]
    list [regexp -line {^rest_ma = } $log] [regexp -line {^core_rest: VPA is not within} $log]
} -result {0 1}

test dead-kick {with LA_EN low sense_kick prints no deviation} -body {
    set log [dead_run benches/sense_kick.sp "VEN en_s 0 {vdd}" "VEN en_s 0 0"]
    list [regexp -all -line {^kick_(isns|dp|dn)_dev_[mu][va] = } $log] [regexp -line {^kick_pass = } $log] \
        [regexp -line {^sense_kick: the replica drains were not held} $log]
} -result {0 0 1}

test dead-env {with 1 Mohm in series with ENV env_in prints no input resistance} -body {
    set log [dead_run benches/env_in.sp "RENV env_s env 50" "RENV env_s env 50\nRX env envx 1meg" \
        "XC vdda 0 env vpa" "XC vdda 0 envx vpa"]
    list [regexp -line {^env_rin_kohm = } $log] [regexp -line {^env_rin_900_kohm = 1[0-9]{3}\.} $log]
} -result {0 1}

cleanupTests
