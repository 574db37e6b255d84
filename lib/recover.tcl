# Recovered gain and phase errors from the step averages of the recover
# benches. Each step is named CASE_a1 or CASE_a2 and read in volts.

namespace eval recover {}

# Recovery settings from the design table
proc recover::config {spec} {
    set signal [dict get $spec signal]
    lassign [dict get $signal recover_gains] low high
    set first [lindex [dict get $signal phase_gains] 0]
    lassign [dict get $signal recover_phases_deg] phase_low phase_mid phase_high
    return [dict create \
        gains [dict create half $low double $high unit $first] \
        phases [dict create low $phase_low mid $phase_mid high $phase_high] \
        exponent [dict get $signal law_exponent] \
        floor [dict get $signal reference_floor_v]]
}

# A2 reading less A1 reading of one case
proc recover::difference {steps case} {
    foreach amplitude {a1 a2} {
        set name ${case}_$amplitude
        if {![dict exists $steps $name]} {
            error "no step $name"
        }
        if {![dsp::finite [dict get $steps $name]]} {
            error "step $name is not a number: [dict get $steps $name]"
        }
    }
    return [expr {[dict get $steps ${case}_a2] - [dict get $steps ${case}_a1]}]
}

# Gain of a case against the reference steps, as {gain reason}. Where it is
# undefined the gain is nan and the reason says why.
proc recover::gain {steps case config} {
    set reference [recover::difference $steps ref]
    set path [recover::difference $steps $case]
    set floor [dict get $config floor]
    if {abs($reference) < $floor} {
        return [list nan [format "the reference difference %.4g mV is under the %.4g mV floor" \
            [expr {$reference * 1e3}] [expr {$floor * 1e3}]]]
    }
    if {[catch {dsp::path_gain $reference $path [dict get $config exponent]} gain]} {
        return [list nan $gain]
    }
    return [list $gain ""]
}

# Error of a gain against its true value, in percent, or nan
proc recover::gain_error {gain true} {
    if {$gain eq "nan"} {
        return nan
    }
    return [expr {100.0 * abs($gain / $true - 1.0)}]
}

# Phase of the combined case against the true difference, in degrees, as
# {error reason}
proc recover::phase_error {steps case true config} {
    set gains {}
    foreach part [list unit second $case] {
        lassign [recover::gain $steps $part $config] gain reason
        if {$gain eq "nan"} {
            return [list nan "no gain of the $part step: $reason"]
        }
        lappend gains $gain
    }
    if {[catch {dsp::phase_deg {*}$gains} phase]} {
        return [list nan $phase]
    }
    return [list [expr {abs($phase - $true)}] ""]
}

# Figures of one run as a list of {name value note}, the note saying why a
# figure is undefined or what a 6-bit reading was made of. Mode gain gives the
# three gain errors and the mean of their squares, mode all adds the phase
# errors, and adc (a dict of the ADC model) adds them after quantisation.
proc recover::figures {steps config mode {adc {}}} {
    if {$mode ni {gain all}} {
        error "mode must be gain or all, got $mode"
    }
    set figures {}
    set squares {}
    foreach case {half unit double} {
        set true [dict get $config gains $case]
        lassign [recover::gain $steps $case $config] gain reason
        set error [recover::gain_error $gain $true]
        lappend figures [list gain_error_pct $error \
            [expr {$reason eq "" ? "" : "undefined, no gain at a true gain of $true: $reason"}]]
        lappend squares $error
    }
    if {$mode eq "gain"} {
        if {"nan" in $squares} {
            lappend figures [list gain_sq_error_pct2 nan "undefined, a gain error is undefined"]
        } else {
            set sum 0.0
            foreach error $squares {
                set sum [expr {$sum + $error ** 2}]
            }
            lappend figures [list gain_sq_error_pct2 [expr {$sum / [llength $squares]}] ""]
        }
        return $figures
    }

    foreach case {low mid high} {
        set true [dict get $config phases $case]
        lassign [recover::phase_error $steps $case $true $config] error reason
        lappend figures [list phase_error_deg $error \
            [expr {$reason eq "" ? "" : "undefined, no phase at $true degrees: $reason"}]]
    }

    # the same steps as the ADC reads them, in a fixed order
    if {![llength $adc]} {
        error "mode all needs the ADC model"
    }
    if {![dict exists $adc seed] || ![string is integer -strict [dict get $adc seed]]} {
        error "the ADC model needs a whole-number seed"
    }
    expr {srand([dict get $adc seed])}
    set quantised {}
    foreach case {ref second low mid high unit} {
        foreach amplitude {a1 a2} {
            set name ${case}_$amplitude
            if {![dict exists $steps $name]} {
                error "no step $name"
            }
            set input [dict get $steps $name]
            lassign [adc::burst $input $adc] reading counts
            dict set quantised $name $reading
            set codes [join [lmap {code count} $counts {set _ $code:$count}]]
            lappend figures [list adc_${name}_v $reading "from [format %.7g $input] V, samples by code $codes"]
        }
    }
    foreach case {low mid high} {
        set true [dict get $config phases $case]
        lassign [recover::phase_error $quantised $case $true $config] error reason
        lappend figures [list phase_error_6bit_deg $error \
            [expr {$reason eq "" ? "" : "undefined, no 6-bit phase at $true degrees: $reason"}]]
    }
    return $figures
}

# Step averages from a run's figures: every step_NAME but the zero reading
proc recover::steps {values} {
    set steps {}
    dict for {name value} $values {
        if {[regexp {^step_(.+)$} $name -> case] && $case ne "zero"} {
            dict set steps $case $value
        }
    }
    return $steps
}
