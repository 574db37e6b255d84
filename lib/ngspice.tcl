# ngspice runs on the IHP SG13G2 kit

namespace eval ngspice {
    variable kit ihp-sg13g2

    # library file and sections of each corner key
    variable libraries {
        process cornerMOShv.lib
        hbt cornerHBT.lib
        res cornerRES.lib
        cap cornerCAP.lib
    }
    variable sections {
        process {tt mos_tt ss mos_ss ff mos_ff}
        hbt {typ hbt_typ bcs hbt_bcs wcs hbt_wcs}
        res {typ res_typ bcs res_bcs wcs res_wcs}
        cap {typ cap_typ bcs cap_bcs wcs cap_wcs}
    }

    # the models the kit's own .spiceinit loads
    variable osdi {psp103 psp103_nqs r3_cmc mosvar}

    # ngspice lines that mean the run or a measure went wrong
    variable error_patterns {
        {^error}
        {error:}
        {formula\(\) error}
        {could not find}
        {unable to find}
        {unknown subckt}
        {unknown parameter}
        {unknown model}
        {no such vector}
        {undefined parameter}
        {expression err}
        {cannot compute substitute}
        {timestep too small}
        {aborted}
        {interrupted}
        {fatal}
        {no simulations run}
        {dc solution failed}
    }

    # batch state
    variable queue {}
    variable running 0
    variable cores 1
    variable statuses {}
    variable output
    variable done 0
}

proc ngspice::pdk_root {} {
    if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} {
        return $::env(PDK_ROOT)
    }
    return /opt/pdk
}

proc ngspice::kit_folder {} {
    file join [pdk_root] ihp-sg13g2 libs.tech ngspice
}

proc ngspice::options {command defaults arguments} {
    if {[llength $arguments] % 2} {
        error "$command: options must come in pairs, got \"$arguments\""
    }
    set options $defaults
    foreach {key value} $arguments {
        if {![dict exists $defaults $key]} {
            error "$command: unknown option $key, expected one of [join [dict keys $defaults] {, }]"
        }
        dict set options $key $value
    }
    return $options
}

proc ngspice::corner_header {corner args} {
    variable kit
    variable libraries
    variable sections

    set options [options corner_header {-kit ihp-sg13g2 -seed 1} $args]
    set name [expr {[dict exists $corner name] ? [dict get $corner name] : "(unnamed)"}]
    foreach key [dict keys $corner] {
        if {$key ni {name process vdd temp res cap hbt kit}} {
            error "corner $name: unknown key $key"
        }
    }
    set kits [list [dict get $options -kit]]
    if {[dict exists $corner kit]} {
        lappend kits [dict get $corner kit]
    }
    foreach other $kits {
        if {$other ne $kit} {
            error "corner $name: kit $other is not supported, only $kit"
        }
    }
    foreach key {name process vdd temp} {
        if {![dict exists $corner $key]} {
            error "corner $name: no $key given"
        }
    }
    foreach key {vdd temp} {
        if {![string is double -strict [dict get $corner $key]]} {
            error "corner $name: $key is not a number: [dict get $corner $key]"
        }
    }
    set seed [dict get $options -seed]
    if {![string is entier -strict $seed] || $seed < 1} {
        error "corner $name: seed must be a positive integer, got $seed"
    }

    set models [file join [kit_folder] models]
    set lines [list "* corner $name ([dict get $corner process], [dict get $corner vdd] V, [dict get $corner temp] C)"]
    dict for {key library} $libraries {
        set value typ
        if {[dict exists $corner $key]} {
            set value [dict get $corner $key]
        }
        set known [dict get $sections $key]
        if {![dict exists $known $value]} {
            error "corner $name: unknown $key corner \"$value\", expected one of [join [dict keys $known] {, }]"
        }
        set path [file join $models $library]
        if {![file readable $path]} {
            error "corner $name: model library $path not found"
        }
        lappend lines ".lib $path [dict get $known $value]"
    }

    # The first seed option in a deck is the one ngspice uses, so the
    # header sets it and Monte Carlo benches pass their own with -seed.
    lappend lines ".option seed=$seed"
    lappend lines ".temp [dict get $corner temp]"
    lappend lines ".param vdd=[dict get $corner vdd]"
    return [join $lines \n]\n
}

