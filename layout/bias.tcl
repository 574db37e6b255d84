# Magic layout of bias, sized from netlist/bias.spice
#
# Three MOS rows and a resistor row are stacked, each between two routing
# channels: the PMOS row in its well, the small NMOS row with the reference,
# the row of tail units, and the rppd row of the divider chains. Every gate
# leaves on a metal2 stub to a metal3 track in the channel above its row,
# and every source and drain to one in the channel below. Metal4 spines at
# the left edge join the tracks of a net across channels. The line
# capacitors sit in a row of their own under the resistors.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib netlist.tcl]
source [file join $root layout common.tcl]

set gds_path $env(FOG_GDS)
read_cell bias

# The rows draw every MOS as one finger.
foreach name [dict keys $instances] {
    set model [dict get $instances $name model]
    if {$model in {sg13_hv_nmos sg13_hv_pmos} && [dict get [mos $name] nf] != 1} {
        error "bias layout: $name must have one finger"
    }
}

proc names {pattern} {
    global instances
    return [lsort -dictionary [lsearch -all -inline -glob [dict keys $instances] $pattern]]
}

# geometry in um
set track_pitch 0.8
set track_half 0.2
set track_space 0.4
set via_half 0.15
set stub_half 0.15
set pad_half 0.36
set ring_width 0.6
set device_gap 0.6
set group_gap 2.0
set ring_gap 1.2
set channel_margin 0.6
set spine_pitch 0.8

# The supply rails carry the 3.0 mA of the tail units along the row, so their
# tracks and spines are wide: 0.4 um of metal3 over the 75 um row would lift
# the sources of the far units by tens of millivolts.
set wide_tracks {vss 3.0 vdd 1.2}
set wide_spines {vss 4.0 vdd 2.0}
proc track_width {net} {
    global wide_tracks track_half
    return [expr {[dict exists $wide_tracks $net] ? [dict get $wide_tracks $net] : 2 * $track_half}]
}
proc spine_width {net} {
    global wide_spines
    return [expr {[dict exists $wide_spines $net] ? [dict get $wide_spines $net] : 0.4}]
}
set resistor_pitch 3.0

# Rows. The reference pair is in common centroid with M1 between the M2
# units, the PMOS mirror likewise, and each group ends in dummies. The tail
# units are spread evenly by kind and mirrored about the diode.
set tail_kinds {}
foreach kind {lo rf mix buf} {
    set units [names xt${kind}_*]
    if {[llength $units] % 2} {
        error "bias layout: the $kind tail needs an even number of units, got [llength $units]"
    }
    dict set tail_kinds $kind $units
}
set half [interleave [concat {*}[lmap kind {lo rf mix buf} {list $kind [expr {[llength [dict get $tail_kinds $kind]] / 2}]}]]]
set left {}
set right {}
set taken [dict create lo 0 rf 0 mix 0 buf 0]
foreach kind $half {
    set units [dict get $tail_kinds $kind]
    set index [dict get $taken $kind]
    lappend left [lindex $units $index]
    lappend right [lindex $units end-$index]
    dict incr taken $kind
}
set tail_unit [mos [lindex [names xtlo_*] 0]]
set tail_dummy [list dummy sg13_hv_nmos [dict get $tail_unit w] [dict get $tail_unit l]]
set row_tail [concat [list $tail_dummy] $left xmd [lreverse $right] [list $tail_dummy]]

set m2 [names xm2_*]
set reference [mos xm1]
set reference_dummy [list dummy sg13_hv_nmos [dict get $reference w] [dict get $reference l]]
set split [expr {[llength $m2] / 2}]
set row_nmos [concat [list $reference_dummy] [lrange $m2 0 $split-1] xm1 xkvcm xkquad [lrange $m2 $split end] \
    [list $reference_dummy] gap xms xsg xsn xinv_n gap xsvcm xsquad xslower]

set m5 [names xm5_*]
set mirror [mos xm3]
set mirror_dummy [list dummy sg13_hv_pmos [dict get $mirror w] [dict get $mirror l]]
set split [expr {[llength $m5] / 2}]
set row_pmos [concat [list $mirror_dummy] [lrange $m5 0 $split-1] xm3 xm4 [lrange $m5 $split end] \
    [list $mirror_dummy] gap xsd xinv_p gap xpvcm xpquad xplower]

