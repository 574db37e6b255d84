package require tcltest
namespace import ::tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]
foreach library {toml ngspice mc} {
    source [file join $root lib $library.tcl]
}

set rows {
    {chain_zero_mc zero_v -0.5 -0.4}
    {chain_span_mc span_v 0.3 {}}
    {chain_output_mc max_output_v {} 0.5}
}
set cases [file join $root tests cases mc]

# sample 2 is 0.1 mV under the span row, sample 3 ran to the end of the range
# and is 0.1 mV over the output row
test misses-just-past {} {
    mc::misses [mc::read_runs $cases chain] $rows
} {{2 chain_span_mc {span_v = 0.2999}} {3 chain_zero_mc {no zero_v}} {3 chain_output_mc {max_output_v = 0.5001}}}

test misses-just-inside {} {
    mc::misses [list {1 {zero_v -0.4999 span_v 0.3 max_output_v 0.5}} {2 {zero_v -0.5 span_v 0.3001 max_output_v 0.4999}}] $rows
} {}

test signed-codes {} {
    lmap code {0 1 127 128 129 255} {mc::signed_code $code}
} {0 1 127 0 -1 -127}

test signed-code-garbled {} {
    list [catch {mc::signed_code 256} message] $message [catch {mc::signed_code 3.5}]
} {1 {trim code 256 is not a whole number from 0 to 255} 1}

# mean 2, sample sigma 2 by hand; least and greatest in both orders
test spread-both-orders {} {
    list [mc::spread {0 2 4}] [mc::spread {4 2 0}]
} {{2.0 2.0 0 4} {2.0 2.0 0 4}}

test spread-needs-two {} {
    catch {mc::spread {1.0}}
} 1

# codes 140, 3 and 255 are -12, +3 and -127 steps: mean -45.33, sample sigma
# 71.12 by hand, so the range of 127 steps is 1.786 sigma
test summary-of-cases {} {
    set summary [mc::summary [mc::read_runs $cases chain] $rows 127]
    list [dict get $summary samples] [lmap value [dict get $summary codes] {format %.2f $value}] \
        [format %.3f [dict get $summary coverage]]
} {3 {-45.33 71.12 -127.00 3.00} 1.786}

test missing-folder-fails {} {
    list [catch {mc::read_runs [file join $root tests cases nokit] chain} message] $message
} [list 1 "no mismatch samples of chain under [file join $root tests cases nokit]"]

# a garbled log is a failed run, which misses every row and leaves the
# spread to the other samples
test garbled-log-misses {} {
    set folder [file join $root build test-mc garbled]
    file delete -force $folder
    foreach sample {1 2 3} {
        file mkdir [file join $folder spec chain typical_sample_$sample]
        file copy [file join $cases spec chain typical_sample_$sample run.log] [file join $folder spec chain typical_sample_$sample]
    }
    file mkdir [file join $folder spec chain typical_sample_4]
    set handle [open [file join $folder spec chain typical_sample_4 run.log] w]
    puts $handle "trim_code = 1x4"
    close $handle
    set summary [mc::summary [mc::read_runs $folder chain] $rows 127]
    list [dict get $summary samples] [format %.2f [lindex [dict get $summary codes] 1]] \
        [lrange [lindex [dict get $summary misses] end] 0 1] \
        [string match "failed: *" [lindex [dict get $summary misses] end 2]]
} {4 71.12 {4 run} 1}

test summary-with-no-good-run {} {
    catch {mc::summary [list {1 {} {no log}} {2 {} {no log}}] $rows 127}
} 1

test section-without-run {} {
    string match "*make mc has not been run*" [mc::section [file join $root tests cases nokit.md]]
} 1

test section-garbled {} {
    set path [file join $root build test-mc garbled.md]
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle "samples 200"
    close $handle
    catch {mc::section $path}
} 1

test section-of-report {} {
    set path [file join $root build test-mc summary.md]
    set handle [open $path w]
    puts -nonewline $handle "<!-- generated -->\n\n[mc::report [mc::summary [mc::read_runs $cases chain] $rows 127] 1]"
    close $handle
    set text [mc::section $path]
    list [string match "*## Trim range over mismatch samples*" $text] [string match "*| Samples (seed 1) | 3 |*" $text]
} {1 1}

tcltest::cleanupTests
