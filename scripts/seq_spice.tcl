#!/usr/bin/env tclsh
# Turns the synthesized gate netlist of the sequencer into a SPICE subcircuit of kit cells.
#   tclsh scripts/seq_spice.tcl build/seq/kv_seq_syn.v build/seq/kv_seq.spice
# Each cell instance gets VPWR/VPB = VDD and VGND/VNB = VSS, in the pin order of the kit's
# $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice subcircuits. The output
# .includes that file by its path (the cells are not copied). Nets joined by `assign` are merged.
# Every net gets an estimated wire load to VSS (the block is not placed): about 10 um of metal 1-2
# at 0.15 fF/um plus 5 um for each pin on the net.
package require Tcl 8.6

namespace eval seqspice {
    variable power {VPWR VDD VPB VDD VGND VSS VNB VSS}
    variable wire_ff {1.5 0.75}
}

# pin order of every sky130_fd_sc_hd cell in the kit's SPICE
proc seqspice::cellpins {text} {
    set pins [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\.subckt\s+(sky130_fd_sc_hd__\S+)\s+(.*)$} [string trim $line] -> cell rest]} {
            dict set pins $cell [regexp -all -inline {\S+} $rest]
        }
    }
    return $pins
}

# a Verilog net name as a SPICE node: escaped identifiers lose the backslash, bits become _N
proc seqspice::node {name} {
    set name [string trim $name]
    regsub {^\\} $name {} name
    return [string map {[ _ ] {} . _} $name]
}

# ports, instances {name cell {pin net ...}} and assigns {lhs rhs} of one flat module
proc seqspice::parse {text} {
    regsub -all {/\*.*?\*/} $text {} text
    regsub -all {//[^\n]*} $text {} text
    if {![regexp {module\s+kv_seq\s*\(([^)]*)\)\s*;} $text -> plist]} {
        error "no module kv_seq with a port list"
    }
    set ports [lmap p [split $plist ,] {node $p}]
    set insts {}; set assigns {}
    foreach {- lhs rhs} [regexp -all -inline {assign\s+(\S+(?:\s*\])?)\s*=\s*([^;]+);} $text] {
        lappend assigns [node $lhs] [node $rhs]
    }
    foreach {- cell inst body} [regexp -all -inline {(sky130_fd_sc_hd__\w+)\s+(\S+)\s*\(([^;]*)\);} $text] {
        set conn {}
        foreach {- pin net} [regexp -all -inline {\.(\w+)\s*\(\s*([^()]*)\)} $body] {
            lappend conn $pin [node $net]
        }
        lappend insts [list [node $inst] $cell $conn]
    }
    return [list $ports $insts $assigns]
}

proc seqspice::convert {vtext celltext incpath} {
    variable power; variable wire_ff
    set pins [cellpins $celltext]
    lassign [parse $vtext] ports insts assigns
    set ports [list VDD VSS {*}$ports]
    # merged nets: an alias resolves to a port name when one of the two is a port
    set alias [dict create]
    foreach {a b} $assigns {
        if {$a in $ports} { dict set alias $b $a } else { dict set alias $a $b }
    }
    set out "* kv_seq: gate netlist of sky130_fd_sc_hd cells (from the Yosys netlist by scripts/seq_spice.tcl)\n"
    if {$incpath ne ""} { append out ".include $incpath\n" }
    append out ".subckt kv_seq [join $ports]\n"
    set nc 0
    set netpins [dict create]
    foreach i $insts {
        lassign $i name cell conn
        if {![dict exists $pins $cell]} { error "cell $cell not in the kit's SPICE" }
        set nodes {}
        foreach p [dict get $pins $cell] {
            if {[dict exists $power $p]} {
                lappend nodes [dict get $power $p]
            } elseif {[dict exists $conn $p]} {
                set n [dict get $conn $p]
                while {[dict exists $alias $n]} { set n [dict get $alias $n] }
                if {$n eq ""} { set n nc_[incr nc] }
                lappend nodes $n
            } else {
                lappend nodes nc_[incr nc]
            }
        }
        append out "X$name [join $nodes] $cell\n"
        foreach n $nodes {
            if {$n ni {VDD VSS} && ![string match nc_* $n]} { dict incr netpins $n }
        }
    }
    lassign $wire_ff base per
    foreach n [lsort [dict keys $netpins]] {
        append out [format "Cw_%s %s VSS %.4gf\n" $n $n [expr {$base + $per * [dict get $netpins $n]}]]
    }
    append out ".ends kv_seq\n"
    return $out
}

proc seqspice::main {argv} {
    lassign $argv vfile sfile
    if {$sfile eq ""} { puts stderr "usage: seq_spice.tcl NETLIST.v OUT.spice"; exit 2 }
    set lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
    set f [open $lib]; set celltext [read $f]; close $f
    set f [open $vfile]; set vtext [read $f]; close $f
    set out [convert $vtext $celltext $lib]
    set f [open $sfile w]; puts -nonewline $f $out; close $f
}

if {[info script] eq $::argv0} { seqspice::main $argv }
