# kvmeas: measurements on ngspice tables, for Kabvolt's benches.
#
# A table is what ngspice's `wrdata` writes with `set wr_singlescale` and `set wr_vecnames`: a
# header line of vector names (the first is time), then one row of numbers a time point. Time
# steps are uneven, so every average and Fourier sum here is a trapezoidal integral over time.
# Every proc refuses what it can't measure (an unparsed line, a window outside the record, a
# signal that never settles) with an error: a check that can't run fails, it never returns zero.
package provide kvmeas 1.0

namespace eval kvmeas {
    namespace export read_table column window mean pp extremes crossings swings fourier gain_db settle_time
}

# read_table FILE -> dict {names {t v1 ...} cols {name {values} ...}}
proc kvmeas::read_table {file} {
    set f [open $file]
    set lines {}
    foreach line [split [string trim [read $f]] \n] {
        # comment lines (a generated file's first line says so) are not data
        if {![string match {#*} [string trimleft $line]]} { lappend lines $line }
    }
    close $f
    if {[llength $lines] < 3} { error "kvmeas: $file: fewer than two data rows" }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set n [llength $names]
    if {$n < 2} { error "kvmeas: $file: header names fewer than two vectors" }
    foreach name $names {
        if {[string is double -strict $name]} {
            error "kvmeas: $file: the first line is numbers, not vector names (wr_vecnames unset?)"
        }
    }

    # a repeated name would interleave two vectors in one column
    set seen {}
    foreach name $names {
        set key [string tolower $name]
        if {[dict exists $seen $key]} {
            error "kvmeas: $file: the header names '$name' twice"
        }
        dict set seen $key 1
    }
    foreach name $names { set col($name) {} }
    set lineno 1
    foreach line [lrange $lines 1 end] {
        incr lineno
        set vals [regexp -all -inline {\S+} $line]
        if {[llength $vals] != $n} {
            error "kvmeas: $file data row $lineno: [llength $vals] fields, header has $n"
        }
        foreach name $names v $vals {
            if {![number $v]} { error "kvmeas: $file data row $lineno: '$v' is not a number" }
            lappend col($name) $v
        }
    }
    set t $col([lindex $names 0])
    for {set i 1} {$i < [llength $t]} {incr i} {
        if {[lindex $t $i] < [lindex $t [expr {$i - 1}]]} {
            error "kvmeas: $file data row [expr {$i + 2}]: time goes backwards"
        }
    }
    set cols {}
    foreach name $names { dict set cols $name $col($name) }
    return [dict create names $names cols $cols]
}

# Decimal numbers only, as wrdata writes them: Tcl's own reading would also take nan, inf, hex
# (0x10) and binary (0b1), none of which ngspice prints for a sample.
proc kvmeas::number {v} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $v]
}

# column TABLE NAME -> the values of one vector (case-insensitive name, as ngspice lowers them)
proc kvmeas::column {table name} {
    foreach n [dict get $table names] {
        if {[string equal -nocase $n $name]} { return [dict get $table cols $n] }
    }
    error "kvmeas: no vector '$name' in the table (it has: [dict get $table names])"
}

# window T V T0 T1 -> {times values} inside [T0, T1], the ends interpolated; the window must
# lie inside the record and hold at least 8 points.
proc kvmeas::window {t v t0 t1} {
    if {$t1 <= $t0} { error "kvmeas: empty window $t0..$t1" }
    set first [lindex $t 0]; set last [lindex $t end]
    if {$t0 < $first || $t1 > $last} {
        error "kvmeas: window $t0..$t1 lies outside the record $first..$last"
    }
    set wt {}; set wv {}
    lappend wt $t0; lappend wv [interp $t $v $t0]
    foreach ti $t vi $v {
        if {$ti > $t0 && $ti < $t1} { lappend wt $ti; lappend wv $vi }
    }
    lappend wt $t1; lappend wv [interp $t $v $t1]
    if {[llength $wt] < 8} {
        error "kvmeas: window $t0..$t1 holds [llength $wt] points, fewer than 8"
    }
    return [list $wt $wv]
}

proc kvmeas::interp {t v x} {
    set n [llength $t]
    set lo 0; set hi [expr {$n - 1}]
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi) / 2}]
        if {[lindex $t $mid] <= $x} { set lo $mid } else { set hi $mid }
    }
    set ta [lindex $t $lo]; set tb [lindex $t $hi]
    set va [lindex $v $lo]; set vb [lindex $v $hi]
    if {$tb == $ta} { return $vb }
    return [expr {$va + ($vb - $va) * ($x - $ta) / ($tb - $ta)}]
}

