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
