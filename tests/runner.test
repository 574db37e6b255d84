package require tcltest
namespace import ::tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases runner]
set scratch [file join $root build test-runner]

# The runner in a folder of its own, with one sample test file and a misses list
proc run_with {misses} {
    global root cases scratch
    file delete -force $scratch
    file mkdir $scratch
    file copy [file join $root tests all.tcl] $scratch
    file copy [file join $cases sample.test.in] [file join $scratch sample.test]
    file copy [file join $cases $misses] [file join $scratch misses]
    set status [catch {exec [info nameofexecutable] [file join $scratch all.tcl]} output]
    set lines [lsearch -all -inline -not -exact [split [string trim $output] \n] "child process exited abnormally"]
    list $status [lindex $lines end]
}

test runner-listed-failure {} {
    run_with misses
} {0 {2 passed, 0 failed}}

test runner-listed-but-passing {} {
    run_with misses_stale
} {1 {2 passed, 1 failed}}

test runner-no-reason {} {
    run_with misses_no_reason
} {1 {tests/misses: no reason given in: listed-fails}}

tcltest::cleanupTests
