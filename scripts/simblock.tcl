#!/usr/bin/env tclsh
# Runs one block bench (a plain ngspice deck with no model line) at one corner, while designing.
#   tclsh scripts/simblock.tcl benches/blocks/DECK.sp CORNER [RUNDIR]
# It writes RUNDIR/deck.sp: a header (the kit's models for the corner's process, its temperature
# and a parameter vdd), the xschem netlists of build/xschem, spice/kv_core.spice, the
# sequencer's gate netlist when built, then the deck with $ROOT set to the project's root. The
# corner names are the specification's. Device corners only: the resistor and capacitor corners
# that signoff applies are not in this header.
# Exit status: ngspice's, and 1 when the log holds an error line or a failed measure.
package require Tcl 8.6

set corners {
    tt      {tt 1.80  27}
    ss_cold {ss 1.71 -40}
    ss_hot  {ss 1.71  85}
    ff_cold {ff 1.89 -40}
}
lassign $argv deck corner rundir
if {$deck eq "" || ![dict exists $corners $corner]} {
    puts stderr "usage: simblock.tcl DECK [join [dict keys $corners] |] ?RUNDIR?"
    exit 2
}
lassign [dict get $corners $corner] proc vdd temp
set root [file normalize [file dirname [info script]]/..]
if {$rundir eq ""} { set rundir /tmp/kv_block/[file rootname [file tail $deck]]_$corner }
file mkdir $rundir
set lib $::env(PDK_ROOT)/$::env(PDK)/libs.tech/combined/sky130.lib.spice

set f [open $deck]; set body [read $f]; close $f
set title [lindex [split $body \n] 0]
set out [open $rundir/deck.sp w]
puts $out $title
puts $out "* simblock header: corner $corner"
puts $out ".lib $lib $proc"
puts $out ".temp $temp"
puts $out ".param vdd=$vdd"
puts $out ".options savecurrents=0"
# kv_core (with kv_core_open) is SPICE above the leaf cells kv_ota, kv_buf and kv_sense.
set core $root/spice/kv_core.spice
foreach n [lsort [glob -nocomplain $root/build/xschem/*.spice $root/build/seq/kv_seq.spice]] {
    puts $out ".include $n"
}
puts $out ".include $core"
# $ROOT in the deck is the project's root, as in signoff's runs.
set body [string map [list {$ROOT} $root] $body]
# a deck's own .include of spice/kv_core.spice would define kv_core twice
regsub -all -line "^\\.include\\s+$root/spice/kv_core.spice\\s*\$" $body {* (kv_core included above)} body
puts $out [join [lrange [split $body \n] 1 end] \n]
close $out
cd $rundir
set rc [catch {exec ngspice -b deck.sp > run.log 2>@1} err]
set f [open run.log]; set log [read $f]; close $f
puts $log
# An error line or a failed measure fails the run; ngspice's notes that gmin or source stepping
# failed on the way to an operating point it then found are not failures.
if {$rc || [regexp -line -nocase {^\s*error} $log]
        || [regexp -line -nocase {^(?!.*(gmin|source) stepping).*\mmeas\M.*fail} $log]} {
    puts stderr "simblock: $deck at $corner: ngspice reported an error or a failed measure"
    exit 1
}
