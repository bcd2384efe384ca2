#!/usr/bin/env tclsh
# Clock buffer sizing study

set bench [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $bench]]
source [file join $root src weft.tcl]
source [file join $bench clkbuf_study.tcl]

set usage "usage: tclsh bench/sizing/clkbuf.tcl \[-jobs N\] \[-rounds N\] \[-write\]"
set drive 4
set name CLKBUFX$drive
set work [file join $root build sizing clkbuf]

# Coarse candidates, in the order they run: P/N of each stage, load, first-stage strength, taper, four stages
proc coarse {} {
    set points {}
    foreach wp1 {1500 1660 1820} {
        foreach wp2 {1450 1660} {
            foreach load {0 3 6} {
                lappend points [dict create stages 2 taper 4 load $load \
                    widths [list [dict create wn 605 wp $wp1] [dict create wn 605 wp $wp2]]]
            }
        }
    }
    foreach wp1 {1100 1250} {
        foreach load {0 2} {
            lappend points [dict create stages 2 taper 4 load $load \
                widths [list [dict create wn 420 wp $wp1] [dict create wn 605 wp 1450]]]
        }
    }
    foreach load {0 3} {
        lappend points [dict create stages 2 taper 2.5 load $load \
            widths [list [dict create wn 605 wp 1660] [dict create wn 605 wp 1450]]]
    }
    foreach load {0 6} {
        lappend points [dict create stages 4 taper 1.5874 load $load \
            widths [list [dict create wn 605 wp 1660] [dict create wn 605 wp 1450] \
                [dict create wn 605 wp 1450] [dict create wn 605 wp 1450]]]
    }
    return $points
}

proc fail {message} {
    puts stderr "clkbuf study: $message"
    exit 1
}

# Build, extract and simulate one candidate in its own folder
proc candidate {folder} {
    global root drive name
    set point [::weft::views::read_file [file join $folder point.txt]]
    set cell [::weft::cells::buffer clkbuf $drive [dict get $point stages] [::weft::bench::clkbuf::sizing $point]]
    set cells [file join $folder cells]
    file mkdir $cells
    ::weft::views::generate $cell $cells
    set netlist [::weft::bench::sizing::extract $root $folder $cells $name]

    # Balance bench at each CI corner
    set result [dict create corners {}]
    dict for {corner run} [::weft::bench::sizing::balance $root $folder $name $netlist bench/sizing/clkbuf.tcl] {
        dict set result corners $corner [::weft::bench::clkbuf::figures [dict get $run output]]
        if {$corner eq "tt_025C_1v80"} {
            dict set result delay [::weft::bench::clkbuf::small_delay \
                [::weft::balance::read_table [dict get $run table]]]
        }
    }
    dict set result area [::weft::char::area $name [file join $cells $name $name.lef]]
    ::weft::char::write_file [file join $folder result.txt] $result
}

# Run candidates, jobs at a time, each in its own folder, and read their results
proc run_all {points first jobs} {
    global work bench
    if {[catch {::weft::bench::sizing::run $work [file join $bench clkbuf.tcl] $points $first $jobs \
            ::weft::bench::clkbuf::key} results]} {
        fail $results
    }
    return $results
}

# One row of the candidate table
proc row {result} {
    set point [dict get $result point]
    set cells {}
    foreach corner {tt_025C_1v80 ss_100C_1v60} {
        lappend cells [format %.2f [dict get $result corners $corner worst_pct]]
    }
    foreach corner {tt_025C_1v80 ss_100C_1v60} {
        lappend cells [format %.2f [dict get $result corners $corner clock_worst_pct]]
    }
    set widths [join [lmap stage [dict get $point widths] {format %d/%d [dict get $stage wn] [dict get $stage wp]}] " "]
    format "| c%03d | %d | %s | %s | %s | %s | %.1f | %.2f |" [dict get $result index] \
        [dict get $point stages] [dict get $point taper] [dict get $point load] $widths \
        [join $cells " | "] [dict get $result delay] [dict get $result area]
}

set table_head {| run | stages | taper | load | N/P per unit, nm | worst TT % | worst SS % | clock TT % | clock SS % | delay ps | area um2 |
|---|---|---|---|---|---|---|---|---|---|---|}

# One candidate, when called by the pool
if {[lindex $argv 0] eq "-candidate"} {
    set folder [file normalize [lindex $argv 1]]
    if {[catch {candidate $folder} message]} {
        puts stderr "candidate [file tail $folder]: $message"
        exit 1
    }
    set result [::weft::views::read_file [file join $folder result.txt]]
    puts [format "clkbuf study: %s done, worst %.2f%%" [file tail $folder] [::weft::bench::clkbuf::score [dict set result index 0]]]
    exit 0
}

# Read the options
if {[catch {::weft::bench::sizing::options $argv 8} given]} {
    fail "$given\n$usage"
}
dict with given {}

# Keep the candidates that the generator accepts
proc feasible {points} {
    global drive
    set kept {}
    foreach point $points {
        if {[catch {::weft::cells::buffer clkbuf $drive [dict get $point stages] [::weft::bench::clkbuf::sizing $point]} message]} {
            puts "clkbuf study: skipped [::weft::bench::clkbuf::key $point]: $message"
            continue
        }
        lappend kept $point
    }
    return $kept
}

file mkdir $work
set started [clock seconds]
set seen [dict create]