# every device of the netlist in exactly one row
set placed [lsearch -all -inline -not -glob [concat $row_tail $row_nmos $row_pmos] {dummy *}]
set placed [lsearch -all -inline -not -exact $placed gap]
set expected [concat [names xm*] [names xt*] [names xs*] [names xk*] [names xp*] [names xinv_*]]
if {[lsort $placed] ne [lsort -unique $expected]} {
    error "bias layout: the rows hold [lsort $placed], the netlist [lsort -unique $expected]"
}

# x of every device in a row, from x0 on
proc row_layout {row x0} {
    global device_gap group_gap
    set entries {}
    set x $x0
    set previous 0
    foreach item $row {
        if {$item eq "gap"} {
            set x [expr {$x + $group_gap}]
            continue
        }
        set device [entry $item]
        set half [expr {[dict get $device l] / 2.0 + 0.34}]
        if {$previous > 0} {
            set x [expr {$x + $previous + $device_gap + $half}]
        } else {
            set x [expr {$x + $half}]
        }
        dict set device x $x
        lappend entries $device
        set previous $half
    }
    return [list $entries [expr {$x + $previous}]]
}

# resistors: R_ref alone, then each divider chain as a serpentine
proc chain {line} {
    return [concat [names xr${line}_top_*] [names xr${line}_bottom_*]]
}
set row_resistors [concat xrref [chain vcm] [chain quad] [chain lower]]
set expected [names xr*]
if {[lsort $row_resistors] ne [lsort $expected]} {
    error "bias layout: the resistor row holds [lsort $row_resistors], the netlist [lsort $expected]"
}

# Top and bottom nets of each resistor: a chain alternates, so each inner
# node joins two neighbours on the same side.
set resistor_entries {}
set flip 0
set previous_chain ""
foreach name $row_resistors {
    set instance [instance $name]
    if {[dict get $instance model] ne "rppd"} {
        error "bias layout: $name is [dict get $instance model], not rppd"
    }
    lassign [dict get $instance nodes] first second
    regexp {^xr([a-z]+?)(?:_|$)} $name -> chain_name
    if {$chain_name ne $previous_chain} {
        set flip 0
        set previous_chain $chain_name
    }
    set size [rppd_size bias $name [dict create model rppd count 1 params [dict get $instance params]]]
    if {$flip} {
        lappend resistor_entries [dict create name $name top $second bottom $first size $size]
    } else {
        lappend resistor_entries [dict create name $name top $first bottom $second size $size]
    }
    set flip [expr {!$flip}]
}

# nets that only join two resistor heads stay in the row
set head_count [dict create]
foreach entry $resistor_entries {
    foreach side {top bottom} {
        dict incr head_count [dict get $entry $side]
    }
}
proc inner {net} {
    global head_count ports
    return [expr {[dict exists $head_count $net] && [dict get $head_count $net] == 2
        && [string match r*_* $net] && $net ni $ports}]
}

# capacitors, top plate on the line
set capacitors {}
foreach name [names xc*] {
    set instance [instance $name]
    lassign [dict get $instance nodes] top bottom
    if {$bottom ne "vss"} {
        error "bias layout: $name must have its bottom plate on vss"
    }
    lappend capacitors [dict create name $name net $top side [cmim_side bias $name [dict create model cap_cmim count 1 params [dict get $instance params]]]]
}

# channel nets, in the order their tracks are laid from the top down
proc add_net {list net} {
    if {$net ni $list} {
        lappend list $net
    }
    return $list
}
lassign [row_layout $row_pmos 0] pmos_entries
lassign [row_layout $row_nmos 0] nmos_entries
lassign [row_layout $row_tail 0] tail_entries

