# Drawing helpers shared by the cell scripts, which set via_half, stub_half,
# ring_width and the tracks dict before they draw

# netlist checks
proc match_roles {cell devices roles {optional {}}} {
    set found [dict create]
    foreach device $devices {
        set role ""
        dict for {name nodes} $roles {
            if {[dict get $device nodes] eq $nodes} {
                set role $name
            }
        }
        if {$role eq ""} {
            error "$cell layout: no place for a device on nodes [dict get $device nodes]"
        }
        if {[dict exists $found $role]} {
            error "$cell layout: two devices on the nodes of $role"
        }
        dict set found $role $device
    }
    foreach role [dict keys $roles] {
        if {![dict exists $found $role] && $role ni $optional} {
            error "$cell layout: the netlist has no $role"
        }
    }
    return $found
}

proc npn_count {cell role device} {
    if {[dict get $device model] ne "npn13g2"} {
        error "$cell layout: $role is [dict get $device model], not npn13G2"
    }
    set params [dict get $device params]
    if {![dict exists $params nx] || [dict get $params nx] != 1} {
        error "$cell layout: $role must be built from Nx = 1 instances"
    }
    return [dict get $device count]
}

# width and length in um of a device that is one instance of model
proc device_size {cell role device model} {
    if {[dict get $device model] ne $model || [dict get $device count] != 1} {
        error "$cell layout: $role must be one $model"
    }
    foreach key {w l} {
        if {![dict exists $device params $key]} {
            error "$cell layout: $role has no $key"
        }
    }
    return [list [expr {[dict get $device params w] * 1e6}] [expr {[dict get $device params l] * 1e6}]]
}

proc rppd_size {cell role device} {
    return [device_size $cell $role $device rppd]
}

# shapes on the 5 nm grid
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

proc cut {layer x y} {
    global via_half
    rect $layer [expr {$x - $via_half}] [expr {$y - $via_half}] [expr {$x + $via_half}] [expr {$y + $via_half}]
}

# The kit generator's tap-spacing estimate never ends for a MOS finger over
# 28 um both wide and long: it cuts w to 29 um, which is still too much, and
# tries again. Such a device is drawn without that check, which would only
# have warned.
proc bypass_long_mos_check {} {
    foreach model {sg13_hv_nmos sg13_hv_pmos} {
        if {[info commands sg13g2::${model}_kit_check] ne ""} {
            continue
        }
        rename sg13g2::${model}_check sg13g2::${model}_kit_check
        proc sg13g2::${model}_check {parameters} [string map [list MODEL $model] {
            set w [magic::spice2float [dict get $parameters w]]
            set l [magic::spice2float [dict get $parameters l]]
            if {min($w, $l) > 28} {
                return $parameters
            }
            return [sg13g2::MODEL_kit_check $parameters]
        }]
    }
}

# Starts from an empty cell, because load would reopen an old one. The kit
# cells are read as they are drawn, because the deck refuses Magic's own npn.
proc open_cell {name} {
    global env
    bypass_long_mos_check
    gds readonly true
    gds rescale false
    gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
    load $name -silent
    units microns
    box 0 0 0 0
}

# a via area of two by two cuts, pad_half from the centre
proc pad {layer x y} {
    global pad_half
    rect $layer [expr {$x - $pad_half}] [expr {$y - $pad_half}] [expr {$x + $pad_half}] [expr {$y + $pad_half}]
}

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
    global stub_half
    cut via2 $x $y
    rect m3 [expr {$x - $stub_half}] [expr {$y - 0.3}] [expr {$x + $stub_half}] [expr {$y + 0.3}]
}

# stub from a terminal to a track, with the vias at both ends; an emitter
# leaves on metal3, everything else on metal2
proc stub {terminal x y_from track} {
    global tracks stub_half
    set y_to [dict get $tracks $track]
    if {$terminal eq "e"} {
        cut via2 $x $y_from
        rect m3 [expr {$x - $stub_half}] $y_from [expr {$x + $stub_half}] $y_to
    } else {
        rect m2 [expr {$x - $stub_half}] $y_from [expr {$x + $stub_half}] $y_to
        via_landing $x $y_to
    }
    cut via3 $x $y_to
    land $track $x
}

# guard rings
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

# One rppd or rsil from Magic's generator, centred on x with its edge at y.
# The outline that Magic reports is the poly, and the generator puts metal2
# on each head, 0.37 um tall on an rppd and 0.29 um on an rsil, reaching
# 0.005 um inside that outline. Direction -1 hangs the resistor below y, +1
# stands it above. Returns the centres of the head nearer y and of the far
# head.
proc place_resistor {model name w l x y direction} {
    set head [dict get {rppd 0.37 rsil 0.29} $model]
    box [snap $x] [snap $y] [snap $x] [snap $y]
    magic::gencell sg13g2::$model $name w $w l $l nx 1 guard 0 bar 0
    select cell $name
    set bounds [box values]
    set width [expr {[lindex $bounds 2] - [lindex $bounds 0]}]
    set height [expr {[lindex $bounds 3] - [lindex $bounds 1]}]
    set bottom [expr {$direction < 0 ? $y - $height : $y}]
    move to [snap [expr {$x - $width / 2.0}]] [snap $bottom]
    select clear
    set inset [expr {0.005 + $head / 2.0}]
    set low [expr {$bottom + $inset}]
    set high [expr {$bottom + $height - $inset}]
    if {$direction < 0} {
        return [list $high $low]
    }
    return [list $low $high]
}

