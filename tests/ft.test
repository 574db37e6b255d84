package require tcltest
namespace import ::tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
foreach library {toml ngspice ft} {
    source [file join $root lib $library.tcl]
}

proc failure {script} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error"
    }
    return $message
}

# peak

test peak-rising {} {
    ft::peak {{1e-4 3e10} {2e-4 8e10}}
} {2e-4 8e10}

test peak-falling {} {
    ft::peak {{1e-4 8e10} {2e-4 3e10}}
} {1e-4 8e10}

test peak-inside {} {
    ft::peak {{1e-4 5e10} {2e-4 9e10} {4e-4 7e10}}
} {2e-4 9e10}

test peak-empty {} {
    failure {ft::peak {}}
} {ft peak: empty curve}

# interpolation

test at-between-points {} {
    format %.4g [ft::at {{1e-4 4e10} {4e-4 8e10}} 2e-4]
} 6e+10

test at-below-range {} {
    string match "*lies outside the sweep*" [failure {ft::at {{1e-4 4e10} {4e-4 8e10}} 0.99e-4}]
} 1

test at-above-range {} {
    string match "*lies outside the sweep*" [failure {ft::at {{1e-4 4e10} {4e-4 8e10}} 4.01e-4}]
} 1

test fraction-rising-side {} {
    format %.4g [ft::current_at_fraction {{1e-4 2e10} {4e-4 6e10} {1e-3 1e11} {3e-3 5e10}} 0.4]
} 0.0002

test fraction-starts-above {} {
    string match "*starts above*" [failure {ft::current_at_fraction {{1e-4 5e10} {1e-3 1e11}} 0.4}]
} 1

test fraction-out-of-range {} {
    list [string match "*between 0 and 1*" [failure {ft::current_at_fraction {{1e-4 1e10} {1e-3 1e11}} 1.0}]] \
        [string match "*between 0 and 1*" [failure {ft::current_at_fraction {{1e-4 1e10} {1e-3 1e11}} 0}]]
} {1 1}

test grid-ends {} {
    set grid [ft::grid 10e-6 3e-3 26]
    list [llength $grid] [format %.3g [lindex $grid 0]] [format %.3g [lindex $grid end]]
} {26 1e-05 0.003}

# the committed curves

test csv-committed {} {
    set curves [ft::read_csv [file join $root char npn13g2_ft.csv]]
    lsort [dict keys $curves]
} [lsort {{typ 27.0} {typ 125.0} {typ -40.0} {wcs 27.0} {wcs 125.0} {wcs -40.0} {bcs 27.0} {bcs 125.0} {bcs -40.0}}]

test csv-garbled-current {} {
    failure {ft::read_csv [file join $cases ft_garbled_current.csv]}
} "[file join $cases ft_garbled_current.csv]:4: ic is not a number: 1.2.5e-05"

test csv-missing {} {
    failure {ft::read_csv [file join $cases ft_missing.csv]}
} "[file join $cases ft_missing.csv]: file not found or not readable"

test csv-no-columns {} {
    failure {ft::read_csv [file join $cases ft_no_header.csv]}
} "[file join $cases ft_no_header.csv]:2: expected the columns hbt,temp_c,ie_a,ic_a,ft_hz,ft_op_hz"

test csv-no-generator {} {
    failure {ft::read_csv [file join $cases ft_no_generator.csv]}
} "[file join $cases ft_no_generator.csv]:1: the first line must name the generator"

test csv-falling-currents {} {
    string match "*currents of typ 27.0 do not rise" [failure {ft::read_csv [file join $cases ft_falling.csv]}]
} 1

# h21 at 10 GHz against gm / (2 pi (Cbe + Cbc)) from the operating point,
# near the unit current, in the committed curves and in a fresh run
test csv-ft-against-operating-point {} {
    set curve [dict get [ft::read_csv [file join $root char npn13g2_ft.csv]] {typ 27.0}]
    set nearest {}
    foreach point $curve {
        if {$nearest eq "" || abs(log([lindex $point 0] / 170e-6)) < abs(log([lindex $nearest 0] / 170e-6))} {
            set nearest $point
        }
    }
    lassign $nearest ic ft ftop
    expr {$ft / $ftop > 0.85 && $ft / $ftop < 1.15}
} 1

test run-ft-against-operating-point {} {
    set folder [file join $root build test-ft point]
    file delete -force $folder
    set corner {name typical process tt vdd 3.3 temp 27}
    set deck [ft::deck [ngspice::corner_header $corner] {le 0.9u we 0.07u} 1.0 10e9 {170e-6}]
    set results [ngspice::run $folder $deck]
    lassign [lindex [ft::points $results {170e-6}] 0] ie ic ft ftop
    list [expr {abs($ic / 170e-6 - 1) < 0.02}] [expr {$ft > 60e9}] [expr {$ft / $ftop > 0.85 && $ft / $ftop < 1.15}]
} {1 1 1}

test points-missing-figure {} {
    failure {ft::points {ic_0 1e-4 ft_0 1e11} {1e-4}}
} {ft: the sweep printed no ftop_0}

tcltest::cleanupTests
