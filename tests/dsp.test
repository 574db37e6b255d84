package require tcltest
namespace import ::tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib dsp.tcl]

proc failure {script} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error"
    }
    return $message
}

# The two readings of the flatness definition: 0.225 V at 2 GHz and 0.180 V
# at 6 GHz are 20 log10(1.25) = 1.94 dB, not the 0.97 dB of 10 log10.
test flatness-falling {} {
    format %.2f [dsp::flatness_db {0.225 0.180}]
} 1.94

test flatness-rising {} {
    format %.2f [dsp::flatness_db {0.180 0.225}]
} 1.94

# the greatest and least in the middle of the list, in both orders
test flatness-extremes-inside {} {
    format %.4f [dsp::flatness_db {0.15 0.16 0.12 0.14 0.15}]
} [format %.4f [expr {20 * log10(0.16 / 0.12)}]]

test flatness-extremes-swapped {} {
    format %.4f [dsp::flatness_db {0.15 0.12 0.16 0.14 0.15}]
} [format %.4f [expr {20 * log10(0.16 / 0.12)}]]

test flatness-equal {} {
    dsp::flatness_db {0.2 0.2 0.2}
} 0.0

# a value just above zero is read, zero and below are refused
test flatness-small-positive {} {
    format %.1f [dsp::flatness_db {1e-12 1e-11}]
} 20.0

test flatness-zero {} {
    failure {dsp::flatness_db {0.2 0.0 0.1}}
} {flatness: every value must be positive, got 0.0}

test flatness-negative {} {
    failure {dsp::flatness_db {0.2 -0.1}}
} {flatness: every value must be positive, got -0.1}

test flatness-one-value {} {
    failure {dsp::flatness_db {0.2}}
} {flatness: needs at least two values, got 1}

test flatness-garbled {} {
    failure {dsp::flatness_db {0.2 0.1x}}
} {flatness: not a number: 0.1x}

test flatness-nan {} {
    failure {dsp::flatness_db {0.2 nan}}
} {flatness: not a number: nan}

