# Output noise of the detector as the self-test reads it
#
# A reading is the mean of N samples taken Ts apart, and the test subtracts
# two readings taken T apart. With R the autocorrelation of the output noise,
#
#     var(reading)    = 1/N^2 sum_m (N - |m|) R(m Ts)
#     var(difference) = 2/N^2 sum_m (N - |m|) (R(m Ts) - R(T + m Ts))
#
# for m from -(N - 1) to N - 1. Sampling folds every band onto the samples,
# so nothing above fs/2 is dropped. R comes from the single-sided density,
# taken as linear in frequency between the rows of the table.

namespace eval noise {}

# Reads a two-column table (frequency in Hz, density in V/sqrt(Hz)) as
# ngspice's wrdata writes it, and returns {frequencies psd} with the psd in
# V^2/Hz.
proc noise::read_table {path} {
    if {![file exists $path]} {
        error "noise table $path does not exist"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set frequencies {}
    set psd {}
    set row 0
    foreach line [split $text \n] {
        incr row
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2} {
            error "$path line $row: expected a frequency and a density, got \"[string trim $line]\""
        }
        lassign $fields frequency density
        foreach value $fields {
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                error "$path line $row: not a number: $value"
            }
        }
        if {$frequency <= 0 || $density < 0} {
            error "$path line $row: frequency must be positive and density not negative"
        }
        if {[llength $frequencies] && $frequency <= [lindex $frequencies end]} {
            error "$path line $row: frequencies must rise, $frequency follows [lindex $frequencies end]"
        }
        lappend frequencies [expr {double($frequency)}]
        lappend psd [expr {double($density) ** 2}]
    }
    if {[llength $frequencies] < 2} {
        error "noise table $path has [llength $frequencies] rows, needs at least two"
    }
    return [list $frequencies $psd]
}

# Sum of uncorrelated sources given on one frequency grid
proc noise::sum {args} {
    if {[llength $args] == 0} {
        error "noise sum: no tables"
    }
    lassign [lindex $args 0] frequencies total
    foreach table [lrange $args 1 end] {
        lassign $table grid psd
        if {[llength $grid] != [llength $frequencies]} {
            error "noise sum: tables have [llength $frequencies] and [llength $grid] rows"
        }
        foreach a $frequencies b $grid {
            if {abs($a - $b) > 1e-9 * $a} {
                error "noise sum: frequency grids differ at $a and $b Hz"
            }
        }
        set total [lmap a $total b $psd {expr {$a + $b}}]
    }
    return [list $frequencies $total]
}

# Density in V/sqrt(Hz) at one frequency inside the table, interpolated on
# log scales
proc noise::density_at {table frequency} {
    lassign $table frequencies psd
    if {$frequency < [lindex $frequencies 0] || $frequency > [lindex $frequencies end]} {
        error "noise density: $frequency Hz is outside the table"
    }
    foreach low [lrange $frequencies 0 end-1] high [lrange $frequencies 1 end] \
        low_psd [lrange $psd 0 end-1] high_psd [lrange $psd 1 end] {
        if {$frequency <= $high} {
            if {$low_psd <= 0 || $high_psd <= 0} {
                return [expr {sqrt($low_psd + ($high_psd - $low_psd) * ($frequency - $low) / ($high - $low))}]
            }
            set slope [expr {log($high_psd / $low_psd) / log($high / $low)}]
            return [expr {sqrt($low_psd * pow($frequency / $low, $slope))}]
        }
    }
}

