# tcltest for the figure reader of scripts/seq_tb.tcl
package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [info script]] ../../scripts/seq_tb.tcl]

test figures-1 {each figure read once, as printed} {
    figures "FAIL at 1.0 ns: x\nchecks = 172\nfailures = 3\n" {checks failures}
} {checks 172 failures 3}

test figures-2 {a figure printed twice is an error} -body {
    figures "failures = 0\nfailures = 2\n" {failures}
} -returnCodes error -result {the bench printed 'failures = N' 2 times, not once}

test figures-3 {a missing figure is an error, not a zero} -body {
    figures "checks = 10\n" {checks failures}
} -returnCodes error -result {the bench printed 'failures = N' 0 times, not once}

test figures-4 {a garbled value is not read} -body {
    figures "failures = x1\n" {failures}
} -returnCodes error -match glob -result {*0 times*}

test figures-5 {a name inside a longer one is not taken} -body {
    figures "unknown_outputs_total = 5\n" {unknown_outputs}
} -returnCodes error -match glob -result {*0 times*}

cleanupTests
