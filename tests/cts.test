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
