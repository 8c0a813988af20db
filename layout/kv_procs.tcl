# ---- ORDERS (pure Tcl, tested in tests/layout.test) ---------------------------------------------

# Common-centroid order of two devices in 2*n units each, A B B A repeated, a dummy at each end.
proc cc_order {a b n} {
    set order [list D]
    for {set i 0} {$i < $n} {incr i} {lappend order $a $b $b $a}
    lappend order D
    return $order
}

# Interdigitated order of two groups: one unit of each in turn.
proc interdigit {first second} {
    set order {}
    foreach x $first y $second {lappend order $x $y}
    return $order
}

# Snap to the 5 nm grid.
proc g {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

# ---- NETLIST READER (pure Tcl, tested in tests/layout.test) ----------------------------------

# The kit's devices that the layout draws, with their terminal counts, and the parameters that
# the netlists may carry. Any other model or parameter stops the reader.
set ::spice_models {nfet_01v8 4 nfet_01v8_lvt 4 pfet_01v8 4 pfet_01v8_lvt 4 pfet_01v8_hvt 4
                    res_high_po 3 cap_mim_m3_1 2}
set ::spice_keys {W L nf m mult MF ad as pd ps nrd nrs sa sb sd}
set ::spice_numbers {W L nf m mult MF}

# Logical lines of a SPICE file, continuations joined, each with its first line's number.
proc spice_lines {file} {
    set f [open $file]
    set text [read $f]
    close $f
    set lines {}
    set n 0
    foreach line [split $text \n] {
        incr n
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} {error "$file:$n: a continuation with no line before it"}
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
        } else {
            lappend lines [list $n $line]
        }
    }
    return $lines
}

