#!/usr/bin/env tclsh
# Post step of the law bench, on LOG or $SIGNOFF_DIR/run.log

set root [file dirname [file dirname [file normalize [info script]]]]
foreach library {toml ngspice project dsp} {
    source [file join $root lib $library.tcl]
}

proc law {root log} {
    set spec [project::spec $root]
    set low [dict get $spec signal law_low_v]
    set high [dict get $spec signal law_high_v]
    set scale [dict get $spec signal law_scale_v]

    # readings less the zero reading, by amplitude
    set amplitudes {}
    set readings {}
    dict for {name value} [ngspice::results $log -may_fail zero_v] {
        if {[regexp {^signal_([0-9]+)uv$} $name -> microvolts]} {
            lappend amplitudes [expr {$microvolts * 1e-6}]
            lappend readings $value
        }
    }

    foreach needed [concat $scale [list $low $high]] {
        set found 0
        foreach amplitude $amplitudes {
            if {abs($amplitude - $needed) < 1e-9} {
                set found 1
            }
        }
        if {!$found} {
            error "$log: no reading at [format %g [expr {$needed * 1e3}]] mV"
        }
    }

    set exponent [dsp::law_fit $amplitudes $readings $low $high]
    set deviation [dsp::law_deviation $amplitudes $readings $scale $high]
    return [list $exponent $deviation]
}

if {[llength $argv] > 1} {
    puts stderr "usage: tclsh benches/law.tcl ?LOG?"
    exit 2
}
set log [lindex $argv 0]
if {[catch {
    set log [project::run_log $log]
    law $root $log
} result]} {
    puts stderr "law: $result"
    exit 1
}
lassign $result exponent deviation
puts "law_exponent = [format %.6g $exponent]"
puts "law_deviation_pct = [format %.6g $deviation]"
