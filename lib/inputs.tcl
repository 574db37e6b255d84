# Sizing of the two passive cells ahead of the mixer: the input termination
# and the coupling network

namespace eval inputs {}

# Input termination: 50 ohm of rppd from each input to VCM, and cap_cmim
# from VCM to VSS so that the common mode of the inputs is held at RF too
proc inputs::termination {spec kit} {
    set ohms [size::positive $spec {termination ohm}]
    set width [size::positive $spec {termination width_um}]
    set farads [size::positive $spec {termination vcm_cap_f}]
    set largest [size::positive $spec {termination cap_side_max_um}]
    set grid [size::positive $spec {rppd grid_um}]
    set low_hz [size::positive $spec {band low_hz}]
    set cmim [dict get $kit cmim]

    set length [size::resistor_length $kit $ohms $width $grid]
    set drawn [size::resistor_ohms $kit $width $length]
    lassign [size::cmim_split $cmim $farads $grid $largest] count side
    set total [expr {$count * [size::cmim_farads $cmim $side]}]
    set reactance [expr {1.0 / (2.0 * acos(-1) * $low_hz * $total)}]

    set steps {}
    lappend steps [list 6 "Input termination" "R_T = 50 ohm a side, C_CM = 1 / (2 pi f_low X_CM)" \
        [list R_T "[format %g $ohms] ohm" w "$width um" f_low "[format %g [expr {$low_hz / 1e9}]] GHz"] \
        [list rppd "w = $width um, l = $length um, [format %.1f $drawn] ohm" \
            C_CM "$count x cap_cmim $side um, [format %.2f [expr {$total * 1e12}]] pF" \
            X_CM "[format %.1f $reactance] ohm at [format %g [expr {$low_hz / 1e9}]] GHz"]]
    return [dict create resistor [list $width $length] caps [list $count $side] steps $steps]
}

proc inputs::termination_netlist {design generator} {
    lassign [dict get $design resistor] width length
    lassign [dict get $design caps] count side
    set lines [list "* $generator" "" ".subckt termination inp inn vcm vss" ""]
    lappend lines "xrp inp vcm vss rppd w=[format %g $width]u l=[format %g $length]u"
    lappend lines "xrn inn vcm vss rppd w=[format %g $width]u l=[format %g $length]u"
    for {set index 1} {$index <= $count} {incr index} {
        lappend lines "xc_$index vcm vss cap_cmim w=[format %g $side]u l=[format %g $side]u"
    }
    lappend lines "" ".ends termination"
    return [join $lines \n]\n
}

# Coupling network: cap_cmim from each splitter copy to its mixer port, and
# rppd from each mixer base to its bias line. The cap is chosen against the
# mixer's input capacitance (input, in F), and the resistor puts the
# high-pass corner at a fraction k of the band's low edge. The top plate
# faces the mixer, so the bottom plate's parasitic loads the splitter.
proc inputs::coupling {spec kit input} {
    set loss [size::positive $spec {coupling loss}]
    set margin [size::positive $spec {coupling corner_ratio}]
    set width [size::positive $spec {coupling resistor_width_um}]
    set longest [size::positive $spec {bias resistor_segment_um}]
    set largest [size::positive $spec {coupling cap_side_max_um}]
    set grid [size::positive $spec {rppd grid_um}]
    set low_hz [size::positive $spec {band low_hz}]
    set cmim [dict get $kit cmim]

    # the cap divides against the mixer's input, so it is input (1 - loss) / loss
    set wanted [expr {$input * (1.0 - $loss) / $loss}]
    lassign [size::cmim_split $cmim $wanted $grid $largest] count side
    set farads [expr {$count * [size::cmim_farads $cmim $side]}]
    set ohms [expr {1.0 / (2.0 * acos(-1) * $margin * $low_hz * $farads)}]
    set segments [bias::segments $kit $ohms $width $grid $longest]
    lassign $segments pieces length
    set drawn [expr {$pieces * [size::resistor_ohms $kit $width $length]}]
    set corner [expr {1.0 / (2.0 * acos(-1) * $drawn * $farads)}]

    set steps {}
    lappend steps [list - "Coupling network" "C_C = C_in (1 - L) / L, R_B = 1 / (2 pi k f_low C_C)" \
        [list C_in "[format %g [expr {$input * 1e15}]] fF" L $loss k $margin] \
        [list C_C "$count x cap_cmim $side um, [format %.0f [expr {$farads * 1e15}]] fF" \
            R_B "$pieces x rppd w = $width um, l = $length um, [format %.0f $drawn] ohm" \
            "high-pass corner" "[format %.1f [expr {$corner / 1e6}]] MHz"]]
    return [dict create caps [list $count $side] segments $segments width $width steps $steps]
}

proc inputs::coupling_netlist {design generator} {
    lassign [dict get $design caps] count side
    set width [dict get $design width]
    set lines [list "* $generator" "" ".subckt coupling lop lon rfp rfn mlop mlon mrfp mrfn vquad vlower vss"]
    foreach {copy port line} {lop mlop vquad lon mlon vquad rfp mrfp vlower rfn mrfn vlower} {
        lappend lines "" "* $port"
        for {set index 1} {$index <= $count} {incr index} {
            lappend lines "xc_${port}_$index $port $copy cap_cmim w=[format %g $side]u l=[format %g $side]u"
        }
        lappend lines {*}[bias::resistor_chain r_$port $port $line [dict get $design segments] $width]
    }
    lappend lines "" ".ends coupling"
    return [join $lines \n]\n
}
