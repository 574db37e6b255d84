package require tcltest
namespace import ::tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]
foreach library {toml ngspice project} {
    source [file join $root lib $library.tcl]
}

set typical {name typical process tt vdd 3.3 temp 27}

proc bench {name deck netlists} {
    global root typical
    set folder [file join $root build test-benches $name]
    file delete -force $folder
    set deck [project::bench_deck $deck [ngspice::corner_header $typical] $netlists $root]
    return [ngspice::run $folder $deck]
}

# The input capacitance bench on ideal capacitors: 20 fF to ground and 5 fF
# across, so 20 + 2 x 5 = 30 fF a side at the LO bases, and 10 fF at the RF
# bases.
test core-input-against-hand {} {
    set figures [bench core_input [file join $root benches mixer_core_input.sp] \
        [list [file join $root tests cases mixer_core_caps.spice]]]
    list [format %.2f [dict get $figures lo_input_ff]] [format %.2f [dict get $figures rf_input_ff]]
} {30.00 10.00}

# The band bench's copy product at 4 GHz, from the fundamental of a 40 mV
# transient, against an AC run of the same schematic at typical. A factor
# of 2, a lost cosine or a swapped copy would show far outside 2 %.
test copy-product-against-ac {} {
    set netlists [list [file join $root netlist splitter.spice]]
    set band [bench splitter_band [file join $root benches splitter_band.sp] $netlists]
    set small [bench splitter_ac [file join $root tests cases splitter_ac.sp] $netlists]
    set ratio [expr {[dict get $band copy_product_4ghz] / [dict get $small ac_copy_product]}]
    expr {abs($ratio - 1) < 0.02}
} 1

tcltest::cleanupTests
