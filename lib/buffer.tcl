# Output buffer: sizing and netlist

namespace eval buffer {}

# Loads and degenerations carry the signal's DC current, so they are rsil,
# whose flicker noise is near its thermal floor. Level shifts sit inside a
# local loop, and the references set common-mode currents, so they stay in
# the denser rppd.
proc buffer::materials {} {
    return {
        degeneration rsil load rsil stage2_degeneration rsil stage2_load rsil
        transconductor rsil stage4_load rsil
        transconductor_shift rppd shift rppd stage4_reference rppd trim_reference rppd
    }
}

# {width length ohms pieces model}, in equal segments no longer than the
# model's segment length
proc buffer::resistor {kit table model ohms} {
    set grid [size::positive $table {rppd grid_um}]
    set material [expr {$model eq "rsil" ? [dict get $kit rsil] : $kit}]
    set width [size::positive $table [list buffer ${model}_width_um]]
    set longest [size::positive $table [list buffer ${model}_segment_um]]
    lassign [bias::segments $material $ohms $width $grid $longest] pieces length
    return [list $width $length [expr {$pieces * [size::resistor_ohms $material $width $length]}] $pieces $model]
}

# Segment j of the upper bits is on when TRIM<6:5> >= j. Each entry is the
# switch network from the common trim node down to the segment, as a list of
# paths, each path a list of gates in series.
proc buffer::segment_paths {segment} {
    return [dict get {
        1 {{trim5} {trim6}}
        2 {{trim6}}
        3 {{trim6 trim5}}
    } $segment]
}

