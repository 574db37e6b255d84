# Magic layout of buffer, sized from netlist/buffer.spice
#
# The signal path is drawn as mirror images about x = 0: every device of the
# chain that starts at inp stands left of the line and its twin from inn
# stands right. The chain crosses names on the way (xm2p drives s2n), so the
# halves are found from the nets and not from the names. Shared devices sit
# on the line. Rows stack from the top down, each between a gate channel above
# and a source and drain channel below, as in bias. MOS rows are filled
# tallest fingers first, so that a row holds fingers of like height. A net
# of one half has its tracks in that half only, level with its twin's, and
# metal4 spines in a band along the line join the tracks of each net.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib netlist.tcl]
source [file join $root layout common.tcl]

set gds_path $env(FOG_GDS)
read_cell buffer

proc names {pattern} {
    global instances
    set found [lsort -dictionary [lsearch -all -inline -glob [dict keys $instances] $pattern]]
    if {![llength $found]} {
        error "buffer layout: the netlist has no $pattern"
    }
    return $found
}

# nets of a device, without the body
proc terminal_nets {name} {
    set instance [instance $name]
    set nodes [dict get $instance nodes]
    switch [dict get $instance model] {
        rppd - rsil - cap_cmim { return [lrange $nodes 0 1] }
        default { return [lrange $nodes 0 2] }
    }
}

# geometry in um
set track_half 0.2
set track_space 0.4
set via_half 0.15
set stub_half 0.15
set pad_half 0.36
set ring_width 0.6
# Neighbours in a row stand 2 um apart, so that their thick-oxide layers,
# 0.27 um past the diffusion, stay more than 0.86 um apart. Nearer ones are
# merged by Magic, which leaves slivers between tall devices that TGO.e and
# TGO.f refuse.
set device_gap 2.0
set group_gap 2.0
set ring_gap 1.2
set channel_margin 0.6
set spine_pitch 0.8
set spine_margin 3.0
set row_reach 45.0
# widest row of the trim DAC
set dac_width 340.0
set row_ratio 0.5
set resistor_pitch {rsil 1.5 rppd 3.0}
set resistor_margin 2.5
set longest_segment {rsil 100.0 rppd 40.0}

set wide {vss 1.2 vdd 1.2}
proc track_width {net} {
    global wide track_half
    return [expr {[dict exists $wide $net] ? [dict get $wide $net] : 2 * $track_half}]
}
proc spine_width {net} {
    global wide
    return [expr {[dict exists $wide $net] ? [dict get $wide $net] + 0.8 : 0.4}]
}

proc finger_pitch {l} {
    return [expr {$l + 0.38}]
}
proc mos_half {device} {
    return [expr {[dict get $device nf] * [finger_pitch [dict get $device l]] / 2.0 + 0.15}]
}

# model, w and l in um of a resistor
proc resistor_size {name} {
    set instance [instance $name]
    set model [dict get $instance model]
    if {$model ni {rsil rppd}} {
        error "buffer layout: $name is $model, not rsil or rppd"
    }
    return [list $model {*}[device_size buffer $name [dict create model $model count 1 params [dict get $instance params]] $model]]
}

# A resistor longer than its model's longest_segment is drawn as equal
# segments in series, which LVS merges back into one; the inner heads get
# nets of their own. Each joint adds the contact resistance of two heads to
# the extracted netlist.
proc segment_count {name} {
    global longest_segment
    lassign [resistor_size $name] model w l
    return [expr {int(ceil($l / [dict get $longest_segment $model] - 1e-9))}]
}

# Swap exchanges the resistor's two nets, and start 1 stands its first
# segment the other way up.
proc resistor {name swap start} {
    set instance [instance $name]
    lassign [resistor_size $name] model w l
    lassign [dict get $instance nodes] first second body
    if {$body ne "vss"} {
        error "buffer layout: $name must have its body on vss"
    }
    if {$swap} {
        lassign [list $second $first] first second
    }
    set count [segment_count $name]
    set nodes [list $first]
    for {set index 1} {$index < $count} {incr index} {
        lappend nodes $name.$index
    }
    lappend nodes $second
    set segments {}
    for {set index 0} {$index < $count} {incr index} {
        set near [lindex $nodes $index]
        set far [lindex $nodes $index+1]
        set flipped [expr {($index + $start) % 2}]
        set top [expr {$flipped ? $far : $near}]
        set bottom [expr {$flipped ? $near : $far}]
        lappend segments [dict create top $top bottom $bottom]
    }
    return [dict create name $name model $model w $w l [snap [expr {$l / $count}]] segments $segments]
}

