#!/usr/bin/env tclsh
# Post step of the law bench: the fitted exponent and the deviation from
# the fitted square law at the top of the law range.
#
#     tclsh benches/law.tcl ?LOG?
#
# The bench prints signal_<A>uv, the reading at amplitude A (in uV) less the
# zero reading. LOG is $SIGNOFF_DIR/run.log unless given. A missing figure,
# an ngspice error or a reading that is not positive ends with exit status 1.

set root [file dirname [file dirname [file normalize [info script]]]]
foreach library {toml ngspice project dsp} {
    source [file join $root lib $library.tcl]
}

proc law {root log} {
    set spec [project::spec $root]
    set low [dict get $spec signal law_low_v]
    set high [dict get $spec signal law_high_v]
    set figures [ngspice::results $log -may_fail zero_v]
    set points {}
    dict for {name value} $figures {
        if {[regexp {^signal_([0-9]+)uv$} $name -> microvolts]} {
            lappend points [list [expr {$microvolts * 1e-6}] $value]
        }
    }
    set points [lsort -real -index 0 $points]
    foreach needed [list $low $high] {
        set found 0
        foreach point $points {
            if {abs([lindex $point 0] - $needed) < 1e-9} {
                set found 1
            }
        }
        if {!$found} {
            error "$log: no reading at [format %g [expr {$needed * 1e3}]] mV"
        }
    }
    dsp::law_fit [lmap point $points {lindex $point 0}] [lmap point $points {lindex $point 1}] $low $high
}

if {[llength $argv] > 1} {
    puts stderr "usage: tclsh benches/law.tcl ?LOG?"
    exit 2
}
set log [lindex $argv 0]
if {[catch {
    if {$log eq ""} {
        set log [file join [project::signoff_dir LOG] run.log]
    }
    law $root $log
} result]} {
    puts stderr "law: $result"
    exit 1
}
puts "law_exponent = [format %.6g [dict get $result exponent]]"
puts "law_deviation_pct = [format %.6g [dict get $result deviation_pct]]"
