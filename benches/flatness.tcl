#!/usr/bin/env tclsh
# Post step of a band bench: flatness of the figures PREFIX_<f>ghz over the
# flatness frequencies of the design table.
#
#     tclsh benches/flatness.tcl PREFIX FIGURE ?LOG?
#
# LOG is $SIGNOFF_DIR/run.log unless given. A missing frequency, an ngspice
# error in the log or a value that is not positive ends with exit status 1.

set root [file dirname [file dirname [file normalize [info script]]]]
foreach library {toml ngspice project dsp} {
    source [file join $root lib $library.tcl]
}

proc flatness {root prefix log} {
    set figures [ngspice::results $log]
    set values {}
    foreach hz [dict get [project::spec $root] band flatness_hz] {
        set name [string tolower ${prefix}_[format %g [expr {$hz / 1e9}]]ghz]
        if {![dict exists $figures $name]} {
            error "$log: no figure $name"
        }
        lappend values [dict get $figures $name]
    }
    return [dsp::flatness_db $values]
}

lassign $argv prefix figure log
if {[llength $argv] < 2 || [llength $argv] > 3} {
    puts stderr "usage: tclsh benches/flatness.tcl PREFIX FIGURE ?LOG?"
    exit 2
}
if {[catch {
    if {$log eq ""} {
        set log [file join [project::signoff_dir LOG] run.log]
    }
    flatness $root $prefix $log
} result]} {
    puts stderr "flatness: $result"
    exit 1
}
puts "$figure = [format %.6g $result]"