# Weights of the table's rows in a sum of autocorrelations: with lags and
# their coefficients c, the rows' psd times the weights sum to
# sum c R(lag). Between rows the psd is linear in frequency, and each
# segment's integral against the cosine is taken in closed form.
proc noise::lag_weights {frequencies lags coefficients} {
    set rows [llength $frequencies]
    set weights [lrepeat $rows 0.0]
    set pi [expr {acos(-1)}]
    foreach lag $lags coefficient $coefficients {
        set omega [expr {2.0 * $pi * abs($lag)}]
        set updated {}
        set carry 0.0
        foreach a [lrange $frequencies 0 end-1] b [lrange $frequencies 1 end] weight [lrange $weights 0 end-1] {
            set width [expr {$b - $a}]
            if {$omega * $width < 1e-2} {
                # Simpson's rule where the cosine hardly turns
                set middle [expr {2.0 * cos($omega * 0.5 * ($a + $b))}]
                set low [expr {$width / 6.0 * (cos($omega * $a) + $middle)}]
                set high [expr {$width / 6.0 * ($middle + cos($omega * $b))}]
            } else {
                set bend [expr {(cos($omega * $b) - cos($omega * $a)) / ($omega * $omega * $width)}]
                set low [expr {-sin($omega * $a) / $omega - $bend}]
                set high [expr {sin($omega * $b) / $omega + $bend}]
            }
            lappend updated [expr {$weight + $coefficient * ($low + $carry)}]
            set carry $high
        }
        lappend updated [expr {[lindex $weights end] + $coefficient * $carry}]
        set weights $updated
    }
    return $weights
}

proc noise::check_procedure {count period {separation ""}} {
    if {![string is integer -strict $count] || $count < 1} {
        error "noise: the sample count must be a positive integer, got $count"
    }
    if {![string is double -strict $period] || $period <= 0} {
        error "noise: the sample period must be positive, got $period"
    }
    if {$separation ne "" && (![string is double -strict $separation] || $separation < $count * $period)} {
        error "noise: two readings $separation s apart would overlap"
    }
}

# Row weights of the variance of one reading (the mean of count samples
# period apart)
proc noise::reading_weights {frequencies count period} {
    noise::check_procedure $count $period
    set lags {}
    set coefficients {}
    for {set m [expr {1 - $count}]} {$m < $count} {incr m} {
        lappend lags [expr {$m * $period}]
        lappend coefficients [expr {double($count - abs($m)) / $count / $count}]
    }
    noise::lag_weights $frequencies $lags $coefficients
}

# Row weights of the variance of the difference of two readings whose
# first samples are separation apart
proc noise::difference_weights {frequencies count period separation} {
    noise::check_procedure $count $period $separation
    set lags {}
    set coefficients {}
    for {set m [expr {1 - $count}]} {$m < $count} {incr m} {
        set share [expr {2.0 * ($count - abs($m)) / $count / $count}]
        lappend lags [expr {$m * $period}] [expr {$separation + $m * $period}]
        lappend coefficients $share [expr {-$share}]
    }
    noise::lag_weights $frequencies $lags $coefficients
}

# Variance in V^2 of a table under row weights
proc noise::variance {table weights} {
    lassign $table frequencies psd
    if {[llength $weights] != [llength $psd]} {
        error "noise variance: [llength $weights] weights for [llength $psd] rows"
    }
    set total 0.0
    foreach weight $weights value $psd {
        set total [expr {$total + $weight * $value}]
    }
    return $total
}

proc noise::reading_variance {table count period} {
    noise::variance $table [noise::reading_weights [lindex $table 0] $count $period]
}

proc noise::difference_variance {table count period separation} {
    noise::variance $table [noise::difference_weights [lindex $table 0] $count $period $separation]
}

# Standard deviation of a function of independent differences that each
# carry the same sigma, from central differences
proc noise::propagate {function values sigma} {
    set total 0.0
    for {set index 0} {$index < [llength $values]} {incr index} {
        set value [lindex $values $index]
        set step [expr {1e-6 * abs($value)}]
        set up [lreplace $values $index $index [expr {$value + $step}]]
        set down [lreplace $values $index $index [expr {$value - $step}]]
        set slope [expr {([{*}$function {*}$up] - [{*}$function {*}$down]) / (2.0 * $step)}]
        set total [expr {$total + ($slope * $sigma) ** 2}]
    }
    return [expr {sqrt($total)}]
}

proc noise::gain_of {reference path} {
    dsp::path_gain $reference $path 2
}

