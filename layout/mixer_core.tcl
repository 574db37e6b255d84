# Magic layout of mixer_core, sized from netlist/mixer_core.spice
#
# make layout runs it through layout/build.tcl, in a build folder of its
# own, with FOG_NETLIST naming the netlist and FOG_GDS the output file.
#
# Three HBT rows share one column pitch. Rows 1 and 2 hold the quad in
# common centroid, row 3 the lower pair, and each row ends in a dummy. Row 2
# is turned by 180 degrees so that its bases face row 1 across the LO channel.
# Every terminal leaves its cell on a vertical stub (collector and base on
# metal2, emitter on metal3) and lands on a metal4 track in the channel above
# or below the row. Straps on metal5 join the tracks of one net at the sides.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib netlist.tcl]

set netlist_path $env(FOG_NETLIST)
set gds_path $env(FOG_GDS)

# sizes from the netlist
set cell [netlist::read_subckt $netlist_path mixer_core]
set devices [netlist::devices $cell]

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
set found [dict create]
foreach device $devices {
    set role ""
    dict for {name nodes} $roles {
        if {[dict get $device nodes] eq $nodes} {
            set role $name
        }
    }
    if {$role eq ""} {
        error "mixer_core layout: no place for a device on nodes [dict get $device nodes]"
    }
    if {[dict exists $found $role]} {
        error "mixer_core layout: two devices on the nodes of $role"
    }
    dict set found $role $device
}
foreach role [dict keys $roles] {
    if {![dict exists $found $role]} {
        error "mixer_core layout: the netlist has no $role"
    }
}

set units {}
foreach role {q1 q2 q3 q4 q5 q6} {
    set device [dict get $found $role]
    if {[dict get $device model] ne "npn13g2"} {
        error "mixer_core layout: $role is [dict get $device model], not npn13G2"
    }
    set params [dict get $device params]
    if {![dict exists $params nx] || [dict get $params nx] != 1} {
        error "mixer_core layout: $role must be built from Nx = 1 instances"
    }
    lappend units [dict get $device count]
}
set k [lindex $units 0]
foreach count $units {
    if {$count != $k} {
        error "mixer_core layout: every quad and lower-pair device needs the same count, got $units"
    }
}
if {$k < 2 || $k % 2} {
    error "mixer_core layout: the common centroid needs an even count per device, got $k"
}