# mean T V T0 T1 -> time average over the window (trapezoidal)
proc kvmeas::mean {t v t0 t1} {
    lassign [window $t $v $t0 $t1] wt wv
    set s 0.0
    for {set i 1} {$i < [llength $wt]} {incr i} {
        set dt [expr {[lindex $wt $i] - [lindex $wt [expr {$i - 1}]]}]
        set s [expr {$s + 0.5 * $dt * ([lindex $wv $i] + [lindex $wv [expr {$i - 1}]])}]
    }
    return [expr {$s / ($t1 - $t0)}]
}

# pp T V T0 T1 -> peak to peak over the window
proc kvmeas::pp {t v t0 t1} {
    lassign [window $t $v $t0 $t1] wt wv
    set s [lsort -real $wv]
    return [expr {[lindex $s end] - [lindex $s 0]}]
}

# extremes T V T0 T1 -> {least greatest} over the window
proc kvmeas::extremes {t v t0 t1} {
    lassign [window $t $v $t0 $t1] wt wv
    set s [lsort -real $wv]
    return [list [lindex $s 0] [lindex $s end]]
}

# crossings T V LEVEL DIR ?T0 T1? -> times at which V crosses LEVEL going DIR (up or down),
# interpolated between samples, inside [T0, T1] when given (T0 inside the record)
proc kvmeas::crossings {t v level dir {t0 {}} {t1 {}}} {
    if {$dir ni {up down}} { error "kvmeas: crossing direction '$dir' is neither up nor down" }
    set first [lindex $t 0]; set last [lindex $t end]
    if {$t0 eq {}} { set t0 $first }
    if {$t1 eq {}} { set t1 $last }
    if {$t1 <= $t0} { error "kvmeas: empty window $t0..$t1" }

    # The end may run past the record, as a search for the edge that follows another does: only
    # the record is searched. A start outside the record is refused.
    if {$t0 < $first || $t0 > $last} {
        error "kvmeas: window $t0..$t1 starts outside the record $first..$last"
    }
    set out {}
    set tp {}; set vp {}
    foreach ti $t vi $v {
        if {$tp ne {}} {
            set hit [expr {$dir eq "up" ? ($vp < $level && $vi >= $level)
                                        : ($vp >= $level && $vi < $level)}]
            if {$hit} {
                set tx [expr {$tp + ($ti - $tp) * ($level - $vp) / double($vi - $vp)}]
                if {$tx >= $t0 && $tx <= $t1} { lappend out $tx }
            }
        }
        set tp $ti; set vp $vi
    }
    return $out
}

# swings T V LO HI T0 T1 -> how many times V rises from below LO to above HI inside [T0, T1]:
# an edge that rings across one level between the two counts once
proc kvmeas::swings {t v lo hi t0 t1} {
    if {$lo >= $hi} { error "kvmeas: swing levels $lo and $hi are not in order" }
    if {$t1 <= $t0} { error "kvmeas: empty window $t0..$t1" }
    set first [lindex $t 0]; set last [lindex $t end]
    if {$t0 < $first || $t1 > $last} {
        error "kvmeas: window $t0..$t1 lies outside the record $first..$last"
    }
    set n 0; set low 0
    foreach ti $t vi $v {
        if {$ti < $t0 || $ti > $t1} continue
        if {$vi < $lo} { set low 1 } elseif {$vi > $hi && $low} { incr n; set low 0 }
    }
    return $n
}

