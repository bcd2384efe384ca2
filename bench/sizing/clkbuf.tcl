#!/usr/bin/env tclsh
# Clock buffer sizing study

set bench [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $bench]]
source [file join $root src weft.tcl]
source [file join $bench clkbuf_study.tcl]

set usage "usage: tclsh bench/sizing/clkbuf.tcl \[-drive 4|16\] \[-jobs N\] \[-rounds N\] \[-first N\] \[-write\]"
set origin bench/sizing/clkbuf.tcl
set base [file join $root build sizing clkbuf]

proc fail {message} {
    puts stderr "clkbuf study: $message"
    exit 1
}

# Build, extract and simulate one candidate in its own folder
proc candidate {folder} {
    global root origin
    set point [::weft::views::read_file [file join $folder point.txt]]
    set drive [dict get $point drive]
    set name CLKBUFX$drive
    set cell [::weft::cells::buffer clkbuf $drive [dict get $point stages] [::weft::bench::clkbuf::sizing $point]]
    set cells [file join $folder cells]
    file mkdir $cells
    ::weft::views::generate $cell $cells
    set netlist [::weft::bench::sizing::extract $root $folder $cells $name]

    # Balance bench at each CI corner; delay and energy from the TT table
    set result [dict create corners {}]
    set load [::weft::energy::load $cell]
    set command [list tclsh [file join $::bench clkbuf.tcl] -balance $folder]
    dict for {corner run} [::weft::bench::sizing::balance $root $folder $name $netlist $origin $command] {
        dict set result corners $corner [::weft::bench::clkbuf::figures [dict get $run output]]
        if {$corner eq "tt_025C_1v80"} {
            set rows [::weft::balance::read_table [dict get $run table]]
            dict set result delay [::weft::bench::clkbuf::small_delay $rows]
            dict set result energy [::weft::bench::clkbuf::energy $rows $load]
            dict set result energy_load $load
        }
    }
    if {![dict exists $result energy]} {
        error "the balance bench ran at no tt_025C_1v80 corner, so the candidate has no energy"
    }
    dict set result area [::weft::char::area $name [file join $cells $name $name.lef]]
    ::weft::char::write_file [file join $folder result.txt] $result
}

# Balance bench on a candidate at the corner in the environment, as weft balance runs it on a
# library cell. The candidate's own description goes in, because the sizing table need not hold
# an entry of its drive.
proc balance {folder results} {
    set point [::weft::views::read_file [file join $folder point.txt]]
    set cell [::weft::cells::buffer clkbuf [dict get $point drive] [dict get $point stages] \
        [::weft::bench::clkbuf::sizing $point]]
    set ::weft::balance::results $results
    ::weft::balance::main [dict get $cell name] $cell
}

# Balance bench of one candidate, when called by balance in the runner
if {[lindex $argv 0] eq "-balance"} {
    lassign $argv -> folder flag results
    if {[llength $argv] != 4 || $flag ne "-results"} {
        fail "-balance needs a candidate folder, then -results and a folder"
    }
    if {[catch {balance [file normalize $folder] [file normalize $results]} message]} {
        puts stderr "weft: $message"
        exit 1
    }
    exit 0
}

# One candidate, when called by the pool
if {[lindex $argv 0] eq "-candidate"} {
    set folder [file normalize [lindex $argv 1]]
    if {[catch {candidate $folder} message]} {
        puts stderr "candidate [file tail $folder]: $message"
        exit 1
    }
    set result [dict replace [::weft::views::read_file [file join $folder result.txt]] index 0]
    puts [format "clkbuf study: %s done, worst %.2f%%, operating %.2f%%, %.2f fJ" [file tail $folder] \
        [::weft::bench::clkbuf::score $result] [::weft::bench::clkbuf::operating $result] [dict get $result energy]]
    exit 0
}

