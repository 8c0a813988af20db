# tcltest cases for scripts/kvmeas.tcl, on the tables in tests/cases/ (written by
# tests/cases/make_cases.tcl). Expected figures are worked out from the cases' definitions.
package require tcltest 2
namespace import ::tcltest::*
set root [file normalize [file dirname [info script]]/..]
source $root/scripts/kvmeas.tcl
proc case {name} { return [kvmeas::read_table $::root/tests/cases/$name] }
proc near {a b tol} { expr {abs($a - $b) <= $tol} }
customMatch near {apply {{e a} {expr {abs($e - $a) <= 1e-3 * max(abs($e), 1e-12)}}}}

test ripple-1 {peak to peak of a 10 mV triangle in its window} -body {
    set c [case ripple_window.txt]
    set t [kvmeas::column $c time]; set v [kvmeas::column $c v(vpa)]
    expr {[kvmeas::pp $t $v 0.5e-6 1.5e-6] * 1e3}
} -match near -result 10.0
test ripple-2 {the step after the window is not in it, and the mean is the centre} -body {
    set c [case ripple_window.txt]
    set t [kvmeas::column $c time]; set v [kvmeas::column $c v(vpa)]
    kvmeas::mean $t $v 0.5e-6 1.5e-6
} -match near -result 0.9
test ripple-3 {the window with the step reads 2 mV more} -body {
    set c [case ripple_window.txt]
    set t [kvmeas::column $c time]; set v [kvmeas::column $c v(vpa)]
    expr {[kvmeas::pp $t $v 1.0e-6 2.0e-6] * 1e3}
} -match near -result 12.0
test ripple-4 {a window past the record's end is refused} -body {
    set c [case ripple_window.txt]
    kvmeas::pp [kvmeas::column $c time] [kvmeas::column $c v(vpa)] 1.5e-6 2.5e-6
} -returnCodes error -match glob -result {*outside the record*}

test fourier-1 {gain of 45 mV over 50 mV at 5 MHz, uneven steps, a harmonic rejected} -body {
    set c [case fourier_gain.txt]
    set t [kvmeas::column $c time]
    kvmeas::gain_db $t [kvmeas::column $c v(env)] [kvmeas::column $c v(vpa)] 5e6 0.2e-6 4
} -match near -result [expr {20 * log10(0.9)}]
test fourier-2 {phase lag of 0.3 rad} -body {
    set c [case fourier_gain.txt]
    set t [kvmeas::column $c time]
    set pi [lindex [kvmeas::fourier $t [kvmeas::column $c v(env)] 5e6 0.2e-6 4] 1]
    set po [lindex [kvmeas::fourier $t [kvmeas::column $c v(vpa)] 5e6 0.2e-6 4] 1]
    expr {$pi - $po}
} -match near -result 0.3
test fourier-3 {a part cycle is refused} -body {
    set c [case fourier_gain.txt]
    kvmeas::fourier [kvmeas::column $c time] [kvmeas::column $c v(vpa)] 5e6 0.2e-6 2.5
} -returnCodes error -match glob -result {*whole number of cycles*}

test settle-1 {a 200 ns first-order step settles within 20 mV in 680 ns} -body {
    set c [case settle_step.txt]
    expr {[kvmeas::settle_time [kvmeas::column $c time] [kvmeas::column $c v(vpa)] 0.9 0.02 1e-6] * 1e9}
} -match near -result 680.2 -constraints {} -setup {} -cleanup {}
test settle-2 {a record that ends outside the band is refused} -body {
    set c [case unsettled.txt]
    kvmeas::settle_time [kvmeas::column $c time] [kvmeas::column $c v(vpa)] 0.9 0.02 0
} -returnCodes error -match glob -result {*ends outside*}

test table-1 {a row with a missing field is refused} -body {
    case bad_row.txt
} -returnCodes error -match glob -result {*2 fields, header has 3*}
test table-2 {a nan is refused} -body {
    case nan_value.txt
} -returnCodes error -match glob -result {*not a number*}
test table-4 {a table with no header of names is refused} -body {
    case no_header.txt
} -returnCodes error -match glob -result {*not vector names*}
test table-3 {an unknown vector is refused} -body {
    kvmeas::column [case ripple_window.txt] v(nothere)
} -returnCodes error -match glob -result {*no vector*}

