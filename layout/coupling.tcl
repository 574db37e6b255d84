# Magic layout of coupling, sized from netlist/coupling.spice
#
# The four bias resistors share one p+ ring at the centre, the LO pair
# outside the RF pair, p left of the centre line and n its mirror image.
# Each side has a column of caps beyond the ring, LO above the middle and
# RF below it. The copy enters each cap on a metal5 tab at its outer edge,
# and a metal6 tab at the same height leaves the top plate inwards to the
# mixer head of its resistor. The LO resistors have that head at the top
# and vquad at the bottom, the RF resistors the reverse, so vlower joins
# the RF pair across the centre above and vquad joins the LO pair below.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib netlist.tcl]
source [file join $root layout common.tcl]

set gds_path $env(FOG_GDS)
set devices [cell_devices coupling]

set roles {
    cap_mlop {mlop lop}
    cap_mlon {mlon lon}
    cap_mrfp {mrfp rfp}
    cap_mrfn {mrfn rfn}
    bias_mlop {mlop vquad vss}
    bias_mlon {mlon vquad vss}
    bias_mrfp {mrfp vlower vss}
    bias_mrfn {mrfn vlower vss}
}
set found [match_roles coupling $devices $roles]
set ports {mlop mlon mrfp mrfn}

set bias [rppd_size coupling bias_mlop [dict get $found bias_mlop]]
foreach port $ports {
    if {[rppd_size coupling bias_$port [dict get $found bias_$port]] ne $bias} {
        error "coupling layout: bias_mlop and bias_$port differ"
    }
}
lassign $bias bias_w bias_l

# Equal caps on the same nodes come as one device with a count, so the side
# is read from a copy that stands for one of them.
proc cap_bank {role} {
    global found
    set device [dict get $found $role]
    return [list [dict get $device count] [cmim_side coupling $role [dict replace $device count 1]]]
}
set bank [cap_bank cap_mlop]
foreach port $ports {
    if {[cap_bank cap_$port] ne $bank} {
        error "coupling layout: cap_mlop and cap_$port differ"
    }
}
lassign $bank cap_count cap_side

# geometry in um
set pad_half 0.36
set riser_pad 0.7
set ring_width 0.6
set ring_gap 1.0
set resistor_gap 1.6
set psd_margin 0.18
set head_inset 0.19
set line_half 0.4
set bar_drop 1.4
set plate_margin 0.6
set plate_clearance 1.5
set cap_gap 2.0
set bar_half 2.0
set top_half 0.82
set tab_length 2.0
set top_space 1.64

# columns, as distances from the centre line
# The RF pair stands apart by the metal6 spacing of its two stacks.
set pitch [expr {$bias_w + $resistor_gap}]
set rf_x [expr {max($pitch / 2.0, $top_half + $top_space / 2.0)}]
set resistor_x [dict create rf $rf_x lo [expr {$rf_x + $pitch}]]
set ring_x [expr {[dict get $resistor_x lo] + $bias_w / 2.0 + $psd_margin + $ring_gap + $ring_width}]
set plate [expr {$cap_side + 2 * $plate_margin}]
set plate_x [expr {$ring_x + $plate_clearance + $plate / 2.0}]

open_cell coupling

# a row of via2 cuts across a resistor head
proc head_cuts {x y width} {
    set half [expr {$width / 2.0 - 0.12}]
    rect via2 [expr {$x - $half}] [expr {$y - 0.15}] [expr {$x + $half}] [expr {$y + 0.15}]
}

# metal2 at a head straight up to metal6
proc stack {x y} {
    global riser_pad top_half
    pad via3 $x $y
    pad via4 $x $y
    rect m5 [expr {$x - $riser_pad}] [expr {$y - $riser_pad}] [expr {$x + $riser_pad}] [expr {$y + $riser_pad}]
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    rect m6 [expr {$x - $top_half}] [expr {$y - $top_half}] [expr {$x + $top_half}] [expr {$y + $top_half}]
}

# resistors, mixer heads stacked to metal6
set head_half [expr {$bias_w / 2.0 - 0.07}]
set mixer_head [dict create]
foreach side {p n} sign {-1 1} {
    foreach kind {lo rf} {
        set x [expr {$sign * [dict get $resistor_x $kind]}]
        lassign [place_rppd bias_m$kind$side $bias_w $bias_l $x 0 1] low_y high_y
        head_cuts $x $low_y $bias_w
        head_cuts $x $high_y $bias_w
        set head_y [expr {$kind eq "lo" ? $high_y : $low_y}]
        stack $x $head_y
        dict set mixer_head $kind $head_y
    }
}
set middle [expr {($low_y + $high_y) / 2.0}]