# One device line: name, nets, kit model and parameters, or an instance of a subcircuit. The
# whole line must be consumed.
proc spice_element {where line} {
    set rest [string trim $line]
    set words {}
    set params {}
    while {$rest ne ""} {
        if {[regexp {^(\w+)=('[^']*'|[^\s=']+)(\s+|$)(.*)$} $rest -> key value - rest]} {
            if {$key ni $::spice_keys} {error "$where: parameter $key is not read by the layout"}
            if {[dict exists $params $key]} {error "$where: parameter $key given twice"}
            if {$key in $::spice_numbers && ![string is double -strict $value]} {
                error "$where: $key=$value is not a number"
            }
            dict set params $key $value
        } elseif {![dict size $params] && [regexp {^([^\s=']+)(\s+|$)(.*)$} $rest -> word - rest]} {
            lappend words $word
        } else {
            error "$where: cannot parse '$rest'"
        }
    }
    set name [lindex $words 0]
    set cell [lindex $words end]
    set nets [lrange $words 1 end-1]
    if {![regexp {^[Xx]\w+$} $name] || [llength $words] < 3} {error "$where: not a device: $line"}
    if {![string match sky130_fd_pr__* $cell]} {
        if {[dict size $params]} {error "$where: parameters on a subcircuit instance"}
        return [list instance [string range $name 1 end] $cell $nets]
    }
    set model [string range $cell 14 end]
    if {![dict exists $::spice_models $model]} {error "$where: model $cell is not drawn by the layout"}
    if {[llength $nets] != [dict get $::spice_models $model]} {
        error "$where: $cell takes [dict get $::spice_models $model] nets, not [llength $nets]"
    }
    foreach key {W L} {
        if {![dict exists $params $key]} {error "$where: no $key"}
    }
    set nf [expr {[dict exists $params nf] ? [dict get $params nf] : 1}]
    set m [expr {[dict exists $params m] ? [dict get $params m] : 1}]
    if {![string is integer -strict $nf] || $nf < 1 || ![string is integer -strict $m] || $m < 1} {
        error "$where: nf and m must be whole numbers"
    }
    if {[dict exists $params MF] && [dict get $params MF] != 1} {error "$where: the layout draws one MIM plate a device, not MF=[dict get $params MF]"}
    return [list device [string range $name 1 end] $model [dict get $params W] [dict get $params L] $nf $m $nets]
}

# Subcircuits of SPICE files: name -> ports, devices and instances. Comments, .subckt and .ends
# lines, and device lines inside a subcircuit are read; every other line is an error.
proc read_spice {files} {
    set cells {}
    foreach file $files {
        set cell {}
        foreach entry [spice_lines $file] {
            lassign $entry n line
            set where "$file:$n"
            if {[string trim $line] eq "" || [string index $line 0] eq "*"} continue
            if {[regexp -nocase {^\.subckt\s+(\S+)((?:\s+[^\s=]+)*)\s*$} $line -> name ports]} {
                if {$cell ne ""} {error "$where: .subckt inside $cell"}
                if {[dict exists $cells $name]} {error "$where: subcircuit $name defined twice"}
                set cell $name
                dict set cells $cell [dict create ports [regexp -inline -all {\S+} $ports] devices {} instances {}]
            } elseif {[regexp -nocase {^\.ends(\s+\S+)?\s*$} $line -> name]} {
                if {$cell eq ""} {error "$where: .ends with no .subckt"}
                if {[string trim $name] ni [list "" $cell]} {error "$where: .ends of $name inside $cell"}
                set cell {}
            } elseif {$cell ne ""} {
                set element [spice_element $where $line]
                set kind [lindex $element 0]
                set name [lindex $element 1]
                foreach key {devices instances} {
                    if {[dict exists [dict get $cells $cell] $key $name]} {error "$where: $name twice in $cell"}
                }
                dict set cells $cell ${kind}s $name [lrange $element 2 end]
            } else {
                error "$where: cannot parse '$line'"
            }
        }
        if {$cell ne ""} {error "$file: $cell has no .ends"}
    }
    return $cells
}

# The flat device table of a cell one level deep: block.DEVICE -> model W L nf m nets. The top
# cell's devices form block "core" and keep its net names; an instance XOTA makes block "ota",
# whose nets are its pins' nets above or, inside, ota_NET.
proc flat_table {cells top} {
    set table {}
    dict for {name entry} [dict get $cells $top devices] {
        lassign $entry model W L nf m nets
        dict set table core.$name [list $model $W $L $nf $m $nets]
    }
    dict for {inst entry} [dict get $cells $top instances] {
        lassign $entry cell pins
        set block [string tolower $inst]
        if {![dict exists $cells $cell]} {error "$top: no subcircuit $cell for X$inst"}
        set ports [dict get $cells $cell ports]
        if {[llength $ports] != [llength $pins]} {error "$top: X$inst has [llength $pins] pins, $cell [llength $ports]"}
        if {[dict size [dict get $cells $cell instances]]} {error "$cell: the layout draws one level of subcircuits"}
        set map [concat {*}[lmap port $ports pin $pins {list $port $pin}]]
        dict for {name entry} [dict get $cells $cell devices] {
            lassign $entry model W L nf m nets
            set nets [lmap net $nets {expr {[dict exists $map $net] ? [dict get $map $net] : "${block}_$net"}}]
            dict set table $block.$name [list $model $W $L $nf $m $nets]
        }
    }
    return $table
}

# kv_core's netlists: the core's own SPICE level and the schematics' leaf cells.
set ::core_netlists {spice/kv_core.spice build/xschem/kv_ota.spice build/xschem/kv_buf.spice
                     build/xschem/kv_sense.spice}
proc core_cells {root} {
    read_spice [lmap file $::core_netlists {file join $root $file}]
}

# ---- CURRENTS ----------------------------------------------------------------------------------
source [file join [file dirname [info script]] currents.tcl]

# Electromigration limits of the kit's tech LEF (sky130_fd_sc_hd__nom.tlef), average current at
# Tj 90 C: mA a cut for the vias, mA per um of width for the metals.
set ::em_limit {mcon 0.36 via1 0.29 via2 0.48 via3 0.48 via4 2.49
                metal1 2.8 metal2 2.8 metal3 6.8 metal4 6.8 metal5 10.17}
set ::em_margin 1.5

# cut, space and border of each via as Magic writes its cuts
set ::cut_rule {via1 {0.15 0.17 0.055} via2 {0.2 0.2 0.04} via3 {0.2 0.2 0.06} via4 {0.8 0.8 0.19}}

proc current {joint} {
    foreach {name mA run} $::currents {
        if {$name eq $joint} {return $mA}
    }
    error "no current for joint $joint in layout/currents.tcl"
}

proc cuts_for {layer mA} {
    expr {max(1, int(ceil($::em_margin * $mA / [dict get $::em_limit $layer] - 1e-9)))}
}

proc width_for {layer mA} {
    expr {$::em_margin * $mA / [dict get $::em_limit $layer]}
}

# Length of a via rectangle holding n cuts in a line, and the most cuts in a length.
proc via_span {layer n} {
    lassign [dict get $::cut_rule $layer] c s b
    expr {$n * ($c + $s) - $s + 2 * $b}
}

proc via_fit {layer length} {
    lassign [dict get $::cut_rule $layer] c s b
    expr {int(floor(($length - 2 * $b + $s) / ($c + $s) + 1e-9))}
}

# The record of joints for the test: cuts in a box, or a wire's width, each with the table's
# joint and the share of its current that passes there. Shares tagged with one set add up to
# the whole joint.
set ::em {}
proc em_cut {group joint share layer x1 y1 x2 y2 {set -}} {
    lappend ::em [list cut $group $joint $share $layer [g $x1] [g $y1] [g $x2] [g $y2] $set]
}

proc em_wire {group joint share layer width {set -}} {
    lappend ::em [list wire $group $joint $share $layer [g $width] $set]
}

proc em_write {file} {
    set f [open $file w]
    puts $f "set joints \{"
    foreach e $::em {puts $f "    [list $e]"}
    puts $f "\}"
    close $f
}

# ---- PAINT --------------------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box values [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    paint $layer
}

# A square pad of size s centred at x y.
proc pad {layer x y s} {
    set x [g $x]
    set y [g $y]
    set h [expr {$s / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Via stack at x y from metal lo to metal hi (1..4), each cut with its metal pads.
proc stack {x y lo hi} {
    set cut {1 0.26 2 0.28 3 0.32}
    set below {1 0.32 2 0.38 3 0.40}
    set above {1 0.38 2 0.40 3 0.40}
    for {set m $lo} {$m < $hi} {incr m} {
        pad metal$m $x $y [dict get $below $m]
        pad metal[expr {$m + 1}] $x $y [dict get $above $m]
        pad via$m $x $y [dict get $cut $m]
    }
}

proc label_port {net layer x y index} {
    box values [g $x]um [g $y]um [g $x]um [g $y]um
    label $net FreeSans 0.3 0 0 0 c $layer
    port $net make $index
    port $net use [expr {$net in {VDDA} ? "power" : ($net in {VSSA} ? "ground" : "signal")}]
    port $net class inout
}

# ---- KIT DEVICES --------------------------------------------------------------------------------

# Draws one device with the kit's generator into its own cell (once per size), saves it and reads
# back the geometry that the straps need: contact strip centres, gate spans and bounding box.
proc kit_cell {model params} {
    set name [string map {. p} "kv_[string map {sky130_fd_pr__ {}} $model]_[join [dict values $params] _]"]
    if {[info exists ::cells($name)]} {return $::cells($name)}
    set top [cellname list self]
    load $name
    box values 0 0 0 0
    set gen $model
    if {[string match *res_high_po* $model]} {set gen sky130_fd_pr__res_high_po_0p35}
    sky130::${gen}_draw [dict merge [sky130::${gen}_defaults] $params]
    save $name
    load $top

    set strips {}
    set vias {}
    array set plates {}
    set gates {}
    set diffs {}
    set xs {}
    set ys {}
    set f [open $::out/$name.mag]
    set section {}
    set unit 0.01
    foreach line [split [read $f] \n] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> num den]} {set unit [expr {0.01 * $num / $den}]}
        if {[regexp {^<< (\S+) >>} $line -> section]} continue
        if {![regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} continue
        if {$section eq "checkpaint"} continue
        foreach v {x1 y1 x2 y2} {set $v [expr {[set $v] * $unit}]}
        lappend xs $x1 $x2
        lappend ys $y1 $y2
        if {$section eq "viali" && ($y2 - $y1) > ($x2 - $x1)} {lappend strips [g [expr {($x1 + $x2) / 2}]]}
        if {$section eq "viali"} {lappend vias [list [g [expr {($x1 + $x2) / 2}]] [g [expr {($y1 + $y2) / 2}]]]}
        if {$section in {mimcapcontact via3}} {lappend plates($section) $x1 $y1 $x2 $y2}
        if {[regexp {^[np]mos} $section]} {lappend gates [list $x1 $x2]}
        if {[regexp {^[np]diff$} $section]} {lappend diffs $x1 $x2}
    }
    close $f
    set box [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
                 [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
    set ::cells($name) [dict create name $name strips [lsort -real -unique $strips] \
        gates [lsort -real -index 0 $gates] box $box vias [lsort -real -index 1 $vias]]
    if {$diffs ne ""} {
        dict set ::cells($name) diff [list [tcl::mathfunc::min {*}$diffs] [tcl::mathfunc::max {*}$diffs]]
    }
    foreach {section key} {mimcapcontact top via3 bottom} {
        if {[info exists plates($section)]} {
            set v $plates($section)
            dict set ::cells($name) $key [list [tcl::mathfunc::min {*}[lmap {a b c d} $v {set a}]] \
                [tcl::mathfunc::min {*}[lmap {a b c d} $v {set b}]] \
                [tcl::mathfunc::max {*}[lmap {a b c d} $v {set c}]] \
                [tcl::mathfunc::max {*}[lmap {a b c d} $v {set d}]]]
        }
    }
    return $::cells($name)
}

proc place {cell x y} {
    box values [g $x]um [g $y]um [g $x]um [g $y]um
    getcell $cell child 0 0
}

# ---- ROWS ---------------------------------------------------------------------------------------
# Units are um. Metal 1 runs vertical in the devices (contact strips) and horizontal in gate bars
# and taps, metal 2 horizontal in a row's straps, metal 3 vertical in risers and spines, metal 4
# horizontal in the net tracks of the channel above each row: wires cross only where a via is.

# Row frame (relative to the row's base y0): body tap, drain strap, source strap, then diffusion.
set ::tap_y 0.205
set ::dstrap_y 1.0
set ::sstrap_y 1.6
set ::diff_y 2.2
set ::pitch 0.8
set ::rails {VDDA VSSA VPA}
set ::em_groups 0

# A body tap strip of 0.41 um from x1 to x2 with its base at y.
proc tap_strip {well x1 x2 y} {
    set tap [expr {$well eq "p" ? "nsd" : "psd"}]
    set tapc [expr {$well eq "p" ? "nsc" : "psc"}]
    rect $tap $x1 $y $x2 [expr {$y + 0.41}]
    rect $tapc [expr {$x1 + 0.12}] [expr {$y + 0.12}] [expr {$x2 - 0.12}] [expr {$y + 0.29}]
    rect locali [expr {$x1 + 0.04}] [expr {$y + 0.12}] [expr {$x2 - 0.04}] [expr {$y + 0.29}]
    rect mcon [expr {$x1 + 0.12}] [expr {$y + 0.12}] [expr {$x2 - 0.12}] [expr {$y + 0.29}]
    rect metal1 [expr {$x1 + 0.06}] [expr {$y + 0.09}] [expr {$x2 - 0.06}] [expr {$y + 0.32}]
}

# A row of devices from x0 up, named for the current table's rail joints.
proc begin_row {name} {
    if {$name in $::row_names} {error "row $name named twice"}
    lappend ::row_names $name
    set ::row_name $name
    set ::x $::x0
    set ::row_top [expr {$::y + $::diff_y}]
    set ::risers {}
}
set ::row_names {}

# A riser from a landing on metal 1 or 2 at x y up to the track of net; a rail riser names its
# joint group, table joint and share.
proc riser {net x y layer {joint {}}} {
    lappend ::risers [list $net [g $x] [g $y] $layer {*}$joint]
}

# The table's joint for a rail riser of the device being drawn: its own line, or its row's.
proc rail_joint {net} {
    if {[info level] < 3} {return [list dummy $::row_name.riser]}
    set caller [info level -2]
    if {[lindex $caller 0] eq "dev"} {
        set name [lindex $caller 1]
        foreach {joint mA run} $::currents {
            if {$joint eq "$name.$net"} {return [list $name $joint]}
        }
        return [list $name $::row_name.riser]
    }
    return [list [lindex $caller 0] $::row_name.riser]
}

# A segment: one well and one body net under the devices placed until end_segment.
proc begin_segment {well body} {
    set ::seg [dict create well $well body $body x0 $::x]
    if {$well eq "iso"} {set ::x [expr {$::x + 2.3}]}
    set ::x [expr {$::x + 0.3}]
    set ::seg_body_x [expr {$::x + 0.2}]
    set ::x [expr {$::x + 0.8}]
}

proc end_segment {} {
    set well [dict get $::seg well]
    set x0 [dict get $::seg x0]
    set x1 [expr {$::x + 0.2}]
    set y0 $::y
    set top [expr {$::row_top + 0.3}]
    if {$well eq "iso"} {set inner [expr {$x0 + 2.3}]} else {set inner $x0}

    # body tap along the segment
    tap_strip $well [expr {$inner + 0.3}] [expr {$x1 - 0.3}] $y0
    stack $::seg_body_x [expr {$y0 + $::tap_y}] 1 2
    riser [dict get $::seg body] $::seg_body_x [expr {$y0 + $::tap_y}] 2

    if {$well eq "p"} {
        rect nwell $x0 [expr {$y0 - 0.3}] $x1 $top
    }
    if {$well eq "iso"} {
        # Isolated p-well: deep n-well with an n-well ring tied to VDDA.
        set bx0 [expr {$x0 + 0.4}]
        set bx1 [expr {$x1 + 1.7}]
        set by0 [expr {$y0 - 1.8}]
        set by1 [expr {$top + 1.8}]
        rect dnwell $bx0 $by0 $bx1 $by1
        rect nwell $x0 [expr {$by0 - 0.4}] [expr {$bx0 + 1.03}] [expr {$by1 + 0.4}]
        rect nwell [expr {$bx1 - 1.03}] [expr {$by0 - 0.4}] [expr {$bx1 + 0.4}] [expr {$by1 + 0.4}]
        rect nwell $x0 [expr {$by0 - 0.4}] [expr {$bx1 + 0.4}] [expr {$by0 + 1.03}]
        rect nwell $x0 [expr {$by1 - 1.03}] [expr {$bx1 + 0.4}] [expr {$by1 + 0.4}]
        set nx [expr {$x0 + 0.7}]
        rect nsd [expr {$nx - 0.2}] [expr {$by0 + 0.2}] [expr {$nx + 0.2}] [expr {$by0 + 0.8}]
        rect nsc [expr {$nx - 0.085}] [expr {$by0 + 0.32}] [expr {$nx + 0.085}] [expr {$by0 + 0.68}]
        rect locali [expr {$nx - 0.085}] [expr {$by0 + 0.24}] [expr {$nx + 0.085}] [expr {$by0 + 0.76}]
        rect mcon [expr {$nx - 0.085}] [expr {$by0 + 0.32}] [expr {$nx + 0.085}] [expr {$by0 + 0.68}]
        rect metal1 [expr {$nx - 0.16}] [expr {$by0 + 0.26}] [expr {$nx + 0.16}] [expr {$by0 + 0.74}]
        stack $nx [expr {$by0 + 0.5}] 1 2
        riser VDDA $nx [expr {$by0 + 0.5}] 2
        set ::x [expr {$bx1 + 0.4}]
        set ::row_top [expr {max($::row_top, $by1 + 0.4)}]
    } else {
        set ::x $x1
    }
}

# One MOSFET: the kit's fingers with no gate contacts and no guard ring, then a poly gate bar on
# top, drain and source strips run down to their met2 straps, and a riser for each terminal.
proc mos {model w l nf d g s} {
    set c [kit_cell $model [list w $w l $l nf $nf guard 0 topc 0 botc 0 min_allc 0]]
    lassign [dict get $c box] bx0 by0 bx1 by1
    set width [expr {$bx1 - $bx0}]
    set slot [expr {max($width, 3 * $::pitch) + 0.4}]
    set ox [expr {$::x + 0.2 + ($slot - 0.4 - $width) / 2.0 - $bx0}]
    set oy [expr {$::y + $::diff_y + $w / 2.0}]
    place [dict get $c name] $ox $oy
    set top [expr {$oy + $w / 2.0}]
    set bot [expr {$oy - $w / 2.0}]

    # gate bar
    set gx0 [expr {$ox + [lindex [dict get $c gates] 0 0]}]
    set gx1 [expr {$ox + [lindex [dict get $c gates] end 1]}]
    set pb0 [expr {$top + 0.1}]
    set cy [expr {$top + 0.365}]
    set mid [expr {($gx0 + $gx1) / 2.0}]
    set gx0 [expr {min($gx0, $mid - 0.25)}]
    set gx1 [expr {max($gx1, $mid + 0.25)}]
    foreach gate [dict get $c gates] {
        rect poly [expr {$ox + [lindex $gate 0]}] $top [expr {$ox + [lindex $gate 1]}] $pb0
    }
    rect poly $gx0 $pb0 $gx1 [expr {$cy + 0.185}]
    set n [expr {max(1, int(($gx1 - $gx0 - 0.16) / 0.36))}]
    set step [expr {($gx1 - $gx0) / $n}]
    for {set i 0} {$i < $n} {incr i} {
        set cx [expr {$gx0 + ($i + 0.5) * $step}]
        pad pc $cx $cy 0.17
        pad mcon $cx $cy 0.17
    }

    # riser positions: drain, source, gate across the slot centre
    set xc [expr {$::x + $slot / 2.0}]
    set rd [expr {$xc - $::pitch}]
    set rs $xc
    set rg [expr {$xc + $::pitch}]
    rect locali $gx0 [expr {$cy - 0.085}] $gx1 [expr {$cy + 0.085}]
    rect metal1 [expr {min($gx0, $rg - 0.16)}] [expr {$cy - 0.115}] [expr {max($gx1, $rg + 0.16)}] [expr {$cy + 0.115}]
    stack $rg $cy 1 2
    riser $g $rg $cy 2

    # drain (even strips) and source (odd strips) down to their straps
    set dy [expr {$::y + $::dstrap_y}]
    set sy [expr {$::y + $::sstrap_y}]
    array set xs {}
    set i 0
    foreach sx [dict get $c strips] {
        set x [expr {$ox + $sx}]
        set ty [expr {$i % 2 == 0 ? $dy : $sy}]
        rect metal1 [expr {$x - 0.115}] [expr {$ty - 0.16}] [expr {$x + 0.115}] [expr {$bot + 0.05}]
        stack $x $ty 1 2
        lappend xs($ty) $x
        incr i
    }
    # A rail terminal takes as many risers as its current needs cuts, drain ones leftwards and
    # source ones rightwards past the gate's, each kept 0.15 um inside the slot.
    foreach {ty rx net side} [list $dy $rd $d -1 $sy $rs $s 1] {
        set rxs [list $rx]
        set joint {}
        if {$net in $::rails} {
            lassign [rail_joint $net] who name
            set n [cuts_for via2 [current $name]]
            for {set k 1} {$k < $n} {incr k} {
                set extra [expr {$rx + $side * 0.8 * ($k + 1)}]
                if {abs($extra - $xc) + 0.35 > $slot / 2.0} {error "$who: $n risers on $net do not fit"}
                lappend rxs $extra
            }
            set joint [list $who.$net@[incr ::em_groups] $name 1.0]
        }
        set l [concat $xs($ty) $rxs]
        rect metal2 [expr {[tcl::mathfunc::min {*}$l] - 0.19}] [expr {$ty - 0.19}] \
                    [expr {[tcl::mathfunc::max {*}$l] + 0.19}] [expr {$ty + 0.19}]
        foreach x $rxs {riser $net $x $ty 2 $joint}
    }
    set ::row_top [expr {max($::row_top, $cy + 0.4)}]
    set ::x [expr {$::x + $slot}]
}

# A poly resistor standing in the row: the top terminal rises in place, the bottom one through
# a met2 jog beside the body.
proc res {w l top bottom} {
    set c [kit_cell sky130_fd_pr__res_high_po [list w $w l $l guard 0]]
    lassign [dict get $c box] bx0 by0 bx1 by1
    set slot [expr {$w + 2.0}]
    set ox [expr {$::x + 1.0 - $bx0}]
    set oy [expr {$::y + 1.2 - $by0}]
    place [dict get $c name] $ox $oy
    lassign [lindex [dict get $c vias] 0] xb yb
    lassign [lindex [dict get $c vias] end] xt yt
    set xb [expr {$ox + $xb}]; set yb [expr {$oy + $yb}]
    set xt [expr {$ox + $xt}]; set yt [expr {$oy + $yt}]
    stack $xb $yb 1 2
    rect metal2 [expr {$xb - 0.19}] [expr {$yb - 0.19}] [expr {$xb + $::pitch + 0.19}] [expr {$yb + 0.19}]
    foreach {net x y layer} [list $bottom [expr {$xb + $::pitch}] $yb 2 $top $xt $yt 1] {
        set joint {}
        if {$net in $::rails} {
            lassign [rail_joint $net] who name
            set joint [list $who.$net@[incr ::em_groups] $name 1.0]
        }
        riser $net $x $y $layer $joint
    }
    set ::row_top [expr {max($::row_top, $oy + $by1 + 0.3)}]
    set ::x [expr {$::x + $slot}]
}

# A MIM capacitor: both plates leave on met4 above the capacitor and drop to their risers.
proc cap {w l top bottom} {
    set c [kit_cell sky130_fd_pr__cap_mim_m3_1 [list w $w l $l]]
    lassign [dict get $c box] bx0 by0 bx1 by1
    set ox [expr {$::x + 0.8 - $bx0}]
    set oy [expr {$::y + 0.8 - $by0}]
    place [dict get $c name] $ox $oy
    set ctop [expr {$oy + $by1}]
    set fy [expr {$ctop + 1.6}]
    lassign [dict get $c top] t0 t1 t2 t3
    set xt [expr {$ox + $t0 + 0.6}]
    rect metal4 [expr {$xt - 0.2}] [expr {$oy + $t3 - 0.5}] [expr {$xt + 0.2}] [expr {$fy + 0.2}]
    stack $xt $fy 3 4
    riser $top $xt $fy 3
    lassign [dict get $c bottom] b0 b1 b2 b3
    set xb [expr {$ox + ($b0 + $b2) / 2.0}]
    rect metal4 [expr {$xb - 0.2}] [expr {$oy + $b3 - 0.5}] [expr {$xb + 0.2}] [expr {$fy + 0.2}]
    stack $xb $fy 3 4
    riser $bottom $xb $fy 3
    set ::row_top [expr {max($::row_top, $fy + 0.5)}]
    set ::x [expr {$::x + $bx1 - $bx0 + 1.6}]
}

proc gap {width} {
    set ::x [expr {$::x + $width}]
}

# ---- DEVICES OF THE NETLISTS --------------------------------------------------------------------
# Each device is drawn from its line in ::table (model, W, L, nf, m, nets), once.

proc placed {name} {
    if {![dict exists $::table $name]} {error "$name is in no netlist"}
    if {[dict exists $::placed $name]} {error "$name placed twice"}
    dict set ::placed $name 1
}
set ::placed {}

# The body comes from the segment's well and tap, so it must be the netlist's.
proc body_check {name body} {
    if {$body ne [dict get $::seg body]} {
        error "$name has its body at $body, in a segment tied to [dict get $::seg body]"
    }
}

# A device with fingers at most 5 um wide; LVS compares total W and L only.
proc dev {name} {
    placed $name
    lassign [dict get $::table $name] model W L nfs m nets
    set nf [expr {max($nfs, int(ceil($W / 5.0 - 1e-9)))}]
    lassign $nets d g s b
    body_check $name $b
    for {set i 0} {$i < $m} {incr i} {
        mos sky130_fd_pr__$model [g [expr {double($W) / $nf}]] $L $nf $d $g $s
    }
}

# Two matched devices in common centroid, split into units per device, dummies at both ends.
proc pair {a b units rail} {
    placed $a
    placed $b
    lassign [dict get $::table $a] model W L nf
    set unit [expr {$nf / $units}]
    set w [g [expr {double($W) / $nf}]]
    foreach x [cc_order $a $b [expr {$units / 2}]] {
        if {$x eq "D"} {
            mos sky130_fd_pr__$model $w $L $unit $rail $rail $rail
        } else {
            lassign [lindex [dict get $::table $x] 5] d g s body
            body_check $x $body
            mos sky130_fd_pr__$model $w $L $unit $d $g $s
        }
    }
}

proc resistor {name} {
    placed $name
    lassign [dict get $::table $name] model W L nf m nets
    res $W $L {*}[lrange $nets 0 1]
}

# A resistor of name's size with both ends on VSSA.
proc dummy_res {name} {
    lassign [dict get $::table $name] model W L
    res $W $L VSSA VSSA
}

proc capacitor {name} {
    placed $name
    lassign [dict get $::table $name] model W L nf m nets
    cap $W $L {*}$nets
}

# A row of one segment, its channel's tracks in the order given.
proc row {name well body names tracks} {
    begin_row $name
    begin_segment $well $body
    foreach device $names {dev $device}
    end_segment
    end_row $tracks
}

# An output device in 10 rows of fingers, with the replicas named drawn at the centre of its
# middle row: each must have the output's model, L, finger width, gate, source and body.
proc output {row name well replicas tracks} {
    begin_row $row
    placed $name
    lassign [dict get $::table $name] model W L nf m nets
    lassign $nets d g s b
    if {$b ne $s} {error "$name has its body at $b, its tap ring is on its source $s"}
    set drains {}
    foreach other $replicas {
        placed $other
        lassign [dict get $::table $other] model2 W2 L2 nf2 m2 nets2
        if {$model2 ne $model || $L2 != $L || $W2 / $nf2 != $W / $nf || [lrange $nets2 1 3] ne [list $g $s $b]} {
            error "$other does not match $name's fingers"
        }
        for {set i 0} {$i < $m2 * $nf2} {incr i} {lappend drains [lindex $nets2 0]}
    }
    if {$nf * $m % 10} {error "$name: [expr {$nf * $m}] fingers do not fill 10 rows"}
    out_array sky130_fd_pr__$model [g [expr {double($W) / $nf}]] $L 10 \
        [expr {$nf * $m / 10}] $well $g $d $s $drains
    end_row $tracks
}

# ---- CHANNELS AND SPINES ------------------------------------------------------------------------

# The row's channel: the tracks above it in the order given, one net each. Every riser goes up on
# met3 to its net's track, and a riser with no track, or a track with no riser, is an error.
proc end_row {tracks} {
    set nets [lsort -unique [lmap r $::risers {lindex $r 0}]]
    if {[llength [lsort -unique $tracks]] != [llength $tracks]} {error "row $::row_name: a net on two tracks"}
    set missing [lmap net $nets {if {$net in $tracks} continue; set net}]
    set unused [lmap net $tracks {if {$net in $nets} continue; set net}]
    if {[llength $missing]} {error "row $::row_name: no track for [join $missing {, }]"}
    if {[llength $unused]} {error "row $::row_name: nothing rises to [join $unused {, }]"}
    set base [expr {$::row_top + 0.8}]
    foreach r $::risers {
        lassign $r net x y layer group joint share
        set ty [expr {$base + $::pitch * [lsearch -exact $tracks $net]}]
        if {$layer < 3} {stack $x $y $layer 3}
        rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$ty + 0.2}]
        stack $x $ty 3 4
        lappend span($net) $x
        if {$group ne ""} {
            for {set m $layer} {$m < 3} {incr m} {
                em_cut $group $joint $share via$m [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
            }
            em_cut $group $joint $share via3 [expr {$x - 0.25}] [expr {$ty - 0.25}] [expr {$x + 0.25}] [expr {$ty + 0.25}]
        }
    }
    foreach net $tracks {
        set ty [expr {$base + $::pitch * [lsearch -exact $tracks $net]}]
        dict set ::tracks $net $::row_name [list $ty [tcl::mathfunc::min {*}$span($net)] [tcl::mathfunc::max {*}$span($net)]]
    }
    unset ::row_name
    set ::y [expr {$base + $::pitch * [llength $tracks] + 1.0}]
}
set ::tracks {}

# A spine on met3, centred at x left of the rows, joining the tracks of net in the rows named. A
# rail's spine is wide enough for the cuts of its rows' links and for its plate link's current.
# Every named row must have a track of the net, and the spine must clear every spine before it.
# A port's label goes on its spine's foot.
proc spine {net x rows {port {}}} {
    if {[dict exists $::spines $net]} {error "spine $net drawn twice"}
    port_flag $port
    set half 0.2
    if {$net in $::rails} {
        set half 1.0
        foreach row $rows {
            set n [cuts_for via3 [current $row.$net]]
            set half [expr {max($half, [via_span via3 $n] / 2.0 + 0.04)}]
        }
        set half [expr {max($half, [width_for metal3 [current plate.$net]] / 2.0)}]
        set half [expr {ceil($half * 10.0) / 10.0}]
    }
    dict for {other s} $::spines {
        lassign $s ox - - ohalf
        if {abs($x - $ox) < $half + $ohalf + 0.3 - 1e-6} {error "spine $net at $x is on spine $other at $ox"}
    }
    set ys {}
    foreach row $rows {
        if {![dict exists $::tracks $net $row]} {error "spine $net: row $row has no track of $net"}
        lassign [dict get $::tracks $net $row] ty x1 x2
        if {$net in $::rails} {
            # the row's link: a line of via3 cuts across the spine
            set joint $row.$net
            set l [expr {[via_span via3 [cuts_for via3 [current $joint]]] / 2.0}]
            rect metal4 [expr {$x - $l - 0.05}] [expr {$ty - 0.2}] [expr {$x2 + 0.2}] [expr {$ty + 0.2}]
            rect via3 [expr {$x - $l}] [expr {$ty - 0.16}] [expr {$x + $l}] [expr {$ty + 0.16}]
            em_cut link.$joint $joint 1.0 via3 [expr {$x - $l - 0.1}] [expr {$ty - 0.25}] [expr {$x + $l + 0.1}] [expr {$ty + 0.25}]
            em_wire track.$joint $joint 1.0 metal4 0.4
        } else {
            rect metal4 [expr {$x - 0.2}] [expr {$ty - 0.2}] [expr {$x2 + 0.2}] [expr {$ty + 0.2}]
            stack $x $ty 3 4
        }
        lappend ys $ty
        dict set ::joined $net $row $x
    }
    set ylo [expr {[tcl::mathfunc::min {*}$ys] - 0.2}]
    set yhi [expr {max([tcl::mathfunc::max {*}$ys] + 0.2, $ylo + 1.0)}]
    rect metal3 [expr {$x - $half}] $ylo [expr {$x + $half}] $yhi
    if {$net in $::rails} {em_wire spine.$net plate.$net 1.0 metal3 [expr {2 * $half}]}
    dict set ::spines $net [list $x $ylo $yhi $half]
    if {$port eq "port"} {set ::port_at($net) [list metal3 $x [expr {$ylo + 0.5}]]}
}

proc port_flag {word} {
    if {$word ni {"" port}} {error "'$word' where only 'port' may stand"}
}
set ::spines {}
set ::joined {}

# The tracks that no spine joins stay in their row. A net with tracks in two rows that no spine
# joins both is an error.
proc local_tracks {} {
    dict for {net rows} $::tracks {
        set loose [lmap row [dict keys $rows] {if {[dict exists $::joined $net $row]} continue; set row}]
        if {![llength $loose]} continue
        if {[dict size $rows] > 1} {error "net $net: the tracks in [join $loose {, }] are joined to no spine"}
        lassign [dict get $rows [lindex $loose 0]] ty x1 x2
        set x2 [expr {max($x2, $x1 + 0.6)}]
        rect metal4 [expr {$x1 - 0.2}] [expr {$ty - 0.2}] [expr {$x2 + 0.2}] [expr {$ty + 0.2}]
    }
}

# Port labels in the subcircuit's order; a port with no place, or a place for no port, is an error.
proc ports {list} {
    foreach net [array names ::port_at] {
        if {$net ni $list} {error "$net is labelled but is no port of kv_core"}
    }
    set i 1
    foreach net $list {
        if {![info exists ::port_at($net)]} {error "port $net has no place"}
        label_port $net {*}$::port_at($net) $i
        incr i
    }
}

# ---- OUTPUT ARRAYS ------------------------------------------------------------------------------

# A finger array of rows of the kit's fingers in one well inside a tap ring. The replica fingers
# stand at the centre of the middle row, in its diffusion, with the array's gate and source and
# drains of their own.
# Each row has a drain strap and a source strap on met2; met3 buses cross the rows and take the
# current up to two met4 plates over the array: source on the upper half, drain on the lower.
set ::bus_width 2.6
set ::bus_space 0.4

# Bus places: kind, x1, x2, top, key, outwards from the replicas (zl, zr) to xlo and xhi, with
# the widths in wide (by key) where the default is too narrow.
proc bus_plan {zl zr xlo xhi wide ytop_mid ytop} {
    set plan {}
    set k 0
    for {set e $zr} {$e + 1.0 <= $xhi} {incr k} {
        set w [expr {[dict exists $wide r$k] ? [dict get $wide r$k] : $::bus_width}]
        lappend plan [list [expr {$k % 2 ? "d" : "s"}] $e [expr {min($e + $w, $xhi)}] $ytop r$k]
        set e [expr {$e + $w + $::bus_space}]
    }
    set k 0
    for {set e $zl} {$e - 1.0 >= $xlo} {incr k} {
        set w [expr {[dict exists $wide l$k] ? [dict get $wide l$k] : $::bus_width}]
        lappend plan [list [expr {$k % 2 ? "d" : "s"}] [expr {max($e - $w, $xlo)}] $e $ytop l$k]
        set e [expr {$e - $w - $::bus_space}]
    }
    lappend plan [list d [expr {$zl + $::bus_space}] [expr {$zr - $::bus_space}] $ytop_mid m]
    return $plan
}

# Where each bus lands on the straps of its kind (a via2 array per crossing), and the share of
# the array's current in each landing, bus and strap segment: each strip's current goes along
# its strap to the nearest landing of its kind.
proc bus_shares {plan rows y0 rp straplist striplist totallist} {
    array set straps $straplist
    array set strips $striplist
    array set total $totallist
    set landings {}
    for {set r 0} {$r < $rows} {incr r} {
        set yr [expr {$y0 + $r * $rp}]
        set lands {}
        set b 0
        foreach bus $plan {
            lassign $bus net bx0 bx1 btop
            if {$yr + 2.8 <= $btop} {
                foreach span $straps($r,$net) {
                    set v0 [expr {max($bx0 + 0.1, [lindex $span 0] + 0.05)}]
                    set v1 [expr {min($bx1 - 0.1, [lindex $span 1] - 0.05)}]
                    if {$v1 - $v0 >= [via_span via2 2]} {lappend lands [list $b $net $v0 $v1]}
                }
            }
            incr b
        }
        array unset got
        foreach st $strips($r) {
            lassign $st x ty kind weight
            if {$kind eq "r"} continue
            set best -1
            set i 0
            foreach land $lands {
                lassign $land b net v0 v1
                if {$net eq $kind} {
                    set dist [expr {$x < $v0 ? $v0 - $x : ($x > $v1 ? $x - $v1 : 0.0)}]
                    if {$best < 0 || $dist < $bestdist} {set best $i; set bestdist $dist}
                }
                incr i
            }
            if {$best < 0} {error "no landing for a strip in row $r"}
            lassign [lindex $lands $best] b net v0 v1
            foreach side {all left right} {
                if {![info exists got($best,$side)]} {set got($best,$side) 0.0}
            }
            set got($best,all) [expr {$got($best,all) + $weight}]
            if {$x < $v0} {set got($best,left) [expr {$got($best,left) + $weight}]}
            if {$x > $v1} {set got($best,right) [expr {$got($best,right) + $weight}]}
        }
        set i 0
        foreach land $lands {
            lassign $land b net v0 v1
            set ty [expr {$net eq "d" ? $yr + 1.1 : $yr + 2.3}]
            set part 0.0
            set left 0.0
            set right 0.0
            if {[info exists got($i,all)]} {
                set part [expr {$got($i,all) / $total($net)}]
                set left [expr {$got($i,left) / $total($net)}]
                set right [expr {$got($i,right) / $total($net)}]
            }
            lappend landings [list $r $b $net $v0 $v1 $ty $part $left $right]
            set share($b) [expr {([info exists share($b)] ? $share($b) : 0.0) + $part}]
            incr i
        }
    }
    set shares {}
    for {set b 0} {$b < [llength $plan]} {incr b} {
        lappend shares [expr {[info exists share($b)] ? $share($b) : 0.0}]
    }
    return [list $landings $shares]
}

# The middle row's fingers from left to right, by drain net: the array's (d) on both sides and
# the replicas' at the centre, the net with fewest fingers in the middle and each other net split
# evenly on both sides of it, in pairs that share a drain strip. The array's left part has an odd
# count, so the pairs fall on drain strips. An odd finger of a net goes to the right of the block.
proc middle_fingers {count replicas} {
    set counts {}
    foreach net $replicas {dict incr counts $net}
    set order [lmap net [dict keys $counts] {list $net [dict get $counts $net]}]
    set block {}
    set odd {}
    foreach entry [lsort -integer -index 1 [lsort -index 0 $order]] {
        lassign $entry net n
        set pairs [expr {$n / 2}]
        set left [expr {$pairs / 2}]
        set block [concat [lrepeat [expr {2 * $left}] $net] $block [lrepeat [expr {2 * ($pairs - $left)}] $net]]
        if {$n % 2} {lappend odd $net}
    }
    set left [expr {$count / 2 % 2 ? $count / 2 : $count / 2 - 1}]
    concat [lrepeat $left d] $block $odd [lrepeat [expr {$count - $left}] d]
}

# Cuts a row of fingers into pieces of continuous diffusion: in a piece the first finger has a
# drain strip of its own and the others share theirs in pairs, so a piece ends where a pair would
# join two nets. Returns each piece's finger count and its drain strips by net.
proc middle_pieces {fingers} {
    set pieces {}
    set piece [list [lindex $fingers 0]]
    set i 1
    while {$i < [llength $fingers]} {
        set a [lindex $fingers $i]
        if {$i + 1 == [llength $fingers]} {
            lappend piece $a
            incr i
        } elseif {[lindex $fingers $i+1] eq $a} {
            lappend piece $a $a
            incr i 2
        } else {
            lappend piece $a
            lappend pieces $piece
            set piece [list [lindex $fingers $i+1]]
            incr i 2
        }
    }
    lappend pieces $piece
    lmap piece $pieces {
        set strips [list [lindex $piece 0]]
        for {set j 1} {2 * $j - 1 < [llength $piece]} {incr j} {lappend strips [lindex $piece [expr {2 * $j - 1}]]}
        list [llength $piece] $strips
    }
}

# Stress parameters of each group of output fingers that share a drain net, keyed by array and
# net, in um: model, w, l, fingers, sa, sb, sd. The netlists write a group as one finger with mult,
# so sa and sb are those of a finger whose 1/(sa + l/2) is the group's mean, which is how BSIM4
# averages the fingers of one device. sd is the gate spacing, unused by BSIM4 at nf = 1.
proc lod_groups {fingers} {
    set groups {}
    set prev {}
    foreach e $fingers {
        lassign $e array model row net x1 y1 x2 y2 d0 d1
        set l [expr {$x2 - $x1}]
        set key [list $array $net]
        if {![dict exists $groups $key]} {
            dict set groups $key [dict create model $model w [g [expr {$y2 - $y1}]] l [g $l] \
                n 0 ia 0.0 ib 0.0 sd {}]
        }
        dict with groups $key {
            incr n
            set ia [expr {$ia + 1.0 / ($x1 - $d0 + $l / 2.0)}]
            set ib [expr {$ib + 1.0 / ($d1 - $x2 + $l / 2.0)}]
        }
        lassign $prev parray pmodel prow pnet px1 py1 px2 py2 pd0
        if {$parray eq $array && $prow == $row && $pd0 == $d0} {
            dict set groups $key sd [g [expr {$x1 - $px2}]]
        }
        set prev $e
    }
    set out {}
    dict for {key v} $groups {
        dict with v {
            set sa [format %.2f [expr {$n / $ia - $l / 2.0}]]
            set sb [format %.2f [expr {$n / $ib - $l / 2.0}]]
        }
        dict set out $key [dict create model $model w $w l $l n $n sa $sa sb $sb sd $sd]
    }
    return $out
}

proc out_array {model w l rows fingers well g d s replicas} {
    set rp [expr {$w + 4.0}]
    set x0 [expr {$::x + 3.0}]
    set y0 [expr {$::y + 1.0}]
    set middle [expr {$rows / 2}]
    # A replica on the array's own drain is one more finger of the array.
    set count [expr {$fingers + [llength [lsearch -all -exact $replicas $d]]}]
    set replicas [lsearch -all -inline -not -exact $replicas $d]
    set c [kit_cell $model [list w $w l $l nf $fingers guard 0 topc 0 botc 0 min_allc 0]]
    lassign [dict get $c box] bx0 by0 bx1 by1
    set pieces {}
    set px $x0
    foreach piece [middle_pieces [middle_fingers $count $replicas]] {
        lassign $piece nf roles
        set cm [kit_cell $model [list w $w l $l nf $nf guard 0 topc 0 botc 0 min_allc 0]]
        lassign [dict get $cm box] mx0 my0 mx1 my1
        lappend pieces $cm [expr {$px - $mx0}] $roles
        set px [expr {$px + $mx1 - $mx0 + 0.6}]
    }
    set midw [expr {$px - 0.6 - $x0}]
    set width [expr {$midw + 2.0}]
    set shift [expr {($midw - ($bx1 - $bx0)) / 2.0}]
    set gbus [expr {$x0 - 1.2}]
    set xrs {}
    set array [expr {$well eq "p" ? "out_p" : "out_n"}]
    for {set r 0} {$r < $rows} {incr r} {
        set yr [expr {$y0 + $r * $rp}]
        set oy [expr {$yr + 3.1 + $w / 2.0}]
        # The replicas and sensors are fingers of the middle row's own diffusion, which is
        # centred over the other rows, so they see the array's stress and sit at its centre.
        if {$r == $middle} {
            set parts $pieces
        } else {
            set parts [list $c [expr {$x0 + $shift - $bx0}] [lrepeat [expr {$fingers / 2 + 1}] d]]
        }
        set gy [expr {$oy + $w / 2.0 + 0.365}]
        set sxs {}
        foreach {cell ox rowroles} $parts {
            place [dict get $cell name] $ox $oy
            set top [expr {$oy + $w / 2.0}]
            set gates [dict get $cell gates]
            set gx0 [expr {$ox + [lindex $gates 0 0]}]
            set gx1 [expr {$ox + [lindex $gates end 1]}]
            foreach gate $gates {
                rect poly [expr {$ox + [lindex $gate 0]}] $top [expr {$ox + [lindex $gate 1]}] [expr {$top + 0.1}]
            }
            set mid [expr {($gx0 + $gx1) / 2.0}]
            set gx0 [expr {min($gx0, $mid - 0.25)}]
            set gx1 [expr {max($gx1, $mid + 0.25)}]
            rect poly $gx0 [expr {$top + 0.1}] $gx1 [expr {$gy + 0.185}]
            rect locali $gx0 [expr {$gy - 0.085}] $gx1 [expr {$gy + 0.085}]
            set n [expr {max(1, int(($gx1 - $gx0 - 0.16) / 0.36))}]
            set step [expr {($gx1 - $gx0) / $n}]
            for {set i 0} {$i < $n} {incr i} {
                set cx [expr {$gx0 + ($i + 0.5) * $step}]
                pad pc $cx $gy 0.17
                pad mcon $cx $gy 0.17
            }

            # Strips: drains (even) take their strip's role, sources (odd) weigh the array fingers
            # beside them. A finger's drain is the even strip on either side of it.
            set bot [expr {$oy - $w / 2.0}]
            set xs [lmap sx [dict get $cell strips] {expr {$ox + $sx}}]
            set last [expr {[llength $xs] - 1}]
            set i 0
            foreach x $xs {
                set ty [expr {$i % 2 == 0 ? $yr + 1.1 : $yr + 2.3}]
                rect metal1 [expr {$x - 0.115}] [expr {$ty - 0.16}] [expr {$x + 0.115}] [expr {$bot + 0.05}]
                stack $x $ty 1 2
                if {$i % 2 == 0} {
                    set kind [expr {[lindex $rowroles [expr {$i / 2}]] eq "d" ? "d" : "r"}]
                    set weight [expr {$i == 0 || $i == $last ? 1 : 2}]
                } else {
                    lappend sxs $x
                    set kind s
                    set weight 0
                    foreach j [list [expr {$i - 1}] [expr {$i + 1}]] {
                        if {[lindex $rowroles [expr {$j / 2}]] eq "d"} {incr weight}
                    }
                }
                lappend strips($r) [list $x $ty $kind $weight]
                incr i
            }

            # Drain straps: one for each run of strips of one role. A replica's run takes a riser at
            # its middle strip.
            set k 0
            while {$k < [llength $rowroles]} {
                set role [lindex $rowroles $k]
                set e $k
                while {$e + 1 < [llength $rowroles] && [lindex $rowroles [expr {$e + 1}]] eq $role} {incr e}
                set u0 [expr {[lindex $xs [expr {2 * $k}]] - 0.3}]
                set u1 [expr {[lindex $xs [expr {2 * $e}]] + 0.3}]
                rect metal2 $u0 [expr {$yr + 0.6}] $u1 [expr {$yr + 1.6}]
                if {$role eq "d"} {
                    lappend straps($r,d) [list $u0 $u1]
                } else {
                    set xr [lindex $xs [expr {2 * (($k + $e) / 2)}]]
                    lappend xrs $xr
                    riser $role $xr [expr {$yr + 1.1}] 2
                    # named, so that the extraction's script can find the replica by its drain
                    box values [g $xr]um [g [expr {$yr + 1.1}]]um [g $xr]um [g [expr {$yr + 1.1}]]um
                    label $role FreeSans 0.3 0 0 0 c metal2
                }
                set k [expr {$e + 1}]
            }

            # Every finger's gate, drain net and diffusion ends, for the stress parameters of the
            # netlists and the diffusion test.
            lassign [dict get $cell diff] d0 d1
            set f 0
            foreach gate $gates {
                set net [lindex $rowroles [expr {($f + 1) / 2}]]
                lappend ::finger_record [list $array $model $r [expr {$net eq "d" ? $d : $net}] \
                    [g [expr {$ox + [lindex $gate 0]}]] [g $bot] [g [expr {$ox + [lindex $gate 1]}]] [g $top] \
                    [g [expr {$ox + $d0}]] [g [expr {$ox + $d1}]]]
                incr f
            }
        }
        rect metal2 [expr {[tcl::mathfunc::min {*}$sxs] - 0.3}] [expr {$yr + 1.8}] \
                    [expr {[tcl::mathfunc::max {*}$sxs] + 0.3}] [expr {$yr + 2.8}]
        set straps($r,s) [list [list [expr {[tcl::mathfunc::min {*}$sxs] - 0.3}] [expr {[tcl::mathfunc::max {*}$sxs] + 0.3}]]]

        # body tap across the row, for latch-up
        tap_strip $well [expr {$x0 - 0.6}] [expr {$x0 + $width - 1.0}] [expr {$yr - 0.1}]
        rect metal1 [expr {$gbus - 0.2}] [expr {$gy - 0.115}] [expr {$x0 + $width - 1.5}] [expr {$gy + 0.115}]
        stack $gbus $gy 1 3
        if {$r == 0} {riser $g $gbus $gy 1}
        lappend gys $gy
    }
    set ytop [expr {$y0 + $rows * $rp}]

    # Buses, source and drain in turn, a source bus on each side of the replicas' risers, clear
    # of the gate bus on the left and ending with the straps on the right; under the replicas a
    # drain bus serves the rows below them. Each bus is widened until it carries its share.
    set plate_mid [expr {($y0 + $ytop) / 2.0}]
    set ybus1 [expr {$ytop - $rp + 2.8}]
    set zl [expr {[tcl::mathfunc::min {*}$xrs] - 0.2 - $::bus_space}]
    set zr [expr {[tcl::mathfunc::max {*}$xrs] + 0.2 + $::bus_space}]
    set xlo [expr {$gbus + 0.2 + $::bus_space}]
    set xhi -1e9
    foreach key [array names straps] {
        foreach span $straps($key) {set xhi [expr {max($xhi, [lindex $span 1])}]}
    }
    set total(s) 0.0
    set total(d) 0.0
    for {set r 0} {$r < $rows} {incr r} {
        foreach st $strips($r) {
            lassign $st x ty kind weight
            if {$kind ne "r"} {set total($kind) [expr {$total($kind) + $weight}]}
        }
    }
    set array [expr {$well eq "p" ? "out_p" : "out_n"}]
    set joint(s) $array.$s
    set joint(d) $array.$d
    set wide {}
    for {set pass 0} {$pass < 20} {incr pass} {
        set plan [bus_plan $zl $zr $xlo $xhi $wide [expr {$y0 + $middle * $rp + 0.2}] $ybus1]
        lassign [bus_shares $plan $rows $y0 $rp [array get straps] [array get strips] [array get total]] landings shares
        set short 0
        set i 0
        foreach bus $plan share $shares {
            lassign $bus net bx0 bx1
            set need [expr {ceil(([width_for metal3 [expr {$share * [current $joint($net)]}]] + 0.05) * 10.0) / 10.0}]
            if {$need > $bx1 - $bx0 + 1e-6} {
                dict set wide [lindex $bus 4] $need
                set short 1
            }
            incr i
        }
        if {!$short} break
    }
    if {$short} {error "the $well array's buses do not carry their current"}

    set i 0
    foreach bus $plan share $shares {
        lassign $bus net bx0 bx1 btop
        set bx [expr {($bx0 + $bx1) / 2.0}]
        rect metal3 $bx0 [expr {$y0 - 0.3}] $bx1 $btop
        if {$net eq "s"} {
            set via3 [list [expr {$bx0 + 0.1}] [expr {$plate_mid + 1.0}] [expr {$bx1 - 0.1}] [expr {$ytop - $rp + 2.6}]]
            if {$bx1 - $bx0 >= 1.0} {
                for {set r 0} {$r < $rows} {incr r} {stack $bx [expr {$y0 + $r * $rp + 0.105}] 1 3}
            }
        } else {
            set via3 [list [expr {$bx0 + 0.1}] [expr {$y0 + 0.5}] [expr {$bx1 - 0.1}] [expr {min($plate_mid, $btop) - 1.0}]]
        }
        rect via3 {*}$via3
        lassign $via3 u0 v0 u1 v1
        em_cut bus.$well.$i $joint($net) $share via3 [expr {$u0 - 0.05}] [expr {$v0 - 0.05}] [expr {$u1 + 0.05}] [expr {$v1 + 0.05}] buses
        em_wire bus.$well.$i $joint($net) $share metal3 [expr {$bx1 - $bx0}] buses
        incr i
    }
    foreach land $landings {
        lassign $land r b net v0 v1 ty part left right
        rect via2 $v0 [expr {$ty - 0.4}] $v1 [expr {$ty + 0.4}]
        if {$part <= 0} continue
        em_cut land.$well.$r.$b $joint($net) $part via2 [expr {$v0 - 0.05}] [expr {$ty - 0.45}] [expr {$v1 + 0.05}] [expr {$ty + 0.45}]
        em_wire strap.$well.$r.$b.left $joint($net) $left metal2 1.0
        em_wire strap.$well.$r.$b.right $joint($net) $right metal2 1.0
    }
    set n 0
    for {set r 0} {$r < $rows} {incr r} {
        foreach st $strips($r) {
            lassign $st x ty kind weight
            if {$kind eq "r"} continue
            em_cut strip.$well.$r.[incr n] $joint($kind) [expr {$weight / $total($kind)}] via1 \
                [expr {$x - 0.2}] [expr {$ty - 0.2}] [expr {$x + 0.2}] [expr {$ty + 0.2}] strips
        }
    }

    # well and guard ring
    set rx0 [expr {$gbus - 1.0}]
    set rx1 [expr {$x0 + $width + 0.5}]
    set ry0 [expr {$y0 - 0.8}]
    set ry1 [expr {$ytop + 0.2}]
    set tap [expr {$well eq "p" ? "nsd" : "psd"}]
    set tapc [expr {$well eq "p" ? "nsc" : "psc"}]
    foreach {u1 v1 u2 v2 cx cy} [list $rx0 $ry0 $rx1 [expr {$ry0 + 0.41}] 0.6 0.12 \
                                    $rx0 [expr {$ry1 - 0.41}] $rx1 $ry1 0.6 0.12 \
                                    $rx0 $ry0 [expr {$rx0 + 0.41}] $ry1 0.12 0.6 \
                                    [expr {$rx1 - 0.41}] $ry0 $rx1 $ry1 0.12 0.6] {
        rect $tap $u1 $v1 $u2 $v2
        rect locali [expr {$u1 + 0.12}] [expr {$v1 + 0.12}] [expr {$u2 - 0.12}] [expr {$v2 - 0.12}]
        rect metal1 [expr {$u1 + 0.06}] [expr {$v1 + 0.06}] [expr {$u2 - 0.06}] [expr {$v2 - 0.06}]
        rect $tapc [expr {$u1 + $cx}] [expr {$v1 + $cy}] [expr {$u2 - $cx}] [expr {$v2 - $cy}]
        rect mcon [expr {$u1 + $cx}] [expr {$v1 + $cy}] [expr {$u2 - $cx}] [expr {$v2 - $cy}]
    }
    if {$well eq "p"} {rect nwell [expr {$rx0 - 0.3}] [expr {$ry0 - 0.3}] [expr {$rx1 + 0.3}] [expr {$ry1 + 0.3}]}
    for {set bx [expr {$x0 + 2.0}]} {$bx < $x0 + $width - 2.0} {set bx [expr {$bx + 10.0}]} {
        if {$bx > [tcl::mathfunc::min {*}$xrs] - 3.0 && $bx < [tcl::mathfunc::max {*}$xrs] + 3.0} continue
        stack $bx [expr {$ry1 - 0.205}] 1 4
        pad metal3 $bx [expr {$ry1 - 0.205}] 0.5
    }

    # plates
    rect metal4 $rx0 [expr {$plate_mid + 0.4}] $rx1 [expr {$ry1 + 0.3}]
    rect metal4 $rx0 [expr {$ry0 - 0.3}] $rx1 [expr {$plate_mid - 0.4}]
    set array [expr {$well eq "p" ? "out_p" : "out_n"}]
    lappend ::plates [list $s [expr {$plate_mid + 0.4}] [expr {$ry1 + 0.3}] $rx0 $rx1 $array]
    lappend ::plates [list $d [expr {$ry0 - 0.3}] [expr {$plate_mid - 0.4}] $rx0 $rx1 $array]
    set ::row_top [expr {$ry1 + 0.8}]
    set ::x [expr {$rx1 + 1.0}]

    set f [open $::out/kv_core_fingers.tcl w]
    puts $f "set fingers \{"
    foreach e $::finger_record {puts $f "    [list $e]"}
    puts $f "\}"
    close $f
}
set ::finger_record {}

# A plate joins its net's spine on met4, through an array of via3 cuts on the spine, sized with
# the link for every row's current; the spine is drawn down or up to the link.
proc plate_link {array net {port {}}} {
    port_flag $port
    set p [lsearch -inline -exact -index 0 [lsearch -all -inline -exact -index 5 $::plates $array] $net]
    if {$p eq ""} {error "$array has no plate of $net"}
    if {[dict exists $::linked $array $net]} {error "the $net plate of $array linked twice"}
    if {![dict exists $::spines $net]} {error "plate link $array $net: no spine of $net"}
    lassign $p net y1 y2 x1 x2 array
    lassign [dict get $::spines $net] sx ylo yhi half
    set joint plate.$net
    set n [cuts_for via3 [current $joint]]
    set nx [via_fit via3 [expr {2 * $half - 0.1}]]
    set ny [expr {int(ceil(double($n) / $nx))}]
    set lx [expr {[via_span via3 $nx] / 2.0}]
    set ly [expr {[via_span via3 $ny] / 2.0}]
    set h [expr {max(0.5, $ly + 0.1, [width_for metal4 [current $joint]] / 2.0)}]
    set yc [expr {$y1 + 0.5 + $h}]
    rect metal4 [expr {$sx - $half}] [expr {$yc - $h}] $x1 [expr {$yc + $h}]
    rect via3 [expr {$sx - $lx}] [expr {$yc - $ly}] [expr {$sx + $lx}] [expr {$yc + $ly}]
    rect metal3 [expr {$sx - $half}] [expr {min($ylo, $yc - $h)}] [expr {$sx + $half}] [expr {max($yhi, $yc + $h)}]
    em_cut link.$joint.$array $joint 1.0 via3 [expr {$sx - $lx - 0.1}] [expr {$yc - $ly - 0.1}] [expr {$sx + $lx + 0.1}] [expr {$yc + $ly + 0.1}]
    em_wire link.$joint.$array $joint 1.0 metal4 [expr {2 * $h}]
    dict set ::linked $array $net 1
    if {$port eq "port"} {set ::port_at($net) [list metal4 [expr {$x1 + 2.0}] [expr {($y1 + $y2) / 2.0}]]}
}
set ::linked {}

# A met5 strap over the plates of one net in several arrays (VPA), through via4 arrays, wide
# enough for the larger array's drain current and the port's.
proc strap {net arrays {port {}}} {
    port_flag $port
    set worst [current port.$net]
    set ps {}
    foreach array $arrays {
        set p [lsearch -inline -exact -index 0 [lsearch -all -inline -exact -index 5 $::plates $array] $net]
        if {$p eq ""} {error "strap $net: $array has no plate of $net"}
        lappend ps $p
        set worst [expr {max($worst, [current $array.$net])}]
    }
    set w5 [expr {max(10.0, ceil([width_for metal5 $worst] + 1.0))}]
    set xc [expr {([lindex $ps 0 3] + [lindex $ps 0 4]) / 2.0}]
    set ys {}
    foreach p $ps {
        lassign $p net y1 y2 x1 x2 array
        if {$xc - $w5 / 2.0 < $x1 || $xc + $w5 / 2.0 > $x2} {error "strap $net: the plate of $array is not under the strap"}
        set vx [expr {$w5 / 2.0 - 1.0}]
        rect via4 [expr {$xc - $vx}] [expr {$y1 + 1.0}] [expr {$xc + $vx}] [expr {$y2 - 1.0}]
        em_cut via4.$array $array.$net 1.0 via4 [expr {$xc - $vx - 0.1}] [expr {$y1 + 0.9}] [expr {$xc + $vx + 0.1}] [expr {$y2 - 0.9}]
        em_wire met5.$array $array.$net 1.0 metal5 $w5
        lappend ys $y1 $y2
    }
    rect metal5 [expr {$xc - $w5 / 2.0}] [tcl::mathfunc::min {*}$ys] [expr {$xc + $w5 / 2.0}] [tcl::mathfunc::max {*}$ys]
    em_wire met5.port port.$net 1.0 metal5 $w5
    if {$port eq "port"} {
        set ::port_at($net) [list metal5 $xc [expr {([tcl::mathfunc::min {*}$ys] + [tcl::mathfunc::max {*}$ys]) / 2.0}]]
    }
}

# Every device of the netlists placed, and every plate linked to its spine.
proc check_drawn {} {
    set missing [lmap name [dict keys $::table] {if {[dict exists $::placed $name]} continue; set name}]
    if {[llength $missing]} {error "not placed: [join $missing {, }]"}
    foreach p $::plates {
        lassign $p net y1 y2 x1 x2 array
        if {![dict exists $::linked $array $net]} {error "the $net plate of $array is linked to no spine"}
    }
}
