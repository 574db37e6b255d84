package require tcltest
namespace import ::tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]
foreach library {toml ngspice project dsp adc recover} {
    source [file join $root lib $library.tcl]
}

proc failure {script} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error"
    }
    return $message
}

set model {bits 6 range_v 0.5 noise_lsb 0.5 samples 1000 seed 1}
set clean {bits 6 range_v 0.5 noise_lsb 0 samples 1}

# 0.1 V is (0.1 + 0.5) / 15.625 mV = 38.4 LSB above the bottom, so code 38,
# whose middle is -0.5 + 38.5 x 15.625 mV = 0.1015625 V
test adc-hand-point {} {
    list [adc::code 0.1 6 0.5] [adc::reading 0.1 $clean]
} {38 0.1015625}

test adc-past-top {} {
    list [adc::code 0.5001 6 0.5] [adc::reading 0.5001 $clean]
} {63 0.4921875}

test adc-past-bottom {} {
    list [adc::code -0.5001 6 0.5] [adc::reading -0.5001 $clean]
} {0 -0.4921875}

test adc-inside-ends {} {
    list [adc::code 0.4999 6 0.5] [adc::code -0.5 6 0.5] [adc::code -0.4843 6 0.5]
} {63 0 1}

# The dither takes the 1.56 mV quantisation error of 0.1 V to the noise of
# the mean, 0.5 x 15.625 mV / sqrt(1000) = 0.25 mV, so 1 mV is four sigma.
test adc-dither-mean {} {
    expr {srand(1)}
    set reading [adc::reading 0.1 $model]
    expr {abs($reading - 0.1) < 1e-3}
} 1

test adc-seed-repeats {} {
    expr {srand(1)}
    set first [adc::reading 0.1 $model]
    expr {srand(1)}
    expr {[adc::reading 0.1 $model] == $first}
} 1

test adc-burst-counts {} {
    adc::burst 0.1 {bits 6 range_v 0.5 noise_lsb 0 samples 4}
} {0.1015625 {38 4}}

# the mean is the counts' levels averaged, whatever the dither
test adc-burst-mean-of-counts {} {
    expr {srand(1)}
    lassign [adc::burst -0.4545 $model] mean counts
    set sum 0.0
    set total 0
    foreach {code count} $counts {
        set sum [expr {$sum + $count * (-0.5 + ($code + 0.5) * 0.015625)}]
        incr total $count
    }
    list $total [expr {abs($sum / $total - $mean) < 1e-12}]
} {1000 1}

test adc-garbled-input {} {
    failure {adc::reading 0.1x $model}
} {adc: input is not a number: 0.1x}

test adc-nan-input {} {
    failure {adc::reading nan $model}
} {adc: input is not a number: nan}

test adc-no-bits {} {
    failure {adc::reading 0.1 {range_v 0.5 noise_lsb 0 samples 1}}
} {adc: no bits in the ADC model}

test adc-no-samples {} {
    failure {adc::reading 0.1 {bits 6 range_v 0.5 noise_lsb 0 samples 0}}
} {adc: samples must be a whole number of at least 1, got 0}

test adc-fraction-bits {} {
    failure {adc::reading 0.1 {bits 6.5 range_v 0.5 noise_lsb 0 samples 1}}
} {adc: bits must be a whole number from 1 to 24, got 6.5}

test adc-negative-noise {} {
    failure {adc::reading 0.1 {bits 6 range_v 0.5 noise_lsb -0.1 samples 1}}
} {adc: noise_lsb must not be negative, got -0.1}

