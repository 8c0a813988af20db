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
    foreach name $names { set col($name) {} }
    set lineno 1
    foreach line [lrange $lines 1 end] {
        incr lineno
        set vals [regexp -all -inline {\S+} $line]
        if {[llength $vals] != $n} {
            error "kvmeas: $file data row $lineno: [llength $vals] fields, header has $n"
        }
        foreach name $names v $vals {
            if {![string is double -strict $v] || [string match -nocase *nan* $v]
                    || [string match -nocase *inf* $v]} {
                error "kvmeas: $file data row $lineno: '$v' is not a number"
            }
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
# interpolated between samples, inside [T0, T1] when given
proc kvmeas::crossings {t v level dir {t0 -Inf} {t1 Inf}} {
    if {$dir ni {up down}} { error "kvmeas: crossing direction '$dir' is neither up nor down" }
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
proc kvmeas::gain_db {t vin vout f t0 cycles} {
    set ai [lindex [fourier $t $vin $f $t0 $cycles] 0]
    set ao [lindex [fourier $t $vout $f $t0 $cycles] 0]
    if {$ai <= 0.0} { error "kvmeas: no input component at $f Hz" }
    return [expr {20.0 * log10($ao / $ai)}]
}

# settle_time T V TARGET TOL TSTART -> time from TSTART after which |V - TARGET| <= TOL to the
# record's end. Refuses a record that ends outside the band or settles in its last 5%.
proc kvmeas::settle_time {t v target tol tstart} {
    set tend [lindex $t end]
    if {$tstart >= $tend} { error "kvmeas: start $tstart is past the record's end $tend" }
    set lastout $tstart
    foreach ti $t vi $v {
        if {$ti < $tstart} continue
        if {abs($vi - $target) > $tol} { set lastout $ti }
    }
    if {$lastout >= $tend} { error "kvmeas: the signal ends outside $target +- $tol" }
    if {$lastout > $tend - 0.05 * ($tend - $tstart)} {
        error "kvmeas: the signal settles only in the last 5% of the record: not shown to stay"
    }
    return [expr {$lastout - $tstart}]
}
