# Magic layout of detector, placed and wired from netlist/detector.spice

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib netlist.tcl]
source [file join $root layout common.tcl]

set gds_path $env(FOG_GDS)
set gds_folder [file dirname $gds_path]
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
set ports_script [file join $root layout ports.py]
read_cell detector

# subcircuit ports of each placed cell, from its own netlist
set cell_ports [dict create]
dict for {name instance} $instances {
    set model [dict get $instance model]
    set cell [netlist::read_subckt [file join $root netlist $model.spice] $model]
    if {[llength [dict get $cell ports]] != [llength [dict get $instance nodes]]} {
        error "detector layout: $name has [llength [dict get $instance nodes]] nodes for the [llength [dict get $cell ports]] ports of $model"
    }
    dict set cell_ports $model [dict get $cell ports]
}

# net of a port of an instance, as the netlist has it
proc net_of {name port} {
    global cell_ports
    set instance [instance $name]
    set index [lsearch -exact [dict get $cell_ports [dict get $instance model]] $port]
    if {$index < 0} {
        error "detector layout: [dict get $instance model] has no port $port"
    }
    return [lindex [dict get $instance nodes] $index]
}

# geometry in um
set gap 14.0
set lane_pitch 1.5
set lane_width 0.6
set trunk_width 6.0
set strap_width 6.0
set signal_width 0.5
set branch_width 2.0
set tm1_width 2.0
set tm2_width 2.0

# pads and via areas of a stack, signal and power, by metal index 1 to 7
set pad_size {
    signal {0 0.5 0.5 0.5 0.5 0.5 1.9 2.0}
    power {0 1.2 1.2 1.2 1.2 1.2 3.9 4.0}
}
set via_size {
    signal {0 0.3 0.3 0.3 0.3 0.62 1.9}
    power {0 1.05 1.05 1.05 1.05 1.46 3.86}
}
# least spacing kept between wires of different nets drawn here
set spacing {0 0.25 0.25 0.25 0.25 0.25 1.7 2.1}

set metal_names {tm1 m6 tm2 m7}
proc metal_index {layer} {
    global metal_names
    if {[dict exists $metal_names $layer]} {
        set layer [dict get $metal_names $layer]
    }
    return [string range $layer 1 end]
}

# bounds and labels of the built cells
set cell_data [dict create]
set models [lsort -unique [lmap {name instance} $instances {dict get $instance model}]]
set answer [exec $python $ports_script labels {*}[lmap model $models {file join $gds_folder $model.gds}]]
foreach line [split $answer \n] {
    if {[string trim $line] ne ""} {
        dict set cell_data [lindex $line 0] [lindex $line 1]
    }
}

# placement: orientation r0, h (flipped left to right) or 180, and the
# place of the cell's own origin
set placed [dict create]
proc to_top {name x y} {
    global placed
    lassign [dict get $placed $name] orient ox oy
    switch $orient {
        r0 { return [list [expr {$x + $ox}] [expr {$y + $oy}]] }
        h { return [list [expr {$ox - $x}] [expr {$y + $oy}]] }
        180 { return [list [expr {$ox - $x}] [expr {$oy - $y}]] }
    }
}
proc to_local {name x y} {
    global placed
    lassign [dict get $placed $name] orient ox oy
    switch $orient {
        r0 { return [list [expr {$x - $ox}] [expr {$y - $oy}]] }
        h { return [list [expr {$ox - $x}] [expr {$y - $oy}]] }
        180 { return [list [expr {$ox - $x}] [expr {$oy - $y}]] }
    }
}
proc local_way {name way} {
    global placed
    set orient [lindex [dict get $placed $name] 0]
    set across {left right right left up up down down none none}
    set turned {left right right left up down down up none none}
    switch $orient {
        r0 { return $way }
        h { return [dict get $across $way] }
        180 { return [dict get $turned $way] }
    }
}

