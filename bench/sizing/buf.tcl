#!/usr/bin/env tclsh
# Buffer sizing study

set bench [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $bench]]
source [file join $root src weft.tcl]
source [file join $bench buf_study.tcl]

set usage "usage: tclsh bench/sizing/buf.tcl \[-jobs N\] \[-rounds N\] \[-write\]"
set drives {2 8}
set work [file join $root build sizing buf]
set origin bench/sizing/buf.tcl
set kit {2 sky130_fd_sc_hd__buf_2 8 sky130_fd_sc_hd__buf_8}

# Coarse candidates, in the order they run: drive, taper, first-stage P, output-stage P
proc coarse {} {
    global drives
    set points {}
    foreach drive $drives {
        foreach taper {1.25 1.5 1.75 2 2.5 3 4} {
            foreach wp1 {850 1050 1250 1450} {
                foreach wp2 {850 1050 1250 1450} {
                    lappend points [::weft::bench::buf::point $drive $taper $wp1 $wp2]
                }
            }
        }
    }
    return $points
}

proc fail {message} {
    puts stderr "buf study: $message"
    exit 1
}

# Build, extract and simulate one candidate in its own folder
proc candidate {folder} {
    global root origin
    set point [::weft::views::read_file [file join $folder point.txt]]
    set drive [dict get $point drive]
    set name BUFX$drive
    set cell [::weft::cells::buffer buf $drive 2 [::weft::bench::buf::sizing $point]]
    set cells [file join $folder cells]
    file mkdir $cells
    ::weft::views::generate $cell $cells
    set netlist [::weft::bench::sizing::extract $root $folder $cells $name]

    # One rise and one fall at TT
    set corner [::weft::bench::sizing::corner $::weft::bench::buf::corner]
    set vdd [dict get $corner vdd]
    set text [::weft::bench::buf::deck $name $netlist $point [::weft::bench::sizing::header $corner $origin] $vdd]
    set run [file join $folder delay]
    set figures [::weft::bench::delay::run $text $run delay \
        $::weft::bench::buf::names $::weft::bench::buf::levels]
    ::weft::bench::delay::check_settled $figures $vdd [::weft::bench::delay::settle point] \
        [file join $run delay.sp] [file join $run delay.log]

    set result [::weft::bench::buf::delays $figures $vdd]
    dict set result driver_ps [::weft::bench::buf::driver_delay \
        [file join $root $::weft::bench::buf::driver_liberty] [dict get $result input_ff]]
    dict set result area [::weft::char::area $name [file join $cells $name $name.lef]]
    ::weft::char::write_file [file join $folder result.txt] $result
}

# Balance bench on a chosen candidate's netlist at both CI corners
proc balance {folder} {
    global root origin
    set point [::weft::views::read_file [file join $folder point.txt]]
    set name BUFX[dict get $point drive]
    set netlist [file join $folder extracted $name.spice]
    set figures [dict create]
    dict for {corner run} [::weft::bench::sizing::balance $root $folder $name $netlist $origin] {
        dict set figures $corner [dict remove [::weft::balance::figures [dict get $run table]] missed]
    }
    ::weft::char::write_file [file join $folder balance.txt] $figures
}

# One candidate or one balance run, when called by the pool
if {[lindex $argv 0] in {-candidate -balance}} {
    set mode [lindex $argv 0]
    set folder [file normalize [lindex $argv 1]]
    if {[catch {[string range $mode 1 end] $folder} message]} {
        puts stderr "[string range $mode 1 end] [file tail $folder]: $message"
        exit 1
    }
    if {$mode eq "-candidate"} {
        set result [::weft::views::read_file [file join $folder result.txt]]
        puts [format "buf study: %s done, tr %.2f ps, tf %.2f ps" [file tail $folder] \
            [dict get $result tr_ps] [dict get $result tf_ps]]
    } else {
        puts "buf study: [file tail $folder] balance done"
    }
    exit 0
}

# Read the options
if {[catch {::weft::bench::sizing::options $argv 6} given]} {
    fail "$given\n$usage"
}
dict with given {}

# Split points into those that the generator builds and a report row for each one it refuses
proc buildable {points} {
    global entries
    set kept {}
    foreach point $points {
        set drive [dict get $point drive]
        if {[catch {::weft::layout::plan [::weft::cells::buffer buf $drive 2 [::weft::bench::buf::sizing $point]]} message]} {
            puts "buf study: not buildable: [::weft::bench::buf::key $point]: $message"
            lappend entries [dict create point $point refused $message]
            continue
        }
        lappend kept $point
    }
    return $kept
}

