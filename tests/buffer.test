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

# 127 units in eight devices of summed effective width, one loss off each
# finger: 1, 2, 4, 8 and 16 in the binary groups and 32 in each segment,
# and no m= on any line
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
            set fingers [dict get $instance params ng]
            lappend counts [expr {([dict get $instance params w] * 1e6 - $fingers * $loss) / ($unit - $loss)}]
        }
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    list [lsort -integer [lmap count $counts {expr {round($count)}}]] [format %.1f [tcl::mathop::+ {*}$counts]] [regexp -nocase {\sm\s*=} $text] [lrange [dict get $cell ports] 0 9]
} {{1 2 4 8 16 32 32 32} 127.0 0 {vdd vss en tail_buf inp inn drvp drvn outp outn}}

# No finger of a trim unit or of the reference is wider than the design
# table's 32 um, and each takes as few fingers as that allows: the 32-unit
# segments four, the 16-unit group and the reference two.
test netlist-trim-fingers {} {
    set design [buffer::design $spec $kit]
    set path [file join $root build test-buffer buffer.spice]
    project::write $path [buffer::netlist $design test]
    set result {}
    foreach instance [dict get [netlist::read_subckt $path buffer] instances] {
        if {[regexp {^x([uv][0-9]+|tn)$} [dict get $instance name]]} {
            set params [dict get $instance params]
            set finger [expr {[dict get $params w] * 1e6 / [dict get $params ng]}]
            lappend result [list [dict get $instance name] [expr {int([dict get $params ng])}] [expr {$finger <= 32.0}]]
        }
    }
    set result
} {{xtn 2 1} {xu0 1 1} {xu1 1 1} {xu2 1 1} {xu3 1 1} {xu4 2 1} {xv1 4 1} {xv2 4 1} {xv3 4 1}}

# A finger just inside the widest stays one; just past it takes two, each
# keeping the effective width with a loss of its own.
proc trim_line_params {effective} {
    set design [dict create trim_width_loss 0.285 trim_finger_max 32.0]
    set line [buffer::trim_line xq {d g vss vss} $design $effective 40]
    regexp {w=([0-9.]+)u l=40u ng=([0-9]+)$} $line -> width fingers
    list $width $fingers
}
test trim-line-just-inside {} {
    trim_line_params 31.715
} {32 1}
test trim-line-just-past {} {
    trim_line_params 31.72
} {32.29 2}

test design-missing-finger-max {} {
    set broken [dict remove [dict get $spec buffer] trim_finger_max_um]
    list [catch {buffer::design [dict replace $spec buffer $broken] $kit} message] $message
} {1 {design table: buffer.trim_finger_max_um is missing}}

test design-finger-max-under-loss {} {
    set table [dict replace $spec buffer [dict replace [dict get $spec buffer] trim_finger_max_um 0.2]]
    list [catch {buffer::design $table $kit} message] $message
} {1 {design table: buffer.trim_finger_max_um must exceed buffer.trim_width_loss_um}}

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
