set worst [dict create]
set devworst [dict create]
set root [file normalize [file dirname [info script]]/..]
source $root/layout/kv_procs.tcl
dict for {name entry} [flat_table [core_cells $root] kv_core] {
    lassign $entry model W L nf m nets
    dict set table $name [list $model $nets $m]
}

# rows and the devices in them, from the layout script's row statements
set f [open $root/layout/kv_core.tcl]; set text [read $f]; close $f
regexp {# ---- ROWS -+\n(.*)# ---- SPINES} $text -> plan
set rows {}
set cur {}
set touched {}
foreach line [split $plan \n] {
    if {[regexp {^(?:begin_row|row|output) (\S+)} $line -> cur]} {dict set rows $cur {}}
    if {$cur eq ""} continue
    # an isolated p-well's n-well ring is tied to VDDA
    if {[regexp {begin_segment iso} $line]} {lappend touched $cur.VDDA}
    # a segment's well tap joins its body rail, whatever the devices in it touch
    if {[regexp {begin_segment \S+ (VDDA|VSSA|VPA)\M} $line -> rail]} {lappend touched $cur.$rail}
    foreach tok [regexp -all -inline {\m(?:core|ota|buf|sns)\.\w+} $line] {
        if {![dict exists $table $tok]} {error "$tok in row $cur is in no netlist"}
        if {$tok ni [dict get $rows $cur]} {dict lappend rows $cur $tok}
    }
}
dict for {row names} $rows {
    foreach name $names {
        foreach net [lindex [dict get $table $name] 1] {
            if {$net in {VDDA VSSA VPA}} {lappend touched $row.$net}
        }
    }
}

proc readraw {file} {
    set f [open $file]; set lines [split [read $f] \n]; close $f
    set names {}; set vals {}; set mode {}
    foreach l $lines {
        if {[string match Variables:* $l]} {set mode v; continue}
        if {[string match Values:* $l]} {set mode x; continue}
        if {$mode eq "v" && [regexp {^\s*\d+\s+(\S+)} $l -> n]} {lappend names $n}
        if {$mode eq "x" && [regexp {(\S+)\s*$} $l -> v] && [string is double -strict $v]} {lappend vals $v}
    }
    foreach n $names v $vals {dict set d $n $v}
    return $d
}

proc inst {name} {
    lassign [split $name .] b d
    set d [string tolower $d]
    if {$b eq "core"} {return xc.x$d}
    set blk [dict get {ota xota buf xbuf sns xsns} $b]
    return xc.$blk.x$d
}

# terminal currents in mA (magnitudes), d s b for MOSFETs, the two ends for resistors
proc terms {raw name} {
    lassign [dict get $::table $name] model nets
    set i [inst $name]
    if {[string match res* $model]} {
        set v [expr {abs([dict get $raw "i(@r.$i.rbody\[i\])"]) * 1e3}]
        return [list [lindex $nets 0] $v [lindex $nets 1] $v]
    }
    if {[string match cap* $model]} {return {}}
    set key "@m.$i.msky130_fd_pr__$model"
    set out {}
    # savecurrents gives id only for BSIM4; gate and body currents are leakage
    set id [expr {abs([dict get $raw "i($key\[id\])"]) * 1e3}]
    lappend out [lindex $nets 0] $id [lindex $nets 2] $id
    return $out
}

set rails {VDDA VSSA VPA}
foreach dir $argv {
    set corner [file tail $dir]
    foreach case {src14 snk03 sw09} {
        set raw [readraw $dir/$case.raw]
        set run "$corner $case"
        set cur [dict create]
        dict for {row names} $rows {
            foreach name $names {
                set dev [dict create]
                foreach {net v} [terms $raw $name] {
                    if {$net ni $::rails} continue
                    if {![dict exists $dev $net]} {dict set dev $net 0.0}
                    dict set dev $net [expr {[dict get $dev $net] + $v}]
                }
                dict for {net v} $dev {
                    set dj "$name.$net"
                    set v1 [expr {$v / [lindex [dict get $table $name] 2]}]
                    if {![string match out_* $row] && (![dict exists $devworst $dj] || $v1 > [lindex [dict get $devworst $dj] 0])} {
                        dict set devworst $dj [list $v1 $run $row]
                    }
                    set j [expr {[string match out_* $row] ? "$row.$net" : "$row.$net"}]
                    dict set cur $j [expr {([dict exists $cur $j] ? [dict get $cur $j] : 0) + $v}]
                    set rj "$row.riser"
                    if {![string match out_* $row] && (![dict exists $cur $rj] || $v > [dict get $cur $rj])} {
                        dict set cur $rj $v
                        dict set who $run $rj $name
                    }
                    if {![string match out_* $row]} {
                        set pj "plate.$net"
                        dict set cur $pj [expr {([dict exists $cur $pj] ? [dict get $cur $pj] : 0) + $v}]
                    }
                }
            }
        }
        set iout [expr {([dict get $raw "i(@m.xc.xbuf.xmpcs.msky130_fd_pr__pfet_01v8_hvt\[id\])"]
                        - [dict get $raw "i(@m.xc.xbuf.xmncs.msky130_fd_pr__nfet_01v8\[id\])"]) * 1e3}]
        dict set cur port.VPA [expr {abs($iout)}]
        puts stderr "$run: vpa [format %.4f [dict get $raw v(vpa)]] V, out $iout mA, idd [expr {-[dict get $raw i(vdd)]*1e3}] mA, [dict get $cur out_p.VPA] [dict get $cur out_n.VPA]"
        dict for {j v} $cur {
            if {![dict exists $worst $j] || $v > [lindex [dict get $worst $j] 0]} {
                dict set worst $j [list $v $run]
            }
        }
        set all($run) $cur
    }
}
# one cut at 1.5x carries 0.32 mA: devices above get their own entry, the rest their row's
set one [expr {0.48 / 1.5}]
foreach j [dict keys $worst] {if {[string match *.riser $j]} {dict unset worst $j}}
dict for {dj e} $devworst {
    lassign $e v run row
    if {$v > $one} {
        dict set worst $dj [list $v $run]
    } elseif {![dict exists $worst $row.riser] || $v > [lindex [dict get $worst $row.riser] 0]} {
        dict set worst $row.riser [list $v $run]
    }
}
foreach j $touched {
    if {![dict exists $worst $j]} {dict set worst $j [list 0.0 "every run"]}
}
# ---- TABLE ---------------------------------------------------------------------------------------
puts "# generated by scripts/em_currents.tcl (make currents) from benches/blocks/core_em.sp's runs"
puts {# Worst DC current of each rail joint of kv_core in mA, with the run that gave it: schematic}
puts {# operating points of kv_core (spice/kv_core.spice over the xschem leaf cells) run through}
puts {# scripts/simblock.tcl at ff_cold, ss_hot and tt, with the loop closed as in benches/blocks/core_zout.sp}
puts {# and a 20 ohm load on VPA:}
puts {#   src14  ENV 1.4 V, the amplifier sources the whole load (about 70 mA)}
puts {#   snk03  ENV 0.3 V, a bench source puts 75 mA into VPA and the amplifier sinks 60 mA}
puts {#   sw09   ENV 0.9 V, a bench source carries the 45 mA load, as the switcher does}
puts {# A device's terminal current is its drain current (savecurrents gives no source current for}
puts {# BSIM4), per instance where the device has m copies. Joints:}
puts {#   ROW.NET      a row's rail track and its link to the spine (the sum over the row)}
puts {#   ROW.riser    the largest rail riser of a device in the row not listed by name}
puts {#   DEVICE.NET   a device whose rail riser needs more than one cut at 1.5 times its current}
puts {#   plate.NET    the link between a spine and its output plate (every row's current)}
puts {#   out_n, out_p the output arrays' source (VSSA, VDDA, with the replicas) and drain (VPA)}
puts {#   port.VPA     the output current at the VPA port}
puts "set currents \{"
foreach j [lsort [dict keys $worst]] {
    lassign [dict get $worst $j] v run
    puts [format "    %-20s %8.3f  {%s}" $j $v $run]
}
puts "\}"

