# weft fan-out block

namespace eval ::weft::block {
    # Input chain, in order from CLK, where each cell is drawn
    variable chain {BUFX2 BUFX8 INVX2 INVX8}

    # Levels below the root: instance prefix, cell, count, digits of the index
    variable levels {
        {branch CLKBUFX4 4 1}
        {twig INVX4 16 2}
        {leaf INVX1 64 2}
    }

    # Tie cells and the output port that each drives
    variable ties {TIEHI HI TIELO LO}

    # Cells that the flow places itself
    variable physical {TAP FILLX1}

    # The same tree on a kit library: cell after the library's prefix, input pin, output pin
    variable kit {
        INVX1 {inv_1 A Y}
        INVX2 {inv_2 A Y}
        INVX4 {inv_4 A Y}
        INVX8 {inv_8 A Y}
        BUFX2 {buf_2 A X}
        BUFX8 {buf_8 A X}
        CLKBUFX4 {clkbuf_4 A X}
        CLKBUFX16 {clkbuf_16 A X}
        TIEHI {conb_1 {} HI}
        TIELO {conb_1 {} LO}
    }

    # Kit libraries of the comparison and the prefix of their cell names
    variable prefixes {hd sky130_fd_sc_hd__ hs sky130_fd_sc_hs__}
}

# Plan the tree from the cells that are drawn; returns an ordered list of instances
#   each instance: {name cell input_net output_net}, the ties with an empty input
proc ::weft::block::plan {cells} {
    variable chain
    variable levels
    variable ties
    variable physical
    variable kit

    foreach cell $cells {
        if {![dict exists $kit $cell] && $cell ni $physical} {
            error "$cell is not a cell of the fan-out tree"
        }
    }
    foreach cell {CLKBUFX4 INVX4 INVX1} {
        if {$cell ni $cells} {
            error "the fan-out tree needs $cell, which is not in the cell list"
        }
    }

    # input chain, then the root
    set instances {}
    set net CLK
    set index 0
    foreach cell $chain {
        if {$cell in $cells} {
            set output n_chain$index
            lappend instances [list chain$index $cell $net $output]
            set net $output
            incr index
        }
    }
    set root [expr {"CLKBUFX16" in $cells ? "CLKBUFX16" : "CLKBUFX4"}]
    lappend instances [list root $root $net n_root]

    # four levels of fan-out by four
    set drivers [list n_root]
    foreach level $levels {
        lassign $level prefix cell count digits
        set fanout [expr {$count / [llength $drivers]}]
        set outputs {}
        for {set i 0} {$i < $count} {incr i} {
            set name $prefix[format %0${digits}d $i]
            set input [lindex $drivers [expr {$i / $fanout}]]
            set output [expr {$prefix eq "leaf" ? "Y[format %02d $i]" : "n_$name"}]
            lappend instances [list $name $cell $input $output]
            lappend outputs $output
        }
        set drivers $outputs
    }

    foreach {cell port} $ties {
        if {$cell in $cells} {
            lappend instances [list [string tolower $cell] $cell {} $port]
        }
    }
    return $instances
}

# Sentence on the tie cells of a tree, or empty
proc ::weft::block::ties_text {instances} {
    set parts {}
    foreach instance $instances {
        lassign $instance name cell input output
        if {$input eq ""} {
            lappend parts "$cell drives $output"
        }
    }
    if {![llength $parts]} {
        return ""
    }
    return " [join $parts { and }], and on the kit's trees one conb_1 drives both."
}

# The kit's cell for each weft cell of a tree, in the tree's order
proc ::weft::block::kit_text {instances} {
    variable kit
    set seen {}
    set parts {}
    foreach instance $instances {
        set cell [lindex $instance 1]
        if {$cell ni $seen} {
            lappend seen $cell
            lappend parts "[lindex [dict get $kit $cell] 0] for $cell"
        }
    }
    return [join $parts {, }]
}

