# Interpolation bench procedures

namespace eval ::weft::bench::interp {
    # Tables held against simulation, all of the arc from A to Y
    variable tables {cell_rise cell_fall rise_transition fall_transition}
    variable input A
    variable output Y

    # Cells of the default run, those with timing in release one
    variable default_cells {INVX1 INVX2 INVX4 INVX8 BUFX2 BUFX8 CLKBUFX4 CLKBUFX16}

    # Midpoint loads of each drive while a session runs
    variable session_loads [dict create]

    # Settling stretch, transients and seconds of each pass of the last session
    variable passes {}

    variable progress stdout
}

proc ::weft::bench::interp::say {line} {
    variable progress
    puts $progress $line
    flush $progress
}

# Arithmetic midpoints of each interval of an index, exact for entries of up to 11 digits
proc ::weft::bench::interp::midpoints {index} {
    if {[llength $index] < 2} {
        error "index '$index' has [llength $index] entries, so it has no interval"
    }
    set previous ""
    foreach value $index {
        if {![string is double -strict $value]} {
            error "index entry '$value' is not a number"
        }
        if {$previous ne "" && $value <= $previous} {
            error "index is not strictly increasing ($previous then $value)"
        }
        set previous $value
    }
    set result {}
    foreach low [lrange $index 0 end-1] high [lrange $index 1 end] {
        lappend result [format %.12g [expr {($low + $high) / 2.0}]]
    }
    return $result
}

# Error of the Liberty against simulation, in percent of the simulation
proc ::weft::bench::interp::error_pct {liberty simulated} {
    foreach {name value} [list Liberty $liberty simulation $simulated] {
        if {![string is double -strict $value]} {
            error "$name value '$value' is not a number"
        }
    }
    if {$simulated <= 0} {
        error "simulated value $simulated is not positive, so no error can be taken against it"
    }
    expr {abs($liberty - $simulated) / $simulated * 100.0}
}

# Entry with the greatest pct of a list of dicts; the first of equal ones
proc ::weft::bench::interp::worst {entries} {
    if {![llength $entries]} {
        error "no errors to take the worst of"
    }
    set best ""
    foreach entry $entries {
        if {[catch {dict get $entry pct} pct] || ![string is double -strict $pct]} {
            error "entry '$entry' has no numeric pct"
        }
        if {$best eq "" || $pct > [dict get $best pct]} {
            set best $entry
        }
    }
    return $best
}

# Check that a Liberty file is the library of a corner
proc ::weft::bench::interp::check_library {path corner} {
    set name [::weft::libtable::library_name $path]
    if {$name ne "weft__$corner"} {
        error "$path holds library $name, not weft__$corner"
    }
}

# The four tables of a cell's arc, which must share their indices
proc ::weft::bench::interp::cell_tables {path cell} {
    variable tables
    variable input
    variable output
    if {![::weft::libtable::has_cell $path $cell]} {
        error "$path has no cell $cell"
    }
    set result [dict create]
    foreach table $tables {
        dict set result $table [::weft::libtable::read $path $cell $output $table $input]
    }
    set first [dict get $result [lindex $tables 0]]
    foreach table [lrange $tables 1 end] {
        foreach key {index_1 index_2} {
            if {[dict get $result $table $key] ne [dict get $first $key]} {
                error "$path: $table of $cell has another $key than [lindex $tables 0]"
            }
        }
    }
    return $result
}

# Describe each cell for the bench from a Liberty: its tables and midpoints
#   cells: list of dicts {name drive sense}
proc ::weft::bench::interp::describe {path cells} {
    set result {}
    set slews ""
    set loads [dict create]
    foreach cell $cells {
        set name [dict get $cell name]
        set tables [cell_tables $path $name]
        set first [dict get $tables cell_rise]
        set mid_slews [midpoints [dict get $first index_1]]
        set mid_loads [midpoints [dict get $first index_2]]

        # One session holds one list of slews, and the loads of each drive once
        if {$slews eq ""} {
            set slews $mid_slews
        } elseif {$mid_slews ne $slews} {
            error "$path: $name has other slews than [dict get [lindex $result 0] name], and one session takes one list"
        }
        set drive [dict get $cell drive]
        if {[dict exists $loads $drive] && [dict get $loads $drive] ne $mid_loads} {
            error "$path: $name has other loads than the cells of drive $drive before it"
        }
        dict set loads $drive $mid_loads
        if {[llength $result] && [llength $mid_loads] != [llength [dict get [lindex $result 0] loads]]} {
            error "$path: $name has [llength $mid_loads] load intervals, [dict get [lindex $result 0] name] has [llength [dict get [lindex $result 0] loads]], and one session takes one count"
        }
        lappend result [dict merge $cell [dict create tables $tables slews $mid_slews loads $mid_loads]]
    }
    return $result
}

