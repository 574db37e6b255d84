# The self-test's ADC: an ideal quantiser, input noise as dither, and the
# mean of a burst of samples as one reading

namespace eval adc {}

proc adc::check {config} {
    foreach key {bits range_v noise_lsb samples} {
        if {![dict exists $config $key]} {
            error "adc: no $key in the ADC model"
        }
        if {![string is double -strict [dict get $config $key]]} {
            error "adc: $key is not a number: [dict get $config $key]"
        }
    }
    dict with config {
        if {![string is integer -strict $bits] || $bits < 1 || $bits > 24} {
            error "adc: bits must be a whole number from 1 to 24, got $bits"
        }
        if {![string is integer -strict $samples] || $samples < 1} {
            error "adc: samples must be a whole number of at least 1, got $samples"
        }
        if {$range_v <= 0} {
            error "adc: range_v must be positive, got $range_v"
        }
        if {$noise_lsb < 0} {
            error "adc: noise_lsb must not be negative, got $noise_lsb"
        }
    }
}

proc adc::lsb {bits range} {
    return [expr {2.0 * $range / (1 << $bits)}]
}

proc adc::input {value} {
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
        error "adc: input is not a number: $value"
    }
}

# Mid-rise code of -range..+range, held at the end codes outside it
proc adc::code {value bits range} {
    adc::input $value
    set top [expr {(1 << $bits) - 1}]
    set code [expr {entier(floor(($value + $range) / [adc::lsb $bits $range]))}]
    return [expr {min($top, max(0, $code))}]
}

proc adc::level {code bits range} {
    return [expr {-$range + ($code + 0.5) * [adc::lsb $bits $range]}]
}

# Gaussian sample of unit sigma (Box-Muller on the interpreter's rand)
proc adc::gauss {} {
    return [expr {sqrt(-2.0 * log(rand())) * cos(2.0 * acos(-1) * rand())}]
}

# One reading of a DC input, the mean of the quantised samples, as {mean
# counts} with the samples counted by code. The caller seeds rand() once,
# so readings in a fixed order repeat.
proc adc::burst {value config} {
    adc::check $config
    adc::input $value
    dict with config {}
    set lsb [adc::lsb $bits $range_v]
    set counts [dict create]
    set sum 0.0
    for {set sample 0} {$sample < $samples} {incr sample} {
        set code [adc::code [expr {$value + $noise_lsb * $lsb * [adc::gauss]}] $bits $range_v]
        dict incr counts $code
        set sum [expr {$sum + [adc::level $code $bits $range_v]}]
    }
    set counts [lsort -integer -stride 2 -index 0 $counts]
    return [list [expr {$sum / $samples}] $counts]
}

proc adc::reading {value config} {
    return [lindex [adc::burst $value $config] 0]
}
