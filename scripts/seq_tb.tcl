#!/usr/bin/env tclsh
# The sequencer's Icarus benches, run by signoff as the command bench seq_tb (no corner):
#   tclsh scripts/seq_tb.tcl
# The reset test runs the RTL alone; the logic bench runs around the real-number model with the
# parameters in model/params_tt.txt. A failed compile or run, or a figure line missing or printed
# twice, is an error exit, never a figure.
package require Tcl 8.6
set root [file normalize [file dirname [info script]]/..]

# integer figures printed exactly once as 'name = N'
proc figures {text names} {
    set out {}
    foreach name $names {
        set hits [regexp -all -line -inline "^$name = (-?\\d+)\$" $text]
        if {[llength $hits] != 2} {
            error "the bench printed '$name = N' [expr {[llength $hits] / 2}] times, not once"
        }
        dict set out $name [lindex $hits 1]
    }
    return $out
}

proc simulate {dir name sources plusargs} {
    exec iverilog -g2012 -Wall -o $dir/$name {*}$sources 2>@1
    set log [exec vvp -n $dir/$name {*}$plusargs 2>@1]
    set f [open $dir/$name.log w]; puts $f $log; close $f
    return $log
}

proc main {root} {
    set dir [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : "$root/build/seq_tb"}]
    file mkdir $dir

    # RESET TEST
    set log [simulate $dir tb_reset [list $root/benches/logic/tb_reset.sv $root/rtl/kv_seq.sv] {}]
    set reset [figures $log {reset_states unknown_outputs reset_unsettled}]
    if {[dict get $reset reset_states] != 16384} {
        error "the reset test ran [dict get $reset reset_states] power-up states, not 16384"
    }

    # LOGIC BENCH AROUND THE MODEL
    # model/params_tt.txt is the model bench's fit at tt; its comment lines are dropped for the model.
    set f [open $root/model/params_tt.txt]; set text [read $f]; close $f
    set lines [lsearch -all -inline -not -regexp [split $text \n] {^\s*(#|$)}]
    if {[llength $lines] < 10} { error "model/params_tt.txt holds [llength $lines] parameters" }
    set f [open $dir/params.txt w]; puts $f [join $lines \n]; close $f
    set log [simulate $dir tb_seq [list $root/benches/logic/tb_seq.sv $root/model/kv_model.sv \
        $root/rtl/kv_seq.sv] [list +params=$dir/params.txt]]
    set bench [figures $log {checks failures}]
    if {[dict get $bench checks] < 50} {
        error "the logic bench made [dict get $bench checks] checks: it stopped early"
    }
    foreach line [regexp -all -line -inline {^FAIL .*$} $log] { puts $line }

    dict for {name value} [dict merge $reset $bench] { puts "$name = $value" }
}

if {[info script] eq $::argv0} { main $root }