set channels [dict create]
foreach {row entries} [list pmos $pmos_entries nmos $nmos_entries tail $tail_entries] {
    set gates {}
    set sides {}
    foreach device $entries {
        lassign [dict get $device nets] drain gate source
        set gates [add_net $gates $gate]
        set sides [add_net [add_net $sides $drain] $source]
    }
    set rail [expr {$row eq "pmos" ? "vdd" : "vss"}]
    dict set channels ${row}_gate $gates
    dict set channels ${row}_side [add_net $sides $rail]
}
set tops {}
set bottoms {}
foreach entry $resistor_entries {
    foreach side {top bottom} {
        set net [dict get $entry $side]
        if {![inner $net]} {
            if {$side eq "top"} {
                set tops [add_net $tops $net]
            } else {
                set bottoms [add_net $bottoms $net]
            }
        }
    }
}
foreach capacitor $capacitors {
    set bottoms [add_net [add_net $bottoms [dict get $capacitor net]] vss]
}
dict set channels resistor_top $tops
dict set channels resistor_bottom $bottoms

# Spines: one metal4 line for every net with tracks in two channels or
# more, and for every port. The rows start right of them.
set channel_count [dict create]
dict for {channel nets} $channels {
    foreach net $nets {
        dict lappend channel_count $net $channel
    }
}
set spine_nets {}
dict for {net channel_list} $channel_count {
    if {[llength $channel_list] > 1 || $net in $ports} {
        lappend spine_nets $net
    }
}
set spine_nets [lsort $spine_nets]
set spine_x [dict create]
set x 0.0
foreach net $spine_nets {
    set x [expr {$x + [spine_width $net] / 2.0}]
    dict set spine_x $net $x
    set x [expr {$x + [spine_width $net] / 2.0 + $spine_pitch - 0.4}]
}
set x0 [expr {$x + 2.0}]
lassign [row_layout $row_pmos $x0] pmos_entries
lassign [row_layout $row_nmos $x0] nmos_entries
lassign [row_layout $row_tail $x0] tail_entries

# vertical plan from the top down
set order {pmos_gate pmos pmos_side nmos_gate nmos nmos_side tail_gate tail tail_side resistor_top resistors resistor_bottom capacitors}
set heights [dict create]
foreach entry $pmos_entries { lappend pmos_heights [dict get $entry w] }
foreach entry $nmos_entries { lappend nmos_heights [dict get $entry w] }
foreach entry $tail_entries { lappend tail_heights [dict get $entry w] }
set resistor_lengths [lmap entry $resistor_entries {lindex [dict get $entry size] 1}]
set y 0.0
set tracks [dict create]
set row_tops [dict create]
set row_bottoms [dict create]
foreach part $order {
    if {[dict exists $channels $part]} {
        set y [expr {$y - $channel_margin}]
        foreach net [dict get $channels $part] {
            set half [expr {[track_width $net] / 2.0}]
            set y [expr {$y - $half}]
            dict set tracks $part.$net $y
            set y [expr {$y - $half - $track_space}]
        }
        set y [expr {$y - $channel_margin + $track_space}]
        continue
    }
    dict set row_tops $part $y
    switch $part {
        pmos - nmos - tail {
            set tallest [tcl::mathfunc::max {*}[set ${part}_heights]]
            set y [expr {$y - $ring_gap - $ring_width - 0.8 - $tallest - 0.8 - $ring_width - $ring_gap}]
        }
        resistors {
            set y [expr {$y - 2.5 - [tcl::mathfunc::max {*}$resistor_lengths] - 2.5}]
        }
        capacitors {
            set y [expr {$y - 2.0 - [tcl::mathfunc::max {*}[lmap capacitor $capacitors {dict get $capacitor side}]] - 1.2 - 1.0}]
        }
    }
    dict set row_bottoms $part $y
}

open_cell bias

