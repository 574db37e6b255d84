# Reader for the TOML subset of our configuration files

namespace eval toml {
    # parser state, one file at a time
    variable path
    variable text
    variable position
    variable line
    variable tables
    variable defined
    variable lines
}

# Returns the file as nested dicts and lists, with every value as text
proc toml::read {path} {
    lassign [toml::parse $path] entries
    toml::plain [list table $entries]
}

# Reads the files named by the top-level include key (relative to root)
# ahead of this one. Arrays of tables of the same name are joined, and any
# other top-level key may be set by one file only.
proc toml::read_with_includes {path root} {
    lassign [toml::gather $path $root {}] entries
    toml::plain [list table $entries]
}

proc toml::gather {path root chain} {
    lassign [toml::parse $path] entries lines
    set places [dict map {key number} $lines {set number $path:$number}]
    if {![dict exists $entries include]} {
        return [list $entries $places]
    }

    # included file names
    set place [dict get $places include]
    lassign [dict get $entries include] kind content
    switch -- $kind {
        string {
            set names [list $content]
        }
        array {
            set names {}
            foreach item $content {
                lassign $item type name
                if {$type ne "string"} {
                    error "$place: include must be a string or an array of strings"
                }
                lappend names $name
            }
        }
        default {
            error "$place: include must be a string or an array of strings"
        }
    }
    dict unset entries include
    dict unset places include

    lappend chain [file normalize $path]
    set merged {}
    set sources {}
    foreach name $names {
        set file [file join $root $name]
        if {[file normalize $file] in $chain} {
            error "$place: include loop through $name"
        }
        if {![file isfile $file] || ![file readable $file]} {
            error "$place: included file $name not found or not readable"
        }
        lassign [toml::gather $file $root $chain] more morePlaces
        toml::merge merged sources $more $morePlaces
    }
    toml::merge merged sources $entries $places
    list $merged $sources
}

proc toml::merge {entriesName placesName more morePlaces} {
    upvar 1 $entriesName entries $placesName places
    dict for {key value} $more {
        set place [dict get $morePlaces $key]
        if {![dict exists $entries $key]} {
            dict set entries $key $value
            dict set places $key $place
            continue
        }
        lassign [dict get $entries $key] kind content
        lassign $value moreKind moreContent
        if {$kind eq "tables" && $moreKind eq "tables"} {
            dict set entries $key [list tables [list {*}$content {*}$moreContent]]
            continue
        }
        error "$place: $key is already set in [dict get $places $key]"
    }
}

# Typed values are pairs of a kind and its content: string, integer, float
# and boolean hold text, array holds a list of typed values, table a dict of
# them and tables a list of such dicts.
proc toml::plain {value} {
    lassign $value kind content
    switch -- $kind {
        table {
            dict map {key item} $content {toml::plain $item}
        }
        tables {
            lmap table $content {
                dict map {key item} $table {toml::plain $item}
            }
        }
        array {
            lmap item $content {toml::plain $item}
        }
        default {
            set content
        }
    }
}

# Returns the typed top-level entries and the line that set each one
proc toml::parse {file} {
    variable path $file
    variable text
    variable position 0
    variable line 1
    variable tables
    variable defined
    variable lines {}

    if {![file isfile $path] || ![file readable $path] || [catch {open $path r} handle]} {
        error "$path: file not found or not readable"
    }
    fconfigure $handle -encoding utf-8
    set text [string map {\r\n \n} [::read $handle]]
    close $handle
    if {[string index $text 0] eq "\uFEFF"} {
        set text [string range $text 1 end]
    }

    # Header tables live in the tables array by number, so that a later
    # header can still add keys to them. Table 0 is the top level.
    array unset tables
    array unset defined
    set tables(0) {}
    set defined(0) 1
    set current 0

    while 1 {
        toml::blanks
        set char [string index $text $position]
        if {$char eq ""} {
            break
        }
        if {$char eq "\n"} {
            incr position
            incr line
            continue
        }
        if {$char eq "#"} {
            toml::comment
            continue
        }
        if {$char eq "\["} {
            set current [toml::header]
        } else {
            toml::assignment $current
        }
        toml::line_end
    }

    list [toml::build 0] $lines
}

proc toml::build {id} {
    variable tables
    dict map {key value} $tables($id) {
        lassign $value kind content
        switch -- $kind {
            reference {list table [toml::build $content]}
            references {list tables [lmap child $content {toml::build $child}]}
            default {set value}
        }
    }
}

proc toml::fail {message {at ""}} {
    variable path
    variable line
    if {$at eq ""} {
        set at $line
    }
    return -code error "$path:$at: $message"
}

# scanning
proc toml::blanks {} {
    variable text
    variable position
    regexp -start $position {\A[ \t]*} $text blanks
    incr position [string length $blanks]
}