proc buffer::design {spec kit} {
    set table $spec
    set steps {}
    set design [dict create]
    foreach name {input stage2_input tail1 tail2 bias_pmos bias_mirror bias_diode transconductor_follower transconductor_source transconductor_shunt follower follower_source level_shift shift_diode output_shift shunt switch_nmos switch_pmos trim_unit trim_diode trim_pmos} {
        dict set design $name [bias::mos_size $table [list buffer $name]]
    }
    foreach name {input_fingers stage2_input_fingers tail1_fingers tail2_fingers follower_fingers shunt_fingers output_shunt_fingers transconductor_source_fingers} {
        dict set design $name [bias::count $table [list buffer $name]]
    }
    dict set design trim_width_loss [size::positive $table {buffer trim_width_loss_um}]
    dict set design trim_finger_max [size::positive $table {buffer trim_finger_max_um}]
    if {[dict get $design trim_finger_max] <= [dict get $design trim_width_loss]} {
        error "design table: buffer.trim_finger_max_um must exceed buffer.trim_width_loss_um"
    }
    foreach {name model} [buffer::materials] {
        dict set design $name [buffer::resistor $kit $table $model [size::positive $table [list buffer ${name}_ohm]]]
    }

    # output pole
    set pole [size::positive $table {buffer output_pole_hz}]
    set adc [size::positive $table {adc load_f}]
    set grid [size::positive $table {rppd grid_um}]
    set cap_side [size::cmim_side [dict get $kit cmim] [size::positive $table {buffer output_cap_f}] $grid]
    set cap [size::cmim_farads [dict get $kit cmim] $cap_side]
    dict set design compensation [size::cmim_side [dict get $kit cmim] [size::positive $table {buffer compensation_f}] $grid]
    dict set design bypass [size::cmim_side [dict get $kit cmim] [size::positive $table {buffer bypass_f}] $grid]
    set ohms [expr {1.0 / (2.0 * acos(-1) * $pole * ($cap + $adc))}]
    dict set design pole [buffer::resistor $kit $table rppd $ohms]
    dict set design pole_cap $cap_side
    lassign [dict get $design pole] width length drawn pieces
    set settle [expr {log(100.0) * $drawn * ($cap + $adc)}]
    lappend steps [list 5 "Output pole" "R_o = 1 / (2 pi f_o (C_o + C_adc))" \
        [list f_o "[format %g [expr {$pole / 1e6}]] MHz" C_o "cap_cmim $cap_side um, [format %.2f [expr {$cap * 1e12}]] pF" C_adc "[format %g [expr {$adc * 1e12}]] pF"] \
        [list R_o "$pieces x (w = $width um, l = $length um), [format %.1f [expr {$drawn / 1e3}]] kohm" "1 % settling" "[format %.2f [expr {$settle * 1e6}]] us"]]

    # stage gains by hand, as drawn, with the stage currents from the
    # bias unit through the mirrors
    set unit [size::positive $table {buffer buffer_tail_a}]
    set mirror [expr {[buffer::width_over_length [dict get $design bias_mirror] 1] / [buffer::width_over_length [dict get $design bias_pmos] 1]}]
    set line [expr {$unit * $mirror}]
    set diode [buffer::width_over_length [dict get $design bias_diode] 1]
    set tail1 [expr {$line * [buffer::width_over_length [dict get $design tail1] [dict get $design tail1_fingers]] / $diode}]
    set tail2 [expr {$line * [buffer::width_over_length [dict get $design tail2] [dict get $design tail2_fingers]] / $diode}]
    set vt [size::thermal_voltage 27]
    set slope [size::positive $table {buffer slope_factor}]
    foreach name {degeneration load stage2_degeneration stage2_load transconductor stage4_load} {
        set $name [lindex [dict get $design $name] 2]
    }
    set a1 [expr {$load / ($degeneration + 2.0 * $slope * $vt / $tail1)}]
    set a2 [expr {$stage2_load / ($stage2_degeneration + 2.0 * $slope * $vt / $tail2)}]
    set a4 [expr {2.0 * $stage4_load / $transconductor}]
    dict set design currents [list tail1 $tail1 tail2 $tail2]
    lappend steps [list 5 "Buffer stages" "A1 = R_1 / (R_s1 + n V_T / (I_t1 / 2)), A2 = R_2 / (R_s2 + n V_T / (I_t2 / 2)), A4 = 2 R_4 / R_x" \
        [list I_t1 "[format %.0f [expr {$tail1 * 1e6}]] uA" I_t2 "[format %.0f [expr {$tail2 * 1e6}]] uA" n $slope \
            R_1 "[format %.3g [expr {$load / 1e3}]] kohm" R_s1 "[format %.0f $degeneration] ohm" \
            R_2 "[format %.3g [expr {$stage2_load / 1e3}]] kohm" R_s2 "[format %.0f $stage2_degeneration] ohm" \
            R_4 "[format %.3g [expr {$stage4_load / 1e3}]] kohm" R_x "[format %.0f $transconductor] ohm"] \
        [list A1 [format %.2f $a1] A2 [format %.2f $a2] A4 [format %.2f $a4] "A1 A2 A4" [format %.0f [expr {$a1 * $a2 * $a4}]] \
            "drops at 27 C" "[format %.2f [expr {$tail1 / 2.0 * $load}]] V, [format %.2f [expr {$tail2 / 2.0 * $stage2_load}]] V"]]

    # trim DAC
    set reference [lindex [dict get $design trim_reference] 2]
    set unit_ratio [expr {[buffer::width_over_length [dict get $design trim_unit] 1] / [buffer::width_over_length [dict get $design trim_diode] 1]}]
    lappend steps [list 8 "Trim unit" "I_u = (VDD - V_SG - V_GS) / R_b x (W/L)_u / (W/L)_d" \
        [list R_b "[format %.1f [expr {$reference / 1e3}]] kohm" "(W/L)_u / (W/L)_d" [format %.4g $unit_ratio]] \
        [list "DAC" "TRIM<4:0> binary (1 to 16 units, each one device), TRIM<6:5> as three segments of 32 units, TRIM<7> the sign" "units" 127 \
            "fingers" "no wider than [format %g [dict get $design trim_finger_max]] um"]]
    dict set design steps $steps
    return $design
}

proc buffer::width_over_length {size fingers} {
    return [expr {$fingers * double([dict get $size w]) / [dict get $size l]}]
}

# One instance, or a chain of equal segments
proc buffer::resistor_lines {name nodes entry} {
    lassign $entry width length drawn pieces model
    lassign $nodes from to
    set lines {}
    for {set index 1} {$index <= $pieces} {incr index} {
        set low [expr {$index == 1 ? $from : "[string range $name 1 end]_$index"}]
        set high [expr {$index == $pieces ? $to : "[string range $name 1 end]_[expr {$index + 1}]"}]
        set label [expr {$pieces == 1 ? $name : "${name}_$index"}]
        lappend lines "$label $low $high vss $model w=[format %g $width]u l=[format %g $length]u"
    }
    return $lines
}

# The level shifts are bypassed, so the shunt gates follow the loop
# without the pole of the shift and their own capacitance.
proc buffer::cap_line {name nodes side} {
    set side_um [format %g $side]
    return "$name [join $nodes] cap_cmim w=${side_um}u l=${side_um}u"
}

# A trim device of count units is one instance. The kit's devices lose a
# fixed width at the edges of each finger, so a group is drawn count times
# the unit's effective width plus one loss a finger, or its units would run
# 7 % strong.
proc buffer::trim_device {name drain design count} {
    set unit [dict get $design trim_unit]
    set effective [expr {$count * ([dict get $unit w] - [dict get $design trim_width_loss])}]
    return [buffer::trim_line $name [list $drain tn vss vss] $design $effective [dict get $unit l]]
}

