package require tcltest
namespace import ::tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]
foreach library {netlist dsp noise} {
    source [file join $root lib $library.tcl]
}

proc failure {script} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error"
    }
    return $message
}

# density table of white noise through one pole, 20 rows a decade from
# 10 Hz to 10 GHz as the bench writes it
proc one_pole {density pole} {
    set frequencies {}
    set psd {}
    for {set row 0} {$row <= 180} {incr row} {
        set frequency [expr {10.0 * pow(10, $row / 20.0)}]
        lappend frequencies $frequency
        lappend psd [expr {$density ** 2 / (1.0 + ($frequency / $pole) ** 2)}]
    }
    return [list $frequencies $psd]
}

# Closed form for the same noise: R(t) = S0 (pi / 2) fp exp(-2 pi fp |t|),
# so with rho = exp(-2 pi fp Ts) the mean of N samples has
#     var = R(0) / N^2 (N + 2 rho (N (1 - rho) - (1 - rho^N)) / (1 - rho)^2)
# and two means T apart share R(0) rho^(T / Ts) / N^2 times the sum of
# (N - |m|) rho^m over m from -(N - 1) to N - 1.
proc closed_reading {density pole count period} {
    set peak [expr {$density ** 2 * acos(-1) / 2.0 * $pole}]
    set rho [expr {exp(-2.0 * acos(-1) * $pole * $period)}]
    set pairs [expr {$rho * ($count * (1 - $rho) - (1 - $rho ** $count)) / (1 - $rho) ** 2}]
    return [expr {$peak / $count / $count * ($count + 2.0 * $pairs)}]
}

proc closed_difference {density pole count period separation} {
    set peak [expr {$density ** 2 * acos(-1) / 2.0 * $pole}]
    set total 0.0
    for {set m [expr {1 - $count}]} {$m < $count} {incr m} {
        set total [expr {$total + ($count - abs($m)) * exp(-2.0 * acos(-1) * $pole * ($separation + $m * $period))}]
    }
    set shared [expr {$peak * $total / $count / $count}]
    return [expr {2.0 * ([closed_reading $density $pole $count $period] - $shared)}]
}

# within 1 %: the table starts at 10 Hz and is linear between rows
proc near {a b} {
    expr {abs($a / $b - 1.0) < 0.01}
}

# The procedure's numbers: 1000 samples at 10 MS/s, readings 102 us apart.
# A 1 MHz pole leaves neighbouring samples correlated, and a 50 MHz pole
# leaves them nearly independent, so every band aliases into the samples.
test reading-one-pole {} {
    set table [one_pole 1e-6 1e6]
    near [noise::reading_variance $table 1000 1e-7] [closed_reading 1e-6 1e6 1000 1e-7]
} 1

test difference-one-pole {} {
    set table [one_pole 1e-6 1e6]
    near [noise::difference_variance $table 1000 1e-7 102e-6] [closed_difference 1e-6 1e6 1000 1e-7 102e-6]
} 1

test difference-aliased {} {
    set table [one_pole 1e-6 50e6]
    near [noise::difference_variance $table 1000 1e-7 102e-6] [closed_difference 1e-6 50e6 1000 1e-7 102e-6]
} 1

# Dropping what aliases would leave about fs / 2 / (pi / 2 fp) of the 50 MHz
# case, a sixteenth.
test aliasing-counted {} {
    set table [one_pole 1e-6 50e6]
    expr {[noise::reading_variance $table 1000 1e-7] > 0.9 * 1e-12 * acos(-1) / 2 * 50e6 / 1000}
} 1

# Flicker noise below the readings' rate mostly cancels in the difference.
test flicker-cancels {} {
    set frequencies {}
    set psd {}
    for {set row 0} {$row <= 180} {incr row} {
        set frequency [expr {10.0 * pow(10, $row / 20.0)}]
        lappend frequencies $frequency
        lappend psd [expr {1e-12 * 1e3 / $frequency / (1.0 + ($frequency / 1e6) ** 2)}]
    }
    set table [list $frequencies $psd]
    expr {[noise::difference_variance $table 1000 1e-7 102e-6] < 0.5 * [noise::reading_variance $table 1000 1e-7]}
} 1

# sources of unequal density in both orders: 2 and 3 uV/sqrt(Hz) flat
test sum-orders {} {
    set frequencies {10 100 1000}
    set low [list $frequencies {4e-12 4e-12 4e-12}]
    set high [list $frequencies {9e-12 9e-12 9e-12}]
    list [lindex [noise::sum $low $high] 1] [lindex [noise::sum $high $low] 1]
} {{1.3e-11 1.3e-11 1.3e-11} {1.3e-11 1.3e-11 1.3e-11}}