proc place_rppd {name w l x y direction} {
    place_resistor rppd $name $w $l $x $y $direction
}

# One cap_cmim from Magic's generator, centred on x and y. The cell's
# outline is its metal5 bottom plate, 0.6 um wider than the MIM on every
# side, and the metal6 over its top plate sits at the centre. Returns the
# outline as placed.
proc place_cmim {name side x y} {
    box [snap $x] [snap $y] [snap $x] [snap $y]
    magic::gencell sg13g2::cap_cmim $name w $side l $side nx 1 ny 1
    select cell $name
    set bounds [box values]
    set width [expr {[lindex $bounds 2] - [lindex $bounds 0]}]
    set height [expr {[lindex $bounds 3] - [lindex $bounds 1]}]
    move to [snap [expr {$x - $width / 2.0}]] [snap [expr {$y - $height / 2.0}]]
    set bounds [box values]
    select clear
    return $bounds
}

# side in um of a square cap_cmim
proc cmim_side {cell role device} {
    lassign [device_size $cell $role $device cap_cmim] width length
    if {abs($length - $width) > 1e-6} {
        error "$cell layout: $role must be square"
    }
    return $width
}

# devices of the cell, from the netlist that make names
proc cell_devices {name} {
    global env
    return [netlist::devices [netlist::read_subckt $env(FOG_NETLIST) $name]]
}

# metal2 stub from a terminal to its track in a channel, with the via2
# there
proc channel_stub {channel net x y_from} {
    global tracks stub_half
    set y_to [dict get $tracks $channel.$net]
    rect m2 [expr {$x - $stub_half}] $y_from [expr {$x + $stub_half}] $y_to
    cut via2 $x $y_to
    land $channel.$net $x
}

# kinds spread evenly along a row, item i of n at (i + 0.5) / n
proc interleave {counts} {
    set slots {}
    foreach {kind count} $counts {
        for {set index 0} {$index < $count} {incr index} {
            lappend slots [list [expr {($index + 0.5) / $count}] $kind $index]
        }
    }
    return [lmap slot [lsort -real -index 0 $slots] {lindex $slot 1}]
}

# closed tap ring with its contacts and metal1
proc tap_ring {diffusion contact x1 y1 x2 y2} {
    global ring_width
    frame $x1 $y1 $x2 $y2 $ring_width $diffusion
    frame [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}] 0.3 $contact
    frame [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}] 0.46 m1
}

# the cell's ports and instances by name, from the netlist that make names
proc read_cell {name} {
    global env cell_name ports instances
    set cell_name $name
    set cell [netlist::read_subckt $env(FOG_NETLIST) $name]
    set ports [dict get $cell ports]
    set instances [dict create]
    foreach instance [dict get $cell instances] {
        dict set instances [dict get $instance name] $instance
    }
}

proc instance {name} {
    global cell_name instances
    if {![dict exists $instances $name]} {
        error "$cell_name layout: the netlist has no $name"
    }
    return [dict get $instances $name]
}

# Size in um and nodes as drain gate source body. The netlist's w is the
# total width and the generator's is that of one finger.
proc mos {name} {
    global cell_name
    set instance [instance $name]
    set model [dict get $instance model]
    if {$model ni {sg13_hv_nmos sg13_hv_pmos}} {
        error "$cell_name layout: $name is $model, not a high-voltage MOS"
    }
    set params [dict get $instance params]
    lassign [device_size $cell_name $name [dict create model $model count 1 params $params] $model] w l
    set fingers [expr {[dict exists $params ng] ? int([dict get $params ng]) : 1}]
    set finger [snap [expr {$w / $fingers}]]
    if {abs($finger * $fingers - $w) > 0.01 * $w} {
        error "$cell_name layout: $name's width $w um does not split into $fingers fingers on the grid"
    }
    return [dict create model $model w $w finger $finger l $l nf $fingers nodes [dict get $instance nodes]]
}

# Row entry of a device or a dummy {dummy model width l}: model, total
# width, finger width, l, fingers, and the drain, gate and source nets.
proc entry {item} {
    global cell_name
    if {[lindex $item 0] eq "dummy"} {
        lassign $item - model finger l
        set rail [expr {$model eq "sg13_hv_pmos" ? "vdd" : "vss"}]
        return [dict create name "" model $model w $finger finger $finger l $l nf 1 nets [list $rail $rail $rail]]
    }
    set device [mos $item]
    lassign [dict get $device nodes] drain gate source body
    set expected_body [expr {[dict get $device model] eq "sg13_hv_pmos" ? "vdd" : "vss"}]
    if {$body ne $expected_body} {
        error "$cell_name layout: $item has its body on $body, not $expected_body"
    }
    return [dict create name $item model [dict get $device model] w [dict get $device w] finger [dict get $device finger] \
        l [dict get $device l] nf [dict get $device nf] nets [list $drain $gate $source]]
}
