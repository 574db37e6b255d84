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


# The detector law. A square law gives n = 2 and no deviation.
test law-square {} {
    set amplitudes {0.0025 0.005 0.01 0.02 0.04 0.048}
    set readings [lmap amplitude $amplitudes {expr {3.0 * $amplitude ** 2}}]
    set fit [dsp::law_fit $amplitudes $readings 0.005 0.04]
    list [format %.6f [dict get $fit exponent]] [format %.6f [dict get $fit deviation_pct]]
} {2.000000 0.000000}

# 1 % short at 40 mV only, with 5, 10, 20 and 40 mV in range (log spacing
# ln 2): the fitted square law sits 0.99^(1/4) high, so the deviation is
# 0.99^(3/4) - 1 = -0.7509 %, and the slope falls by 1.5 ln 0.99 / (5 ln 2),
# to 1.99565.
test law-short-at-top {} {
    set fit [dsp::law_fit {0.005 0.01 0.02 0.04} [list 25e-6 100e-6 400e-6 [expr {0.99 * 1600e-6}]] 0.005 0.04]
    list [format %.5f [dict get $fit exponent]] [format %.4f [dict get $fit deviation_pct]]
} {1.99565 -0.7509}

test law-reversed-order {} {
    set fit [dsp::law_fit {0.04 0.02 0.01 0.005} [list [expr {0.99 * 1600e-6}] 400e-6 100e-6 25e-6] 0.005 0.04]
    list [format %.5f [dict get $fit exponent]] [format %.4f [dict get $fit deviation_pct]]
} {1.99565 -0.7509}

# a point just under the range is left out, one on its edge is used
test law-edge {} {
    set inside [dsp::law_fit {0.005 0.04} {25e-6 1600e-6} 0.005 0.04]
    set outside [dsp::law_fit {0.0049 0.005 0.04} {1 25e-6 1600e-6} 0.005 0.04]
    expr {[dict get $inside exponent] == [dict get $outside exponent]}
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


# the law bench's post step on logs written for the test: 100 V/V^2 exactly
proc law_post {log} {
    global root
    set status [catch {exec tclsh [file join $root benches law.tcl] $log 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status [string trim $output]]
}

test law-post-square {} {
    lassign [law_post [file join $root tests cases law square.log]] status output
    set figures [string map {" = " " "} $output]
    list $status [format %.6f [dict get $figures law_exponent]] [expr {abs([dict get $figures law_deviation_pct]) < 1e-9}]
} {0 2.000000 1}

test law-post-no-top {} {
    law_post [file join $root tests cases law no_top.log]
} "1 {law: [file join $root tests cases law no_top.log]: no reading at 40 mV}"

test law-post-negative {} {
    law_post [file join $root tests cases law negative.log]
} {1 {law: law fit: the reading at 0.01 V is not positive (-0.01)}}

tcltest::cleanupTests