# bounds of a placed instance as x1 y1 x2 y2
proc bounds {name} {
    global cell_data
    set model [dict get [instance $name] model]
    lassign [dict get $cell_data $model bounds] x1 y1 x2 y2
    lassign [to_top $name $x1 $y1] ax ay
    lassign [to_top $name $x2 $y2] bx by
    return [list [expr {min($ax, $bx)}] [expr {min($ay, $by)}] [expr {max($ax, $bx)}] [expr {max($ay, $by)}]]
}
proc model_bounds {name} {
    global cell_data
    return [dict get $cell_data [dict get [instance $name] model] bounds]
}
proc place {name orient ox oy} {
    global placed
    dict set placed $name [list $orient $ox $oy]
}

# Column from the top down, each cell one gap under the last. The
# termination is turned so that its inputs face the splitter, and the
# splitter is flipped so that its copies leave on the coupling's sides. The
# mixer stays as drawn, because its outp can only leave on the left.
set column {xtermination 180 xsplitter h xcoupling r0 xmixer r0 xfilter r0 xbuffer r0}
set edge 0.0
foreach {name orient} $column {
    lassign [model_bounds $name] x1 y1 x2 y2
    set centre [expr {($x1 + $x2) / 2.0}]
    switch $orient {
        r0 { place $name r0 [expr {-$centre}] [expr {$edge - $y2}] }
        h { place $name h $centre [expr {$edge - $y2}] }
        180 { place $name 180 $centre [expr {$edge + $y1}] }
    }
    set edge [expr {[lindex [bounds $name] 1] - $gap}]
}

# The bias stands right of the column, past the lanes, with its top level
# with the splitter's.
set right_edge [expr {[lindex [bounds xmixer] 2] + 6.0}]
foreach {name orient} [lrange $column 0 end-2] {
    set right_edge [expr {max($right_edge, [lindex [bounds $name] 2])}]
}
set lane_first [expr {$right_edge + 2.0}]
set bias_left [expr {$lane_first + 5 * $lane_pitch + 4.5}]
lassign [model_bounds xbias] x1 y1 x2 y2
place xbias r0 [expr {$bias_left - $x1}] [expr {[lindex [bounds xsplitter] 3] - $y2}]
if {[lindex [bounds xbias] 1] < [lindex [bounds xbuffer] 3] + $gap} {
    error "detector layout: the bias reaches down to the buffer"
}

foreach name [dict keys $instances] {
    if {![dict exists $placed $name]} {
        error "detector layout: no place for $name"
    }
}

# Landings are asked for in one call: each is a port of an instance, a
# wanted place and the side that its wire leaves towards, all in the top
# cell. Each landing is noted against the net the netlist gives the port.
set requests {}
set landings [dict create]
set reached [dict create]
proc want {key name port x y size top way} {
    global requests gds_folder reached
    set model [dict get [instance $name] model]
    lassign [to_local $name $x $y] lx ly
    lappend requests [list $key $name "[file join $gds_folder $model.gds] $port [snap $lx] [snap $ly] $size $top [local_way $name $way]"]
    dict lappend reached [net_of $name $port] $name.$port
}
proc resolve {} {
    global requests landings python ports_script
    set path [file join [pwd] landings.txt]
    set file [open $path w]
    foreach request $requests {
        puts $file [lindex $request 2]
    }
    close $file
    set answers [split [string trim [exec $python $ports_script land $path]] \n]
    foreach request $requests answer $answers {
        lassign $request key name line
        if {$answer eq "none"} {
            error "detector layout: no clear landing for $line"
        }
        lassign $answer x y layer
        lassign [to_top $name $x $y] tx ty
        dict set landings $key [list [snap $tx] [snap $ty] $layer]
    }
}
proc spot {key} {
    global landings
    return [lrange [dict get $landings $key] 0 1]
}
proc spot_x {key} {
    return [lindex [spot $key] 0]
}
proc spot_y {key} {
    return [lindex [spot $key] 1]
}
proc spot_layer {key} {
    global landings
    return [lindex [dict get $landings $key] 2]
}

