# Clock tree study tests

package require tcltest
namespace import ::tcltest::*
::tcltest::configure -verbose {pass error} {*}$argv
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $::test_root bench cts cts.tcl]
source [file join $::test_root bench cts report.tcl]

set cases [file join $::test_root tests cases cts]
proc case {name} { file join $::cases $name }

# Round each figure to 0.1 ps
proc picoseconds {figures keys} {
    lmap key $keys {format %.1f [expr {1000.0 * [dict get $figures $key]}]}
}

# Leaf arithmetic against the hand calculation

test cts-leaves-1 {rising edge latest: skew 850 - 790, means 816.7 and 806.7, distortion +10 ps} -body {
    picoseconds [::weft::bench::cts::leaf_figures [::weft::bench::cts::read_leaves [case late_rise.tsv]]] \
        {skew fall_skew insertion fall_insertion distortion}
} -result {60.0 40.0 816.7 806.7 10.0}

test cts-leaves-2 {falling edge latest: the same values on the other edge give -10 ps} -body {
    picoseconds [::weft::bench::cts::leaf_figures [::weft::bench::cts::read_leaves [case late_fall.tsv]]] \
        {skew fall_skew insertion fall_insertion distortion}
} -result {40.0 60.0 806.7 816.7 -10.0}

test cts-leaves-3 {the falling latency is taken from the falling edge, not from time 0} -body {
    set table [::weft::bench::cts::read_leaves [case late_rise.tsv]]
    dict set table fall_edge 1.5
    picoseconds [::weft::bench::cts::leaf_figures $table] {fall_insertion distortion}
} -result {1306.7 -490.0}

test cts-leaves-4 {the earliest and latest leaves are found wherever they stand} -body {
    set figures [::weft::bench::cts::leaf_figures [::weft::bench::cts::read_leaves [case late_rise.tsv]]]
    list [dict get $figures sinks] [picoseconds $figures {earliest latest}]
} -result {3 {790.0 850.0}}

test cts-leaves-garbled {an arrival that is no number is refused with its line} -body {
    ::weft::bench::cts::read_leaves [case garbled.tsv]
} -returnCodes error -match glob -result {*garbled.tsv:4: not a pin with two arrival times}

test cts-leaves-empty {a table without leaves is refused} -body {
    ::weft::bench::cts::read_leaves [case empty.tsv]
} -returnCodes error -match glob -result {*empty.tsv holds no leaves}

test cts-leaves-missing {a missing table is refused} -body {
    ::weft::bench::cts::read_leaves [case no_such.tsv]
} -returnCodes error -match glob -result {leaf table *no_such.tsv is missing}

# Tree table

test cts-tree-1 {counts by master, levels from the deepest sink, and the cells that drive nothing} -body {
    set tree [::weft::bench::cts::read_tree [case tree.tsv]]
    list [::weft::bench::cts::count_text [dict get $tree counts]] [dict get $tree levels] \
        [dict get $tree sinks] [dict get $tree idle]
} -result {{2 CLKBUFX16, 1 CLKBUFX4, 1 clkinv_1} 3 3 {clkinv_1 1}}

test cts-tree-garbled {a depth that is no number is refused with its line} -body {
    ::weft::bench::cts::read_tree [case tree_garbled.tsv]
} -returnCodes error -match glob -result {*tree_garbled.tsv:2: not a tree cell or sink line}

# OpenSTA's skew

test cts-sta-skew {the setup skew line is read} -body {
    ::weft::bench::cts::sta_skew "Clock clk\n   0.8400 source latency a/CLK ^\n  -0.8200 target latency b/CLK ^\n   0.1000 clock uncertainty\n   0.0000 CRPR\n--------------\n   0.1200 setup skew\n"
} -result 0.1200

test cts-sta-skew-missing {a report without a setup skew line is refused} -body {
    ::weft::bench::cts::sta_skew "Clock clk\nNo launch/capture paths found.\n"
} -returnCodes error -result {report_clock_skew gave no setup skew line}

test cts-sta-pair {the worst pair's pins and latencies are read, the target's sign turned} -body {
    ::weft::bench::cts::sta_pair "Clock clk\n 0.3870 source latency a/CLK ^\n-0.3626 target latency b/CLK ^\n 0.1000 clock uncertainty\n"
} -result {source_pin a/CLK source 0.3870 target_pin b/CLK target 0.3626}

test cts-sta-pair-missing {a report without a target latency line is refused} -body {
    ::weft::bench::cts::sta_pair "Clock clk\n 0.3870 source latency a/CLK ^\n"
} -returnCodes error -result {report_clock_skew gave no rising-edge source and target latency lines}

test cts-sta-latency-missing {a report_clock_latency without its falling section is refused} -body {
    ::weft::bench::cts::sta_latency "Clock clk\nrise -> rise\n    min     max\n 0.3626  0.3871 latency\n         0.0245 skew\n"
} -returnCodes error -result {report_clock_latency gave no 'fall -> fall' section}