# A net on two resistor heads and nothing else is joined in the row.
set terminal_count [dict create]
foreach name [dict keys $instances] {
    foreach net [terminal_nets $name] {
        dict incr terminal_count $net
    }
}
proc joinable {net} {
    global terminal_count ports
    return [expr {[dict get $terminal_count $net] == 2 && $net ni $ports}]
}

# Resistors in series follow one another in a group, each turned so that
# the net it shares with the one before is at the same end.
proc chain_orientation {names} {
    set result {}
    set end_net ""
    set end_side ""
    foreach name $names {
        lassign [terminal_nets $name] first second
        set swap 0
        set start 0
        if {$end_net ne "" && $end_net in [list $first $second] && [joinable $end_net]} {
            set swap [expr {$second eq $end_net}]
            set start [expr {$end_side eq "top" ? 0 : 1}]
        }
        set end_net [expr {$swap ? $first : $second}]
        set end_side [expr {([segment_count $name] - 1 + $start) % 2 ? "top" : "bottom"}]
        lappend result [list $swap $start]
    }
    return $result
}

proc capacitor {name} {
    set instance [instance $name]
    lassign [dict get $instance nodes] top bottom
    set side [cmim_side buffer $name [dict create model cap_cmim count 1 params [dict get $instance params]]]
    return [dict create name $name top $top bottom $bottom size $side]
}

# Each row is a centre group on the line and pairs placed outwards from
# it, the left device of a pair on the inp side.
set rows {}
proc mos_row {name centre pairs} {
    global rows
    set rail [expr {[string match pmos* $name] ? "vdd" : "vss"}]
    lappend rows [dict create name $name kind mos rail $rail centre $centre pairs $pairs]
}

# Twins are named alike but for p and n, as xm1p and xm1n or xr3p_2 and
# xr3n_2, and have one model and size.
proc twin_name {name} {
    if {[regexp {^(.*[^_])([pn])((?:_[0-9]+)*)$} $name -> stem letter tail]} {
        return $stem[string map {p n n p} $letter]$tail
    }
    return ""
}
set pair_of [dict create]
foreach name [dict keys $instances] {
    set other [twin_name $name]
    if {$other ne "" && [dict exists $instances $other]} {
        set this [instance $name]
        set that [instance $other]
        if {[dict get $this model] eq [dict get $that model] && [dict get $this params] eq [dict get $that params]} {
            dict set pair_of $name $other
        }
    }
}

# The left device of each pair is found from inp outwards: a pair whose
# device meets a net already on one side puts that device on that side.
set left_nets [dict create inp 1]
set right_nets [dict create inn 1]
set left_devices [dict create]
set changed 1
while {$changed} {
    set changed 0
    dict for {name other} $pair_of {
        if {[dict exists $left_devices $name] || [dict exists $left_devices $other]} {
            continue
        }
        set lead ""
        foreach a [terminal_nets $name] b [terminal_nets $other] {
            if {$a eq $b} {
                continue
            }
            if {[dict exists $left_nets $a] || [dict exists $right_nets $b]} {
                set lead $name
            } elseif {[dict exists $left_nets $b] || [dict exists $right_nets $a]} {
                set lead $other
            }
        }
        if {$lead eq ""} {
            continue
        }
        set follow [dict get $pair_of $lead]
        dict set left_devices $lead 1
        foreach a [terminal_nets $lead] b [terminal_nets $follow] {
            if {$a ne $b} {
                dict set left_nets $a 1
                dict set right_nets $b 1
            }
        }
        set changed 1
    }
}
proc left_pairs {names} {
    global pair_of left_devices
    set result {}
    foreach name $names {
        if {[dict exists $left_devices $name]} {
            lappend result [list $name [dict get $pair_of $name]]
        } elseif {[dict exists $pair_of $name] && ![dict exists $left_devices [dict get $pair_of $name]]} {
            error "buffer layout: $name and [dict get $pair_of $name] meet no net of the signal path"
        }
    }
    return $result
}
proc unpaired {names} {
    global pair_of
    set result {}
    foreach name $names {
        if {![dict exists $pair_of $name]} {
            lappend result $name
        }
    }
    return $result
}

# devices by kind, in netlist order
set kinds [dict create sg13_hv_pmos {} sg13_hv_nmos {} rsil {} rppd {} cap_cmim {}]
foreach name [dict keys $instances] {
    set model [dict get [instance $name] model]
    if {![dict exists $kinds $model]} {
        error "buffer layout: $name is $model, which this layout does not draw"
    }
    dict lappend kinds $model $name
}
set reference xtn
set units [concat [names xu*] [names xv*]]
set switches [concat [names xb*] [names xh*] xts xtoff]
foreach name [concat $switches $reference] {
    instance $name
}
set signal {}
set shared {}
foreach name [dict get $kinds sg13_hv_nmos] {
    if {$name in $units || $name in $switches || $name eq $reference} {
        continue
    }
    if {[dict exists $pair_of $name]} {
        lappend signal $name
    } else {
        lappend shared $name
    }
}