proc ngspice::spiceinit {} {
    variable osdi
    set lines {
        "set ngbehavior=hsa"
        "set num_threads=1"
    }
    foreach model $osdi {
        set path [file join [kit_folder] osdi $model.osdi]
        if {![file readable $path]} {
            error "kit model $path not found"
        }
        lappend lines "osdi $path"
    }
    return [join $lines \n]\n
}

proc ngspice::write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc ngspice::run_options {folder arguments} {
    set options [options "ngspice run $folder" {-timeout 600 -may_fail {} -reuse 0} $arguments]
    set seconds [dict get $options -timeout]
    if {![string is double -strict $seconds] || $seconds <= 0} {
        error "ngspice run $folder: -timeout must be a positive number of seconds, got $seconds"
    }
    if {![string is boolean -strict [dict get $options -reuse]]} {
        error "ngspice run $folder: -reuse must be a boolean, got [dict get $options -reuse]"
    }
    return $options
}

# Writes the run folder and returns the command that runs ngspice in it
proc ngspice::prepare {folder deck options} {
    foreach tool {env timeout ngspice} {
        if {[auto_execok $tool] eq ""} {
            error "ngspice run $folder: $tool not found on PATH"
        }
    }

    set title [string trim [lindex [split $deck \n] 0]]
    if {$title eq "" || [string index $title 0] eq "."} {
        error "ngspice run $folder: the deck must begin with its title line"
    }

    # folder of its own
    if {[file exists $folder] && ![file isdirectory $folder]} {
        error "ngspice run $folder: not a folder"
    }
    set present [lmap entry [glob -nocomplain -tails -directory $folder * .*] {
        if {$entry in {. ..}} continue
        set entry
    }]
    if {[llength $present]} {
        if {![dict get $options -reuse]} {
            error "ngspice run $folder: folder is not empty, pass -reuse 1 to run in it again"
        }
        foreach name {deck.sp .spiceinit run.log run.out} {
            file delete [file join $folder $name]
        }
    }
    file mkdir $folder

    write_file [file join $folder deck.sp] [string trimright $deck \n]\n
    write_file [file join $folder .spiceinit] [spiceinit]

    # The kit's .spiceinit builds paths from $PDK, which is sky130A on our
    # machines, so the child always gets PDK=ihp-sg13g2.
    list env -C $folder PDK=ihp-sg13g2 PDK_ROOT=[pdk_root] OMP_NUM_THREADS=1 \
        timeout --kill-after=10 [dict get $options -timeout] \
        ngspice -b deck.sp -o run.log
}

proc ngspice::launch {} {
    variable queue
    variable running
    variable statuses
    variable output

    set queue [lassign $queue entry]
    lassign $entry index folder command
    if {[catch {open |[list {*}$command 2>@1] r} channel]} {
        dict set statuses $index "could not start: $channel"
        return
    }
    fconfigure $channel -blocking 0
    set output($channel) ""
    fileevent $channel readable [list [namespace current]::collect $channel $index $folder]
    incr running
}

proc ngspice::fill {} {
    variable queue
    variable running
    variable cores
    variable done

    while {[llength $queue] && $running < $cores} {
        launch
    }
    if {!$running} {
        set done 1
    }
}

proc ngspice::collect {channel index folder} {
    variable running
    variable statuses
    variable output

    append output($channel) [read $channel]
    if {![eof $channel]} {
        return
    }

    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel} message details]} {
        set code [dict get $details -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status [lindex $code 2]
        } else {
            set status "ended abnormally: $message"
        }
    }
    catch {write_file [file join $folder run.out] $output($channel)}
    unset output($channel)
    dict set statuses $index $status
    incr running -1
    fill
}

