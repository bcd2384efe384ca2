# Clock tree study report

package require json

# Figures of one block from its flow and measurement folders
proc ::weft::bench::cts::gather {home out platform} {
    set table [read_leaves [file join $out leaves.tsv]]
    set figures [leaf_figures $table]
    set tree [read_tree [file join $out tree.tsv]]
    if {[dict get $tree sinks] != [dict get $figures sinks]} {
        error "the tree reaches [dict get $tree sinks] sinks, the block has [dict get $figures sinks] register clock pins"
    }
    foreach name {clock_skew.txt clock_latency.txt worst_slack.txt} {
        if {![file readable [file join $out $name]]} {
            error "[file join $out $name] is missing"
        }
    }
    set skew_text [slurp [file join $out clock_skew.txt]]
    set latency [sta_latency [slurp [file join $out clock_latency.txt]]]
    set slack [string trim [slurp [file join $out worst_slack.txt]]]
    if {![string is double -strict $slack]} {
        error "worst setup slack '$slack' is no number"
    }
    set log [file join $home logs $platform cts_bank base 4_1_cts.log]
    set seconds [flow_seconds [file join $home logs $platform cts_bank base]]
    set violations [route_violations [file join $home reports $platform cts_bank base 5_route_drc.rpt]]
    set route [route_step [file join $home logs $platform cts_bank base 5_2_route.log]]
    set interim [last_interim [file join $home reports $platform cts_bank base]]
    dict merge $figures [dict create counts [dict get $tree counts] levels [dict get $tree levels] \
        idle [dict get $tree idle] sta_skew [sta_skew $skew_text] skew_text [string trim $skew_text] \
        sta_rise_skew [dict get $latency rise skew] sta_fall_skew [dict get $latency fall skew] \
        slack $slack summary [summary_lines $log] violations $violations flow_seconds $seconds \
        route_iterations [dict get $route iterations] route_seconds [dict get $route seconds] interim $interim]
}

# Elapsed times that one flow step log gives, in s
proc ::weft::bench::cts::elapsed {path} {
    set text [slurp $path]
    set times {}
    foreach line [regexp -all -inline -line {^Elapsed time:.*$} $text] {
        if {![regexp {^Elapsed time: (?:([0-9]+):)?([0-9]+):([0-9]+(?:\.[0-9]+)?)\[h:\]min:sec\.} $line -> hours minutes seconds]} {
            error "[file tail $path]: elapsed time not read: $line"
        }
        if {$hours eq ""} {
            set hours 0
        }
        lappend times [expr {3600 * [scan $hours %d] + 60 * [scan $minutes %d] + $seconds}]
    }
    return $times
}

# Sum of the elapsed times that the flow's step logs in a folder give, in s
proc ::weft::bench::cts::flow_seconds {folder} {
    set logs [lsort [glob -nocomplain -directory $folder *.log]]
    if {[llength $logs] == 0} {
        error "flow log folder $folder holds no logs"
    }
    set times [concat {*}[lmap path $logs {elapsed $path}]]
    if {[llength $times] == 0} {
        error "flow logs in $folder give no elapsed time"
    }
    tcl::mathop::+ 0.0 {*}$times
}

# Last iteration (the router counts from 0th and skips some) and elapsed time of the detailed
# routing step, from its log
proc ::weft::bench::cts::route_step {path} {
    if {![file readable $path]} {
        error "routing log $path is missing"
    }
    set times [elapsed $path]
    set text [slurp $path]
    set last -1
    foreach {line ordinal} [regexp -all -inline -line {^\[INFO DRT-0195\] Start ([0-9]+)(?:st|nd|rd|th) .*iteration\.$} $text] {
        set last [expr {max($last, $ordinal)}]
    }
    if {[llength $times] != 1 || $last < 0} {
        error "routing log $path gives no iteration or not one elapsed time"
    }
    dict create iterations $last seconds [lindex $times 0]
}

# Interim router report with the most iterations behind it: {iteration violations}, or {} when none
proc ::weft::bench::cts::last_interim {folder} {
    set last {}
    set latest -1
    foreach path [glob -nocomplain -directory $folder 5_route_drc.rpt-*.rpt] {
        if {[regexp {5_route_drc\.rpt-([0-9]+)\.rpt$} $path -> iteration] && $iteration > $latest} {
            set latest $iteration
            set last $path
        }
    }
    if {$last eq ""} {
        return {}
    }
    list $latest [route_violations $last]
}

# Violations in the detailed router's report, one line each
proc ::weft::bench::cts::route_violations {path} {
    if {![file readable $path]} {
        error "router report $path is missing"
    }
    set text [slurp $path]
    set violations {}
    foreach block [lrange [split [regsub -all {violation type:} $text "\x01"] \x01] 1 end] {
        if {![regexp {^\s*(.+?)\s*\n\s*srcs:\s*(.*?)\s*\n\s*bbox = (\([^)]*\) - \([^)]*\)) on Layer (\S+)} $block -> type sources box layer]} {
            error "router report $path has a violation that is not read: [string range [string trim $block] 0 80]"
        }
        lappend violations "$type on $layer at $box, $sources"
    }
    if {[llength $violations] == 0 && [string trim $text] ne ""} {
        error "router report $path holds text but no violation"
    }
    return $violations
}

