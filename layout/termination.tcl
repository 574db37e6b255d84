# Magic layout of termination, sized from netlist/termination.spice
#
# The two arms stand side by side in one p+ ring, p left of the centre line
# and n its mirror image. Their lower heads are joined across the centre on
# metal3, and vcm rises there to metal6, which runs down over the column of
# caps under the ring. The bottom plates are joined down the column on
# metal5 and tied to the ring at the centre.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib netlist.tcl]
source [file join $root layout common.tcl]

set gds_path $env(FOG_GDS)
set devices [cell_devices termination]

set roles {
    arm_p {inp vcm vss}
    arm_n {inn vcm vss}
    bank {vcm vss}
}
set found [match_roles termination $devices $roles]

set arm [rppd_size termination arm_p [dict get $found arm_p]]
if {[rppd_size termination arm_n [dict get $found arm_n]] ne $arm} {
    error "termination layout: arm_p and arm_n differ"
}
lassign $arm arm_w arm_l

# Equal caps on the same nodes come as one device with a count, so the side
# is read from a copy that stands for one of them.
set bank [dict get $found bank]
set cap_count [dict get $bank count]
set cap_side [cmim_side termination bank [dict replace $bank count 1]]

# geometry in um
set via_half 0.15
set pad_half 0.36
set riser_half 0.6
set riser_pad 0.7
set ring_width 0.6
set ring_gap 1.0
set resistor_gap 1.6
set psd_margin 0.18
set head_inset 0.19
set line_half 0.4
set plate_margin 0.6
set cap_gap 2.0
set bar_half 2.0
set top_half 0.82

set resistor_x [expr {$resistor_gap / 2.0 + $arm_w / 2.0}]
set ring_x [expr {$resistor_x + $arm_w / 2.0 + $psd_margin + $ring_gap + $ring_width}]
set plate [expr {$cap_side + 2 * $plate_margin}]

open_cell termination

# a row of via2 cuts across a resistor head
proc head_cuts {x y width} {
    set half [expr {$width / 2.0 - 0.12}]
    rect via2 [expr {$x - $half}] [expr {$y - 0.15}] [expr {$x + $half}] [expr {$y + 0.15}]
}

# arms, common heads below
set head_half [expr {$arm_w / 2.0 - 0.07}]
foreach side {p n} sign {-1 1} {
    set x [expr {$sign * $resistor_x}]
    lassign [place_rppd arm_$side $arm_w $arm_l $x 0 1] common_y input_y
    head_cuts $x $common_y $arm_w
    head_cuts $x $input_y $arm_w
    rect m3 [expr {$x - $head_half}] [expr {$input_y - $line_half}] [expr {$x + $head_half}] [expr {$input_y + $line_half}]
    pin in$side m3 [expr {$x - $head_half}] [expr {$input_y - $line_half}] \
        [expr {$x + $head_half}] [expr {$input_y + $line_half}]
}

# vcm bar across the centre line, and the stack up to metal6. The via3 and
# via4 areas take three by three cuts, which halves the resistance that
# Magic extracts between the vcm label and the caps (3.3 against 6.8 ohm).
set bar_end [expr {$resistor_x + $head_half}]
rect m3 [expr {-$bar_end}] [expr {$common_y - $line_half}] $bar_end [expr {$common_y + $line_half}]
pin vcm m3 -0.3 [expr {$common_y - $line_half}] 0.3 [expr {$common_y + $line_half}]
foreach layer {via3 via4} {
    rect $layer [expr {-$riser_half}] [expr {$common_y - $riser_half}] $riser_half [expr {$common_y + $riser_half}]
}
rect m5 [expr {-$riser_pad}] [expr {$common_y - $riser_pad}] $riser_pad [expr {$common_y + $riser_pad}]
rect via5 -0.31 [expr {$common_y - 0.31}] 0.31 [expr {$common_y + 0.31}]

# guard ring
set ring_top [expr {$input_y + $head_inset + $psd_margin + $ring_gap + $ring_width}]
set ring_bottom [expr {$common_y - $head_inset - $psd_margin - $ring_gap - $ring_width}]
ring [expr {-$ring_x}] $ring_bottom $ring_x $ring_top

# caps in a column under the ring, top plates joined on metal6 and bottom
# plates on metal5
set column_top [expr {$ring_bottom - $cap_gap}]
set joint_half [expr {max($top_half, $cap_side / 4.0)}]
set centres {}
for {set i 0} {$i < $cap_count} {incr i} {
    set centre [expr {$column_top - $plate / 2.0 - $i * ($plate + $cap_gap)}]
    place_cmim bank_[expr {$i + 1}] $cap_side 0 $centre
    if {$i > 0} {
        set previous [lindex $centres end]
        rect m5 [expr {-$bar_half}] [expr {$centre + $plate / 2.0 - $plate_margin / 2.0}] \
            $bar_half [expr {$previous - $plate / 2.0 + $plate_margin / 2.0}]
        rect m6 [expr {-$joint_half}] $centre $joint_half $previous
    }
    lappend centres $centre
}
rect m6 [expr {-$top_half}] [lindex $centres 0] $top_half [expr {$common_y + $top_half}]

# ring tie, stacked from metal1 to a metal5 strap down to the first cap
set tie_y [expr {$ring_bottom + $ring_width / 2.0}]
cut via1 0 $tie_y
foreach layer {m2 m3 m4} {
    rect $layer -0.3 [expr {$tie_y - 0.3}] 0.3 [expr {$tie_y + 0.3}]
}
cut via2 0 $tie_y
cut via3 0 $tie_y
pad via4 0 $tie_y
set strap_bottom [expr {$column_top - $plate_margin / 2.0}]
rect m5 -0.5 $strap_bottom 0.5 [expr {$tie_y + 0.5}]
pin vss m5 -0.5 $strap_bottom 0.5 [expr {$tie_y - 0.5}]

select top cell
puts "termination: [format {%d x %g um caps} $cap_count $cap_side], bounds [box values]"
save termination
gds write $gds_path