proc toml::comment {} {
    variable text
    variable position
    if {[regexp -start $position {\A#[^\n]*} $text comment]} {
        incr position [string length $comment]
    }
}

# blanks, comments and newlines, as allowed inside arrays
proc toml::space {} {
    variable text
    variable position
    variable line
    while 1 {
        toml::blanks
        switch -- [string index $text $position] {
            \n {
                incr position
                incr line
            }
            # {
                toml::comment
            }
            default {
                return
            }
        }
    }
}

proc toml::line_end {} {
    variable text
    variable position
    toml::blanks
    toml::comment
    if {[string index $text $position] ni {"" "\n"}} {
        toml::fail "unexpected text at end of line: [toml::rest]"
    }
}

proc toml::rest {} {
    variable text
    variable position
    regexp -start $position {\A[^\n]*} $text rest
    if {$rest eq ""} {
        return "end of line"
    }
    return $rest
}

# keys and headers
proc toml::key {} {
    variable text
    variable position
    switch -- [string index $text $position] {
        \" {
            return [lindex [toml::basic_string] 1]
        }
        ' {
            return [lindex [toml::literal_string] 1]
        }
    }
    if {![regexp -start $position {\A[A-Za-z0-9_-]+} $text key]} {
        toml::fail "expected a key, found [toml::rest]"
    }
    incr position [string length $key]
    return $key
}

# a key and its equals sign, with the blanks around them
proc toml::key_equals {dotted} {
    variable text
    variable position

    set key [toml::key]
    toml::blanks
    set char [string index $text $position]
    if {$char eq "."} {
        toml::fail $dotted
    }
    if {$char ne "="} {
        toml::fail "expected = after key $key"
    }
    incr position
    toml::blanks
    return $key
}

proc toml::assignment {id} {
    variable text
    variable position
    variable line
    variable tables
    variable lines

    set key [toml::key_equals "dotted keys are not supported, use a \[table\] header"]
    if {[dict exists $tables($id) $key]} {
        toml::fail "duplicate key $key"
    }
    if {$id == 0} {
        dict set lines $key $line
    }
    dict set tables($id) $key [toml::value]
}

# Returns the number of the table that the header opens
proc toml::header {} {
    variable text
    variable position
    variable line
    variable tables
    variable defined
    variable lines

    incr position
    set many [expr {[string index $text $position] eq "\["}]
    if {$many} {
        incr position
    }
    toml::blanks
    set keys [list [toml::key]]
    toml::blanks
    while {[string index $text $position] eq "."} {
        incr position
        toml::blanks
        lappend keys [toml::key]
        toml::blanks
    }
    set close [expr {$many ? "\]\]" : "\]"}]
    if {[string range $text $position [expr {$position + [string length $close] - 1}]] ne $close} {
        toml::fail "expected $close to close the header, found [toml::rest]"
    }
    incr position [string length $close]
    set name [join $keys .]
    if {![dict exists $tables(0) [lindex $keys 0]]} {
        dict set lines [lindex $keys 0] $line
    }

    # parent tables, created on first use
    set id 0
    foreach key [lrange $keys 0 end-1] {
        if {![dict exists $tables($id) $key]} {
            set child [toml::new_table 0]
            dict set tables($id) $key [list reference $child]
            set id $child
            continue
        }
        lassign [dict get $tables($id) $key] kind content
        switch -- $kind {
            reference {set id $content}
            references {set id [lindex $content end]}
            default {toml::fail "$key already has a value, so \[$name\] cannot extend it"}
        }
    }

    set key [lindex $keys end]
    if {![dict exists $tables($id) $key]} {
        set child [toml::new_table 1]
        if {$many} {
            dict set tables($id) $key [list references [list $child]]
        } else {
            dict set tables($id) $key [list reference $child]
        }
        return $child
    }
    lassign [dict get $tables($id) $key] kind content
    if {$many} {
        if {$kind ne "references"} {
            toml::fail "\[\[$name\]\] names a key that is not an array of tables"
        }
        set child [toml::new_table 1]
        dict set tables($id) $key [list references [list {*}$content $child]]
        return $child
    }
    if {$kind eq "reference" && !$defined($content)} {
        set defined($content) 1
        return $content
    }
    switch -- $kind {
        reference {toml::fail "table \[$name\] defined twice"}
        references {toml::fail "\[$name\] names an array of tables"}
        default {toml::fail "\[$name\] names a key that already has a value"}
    }
}

# A table made only as the parent of a later header may still get its own
# header once, so it starts out undefined.
proc toml::new_table {explicit} {
    variable tables
    variable defined
    set id [array size tables]
    set tables($id) {}
    set defined($id) $explicit
    return $id
}

