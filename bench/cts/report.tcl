# Clock tree study report

# Figures of one block from its flow and measurement folders
proc ::weft::bench::cts::gather {home out platform} {
    set table [read_leaves [file join $out leaves.tsv]]
    set figures [leaf_figures $table]
    set tree [read_tree [file join $out tree.tsv]]
    if {[dict get $tree sinks] != [dict get $figures sinks]} {
        error "the tree reaches [dict get $tree sinks] sinks, the block has [dict get $figures sinks] register clock pins"
    }
    foreach name {clock_skew.txt worst_slack.txt} {
        if {![file readable [file join $out $name]]} {
            error "[file join $out $name] is missing"
        }
    }
    set channel [open [file join $out clock_skew.txt]]
    set skew_text [read $channel]
    close $channel
    set channel [open [file join $out worst_slack.txt]]
    set slack [string trim [read $channel]]
    close $channel
    if {![string is double -strict $slack]} {
        error "worst setup slack '$slack' is no number"
    }
    set log [file join $home logs $platform cts_bank base 4_1_cts.log]
    dict merge $figures [dict create counts [dict get $tree counts] levels [dict get $tree levels] \
        idle [dict get $tree idle] sta_skew [sta_skew $skew_text] skew_text [string trim $skew_text] \
        slack $slack summary [summary_lines $log]]
}

# Cell counts as text, largest first
proc ::weft::bench::cts::count_text {counts} {
    if {[dict size $counts] == 0} {
        return none
    }
    set pairs [lsort -stride 2 -index 1 -integer -decreasing [lsort -stride 2 $counts]]
    join [lmap {master count} $pairs {format "%d %s" $count $master}] ", "
}

# Markdown report of both blocks
proc ::weft::bench::cts::report {run figures} {
    set ps {value {format %.1f [expr {1000.0 * $value}]}}
    set rows {
        {clock tree cells} counts
        {sinks} sinks
        {levels} levels
        {cells that drive nothing} idle
        {leaf skew, rising edge (ps)} skew
        {leaf skew, falling edge (ps)} fall_skew
        {report_clock_skew, setup (ps)} sta_skew
        {insertion delay, rising edge (ps)} insertion
        {insertion delay, falling edge (ps)} fall_insertion
        {duty-cycle distortion (ps)} distortion
        {worst setup slack (ps)} slack
    }
    set lines [list "# Clock tree study" "" \
        "The study places a bank of 32 counters of 12 bits with 8 output registers (bench/cts/bank.v)\
twice with OpenROAD-flow-scripts on the [dict get $run platform] platform, with the same RTL,\
constraints and settings. In the weft block, clock_tree_synthesis builds the tree from CLKBUFX4\
and CLKBUFX16 with CLKBUFX16 at the root. In the reference block, it builds it from the\
platform's clock buffers. Every weft cell is a dont-use cell outside the clock tree, and\
the weft9t rows at the bottom and top of the core are removed after the floorplan." "" \
        "## Run" "" \
        "| Item | Value |" "| --- | --- |" \
        "| Command | `[dict get $run command]` |" \
        "| Started | [dict get $run date] |" \
        "| Run time | [dict get $run seconds] s |" \
        "| Flow | OpenROAD-flow-scripts in [dict get $run flow], through the final report (no GDS merge) |" \
        "| Liberty | [dict get $run liberty] and lib/weft__tt_025C_1v80.lib (TT, 25 C, 1.80 V) |" "" \
        "## Figures" "" \
        "Leaf arrivals are taken with OpenSTA on the routed netlist with the parasitics that OpenRCX\
extracted, at every register clock pin. The leaf skew is the latest rising-edge arrival less\
the earliest. The insertion delay is the mean arrival. Each falling-edge arrival is taken from\
the clock's falling edge, and the duty-cycle distortion is the mean rising-edge insertion delay\
less the mean falling-edge one. The report_clock_skew row is OpenSTA's setup skew, which\
includes the clock uncertainty of the constraints." ""]
    set sides [dict keys $figures]
    lappend lines "| Figure | [join $sides { | }] |" "|[string repeat { --- |} [expr {[llength $sides] + 1}]]"
    foreach {label key} $rows {
        set cells {}
        foreach side $sides {
            set value [dict get $figures $side $key]
            switch -- $key {
                counts - idle { lappend cells [count_text $value] }
                sinks - levels { lappend cells $value }
                default { lappend cells [format %.1f [expr {1000.0 * $value}]] }
            }
        }
        lappend lines "| $label | [join $cells { | }] |"
    }
    foreach side $sides {
        lappend lines "" "## CTS summary, $side block" "" \
            "These lines are quoted from the CTS step's log." "" "```" {*}[dict get $figures $side summary] "```" \
            "" "OpenSTA's report_clock_skew:" "" "```" [dict get $figures $side skew_text] "```"
    }
    return [join $lines \n]\n
}
