# Magic layout of mixer_core, sized from netlist/mixer_core.spice
#
# make layout runs it through layout/build.tcl, in a build folder of its
# own, with FOG_NETLIST naming the netlist and FOG_GDS the output file.
#
# Three HBT rows share one column pitch. Rows 1 and 2 hold the quad in
# common centroid, row 3 the lower pair, and each row ends in a dummy. The
# quad and the lower pair may differ in count, and the narrower rows are then
# centred. Row 2
# is turned by 180 degrees so that its bases face row 1 across the LO channel.
# Every terminal leaves its cell on a vertical stub (collector and base on
# metal2, emitter on metal3) and lands on a metal4 track in the channel above
# or below the row. Straps on metal5 join the tracks of one net at the sides.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib netlist.tcl]
source [file join $root layout common.tcl]

set gds_path $env(FOG_GDS)
set devices [cell_devices mixer_core]

set roles {
    q1 {outp lop quad_ep vss}
    q2 {outn lon quad_ep vss}
    q3 {outp lon quad_en vss}
    q4 {outn lop quad_en vss}
    q5 {quad_ep rfp rf_ep vss}
    q6 {quad_en rfn rf_en vss}
    re_p {rf_ep tail vss}
    re_n {rf_en tail vss}
}
set found [match_roles mixer_core $devices $roles]

# one count for the quad devices and one for the lower pair, each even so
# that its devices can share a centroid
proc common_count {roles} {
    global found
    set counts [lmap role $roles {npn_count mixer_core $role [dict get $found $role]}]
    set count [lindex $counts 0]
    if {[llength [lsort -unique $counts]] != 1} {
        error "mixer_core layout: [join $roles {, }] need the same count, got $counts"
    }
    if {$count < 2 || $count % 2} {
        error "mixer_core layout: the common centroid needs an even count per device, got $count for [join $roles {, }]"
    }
    return $count
}
set quad_k [common_count {q1 q2 q3 q4}]
set lower_k [common_count {q5 q6}]

lassign [rppd_size mixer_core re_p [dict get $found re_p]] res_w res_l
if {[rppd_size mixer_core re_n [dict get $found re_n]] ne [list $res_w $res_l]} {
    error "mixer_core layout: the two degeneration resistors differ"
}

# row patterns: A and B swap between rows 1 and 2 in the quad, and the
# lower pair alternates and then mirrors, so both devices share a centroid
proc quad_row {k first second} {
    set row {}
    for {set i 0} {$i < $k} {incr i} {
        lappend row [expr {($i % 4 == 0 || $i % 4 == 3) ? $first : $second}]
    }
    return $row
}
set row1 [concat dummy [quad_row $quad_k q1 q2] [quad_row $quad_k q3 q4] dummy]
set row2 [concat dummy [quad_row $quad_k q2 q1] [quad_row $quad_k q4 q3] dummy]
set half {}
for {set i 0} {$i < $lower_k} {incr i} {
    lappend half [expr {$i % 2 ? "q6" : "q5"}]
}
set row3 [concat dummy $half [lreverse $half] dummy]

# geometry in um
set pitch 6.7
set cell_top 3.78
set cell_bottom 3.33
set track_pitch 0.8
set track_half 0.2
set via_half 0.15
set stub_half 0.15
set ring_width 0.6
set ring_gap 0.5

# the narrower rows are centred under the widest one
set columns [expr {max([llength $row1], [llength $row3])}]
proc first_column {row} {
    global columns
    return [expr {($columns - [llength $row]) / 2}]
}

# unit terminal offsets in the N orientation
set stub_x {c 0.65 b 0.65 e 0.0}
set strip_y {c {1.02 1.26} b {-1.25 -1.01}}

set row1_y 0.0
set lo_channel [expr {2 * $track_pitch + 0.4}]
set row2_y [expr {$row1_y - $cell_bottom - $lo_channel - $cell_bottom}]
set mid_channel [expr {4 * $track_pitch + 0.4}]
set row3_y [expr {$row2_y - $cell_top - $mid_channel - $cell_top}]

proc track_y {edge direction index} {
    global track_pitch
    return [expr {$edge + $direction * (0.6 + $index * $track_pitch)}]
}

