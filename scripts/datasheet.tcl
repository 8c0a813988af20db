#!/usr/bin/env tclsh
# Prints the datasheet's table of figures from a sign-off run's spec/table.md and spec/values.csv:
#   tclsh scripts/datasheet.tcl build/signoff/kabvolt/spec signoff/kabvolt.limits.toml signoff/kabvolt.toml
# One line a row: limit, worst and where, typical (tt), the corners run, the view and the bench.
package require Tcl 8.6

# name, about, figure and reason of every [[spec]] in the TOML files
proc spec_rows {files} {
    set rows {}
    foreach file $files {
        set f [open $file]; set lines [split [read $f] \n]; close $f
        set in 0
        foreach line [concat $lines {{[end]}}] {
            if {[string match {\[*} $line]} {
                if {$in} {
                    if {![dict exists $row name] || ![dict exists $row about] || ![dict exists $row figure]} {
                        error "$file: a \[\[spec\]\] without name, about or figure"
                    }
                    lappend rows $row
                }
                set in [expr {$line eq {[[spec]]}}]
                set row {}
            } elseif {$in && [regexp {^(\w+) = "?([^"]*)"?$} $line -> key value]} {
                dict set row $key $value
            }
        }
    }
    return $rows
}

# {about {limit worst unit where least greatest status}} from table.md
proc table_rows {file} {
    set f [open $file]; set lines [split [read $f] \n]; close $f
    set out {}
    foreach line [lrange $lines 2 end] {
        if {[string trim $line] eq ""} continue
        set cells [lmap c [lrange [split $line |] 1 end-1] {string trim $c}]
        if {[llength $cells] != 8} { error "$file: unparsed line \"$line\"" }
        dict set out [lindex $cells 0] [lrange $cells 1 end]
    }
    return $out
}

# {row {where value ...}} from values.csv
proc values {file} {
    set f [open $file]; set lines [split [string trim [read $f]] \n]; close $f
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} { error "$file: unexpected header" }
    set out {}
    foreach line [lrange $lines 1 end] {
        set cells [split $line ,]
        if {[llength $cells] != 5} { error "$file: unparsed line \"$line\"" }
        dict lappend out [lindex $cells 0] [lindex $cells 1] [lindex $cells 2]
    }
    return $out
}

# the view of each bench's figures
proc view {bench} {
    switch -- $bench {
        model   { return "model against transistors (kv_core extracted)" }
        seq_tb  { return "RTL in Icarus (with the model)" }
        seq_flow { return "routed gates (OpenROAD)" }
        noise - stab { return "linear path, kv_core extracted" }
        core_offset - env_in - core_rest - sense_kick { return "kv_core extracted" }
        ramp - clkdet - integ - seq_step { return "schematic, block" }
        default { return "schematic, kv_core extracted" }
    }
}

proc main {spec limits config} {
    set table [table_rows $spec/table.md]
    set values [values $spec/values.csv]
    puts "| Row | Limit | Worst | Where | Typical (tt) | Unit | Runs | View | Bench |"
    puts "|---|---|---|---|---|---|---|---|---|"
    foreach row [spec_rows [list $limits $config]] {
        set about [dict get $row about]
        set bench [lindex [split [dict get $row figure] .] 0]
        if {![dict exists $table $about]} {
            puts "| $about | | not run | | | | | [view $bench] | $bench |"
            continue
        }
        lassign [dict get $table $about] limit worst unit where - -
        # typical: the tt runs' value, or their range where tt runs at several conditions
        set tt {}
        set runs 0
        if {[dict exists $values [dict get $row name]]} {
            foreach {w v} [dict get $values [dict get $row name]] {
                incr runs
                if {[regexp {^tt( \S+=\S+)*$} $w]} { lappend tt $v }
            }
        }
        set tt [lsort -real $tt]
        set typical [expr {[llength $tt] > 1 ? "[lindex $tt 0] to [lindex $tt end]" : [lindex $tt 0]}]
        if {[dict exists $row stretch]} { set about "$about (stretch)" }
        puts "| $about | $limit | $worst | $where | $typical | $unit | $runs | [view $bench] | $bench |"
    }
}

if {[info script] eq $::argv0} {
    if {[llength $argv] != 3} { puts stderr "usage: datasheet.tcl SPECDIR LIMITS CONFIG"; exit 2 }
    if {[catch {main {*}$argv} msg]} { puts stderr "datasheet: $msg"; exit 1 }
}
