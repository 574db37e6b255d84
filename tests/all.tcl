package require tcltest

set directory [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set skipped {}

proc report {total pass skip fail because created} {
    set ::counts [list $pass $fail]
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

    # skipped by constraint or by tcltest::Skip
    interp eval $child {
        trace add execution ::tcltest::Skipped leave {apply {{command code result op} {
            if {$code == 0 && $result} {::runner::skipped [lindex $command 1]}
        }}}
        trace add execution ::tcltest::_noticeSkipped enter {apply {{command op} {
            ::runner::skipped [lindex $command 1]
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
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
