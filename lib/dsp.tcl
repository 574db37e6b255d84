# Arithmetic on the detector's DC readings

namespace eval dsp {}

proc dsp::finite {value} {
    return [expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]}]
}

# 20 log10 of the largest over the smallest value. The values are DC
# readings with the offset taken off, or copy-gain products, so each must
# be positive.
proc dsp::flatness_db {values} {
    if {[llength $values] < 2} {
        error "flatness: needs at least two values, got [llength $values]"
    }
    foreach value $values {
        if {![dsp::finite $value]} {
            error "flatness: not a number: $value"
        }
        if {$value <= 0} {
            error "flatness: every value must be positive, got $value"
        }
    }
    set high [tcl::mathfunc::max {*}$values]
    set low [tcl::mathfunc::min {*}$values]
    return [expr {20.0 * log10(double($high) / $low)}]
}

# Path gain from the difference of its two readings and the reference
# difference, for a detector law of exponent n
proc dsp::path_gain {reference path {exponent 2}} {
    foreach value [list $reference $path $exponent] {
        if {![dsp::finite $value]} {
            error "path gain: not a number: $value"
        }
    }
    if {$reference == 0} {
        error "path gain: the reference difference is zero"
    }
    set ratio [expr {double($path) / $reference}]
    if {$ratio <= 0} {
        error "path gain: the ratio of the differences is not positive ($ratio)"
    }
    return [expr {pow($ratio, 1.0 / $exponent)}]
}

# Phase between two paths from their gains and the gain of both together
# (law of cosines), in degrees
proc dsp::phase_deg {first second combined} {
    foreach value [list $first $second $combined] {
        if {![dsp::finite $value]} {
            error "phase: not a number: $value"
        }
    }
    if {$first <= 0 || $second <= 0} {
        error "phase: path gains must be positive, got $first and $second"
    }
    set cosine [expr {($combined ** 2 - $first ** 2 - $second ** 2) / (2.0 * $first * $second)}]
    if {abs($cosine) > 1} {
        error "phase: the cosine is [format %.6g $cosine], outside -1 to 1"
    }
    return [expr {acos($cosine) * 180.0 / acos(-1)}]
}
