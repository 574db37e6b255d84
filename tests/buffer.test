package require tcltest
namespace import ::tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]
foreach library {toml ngspice netlist size bias filter buffer project} {
    source [file join $root lib $library.tcl]
}

set spec [project::spec $root]
set kit [size::kit [file join [ngspice::kit_folder] models]]

# segments on for TRIM<6:4>, where a segment conducts when every gate of
# one of its paths is high
proc segments_on {value} {
    set high {}
    foreach bit {4 5 6} {
        if {$value & (1 << ($bit - 4))} {
            lappend high trim$bit
        }
    }
    set on {}
    for {set segment 1} {$segment <= 7} {incr segment} {
        foreach path [buffer::segment_paths $segment] {
            if {[llength [lmap gate $path {expr {$gate in $high ? $gate : [continue]}}]] == [llength $path]} {
                lappend on $segment
                break
            }
        }
    }
    return $on
}

# thermometer: code v turns on segments 1 to v and no other
test segments-thermometer {} {
    lmap value {0 1 2 3 4 5 6 7} {segments_on $value}
} {{} 1 {1 2} {1 2 3} {1 2 3 4} {1 2 3 4 5} {1 2 3 4 5 6} {1 2 3 4 5 6 7}}

test segment-unknown {} {
    catch {buffer::segment_paths 8}
} 1

# 127 units: 1 + 2 + 4 + 8 binary and seven segments of 16, no m= on any line
test netlist-units {} {
    set path [file join $root build test-buffer buffer.spice]
    project::write $path [buffer::netlist [buffer::design $spec $kit] test]
    set cell [netlist::read_subckt $path buffer]
    set units 0
    foreach instance [dict get $cell instances] {
        if {[regexp {^x[uv][0-9]+_[0-9]+$} [dict get $instance name]]} {
            incr units
        }
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    list $units [regexp -nocase {\sm\s*=} $text] [lrange [dict get $cell ports] 0 9]
} {127 0 {vdd vss en tail_buf inp inn drvp drvn outp outn}}

# Output pole by hand: 1 / (2 pi 1 MHz (C_o + 1 pF)) for the drawn C_o
test pole-against-hand {} {
    set design [buffer::design $spec $kit]
    lassign [dict get $design pole] width length drawn
    set cap [size::cmim_farads [dict get $kit cmim] [dict get $design pole_cap]]
    set hand [expr {1.0 / (2.0 * acos(-1) * 1e6 * ($cap + 1e-12))}]
    expr {abs($drawn / $hand - 1) < 0.01}
} 1

test design-missing-entry {} {
    set broken [dict remove [dict get $spec buffer] trim_unit]
    set table [dict replace $spec buffer $broken]
    list [catch {buffer::design $table $kit} message] $message
} {1 {design table: buffer.trim_unit is missing}}

test design-garbled-size {} {
    set table [dict replace $spec buffer [dict replace [dict get $spec buffer] input {w 10 l 1u}]]
    catch {buffer::design $table $kit}
} 1

tcltest::cleanupTests