# Short description of the tree, level by level
proc ::weft::block::describe {instances} {
    set groups {}
    foreach instance $instances {
        lassign $instance name cell input
        if {$input eq ""} {
            continue
        }
        set level [regsub {[0-9]+$} $name ""]
        if {$level eq "chain" || ![llength $groups] || [lindex $groups end 0] ne $level} {
            lappend groups [list $level $cell 1]
        } else {
            lset groups end 2 [expr {[lindex $groups end 2] + 1}]
        }
    }
    set parts [list CLK]
    foreach group $groups {
        lassign $group level cell count
        lappend parts [expr {$count > 1 ? "$count $cell" : $cell}]
    }
    return [join $parts {, }]
}

# Leaf instances, whose input pins are the tree's sinks
proc ::weft::block::leaves {instances} {
    lmap instance $instances {
        expr {[string match leaf* [lindex $instance 0]] ? [lindex $instance 0] : [continue]}
    }
}

# Instances from CLK to one leaf, in order
proc ::weft::block::path {instances leaf} {
    set driver [dict create]
    set found ""
    foreach instance $instances {
        lassign $instance name cell input output
        dict set driver $output $instance
        if {$name eq $leaf} {
            set found $instance
        }
    }
    if {$found eq ""} {
        error "the tree has no instance $leaf"
    }
    set path [list $found]
    while {[set net [lindex $path 0 2]] ne "CLK"} {
        set path [linsert $path 0 [dict get $driver $net]]
    }
    return $path
}

# Direction in which a leaf's input moves on the CLK rise and on the CLK fall
proc ::weft::block::senses {instances leaf} {
    set inverted 0
    foreach instance [lrange [::weft::block::path $instances $leaf] 0 end-1] {
        set cell [lindex $instance 1]
        switch -- [::weft::char::sense [::weft::cells::lookup $cell]] {
            negative { set inverted [expr {!$inverted}] }
            positive {}
            default { error "$cell on the path to $leaf has no timing sense" }
        }
    }
    expr {$inverted ? {fall rise} : {rise fall}}
}

# Structural Verilog of the tree on weft's cells or a kit library's
proc ::weft::block::verilog {instances library} {
    variable kit
    variable prefixes
    if {$library ne "weft" && ![dict exists $prefixes $library]} {
        error "unknown library '$library' of the fan-out tree, expected weft, [join [dict keys $prefixes] { or }]"
    }
    set ports [list CLK]
    set outputs {}
    set wires {}
    foreach instance $instances {
        set output [lindex $instance 3]
        if {[string match n_* $output]} {
            lappend wires $output
        } else {
            lappend outputs $output
        }
    }
    lappend ports {*}$outputs

    set lines [list "// Fan-out tree [describe $instances], on the $library cells." \
        "// Generated by weft block (src/block.tcl); rebuild, never edit." "" \
        "module fanout ([join $ports {, }]);" "  input CLK;"]
    foreach port $outputs {
        lappend lines "  output $port;"
    }
    foreach wire $wires {
        lappend lines "  wire $wire;"
    }
    lappend lines ""
    set tied {}
    foreach instance $instances {
        lassign $instance name cell input output
        if {$library ne "weft"} {
            lassign [dict get $kit $cell] master in out
            set master [dict get $prefixes $library]$master
        } else {
            lassign [list $cell A [expr {$input eq "" ? [dict get {TIEHI HI TIELO LO} $cell] : "Y"}]] master in out
        }

        # gather the kit's ties: one conb_1 drives both HI and LO, so that neither output is left open
        if {$library ne "weft" && $input eq ""} {
            dict lappend tied $master ".$out\($output\)"
            continue
        }
        set pins {}
        if {$input ne ""} {
            lappend pins ".$in\($input\)"
        }
        lappend pins ".$out\($output\)"
        lappend lines "  $master $name ([join $pins {, }]);"
    }
    dict for {master pins} $tied {
        lappend lines "  $master ties ([join $pins {, }]);"
    }
    lappend lines "endmodule"
    return [join $lines \n]\n
}

