package require tcltest
namespace import ::tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]
foreach library {toml ngspice project} {
    source [file join $root lib $library.tcl]
}

set typical {name typical process tt vdd 3.3 temp 27}
set scratch [file join $root build test-trim-search]
file delete -force $scratch

# The ideal buffer moves 70 mV a step and the aim is -0.45 V, so a
# magnitude short of full scale is the nearest for offsets from
# -0.45 - 126.5 x 0.07 = -9.305 V to -0.45 + 126.5 x 0.07 = 8.405 V.
proc search {name offset} {
    global root typical scratch
    set deck [project::bench_deck [file join $root tests cases trim_search.sp] \
        [ngspice::corner_header $typical] {} $root]
    if {![regsub -line {^\.param offset=\S+} $deck ".param offset=$offset" deck]} {
        error "trim_search.sp: no .param offset line"
    }
    return [ngspice::run [file join $scratch $name] $deck]
}

proc code {figures} {
    list [expr {int([dict get $figures trim_code])}] [format %.3f [dict get $figures zero_v]]
}

# A search at full scale prints zero_v as failed, which fails the run. The
# log still gives the other figures.
proc failed_search {name offset} {
    global scratch
    catch {search $name $offset} message
    set figures [ngspice::results [file join $scratch $name run.log] -may_fail zero_v]
    list [string match "*measure zero_v failed*" $message] [dict exists $figures zero_v] \
        [expr {int([dict get $figures trim_code])}] \
        [format %.3f [dict get $figures trim_end_reading_v]]
}

# exact codes
# Offset 0 reads above the aim, so TRIM<7> = 1. Six steps give -0.42 V,
# 30 mV short, and seven give -0.49 V, 40 mV past, so the magnitude is 6
# and the code 128 + 6 = 134.
test code-at-zero-offset {} {
    code [search zero 0]
} {134 -0.420}

# Offset 20 mV: six steps give -0.40 V, 50 mV short, and seven give -0.47 V,
# 20 mV past, so the next code up wins: 128 + 7 = 135.
test code-next-one-up {} {
    code [search next_up 0.02]
} {135 -0.470}

# just inside the range
# 126 steps give -0.42 V and 127 give -0.49 V, so 128 + 126 = 254.
test inside-range-down {} {
    code [search inside_down 8.40]
} {254 -0.420}

# 126 steps give -0.48 V and 127 give -0.41 V, so 126 with TRIM<7> = 0.
test inside-range-up {} {
    code [search inside_up -9.30]
} {126 -0.480}

# just outside the range
# Full scale reads -0.42 V, inside the window but still short of the aim.
test outside-range-down {} {
    failed_search outside_down 8.47
} {1 0 255 -0.420}

test outside-range-up {} {
    failed_search outside_up -9.37
} {1 0 127 -0.480}

# 126 steps give -0.40 V and 127 give -0.47 V, so the nearer code is full
# scale, and a full-scale code fails even with the aim between the two.
test full-scale-nearest {} {
    failed_search full_scale 8.42
} {1 0 255 -0.470}

# boundaries
# A reading exactly at the aim keeps TRIM<7> = 0 and magnitude 0, and so
# does one 0.5 uV above it, inside the 1 uV tie.
test offset-at-aim {} {
    code [search at_aim -0.45]
} {0 -0.450}

test offset-within-tie-of-aim {} {
    code [search near_aim -0.4499995]
} {0 -0.450}

# Offset -0.415 V reads above the aim, so TRIM<7> = 1. Magnitude 0 is 35 mV
# short and one step gives -0.485 V, 35 mV past, and the tie keeps 0: code
# 128. The two distances differ in the last bit here, so without the tie
# the code would be 129.
test halfway-between-codes {} {
    code [search halfway -0.415]
} {128 -0.415}

tcltest::cleanupTests
