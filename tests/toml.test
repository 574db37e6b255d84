package require tcltest
namespace import ::tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root lib toml.tcl]

proc case {name} {
    toml::read [file join $::cases $name]
}

proc failure {name {includes 0}} {
    set path [file join $::cases $name]
    if {$includes} {
        set status [catch {toml::read_with_includes $path $::root} message]
    } else {
        set status [catch {toml::read $path} message]
    }
    if {!$status} {
        return "no error"
    }
    string map [list $::cases/ ""] $message
}

# accepted constructs
test comments {} {
    case toml_comments.toml
} {gain 2.0 label {a # b} bench {name x#y}}

test keys {bare, quoted and literal} {
    case toml_keys.toml
} [list vce_max-2 1 {supply current} 2 {C:\path} 3 {} 4 1234 5 "tab\tkey" 6]

test tables {nested headers, parent given its own header later} {
    case toml_tables.toml
} {top 1 library {cells mixer_core} corner {typical {vdd 3.3} slow_hot {vdd 2.97} count 2} {quoted name} {value x}}

test table-arrays {sub-tables go to the last element} {
    case toml_table_arrays.toml
} {bench {{name mixer_core} {name detector supply {vdd 3.3} probe {{node outp} {node outn}}}} empty {{}}}

test strings {} {
    case toml_strings.toml
} [list plain {mixer core} quote {say "hi"} backslash {a\b} newline "one\ntwo" tab "one\ttwo" \
    unicode \u00b5m empty {} literal {C:\temp\new} literal_quote {say "hi"}]

test integers {} {
    case toml_integers.toml
} {zero 0 samples 40 temp -40 plus 7 large 1000000 minus_zero -0}

test floats {} {
    case toml_floats.toml
} {vdd 3.3 max 1.0 match -10.0 step 1e-3 freq 2e9 plus 1.5E3 charge 1.602e-19 fraction 0.5 padded 1e06 grouped 1000.5}

test numbers-for-expr {} {
    set integers [case toml_integers.toml]
    set floats [case toml_floats.toml]
    set doubles [lmap value [dict values [dict merge $integers $floats]] {string is double -strict $value}]
    list [lsort -unique $doubles] [expr {[dict get $integers large] + [dict get $integers plus]}] \
        [expr {[dict get $floats step] * [dict get $floats freq]}]
} {1 1000007 2000000.0}

test booleans {} {
    case toml_booleans.toml
} {stretch true signed false quoted true}

test arrays {multi-line, nested, trailing comma} {
    case toml_arrays.toml
} {freq {2e9 4e9 6e9} cells {mixer_core detector} empty {} nested {{1 2} {3 {4 5}} {}} mixed {1 two true} corners {typical slow_hot fast_cold} tables {{a 1} {a 2}} after 1}

test inline-tables {} {
    case toml_inline.toml
} {at {freq 4e9} sweep {freq {2e9 4e9 6e9} unit Hz} point {a 1 b x} outer {inner {depth 2} {quoted key} true} empty {}}

# project files
set limits [toml::read [file join $root signoff detector.limits.toml]]

test limits-top {} {
    list [dict get $limits kind] [dict get $limits kit]
} {analog ihp-sg13g2}

test limits-corners {} {
    lmap corner [dict get $limits corner] {dict get $corner name}
} {typical slow_hot fast_cold}

test limits-corner-values {} {
    set corner [lindex [dict get $limits corner] 2]
    list [dict get $corner vdd] [expr {[dict get $corner temp] + 40}] [dict get $corner hbt]
} {3.63 0 bcs}

test limits-flatness {} {
    set found {}
    foreach row [dict get $limits spec] {
        if {[dict get $row name] eq "flatness"} {
            lappend found [dict get $row max]
        }
    }
    set found
} 1.0

test limits-at {} {
    set rows [dict get $limits spec]
    list [dict get [lindex $rows 1] at freq] [dict get [lindex $rows 3] at freq]
} {{2e9 4e9 6e9} 4e9}

test detector-plain-read {include is left alone} {
    dict get [toml::read [file join $root signoff detector.toml]] include
} signoff/detector.limits.toml

test detector-includes {limits rows first, then the project rows} {
    set path [file join $root signoff detector.toml]
    set detector [toml::read_with_includes $path $root]
    set own [toml::read $path]
    set names [lmap row [dict get $detector spec] {dict get $row name}]
    list [dict exists $detector include] [dict get $detector name] \
        [lmap corner [dict get $detector corner] {dict get $corner name}] \
        [lrange $names 0 1] [lsearch -all -inline $names core_*] \
        [expr {[dict get $detector spec] eq [concat [dict get $limits spec] [dict get $own spec]]}]
} {0 detector {typical slow_hot fast_cold} {flatness gain_recovery} {core_law core_vce core_lo_input core_rf_input} 1}

# includes
test include-list {included files first} {
    toml::read_with_includes [file join $cases toml_include_list.toml] $root
} {kind analog spec {{name flatness max 1.0} {name supply_current max 6.0} {name core_law max 1.0}} corner {{name typical}} name detector}

test include-clash {} {
    failure toml_include_clash.toml 1
} {toml_include_clash.toml:2: kind is already set in toml_include_base.toml:1}

test include-missing {} {
    failure toml_include_missing.toml 1
} {toml_include_missing.toml:1: included file tests/cases/toml_absent.toml not found or not readable}

test include-number {} {
    failure toml_include_number.toml 1
} {toml_include_number.toml:1: include must be a string or an array of strings}

test include-loop {} {
    failure toml_include_self.toml 1
} {toml_include_self.toml:1: include loop through tests/cases/toml_include_self.toml}

# reader errors
test error-missing-file {} {
    failure toml_absent.toml
} {toml_absent.toml: file not found or not readable}

test error-missing-file-includes {} {
    failure toml_absent.toml 1
} {toml_absent.toml: file not found or not readable}

test error-garbled {} {
    failure toml_garbled.toml
} {toml_garbled.toml:3: expected = after key this}

test error-open-array {header inside an unclosed array} {
    failure toml_open_array.toml
} {toml_open_array.toml:2: unterminated array, expected ] before line 6}

test error-open-array-end {} {
    failure toml_open_array_end.toml
} {toml_open_array_end.toml:3: unterminated array}

test error-missing-comma {} {
    failure toml_missing_comma.toml
} {toml_missing_comma.toml:1: expected , or ] in array, found 4e9]}