proc noise::phase_of {reference first second combined} {
    dsp::phase_deg [dsp::path_gain $reference $first 2] [dsp::path_gain $reference $second 2] \
        [dsp::path_gain $reference $combined 2]
}

# Recovered-gain sigma in percent at the gain that gives the difference
# path, against the reference difference, both in V
proc noise::gain_sigma_pct {sigma reference path} {
    set gain [noise::gain_of $reference $path]
    expr {100.0 * [noise::propagate noise::gain_of [list $reference $path] $sigma] / $gain}
}

# Recovered-phase sigma in degrees for two paths of gains first and second
# at a phase step, on a square law. The path differences follow from the
# reference difference: G^2 times it for each path, and the law of cosines
# for both together.
proc noise::phase_sigma_deg {sigma reference first second step_deg} {
    set cosine [expr {cos($step_deg * acos(-1) / 180.0)}]
    set combined [expr {$first ** 2 + $second ** 2 + 2.0 * $first * $second * $cosine}]
    set differences [list $reference [expr {$first ** 2 * $reference}] \
        [expr {$second ** 2 * $reference}] [expr {$combined * $reference}]]
    noise::propagate noise::phase_of $differences $sigma
}

# Device spectra from the noise plot that ngspice's write command stores in
# ASCII. Returns {frequencies totals}, where totals maps each device's total
# output noise vector to its psd in V^2/Hz. A device's parts (name_part)
# are left out because its total holds them, flicker noise included.
proc noise::read_raw {path} {
    if {![file exists $path]} {
        error "noise plot $path does not exist"
    }
    set handle [open $path r]
    set names {}
    set count ""
    set points ""
    while {[gets $handle line] >= 0} {
        regexp {^No\. Variables:\s*(\d+)} $line -> count
        regexp {^No\. Points:\s*(\d+)} $line -> points
        if {$line eq "Variables:"} {
            break
        }
    }
    if {$count eq "" || $points eq ""} {
        close $handle
        error "$path: no variable or point count in the header"
    }
    for {set index 0} {$index < $count} {incr index} {
        if {[gets $handle line] < 0} {
            close $handle
            error "$path: the variable list ends early"
        }
        lappend names [lindex $line 1]
    }
    if {[gets $handle line] < 0 || [string trim $line] ne "Values:"} {
        close $handle
        error "$path: no values follow the variable list"
    }
    set values [regexp -all -inline {\S+} [read $handle]]
    close $handle
    if {[llength $values] != $points * ($count + 1)} {
        error "$path: [llength $values] values, expected [expr {$points * ($count + 1)}]"
    }
    if {[lindex $names 0] ne "frequency"} {
        error "$path: the first variable is [lindex $names 0], not frequency"
    }

    set known [dict create]
    foreach name $names {
        dict set known $name 1
    }
    set columns {}
    for {set index 1} {$index < $count} {incr index} {
        set name [lindex $names $index]
        if {![string match onoise_* $name] || $name eq "onoise_spectrum"} {
            continue
        }
        set part 0
        set cut [string length $name]
        while {[set cut [string last _ $name [expr {$cut - 1}]]] > 7} {
            if {[dict exists $known [string range $name 0 [expr {$cut - 1}]]]} {
                set part 1
                break
            }
        }
        if {!$part} {
            dict set columns $name $index
        }
    }

    set stride [expr {$count + 1}]
    set frequencies {}
    for {set point 0} {$point < $points} {incr point} {
        lappend frequencies [lindex $values [expr {$point * $stride + 1}]]
    }
    set totals [dict create]
    dict for {name index} $columns {
        set psd {}
        for {set point 0} {$point < $points} {incr point} {
            set density [lindex $values [expr {$point * $stride + 1 + $index}]]
            if {![string is double -strict $density]} {
                error "$path: not a number in $name: $density"
            }
            lappend psd [expr {double($density) ** 2}]
        }
        dict set totals $name $psd
    }
    return [list $frequencies $totals]
}

