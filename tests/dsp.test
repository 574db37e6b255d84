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

tcltest::cleanupTests
