# Stand-in for the wire resistance that Magic leaves out next to an npn13G2.
# Every HBT collector and emitter gets a series resistor in a copy of the
# schematic, and the mixer core bench is run on it at each corner.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib netlist.tcl]

# 150 squares of metal4 at the worst-case 103 mohm/sq, longer than any track
set ohms 15.5
set corners {typical slow_hot fast_cold}

set study [file join $root build wire_resistance]
file delete -force $study
file mkdir $study
foreach folder {signoff benches netlist} {
    file copy [file join $root $folder] $study
}

set path [file join $root netlist mixer_core.spice]
set cell [netlist::read_subckt $path mixer_core]
set lines [list ".subckt mixer_core [join [dict get $cell ports]]"]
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
lappend lines ".ends mixer_core"
set handle [open [file join $study netlist mixer_core.spice] w]
puts $handle "* mixer_core with [format %g $ohms] ohm in every HBT collector and emitter (wire_resistance.tcl)"
puts $handle [join $lines \n]
close $handle

# the schematic as drawn, then with the wire resistors
set failed 0
puts [format "%-10s %-9s %22s %22s" corner wires law_deviation_pct vce_max_v]
foreach corner $corners {
    foreach {label folder} [list none $root "$ohms ohm" $study] {
        cd $folder
        set status [catch {exec signoff sim signoff/detector.toml mixer_core --schematic --corner $corner 2>@1} output]
        if {$status || ![regexp {law_deviation_pct=([-0-9.e+]+)} $output -> law]
                || ![regexp {vce_max_v=([-0-9.e+]+)} $output -> vce]} {
            puts "wire_resistance: $corner with wires $label failed\n$output"
            set failed 1
            continue
        }
        puts [format "%-10s %-9s %22s %22s" $corner $label $law $vce]
    }
}
exit $failed
