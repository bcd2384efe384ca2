# Liberty table reader

namespace eval ::weft::libtable {
    # Each table kind, the group that holds it and the template group that it names
    variable kinds {
        cell_rise {timing lu_table_template}
        cell_fall {timing lu_table_template}
        rise_transition {timing lu_table_template}
        fall_transition {timing lu_table_template}
        rise_power {internal_power power_lut_template}
        fall_power {internal_power power_lut_template}
    }

    # Template variables that index_1 and index_2 must stand for
    variable slew_variables {input_net_transition input_transition_time}
    variable load_variables {total_output_net_capacitance}

    # Facts found in each file, kept while the file's text stays the same
    variable cache [dict create]

    variable number_pattern {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
    variable gap {(?:\s|\\\r?\n)*}
}

# One table of one pin of one cell, as index_1, index_2 and values
proc ::weft::libtable::read {path cell pin table {related ""}} {
    variable kinds
    if {![dict exists $kinds $table]} {
        error "$path: unknown table '$table', expected one of [join [dict keys $kinds] {, }]"
    }
    lassign [dict get $kinds $table] owner template_type
    set text [load $path]

    # Find the cell and its pin
    set body [group_items $path $text [group_start $path $text cell $cell]]
    set pins {}
    foreach item $body {
        if {[dict get $item kind] eq "group" && [dict get $item name] eq "pin" && $pin in [dict get $item args]} {
            lappend pins $item
        }
    }
    if {![llength $pins]} {
        error "$path: cell $cell has no pin $pin"
    }
    if {[llength $pins] > 1} {
        error "$path: cell $cell has [llength $pins] pin groups of $pin"
    }

    # Collect the tables of the matching timing or internal_power groups
    set found {}
    set relations {}
    foreach item [dict get [lindex $pins 0] items] {
        if {[dict get $item kind] ne "group" || [dict get $item name] ne $owner} {
            continue
        }
        set pins_related [simple_value $path $item related_pin]
        if {$related ne "" && $related ni $pins_related} {
            continue
        }
        foreach inner [dict get $item items] {
            if {[dict get $inner kind] eq "group" && [dict get $inner name] eq $table} {
                lappend found $inner
                lappend relations [expr {$pins_related eq "" ? "none" : [join $pins_related]}]
            }
        }
    }
    set where "pin $pin of cell $cell"
    if {$related ne ""} {
        append where " related to $related"
    }
    if {![llength $found]} {
        error "$path: $where has no $table table"
    }
    if {[llength $found] > 1} {
        error "$path: $where has [llength $found] $table tables (related pins: [join $relations {, }])"
    }

    return [table_of $path $text [lindex $found 0] $template_type "$table of $where"]
}

# Parsed group of one cell
proc ::weft::libtable::cell {path cell} {
    set text [load $path]
    set items [group_items $path $text [group_start $path $text cell $cell]]
    return [dict create kind group name cell args [list $cell] items $items offset 0]
}

# Whether a file holds a cell of this name
proc ::weft::libtable::has_cell {path cell} {
    set text [load $path]
    return [expr {[llength [group_starts $path $text cell $cell]] > 0}]
}

# Name of the library group that a file holds
proc ::weft::libtable::library_name {path} {
    variable gap
    set text [load $path]
    foreach offset [word_offsets $path $text library] {
        if {[regexp -start $offset "\\Alibrary${gap}\\(${gap}\"?(\[^\"()\\s\]+)\"?${gap}\\)${gap}\\\{" $text -> name]} {
            return $name
        }
    }
    error "$path: no library group"
}

# Value of a simple attribute that the file states exactly once, such as voltage_unit
proc ::weft::libtable::library_value {path name} {
    variable gap
    set text [load $path]
    set values {}
    foreach offset [word_offsets $path $text $name] {
        if {[regexp -start $offset "\\A${name}${gap}:${gap}(\"\[^\"\]*\"|\[^;\\s\]+)${gap};" $text -> value]} {
            lappend values [string trim $value \"]
        }
    }
    if {[llength $values] != 1} {
        error "$path: [llength $values] $name attributes, one is needed"
    }
    return [lindex $values 0]
}

# Arguments of every complex attribute NAME (a, b, ...) of a file, such as voltage_map
proc ::weft::libtable::library_complex {path name} {
    variable gap
    set text [load $path]
    set found {}
    foreach offset [word_offsets $path $text $name] {
        if {[regexp -start $offset "\\A${name}${gap}\\((\[^()\]*)\\)" $text -> inside]} {
            lappend found [lmap field [fields $inside] {string trim $field \"}]
        }
    }
    return $found
}

# Supply of the library's VPWR from its one voltage_map, as written
proc ::weft::libtable::vpwr {path} {
    set supplies {}
    foreach map [library_complex $path voltage_map] {
        if {[lindex $map 0] eq "VPWR"} {
            lappend supplies [lindex $map 1]
        }
    }
    if {[llength $supplies] != 1} {
        error "[llength $supplies] voltage_map attributes of VPWR, one is needed"
    }
    return [lindex $supplies 0]
}

# Offsets of a whole word outside comments
proc ::weft::libtable::word_offsets {path text word} {
    set length [string length $word]
    set offsets {}
    set index 0
    while {[set hit [string first $word $text $index]] >= 0} {
        set index [expr {$hit + $length}]
        if {$hit > 0 && [regexp {\w} [string index $text $hit-1]]} {
            continue
        }
        if {[regexp {\w} [string index $text $hit+$length]] || [commented $path $text $hit]} {
            continue
        }
        lappend offsets $hit
    }
    return $offsets
}

# Bilinear interpolation inside a table's grid, never outside it
proc ::weft::libtable::interpolate {table slew load} {
    check_table $table "table"
    set rows [dict get $table values]
    lassign [locate [dict get $table index_1] $slew "slew" index_1] row t
    lassign [locate [dict get $table index_2] $load "load" index_2] column u

    # Take the same row or column twice where the far one weighs nothing, which keeps
    # grid points exact and the last grid line inside the table
    set row_next [expr {$t > 0 ? $row + 1 : $row}]
    set column_next [expr {$u > 0 ? $column + 1 : $column}]
    set v00 [lindex $rows $row $column]
    set v01 [lindex $rows $row $column_next]
    set v10 [lindex $rows $row_next $column]
    set v11 [lindex $rows $row_next $column_next]
    return [expr {(1.0 - $t) * (1.0 - $u) * $v00 + (1.0 - $t) * $u * $v01
        + $t * (1.0 - $u) * $v10 + $t * $u * $v11}]
}

# Segment and fraction of a point along one index
proc ::weft::libtable::locate {index value what name} {
    variable number_pattern
    set value [string trim $value]
    if {![regexp $number_pattern $value]} {
        error "$what '$value' is not a number"
    }
    set value [expr {double($value)}]
    set first [lindex $index 0]
    set last [lindex $index end]

    # Take a point within a relative 1e-9 of an edge as on it, to absorb rounding
    if {$value < $first - 1e-9 * abs($first) || $value > $last + 1e-9 * abs($last)} {
        error "$what $value is outside $name ($first to $last)"
    }
    set value [expr {min(max($value, $first), $last)}]

    set count [llength $index]
    for {set i 0} {$i < $count - 1} {incr i} {
        set low [lindex $index $i]
        set high [lindex $index $i+1]
        if {$value < $high} {
            return [list $i [expr {($value - $low) / ($high - $low)}]]
        }
    }
    return [list [expr {$count - 1}] 0.0]
}

# Table dict from a parsed table group
proc ::weft::libtable::table_of {path text group template_type where} {
    variable slew_variables
    variable load_variables

    # Read the template's variables and default indices
    set template [lindex [dict get $group args] 0]
    if {$template eq ""} {
        error "$path: [place $text $group $where] names no template"
    }
    set template_items [group_items $path $text [group_start $path $text $template_type $template]]
    set template_group [dict create kind group name $template_type args [list $template] \
        items $template_items offset 0]
    set variable_1 [simple_value $path $template_group variable_1]
    set variable_2 [simple_value $path $template_group variable_2]
    if {$variable_1 ni $slew_variables} {
        error "$path: template $template has variable_1 '$variable_1', expected [join $slew_variables { or }]"
    }
    if {$variable_2 ni $load_variables} {
        error "$path: template $template has variable_2 '$variable_2', expected [join $load_variables { or }]"
    }

    # Take each index from the table, else from its template
    set result [dict create]
    foreach key {index_1 index_2} {
        set values [complex_args $path $group $key]
        if {![lindex $values 0]} {
            set values [complex_args $path $template_group $key]
        }
        if {![lindex $values 0]} {
            error "$path: [place $text $group $where] has no $key, nor has its template $template"
        }
        dict set result $key [fields [join [lindex $values 1] ,]]
    }
    set rows [complex_args $path $group values]
    if {![lindex $rows 0]} {
        error "$path: [place $text $group $where] has no values"
    }
    dict set result values [lmap row [lindex $rows 1] {fields $row}]

    # Check the text before it is taken as numbers
    if {[catch {check_table $result $where} message]} {
        set rest [string range $message [string length $where] end]
        error "$path: [place $text $group $where]$rest"
    }
    foreach key {index_1 index_2} {
        dict set result $key [lmap value [dict get $result $key] {expr {double($value)}}]
    }
    dict set result values [lmap row [dict get $result values] {
        lmap value $row {expr {double($value)}}
    }]
    return $result
}

# Trimmed fields of one comma-separated list
proc ::weft::libtable::fields {text} {
    return [lmap field [split $text ,] {string trim $field}]
}

# A table's name and line for messages
proc ::weft::libtable::place {text group where} {
    return "$where (line [line_of $text [dict get $group offset]])"
}

# Refuse a table of the wrong shape, with non-numbers or with unordered indices
proc ::weft::libtable::check_table {table where} {
    variable number_pattern
    foreach key {index_1 index_2 values} {
        if {[catch {dict exists $table $key} present] || !$present} {
            error "$where has no $key"
        }
    }
    foreach key {index_1 index_2} {
        set index [dict get $table $key]
        if {![llength $index]} {
            error "$where has an empty $key"
        }
        set previous ""
        foreach value $index {
            if {![regexp $number_pattern $value]} {
                error "$where has a non-numeric $key entry '$value'"
            }
            if {$previous ne "" && $value <= $previous} {
                error "$where has $key not strictly increasing ($previous then $value)"
            }
            set previous $value
        }
    }
    set rows [dict get $table values]
    set want_rows [llength [dict get $table index_1]]
    set want_columns [llength [dict get $table index_2]]
    if {[llength $rows] != $want_rows} {
        error "$where has [llength $rows] rows of values, index_1 has $want_rows entries"
    }
    set number 0
    foreach row $rows {
        incr number
        if {[llength $row] != $want_columns} {
            error "$where has [llength $row] values in row $number, index_2 has $want_columns entries"
        }
        foreach value $row {
            if {![regexp $number_pattern $value]} {
                error "$where has a non-numeric value '$value' in row $number"
            }
        }
    }
}

# Whole text of a file, after its units are checked
proc ::weft::libtable::load {path} {
    variable cache
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    if {[catch {open $path r} handle]} {
        error "$path: cannot read: $handle"
    }
    fconfigure $handle -translation auto -encoding iso8859-1
    set text [::read $handle]
    close $handle

    # Reuse the comments and units found before while the text is the same
    set key [file normalize $path]
    if {[dict exists $cache $key] && [dict get $cache $key text] eq $text} {
        return [dict get $cache $key text]
    }
    dict unset cache $key
    set comments [comments_of $path $text]
    dict set cache $key [dict create text $text comments $comments]
    if {[catch {check_units $path $text} message]} {
        dict unset cache $key
        error $message
    }
    return $text
}

# Spans of the /* */ comments of a file
proc ::weft::libtable::comments_of {path text} {
    set spans {}
    set index 0
    while {[set start [string first /* $text $index]] >= 0} {
        set end [string first */ $text $start+2]
        if {$end < 0} {
            error "$path: comment at line [line_of $text $start] has no end"
        }
        lappend spans [list $start [expr {$end + 1}]]
        set index [expr {$end + 2}]
    }
    return $spans
}

# Whether an offset lies inside a comment
proc ::weft::libtable::commented {path text offset} {
    variable cache
    foreach span [dict get $cache [file normalize $path] comments] {
        lassign $span start end
        if {$offset < $start} {
            return 0
        }
        if {$offset <= $end} {
            return 1
        }
    }
    return 0
}

# Require time in ns and capacitance in pF, the units that the tables are read in
proc ::weft::libtable::check_units {path text} {
    variable gap
    set times {}
    foreach {match value} [regexp -all -indices -inline \
            "\\mtime_unit${gap}:${gap}\"?(\[^\";\\s\]*)\"?" $text] {
        if {![commented $path $text [lindex $match 0]]} {
            lappend times [string range $text {*}$value]
        }
    }
    if {[llength $times] != 1} {
        error "$path: [llength $times] time_unit attributes, one of 1ns is needed"
    }
    if {[string tolower [lindex $times 0]] ne "1ns"} {
        error "$path: time_unit is [lindex $times 0], tables are read in 1ns"
    }

    set loads {}
    foreach {match scale unit} [regexp -all -indices -inline \
            "\\mcapacitive_load_unit${gap}\\(${gap}(\[^,\\s)\]*)${gap},${gap}\"?(\[^\")\\s\]*)\"?${gap}\\)" $text] {
        if {![commented $path $text [lindex $match 0]]} {
            lappend loads [list [string range $text {*}$scale] [string range $text {*}$unit]]
        }
    }
    if {[llength $loads] != 1} {
        error "$path: [llength $loads] capacitive_load_unit attributes, one of 1 pf is needed"
    }
    lassign [lindex $loads 0] scale unit
    if {![string is double -strict $scale] || $scale != 1 || [string tolower $unit] ne "pf"} {
        error "$path: capacitive_load_unit is ($scale, $unit), tables are read in 1 pf"
    }
}

# Offset just inside the opening brace of the one group TYPE (NAME)
proc ::weft::libtable::group_start {path text type name} {
    set starts [group_starts $path $text $type $name]
    if {![llength $starts]} {
        error "$path: no $type $name"
    }
    if {[llength $starts] > 1} {
        set lines [lmap start $starts {line_of $text $start}]
        error "$path: $type $name appears [llength $starts] times (lines [join $lines {, }])"
    }
    return [lindex $starts 0]
}

# Body offsets of every group TYPE (NAME), found once for each text
proc ::weft::libtable::group_starts {path text type name} {
    variable cache
    set key [file normalize $path]
    if {![dict exists $cache $key groups $type $name]} {
        dict set cache $key groups $type $name [find_groups $path $text $type $name]
    }
    return [dict get $cache $key groups $type $name]
}

# Body offsets of every group TYPE (NAME) outside comments
proc ::weft::libtable::find_groups {path text type name} {
    variable gap

    # Look for the name as plain text first and then match the head around each hit,
    # because a regular expression over the whole kit file takes several times longer
    set length [string length $name]
    set starts {}
    set index 0
    while {[set hit [string first $name $text $index]] >= 0} {
        set index [expr {$hit + 1}]
        set from [expr {max(0, $hit - 256)}]
        set before [string range $text $from $hit-1]
        set after [string range $text $hit+$length [expr {$hit + $length + 255}]]
        if {![regexp -indices "\\m${type}${gap}\\(${gap}(\"?)\$" $before head open_quote]} {
            continue
        }
        if {![regexp "^(\"?)${gap}\\)${gap}\[\{\]" $after tail close_quote]} {
            continue
        }
        set head_start [expr {$from + [lindex $head 0]}]
        if {[string length [string range $before {*}$open_quote]] != [string length $close_quote]} {
            continue
        }
        if {$head_start > 0 && [regexp {\w} [string index $text $head_start-1]]} {
            continue
        }
        if {[commented $path $text $head_start]} {
            continue
        }
        lappend starts [expr {$hit + $length + [string length $tail]}]
    }
    return $starts
}

# Parsed statements of the group whose body starts at an offset
proc ::weft::libtable::group_items {path text start} {
    # Tokenise a growing slice, so that only this group is read and never the whole file.
    # A slice can cut a comment or string in two, which shows as a stray quote or slash,
    # so such a token asks for a longer slice until the slice reaches the end of the file.
    set size 16384
    while 1 {
        set stop [expr {$start + $size}]
        set whole [expr {$stop >= [string length $text]}]
        set slice [string range $text $start $stop-1]
        set tokens [tokens $slice $start]
        set index 0
        set status [catch {parse_items $path $text $tokens index $whole} items]
        if {$status == 0} {
            return $items
        }
        if {$items ne "more" || $whole} {
            if {$items eq "more"} {
                error "$path: group at line [line_of $text $start] has no closing brace"
            }
            error $items
        }
        set size [expr {$size * 4}]
    }
}

# Tokens of a slice as {kind text offset}
proc ::weft::libtable::tokens {slice base} {
    set pattern {\\\r?\n|/\*(?:[^*]|\*+[^*/])*\*+/|"(?:[^"\\]|\\.)*"|[{}();:,]|(?:[^\s{}();:,"\\/]|/(?!\*))+|\S}
    set result {}
    foreach match [regexp -all -indices -inline $pattern $slice] {
        lassign $match first last
        set token [string range $slice $first $last]
        set offset [expr {$base + $first}]
        set first_char [string index $token 0]
        if {[regexp {^\\\r?\n$} $token] || [string match {/[*]*} $token]} {
            continue
        }
        if {$token in {\" \\} || ($token eq "/" && [string index $slice $last+1] eq "*")} {
            lappend result [list stray $token $offset]
        } elseif {$first_char eq "\""} {
            set value [string range $token 1 end-1]
            lappend result [list string [regsub -all {\\\r?\n} $value ""] $offset]
        } elseif {[string length $token] == 1 && [string first $token "\{\}();:,"] >= 0} {
            lappend result [list punct $token $offset]
        } else {
            lappend result [list word $token $offset]
        }
    }
    return $result
}

# Statements up to the closing brace of the group
proc ::weft::libtable::parse_items {path text tokens indexName whole} {
    upvar 1 $indexName index
    set items {}
    while 1 {
        set token [next_token $path $text $tokens index $whole]
        lassign $token kind value offset
        if {$kind eq "punct" && $value eq "\}"} {
            return $items
        }
        if {$kind ne "word"} {
            unparsed $path $text $token
        }
        set name $value

        lassign [next_token $path $text $tokens index $whole] kind value
        if {$kind eq "punct" && $value eq ":"} {
            # name : value ;
            set token [next_token $path $text $tokens index $whole]
            if {[lindex $token 0] ni {word string}} {
                unparsed $path $text $token
            }
            lappend items [dict create kind simple name $name value [lindex $token 1] offset $offset]
            skip_semicolon $path $text $tokens index $whole
            continue
        }
        if {!($kind eq "punct" && $value eq "(")} {
            unparsed $path $text [lindex $tokens $index-1]
        }

        # name (args) followed by a body or a semicolon
        set arguments {}
        set expect value
        while 1 {
            set token [next_token $path $text $tokens index $whole]
            lassign $token kind value
            if {$kind eq "punct" && $value eq ")"} {
                break
            }
            if {$expect eq "value" && $kind in {word string}} {
                lappend arguments $value
                set expect comma
            } elseif {$expect eq "comma" && $kind eq "punct" && $value eq ","} {
                set expect value
            } else {
                unparsed $path $text $token
            }
        }
        set after [lindex $tokens $index]
        if {[lindex $after 0] eq "punct" && [lindex $after 1] eq "\{"} {
            incr index
            set inner [parse_items $path $text $tokens index $whole]
            lappend items [dict create kind group name $name args $arguments items $inner offset $offset]
        } else {
            lappend items [dict create kind complex name $name args $arguments offset $offset]
            skip_semicolon $path $text $tokens index $whole
        }
    }
}

# Next token, or a request for a longer slice
proc ::weft::libtable::next_token {path text tokens indexName whole} {
    upvar 1 $indexName index
    if {$index >= [llength $tokens]} {
        return -code error more
    }
    set token [lindex $tokens $index]
    incr index
    if {[lindex $token 0] eq "stray" && !$whole} {
        return -code error more
    }
    return $token
}

proc ::weft::libtable::skip_semicolon {path text tokens indexName whole} {
    upvar 1 $indexName index
    if {$index >= [llength $tokens] && !$whole} {
        return -code error more
    }
    if {$index < [llength $tokens] && [lindex $tokens $index 1] eq ";" && [lindex $tokens $index 0] eq "punct"} {
        incr index
    }
}

proc ::weft::libtable::unparsed {path text token} {
    lassign $token kind value offset
    switch -- $value {
        "\"" { set what "a string with no closing quote" }
        "/" { set what "a comment with no end" }
        default { set what "'$value'" }
    }
    error "$path: unexpected $what at line [line_of $text $offset]"
}

# Value of a group's one simple attribute, or "" when it has none
proc ::weft::libtable::simple_value {path group name} {
    set values {}
    foreach item [dict get $group items] {
        if {[dict get $item kind] eq "simple" && [dict get $item name] eq $name} {
            lappend values [dict get $item value]
        }
    }
    if {[llength $values] > 1} {
        error "$path: [dict get $group name] ([join [dict get $group args] {, }]) has [llength $values] $name attributes"
    }
    return [lindex $values 0]
}

# Arguments of a group's one complex attribute after a 1, or 0 when it has none
proc ::weft::libtable::complex_args {path group name} {
    set found {}
    foreach item [dict get $group items] {
        if {[dict get $item kind] eq "complex" && [dict get $item name] eq $name} {
            lappend found [dict get $item args]
        }
    }
    if {![llength $found]} {
        return 0
    }
    if {[llength $found] > 1} {
        error "$path: [dict get $group name] ([join [dict get $group args] {, }]) has [llength $found] $name attributes"
    }
    return [list 1 [lindex $found 0]]
}

# Line number of an offset
proc ::weft::libtable::line_of {text offset} {
    return [expr {[regexp -all \n [string range $text 0 $offset-1]] + 1}]
}
