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

cleanupTests
