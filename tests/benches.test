package require tcltest
namespace import ::tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]
foreach library {toml ngspice project} {
    source [file join $root lib $library.tcl]
}

set typical {name typical process tt vdd 3.3 temp 27}

proc bench {name deck netlists} {
    global root typical
    set folder [file join $root build test-benches $name]
    file delete -force $folder
    set deck [project::bench_deck $deck [ngspice::corner_header $typical] $netlists $root]
    return [ngspice::run $folder $deck]
}

# The input capacitance bench on ideal capacitors: 20 fF to ground and 5 fF
# across, so 20 + 2 x 5 = 30 fF a side at the LO bases, and 10 fF at the RF
# bases.
test core-input-against-hand {} {
    set figures [bench core_input [file join $root benches mixer_core_input.sp] \
        [list [file join $root tests cases mixer_core_caps.spice]]]
    list [format %.2f [dict get $figures lo_input_ff]] [format %.2f [dict get $figures rf_input_ff]]
} {30.00 10.00}

# The band bench's copy product at 4 GHz, from the fundamental of a 40 mV
# transient, against an AC run of the same schematic at typical. A factor
# of 2, a lost cosine or a swapped copy would show far outside 2 %.
test copy-product-against-ac {} {
    set netlists [list [file join $root netlist splitter.spice]]
    set band [bench splitter_band [file join $root benches splitter_band.sp] $netlists]
    set small [bench splitter_ac [file join $root tests cases splitter_ac.sp] $netlists]
    set ratio [expr {[dict get $band copy_product_4ghz] / [dict get $small ac_copy_product]}]
    expr {abs($ratio - 1) < 0.02}
} 1

# The buffer and trim benches on the stand-ins of tests/cases/buffer_ideal.spice,
# with some of its .param values replaced
proc ideal {name bench args} {
    global root typical
    set deck [project::bench_deck [file join $root benches $bench.sp] [ngspice::corner_header $typical] \
        [list [file join $root tests cases buffer_ideal.spice]] $root]
    foreach {key value} $args {
        if {![regsub -line "(^\\.param .*\\m$key=)\\S+" $deck "\\1$value" deck]} {
            error "buffer_ideal.spice: no .param $key"
        }
    }
    set folder [file join $root build test-benches $name]
    file delete -force $folder
    return [ngspice::run $folder $deck]
}

proc failed {script figures} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error"
    }
    lmap figure $figures {string match "*measure $figure failed*" $message}
}

# buffer bench
# The output is -110 x + 40 x^2, and the window of 0.5 V holds x from -4.5
# to 4.5 mV in steps of 0.1 mV, 91 points, the same number on either side.
# By symmetry the line's slope is -110 and it passes through the mean of
# 40 x^2, 40 x 6.9e-6 V2 (the sum of j^2 over j = -45 to 45 is 62790, over
# 91 points 690, times 1e-8 V2). The residual is largest at the ends:
# 40 x (20.25 - 6.9) x 1e-6 = 0.534 mV, over a span of 110 x 9 mV = 0.99 V,
# which is 0.05394 %.
test buffer-fit-against-hand {} {
    set figures [ideal buffer_fit buffer]
    list [format %.3f [dict get $figures buffer_gain]] [format %.5f [dict get $figures buffer_linearity_pct]] \
        [expr {int([dict get $figures buffer_fit_points])}]
} {-110.000 0.05394 91}

# The sweep ends at x = +-10 mV. A gain of 50.5 reads +0.509 and -0.501 V
# there, and one of 49.5 reads only -0.491 V at the positive end.
test buffer-reach-just-past {} {
    set figures [ideal buffer_reach buffer ideal_gain 50.5]
    format %.1f [dict get $figures buffer_gain]
} -50.5

test buffer-reach-just-short {} {
    failed {ideal buffer_short buffer ideal_gain 49.5} {buffer_gain buffer_linearity_pct}
} {1 1}

# trim bench
# Each code adds 80 mV, and every carry of a segment swaps 31 units for a
# segment of 32.375, a step of 1.375 x 80 mV = 0.11 V, at +32, +64, +96
# and, on the negative side, from -64 to -63. Each window of 16 steps holds
# one carry and rises 16.375 units, 0.081875 V a step, and 254 steps of
# that are 20.796 V. Code 32 reads 2.59 V ahead of the input, so -0.45 V
# needs 40 x^2 - 110 x + 3.04 = 0, x = 27.925 mV, 27.925 uA.
test trim-steps-against-hand {} {
    set figures [ideal trim_steps trim]
    lmap name {trim_largest_step_v trim_monotonic trim_nominal_step_v trim_full_scale_v aim_32} \
        format {%.4f %.0f %.6f %.3f %.2e} {
        format $format [dict get $figures $name]
    }
} {0.1100 1 0.081875 20.796 2.79e-05}

# A negative side 1.2 times as strong makes its carry the largest step,
# 0.132 V below code -63, and one 0.8 times as strong leaves the largest at
# a positive carry, 0.11 V
test trim-largest-negative-side {} {
    set figures [ideal trim_negative_strong trim ideal_negative 1.2]
    list [format %.4f [dict get $figures trim_largest_step_v]] [format %.0f [dict get $figures trim_largest_step_code]]
} {0.1320 -63}

test trim-largest-positive-side {} {
    set figures [ideal trim_negative_weak trim ideal_negative 0.8]
    list [format %.4f [dict get $figures trim_largest_step_v]] [expr {[dict get $figures trim_largest_step_code] > 0}]
} {0.1100 1}

# A segment of 29 units makes each carry fall by 2 x 80 mV, the largest step
# by size although the others rise by 80 mV
test trim-falling-carry {} {
    set figures [ideal trim_falling trim ideal_extra -3]
    lmap name {trim_largest_step_v trim_monotonic trim_nominal_step_v} format {%.4f %.0f %.4f} {
        format $format [dict get $figures $name]
    }
} {0.1600 0 0.0650}

# With 0.5 V a unit, code 32 needs about 0.15 V at the input, beyond the
# sweep of the offset current
test trim-aim-out-of-sweep {} {
    failed {ideal trim_out_of_sweep trim ideal_unit 0.5} aim_32
} 1

tcltest::cleanupTests