# Write the two trees into a folder, checking that every cell in the list is drawn
proc ::weft::block::write_trees {cells folder {built ""}} {
    variable physical
    if {$built eq ""} {
        set built [::weft::env::path build cells]
    }
    foreach cell $cells {
        if {![file exists [file join $built $cell $cell.lef]]} {
            error "$cell is not drawn: [file join $built $cell $cell.lef] is missing"
        }
    }
    set instances [plan $cells]
    file mkdir $folder
    set written {}
    foreach {library file} {weft tree.v hd tree_hd.v hs tree_hs.v} {
        set path [file join $folder $file]
        ::weft::views::write_file $path.partial [verilog $instances $library]
        lappend written $path
    }
    foreach path $written {
        file rename -force $path.partial $path
    }
    return $instances
}

# Read a routed DEF: die area in um2, instances by master, and routed wire length by layer in um
proc ::weft::block::read_def {path} {
    if {![file isfile $path]} {
        error "DEF file $path is missing"
    }
    set text [::weft::views::read_file $path]
    if {![regexp -line {^\s*UNITS DISTANCE MICRONS (\d+) ;} $text -> units]} {
        error "$path has no UNITS DISTANCE MICRONS line"
    }
    if {![regexp -line {^\s*DIEAREA \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \) ;} $text -> x1 y1 x2 y2]} {
        error "$path has no DIEAREA of two points"
    }
    if {![regexp -line {^END DESIGN\s*$} $text]} {
        error "$path is cut off: it has no END DESIGN"
    }
    set area [expr {double($x2 - $x1) * ($y2 - $y1) / $units / $units}]

    # Count instances by master
    if {![regexp {\nCOMPONENTS (\d+) ;(.*?)\nEND COMPONENTS} $text -> count body]} {
        error "$path has no COMPONENTS section"
    }
    set masters [dict create]
    set found 0
    foreach statement [split $body ";"] {
        set words [string trim $statement]
        if {$words eq ""} {
            continue
        }
        if {[lindex $words 0] ne "-" || [llength $words] < 3} {
            error "$path has a garbled component: [string range $words 0 60]"
        }
        dict incr masters [lindex $words 2]
        incr found
    }
    if {$found != $count} {
        error "$path declares $count components and lists $found"
    }

    # Add up the routed segments of the signal nets
    if {![regexp {\nNETS (\d+) ;(.*?)\nEND NETS} $text -> count body]} {
        error "$path has no NETS section"
    }
    set lengths [dict create]
    foreach statement [split $body ";"] {
        set words [string map {( " ( " ) " ) "} $statement]
        set layer ""
        set last {}
        set i 0
        while {$i < [llength $words]} {
            set word [lindex $words $i]
            if {$word in {ROUTED FIXED COVER NOSHIELD NEW}} {
                incr i
                set layer [lindex $words $i]
                set last {}
            } elseif {$word eq "RECT" || $word eq "VIRTUAL"} {
                # a patch or a virtual point carries no wire length
                set i [expr {[lsearch -start $i $words ")"]}]
                set last {}
            } elseif {$word eq "(" && $layer ne ""} {
                set close [lsearch -start $i $words ")"]
                if {$close < 0} {
                    error "$path has an unclosed point in a route on $layer"
                }
                lassign [lrange $words [expr {$i + 1}] [expr {$close - 1}]] x y
                if {$x eq "*"} {
                    set x [lindex $last 0]
                }
                if {$y eq "*"} {
                    set y [lindex $last 1]
                }
                if {![string is integer -strict $x] || ![string is integer -strict $y]} {
                    error "$path has a garbled point ( [lrange $words [expr {$i + 1}] [expr {$close - 1}]] ) on $layer"
                }
                if {[llength $last]} {
                    if {![dict exists $lengths $layer]} {
                        dict set lengths $layer 0.0
                    }
                    dict set lengths $layer [expr {[dict get $lengths $layer] \
                        + double(abs($x - [lindex $last 0]) + abs($y - [lindex $last 1])) / $units}]
                }
                set last [list $x $y]
                set i $close
            } elseif {$word eq "+"} {
                set layer ""
                set last {}
            }
            incr i
        }
    }
    return [dict create area_um2 $area masters $masters wire_um $lengths]
}

