# Magic layout of filter, sized from netlist/filter.spice
#
# The p side is drawn left of the centre line and the n side is its mirror
# image. The four resistors share one p+ ring at the centre: each load stands
# on its series resistor, and the far heads of the two loads are joined by the
# vdd bar across the centre line. Each side's capacitors are stacked in a
# column beyond a routing channel, first-section caps at the top. In the
# channel each filter node rises on metal4 to metal6 and crosses to the top
# plates of its caps. The bottom plates are joined down the column to a
# metal5 vss rail under the cell, which also ties the ring. A second section
# without caps ends its output on a metal6 pad in the column instead, where
# the top cell lands as it would on a cap's top plate.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib netlist.tcl]
source [file join $root layout common.tcl]

set gds_path $env(FOG_GDS)
set devices [cell_devices filter]

set roles {
    load_p {vdd inp vss}
    load_n {vdd inn vss}
    series_p {inp outp vss}
    series_n {inn outn vss}
    first_p {inp vss}
    first_n {inn vss}
    second_p {outp vss}
    second_n {outn vss}
}
set found [match_roles filter $devices $roles {second_p second_n}]

set sizes [dict create]
foreach {left right model} {load_p load_n rsil series_p series_n rppd} {
    set size [device_size filter $left [dict get $found $left] $model]
    if {[device_size filter $right [dict get $found $right] $model] ne $size} {
        error "filter layout: $left and $right differ"
    }
    dict set sizes $left $size
    dict set sizes $right $size
}

# Equal caps on the same nodes come as one device with a count, so the side
# is read from a copy that stands for one of them.
proc cap_bank {role} {
    global found
    if {![dict exists $found $role]} {
        return {0 0}
    }
    set device [dict get $found $role]
    return [list [dict get $device count] [cmim_side filter $role [dict replace $device count 1]]]
}
foreach {left right} {first_p first_n second_p second_n} {
    set bank [cap_bank $left]
    if {[cap_bank $right] ne $bank} {
        error "filter layout: $left and $right differ"
    }
    dict set sizes $left $bank
    dict set sizes $right $bank
}

# geometry in um
set via_half 0.15
set pad_half 0.36
set riser_half 0.6
set riser_pad 0.7
set ring_width 0.6
set ring_gap 1.0
set resistor_gap 1.6
set stack_gap 1.0
set psd_margin 0.18
set head_inset 0.19
set line_half 0.4
set channel_margin 1.5
set column_pitch 2.5
set plate_clearance 1.5
set plate_margin 0.6
set cap_gap 2.0
set bar_half 2.0
set landing_half 2.0
set rail_height 2.0
set top_half 0.82

lassign [dict get $sizes load_p] load_w load_l
lassign [dict get $sizes series_p] series_w series_l
lassign [dict get $sizes first_p] first_count first_side
lassign [dict get $sizes second_p] second_count second_side
set widest [expr {max($load_w, $series_w)}]

# columns, as distances from the centre line
set resistor_x [expr {$resistor_gap / 2.0 + $widest / 2.0}]
set ring_x [expr {$resistor_x + $widest / 2.0 + $psd_margin + $ring_gap + $ring_width}]
set riser_x [dict create in [expr {$ring_x + $channel_margin}] out [expr {$ring_x + $channel_margin + $column_pitch}]]
set plate_widest [expr {max($first_side, $second_side, 2 * $landing_half) + 2 * $plate_margin}]
set plate_x [expr {[dict get $riser_x out] + $riser_pad + $plate_clearance + $plate_widest / 2.0}]

# cap column from the top down, as {role centre plate}
set plates {}
set y 0.0
foreach {role count side} [list first $first_count $first_side second $second_count $second_side] {
    set plate [expr {$side + 2 * $plate_margin}]
    for {set i 0} {$i < $count} {incr i} {
        lappend plates [list $role [expr {$y - $plate / 2.0}] $plate]
        set y [expr {$y - $plate - $cap_gap}]
    }
}
set column_bottom [expr {$y + $cap_gap}]

# output pad under the caps
set column_end $column_bottom
if {!$second_count} {
    set landing_y [expr {$column_bottom - $cap_gap - $landing_half}]
    set column_end [expr {$landing_y - $landing_half}]
}

# Each node crosses to the cap of its group nearest the other group.
set centres [dict create]
foreach entry $plates {
    lassign $entry role centre
    dict lappend centres $role $centre
}
set output_y [expr {$second_count ? [lindex [dict get $centres second] 0] : $landing_y}]
set branch_y [dict create in [lindex [dict get $centres first] end] out $output_y]

# the junction of load and series resistor level with the first-section branch
set junction_y [dict get $branch_y in]

open_cell filter

# a row of via2 cuts across a resistor head
proc head_cuts {x y width} {
    set half [expr {$width / 2.0 - 0.12}]
    rect via2 [expr {$x - $half}] [expr {$y - 0.15}] [expr {$x + $half}] [expr {$y + 0.15}]
}

# Metal3 at a head up to metal6 over the caps at a branch. The via3 and via4
# areas take three by three cuts, because each cut adds about 9 ohm to the
# load or the series resistor.
proc riser {x y_from y_to plate_centre} {
    global riser_half riser_pad top_half
    rect via3 [expr {$x - $riser_half}] [expr {$y_from - $riser_half}] [expr {$x + $riser_half}] [expr {$y_from + $riser_half}]
    rect m4 [expr {$x - $riser_half}] [expr {min($y_from, $y_to) - $riser_half}] \
        [expr {$x + $riser_half}] [expr {max($y_from, $y_to) + $riser_half}]
    rect via4 [expr {$x - $riser_half}] [expr {$y_to - $riser_half}] [expr {$x + $riser_half}] [expr {$y_to + $riser_half}]
    rect m5 [expr {$x - $riser_pad}] [expr {$y_to - $riser_pad}] [expr {$x + $riser_pad}] [expr {$y_to + $riser_pad}]
    rect via5 [expr {$x - 0.31}] [expr {$y_to - 0.31}] [expr {$x + 0.31}] [expr {$y_to + 0.31}]
    set sign [expr {$plate_centre < $x ? -1 : 1}]
    rect m6 [expr {$x - $sign * $top_half}] [expr {$y_to - $top_half}] $plate_centre [expr {$y_to + $top_half}]
}

