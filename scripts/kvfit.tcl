# kvfit: the model's parameters from block simulations, on kvmeas tables.
package provide kvfit 1.0
package require kvmeas

namespace eval kvfit {
    namespace export lstsq uniform_window zout feedthrough line rc_branch ramp cmp_delays switch
    namespace export energy err_pct
}

proc kvfit::fail {msg} { return -code error "kvfit: $msg" }

proc kvfit::number {x what} {
    if {![string is double -strict $x] || [string match -nocase *nan* $x]
            || [string match -nocase *inf* $x]} {
        fail "$what '$x' is not a number"
    }
    return $x
}

# ---- LEAST SQUARES -------------------------------------------------------------------------------
# lstsq ROWS Y -> coefficients minimising |ROWS * c - Y|. Each column is scaled to unit rms before
# the normal equations are solved, because the kernels' columns differ by ten decades.
proc kvfit::lstsq {rows y} {
    set n [llength $rows]
    if {$n == 0 || $n != [llength $y]} { fail "lstsq needs as many rows as values ($n, [llength $y])" }
    set p [llength [lindex $rows 0]]
    if {$n < $p} { fail "lstsq: $n rows for $p unknowns" }

    # column scales
    for {set j 0} {$j < $p} {incr j} { set s($j) 0.0 }
    foreach r $rows {
        if {[llength $r] != $p} { fail "lstsq: a row has [llength $r] values, not $p" }
        set j 0
        foreach x $r { set s($j) [expr {$s($j) + $x * $x}]; incr j }
    }
    for {set j 0} {$j < $p} {incr j} {
        set s($j) [expr {sqrt($s($j) / $n)}]
        if {$s($j) == 0.0} { fail "lstsq: column $j is all zero" }
    }

    # normal equations
    for {set i 0} {$i < $p} {incr i} {
        set b($i) 0.0
        for {set j $i} {$j < $p} {incr j} { set a($i,$j) 0.0 }
    }
    foreach r $rows yv $y {
        set z {}
        set j 0
        foreach x $r { lappend z [expr {$x / $s($j)}]; incr j }
        for {set i 0} {$i < $p} {incr i} {
            set zi [lindex $z $i]
            if {$zi == 0.0} continue
            set b($i) [expr {$b($i) + $zi * $yv}]
            for {set j $i} {$j < $p} {incr j} {
                set a($i,$j) [expr {$a($i,$j) + $zi * [lindex $z $j]}]
            }
        }
    }
    for {set i 0} {$i < $p} {incr i} {
        for {set j 0} {$j < $i} {incr j} { set a($i,$j) $a($j,$i) }
    }

    # Gaussian elimination with partial pivoting
    for {set k 0} {$k < $p} {incr k} {
        set piv $k
        for {set i [expr {$k + 1}]} {$i < $p} {incr i} {
            if {abs($a($i,$k)) > abs($a($piv,$k))} { set piv $i }
        }
        if {abs($a($piv,$k)) < 1e-12 * $n} { fail "lstsq: the columns are linearly dependent" }
        if {$piv != $k} {
            for {set j 0} {$j < $p} {incr j} {
                set tmp $a($k,$j); set a($k,$j) $a($piv,$j); set a($piv,$j) $tmp
            }
            set tmp $b($k); set b($k) $b($piv); set b($piv) $tmp
        }
        for {set i [expr {$k + 1}]} {$i < $p} {incr i} {
            set f [expr {$a($i,$k) / $a($k,$k)}]
            if {$f == 0.0} continue
            for {set j $k} {$j < $p} {incr j} { set a($i,$j) [expr {$a($i,$j) - $f * $a($k,$j)}] }
            set b($i) [expr {$b($i) - $f * $b($k)}]
        }
    }
    for {set i [expr {$p - 1}]} {$i >= 0} {incr i -1} {
        set x $b($i)
        for {set j [expr {$i + 1}]} {$j < $p} {incr j} { set x [expr {$x - $a($i,$j) * $c($j)}] }
        set c($i) [expr {$x / $a($i,$i)}]
    }
    set out {}
    for {set j 0} {$j < $p} {incr j} { lappend out [expr {$c($j) / $s($j)}] }
    return $out
}