# one MOS row: devices hang from a common top, gates go up, sources and
# drains down, and a tap ring closes around the row
proc mos_row {row entries} {
    global row_tops row_bottoms ring_gap ring_width
    set top [expr {[dict get $row_tops $row] - $ring_gap - $ring_width - 0.8}]
    set index 0
    set low_x {}
    set high_x {}
    foreach device $entries {
        dict with device {}
        set type [expr {$model eq "sg13_hv_pmos" ? "sg13_hv_pmos" : "sg13_hv_nmos"}]
        # The generator's cell is centred on its origin. The gate contact
        # spans W/2 + 0.045 to W/2 + 0.205 above it, and the metal2 of the
        # source and drain ends W/2 + 0.065 below it.
        set origin_y [expr {$top - $w / 2.0 - 0.3}]
        set half_x [expr {$l / 2.0 + 0.34}]
        set cell_name ${row}_$index
        box [snap $x] [snap $origin_y] [snap $x] [snap $origin_y]
        magic::gencell sg13g2::$type $cell_name w $w l $l nf 1 m 1 guard 0 topc 1 botc 0
        select cell $cell_name
        set bounds [box values]
        set width [expr {[lindex $bounds 2] - [lindex $bounds 0]}]
        set height [expr {[lindex $bounds 3] - [lindex $bounds 1]}]
        move to [snap [expr {$x - $width / 2.0}]] [snap [expr {$origin_y - $height / 2.0}]]
        select clear

        lassign $nets drain gate source
        set column [expr {$l / 2.0 + 0.19}]
        set strip_end [expr {$origin_y - $w / 2.0 - 0.065 + 0.1}]
        channel_stub ${row}_side $drain [expr {$x - $column}] $strip_end
        channel_stub ${row}_side $source [expr {$x + $column}] $strip_end
        channel_stub ${row}_gate $gate $x [expr {$origin_y + $w / 2.0 + 0.125}]
        lappend low_x [expr {$x - $half_x}]
        lappend high_x [expr {$x + $half_x}]
        incr index
    }

    # tap ring, tied to the rail on the side channel
    set left [expr {[tcl::mathfunc::min {*}$low_x] - $ring_gap - $ring_width}]
    set right [expr {[tcl::mathfunc::max {*}$high_x] + $ring_gap + $ring_width}]
    set ring_top [dict get $row_tops $row]
    set ring_bottom [dict get $row_bottoms $row]
    if {$row eq "pmos"} {
        rect nwell [expr {$left - 0.5}] [expr {$ring_bottom - 0.5}] [expr {$right + 0.5}] [expr {$ring_top + 0.5}]
        tap_ring nsd nsc $left $ring_bottom $right $ring_top
        set rail vdd
    } else {
        tap_ring psd psc $left $ring_bottom $right $ring_top
        set rail vss
    }
    set tie_x [expr {$left + $ring_width / 2.0}]
    cut via1 $tie_x [expr {$ring_bottom + $ring_width / 2.0}]
    channel_stub ${row}_side $rail $tie_x [expr {$ring_bottom + $ring_width / 2.0}]
    return [list $left $right]
}

set extents {}
foreach {row entries} [list pmos $pmos_entries nmos $nmos_entries tail $tail_entries] {
    lappend extents {*}[mos_row $row $entries]
}

# resistor row, hanging from its top, with p+ ring around it
set resistor_top [expr {[dict get $row_tops resistors] - 2.5}]
set x [expr {$x0 + $resistor_pitch / 2.0}]
set heads {}
foreach entry $resistor_entries {
    dict with entry {}
    lassign $size width length
    lassign [place_rppd $name $width $length $x $resistor_top -1] top_head bottom_head
    foreach side {top bottom} head_y [list $top_head $bottom_head] {
        set net [dict get $entry $side]
        set channel [expr {$side eq "top" ? "resistor_top" : "resistor_bottom"}]
        if {[inner $net]} {
            dict lappend heads $net [list $x $head_y]
        } else {
            channel_stub $channel $net $x $head_y
        }
    }
    set x [expr {$x + $resistor_pitch}]
}
dict for {net places} $heads {
    lassign $places first second
    lassign $first x1 y1
    lassign $second x2 y2
    if {abs($y1 - $y2) > 1e-6} {
        error "bias layout: the heads of $net are not on one side"
    }
    rect m2 $x1 [expr {$y1 - 0.185}] $x2 [expr {$y1 + 0.185}]
}
lappend extents [expr {$x0 - $ring_gap}] [expr {$x - $resistor_pitch / 2.0 + $ring_gap}]

