package require tcltest 2
namespace import ::tcltest::*
set root [file normalize [file dirname [info script]]/..]
source $root/layout/kv_procs.tcl

set gds $root/build/layout/kv_core.gds
set record $root/build/layout/kv_core_fingers.tcl

# For each gate box: whether poly covers it, the index of the merged diffusion polygon under it,
# and that polygon's left and right ends along the gate's centre line, read from the GDS with
# KLayout.
proc measure {gds boxes} {
    set script {
import sys
import klayout.db as db
ly = db.Layout()
ly.read(sys.argv[1])
top = ly.top_cell()
def region(layer, datatype):
    index = ly.find_layer(layer, datatype)
    return db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()
diff = region(65, 20)
poly = region(66, 20)
polygons = list(diff.each())
for line in open(sys.argv[2]):
    x1, y1, x2, y2 = (float(v) for v in line.split())
    gate = db.DBox(x1, y1, x2, y2).to_itype(ly.dbu)
    covered = int((poly & db.Region(gate)).area() == gate.area())
    centre = gate.center()
    found = -1
    for i, p in enumerate(polygons):
        if p.inside(centre):
            found = i
            break
    left = right = 0.0
    if found >= 0:
        band = db.Box(polygons[found].bbox().left, centre.y - 1, polygons[found].bbox().right, centre.y + 1)
        for piece in (db.Region(polygons[found]) & db.Region(band)).each():
            if piece.bbox().contains(centre):
                left, right = piece.bbox().left * ly.dbu, piece.bbox().right * ly.dbu
    print(covered, found, "%.3f" % left, "%.3f" % right)
}
    set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    set list [file join [temporaryDirectory] gate_boxes.txt]
    set f [open $list w]
    foreach b $boxes {puts $f $b}
    close $f
    set out [split [string trim [exec $python -c $script $gds $list]] \n]
    file delete $list
    if {[llength $out] != [llength $boxes]} {error "KLayout measured [llength $out] of [llength $boxes] gates"}
    return $out
}

set fingers {}
if {[file exists $record]} {source $record}
set boxes [lmap e $fingers {lrange $e 4 7}]
set found {}
if {[file exists $gds] && [llength $boxes]} {set found [measure $gds $boxes]}

# The output's drain is VPA. Every other finger is a replica or a sensor.
foreach e $fingers m $found {
    lassign $e array model row net x1 y1 x2 y2
    lassign $m covered polygon left right
    dict lappend measured [list $array $row] [list $net $covered $polygon \
        [expr {$x1 - $left}] [expr {$right - $x2}]]
}
set groups [lod_groups $fingers]

# fingers of each net in a list of pieces
proc piece_count {pieces} {
    set count {}
    foreach piece $pieces {
        lassign $piece nf strips
        for {set f 0} {$f < $nf} {incr f} {dict incr count [lindex $strips [expr {($f + 1) / 2}]]}
    }
    lsort -stride 2 -index 0 $count
}

test pieces-1 {four replicas and 20 sensors make one diffusion with the array's 100 fingers} -body {
    set pieces [middle_pieces [middle_fingers 100 [concat [lrepeat 4 DP] [lrepeat 20 SQP]]]]
    list [llength $pieces] [lindex $pieces 0 0] [piece_count $pieces] [lrange [lindex $pieces 0 1] 24 37]
} -result {1 124 {DP 4 SQP 20 d 100} {d SQP SQP SQP SQP SQP DP DP SQP SQP SQP SQP SQP d}}

test pieces-2 {an odd count breaks the diffusion and keeps every net's fingers} -body {
    set pieces [middle_pieces [middle_fingers 101 [concat [lrepeat 3 DP] [lrepeat 20 SQP]]]]
    list [llength $pieces] [piece_count $pieces]
} -result {2 {DP 3 SQP 20 d 101}}

test diff-1 {the layout recorded the replicas and sensors among the output fingers} -body {
    set count {}
    foreach e $fingers {dict incr count "[lindex $e 0] [lindex $e 3]"}
    lmap key [lsort [dict keys $count]] {list $key [dict get $count $key]}
} -result {{{out_n SDN} 4} {{out_n VPA} 1000} {{out_n buf_SQN} 20} {{out_p SDP} 4} {{out_p VPA} 1000} {{out_p buf_SQP} 20}}

test diff-2 {every recorded gate is poly over diffusion in the GDS} -body {
    set bad {}
    foreach e $fingers m $found {
        lassign $m covered polygon
        if {!$covered || $polygon < 0} {lappend bad [lrange $e 0 4]}
    }
    list [llength $found] [lrange $bad 0 4]
} -result {2048 {}}

