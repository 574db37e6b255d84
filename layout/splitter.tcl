# Magic layout of splitter, sized from netlist/splitter.spice
#
# The LO pair sits in the upper row and the RF pair in the lower row, turned
# by 180 degrees, so that all bases face the input channel between them. Each
# row is interdigitated (ABAB) between two dummies and is mirror-symmetric
# about the centre line, where A maps onto B. The two tracks of a differential
# net swap places at the centre line, so each side of a pair sees the same
# stubs. Loads, degeneration and the emitter-zero capacitors hang off the
# outer channels.
#
# A load of 200 ohm leaves little room for wiring, and each single via adds
# about 9 ohm, so every via on the path of a load, a degeneration resistor or
# an emitter is an array of cuts.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib netlist.tcl]
source [file join $root layout common.tcl]

set gds_path $env(FOG_GDS)
set devices [cell_devices splitter]

set roles {
    a1 {lon inp lo_e1 vss}
    a2 {lop inn lo_e2 vss}
    b1 {rfn inp rf_e1 vss}
    b2 {rfp inn rf_e2 vss}
    rl_lop {vdd lop vss}
    rl_lon {vdd lon vss}
    rl_rfp {vdd rfp vss}
    rl_rfn {vdd rfn vss}
    rs_lo1 {lo_e1 tail_lo vss}
    rs_lo2 {lo_e2 tail_lo vss}
    rs_rf1 {rf_e1 tail_rf vss}
    rs_rf2 {rf_e2 tail_rf vss}
    ce_lo1 {tail_lo lo_e1}
    ce_lo2 {tail_lo lo_e2}
    ce_rf1 {tail_rf rf_e1}
    ce_rf2 {tail_rf rf_e2}
}
set found [match_roles splitter $devices $roles]

set counts [dict create]
foreach {pair first second} {lo a1 a2 rf b1 b2} {
    set k [npn_count splitter $first [dict get $found $first]]
    if {[npn_count splitter $second [dict get $found $second]] != $k} {
        error "splitter layout: $first and $second need the same count"
    }
    dict set counts $pair $k
}

set sizes [dict create]
foreach {left right} {rl_lon rl_lop rl_rfn rl_rfp rs_lo1 rs_lo2 rs_rf1 rs_rf2} {
    set size [rppd_size splitter $left [dict get $found $left]]
    if {[rppd_size splitter $right [dict get $found $right]] ne $size} {
        error "splitter layout: $left and $right differ"
    }
    dict set sizes $left $size
    dict set sizes $right $size
}

foreach {left right} {ce_lo1 ce_lo2 ce_rf1 ce_rf2} {
    set side [cmim_side splitter $left [dict get $found $left]]
    if {[cmim_side splitter $right [dict get $found $right]] != $side} {
        error "splitter layout: $left and $right differ"
    }
    dict set sizes $left $side
    dict set sizes $right $side
}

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
set resistor_gap 1.6
set pad_half 0.36
set twist_inner 0.6
set twist_outer 1.6

# unit terminal offsets in the N orientation
set strip_y {c {1.02 1.26} b {-1.25 -1.01}}
set strip_x 0.65

# rows: LO upright, RF turned, bases on both sides of the input channel
set lo_y 0.0
set input_top [expr {$lo_y - $cell_bottom}]
set input_height [expr {2 * 0.6 + $track_pitch}]
set rf_y [expr {$input_top - $input_height - $cell_bottom}]

# Each group: its row, the side of its outer channel, its A and B devices
# and its resistors. The LO stubs lean towards the centre line and the RF
# stubs away from it, so that two base stubs never share a column when the
# pairs differ in count.
set groups [dict create \
    lo [dict create y $lo_y turned 0 direction 1 lean 1 a a1 b a2 \
        loads {rl_lon rl_lop} degeneration {rs_lo1 rs_lo2} zeros {ce_lo1 ce_lo2} tail tail_lo] \
    rf [dict create y $rf_y turned 1 direction -1 lean -1 a b1 b b2 \
        loads {rl_rfn rl_rfp} degeneration {rs_rf1 rs_rf2} zeros {ce_rf1 ce_rf2} tail tail_rf]]

proc track_y {edge direction index} {
    global track_pitch
    return [expr {$edge + $direction * (0.6 + $index * $track_pitch)}]
}

