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
test riser-1 {a riser keeps its net and snaps its landing} -body {
    set ::risers {}
    riser VPA 1.2341 2.0001 2
    set ::risers
} -result {{VPA 1.235 2.000 2}}

# ---- NETLIST READER ----

proc spice_file {name text} {
    makeFile $text $name
    file join [temporaryDirectory] $name
}

test reader-1 {a device over continuation lines, with its sizes and nets} -body {
    set f [spice_file r1.spice "* a comment\n.subckt a VDD VSS X\nXM1 X G VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad='int((nf+1)/2) * W/nf * 0.29'\n+ sa=0 mult=3\n+ m=3\n.ends\n"]
    dict get [read_spice [list $f]] a
} -result {ports {VDD VSS X} devices {M1 {nfet_01v8 4 0.15 2 3 {X G VSS VSS}}} instances {}}
test reader-2 {a line of any other form is refused} -body {
    read_spice [list [spice_file r2.spice ".subckt a X\nR1 X 0 1k\n.ends\n"]]
} -returnCodes error -match glob -result {*r2.spice:2: not a device: R1 X 0 1k}
test reader-3 {an element outside a subcircuit is refused} -body {
    read_spice [list [spice_file r3.spice "XR1 A B VSS sky130_fd_pr__res_high_po W=1 L=2\n"]]
} -returnCodes error -match glob -result {*r3.spice:1: cannot parse*}
test reader-4 {a parameter that the layout does not read is refused} -body {
    read_spice [list [spice_file r4.spice ".subckt a X\nXM1 X X 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 dtemp=5\n.ends\n"]]
} -returnCodes error -match glob -result {*r4.spice:2: parameter dtemp is not read by the layout}
test reader-5 {a model that the layout does not draw is refused} -body {
    read_spice [list [spice_file r5.spice ".subckt a X\nXM1 X X 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1\n.ends\n"]]
} -returnCodes error -match glob -result {*model sky130_fd_pr__nfet_g5v0d10v5 is not drawn by the layout}
test reader-6 {a wrong count of nets is refused} -body {
    read_spice [list [spice_file r6.spice ".subckt a X\nXR1 X 0 sky130_fd_pr__res_high_po W=1 L=2\n.ends\n"]]
} -returnCodes error -match glob -result {*takes 3 nets, not 2}
test reader-7 {a size that is no number is refused} -body {
    read_spice [list [spice_file r7.spice ".subckt a X\nXM1 X X 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W='2*wu'\n.ends\n"]]
} -returnCodes error -match glob -result {*W='2*wu' is not a number}
test reader-8 {a subcircuit left open is refused} -body {
    read_spice [list [spice_file r8.spice ".subckt a X\nXM1 X X 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1\n"]]
} -returnCodes error -match glob -result {*a has no .ends}
test reader-9 {an instance's local nets take its block's name, its pins the nets above} -body {
    set f [spice_file r9.spice [join {
        ".subckt top A B"
        "XC1 A B sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1"
        "XAMP A B amp"
        ".ends"
        ".subckt amp IN OUT"
        "XM1 OUT IN N1 N1 sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1"
        ".ends"} \n]]
    flat_table [read_spice [list $f]] top
} -result {core.C1 {cap_mim_m3_1 10 10 1 1 {A B}} amp.M1 {pfet_01v8 2 0.5 1 1 {B A amp_N1 amp_N1}}}
test reader-10 {an instance whose pins do not match its subcircuit is refused} -body {
    set f [spice_file r10.spice ".subckt top A\nXAMP A amp\n.ends\n.subckt amp IN OUT\n.ends\n"]
    flat_table [read_spice [list $f]] top
} -returnCodes error -result {top: XAMP has 1 pins, amp 2}

set netlists [list $root/spice/kv_core.spice $root/build/xschem/kv_ota.spice \
    $root/build/xschem/kv_buf.spice $root/build/xschem/kv_sense.spice]
testConstraint netlists [expr {[llength [lmap f $netlists {if {[file exists $f]} {set f} else continue}]] == 4}]
test reader-11 {the core's netlists read whole, with the blocks' pins joined as in kv_core} -constraints netlists -body {
    set t [flat_table [core_cells $root] kv_core]
    lmap name {core.RT1 ota.M6 buf.MPCS buf.MNSFA sns.MRP1} {lmap i {0 5} {lindex [dict get $t $name] $i}}
} -result {{res_high_po {ENV INP VSSA}} {nfet_01v8_lvt {OTAO ota_N1 VSSA VSSA}} {pfet_01v8_hvt {VPA PG VDDA VDDA}} {nfet_01v8_lvt {buf_YA buf_VINN FL FL}} {pfet_01v8_hvt {SDP PG VDDA VDDA}}}