# ---- KERNEL FITS ----------------------------------------------------------------------------------
# uniform_window T T0 T1 -> {h i0 i1}: the record's fixed step and the indices bounding [T0, T1].
# The kernel fits need a record resampled on a fixed grid (ngspice's linearize).
proc kvfit::uniform_window {t t0 t1} {
    set n [llength $t]
    if {$n < 3} { fail "a record of $n points" }
    set h [expr {([lindex $t end] - [lindex $t 0]) / ($n - 1)}]
    if {$h <= 0} { fail "the record's time does not advance" }
    for {set i 1} {$i < $n} {incr i} {
        set d [expr {[lindex $t $i] - [lindex $t [expr {$i - 1}]]}]
        if {abs($d - $h) > 1e-3 * $h} { fail "the record is not on a fixed step (row $i: $d s against $h s)" }
    }
    set i0 [expr {int(ceil(($t0 - [lindex $t 0]) / $h - 1e-6))}]
    set i1 [expr {int(floor(($t1 - [lindex $t 0]) / $h + 1e-6))}]
    if {$i0 < 0 || $i1 >= $n || $i1 <= $i0} {
        fail "window $t0..$t1 lies outside the record [lindex $t 0]..[lindex $t end]"
    }
    return [list $h $i0 $i1]
}

# kernel_rows X H I0 I1 BIN TAPS -> for each sample i in [I0, I1] the slopes of X over the past
# bins, (x(t - k BIN) - x(t - (k+1) BIN)) / BIN for k = 0 .. TAPS-1
proc kvfit::kernel_rows {x h i0 i1 bin taps} {
    set s [expr {int(round($bin / $h))}]
    if {$s < 1 || abs($s * $h - $bin) > 1e-3 * $bin} { fail "bin $bin s is not a whole number of steps $h s" }
    if {$i0 - $taps * $s < 0} { fail "the kernel reaches [expr {$taps * $bin}] s back, before the record's start" }
    set rows {}
    for {set i $i0} {$i <= $i1} {incr i} {
        set r {}
        for {set k 0} {$k < $taps} {incr k} {
            set a [lindex $x [expr {$i - $k * $s}]]
            set b [lindex $x [expr {$i - ($k + 1) * $s}]]
            lappend r [expr {($a - $b) / $bin}]
        }
        lappend rows $r
    }
    return $rows
}

# zout T VPA IA Q T0 T1 BIN TAPS ?STRIDE? -> dict v0 r0 kernel rms: VPA = v0 - r0 IA - sum_k kernel_k
# slope_k(Q), least squares over every STRIDE-th sample of [T0, T1]. IA is the amplifier's output
# current and Q the part of it that the switcher's current forces (IA less the load's share). The
# kernel acts on Q, not on IA, so that the model has no loop through its own output: a kernel fitted
# on IA and closed through the load can diverge outside the fit's small signal. kernel_k is in H
# (V per A/s), r0 in ohm.
proc kvfit::zout {t vpa ia q t0 t1 bin taps {stride 1}} {
    lassign [uniform_window $t $t0 $t1] h i0 i1
    set krows [kernel_rows $q $h $i0 $i1 $bin $taps]
    set rows {}; set y {}
    for {set i $i0} {$i <= $i1} {incr i $stride} {
        lappend rows [list 1.0 [lindex $ia $i] {*}[lindex $krows [expr {$i - $i0}]]]
        lappend y [lindex $vpa $i]
    }
    set c [lstsq $rows $y]
    return [dict create v0 [lindex $c 0] r0 [expr {-[lindex $c 1]}] \
        kernel [lmap x [lrange $c 2 end] {expr {-$x}}] rms [residual_rms $rows $y $c]]
}

# feedthrough T VPA VSW T0 T1 BIN TAPS -> dict v0 kernel rms: VPA = v0 + sum_k kernel_k *
# slope_k(VSW). kernel_k is in s (V per V/s).
proc kvfit::feedthrough {t vpa vsw t0 t1 bin taps} {
    lassign [uniform_window $t $t0 $t1] h i0 i1
    set krows [kernel_rows $vsw $h $i0 $i1 $bin $taps]
    set rows {}; set y {}
    for {set i $i0} {$i <= $i1} {incr i} {
        lappend rows [list 1.0 {*}[lindex $krows [expr {$i - $i0}]]]
        lappend y [lindex $vpa $i]
    }
    set c [lstsq $rows $y]
    return [dict create v0 [lindex $c 0] kernel [lrange $c 1 end] rms [residual_rms $rows $y $c]]
}

