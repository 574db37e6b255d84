# Project files that every command reads

namespace eval project {}

proc project::limits {root} {
    return [toml::read [file join $root signoff detector.limits.toml]]
}

proc project::spec {root} {
    return [toml::read [file join $root spec detector.toml]]
}

# The sign-off configuration with the locked limits that it includes
proc project::config {root} {
    return [toml::read_with_includes [file join $root signoff detector.toml] $root]
}

# The max of the sign-off row (not a mismatch row) that holds a figure
proc project::row_limit {root figure} {
    foreach row [dict get [project::config $root] spec] {
        if {[dict get $row figure] eq $figure && [dict exists $row max] && ![dict exists $row samples]} {
            return [dict get $row max]
        }
    }
    error "signoff/detector.toml: no row holds $figure to a max"
}

# The run folder that signoff hands a bench's post step
proc project::signoff_dir {argument} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "no $argument given and SIGNOFF_DIR is not set"
    }
    return $::env(SIGNOFF_DIR)
}

# a post step's run log: the one given, or the sign-off run's own
proc project::run_log {log} {
    if {$log eq ""} {
        return [file join [project::signoff_dir LOG] run.log]
    }
    return $log
}

proc project::corners {limits} {
    if {![dict exists $limits corner] || ![llength [dict get $limits corner]]} {
        error "the specification names no corners"
    }
    return [dict get $limits corner]
}

proc project::write {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# A bench deck with the models of one corner and the netlists of its cells.
# The title stays first, and $ROOT names the folder the includes come from.
proc project::bench_deck {bench_path header netlists root} {
    if {![file readable $bench_path]} {
        error "$bench_path: file not found or not readable"
    }
    set handle [open $bench_path r]
    set lines [split [read $handle] \n]
    close $handle
    set cells {}
    foreach path $netlists {
        set handle [open $path r]
        append cells [read $handle] \n
        close $handle
    }
    set body [string map [list {$ROOT} $root] [join [lrange $lines 1 end] \n]]
    return "[lindex $lines 0]\n$header\n$cells\n$body"
}

# One bench at several corners, each in a run folder of its own under runs.
# Returns the figures of each corner in the order given.
proc project::run_bench {bench_path corners netlists root runs} {
    file delete -force $runs
    # an include's own includes name $ROOT, which ngspice reads from the environment
    set ::env(ROOT) $root
    set jobs {}
    foreach corner $corners {
        set deck [project::bench_deck $bench_path [ngspice::corner_header $corner] $netlists $root]
        lappend jobs [dict create folder [file join $runs [dict get $corner name]] deck $deck]
    }
    return [ngspice::run_all $jobs]
}