test sum-grids-differ {} {
    failure {noise::sum {{10 100} {1 1}} {{10 200} {1 1}}}
} {noise sum: frequency grids differ at 100 and 200 Hz}

# Gain sigma by hand: G = sqrt(d_half / d_unit), so
# sigma_G / G = 0.5 sigma sqrt(1 / d_half^2 + 1 / d_unit^2),
# with 0.5 mV on each difference, 20 and 80 mV: 1.2885 %.
test gain-sigma-hand {} {
    format %.4f [noise::gain_sigma_pct 0.5e-3 80e-3 20e-3]
} 1.2885

# the two differences swapped give a gain of 2 with the same relative sigma
test gain-sigma-swapped {} {
    format %.4f [noise::gain_sigma_pct 0.5e-3 20e-3 80e-3]
} 1.2885

# Phase sigma by hand at 45 degrees, gains 1.0 and 0.8: with
# c = (dc - d1 - d2) / (2 sqrt(d1 d2)) the partials are 0.625, -0.97855
# and -1.17743 over d_unit, so sigma_phi = 1.6536 / sin 45 sigma / d_unit,
# 2.3386 rad times 0.5 / 80, that is 0.8374 degree.
test phase-sigma-hand {} {
    format %.3f [noise::phase_sigma_deg 0.5e-3 80e-3 1.0 0.8 45.0]
} 0.837

test phase-sigma-gains-swapped {} {
    format %.3f [noise::phase_sigma_deg 0.5e-3 80e-3 0.8 1.0 45.0]
} 0.837

test density-between-rows {} {
    format %.4g [noise::density_at {{1e3 1e5} {1e-12 1e-16}} 1e4]
} 1e-07

test density-outside {} {
    failure {noise::density_at {{1e3 1e5} {1 1}} 1e6}
} {noise density: 1e6 Hz is outside the table}

# procedure guards
test readings-overlap {} {
    failure {noise::difference_variance [one_pole 1e-6 1e6] 1000 1e-7 99e-6}
} {noise: two readings 99e-6 s apart would overlap}

test readings-touch {} {
    expr {[noise::difference_variance [one_pole 1e-6 1e6] 1000 1e-7 100e-6] > 0}
} 1

test no-samples {} {
    failure {noise::reading_variance [one_pole 1e-6 1e6] 0 1e-7}
} {noise: the sample count must be a positive integer, got 0}

# tables
set cases [file join $root tests cases noise]

test table-read {} {
    lassign [noise::read_table [file join $cases good noise_density]] frequencies psd
    list [llength $frequencies] [lindex $psd 0]
} {10 1e-12}

test table-missing {} {
    failure {noise::read_table [file join $cases no_table noise_density]}
} "noise table [file join $cases no_table noise_density] does not exist"

test table-garbled {} {
    string match {*line 5: expected a frequency and a density*} \
        [failure {noise::read_table [file join $cases garbled noise_density]}]
} 1

test table-not-number {} {
    set path [tcltest::makeFile "10 1e-6\n100 nan\n" nan_density]
    failure {noise::read_table $path}
} "[file join [tcltest::temporaryDirectory] nan_density] line 2: not a number: nan"

test table-falling-frequency {} {
    set path [tcltest::makeFile "100 1e-6\n10 1e-6\n" falling_density]
    string match {*frequencies must rise*} [failure {noise::read_table $path}]
} 1

test table-one-row {} {
    set path [tcltest::makeFile "100 1e-6\n" short_density]
    string match {*has 1 rows, needs at least two} [failure {noise::read_table $path}]
} 1

test table-empty {} {
    set path [tcltest::makeFile "" empty_density]
    string match {*has 0 rows, needs at least two} [failure {noise::read_table $path}]
} 1

# device spectra and their split
test raw-device-totals {} {
    lassign [noise::read_raw [file join $cases sources.raw]] frequencies totals
    list [llength $frequencies] [lsort [dict keys $totals]]
} {3 {onoise_n.xbuffer.xm1.nsg13_hv_nmos onoise_q.xmixer.xq1.qnpn13g2 onoise_r.xfilter.xr1.r1}}

test raw-short {} {
    failure {noise::read_raw [file join $cases sources_short.raw]}
} "[file join $cases sources_short.raw]: 18 values, expected 27"