# Every midpoint of a cell, as slew and load indices
proc ::weft::bench::interp::points {cell} {
    set points {}
    for {set s 0} {$s < [llength [dict get $cell slews]]} {incr s} {
        for {set l 0} {$l < [llength [dict get $cell loads]]} {incr l} {
            lappend points [list $s $l]
        }
    }
    return $points
}

proc ::weft::bench::interp::midpoint_loads {drive} {
    variable session_loads
    if {![dict exists $session_loads $drive]} {
        error "no midpoint loads for drive $drive"
    }
    dict get $session_loads $drive
}

# Simulate cells at midpoints in one session, with weft char's deck and measurement
#   cells: dicts {name netlist drive sense slews loads}; points: {s l} indices of the midpoints
#   Returns a dict of cell, then point, then weft char's measurements
proc ::weft::bench::interp::simulate {cells corner folder points origin} {
    variable session_loads
    set session_loads [dict create]
    foreach cell $cells {
        dict set session_loads [dict get $cell drive] [dict get $cell loads]
    }
    set session [dict create corner $corner cells $cells fixed 0 \
        title "weft interpolation bench" origin $origin]

    # weft char looks every point up by index in its slews and loads, so they are swapped for the
    # midpoints while the session is written and measured, and put back after
    set saved_slews $::weft::char::slews
    rename ::weft::char::loads ::weft::char::table_loads
    proc ::weft::char::loads {drive} {::weft::bench::interp::midpoint_loads $drive}
    set ::weft::char::slews [dict get [lindex $cells 0] slews]
    try {
        set measured [run $session $folder $points]
    } finally {
        set ::weft::char::slews $saved_slews
        rename ::weft::char::loads {}
        rename ::weft::char::table_loads ::weft::char::loads
    }

    set result [dict create]
    dict for {point values} $measured {
        dict for {name figures} $values {
            dict set result $name $point $figures
        }
    }
    return $result
}

# Run a session's points, and those that did not settle again with twice the window, as weft char does
proc ::weft::bench::interp::run {session folder points} {
    variable passes
    set passes {}
    set name [dict get $session corner name]
    set stretch 1
    set pending $points
    set measured [dict create]
    while 1 {
        set pass [file join $folder settle_$stretch]
        file delete -force $pass
        file mkdir $pass
        dict set session folder $pass
        dict set session stretch $stretch
        dict set session points $pending

        # Simulate the pass
        ::weft::char::write_file [file join $pass session.sp] [::weft::char::deck $session]
        set channel [::weft::char::start $pass [dict get $session origin]]
        set seconds [::weft::char::finish $pass $channel ""]
        say [format "interp: corner %s, settling x%d, %d transients in %.1f s" \
            $name $stretch [llength $pending] $seconds]
        lappend passes [list $stretch [llength $pending] $seconds]

        # Measure it, keeping the points that settled
        set result [::weft::char::collect $session $pass]
        set measured [dict merge $measured [dict get $result points]]
        set pending [dict get $result unsettled]
        if {![llength $pending]} {
            return $measured
        }
        if {$stretch >= (1 << $::weft::char::settle_retries)} {
            error [dict get $result settle_message]
        }
        say "interp: [llength $pending] points did not settle; running them again with [expr {2 * $stretch}] times the settling time"
        set stretch [expr {2 * $stretch}]
    }
}

