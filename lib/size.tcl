# Sizing of the mixer core and the active splitter from the fT curves and the design table

namespace eval size {
    variable boltzmann_over_q 8.617333e-5
}

proc size::thermal_voltage {temp_c} {
    variable boltzmann_over_q
    return [expr {$boltzmann_over_q * ($temp_c + 273.15)}]
}

proc size::value {table path} {
    if {![dict exists $table {*}$path]} {
        error "design table: [join $path .] is missing"
    }
    set value [dict get $table {*}$path]
    if {![string is double -strict $value]} {
        error "design table: [join $path .] is not a number: $value"
    }
    return [expr {double($value)}]
}

proc size::positive {table path} {
    set value [size::value $table $path]
    if {$value <= 0} {
        error "design table: [join $path .] must be positive, got $value"
    }
    return $value
}

# The texts of kit model files, in the order given, or an error naming the
# first one that cannot be read
proc size::kit_texts {args} {
    foreach path $args {
        if {![file readable $path]} {
            error "$path: file not found or not readable"
        }
    }
    return [lmap path $args {
        set handle [open $path r]
        set text [read $handle]
        close $handle
        set text
    }]
}

# Sheet, head and widening of a poly resistor (rppd or rsil), and its
# first-order temperature coefficient, read from the kit's model files
proc size::resistor_kit {models model} {
    set corners [file join $models cornerRES.lib]
    set library [file join $models resistors_mod.lib]
    lassign [size::kit_texts $corners $library] corner_text model_text
    if {![regexp "(?s)\\.LIB res_typ\\s.*?rsh_$model\\s*=\\s*(\[0-9.eE+-\]+).*?\\.ENDL res_typ" $corner_text -> rsh]} {
        error "$corners: no rsh_$model in section res_typ"
    }
    if {![regexp "(?s)\\.subckt $model .*?\\.ends" $model_text body]} {
        error "$library: no subcircuit $model"
    }
    if {![regexp {rzspec\s*=\s*([0-9.eE+-]+)} $body -> rzspec]
            || ![regexp {weff\s*=\s*w\s*\+\s*([0-9.eE+-]+)} $body -> widening]
            || ![regexp {\+tc1\s*=\s*([0-9.eE+-]+)} $body -> tc1]} {
        error "$library: $model has no rzspec, weff or tc1"
    }
    return [dict create model $model rsh $rsh head [expr {$rzspec * 1e6}] \
        widening [expr {$widening * 1e6}] tc1 $tc1]
}

proc size::rppd_kit {models} {
    size::resistor_kit $models rppd
}

# resistance in ohm for w and l in um
proc size::resistor_ohms {kit w l} {
    dict with kit {
        return [expr {$rsh * $l / ($w + $widening) + 2.0 * $head / $w}]
    }
}

# length in um for a resistance, on the drawing grid
proc size::resistor_length {kit ohms w grid} {
    dict with kit {
        set body [expr {$ohms - 2.0 * $head / $w}]
    }
    if {$body <= 0} {
        error "an [dict get $kit model] of $w um width cannot be as low as [format %.1f $ohms] ohm"
    }
    set length [expr {$body * ($w + [dict get $kit widening]) / [dict get $kit rsh]}]
    return [format %.6g [expr {max(1, round($length / $grid)) * $grid}]]
}

# cap_cmim capacitance per um2 and per um of edge, read from the kit's
# model files
proc size::cmim_kit {models} {
    set corners [file join $models cornerCAP.lib]
    set model [file join $models capacitors_mod.lib]
    lassign [size::kit_texts $corners $model] corner_text model_text
    if {![regexp {(?s)\.LIB cap_typ\s.*?cap_carea\s*=\s*([0-9.eE+-]+).*?\.ENDL cap_typ} $corner_text -> area]} {
        error "$corners: no cap_carea in section cap_typ"
    }
    if {![regexp {\.model cmim_core C \([^)]*CJSW=([0-9.eE+-]+)} $model_text -> edge]} {
        error "$model: no CJSW in model cmim_core"
    }
    return [dict create area $area edge $edge]
}

