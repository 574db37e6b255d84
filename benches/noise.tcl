#!/usr/bin/env tclsh
# Post step of the noise bench: the noise of one reading and of a
# difference of two, and the recovered-gain and phase sigmas they leave.
#
#     tclsh benches/noise.tcl ?FOLDER?
#
# FOLDER holds run.log and noise_density, and is $SIGNOFF_DIR unless given.
# A missing or garbled table, a missing signal level or an ngspice error in
# the log ends with exit status 1.

set root [file dirname [file dirname [file normalize [info script]]]]
foreach library {toml ngspice project dsp noise} {
    source [file join $root lib $library.tcl]
}

proc figures {root folder} {
    set spec [project::spec $root]
    lassign [noise::procedure $spec] count period separation
    lassign [dict get $spec signal phase_gains] first second
    set step [dict get $spec signal phase_step_deg]

    set values [ngspice::results [file join $folder run.log] -may_fail zero_v]
    foreach name {half_difference_mv unit_difference_mv} {
        if {![dict exists $values $name]} {
            error "run.log: no figure $name"
        }
    }
    set half [expr {1e-3 * [dict get $values half_difference_mv]}]
    set unit [expr {1e-3 * [dict get $values unit_difference_mv]}]

    set table [noise::read_table [file join $folder noise_density]]
    set reading [expr {sqrt([noise::reading_variance $table $count $period])}]
    set difference [expr {sqrt([noise::difference_variance $table $count $period $separation])}]

    return [list \
        noise_10khz_nv [expr {1e9 * [noise::density_at $table 1e4]}] \
        noise_1mhz_nv [expr {1e9 * [noise::density_at $table 1e6]}] \
        reading_noise_uv [expr {1e6 * $reading}] \
        difference_noise_uv [expr {1e6 * $difference}] \
        gain_sigma_pct [noise::gain_sigma_pct $difference $unit $half] \
        phase_sigma_deg [noise::phase_sigma_deg $difference $unit $first $second $step]]
}

if {[llength $argv] > 1} {
    puts stderr "usage: tclsh benches/noise.tcl ?FOLDER?"
    exit 2
}
set folder [lindex $argv 0]
if {[catch {
    if {$folder eq ""} {
        set folder [project::signoff_dir FOLDER]
    }
    figures $root $folder
} result]} {
    puts stderr "noise: $result"
    exit 1
}
foreach {name value} $result {
    puts "$name = [format %.6g $value]"
}
