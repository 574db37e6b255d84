package require tcltest
namespace import ::tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root lib netlist.tcl]

proc near {value expected} {
    expr {abs($value - $expected) <= 1e-12 * abs($expected)}
}

proc failure {name cell} {
    if {![catch {netlist::read_subckt [file join $::cases $name] $cell} message]} {
        return "no error"
    }
    string map [list $::cases/ ""] $message
}

proc summary {devices} {
    lmap device $devices {list [dict get $device names] [dict get $device count]}
}

# mixer core
set core [netlist::read_subckt [file join $cases mixer_core_k4.spice] mixer_core]
set devices [netlist::devices $core]

test core-ports {} {
    dict get $core ports
} {outp outn lop lon rfp rfn tail vss}

test core-instances {} {
    llength [dict get $core instances]
} 26

test core-devices {} {
    lmap device $devices {list [dict get $device model] [dict get $device count]}
} {{npn13g2 4} {npn13g2 4} {npn13g2 4} {npn13g2 4} {npn13g2 4} {npn13g2 4} {rppd 1} {rppd 1}}

test core-resistors {} {
    lmap device [lrange $devices 6 7] {
        dict with device {list $nodes [near [dict get $params w] 4e-6] [near [dict get $params l] 2.8e-6]}
    }
} {{{rf_ep tail vss} 1 1} {{rf_en tail vss} 1 1}}

# syntax
set pair [netlist::read_subckt [file join $cases syntax.spice] PAIR]

test syntax-ports {continuation and upper case} {
    dict get $pair ports
} {inp inn out vss}

test syntax-names {other cells skipped} {
    lmap instance [dict get $pair instances] {dict get $instance name}
} {xq1 xq2 xre}

test syntax-continued {} {
    set instance [lindex [dict get $pair instances] 0]
    dict with instance {
        list $nodes $model [dict keys $params] [near [dict get $params we] 7e-8]
    }
} {{out inp e vss} npn13g2 {nx le we} 1}

test syntax-cases-agree {} {
    lassign [dict get $pair instances] first second
    expr {[dict get $first params] eq [dict get $second params]}
} 1

test syntax-comment-inside {} {
    set instance [lindex [dict get $pair instances] 2]
    dict with instance {list $nodes [near [dict get $params l] 2.8e-6]}
} {{e vss vss} 1}

# numbers
test number-suffixes {} {
    set result {}
    foreach {text expected} {
        2t 2e12  3g 3e9  5meg 5e6  1.5k 1500  2m 2e-3
        4u 4e-6  7n 7e-9  0.5p 5e-13  10f 1e-14
    } {
        lappend result $text [near [netlist::number deck.spice 1 $text] $expected]
    }
    set result
} {2t 1 3g 1 5meg 1 1.5k 1 2m 1 4u 1 7n 1 0.5p 1 10f 1}

test number-plain {} {
    lmap text {42 -3.5 +7 .25 1. 0} {netlist::number deck.spice 1 $text}
} {42.0 -3.5 7.0 0.25 1.0 0.0}

test number-exponents {} {
    lmap text {1e3 2.5e-6 1e+2 4e-3k} {netlist::number deck.spice 1 $text}
} {1000.0 2.5e-6 100.0 4.0}

test number-leading-zero {read as decimal, not octal} {
    lmap text {010 08 007k} {netlist::number deck.spice 1 $text}
} {10.0 8.0 7000.0}

test number-garbled {} {
    lmap text {4uu abc 1e 4x 1.2.3 {}} {
        catch {netlist::number deck.spice 12 $text} message
        set message
    }
} {{netlist deck.spice:12: not a number: 4uu} {netlist deck.spice:12: not a number: abc} {netlist deck.spice:12: not a number: 1e} {netlist deck.spice:12: not a number: 4x} {netlist deck.spice:12: not a number: 1.2.3} {netlist deck.spice:12: not a number: }}

test number-garbled-in-file {continued line keeps its first number} {
    failure garbled.spice core
} {netlist garbled.spice:3: not a number: 4uu}

# reader errors
test error-missing-file {} {
    failure absent.spice core
} {netlist absent.spice: file not found or not readable}

test error-no-cell {} {
    failure syntax.spice mixer_core
} {netlist syntax.spice: no subcircuit mixer_core}

test error-no-ends {} {
    failure no_ends.spice core
} {netlist no_ends.spice: subcircuit core has no .ends}

