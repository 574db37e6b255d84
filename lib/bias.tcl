# Sizing of the bias generator: beta-multiplier reference, tail sources and
# the three bias lines, with power-down on EN
#
# The reference resistor is found by simulating the reference alone, and the
# lines are fitted to the level plan from the reference's I R at every
# corner, so this step runs ngspice.

namespace eval bias {}

proc bias::mos_size {table path} {
    if {![dict exists $table {*}$path]} {
        error "design table: [join $path .] is missing"
    }
    set value [dict get $table {*}$path]
    if {[catch {dict size $value}] || ![dict exists $value w] || ![dict exists $value l]} {
        error "design table: [join $path .] needs w and l"
    }
    foreach key {w l} {
        set number [dict get $value $key]
        if {![regexp {^([0-9]*\.?[0-9]+)u$} $number -> microns] || $microns <= 0} {
            error "design table: [join $path .] $key must be a positive size in um such as 2u, got $number"
        }
        dict set value $key $microns
    }
    return [dict create w [dict get $value w] l [dict get $value l]]
}

# The kit's w is the total width, so a finger's width is multiplied up
proc bias::mos_line {name nodes model size {fingers 1}} {
    set width [expr {[dict get $size w] * $fingers}]
    return "$name [join $nodes] $model w=[format %g $width]u l=[format %g [dict get $size l]]u ng=$fingers"
}

# The reference alone, started by a node set, for one corner and resistor
proc bias::reference_deck {header table ohms kit} {
    set nmos [bias::mos_size $table {bias reference_nmos}]
    set pmos [bias::mos_size $table {bias reference_pmos}]
    set k [bias::count $table {bias reference_k}]
    set width [size::positive $table {bias resistor_width_um}]
    set grid [size::positive $table {rppd grid_um}]
    set length [size::resistor_length $kit $ohms $width $grid]
    set lines [list "beta-multiplier reference alone" $header "vsup vdd 0 {vdd}"]
    lappend lines [bias::mos_line xm1 {g g 0 0} sg13_hv_nmos $nmos]
    for {set index 1} {$index <= $k} {incr index} {
        lappend lines [bias::mos_line xm2_$index {d2 g s2 0} sg13_hv_nmos $nmos]
    }
    lappend lines "xrref s2 0 0 rppd w=[format %g $width]u l=[format %g $length]u"
    lappend lines [bias::mos_line xm3 {d2 d2 vdd vdd} sg13_hv_pmos $pmos]
    lappend lines [bias::mos_line xm4 {g d2 vdd vdd} sg13_hv_pmos $pmos]
    lappend lines ".nodeset v(g)=1 v(d2)={vdd-1.3}" ".op" ".control" "run"
    lappend lines "let reference = i(vsup) / -2" "let drop = v(s2)"
    lappend lines {echo "reference_a = $&reference"} {echo "drop_v = $&drop"} ".endc" ".end"
    return [join $lines \n]\n
}

proc bias::count {table path} {
    set value [size::positive $table $path]
    if {$value != round($value)} {
        error "design table: [join $path .] must be a whole number, got $value"
    }
    return [expr {int($value)}]
}

# Reference current and its I R at every corner, for a resistor
proc bias::reference_runs {corners table ohms kit runs} {
    set jobs {}
    foreach corner $corners {
        lappend jobs [dict create folder [file join $runs [dict get $corner name]] \
            deck [bias::reference_deck [ngspice::corner_header $corner] $table $ohms $kit]]
    }
    set results {}
    foreach corner $corners figures [ngspice::run_all $jobs] {
        foreach name {reference_a drop_v} {
            if {![dict exists $figures $name] || [dict get $figures $name] <= 0} {
                error "rule 7: the reference at [dict get $corner name] gave no positive $name"
            }
        }
        lappend results [list [dict get $corner name] [dict get $figures reference_a] [dict get $figures drop_v]]
    }
    return $results
}