# Pairs fill rows tallest fingers first, up to row_reach a side. A row also
# ends where the fingers fall under row_ratio of its tallest, because every
# device hangs from the row's top and a short one leaves the rest empty.
# Each shared device joins the row of the shortest fingers that still holds
# its own.
proc fill_rows {prefix centre pairs} {
    global row_reach row_ratio device_gap
    set sorted [lsort -real -decreasing -index 0 [lmap pair $pairs {
        list [dict get [entry [lindex $pair 0]] finger] $pair
    }]]
    set groups {}
    set group {}
    set width 0.0
    set tallest 0.0
    foreach item $sorted {
        lassign $item finger pair
        set half [expr {2 * [mos_half [entry [lindex $pair 0]]] + $device_gap}]
        if {[llength $group] && ($width + $half > $row_reach || $finger < $row_ratio * $tallest)} {
            lappend groups [list $tallest $group]
            set group {}
            set width 0.0
        }
        if {![llength $group]} {
            set tallest $finger
        }
        lappend group $pair
        set width [expr {$width + $half}]
    }
    if {[llength $group]} {
        lappend groups [list $tallest $group]
    }
    if {![llength $groups]} {
        lappend groups [list 0.0 {}]
    }
    set members [lrepeat [llength $groups] {}]
    foreach name $centre {
        set finger [dict get [entry $name] finger]
        set chosen 0
        set index 0
        foreach item $groups {
            if {[lindex $item 0] >= $finger} {
                set chosen $index
            }
            incr index
        }
        lset members $chosen [concat [lindex $members $chosen] [list $name]]
    }
    set index 0
    foreach item $groups centre_names $members {
        mos_row $prefix$index $centre_names [lindex $item 1]
        incr index
    }
}

set pmos [dict get $kinds sg13_hv_pmos]
fill_rows pmos [unpaired $pmos] [left_pairs $pmos]
if {![llength [left_pairs $signal]]} {
    error "buffer layout: the netlist has no NMOS pairs"
}
fill_rows signal $shared [left_pairs $signal]

# one row for each resistor model
foreach model {rsil rppd} {
    set names [dict get $kinds $model]
    if {[llength $names]} {
        lappend rows [dict create name $model kind resistors model $model centre [unpaired $names] pairs [left_pairs $names]]
    }
}
set caps [dict get $kinds cap_cmim]
if {![llength $caps]} {
    error "buffer layout: the netlist has no capacitors"
}
if {[llength [unpaired $caps]]} {
    error "buffer layout: capacitor [lindex [unpaired $caps] 0] has no twin"
}
lappend rows [dict create name caps kind caps centre {} pairs [left_pairs $caps]]
mos_row switches $switches {}

# Trim DAC: the reference in the middle and the units out from it, the
# widest nearest, alternately right and left.
set unit [mos [lindex $units 0]]
foreach name $units {
    set device [mos $name]
    foreach key {model l} {
        if {[dict get $device $key] ne [dict get $unit $key]} {
            error "buffer layout: trim unit $name differs from [lindex $units 0] in $key"
        }
    }
    lassign [dict get $device nodes] drain gate source body
    if {$gate ne [lindex [dict get [mos $reference] nodes] 0] || $source ne "vss"} {
        error "buffer layout: trim unit $name must have its gate on the reference and its source on vss"
    }
}
set by_width [lsort -real -decreasing -index 0 [lmap name $units {list [dict get [mos $name] w] $name}]]
set left_units {}
set right_units {}
foreach item $by_width {
    if {[llength $right_units] <= [llength $left_units]} {
        lappend right_units [lindex $item 1]
    } else {
        set left_units [linsert $left_units 0 [lindex $item 1]]
    }
}
# Kit rule LU.b keeps the fingers short (the design table's
# trim_finger_max_um), so the DAC folds into rows no wider than dac_width,
# in that order.
set dac_rows {}
set dac_names {}
set width 0.0
foreach name [concat $left_units $reference $right_units] {
    set span [expr {2 * [mos_half [entry $name]]}]
    if {[llength $dac_names] && $width + $device_gap + $span > $dac_width} {
        lappend dac_rows $dac_names
        set dac_names {}
    }
    set width [expr {[llength $dac_names] ? $width + $device_gap + $span : $span}]
    lappend dac_names $name
}
lappend dac_rows $dac_names
set dac_index 0
foreach names $dac_rows {
    mos_row dac$dac_index $names {}
    incr dac_index
}

