#!/usr/bin/env tclsh
# Interpolation bench

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root src weft.tcl]
source [file join $root bench char interp_procs.tcl]
set usage "usage: tclsh bench/char/interp.tcl ?-corner NAME? ?-cells LIST? ?-liberty FILE? ?-out DIR?"
set origin "bench/char/interp.tcl"

proc fail {message} {
    puts stderr "interp: $message"
    exit 1
}

# Read the options
set given [dict create]
for {set i 0} {$i < [llength $argv]} {incr i} {
    set word [lindex $argv $i]
    if {$word ni {-corner -cells -liberty -out}} {
        fail "unknown option '$word'\n$usage"
    }
    if {[dict exists $given $word]} {
        fail "$word is given twice\n$usage"
    }
    incr i
    if {$i >= [llength $argv]} {
        fail "$word needs a value\n$usage"
    }
    dict set given $word [lindex $argv $i]
}
set corner_name [expr {[dict exists $given -corner] ? [dict get $given -corner] : "tt_025C_1v80"}]
set cell_words [expr {[dict exists $given -cells] ? [dict get $given -cells] : $::weft::bench::interp::default_cells}]
set out [file normalize [expr {[dict exists $given -out] ? [dict get $given -out] : [file join $root build bench interp]}]]

# Take one corner by its name alone
if {![regexp {^[A-Za-z0-9_]+$} $corner_name] || $corner_name in {ci all}} {
    fail "-corner takes one corner name, got '$corner_name'"
}
if {[catch {::weft::corners::select $corner_name} corners]} {
    fail $corners
}
set corner [lindex $corners 0]

# Take cells with an arc from A to Y
set cells {}
set names {}
foreach name [split [string trim $cell_words] ", "] {
    if {$name eq ""} {
        continue
    }
    if {$name in $names} {
        fail "-cells names $name twice"
    }
    if {[catch {::weft::cells::lookup $name} description]} {
        fail $description
    }
    if {[catch {::weft::char::sense $description} sense]} {
        fail $sense
    }
    if {$sense eq "none"} {
        fail "$name has no timing arc, so it has no table to interpolate"
    }
    lappend cells [dict create name $name drive [dict get $description drive] sense $sense]
    lappend names $name
}
if {![llength $cells]} {
    fail "-cells names no cell"
}

# Read every table before anything runs
if {[dict exists $given -liberty]} {
    set liberty [file normalize [dict get $given -liberty]]
} else {
    set liberty [file join $root lib weft__$corner_name.lib]
}
if {![file isfile $liberty]} {
    fail "Liberty file $liberty does not exist"
}
puts "interp: reading [::weft::views::relative $liberty]"
flush stdout
if {[catch {
    ::weft::bench::interp::check_library $liberty $corner_name
    set cells [::weft::bench::interp::describe $liberty $cells]
} message]} {
    fail $message
}

# Views, tools and models must be at hand before anything is written
foreach name $names {
    if {[catch {::weft::char::area $name} message]} {
        fail $message
    }
}
foreach tool {ngspice signoff} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on PATH"
    }
}
if {[catch {::weft::models::cards [dict get $corner process] [dict get $corner temp]} message]} {
    fail $message
}
if {[file exists $out] && ![file isdirectory $out]} {
    fail "$out is not a folder"
}

# An earlier record of the corner must not outlive a failed run
set record [file join $out $corner_name.md]
set table_file [file join $out $corner_name.csv]
set work [file join $out $corner_name]
file delete -force $record $table_file $work
set command [join [concat tclsh $origin [lmap word $argv {expr {[regexp {\s} $word] ? "\"$word\"" : $word}}]]]
set started [clock seconds]

# Extract the cells as weft char does
puts "interp: extracting [join $names {, }]"
flush stdout
if {[catch {::weft::char::extract $names} netlists]} {
    fail $netlists
}
set cells [lmap cell $cells {dict set cell netlist [dict get $netlists [dict get $cell name]]}]

# Simulate every midpoint in one session
set points [::weft::bench::interp::points [lindex $cells 0]]
puts "interp: corner $corner_name, [llength $cells] cells at [llength $points] midpoints in [::weft::views::relative $work]"
flush stdout
file mkdir $work
if {[catch {::weft::bench::interp::simulate $cells $corner $work $points $origin} measured]} {
    fail $measured
}

# Compare each cell with its tables
set summaries [dict create]
set every {}
foreach cell $cells {
    set name [dict get $cell name]
    if {[catch {
        set entries [::weft::bench::interp::compare $cell [dict get $measured $name]]
        dict set summaries $name [::weft::bench::interp::summary $entries]
    } message]} {
        fail $message
    }
    dict set grids $name [::weft::bench::interp::grid $cell $entries]
    lappend every {*}$entries
}
set seconds [expr {[clock seconds] - $started}]

# Print the figures and the table
foreach cell $cells {
    set name [dict get $cell name]
    puts [::weft::bench::interp::figure_line $name [dict get $summaries $name]]
}
set table [::weft::bench::interp::summary_table $cells $summaries]
puts ""
puts [join $table \n]

# Write the record
set passes [lmap pass $::weft::bench::interp::passes {
    lassign $pass stretch count time
    if {$stretch == 1} {
        format "%d transients in %.1f s" $count $time
    } else {
        format "%d with %d times the settling time in %.1f s" $count $stretch $time
    }
}]
set first [lindex $cells 0]
set lines [list "# Interpolation bench at $corner_name" "" \
    "Generated by `$origin` (`$command`), started [clock format $started -gmt 1 -format {%Y-%m-%d %H:%M}] UTC on [info hostname], in $seconds s." \
    "" \
    "The Liberty file is `[::weft::views::relative $liberty]`. Each cell was simulated with weft char's deck and measurement on the netlist of `signoff extract`, at the arithmetic midpoint of each interval of its indices, and its tables were interpolated bilinearly at the same points. The error is |Liberty - simulation| / simulation x 100. The session ran [join $passes {, then }]." \
    "" \
    "Slew intervals run between the index entries [join [dict get $first tables cell_rise index_1] {, }] ns, numbered from 0. Load intervals are numbered the same way along each cell's index_2." \
    "" "## Worst errors" "" {*}$table "" \
    "## Worst of the four tables at each midpoint (%)"]
foreach cell $cells {
    lappend lines "" "### [dict get $cell name]" "" {*}[dict get $grids [dict get $cell name]]
}
file mkdir $out
::weft::char::write_file $table_file [join [::weft::bench::interp::csv $every] \n]\n
::weft::char::write_file $record [join $lines \n]\n
puts ""
puts "interp: wrote [::weft::views::relative $record] and [::weft::views::relative $table_file] in $seconds s"