# Slope a and drop D of a line a VDD - D r that is closest, in its worst
# error, to VDD - drop (or to fraction VDD) at three corners. The worst error
# of any a and D is at least |lambda . t| / |lambda|1, where lambda is normal
# to both columns, and the fit that reaches it has errors of the signs of
# lambda.
proc bias::line_fit {vdds ratios targets} {
    if {[llength $vdds] != 3 || [llength $ratios] != 3 || [llength $targets] != 3} {
        error "rule 7: the line fit needs three corners"
    }
    lassign $vdds v1 v2 v3
    lassign $ratios r1 r2 r3
    set lambda [list [expr {-$v2 * $r3 + $v3 * $r2}] [expr {-$v3 * $r1 + $v1 * $r3}] [expr {-$v1 * $r2 + $v2 * $r1}]]
    set signs [lmap value $lambda {expr {$value >= 0 ? 1.0 : -1.0}}]

    # a v - D r - s E = t, by Cramer's rule
    set rows {}
    foreach v $vdds r $ratios s $signs {
        lappend rows [list $v [expr {-$r}] [expr {-$s}]]
    }
    set determinant [bias::determinant $rows]
    if {abs($determinant) < 1e-12} {
        error "rule 7: the corners do not pin the line fit down"
    }
    set solution {}
    for {set column 0} {$column < 3} {incr column} {
        set replaced {}
        foreach row $rows target $targets {
            lappend replaced [lreplace $row $column $column $target]
        }
        lappend solution [expr {[bias::determinant $replaced] / $determinant}]
    }
    lassign $solution slope drop worst
    return [list $slope $drop [expr {abs($worst)}]]
}

proc bias::determinant {rows} {
    lassign $rows a b c
    lassign $a a1 a2 a3
    lassign $b b1 b2 b3
    lassign $c c1 c2 c3
    return [expr {$a1 * ($b2 * $c3 - $b3 * $c2) - $a2 * ($b1 * $c3 - $b3 * $c1) + $a3 * ($b1 * $c2 - $b2 * $c1)}]
}

# Top and bottom resistors of a divider with slope a whose Thevenin
# resistance carries the sink current to the drop
proc bias::divider {line slope drop sink} {
    if {$slope <= 0 || $slope >= 1 || $drop <= 0} {
        error "rule 7: the $line line needs a slope of [format %.4f $slope] and a drop of [format %.3f $drop] V, which a divider and a sink cannot give"
    }
    set thevenin [expr {$drop / $sink}]
    return [list [expr {$thevenin / $slope}] [expr {$thevenin / (1.0 - $slope)}]]
}

# rppd segments in series for a resistance, none longer than the limit
proc bias::segments {kit ohms width grid longest} {
    set count 1
    while 1 {
        set length [size::resistor_length $kit [expr {$ohms / $count}] $width $grid]
        if {$length <= $longest} {
            return [list $count $length]
        }
        incr count
    }
}

