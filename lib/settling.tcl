# Step lengths of the settling study

namespace eval settling {
    # the reading ahead of the output pole first, then the nodes feeding it
    variable nodes {reading filter mixer}
    # Bias lines move by microvolts, far inside ngspice's tolerances, so they
    # are reported by how far they move rather than by when they settle.
    variable lines {vcm vquad vlower tail_mix}
}

# The shortest length from which every later window average stays within
# tolerance times the step (end value less zero) of the end value, as
# {length settled}. levels maps a length to its average, in any order. A
# node that is only within the band at the last length has not settled,
# and comes back with that length and settled 0.
proc settling::length {zero levels tolerance} {
    if {![dsp::finite $zero]} {
        error "settling: zero reading is not a number: $zero"
    }
    if {![dsp::finite $tolerance] || $tolerance <= 0} {
        error "settling: tolerance must be positive, got $tolerance"
    }
    if {[dict size $levels] < 2} {
        error "settling: needs two lengths or more, got [dict size $levels]"
    }
    dict for {length value} $levels {
        if {![dsp::finite $length] || $length <= 0} {
            error "settling: length is not a positive number: $length"
        }
        if {![dsp::finite $value]} {
            error "settling: reading at $length is not a number: $value"
        }
    }

    set lengths [lsort -real -decreasing [dict keys $levels]]
    set final [dict get $levels [lindex $lengths 0]]
    set step [expr {$final - $zero}]
    if {$step == 0} {
        error "settling: the step is zero"
    }
    set band [expr {$tolerance * abs($step)}]

    set settled [lindex $lengths 0]
    foreach length [lrange $lengths 1 end] {
        if {abs([dict get $levels $length] - $final) > $band} {
            break
        }
        set settled $length
    }
    return [list $settled [expr {$settled != [lindex $lengths 0]}]]
}

# zero and levels of one node from a run's figures
proc settling::levels {figures node} {
    set key settle_${node}_zero
    if {![dict exists $figures $key]} {
        error "settling: no $key"
    }
    set levels [dict create]
    dict for {name value} $figures {
        if {[regexp "^settle_${node}_(\[0-9\]+)ns\$" $name -> length]} {
            dict set levels $length $value
        }
    }
    return [list [dict get $figures $key] $levels]
}

# {node length settled} for every node of a run
proc settling::lengths {figures tolerance} {
    variable nodes
    set rows {}
    foreach node $nodes {
        lassign [settling::levels $figures $node] zero levels
        lappend rows [list $node {*}[settling::length $zero $levels $tolerance]]
    }
    return $rows
}

# {line microvolts} for every bias line of a run: its largest distance from
# the zero reading over the step
proc settling::line_moves {figures} {
    variable lines
    set rows {}
    foreach line $lines {
        lassign [settling::levels $figures $line] zero levels
        set largest 0.0
        dict for {length value} $levels {
            if {![dsp::finite $value]} {
                error "settling: $line at $length is not a number: $value"
            }
            set largest [expr {max($largest, abs($value - $zero))}]
        }
        lappend rows [list $line [expr {1e6 * $largest}]]
    }
    return $rows
}

# Relative change of the reading's step at a length when the time step is
# halved, in percent of the coarse step
proc settling::step_change_pct {coarse fine length} {
    foreach figures [list $coarse $fine] {
        foreach key [list settle_reading_zero settle_reading_${length}ns] {
            if {![dict exists $figures $key]} {
                error "settling: no $key"
            }
        }
    }
    set coarse_step [expr {[dict get $coarse settle_reading_${length}ns] - [dict get $coarse settle_reading_zero]}]
    set fine_step [expr {[dict get $fine settle_reading_${length}ns] - [dict get $fine settle_reading_zero]}]
    if {$coarse_step == 0} {
        error "settling: the coarse step is zero"
    }
    return [expr {100.0 * ($fine_step - $coarse_step) / $coarse_step}]
}

# figures of every run of a bench in a signoff sim folder, by run name
proc settling::read_runs {folder bench} {
    set logs [lsort [glob -nocomplain -type f -directory [file join $folder spec $bench] */run.log]]
    if {![llength $logs]} {
        error "settling: no runs of $bench under $folder"
    }
    set runs [dict create]
    foreach log $logs {
        dict set runs [file tail [file dirname $log]] [ngspice::results $log -may_fail zero_v]
    }
    return $runs
}

# The study's summary in markdown: each node's length and each line's
# largest move at each corner, and the change of the reading's step when
# the time step is halved
proc settling::report {coarse_folder fine_folder tolerance} {
    variable nodes
    variable lines
    set coarse [settling::read_runs $coarse_folder settling]
    set fine [settling::read_runs $fine_folder settling_fine]
    set corners [dict keys $coarse]
    set head "|---[string repeat |--- [llength $corners]]|"

    set table [list "| node | [join $corners { | }] |" $head]
    set cells [dict create]
    foreach corner $corners {
        foreach row [settling::lengths [dict get $coarse $corner] $tolerance] {
            lassign $row node length settled
            dict set cells $node $corner [expr {$settled ? "$length ns" : "not by $length ns"}]
        }
        foreach row [settling::line_moves [dict get $coarse $corner]] {
            dict set cells [lindex $row 0] $corner [format "%.1f uV" [lindex $row 1]]
        }
    }
    foreach node $nodes {
        lappend table "| $node | [join [dict values [dict get $cells $node]] { | }] |"
    }
    lappend table "" "| bias line, largest move | [join $corners { | }] |" $head
    foreach line $lines {
        lappend table "| $line | [join [dict values [dict get $cells $line]] { | }] |"
    }

    lappend table "" "| corner | time step | reading's step length | change of its step at half the time step |" "|---|---|---|---|"
    dict for {corner figures} $fine {
        if {![dict exists $coarse $corner]} {
            error "settling: no coarse run at $corner"
        }
        set row [lsearch -index 0 -inline [settling::lengths [dict get $coarse $corner] $tolerance] reading]
        set length [lindex $row 1]
        set change [settling::step_change_pct [dict get $coarse $corner] $figures $length]
        lappend table [format "| %s | 20 ps against 10 ps | %s ns | %+.4f %% |" $corner $length $change]
    }
    return [join $table \n]
}