# outp and outn swap places between the two channels, so both see the
# same stub lengths
set tracks [dict create]
set top_edge [expr {$row1_y + $cell_top}]
dict set tracks top_outp [track_y $top_edge 1 0]
dict set tracks top_outn [track_y $top_edge 1 1]
dict set tracks top_quad_ep [track_y $top_edge 1 2]
dict set tracks top_quad_en [track_y $top_edge 1 3]
set lo_edge [expr {$row1_y - $cell_bottom}]
dict set tracks lop [track_y $lo_edge -1 0]
dict set tracks lon [track_y $lo_edge -1 1]
set mid_edge [expr {$row2_y - $cell_top}]
dict set tracks mid_outn [track_y $mid_edge -1 0]
dict set tracks mid_outp [track_y $mid_edge -1 1]
dict set tracks mid_quad_ep [track_y $mid_edge -1 2]
dict set tracks mid_quad_en [track_y $mid_edge -1 3]
set low_edge [expr {$row3_y - $cell_bottom}]
dict set tracks rfp [track_y $low_edge -1 0]
dict set tracks rfn [track_y $low_edge -1 1]
dict set tracks rf_ep [track_y $low_edge -1 2]
dict set tracks rf_en [track_y $low_edge -1 3]

proc column_x {index} {
    global pitch
    return [expr {$index * $pitch}]
}

open_cell mixer_core

# one npn13G2 unit; turned units mirror every offset through the origin
proc unit {role column y turned} {
    global roles stub_x strip_y
    set x0 [column_x $column]
    set sign [expr {$turned ? -1 : 1}]
    if {$turned} {
        getcell npn13G2 180 child 0 0 parent $x0 $y
    } else {
        getcell npn13G2 child 0 0 parent $x0 $y
    }
    if {$role eq "dummy"} {
        # every terminal of a dummy on the ring, through metal1
        rect m1 [expr {$x0 - 0.35}] [expr {$y - 1.25}] [expr {$x0 + 0.35}] [expr {$y + 1.26}]
        return
    }
    return [list $x0 $sign]
}

proc strip_via {x0 y sign terminal} {
    global stub_x strip_y
    set x [expr {$x0 + $sign * [dict get $stub_x $terminal]}]
    lassign [dict get $strip_y $terminal] low high
    rect via1 [expr {$x - 0.15}] [expr {$y + $sign * $low}] [expr {$x + 0.15}] [expr {$y + $sign * $high}]
    return [list $x [expr {$y + $sign * ($terminal eq "c" ? $low : $high)}]]
}

proc place_row {pattern y turned channels} {
    global roles stub_x
    set column [first_column $pattern]
    foreach role $pattern {
        set placed [unit $role $column $y $turned]
        if {$role ne "dummy"} {
            lassign $placed x0 sign
            lassign [dict get $roles $role] collector base emitter
            foreach terminal {c b e} net [list $collector $base $emitter] {
                set track [dict get $channels $terminal]$net
                if {$terminal eq "e"} {
                    stub e [expr {$x0 + $sign * [dict get $stub_x e]}] $y $track
                } else {
                    lassign [strip_via $x0 $y $sign $terminal] x y_from
                    stub $terminal $x $y_from $track
                }
            }
        }
        incr column
    }
}

# channel prefixes: where each terminal of a row lands
place_row $row1 $row1_y 0 {c top_ e top_ b {}}
place_row $row2 $row2_y 1 {c mid_ e mid_ b {}}
place_row $row3 $row3_y 0 {c mid_ e {} b {}}

# guard rings: the quad ring and the lower-pair ring share one edge
set half_cell [expr {$pitch / 2.0}]
set ring_left [expr {[column_x 0] - $half_cell - $ring_gap - $ring_width}]
set ring_right [expr {[column_x [expr {$columns - 1}]] + $half_cell + $ring_gap + $ring_width}]
set ring_top [expr {$row1_y + $cell_top + $ring_gap + $ring_width}]
set shared_low [expr {($row2_y - $cell_top + $row3_y + $cell_top - $ring_width) / 2.0}]
set ring_bottom [expr {$row3_y - $cell_bottom - $ring_gap - $ring_width}]
ring $ring_left $shared_low $ring_right $ring_top
ring $ring_left $ring_bottom $ring_right [expr {$shared_low + $ring_width}]

# dummies reach the ring on metal1 along their base strips
foreach row [list $row1 $row2 $row3] y [list $row1_y $row2_y $row3_y] turned {0 1 0} {
    set sign [expr {$turned ? -1 : 1}]
    set strip [expr {$y + $sign * -1.13}]
    set first [first_column $row]
    rect m1 [expr {$ring_left + 0.3}] [expr {$strip - 0.12}] [expr {[column_x $first] + 0.35}] [expr {$strip + 0.12}]
    set last [column_x [expr {$first + [llength $row] - 1}]]
    rect m1 [expr {$last - 0.35}] [expr {$strip - 0.12}] [expr {$ring_right - 0.3}] [expr {$strip + 0.12}]
}