proc bias::design {corners table sizes kit runs} {
    file delete -force $runs
    set steps {}
    set bias [dict create]
    set grid [size::positive $table {rppd grid_um}]
    set width [size::positive $table {bias resistor_width_um}]
    set longest [size::positive $table {bias resistor_segment_um}]

    # tail sources from one unit
    set unit [size::positive $table {bias tail_unit_a}]
    set tails [list lo [dict get $sizes splitter lo_tail] rf [dict get $sizes splitter rf_tail] mix [dict get $sizes mixer tail] \
        buf [size::positive $table {buffer buffer_tail_a}]]
    set counts {}
    foreach {name current} $tails {
        set count [expr {int(round($current / $unit))}]
        if {$count < 1 || abs($count * $unit / $current - 1) > 0.1} {
            error "rule 7: the [format %g [expr {$current * 1e3}]] mA tail is no whole number of [format %g [expr {$unit * 1e6}]] uA units within 10 %"
        }
        dict set counts $name $count
    }
    dict set bias tails $counts
    lappend steps [list 7 "Tail sources" "n = round(I_tail / I_unit)" \
        [list I_unit "[format %g [expr {$unit * 1e6}]] uA" "I_tail" [join [lmap {name current} $tails {format "%s %.3f mA" $name [expr {$current * 1e3}]}] ", "]] \
        [list n [join [lmap {name count} $counts {format "%s %d" $name $count}] ", "]]]

    # reference resistor: I goes with 1 / R^2 in strong inversion, so R is
    # scaled by the root of the current ratio until it lands within 0.5 %
    set target [size::positive $table {bias reference_a}]
    set typical [size::corner $corners typical]
    set ohms [size::positive $table {bias reference_start_ohm}]
    set found 0
    for {set attempt 1} {$attempt <= 12} {incr attempt} {
        if {[catch {bias::reference_runs [list $typical] $table $ohms $kit [file join $runs search_$attempt]} runs_typical]} {
            error "rule 7: the reference at [format %.0f $ohms] ohm: $runs_typical"
        }
        lassign [lindex $runs_typical 0] name current
        if {abs($current / $target - 1) < 0.005} {
            set found 1
            break
        }
        set ohms [expr {$ohms * sqrt($current / $target)}]
    }
    if {!$found} {
        error "rule 7: no reference resistor gives [format %g [expr {$target * 1e6}]] uA within 12 runs"
    }
    set reference_length [size::resistor_length $kit $ohms $width $grid]
    dict set bias reference [list $width $reference_length]
    set copies [expr {int(round($unit / $target))}]
    dict set bias copies $copies
    lappend steps [list 7 "Reference" "I = 2 (1 - 1/sqrt(K))^2 / (mu Cox (W/L) R^2), R found by simulation at typical" \
        [list I_ref "[format %g [expr {$target * 1e6}]] uA" K [bias::count $table {bias reference_k}]] \
        [list R_ref "[format %.0f $ohms] ohm" rppd "w = $width um, l = $reference_length um" "I_ref" "[format %.2f [expr {$current * 1e6}]] uA" \
            "diode feed" "$copies PMOS copies"]]

    # I R of the reference at every corner, against typical
    set runs_all [bias::reference_runs $corners $table $ohms $kit [file join $runs corners]]
    set typical_drop [lindex [lsearch -inline -index 0 $runs_all typical] 2]
    set vdds [lmap corner $corners {dict get $corner vdd}]
    set ratios [lmap row $runs_all {expr {[lindex $row 2] / $typical_drop}}]
    lappend steps [list 7 "Reference I R" "r = (I R) / (I R at typical)" {} \
        [join [lmap row $runs_all ratio $ratios {list "r [lindex $row 0]" [format %.3f $ratio]}]]]

    # VCM and quad lines: a divider of VDD less one reference copy through
    # its Thevenin resistance
    foreach line {vcm quad} key {vcm_drop_v quad_drop_v} {
        set drop [size::positive $table [list bias $key]]
        set targets [lmap vdd $vdds {expr {$vdd - $drop}}]
        lassign [bias::line_fit $vdds $ratios $targets] slope reference_drop worst
        lassign [bias::divider $line $slope $reference_drop $target] top bottom
        dict set bias $line [dict create top [bias::segments $kit $top $width $grid $longest] \
            bottom [bias::segments $kit $bottom $width $grid $longest] sink 1]
        lappend steps [list 7 [dict get {vcm "VCM line" quad "Quad line"} $line] \
            "V = a VDD - D r, worst error over the corners smallest; R_th = D / I_ref, R1 = R_th / a, R2 = R_th / (1 - a)" \
            [list target "VDD - [format %g $drop] V"] \
            [list a [format %.4f $slope] D "[format %.1f [expr {$reference_drop * 1e3}]] mV" "worst error" "[format %.1f [expr {$worst * 1e3}]] mV" \
                R1 "[format %.0f $top] ohm" R2 "[format %.0f $bottom] ohm"]]
    }

    # lower line: a plain divider
    set fraction [size::positive $table {bias lower_fraction}]
    set thevenin [size::positive $table {bias lower_thevenin_ohm}]
    set top [expr {$thevenin / $fraction}]
    set bottom [expr {$thevenin / (1.0 - $fraction)}]
    dict set bias lower [dict create top [bias::segments $kit $top $width $grid $longest] \
        bottom [bias::segments $kit $bottom $width $grid $longest] sink 0]
    lappend steps [list 7 "Lower line" "V = f VDD, R1 = R_th / f, R2 = R_th / (1 - f)" \
        [list f $fraction R_th "[format %.0f $thevenin] ohm"] [list R1 "[format %.0f $top] ohm" R2 "[format %.0f $bottom] ohm"]]

    # Line capacitors. The lower line must fall no faster than the quad
    # line on EN rising, so its capacitor outlasts the reference's start.
    set cmim [dict get $kit cmim]
    set widest [size::positive $table {bias cap_side_max_um}]
    foreach line {vcm quad lower} {
        set farads [size::positive $table [list bias ${line}_cap_f]]
        dict set bias ${line}_cap [size::cmim_split $cmim $farads $grid $widest]
    }
    lappend steps [list 7 "Line capacitors" "tau = R_th C, lower line slower than quad line" \
        [list C_vcm "[format %g [expr {[size::positive $table {bias vcm_cap_f}] * 1e12}]] pF" \
            C_quad "[format %g [expr {[size::positive $table {bias quad_cap_f}] * 1e12}]] pF" \
            C_lower "[format %g [expr {[size::positive $table {bias lower_cap_f}] * 1e12}]] pF"] \
        [list cap_cmim [join [lmap line {vcm quad lower} {
            lassign [dict get $bias ${line}_cap] count side
            format "%s %d x %g um" $line $count $side
        }] ", "]]]

    foreach entry {reference_nmos reference_pmos tail_unit diode startup switch_nmos switch_pmos divider_switch pull_up lower_pull_up} {
        dict set bias $entry [bias::mos_size $table [list bias $entry]]
    }
    dict set bias k [bias::count $table {bias reference_k}]
    dict set bias resistor_width $width
    dict set bias steps $steps
    return $bias
}