# Coarse grid
set points [feasible [coarse]]
puts "clkbuf study: $name, [llength $points] coarse candidates, $jobs at a time, one ngspice thread each"
set results [run_all $points 0 $jobs]
foreach result $results {
    dict set seen [::weft::bench::clkbuf::key [dict get $result point]] 1
    puts [row $result]
}

# Pattern search from the best of each stage count: try one step each way on every axis, and
# halve the steps when none is better
foreach stages {2 4} {
    set steps [dict create wp 80 load 1]
    set least [dict create wp 20 load 0.5]
    set best [::weft::bench::clkbuf::best $results $stages]
    for {set round 1} {$round <= $rounds} {incr round} {
        set fresh {}
        foreach point [feasible [::weft::bench::clkbuf::neighbours [dict get $best point] $steps]] {
            set key [::weft::bench::clkbuf::key $point]
            if {![dict exists $seen $key]} {
                dict set seen $key 1
                lappend fresh $point
            }
        }
        puts "clkbuf study: $stages stages, round $round from c[format %03d [dict get $best index]], steps wp [dict get $steps wp] nm, load [dict get $steps load], [llength $fresh] new candidates"
        set new [expr {[llength $fresh] ? [run_all $fresh [llength $results] $jobs] : {}}]
        foreach result $new {
            puts [row $result]
        }
        lappend results {*}$new
        set next [::weft::bench::clkbuf::best $results $stages]
        if {[dict get $next index] == [dict get $best index]} {
            if {[dict get $steps wp] <= [dict get $least wp] && [dict get $steps load] <= [dict get $least load]} {
                puts "clkbuf study: no step improves c[format %03d [dict get $best index]] at the smallest steps"
                break
            }
            dict set steps wp [expr {max([dict get $least wp], [dict get $steps wp] / 2)}]
            dict set steps load [expr {max([dict get $least load], [dict get $steps load] / 2.0)}]
        }
        set best $next
    }
}

# Report the table and the choice
set table [concat [list $table_head] [lmap result $results {row $result}]]
set chosen [dict create]
foreach stages {2 4} {
    dict set chosen $stages [::weft::bench::clkbuf::best $results $stages]
}
set winner [::weft::bench::clkbuf::best $results]
set seconds [expr {[clock seconds] - $started}]
set date [clock format [clock seconds] -format %Y-%m-%d -gmt 1]

# One line on a chosen candidate
proc summary {result} {
    format "c%03d (%s): worst %.2f%%, clock worst %.2f%%, small-load delay %.1f ps, area %.2f um2" \
        [dict get $result index] [::weft::bench::clkbuf::key [dict get $result point]] \
        [::weft::bench::clkbuf::score $result] \
        [tcl::mathfunc::max {*}[lmap {corner figures} [dict get $result corners] {dict get $figures clock_worst_pct}]] \
        [dict get $result delay] [dict get $result area]
}
set lines [list "Best with two stages, the default: [summary [dict get $chosen 2]]." \
    "Best with four stages: [summary [dict get $chosen 4]]." \
    "Best of all: c[format %03d [dict get $winner index]]."]
puts ""
puts [join $table \n]
puts ""
puts "clkbuf study: [llength $results] candidates in $seconds s"
puts [join $lines \n]

set report [list "# Clock buffer sizing study" "" \
    "Written by `tclsh bench/sizing/clkbuf.tcl -jobs $jobs -rounds $rounds -write` on $date in $seconds s, on $name's RC-extracted netlists (signoff extract), with the balance bench at tt_025C_1v80 and ss_100C_1v60. worst is worst_pct over all 49 table points, clock is clock_worst_pct (input slew up to 0.2823 ns), delay is the mean of rise and fall at TT, 0.1225 ns and 0.5 fF, and area is from the LEF. Load is in units of MOS-capacitor gate per unit of the first stage. The first [llength $points] candidates are the coarse grid, and the rest are the pattern search from the best of each stage count." \
    "" {*}$table "" {*}$lines ""]
::weft::char::write_file [file join $work record.md] [join $report \n]
puts "clkbuf study: record in [::weft::views::relative [file join $work record.md]]"

if {$write} {
    set record [list \
        "Clock buffers, by stage count: each stage's N and P width for one unit, first stage first, in nm," \
        "the taper from stage to stage, and the MOS-capacitor load on the first stage's output in units" \
        "per unit of the first stage. Each entry is the least worst_pct of its stage count found by" \
        "bench/sizing/clkbuf.tcl on $date, over [llength $results] candidates on RC-extracted $name at the" \
        "CI corners (record in reports/clkbuf_sizing.md):" \
        [format "two stages c%03d, %.2f%%; four stages c%03d, %.2f%%." \
            [dict get $chosen 2 index] [::weft::bench::clkbuf::score [dict get $chosen 2]] \
            [dict get $chosen 4 index] [::weft::bench::clkbuf::score [dict get $chosen 4]]]]
    set path [file join $root tech sizing.tcl]
    ::weft::char::write_file $path [::weft::bench::clkbuf::rewrite [::weft::views::read_file $path] \
        [::weft::bench::clkbuf::block [dict map {stages result} $chosen {dict get $result point}] $record]]
    file mkdir [file join $root reports]
    ::weft::char::write_file [file join $root reports clkbuf_sizing.md] [join $report \n]
    puts "clkbuf study: wrote tech/sizing.tcl and reports/clkbuf_sizing.md"
}