test raw-missing {} {
    failure {noise::read_raw [file join $cases no_table noise_sources.raw]}
} "noise plot [file join $cases no_table noise_sources.raw] does not exist"

# 1 uV from the quad and 1 uV from the filter against 2 uV from the buffer,
# with the groups named in either order
test groups-split {} {
    lassign [noise::read_raw [file join $cases sources.raw]] frequencies totals
    set weights [noise::difference_weights $frequencies 1000 1e-7 102e-6]
    set one [noise::group_variances $frequencies $totals $weights {mixer {xmixer xfilter}}]
    set two [noise::group_variances $frequencies $totals $weights {mixer {xfilter xmixer}}]
    list [format %.4f [expr {[dict get $one mixer] / [dict get $one other]}]] \
        [format %.4f [expr {[dict get $two mixer] / [dict get $two other]}]]
} {0.5000 0.5000}

# device shares
test device-of-inner-element {} {
    list [noise::device_of onoise_q.xmixer.xq1_1.qnpn13g2] [noise::device_of onoise_r.xmixer.xq1_1.rsub] \
        [noise::device_of onoise_rtermp]
} {xmixer.xq1_1 xmixer.xq1_1 rtermp}

test device-of-garbled {} {
    list [failure {noise::device_of inoise_spectrum}] [failure {noise::device_of onoise_r.rfoo}]
} {{noise vector inoise_spectrum is not an output noise} {noise vector onoise_r.rfoo names no instance}}

test device-table {} {
    set table [noise::device_table [file join $cases netlist] detector]
    list [dict get $table xmixer.xq1_2] [dict get $table xmixer.xre_p]
} {{xmixer.xq1_1 2 npn13g2 {le=0.9u nx=1 we=0.07u}} {xmixer.xre_p 1 rppd {w=4u l=2.56u}}}

test device-table-missing {} {
    string match "*no_netlist*" [failure {noise::device_table [file join $cases no_netlist] detector}]
} 1

# 1 uV from the quad, 2 uV from the buffer and 1 uV from the filter, flat,
# so the whole is sqrt(6) uV a root hertz and the shares are 2/3, 1/6, 1/6
# and ratio sets the devices' sum against the whole.
proc shares {totals {ratio 1.0} {table {}}} {
    lassign [noise::read_raw [file join $::cases sources.raw]] frequencies -
    set weights [noise::difference_weights $frequencies 1000 1e-7 102e-6]
    set whole [expr {[noise::variance [list $frequencies [lrepeat 3 6e-12]] $weights] / $ratio}]
    noise::device_shares $frequencies $totals $weights $whole $table
}

proc raw_totals {} {
    lindex [noise::read_raw [file join $::cases sources.raw]] 1
}

proc share_figures {rows} {
    lmap row $rows {list [lindex $row 0] [format %.2f [lindex $row 5]]}
}

test shares-largest-first {} {
    share_figures [shares [raw_totals]]
} {{xbuffer.xm1 66.67} {xfilter.xr1 16.67} {xmixer.xq1 16.67}}

test shares-either-order {} {
    set totals [raw_totals]
    set reversed [dict create]
    foreach name [lreverse [dict keys $totals]] {
        dict set reversed $name [dict get $totals $name]
    }
    expr {[share_figures [shares $totals]] eq [share_figures [shares $reversed]]}
} 1

# Two devices that differ past the fourth digit keep their names' order,
# even where the later name is the larger, and one larger by more goes
# first, whichever comes first in the plot.
proc two_devices {first second} {
    lassign [noise::read_raw [file join $::cases sources.raw]] frequencies totals
    set quad [dict get $totals onoise_q.xmixer.xq1.qnpn13g2]
    set buffer [lmap value $quad {expr {$value * $second / $first}}]
    set weights [noise::difference_weights $frequencies 1000 1e-7 102e-6]
    set whole [expr {[noise::variance [list $frequencies $quad] $weights] * (1.0 + $second / $first)}]
    set one [noise::device_shares $frequencies [dict create onoise_q.xmixer.xq1.qnpn13g2 $quad onoise_n.xbuffer.xm1.nsg13_hv_nmos $buffer] $weights $whole {}]
    set two [noise::device_shares $frequencies [dict create onoise_n.xbuffer.xm1.nsg13_hv_nmos $buffer onoise_q.xmixer.xq1.qnpn13g2 $quad] $weights $whole {}]
    list [lmap row $one {lindex $row 0}] [lmap row $two {lindex $row 0}]
}

test shares-near-tie {} {
    two_devices 1.0000001 1.0
} {{xbuffer.xm1 xmixer.xq1} {xbuffer.xm1 xmixer.xq1}}