# the kit's rppd figures, with the rsil and cap_cmim ones under their names
proc size::kit {models} {
    set kit [size::rppd_kit $models]
    dict set kit rsil [size::resistor_kit $models rsil]
    dict set kit cmim [size::cmim_kit $models]
    return $kit
}

# capacitance in F of a square cap_cmim of side in um
proc size::cmim_farads {kit side} {
    return [expr {[dict get $kit area] * $side * $side + [dict get $kit edge] * 4.0 * $side}]
}

# Magic draws no cap_cmim wider than the largest side, so a larger one is
# split into equal squares in parallel. Returns {count side}.
proc size::cmim_split {kit farads grid largest} {
    set count 1
    while {[size::cmim_side $kit [expr {$farads / $count}] $grid] > $largest} {
        incr count
    }
    return [list $count [size::cmim_side $kit [expr {$farads / $count}] $grid]]
}

# side in um of a square cap_cmim, on the drawing grid
proc size::cmim_side {kit farads grid} {
    set area [dict get $kit area]
    set edge [dict get $kit edge]
    set side [expr {(-4.0 * $edge + sqrt(16.0 * $edge * $edge + 4.0 * $area * $farads)) / (2.0 * $area)}]
    return [format %.6g [expr {max(1, round($side / $grid)) * $grid}]]
}

