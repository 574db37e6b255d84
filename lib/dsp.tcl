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

# Exponent n of M = k A^n over the amplitudes from low to high (inclusive),
# by least squares on logarithms. The readings have their offset taken off.
proc dsp::law_fit {amplitudes readings low high} {
    if {[llength $amplitudes] != [llength $readings]} {
        error "law fit: [llength $amplitudes] amplitudes for [llength $readings] readings"
    }
    set xs {}
    set ys {}
    foreach amplitude $amplitudes reading $readings {
        foreach value [list $amplitude $reading] {
            if {![dsp::finite $value]} {
                error "law fit: not a number: $value"
            }
        }
        if {$amplitude < $low * (1 - 1e-9) || $amplitude > $high * (1 + 1e-9)} {
            continue
        }
        if {$amplitude <= 0 || $reading <= 0} {
            error "law fit: the reading at [format %g $amplitude] V is not positive ($reading)"
        }
        lappend xs [expr {log($amplitude)}]
        lappend ys [expr {log($reading)}]
    }
    set count [llength $xs]
    if {$count < 2} {
        error "law fit: $count amplitudes between [format %g $low] and [format %g $high] V, needs two"
    }
    set mean_x [expr {[tcl::mathop::+ {*}$xs] / $count}]
    set mean_y [expr {[tcl::mathop::+ {*}$ys] / $count}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
        set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
    }
    if {$sxx == 0} {
        error "law fit: the amplitudes are all equal"
    }
    return [expr {$sxy / $sxx}]
}

# The one reading taken at an amplitude, which must be positive
proc dsp::law_reading {amplitudes readings wanted} {
    set found {}
    foreach amplitude $amplitudes reading $readings {
        if {abs($amplitude - $wanted) <= 1e-9 * $wanted} {
            lappend found $reading
        }
    }
    set label "[format %g [expr {$wanted * 1e3}]] mV"
    if {![llength $found]} {
        error "law deviation: no reading at $label"
    }
    if {[llength $found] > 1} {
        error "law deviation: [llength $found] readings at $label"
    }
    set reading [lindex $found 0]
    if {$reading <= 0} {
        error "law deviation: the reading at $label is not positive ($reading)"
    }
    return $reading
}

# Deviation in percent of the reading at the top amplitude from n = 2. The
# scale k of r = k A^2 is fitted through the origin to the readings at the
# scale amplitudes, k = sum(r A^2) / sum(A^4). The readings have their
# offset taken off.
proc dsp::law_deviation {amplitudes readings scale_amplitudes top} {
    if {[llength $amplitudes] != [llength $readings]} {
        error "law deviation: [llength $amplitudes] amplitudes for [llength $readings] readings"
    }
    if {![llength $scale_amplitudes]} {
        error "law deviation: no scale amplitudes"
    }
    foreach value [concat $amplitudes $readings $scale_amplitudes [list $top]] {
        if {![dsp::finite $value]} {
            error "law deviation: not a number: $value"
        }
    }
    foreach amplitude [concat $scale_amplitudes [list $top]] {
        if {$amplitude <= 0} {
            error "law deviation: the amplitude $amplitude V is not positive"
        }
    }

    # scale through the origin
    set weighted 0.0
    set fourth 0.0
    foreach amplitude $scale_amplitudes {
        set reading [dsp::law_reading $amplitudes $readings $amplitude]
        set weighted [expr {$weighted + $reading * $amplitude ** 2}]
        set fourth [expr {$fourth + double($amplitude) ** 4}]
    }
    # readings this small underflow in r A^2
    set scale [expr {$weighted / $fourth}]
    if {$scale == 0} {
        error "law deviation: the scale is zero"
    }

    # top against k A^2
    set reading [dsp::law_reading $amplitudes $readings $top]
    return [expr {100.0 * ($reading / ($scale * $top ** 2) - 1.0)}]
}
