package require tcltest
namespace import ::tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]
foreach library {netlist toml ngspice ft size project bias} {
    source [file join $root lib $library.tcl]
}

set corners [project::corners [project::limits $root]]
set spec [project::spec $root]
set kit [size::kit [file join [ngspice::kit_folder] models]]
set sizes [size::design $corners $spec [ft::read_csv [file join $root char npn13g2_ft.csv]] $kit]

proc failure {script} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error"
    }
    return $message
}

proc biased {args} {
    global corners spec sizes kit root
    set table $spec
    foreach {path value} $args {
        dict set table {*}$path $value
    }
    bias::design $corners $table $sizes $kit [file join $root build test-bias runs]
}

proc rounded {values} {
    lmap value $values {format %.4f $value}
}

# the line fit: a line that the form can draw exactly comes back exactly
set vdds {3.3 2.97 3.63}
set ratios {1.0 1.286 0.878}
test fit-exact {} {
    set targets [lmap v $vdds r $ratios {expr {0.9 * $v - 0.16 * $r}}]
    rounded [bias::line_fit $vdds $ratios $targets]
} {0.9000 0.1600 0.0000}

# VDD - 0.5 V cannot be drawn exactly: the errors at the three corners
# are equal in size, and moving the slope or the drop either way makes the
# worst one larger
proc errors {slope drop targets} {
    global vdds ratios
    lmap v $vdds r $ratios t $targets {expr {abs($slope * $v - $drop * $r - $t)}}
}
test fit-equal-errors {} {
    set targets [lmap v $vdds {expr {$v - 0.5}}]
    lassign [bias::line_fit $vdds $ratios $targets] slope drop worst
    rounded [concat [errors $slope $drop $targets] $worst]
} [rounded [lrepeat 4 [lindex [bias::line_fit {3.3 2.97 3.63} {1.0 1.286 0.878} {2.8 2.47 3.13}] 2]]]

test fit-is-least {} {
    set targets [lmap v $vdds {expr {$v - 0.5}}]
    lassign [bias::line_fit $vdds $ratios $targets] slope drop worst
    set worse 0
    foreach {ds dd} {1e-3 0 -1e-3 0 0 1e-3 0 -1e-3} {
        set moved [tcl::mathfunc::max {*}[errors [expr {$slope + $ds}] [expr {$drop + $dd}] $targets]]
        incr worse [expr {$moved > $worst}]
    }
    set worse
} 4

# the corners in another order give the same line
test fit-order {} {
    set targets [lmap v $vdds {expr {$v - 0.6}}]
    set forward [rounded [bias::line_fit $vdds $ratios $targets]]
    set backward [rounded [bias::line_fit [lreverse $vdds] [lreverse $ratios] [lreverse $targets]]]
    expr {$forward eq $backward}
} 1

test fit-same-corners {} {
    failure {bias::line_fit {3.3 3.3 3.3} {1 1 1} {2.8 2.8 2.8}}
} {rule 7: the corners do not pin the line fit down}

test fit-two-corners {} {
    failure {bias::line_fit {3.3 2.97} {1 1.286} {2.8 2.47}}
} {rule 7: the line fit needs three corners}

# a divider: slope just under one is drawn, one and above are refused
test divider-drawn {} {
    rounded [bias::divider vcm 0.9 0.15 25e-6]
} [rounded [list [expr {6000 / 0.9}] [expr {6000 / 0.1}]]]

test divider-slope-one {} {
    failure {bias::divider vcm 1.0 0.15 25e-6}
} {rule 7: the vcm line needs a slope of 1.0000 and a drop of 0.150 V, which a divider and a sink cannot give}

test divider-no-drop {} {
    failure {bias::divider quad 0.9 -0.01 25e-6}
} {rule 7: the quad line needs a slope of 0.9000 and a drop of -0.010 V, which a divider and a sink cannot give}

# resistor segments just past the longest length and just under it
test segments-one {} {
    bias::segments $kit 7210 1.0 0.01 27.7
} {1 27.63}

test segments-two {} {
    lindex [bias::segments $kit 7210 1.0 0.01 27.6] 0
} 2

# tail units: the LO tail of 0.6 mA takes four units of 164 uA (9 % high),
# but four of 166 uA are 11 % high. The buffer's tail is set to 0.6 mA here
# too, so that it takes four units as well.
test tails-just-met {} {
    dict get [biased {bias tail_unit_a} 0.164e-3 {buffer buffer_tail_a} 0.6e-3] tails
} {lo 4 rf 6 mix 7 buf 4}

test tails-just-missed {} {
    failure {biased {bias tail_unit_a} 0.166e-3}
} {rule 7: the 0.6 mA tail is no whole number of 166 uA units within 10 %}

# a reference current that the resistor cannot give within its heads
test reference-out-of-reach {} {
    string match "rule 7: the reference at * ohm: an rppd of 1.0 um width cannot be as low as*" [failure {biased {bias reference_a} 1e-3}]
} 1

# the committed table: currents, counts and the split VCM capacitor
test design-committed {} {
    set bias [biased]
    list [dict get $bias tails] [dict get $bias copies] [dict get $bias vcm_cap] [dict get $bias lower_cap]
} {{lo 6 rf 10 mix 12 buf 2} 4 {2 25.77} {1 25.77}}

# a capacitor just under the generator's 30 um stays whole, just over it
# splits
test cap-whole {} {
    dict get [biased {bias vcm_cap_f} 2.7e-12] vcm_cap
} {2 29.95}

test cap-split {} {
    dict get [biased {bias vcm_cap_f} 2.8e-12] vcm_cap
} {3 24.89}

# table entries
test mos-garbled {} {
    failure {biased {bias startup} {w 1um l 1u}}
} {design table: bias.startup w must be a positive size in um such as 2u, got 1um}

test mos-no-length {} {
    failure {biased {bias startup} {w 1u}}
} {design table: bias.startup needs w and l}

test mos-missing {} {
    set table $spec
    dict unset table bias diode
    failure {bias::design $corners $table $sizes $kit [file join $root build test-bias runs]}
} {design table: bias.diode is missing}

# the netlist reads back with every device the layout places
test netlist-reads-back {} {
    set path [file join $root build test-bias bias.spice]
    project::write $path [bias::netlist [biased] test]
    set cell [netlist::read_subckt $path bias]
    set models {}
    foreach instance [dict get $cell instances] {
        dict incr models [dict get $instance model]
    }
    list [dict get $cell ports] [lsort -stride 2 $models]
} {{vdd vss en tail_lo tail_rf tail_mix tail_buf vcm vquad vlower} {cap_cmim 4 rppd 22 sg13_hv_nmos 45 sg13_hv_pmos 11}}

# The bias bench on the ideal stand-in: tail currents come out positive in
# mA, line errors signed in mV, and 3.3 Mohm draws 1 uA at 3.3 V.
test bench-against-hand {} {
    set folder [file join $root build test-bias bench]
    file delete -force $folder
    set deck [project::bench_deck [file join $root benches bias.sp] \
        [ngspice::corner_header {name typical process tt vdd 3.3 temp 27}] \
        [list [file join $root tests cases bias_ideal.spice]] $root]
    set figures [ngspice::run $folder $deck]
    lmap name {tail_lo_ma tail_rf_ma tail_mix_ma vcm_error_mv quad_error_mv lower_error_mv supply_ma power_down_ua} {
        format %.3f [expr {round([dict get $figures $name] * 1000) / 1000.0}]
    }
} {0.600 1.000 1.200 10.000 -20.000 0.000 0.001 1.000}

tcltest::cleanupTests