test cts-sta-latency-garbled {a section whose skew is no number is refused} -body {
    ::weft::bench::cts::sta_latency "rise -> rise\n 0.3626  0.3871 latency\n         0.0245 skew\n\nfall -> fall\n 0.3857  0.4097 latency\n         n/a skew\n"
} -returnCodes error -result {report_clock_latency's 'fall -> fall' section has no latency and skew lines}

# The routed weft block against OpenSTA's own reports of it

proc block_file {name} {
    set channel [open [file join [case block] $name]]
    set text [read $channel]
    close $channel
    return $text
}

# Differences in ps, rounded to 0.01 ps
proc differences {pairs} {
    lmap {ours theirs} $pairs {format %.2f [expr {1000.0 * abs($ours - $theirs)}]}
}

test cts-second-skew {the leaf skew and the earliest and latest leaves of each edge match report_clock_latency within 0.1 ps} -body {
    set table [::weft::bench::cts::read_leaves [file join [case block] leaves.tsv]]
    set figures [::weft::bench::cts::leaf_figures $table]
    set sta [::weft::bench::cts::sta_latency [block_file clock_latency.txt]]
    set fall_edge [dict get $table fall_edge]
    set falls [lsort -real [lmap leaf [dict get $table leaves] {expr {[lindex $leaf 2] - $fall_edge}}]]
    set found [differences [list \
        [dict get $figures skew] [dict get $sta rise skew] \
        [dict get $figures fall_skew] [dict get $sta fall skew] \
        [dict get $figures earliest] [dict get $sta rise least] \
        [dict get $figures latest] [dict get $sta rise greatest] \
        [lindex $falls 0] [dict get $sta fall least] \
        [lindex $falls end] [dict get $sta fall greatest]]]
    lmap difference $found {expr {$difference <= 0.1}}
} -result {1 1 1 1 1 1}

test cts-second-pair {the leaf table gives report_clock_skew's launch and capture latencies within 0.1 ps} -body {
    set table [::weft::bench::cts::read_leaves [file join [case block] leaves.tsv]]
    set pair [::weft::bench::cts::sta_pair [block_file clock_skew.txt]]
    set rise_edge [dict get $table rise_edge]
    foreach leaf [dict get $table leaves] {
        dict set arrivals [lindex $leaf 0] [expr {[lindex $leaf 1] - $rise_edge}]
    }
    lmap difference [differences [list \
        [dict get $arrivals [dict get $pair source_pin]] [dict get $pair source] \
        [dict get $arrivals [dict get $pair target_pin]] [dict get $pair target]]] {expr {$difference <= 0.1}}
} -result {1 1}

test cts-second-distortion {the distortion, -7.3 ps, lies within 2 ps of the one from report_clock_latency's spreads, which a swapped edge would turn to +7.3 ps} -body {
    set figures [::weft::bench::cts::leaf_figures [::weft::bench::cts::read_leaves [file join [case block] leaves.tsv]]]
    set sta [::weft::bench::cts::sta_latency [block_file clock_latency.txt]]
    set middle [expr {([dict get $sta rise least] + [dict get $sta rise greatest]) / 2.0
        - ([dict get $sta fall least] + [dict get $sta fall greatest]) / 2.0}]
    list [format %.1f [expr {1000.0 * [dict get $figures distortion]}]] \
        [expr {1000.0 * abs([dict get $figures distortion] - $middle) <= 2.0}]
} -result {-7.3 1}

# Router and signoff reports

test cts-route-1 {both violations of a router report are read} -body {
    ::weft::bench::cts::route_violations [case route_drc.rpt]
} -result {{Metal Spacing on met1 at (44.2400, 162.7450) - (44.5600, 162.8750), net:_1459_} {Metal Spacing on met1 at (167.6000, 69.5050) - (167.9200, 69.6350), net:_0813_}}

test cts-route-clean {an empty router report holds no violation} -body {
    ::weft::bench::cts::route_violations [case route_clean.rpt]
} -result {}

test cts-route-garbled {a violation without its bbox line is refused} -body {
    ::weft::bench::cts::route_violations [case route_drc_garbled.rpt]
} -returnCodes error -match glob -result {router report *route_drc_garbled.rpt has a violation that is not read: Metal Spacing*}

test cts-route-missing {a missing router report is refused} -body {
    ::weft::bench::cts::route_violations [case no_such.rpt]
} -returnCodes error -match glob -result {router report *no_such.rpt is missing}

test cts-signoff-1 {the routed check's verdict, status and items are read} -body {
    set result [::weft::bench::cts::routed_items [case signoff.json]]
    list [dict get $result verdict] [dict get $result status] [lmap item [dict get $result items] {lrange $item 0 1}]
} -result {FAIL fail {{lvs error} {drc/KLayout pass} {drc/Magic pass}}}

test cts-signoff-no-routed {a report without the routed check is refused} -body {
    ::weft::bench::cts::routed_items [case signoff_no_routed.json]
} -returnCodes error -match glob -result {signoff report *signoff_no_routed.json has no verdict or no items of the routed check}

test cts-signoff-garbled {a report that is no JSON is refused} -body {
    ::weft::bench::cts::routed_items [case signoff_garbled.json]
} -returnCodes error -match glob -result {signoff report *signoff_garbled.json is not valid JSON}

test cts-signoff-missing {a missing report is refused} -body {
    ::weft::bench::cts::routed_items [case no_such.json]
} -returnCodes error -match glob -result {signoff report *no_such.json is missing}

test cts-flow-seconds {the steps' times are added, hours and all: 1.5 s and 1 h 2 min 3.5 s} -body {
    ::weft::bench::cts::flow_seconds [case logs]
} -result 3725.0

test cts-flow-seconds-garbled {an elapsed time that is not read is refused with its log} -body {
    ::weft::bench::cts::flow_seconds [case logs_garbled]
} -returnCodes error -result {5_2_route.log: elapsed time not read: Elapsed time: soon[h:]min:sec.}

test cts-flow-seconds-none {logs without an elapsed time are refused} -body {
    ::weft::bench::cts::flow_seconds [case logs_none]
} -returnCodes error -match glob -result {flow logs in *logs_none give no elapsed time}

test cts-flow-seconds-missing {a folder without logs is refused} -body {
    ::weft::bench::cts::flow_seconds [case no_such]
} -returnCodes error -match glob -result {flow log folder *no_such holds no logs}

test cts-route-step {the highest iteration is taken wherever it stands, with the step's time} -body {
    ::weft::bench::cts::route_step [file join [case route] 5_2_route.log]
} -result {iterations 12 seconds 100.5}

test cts-route-step-garbled {a routing log without its elapsed time is refused} -body {
    ::weft::bench::cts::route_step [file join [case route_garbled] 5_2_route.log]
} -returnCodes error -match glob -result {routing log *5_2_route.log gives no iteration or not one elapsed time}

test cts-interim-1 {the interim report of iteration 40 is taken over 5, though 5 sorts after it as text} -body {
    ::weft::bench::cts::last_interim [case interim_a]
} -result {40 {{Short on met2 at (5.0000, 6.0000) - (5.1400, 6.1400), net:_b_ net:_c_}}}

test cts-interim-2 {the interim report of iteration 10 is taken over 9} -body {
    ::weft::bench::cts::last_interim [case interim_b]
} -result {10 {{Metal Spacing on met1 at (1.0000, 2.0000) - (1.3200, 2.1300), net:_a_}}}

test cts-interim-none {a folder without interim reports gives none} -body {
    ::weft::bench::cts::last_interim [case logs]
} -result {}

# Run command checks, which come before any flow

set scratch [scratch cts]
set flow [file join $scratch flow]
file mkdir [file join $flow platforms sky130hs]
close [open [file join $flow Makefile] w]
set ::env(FLOW_HOME) $flow

# Run the study command with outputs in an empty folder, returning {status output files}
proc run_study {args} {
    set out [file join $::scratch out]
    file delete -force $out
    file mkdir $out
    set status [catch {exec tclsh [file join $::test_root bench cts run.tcl] {*}$args \
        -work [file join $out work] -report [file join $out cts.md] 2>@1} output]
    list $status $output [tree $out]
}

test cts-run-liberty {a missing Liberty is refused, and nothing is written} -body {
    run_study -liberty [case no_such.lib]
} -match glob -result {1 {cts: Liberty file *no_such.lib is missing*} {}}

test cts-run-platform {an unknown platform is refused, and nothing is written} -body {
    run_study -platform nokit
} -match glob -result {1 {cts: unknown platform 'nokit', expected one of: sky130hs*} {}}

test cts-run-flop {a flip-flop that the Liberty lacks is refused, and nothing is written} -body {
    run_study -liberty [case mini.lib] -flop nokit_dff_1
} -match glob -result {1 {cts: flip-flop cell nokit_dff_1 is not in *mini.lib*} {}}

test cts-run-not-flop {a cell without an ff group is no flip-flop} -body {
    run_study -liberty [case mini.lib] -flop minibuf
} -match glob -result {1 {cts: cell minibuf in *mini.lib is no flip-flop*} {}}

test cts-run-buffers {a Liberty without the reference clock buffers is refused} -body {
    run_study -liberty [case mini.lib] -flop minidff
} -match glob -result {1 {cts: clock buffer sky130_fd_sc_hs__clkbuf_4 is not in *mini.lib*} {}}

test cts-run-option {an unknown option is refused} -body {
    run_study -corner ss
} -match glob -result {1 {cts: unknown option '-corner'*} {}}

test cts-run-flow-home {a flow folder without the platform is refused} -body {
    set ::env(FLOW_HOME) [file join $scratch none]
    run_study
} -cleanup {
    set ::env(FLOW_HOME) $flow
} -match glob -result {1 {cts: FLOW_HOME * holds no Makefile or no platform sky130hs*} {}}

file delete -force $scratch
cleanupTests
