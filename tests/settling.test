package require tcltest
namespace import ::tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]
foreach library {ngspice dsp settling} {
    source [file join $root lib $library.tcl]
}

proc failure {script} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error"
    }
    set message
}

# a unit step: the band at 0.05 % is 0.0005 around the end value
test length-hand {} {
    settling::length 0 {5 0.9 10 0.999 15 0.9996 20 1.0} 0.0005
} {15 1}

test length-just-past {} {
    settling::length 0 {5 0.9 10 0.999 15 0.99949 20 1.0} 0.0005
} {20 0}

test length-just-inside {} {
    settling::length 0 {5 0.9 10 0.999 15 0.99951 20 1.0} 0.0005
} {15 1}

test length-any-order {} {
    settling::length 0 {20 1.0 15 0.9996 5 0.9 10 0.999} 0.0005
} {15 1}

test length-late-excursion {a later reading outside the band counts} {
    settling::length 0 {5 1.0 10 0.998 15 1.0 20 1.0} 0.0005
} {15 1}

test length-falling-step {} {
    settling::length 1 {5 0.1 10 0.0006 15 0.0 20 0.0} 0.0005
} {15 1}

test length-garbled-level {} {
    failure {settling::length 0 {5 0.9 10 abc} 0.0005}
} {settling: reading at 10 is not a number: abc}

test length-garbled-length {} {
    failure {settling::length 0 {5 0.9 ten 1.0} 0.0005}
} {settling: length is not a positive number: ten}

test length-nan-zero {} {
    failure {settling::length nan {5 0.9 10 1.0} 0.0005}
} {settling: zero reading is not a number: nan}

test length-one-point {} {
    failure {settling::length 0 {5 0.9} 0.0005}
} {settling: needs two lengths or more, got 1}

test length-no-step {} {
    failure {settling::length 1.0 {5 0.9 10 1.0} 0.0005}
} {settling: the step is zero}

test length-no-tolerance {} {
    failure {settling::length 0 {5 0.9 10 1.0} 0}
} {settling: tolerance must be positive, got 0}

test levels-missing-zero {} {
    failure {settling::levels {settle_reading_5ns 0.9} reading}
} {settling: no settle_reading_zero}

# step 0.4 against 0.4002: +0.05 %
test step-change-hand {} {
    format %.4f [settling::step_change_pct {settle_reading_zero -0.45 settle_reading_60ns -0.05} \
        {settle_reading_zero -0.45 settle_reading_60ns -0.0498} 60]
} 0.0500

test step-change-missing {} {
    failure {settling::step_change_pct {settle_reading_zero -0.45} {settle_reading_zero -0.45 settle_reading_60ns 0} 60}
} {settling: no settle_reading_60ns}

# largest move of each bias line, the larger excursion first and last
proc line_figures {first second} {
    set figures {}
    foreach line {vcm vquad vlower tail_mix} {
        lappend figures settle_${line}_zero 2.0 settle_${line}_5ns $first settle_${line}_10ns $second
    }
    return $figures
}

test line-moves-larger-first {} {
    lmap row [settling::line_moves [line_figures 2.00003 1.99999]] {format %.1f [lindex $row 1]}
} {30.0 30.0 30.0 30.0}

test line-moves-larger-last {} {
    lmap row [settling::line_moves [line_figures 1.99999 1.99997]] {format %.1f [lindex $row 1]}
} {30.0 30.0 30.0 30.0}

test line-moves-garbled {} {
    failure {settling::line_moves [line_figures 2.0 abc]}
} {settling: vcm at 10 is not a number: abc}

tcltest::cleanupTests