# Errors of a cell's Liberty tables at each simulated midpoint, one entry a table and point
proc ::weft::bench::interp::compare {cell measured} {
    variable tables
    set name [dict get $cell name]
    set entries {}
    dict for {point figures} $measured {
        lassign $point s l
        set slew [lindex [dict get $cell slews] $s]
        set load [lindex [dict get $cell loads] $l]
        foreach table $tables {
            if {![dict exists $figures $table]} {
                error "$name at slew $slew ns, load $load pF has no simulated $table"
            }
            set simulated [dict get $figures $table]
            set liberty [::weft::libtable::interpolate [dict get $cell tables $table] $slew $load]
            if {[catch {error_pct $liberty $simulated} pct]} {
                error "$name $table at slew $slew ns, load $load pF: $pct"
            }
            lappend entries [dict create cell $name table $table slew_index $s load_index $l \
                slew $slew load $load liberty $liberty simulated $simulated pct $pct]
        }
    }
    return $entries
}

# Worst entry of each table and of all, for one cell's entries
proc ::weft::bench::interp::summary {entries} {
    variable tables
    set result [dict create]
    foreach table $tables {
        set own {}
        foreach entry $entries {
            if {[dict get $entry table] eq $table} {
                lappend own $entry
            }
        }
        if {![llength $own]} {
            error "no errors of $table"
        }
        dict set result $table [worst $own]
    }
    dict set result all [worst $entries]
    return $result
}

# Printed figure of a cell
proc ::weft::bench::interp::figure_line {cell summary} {
    format "%s.worst_pct = %.4f" $cell [dict get $summary all pct]
}

# Interval of an index as "i to i+1"
proc ::weft::bench::interp::interval {index} {
    return "$index to [expr {$index + 1}]"
}

# Markdown table of the cells' summaries
proc ::weft::bench::interp::summary_table {cells summaries} {
    variable tables
    set lines [list "| cell | table | worst (%) | slew (ns) | slew interval | load (fF) | load interval | Liberty (ps) | simulation (ps) |" \
        "|---|---|---|---|---|---|---|---|---|"]
    foreach cell $cells {
        set name [dict get $cell name]
        foreach table [concat $tables all] {
            set entry [dict get $summaries $name $table]
            set label [expr {$table eq "all" ? "all ([dict get $entry table])" : $table}]
            lappend lines [format "| %s | %s | %.2f | %s | %s | %.4g | %s | %.2f | %.2f |" \
                $name $label [dict get $entry pct] [dict get $entry slew] [interval [dict get $entry slew_index]] \
                [expr {[dict get $entry load] * 1000.0}] [interval [dict get $entry load_index]] \
                [expr {[dict get $entry liberty] * 1000.0}] [expr {[dict get $entry simulated] * 1000.0}]]
        }
    }
    return $lines
}

# Markdown grid of one cell's worst error of the four tables at each midpoint
proc ::weft::bench::interp::grid {cell entries} {
    set loads [dict get $cell loads]
    set head "| slew (ns) \\ load (fF) |"
    set rule "|---|"
    foreach load $loads {
        append head [format " %.4g |" [expr {$load * 1000.0}]]
        append rule "---|"
    }
    set lines [list $head $rule]
    set s 0
    foreach slew [dict get $cell slews] {
        set row "| $slew |"
        for {set l 0} {$l < [llength $loads]} {incr l} {
            set here {}
            foreach entry $entries {
                if {[dict get $entry slew_index] == $s && [dict get $entry load_index] == $l} {
                    lappend here $entry
                }
            }
            append row [format " %.2f |" [dict get [worst $here] pct]]
        }
        lappend lines $row
        incr s
    }
    return $lines
}

# Every entry as comma-separated values
proc ::weft::bench::interp::csv {entries} {
    set lines [list "cell,table,slew_index,load_index,slew_ns,load_pf,liberty_ns,simulated_ns,error_pct"]
    foreach entry $entries {
        lappend lines [join [list [dict get $entry cell] [dict get $entry table] [dict get $entry slew_index] \
            [dict get $entry load_index] [dict get $entry slew] [dict get $entry load] \
            [format %.8g [dict get $entry liberty]] [format %.8g [dict get $entry simulated]] \
            [format %.4f [dict get $entry pct]]] ,]
    }
    return $lines
}