test error-duplicate-key {} {
    failure toml_duplicate_key.toml
} {toml_duplicate_key.toml:4: duplicate key name}

test error-duplicate-table {} {
    failure toml_duplicate_table.toml
} {toml_duplicate_table.toml:7: table [library] defined twice}

test error-table-clash {table header over an array of tables} {
    failure toml_table_clash.toml
} {toml_table_clash.toml:4: [corner] names an array of tables}

test error-value-clash {table header over a value} {
    failure toml_value_clash.toml
} {toml_value_clash.toml:3: library already has a value, so [library.cells] cannot extend it}

test error-leading-zero {} {
    failure toml_leading_zero.toml
} {toml_leading_zero.toml:2: leading zero in number 08}

test error-two-points {} {
    failure toml_two_points.toml
} {toml_two_points.toml:1: not a value: 1.2.3}

test error-open-string {} {
    failure toml_open_string.toml
} {toml_open_string.toml:2: unterminated string}

test error-open-inline {} {
    failure toml_open_inline.toml
} {toml_open_inline.toml:1: unterminated inline table}

test error-inline-trailing-comma {} {
    failure toml_inline_trailing_comma.toml
} "toml_inline_trailing_comma.toml:1: expected a key, found \}"

test error-open-header {} {
    failure toml_open_header.toml
} {toml_open_header.toml:1: expected ]] to close the header, found ]}

test error-dotted-key {} {
    failure toml_dotted_key.toml
} {toml_dotted_key.toml:1: dotted keys are not supported, use a [table] header}

test error-bare-word {} {
    failure toml_bare_word.toml
} {toml_bare_word.toml:1: unquoted string tt}

test error-trailing-text {} {
    failure toml_trailing_text.toml
} {toml_trailing_text.toml:1: unexpected text at end of line: V}

test error-missing-value {} {
    failure toml_missing_value.toml
} {toml_missing_value.toml:1: expected a value, found end of line}

test error-multi-line-string {} {
    failure toml_multiline_string.toml
} {toml_multiline_string.toml:1: multi-line strings are not supported}

test error-hex {} {
    failure toml_hex.toml
} {toml_hex.toml:1: not a value: 0x1F}

test error-escape {} {
    failure toml_bad_escape.toml
} {toml_bad_escape.toml:1: unknown escape \q in string}

tcltest::cleanupTests