# Difference variance of each group of devices, where groups maps a group
# name to the top-level instances in it and "other" takes the rest
proc noise::group_variances {frequencies totals weights groups} {
    set result [dict create other 0.0]
    dict for {group instances} $groups {
        dict set result $group 0.0
    }
    dict for {name psd} $totals {
        set instance ""
        regexp {^onoise_[a-z]\.([^.]+)\.} $name -> instance
        set owner other
        dict for {group instances} $groups {
            if {$instance in $instances} {
                set owner $group
            }
        }
        dict set result $owner [expr {[dict get $result $owner] + [noise::variance [list $frequencies $psd] $weights]}]
    }
    return $result
}

# The device that an output noise vector belongs to: the kit subcircuit
# instance whose inner element it names (onoise_q.xmixer.xq1_1.qnpn13g2 and
# onoise_r.xmixer.xq1_1.rsub both belong to xmixer.xq1_1), or an element of
# the bench itself (onoise_rtermp)
proc noise::device_of {name} {
    if {![regexp {^onoise_(.+)$} $name -> rest]} {
        error "noise vector $name is not an output noise"
    }
    set parts [split $rest .]
    if {[llength $parts] == 1} {
        return $rest
    }
    if {[llength $parts] < 3} {
        error "noise vector $name names no instance"
    }
    return [join [lrange $parts 1 end-1] .]
}

# The netlists' devices by instance path: repeated instances of one model,
# nodes and size are one device, as fog-gauge devices lists them. Returns a
# dict from each instance path (xbuffer.xm1p) to {device instances model
# size}, where device is the path of the first instance.
proc noise::device_table {folder top} {
    set table [dict create]
    foreach cell [dict get [netlist::read_subckt [file join $folder $top.spice] $top] instances] {
        set path [string tolower [dict get $cell name]]
        set model [dict get $cell model]
        foreach device [netlist::devices [netlist::read_subckt [file join $folder $model.spice] $model]] {
            set params [dict get $device params]
            set size {}
            set keys [lsort [dict keys $params]]
            set first [lmap key {w l} {if {$key ni $keys} continue; set key}]
            foreach key [concat $first [lsearch -all -inline -not -regexp $keys {^(w|l)$}]] {
                set value [dict get $params $key]
                if {$key in {w l le we}} {
                    lappend size "$key=[format %g [expr {$value * 1e6}]]u"
                } else {
                    lappend size "$key=[format %g $value]"
                }
            }
            set size [join $size]
            set names [lmap name [dict get $device names] {string tolower $name}]
            set entry [list $path.[lindex $names 0] [llength $names] [dict get $device model] $size]
            foreach name $names {
                dict set table $path.$name $entry
            }
        }
    }
    return $table
}

# One corner of a run folder of the noise_sources bench: the device spectra,
# the row weights of a difference of two readings and that difference's
# variance for the whole output
proc noise::source_run {folder name spec} {
    lassign [noise::procedure $spec] count period separation
    set run [file join $folder spec noise_sources $name]
    lassign [noise::read_raw [file join $run noise_sources.raw]] frequencies totals
    set weights [noise::difference_weights $frequencies $count $period $separation]
    set whole [noise::difference_variance [noise::read_table [file join $run noise_density]] $count $period $separation]
    return [dict create frequencies $frequencies totals $totals weights $weights whole $whole]
}

# Parts of the output noise must add up to the whole within 1 %.
proc noise::check_sum {label parts whole} {
    if {$whole <= 0} {
        error "$label the whole output noise is not positive"
    }
    if {abs($parts / $whole - 1.0) > 0.01} {
        error "$label the devices sum to [format %.4g $parts] V^2 against [format %.4g $whole] V^2 for the whole output"
    }
}