# Run points that the generator builds, and add every point to the report in order
proc run_points {points} {
    global work bench jobs entries results
    set before [llength $entries]
    set kept [buildable $points]
    if {![llength $kept]} {
        return {}
    }
    if {[catch {::weft::bench::sizing::run $work [file join $bench buf.tcl] $kept [llength $results] $jobs \
            ::weft::bench::buf::key} new]} {
        fail $new
    }
    foreach result $new {
        if {[catch {::weft::bench::buf::figures $result} message]} {
            fail $message
        }
        puts [row $result]
    }

    # Keep the report in the order the points were given, refused ones in their places
    set refused [lrange $entries $before end]
    set entries [lrange $entries 0 $before-1]
    foreach point $points {
        set found 0
        foreach result $new {
            if {[dict get $result point] eq $point} {
                lappend entries $result
                set found 1
            }
        }
        if {!$found} {
            foreach entry $refused {
                if {[dict get $entry point] eq $point} {
                    lappend entries $entry
                }
            }
        }
    }
    lappend results {*}$new
    return $new
}

# Widths of a point's stages as one table cell
proc widths {point} {
    join [lmap stage [dict get $point widths] {dict get $stage wp}] " / "
}

# One row of the candidate table
proc row {entry} {
    set point [dict get $entry point]
    if {[dict exists $entry refused]} {
        return [format "| - | %d | %s | %s | | | | | | | | | | not buildable: %s |" [dict get $point drive] \
            [dict get $point taper] [widths $point] [dict get $entry refused]]
    }
    set figures [::weft::bench::buf::figures $entry]
    format "| c%03d | %d | %s | %s | %.2f | %.2f | %.2f | %.2f | %.2f | %.2f | %.2f | %.2f | %.2f | %s |" \
        [dict get $entry index] [dict get $point drive] [dict get $point taper] [widths $point] \
        [dict get $entry tr_ps] [dict get $entry tf_ps] [dict get $figures mean] [dict get $figures pct] \
        [dict get $entry input_ff] [dict get $entry driver_ps] [dict get $figures driven] \
        [dict get $entry load_ff] [dict get $entry area] [::weft::bench::buf::verdict $entry]
}

set table_head {| run | drive | taper | P per unit, stage 1 / 2 (nm) | tr (ps) | tf (ps) | mean (ps) | difference (%) | input (fF) | driver (ps) | driven (ps) | load (fF) | area (um2) | verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|}

file mkdir $work
set started [clock seconds]
set entries {}
set results {}
set seen [dict create]

# Coarse grid
set points [coarse]
foreach point $points {
    dict set seen [::weft::bench::buf::key $point] 1
}
puts "buf study: [llength $points] coarse candidates, $jobs at a time, one ngspice thread each"
run_points $points
set coarse_count [llength $entries]

# Pattern search from the best of each drive: try one step each way on each stage's P width, and
# halve the step when none is better
set chosen [dict create]
foreach drive $drives {
    set step 160
    set least 20
    if {[catch {::weft::bench::buf::best $results $drive} best]} {
        fail $best
    }
    for {set round 1} {$round <= $rounds} {incr round} {
        set fresh {}
        foreach point [::weft::bench::buf::neighbours [dict get $best point] $step] {
            set key [::weft::bench::buf::key $point]
            if {![dict exists $seen $key]} {
                dict set seen $key 1
                lappend fresh $point
            }
        }
        puts "buf study: BUFX$drive, round $round from c[format %03d [dict get $best index]], step $step nm, [llength $fresh] new candidates"
        run_points $fresh
        set next [::weft::bench::buf::best $results $drive]
        if {[dict get $next index] == [dict get $best index]} {
            if {$step <= $least} {
                puts "buf study: no step improves c[format %03d [dict get $best index]] at the smallest step"
                break
            }
            set step [expr {max($least, $step / 2)}]
        }
        set best $next
    }
    dict set chosen $drive $best
}

# Balance of the chosen candidates over the whole table at both CI corners
set folders [lmap drive $drives {file join $work [format c%03d [dict get $chosen $drive index]]}]
foreach folder $folders {
    file delete -force [file join $folder balance.txt]
}
puts "buf study: balance bench on [join [lmap folder $folders {file tail $folder}] {, }] at the CI corners"
lassign [::weft::bench::sizing::pool $work [file join $bench buf.tcl] $folders [expr {min($jobs, [llength $folders])}] -balance] status message
set balances [dict create]
foreach drive $drives folder $folders {
    set path [file join $folder balance.txt]
    if {![file readable $path]} {
        fail "balance of [file tail $folder] (BUFX$drive) has no result; see $folder"
    }
    dict set balances BUFX$drive [::weft::views::read_file $path]
}
if {$status} {
    fail "a balance run failed: $message"
}

# The kit's buffers from their own tables
set corners {tt_025C_1v80 ss_100C_1v60}
foreach drive $drives {
    set cell [dict get $kit $drive]
    if {[catch {exec tclsh [file join $root bench char balance_kit.tcl] $cell 2>@1} output]} {
        fail "bench/char/balance_kit.tcl $cell failed:\n$output"
    }
    if {[catch {::weft::bench::buf::kit_figures $output $corners} figures]} {
        fail "$cell: $figures"
    }
    dict set balances $cell $figures
}