# values
proc toml::value {} {
    variable text
    variable position
    switch -- [string index $text $position] {
        \" {toml::basic_string}
        ' {toml::literal_string}
        \[ {toml::array_value}
        \{ {toml::inline_table}
        default {toml::bare}
    }
}

proc toml::basic_string {} {
    variable text
    variable position
    if {[string range $text $position $position+2] eq {"""}} {
        toml::fail "multi-line strings are not supported"
    }
    incr position
    set result ""
    while 1 {
        set char [string index $text $position]
        incr position
        switch -- $char {
            \" {
                return [list string $result]
            }
            "" - \n {
                toml::fail "unterminated string"
            }
            \\ {
                append result [toml::escape]
            }
            default {
                if {$char ne "\t" && [string is control $char]} {
                    toml::fail "control character in string"
                }
                append result $char
            }
        }
    }
}

proc toml::escape {} {
    variable text
    variable position
    set char [string index $text $position]
    incr position
    switch -- $char {
        b {return \b}
        t {return \t}
        n {return \n}
        f {return \f}
        r {return \r}
        \" {return \"}
        \\ {return \\}
        u - U {
            set size [expr {$char eq "u" ? 4 : 8}]
            regexp -start $position "\\A\[0-9A-Fa-f\]{0,$size}" $text digits
            if {[string length $digits] != $size} {
                toml::fail "escape \\$char needs $size hex digits"
            }
            incr position $size
            scan $digits %x code
            if {$code > 0x10FFFF || ($code >= 0xD800 && $code <= 0xDFFF)} {
                toml::fail "escape \\$char$digits is not a Unicode scalar value"
            }

            # Tcl 8.6 builds hold only the basic plane and quietly turn
            # anything above it into U+FFFD, so refuse those escapes.
            set result [format %c $code]
            if {[scan $result %c] != $code} {
                toml::fail "escape \\$char$digits is outside the basic plane"
            }
            return $result
        }
        default {
            toml::fail "unknown escape \\$char in string"
        }
    }
}

proc toml::literal_string {} {
    variable text
    variable position
    if {[string range $text $position $position+2] eq "'''"} {
        toml::fail "multi-line strings are not supported"
    }
    if {![regexp -start $position {\A'([^'\n]*)'} $text whole content]} {
        toml::fail "unterminated string"
    }
    incr position [string length $whole]
    list string $content
}

proc toml::array_value {} {
    variable text
    variable position
    variable line

    set start $line
    incr position
    set items {}
    while 1 {
        toml::space
        switch -- [string index $text $position] {
            "" {toml::fail "unterminated array" $start}
            \] {incr position; return [list array $items]}
        }

        # A missing bracket shows up as a table header or a key inside the
        # array, so blame the line where the array opened.
        set here $position
        set first $line
        if {[catch {toml::value} item options]} {
            if {$first > $start && [toml::entry_at $here]} {
                toml::fail "unterminated array, expected \] before line $first" $start
            }
            return -options $options $item
        }
        lappend items $item

        set last $line
        toml::space
        switch -- [string index $text $position] {
            , {incr position; continue}
            \] {incr position; return [list array $items]}
            "" {toml::fail "unterminated array" $start}
        }
        if {$line > $last || [toml::entry_at $here]} {
            toml::fail "unterminated array, expected , or \] before line $line" $start
        }
        toml::fail "expected , or \] in array, found [toml::rest]"
    }
}

# true if a table header or a key assignment starts at index
proc toml::entry_at {index} {
    variable text
    set key {(?:[A-Za-z0-9_-]+|"[^"\n]*"|'[^'\n]*')}
    set pattern {\A(?:\[\[?[ \t]*KEY(?:[ \t]*\.[ \t]*KEY)*[ \t]*\]\]?|KEY[ \t]*=)}
    regexp -start $index [string map [list KEY $key] $pattern] $text
}

proc toml::inline_table {} {
    variable text
    variable position
    variable line

    set start $line
    incr position
    toml::blanks
    if {[string index $text $position] eq "\}"} {
        incr position
        return [list table {}]
    }
    set entries {}
    while 1 {
        toml::blanks
        if {[string index $text $position] in {"" "\n"}} {
            toml::fail "unterminated inline table" $start
        }
        set key [toml::key_equals "dotted keys are not supported"]
        if {[dict exists $entries $key]} {
            toml::fail "duplicate key $key in inline table"
        }
        dict set entries $key [toml::value]

        toml::blanks
        switch -- [string index $text $position] {
            , {incr position}
            \} {incr position; return [list table $entries]}
            "" - \n {toml::fail "unterminated inline table" $start}
            default {toml::fail "expected , or \} in inline table, found [toml::rest]"}
        }
    }
}

# Numbers come back with underscores and a leading plus removed. TOML has no
# leading zeros, which matters here because Tcl would read 010 as octal.
proc toml::bare {} {
    variable text
    variable position

    regexp -start $position {\A[^ \t\n,\]\}#]*} $text token
    if {$token eq ""} {
        toml::fail "expected a value, found [toml::rest]"
    }
    incr position [string length $token]
    if {$token in {true false}} {
        return [list boolean $token]
    }

    set digits {[0-9](?:_?[0-9])*}
    set integer {[-+]?(?:0|[1-9](?:_?[0-9])*)}
    set normal [string map {_ ""} [string trimleft $token +]]
    if {[regexp "^$integer\$" $token]} {
        return [list integer $normal]
    }
    if {[regexp "^${integer}(?:\\.$digits)?(?:\[eE\]\[-+\]?$digits)?\$" $token]} {
        return [list float $normal]
    }
    if {[regexp {^[-+]?0_?[0-9]} $token]} {
        toml::fail "leading zero in number $token"
    }
    if {[regexp {^[A-Za-z]} $token]} {
        toml::fail "unquoted string $token"
    }
    toml::fail "not a value: $token"
}