# Each device's share of the difference noise, largest first, as rows of
# {device instances model size uv percent}. Vectors of one device are summed
# and an element missing from the table is the bench's own. The shares must
# add up to the whole output's variance within 1 %. Shares that agree to
# the four digits that the table prints keep the order of their names, so
# a rerun that moves the last digits leaves the table as it was.
proc noise::device_shares {frequencies totals weights whole table} {
    set variances [dict create]
    set entries [dict create]
    dict for {name psd} $totals {
        set path [noise::device_of $name]
        if {[dict exists $table $path]} {
            set entry [dict get $table $path]
        } else {
            set entry [list $path 1 bench ""]
        }
        set device [lindex $entry 0]
        dict set entries $device $entry
        if {![dict exists $variances $device]} {
            dict set variances $device 0.0
        }
        dict set variances $device [expr {[dict get $variances $device] + [noise::variance [list $frequencies $psd] $weights]}]
    }
    if {![dict size $variances]} {
        error "noise shares: no device noise"
    }
    noise::check_sum "noise shares:" [tcl::mathop::+ {*}[dict values $variances]] $whole
    set rows {}
    dict for {device variance} $variances {
        lassign [dict get $entries $device] - count model size
        lappend rows [list $device $count $model $size [expr {1e6 * sqrt(max(0.0, $variance))}] [expr {100.0 * $variance / $whole}]]
    }
    set keyed [lmap row [lsort -index 0 $rows] {linsert $row end [format %.4g [lindex $row 5]]}]
    return [lmap row [lsort -real -decreasing -index 6 $keyed] {lrange $row 0 5}]
}

# Procedure constants from the design table
proc noise::procedure {spec} {
    set count [dict get $spec adc samples]
    set period [expr {1.0 / [dict get $spec adc sample_rate_hz]}]
    set separation [expr {$count * $period + [dict get $spec adc settling_s]}]
    return [list $count $period $separation]
}

# The split of the difference noise at each corner of a run folder of the
# noise_sources bench: the mixer core, whose shot noise falls against the
# signal as the tail grows, and the rest. The filter stays in the rest,
# because the flicker noise of its resistors does not fall with the tail:
# a load keeps its I R at the drop while its area shrinks. Rows are
# {corner half_mv unit_mv mixer_uv other_uv}.
proc noise::split_runs {folder corners spec} {
    set rows {}
    foreach corner $corners {
        set name [dict get $corner name]
        set run [file join $folder spec noise_sources $name]
        set values [ngspice::results [file join $run run.log] -may_fail zero_v]
        foreach figure {half_difference_mv unit_difference_mv} {
            if {![dict exists $values $figure]} {
                error "$run/run.log: no figure $figure"
            }
        }
        set source [noise::source_run $folder $name $spec]
        dict with source {
            set groups [noise::group_variances $frequencies $totals $weights {mixer xmixer}]
        }
        noise::check_sum "$name:" [expr {[dict get $groups mixer] + [dict get $groups other]}] $whole
        lappend rows [list $name [dict get $values half_difference_mv] [dict get $values unit_difference_mv] \
            [expr {1e6 * sqrt([dict get $groups mixer])}] [expr {1e6 * sqrt([dict get $groups other])}]]
    }
    return $rows
}

# Device shares at the typical and the noise corner of a run folder of the
# noise_sources bench. Returns a dict from corner to its rows.
proc noise::share_runs {folder corners spec table} {
    set result [dict create]
    foreach name [list typical [dict get $spec mixer noise_corner]] {
        # the corner must be one of the specification's
        size::corner $corners $name
        set source [noise::source_run $folder $name $spec]
        dict with source {
            dict set result $name [noise::device_shares $frequencies $totals $weights $whole $table]
        }
    }
    return $result
}

set noise::shares_header "corner,device,instances,model,size,difference_uv,share_pct"

# Lines of a table that make noise-split writes
proc noise::noise_lines {path} {
    if {![file exists $path]} {
        error "$path does not exist: run make noise-split"
    }
    set handle [open $path r]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    return $lines
}

proc noise::write_shares {shares generator} {
    set lines [list "# $generator" $noise::shares_header]
    dict for {corner rows} $shares {
        foreach row $rows {
            lassign $row device count model size uv percent
            lappend lines [format "%s,%s,%d,%s,%s,%.4g,%.4g" $corner $device $count $model $size $uv $percent]
        }
    }
    return [join $lines \n]\n
}