proc size::corner {corners name} {
    foreach corner $corners {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    error "no corner named $name"
}

proc size::hbt_of {corner} {
    if {[dict exists $corner hbt]} {
        return [dict get $corner hbt]
    }
    return typ
}

# Instance count for a current: never denser than the unit current, and
# even so that the pair can share a centroid
proc size::instances {current unit} {
    set count [expr {int(ceil($current / $unit - 1e-9))}]
    return [expr {max(2, $count + $count % 2)}]
}

proc size::design {corners spec curves kit} {
    set steps {}
    set sizes [dict create]

    # rule 1: unit current from the slow_hot curve
    set ft_corner [size::corner $corners [dict get $spec hbt ft_corner]]
    set key [list [size::hbt_of $ft_corner] [expr {double([dict get $ft_corner temp])}]]
    if {![dict exists $curves $key]} {
        error "rule 1: no fT curve for HBT corner [lindex $key 0] at [lindex $key 1] C"
    }
    set fraction [size::value $spec {hbt ft_fraction}]
    set floor [size::positive $spec {hbt ft_floor_hz}]
    set curve [dict get $curves $key]
    lassign [ft::peak $curve] peak_ic peak_ft
    if {[catch {ft::current_at_fraction $curve $fraction} unit]} {
        error "rule 1: $unit"
    }
    set unit_ft [ft::at $curve $unit]
    lappend steps [list 1 "Unit current" "I_unit where fT = $fraction x fT_peak at [dict get $ft_corner name]" \
        [list "fT_peak" "[format %.0f [expr {$peak_ft / 1e9}]] GHz at [format %.3g [expr {$peak_ic * 1e3}]] mA"] \
        [list "I_unit" "[format %.1f [expr {$unit * 1e6}]] uA" "fT" "[format %.1f [expr {$unit_ft / 1e9}]] GHz"]]
    dict for {curve_key points} $curves {
        set value [ft::at $points $unit]
        if {$value < $floor} {
            error "rule 1: fT at the unit current is [format %.1f [expr {$value / 1e9}]] GHz for HBT [lindex $curve_key 0] at [lindex $curve_key 1] C, under the floor of [format %.0f [expr {$floor / 1e9}]] GHz"
        }
    }

    # temperatures
    set temps [lmap corner $corners {dict get $corner temp}]
    set cold [tcl::mathfunc::min {*}$temps]
    set vt_cold [size::thermal_voltage $cold]
    set typical_temp [dict get [size::corner $corners typical] temp]
    set vt_typical [size::thermal_voltage $typical_temp]
    set amplitude [size::positive $spec {signal law_high_v}]
    set grid [size::positive $spec {rppd grid_um}]

    # rule 3: LO copy gain
    set drive [size::positive $spec {mixer quad_drive}]
    set lo_gain [expr {$drive * 2.0 * $vt_cold / $amplitude}]
    set rf_gain [size::positive $spec {splitter rf_gain}]
    lappend steps [list 3 "LO copy gain" "G_LO = x_quad * 2 VT(cold) / A_max" \
        [list x_quad $drive "VT at $cold C" "[format %.2f [expr {$vt_cold * 1e3}]] mV" A_max "[format %g [expr {$amplitude * 1e3}]] mV"] \
        [list G_LO [format %.4f $lo_gain]]]

    # rule 4: degeneration of the lower pair
    set tail [size::positive $spec {mixer tail_a}]
    set factor [size::positive $spec {mixer linear_range_factor}]
    set linear [expr {$factor * $rf_gain * $amplitude}]
    set degeneration [expr {$linear / $tail}]
    set width [size::positive $spec {mixer degeneration_width_um}]
    set length [size::resistor_length $kit $degeneration $width $grid]
    set drawn [size::resistor_ohms $kit $width $length]
    lappend steps [list 4 "Lower-pair degeneration" "R_E = F * G_RF * A_max / I_tail" \
        [list F $factor G_RF $rf_gain I_tail "[format %g [expr {$tail * 1e3}]] mA"] \
        [list "V_lin" "[format %.0f [expr {$linear * 1e3}]] mV" R_E "[format %.1f $degeneration] ohm" \
            "rppd" "w = $width um, l = [format %.2f $length] um, [format %.1f $drawn] ohm"]]
    dict set sizes mixer degeneration [list $width $length]

    # mixer loads
    set drop [size::positive $spec {mixer load_drop_v}]
    set load [expr {$drop / ($tail / 2.0)}]
    lappend steps [list - "Mixer load" "R_L = V_drop / (I_tail / 2)" \
        [list V_drop "[format %g [expr {$drop * 1e3}]] mV"] [list R_L "[format %.1f $load] ohm"]]

    # rule 2 and the mismatch budget: instance counts of the core
    set sigma [size::positive $spec {hbt area_sigma}]
    set sigmas [size::positive $spec {hbt offset_sigmas}]
    set swing [size::positive $spec {mixer output_swing_v}]
    set signal [expr {$tail * $drive * ($rf_gain * $amplitude / $linear) / 2.0}]
    set quad_current [expr {$tail / 4.0}]
    set lower_current [expr {$tail / 2.0}]
    set quad [size::instances $quad_current $unit]
    while {$load * ($sigmas * $tail * $sigma / (2.0 * sqrt($quad)) + $signal) > $swing} {
        incr quad 2
        if {$quad > 32} {
            error "mismatch budget: no quad of up to 32 instances keeps $sigmas sigma of offset and the signal within [format %g [expr {$swing * 1e3}]] mV"
        }
    }
    set offset [expr {$tail * $sigma / (2.0 * sqrt($quad))}]
    set lower [size::instances $lower_current $unit]
    lappend steps [list 2 "Core instance counts" \
        "k = ceil(I / I_unit), made even; quad: R_L ($sigmas sigma_I + I_sig) <= V_swing, sigma_I = I_tail sigma_A / (2 sqrt k)" \
        [list sigma_A $sigma I_sig "[format %.1f [expr {$signal * 1e6}]] uA" V_swing "[format %g [expr {$swing * 1e3}]] mV" \
            "I quad" "[format %g [expr {$quad_current * 1e3}]] mA" "I lower" "[format %g [expr {$lower_current * 1e3}]] mA"] \
        [list "k quad" $quad "k lower" $lower "sigma_I" "[format %.1f [expr {$offset * 1e6}]] uA" \
            "swing used" "[format %.1f [expr {$load * ($sigmas * $offset + $signal) * 1e3}]] mV"]]
    dict set sizes mixer quad $quad
    dict set sizes mixer lower $lower
    dict set sizes mixer tail $tail
    dict set sizes mixer load $load
    dict set sizes mixer lo_gain $lo_gain
    dict set sizes mixer rf_gain $rf_gain

    # splitter: loads from the collector pole, the RF tail from the drop
    set pole [size::positive $spec {splitter pole_hz}]
    set cload [size::positive $spec {splitter load_f}]
    set split_load [expr {1.0 / (2.0 * acos(-1) * $pole * $cload)}]
    set split_drop [size::positive $spec {splitter load_drop_v}]
    set lo_tail [size::positive $spec {splitter lo_tail_a}]
    set rf_tail [expr {2.0 * $split_drop / $split_load}]
    if {$lo_tail / 2.0 * $split_load > $split_drop} {
        error "splitter: the LO tail of [format %g [expr {$lo_tail * 1e3}]] mA drops more than [format %g [expr {$split_drop * 1e3}]] mV across the loads"
    }
    set load_width [size::positive $spec {splitter load_width_um}]
    set load_length [size::resistor_length $kit $split_load $load_width $grid]
    set lo_count [size::instances [expr {$lo_tail / 2.0}] $unit]
    set rf_count [size::instances [expr {$rf_tail / 2.0}] $unit]
    dict set sizes splitter lo_instances $lo_count
    dict set sizes splitter rf_instances $rf_count
    dict set sizes splitter lo_tail $lo_tail
    dict set sizes splitter rf_tail $rf_tail
    dict set sizes splitter load [list $load_width $load_length]
    lappend steps [list - "Splitter loads" "R_C = 1 / (2 pi f_pole C_load)" \
        [list f_pole "[format %g [expr {$pole / 1e9}]] GHz" C_load "[format %g [expr {$cload * 1e15}]] fF"] \
        [list R_C "[format %.1f $split_load] ohm" rppd "w = $load_width um, l = [format %.2f $load_length] um, [format %.1f [size::resistor_ohms $kit $load_width $load_length]] ohm"]]
    lappend steps [list 2 "Splitter tails and instance counts" "I_RF = 2 V_drop / R_C, k = ceil(I / I_unit), made even" \
        [list V_drop "[format %g [expr {$split_drop * 1e3}]] mV" I_LO "[format %g [expr {$lo_tail * 1e3}]] mA"] \
        [list I_RF "[format %.3f [expr {$rf_tail * 1e3}]] mA" "k LO" $lo_count "k RF" $rf_count]]

    foreach copy {lo rf} gain [list $lo_gain $rf_gain] vt [list $vt_cold $vt_typical] temp [list $cold $typical_temp] \
            side [list [expr {$lo_tail / 2.0}] [expr {$rf_tail / 2.0}]] {
        set emitter [expr {$vt / $side}]
        set series [expr {$split_load / $gain - $emitter}]
        if {$series <= 0} {
            error "rule 3: a [string toupper $copy] copy gain of [format %.3f $gain] needs no degeneration at all (R_C / r_e = [format %.2f [expr {$split_load / $emitter}]])"
        }
        set copy_width [size::positive $spec [list splitter ${copy}_degeneration_width_um]]
        set copy_length [size::resistor_length $kit $series $copy_width $grid]
        dict set sizes splitter ${copy}_degeneration [list $copy_width $copy_length]
        lappend steps [list 3 "Splitter [string toupper $copy] degeneration" "R_S = R_C / G - r_e, r_e = VT / (I_tail / 2) at $temp C" \
            [list G [format %.4f $gain] r_e "[format %.1f $emitter] ohm"] \
            [list R_S "[format %.1f $series] ohm" rppd "w = $copy_width um, l = [format %.2f $copy_length] um, [format %.1f [size::resistor_ohms $kit $copy_width $copy_length]] ohm"]]
    }

    # rule 9: an emitter zero on each copy. The zero sits at a stated
    # multiple of the copy's collector pole, and cap_cmim across each
    # degeneration resistor makes it.
    set cmim [dict get $kit cmim]
    set cmim_min [size::positive $spec {splitter zero_min_side_um}]
    set drawn_load [size::resistor_ohms $kit $load_width $load_length]
    foreach copy {lo rf} {
        set wiring [size::positive $spec [list splitter ${copy}_wiring_f]]
        set ratio [size::positive $spec [list splitter ${copy}_zero_ratio]]
        set collector [expr {$cload + $wiring}]
        set pole_hz [expr {1.0 / (2.0 * acos(-1) * $drawn_load * $collector)}]
        set zero_hz [expr {$ratio * $pole_hz}]
        set series [size::resistor_ohms $kit {*}[dict get $sizes splitter ${copy}_degeneration]]
        set farads [expr {1.0 / (2.0 * acos(-1) * $zero_hz * $series)}]
        set side [size::cmim_side $cmim $farads $grid]
        if {$side < $cmim_min} {
            error "rule 9: the [string toupper $copy] zero needs [format %.2f [expr {$farads * 1e15}]] fF, a cap_cmim of $side um, under the smallest side of [format %g $cmim_min] um"
        }
        dict set sizes splitter ${copy}_zero $side
        lappend steps [list 9 "Splitter [string toupper $copy] emitter zero" \
            "f_p = 1 / (2 pi R_C (C_load + C_wire)), f_z = x f_p, C_E = 1 / (2 pi f_z R_S)" \
            [list R_C "[format %.1f $drawn_load] ohm" C_wire "[format %g [expr {$wiring * 1e15}]] fF" x $ratio R_S "[format %.1f $series] ohm"] \
            [list f_p "[format %.1f [expr {$pole_hz / 1e9}]] GHz" f_z "[format %.1f [expr {$zero_hz / 1e9}]] GHz" \
                C_E "[format %.1f [expr {$farads * 1e15}]] fF" cap_cmim "w = l = $side um, [format %.1f [expr {[size::cmim_farads $cmim $side] * 1e15}]] fF"]]
    }

    # every device's own density against the fT floor
    set densities [list "quad" [expr {$quad_current / $quad}] "lower pair" [expr {$lower_current / $lower}] \
        "splitter LO pair" [expr {$lo_tail / 2.0 / $lo_count}] "splitter RF pair" [expr {$rf_tail / 2.0 / $rf_count}]]
    set lowest {}
    foreach {device density} $densities {
        dict for {curve_key points} $curves {
            set value [ft::at $points $density]
            if {$value < $floor} {
                error "rule 1: the $device runs at [format %.1f [expr {$density * 1e6}]] uA an instance, where fT is [format %.1f [expr {$value / 1e9}]] GHz for HBT [lindex $curve_key 0] at [lindex $curve_key 1] C, under the floor of [format %.0f [expr {$floor / 1e9}]] GHz"
            }
            if {$lowest eq "" || $value < [lindex $lowest 0]} {
                set lowest [list $value $device $curve_key]
            }
        }
    }
    lappend steps [list 1 "fT floor" "fT(I / k) >= fT_floor for every device and every curve" \
        [list fT_floor "[format %.0f [expr {$floor / 1e9}]] GHz"] \
        [list "lowest" "[format %.1f [expr {[lindex $lowest 0] / 1e9}]] GHz ([lindex $lowest 1], HBT [lindex $lowest 2 0] at [lindex $lowest 2 1] C)"]]

    dict set sizes unit $unit
    dict set sizes steps $steps
    return $sizes
}

proc size::hbt_line {name nodes emitter} {
    return "$name [join $nodes] npn13G2 Nx=1 le=[dict get $emitter le] we=[dict get $emitter we]"
}

proc size::resistor_line {name nodes model size} {
    lassign $size width length
    return "$name [join $nodes] $model w=[format %g $width]u l=[format %g $length]u"
}

proc size::rppd_line {name nodes size} {
    size::resistor_line $name $nodes rppd $size
}

proc size::repeat {prefix count nodes emitter} {
    set lines {}
    for {set index 1} {$index <= $count} {incr index} {
        lappend lines [size::hbt_line ${prefix}_$index $nodes $emitter]
    }
    return $lines
}

proc size::mixer_netlist {sizes emitter generator} {
    set quad [dict get $sizes mixer quad]
    set lower [dict get $sizes mixer lower]
    set lines [list "* generated by $generator" ""]
    lappend lines ".subckt mixer_core outp outn lop lon rfp rfn tail vss" "" "* quad, left pair"
    lappend lines {*}[size::repeat xq1 $quad {outp lop quad_ep vss} $emitter]
    lappend lines {*}[size::repeat xq2 $quad {outn lon quad_ep vss} $emitter]
    lappend lines "" "* quad, right pair"
    lappend lines {*}[size::repeat xq3 $quad {outp lon quad_en vss} $emitter]
    lappend lines {*}[size::repeat xq4 $quad {outn lop quad_en vss} $emitter]
    lappend lines "" "* lower pair"
    lappend lines {*}[size::repeat xq5 $lower {quad_ep rfp rf_ep vss} $emitter]
    lappend lines {*}[size::repeat xq6 $lower {quad_en rfn rf_en vss} $emitter]
    lappend lines "" "* degeneration"
    lappend lines [size::rppd_line xre_p {rf_ep tail vss} [dict get $sizes mixer degeneration]]
    lappend lines [size::rppd_line xre_n {rf_en tail vss} [dict get $sizes mixer degeneration]]
    lappend lines "" ".ends mixer_core"
    return [join $lines \n]\n
}

proc size::splitter_netlist {sizes emitter generator} {
    set lo_count [dict get $sizes splitter lo_instances]
    set rf_count [dict get $sizes splitter rf_instances]
    set lines [list "* generated by $generator" ""]
    lappend lines ".subckt splitter inp inn lop lon rfp rfn tail_lo tail_rf vdd vss" "" "* LO copy pair"
    lappend lines {*}[size::repeat xa1 $lo_count {lon inp lo_e1 vss} $emitter]
    lappend lines {*}[size::repeat xa2 $lo_count {lop inn lo_e2 vss} $emitter]
    lappend lines "" "* RF copy pair"
    lappend lines {*}[size::repeat xb1 $rf_count {rfn inp rf_e1 vss} $emitter]
    lappend lines {*}[size::repeat xb2 $rf_count {rfp inn rf_e2 vss} $emitter]
    lappend lines "" "* loads"
    foreach net {lop lon rfp rfn} {
        lappend lines [size::rppd_line xrl_$net [list vdd $net vss] [dict get $sizes splitter load]]
    }
    lappend lines "" "* degeneration"
    foreach copy {lo rf} {
        foreach side {1 2} {
            lappend lines [size::rppd_line xrs_$copy$side [list ${copy}_e$side tail_$copy vss] [dict get $sizes splitter ${copy}_degeneration]]
        }
    }
    lappend lines "" "* emitter zeros, top plate on the tail"
    foreach copy {lo rf} {
        set side [dict get $sizes splitter ${copy}_zero]
        foreach side_index {1 2} {
            lappend lines "xce_$copy$side_index tail_$copy ${copy}_e$side_index cap_cmim w=[format %g $side]u l=[format %g $side]u"
        }
    }
    lappend lines "" ".ends splitter"
    return [join $lines \n]\n
}

# Bias and drive values that the benches take from the sizing
proc size::bench_params {sizes spec generator} {
    set lines [list "* generated by $generator"]
    lappend lines [format ".param mixer_itail=%.6g mixer_rload=%.6g" [dict get $sizes mixer tail] [dict get $sizes mixer load]]
    lappend lines [format ".param lo_gain=%.6g rf_gain=%.6g" [dict get $sizes mixer lo_gain] [dict get $sizes mixer rf_gain]]
    lappend lines [format ".param splitter_lo_itail=%.6g splitter_rf_itail=%.6g splitter_cload=%.6g" \
        [dict get $sizes splitter lo_tail] [dict get $sizes splitter rf_tail] [dict get $spec splitter load_f]]
    lappend lines [format ".param alow=%.6g ahigh=%.6g" [dict get $spec signal law_low_v] [dict get $spec signal law_high_v]]
    lappend lines [format ".param a1=%.6g a2=%.6g adc_load=%.6g" [dict get $spec signal a1_v] [dict get $spec signal a2_v] [dict get $spec adc load_f]]
    lassign [dict get $spec signal recover_gains] low high
    lassign [dict get $spec signal phase_gains] first second
    lassign [dict get $spec signal recover_phases_deg] phase_low phase_mid phase_high
    lappend lines [format ".param gain_low=%.6g gain_high=%.6g first_gain=%.6g second_gain=%.6g" $low $high $first $second]
    lappend lines [format ".param phase_low=%.6g phase_mid=%.6g phase_high=%.6g settle_band=%.6g" \
        $phase_low $phase_mid $phase_high [dict get $spec signal settle_band]]
    return [join $lines \n]\n
}

proc size::report {sizes generator} {
    set lines [list "<!-- generated by $generator -->" "" "# Sizing" ""]
    lappend lines "The mixer core, the active splitter and the bias generator are sized by the rules below, in the order they are applied. Each row gives the equation, its inputs and the result. The unit current comes from the fT curves in char/npn13g2_ft.csv, the reference resistor and the line fits from runs of the reference alone at every corner, and every other input from the design table (spec/detector.toml) and the corners of the specification." ""
    lappend lines "| Rule | Step | Equation | Inputs | Result |" "|---|---|---|---|---|"
    foreach step [dict get $sizes steps] {
        lassign $step rule title equation inputs results
        set input_text [join [lmap {name value} $inputs {set _ "$name = $value"}] ", "]
        set result_text [join [lmap {name value} $results {set _ "$name = $value"}] ", "]
        lappend lines "| $rule | $title | $equation | $input_text | $result_text |"
    }
    lappend lines ""
    return [join $lines \n]
}

# Rule 4 on the simulated core: rows of {corner temp law_deviation_pct
# vce_max_v}, held at the coldest corner to the budget in percent
proc size::law_check {rows budget} {
    if {![llength $rows]} {
        error "rule 4: no law figures"
    }
    set cold [lindex [lsort -real -index 1 $rows] 0]
    lassign $cold name temp deviation
    if {$deviation > $budget} {
        error "rule 4: the law deviates by [format %.3f $deviation] % at $name, over [format %g $budget] %"
    }
    return $cold
}

proc size::law_section {rows budget} {
    set lines [list "" "## Law of the core on the schematic" ""]
    lappend lines "The mixer core bench (benches/mixer_core.sp) was run on the netlist above with ideal loads, tail and splitter copies. Rule 4 holds the deviation at the coldest corner to [format %g $budget] %." ""
    lappend lines "| Corner | Temperature (C) | law_deviation_pct | vce_max_v (V) |" "|---|---|---|---|"
    foreach row $rows {
        lassign $row name temp deviation vce
        lappend lines "| $name | $temp | [format %.3f $deviation] | [format %.3f $vce] |"
    }
    return [join $lines \n]\n
}
