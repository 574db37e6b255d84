package require tcltest

set directory [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set skipped {}
set missed {}

# Known misses: a listed test that fails is printed and not counted, and
# one that passes fails the run until its line is taken out.
set listed [dict create]
set handle [open [file join $directory misses] r]
foreach line [split [read $handle] \n] {
    if {[string trim $line] eq "" || [string index [string trim $line] 0] eq "#"} {
        continue
    }
    if {![regexp {^(\S+)\s+(\S.*)$} $line -> name reason]} {
        close $handle
        puts "tests/misses: no reason given in: $line"
        exit 1
    }
    dict set listed $name $reason
}
close $handle
set seen {}

proc report {total pass skip fail because created} {
    set ::counts [list $pass $fail]
}

proc listed {name} {
    lappend ::seen $name
    dict exists $::listed $name
}

proc missed {name} {
    lappend ::missed $name
}

proc skipped {name} {
    if {$name ni $::skipped} {
        lappend ::skipped $name
    }
}

foreach file [lsort [glob -directory $directory *.test]] {
    set counts {}
    set child [interp create]
    interp eval $child [package ifneeded tcltest [package present tcltest]]
    interp alias $child ::tcltest::ReportToParent {} report
    interp alias $child ::runner::skipped {} skipped
    interp alias $child ::runner::listed {} listed
    interp alias $child ::runner::missed {} missed

    # skipped by constraint or by tcltest::Skip
    interp eval $child {
        trace add execution ::tcltest::Skipped leave {apply {{command code result op} {
            if {$code == 0 && $result} {::runner::skipped [lindex $command 1]}
        }}}
        trace add execution ::tcltest::_noticeSkipped enter {apply {{command op} {
            ::runner::skipped [lindex $command 1]
        }}}
        trace add execution ::tcltest::test enter {apply {{command op} {
            set ::runner::before $::tcltest::numTests(Failed)
        }}}
        trace add execution ::tcltest::test leave {apply {{command code result op} {
            set name [lindex $command 1]
            if {[::runner::listed $name] && $::tcltest::numTests(Failed) > $::runner::before} {
                incr ::tcltest::numTests(Failed) -1
                ::runner::missed $name
            }
        }}}
    }

    set status [catch {interp eval $child [list source $file]} message]
    if {![llength $counts]} {
        set counts [interp eval $child {
            list $tcltest::numTests(Passed) $tcltest::numTests(Failed)
        }]
    }
    interp delete $child

    incr passed [lindex $counts 0]
    incr failed [lindex $counts 1]
    if {$status} {
        puts "[file tail $file] did not load: $message"
        incr failed
    }
}

if {[llength $skipped]} {
    puts "skipped: [join $skipped {, }]"
}
dict for {name reason} $listed {
    if {$name in $missed} {
        puts "listed miss: $name ($reason)"
    } elseif {$name in $seen} {
        puts "listed miss now passes, take it off tests/misses: $name"
        incr failed
    } else {
        puts "listed miss not found: $name"
        incr failed
    }
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
