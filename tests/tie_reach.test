package require tcltest
namespace import ::tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
set scratch [file join $root build test-tie-reach]
file delete -force $scratch
file mkdir $scratch
exec $python [file join $root tests cases tie_reach draw.py] $scratch

# exit status and output of layout/rules/tie_reach.py, with the scratch
# folder taken out of the paths
proc run_check {args} {
    set status [catch {exec $::python [file join $::root layout rules tie_reach.py] {*}$args 2>@1} output]
    if {$status} {
        set status [lindex $::errorCode 2]
        regsub {\nchild process exited abnormally$} $output "" output
    }
    list $status [string map [list $::scratch/ ""] $output]
}
# exit status and last line
proc reach {args} {
    lassign [run_check {*}$args] status output
    list $status [lindex [split $output \n] end]
}
proc case {name} {
    reach [file join $::scratch $name.gds] case
}

# The kit's LU_b is 20 um: a far edge 5 nm inside it passes, 5 nm past it fails.
test tie-reach-inside {} {
    case inside
} {0 {tie_reach: case: 1 N+Activ shapes, 0 parts too far}}

test tie-reach-past {} {
    case past
} {1 {tie_reach: case: 1 N+Activ shapes, 1 parts too far}}

test tie-reach-past-where {} {
    regexp {in \(20\.000, -2\.000; 20\.005, 2\.000\)} [lindex [run_check [file join $scratch past.gds] case] 1]
} 1

test tie-reach-no-tie {} {
    case no_tie
} {1 {tie_reach: case: 1 N+Activ shapes, 1 parts too far}}

test tie-reach-two-past {both sides of the tie} {
    case two_past
} {1 {tie_reach: case: 2 N+Activ shapes, 2 parts too far}}

test tie-reach-nwell {an n-well tie is not in PWell} {
    case in_nwell
} {0 {tie_reach: case: no N+Activ in PWell}}

test tie-reach-no-n-activ {} {
    case no_n_activ
} {0 {tie_reach: case: no N+Activ in PWell}}

test tie-reach-missing-gds {} {
    reach [file join $scratch missing.gds] case
} {2 {tie_reach: no GDS at missing.gds}}

test tie-reach-garbled-gds {} {
    set path [file join $scratch garbled.gds]
    set handle [open $path w]
    puts $handle "not a layout"
    close $handle
    lindex [reach $path case] 0
} 2

test tie-reach-no-top-cell {} {
    reach [file join $scratch past.gds] other
} {2 {tie_reach: past.gds has no cell other}}

test tie-reach-no-kit {} {
    set saved [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : ""}]
    set env(PDK_ROOT) [file join $scratch nokit]
    set result [lindex [case past] 0]
    if {$saved eq ""} {
        unset env(PDK_ROOT)
    } else {
        set env(PDK_ROOT) $saved
    }
    set result
} 2

test tie-reach-usage {} {
    lindex [reach] 0
} 2

tcltest::cleanupTests