# Read the options
if {[catch {::weft::bench::sizing::options $argv 8 {drive 4 first 0}} given]} {
    fail "$given\n$usage"
}
dict with given {}
if {$drive ni $::weft::bench::clkbuf::drives} {
    fail "-drive must be one of [join $::weft::bench::clkbuf::drives {, }], got '$drive'\n$usage"
}
set name CLKBUFX$drive
set work [file join $base X$drive]
set sizing_path [file join $root tech sizing.tcl]
if {[catch {::weft::bench::clkbuf::read_sizing [::weft::views::read_file $sizing_path]} found]} {
    fail "tech/sizing.tcl: $found"
}
lassign $found table records
set current ""
if {$drive == 4} {
    if {![dict exists $table 4 2]} {
        fail "tech/sizing.tcl has no two-stage clkbuf entry of drive 4 to start from"
    }
    set current [dict get $table 4 2]
}

# Run candidates, jobs at a time, each in its own folder, and read their results
proc run_all {points first} {
    global work bench jobs
    if {[catch {::weft::bench::sizing::run $work [file join $bench clkbuf.tcl] $points $first $jobs \
            ::weft::bench::clkbuf::key} results]} {
        fail $results
    }
    return $results
}

# Keep the candidates that the generator builds as asked, and list the others with its message
proc feasible {points} {
    global refused
    set kept {}
    foreach point $points {
        set key [::weft::bench::clkbuf::key $point]
        if {[catch {
            set cell [::weft::cells::buffer clkbuf [dict get $point drive] [dict get $point stages] \
                [::weft::bench::clkbuf::sizing $point]]
            ::weft::layout::plan $cell
            set difference [::weft::bench::clkbuf::drawn $point $cell]
            if {$difference ne ""} {
                error "the generator ignored part of the entry: $difference"
            }
        } message]} {
            puts "clkbuf study: skipped $key: $message"
            lappend refused [list $key $message]
            continue
        }
        lappend kept $point
    }
    return $kept
}

# One row of the candidate table; a result without one of its figures ends the study
proc row {result} {
    set point [dict get $result point]
    set cells {}
    foreach figure {worst_pct operating_pct clock_worst_pct} {
        foreach corner {tt_025C_1v80 ss_100C_1v60} {
            if {![dict exists $result corners $corner $figure]} {
                fail "candidate [::weft::bench::clkbuf::name $result] has no $figure at $corner"
            }
            lappend cells [format %.2f [dict get $result corners $corner $figure]]
        }
    }
    set widths [join [lmap stage [dict get $point widths] {format %d/%d [dict get $stage wn] [dict get $stage wp]}] " "]
    set gates [join [lmap stage [dict get $point widths] {
        set ln [dict get $stage ln]
        set lp [dict get $stage lp]
        format %s/%s [expr {$ln == $lp ? $ln : "$ln:$lp"}] [dict get $stage stack]
    }] " "]
    format "| c%03d | %d | %s | %s | %s | %s | %s | %s | %.2f | %.2f | %.1f | %.2f |" [dict get $result index] \
        [dict get $point stages] [dict get $point taper] [dict get $point load] \
        [expr {[dict get $point load] > 0 ? [dict get $point load_l] : "-"}] $widths $gates \
        [join $cells " | "] [dict get $result energy] [expr {1000.0 * [dict get $result energy_load]}] \
        [dict get $result delay] [dict get $result area]
}

set table_head {| run | stages | taper | load | load l nm | N/P per unit nm | l nm (N:P)/stack | worst TT % | worst SS % | operating TT % | operating SS % | clock TT % | clock SS % | energy fJ | energy load fF | delay ps | area um2 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|}

file mkdir $work
set started [clock seconds]
set seen [dict create]
set refused {}

# Coarse grid
set points [::weft::bench::clkbuf::coarse $drive $current]
if {$first > 0} {
    set points [lrange $points 0 $first-1]
}
foreach point $points {
    dict set seen [::weft::bench::clkbuf::key $point] 1
}
set points [feasible $points]
if {![llength $points]} {
    fail "the generator builds none of the coarse candidates"
}
puts "clkbuf study: $name, [llength $points] coarse candidates, $jobs at a time, one ngspice thread each"
set results [run_all $points 0]
set coarse_count [llength $results]
foreach result $results {
    puts [row $result]
}

