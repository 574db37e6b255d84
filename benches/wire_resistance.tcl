# Stand-in for the wire resistance that Magic leaves out next to an npn13G2.
# Every HBT collector and emitter gets a series resistor in a copy of the
# schematic, and each cell's bench is run on it at every corner.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib netlist.tcl]

# 200 squares of 0.4 um metal4 at its worst-case 103 mohm/sq, longer than
# any track of either cell (the widest cell is about 74 um across)
set ohms 20.6
set cells {mixer_core splitter}
set benches {mixer_core mixer_core splitter splitter splitter splitter_band}

set study [file join $root build wire_resistance]
file delete -force $study
file mkdir $study
foreach folder {signoff benches netlist lib spec} {
    file copy [file join $root $folder] $study
}

foreach cell_name $cells {
    set path [file join $root netlist $cell_name.spice]
    set cell [netlist::read_subckt $path $cell_name]
    set lines [list "* $cell_name with [format %g $ohms] ohm in every HBT collector and emitter (wire_resistance.tcl)"]
    lappend lines ".subckt $cell_name [join [dict get $cell ports]]"
    foreach instance [dict get $cell instances] {
        set name [dict get $instance name]
        set nodes [dict get $instance nodes]
        set params [lmap {key value} [dict get $instance params] {set _ $key=$value}]
        if {[dict get $instance model] eq "npn13g2"} {
            lassign $nodes collector base emitter substrate
            lappend lines "rc_$name $collector ${name}_c $ohms"
            lappend lines "re_$name $emitter ${name}_e $ohms"
            set nodes [list ${name}_c $base ${name}_e $substrate]
        }
        lappend lines "$name [join $nodes] [dict get $instance model] [join $params]"
    }
    lappend lines ".ends $cell_name"
    set handle [open [file join $study netlist $cell_name.spice] w]
    puts $handle [join $lines \n]
    close $handle
}

# the schematic as drawn, then with the wire resistors
set failed 0
foreach {cell_name bench} $benches {
    foreach {label folder} [list "as drawn" $root "[format %g $ohms] ohm" $study] {
        cd $folder
        set status [catch {exec signoff sim signoff/detector.toml $bench --schematic 2>@1} output]
        set rows [regexp -all -inline -line {^row .*$} $output]
        if {$status || ![llength $rows]} {
            puts "wire_resistance: $bench of $cell_name with wires $label failed\n$output"
            set failed 1
            continue
        }
        puts "$bench ($cell_name), wires $label:"
        foreach row $rows {
            puts "  $row"
        }
    }
}
exit $failed