# Start placing and routing one tree with block/flow.tcl in the background; flow_finish waits for it
proc ::weft::block::flow_start {library netlist out threads} {
    foreach tool {openroad klayout} {
        if {[auto_execok $tool] eq ""} {
            error "$tool is not on PATH"
        }
    }
    if {![info exists ::env(FLOW_HOME)] || ![file isdirectory $::env(FLOW_HOME)]} {
        error "FLOW_HOME must name the OpenROAD flow scripts' flow folder"
    }
    set log $out.log
    puts "weft: placing and routing the $library tree into [::weft::views::relative $out]"
    set here [pwd]
    cd [::weft::env::path]
    try {
        # a shell holds the pipe and prints the flow's exit status, because the flow's own output
        # goes to its log
        set command [list env BLOCK_LIBRARY=$library BLOCK_NETLIST=$netlist BLOCK_OUT=$out \
            openroad -exit -no_init -threads $threads [::weft::env::path block flow.tcl]]
        set channel [open [list | sh -c "$command < /dev/null > [list $log] 2>&1; echo \"flow exit \$?\""] r]
    } finally {
        cd $here
    }
    dict create library $library out $out log $log channel $channel
}

# Wait for a started flow and read its figures
proc ::weft::block::flow_finish {started} {
    set channel [dict get $started channel]
    set status [catch {
        set output [read $channel]
        close $channel
        if {![regexp {flow exit ([0-9]+)\s*$} $output -> code]} {
            error "no exit status from the flow's shell: [string trim $output]"
        }
        if {$code != 0} {
            error "exit status $code"
        }
    } message]
    set out [dict get $started out]
    if {$status || ![file isfile [file join $out figures.tcl]]} {
        error "the [dict get $started library] flow failed ([lindex [split $message \n] 0]),\
            see [::weft::views::relative [dict get $started log]]"
    }
    return [::weft::flow::read_figures [file join $out figures.tcl]]
}

# Liberty files of each library at the CI corners, as {corner path} pairs
#   The sky130hs platform ships a TT Liberty only, so hs is timed at TT alone.
proc ::weft::block::libraries {library} {
    set pairs {}
    foreach corner [::weft::corners::select ci] {
        set name [dict get $corner name]
        switch -- $library {
            weft {
                set path [::weft::env::path build lib weft__$name.lib]
            }
            hd {
                set path [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__$name.lib]
            }
            hs {
                set path [file join $::env(FLOW_HOME) platforms sky130hs lib sky130_fd_sc_hs__$name.lib]
                if {![file exists $path]} {
                    continue
                }
            }
        }
        lappend pairs [list $name $path]
    }
    return $pairs
}

# OpenSTA's slowest and fastest leaf of each CLK edge at one corner, as the comparison takes them
proc ::weft::block::extremes {timing corner} {
    set result [dict create]
    foreach edge {rise fall} {
        foreach role {slowest fastest} {
            set leaf [dict get $timing figures $corner $edge $role]
            dict set result $edge $role [list $leaf [dict get $timing arrivals $leaf $corner $edge]]
        }
    }
    return $result
}