proc kvfit::residual_rms {rows y c} {
    set s 0.0
    foreach r $rows yv $y {
        set f 0.0
        foreach x $r ci $c { set f [expr {$f + $x * $ci}] }
        set s [expr {$s + ($f - $yv) ** 2}]
    }
    return [expr {sqrt($s / [llength $y])}]
}

# line X Y -> {slope intercept} by least squares
proc kvfit::line {x y} {
    set rows {}
    foreach xi $x { lappend rows [list $xi 1.0] }
    return [lstsq $rows $y]
}

# ---- INTEGRATOR -----------------------------------------------------------------------------------
# rc_branch F ZRE ZIM -> dict rz ci cp: the node's impedance Z = 1 / (s C_p + 1 / (R_z + 1/(s C_I)))
# fitted at every frequency of the sweep. The admittance less s C_p must be a series R C, so C_p
# is the value that makes R_z most nearly the same at every frequency; it is found on a grid and
# refined by a golden search, then R_z and C_I are the means of the series branch's values.
proc kvfit::rc_branch {f zre zim} {
    if {[llength $f] < 3 || [llength $f] != [llength $zre] || [llength $f] != [llength $zim]} {
        fail "rc_branch needs three or more frequencies with their impedance"
    }
    set ymax 0.0
    foreach fi $f re $zre im $zim {
        number $fi frequency; number $re "real part"; number $im "imaginary part"
        if {$fi <= 0} { fail "frequency $fi is not positive" }
        set m2 [expr {$re * $re + $im * $im}]
        if {$m2 == 0.0} { fail "zero impedance at $fi Hz" }
        set w [expr {2.0 * acos(-1) * $fi}]
        set c [expr {-$im / $m2 / $w}]
        if {$c > $ymax} { set ymax $c }
    }
    # the spread has more than one dip, so a grid finds the deepest before a golden search
    set best 1; set sbest Inf
    for {set i 1} {$i < 400} {incr i} {
        set sp [rc_spread $f $zre $zim [expr {$ymax * $i / 400.0}]]
        if {$sp < $sbest} { set sbest $sp; set best $i }
    }
    set lo [expr {$ymax * ($best - 1) / 400.0}]; set hi [expr {$ymax * ($best + 1) / 400.0}]
    set g [expr {(sqrt(5.0) - 1.0) / 2.0}]
    for {set it 0} {$it < 60} {incr it} {
        set a [expr {$hi - $g * ($hi - $lo)}]
        set b [expr {$lo + $g * ($hi - $lo)}]
        if {[rc_spread $f $zre $zim $a] < [rc_spread $f $zre $zim $b]} { set hi $b } else { set lo $a }
    }
    set cp [expr {($lo + $hi) / 2.0}]
    lassign [rc_series $f $zre $zim $cp] rz ci
    if {$ci == 0.0} { fail "no frequency where C_I's reactance exceeds 3 R_z" }
    if {$rz <= 0 || $ci <= 0 || $cp <= 0} { fail "no series R C fits (R_z $rz, C_I $ci, C_p $cp)" }
    return [dict create rz $rz ci $ci cp $cp]
}

proc kvfit::rc_series {f zre zim cp} {
    set rs {}; set cs {}
    foreach fi $f re $zre im $zim {
        set w [expr {2.0 * acos(-1) * $fi}]
        set m2 [expr {$re * $re + $im * $im}]
        set yr [expr {$re / $m2}]
        set yi [expr {-$im / $m2 - $w * $cp}]
        set d [expr {$yr * $yr + $yi * $yi}]
        lappend rs [expr {$yr / $d}]
        set xi [expr {-$yi / $d}]
        lappend cs [expr {$xi < 0 ? -1.0 / ($w * $xi) : 1e30}]
    }
    set n [llength $rs]
    set r 0.0; foreach x $rs { set r [expr {$r + $x / $n}] }
    # C_I from the frequencies where its reactance dominates R_z
    set c 0.0; set k 0
    foreach x $cs fi $f {
        if {1.0 / (2.0 * acos(-1) * $fi * $x) > 3.0 * abs($r)} { set c [expr {$c + $x}]; incr k }
    }
    return [list $r [expr {$k ? $c / $k : 0.0}] $rs]
}

