package require tcltest
namespace import ::tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib budget.tcl]
set cases [file join $root tests cases budget]

proc failure {script} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error"
    }
    string map [list $::cases/ ""] $message
}

proc run {name cpu} {
    list $name typical [dict create cpu_s $cpu]
}

# read_run
test read-run {} {
    budget::read_run [file join $cases folder spec flat typical run.log]
} {points 24000 cpu_s 120.5 transient_s 96.0}

test read-run-last-of-each {ngspice prints its statistics again after each run} {
    budget::read_run [file join $cases folder spec flat slow_hot run.log]
} {points 30000 cpu_s 140.75 transient_s 90.0}

test read-run-no-transient {} {
    budget::read_run [file join $cases folder spec bias typical run.log]
} {cpu_s 2.5}

test read-run-missing {} {
    failure {budget::read_run [file join $cases absent.log]}
} {budget: no run log absent.log}

test read-run-garbled {} {
    failure {budget::read_run [file join $cases garbled.log]}
} {budget: garbled.log: garbled line: Total analysis time (seconds) = 1O.5}

test read-run-no-time-line {} {
    failure {budget::read_run [file join $cases no_time.log]}
} {budget: no_time.log: no time line}

test read-run-negative {} {
    failure {budget::read_run [file join $cases negative.log]}
} {budget: negative.log: garbled line: Total analysis time (seconds) = -3}

test read-run-points-alone {} {
    failure {budget::read_run [file join $cases points_alone.log]}
} {budget: points_alone.log: time points without a transient time, or the reverse}

# runs of a folder, faults included
test runs {} {
    lmap run [budget::runs [file join $cases folder]] {lrange $run 0 1}
} {{fault:doubled_tail:dc typical} {bias typical} {flat slow_hot} {flat typical}}

test runs-none {} {
    failure {budget::runs [file join $cases folder spec bias]}
} {budget: no run logs under folder/spec/bias}

# slowest run, both orders
test slowest-first {} {
    lindex [budget::slowest [list [run a 20.5] [run b 20.4]]] 0
} a

test slowest-second {} {
    lindex [budget::slowest [list [run a 20.4] [run b 20.5]]] 0
} b

test slowest-none {} {
    failure {budget::slowest {}}
} {budget: no runs to compare}

# 96 s over 24000 steps is 4 ms a step
test step-ms-hand {} {
    budget::step_ms [dict create cpu_s 120.5 points 24000 transient_s 96.0]
} 4.00

test step-ms-no-transient {} {
    budget::step_ms [dict create cpu_s 2.5]
} -

test report {} {
    budget::report [file join $cases folder]
} {| bench | run | CPU s | time steps | ms a step |
|---|---|---|---|---|
| fault:doubled_tail:dc | typical | 15.0 | 200 | 20.00 |
| bias | typical | 2.5 | - | - |
| flat | slow_hot | 140.8 | 30000 | 3.00 |
| flat | typical | 120.5 | 24000 | 4.00 |

| bench | runs | CPU s | slowest run | its CPU s |
|---|---|---|---|---|
| fault:doubled_tail:dc | 1 | 15.0 | typical | 15.0 |
| bias | 1 | 2.5 | typical | 2.5 |
| flat | 2 | 261.2 | slow_hot | 140.8 |

4 runs, 4.6 CPU minutes of analysis}

tcltest::cleanupTests
