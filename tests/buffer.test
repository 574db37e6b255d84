package require tcltest
namespace import ::tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]
foreach library {toml ngspice netlist size bias filter buffer project} {
    source [file join $root lib $library.tcl]
}

set spec [project::spec $root]
set kit [size::kit [file join [ngspice::kit_folder] models]]

# segments on for TRIM<6:5>, where a segment conducts when every gate of
# one of its paths is high
proc segments_on {value} {
    set high {}
    foreach bit {5 6} {
        if {$value & (1 << ($bit - 5))} {
            lappend high trim$bit
        }
    }
    set on {}
    foreach segment {1 2 3} {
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
    lmap value {0 1 2 3} {segments_on $value}
} {{} 1 {1 2} {1 2 3}}

test segment-unknown {} {
    catch {buffer::segment_paths 4}
} 1

# 127 units in eight devices of summed effective width: 1, 2, 4, 8 and 16
# in the binary groups and 32 in each segment, and no m= on any line
test netlist-units {} {
    set design [buffer::design $spec $kit]
    set path [file join $root build test-buffer buffer.spice]
    project::write $path [buffer::netlist $design test]
    set cell [netlist::read_subckt $path buffer]
    set unit [dict get $design trim_unit w]
    set loss [dict get $design trim_width_loss]
    set counts {}
    foreach instance [dict get $cell instances] {
        if {[regexp {^x[uv][0-9]+$} [dict get $instance name]]} {
            lappend counts [expr {([dict get $instance params w] * 1e6 - $loss) / ($unit - $loss)}]
        }
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    list [lsort -integer [lmap count $counts {expr {round($count)}}]] [format %.1f [tcl::mathop::+ {*}$counts]] [regexp -nocase {\sm\s*=} $text] [lrange [dict get $cell ports] 0 9]
} {{1 2 4 8 16 32 32 32} 127.0 0 {vdd vss en tail_buf inp inn drvp drvn outp outn}}

# every resistor that carries the signal's DC current is rsil
test signal-resistors-rsil {} {
    set cell [netlist::read_subckt [file join $root netlist buffer.spice] buffer]
    set models {}
    foreach instance [dict get $cell instances] {
        if {[regexp {^x(rs1|r1|rs2|r2|r4|rx)[pn]?(_[0-9]+)?$} [dict get $instance name]]} {
            dict set models [dict get $instance model] 1
        }
    }
    dict keys $models
} rsil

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