proc kvfit::rc_spread {f zre zim cp} {
    set rs [lindex [rc_series $f $zre $zim $cp] 2]
    set n [llength $rs]
    set r 0.0; foreach x $rs { set r [expr {$r + $x / $n}] }
    set s 0.0
    foreach x $rs { set s [expr {$s + ($x - $r) ** 2}] }
    return [expr {$s / ($n * $r * $r)}]
}

# ---- RAMP AND COMPARATOR -----------------------------------------------------------------------------
# ramp T RAMP CLK VDD T0 T1 -> dict bottom slope start vpp: over each whole period in [T0, T1]
# (CLK rise to CLK rise at half supply) the bottom (least value), the top (greatest) and the
# rise's slope, fitted over its middle half after the bottom; start is the time from the CLK rise to where that
# line leaves the bottom. The values are the periods' means.
proc kvfit::ramp {t ramp clk vdd t0 t1} {
    set ups [kvmeas::crossings $t $clk [expr {$vdd / 2.0}] up $t0 $t1]
    if {[llength $ups] < 2} { fail "fewer than two CLK rises in $t0..$t1" }
    set sb 0.0; set st 0.0; set ss 0.0; set s0 0.0; set n 0
    foreach ta [lrange $ups 0 end-1] tb [lrange $ups 1 end] {
        lassign [kvmeas::extremes $t $ramp $ta $tb] bot top
        if {$top - $bot < 0.05} { fail "the ramp swings [expr {$top - $bot}] V in a period: not running" }
        lassign [kvmeas::window $t $ramp $ta $tb] wt wv
        set tbot [lindex $wt [lsearch -exact -real $wv $bot]]
        set xs {}; set ys {}
        foreach ti $wt vi $wv {
            if {$ti > $tbot && $vi > $bot + 0.25 * ($top - $bot) && $vi < $bot + 0.75 * ($top - $bot)
                    && $ti < $ta + 0.9 * ($tb - $ta)} {
                lappend xs [expr {$ti - $ta}]; lappend ys $vi
            }
        }
        if {[llength $xs] < 4} { fail "too few points on the ramp's rise" }
        lassign [line $xs $ys] slope icpt
        if {$slope <= 0} { fail "the ramp falls ($slope V/s) over its middle" }
        set sb [expr {$sb + $bot}]; set st [expr {$st + $top}]
        set ss [expr {$ss + $slope}]; set s0 [expr {$s0 + ($bot - $icpt) / $slope}]
        incr n
    }
    set bottom [expr {$sb / $n}]
    return [dict create bottom $bottom slope [expr {$ss / $n}] start [expr {$s0 / $n}] \
        vpp [expr {$st / $n - $bottom}]]
}

# cmp_delays T RAMP VC PWM VDD T0 T1 -> dict fall rise: the mean time from RAMP crossing VC
# upward to PWM falling through half supply, and from RAMP falling below VC (the reset) to PWM
# rising, over the crossings in [T0, T1]
proc kvfit::cmp_delays {t ramp vc pwm vdd t0 t1} {
    set diff {}
    foreach r $ramp v $vc { lappend diff [expr {$r - $v}] }
    set half [expr {$vdd / 2.0}]
    set out {}
    foreach {name rdir pdir} {fall up down rise down up} {
        set xs [kvmeas::crossings $t $diff 0.0 $rdir $t0 $t1]
        if {[llength $xs] < 1} { fail "RAMP never crosses VC $rdir in $t0..$t1" }
        set s 0.0; set n 0
        foreach x $xs {
            set p [kvmeas::crossings $t $pwm $half $pdir $x [expr {$x + 20e-9}]]
            if {[llength $p] == 0} { fail "PWM does not go $pdir within 20 ns of RAMP crossing VC at $x s" }
            set s [expr {$s + [lindex $p 0] - $x}]; incr n
        }
        dict set out $name [expr {$s / $n}]
    }
    return $out
}

