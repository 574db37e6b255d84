# Sizing of the output buffer: three differential stages, a linear
# transconductor of flipped followers, flipped followers with a level shift
# at the outputs, the output poles, and the offset trim DAC (sign and seven
# bits, the upper three as thermometer segments)
#
# The buffer inverts, because the mixer's DC output falls with the signal.
# Its second stage has weak-inversion PMOS diode loads and a resistor tail,
# so its gain goes as VT over the tail's drop and rises with temperature.

namespace eval buffer {}

proc buffer::resistor {kit table name ohms} {
    set width [size::positive $table {buffer resistor_width_um}]
    set grid [size::positive $table {rppd grid_um}]
    set longest [size::positive $table {bias resistor_segment_um}]
    lassign [bias::segments $kit $ohms $width $grid $longest] pieces length
    return [list $width $length [expr {$pieces * [size::resistor_ohms $kit $width $length]}] $pieces]
}

# Segment j of the upper bits is on when TRIM<6:4> >= j. Each entry is the
# switch network from the common trim node down to the segment, as a list of
# paths, each path a list of gates in series.
proc buffer::segment_paths {segment} {
    return [dict get {
        1 {{trim4} {trim5} {trim6}}
        2 {{trim5} {trim6}}
        3 {{trim5 trim4} {trim6}}
        4 {{trim6}}
        5 {{trim6 trim4} {trim6 trim5}}
        6 {{trim6 trim5}}
        7 {{trim6 trim5 trim4}}
    } $segment]
}

proc buffer::design {spec kit} {
    set table $spec
    set steps {}
    set design [dict create]
    foreach name {input stage2_input stage2_load stage3_input tail_unit bias_pmos bias_mirror bias_diode transconductor_follower transconductor_source transconductor_shunt follower follower_source level_shift output_shift shunt switch_nmos switch_pmos trim_unit trim_diode trim_pmos} {
        dict set design $name [bias::mos_size $table [list buffer $name]]
    }
    foreach name {input_fingers stage2_input_fingers stage3_input_fingers follower_fingers shunt_fingers output_shunt_fingers stage2_load_fingers trim_diode_fingers tail_units} {
        dict set design $name [bias::count $table [list buffer $name]]
    }
    foreach name {degeneration load stage3_load stage4_load transconductor transconductor_shift stage4_reference shift stage2_degeneration stage2_tail trim_reference} {
        dict set design $name [buffer::resistor $kit $table $name [size::positive $table [list buffer ${name}_ohm]]]
    }

    # output pole
    set pole [size::positive $table {buffer output_pole_hz}]
    set adc [size::positive $table {adc load_f}]
    set grid [size::positive $table {rppd grid_um}]
    set cap_side [size::cmim_side [dict get $kit cmim] [size::positive $table {buffer output_cap_f}] $grid]
    set cap [size::cmim_farads [dict get $kit cmim] $cap_side]
    dict set design compensation [size::cmim_side [dict get $kit cmim] [size::positive $table {buffer compensation_f}] $grid]
    set ohms [expr {1.0 / (2.0 * acos(-1) * $pole * ($cap + $adc))}]
    dict set design pole [buffer::resistor $kit $table pole $ohms]
    dict set design pole_cap $cap_side
    lassign [dict get $design pole] width length drawn pieces
    set settle [expr {log(100.0) * $drawn * ($cap + $adc)}]
    lappend steps [list 5 "Output pole" "R_o = 1 / (2 pi f_o (C_o + C_adc))" \
        [list f_o "[format %g [expr {$pole / 1e6}]] MHz" C_o "cap_cmim $cap_side um, [format %.2f [expr {$cap * 1e12}]] pF" C_adc "[format %g [expr {$adc * 1e12}]] pF"] \
        [list R_o "$pieces x (w = $width um, l = $length um), [format %.1f [expr {$drawn / 1e3}]] kohm" "1 % settling" "[format %.2f [expr {$settle * 1e6}]] us"]]

    # stage gains by hand, as drawn
    set ohms {}
    foreach name {degeneration load stage2_degeneration stage3_load stage4_load transconductor} {
        dict set ohms $name [lindex [dict get $design $name] 2]
    }
    lappend steps [list 5 "Buffer stages" "A1 = R_1 / (R_s1 + 1/g_m1), A2 = n V_T / (I_d2 R_s2), A3 = g_m3 R_3, A4 = R_4 / R_x" \
        [concat {*}[lmap {name value} $ohms {list $name "[format %.3g [expr {$value / 1e3}]] kohm"}]] \
        [list "A4" [format %.1f [expr {[dict get $ohms stage4_load] / [dict get $ohms transconductor]}]] \
            "stage 2" "weak-inversion PMOS diode loads, so A2 rises with T against the quad's 1 / V_T"]]

    # trim DAC
    set reference [lindex [dict get $design trim_reference] 2]
    set diode [dict get $design trim_diode]
    set unit [dict get $design trim_unit]
    set ratio [expr {(double([dict get $unit w]) / [dict get $unit l]) / ([dict get $design trim_diode_fingers] * double([dict get $diode w]) / [dict get $diode l])}]
    lappend steps [list 8 "Trim unit" "I_u = (VDD - V_SG - V_GS) / R_b x (W/L)_u / (W/L)_d" \
        [list R_b "[format %.1f [expr {$reference / 1e3}]] kohm" "(W/L)_u / (W/L)_d" [format %.4g $ratio]] \
        [list "DAC" "TRIM<3:0> binary (1, 2, 4, 8 units), TRIM<6:4> as seven segments of 16 units, TRIM<7> the sign" "units" 127]]
    dict set design steps $steps
    return $design
}

