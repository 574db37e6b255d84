package require tcltest
namespace import ::tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]
foreach library {toml ngspice project} {
    source [file join $root lib $library.tcl]
}

# The noise study's filter and integration, with the core taken out: the two
# 625 ohm loads alone must give sqrt(2 * 4kTR * pi/4 * f_pole) at 27 C.
test noise-loads-against-hand {} {
    set folder [file join $root build test-study noise]
    file delete -force $folder
    set header [ngspice::corner_header {name typical process tt vdd 3.3 temp 27}]
    set deck [project::bench_deck [file join $root tests cases noise_loads.sp] $header {} $root]
    set simulated [dict get [ngspice::run $folder $deck] output_noise_uv]
    set hand [expr {1e6 * sqrt(2 * 4 * 1.380649e-23 * 300.15 * 625 * acos(-1) / 4 * 200e6)}]
    list [format %.1f $hand] [expr {abs($simulated / $hand - 1) < 0.02}]
} {57.1 1}

test bench-deck-missing {} {
    catch {project::bench_deck [file join $root tests cases no_such_bench.sp] "" {} $root} message
    string match "*no_such_bench.sp: file not found or not readable" $message
} 1

tcltest::cleanupTests
