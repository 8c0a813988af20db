#!/usr/bin/env tclsh

# REPORT PARSERS

proc read_report {path} {
    if {![file isfile $path]} { error "missing report $path" }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# The detailed router's DRC report: one record per violation; an empty report is a clean route.
proc drc_violations {path} {
    set count 0
    set boxes 0
    foreach line [split [read_report $path] \n] {
        set line [string trim $line]
        if {$line eq "" || [string match "srcs:*" $line]} continue
        if {[regexp {^violation type: \S} $line]} {
            incr count
        } elseif {[regexp {^bbox = \(.*\) on Layer \S+$} $line]} {
            incr boxes
        } else {
            error "$path: unparsed line \"$line\""
        }
    }
    if {$boxes != $count} { error "$path: $count violations with $boxes boxes" }
    return $count
}

# check_antennas' report lists the violating nets only; a net counts once, however many pins.
proc antenna_violations {path} {
    set nets {}
    set net ""
    foreach line [split [read_report $path] \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        if {[regexp {^Net: (\S+)$} $line -> net]} continue
        if {$net eq "" || ![regexp {^(Pin: |Layer: |.* ratio: )} $line]} {
            error "$path: unparsed line \"$line\""
        }
        if {[string match *VIOLATED* $line]} { dict set nets $net 1 }
    }
    return [dict size $nets]
}

# The route step's log: the final DRC count and the final antenna check's violating nets.
proc route_log_counts {path} {
    set text [read_report $path]
    set drc [regexp -all -inline {DRT-0199\]\s+Number of violations = (\d+)\.} $text]
    set antenna [regexp -all -inline {ANT-0002\] Found (\d+) net violations\.} $text]
    if {$drc eq "" || $antenna eq ""} { error "$path: no final DRC or antenna count" }
    return [dict create drc [lindex $drc end] antenna [lindex $antenna end]]
}

# One corner's timing log (time_corner below): worst setup and hold slack, and the sanity counts.
proc corner_figures {path} {
    set text [read_report $path]
    set figures {}
    foreach {key pattern} {
        setup {^worst slack max (\S+)$}
        hold {^worst slack min (\S+)$}
        registers {^registers (\d+) clocked \d+$}
        clocked {^registers \d+ clocked (\d+)$}
        unrouted {^unrouted nets (\d+)$}
    } {
        set found [regexp -all -line -inline $pattern $text]
        if {[llength $found] != 2} { error "$path: expected one line for $key" }
        set value [lindex $found 1]
        if {![regexp {^-?\d+(\.\d+)?$} $value]} { error "$path: $key is \"$value\", not a number" }
        dict set figures $key $value
    }
    if {[dict get $figures registers] == 0} { error "$path: no registers" }
    if {[dict get $figures clocked] != [dict get $figures registers]} {
        error "$path: [dict get $figures clocked] of [dict get $figures registers] registers are clocked"
    }
    return $figures
}

# The worst of setup and hold over the corners' figures.
proc worst_slack {corners} {
    set slacks {}
    foreach figures $corners { lappend slacks [dict get $figures setup] [dict get $figures hold] }
    return [tcl::mathfunc::min {*}$slacks]
}

# TIMING OF ONE CORNER (inside openroad)

# Signal nets with two or more pins and no wire: the count behind the flow's own design_is_routed.
proc unrouted_nets {} {
    set count 0
    foreach net [[ord::get_db_block] getNets] {
        if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} continue
        if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
        if {[$net getWire] eq "NULL"} { incr count }
    }
    if {($count == 0) != [design_is_routed]} { error "design_is_routed disagrees with $count unrouted nets" }
    return $count
}

proc time_corner {liberty odb spef sdc} {
    read_liberty $liberty
    read_db $odb
    read_sdc $sdc
    set_propagated_clock [all_clocks]
    read_spef $spef
    # the sign-off derate, whatever the SDC holds
    set_timing_derate -early 0.95
    set_timing_derate -late 1.05

    puts "registers [llength [all_registers]] clocked [llength [all_registers -clock [all_clocks]]]"
    puts "unrouted nets [unrouted_nets]"
    report_worst_slack -max -digits 4
    report_worst_slack -min -digits 4
    check_setup -verbose
    report_parasitic_annotation -report_unannotated
    report_checks -path_delay max -format full_clock_expanded -digits 3
    report_checks -path_delay min -format full_clock_expanded -digits 3
    report_clock_skew -digits 3
}