# drawing, with every shape noted by net for the spacing check at the end
set shapes {}
proc shape {net layer x1 y1 x2 y2} {
    global shapes
    set index [metal_index $layer]
    if {[string is integer -strict $index]} {
        lappend shapes [list $net $index [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
    }
    rect $layer $x1 $y1 $x2 $y2
}
proc square {net layer x y size} {
    set half [expr {$size / 2.0}]
    shape $net $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# pads and vias from one metal to another at a place, each pad as large as
# the least pad of its metal or its vias and 0.1 um around
proc stack {net x y from to {size signal} {bottom pad}} {
    global pad_size via_size
    set low [metal_index $from]
    set high [metal_index $to]
    if {$low > $high} {
        lassign [list $low $high] high low
    }
    set vias [dict get $via_size $size]
    for {set index $low} {$index <= $high} {incr index} {
        set pad [lindex [dict get $pad_size $size] $index]
        if {$index > $low} {
            set pad [expr {max($pad, [lindex $vias [expr {$index - 1}]] + 0.2)}]
        }
        if {$index < $high} {
            set pad [expr {max($pad, [lindex $vias $index] + 0.2)}]
        }
        if {$index > $low || $bottom eq "pad"} {
            square $net m$index $x $y $pad
        }
        if {$index < $high} {
            set half [expr {[lindex $vias $index] / 2.0}]
            rect via$index [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        }
    }
}

# stack up from a landing, with no pad on the cell's own metal there
proc land_stack {net key to {size signal}} {
    lassign [spot $key] x y
    stack $net $x $y [spot_layer $key] $to $size bare
}

# Manhattan wire through the points given, each leg widened by half the
# width at both ends so that the corners close
proc wire {net layer width args} {
    set half [expr {$width / 2.0}]
    for {set i 0} {$i + 3 < [llength $args]} {incr i 2} {
        lassign [lrange $args $i [expr {$i + 3}]] x1 y1 x2 y2
        if {$x1 != $x2 && $y1 != $y2} {
            error "detector layout: $net leg $x1 $y1 to $x2 $y2 is not straight"
        }
        shape $net $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}

# label on a square of metal
proc tag {net layer x y {size 0.4}} {
    global metal_names
    set layer [expr {[dict exists $metal_names $layer] ? [dict get $metal_names $layer] : $layer}]
    set half [expr {$size / 2.0}]
    square $net $layer $x $y $size
    pin $net $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# label of a port in the top cell's coordinates
proc label_at {name port} {
    global cell_data
    set model [dict get [instance $name] model]
    if {![dict exists $cell_data $model ports $port]} {
        error "detector layout: $model has no label $port"
    }
    lassign [dict get $cell_data $model ports $port] layer x y
    return [to_top $name $x $y]
}

lassign [bounds xtermination] tx1 ty1 tx2 ty2
lassign [bounds xsplitter] sx1 sy1 sx2 sy2
lassign [bounds xcoupling] cx1 cy1 cx2 cy2
lassign [bounds xmixer] mx1 my1 mx2 my2
lassign [bounds xfilter] fx1 fy1 fx2 fy2
lassign [bounds xbuffer] bx1 by1 bx2 by2
lassign [bounds xbias] ax1 ay1 ax2 ay2

# landings asked for, first those at a label
set landings_wanted [dict create]
foreach side {p n} {
    foreach {key name port size top way} [list \
        term.in$side xtermination in$side signal m3 down \
        term.vcm xtermination vcm signal m4 down \
        split.in$side xsplitter in$side signal tm2 none \
        split.lo$side xsplitter lo$side signal tm2 none \
        split.rf$side xsplitter rf$side signal tm2 none \
        split.tail_lo xsplitter tail_lo signal m3 up \
        split.tail_rf xsplitter tail_rf signal m3 down \
        coup.vlower xcoupling vlower signal m3 up \
        coup.vquad xcoupling vquad signal m3 down \
        coup.vss xcoupling vss signal m1 up \
        mix.tail xmixer tail signal m2 down \
        filt.vdd xfilter vdd power m3 up \
        buf.in$side xbuffer in$side signal tm2 none \
        buf.drv$side xbuffer drv$side signal m4 none \
        bias.tail_lo xbias tail_lo signal m5 left \
        bias.tail_rf xbias tail_rf signal m5 left \
        bias.tail_mix xbias tail_mix signal m5 left \
        bias.tail_buf xbias tail_buf signal m5 left] {
        if {![dict exists $landings_wanted $key]} {
            dict set landings_wanted $key 1
            lassign [label_at $name $port] x y
            want $key $name $port $x $y $size $top $way
        }
    }
}

# then those wanted at a side or a place of their own
proc want_at {key name port x y size top way} {
    global landings_wanted
    dict set landings_wanted $key 1
    want $key $name $port $x $y $size $top $way
}
# The coupling and filter nodes are taken up from inside their caps' top
# plates, because a TopVia2 pad on a narrower tab would leave TopMetal1
# notches and come too near the MIM.
set centre_lane 2.25
foreach side {p n} sign {-1 1} {
    foreach {key name port} [list coup.mlo$side xcoupling mlo$side coup.mrf$side xcoupling mrf$side \
                                 filt.in$side xfilter in$side filt.out$side xfilter out$side] {
        lassign [label_at $name $port] x y
        want_at $key $name $port $x $y signal tm1:tm2 none
    }
    lassign [label_at xcoupling lo$side] x y
    want_at coup.lo$side xcoupling lo$side $x $y signal m5 [expr {$sign < 0 ? "left" : "right"}]
    lassign [label_at xcoupling rf$side] x y
    want_at coup.rf$side xcoupling rf$side $x $y signal m5 [expr {$sign < 0 ? "left" : "right"}]
    lassign [label_at xmixer lo$side] x y
    want_at mix.lo$side xmixer lo$side [expr {$sign * $centre_lane}] $y signal tm2 none
    lassign [label_at xmixer rf$side] x y
    want_at mix.rf$side xmixer rf$side [expr {[lindex [label_at xcoupling mrf$side] 0] + $sign * 2.5}] $y signal tm2 none
    lassign [label_at xmixer out$side] x y
    want_at mix.out$side xmixer out$side [expr {$sign < 0 ? $mx1 : $mx2}] $y signal m4 [expr {$sign < 0 ? "left" : "right"}]
}
lassign [label_at xtermination vss] x y
want_at term.vss xtermination vss $tx2 [expr {($ty1 + $ty2) / 2.0}] signal m5 right
lassign [label_at xsplitter vdd] x y
want_at split.vdd xsplitter vdd $sx2 $y power m4 right
lassign [label_at xsplitter vss] x y
want_at split.vss xsplitter vss $sx2 $y signal m1 right
lassign [label_at xmixer vss] x y
want_at mix.vss xmixer vss $mx2 $y signal m1 right
lassign [label_at xfilter vss] x y
want_at filt.vss xfilter vss $fx2 $y power m5 right

# The buffer's shared nets have a spine each side of its centre line, and
# the right ones are used here, nearer the bias. The TopMetal2 lines of en
# and tail_buf come in under the inputs, en above tail_buf, whose place is
# its label, so that neither crosses the other's drop. The supply straps are
# TopMetal1 and cross those drops.
lassign [label_at xbuffer inp] x input_y
lassign [label_at xbuffer tail_buf] x tail_buf_y
if {$tail_buf_y > $input_y - 35.0} {
    error "detector layout: the buffer's tail_buf label is not under its en landing"
}
foreach {port y size top} [list en [expr {$input_y - 30.0}] signal tm2 tail_buf $tail_buf_y signal tm2 \
                               vdd [expr {$input_y - 60.0}] power tm1 vss [expr {$tail_buf_y - 22.0}] power tm1] {
    lassign [label_at xbuffer $port] x
    want_at buf.$port xbuffer $port [expr {abs($x)}] $y $size $top none
}
foreach side {p n} {
    lassign [label_at xbuffer out$side] x y
    want_at buf.out$side xbuffer out$side $x [expr {$y - 10.0}] signal tm1:tm2 none
}
foreach bit {0 1 2 3 4 5 6 7} {
    lassign [label_at xbuffer trim$bit] x y
    want_at buf.trim$bit xbuffer trim$bit $x $y signal m4 none
}

# bias spines, each left at a depth of its own under the bias top
foreach {port depth size top way} {vdd 10 power tm2 none vss 44 power tm2 none en 39 signal m5 left
                                   vcm 24 signal m5 left vlower 26 signal m5 left vquad 28 signal m5 left} {
    lassign [label_at xbias $port] x y
    want_at bias.$port xbias $port $x [expr {$ay2 - $depth}] $size $top $way
}

resolve

# every port of every instance has a landing
dict for {name instance} $instances {
    foreach port [dict get $cell_ports [dict get $instance model]] net [dict get $instance nodes] {
        if {"$name.$port" ni [dict get $reached $net]} {
            error "detector layout: $name $port ($net) is not wired"
        }
    }
}

# The cells are read from their GDS as drawn, with the kit's cells in them.
gds readonly true
gds rescale false
foreach model $models {
    gds read [file join $gds_folder $model.gds]
}
load detector -silent
units microns
box 0 0 0 0
dict for {name place} $placed {
    lassign $place orient ox oy
    set model [dict get [instance $name] model]
    if {$orient eq "r0"} {
        getcell $model child 0 0 parent [snap $ox] [snap $oy]
    } else {
        getcell $model $orient child 0 0 parent [snap $ox] [snap $oy]
    }
    select cell
    identify $name
    select clear
}

# lanes in the channel between the column and the bias
set lanes [dict create]
foreach net {vcm tail_lo tail_rf vlower vquad tail_mix} {
    dict set lanes $net [expr {$lane_first + [dict size $lanes] * $lane_pitch}]
}
set en_x [expr {$bias_left - 4.5}]
set tail_buf_x $bias_left

# A bias line leaves its spine on metal5 and turns into its lane on metal4,
# which meets the gap wire at y on layer.
proc bias_line {net y layer} {
    global lanes signal_width lane_width
    set lane [dict get $lanes $net]
    lassign [spot bias.$net] x spine_y
    land_stack $net bias.$net m5
    wire $net m5 $signal_width $x $spine_y $lane $spine_y
    stack $net $lane $spine_y m5 m4
    wire $net m4 $lane_width $lane $spine_y $lane $y
    stack $net $lane $y m4 $layer
}

# Power trunks over the bias spines, the vss trunk right of the vdd one.
# They are 6 um wide and long, so TM2.bR asks 5 um between them and from
# the TopMetal2 lines of en and tail_buf alongside.
set vdd_x [expr {[spot_x bias.vdd] - 3.0}]
set vss_x [expr {[spot_x bias.vss] + 3.5}]
set trunk_bottom_vdd [spot_y buf.vdd]
set trunk_bottom_vss [spot_y buf.vss]

# power branch from a place on metal5 to a trunk
proc branch {net x y width} {
    global vdd_x vss_x
    set trunk [expr {$net eq "vdd" ? $vdd_x : $vss_x}]
    wire $net m5 $width $x $y $trunk $y
    stack $net $trunk $y m5 m7 power
}

# RF input, from the top edge to the splitter and across to the termination
set y_input [expr {$ty1 - 6.0}]
foreach side {p n} {
    set net [net_of xsplitter in$side]
    lassign [spot term.in$side] x y
    lassign [spot split.in$side] sx sy
    wire $net m3 $signal_width $x $y $x $y_input
    stack $net $x $y_input m3 m7
    wire $net m7 $tm2_width $x $y_input $sx $y_input
    wire $net m7 $tm2_width $sx [expr {$ty2 - $tm2_width / 2.0}] $sx $sy
    land_stack $net split.in$side m7
    tag $net m7 $sx [expr {$ty2 - $tm2_width / 2.0}] $tm2_width
}

# termination vcm, down into the gap and across to its lane
set y_vcm [expr {$ty1 - 2.5}]
lassign [spot term.vcm] x y
wire vcm m4 $signal_width $x $y $x $y_vcm
stack vcm $x $y_vcm m4 m5
wire vcm m5 $signal_width $x $y_vcm [dict get $lanes vcm] $y_vcm
bias_line vcm $y_vcm m5

# splitter tails, up and down from the centre line
set y_tail_lo [expr {$sy2 + 2.5}]
lassign [spot split.tail_lo] x y
wire tail_lo m3 $signal_width $x $y $x $y_tail_lo [dict get $lanes tail_lo] $y_tail_lo
bias_line tail_lo $y_tail_lo m3
set y_tail_rf [expr {$sy1 - 2.5}]
lassign [spot split.tail_rf] x y
wire tail_rf m3 $signal_width $x $y $x $y_tail_rf [dict get $lanes tail_rf] $y_tail_rf
bias_line tail_rf $y_tail_rf m3

# LO copies go down over the splitter on TopMetal2, cross under the RF
# copies on TopMetal1 in the gap and go down the coupling's side on metal5.
set y_lo [expr {$sy1 - 5.5}]
foreach side {p n} sign {-1 1} {
    set net [net_of xsplitter lo$side]
    lassign [spot split.lo$side] x y
    lassign [spot coup.lo$side] cx cy
    set column [expr {$sign > 0 ? $cx2 + 3.0 : $cx1 - 3.0}]
    land_stack $net split.lo$side m7
    wire $net m7 $tm2_width $x $y $x $y_lo
    stack $net $x $y_lo m7 m6
    wire $net m6 $tm1_width $x $y_lo $column $y_lo
    stack $net $column $y_lo m6 m5
    wire $net m5 $signal_width $column $y_lo $column $cy $cx $cy
    tag $net m7 $x [expr {$y - 3.0}] $tm2_width
}

# RF copies: down over the splitter and the coupling's edge on TopMetal2
foreach side {p n} sign {-1 1} {
    set net [net_of xsplitter rf$side]
    lassign [spot split.rf$side] x y
    lassign [spot coup.rf$side] cx cy
    set column [expr {$sign > 0 ? $cx2 + 5.0 : $cx1 - 5.0}]
    land_stack $net split.rf$side m7
    wire $net m7 $tm2_width $x $y $x $cy $column $cy
    stack $net $column $cy m7 m5
    wire $net m5 $signal_width $column $cy $cx $cy
    tag $net m7 $x [expr {$y - 3.0}] $tm2_width
}

# coupling to mixer, on TopMetal2 over the coupling
set y_rf_jog [expr {$cy1 - 4.0}]
foreach side {p n} {
    set net [net_of xcoupling mlo$side]
    lassign [spot coup.mlo$side] x y
    lassign [spot mix.lo$side] mx my
    land_stack $net coup.mlo$side m7
    wire $net m7 $tm2_width $x $y $mx $y $mx $my
    land_stack $net mix.lo$side m7
    set net [net_of xcoupling mrf$side]
    lassign [spot coup.mrf$side] x y
    lassign [spot mix.rf$side] mx my
    land_stack $net coup.mrf$side m7
    wire $net m7 $tm2_width $x $y $x $y_rf_jog $mx $y_rf_jog $mx $my
    land_stack $net mix.rf$side m7
}

# coupling bias lines and ring
set y_vlower [expr {$cy2 + 3.5}]
lassign [spot coup.vlower] x y
wire vlower m3 $signal_width $x $y $x $y_vlower [dict get $lanes vlower] $y_vlower
bias_line vlower $y_vlower m3
set y_vquad [expr {$cy1 - 3.0}]
lassign [spot coup.vquad] x y
wire vquad m3 $signal_width $x $y $x $y_vquad [dict get $lanes vquad] $y_vquad
bias_line vquad $y_vquad m3
set y_ring [expr {$cy2 + 1.5}]
set ring_x [expr {$lane_first - 2.5}]
lassign [spot coup.vss] x y
wire vss m1 $signal_width $x $y $x $y_ring $ring_x $y_ring
stack vss $ring_x $y_ring m1 m5
branch vss $ring_x $y_ring 1.0

# mixer outputs, out at the sides and down into the filter
set y_mix [expr {$my1 - 6.0}]
foreach side {p n} sign {-1 1} {
    set net [net_of xmixer out$side]
    lassign [spot mix.out$side] x y
    lassign [spot filt.in$side] fx fy
    set column [expr {$sign > 0 ? $mx2 + 3.5 : $mx1 - 3.5}]
    wire $net m4 $signal_width $x $y $column $y
    stack $net $column $y m4 m7
    wire $net m7 $tm2_width $column $y $column $y_mix $fx $y_mix $fx $fy
    land_stack $net filt.in$side m7
    tag $net m7 $column [expr {$y_mix + 3.0}] $tm2_width
}

# mixer tail and ring
set y_tail_mix [expr {$my1 - 2.5}]
lassign [spot mix.tail] x y
wire tail_mix m2 $signal_width $x $y $x $y_tail_mix
stack tail_mix $x $y_tail_mix m2 m3
wire tail_mix m3 $signal_width $x $y_tail_mix [dict get $lanes tail_mix] $y_tail_mix
bias_line tail_mix $y_tail_mix m3
lassign [spot mix.vss] x y
wire vss m1 $signal_width $x $y $ring_x $y
stack vss $ring_x $y m1 m5
branch vss $ring_x $y 1.0

# splitter supply and ring
lassign [spot split.vdd] x y
set column [expr {$sx2 + 2.5}]
wire vdd m4 1.2 $x $y $column $y
stack vdd $column $y m4 m5 power
branch vdd $column $y $branch_width
lassign [spot split.vss] x y
wire vss m1 $signal_width $x $y $ring_x $y
stack vss $ring_x $y m1 m5
branch vss $ring_x $y 1.0

# termination ring, from the cap plates at its side
lassign [spot term.vss] x y
branch vss $x $y 1.0

# filter supply up into the gap, and its vss rail out to the trunk
set y_filter_vdd [expr {$fy2 + 2.5}]
lassign [spot filt.vdd] x y
wire vdd m3 1.2 $x $y $x $y_filter_vdd
stack vdd $x $y_filter_vdd m3 m5 power
branch vdd $x $y_filter_vdd $branch_width
lassign [spot filt.vss] x y
branch vss $x $y $branch_width

# filter outputs down into the buffer
set y_filter_out [expr {$fy1 - 7.0}]
foreach side {p n} {
    set net [net_of xfilter out$side]
    lassign [spot filt.out$side] x y
    lassign [spot buf.in$side] bx by
    land_stack $net filt.out$side m7
    wire $net m7 $tm2_width $x $y $x $y_filter_out $bx $y_filter_out $bx $by
    land_stack $net buf.in$side m7
}

# Enable and buffer tail go down the channel on TopMetal2 and into the
# buffer under its inputs. The tail's stack drops 1 um under its spine,
# because the other tails leave over it at 0.8 um pitch.
foreach net {en tail_buf} column [list $en_x $tail_buf_x] drop {0 1.0} {
    lassign [spot bias.$net] x y
    lassign [spot buf.$net] bx by
    set y_stack [expr {$y - $drop}]
    land_stack $net bias.$net m5
    wire $net m5 $signal_width $x $y $column $y $column $y_stack
    stack $net $column $y_stack m5 m7
    wire $net m7 $tm2_width $column $y_stack $column $by $bx $by
    land_stack $net buf.$net m7
}
tag en m7 $en_x [expr {[spot_y bias.en] - 3.0}] $tm2_width

# supply trunks and the straps into the buffer on TopMetal1
wire vdd m7 $trunk_width $vdd_x [expr {$ty2 - $trunk_width / 2.0}] $vdd_x $trunk_bottom_vdd
lassign [spot bias.vdd] x y
land_stack vdd bias.vdd m7 power
wire vdd m7 4.0 $x $y $vdd_x $y
lassign [spot buf.vdd] x y
land_stack vdd buf.vdd m6 power
wire vdd m6 $strap_width $x $y $vdd_x $y
stack vdd $vdd_x $y m6 m7 power
tag vdd m7 $vdd_x [expr {$ty2 - $trunk_width / 2.0}] $trunk_width

wire vss m7 $trunk_width $vss_x [expr {$ty2 - $trunk_width / 2.0}] $vss_x $trunk_bottom_vss
lassign [spot bias.vss] x y
land_stack vss bias.vss m7 power
wire vss m7 4.0 $x $y $vss_x $y
lassign [spot buf.vss] x y
land_stack vss buf.vss m6 power
wire vss m6 $strap_width $x $y $vss_x $y
stack vss $vss_x $y m6 m7 power
tag vss m7 $vss_x [expr {$ty2 - $trunk_width / 2.0}] $trunk_width

# outputs, from the top plates of the buffer's output caps down to the
# bottom edge
foreach side {p n} {
    set net [net_of xbuffer out$side]
    lassign [spot buf.out$side] x y
    land_stack $net buf.out$side m7
    wire $net m7 $tm2_width $x $y $x [expr {$by1 + $tm2_width / 2.0}]
    tag $net m7 $x [expr {$by1 + $tm2_width / 2.0}] $tm2_width
}

# labels of the buffer's own pins that are ports or probed
foreach key {buf.drvp buf.drvn buf.trim0 buf.trim1 buf.trim2 buf.trim3
             buf.trim4 buf.trim5 buf.trim6 buf.trim7} {
    lassign [spot $key] x y
    tag [string range $key 4 end] m4 $x $y
}

# The HBT emitter nets that the benches probe keep their names only through
# labels in the top cell when a layout fault has the cell extracted flat.
foreach {name port} {xsplitter lo_e1 xsplitter lo_e2 xsplitter rf_e1 xsplitter rf_e2
                     xmixer quad_ep xmixer quad_en xmixer rf_ep xmixer rf_en} {
    lassign [label_at $name $port] x y
    tag ${name}_$port m4 $x $y 0.3
}

# spacing between the wires of different nets drawn here
set count [llength $shapes]
for {set i 0} {$i < $count} {incr i} {
    lassign [lindex $shapes $i] net layer x1 y1 x2 y2
    set space [lindex $spacing $layer]
    for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
        lassign [lindex $shapes $j] other other_layer u1 v1 u2 v2
        if {$other_layer != $layer || $other eq $net} {
            continue
        }
        set dx [expr {max($u1 - $x2, $x1 - $u2)}]
        set dy [expr {max($v1 - $y2, $y1 - $v2)}]
        if {$dx < $space && $dy < $space} {
            error "detector layout: $net and $other closer than $space um on metal$layer, at [lrange [lindex $shapes $i] 2 end] and [list $u1 $v1 $u2 $v2]"
        }
    }
}

select top cell
puts "detector: bounds [box values]"
save detector
gds write $gds_path