# A trim unit or the reference diode: its effective width in as few fingers
# as keep each no wider than trim_finger_max, every finger on the 5 nm grid
proc buffer::trim_line {name nodes design effective length} {
    set loss [dict get $design trim_width_loss]
    set fingers [expr {max(1, int(ceil($effective / ([dict get $design trim_finger_max] - $loss) - 1e-9)))}]
    set finger [expr {round(($effective / $fingers + $loss) * 200.0) / 200.0}]
    return [bias::mos_line $name $nodes sg13_hv_nmos [dict create w $finger l $length] $fingers]
}

# A degenerated NMOS pair with rsil loads on s<index>p and s<index>n. Stage
# 2 crosses its drains so that the buffer inverts.
proc buffer::stage {index inputs outputs design keys} {
    lassign $keys pair degeneration tail load
    lassign $inputs in_p in_n
    lassign $outputs out_p out_n
    set fingers [dict get $design ${pair}_fingers]
    set lines {}
    lappend lines [bias::mos_line xm${index}p [list $out_p $in_p e${index}p vss] sg13_hv_nmos [dict get $design $pair] $fingers]
    lappend lines [bias::mos_line xm${index}n [list $out_n $in_n e${index}n vss] sg13_hv_nmos [dict get $design $pair] $fingers]
    lappend lines {*}[buffer::resistor_lines xrs${index}p [list e${index}p c$index] [dict get $design $degeneration]]
    lappend lines {*}[buffer::resistor_lines xrs${index}n [list e${index}n c$index] [dict get $design $degeneration]]
    lappend lines [bias::mos_line xt$index [list c$index ng vss vss] sg13_hv_nmos [dict get $design $tail] [dict get $design ${tail}_fingers]]
    foreach side {p n} {
        lappend lines {*}[buffer::resistor_lines xr${index}$side [list vdd s${index}$side] [dict get $design $load]]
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

    lappend lines "* bias lines"
    lappend lines [bias::mos_line xpd {pg pg vdd vdd} $p [dict get $design bias_pmos]]
    lappend lines [bias::mos_line xpen {tail_buf en pg vss} $n [dict get $design switch_nmos]]
    lappend lines [bias::mos_line xpoff {pg en vdd vdd} $p [dict get $design switch_pmos]]
    lappend lines [bias::mos_line xpm {ng pg vdd vdd} $p [dict get $design bias_mirror]]
    lappend lines [bias::mos_line xnd {ng ng vss vss} $n [dict get $design bias_diode]]
    lappend lines [bias::mos_line xnoff {ng enb vss vss} $n [dict get $design switch_nmos]]

    lappend lines "" "* stage 1, with the trim current into its loads"
    lappend lines {*}[buffer::stage 1 {inp inn} {s1p s1n} $design {input degeneration tail1 load}]

    lappend lines "" "* stage 2"
    lappend lines {*}[buffer::stage 2 {s1p s1n} {s2n s2p} $design {stage2_input stage2_degeneration tail2 stage2_load}]

    lappend lines "" "* stage 4, flipped followers hold stage 2's outputs across R_x, and cascoded mirrors copy the current into the loads"
    lappend lines "* With EN low every device on a mirror gate is off, so switches pull the gate and the level shift's input to vss. A gate left floating holds its charge, and the mirror its load current."
    set shunt_fingers [dict get $design shunt_fingers]
    foreach side {p n} {
        lappend lines [bias::mos_line xg$side [list gx$side s2$side gv$side vss] $n [dict get $design transconductor_follower]]
        lappend lines [bias::mos_line xgi$side [list gx$side pq vdd vdd] $p [dict get $design transconductor_source] [dict get $design transconductor_source_fingers]]
        lappend lines [bias::mos_line xgl$side [list vdd gx$side gk$side vss] $n [dict get $design level_shift]]
        lappend lines {*}[buffer::resistor_lines xrg$side [list gk$side gy$side] [dict get $design transconductor_shift]]
        lappend lines [buffer::cap_line xcg$side [list gk$side gy$side] [dict get $design bypass]]
        lappend lines [bias::mos_line xgk$side [list gy$side nq vss vss] $n [dict get $design level_shift]]
        lappend lines [bias::mos_line xgd$side [list gy$side enb vss vss] $n [dict get $design switch_nmos]]
        lappend lines [bias::mos_line xgz$side [list gx$side enb vss vss] $n [dict get $design switch_nmos]]
        lappend lines [bias::mos_line xgs$side [list gv$side gy$side vss vss] $n [dict get $design transconductor_shunt] $shunt_fingers]
        lappend lines [bias::mos_line xgo$side [list go$side gy$side vss vss] $n [dict get $design transconductor_shunt] $shunt_fingers]
        lappend lines [bias::mos_line xgc$side [list s4$side pg go$side vss] $n [dict get $design transconductor_shunt] $shunt_fingers]
        lappend lines {*}[buffer::resistor_lines xr4$side [list vdd s4$side] [dict get $design stage4_load]]
    }
    lappend lines {*}[buffer::resistor_lines xrx {gvp gvn} [dict get $design transconductor]]
    set side_um [format %g [dict get $design compensation]]
    lappend lines "xccp gxp vss cap_cmim w=${side_um}u l=${side_um}u"
    lappend lines "xccn gxn vss cap_cmim w=${side_um}u l=${side_um}u"

    lappend lines "" "* stage 4 and level-shift currents, which grow with VDD, because the stage 2 and 4 loads hang from it"
    lappend lines [bias::mos_line xqd {pq pq vdd vdd} $p [dict get $design transconductor_source] [dict get $design transconductor_source_fingers]]
    lappend lines {*}[buffer::resistor_lines xrq {pq qs} [dict get $design stage4_reference]]
    lappend lines [bias::mos_line xqs {qs en nq vss} $n [dict get $design switch_nmos]]
    lappend lines [bias::mos_line xqn {nq nq vss vss} $n [dict get $design shift_diode]]
    lappend lines [bias::mos_line xqnoff {nq enb vss vss} $n [dict get $design switch_nmos]]
    lappend lines [bias::mos_line xqoff {pq en vdd vdd} $p [dict get $design switch_pmos]]

    foreach side {p n} {
        lappend lines "" "* follower with local feedback, side $side"
        lappend lines [bias::mos_line xf$side [list x$side s4$side drv$side vss] $n [dict get $design follower] [dict get $design follower_fingers]]
        lappend lines [bias::mos_line xfi$side [list x$side pg vdd vdd] $p [dict get $design follower_source]]
        lappend lines [bias::mos_line xfl$side [list vdd x$side k$side vss] $n [dict get $design output_shift]]
        lappend lines {*}[buffer::resistor_lines xrk$side [list k$side y$side] [dict get $design shift]]
        lappend lines [buffer::cap_line xck$side [list k$side y$side] [dict get $design bypass]]
        lappend lines [bias::mos_line xfk$side [list y$side nq vss vss] $n [dict get $design level_shift]]
        lappend lines [bias::mos_line xfs$side [list drv$side y$side vss vss] $n [dict get $design shunt] [dict get $design output_shunt_fingers]]
        set compensation_um [format %g [dict get $design compensation]]
        lappend lines "xcx$side x$side vss cap_cmim w=${compensation_um}u l=${compensation_um}u"
        lappend lines [bias::mos_line xfo$side [list drv$side enb vss vss] $n [dict get $design switch_nmos]]
        lappend lines {*}[buffer::resistor_lines xro$side [list drv$side out$side] [dict get $design pole]]
        set side_um [format %g [dict get $design pole_cap]]
        lappend lines "xco$side out$side vss cap_cmim w=${side_um}u l=${side_um}u"
    }

    lappend lines "" "* trim reference"
    lappend lines [bias::mos_line xtp {tp tp vdd vdd} $p [dict get $design trim_pmos]]
    lappend lines {*}[buffer::resistor_lines xrb {tp tr} [dict get $design trim_reference]]
    lappend lines [bias::mos_line xts {tr en tn vss} $n [dict get $design switch_nmos]]
    set diode [dict get $design trim_diode]
    lappend lines [buffer::trim_line xtn {tn tn vss vss} $design [expr {[dict get $diode w] - [dict get $design trim_width_loss]}] [dict get $diode l]]
    lappend lines [bias::mos_line xtoff {tn enb vss vss} $n [dict get $design switch_nmos]]

    lappend lines "" "* trim DAC, binary groups"
    foreach bit {0 1 2 3 4} {
        lappend lines [buffer::trim_device xu$bit b$bit $design [expr {1 << $bit}]]
        lappend lines [bias::mos_line xb$bit [list tsum trim$bit b$bit vss] $n [dict get $design switch_nmos]]
    }
    lappend lines "" "* trim DAC, segments of the upper bits"
    foreach segment {1 2 3} {
        lappend lines [buffer::trim_device xv$segment h$segment $design 32]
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