# Pattern search from the leader of each first-stage family within reach: try one step each way
# on every axis, and halve the steps when none is better
set reach 15
if {[catch {::weft::bench::clkbuf::leaders $results $reach} starts]} {
    fail $starts
}
puts "clkbuf study: [llength $starts] families within $reach%: [join [lmap start $starts {::weft::bench::clkbuf::family [dict get $start point]}] {; }]"
foreach best $starts {
    set family [::weft::bench::clkbuf::family [dict get $best point]]
    if {[catch {::weft::bench::clkbuf::search [dict get $best point] $rounds} search]} {
        fail $search
    }
    set steps [dict get $search steps]
    set least [dict get $search least]
    for {set round 1} {$round <= [dict get $search rounds]} {incr round} {
        set fresh {}
        foreach point [::weft::bench::clkbuf::neighbours [dict get $best point] $steps] {
            set key [::weft::bench::clkbuf::key $point]
            if {![dict exists $seen $key]} {
                dict set seen $key 1
                lappend fresh $point
            }
        }
        set fresh [feasible $fresh]
        puts "clkbuf study: $family, round $round from c[format %03d [dict get $best index]], steps [join [lmap {axis step} $steps {string cat "$axis " [::weft::bench::clkbuf::number $step]}] {, }], [llength $fresh] new candidates"
        set new [expr {[llength $fresh] ? [run_all $fresh [llength $results]] : {}}]
        foreach result $new {
            puts [row $result]
        }
        lappend results {*}$new
        set members {}
        foreach result $results {
            if {[::weft::bench::clkbuf::family [dict get $result point]] eq $family} {
                lappend members $result
            }
        }
        if {[catch {::weft::bench::clkbuf::leader $members} next]} {
            fail $next
        }
        if {[dict get $next index] == [dict get $best index]} {
            set smallest 1
            dict for {axis step} $steps {
                if {$step > [dict get $least $axis]} {
                    set smallest 0
                }
            }
            if {$smallest} {
                puts "clkbuf study: no step improves c[format %03d [dict get $best index]] at the smallest steps"
                break
            }
            dict for {axis step} $steps {
                set half [expr {$axis eq "load" ? $step / 2.0 : $step / 2}]
                dict set steps $axis [expr {max([dict get $least $axis], $half)}]
            }
        }
        set best $next
    }
}

# Print the table, then choose
set rows [concat [list $table_head] [lmap result $results {row $result}]]
set seconds [expr {[clock seconds] - $started}]
set date [clock format [clock seconds] -format %Y-%m-%d -gmt 1]
puts ""
puts [join $rows \n]
puts ""
puts "clkbuf study: [llength $results] candidates run, [llength $refused] skipped, in $seconds s"
if {[catch {::weft::bench::clkbuf::best $results} chosen]} {
    fail $chosen
}
set chosen_point [dict get $chosen point]
set chosen_name c[format %03d [dict get $chosen index]]

# Weigh the choice against the current entry of drive 4
set replace 1
set decision ""
if {$drive == 4} {
    set current_key [::weft::bench::clkbuf::key [::weft::bench::clkbuf::point 4 2 $current]]
    set current_result ""
    foreach result $results {
        if {[::weft::bench::clkbuf::key [dict get $result point]] eq $current_key} {
            set current_result $result
        }
    }
    if {$current_result eq ""} {
        fail "the current entry ($current_key) has no result to weigh the choice against"
    }
    lassign [::weft::bench::clkbuf::replaces $current_result $chosen] replace why
    set decision [expr {$replace ? "The two-stage entry of drive 4 is replaced by $chosen_name: $why." \
        : "The two-stage entry of drive 4 is kept: $why."}]
}