test swings-1 {three full rises counted, the ring inside the band ignored} -body {
    kvmeas::swings {0 1 2 3 4 5 6 7 8 9} {0 1.8 1.0 1.8 0 1.8 0 0.2 1.8 1.8} 0.45 1.35 0 9
} -result 3
test swings-2 {levels out of order are refused} -body {
    kvmeas::swings {0 1} {0 1} 1.35 0.45 0 1
} -returnCodes error -match glob -result {*not in order*}
test crossings-1 {rising and falling crossings interpolated, in both orders of the levels} -body {
    list [kvmeas::crossings {0 1 2 3} {0 1 0 1} 0.25 up] [kvmeas::crossings {0 1 2 3} {0 1 0 1} 0.75 down]
} -result {{0.25 2.25} 1.25}

# GARBLED INPUTS
test table-5 {a vector written twice is refused, not interleaved} -body {
    case dup_column.txt
} -returnCodes error -match glob -result {*names 'v(vpa)' twice}
test table-6 {names that differ only in case are the same vector} -body {
    case dup_column_case.txt
} -returnCodes error -match glob -result {*names 'V(VPA)' twice}
test table-7 {a row with a field too many is refused} -body {
    case extra_field.txt
} -returnCodes error -match glob -result {*row 4: 3 fields, header has 2}
test table-8 {a cell Tcl would read as hexadecimal is not a number} -body {
    case hex_cell.txt
} -returnCodes error -match glob -result {*'0x10' is not a number}
test window-1 {an empty window is refused} -body {
    set c [case ripple_window.txt]
    kvmeas::mean [kvmeas::column $c time] [kvmeas::column $c v(vpa)] 1e-6 1e-6
} -returnCodes error -match glob -result {*empty window*}
test swings-3 {a window past the record's end is refused, not counted as no swing} -body {
    kvmeas::swings {0 1 2 3} {0 1.8 0 1.8} 0.45 1.35 5 9
} -returnCodes error -match glob -result {*outside the record*}
test swings-4 {an empty window is refused} -body {
    kvmeas::swings {0 1 2 3} {0 1.8 0 1.8} 0.45 1.35 2 2
} -returnCodes error -match glob -result {*empty window*}
test crossings-2 {a window that starts past the record's end is refused, not an empty list} -body {
    kvmeas::crossings {0 1 2 3} {0 1 0 1} 0.5 up 5 9
} -returnCodes error -match glob -result {*starts outside the record*}
test crossings-3 {a window that starts before the record is refused} -body {
    kvmeas::crossings {0 1 2 3} {0 1 0 1} 0.5 up -1 2
} -returnCodes error -match glob -result {*starts outside the record*}
test crossings-4 {a reversed window is refused} -body {
    kvmeas::crossings {0 1 2 3} {0 1 0 1} 0.5 up 2 1
} -returnCodes error -match glob -result {*empty window*}
test crossings-5 {a window whose end runs past the record searches the record} -body {
    kvmeas::crossings {0 1 2 3} {0 1 0 1} 0.5 up 1 9
} -result 2.5
test settle-3 {a signal that never left the band is refused, not settled in 0 s} -body {
    set c [case settle_step.txt]
    kvmeas::settle_time [kvmeas::column $c time] [kvmeas::column $c v(vpa)] 0.9 0.02 3e-6
} -returnCodes error -match glob -result {*never left 0.9 +- 0.02*}
test settle-4 {a start before the record is refused} -body {
    kvmeas::settle_time {0 1 2 3} {0 1 1 1} 1 0.1 -1
} -returnCodes error -match glob -result {*before the record's start*}
test fourier-4 {a constant input has no tone: refused, not 0 dB} -body {
    set c [case fourier_gain.txt]
    set t [kvmeas::column $c time]
    kvmeas::gain_db $t [lmap x $t {expr {0.9}}] [lmap x $t {expr {0.9}}] 5e6 0.2e-6 4
} -returnCodes error -match glob -result {*no input tone at 5e+06 Hz*}
test fourier-5 {an input of 1 mV pp pseudo-random steps has no tone: under a quarter of its swing} -body {
    set c [case fourier_gain.txt]
    set t [kvmeas::column $c time]
    set x 12345
    set vin [lmap ti $t {
        set x [expr {(1103515245 * $x + 12345) % 2147483648}]
        expr {0.9 + 1e-3 * ($x / 2147483648.0 - 0.5)}
    }]
    kvmeas::gain_db $t $vin [kvmeas::column $c v(vpa)] 5e6 0.2e-6 4
} -returnCodes error -match glob -result {*no input tone at 5e+06 Hz*}
test fourier-6 {an output with no component at all is refused, not -Inf dB} -body {
    set c [case fourier_gain.txt]
    set t [kvmeas::column $c time]
    kvmeas::gain_db $t [kvmeas::column $c v(env)] [lmap x $t {expr {0.0}}] 5e6 0.2e-6 4
} -returnCodes error -match glob -result {*no output component*}

cleanupTests
