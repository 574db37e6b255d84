# CPU time of the bench runs of a sign-off folder, from ngspice's statistics

namespace eval budget {}

# The last CPU time, accepted time points and transient time that a run log
# prints, as a dict with cpu_s and, for a run with a transient, points and
# transient_s. ngspice prints them cumulated over the run's analyses.
proc budget::read_run {log} {
    if {![file isfile $log]} {
        error "budget: no run log $log"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel

    set patterns {
        cpu_s {Total analysis time \(seconds\)}
        points {Accepted timepoints}
        transient_s {Transient analysis time}
    }
    set run [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        foreach {key pattern} $patterns {
            if {![regexp "^$pattern\\s*=\\s*(.*)\$" $line -> value]} {
                continue
            }
            if {![string is double -strict $value] || $value < 0} {
                error "budget: $log: garbled line: $line"
            }
            dict set run $key $value
        }
    }
    if {![dict exists $run cpu_s]} {
        error "budget: $log: no time line"
    }
    if {[dict exists $run points] != [dict exists $run transient_s]} {
        error "budget: $log: time points without a transient time, or the reverse"
    }
    return $run
}

# Every run of a folder as {bench run stats}, sorted. A fault's runs sit
# under faults/NAME/run/ and count as bench fault:NAME:BENCH.
proc budget::runs {folder} {
    set logs [glob -nocomplain -type f -directory $folder spec/*/*/run.log faults/*/run/spec/*/*/run.log]
    if {![llength $logs]} {
        error "budget: no run logs under $folder"
    }
    set runs {}
    foreach log [lsort $logs] {
        set parts [lrange [file split $log] [llength [file split $folder]] end]
        lassign [lrange $parts end-2 end-1] bench run
        if {[lindex $parts 0] eq "faults"} {
            set bench "fault:[lindex $parts 1]:$bench"
        }
        lappend runs [list $bench $run [budget::read_run $log]]
    }
    return $runs
}

# the run of the most CPU time
proc budget::slowest {runs} {
    if {![llength $runs]} {
        error "budget: no runs to compare"
    }
    set worst [lindex $runs 0]
    foreach run [lrange $runs 1 end] {
        if {[dict get [lindex $run 2] cpu_s] > [dict get [lindex $worst 2] cpu_s]} {
            set worst $run
        }
    }
    return $worst
}

# CPU milliseconds an accepted time step, or "-" for a run without one
proc budget::step_ms {stats} {
    if {![dict exists $stats points] || [dict get $stats points] == 0} {
        return -
    }
    return [format %.2f [expr {1000.0 * [dict get $stats transient_s] / [dict get $stats points]}]]
}

proc budget::report {folder} {
    set runs [budget::runs $folder]
    set lines [list "| bench | run | CPU s | time steps | ms a step |" "|---|---|---|---|---|"]
    set benches {}
    set total 0.0
    foreach run $runs {
        lassign $run bench name stats
        set points [expr {[dict exists $stats points] ? [format %.0f [dict get $stats points]] : "-"}]
        lappend lines [format "| %s | %s | %.1f | %s | %s |" $bench $name [dict get $stats cpu_s] $points [budget::step_ms $stats]]
        dict lappend benches $bench $run
        set total [expr {$total + [dict get $stats cpu_s]}]
    }

    lappend lines "" "| bench | runs | CPU s | slowest run | its CPU s |" "|---|---|---|---|---|"
    foreach bench [dict keys $benches] {
        set group [dict get $benches $bench]
        set sum 0.0
        foreach run $group {
            set sum [expr {$sum + [dict get [lindex $run 2] cpu_s]}]
        }
        set worst [budget::slowest $group]
        lappend lines [format "| %s | %d | %.1f | %s | %.1f |" $bench [llength $group] $sum [lindex $worst 1] [dict get [lindex $worst 2] cpu_s]]
    }
    lappend lines "" [format "%d runs, %.1f CPU minutes of analysis" [llength $runs] [expr {$total / 60.0}]]
    return [join $lines \n]
}