# vlower bar over the RF pair
set bar_end [expr {[dict get $resistor_x rf] + $head_half}]
rect m3 [expr {-$bar_end}] [expr {$high_y - $line_half}] $bar_end [expr {$high_y + $line_half}]
pin vlower m3 -0.3 [expr {$high_y - $line_half}] 0.3 [expr {$high_y + $line_half}]

# vquad bar under the LO pair, clear of the RF stacks
set quad_y [expr {$low_y - $bar_drop}]
set bar_end [expr {[dict get $resistor_x lo] + $head_half}]
foreach sign {-1 1} {
    set x [expr {$sign * [dict get $resistor_x lo]}]
    rect m3 [expr {$x - $head_half}] [expr {$quad_y - $line_half}] [expr {$x + $head_half}] [expr {$low_y + $line_half}]
}
rect m3 [expr {-$bar_end}] [expr {$quad_y - $line_half}] $bar_end [expr {$quad_y + $line_half}]
pin vquad m3 -0.3 [expr {$quad_y - $line_half}] 0.3 [expr {$quad_y + $line_half}]

# guard ring
set ring_top [expr {$high_y + $head_inset + $psd_margin + $ring_gap + $ring_width}]
set ring_bottom [expr {$low_y - $head_inset - $psd_margin - $ring_gap - $ring_width}]
ring [expr {-$ring_x}] $ring_bottom $ring_x $ring_top
pin vss m1 -0.3 [expr {$ring_top - 0.53}] 0.3 [expr {$ring_top - 0.07}]

# Caps of a port run outwards from the middle, LO up and RF down. Both tabs
# leave the cap nearest the middle at the height of the mixer head, or as
# near it as the top plate allows.
set plate_reach [expr {$cap_side / 2.0 - $top_half}]
foreach side {p n} sign {-1 1} {
    set x [expr {$sign * $plate_x}]
    foreach kind {lo rf} direction {1 -1} {
        set centres {}
        for {set i 0} {$i < $cap_count} {incr i} {
            set centre [expr {$middle + $direction * ($cap_gap / 2.0 + $plate / 2.0 + $i * ($plate + $cap_gap))}]
            place_cmim cap_m$kind${side}_[expr {$i + 1}] $cap_side $x $centre
            if {$i > 0} {
                set previous [lindex $centres end]
                set gap_low [expr {min($centre, $previous) + $plate / 2.0 - $plate_margin / 2.0}]
                set gap_high [expr {max($centre, $previous) - $plate / 2.0 + $plate_margin / 2.0}]
                set joint_half [expr {max($top_half, $cap_side / 4.0)}]
                rect m5 [expr {$x - $bar_half}] $gap_low [expr {$x + $bar_half}] $gap_high
                rect m6 [expr {$x - $joint_half}] $centre [expr {$x + $joint_half}] $previous
            }
            lappend centres $centre
        }

        set nearest [lindex $centres 0]
        set head_x [expr {$sign * [dict get $resistor_x $kind]}]
        set head_y [dict get $mixer_head $kind]
        set tab_y [expr {min(max($head_y, $nearest - $plate_reach), $nearest + $plate_reach)}]
        rect m6 [expr {$head_x - $top_half}] [expr {min($head_y, $tab_y) - $top_half}] \
            [expr {$head_x + $top_half}] [expr {max($head_y, $tab_y) + $top_half}]
        rect m6 $head_x [expr {$tab_y - $top_half}] $x [expr {$tab_y + $top_half}]
        pin m$kind$side m6 [expr {$sign * $ring_x}] [expr {$tab_y - $top_half}] \
            [expr {$x - $sign * $plate / 2.0}] [expr {$tab_y + $top_half}]

        set edge [expr {$x + $sign * ($plate / 2.0 - $plate_margin / 2.0)}]
        set tab_end [expr {$x + $sign * ($plate / 2.0 + $tab_length)}]
        rect m5 $edge [expr {$tab_y - $top_half}] $tab_end [expr {$tab_y + $top_half}]
        pin $kind$side m5 [expr {$x + $sign * $plate / 2.0}] [expr {$tab_y - $top_half}] \
            $tab_end [expr {$tab_y + $top_half}]
    }
}

select top cell
puts "coupling: [format {%d x %g um caps and rppd %g by %g um} $cap_count $cap_side $bias_w $bias_l] a port, bounds [box values]"
save coupling
gds write $gds_path
