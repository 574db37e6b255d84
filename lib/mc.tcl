# Spread of a bench over mismatch samples, and the samples that miss a row

namespace eval mc {}

# The logs of a signoff sim folder, one a sample, as {sample figures
# problem}. A run that failed keeps its first problem and counts as a miss.
proc mc::read_runs {folder bench} {
    set logs [glob -nocomplain -directory [file join $folder spec $bench] -type f */run.log]
    set runs {}
    foreach log $logs {
        if {![regexp {_sample_([0-9]+)$} [file tail [file dirname $log]] -> sample]} {
            continue
        }
        lassign [ngspice::check $log {zero_v}] values problems
        lappend runs [list $sample $values [lrange $problems 0 0]]
    }
    if {![llength $runs]} {
        error "no mismatch samples of $bench under $folder"
    }
    return [lsort -integer -index 0 $runs]
}

# signed trim step count: TRIM<7> high counts down
proc mc::signed_code {code} {
    if {![string is double -strict $code] || $code != round($code) || $code < 0 || $code > 255} {
        error "trim code $code is not a whole number from 0 to 255"
    }
    set code [expr {int(round($code))}]
    return [expr {$code >= 128 ? -($code - 128) : $code}]
}

proc mc::spread {values} {
    set count [llength $values]
    if {$count < 2} {
        error "a spread needs two values or more, got $count"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [list $mean [expr {sqrt($sum / ($count - 1))}] \
        [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]]
}

# Rows are {name figure min max}, with "" for an open side. A figure that is
# absent misses its row.
proc mc::misses {runs rows} {
    set found {}
    foreach run $runs {
        lassign $run sample values problem
        if {$problem ne ""} {
            lappend found [list $sample run "failed: [string range $problem 0 120]"]
            continue
        }
        foreach row $rows {
            lassign $row name figure low high
            if {![dict exists $values $figure]} {
                lappend found [list $sample $name "no $figure"]
                continue
            }
            set value [dict get $values $figure]
            if {($low ne "" && $value < $low) || ($high ne "" && $value > $high)} {
                lappend found [list $sample $name "$figure = [format %.4g $value]"]
            }
        }
    }
    return $found
}

proc mc::summary {runs rows magnitude} {
    set offsets {}
    set codes {}
    foreach run $runs {
        lassign $run sample values problem
        if {$problem ne ""} {
            continue
        }
        foreach name {input_offset_mv trim_code} {
            if {![dict exists $values $name]} {
                error "sample $sample printed no $name"
            }
        }
        lappend offsets [dict get $values input_offset_mv]
        lappend codes [mc::signed_code [dict get $values trim_code]]
    }
    lassign [mc::spread $offsets] mean sigma low high
    lassign [mc::spread $codes] code_mean code_sigma code_low code_high
    set coverage [expr {$code_sigma > 0 ? $magnitude / $code_sigma : "inf"}]
    return [dict create samples [llength $runs] offset [list $mean $sigma $low $high] \
        codes [list $code_mean $code_sigma $code_low $code_high] coverage $coverage \
        misses [mc::misses $runs $rows]]
}

proc mc::report {summary seed} {
    lassign [dict get $summary offset] mean sigma low high
    lassign [dict get $summary codes] code_mean code_sigma code_low code_high
    set lines [list "| Figure | Value |" "|---|---|"]
    lappend lines "| Samples (seed $seed) | [dict get $summary samples] |"
    lappend lines "| Offset at the buffer input, mean and sigma | [format %.2f $mean] mV, [format %.2f $sigma] mV |"
    lappend lines "| Offset at the buffer input, least and greatest | [format %.2f $low] mV, [format %.2f $high] mV |"
    lappend lines "| Signed trim steps, mean and sigma | [format %.1f $code_mean], [format %.1f $code_sigma] |"
    lappend lines "| Signed trim steps, least and greatest | $code_low, $code_high |"
    lappend lines "| Trim range in sigmas of the signed steps | [format %.2f [dict get $summary coverage]] |"
    set misses [dict get $summary misses]
    lappend lines "| Samples that miss a row or failed to run | [llength [lsort -unique -index 0 $misses]] |"
    foreach miss $misses {
        lassign $miss sample row text
        lappend lines "| Miss: sample $sample, $row | $text |"
    }
    return [join $lines \n]\n
}

# The sizing report's section on the trim range, from the committed summary
# of the last make mc run
proc mc::section {path} {
    set lines [list "" "## Trim range over mismatch samples" ""]
    if {![file exists $path]} {
        lappend lines "make mc has not been run, so the trim range is checked against the 40 samples of sign-off only."
        return [join $lines \n]\n
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    if {![regexp {^<!-- generated by fog-gauge mc from the (\S+) bench's} $text -> bench]} {
        error "$path: no fog-gauge mc header naming its bench"
    }
    set body [regsub {^<!--[^\n]*-->\n+} $text {}]
    if {![string match "| Figure | Value |*" $body]} {
        error "$path: not a summary that fog-gauge mc wrote"
    }
    lappend lines "make mc ran the $bench bench on the schematic with the samples and seed below (char/[file tail $path]). The signed trim steps count down where TRIM<7> is high, and the range is 127 steps either way." ""
    return "[join $lines \n]\n$body"
}
