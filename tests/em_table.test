package require tcltest 2
namespace import ::tcltest::*
set root [file normalize [file dirname [info script]]/..]

# The rail joints are sized from layout/currents.tcl, which `make currents` writes by hand. Here
# the same three operating points are run again on today's netlists, and the table they give must
# be the committed one, so that a circuit change that moves a joint's current fails until the
# table and the layout are made again.

proc fresh_table {dir} {
    foreach corner {ff_cold ss_hot tt} {
        set log [file join $dir $corner.log]
        if {[catch {exec tclsh $::root/scripts/simblock.tcl $::root/benches/blocks/core_em.sp \
                $corner [file join $dir $corner] > $log 2>@1} message]} {
            error "core_em at $corner failed: $message"
        }
    }
    # the script reports each operating point on stderr
    return [exec tclsh $::root/scripts/em_currents.tcl [file join $dir ff_cold] \
        [file join $dir ss_hot] [file join $dir tt] 2> [file join $dir points.log]]
}

# Joints whose lines differ between two tables, or that only one of them has.
proc table_differences {a b} {
    foreach {name text} [list a $a b $b] {
        set $name [dict create]
        foreach line [split $text \n] {
            if {[regexp {^\s+(\S+)\s+(\S+)\s+(\{.*\})\s*$} $line -> joint value run]} {
                dict set $name $joint [list $value $run]
            }
        }
    }
    if {[dict size $a] == 0 || [dict size $b] == 0} {error "a table has no joints"}
    set out {}
    foreach joint [lsort -unique [concat [dict keys $a] [dict keys $b]]] {
        set x [expr {[dict exists $a $joint] ? [dict get $a $joint] : "missing"}]
        set y [expr {[dict exists $b $joint] ? [dict get $b $joint] : "missing"}]
        if {$x ne $y} {lappend out "$joint: $x against $y"}
    }
    return $out
}

set f [open $root/layout/currents.tcl]; set committed [read $f]; close $f
set work [file join [temporaryDirectory] em_table]
file delete -force $work
file mkdir $work

test em-table-1 {layout/currents.tcl is what make currents gives on the present netlists} -body {
    set fresh [fresh_table $work]
    list [expr {$fresh eq [string trimright $committed \n]}] [table_differences $fresh $committed]
} -result {1 {}}

test em-table-2 {a table with one joint's current raised by 10% is told apart} -body {
    regexp {\n\s+(\S+)\s+(\d+\.\d+)\s+\{} $committed -> joint value
    set changed [regsub "(\n\\s+$joint\\s+)$value" $committed "\\1[format %.3f [expr {$value * 1.1}]]"]
    llength [table_differences $committed $changed]
} -result 1

test em-table-3 {a table that lost a joint is told apart} -body {
    set lines [split $committed \n]
    set i [lsearch -regexp $lines {^\s+\S+\s+\d+\.\d+\s+\{}]
    llength [table_differences $committed [join [lreplace $lines $i $i] \n]]
} -result 1

file delete -force $work
cleanupTests
