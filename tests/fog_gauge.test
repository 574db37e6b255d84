package require tcltest
namespace import ::tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]
set tool [file join $root bin fog-gauge]
set cases [file join $root tests cases]

proc run {args} {
    global tool
    set status [catch {exec tclsh $tool {*}$args 2>@1} output]
    list $status $output
}

test help-lists-commands {} {
    lassign [run --help] status output
    list $status [lmap command {devices ft size sim} {regexp -line "^\\s+$command\\s" $output}]
} {0 {1 1 1 1}}

test sim-unknown-corner {} {
    lassign [run sim mixer_core no_such_corner] status output
    list $status [string match "*no corner named no_such_corner*" $output]
} {1 1}

test sim-missing-bench {} {
    lassign [run sim no_such_bench typical] status output
    list $status [string match "*no_such_bench.sp: file not found*" $output]
} {1 1}

test devices-groups-repeats {} {
    lassign [run devices [file join $root netlist mixer_core.spice] mixer_core] status output
    list $status [llength [split $output \n]] [regexp -line {^npn13g2\s+4\s+quad_ep rfp rf_ep vss} $output]
} {0 8 1}

test devices-missing-netlist {} {
    lassign [run devices [file join $cases missing.spice] mixer_core] status output
    list $status [string match "*file not found*" $output]
} {1 1}

test devices-garbled-netlist {} {
    lassign [run devices [file join $cases garbled.spice] core] status output
    list $status [string match "fog-gauge devices: netlist *" $output]
} {1 1}

test unknown-command {} {
    lindex [run bogus] 0
} 1

test wrong-argument-count {} {
    lindex [run devices] 0
} 1

tcltest::cleanupTests
