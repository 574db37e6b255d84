package require tcltest
namespace import ::tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]
set detector [file join $root signoff detector.toml]
set limits [file join $root signoff detector.limits.toml]

proc lines {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    split $text \n
}

# top-level keys come before the first table header
proc top_value {path key} {
    foreach line [lines $path] {
        if {[regexp {^\s*\[} $line]} {
            break
        }
        if {[regexp "^\\s*$key\\s*=\\s*\"(\[^\"\]*)\"\\s*$" $line -> value]} {
            return $value
        }
    }
    return ""
}

test limits-include {} {
    set included {}
    foreach line [lines $detector] {
        if {[regexp {^\s*include\s*=(.*)$} $line -> value]} {
            foreach {quoted file} [regexp -all -inline {"([^"]*)"} $value] {
                lappend included $file
            }
        }
    }
    set included
} signoff/detector.limits.toml

test limits-exists {} {
    file isfile $limits
} 1

test limits-kind {} {
    top_value $limits kind
} analog

test limits-kit {} {
    top_value $limits kit
} ihp-sg13g2

test limits-corners {} {
    set corners {}
    set table ""
    foreach line [lines $limits] {
        if {[regexp {^\s*(\[\[?[^\]]*\]\]?)} $line -> table]} {
            continue
        }
        if {$table eq {[[corner]]} && [regexp {^\s*name\s*=\s*"([^"]*)"} $line -> name]} {
            lappend corners $name
        }
    }
    lsort $corners
} {fast_cold slow_hot typical}

# row limits from the project's rows and from the locked rows it includes
foreach library {toml project} {
    source [file join $root lib $library.tcl]
}

test row-limit-project {} {
    project::row_limit $root noise.gain_sigma_pct
} 0.5

test row-limit-locked {} {
    project::row_limit $root recover.phase_error_6bit_deg
} 1.0

test row-limit-missing {} {
    list [catch {project::row_limit $root nokit.gain_db} message] $message
} {1 {signoff/detector.toml: no row holds nokit.gain_db to a max}}

tcltest::cleanupTests
