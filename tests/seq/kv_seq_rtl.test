# tcltest: the sequencer's RTL through its self-checking Icarus bench (tests/seq/tb_kv_seq.sv):
# reset from unknown flops (any X at an output fails), wake-up timing, power-down by zc and by
# timeout, aborted wake-ups, clock gating. Needs iverilog and vvp; a missing tool is a failure.
package require tcltest 2
namespace import ::tcltest::*
set root [file normalize [file dirname [info script]]/../..]

test seq-rtl-1 {the Icarus bench of kv_seq passes} -body {
    set dir [file join $root build seq]
    file mkdir $dir
    exec iverilog -g2012 -o $dir/tb_kv_seq $root/tests/seq/tb_kv_seq.sv $root/rtl/kv_seq.sv 2>@1
    set out [exec vvp -n $dir/tb_kv_seq]
    list [regexp -line {^PASS kv_seq$} $out] [regexp {FAIL} $out]
} -result {1 0}

cleanupTests