test reader-12 {a MIM capacitor of several plates is refused} -body {
    read_spice [list [spice_file r12.spice ".subckt a X Y\nXC1 X Y sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=2 m=1\n.ends\n"]]
} -returnCodes error -match glob -result {*the layout draws one MIM plate a device, not MF=2}

# ---- EXPLICIT WIRING ----
# Magic's painting is replaced by a record, so that the wiring procedures run in plain Tcl.
proc rect {layer x1 y1 x2 y2} {lappend ::painted [list $layer [g $x1] [g $y1] [g $x2] [g $y2]]}
proc stack {x y lo hi} {lappend ::painted [list stack [g $x] [g $y] $lo $hi]}

proc fresh {} {
    set ::row_names {}
    set ::tracks {}
    set ::spines {}
    set ::joined {}
    set ::painted {}
    array unset ::port_at
    set ::x0 0.0
    set ::y 0.0
}

test wire-1 {each riser goes to its net's track, in the order that the row lists} -body {
    fresh
    begin_row r1
    riser B 1.0 0.5 3
    riser A 2.0 0.5 3
    end_row {B A}
    list [dict get $::tracks A r1] [dict get $::tracks B r1]
} -result {{3.8 2.000 2.000} {3.0 1.000 1.000}}
test wire-2 {a riser with no track in its row fails} -body {
    fresh
    begin_row r1
    riser A 1.0 0.5 3
    riser C 2.0 0.5 3
    end_row {A}
} -returnCodes error -result {row r1: no track for C}
test wire-3 {a track that nothing rises to fails} -body {
    fresh
    begin_row r1
    riser A 1.0 0.5 3
    end_row {A B}
} -returnCodes error -result {row r1: nothing rises to B}
test wire-4 {a net with tracks in two rows and no spine fails} -body {
    fresh
    begin_row r1
    riser A 1.0 0.5 3
    end_row {A}
    begin_row r2
    riser A 1.0 [expr {$::y + 0.5}] 3
    end_row {A}
    local_tracks
} -returnCodes error -result {net A: the tracks in r1, r2 are joined to no spine}
test wire-5 {a spine that leaves out one of the net's rows fails} -body {
    fresh
    foreach r {r1 r2 r3} {
        begin_row $r
        riser A 1.0 [expr {$::y + 0.5}] 3
        end_row {A}
    }
    spine A -1.0 {r1 r3}
    local_tracks
} -returnCodes error -result {net A: the tracks in r2 are joined to no spine}
test wire-6 {a spine to a row with no track of its net fails} -body {
    fresh
    begin_row r1
    riser A 1.0 0.5 3
    end_row {A}
    spine A -1.0 {r1 r2}
} -returnCodes error -result {spine A: row r2 has no track of A}
test wire-7 {a spine drawn on another fails} -body {
    fresh
    begin_row r1
    riser A 1.0 0.5 3
    riser B 2.0 0.5 3
    end_row {A B}
    spine A -1.0 {r1}
    spine B -1.5 {r1}
} -returnCodes error -result {spine B at -1.5 is on spine A at -1.0}
test wire-8 {a spine joins its rows' tracks, and a port is labelled at its foot} -body {
    fresh
    foreach r {r1 r2} {
        begin_row $r
        riser A 1.0 [expr {$::y + 0.5}] 3
        end_row {A}
    }
    spine A -1.0 {r1 r2} port
    local_tracks
    list [dict get $::joined A] $::port_at(A) [lsearch -all -inline -index 0 $::painted metal3]
} -result {{r1 -1.0 r2 -1.0} {metal3 -1.0 3.3} {{metal3 0.800 0.300 1.200 3.200} {metal3 0.800 5.100 1.200 8.000} {metal3 -1.200 2.800 -0.800 8.000}}}
test wire-9 {a port with no place fails} -body {
    fresh
    ports {A}
} -returnCodes error -result {port A has no place}
test wire-10 {a device placed twice fails, and one left out} -body {
    set ::table {core.R1 {res_high_po 1 2 1 1 {A B VSSA}} core.R2 {res_high_po 1 2 1 1 {B C VSSA}}}
    set ::placed {}
    set ::plates {}
    placed core.R1
    list [catch {placed core.R1} e1] $e1 [catch check_drawn e2] $e2
} -result {1 {core.R1 placed twice} 1 {not placed: core.R2}}

test script-1 {the layout script carries no model, size or terminal list of a device} -body {
    set f [open $root/layout/kv_core.tcl]; set text [read $f]; close $f
    regexp -all -inline {sky130_fd_pr__\w+|\m[np]fet_01v8\w*|res_high_po\w*|cap_mim\w*|\m[WL]=\S+} $text
} -result {}

cleanupTests
