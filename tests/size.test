package require tcltest
namespace import ::tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]
foreach library {netlist toml ngspice ft size project} {
    source [file join $root lib $library.tcl]
}

set corners [project::corners [project::limits $root]]
set spec [project::spec $root]
set curves [ft::read_csv [file join $root char npn13g2_ft.csv]]
set kit [size::kit [file join [ngspice::kit_folder] models]]

proc sized {args} {
    global corners spec curves kit
    set table $spec
    foreach {path value} $args {
        dict set table {*}$path $value
    }
    size::design $corners $table $curves $kit
}

proc failure {script} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error"
    }
    return $message
}

# the committed table

test design-counts {} {
    set sizes [sized]
    list [dict get $sizes mixer quad] [dict get $sizes mixer lower] \
        [dict get $sizes splitter lo_instances] [dict get $sizes splitter rf_instances]
} {2 4 2 4}

test design-resistors {} {
    set sizes [sized]
    lassign [dict get $sizes mixer degeneration] width length
    list [format %.0f [size::resistor_ohms $kit $width $length]] [format %.0f [dict get $sizes mixer load]]
} {184 417}

test design-netlist-reads-back {} {
    set sizes [sized]
    set path [file join $root build test-size mixer_core.spice]
    project::write $path [size::mixer_netlist $sizes {le 0.9u we 0.07u} test]
    set devices [netlist::devices [netlist::read_subckt $path mixer_core]]
    lmap device $devices {dict get $device count}
} {2 2 2 2 4 4 1 1}

# rule 1: the fT floor, just past the lowest device and just under it
test floor-just-met {} {
    dict get [sized {hbt ft_floor_hz} 76e9] mixer quad
} 2

test floor-just-missed {} {
    string match "rule 1: the splitter RF pair runs at*under the floor of 77 GHz" [failure {sized {hbt ft_floor_hz} 77e9}]
} 1

test floor-at-unit-current {} {
    string match "rule 1: fT at the unit current*" [failure {sized {hbt ft_floor_hz} 200e9}]
} 1

test fraction-below-sweep {} {
    string match "rule 1: ft: the sweep starts above*" [failure {sized {hbt ft_fraction} 0.01}]
} 1

# rule 3: a copy gain that needs negative degeneration, with room in the
# swing so that the mismatch budget does not stop it first
test lo-gain-too-high {} {
    string match "rule 3: a LO copy gain*" [failure {sized {mixer quad_drive} 6.0 {mixer output_swing_v} 10.0}]
} 1

# mismatch budget: the quad count steps up just past the swing it fills
test swing-just-met {} {
    dict get [sized {mixer output_swing_v} 0.0783] mixer quad
} 2

# four quad instances would run at 75 uA each, below the fT floor
test swing-just-missed {} {
    string match "rule 1: the quad runs at 75.0 uA an instance*" [failure {sized {mixer output_swing_v} 0.0781}]
} 1

test swing-out-of-reach {} {
    string match "mismatch budget:*" [failure {sized {hbt offset_sigmas} 1000}]
} 1

# rule 9: the LO zero cap at the committed ratio, at the smallest side the
# generator draws, and just under it
test zero-sides {} {
    set sizes [sized]
    list [dict get $sizes splitter lo_zero] [dict get $sizes splitter rf_zero]
} {2.03 9.14}

test zero-just-met {} {
    dict get [sized {splitter lo_zero_ratio} 1.39] splitter lo_zero
} 2

test zero-just-missed {} {
    failure {sized {splitter lo_zero_ratio} 1.395}
} {rule 9: the LO zero needs 6.27 fF, a cap_cmim of 1.99 um, under the smallest side of 2 um}

# a wider RF collector load pulls the RF zero down, so the cap grows
test zero-follows-wiring {} {
    set narrow [dict get [sized {splitter rf_wiring_f} 5e-15] splitter rf_zero]
    set wide [dict get [sized {splitter rf_wiring_f} 25e-15] splitter rf_zero]
    expr {$wide > $narrow}
} 1

test zero-garbled-ratio {} {
    failure {sized {splitter rf_zero_ratio} 0.7x}
} {design table: splitter.rf_zero_ratio is not a number: 0.7x}

test zero-missing-wiring {} {
    set table $spec
    dict unset table splitter lo_wiring_f
    failure {size::design $corners $table $curves $kit}
} {design table: splitter.lo_wiring_f is missing}

# cap_cmim: the side for a capacitance, the kit files, and the equation
# against the kit model in ngspice
test cmim-round-trip {} {
    set cmim [dict get $kit cmim]
    size::cmim_side $cmim [size::cmim_farads $cmim 9.43] 0.01
} 9.43

test cmim-kit-missing {} {
    failure {size::cmim_kit /nonexistent/models}
} {/nonexistent/models/cornerCAP.lib: file not found or not readable}

test cmim-against-simulation {} {
    set folder [file join $root build test-size cmim]
    file delete -force $folder
    set deck "cap_cmim at 1 GHz\n[ngspice::corner_header {name typical process tt vdd 3.3 temp 27}]"
    append deck "vtest a 0 dc 0 ac 1\nxc a 0 cap_cmim w=9.43u l=9.43u\n.control\nac lin 1 1e9 1e9\n"
    append deck "let c = -imag(i(vtest)) / (2 * pi * 1e9)\necho \"c = \$&c\"\n.endc\n.end\n"
    set simulated [dict get [ngspice::run $folder $deck] c]
    set equation [size::cmim_farads [dict get $kit cmim] 9.43]
    list [expr {abs($simulated / $equation - 1) < 0.01}] [format %.1f [expr {$equation * 1e15}]]
} {1 134.9}