foreach role {re_p re_n} {
    set device [dict get $found $role]
    if {[dict get $device model] ne "rppd" || [dict get $device count] != 1} {
        error "mixer_core layout: $role must be one rppd"
    }
    foreach key {w l} {
        if {![dict exists $device params $key]} {
            error "mixer_core layout: $role has no $key"
        }
    }
}
set res_w [expr {[dict get $found re_p params w] * 1e6}]
set res_l [expr {[dict get $found re_p params l] * 1e6}]
if {$res_w != [dict get $found re_n params w] * 1e6 || $res_l != [dict get $found re_n params l] * 1e6} {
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
set row1 [concat dummy [quad_row $k q1 q2] [quad_row $k q3 q4] dummy]
set row2 [concat dummy [quad_row $k q2 q1] [quad_row $k q4 q3] dummy]
set half {}
for {set i 0} {$i < $k} {incr i} {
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
set columns [llength $row1]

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

proc snap {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] \
        [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    box [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] \
        [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]
    label $name FreeSans 0.2 0 0 0 c $layer
}

# start from an empty cell, because load would reopen an old one
gds readonly true
gds rescale false
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
load mixer_core -silent
units microns
box 0 0 0 0

# track extents, grown as stubs land
set reach [dict create]
proc land {track x} {
    global reach
    if {[dict exists $reach $track]} {
        lassign [dict get $reach $track] low high
        dict set reach $track [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        dict set reach $track [list $x $x]
    }
}

# metal2 to metal4 at a track; the metal3 between the vias is drawn long
# enough for the minimum metal3 area
proc via_landing {x y} {
    global via_half stub_half
    rect via2 [expr {$x - $via_half}] [expr {$y - $via_half}] [expr {$x + $via_half}] [expr {$y + $via_half}]
    rect m3 [expr {$x - $stub_half}] [expr {$y - 0.3}] [expr {$x + $stub_half}] [expr {$y + 0.3}]
}

# stub from a terminal to a track, with the vias at both ends
proc stub {terminal x y_from track} {
    global tracks via_half stub_half
    set y_to [dict get $tracks $track]
    if {$terminal eq "e"} {
        rect via2 [expr {$x - $via_half}] [expr {$y_from - $via_half}] [expr {$x + $via_half}] [expr {$y_from + $via_half}]
        rect m3 [expr {$x - $stub_half}] $y_from [expr {$x + $stub_half}] $y_to
    } else {
        rect m2 [expr {$x - $stub_half}] $y_from [expr {$x + $stub_half}] $y_to
        via_landing $x $y_to
    }
    rect via3 [expr {$x - $via_half}] [expr {$y_to - $via_half}] [expr {$x + $via_half}] [expr {$y_to + $via_half}]
    land $track $x
}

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
    set column 0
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
proc frame {x1 y1 x2 y2 width layer} {
    rect $layer $x1 $y1 $x2 [expr {$y1 + $width}]
    rect $layer $x1 [expr {$y2 - $width}] $x2 $y2
    rect $layer $x1 $y1 [expr {$x1 + $width}] $y2
    rect $layer [expr {$x2 - $width}] $y1 $x2 $y2
}
proc ring {x1 y1 x2 y2} {
    global ring_width
    frame $x1 $y1 $x2 $y2 $ring_width psd
    frame [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}] 0.3 psc
    frame [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}] 0.46 m1
}
set half_cell [expr {$pitch / 2.0}]
set ring_left [expr {[column_x 0] - $half_cell - $ring_gap - $ring_width}]
set ring_right [expr {[column_x [expr {$columns - 1}]] + $half_cell + $ring_gap + $ring_width}]
set ring_top [expr {$row1_y + $cell_top + $ring_gap + $ring_width}]
set shared_low [expr {($row2_y - $cell_top + $row3_y + $cell_top - $ring_width) / 2.0}]
set ring_bottom [expr {$row3_y - $cell_bottom - $ring_gap - $ring_width}]
ring $ring_left $shared_low $ring_right $ring_top
ring $ring_left $ring_bottom $ring_right [expr {$shared_low + $ring_width}]

# dummies reach the ring on metal1 along their base strips
foreach y [list $row1_y $row2_y $row3_y] turned {0 1 0} {
    set sign [expr {$turned ? -1 : 1}]
    set strip [expr {$y + $sign * -1.13}]
    rect m1 [expr {$ring_left + 0.3}] [expr {$strip - 0.12}] [expr {[column_x 0] + 0.35}] [expr {$strip + 0.12}]
    set last [column_x [expr {$columns - 1}]]
    rect m1 [expr {$last - 0.35}] [expr {$strip - 0.12}] [expr {$ring_right - 0.3}] [expr {$strip + 0.12}]
}

# degeneration resistors under the lower pair, one each side of the axis
set axis [expr {[column_x [expr {$columns - 1}]] / 2.0}]
set res_x [expr {$axis / 2.0}]
set res_top [expr {[dict get $tracks rf_en] - 1.6}]
set heads {}
foreach role {re_p re_n} center [list [expr {$axis - $res_x}] [expr {$axis + $res_x}]] {
    box [snap $center] [snap $res_top] [snap $center] [snap $res_top]
    magic::gencell sg13g2::rppd $role w $res_w l $res_l nx 1 guard 0 bar 0
    select cell $role
    set bounds [box values]
    set width [expr {[lindex $bounds 2] - [lindex $bounds 0]}]
    set height [expr {[lindex $bounds 3] - [lindex $bounds 1]}]
    move to [snap [expr {$center - $width / 2.0}]] [snap [expr {$res_top - $height}]]
    select clear
    lappend heads [list $role $center [expr {$res_top - $height}]]
}

# head contacts: the generator puts metal2 on each head, 0.37 um tall,
# reaching 0.005 um inside the cell's outline
set head_span 0.37
set tail_y {}
foreach head $heads {
    lassign $head role center bottom
    set top_head_y [expr {$res_top - 0.005 - $head_span / 2.0}]
    set net [expr {$role eq "re_p" ? "rf_ep" : "rf_en"}]
    rect m2 [expr {$center - $stub_half}] $top_head_y [expr {$center + $stub_half}] [dict get $tracks $net]
    via_landing $center [dict get $tracks $net]
    rect via3 [expr {$center - $via_half}] [expr {[dict get $tracks $net] - $via_half}] [expr {$center + $via_half}] [expr {[dict get $tracks $net] + $via_half}]
    land $net $center
    lappend tail_y [expr {$bottom + 0.005 + $head_span / 2.0}]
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
        rect via4 [expr {$x - $via_half}] [expr {$y - $via_half}] [expr {$x + $via_half}] [expr {$y + $via_half}]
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
puts "mixer_core: k = $k, [llength $row1] columns, bounds [box values]"
save mixer_core
gds write $gds_path