test shares-larger-first {} {
    list [two_devices 1.0 0.9] [two_devices 0.9 1.0]
} {{{xmixer.xq1 xbuffer.xm1} {xmixer.xq1 xbuffer.xm1}} {{xbuffer.xm1 xmixer.xq1} {xbuffer.xm1 xmixer.xq1}}}

test shares-microvolts {} {
    set rows [shares [raw_totals]]
    set whole [expr {sqrt([tcl::mathop::+ {*}[lmap row $rows {expr {[lindex $row 4] ** 2}}]])}]
    set buffer [lindex $rows 0 4]
    format %.4f [expr {$buffer / $whole}]
} 0.8165

test shares-one-device {} {
    set table {xmixer.xq1 {xmixer.xq1 2 npn13g2 {}} xfilter.xr1 {xmixer.xq1 2 npn13g2 {}}}
    lmap row [shares [raw_totals] 1.0 $table] {list [lindex $row 0] [lindex $row 1] [format %.2f [lindex $row 5]]}
} {{xbuffer.xm1 1 66.67} {xmixer.xq1 2 33.33}}

test shares-sum-just-inside {} {
    llength [shares [raw_totals] 1.0099]
} 3

test shares-sum-just-past {} {
    string match "noise shares: the devices sum to * against *" [failure {shares [raw_totals] 1.0101}]
} 1

test shares-sum-past-below {} {
    string match "noise shares: the devices sum to * against *" [failure {shares [raw_totals] 0.9899}]
} 1

test shares-none {} {
    failure {shares {}}
} {noise shares: no device noise}

proc share_file {text name} {
    tcltest::makeFile $text $name
}

test shares-written-and-read {} {
    set rows [shares [raw_totals]]
    set path [share_file [noise::write_shares [dict create slow_hot $rows] "test"] shares.csv]
    set read [noise::read_shares $path]
    list [dict keys $read] [lmap row [dict get $read slow_hot] {lindex $row 0}]
} {slow_hot {xbuffer.xm1 xfilter.xr1 xmixer.xq1}}

test shares-read-garbled {} {
    set path [share_file "corner,device,instances,model,size,difference_uv,share_pct\nslow_hot,xm1,1,nmos,w=1u,many,20\n" garbled_shares.csv]
    failure {noise::read_shares $path}
} "[file join [tcltest::temporaryDirectory] garbled_shares.csv]: not a share: many"

test shares-read-short-row {} {
    set path [share_file "corner,device,instances,model,size,difference_uv,share_pct\nslow_hot,xm1,1,nmos\n" short_shares.csv]
    failure {noise::read_shares $path}
} "[file join [tcltest::temporaryDirectory] short_shares.csv]: not a noise share row: slow_hot,xm1,1,nmos"

test shares-read-no-header {} {
    set path [share_file "slow_hot,xm1,1,nmos,w=1u,20,30\n" headless_shares.csv]
    string match "*not a noise share row*" [failure {noise::read_shares $path}]
} 1

test shares-read-empty {} {
    set path [share_file "# written for the test\ncorner,device,instances,model,size,difference_uv,share_pct\n" empty_shares.csv]
    failure {noise::read_shares $path}
} "[file join [tcltest::temporaryDirectory] empty_shares.csv]: no rows"

test shares-read-missing {} {
    failure {noise::read_shares [file join $cases no_shares.csv]}
} "[file join $cases no_shares.csv] does not exist: run make noise-split"

# the two largest of three, and the whole from the rows
test shares-section {} {
    set rows {{xbuffer.xm1 1 sg13_hv_nmos {w=1u l=1u} 400.0 64.0} {xmixer.xq1 2 npn13g2 {} 300.0 36.0}}
    set text [noise::shares_section [dict create slow_hot $rows] slow_hot 1]
    list [regexp -all -line {^\| x} $text] [string match "*of 500.0 uV in all*" $text] \
        [string match "*| xbuffer.xm1 | 1 | sg13_hv_nmos | w=1u l=1u | 400.0 uV | 64.0 % |*" $text]
} {1 1 1}

test shares-section-no-corner {} {
    failure {noise::shares_section [dict create typical {}] slow_hot 10}
} {noise shares: no rows for slow_hot}