proc noise::read_shares {path} {
    set lines [noise::noise_lines $path]
    set header 0
    set shares [dict create]
    foreach line $lines {
        if {[string match #* $line]} {
            continue
        }
        if {$line eq $noise::shares_header} {
            set header 1
            continue
        }
        set fields [split $line ,]
        if {!$header || [llength $fields] != 7} {
            error "$path: not a noise share row: $line"
        }
        lassign $fields corner device count model size uv percent
        if {![string is integer -strict $count] || $count < 1} {
            error "$path: not an instance count: $count"
        }
        foreach value [list $uv $percent] {
            if {![string is double -strict $value] || $value < 0} {
                error "$path: not a share: $value"
            }
        }
        dict lappend shares $corner [list $device $count $model $size $uv $percent]
    }
    if {![dict size $shares]} {
        error "$path: no rows"
    }
    return $shares
}

# The largest shares at one corner, for doc/sizing.md
proc noise::shares_section {shares corner count} {
    if {![dict exists $shares $corner]} {
        error "noise shares: no rows for $corner"
    }
    set rows [dict get $shares $corner]
    set total [expr {sqrt([tcl::mathop::+ {*}[lmap row $rows {expr {[lindex $row 4] ** 2}}]])}]
    set lines [list "" "## Noise shares at $corner" ""]
    lappend lines "make noise-split also writes every device's share of the difference noise at typical and at $corner to char/noise_shares.csv, largest first. A device is a set of repeated instances of one model, size and nodes, named by its first instance, and a kit model's inner elements count with it. The $count largest at $corner, of [format %.1f $total] uV in all, are:" ""
    lappend lines "| Device | Instances | Model | Size | Difference noise | Share |" "|---|---|---|---|---|---|"
    foreach row [lrange $rows 0 [expr {$count - 1}]] {
        lassign $row device instances model size uv percent
        lappend lines [format "| %s | %d | %s | %s | %.1f uV | %.1f %% |" $device $instances $model $size $uv $percent]
    }
    return [join $lines \n]\n
}

proc noise::write_split {rows tail generator} {
    set lines [list "# $generator" "# mixer tail $tail A" "corner,half_mv,unit_mv,mixer_uv,other_uv"]
    foreach row $rows {
        lassign $row corner half unit mixer other
        lappend lines [format "%s,%.5g,%.5g,%.5g,%.5g" $corner $half $unit $mixer $other]
    }
    return [join $lines \n]\n
}

proc noise::read_split {path} {
    set lines [noise::noise_lines $path]
    set tail ""
    set rows {}
    set header 0
    foreach line $lines {
        if {[regexp {^# mixer tail (\S+) A$} $line -> value]} {
            set tail $value
            continue
        }
        if {[string match #* $line]} {
            continue
        }
        if {$line eq "corner,half_mv,unit_mv,mixer_uv,other_uv"} {
            set header 1
            continue
        }
        set fields [split $line ,]
        if {!$header || [llength $fields] != 5} {
            error "$path: not a noise split row: $line"
        }
        foreach value [lrange $fields 1 end] {
            if {![string is double -strict $value] || $value <= 0} {
                error "$path: not a positive number: $value"
            }
        }
        lappend rows $fields
    }
    if {![string is double -strict $tail] || $tail <= 0} {
        error "$path: no mixer tail line"
    }
    if {![llength $rows]} {
        error "$path: no rows"
    }
    return [list $tail $rows]
}

# The mixer tail that the noise rows need at one corner. The mixer part of
# the difference noise falls as 1/sqrt(I_tail), because the signal at the
# mixer output stays put while the shot and load noise scale. Returns the
# needed tail, or "" where the other part alone misses a row.
proc noise::tail_needed {split corner gain_limit phase_limit fraction spec} {
    lassign $split tail rows
    set row [lsearch -inline -index 0 $rows $corner]
    if {$row eq ""} {
        error "noise split: no row for $corner"
    }
    lassign $row name half unit mixer other
    lassign [dict get $spec signal phase_gains] first second
    set step [dict get $spec signal phase_step_deg]
    set half [expr {1e-3 * $half}]
    set unit [expr {1e-3 * $unit}]

    # Both sigmas are linear in the noise, so each is a figure per volt.
    set gain_per_volt [noise::gain_sigma_pct 1.0 $unit $half]
    set phase_per_volt [noise::phase_sigma_deg 1.0 $unit $first $second $step]
    set needed 0.0
    set figures {}
    foreach {label per_volt limit} [list gain $gain_per_volt $gain_limit phase $phase_per_volt $phase_limit] {
        set aim [expr {$fraction * $limit}]
        set from_mixer [expr {$per_volt * 1e-6 * $mixer}]
        set from_other [expr {$per_volt * 1e-6 * $other}]
        lappend figures $label [list $from_mixer $from_other $aim]
        if {$from_other >= $aim} {
            set needed ""
        } elseif {$needed ne ""} {
            set current [expr {$tail * $from_mixer ** 2 / ($aim ** 2 - $from_other ** 2)}]
            set needed [expr {max($needed, $current)}]
        }
    }
    return [list $needed $figures]
}

# The mixer tail from the noise rows: the tail they need at the noise
# corner in whole tail units, where that is no more than the largest tail
# the other rules allow
proc noise::tail_rule {root spec} {
    set split [noise::read_split [file join $root char noise_split.csv]]
    if {![dict exists $spec mixer noise_corner]} {
        error "design table: mixer.noise_corner is missing"
    }
    set corner [dict get $spec mixer noise_corner]
    set fraction [size::positive $spec {mixer noise_fraction}]
    set ceiling [size::positive $spec {mixer tail_max_a}]
    set unit [size::positive $spec {bias tail_unit_a}]
    set gain_limit [project::row_limit $root noise.gain_sigma_pct]
    set phase_limit [project::row_limit $root noise.phase_sigma_deg]

    lassign [noise::tail_needed $split $corner $gain_limit $phase_limit $fraction $spec] needed figures
    set most [expr {$unit * floor($ceiling / $unit + 1e-9)}]
    set chosen ""
    if {$needed ne ""} {
        set rounded [expr {$unit * ceil($needed / $unit - 1e-9)}]
        if {$rounded <= $most} {
            set chosen $rounded
        }
    }

    # both sigmas at every corner, at the split's tail and at the largest
    lassign $split tail rows
    lassign [dict get $spec signal phase_gains] first second
    set step [dict get $spec signal phase_step_deg]
    set table {}
    foreach row $rows {
        lassign $row name half unit_mv mixer other
        set half [expr {1e-3 * $half}]
        set reference [expr {1e-3 * $unit_mv}]
        set now [expr {1e-6 * hypot($mixer, $other)}]
        set then [expr {1e-6 * hypot($mixer * sqrt($tail / $most), $other)}]
        lappend table [list $name $half $reference $mixer $other \
            [noise::gain_sigma_pct $now $reference $half] [noise::phase_sigma_deg $now $reference $first $second $step] \
            [noise::gain_sigma_pct $then $reference $half] [noise::phase_sigma_deg $then $reference $first $second $step]]
    }
    return [dict create corner $corner fraction $fraction ceiling $most unit $unit tail $tail \
        needed $needed chosen $chosen figures $figures table $table \
        limits [list $gain_limit $phase_limit] entry [size::positive $spec {mixer tail_a}]]
}

# Where the rows can be met the entry must be the tail they need. Where no
# allowed tail meets them, the entry may be any tail up to the largest.
proc noise::tail_check {rule} {
    set entry [dict get $rule entry]
    set chosen [dict get $rule chosen]
    set ceiling [dict get $rule ceiling]
    if {$chosen ne "" && abs($entry - $chosen) > 1e-9} {
        error "noise rule: the mixer tail entry is [format %g [expr {$entry * 1e3}]] mA, the noise rows give [format %g [expr {$chosen * 1e3}]] mA"
    }
    if {$entry > $ceiling + 1e-9} {
        error "noise rule: the mixer tail entry is [format %g [expr {$entry * 1e3}]] mA, above the largest allowed tail of [format %g [expr {$ceiling * 1e3}]] mA"
    }
}

proc noise::section {rule} {
    set corner [dict get $rule corner]
    set tail [dict get $rule tail]
    set chosen [dict get $rule chosen]
    set ceiling [dict get $rule ceiling]
    set needed [dict get $rule needed]
    set entry [dict get $rule entry]
    lassign [dict get $rule limits] gain_limit phase_limit
    set fraction [dict get $rule fraction]
    set ma [list apply {{amps} {format %g [expr {$amps * 1e3}]}}]

    set lines [list "" "## Mixer tail from the noise rows" ""]
    lappend lines "The noise bench (benches/noise.sp) turns the output noise at the ADC inputs into the sigma of a difference of two readings as the test takes them. make noise-split runs it on the schematic with every device's noise written out, and char/noise_split.csv holds the part from the mixer core and the rest, at a [{*}$ma $tail] mA tail. The mixer load scales as 1/I_tail, so the signal at the mixer output stays put while the core's shot noise falls as the square root of the tail. The filter stays in the rest, because the flicker noise of its resistors does not fall with the tail (a load keeps its I R at the drop while its area shrinks). At a tail I"
    lappend lines "" "    sigma(I)^2 = sigma_mixer^2 * I_split / I + sigma_rest^2" ""
    lappend lines "and each sigma is aimed at [format %g $fraction] of its row ([format %g $gain_limit] % of gain, [format %g $phase_limit] degree of phase) at $corner. The largest tail that the other rules allow is [{*}$ma $ceiling] mA."
    lappend lines ""
    foreach {label unit} {gain % phase degree} {
        lassign [dict get $rule figures $label] mixer other aim
        lappend lines "- [string totitle $label] sigma at $corner: [format %.3g $mixer] $unit from the mixer core and [format %.3g $other] $unit from the rest, against an aim of [format %.3g $aim] $unit."
    }
    lappend lines ""
    if {$needed eq ""} {
        lappend lines "The rest alone misses the aim, so no mixer tail meets the rows, and the table entry ([{*}$ma $entry] mA) stands."
    } elseif {$chosen eq ""} {
        lappend lines "The rows need [format %.2f [expr {$needed * 1e3}]] mA, more than the [{*}$ma $ceiling] mA allowed, and the table entry ([{*}$ma $entry] mA) stands."
    } else {
        lappend lines "The rows need [format %.2f [expr {$needed * 1e3}]] mA, so the tail is [{*}$ma $chosen] mA in whole units."
    }
    lassign [dict get $rule figures gain] mixer_gain
    lassign [dict get $rule figures phase] mixer_phase
    set scale [expr {sqrt($tail / $ceiling)}]
    lappend lines "" "At the largest tail the mixer core alone leaves [format %.3g [expr {$mixer_gain * $scale}]] % of gain and [format %.3g [expr {$mixer_phase * $scale}]] degree of phase at $corner, against rows of [format %g $gain_limit] % and [format %g $phase_limit] degree."
    lappend lines "" "| Corner | M(0.5 A2) - M(0.5 A1) | M(A2) - M(A1) | Mixer core | Rest | Gain sigma | Phase sigma | Gain sigma at [{*}$ma $ceiling] mA | Phase sigma at [{*}$ma $ceiling] mA |"
    lappend lines "|---|---|---|---|---|---|---|---|---|"
    foreach row [dict get $rule table] {
        lassign $row name half reference mixer other gain phase gain_then phase_then
        lappend lines [format "| %s | %.2f mV | %.2f mV | %.1f uV | %.1f uV | %.3f %% | %.3f deg | %.3f %% | %.3f deg |" \
            $name [expr {$half * 1e3}] [expr {$reference * 1e3}] $mixer $other $gain $phase $gain_then $phase_then]
    }
    lappend lines "" "The differences are read at the drivers, and the noise parts are 1 sigma of a difference of two readings at the ADC inputs. The last two columns scale the mixer core's part to the largest tail."
    return [join $lines \n]\n
}