# the recover post step on logs written for the test
proc recover_post {mode name} {
    global root
    set log [file join $root tests cases recover $name.log]
    set status [catch {exec tclsh [file join $root benches recover.tcl] $mode $log 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status [string trim $output]]
}

# figures printed under one name, in order
proc printed {output name} {
    set values {}
    foreach line [split $output \n] {
        if {[regexp "^$name = (\\S+)\$" $line -> value]} {
            lappend values $value
        }
    }
    return $values
}

proc rounded {values digits} {
    lmap value $values {
        if {$value eq "nan"} {
            set value
        } else {
            format %.${digits}f $value
        }
    }
}

# 200 V/V^2 at the drivers from -0.45 V: every gain and phase exact
test recover-square {} {
    lassign [recover_post all square] status output
    list $status [rounded [printed $output gain_error_pct] 6] [rounded [printed $output phase_error_deg] 4]
} {0 {0.000000 0.000000 0.000000} {0.0000 0.0000 0.0000}}

# The half step's A2 reading gives 0.255025 of the reference difference,
# so G = 0.505 and 1 % of error. The 90 degree step reads 1.6 cos(91) in
# place of 1.6 cos(90), so 1 degree.
test recover-errors {} {
    lassign [recover_post all errors] status output
    list $status [rounded [printed $output gain_error_pct] 4] [rounded [printed $output phase_error_deg] 4]
} {0 {1.0000 0.0000 0.0000} {0.0000 1.0000 0.0000}}

test recover-gain-mode {} {
    lassign [recover_post gain errors] status output
    list $status [rounded [printed $output gain_sq_error_pct2] 4] [printed $output phase_error_deg]
} {0 0.3333 {}}

# The 6-bit phases stay near the true ones, 1000 samples a reading taking
# the step of 15.6 mV to about 0.25 mV.
test recover-6bit {} {
    lassign [recover_post all square] status output
    set errors [printed $output phase_error_6bit_deg]
    list $status [llength $errors] [expr {[tcl::mathfunc::max {*}$errors] < 1.0}]
} {0 3 1}

# A reference difference of 0.99 mV is under the 1 mV floor, and 1.01 mV
# is not: every path then reads 0.075 / 1.01 mV = 74.26 times its true
# square, so sqrt(74.26) - 1 = 761.7 % of error.
test recover-floor-under {} {
    lassign [recover_post all floor_under] status output
    list $status [printed $output gain_error_pct] [printed $output phase_error_deg] \
        [string match "*gain_error_pct undefined, no gain at a true gain of 0.5: the reference difference 0.99 mV is under the 1 mV floor*" $output]
} {0 {nan nan nan} {nan nan nan} 1}

test recover-floor-over {} {
    lassign [recover_post gain floor_over] status output
    list $status [rounded [printed $output gain_error_pct] 1]
} {0 {761.7 761.7 761.7}}

test recover-ratio-negative {} {
    lassign [recover_post gain ratio_negative] status output
    list $status [rounded [printed $output gain_error_pct] 4] [printed $output gain_sq_error_pct2] \
        [string match "*the ratio of the differences is not positive*" $output]
} {0 {nan 0.0000 0.0000} nan 1}

# The 45 degree step reads 3.3 times the reference, past (1 + 0.8)^2, so
# the cosine is (3.3 - 1 - 0.64) / 1.6 = 1.0375.
test recover-cosine-over {} {
    lassign [recover_post all cosine_over] status output
    list $status [lindex [printed $output phase_error_deg] 0] \
        [string match "*no phase at 45.0 degrees: phase: the cosine is 1.0375, outside -1 to 1*" $output]
} {0 nan 1}

test recover-missing-step {} {
    recover_post gain no_unit
} {1 {recover: no step unit_a2}}

test recover-garbled {} {
    lassign [recover_post all garbled] status output
    list $status [string match "recover: *" $output]
} {1 1}

test recover-bad-mode {} {
    recover_post phase square
} {1 {usage: tclsh benches/recover.tcl all|gain ?LOG?}}

# the ADC seed study
set adc_seeds_library 1
source [file join $root benches adc_seeds.tcl]

test seeds-over-just-past {} {
    list [over {1.0001 0.5} 1.0] [over {0.5 1.0001} 1.0] [over {1.0 0.9999} 1.0]
} {1 1 0}

proc seeds_run {args} {
    global root
    set status [catch {exec tclsh [file join $root benches adc_seeds.tcl] {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status [string trim $output]]
}

test seeds-square {} {
    lassign [seeds_run [file join $root tests cases recover square.log] 1000 3] status output
    list $status [string match "samples 1000, seeds 3: * degree rms at the first phase step, * degree at worst, * seeds over the row" $output]
} {0 1}

test seeds-garbled-count {} {
    seeds_run [file join $root tests cases recover square.log] 1000 3x
} {1 {adc_seeds: SAMPLES and SEEDS must be whole numbers of at least 1, got 3x}}

test seeds-missing-log {} {
    lindex [seeds_run [file join $root tests cases recover nokit.log] 1000 3] 0
} 1

tcltest::cleanupTests