# Runs the prepared commands, at most count at a time, and returns a dict
# of index -> exit status
proc ngspice::execute {entries count} {
    variable queue $entries
    variable running 0
    variable cores $count
    variable statuses {}
    variable done 0

    fill
    if {!$done} {
        vwait [namespace current]::done
    }
    return $statuses
}

proc ngspice::finish {folder status options} {
    set problems {}
    if {$status eq "124"} {
        lappend problems "timed out after [dict get $options -timeout] s"
    } elseif {$status ne "0"} {
        if {[string is integer -strict $status]} {
            set status "exited with status $status"
        }
        lappend problems "ngspice $status"
    }

    set log [file join $folder run.log]
    lassign [check $log [dict get $options -may_fail]] values found
    lappend problems {*}$found
    if {[llength $problems]} {
        error [failure $folder $problems]
    }
    return $values
}

proc ngspice::failure {folder problems} {
    set limit 20
    if {[llength $problems] > $limit} {
        set more [expr {[llength $problems] - $limit}]
        set problems [lrange $problems 0 [expr {$limit - 1}]]
        lappend problems "and $more more"
    }
    return "ngspice run $folder failed:\n    [join $problems "\n    "]"
}

proc ngspice::run {folder deck args} {
    set folder [file normalize $folder]
    set options [run_options $folder $args]
    set command [prepare $folder $deck $options]
    set status [dict get [execute [list [list 0 $folder $command]] 1] 0]
    finish $folder $status $options
}

proc ngspice::run_all {jobs args} {
    set options [options run_all {-cores {}} $args]
    set cores [dict get $options -cores]
    if {$cores eq ""} {
        set cores [exec nproc]
    }
    if {![string is integer -strict $cores] || $cores < 1} {
        error "run_all: -cores must be a positive integer, got $cores"
    }

    # prepare every folder before the first run starts
    set entries {}
    set settings {}
    set failures {}
    set index 0
    foreach job $jobs {
        if {[catch {
            foreach key [dict keys $job] {
                if {$key ni {folder deck options}} {
                    error "run_all: job $index has an unknown key $key"
                }
            }
            set folder [file normalize [dict get $job folder]]
            set arguments [expr {[dict exists $job options] ? [dict get $job options] : {}}]
            set run_options [run_options $folder $arguments]
            set command [prepare $folder [dict get $job deck] $run_options]
        } message]} {
            dict set failures $index $message
        } else {
            lappend entries [list $index $folder $command]
            dict set settings $index [list $folder $run_options]
        }
        incr index
    }

    set statuses [execute $entries $cores]

    set results {}
    set failed {}
    for {set index 0} {$index < [llength $jobs]} {incr index} {
        if {[dict exists $settings $index]} {
            lassign [dict get $settings $index] folder run_options
            if {![catch {finish $folder [dict get $statuses $index] $run_options} values]} {
                lappend results $values
                continue
            }
            dict set failures $index $values
        } elseif {[dict exists [lindex $jobs $index] folder]} {
            set folder [file normalize [dict get [lindex $jobs $index] folder]]
        } else {
            set folder "(job $index)"
        }
        lappend failed $folder
        lappend results {}
    }

    if {[llength $failed]} {
        set messages [lmap index [lsort -integer [dict keys $failures]] {dict get $failures $index}]
        return -code error -errorcode [list NGSPICE FAILED $failed $results] \
            "ngspice runs failed: [join $failed {, }]\n[join $messages \n]"
    }
    return $results
}

proc ngspice::results {log args} {
    set options [options results {-may_fail {}} $args]
    lassign [check $log [dict get $options -may_fail]] values problems
    if {[llength $problems]} {
        error [failure [file dirname [file normalize $log]] $problems]
    }
    return $values
}