# every device of the netlist in exactly one row
set placed {}
foreach row $rows {
    foreach item [concat [dict get $row centre] {*}[dict get $row pairs]] {
        instance $item
        if {$item in $placed} {
            error "buffer layout: $item is placed twice"
        }
        lappend placed $item
    }
}
foreach name [dict keys $instances] {
    if {$name ni $placed} {
        error "buffer layout: the rows have no place for $name"
    }
}

# x of every device of a row: the centre group across the line, then each
# pair at mirrored places
proc place_mos_row {row} {
    global device_gap group_gap
    set centre [lmap item [dict get $row centre] {entry $item}]
    set width [expr {([llength $centre] - 1) * $device_gap}]
    foreach device $centre {
        set width [expr {$width + 2 * [mos_half $device]}]
    }
    set entries {}
    set x [expr {-$width / 2.0}]
    foreach device $centre {
        set half [mos_half $device]
        dict set device x [expr {$x + $half}]
        dict set device side c
        dict set device mirrored 0
        lappend entries $device
        set x [expr {$x + 2 * $half + $device_gap}]
    }
    set edge [expr {[llength $centre] ? $width / 2.0 + $group_gap - $device_gap : $group_gap / 2.0 - $device_gap}]
    foreach pair [dict get $row pairs] {
        lassign $pair left_name right_name
        set left [entry $left_name]
        set right [entry $right_name]
        foreach key {model finger l nf} {
            if {[dict get $left $key] ne [dict get $right $key]} {
                error "buffer layout: $left_name and $right_name differ in $key"
            }
        }
        set half [mos_half $left]
        set x [expr {$edge + $device_gap + $half}]
        lappend entries [dict replace $left x [expr {-$x}] side l mirrored 0]
        lappend entries [dict replace $right x $x side r mirrored 1]
        set edge [expr {$x + $half}]
    }
    return $entries
}

proc place_resistor_row {row} {
    global resistor_pitch group_gap
    set pitch [dict get $resistor_pitch [dict get $row model]]
    set names [dict get $row centre]
    set centre [lmap name $names orientation [chain_orientation $names] {resistor $name {*}$orientation}]
    set count 0
    foreach item $centre {
        incr count [llength [dict get $item segments]]
    }
    set entries {}
    set x [expr {-($count - 1) * $pitch / 2.0}]
    foreach item $centre {
        set places {}
        foreach segment [dict get $item segments] {
            lappend places $x
            set x [expr {$x + $pitch}]
        }
        lappend entries [dict replace $item places $places side c]
    }
    set edge [expr {$count ? ($count - 1) * $pitch / 2.0 + $group_gap : $group_gap / 2.0}]
    set pairs [dict get $row pairs]
    foreach pair $pairs orientation [chain_orientation [lmap pair $pairs {lindex $pair 0}]] {
        lassign $pair left_name right_name
        set left [resistor $left_name {*}$orientation]
        set right [resistor $right_name {*}$orientation]
        if {[dict get $left model] ne [dict get $right model] || [dict get $left w] != [dict get $right w]
                || [dict get $left l] != [dict get $right l]} {
            error "buffer layout: $left_name and $right_name differ"
        }
        set places {}
        foreach segment [dict get $left segments] {
            set x [expr {$edge + $pitch / 2.0}]
            lappend places $x
            set edge [expr {$edge + $pitch}]
        }
        lappend entries [dict replace $left places [lmap x $places {expr {-$x}}] side l]
        lappend entries [dict replace $right places $places side r]
    }
    return $entries
}

proc place_cap_row {row} {
    set entries {}
    foreach pair [dict get $row pairs] {
        lassign $pair left_name right_name
        set left [capacitor $left_name]
        set right [capacitor $right_name]
        if {[dict get $left size] != [dict get $right size]} {
            error "buffer layout: $left_name and $right_name differ"
        }
        lappend entries [dict replace $left side l]
        lappend entries [dict replace $right side r]
    }
    return $entries
}

proc row_named {name} {
    global rows
    foreach row $rows {
        if {[dict get $row name] eq $name} {
            return $row
        }
    }
    error "buffer layout: no row $name"
}

set entries [dict create]
foreach row $rows {
    set name [dict get $row name]
    switch [dict get $row kind] {
        mos { dict set entries $name [place_mos_row $row] }
        resistors { dict set entries $name [place_resistor_row $row] }
        caps { dict set entries $name [place_cap_row $row] }
    }
}

