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

# the first section is the mixer load in rsil, the series resistor is rppd,
# and the caps split at the largest side; the buffer's input pair is all of
# the second section's capacitance
test filter-netlist {} {
    set spec [project::spec $root]
    set kit [size::kit [file join [ngspice::kit_folder] models]]
    set sizes [dict create mixer [dict create load 416.667 tail 1.2e-3]]
    set filter [filter::design $spec $sizes $kit]
    set text [filter::netlist $filter test]
    list [regexp -all {\mrsil\M} $text] [regexp -all {\mrppd\M} $text] [regexp -all {cap_cmim} $text] \
        [expr {[lindex [dict get $filter first] 1] <= [dict get $spec filter cap_side_max_um]}]
} {2 2 4 1}

# By hand, with the kit's 7.0 ohm a square, 4.5 ohm um a head and 0.01 um
# of widening: a 416.667 ohm load 2 um wide is (416.667 - 4.5) x 2.01 / 7.0
# = 118.35 um long, and at 125 C its 0.6 mA drop is 0.250 V x (1 + 0.0031 x
# 98) = 326 mV.
test filter-load-by-hand {} {
    set kit [size::kit [file join [ngspice::kit_folder] models]]
    set spec [dict replace [project::spec $root] filter [dict replace [dict get [project::spec $root] filter] load_width_um 2.0]]
    set filter [filter::design $spec [dict create mixer [dict create load 416.667 tail 1.2e-3]] $kit]
    set step [lindex [dict get $filter steps] 0]
    list [dict get $filter load] [string match "*326 mV at 125 C*" [lindex $step 4]]
} {{2.0 118.35} 1}

# With 1 pF of input the second section needs 0.796 ns / 209 ohm - 1 pF =
# 2.8 pF more, three cmim of at most 30 um a side
test filter-second-cmim {} {
    set spec [project::spec $root]
    set kit [size::kit [file join [ngspice::kit_folder] models]]
    set table [dict replace $spec filter [dict replace [dict get $spec filter] buffer_input_f 1e-12]]
    set filter [filter::design $table [dict create mixer [dict create load 416.667 tail 1.2e-3]] $kit]
    lindex [dict get $filter second] 0
} 3

tcltest::cleanupTests
