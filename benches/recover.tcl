#!/usr/bin/env tclsh
# Post step of the recover benches: tclsh benches/recover.tcl all|gain ?LOG?

set root [file dirname [file dirname [file normalize [info script]]]]
foreach library {toml ngspice project dsp adc recover} {
    source [file join $root lib $library.tcl]
}

if {[llength $argv] < 1 || [llength $argv] > 2 || [lindex $argv 0] ni {all gain}} {
    puts stderr "usage: tclsh benches/recover.tcl all|gain ?LOG?"
    exit 2
}
lassign $argv mode log
if {[catch {
    set log [project::run_log $log]
    set spec [project::spec $root]
    set steps [recover::steps [ngspice::results $log -may_fail zero_v]]
    recover::figures $steps [recover::config $spec] $mode [dict get $spec adc]
} figures]} {
    puts stderr "recover: $figures"
    exit 1
}

# an undefined figure prints as nan, its reason on the line above
foreach figure $figures {
    lassign $figure name value note
    if {$note ne ""} {
        puts "recover: $name $note"
    }
    if {$value eq "nan"} {
        puts "$name = nan"
    } else {
        puts "$name = [format %.6g $value]"
    }
}