# the post step of the band benches, on logs written for the test
proc post {args} {
    global root
    set status [catch {exec tclsh [file join $root benches flatness.tcl] {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status [string trim $output]]
}

# products 0.15543 at 2 GHz down to 0.14937 at 6 GHz by hand:
# 20 log10(1.040570) = 20 x 0.0172715 = 0.34543 dB
test post-band-log {} {
    lassign [post copy_product copy_flatness_db [file join $root tests cases splitter_band.log]] status output
    list $status [regexp {^copy_flatness_db = 0\.3454[0-9]*$} $output]
} {0 1}

test post-missing-frequency {} {
    lassign [post copy_product copy_flatness_db [file join $root tests cases splitter_band_no_6ghz.log]] status output
    list $status [string match "flatness: *splitter_band_no_6ghz.log: no figure copy_product_6ghz" $output]
} {1 1}

test post-error-line {} {
    lassign [post copy_product copy_flatness_db [file join $root tests cases splitter_band_error.log]] status output
    list $status [string match "*Error: no such vector*" $output]
} {1 1}

test post-missing-log {} {
    lassign [post copy_product copy_flatness_db [file join $root tests cases no_such.log]] status output
    list $status [string match "*no log no_such.log*" $output]
} {1 1}

test post-no-signoff-folder {} {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
    set result [post copy_product copy_flatness_db]
    array set ::env $saved
    set result
} {1 {flatness: no LOG given and SIGNOFF_DIR is not set}}


# The detector law. A square law gives n = 2.
test law-square {} {
    set amplitudes {0.0025 0.005 0.01 0.02 0.04 0.048}
    set readings [lmap amplitude $amplitudes {expr {3.0 * $amplitude ** 2}}]
    format %.6f [dsp::law_fit $amplitudes $readings 0.005 0.04]
} 2.000000

# 1 % short at 40 mV only, with 5, 10, 20 and 40 mV in range (log spacing
# ln 2): the slope falls by 1.5 ln 0.99 / (5 ln 2), to 1.99565.
test law-short-at-top {} {
    format %.5f [dsp::law_fit {0.005 0.01 0.02 0.04} [list 25e-6 100e-6 400e-6 [expr {0.99 * 1600e-6}]] 0.005 0.04]
} 1.99565

test law-reversed-order {} {
    format %.5f [dsp::law_fit {0.04 0.02 0.01 0.005} [list [expr {0.99 * 1600e-6}] 400e-6 100e-6 25e-6] 0.005 0.04]
} 1.99565

# a point just under the range is left out, one on its edge is used
test law-edge {} {
    set inside [dsp::law_fit {0.005 0.04} {25e-6 1600e-6} 0.005 0.04]
    set outside [dsp::law_fit {0.0049 0.005 0.04} {1 25e-6 1600e-6} 0.005 0.04]
    expr {$inside == $outside}
} 1

test law-too-few {} {
    failure {dsp::law_fit {0.0025 0.04} {1e-5 1e-3} 0.005 0.04}
} {law fit: 1 amplitudes between 0.005 and 0.04 V, needs two}

test law-not-positive {} {
    failure {dsp::law_fit {0.005 0.01 0.04} {25e-6 -1e-6 1600e-6} 0.005 0.04}
} {law fit: the reading at 0.01 V is not positive (-1e-6)}

test law-garbled {} {
    failure {dsp::law_fit {0.005 0.01} {25e-6 nan} 0.005 0.04}
} {law fit: not a number: nan}

test law-lengths {} {
    failure {dsp::law_fit {0.005 0.01} {25e-6} 0.005 0.04}
} {law fit: 2 amplitudes for 1 readings}


# Deviation from n = 2, readings 3 A^2 in V. With 5 mV reading 1.5 uV high
# (76.5 uV against 75 uV) and 40 mV reading 1.01 x 4.8 mV:
#   k = (18.75e-6 x 6.25e-6 + 76.5e-6 x 25e-6) / (39.0625e-12 + 625e-12)
#     = 3 + 1.5e-6 x 25e-6 / 664.0625e-12 = 3 + 0.056471 = 3 x 433 / 425
#   deviation = 100 (1.01 x 425 / 433 - 1) = 100 (429.25 / 433 - 1) = -0.86605 %
proc law_readings {amplitudes {top_factor 1.01}} {
    lmap amplitude $amplitudes {
        set reading [expr {3.0 * $amplitude ** 2}]
        if {$amplitude == 0.005} {
            set reading [expr {$reading + 1.5e-6}]
        } elseif {$amplitude == 0.04} {
            set reading [expr {$top_factor * $reading}]
        }
        set reading
    }
}

test deviation-hand {} {
    set amplitudes {0.0025 0.005 0.01 0.02 0.04 0.048}
    format %.5f [dsp::law_deviation $amplitudes [law_readings $amplitudes] {0.0025 0.005} 0.04]
} -0.86605

test deviation-reversed-order {} {
    set amplitudes {0.048 0.04 0.02 0.01 0.005 0.0025}
    format %.5f [dsp::law_deviation $amplitudes [law_readings $amplitudes] {0.005 0.0025} 0.04]
} -0.86605

# just past the 1 % limit on each side, scale readings exact
test deviation-past-high {} {
    set amplitudes {0.0025 0.005 0.04}
    set readings [list 18.75e-6 75e-6 [expr {1.0101 * 4.8e-3}]]
    format %.3f [dsp::law_deviation $amplitudes $readings {0.0025 0.005} 0.04]
} 1.010

test deviation-past-low {} {
    set amplitudes {0.0025 0.005 0.04}
    set readings [list 18.75e-6 75e-6 [expr {0.9899 * 4.8e-3}]]
    format %.3f [dsp::law_deviation $amplitudes $readings {0.0025 0.005} 0.04]
} -1.010

test deviation-no-2500uv {} {
    failure {dsp::law_deviation {0.005 0.01 0.04} {75e-6 300e-6 4.8e-3} {0.0025 0.005} 0.04}
} {law deviation: no reading at 2.5 mV}

test deviation-no-top {} {
    failure {dsp::law_deviation {0.0025 0.005 0.048} {18.75e-6 75e-6 6.912e-3} {0.0025 0.005} 0.04}
} {law deviation: no reading at 40 mV}

test deviation-two-top {} {
    failure {dsp::law_deviation {0.0025 0.005 0.04 0.04} {18.75e-6 75e-6 4.8e-3 4.8e-3} {0.0025 0.005} 0.04}
} {law deviation: 2 readings at 40 mV}

test deviation-garbled {} {
    failure {dsp::law_deviation {0.0025 0.005 0.04} {18.75e-6 75e-6x 4.8e-3} {0.0025 0.005} 0.04}
} {law deviation: not a number: 75e-6x}

test deviation-garbled-scale {} {
    failure {dsp::law_deviation {0.0025 0.005 0.04} {18.75e-6 75e-6 4.8e-3} {0.0025 five} 0.04}
} {law deviation: not a number: five}

test deviation-not-positive {} {
    failure {dsp::law_deviation {0.0025 0.005 0.04} {18.75e-6 -75e-6 4.8e-3} {0.0025 0.005} 0.04}
} {law deviation: the reading at 5 mV is not positive (-75e-6)}

test deviation-top-zero {} {
    failure {dsp::law_deviation {0.0025 0.005 0.04} {18.75e-6 75e-6 0.0} {0.0025 0.005} 0.04}
} {law deviation: the reading at 40 mV is not positive (0.0)}

# readings this small underflow in r A^2
test deviation-zero-scale {} {
    failure {dsp::law_deviation {0.0025 0.005 0.04} {1e-320 1e-320 4.8e-3} {0.0025 0.005} 0.04}
} {law deviation: the scale is zero}

test deviation-zero-amplitude {} {
    failure {dsp::law_deviation {0.0 0.005 0.04} {0.0 75e-6 4.8e-3} {0.0 0.005} 0.04}
} {law deviation: the amplitude 0.0 V is not positive}

test deviation-no-scale {} {
    failure {dsp::law_deviation {0.0025 0.005 0.04} {18.75e-6 75e-6 4.8e-3} {} 0.04}
} {law deviation: no scale amplitudes}

test deviation-lengths {} {
    failure {dsp::law_deviation {0.0025 0.005 0.04} {18.75e-6 75e-6} {0.0025 0.005} 0.04}
} {law deviation: 3 amplitudes for 2 readings}


# the law bench's post step on logs written for the test
proc law_post {log} {
    global root
    set status [catch {exec tclsh [file join $root benches law.tcl] $log 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status [string trim $output]]
}

proc law_figures {output} {
    string map {" = " " "} $output
}

# 100 V/V^2 exactly: n = 2 and no deviation
test law-post-square {} {
    lassign [law_post [file join $root tests cases law square.log]] status output
    set figures [law_figures $output]
    list $status [format %.6f [dict get $figures law_exponent]] [expr {abs([dict get $figures law_deviation_pct]) < 1e-9}]
} {0 2.000000 1}

# 100 A^2 except 2.5 mV at 0.650 mV (25 uV high) and 40 mV at 1.02 x 160 mV.
#   k = 100 + 25e-6 x 6.25e-6 / (39.0625e-12 + 625e-12) = 100 + 4 / 17
#   deviation = 100 (1.02 x 100 / (100 + 4/17) - 1) = 100 (1.02 x 425 / 426 - 1)
#             = 100 (433.5 / 426 - 1) = +1.7606 %
# The exponent over 5 to 40 mV: x = ln(A / 5 mV) is 0, ln 2, ln 3, ln 4,
# ln 6, ln 8, mean 1.174876, so Sxx = 2.861694 and the top sits 0.904566
# above the mean. Only the top moves, by ln 1.02, so
#   n = 2 + 0.904566 x 0.0198026 / 2.861694 = 2.00626
test law-post-expanded {} {
    lassign [law_post [file join $root tests cases law expanded.log]] status output
    set figures [law_figures $output]
    list $status [format %.5f [dict get $figures law_exponent]] [format %.4f [dict get $figures law_deviation_pct]]
} {0 2.00626 1.7606}

test law-post-no-top {} {
    law_post [file join $root tests cases law no_top.log]
} "1 {law: [file join $root tests cases law no_top.log]: no reading at 40 mV}"

test law-post-no-2500uv {} {
    law_post [file join $root tests cases law no_2500uv.log]
} "1 {law: [file join $root tests cases law no_2500uv.log]: no reading at 2.5 mV}"

test law-post-negative {} {
    law_post [file join $root tests cases law negative.log]
} {1 {law: law fit: the reading at 0.01 V is not positive (-0.01)}}

test law-post-scale-negative {} {
    law_post [file join $root tests cases law scale_negative.log]
} {1 {law: law deviation: the reading at 2.5 mV is not positive (-0.000625)}}

tcltest::cleanupTests