# Track names are NET.left and NET.right. Left of the centre line the A
# device takes the near track and the B device the far one; right of it they
# swap.
set tracks [dict create]
set twists {}
dict for {name group} $groups {
    dict with group {
        set outer_edge [expr {$y + $direction * $cell_top}]
        lassign [dict get $roles $a] a_collector a_base a_emitter
        lassign [dict get $roles $b] b_collector b_base b_emitter
        foreach {near far a_net b_net} [list 0 1 $a_collector $b_collector 2 3 $a_emitter $b_emitter] {
            set near_y [track_y $outer_edge $direction $near]
            set far_y [track_y $outer_edge $direction $far]
            dict set tracks $a_net.left $near_y
            dict set tracks $b_net.left $far_y
            dict set tracks $b_net.right $near_y
            dict set tracks $a_net.right $far_y
            lappend twists [list $near_y $far_y $a_net $b_net]
        }
    }
}
set input_near [expr {$input_top - 0.6}]
set input_far [expr {$input_near - $track_pitch}]
dict set tracks inp.left $input_near
dict set tracks inn.left $input_far
dict set tracks inn.right $input_near
dict set tracks inp.right $input_far
lappend twists [list $input_near $input_far inp inn]

proc column_x {index columns} {
    global pitch
    return [expr {($index - ($columns - 1) / 2.0) * $pitch}]
}

open_cell splitter

# Emitters leave through four via2 cuts and land through two via3 cuts,
# stacked along the stub to keep clear of the collector landings.
proc emitter_stub {x y_from track} {
    global tracks pad_half stub_half
    set y_to [dict get $tracks $track]
    rect via2 [expr {$x - $pad_half}] [expr {$y_from - $pad_half}] [expr {$x + $pad_half}] [expr {$y_from + $pad_half}]
    rect m3 [expr {$x - $stub_half}] $y_from [expr {$x + $stub_half}] $y_to
    rect via3 [expr {$x - $stub_half}] [expr {$y_to - $pad_half}] [expr {$x + $stub_half}] [expr {$y_to + $pad_half}]
    land $track $x
}

# one row: dummy, A B A B ..., dummy
proc place_row {group k} {
    global roles strip_y strip_x
    dict with group {}
    set columns [expr {2 * $k + 2}]
    set sign [expr {$turned ? -1 : 1}]
    for {set index 0} {$index < $columns} {incr index} {
        set x0 [column_x $index $columns]
        if {$turned} {
            getcell npn13G2 180 child 0 0 parent $x0 $y
        } else {
            getcell npn13G2 child 0 0 parent $x0 $y
        }
        if {$index == 0 || $index == $columns - 1} {
            # every terminal of a dummy on the ring, through metal1
            rect m1 [expr {$x0 - 0.35}] [expr {$y - 1.25}] [expr {$x0 + 0.35}] [expr {$y + 1.26}]
            continue
        }
        set role [expr {$index % 2 ? $a : $b}]
        lassign [dict get $roles $role] collector base emitter
        set side [expr {$x0 < 0 ? "left" : "right"}]

        # collector and base stubs
        set x [expr {$x0 + $lean * ($x0 < 0 ? $strip_x : -$strip_x)}]
        foreach terminal {c b} net [list $collector $base] {
            lassign [dict get $strip_y $terminal] low high
            rect via1 [expr {$x - 0.15}] [expr {$y + $sign * $low}] [expr {$x + 0.15}] [expr {$y + $sign * $high}]
            set y_from [expr {$y + $sign * ($terminal eq "c" ? $low : $high)}]
            stub $terminal $x $y_from $net.$side
        }
        emitter_stub $x0 $y $emitter.$side
    }
}
dict for {name group} $groups {
    place_row $group [dict get $counts $name]
}

# Track swap at the centre line: the first net bridges over on metal5 and
# the second under on metal3, so both pass the same number of vias.
foreach twist $twists {
    lassign $twist near_y far_y first second
    pad via4 [expr {-$twist_inner}] $near_y
    pad via4 $twist_inner $far_y
    rect m5 [expr {-$twist_inner - $track_half}] [expr {min($near_y, $far_y) - $track_half}] \
        [expr {-$twist_inner + $track_half}] [expr {max($near_y, $far_y) + $track_half}]
    rect m5 [expr {-$twist_inner - $track_half}] [expr {$far_y - $track_half}] \
        [expr {$twist_inner + $track_half}] [expr {$far_y + $track_half}]
    land $first.left [expr {-$twist_inner}]
    land $first.right $twist_inner
    pad via3 [expr {-$twist_outer}] $far_y
    pad via3 $twist_outer $near_y
    rect m3 [expr {-$twist_outer - $track_half}] [expr {min($near_y, $far_y) - $track_half}] \
        [expr {-$twist_outer + $track_half}] [expr {max($near_y, $far_y) + $track_half}]
    rect m3 [expr {-$twist_outer - $track_half}] [expr {$near_y - $track_half}] \
        [expr {$twist_outer + $track_half}] [expr {$near_y + $track_half}]
    land $second.left [expr {-$twist_outer}]
    land $second.right $twist_outer
}

