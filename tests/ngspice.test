package require tcltest
namespace import ::tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root lib ngspice.tcl]

set scratch [file join $root build test-ngspice]
file delete -force $scratch
file mkdir $scratch

set models [file join [ngspice::kit_folder] models]

# the [[corner]] tables of the limits file, strings and numbers only
proc corners {path} {
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle
    set corners {}
    set inside 0
    foreach line $lines {
        set line [string trim $line]
        if {[string index $line 0] eq "\["} {
            set inside [expr {$line eq "\[\[corner\]\]"}]
            if {$inside} {
                lappend corners {}
            }
            continue
        }
        if {!$inside || ![regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
            continue
        }
        lset corners end [dict replace [lindex $corners end] $key [string trim $value \"]]
    }
    return $corners
}

proc sections {header} {
    set found {}
    foreach line [split $header \n] {
        if {[regexp {^\.lib (\S+) (\S+)$} $line -> path section]} {
            lappend found [file tail $path] $section
        }
    }
    return $found
}


proc failure {script} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error"
    }
    string map [list $::scratch/ "" $::cases "cases"] $message
}

proc first_line {text} {
    lindex [split $text \n] 0
}

proc read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc defined {path section} {
    regexp -nocase -line "^\\.lib\\s+$section\\s*\$" [read_text $path]
}

proc parse {name args} {
    ngspice::results [file join $::cases $name] {*}$args
}

proc near {value expected} {
    expr {abs($value - $expected) <= 1e-9 * abs($expected)}
}

# corner headers
set limits [corners [file join $root signoff detector.limits.toml]]
set typical [lindex $limits 0]

test header-corners {the three corners of the limits file} {
    lmap corner $limits {dict get $corner name}
} {typical slow_hot fast_cold}

test header-typical {} {
    sections [ngspice::corner_header [lindex $limits 0]]
} {cornerMOShv.lib mos_tt cornerHBT.lib hbt_typ cornerRES.lib res_typ cornerCAP.lib cap_typ}

test header-slow-hot {} {
    sections [ngspice::corner_header [lindex $limits 1]]
} {cornerMOShv.lib mos_ss cornerHBT.lib hbt_wcs cornerRES.lib res_wcs cornerCAP.lib cap_wcs}

test header-fast-cold {} {
    sections [ngspice::corner_header [lindex $limits 2]]
} {cornerMOShv.lib mos_ff cornerHBT.lib hbt_bcs cornerRES.lib res_bcs cornerCAP.lib cap_bcs}

test header-kit-libraries {every section is defined in the kit's own file} {
    set missing {}
    foreach corner $limits {
        foreach line [split [ngspice::corner_header $corner] \n] {
            if {[regexp {^\.lib (\S+) (\S+)$} $line -> path section]
                    && ([file dirname $path] ne $models || ![defined $path $section])} {
                lappend missing $line
            }
        }
    }
    set missing
} {}

test header-settings {} {
    lmap corner $limits {
        set header [ngspice::corner_header $corner]
        lmap pattern {{^\.temp .*$} {^\.param vdd=.*$} {^\.option seed=.*$}} {
            lindex [regexp -line -inline $pattern $header] 0
        }
    }
} {{{.temp 27} {.param vdd=3.3} {.option seed=1}} {{.temp 125} {.param vdd=2.97} {.option seed=1}} {{.temp -40} {.param vdd=3.63} {.option seed=1}}}

test header-seed {} {
    regexp -line -inline {^\.option seed=.*$} [ngspice::corner_header $typical -seed 17]
} {{.option seed=17}}

test header-nokit {} {
    failure {ngspice::corner_header $typical -kit nokit}
} {corner typical: kit nokit is not supported, only ihp-sg13g2}

test header-nokit-in-corner {} {
    failure {ngspice::corner_header [dict replace $typical kit nokit]}
} {corner typical: kit nokit is not supported, only ihp-sg13g2}

test header-unknown-key {} {
    failure {ngspice::corner_header [dict replace $typical hbts wcs]}
} {corner typical: unknown key hbts}

test header-unknown-hbt {} {
    failure {ngspice::corner_header [dict replace $typical hbt fastest]}
} {corner typical: unknown hbt corner "fastest", expected one of typ, bcs, wcs}

test header-unknown-process {} {
    failure {ngspice::corner_header [dict replace $typical process sf]}
} {corner typical: unknown process corner "sf", expected one of tt, ss, ff}

test header-unknown-res {} {
    failure {ngspice::corner_header [dict replace $typical res slow]}
} {corner typical: unknown res corner "slow", expected one of typ, bcs, wcs}

test header-no-vdd {} {
    failure {ngspice::corner_header [dict remove $typical vdd]}
} {corner typical: no vdd given}

# results parser
test results-formats {at, from and to, trig and targ, print lines, repeats} {
    set values [parse ngspice_measures.log]
    set expected {
        delay 7.344776e-10 peak 9.957487e-01 level 9.630728e-01 cross 2.23448e-09
        drop -2.325463e-01 ratio 9.67185e-01 v(a) 1.0 i(v1) -1.0e-03 gain 2.0
    }
    list [lsort [dict keys $values]] [lsort [dict keys [dict filter $expected script {name value} {
        near [dict get $values $name] $value
    }]]]
} [lrepeat 2 [lsort {delay peak level cross drop ratio v(a) i(v1) gain}]]

test results-garbled {a value that is not a number fails} {
    failure {parse ngspice_garbled.log}
} "ngspice run cases failed:\n    ngspice_garbled.log:4: unreadable figure \"gain                =  1.2.3\""

test results-nan {nan fails like a failed measure} {
    failure {parse ngspice_nan.log}
} "ngspice run cases failed:\n    ngspice_nan.log:4: measure gain is nan"

test results-nan-allowed {an allowed nan is left out} {
    parse ngspice_nan.log -may_fail gain
} {phase -45.0}

test results-twice {} {
    failure {parse ngspice_twice.log}
} "ngspice run cases failed:\n    ngspice_twice.log:5: gain printed again as 1.000100e+00, was 1.0 on line 4"

test results-twice-reversed {} {
    failure {parse ngspice_twice_reversed.log}
} "ngspice run cases failed:\n    ngspice_twice_reversed.log:5: gain printed again as 1.000000e+00, was 1.0001 on line 4"

test results-failed-measure {the error lines of a failed measure are listed with it} {
    failure {parse ngspice_failed_measure.log}
} [join {
    "ngspice run cases failed:"
    "ngspice_failed_measure.log:17: measure never failed"
    "ngspice_failed_measure.log:16: Error: measure  never  when(WHEN) : out of interval"
    "ngspice_failed_measure.log:26: measure twice_never failed"
    "ngspice_failed_measure.log:21: Undefined parameter \[never\]"
    "ngspice_failed_measure.log:23: Expression err: never*2\}"
    "ngspice_failed_measure.log:25: Cannot compute substitute"
} "\n    "]

test results-failed-allowed {} {
    parse ngspice_failed_measure.log -may_fail {never twice_never}
} {rise 2.360728e-9 ok 0.9685288}

test results-failed-partly-allowed {} {
    failure {parse ngspice_failed_measure.log -may_fail never}
} [join {
    "ngspice run cases failed:"
    "ngspice_failed_measure.log:26: measure twice_never failed"
    "ngspice_failed_measure.log:21: Undefined parameter \[never\]"
    "ngspice_failed_measure.log:23: Expression err: never*2\}"
    "ngspice_failed_measure.log:25: Cannot compute substitute"
} "\n    "]

test results-error-line {an error outside any measure} {
    failure {parse ngspice_error_line.log -may_fail ic}
} [join {
    "ngspice run cases failed:"
    "ngspice_error_line.log:12: Error: unrecognized analysis type 'op' for the following .meas statement on line 965:"
} "\n    "]

test results-empty-window {ngspice 45 prints 0 for a window past the end} {
    failure {parse ngspice_empty_window.log}
} [join {
    "ngspice run cases failed:"
    "ngspice_empty_window.log:4: measure level has an empty window (from=3.000000e-09 to=2.000000e-09)"
    "ngspice_empty_window.log:5: measure area has an unreadable position (from=nan to=2.00000e-09)"
} "\n    "]

test results-missing-log {} {
    failure {ngspice::results [file join $scratch nowhere run.log]}
} "ngspice run nowhere failed:\n    no log run.log"

test results-empty-log {} {
    file mkdir [file join $scratch empty]
    close [open [file join $scratch empty run.log] w]
    failure {ngspice::results [file join $scratch empty run.log]}
} "ngspice run empty failed:\n    run.log is empty"

# simulations
set header [ngspice::corner_header $typical]

set npn "npn13G2 collector current at VCE 1 V, VBE 0.85 V
$header
vc c 0 1
vb b 0 0.85
xq1 c b 0 0 npn13G2 Nx=1 le=0.9u we=0.07u
.dc vb 0.8 0.9 0.01
.meas dc ic find par('-i(vc)') at=0.85
.control
echo kit \"\$PDK\"
echo threads \"\$OMP_NUM_THREADS\"
.endc
.end"

proc rc_deck {title value args} {
    set lines [list $title "v1 in 0 pulse(0 $value 1n 1n 1n 5n 20n)" "r1 in out 1k" "c1 out 0 1p" \
        ".tran 10p 20n" ".meas tran level find v(out) at=7n" {*}$args ".end"]
    join $lines \n
}

test run-npn {IHP models load while PDK=sky130A} {
    set saved [array get env PDK]
    set env(PDK) sky130A
    try {
        set values [ngspice::run [file join $scratch npn] $npn]
    } finally {
        unset env(PDK)
        array set env $saved
    }
    set ic [dict get $values ic]
    list [dict keys $values] [expr {$ic > 1e-6 && $ic < 10e-3}]
} {ic 1}

test run-npn-environment {own .spiceinit read, PDK and threads set for the child} {
    set log [read_text [file join $scratch npn run.log]]
    list [regexp {Compatibility modes selected: hs a} $log] [regexp -line {^kit ihp-sg13g2$} $log] \
        [regexp -line {^threads 1$} $log]
} {1 1 1}

test run-spiceinit {} {
    set lines [split [string trim [read_text [file join $scratch npn .spiceinit]]] \n]
    set osdi [lmap line $lines {
        if {![regexp {^osdi (\S+)$} $line -> path]} continue
        list [file tail $path] [expr {[file dirname $path] eq [file join [ngspice::kit_folder] osdi]}] \
            [file readable $path]
    }]
    list [lrange $lines 0 1] $osdi [regexp skywaterpdk [join $lines]]
} {{{set ngbehavior=hsa} {set num_threads=1}} {{psp103.osdi 1 1} {psp103_nqs.osdi 1 1} {r3_cmc.osdi 1 1} {mosvar.osdi 1 1}} 0}

test run-deck-written {} {
    expr {[read_text [file join $scratch npn deck.sp]] eq "$npn\n"}
} 1

test run-unknown-element {} {
    set message [failure {ngspice::run [file join $scratch unknown_element] \
        [rc_deck "unknown element" 1 "zz1 out 0 1"]}]
    list [first_line $message] [regexp {Error on line 7 or its substitute:\n.*Unable to find definition of model} $message]
} {{ngspice run unknown_element failed:} 1}

test run-missing-subckt {} {
    set message [failure {ngspice::run [file join $scratch missing_subckt] \
        [rc_deck "missing subcircuit" 1 "x1 out 0 nosuchcell"]}]
    list [first_line $message] [regexp {unknown subckt: x1 out 0 nosuchcell} $message]
} {{ngspice run missing_subckt failed:} 1}

test run-failed-measure {} {
    failure {ngspice::run [file join $scratch failed_measure] \
        [rc_deck "measure that never crosses" 1 ".meas tran never when v(out)=5"]}
} [join {
    "ngspice run failed_measure failed:"
    "run.log:27: measure never failed"
    "run.log:26: Error: measure  never  when(WHEN) : out of interval"
} "\n    "]

test run-failed-measure-allowed {} {
    set values [ngspice::run [file join $scratch failed_allowed] \
        [rc_deck "measure that never crosses" 1 ".meas tran never when v(out)=5"] -may_fail never]
    list [dict keys $values] [expr {abs([dict get $values level] - 1) < 0.01}]
} {level 1}

test run-not-empty {a used folder is refused} {
    failure {ngspice::run [file join $scratch failed_allowed] [rc_deck "again" 1]}
} {ngspice run failed_allowed: folder is not empty, pass -reuse 1 to run in it again}

test run-reuse {} {
    set values [ngspice::run [file join $scratch failed_allowed] [rc_deck "again" 2] -reuse 1]
    expr {abs([dict get $values level] - 2) < 0.02}
} 1

test run-no-title {} {
    failure {ngspice::run [file join $scratch no_title] ".tran 1n 2n\n.end"}
} {ngspice run no_title: the deck must begin with its title line}

test run-unknown-option {} {
    failure {ngspice::run [file join $scratch unknown_option] [rc_deck "option" 1] -threads 4}
} {ngspice run unknown_option: unknown option -threads, expected one of -timeout, -may_fail, -reuse}

test run-timeout {} {
    set deck [join {
        "long transient"
        "v1 in 0 sin(0 1 1e9)"
        "r1 in out 1k"
        "c1 out 0 1p"
        ".tran 1p 1m"
        ".meas tran peak max v(out)"
        ".end"
    } \n]
    failure {ngspice::run [file join $scratch timeout] $deck -timeout 0.5}
} "ngspice run timeout failed:\n    timed out after 0.5 s"

# parallel runs
proc job {name value args} {
    dict create folder [file join $::scratch $name] deck [rc_deck $name $value {*}$args]
}

test run-all {results in job order, first job the slowest} {
    set jobs [list \
        [dict replace [job all_a 1] deck [rc_deck all_a 1 ".tran 1p 400n"]] \
        [job all_b 2] [job all_c 3]]
    set results [ngspice::run_all $jobs -cores 2]
    lmap values $results {format %.1f [dict get $values level]}
} {1.0 2.0 3.0}

test run-all-failing {exactly the failing folder, the others' results in order} {
    set jobs [list [job fail_a 1] [job fail_b 2 ".meas tran never when v(out)=5"] [job fail_c 3]]
    set status [catch {ngspice::run_all $jobs -cores 3} message options]
    set code [dict get $options -errorcode]
    list $status [first_line [string map [list $scratch/ ""] $message]] \
        [lrange $code 0 1] [expr {[lindex $code 2] eq [list [file join $scratch fail_b]]}] \
        [lmap values [lindex $code 3] {
            if {![llength $values]} {list none} else {format %.1f [dict get $values level]}
        }] \
        [lmap name {fail_a fail_b fail_c} {file exists [file join $scratch $name run.log]}]
} {1 {ngspice runs failed: fail_b} {NGSPICE FAILED} 1 {1.0 none 3.0} {1 1 1}}

test run-all-bad-job {a job that cannot start is reported with the others} {
    set jobs [list [job bad_a 1] [dict create folder [file join $scratch bad_b] deck ".end"]]
    set status [catch {ngspice::run_all $jobs -cores 1} message options]
    list $status [first_line [string map [list $scratch/ ""] $message]] \
        [lmap values [lindex [dict get $options -errorcode] 3] {llength $values}]
} {1 {ngspice runs failed: bad_b} {2 0}}

tcltest::cleanupTests