# heads that meet in a row
set heads [dict create]
foreach row $rows {
    if {[dict get $row kind] ne "resistors"} {
        continue
    }
    set name [dict get $row name]
    foreach item [dict get $entries $name] {
        foreach segment [dict get $item segments] x [dict get $item places] {
            foreach end {top bottom} {
                dict lappend heads [dict get $segment $end] [list $x $end [dict get $item l] $name]
            }
        }
    }
}
set joined [dict create]
dict for {net places} $heads {
    if {[string first . $net] < 0 && ![joinable $net]} {
        continue
    }
    lassign $places first second
    lassign $first x1 end1 length1 row1
    lassign $second x2 end2 length2 row2
    if {[llength $places] == 2 && $row1 eq $row2 && $end1 eq $end2 && ($end1 eq "top" || $length1 == $length2)
            && abs(abs($x1 - $x2) - [dict get $resistor_pitch [dict get [row_named $row1] model]]) < 1e-6} {
        dict set joined $net $places
    } elseif {[string first . $net] >= 0} {
        error "buffer layout: the segments of $net are not side by side"
    }
}

# channels: the nets of each, with the half that each net belongs to
set channels [dict create]
set channel_order {}
set net_sides [dict create]
proc channel_net {channel net side} {
    global channels net_sides
    if {![dict exists $channels $channel] || $net ni [dict get $channels $channel]} {
        dict lappend channels $channel $net
    }
    if {![dict exists $net_sides $net] || $side ni [dict get $net_sides $net]} {
        dict lappend net_sides $net $side
    }
}
foreach row $rows {
    set name [dict get $row name]
    switch [dict get $row kind] {
        mos {
            lappend channel_order ${name}_gate $name ${name}_side
            dict set channels ${name}_gate {}
            dict set channels ${name}_side {}
            foreach device [dict get $entries $name] {
                lassign [dict get $device nets] drain gate source
                channel_net ${name}_gate $gate [dict get $device side]
                channel_net ${name}_side $drain [dict get $device side]
                channel_net ${name}_side $source [dict get $device side]
            }
            channel_net ${name}_side [dict get $row rail] c
        }
        resistors {
            lappend channel_order ${name}_top $name ${name}_bottom
            dict set channels ${name}_top {}
            dict set channels ${name}_bottom {}
            foreach item [dict get $entries $name] {
                foreach segment [dict get $item segments] {
                    foreach end {top bottom} {
                        set net [dict get $segment $end]
                        if {![dict exists $joined $net]} {
                            channel_net ${name}_$end $net [dict get $item side]
                        }
                    }
                }
            }
        }
        caps {
            lappend channel_order caps_top $name
            dict set channels caps_top {}
            foreach item [dict get $entries $name] {
                foreach plate {top bottom} {
                    channel_net caps_top [dict get $item $plate] [dict get $item side]
                }
            }
        }
    }
}

# A net is of one half when every terminal on it is; its twin is the net
# at the same terminal of the mirrored device.
proc half_of {net} {
    global net_sides
    set sides [dict get $net_sides $net]
    return [expr {[llength $sides] == 1 && $sides ne "c" ? $sides : "c"}]
}
set twin [dict create]
proc pair_nets {left right} {
    global twin net_sides
    foreach a $left b $right {
        if {[dict exists $net_sides $a] && [half_of $a] eq "l"} {
            if {[dict exists $twin $a] && [dict get $twin $a] ne $b} {
                error "buffer layout: $a has twins [dict get $twin $a] and $b"
            }
            if {[half_of $b] ne "r"} {
                error "buffer layout: $a is of the left half but its twin $b is not of the right"
            }
            dict set twin $a $b
        }
    }
}
proc terminals {item} {
    if {[dict exists $item nets]} {
        return [dict get $item nets]
    }
    if {[dict exists $item size]} {
        return [list [dict get $item top] [dict get $item bottom]]
    }
    return [concat {*}[lmap segment [dict get $item segments] {dict values $segment}]]
}
foreach row $rows {
    set sided {}
    foreach item [dict get $entries [dict get $row name]] {
        if {[dict get $item side] ne "c"} {
            lappend sided $item
        }
    }
    foreach {left right} $sided {
        pair_nets [terminals $left] [terminals $right]
    }
}
set left_of [dict create]
dict for {left right} $twin {
    dict set left_of $right $left
}
dict for {net sides} $net_sides {
    if {([half_of $net] eq "l" && ![dict exists $twin $net]) || ([half_of $net] eq "r" && ![dict exists $left_of $net])} {
        error "buffer layout: $net of one half has no twin in the other"
    }
}

# track levels of a channel: a net of the left half shares its level with
# its twin, each in its own half
proc levels {channel} {
    global channels left_of twin
    set result {}
    foreach net [dict get $channels $channel] {
        switch [half_of $net] {
            c { set level [list $net] }
            l { set level [list $net [dict get $twin $net]] }
            r { set level [list [dict get $left_of $net] $net] }
        }
        if {$level ni $result} {
            lappend result $level
        }
    }
    return $result
}