# guard rings, sharing one edge in the input channel
set ring_edge [expr {$input_top - ($input_height + $ring_width) / 2.0}]
set extents {}
dict for {name group} $groups {
    dict with group {
        set columns [expr {2 * [dict get $counts $name] + 2}]
        set right [expr {[column_x [expr {$columns - 1}] $columns] + $pitch / 2.0 + $ring_gap + $ring_width}]
        set left [expr {-$right}]
        set far [expr {$y + $direction * ($cell_top + $ring_gap + $ring_width)}]
        set shared [expr {$direction > 0 ? $ring_edge : $ring_edge + $ring_width}]
        ring $left [expr {min($far, $shared)}] $right [expr {max($far, $shared)}]
        lappend extents $right

        # dummies reach the ring on metal1 along their base strips
        set strip [expr {$y + ($turned ? 1.13 : -1.13)}]
        set last [column_x [expr {$columns - 1}] $columns]
        rect m1 [expr {$left + 0.3}] [expr {$strip - 0.12}] [expr {-$last + 0.35}] [expr {$strip + 0.12}]
        rect m1 [expr {$last - 0.35}] [expr {$strip - 0.12}] [expr {$right - 0.3}] [expr {$strip + 0.12}]
    }
}

# Resistors beyond each outer channel, mirrored about the centre line: the
# degeneration one pitch out, the loads two. Each head takes a row of via2
# cuts to metal3. Near heads go down to their tracks, the degeneration's far
# heads join on a metal3 tail bar, and the loads' far heads rise to a metal4
# supply rail past everything else.
proc head_cuts {x y width} {
    global stub_half
    set half [expr {$width / 2.0 - 0.12}]
    rect via2 [expr {$x - $half}] [expr {$y - $stub_half}] [expr {$x + $half}] [expr {$y + $stub_half}]
}