# fourier T V F T0 CYCLES -> {amplitude phase_rad} of the component at F over a whole number of
# cycles from T0 (trapezoidal sums of v*cos and v*sin)
proc kvmeas::fourier {t v f t0 cycles} {
    if {$f <= 0 || $cycles < 1 || $cycles != int($cycles)} {
        error "kvmeas: Fourier needs f > 0 and a whole number of cycles (got $f, $cycles)"
    }
    set t1 [expr {$t0 + $cycles / double($f)}]
    lassign [window $t $v $t0 $t1] wt wv
    if {[llength $wt] < 16 * $cycles} {
        error "kvmeas: [llength $wt] points over $cycles cycles are too few for a Fourier sum"
    }
    set w [expr {2.0 * acos(-1) * $f}]
    set a 0.0; set b 0.0
    for {set i 1} {$i < [llength $wt]} {incr i} {
        set ta [lindex $wt [expr {$i - 1}]]; set tb [lindex $wt $i]
        set va [lindex $wv [expr {$i - 1}]]; set vb [lindex $wv $i]
        set dt [expr {$tb - $ta}]
        set a [expr {$a + 0.5 * $dt * ($va * cos($w * $ta) + $vb * cos($w * $tb))}]
        set b [expr {$b + 0.5 * $dt * ($va * sin($w * $ta) + $vb * sin($w * $tb))}]
    }
    set T [expr {$t1 - $t0}]
    set a [expr {2.0 * $a / $T}]; set b [expr {2.0 * $b / $T}]
    return [list [expr {hypot($a, $b)}] [expr {atan2(-$b, $a)}]]
}

# gain_db T VIN VOUT F T0 CYCLES -> 20 log10 |VOUT(F)| / |VIN(F)|
# The input must hold a tone at F: its component there at least a millionth of the input's
# largest magnitude (below that it is rounding) and a quarter of its peak to peak (else the
# input is mostly something other than the tone).
proc kvmeas::gain_db {t vin vout f t0 cycles} {
    set ai [lindex [fourier $t $vin $f $t0 $cycles] 0]
    set ao [lindex [fourier $t $vout $f $t0 $cycles] 0]
    lassign [extremes $t $vin $t0 [expr {$t0 + $cycles / double($f)}]] lo hi
    set floor [expr {max(1e-6 * max(abs($lo), abs($hi)), 0.25 * ($hi - $lo))}]
    if {$ai <= 0.0 || $ai < $floor} {
        error [format "kvmeas: no input tone at %g Hz: %.3g V there, under the floor of %.3g V" \
            $f $ai $floor]
    }
    if {$ao <= 0.0} { error "kvmeas: no output component at $f Hz: the gain is not a number" }
    return [expr {20.0 * log10($ao / $ai)}]
}

# settle_time T V TARGET TOL TSTART -> time from TSTART after which |V - TARGET| <= TOL to the
# record's end. Refuses a record that ends outside the band or settles in its last 5%, and one
# that never left the band after TSTART (a zero would read as an instant settling).
proc kvmeas::settle_time {t v target tol tstart} {
    set tend [lindex $t end]
    if {$tol <= 0} { error "kvmeas: settling band +- $tol is not positive" }
    if {$tstart >= $tend} { error "kvmeas: start $tstart is past the record's end $tend" }
    if {$tstart < [lindex $t 0]} {
        error "kvmeas: start $tstart is before the record's start [lindex $t 0]"
    }
    set lastout {}
    foreach ti $t vi $v {
        if {$ti < $tstart} continue
        if {abs($vi - $target) > $tol} { set lastout $ti }
    }
    if {$lastout eq {}} {
        error "kvmeas: the signal never left $target +- $tol after $tstart: no settling to time"
    }
    if {$lastout >= $tend} { error "kvmeas: the signal ends outside $target +- $tol" }
    if {$lastout > $tend - 0.05 * ($tend - $tstart)} {
        error "kvmeas: the signal settles only in the last 5% of the record: not shown to stay"
    }
    return [expr {$lastout - $tstart}]
}