# resistors, cuts and risers of each side
set extremes {}
foreach side {p n} sign {-1 1} {
    set x [expr {$sign * $resistor_x}]
    lassign [place_resistor rsil load_$side $load_w $load_l $x [expr {$junction_y - $head_inset}] 1] load_head supply_y
    set series_top [expr {$junction_y - $head_inset - $stack_gap}]
    lassign [place_rppd series_$side $series_w $series_l $x $series_top -1] series_head out_y
    lappend extremes $supply_y $out_y

    # junction of the two heads on metal2
    set join_half [expr {$series_w / 2.0 - 0.07}]
    rect m2 [expr {$x - $join_half}] [expr {$series_head - 0.185}] [expr {$x + $join_half}] [expr {$load_head + 0.185}]

    head_cuts $x $supply_y $load_w
    head_cuts $x $load_head $load_w
    head_cuts $x $out_y $series_w

    # heads out to the risers on metal3
    foreach node {in out} head_y [list $load_head $out_y] width [list $load_w $series_w] {
        set inner [expr {$x - $sign * ($width / 2.0 - 0.07)}]
        set column [expr {$sign * [dict get $riser_x $node]}]
        rect m3 $inner [expr {$head_y - $line_half}] $column [expr {$head_y + $line_half}]
        set branch [dict get $branch_y $node]
        riser $column $head_y $branch [expr {$sign * $plate_x}]
        pin $node$side m5 [expr {$column - $riser_pad}] [expr {$branch - $riser_pad}] \
            [expr {$column + $riser_pad}] [expr {$branch + $riser_pad}]
    }
}

# vdd bar across the centre line
set supply_y [lindex $extremes 0]
set bar_end [expr {$resistor_x + $load_w / 2.0 - 0.07}]
rect m3 [expr {-$bar_end}] [expr {$supply_y - $line_half}] $bar_end [expr {$supply_y + $line_half}]
pin vdd m3 -0.3 [expr {$supply_y - $line_half}] 0.3 [expr {$supply_y + $line_half}]

# guard ring
set out_y [lindex $extremes 1]
set ring_top [expr {$supply_y + $head_inset + $psd_margin + $ring_gap + $ring_width}]
set ring_bottom [expr {$out_y - $head_inset - $psd_margin - $ring_gap - $ring_width}]
ring [expr {-$ring_x}] $ring_bottom $ring_x $ring_top

# vss rail under both the caps and the ring
set rail_top [expr {min($column_end, $ring_bottom) - $cap_gap}]
set rail_bottom [expr {$rail_top - $rail_height}]

# caps, top plates of a group joined on metal6 and every bottom plate down
# to the vss rail on metal5
foreach sign {-1 1} side {p n} {
    set x [expr {$sign * $plate_x}]
    set index [dict create first 0 second 0]
    set previous {}
    foreach entry $plates {
        lassign $entry role centre plate
        dict incr index $role
        place_cmim ${role}_${side}_[dict get $index $role] [expr {$plate - 2 * $plate_margin}] $x $centre
        if {$previous ne ""} {
            lassign $previous previous_role previous_centre previous_plate
            set upper [expr {$previous_centre - $previous_plate / 2.0 + $plate_margin / 2.0}]
            set lower [expr {$centre + $plate / 2.0 - $plate_margin / 2.0}]
            rect m5 [expr {$x - $bar_half}] $lower [expr {$x + $bar_half}] $upper
            if {$previous_role eq $role} {
                set joint_half [expr {max($top_half, ($plate - 2 * $plate_margin) / 4.0)}]
                rect m6 [expr {$x - $joint_half}] $centre [expr {$x + $joint_half}] $previous_centre
            }
        }
        set previous $entry
    }
    rect m5 [expr {$x - $bar_half}] $rail_top [expr {$x + $bar_half}] [expr {$column_bottom + $plate_margin / 2.0}]
}
if {!$second_count} {
    foreach sign {-1 1} {
        set x [expr {$sign * $plate_x}]
        rect m6 [expr {$x - $landing_half}] [expr {$landing_y - $landing_half}] \
            [expr {$x + $landing_half}] [expr {$landing_y + $landing_half}]
    }
}
set cell_edge [expr {$plate_x + $plate_widest / 2.0}]
rect m5 [expr {-$cell_edge}] $rail_bottom $cell_edge $rail_top
pin vss m5 -0.5 $rail_bottom 0.5 $rail_top

# ring tie, stacked from metal1 to the metal5 strap down to the rail
set tie_y [expr {$ring_bottom + $ring_width / 2.0}]
cut via1 0 $tie_y
foreach layer {m2 m3 m4} {
    rect $layer -0.3 [expr {$tie_y - 0.3}] 0.3 [expr {$tie_y + 0.3}]
}
cut via2 0 $tie_y
cut via3 0 $tie_y
pad via4 0 $tie_y
rect m5 -0.5 $rail_top 0.5 [expr {$tie_y + 0.5}]

select top cell
puts "filter: [format {%d x %g um and %d x %g um} $first_count $first_side $second_count $second_side] caps a side, bounds [box values]"
save filter
gds write $gds_path