# degeneration resistors under the lower pair, one each side of the axis
set axis [expr {[column_x [expr {$columns - 1}]] / 2.0}]
set res_x [expr {$axis / 2.0}]
set res_top [expr {[dict get $tracks rf_en] - 1.6}]
set heads {}
foreach role {re_p re_n} center [list [expr {$axis - $res_x}] [expr {$axis + $res_x}]] {
    lappend heads [list $role $center {*}[place_rppd $role $res_w $res_l $center $res_top -1]]
}

# near heads to their tracks, far heads to the tail bar
set tail_y {}
foreach head $heads {
    lassign $head role center top_head_y bottom_head_y
    set net [expr {$role eq "re_p" ? "rf_ep" : "rf_en"}]
    rect m2 [expr {$center - $stub_half}] $top_head_y [expr {$center + $stub_half}] [dict get $tracks $net]
    via_landing $center [dict get $tracks $net]
    cut via3 $center [dict get $tracks $net]
    land $net $center
    lappend tail_y $bottom_head_y
}
set tail_center [lindex $tail_y 0]
set res_half [expr {$res_w / 2.0 - 0.1}]
rect m2 [expr {$axis - $res_x - $res_half}] [expr {$tail_center - 0.15}] [expr {$axis + $res_x + $res_half}] [expr {$tail_center + 0.15}]
pin tail m2 [expr {$axis - 0.3}] [expr {$tail_center - 0.15}] [expr {$axis + 0.3}] [expr {$tail_center + 0.15}]

# straps at the sides: outp and quad_ep on the left, outn and quad_en on
# the right, each joining the track of the top channel to the middle one
set strap_half 0.3
set straps [dict create \
    outp [expr {$ring_left - 1.0}] quad_ep [expr {$ring_left - 2.0}] \
    outn [expr {$ring_right + 1.0}] quad_en [expr {$ring_right + 2.0}]]
dict for {net x} $straps {
    foreach channel {top_ mid_} {
        land $channel$net $x
        set y [dict get $tracks $channel$net]
        cut via4 $x $y
    }
    set y_top [expr {[dict get $tracks top_$net] + $track_half}]
    set y_mid [expr {[dict get $tracks mid_$net] - $track_half}]
    rect m5 [expr {$x - $strap_half}] $y_mid [expr {$x + $strap_half}] $y_top
}
pin outp m5 [expr {[dict get $straps outp] - $strap_half}] [expr {[dict get $tracks top_outp] - $track_half}] \
    [expr {[dict get $straps outp] + $strap_half}] [expr {[dict get $tracks top_outp] + $track_half}]
pin outn m5 [expr {[dict get $straps outn] - $strap_half}] [expr {[dict get $tracks top_outn] - $track_half}] \
    [expr {[dict get $straps outn] + $strap_half}] [expr {[dict get $tracks top_outn] + $track_half}]

# metal4 tracks, one stub's width past the outermost landing
dict for {track span} $reach {
    lassign $span low high
    set y [dict get $tracks $track]
    rect m4 [expr {$low - 0.3}] [expr {$y - $track_half}] [expr {$high + 0.3}] [expr {$y + $track_half}]
}

# labels: ports, and the inner nets that the bench probes
foreach net {lop lon rfp rfn rf_ep rf_en} {
    lassign [dict get $reach $net] low high
    set y [dict get $tracks $net]
    pin $net m4 [expr {$low - 0.3}] [expr {$y - $track_half}] [expr {$low + 0.3}] [expr {$y + $track_half}]
}
foreach net {quad_ep quad_en} {
    lassign [dict get $reach mid_$net] low high
    set y [dict get $tracks mid_$net]
    pin $net m4 [expr {($low + $high) / 2.0 - 0.3}] [expr {$y - $track_half}] [expr {($low + $high) / 2.0 + 0.3}] [expr {$y + $track_half}]
}
pin vss m1 $ring_left $ring_bottom [expr {$ring_left + $ring_width}] [expr {$ring_bottom + $ring_width}]

select top cell
puts "mixer_core: quad k = $quad_k, lower k = $lower_k, $columns columns, bounds [box values]"
save mixer_core
gds write $gds_path