# A resistor longer than one segment is drawn as a chain of equal segments
proc buffer::rppd {name nodes entry} {
    lassign $entry width length drawn pieces
    if {$pieces eq "" || $pieces == 1} {
        return [list "$name [join $nodes] vss rppd w=[format %g $width]u l=[format %g $length]u"]
    }
    lassign $nodes from to
    return [bias::resistor_chain [string range $name 1 end] $from $to [list $pieces $length] $width]
}

proc buffer::tails {stage design} {
    set lines {}
    for {set index 1} {$index <= [dict get $design tail_units]} {incr index} {
        lappend lines [bias::mos_line xt${stage}_$index [list c$stage ng vss vss] sg13_hv_nmos [dict get $design tail_unit]]
    }
    return $lines
}

proc buffer::netlist {design generator} {
    set n sg13_hv_nmos
    set p sg13_hv_pmos
    set trims [lmap bit {0 1 2 3 4 5 6 7} {set _ trim$bit}]
    set lines [list "* generated by $generator" ""]
    lappend lines ".subckt buffer vdd vss en tail_buf inp inn drvp drvn outp outn [join $trims]" ""

    lappend lines "* EN and sign inverters"
    lappend lines [bias::mos_line xinv_p {enb en vdd vdd} $p [dict get $design switch_pmos]]
    lappend lines [bias::mos_line xinv_n {enb en vss vss} $n [dict get $design switch_nmos]]
    lappend lines [bias::mos_line xsign_p {trim7b trim7 vdd vdd} $p [dict get $design switch_pmos]]
    lappend lines [bias::mos_line xsign_n {trim7b trim7 vss vss} $n [dict get $design switch_nmos]] ""

    lappend lines "* bias lines from the bias generator's unit current"
    lappend lines [bias::mos_line xpd {pg pg vdd vdd} $p [dict get $design bias_pmos] 2]
    lappend lines [bias::mos_line xpen {tail_buf en pg vss} $n [dict get $design switch_nmos]]
    lappend lines [bias::mos_line xpoff {pg en vdd vdd} $p [dict get $design switch_pmos]]
    lappend lines [bias::mos_line xpm {ng pg vdd vdd} $p [dict get $design bias_mirror]]
    lappend lines [bias::mos_line xnd {ng ng vss vss} $n [dict get $design bias_diode]]
    lappend lines [bias::mos_line xnoff {ng enb vss vss} $n [dict get $design switch_nmos]]

    set fingers [dict get $design input_fingers]
    lappend lines "" "* stage 1, degenerated, with the trim current into its loads"
    lappend lines [bias::mos_line xm1p {s1p inp e1p vss} $n [dict get $design input] $fingers]
    lappend lines [bias::mos_line xm1n {s1n inn e1n vss} $n [dict get $design input] $fingers]
    lappend lines {*}[buffer::rppd xrs1p {e1p c1} [dict get $design degeneration]]
    lappend lines {*}[buffer::rppd xrs1n {e1n c1} [dict get $design degeneration]]
    lappend lines {*}[buffer::tails 1 $design]
    lappend lines {*}[buffer::rppd xr1p {vdd s1p} [dict get $design load]]
    lappend lines {*}[buffer::rppd xr1n {vdd s1n} [dict get $design load]]

    lappend lines "" "* stage 2, diode loads in weak inversion and a resistor tail"
    set fingers [dict get $design stage2_input_fingers]
    lappend lines [bias::mos_line xm2p {s2n s1p e2p vss} $n [dict get $design stage2_input] $fingers]
    lappend lines [bias::mos_line xm2n {s2p s1n e2n vss} $n [dict get $design stage2_input] $fingers]
    lappend lines {*}[buffer::rppd xrs2p {e2p c2} [dict get $design stage2_degeneration]]
    lappend lines {*}[buffer::rppd xrs2n {e2n c2} [dict get $design stage2_degeneration]]
    lappend lines {*}[buffer::rppd xrt2 {c2 c2s} [dict get $design stage2_tail]]
    lappend lines [bias::mos_line xs2 {c2s en vss vss} $n [dict get $design switch_nmos]]
    lappend lines [bias::mos_line xd2p {s2p s2p vdd vdd} $p [dict get $design stage2_load] [dict get $design stage2_load_fingers]]
    lappend lines [bias::mos_line xd2n {s2n s2n vdd vdd} $p [dict get $design stage2_load] [dict get $design stage2_load_fingers]]

    lappend lines "" "* stage 3"
    set fingers [dict get $design stage3_input_fingers]
    lappend lines [bias::mos_line xm3p {s3n s2p c3 vss} $n [dict get $design stage3_input] $fingers]
    lappend lines [bias::mos_line xm3n {s3p s2n c3 vss} $n [dict get $design stage3_input] $fingers]
    lappend lines {*}[buffer::tails 3 $design]
    lappend lines {*}[buffer::rppd xr3p {vdd s3p} [dict get $design stage3_load]]
    lappend lines {*}[buffer::rppd xr3n {vdd s3n} [dict get $design stage3_load]]

    lappend lines "" "* stage 4, flipped followers hold the inputs across R_x, and mirrors copy the current into the loads"
    lappend lines "* With EN low every device on a mirror gate is off, so switches pull the gate and the level shift's input to vss. A gate left floating holds its charge, and the mirror its load current."
    set shunt_fingers [dict get $design shunt_fingers]
    foreach side {p n} {
        lappend lines [bias::mos_line xg$side [list gx$side s3$side gv$side vss] $n [dict get $design transconductor_follower] 2]
        lappend lines [bias::mos_line xgi$side [list gx$side pq vdd vdd] $p [dict get $design transconductor_source]]
        lappend lines [bias::mos_line xgl$side [list vdd gx$side gk$side vss] $n [dict get $design level_shift]]
        lappend lines {*}[buffer::rppd xrg$side [list gk$side gy$side] [dict get $design transconductor_shift]]
        lappend lines [bias::mos_line xgk$side [list gy$side ng vss vss] $n [dict get $design level_shift]]
        lappend lines [bias::mos_line xgd$side [list gy$side enb vss vss] $n [dict get $design switch_nmos]]
        lappend lines [bias::mos_line xgz$side [list gx$side enb vss vss] $n [dict get $design switch_nmos]]
        lappend lines [bias::mos_line xgs$side [list gv$side gy$side vss vss] $n [dict get $design transconductor_shunt] $shunt_fingers]
        lappend lines [bias::mos_line xgo$side [list s4$side gy$side vss vss] $n [dict get $design transconductor_shunt] $shunt_fingers]
        lappend lines {*}[buffer::rppd xr4$side [list vdd s4$side] [dict get $design stage4_load]]
    }
    lappend lines {*}[buffer::rppd xrx {gvp gvn} [dict get $design transconductor]]
    set side_um [format %g [dict get $design compensation]]
    lappend lines "xccp gxp vss cap_cmim w=${side_um}u l=${side_um}u"
    lappend lines "xccn gxn vss cap_cmim w=${side_um}u l=${side_um}u"

    lappend lines "" "* stage 4 current, which grows with VDD so that the output common mode moves less"
    lappend lines [bias::mos_line xqd {pq pq vdd vdd} $p [dict get $design transconductor_source]]
    lappend lines {*}[buffer::rppd xrq {pq qs} [dict get $design stage4_reference]]
    lappend lines [bias::mos_line xqs {qs en vss vss} $n [dict get $design switch_nmos]]
    lappend lines [bias::mos_line xqoff {pq en vdd vdd} $p [dict get $design switch_pmos]]

    foreach side {p n} {
        lappend lines "" "* follower with local feedback, side $side"
        lappend lines [bias::mos_line xf$side [list x$side s4$side drv$side vss] $n [dict get $design follower] [dict get $design follower_fingers]]
        lappend lines [bias::mos_line xfi$side [list x$side pg vdd vdd] $p [dict get $design follower_source]]
        lappend lines [bias::mos_line xfl$side [list vdd x$side k$side vss] $n [dict get $design output_shift]]
        lappend lines {*}[buffer::rppd xrk$side [list k$side y$side] [dict get $design shift]]
        lappend lines [bias::mos_line xfk$side [list y$side ng vss vss] $n [dict get $design level_shift]]
        lappend lines [bias::mos_line xfs$side [list drv$side y$side vss vss] $n [dict get $design shunt] [dict get $design output_shunt_fingers]]
        set compensation_um [format %g [dict get $design compensation]]
        lappend lines "xcx$side x$side vss cap_cmim w=${compensation_um}u l=${compensation_um}u"
        lappend lines [bias::mos_line xfo$side [list drv$side enb vss vss] $n [dict get $design switch_nmos]]
        lappend lines {*}[buffer::rppd xro$side [list drv$side out$side] [dict get $design pole]]
        set side_um [format %g [dict get $design pole_cap]]
        lappend lines "xco$side out$side vss cap_cmim w=${side_um}u l=${side_um}u"
    }

    lappend lines "" "* trim reference"
    lappend lines [bias::mos_line xtp {tp tp vdd vdd} $p [dict get $design trim_pmos]]
    lappend lines {*}[buffer::rppd xrb {tp tr} [dict get $design trim_reference]]
    lappend lines [bias::mos_line xts {tr en tn vss} $n [dict get $design switch_nmos]]
    lappend lines [bias::mos_line xtn {tn tn vss vss} $n [dict get $design trim_diode] [dict get $design trim_diode_fingers]]
    lappend lines [bias::mos_line xtoff {tn enb vss vss} $n [dict get $design switch_nmos]]

    lappend lines "" "* trim units, binary bits"
    foreach bit {0 1 2 3} {
        for {set index 1} {$index <= (1 << $bit)} {incr index} {
            lappend lines [bias::mos_line xu${bit}_$index [list b$bit tn vss vss] $n [dict get $design trim_unit]]
        }
        lappend lines [bias::mos_line xb$bit [list tsum trim$bit b$bit vss] $n [dict get $design switch_nmos]]
    }
    lappend lines "" "* trim units, segments of the upper bits"
    for {set segment 1} {$segment <= 7} {incr segment} {
        for {set index 1} {$index <= 16} {incr index} {
            lappend lines [bias::mos_line xv${segment}_$index [list h$segment tn vss vss] $n [dict get $design trim_unit]]
        }
        set path_index 0
        foreach path [buffer::segment_paths $segment] {
            incr path_index
            set upper tsum
            set depth 0
            foreach gate $path {
                incr depth
                set lower [expr {$depth == [llength $path] ? "h$segment" : "k${segment}_${path_index}_$depth"}]
                lappend lines [bias::mos_line xh${segment}_${path_index}_$depth [list $upper $gate $lower vss] $n [dict get $design switch_nmos]]
                set upper $lower
            }
        }
    }
    lappend lines "" "* sign: TRIM<7> high sinks the trim current from s1p and lowers the reading"
    lappend lines [bias::mos_line xsgp {s1p trim7 tsum vss} $n [dict get $design switch_nmos]]
    lappend lines [bias::mos_line xsgn {s1n trim7b tsum vss} $n [dict get $design switch_nmos]]
    lappend lines "" ".ends buffer"
    return [join $lines \n]\n
}