proc bias::resistor_chain {prefix from to segments width} {
    lassign $segments count length
    set lines {}
    for {set index 1} {$index <= $count} {incr index} {
        set low [expr {$index == 1 ? $from : "${prefix}_$index"}]
        set high [expr {$index == $count ? $to : "${prefix}_[expr {$index + 1}]"}]
        lappend lines "x${prefix}_$index $low $high vss rppd w=[format %g $width]u l=[format %g $length]u"
    }
    return $lines
}

proc bias::netlist {bias generator} {
    set width [dict get $bias resistor_width]
    set n sg13_hv_nmos
    set p sg13_hv_pmos
    set lines [list "* generated by $generator" ""]
    lappend lines ".subckt bias vdd vss en tail_lo tail_rf tail_mix tail_buf vcm vquad vlower" ""

    lappend lines "* EN inverter"
    lappend lines [bias::mos_line xinv_p {enb en vdd vdd} $p [dict get $bias switch_pmos]]
    lappend lines [bias::mos_line xinv_n {enb en vss vss} $n [dict get $bias switch_nmos]] ""

    lappend lines "* beta-multiplier reference"
    lappend lines [bias::mos_line xm1 {g g vss vss} $n [dict get $bias reference_nmos]]
    for {set index 1} {$index <= [dict get $bias k]} {incr index} {
        lappend lines [bias::mos_line xm2_$index {d2 g s2 vss} $n [dict get $bias reference_nmos]]
    }
    lassign [dict get $bias reference] rwidth rlength
    lappend lines "xrref s2 vss vss rppd w=[format %g $rwidth]u l=[format %g $rlength]u"
    lappend lines [bias::mos_line xm3 {d2 d2 vdd vdd} $p [dict get $bias reference_pmos]]
    lappend lines [bias::mos_line xm4 {g d2 vdd vdd} $p [dict get $bias reference_pmos]] ""

    lappend lines "* start-up, fed from EN and off once g is up"
    lappend lines [bias::mos_line xms {en vlower g vss} $n [dict get $bias startup]] ""

    lappend lines "* power-down of the reference and the tail gate"
    lappend lines [bias::mos_line xsg {g enb vss vss} $n [dict get $bias switch_nmos]]
    lappend lines [bias::mos_line xsd {d2 en vdd vdd} $p [dict get $bias switch_pmos]]
    lappend lines [bias::mos_line xsn {ngate enb vss vss} $n [dict get $bias switch_nmos]] ""

    lappend lines "* tail gate: PMOS copies into one unit diode"
    for {set index 1} {$index <= [dict get $bias copies]} {incr index} {
        lappend lines [bias::mos_line xm5_$index {ngate d2 vdd vdd} $p [dict get $bias reference_pmos]]
    }
    lappend lines [bias::mos_line xmd {ngate ngate vss vss} $n [dict get $bias diode]] ""

    lappend lines "* tail sources, all of one unit"
    foreach {name count} [dict get $bias tails] {
        for {set index 1} {$index <= $count} {incr index} {
            lappend lines [bias::mos_line xt${name}_$index [list tail_$name ngate vss vss] $n [dict get $bias tail_unit]]
        }
    }

    foreach line {vcm quad lower} node {vcm vquad vlower} {
        set entry [dict get $bias $line]
        lappend lines "" "* $line line"
        lappend lines {*}[bias::resistor_chain r${line}_top vdd $node [dict get $entry top] $width]
        lappend lines {*}[bias::resistor_chain r${line}_bottom $node ${line}_switch [dict get $entry bottom] $width]
        lappend lines [bias::mos_line xs${line} [list ${line}_switch en vss vss] $n [dict get $bias divider_switch]]
        if {[dict get $entry sink]} {
            lappend lines [bias::mos_line xk${line} [list $node g vss vss] $n [dict get $bias reference_nmos]]
        }
        set pull [expr {$line eq "lower" ? "lower_pull_up" : "pull_up"}]
        lappend lines [bias::mos_line xp${line} [list $node en vdd vdd] $p [dict get $bias $pull]]
        lassign [dict get $bias ${line}_cap] count side
        for {set index 1} {$index <= $count} {incr index} {
            lappend lines "xc${line}_$index $node vss cap_cmim w=[format %g $side]u l=[format %g $side]u"
        }
    }
    lappend lines "" ".ends bias"
    return [join $lines \n]\n
}
