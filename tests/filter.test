package require tcltest
namespace import ::tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]
foreach library {toml ngspice size filter project} {
    source [file join $root lib $library.tcl]
}

# Hand calculation: 1 kohm and 1 pF in both sections give time constants of
# (3 +- sqrt 5) / 2 ns, so poles at 60.8 and 416.7 MHz.
test filter-poles-against-hand {} {
    lmap pole [filter::poles 1e3 1e-12 1e3 1e-12] {format %.1f [expr {$pole / 1e6}]}
} {60.8 416.7}

test filter-poles-garbled {} {
    catch {filter::poles 1e3 0 1e3 1e-12}
} 1

# the first section is the mixer load, the caps split at the largest side
test filter-netlist {} {
    set spec [project::spec $root]
    set kit [size::kit [file join [ngspice::kit_folder] models]]
    set sizes [dict create mixer [dict create load 416.667]]
    set filter [filter::design $spec $sizes $kit]
    set text [filter::netlist $filter test]
    list [regexp -all {\mrppd\M} $text] [regexp -all {cap_cmim} $text] \
        [expr {[lindex [dict get $filter first] 1] <= [dict get $spec filter cap_side_max_um]}]
} {4 6 1}

tcltest::cleanupTests