# Report the table, the choice and the balance
set seconds [expr {[clock seconds] - $started}]
set date [clock format [clock seconds] -format %Y-%m-%d -gmt 1]
set table [concat [list $table_head] [lmap entry $entries {row $entry}]]
set choice [list "| drive | run | taper | P per unit, stage 1 / 2 (nm) | tr (ps) | tf (ps) | mean (ps) | difference (%) | input (fF) | driven (ps) | load (fF) | area (um2) |" \
    "|---|---|---|---|---|---|---|---|---|---|---|---|"]
foreach drive $drives {
    set result [dict get $chosen $drive]
    set figures [::weft::bench::buf::figures $result]
    lappend choice [format "| BUFX%d | c%03d | %s | %s | %.2f | %.2f | %.2f | %.2f | %.2f | %.2f | %.2f | %.2f |" $drive \
        [dict get $result index] [dict get $result point taper] [widths [dict get $result point]] \
        [dict get $result tr_ps] [dict get $result tf_ps] [dict get $figures mean] [dict get $figures pct] \
        [dict get $result input_ff] [dict get $figures driven] [dict get $result load_ff] [dict get $result area]]
}
set balance [list "| cell | corner | worst_pct | points above 10% | clock_worst_pct |" "|---|---|---|---|---|"]
foreach drive $drives {
    foreach cell [list BUFX$drive [dict get $kit $drive]] {
        foreach corner $corners {
            set figures [dict get $balances $cell $corner]
            lappend balance [format "| %s | %s | %.2f | %d | %.2f |" $cell $corner [dict get $figures worst_pct] \
                [dict get $figures misses] [dict get $figures clock_worst_pct]]
        }
    }
}

set command "tclsh bench/sizing/buf.tcl -jobs $jobs -rounds $rounds[expr {$write ? " -write" : ""}]"
set report [list "# Buffer sizing study" "" \
    "Generated by `$command` on $date in $seconds s, $jobs candidates at a time with one ngspice thread each." "" \
    "Each candidate is built with `::weft::cells::buffer`, extracted with RC by `signoff extract` and simulated at tt_025C_1v80 with a 0.1224745 ns input ramp. The load on Y is 4 unit inverters of the output stage's widths for each unit of drive, with open outputs, and load is the charge that it takes over an edge divided by VDD, the mean of both edges. tr and tf are the delays from A to Y rising and falling, 50% to 50%. input is the charge that A takes over an edge divided by VDD, the mean of both edges, and driver is the mean of INVX1's rise and fall delay into that capacitance at 0.1225 ns, from the committed TT Liberty. driven is the mean delay plus the driver's, so a larger first stage pays for the input capacitance that it adds to the stage before it. A candidate is kept when tr and tf lie within 5% of their mean, and the kept candidate of each drive with the least driven delay, then the least area from the LEF, is chosen. N is the unit's [dict get $::weft::sizing::unit wn] nm per unit in every stage. The first $coarse_count rows are the coarse grid, and the rest are the pattern search from the best of each drive." \
    "" {*}$table "" "## Chosen entries" "" {*}$choice "" \
    "## Balance over the table" "" \
    "The chosen candidates run through `weft balance` on their extracted netlists, and the kit's buffers through `bench/char/balance_kit.tcl`, from their own tables at the characteriser's slews and the kit's TT loads. A buffer has no balance limit, and the 10% column only counts points." \
    "" {*}$balance ""]
::weft::char::write_file [file join $work record.md] [join $report \n]
puts ""
puts [join $table \n]
puts ""
puts [join $choice \n]
puts ""
puts [join $balance \n]
puts ""
puts "buf study: [llength $results] candidates run, [expr {[llength $entries] - [llength $results]}] not buildable, in $seconds s"
puts "buf study: record in [::weft::views::relative [file join $work record.md]]"

if {$write} {
    set record [list \
        "Buffers, by drive: each stage's N and P width for one unit, first stage first, in nm, and the" \
        "taper from stage to stage. Each entry is the least mean of rise and fall delay plus INVX1's" \
        "delay into its input capacitance, with rise and fall within 5% of their mean, at TT, 0.1225 ns" \
        "and a load of 4 output-stage units per unit of drive, found by bench/sizing/buf.tcl on $date" \
        "over [llength $results] candidates on RC-extracted BUFX2 and BUFX8 (record in" \
        "reports/buf_sizing.md):" \
        [join [lmap drive $drives {
            set result [dict get $chosen $drive]
            set figures [::weft::bench::buf::figures $result]
            format "BUFX%d c%03d, %.2f ps with %.2f fF at A, %.2f ps with INVX1's" $drive [dict get $result index] \
                [dict get $figures mean] [dict get $result input_ff] [dict get $figures driven]
        }] "; "].]
    set path [file join $root tech sizing.tcl]
    if {[catch {::weft::bench::sizing::rewrite [::weft::views::read_file $path] buf \
            [::weft::bench::buf::block [dict map {drive result} $chosen {dict get $result point}] $record]} text]} {
        fail $text
    }
    ::weft::char::write_file $path $text
    file mkdir [file join $root reports]
    ::weft::char::write_file [file join $root reports buf_sizing.md] [join $report \n]
    puts "buf study: wrote tech/sizing.tcl and reports/buf_sizing.md"
}