# Spines for every net with tracks in two channels or more, and for every
# port. They run in a band along the centre line, over the devices: each
# half of the band holds the shared nets nearest the line, then the nets of
# its own half, and the right half is the mirror of the left.
set channel_count [dict create]
dict for {channel nets} $channels {
    foreach net $nets {
        dict lappend channel_count $net $channel
    }
}
foreach port $ports {
    if {![dict exists $channel_count $port]} {
        error "buffer layout: port $port is on no device"
    }
}
set shared_spines {}
set own_spines {}
foreach net [lsort [dict keys $channel_count]] {
    if {[half_of $net] eq "r" || [string first . $net] >= 0} {
        continue
    }
    set spread [llength [dict get $channel_count $net]]
    set named [expr {$net in $ports}]
    if {[half_of $net] eq "l"} {
        set other [dict get $twin $net]
        set spread [expr {max($spread, [llength [dict get $channel_count $other]])}]
        set named [expr {$named || $other in $ports}]
    }
    if {$spread > 1 || $named} {
        if {[half_of $net] eq "l"} {
            lappend own_spines $net
        } else {
            lappend shared_spines $net
        }
    }
}
set band [concat $shared_spines $own_spines]

set spine_x [dict create]
set x [expr {-$spine_pitch / 2.0}]
foreach net $band {
    set x [expr {$x - [spine_width $net] / 2.0}]
    if {[half_of $net] eq "l"} {
        dict set spine_x $net [list $x]
        dict set spine_x [dict get $twin $net] [list [expr {-$x}]]
    } else {
        dict set spine_x $net [list $x [expr {-$x}]]
    }
    set x [expr {$x - [spine_width $net] / 2.0 - $spine_pitch + 0.4}]
}
set band_half [expr {-$x}]

# The capacitors' metal4 would cross the band, so they stand beyond it.
set placed_caps {}
set edge [expr {$band_half + $spine_margin}]
foreach {left right} [dict get $entries caps] {
    set plate [expr {[dict get $left size] + 1.2}]
    set x [expr {$edge + $plate / 2.0}]
    lappend placed_caps [dict replace $left x [expr {-$x}]] [dict replace $right x $x]
    set edge [expr {$edge + $plate + $spine_margin}]
}
dict set entries caps $placed_caps

# vertical plan from the top down
proc row_height {name} {
    global entries ring_gap ring_width resistor_margin
    set list [dict get $entries $name]
    set kind [dict get [row_named $name] kind]
    if {$kind eq "resistors"} {
        set longest [tcl::mathfunc::max {*}[lmap item $list {dict get $item l}]]
        return [expr {2 * $resistor_margin + $longest}]
    }
    if {$kind eq "caps"} {
        return [expr {2.0 + [tcl::mathfunc::max {*}[lmap item $list {dict get $item size}]] + 1.2 + 1.0}]
    }
    set tallest [tcl::mathfunc::max {*}[lmap device $list {dict get $device finger}]]
    return [expr {2 * ($ring_gap + $ring_width + 0.8) + $tallest}]
}

set y 0.0
set tracks [dict create]
set row_tops [dict create]
set row_bottoms [dict create]
foreach part $channel_order {
    if {[dict exists $channels $part]} {
        set y [expr {$y - $channel_margin}]
        foreach level [levels $part] {
            set half [expr {max([track_width [lindex $level 0]], [track_width [lindex $level end]]) / 2.0}]
            set y [expr {$y - $half}]
            foreach net $level {
                dict set tracks $part.$net $y
            }
            set y [expr {$y - $half - $track_space}]
        }
        set y [expr {$y - $channel_margin + $track_space}]
        continue
    }
    dict set row_tops $part $y
    set y [expr {$y - [row_height $part]}]
    dict set row_bottoms $part $y
}

open_cell buffer