# Place, route and time every tree, simulate the weft tree again, and write the skew report
proc ::weft::block::main {cells out jobs} {
    set started [clock seconds]
    if {[catch {
        set instances [write_trees $cells $out]

        # place and route the three trees side by side, then time each at the CI corners
        # OpenROAD's threads spin while they wait, so the three flows share the jobs between them
        set threads [expr {max(1, $jobs / 3)}]
        set started_flows [dict create]
        foreach {library netlist} {weft tree.v hd tree_hd.v hs tree_hs.v} {
            dict set started_flows $library [flow_start $library [file join $out $netlist] \
                [file join $out $library] $threads]
        }
        set runs [dict create]
        set failures {}
        dict for {library flow} $started_flows {
            if {[catch {flow_finish $flow} result]} {
                lappend failures $result
            } else {
                dict set runs $library $result
            }
        }
        if {[llength $failures]} {
            error [join $failures "; "]
        }
        set timing [dict create]
        foreach library {weft hd hs} {
            set folder [file join $out $library]
            puts "weft: timing the $library tree with OpenSTA"
            dict set timing $library [::weft::skew::measure $instances [file join $folder fanout.v] \
                [libraries $library] [file join $out sta_$library] [file join $folder fanout.spef]]
        }

        # rebuild the weft tree in ngspice at both corners at once, and hold OpenSTA's extremes to it
        set checks [dict create]
        set simulations [dict create]
        set launched {}
        foreach pair [libraries weft] {
            set corner [lindex $pair 0]
            puts "weft: simulating the weft tree at $corner"
            lappend launched [::weft::path::launch $instances [file join $out weft fanout.spef] $corner \
                [file join $out path $corner]]
        }
        foreach session $launched {
            set corner [dict get $session corner]
            set result [::weft::path::complete $session]
            dict set checks $corner [list $result \
                [::weft::path::compare [extremes [dict get $timing weft] $corner] [dict get $result arrivals]]]

            # the simulation's own leaf figures, for the report beside OpenSTA's
            set simulated [dict map {leaf edges} [dict get $result arrivals] {dict create $corner $edges}]
            dict set simulations $corner [dict get [::weft::skew::figures $simulated] $corner]
        }

        set text [report $cells $instances $runs $timing $checks $simulations \
            [expr {[clock seconds] - $started}] $jobs]
        ::weft::views::write_file [file join $out skew.md] $text
    } message]} {
        ::weft::cli::fail "block: $message"
    }
    puts "weft: wrote [::weft::views::relative [file join $out skew.md]]"

    # a second simulation that leaves OpenSTA's figures fails the command
    set failed {}
    dict for {corner pair} $checks {
        lassign $pair result comparison
        foreach line [::weft::path::table $comparison] {
            puts "weft: $corner $line"
        }
        if {![dict get $comparison pass]} {
            lappend failed $corner
        }
    }
    if {[llength $failed]} {
        ::weft::cli::fail "block: the simulated leaf arrivals leave OpenSTA's by more than 10% or change order at [join $failed {, }]"
    }
}

