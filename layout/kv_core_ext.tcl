# Capacitance-only extraction of kv_core for the whole-loop benches, run in build/layout. Parallel
# fingers are merged into one instance each (ext2spice merge aggressive): the output arrays'
# 2000 fingers as separate BSIM4 instances made every whole-loop run several times slower.
crashbackups stop
drc off
gds read kv_core.gds
load kv_core
# flattened first: extracted cell by cell, the isolated p-wells of the device subcells kept bodies
# of their own that never joined their sources
flatten kv_core_flat
load kv_core_flat
select top cell
expand
extract do local
extract no resistance
extract do aliases
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge aggressive
ext2spice -o kv_core_ext.spice

# the subcircuit line with kv_core's ports, in the schematic's order
set f [open kv_core_ext.spice]; set text [read $f]; close $f
regsub -line {^\.subckt kv_core_flat.*$} $text {.subckt kv_core VDDA VSSA ENV VPA ISNS IB_OTA IB_BUF IB_SNS LA_EN OTAO BUFI FL MI MIK SDP SDPI SDN SDNI} text

# A merged transistor draws its mismatch once, from the kit's sigma over sqrt(l*w*mult): mult is
# set to the finger count, so that the draw has the spread of the fingers' sum, as the schematic's
# nf devices have (with mult=1 the merged pairs read sqrt(M) times their mismatch).
set lines {}
foreach line [split $text \n] {
    if {[regexp {^X\S+ .* sky130_fd_pr__[np]fet\S* .* M=(\d+)\s*$} $line -> m] && $m > 1} {
        append line " mult=$m"
    }
    lappend lines $line
}
set text [join $lines \n]

# ext2spice writes no sa, sb or sd, which leaves the stress model off. The output fingers, replicas
# and sensors get the drawn values that their schematics carry, found by model, w, l and the drain
# net that the layout labels, from the layout script's record of every finger.
source [file join [file dirname [info script]] kv_procs.tcl]
source kv_core_fingers.tcl
set groups [lod_groups $fingers]
set lines {}
set used {}
foreach line [split $text \n] {
    if {[regexp {^X\S+ (\S+) \S+ (\S+) \S+ (sky130_fd_pr__\S+) .* w=(\S+) l=(\S+)} $line -> dn sn model w l]} {
        set hit {}
        set same 0
        dict for {key v} $groups {
            if {[dict get $v model] ne $model || abs($w - [dict get $v w]) > 1e-3 || abs($l - [dict get $v l]) > 1e-3} continue
            set same 1
            if {[lindex $key 1] in [list $dn $sn]} {set hit $key}
        }
        if {$same && $hit eq ""} {error "kv_core_ext: no drawn stress for $line"}
        if {$hit ne ""} {
            append line " sa=[dict get $groups $hit sa] sb=[dict get $groups $hit sb] sd=[dict get $groups $hit sd]"
            lappend used $hit
        }
    }
    lappend lines $line
}
dict for {key v} $groups {
    if {$key ni $used} {error "kv_core_ext: no device for the fingers of $key"}
}
set text [join $lines \n]
set f [open kv_core_ext.spice w]; puts -nonewline $f $text; close $f
puts "kv_core_ext: written"
quit -noprompt