test diff-3 {each replica and sensor lies in the diffusion of its row's output fingers} -body {
    set bad {}
    dict for {key list} $measured {
        set own {}
        foreach m $list {
            lassign $m net covered polygon
            if {$net eq "VPA"} {lappend own $polygon}
        }
        set own [lsort -unique $own]
        foreach m $list {
            lassign $m net covered polygon
            if {$net ne "VPA" && ([llength $own] != 1 || $polygon != $own)} {
                lappend bad "$key $net in polygon $polygon, the row's in $own"
            }
        }
    }
    lsort -unique $bad
} -result {}

# The array's fingers reach on average as far as one finger of sa = sb = the array's effective
# value does (lod_groups). A replica or sensor nearer its diffusion's end than that is more
# stressed than the fingers that it copies.
test diff-4 {each replica and sensor's diffusion reaches each side at least as far as the array's fingers do} -body {
    set bad {}
    dict for {key list} $measured {
        lassign $key array
        set reach [expr {min([dict get $groups [list $array VPA] sa], [dict get $groups [list $array VPA] sb])}]
        foreach m $list {
            lassign $m net covered polygon sa sb
            if {$net ne "VPA" && min($sa, $sb) < $reach} {
                lappend bad "$key $net: sa [format %.2f $sa], sb [format %.2f $sb] < $reach um"
            }
        }
    }
    lsort -unique $bad
} -result {}

test diff-5 {the recorded diffusion ends are those of the GDS} -body {
    set bad {}
    foreach e $fingers m $found {
        lassign $e array model row net x1 y1 x2 y2 d0 d1
        lassign $m covered polygon left right
        if {abs($left - $d0) > 0.006 || abs($right - $d1) > 0.006} {lappend bad [lrange $e 0 4]}
    }
    lrange $bad 0 4
} -result {}

# sa, sb and sd of each device of the netlists, by the group of fingers that it is drawn as
proc schematic_lod {file name} {
    set f [open $file]; set text [read $f]; close $f
    set start [string first "name=$name\n" $text]
    if {$start < 0} {return {}}
    set body [string range $text $start [string first "\x7d" $text $start]]
    foreach key {sa sb sd} {
        if {![regexp "\\m$key=(\[0-9.\]+)" $body -> $key]} {return {}}
    }
    list $sa $sb $sd
}

test diff-6 {the schematics carry the drawn sa, sb and sd} -body {
    set devices {
        kv_buf MPCS {out_p VPA} kv_buf MNCS {out_n VPA} kv_buf MSP {out_p buf_SQP} kv_buf MSN {out_n buf_SQN}
        kv_sense MRP1 {out_p SDP} kv_sense MRP2 {out_p SDP} kv_sense MRP3 {out_p SDP}
        kv_sense MRP4 {out_p SDP} kv_sense MRN1 {out_n SDN} kv_sense MRN2 {out_n SDN}
        kv_sense MRN3 {out_n SDN} kv_sense MRN4 {out_n SDN}
    }
    set bad {}
    foreach {cell name key} $devices {
        set drawn [lmap k {sa sb sd} {dict get $groups $key $k}]
        set written [schematic_lod $root/xschem/$cell.sch $name]
        if {[llength $written] != 3} {
            lappend bad "$cell $name: no sa, sb and sd"
            continue
        }
        foreach a $drawn b $written {
            if {abs($a - $b) > 0.006} {
                lappend bad "$cell $name: $written, drawn $drawn"
                break
            }
        }
    }
    set bad
} -result {}

test diff-7 {the extraction carries the drawn sa, sb and sd} -body {
    set f [open [file join [file dirname $gds] kv_core_ext.spice]]; set text [read $f]; close $f
    set bad {}
    dict for {key v} $groups {
        lassign $key array net
        set hits 0
        foreach line [split $text \n] {
            if {[regexp "^X\\S+ (\\S+) \\S+ (\\S+) \\S+ [dict get $v model] .* sa=(\\S+) sb=(\\S+) sd=(\\S+)" $line -> d s sa sb sd]
                    && $net in [list $d $s]} {
                incr hits
                foreach k {sa sb sd} {
                    if {abs([set $k] - [dict get $v $k]) > 0.006} {lappend bad "$key $k [set $k]"}
                }
            }
        }
        if {$hits != 1} {lappend bad "$key: $hits devices"}
    }
    set bad
} -result {}

cleanupTests