# One MOS row: devices hang from a common top, gates go up and sources and
# drains down, and a tap ring closes around the row. Columns between
# fingers alternate drain and source, drain first from the left; a
# right-hand twin with an odd finger count starts with its source instead,
# so that its wiring mirrors the left one's.
proc draw_mos_row {row devices} {
    global row_tops row_bottoms ring_gap ring_width
    set top [expr {[dict get $row_tops $row] - $ring_gap - $ring_width - 0.8}]
    set index 0
    set low_x {}
    set high_x {}
    foreach device $devices {
        set x [dict get $device x]
        set finger [dict get $device finger]
        set l [dict get $device l]
        set nf [dict get $device nf]
        lassign [dict get $device nets] drain gate source
        if {[dict get $device mirrored] && $nf % 2} {
            lassign [list $source $drain] drain source
        }

        # The generator's cell is centred on its origin, with the gate
        # contacts just above W/2 and the metal2 strips of the sources and
        # drains reaching to just below -W/2. The PMOS cell sits 0.05 um
        # higher for its well, so the stubs start well inside the strips.
        set origin_y [expr {$top - $finger / 2.0 - 0.3}]
        set cell_name ${row}_$index
        box [snap $x] [snap $origin_y] [snap $x] [snap $origin_y]
        magic::gencell sg13g2::[dict get $device model] $cell_name w $finger l $l nf $nf m 1 guard 0 topc 1 botc 0
        select cell $cell_name
        set bounds [box values]
        set width [expr {[lindex $bounds 2] - [lindex $bounds 0]}]
        set height [expr {[lindex $bounds 3] - [lindex $bounds 1]}]
        move to [snap [expr {$x - $width / 2.0}]] [snap [expr {$origin_y - $height / 2.0}]]
        select clear

        set pitch [finger_pitch $l]
        set first [expr {$x - $nf * $pitch / 2.0}]
        set strip_end [expr {$origin_y - $finger / 2.0 + 0.3}]
        for {set column 0} {$column <= $nf} {incr column} {
            set net [expr {$column % 2 ? $source : $drain}]
            channel_stub ${row}_side $net [expr {$first + $column * $pitch}] $strip_end
        }
        for {set column 0} {$column < $nf} {incr column} {
            channel_stub ${row}_gate $gate [expr {$first + ($column + 0.5) * $pitch}] [expr {$origin_y + $finger / 2.0 + 0.125}]
        }
        set half [mos_half $device]
        lappend low_x [expr {$x - $half}]
        lappend high_x [expr {$x + $half}]
        incr index
    }

    # tap ring, even about the line and tied to the rail at both ends
    set left [expr {[tcl::mathfunc::min {*}$low_x] - $ring_gap - $ring_width}]
    set right [expr {[tcl::mathfunc::max {*}$high_x] + $ring_gap + $ring_width}]
    set outer [expr {max(-$left, $right)}]
    set left [expr {-$outer}]
    set right $outer
    set ring_top [dict get $row_tops $row]
    set ring_bottom [dict get $row_bottoms $row]
    if {[dict get [row_named $row] rail] eq "vdd"} {
        rect nwell [expr {$left - 0.5}] [expr {$ring_bottom - 0.5}] [expr {$right + 0.5}] [expr {$ring_top + 0.5}]
        tap_ring nsd nsc $left $ring_bottom $right $ring_top
        set rail vdd
    } else {
        tap_ring psd psc $left $ring_bottom $right $ring_top
        set rail vss
    }
    foreach tie_x [list [expr {$left + $ring_width / 2.0}] [expr {$right - $ring_width / 2.0}]] {
        cut via1 $tie_x [expr {$ring_bottom + $ring_width / 2.0}]
        channel_stub ${row}_side $rail $tie_x [expr {$ring_bottom + $ring_width / 2.0}]
    }
}

foreach row $rows {
    if {[dict get $row kind] eq "mos"} {
        set name [dict get $row name]
        draw_mos_row $name [dict get $entries $name]
    }
}

# resistor rows, each hanging from its top; a net between two
# neighbouring heads is a metal2 bar, labelled when the netlist names it
set head_places [dict create]
foreach row $rows {
    if {[dict get $row kind] ne "resistors"} {
        continue
    }
    set row_name [dict get $row name]
    set resistor_top [expr {[dict get $row_tops $row_name] - $resistor_margin}]
    foreach item [dict get $entries $row_name] {
        set name [dict get $item name]
        set index 0
        foreach segment [dict get $item segments] x [dict get $item places] {
            lassign [place_resistor [dict get $item model] ${name}_[incr index] [dict get $item w] [dict get $item l] \
                $x $resistor_top -1] top_head bottom_head
            foreach end {top bottom} y [list $top_head $bottom_head] {
                set net [dict get $segment $end]
                if {[dict exists $joined $net]} {
                    dict lappend head_places $net [list $x $y]
                } else {
                    channel_stub ${row_name}_$end $net $x $y
                }
            }
        }
    }
}
dict for {net places} $head_places {
    lassign $places first second
    lassign $first x1 y
    set x2 [lindex $second 0]
    rect m2 $x1 [expr {$y - 0.185}] $x2 [expr {$y + 0.185}]
    if {[string first . $net] < 0} {
        pin $net m2 [expr {($x1 + $x2) / 2.0 - 0.2}] [expr {$y - 0.185}] [expr {($x1 + $x2) / 2.0 + 0.2}] [expr {$y + 0.185}]
    }
}