# The tail rule by hand, with differences of 10 and 40 mV at the noise
# corner: the gain sigma is 5154 % and the phase sigma 3350 degree per volt
# of difference noise, against aims of 0.4 % and 0.3 degree. With 50 uV
# from the mixer and 20 uV from the rest, the gain binds:
# 1.2 mA x 0.2577^2 / (0.4^2 - 0.1031^2) = 0.5335 mA.
proc needed {mixer other} {
    set spec {signal {phase_gains {1.0 0.8} phase_step_deg 45.0}}
    set split [list 1.2e-3 [list [list slow_hot 10 40 $mixer $other]]]
    lindex [noise::tail_needed $split slow_hot 0.5 0.375 0.8 $spec] 0
}

test tail-mixer-larger {} {
    format %.4g [expr {[needed 50 20] * 1e3}]
} 0.5335

# swapped: 1.2 mA x 0.1031^2 / (0.4^2 - 0.2577^2) = 0.1362 mA
test tail-other-larger {} {
    format %.4g [expr {[needed 20 50] * 1e3}]
} 0.1362

# The rest alone reaches the gain aim at 77.6 uV.
test tail-rest-just-inside {} {
    expr {[needed 20 77] ne ""}
} 1

test tail-rest-just-past {} {
    needed 20 78
} {}

test tail-no-corner {} {
    set spec {signal {phase_gains {1.0 0.8} phase_step_deg 45.0}}
    failure {noise::tail_needed {1.2e-3 {{typical 10 40 50 20}}} slow_hot 0.5 0.375 0.8 $spec}
} {noise split: no row for slow_hot}

test tail-entry-differs {} {
    failure {noise::tail_check {entry 1.2e-3 chosen 1.3e-3 ceiling 1.3e-3}}
} {noise rule: the mixer tail entry is 1.2 mA, the noise rows give 1.3 mA}

test tail-entry-agrees {} {
    noise::tail_check {entry 1.3e-3 chosen 1.3e-3 ceiling 1.3e-3}
} {}

# out of reach: any entry up to the largest tail, and one unit past it fails
test tail-out-of-reach-entry {} {
    noise::tail_check {entry 1.2e-3 chosen {} ceiling 1.3e-3}
} {}

test tail-entry-past-largest {} {
    failure {noise::tail_check {entry 1.4e-3 chosen {} ceiling 1.3e-3}}
} {noise rule: the mixer tail entry is 1.4 mA, above the largest allowed tail of 1.3 mA}

test split-garbled {} {
    set path [tcltest::makeFile "# mixer tail 1.2e-3 A\ncorner,half_mv,unit_mv,mixer_uv,other_uv\nslow_hot,10,40,fifty,20\n" garbled_split.csv]
    failure {noise::read_split $path}
} "[file join [tcltest::temporaryDirectory] garbled_split.csv]: not a positive number: fifty"

test split-no-tail {} {
    set path [tcltest::makeFile "corner,half_mv,unit_mv,mixer_uv,other_uv\nslow_hot,10,40,50,20\n" no_tail_split.csv]
    failure {noise::read_split $path}
} "[file join [tcltest::temporaryDirectory] no_tail_split.csv]: no mixer tail line"

test split-missing {} {
    failure {noise::read_split [file join $cases no_split.csv]}
} "[file join $cases no_split.csv] does not exist: run make noise-split"

# The post step on written cases. The good case is 1 uV/sqrt(Hz) flat to
# 10 GHz, so each sample carries 0.1 V rms, a reading 3.162 mV and a
# difference 4.472 mV. With 20 and 80 mV the gain sigma is
# 50 x 4.472 x 0.05154 = 11.52 % and the phase sigma 2.3386 x 4.472 / 80 rad,
# 7.490 degree.
proc post {folder} {
    global root
    set status [catch {exec tclsh [file join $root benches noise.tcl] $folder 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status [string trim $output]]
}

test post-good {} {
    lassign [post [file join $cases good]] status output
    set figures [string map {" = " " "} $output]
    list $status [format %.2f [dict get $figures reading_noise_uv]] [format %.2f [dict get $figures difference_noise_uv]] \
        [format %.2f [dict get $figures gain_sigma_pct]] [format %.2f [dict get $figures phase_sigma_deg]]
} {0 3162.28 4472.14 11.52 7.49}

test post-garbled-table {} {
    lassign [post [file join $cases garbled]] status output
    list $status [string match {noise: *expected a frequency and a density*} $output]
} {1 1}

test post-no-level {} {
    post [file join $cases no_level]
} {1 {noise: run.log: no figure half_difference_mv}}

test post-no-table {} {
    lassign [post [file join $cases no_table]] status output
    list $status [string match {noise: noise table * does not exist} $output]
} {1 1}

tcltest::cleanupTests
