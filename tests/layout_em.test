package require tcltest 2
namespace import ::tcltest::*
set root [file normalize [file dirname [info script]]/..]
source $root/layout/kv_procs.tcl

set gds $root/build/layout/kv_core.gds
set record $root/build/layout/kv_core_em.tcl

# Cuts of each via layer whose centres lie in each box, read from the GDS with KLayout.
proc count_cuts {gds boxes} {
    set script {
import sys
import klayout.db as db
layers = {"via1": (68, 44), "via2": (69, 44), "via3": (70, 44), "via4": (71, 44)}
ly = db.Layout()
ly.read(sys.argv[1])
top = ly.top_cell()
index = {name: ly.find_layer(*ld) for name, ld in layers.items()}
for line in open(sys.argv[2]):
    layer, x1, y1, x2, y2 = line.split()
    box = db.DBox(float(x1), float(y1), float(x2), float(y2)).to_itype(ly.dbu)
    n = 0
    if index[layer] is not None:
        it = top.begin_shapes_rec_touching(index[layer], box)
        while not it.at_end():
            if box.contains(it.shape().bbox().transformed(it.trans()).center()):
                n += 1
            it.next()
    print(n)
}
    set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    set list [file join [temporaryDirectory] em_boxes.txt]
    set f [open $list w]
    foreach b $boxes {puts $f $b}
    close $f
    set out [exec $python -c $script $gds $list]
    file delete $list
    if {[llength $out] != [llength $boxes]} {error "KLayout counted [llength $out] of [llength $boxes] boxes"}
    return $out
}

# Joints falling short of 1.5 times their current: cuts summed over each group's boxes on
# each layer, widths as drawn.
proc short_joints {joints counts} {
    set short {}
    foreach j $joints {
        if {[lindex $j 0] eq "cut"} {
            lassign $j kind group joint share layer
            set key [list $group $joint $share $layer]
            if {![info exists cuts($key)]} {lappend keys $key; set cuts($key) 0}
            incr cuts($key) [lindex $counts 0]
            set counts [lrange $counts 1 end]
        } else {
            lassign $j kind group joint share layer width
            set need [width_for $layer [expr {[current $joint] * $share}]]
            if {$width < $need - 1e-6} {lappend short "$group $layer [format %.3f $width] um < [format %.3f $need]"}
        }
    }
    foreach key $keys {
        lassign $key group joint share layer
        set need [cuts_for $layer [expr {[current $joint] * $share}]]
        if {$cuts($key) < $need} {lappend short "$group $layer $cuts($key) cuts < $need"}
    }
    return $short
}

set joints {}
if {[file exists $record]} {source $record}
set boxes {}
foreach j $joints {
    if {[lindex $j 0] eq "cut"} {lappend boxes [concat [lindex $j 4] [lrange $j 5 8]]}
}

test em-1 {the layout was built and recorded its joints} -body {
    list [file exists $gds] [file exists $record] [expr {[llength $joints] > 100}]
} -result {1 1 1}

test em-2 {every joint drawn has its current in the table} -body {
    set missing {}
    foreach j $joints {
        if {[catch {current [lindex $j 2]}]} {lappend missing [lindex $j 2]}
    }
    lsort -unique $missing
} -result {}

test em-3 {every joint of the table is drawn} -body {
    set used {}
    foreach j $joints {lappend used [lindex $j 2]}
    set unused {}
    foreach {name mA run} $currents {
        if {$name ni $used} {lappend unused $name}
    }
    set unused
} -result {}

test em-4 {the shares of a split joint add up to its whole current} -body {
    foreach j $joints {
        set set [lindex $j end]
        if {$set eq "-"} continue
        set key "[lindex $j 2] [lindex $j 4] $set"
        set sum($key) [expr {([info exists sum($key)] ? $sum($key) : 0.0) + [lindex $j 3]}]
    }
    set off {}
    foreach key [lsort [array names sum]] {
        if {abs($sum($key) - 1.0) > 1e-6} {lappend off "$key [format %.4f $sum($key)]"}
    }
    set off
} -result {}

test em-5 {cuts and widths at every joint carry 1.5 times the worst current} -body {
    short_joints $joints [count_cuts $gds $boxes]
} -result {}

test em-6 {one cut where a row's rail link needs five is refused (1.594 mA x 1.5 / 0.48 mA)} -body {
    short_joints [list [lsearch -inline -index 1 $joints link.buf_p2.VDDA]] {1}
} -result {{link.buf_p2.VDDA via3 1 cuts < 5}}

cleanupTests