test splitter-netlist-reads-back {} {
    set sizes [sized]
    set path [file join $root build test-size splitter.spice]
    project::write $path [size::splitter_netlist $sizes {le 0.9u we 0.07u} test]
    set devices [netlist::devices [netlist::read_subckt $path splitter]]
    lmap device [lrange $devices end-3 end] {list [dict get $device model] [dict get $device nodes]}
} {{cap_cmim {tail_lo lo_e1}} {cap_cmim {tail_lo lo_e2}} {cap_cmim {tail_rf rf_e1}} {cap_cmim {tail_rf rf_e2}}}

# table entries
test missing-entry {} {
    failure {size::design $corners [dict remove $spec mixer] $curves $kit}
} {design table: mixer.quad_drive is missing}

test garbled-entry {} {
    failure {sized {mixer tail_a} 0.8mA}
} {design table: mixer.tail_a is not a number: 0.8mA}

test negative-entry {} {
    failure {sized {splitter lo_tail_a} -1e-3}
} {design table: splitter.lo_tail_a must be positive, got -0.001}

test no-curve-for-corner {} {
    failure {size::design $corners $spec [dict remove $curves {wcs 125.0}] $kit}
} {rule 1: no fT curve for HBT corner wcs at 125.0 C}

# rppd: the length for a resistance, and the kit files
test rppd-round-trip {} {
    set length [size::resistor_length $kit 333.3 2.0 0.01]
    list $length [expr {abs([size::resistor_ohms $kit 2.0 $length] - 333.3) < 1.5}]
} {2.3 1}

test rppd-below-heads {} {
    string match "an rppd of 1.0 um width cannot be as low as*" [failure {size::resistor_length $kit 60 1.0 0.01}]
} 1

test rppd-kit-missing {} {
    failure {size::rppd_kit /nonexistent/models}
} {/nonexistent/models/cornerRES.lib: file not found or not readable}

# the rppd equation against the kit model in ngspice, at one size
test rppd-against-simulation {} {
    set folder [file join $root build test-size rppd]
    file delete -force $folder
    set deck "rppd resistance at 1 mA\n[ngspice::corner_header {name typical process tt vdd 3.3 temp 27}]"
    append deck "itest 0 a dc 1m\nxr a 0 0 rppd w=2u l=2.3u\n.op\n.control\nrun\nlet r = v(a) / 1m\necho \"r = \$&r\"\n.endc\n.end\n"
    set simulated [dict get [ngspice::run $folder $deck] r]
    set equation [size::resistor_ohms $kit 2.0 2.3]
    list [expr {abs($simulated / $equation - 1) < 0.01}] [format %.0f $equation]
} {1 333}

# rsil: the kit's figures, a model that the kit does not have, and the
# equation and the drop's temperature coefficient against ngspice at 27 and
# 125 C
test rsil-kit {} {
    dict get $kit rsil
} {model rsil rsh 7.0 head 4.5 widening 0.01 tc1 3100e-6}

test resistor-kit-unknown-model {} {
    failure {size::resistor_kit [file join [ngspice::kit_folder] models] nokit}
} "[file join [ngspice::kit_folder] models cornerRES.lib]: no rsh_nokit in section res_typ"

test rsil-below-heads {} {
    string match "an rsil of 2.0 um width cannot be as low as*" [failure {size::resistor_length [dict get $kit rsil] 4 2.0 0.01}]
} 1

test rsil-against-simulation {} {
    set rsil [dict get $kit rsil]
    set figures {}
    foreach temp {27 125} {
        set folder [file join $root build test-size rsil_$temp]
        file delete -force $folder
        set deck "rsil resistance at 1 mA\n[ngspice::corner_header [list name typical process tt vdd 3.3 temp $temp]]"
        append deck "itest 0 a dc 1m\nxr a 0 0 rsil w=2u l=118.35u\n.op\n.control\nrun\nlet r = v(a) / 1m\necho \"r = \$&r\"\n.endc\n.end\n"
        lappend figures [dict get [ngspice::run $folder $deck] r]
    }
    lassign $figures cool hot
    set equation [size::resistor_ohms $rsil 2.0 118.35]
    set warming [expr {1.0 + [dict get $rsil tc1] * 98.0}]
    list [expr {abs($cool / $equation - 1) < 0.01}] [expr {abs($hot / $cool / $warming - 1) < 0.01}] [format %.0f $equation]
} {1 1 417}

# rule 4 on the simulated law: the coldest corner, given in either order
test law-coldest-rising {} {
    lindex [size::law_check {{typical 27 0.9 1.2} {fast_cold -40 0.99 1.4}} 1.0] 0
} fast_cold

test law-coldest-falling {} {
    lindex [size::law_check {{fast_cold -40 0.99 1.4} {typical 27 0.9 1.2}} 1.0] 0
} fast_cold

test law-just-past-budget {} {
    failure {size::law_check {{typical 27 0.5 1.2} {fast_cold -40 1.01 1.4}} 1.0}
} {rule 4: the law deviates by 1.010 % at fast_cold, over 1 %}

test law-warm-corner-not-held {} {
    lindex [size::law_check {{slow_hot 125 1.5 1.1} {fast_cold -40 0.4 1.4}} 1.0] 0
} fast_cold

test law-no-figures {} {
    failure {size::law_check {} 1.0}
} {rule 4: no law figures}

tcltest::cleanupTests