# Capacitors under the resistors. The bottom plate rises on a metal5 tab
# to its track, and the top plate's metal6 rises past the plate to a via5
# over its own track; the right one is drawn as the mirror of the left.
set plate_top [expr {[dict get $row_tops caps] - 2.0}]
foreach capacitor [dict get $entries caps] {
    set name [dict get $capacitor name]
    set top_net [dict get $capacitor top]
    set bottom_net [dict get $capacitor bottom]
    set centre_x [dict get $capacitor x]
    set plate [expr {[dict get $capacitor size] + 1.2}]
    set sense [expr {$centre_x < 0 ? 1 : -1}]
    set centre_y [expr {$plate_top - $plate / 2.0}]
    set outline [place_cmim $name [dict get $capacitor size] $centre_x $centre_y]
    if {abs([lindex $outline 2] - [lindex $outline 0] - $plate) > 0.02} {
        error "buffer layout: $name came out [expr {[lindex $outline 2] - [lindex $outline 0]}] um wide, not $plate"
    }

    set line_y [dict get $tracks caps_top.$top_net]
    set bottom_y [dict get $tracks caps_top.$bottom_net]
    set top_x [snap [expr {$centre_x - $sense * $plate / 4.0}]]
    set tab_x [snap [expr {$centre_x + $sense * $plate / 4.0}]]
    rect m6 [expr {$top_x - 0.82}] $centre_y [expr {$top_x + 0.82}] [expr {$line_y + 0.82}]
    rect via5 [expr {$top_x - 0.31}] [expr {$line_y - 0.31}] [expr {$top_x + 0.31}] [expr {$line_y + 0.31}]
    rect m5 [expr {$top_x - $sense * 0.5}] [expr {$line_y - 0.5}] [expr {$top_x + $sense * 1.36}] [expr {$line_y + 0.5}]
    pad via4 [expr {$top_x + $sense * 1.0}] $line_y
    rect m4 [expr {$top_x - $sense * 0.36}] [expr {$line_y - 0.36}] [expr {$top_x + $sense * 1.36}] [expr {$line_y + 0.36}]
    pad via3 $top_x $line_y
    land caps_top.$top_net $top_x

    rect m5 [expr {$tab_x - 0.5}] [expr {$plate_top - 0.1}] [expr {$tab_x + 0.5}] [expr {$bottom_y + 0.5}]
    pad via4 $tab_x $bottom_y
    rect m4 [expr {$tab_x - $sense * 1.36}] [expr {$bottom_y - 0.36}] [expr {$tab_x + $sense * 0.36}] [expr {$bottom_y + 0.36}]
    pad via3 [expr {$tab_x - $sense * 1.0}] $bottom_y
    land caps_top.$bottom_net [expr {$tab_x - $sense * 1.0}]
}

# each track reaches out to its spines
dict for {track span} $reach {
    lassign [split $track .] channel net
    lassign $span low high
    set y [dict get $tracks $track]
    set half [expr {[track_width $net] / 2.0}]
    if {[dict exists $spine_x $net]} {
        set spine_half [expr {[spine_width $net] / 2.0}]
        foreach spine [dict get $spine_x $net] {
            set low [expr {min($low, $spine - $spine_half + 0.3)}]
            set high [expr {max($high, $spine + $spine_half - 0.3)}]
            if {$half > $track_half} {
                rect via3 [expr {$spine - $spine_half + 0.1}] [expr {$y - $half + 0.1}] [expr {$spine + $spine_half - 0.1}] [expr {$y + $half - 0.1}]
            } else {
                cut via3 $spine $y
            }
        }
    }
    rect m3 [expr {$low - 0.3}] [expr {$y - $half}] [expr {$high + 0.3}] [expr {$y + $half}]
}

# Spines, each labelled at its top track. A net with no spine is labelled
# on its track.
dict for {net places} $spine_x {
    set ys [lmap channel [dict get $channel_count $net] {dict get $tracks $channel.$net}]
    set low [tcl::mathfunc::min {*}$ys]
    set high [tcl::mathfunc::max {*}$ys]
    set half [expr {[spine_width $net] / 2.0}]
    set end [expr {max([track_width $net] / 2.0, 0.36)}]
    foreach x $places {
        rect m4 [expr {$x - $half}] [expr {$low - $end}] [expr {$x + $half}] [expr {$high + $end}]
    }
    set x [lindex $places 0]
    pin $net m4 [expr {$x - $half}] [expr {$high - 0.36}] [expr {$x + $half}] [expr {$high + 0.36}]
}
dict for {net channel_list} $channel_count {
    if {[dict exists $spine_x $net]} {
        continue
    }
    set track [lindex $channel_list 0].$net
    lassign [dict get $reach $track] low high
    set y [dict get $tracks $track]
    set x [expr {($low + $high) / 2.0}]
    pin $net m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

select top cell
puts "buffer: [llength $rows] rows, [llength $units] trim units, [llength $band] spines a side, bounds [box values]"
save buffer
gds write $gds_path