test error-no-ports {} {
    failure no_ports.spice core
} {netlist no_ports.spice: subcircuit core has no ports}

test error-twice {} {
    failure twice.spice core
} {netlist twice.spice:6: subcircuit core defined twice}

test error-resistor {} {
    failure resistor.spice core
} {netlist resistor.spice:4: unexpected line in core: r2 a b 200}

test error-capacitor {} {
    failure capacitor.spice core
} {netlist capacitor.spice:3: unexpected line in core: C1 a b 10f}

test error-other-cell {R line of a cell in the same file} {
    failure syntax.spice other
} {netlist syntax.spice:4: unexpected line in other: R1 a b 1k}

test error-parameter-first {} {
    failure param_first.spice core
} {netlist param_first.spice:3: parameter before the model name}

test error-empty-value {} {
    failure empty_value.spice core
} {netlist empty_value.spice:3: malformed parameter w=}

test error-empty-key {} {
    failure empty_key.spice core
} {netlist empty_key.spice:3: malformed parameter =4u}

test error-double-equals {} {
    failure double_equals.spice core
} {netlist double_equals.spice:3: malformed parameter w=4u=2u}

test error-multiplier {} {
    failure multiplier.spice core
} {netlist multiplier.spice:3: m= on an instance, repeat the instance instead}

test error-node-after {} {
    failure node_after.spice core
} {netlist node_after.spice:3: node after the parameters}

test error-orphan {} {
    failure orphan.spice core
} {netlist orphan.spice:3: continuation with nothing to continue}

# device grouping
test devices-interleaved {} {
    summary [netlist::devices [netlist::read_subckt [file join $cases interleaved.spice] bank]]
} {{{xa1 xa2 xa3} 3} {{xb1 xb2} 2} {xw1 1}}

test devices-width {} {
    lmap device [netlist::devices [netlist::read_subckt [file join $cases interleaved.spice] bank]] {
        dict get $device params w
    }
} {4e-6 4e-6 2e-6}

test devices-parameter-order {} {
    summary [netlist::devices [netlist::read_subckt [file join $cases order.spice] bank]]
} {{{xr1 xr2} 2}}

# MOS fingers
proc fingers {name cell} {
    netlist::mos_fingers [netlist::read_subckt [file join $::cases $name] $cell]
}

proc fingers_failure {name cell} {
    if {![catch {fingers $name $cell} message]} {
        return "no error"
    }
    set message
}

test fingers-80 {} {
    fingers fingers_80.spice pair
} 80

test fingers-81 {} {
    fingers fingers_81.spice pair
} 81

test fingers-one-cell {only the cell read} {
    fingers fingers_80.spice other
} 40

test fingers-no-mos {} {
    netlist::mos_fingers $core
} 0

test fingers-garbled {} {
    failure fingers_garbled.spice pair
} {netlist fingers_garbled.spice:3: not a number: two}

test fingers-fraction {} {
    fingers_failure fingers_fraction.spice pair
} {mos fingers: xm2 has ng=1.5, not a whole number of fingers}

test fingers-zero {} {
    fingers_failure fingers_zero.spice pair
} {mos fingers: xm1 has ng=0.0, not a whole number of fingers}

test subckt-names {} {
    netlist::subckt_names [file join $cases syntax.spice]
} {other pair spare}

test subckt-names-none {} {
    catch {netlist::subckt_names [file join $cases no_subckt.spice]} message
    string map [list $cases/ ""] $message
} {netlist no_subckt.spice: no subcircuit}

# the buffer's limit from the plan's sizing rule 10
test buffer-fingers {} {
    set count [netlist::mos_fingers [netlist::read_subckt [file join $root netlist buffer.spice] buffer]]
    expr {$count <= 80 ? "at most 80" : "$count fingers"}
} {at most 80}

# whole detector, printed and held to the 80 of the plan's sizing rule 10
test detector-fingers {} {
    set total 0
    set cells {}
    foreach path [lsort [glob -directory [file join $root netlist] *.spice]] {
        foreach name [netlist::subckt_names $path] {
            set count [netlist::mos_fingers [netlist::read_subckt $path $name]]
            lappend cells "$name $count"
            incr total $count
        }
    }
    puts "MOS fingers in netlist/*.spice: $total ([join $cells {, }])"
    expr {$total <= 80 ? "at most 80" : "$total fingers"}
} {at most 80}

tcltest::cleanupTests