set figures [format "worst %.2f%% (TT %.2f%%, SS %.2f%%), operating %.2f%% (TT %.2f%%, SS %.2f%%), clock worst %.2f%%, %.2f fJ a cycle, small-load delay %.1f ps, area %.2f um2" \
    [::weft::bench::clkbuf::score $chosen] \
    [dict get $chosen corners tt_025C_1v80 worst_pct] [dict get $chosen corners ss_100C_1v60 worst_pct] \
    [::weft::bench::clkbuf::operating $chosen] \
    [dict get $chosen corners tt_025C_1v80 operating_pct] [dict get $chosen corners ss_100C_1v60 operating_pct] \
    [tcl::mathfunc::max {*}[lmap {corner values} [dict get $chosen corners] {dict get $values clock_worst_pct}]] \
    [dict get $chosen energy] [dict get $chosen delay] [dict get $chosen area]]
set lines [list "Chosen: $chosen_name ([::weft::bench::clkbuf::key $chosen_point]), $figures. [::weft::bench::clkbuf::reason $results $chosen]"]
if {$decision ne ""} {
    lappend lines "" $decision
}

# The chosen candidate beside the kit's clock buffer at the energy point, from the kit's TT Liberty
set pair [::weft::kit::pair $name]
set energy_load [dict get $chosen energy_load]
set slew $::weft::bench::clkbuf::energy_slew
set chosen_table [file join $work $chosen_name tt_025C_1v80 balance_table.tsv]
if {[catch {
    set ours [::weft::energy::at [::weft::balance::read_table $chosen_table] $slew $energy_load]
    dict set ours energy_fJ [dict get $chosen energy]
    dict set ours area_um2 [dict get $chosen area]
    set theirs [::weft::kit::kit_side [::weft::kit::liberty tt_025C_1v80] [dict get $pair cell] \
        [dict get $pair output] $slew $energy_load $::weft::bench::clkbuf::energy_vdd]
    set targets [::weft::bench::clkbuf::targets $ours $theirs]
} message]} {
    fail "targets of $chosen_name: $message"
}
lappend lines "" [format "Targets against %s at TT, %.4g ns and %.2f fF, from the kit's TT Liberty. The edge is the slower of the rise and fall delay at that point." \
    [dict get $pair cell] $slew [expr {$energy_load * 1000.0}]] "" \
    "| figure | $name | [dict get $pair cell] | ratio | target | met |" "|---|---|---|---|---|---|"
foreach row $targets {
    lassign $row figure value kit ratio limit met
    set unit [dict get {energy fJ area um2 edge ps} $figure]
    lappend lines [format "| %s (%s) | %.2f | %.2f | %.3f | %s | %s |" $figure $unit $value $kit $ratio $limit [expr {$met ? "yes" : "no, missed"}]]
}
if {!$write} {
    lappend lines "" "This run was made without -write, so it left tech/sizing.tcl as it was."
} elseif {$drive == 4 && !$replace} {
    lappend lines "" "Nothing was written into tech/sizing.tcl."
} else {
    lappend lines "" "The choice was written into tech/sizing.tcl as $name's two-stage entry."
}
puts [join $lines \n]

# Report section of this drive
set command "tclsh bench/sizing/clkbuf.tcl -drive $drive -jobs $jobs -rounds $rounds[expr {$first > 0 ? " -first $first" : ""}][expr {$write ? " -write" : ""}]"
set section [list "Written by `$command` on $date in $seconds s. Runs c000 to c[format %03d [expr {$coarse_count - 1}]] are the coarse grid, and the rest are the pattern search from the leader of each first-stage family within 15%." \
    "" {*}$rows ""]
