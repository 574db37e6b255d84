#!/usr/bin/env tclsh
# Post step of the settling benches, on LOG or $SIGNOFF_DIR/run.log

set root [file dirname [file dirname [file normalize [info script]]]]
foreach library {toml ngspice project dsp settling} {
    source [file join $root lib $library.tcl]
}

if {[llength $argv] > 1} {
    puts stderr "usage: tclsh benches/settling.tcl ?LOG?"
    exit 2
}
set log [lindex $argv 0]
if {[catch {
    set log [project::run_log $log]
    set figures [ngspice::results $log -may_fail zero_v]
    list [settling::lengths $figures [dict get [project::spec $root] signal settling_tolerance]] [settling::line_moves $figures]
} result]} {
    puts stderr "settling: $result"
    exit 1
}
lassign $result nodes lines
foreach row $nodes {
    lassign $row node length settled
    puts "settle_${node}_ns = $length"
    puts "settle_${node}_settled = $settled"
}
foreach row $lines {
    lassign $row line microvolts
    puts "settle_${line}_move_uv = [format %.4g $microvolts]"
}
