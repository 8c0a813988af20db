package require tcltest 2
namespace import ::tcltest::*
set root [file normalize [file dirname [info script]]/..]
source $root/layout/kv_procs.tcl

# mean position of each name in an order
proc centroid {order name} {
    set sum 0.0; set n 0
    foreach i [lsearch -all -exact $order $name] {set sum [expr {$sum + $i}]; incr n}
    expr {$sum / $n}
}

test cc-1 {two units each: dummy, A B B A, dummy} -body {
    cc_order A B 1
} -result {D A B B A D}
test cc-2 {the order reads the same backwards} -body {
    set o [cc_order A B 2]
    expr {$o eq [lreverse $o]}
} -result 1
test cc-3 {both devices share one centroid, at the middle} -body {
    set o [cc_order A B 2]
    list [centroid $o A] [centroid $o B] [expr {([llength $o] - 1) / 2.0}]
} -result {4.5 4.5 4.5}
test cc-4 {four units each, dummies only at the ends} -body {
    set o [cc_order A B 2]
    list [llength [lsearch -all $o A]] [llength [lsearch -all $o B]] [lsearch -all $o D]
} -result {4 4 {0 9}}
test cc-5 {no device has more than two of its units side by side} -body {
    set o [cc_order A B 4]
    regexp {AAA|BBB} [join $o {}]
} -result 0

test interdigit-1 {the two dividers alternate} -body {
    interdigit {RT1 RB1} {RT2 RB2}
} -result {RT1 RT2 RB1 RB2}
test interdigit-2 {no neighbours from one group} -body {
    set o [interdigit {A1 A2 A3} {B1 B2 B3}]
    set ok 1
    foreach x [lrange $o 0 end-1] y [lrange $o 1 end] {
        if {[string index $x 0] eq [string index $y 0]} {set ok 0}
    }
    set ok
} -result 1

test grid-1 {coordinates snap to the 5 nm grid} -body {
    list [g 1.2349] [g 1.2351] [g -0.0024]
} -result {1.235 1.235 0.000}
test track-1 {tracks in sorted order of the channel's nets} -body {
    set nets {VSSA ota_N1 LA_EN VSSA OTAO}
    lmap n {LA_EN OTAO VSSA ota_N1} {track_index $nets $n}
} -result {0 1 2 3}
test riser-1 {a riser keeps its net and snaps its landing} -body {
    set ::risers {}
    riser VPA 1.2341 2.0001 2
    set ::risers
} -result {{VPA 1.235 2.000 2}}

cleanupTests
