#!/usr/bin/env tclsh
# Runs one block bench (a plain ngspice deck with no model line) at one corner, while designing.
#   tclsh scripts/simblock.tcl benches/blocks/DECK.sp CORNER ?RUNDIR? ?SEED?
# It writes RUNDIR/deck.sp: the kit's models for the corner's devices, resistors and capacitors
# (the same files and order as signoff's runs), its temperature and a parameter vdd, the xschem
# netlists of build/xschem, spice/kv_core.spice, the sequencer's gate netlist when built, then the
# deck with $ROOT set to the project's root. With SEED (a positive integer) the kit's mismatch is
# on and drawn from that seed. The locked corners come first; the x_ corners are the crossings
# that the specification's ranges allow, for block runs outside CI.
# Exit status: ngspice's, and 1 when the log holds an error line or a failed measure.
package require Tcl 8.6

# CORNERS
set corners {
    tt           {tt 1.80  27 typical}
    ss_cold      {ss 1.71 -40 high}
    ss_hot       {ss 1.71  85 high}
    ff_cold      {ff 1.89 -40 low}
    x_ff_hot_lv  {ff 1.71  85 low}
    x_ss_cold_rl {ss 1.71 -40 low}
    x_ss_hot_rl  {ss 1.71  85 low}
    x_ff_cold_rh {ff 1.89 -40 high}
    x_ff_hot_rh  {ff 1.71  85 high}
}
lassign $argv deck corner rundir seed
if {$deck eq "" || ![dict exists $corners $corner]
        || ($seed ne "" && (![string is integer -strict $seed] || $seed < 1))} {
    puts stderr "usage: simblock.tcl DECK [join [dict keys $corners] |] ?RUNDIR? ?SEED?"
    exit 2
}
lassign [dict get $corners $corner] proc vdd temp rc
set root [file normalize [file dirname [info script]]/..]
if {$rundir eq ""} { set rundir /tmp/kv_block/[file rootname [file tail $deck]]_$corner }
file mkdir $rundir
set comb $::env(PDK_ROOT)/$::env(PDK)/libs.tech/combined
set rcfile [expr {$rc eq "typical" ? "res_typical__cap_typical" : "res_${rc}__cap_${rc}"}]
set rcpar [expr {$rc eq "typical" ? "nom" : $rc}]

set f [open $deck]; set body [read $f]; close $f
set title [lindex [split $body \n] 0]
set out [open $rundir/deck.sp w]
puts $out $title
puts $out "* simblock header: corner $corner ($proc, $vdd V, $temp C, $rcfile), seed [expr {$seed eq {} ? {none} : $seed}]"
puts $out ".param MC_MM_SWITCH=[expr {$seed eq {} ? 0 : 1}]"
puts $out ".param MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"
foreach f {parameters_fet_PROC parameters_res_RC parameters_cap_RC models_global models_fet
           models_bjt models_diodes models_resistors models_capacitors} {
    puts $out ".include $comb/continuous/[string map [list PROC $proc RC $rcpar] $f].spice"
}
puts $out ".include $comb/corners/$proc.spice"
puts $out ".include $comb/corners/$proc/specialized_cells.spice"
puts $out ".include $comb/rescap/$rcfile.spice"
puts $out ".include $comb/rescap/${rcfile}__lin.spice"
if {$seed ne ""} { puts $out ".option seed=$seed" }
puts $out ".temp $temp"
puts $out ".param vdd=$vdd"
puts $out ".options savecurrents=0"
# kv_core is SPICE above the leaf cells kv_ota, kv_buf and kv_sense.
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
# The kit's compatibility mode, as in signoff's runs: without hsa a device with nf > 1 is modelled
# as one wide device, not as its fingers (15% more current in a 10-finger mirror).
set f [open $rundir/.spiceinit w]
puts $f "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\nset numdgt=10"
close $f
cd $rundir
set ::env(SPICE_USERINIT_DIR) $rundir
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