# Capacitors in a row under the resistors. The bottom plate rises on a
# metal5 tab to the vss track, and the top plate's metal6 rises past the
# plate to a via5 over the line's track.
set plate_top [expr {[dict get $row_tops capacitors] - 2.0}]
set x [expr {$x0 + 1.0}]
foreach capacitor $capacitors {
    dict with capacitor {}
    set plate [expr {$side + 1.2}]
    set centre_x [expr {$x + $plate / 2.0}]
    set centre_y [expr {$plate_top - $plate / 2.0}]
    set outline [place_cmim $name $side $centre_x $centre_y]
    if {abs([lindex $outline 2] - [lindex $outline 0] - $plate) > 0.02} {
        error "bias layout: $name came out [expr {[lindex $outline 2] - [lindex $outline 0]}] um wide, not $plate"
    }

    set line_y [dict get $tracks resistor_bottom.$net]
    set vss_y [dict get $tracks resistor_bottom.vss]
    set top_x [snap [expr {$centre_x - $plate / 4.0}]]
    set tab_x [snap [expr {$centre_x + $plate / 4.0}]]
    rect m6 [expr {$top_x - 0.82}] $centre_y [expr {$top_x + 0.82}] [expr {$line_y + 0.82}]
    rect via5 [expr {$top_x - 0.31}] [expr {$line_y - 0.31}] [expr {$top_x + 0.31}] [expr {$line_y + 0.31}]
    rect m5 [expr {$top_x - 0.5}] [expr {$line_y - 0.5}] [expr {$top_x + 1.36}] [expr {$line_y + 0.5}]
    pad via4 [expr {$top_x + 1.0}] $line_y
    rect m4 [expr {$top_x - 0.36}] [expr {$line_y - 0.36}] [expr {$top_x + 1.36}] [expr {$line_y + 0.36}]
    pad via3 $top_x $line_y
    land resistor_bottom.$net $top_x

    rect m5 [expr {$tab_x - 0.5}] [expr {$plate_top - 0.1}] [expr {$tab_x + 0.5}] [expr {$vss_y + 0.5}]
    pad via4 $tab_x $vss_y
    rect m4 [expr {$tab_x - 1.36}] [expr {$vss_y - 0.36}] [expr {$tab_x + 0.36}] [expr {$vss_y + 0.36}]
    pad via3 [expr {$tab_x - 1.0}] $vss_y
    land resistor_bottom.vss [expr {$tab_x - 1.0}]
    set x [expr {$x + $plate + 2.0}]
    lappend extents $x
}

# each track reaches left to its spine
dict for {track span} $reach {
    lassign [split $track .] channel net
    lassign $span low high
    set y [dict get $tracks $track]
    set half [expr {[track_width $net] / 2.0}]
    if {[dict exists $spine_x $net]} {
        set spine [dict get $spine_x $net]
        set spine_half [expr {[spine_width $net] / 2.0}]
        set low [expr {min($low, $spine - $spine_half + 0.3)}]
        if {$half > $track_half} {
            rect via3 [expr {$spine - $spine_half + 0.1}] [expr {$y - $half + 0.1}] [expr {$spine + $spine_half - 0.1}] [expr {$y + $half - 0.1}]
        } else {
            cut via3 $spine $y
        }
    }
    rect m3 [expr {$low - 0.3}] [expr {$y - $half}] [expr {$high + 0.3}] [expr {$y + $half}]
}

# The vss port sits where the tail units' current joins the spine, the
# other ports at the top of theirs.
dict for {net x} $spine_x {
    set ys [lmap channel [dict get $channel_count $net] {dict get $tracks $channel.$net}]
    set low [tcl::mathfunc::min {*}$ys]
    set high [tcl::mathfunc::max {*}$ys]
    set half [expr {[spine_width $net] / 2.0}]
    set end [expr {max([track_width $net] / 2.0, 0.36)}]
    rect m4 [expr {$x - $half}] [expr {$low - $end}] [expr {$x + $half}] [expr {$high + $end}]
    if {$net in $ports} {
        set label_y [expr {$net eq "vss" ? [dict get $tracks tail_side.vss] : $high}]
        pin $net m4 [expr {$x - $half}] [expr {$label_y - 0.36}] [expr {$x + $half}] [expr {$label_y + 0.36}]
    }
}
foreach port $ports {
    if {![dict exists $spine_x $port]} {
        error "bias layout: port $port has no track"
    }
}

select top cell
puts "bias: [llength $tail_entries] tail-row devices, [llength $resistor_entries] resistors, [llength $spine_nets] spines, bounds [box values]"
save bias
gds write $gds_path