proc ngspice::number {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

proc ngspice::error_line {line} {
    variable error_patterns
    if {[regexp -nocase {^(warning|note)} $line]} {
        return 0
    }
    foreach pattern $error_patterns {
        if {[regexp -nocase $pattern $line]} {
            return 1
        }
    }
    return 0
}

# Reads a run log and returns a list of two items: the dict of figures
# (name -> number) and the list of problems found.
proc ngspice::check {log may_fail} {
    if {![file exists $log]} {
        return [list {} [list "no log [file tail $log]"]]
    }
    if {[catch {open $log r} handle]} {
        return [list {} [list "cannot read [file tail $log]: $handle"]]
    }
    set text [read $handle]
    close $handle
    if {[string trim $text] eq ""} {
        return [list {} [list "[file tail $log] is empty"]]
    }

    set may_fail [string tolower $may_fail]
    set file [file tail $log]
    set values {}
    set where {}
    set problems {}
    set pending {}
    set number 0
    foreach raw [split $text \n] {
        incr number
        set line [string trim $raw]
        # the memory report's Stack line looks like a figure
        if {$line eq "" || [regexp {^Stack = } $line]} {
            continue
        }

        # failed measure, with the error lines just above it
        set failed ""
        if {[regexp -nocase {^\.?meas(?:ure)?\s+\S+\s+(\S+).*\sfailed!$} $line -> failed]} {
            set reason "failed"
        } elseif {[regexp {^([A-Za-z_][^\s=]*)\s*=\s*(.*)$} $line -> name rest]} {
            set name [string tolower $name]
            set rest [lassign [regexp -inline -all {\S+} $rest] value]
            if {$value eq "failed" && ![llength $rest]} {
                set failed $name
                set reason "failed"
            } elseif {[regexp -nocase {^[-+]?(nan|inf|infinity)$} $value]} {
                # nan counts as a failed measure, so -may_fail covers it too
                set failed $name
                set reason "is $value"
            } elseif {![number $value] || ![regexp {^((at|from|to|trig|targ)=\s*\S+\s*)*$} [join $rest]]} {
                lappend problems "$file:$number: unreadable figure \"$line\""
            } else {
                set extra [join $rest]
                regsub -all {=\s+} $extra = extra
                set bounds {}
                foreach part $extra {
                    lassign [split $part =] key bound
                    dict set bounds $key $bound
                }
                set unreadable [lmap bound [dict values $bounds] {
                    if {[number $bound]} continue
                    set bound
                }]

                # ngspice 45 prints a plain 0 for a window that lies past the
                # end of the data, with from after to or from=nan, so both
                # count as a failed measure. A falling DC sweep prints from
                # after to as well, so DC sweeps must rise.
                if {[llength $unreadable]} {
                    set failed $name
                    set reason "has an unreadable position ($extra)"
                } elseif {[dict exists $bounds from] && [dict exists $bounds to]
                        && [dict get $bounds from] > [dict get $bounds to]} {
                    set failed $name
                    set reason "has an empty window ($extra)"
                } elseif {[dict exists $values $name] && [dict get $values $name] != $value} {
                    lappend problems "$file:$number: $name printed again as $value, was [dict get $values $name] on line [dict get $where $name]"
                } elseif {![dict exists $values $name]} {
                    dict set values $name [expr {double($value)}]
                    dict set where $name $number
                }
            }
            if {$failed eq ""} {
                lappend problems {*}$pending
                set pending {}
                continue
            }
        }
        if {$failed ne ""} {
            set failed [string tolower $failed]
            if {$failed ni $may_fail} {
                lappend problems "$file:$number: measure $failed $reason" {*}$pending
            }
            set pending {}
            continue
        }

        if {[error_line $line]} {
            lappend pending "$file:$number: $line"
        } elseif {[regexp -nocase {^measurements for } $line]} {
            lappend problems {*}$pending
            set pending {}
        }
    }
    lappend problems {*}$pending
    return [list $values $problems]
}
