# Subcircuit reader for the project's own SPICE netlists

namespace eval netlist {}

proc netlist::text {path} {
    if {![file readable $path]} {
        error "netlist $path: file not found or not readable"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Returns a dict with keys ports and instances. Each instance is a dict of
# name, nodes, model and params. Only X instances of kit subcircuits are
# expected inside our cells, so any other element line is an error.
proc netlist::read_subckt {path cell} {
    set text [netlist::text $path]

    # join continuation lines, keeping the first line number of each
    set lines {}
    set number 0
    foreach raw [split $text \n] {
        incr number
        set line [string trim $raw]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} {
                error "netlist $path:$number: continuation with nothing to continue"
            }
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
            continue
        }
        lappend lines [list $number $line]
    }

    set inside 0
    set found 0
    set ports {}
    set instances {}
    foreach entry $lines {
        lassign $entry number line
        set words [regexp -all -inline {\S+} [string tolower $line]]
        set keyword [lindex $words 0]
        if {!$inside} {
            if {$keyword eq ".subckt" && [lindex $words 1] eq [string tolower $cell]} {
                if {$found} {
                    error "netlist $path:$number: subcircuit $cell defined twice"
                }
                set inside 1
                set found 1
                set ports [lrange $words 2 end]
            }
            continue
        }
        switch -glob -- $keyword {
            .ends {
                set inside 0
            }
            x* {
                lappend instances [netlist::parse_instance $path $number $words]
            }
            default {
                error "netlist $path:$number: unexpected line in $cell: $line"
            }
        }
    }
    if {!$found} {
        error "netlist $path: no subcircuit $cell"
    }
    if {$inside} {
        error "netlist $path: subcircuit $cell has no .ends"
    }
    if {![llength $ports]} {
        error "netlist $path: subcircuit $cell has no ports"
    }
    return [dict create ports $ports instances $instances]
}

proc netlist::parse_instance {path number words} {
    set nodes {}
    set params {}
    foreach word [lrange $words 1 end] {
        if {[string first = $word] >= 0} {
            if {[llength $nodes] < 2} {
                error "netlist $path:$number: parameter before the model name"
            }
            set parts [split $word =]
            lassign $parts key value
            if {[llength $parts] != 2 || $key eq "" || $value eq ""} {
                error "netlist $path:$number: malformed parameter $word"
            }
            if {$key eq "m"} {
                error "netlist $path:$number: m= on an instance, repeat the instance instead"
            }
            dict set params $key [netlist::number $path $number $value]
        } elseif {$params ne ""} {
            error "netlist $path:$number: node after the parameters"
        } else {
            lappend nodes $word
        }
    }
    if {[llength $nodes] < 2} {
        error "netlist $path:$number: instance [lindex $words 0] has no model"
    }
    set model [lindex $nodes end]
    set nodes [lrange $nodes 0 end-1]
    return [dict create name [lindex $words 0] nodes $nodes model $model params $params]
}

# SPICE number with an optional scale suffix, returned in base units
proc netlist::number {path line text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?$} $text -> mantissa suffix]} {
        error "netlist $path:$line: not a number: $text"
    }
    # Tcl reads a leading zero as octal, so strip it
    regsub {^([-+]?)0+([0-9])} $mantissa {\1\2} mantissa
    set value [expr {double($mantissa)}]
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $scales $suffix]}]
    }
    return $value
}

# Instances that share model, nodes and parameters form one device.
# Returns a list of dicts: model, nodes, params, count, names.
proc netlist::devices {cell} {
    set order {}
    set groups [dict create]
    foreach instance [dict get $cell instances] {
        set params [lsort -stride 2 -index 0 [dict get $instance params]]
        set key [list [dict get $instance model] [dict get $instance nodes] $params]
        if {![dict exists $groups $key]} {
            lappend order $key
            dict set groups $key {}
        }
        dict lappend groups $key [dict get $instance name]
    }
    set result {}
    foreach key $order {
        lassign $key model nodes params
        set names [dict get $groups $key]
        lappend result [dict create model $model nodes $nodes params $params \
            count [llength $names] names $names]
    }
    return $result
}

# Names of the subcircuits defined in a netlist, in file order
proc netlist::subckt_names {path} {
    set text [netlist::text $path]
    set names {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} {
            lappend names [string tolower $name]
        }
    }
    if {![llength $names]} {
        error "netlist $path: no subcircuit"
    }
    return $names
}

# Sum of ng over the kit MOS instances of a cell read by read_subckt. An
# instance without ng is one finger. Instances of other cells are not
# entered, so a cell that only places others counts none.
proc netlist::mos_fingers {cell} {
    set models {sg13_hv_nmos sg13_hv_pmos sg13_lv_nmos sg13_lv_pmos}
    set fingers 0
    foreach instance [dict get $cell instances] {
        if {[dict get $instance model] ni $models} {
            continue
        }
        set params [dict get $instance params]
        if {![dict exists $params ng]} {
            incr fingers
            continue
        }
        set count [dict get $params ng]
        if {![string is double -strict $count] || $count < 1 || $count != floor($count)} {
            error "mos fingers: [dict get $instance name] has ng=$count, not a whole number of fingers"
        }
        incr fingers [expr {int($count)}]
    }
    return $fingers
}