# tests and timing sessions take the procs only
if {[info exists ::flow_library]} return

# RUN

# Runs a command with its output in a log; returns its children's CPU seconds (the shell's times).
proc run_logged {log args} {
    set script {"$@" > "$LOG" 2>&1; rc=$?; times; exit $rc}
    set ::env(LOG) $log
    if {[catch {exec -ignorestderr sh -c $script sh {*}$args} times]} {
        puts stderr "seq_flow: [lindex $args 0] failed, see $log"
        if {[file isfile $log]} { puts stderr [join [lrange [split [read_report $log] \n] end-25 end] \n] }
        exit 1
    }
    set cpu 0.0
    foreach {match minutes seconds} [regexp -all -inline {(\d+)m([\d.]+)s} [lindex [split $times \n] end]] {
        set cpu [expr {$cpu + 60 * $minutes + $seconds}]
    }
    return $cpu
}

if {[catch {
    foreach name {FLOW_HOME PDK_ROOT} {
        if {![info exists env($name)]} { error "$name is not set" }
    }
    set root [file normalize [file join [file dirname [info script]] ..]]
    # signoff's bench runs it in $SIGNOFF_DIR, `make flow` in build/seq_flow
    set work [file normalize [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "$root/build/seq_flow"}]]
    set orfs $work/orfs
    file delete -force $orfs
    file mkdir $orfs
    # Yosys's abc writes its scratch files under TMPDIR
    set env(TMPDIR) /tmp
    set start [clock milliseconds]

    # One thread: CI runs the flow beside ngspice on 8 cores.
    set cpu [run_logged $work/flow.log make -C $env(FLOW_HOME) DESIGN_CONFIG=$root/flow/config.mk \
        FLOW_HOME=$env(FLOW_HOME) WORK_HOME=$orfs NUM_CORES=1 finish]

    set results $orfs/results/sky130hd/kv_seq/base
    set libraries $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
    set corners {}
    foreach {corner liberty} {slow ss_100C_1v60 fast ff_n40C_1v95} {
        set session $work/sta_$corner.tcl
        set channel [open $session w]
        puts $channel [list set ::flow_library 1]
        puts $channel [list source $root/flow/seq_flow.tcl]
        puts $channel [list time_corner $libraries/sky130_fd_sc_hd__$liberty.lib $results/6_final.odb \
            $results/6_final.spef $root/flow/kv_seq.sdc]
        close $channel
        file delete $work/sta_$corner.log
        set cpu [expr {$cpu + [run_logged $work/sta_$corner.log openroad -no_init -threads 1 -exit $session]}]
        set figures [corner_figures $work/sta_$corner.log]
        lappend corners $figures
        puts [format "%s (%s): setup slack %.3f ns, hold slack %.3f ns" $corner $liberty \
            [dict get $figures setup] [dict get $figures hold]]
    }

    # Violations: the detailed router's DRC count at its last iteration, the violating nets of the
    # final antenna check (the report and the log must agree on both), and signal nets left without
    # a wire in 6_final.odb (the flow stops on any, so its logs carry no count).
    set reports $orfs/reports/sky130hd/kv_seq/base
    set logged [route_log_counts $orfs/logs/sky130hd/kv_seq/base/5_2_route.log]
    set drc [drc_violations $reports/5_route_drc.rpt]
    set antenna [antenna_violations $reports/drt_antennas.log]
    if {$drc != [dict get $logged drc] || $antenna != [dict get $logged antenna]} {
        error "route reports ($drc DRC, $antenna antenna) and log ([dict get $logged drc], [dict get $logged antenna]) disagree"
    }
    set unrouted [dict get [lindex $corners 0] unrouted]
    puts "routing: $drc DRC, $antenna antenna, $unrouted unrouted"
    puts [format "flow and timing: wall %.0f s, CPU %.0f s" [expr {([clock milliseconds] - $start) / 1000.0}] $cpu]

    puts [format "worst_slack_ns = %.4f" [worst_slack $corners]]
    puts "violations = [expr {$drc + $antenna + $unrouted}]"
} message]} {
    puts stderr "seq_flow: $message"
    exit 1
}
