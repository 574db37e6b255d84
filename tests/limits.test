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

tcltest::cleanupTests