# ---- POWER STAGE ------------------------------------------------------------------------------------
# switch T VSW PWM ISW VDD T0 T1 -> dict ron_hs ron_ls diode lsoff hsoff dead_rise dead_fall with the
# load current ISW flowing out of VSW. Levels: VSW's medians while high, low and in a dead time
# (below -0.3 V). Times from PWM's half-supply crossing: VSW falling through -0.3 V (the low side
# opens and the diode takes the current), VSW rising through half supply (the high side closes),
# VSW falling through half supply (the high side opens), VSW rising through -0.3 V (the low side).
proc kvfit::switch {t vsw pwm isw vdd t0 t1} {
    if {$isw <= 0} { fail "switch needs a load current out of VSW ($isw A)" }
    set half [expr {$vdd / 2.0}]
    set hi {}; set lo {}; set dio {}
    foreach ti $t v $vsw {
        if {$ti < $t0 || $ti > $t1} continue
        if {$v > 0.8 * $vdd} { lappend hi $v } elseif {$v > -0.15 && $v < 0.2 * $vdd} { lappend lo $v } elseif {$v < -0.3} { lappend dio $v }
    }
    foreach {name l} [list high $hi low $lo diode $dio] {
        if {[llength $l] < 5} { fail "VSW spends too little time $name in $t0..$t1" }
    }
    set out [dict create ron_hs [expr {($vdd - [median $hi]) / $isw}] \
        ron_ls [expr {-[median $lo] / $isw}] diode [expr {-[median $dio]}]]
    set ups [kvmeas::crossings $t $pwm $half up $t0 $t1]
    set downs [kvmeas::crossings $t $pwm $half down $t0 $t1]
    if {[llength $ups] < 1 || [llength $downs] < 1} { fail "PWM does not switch in $t0..$t1" }
    foreach key {lsoff hson hsoff lson} { set acc($key) 0.0 }
    foreach x $ups {
        set a [first_crossing $t $vsw -0.3 down $x]
        set b [first_crossing $t $vsw $half up $x]
        set acc(lsoff) [expr {$acc(lsoff) + $a - $x}]
        set acc(hson) [expr {$acc(hson) + $b - $x}]
    }
    foreach x $downs {
        set a [first_crossing $t $vsw $half down $x]
        set b [first_crossing $t $vsw -0.3 up $x]
        set acc(hsoff) [expr {$acc(hsoff) + $a - $x}]
        set acc(lson) [expr {$acc(lson) + $b - $x}]
    }
    set nu [llength $ups]; set nd [llength $downs]
    dict set out lsoff [expr {$acc(lsoff) / $nu}]
    dict set out hsoff [expr {$acc(hsoff) / $nd}]
    dict set out dead_rise [expr {($acc(hson) - $acc(lsoff)) / $nu}]
    dict set out dead_fall [expr {($acc(lson) - $acc(hsoff)) / $nd}]
    foreach key {dead_rise dead_fall} {
        if {[dict get $out $key] <= 0} { fail "$key [dict get $out $key] s is not positive" }
    }
    return $out
}

proc kvfit::first_crossing {t v level dir from} {
    set x [kvmeas::crossings $t $v $level $dir $from [expr {$from + 20e-9}]]
    if {[llength $x] == 0} { fail "VSW does not cross $level V going $dir within 20 ns of $from s" }
    return [lindex $x 0]
}

proc kvfit::median {l} {
    set s [lsort -real $l]
    return [lindex $s [expr {[llength $s] / 2}]]
}

# energy T IVDDP VSW ISW VDD TCK T0 T1 -> the driver's energy a switching period: the supply's
# energy less what the load current ISW draws through the closed high side (VSW above half
# supply), over [T0, T1]. IVDDP is the supply's current out of its + terminal (negative when
# delivering, as ngspice gives it).
proc kvfit::energy {t ivddp vsw isw vdd tck t0 t1} {
    set periods [expr {($t1 - $t0) / $tck}]
    if {abs($periods - round($periods)) > 1e-6 || $periods < 1} {
        fail "the window $t0..$t1 is not a whole number of periods of $tck s"
    }
    set isup [expr {-[kvmeas::mean $t $ivddp $t0 $t1]}]
    set on {}
    foreach v $vsw { lappend on [expr {$v > $vdd / 2.0 ? 1.0 : 0.0}] }
    set share [kvmeas::mean $t $on $t0 $t1]
    return [expr {$vdd * ($isup - $isw * $share) * $tck}]
}

# ---- MODEL AGAINST TRANSISTORS ---------------------------------------------------------------------
# err_pct MODEL TRANSISTORS -> |MODEL - TRANSISTORS| / TRANSISTORS in %
proc kvfit::err_pct {model transistors} {
    number $model "the model's figure"; number $transistors "the transistors' figure"
    if {$transistors <= 0} { fail "the transistors' figure $transistors is not positive" }
    return [expr {100.0 * abs($model - $transistors) / $transistors}]
}