if {[llength $refused]} {
    lappend section "The generator refused these candidates, which did not run:" "" "| candidate | message |" "|---|---|"
    foreach item $refused {
        lassign $item key message
        lappend section "| $key | [string map [list | \\| \n " "] $message] |"
    }
    lappend section ""
}
lappend section {*}$lines
set head "Each candidate is built with `::weft::cells::buffer`, extracted with RC by `signoff extract` and run through the balance bench at tt_025C_1v80 and ss_100C_1v60. worst is worst_pct over all 49 table points, operating is operating_pct (input slew up to 0.2823 ns and load up to 4 times the energy load) and clock is clock_worst_pct (input slew up to 0.2823 ns). The energy is that of one cycle at TT with a 0.1224745 ns input slew and a load of 4 units of the candidate's own output stage (the energy load, from INVX1's input capacitance in the TT Liberty), taken from the candidate's TT balance table, linear in load between the two table loads around it, as rise plus fall internal energy plus C VDD^2 at 1.80 V. delay is the mean of rise and fall at TT, 0.1225 ns and 0.5 fF, and area is from the LEF. load is the MOS-capacitor gate on n1 in units per unit of the first stage, and l/stack gives each stage's gate length (N:P where the two differ) and series devices. The output stage has the unit's N, [dict get $::weft::sizing::unit wn] nm, per unit, and the first stage's N is one of the search's axes. After the coarse grid, the pattern search starts from the leader of each first-stage family (its units and stack) whose worst is within 15%, and steps each P width, the first stage's N width, the load, the first stage's N and P gate lengths and the load's gate length. A series first stage steps its N width by 20 nm down to 5 nm, against 40 nm down to 10 nm, and runs twice the rounds. A candidate's worst and operating are the larger of its two corners. A candidate whose worst is above 10% is never chosen. Among those whose worst is at most 9% and operating at most 2%, the least energy wins, then the smaller area, the shorter delay and the earlier run. When none of those within 9% is within 2% operating, the least operating among them wins, then the same order. When none is within 9%, the least worst wins, then the same order. For drive 4 the first candidate is the entry in tech/sizing.tcl when the run began. -write writes the choice over it when the choice is in a better tier of that order than the entry, or in the same tier comes first at an equal or smaller area."

set record_path [file join $base record.md]
set old [expr {[file exists $record_path] ? [::weft::views::read_file $record_path] : ""}]
if {[catch {::weft::bench::clkbuf::merge_report $old $drive [join $section \n] $head} text]} {
    fail "[::weft::views::relative $record_path]: $text"
}
::weft::char::write_file $record_path $text
puts "clkbuf study: record in [::weft::views::relative $record_path]"

if {!$write} {
    exit 0
}

# Write the sizing table first when the choice goes in, then the report
set report_path [file join $root reports clkbuf_sizing.md]
set old [expr {[file exists $report_path] ? [::weft::views::read_file $report_path] : ""}]
if {[catch {::weft::bench::clkbuf::merge_report $old $drive [join $section \n] $head} report]} {
    fail "reports/clkbuf_sizing.md: $report"
}
if {$replace} {
    set record [list "The two-stage entry is $chosen_name of `$command` on $date, over [llength $results] candidates on RC-extracted $name at the CI corners (record in reports/clkbuf_sizing.md): $figures. [::weft::bench::clkbuf::reason $results $chosen]"]
    if {$drive == 4} {
        lappend record "Against the entry before it, $why."
    }
    if {[dict exists $table $drive 4]} {
        lappend record "The four-stage entry stays as an earlier run chose it."
    }
    set record [join $record " "]
    if {[catch {::weft::bench::clkbuf::write_sizing [::weft::views::read_file $sizing_path] $drive \
            [::weft::bench::clkbuf::sizing $chosen_point] $record} text]} {
        fail "tech/sizing.tcl: $text"
    }
    ::weft::char::write_file $sizing_path $text
    puts "clkbuf study: wrote $name's two-stage entry into tech/sizing.tcl"
}
file mkdir [file dirname $report_path]
::weft::char::write_file $report_path $report
puts "clkbuf study: wrote reports/clkbuf_sizing.md"