set rails {}
dict for {name group} $groups {
    dict with group {
        set last_track [track_y [expr {$y + $direction * $cell_top}] $direction 3]
        set edge [expr {$last_track + $direction * $resistor_gap}]
        set far_heads {}
        set tail_heads {}
        set supply_heads {}
        foreach kind {degeneration loads} offset [list $pitch [expr {2 * $pitch}]] {
            foreach role [set $kind] x [list [expr {-$offset}] $offset] {
                lassign [dict get $sizes $role] width length
                lassign [place_rppd $role $width $length $x $edge $direction] near_head far_head
                set near_net [lindex [dict get $roles $role] [expr {$kind eq "loads" ? 1 : 0}]]
                set track $near_net.[expr {$x < 0 ? "left" : "right"}]
                set track_at [dict get $tracks $track]
                set stub_width [expr {min(2 * $pad_half, $width - 0.24)}]
                head_cuts $x $near_head $width
                rect m3 [expr {$x - $stub_width / 2.0}] $near_head [expr {$x + $stub_width / 2.0}] $track_at
                pad via3 $x $track_at
                land $track $x
                head_cuts $x $far_head $width
                lappend far_heads $far_head
                if {$kind eq "loads"} {
                    lappend supply_heads [list $x $far_head $stub_width]
                } else {
                    lappend tail_heads [list $x $far_head]
                }
                lappend extents [expr {abs($x) + $width / 2.0}]
            }
        }

        # tail bar
        lassign [lindex $tail_heads 0] tail_left tail_y
        lassign [lindex $tail_heads 1] tail_right
        rect m3 $tail_left [expr {$tail_y - 0.3}] $tail_right [expr {$tail_y + 0.3}]
        pin $tail m3 -0.3 [expr {$tail_y - 0.3}] 0.3 [expr {$tail_y + 0.3}]

        # Emitter zeros: a cap_cmim over each degeneration resistor. The
        # bottom plate takes the emitter from the near head's stub through
        # a metal4 jumper, landing in the plate's margin and not under the
        # MIM. The top plates are joined on metal6 and go down to the tail
        # bar at the centre line.
        set via_y [expr {$last_track + $direction * 0.9}]
        set plate_centres {}
        foreach role $zeros x_sign {-1 1} {
            set x_resistor [expr {$x_sign * $pitch}]
            set x_plate [expr {$x_sign * ($pitch + 0.9)}]
            pad via3 $x_resistor $via_y
            rect m4 [expr {$x_resistor - $x_sign * $pad_half}] [expr {$via_y - $pad_half}] \
                [expr {$x_plate + $x_sign * $pad_half}] [expr {$via_y + $pad_half}]
            pad via4 $x_plate $via_y
            set plate [expr {[dict get $sizes $role] + 1.2}]
            set plate_y [expr {$via_y + $direction * ($plate / 2.0 - 0.4)}]
            place_cmim $role [dict get $sizes $role] $x_plate $plate_y
            lappend extents [expr {abs($x_plate) + $plate / 2.0}]
        }
        set top_half 0.82
        rect m6 [expr {-$pitch - 0.9}] [expr {$plate_y - $top_half}] [expr {$pitch + 0.9}] [expr {$plate_y + $top_half}]
        rect via5 -0.31 [expr {$plate_y - 0.31}] 0.31 [expr {$plate_y + 0.31}]
        rect m5 -0.5 [expr {min($plate_y, $tail_y) - 0.5}] 0.5 [expr {max($plate_y, $tail_y) + 0.5}]
        pad via4 0 $tail_y
        rect m4 [expr {-$pad_half}] [expr {$tail_y - $pad_half}] [expr {0.9 + $pad_half}] [expr {$tail_y + $pad_half}]
        pad via3 0.9 $tail_y

        # supply rail
        set extreme [expr {$direction > 0 ? [tcl::mathfunc::max {*}$far_heads] : [tcl::mathfunc::min {*}$far_heads]}]
        set rail_y [expr {$extreme + $direction * 1.0}]
        foreach head $supply_heads {
            lassign $head x far_head stub_width
            rect m3 [expr {$x - $stub_width / 2.0}] $far_head [expr {$x + $stub_width / 2.0}] $rail_y
            pad via3 $x $rail_y
        }
        lappend rails $rail_y
    }
}

# supply straps on metal5 down both sides, joining the two rails
set strap_x [expr {[tcl::mathfunc::max {*}$extents] + 1.5}]
set strap_half 0.6
set rail_half 0.4
lassign $rails rail_top rail_bottom
foreach y $rails {
    rect m4 [expr {-$strap_x - $strap_half}] [expr {$y - $rail_half}] [expr {$strap_x + $strap_half}] [expr {$y + $rail_half}]
    foreach x [list [expr {-$strap_x}] $strap_x] {
        rect via4 [expr {$x - $strap_half}] [expr {$y - $rail_half}] [expr {$x + $strap_half}] [expr {$y + $rail_half}]
    }
}
foreach x [list [expr {-$strap_x}] $strap_x] {
    rect m5 [expr {$x - $strap_half}] [expr {$rail_bottom - $rail_half}] [expr {$x + $strap_half}] [expr {$rail_top + $rail_half}]
}
pin vdd m4 -0.3 [expr {$rail_top - $rail_half}] 0.3 [expr {$rail_top + $rail_half}]

# metal4 tracks, one stub's width past the outermost landing
dict for {track span} $reach {
    lassign $span low high
    set y [dict get $tracks $track]
    rect m4 [expr {$low - 0.3}] [expr {$y - $track_half}] [expr {$high + 0.3}] [expr {$y + $track_half}]
}

# labels: ports, and the emitter nets that the bench probes
foreach track {lon.left lop.right lo_e1.left lo_e2.right inp.left inn.right
               rfn.left rfp.right rf_e1.left rf_e2.right} {
    lassign [dict get $reach $track] low high
    set y [dict get $tracks $track]
    set x [expr {[string match *.left $track] ? $low : $high}]
    pin [lindex [split $track .] 0] m4 [expr {$x - 0.3}] [expr {$y - $track_half}] [expr {$x + 0.3}] [expr {$y + $track_half}]
}
set corner [expr {-[lindex $extents 0]}]
pin vss m1 $corner $ring_edge [expr {$corner + $ring_width}] [expr {$ring_edge + $ring_width}]

select top cell
puts "splitter: k = [dict get $counts lo] (LO) and [dict get $counts rf] (RF), bounds [box values]"
save splitter
gds write $gds_path