# Verdict, items and notes of the routed check in a signoff report.json
proc ::weft::bench::cts::routed_items {path} {
    if {![file readable $path]} {
        error "signoff report $path is missing"
    }
    set text [slurp $path]
    if {[catch {::json::json2dict $text} parsed]} {
        error "signoff report $path is not valid JSON"
    }
    if {![dict exists $parsed verdict] || ![dict exists $parsed checks routed items]} {
        error "signoff report $path has no verdict or no items of the routed check"
    }
    set items [lmap item [dict get $parsed checks routed items] {
        list [dict get $item name] [dict get $item status] [dict get $item text]
    }]
    if {[llength $items] == 0} {
        error "signoff report $path has no items of the routed check"
    }
    set notes {}
    if {[dict exists $parsed checks routed notes]} {
        set notes [dict get $parsed checks routed notes]
    }
    dict create verdict [dict get $parsed verdict] status [dict get $parsed checks routed status] \
        items $items notes $notes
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
proc ::weft::bench::cts::report {run figures judged} {
    set rows {
        {clock tree cells} counts
        {sinks} sinks
        {levels} levels
        {cells that drive nothing} idle
        {leaf skew, rising edge (ps)} skew
        {leaf skew, falling edge (ps)} fall_skew
        {report_clock_latency skew, rising edge (ps)} sta_rise_skew
        {report_clock_latency skew, falling edge (ps)} sta_fall_skew
        {report_clock_skew, setup (ps)} sta_skew
        {insertion delay, rising edge (ps)} insertion
        {insertion delay, falling edge (ps)} fall_insertion
        {duty-cycle distortion (ps)} distortion
        {worst setup slack (ps)} slack
        {detailed router violations} violations
        {last detailed routing iteration} route_iterations
        {detailed routing time (s)} route_seconds
        {flow steps' elapsed time (s)} flow_seconds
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
        "| Flow | OpenROAD-flow-scripts in [dict get $run flow], through the final report and the GDS merge |" \
        "| Liberty | [dict get $run liberty] and lib/weft__tt_025C_1v80.lib (TT, 25 C, 1.80 V) |" "" \
        "## Figures" "" \
        "Leaf arrivals are taken with OpenSTA on the routed netlist with the parasitics that OpenRCX\
extracted, at every register clock pin. The leaf skew is the latest rising-edge arrival less\
the earliest. The insertion delay is the mean arrival. Each falling-edge arrival is taken from\
the clock's falling edge, and the duty-cycle distortion is the mean rising-edge insertion delay\
less the mean falling-edge one. The report_clock_latency rows are OpenSTA's own spread of\
the network latency on each edge, a second computation of the leaf skew. The report_clock_skew\
row is OpenSTA's setup skew of the worst launch and capture pair, which includes the clock\
uncertainty of the constraints." ""]
    set sides [dict keys $figures]
    lappend lines "| Figure | [join $sides { | }] |" "|[string repeat { --- |} [expr {[llength $sides] + 1}]]"
    foreach {label key} $rows {
        set cells {}
        foreach side $sides {
            set value [dict get $figures $side $key]
            switch -- $key {
                counts - idle { lappend cells [count_text $value] }
                sinks - levels { lappend cells $value }
                violations { lappend cells [llength $value] }
                route_iterations { lappend cells $value }
                flow_seconds - route_seconds { lappend cells [format %.0f $value] }
                default { lappend cells [format %.1f [expr {1000.0 * $value}]] }
            }
        }
        lappend lines "| $label | [join $cells { | }] |"
    }
    lappend lines "" "## DRC and LVS of the routed blocks" "" \
        "signoff's routed check (`signoff run signoff/cts.toml --only routed`, with `-D side=hs` for the\
reference block) ran Magic's DRC and the kit's KLayout DRC on the GDS of each routed block. Its\
items are quoted below. Routed LVS was not run to a result. signoff's LVS needs a netlist of every\
cell in the block, the kit on this machine has no netlist of any hs cell, and a schematic must\
never be derived from a layout, so none is given. The configuration lists CLKBUFX4 and CLKBUFX16\
only, so a uses item fails for a weft clock buffer that clock_tree_synthesis did not place. The hs\
block holds no weft cell, so its uses items are left out here."
    foreach side $sides {
        set result [dict get $judged $side]
        lappend lines "" "$side block, signoff verdict [dict get $result verdict]:" "" "| Item | Status | Text |" "| --- | --- | --- |"
        foreach item [dict get $result items] {
            lassign $item name status text
            if {$side ne "weft" && [string match uses/* $name]} {
                continue
            }
            lappend lines "| $name | $status | [string map {| /} $text] |"
        }
        if {[llength [dict get $figures $side violations]] > 0} {
            lappend lines "" "The detailed router's final report (5_route_drc.rpt) of the $side block:" "" "```" \
                {*}[dict get $figures $side violations] "```"
        }
        set interim [dict get $figures $side interim]
        if {[llength $interim] > 0 && [llength [lindex $interim 1]] > 0} {
            lassign $interim iteration listed
            lappend lines "" "The detailed router's last interim report of the $side block, after iteration\
$iteration (5_route_drc.rpt-$iteration.rpt), still listed these:" "" "```" {*}$listed "```"
        }
    }
    foreach side $sides {
        lappend lines "" "## CTS summary, $side block" "" \
            "These lines are quoted from the CTS step's log." "" "```" {*}[dict get $figures $side summary] "```" \
            "" "OpenSTA's report_clock_skew:" "" "```" [dict get $figures $side skew_text] "```"
    }
    return [join $lines \n]\n
}