# The skew report
proc ::weft::block::report {cells instances runs timing checks simulations seconds jobs} {
    set libraries {weft hd hs}
    set lines [list "# Leaf skew of the fan-out block" ""]
    lappend lines "Generated by `weft block [join $cells]` (src/block.tcl) with `-jobs $jobs`, in $seconds s on [clock format [clock seconds] -format %Y-%m-%d -gmt 1]; never edit it by hand." ""
    lappend lines "The tree is [describe $instances], and each leaf INVX1 drives an output port.[ties_text $instances] The same tree is mapped to the kit's hd and hs cells ([kit_text $instances]). hs is the kit's library at weft's row height. `block/flow.tcl` places and routes each tree with OpenROAD: weft's on the weft9t site with the sky130hs platform's technology LEF and RC rules, hd's on the sky130hd platform and hs's on the sky130hs platform. OpenRCX extracts the SPEF, and OpenSTA (`block/sta.tcl`) propagates CLK through the routed tree with a 0.1224745 ns input transition on CLK (`block/fanout.sdc`), at tt_025C_1v80 and ss_100C_1v60. The sky130hs platform has a TT Liberty only, so hs is timed at TT alone. An arrival is measured at a leaf's input pin A, from the same edge at CLK." ""
    lappend lines "The tree has no register sinks, so the structural fan-out tree is the clock tree, and the flow does not run `clock_tree_synthesis`. OpenROAD 26Q2's clock tree synthesis crashes on this tree (weft, hd and hs alike), because an inverter on a clock net whose output net has no instance load leaves it a null term to follow, and the variants that do not crash treat every four-load net as a tree of its own and re-buffer it. Clock tree synthesis with register sinks needs a block with registers (the Fan-out block page, doc/block.md, and the roadmap)." ""

    # leaf skew and insertion delay
    lappend lines "## Leaf skew and insertion delay" "" \
        "The insertion delay is the mean leaf arrival, and the leaf skew the slowest minus the fastest leaf arrival, for each CLK edge. The duty-cycle distortion is the insertion delay after the rising CLK edge minus that after the falling one." "" \
        "| library | corner | CLK edge | leaf input | insertion delay (ps) | leaf skew (ps) | slowest leaf | fastest leaf |" \
        "|---|---|---|---|---|---|---|---|"
    set dcd [list "" "| library | corner | duty-cycle distortion (ps) |" "|---|---|---|"]
    foreach library $libraries {
        set result [dict get $timing $library]
        foreach corner [dict keys [dict get $result figures]] {
            foreach edge {rise fall} {
                set row [dict get $result figures $corner $edge]
                lappend lines [format "| %s | %s | %s | %s | %.2f | %.2f | %s | %s |" $library $corner $edge \
                    [dict get $result senses $edge] [ps [dict get $row insertion]] \
                    [ps [dict get $row skew]] [dict get $row slowest] [dict get $row fastest]]
            }
            lappend dcd [format "| %s | %s | %.2f |" $library $corner [ps [dict get $result figures $corner dcd]]]
        }
    }
    lappend lines {*}$dcd

    # the blocks
    lappend lines "" "## The routed blocks" "" "| figure | [join $libraries { | }] |" "|---|---|---|---|"
    foreach {name label format} {
        die_area_um2 "die area (um2)" %.1f
        core_area_um2 "core area (um2)" %.1f
        cell_area_um2 "cell area of the tree (um2)" %.1f
        instances "instances, taps and fillers included" %d
        wire_length_um "routed wire length (um)" %.1f
        drc_count "routing violations" %d
        run_time_s "flow run time (s)" %.1f
    } {
        set values [lmap library $libraries {format $format [dict get $runs $library $name]}]
        lappend lines "| $label | [join $values { | }] |"
    }

    # the second simulation
    lappend lines "" "## Second simulation" "" \
        "The weft tree is rebuilt in ngspice from the cells' RC-extracted netlists (`signoff extract`) and one grounded capacitor on each net, the SPEF's total for that net (src/path.tcl). OpenSTA's slowest and fastest leaf of each CLK edge must arrive within 10% of OpenSTA's figure in the simulation, and the slowest no earlier than the fastest." "" \
        "| corner | CLK edge | leaf | OpenSTA (ps) | ngspice (ps) | difference |" "|---|---|---|---|---|---|"
    dict for {corner pair} $checks {
        lassign $pair result comparison
        foreach row [dict get $comparison rows] {
            lappend lines [format "| %s | %s | %s (%s) | %.2f | %.2f | %+.2f%% |" $corner [dict get $row edge] \
                [dict get $row leaf] [dict get $row role] [ps [dict get $row sta]] [ps [dict get $row sim]] \
                [expr {[dict get $row share] * 100}]]
        }
    }
    lappend lines "" "The same figures as above, from the simulated arrivals of all 64 leaves, beside OpenSTA's. They are shown, not judged." "" \
        "| corner | figure | OpenSTA (ps) | ngspice (ps) |" "|---|---|---|---|"
    dict for {corner simulated} $simulations {
        set timed [dict get $timing weft figures $corner]
        foreach edge {rise fall} {
            foreach {key label} {insertion "insertion delay" skew "leaf skew"} {
                lappend lines [format "| %s | %s, CLK %s | %.2f | %.2f |" $corner $label $edge \
                    [ps [dict get $timed $edge $key]] [ps [dict get $simulated $edge $key]]]
            }
        }
        lappend lines [format "| %s | duty-cycle distortion | %.2f | %.2f |" $corner \
            [ps [dict get $timed dcd]] [ps [dict get $simulated dcd]]]
    }
    lappend lines ""
    dict for {corner pair} $checks {
        lassign $pair result comparison
        if {[dict get $comparison pass]} {
            lappend lines "At $corner every arrival lies within 10% and the order holds."
        } else {
            lappend lines "At $corner the check fails: [join [dict get $comparison reasons] {; }]."
        }
    }
    return [join $lines \n]\n
}

# Nanoseconds as picoseconds
proc ::weft::block::ps {ns} {
    expr {$ns * 1000.0}
}
