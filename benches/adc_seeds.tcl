#!/usr/bin/env tclsh
# 6-bit phase errors of one recover run over many seeds of the ADC model:
# tclsh benches/adc_seeds.tcl LOG SAMPLES SEEDS

set root [file dirname [file dirname [file normalize [info script]]]]
foreach library {toml ngspice project dsp adc recover} {
    source [file join $root lib $library.tcl]
}

# seeds whose worst phase error is past the row's max
proc over {values limit} {
    return [llength [lmap value $values {expr {$value > $limit ? 1 : [continue]}}]]
}

proc seeds {root log samples count} {
    foreach value [list $samples $count] {
        if {![string is integer -strict $value] || $value < 1} {
            error "SAMPLES and SEEDS must be whole numbers of at least 1, got $value"
        }
    }
    set spec [project::spec $root]
    set steps [recover::steps [ngspice::results $log -may_fail zero_v]]
    set config [recover::config $spec]
    set adc [dict get $spec adc]
    dict set adc samples $samples

    # worst of the three phases, and the 45 degree one alone, by seed
    set worst {}
    set first {}
    for {set seed 1} {$seed <= $count} {incr seed} {
        dict set adc seed $seed
        set errors {}
        foreach figure [recover::figures $steps $config all $adc] {
            lassign $figure name value
            if {$name eq "phase_error_6bit_deg"} {
                lappend errors $value
            }
        }
        if {"nan" in $errors} {
            error "seed $seed: a 6-bit phase is undefined"
        }
        lappend worst [tcl::mathfunc::max {*}$errors]
        lappend first [lindex $errors 0]
    }
    set square 0.0
    foreach value $first {
        set square [expr {$square + $value ** 2}]
    }
    set limit [project::row_limit $root recover.phase_error_6bit_deg]
    return [list [expr {sqrt($square / $count)}] [over $worst $limit] [tcl::mathfunc::max {*}$worst]]
}

if {[info exists ::adc_seeds_library]} {
    return
}
if {[llength $argv] != 3} {
    puts stderr "usage: tclsh benches/adc_seeds.tcl LOG SAMPLES SEEDS"
    exit 2
}
lassign $argv log samples count
if {[catch {seeds $root $log $samples $count} result]} {
    puts stderr "adc_seeds: $result"
    exit 1
}
lassign $result rms over largest
puts "samples $samples, seeds $count: [format %.3f $rms] degree rms at the first phase step, [format %.3f $largest] degree at worst, $over seeds over the row"
