#!/usr/bin/env tclsh
# Cells beside the kit's

set bench [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $bench]]
source [file join $root src libtable.tcl]

set usage "usage: tclsh bench/char/compare.tcl ?LIBERTY? ?-corner tt|ss? ?-kit FILE? ?-slew NS? ?-load FF? ?-cells LIST? ?-write FILE?"

# Pairs as weft cell, kit cell, input, weft output and kit output, where a tie cell has no input
set pairs {
    INVX1 sky130_fd_sc_hd__inv_1 A Y Y
    INVX2 sky130_fd_sc_hd__inv_2 A Y Y
    INVX4 sky130_fd_sc_hd__inv_4 A Y Y
    INVX8 sky130_fd_sc_hd__inv_8 A Y Y
    BUFX2 sky130_fd_sc_hd__buf_2 A Y X
    BUFX8 sky130_fd_sc_hd__buf_8 A Y X
    CLKBUFX4 sky130_fd_sc_hd__clkbuf_4 A Y X
    CLKBUFX16 sky130_fd_sc_hd__clkbuf_16 A Y X
    TIEHI sky130_fd_sc_hd__conb_1 {} {} {}
    TIELO sky130_fd_sc_hd__conb_1 {} {} {}
}
set corners {tt tt_025C_1v80 ss ss_100C_1v60}
set delays {cell_rise cell_fall rise_transition fall_transition}
set width 12

proc fail {message} {
    puts stderr "compare: $message"
    exit 1
}

# Path relative to the project root where it lies inside
proc relative {path} {
    set path [file normalize $path]
    if {[string first $::root/ $path] == 0} {
        return [string range $path [string length $::root/] end]
    }
    return $path
}

# Path as it is printed in the report, with the kit's folder as PDK_ROOT
proc shown {path} {
    set path [file normalize $path]
    if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} {
        set kit [file normalize $::env(PDK_ROOT)]
        if {[string first $kit/ $path] == 0} {
            return "\$PDK_ROOT/[string range $path [string length $kit/] end]"
        }
    }
    return [relative $path]
}

# A Liberty value that must be a number, and positive where asked
proc number {path what value {positive 0}} {
    if {$value eq ""} {
        error "[relative $path]: $what is missing"
    }
    if {![regexp $::weft::libtable::number_pattern $value]} {
        error "[relative $path]: $what is '$value', not a number"
    }
    if {$positive && $value <= 0} {
        error "[relative $path]: $what is $value, not a positive number"
    }
    return [expr {double($value)}]
}

# Corner, supply and units of one library
proc library {path} {
    set name [::weft::libtable::library_name $path]
    set corner [lindex [split [string map {__ \x01} $name] \x01] end]
    if {$corner ni [dict values $::corners]} {
        error "[relative $path]: library $name is of no corner that the comparison knows ([join [dict values $::corners] {, }])"
    }
    foreach {attribute unit} {voltage_unit 1V leakage_power_unit 1nW} {
        set value [::weft::libtable::library_value $path $attribute]
        if {[string tolower $value] ne [string tolower $unit]} {
            error "[relative $path]: $attribute is $value, the comparison reads $unit"
        }
    }
    if {[catch {::weft::libtable::vpwr $path} supply]} {
        error "[relative $path]: $supply"
    }
    set vdd [number $path "voltage_map of VPWR" $supply 1]
    return [dict create name $name corner $corner vdd $vdd]
}

# Least and greatest leakage_power state of a cell, each as value and condition
proc states {path cell group} {
    set found {}
    foreach item [dict get $group items] {
        if {[dict get $item kind] ne "group" || [dict get $item name] ne "leakage_power"} {
            continue
        }
        set value [number $path "leakage_power value of $cell" [::weft::libtable::simple_value $path $item value]]
        lappend found [list $value [::weft::libtable::simple_value $path $item when]]
    }
    if {![llength $found]} {
        return {}
    }
    set least [lindex $found 0]
    set greatest [lindex $found 0]
    foreach state $found {
        if {[lindex $state 0] < [lindex $least 0]} {
            set least $state
        }
        if {[lindex $state 0] > [lindex $greatest 0]} {
            set greatest $state
        }
    }
    return [list $least $greatest]
}

# Every figure of one cell at the point
proc figures {path library cell input output} {
    set group [::weft::libtable::cell $path $cell]
    set result [dict create]
    dict set result area [number $path "area of $cell" [::weft::libtable::simple_value $path $group area] 1]
    dict set result leakage [number $path "cell_leakage_power of $cell" \
        [::weft::libtable::simple_value $path $group cell_leakage_power]]
    dict set result states [states $path $cell $group]
    if {$input eq ""} {
        return $result
    }

    # Read the input pin's capacitance
    set pins {}
    foreach item [dict get $group items] {
        if {[dict get $item kind] eq "group" && [dict get $item name] eq "pin" && $input in [dict get $item args]} {
            lappend pins $item
        }
    }
    if {[llength $pins] != 1} {
        error "[relative $path]: cell $cell has [llength $pins] pin groups of $input, one is needed"
    }
    dict set result capacitance [number $path "capacitance of pin $input of $cell" \
        [::weft::libtable::simple_value $path [lindex $pins 0] capacitance] 1]

    # Require the leakage states of a cell with an input
    if {![llength [dict get $result states]]} {
        error "[relative $path]: cell $cell has no leakage_power group"
    }

    # Interpolate the delays, transitions and energies at the point
    foreach table [concat $::delays rise_power fall_power] {
        set found [::weft::libtable::read $path $cell $output $table $input]
        if {[catch {::weft::libtable::interpolate $found $::slew $::load_pf} value]} {
            error "$cell $table in [relative $path]: $value"
        }
        if {$value <= 0 && $table in {cell_rise cell_fall}} {
            error "$cell $table in [relative $path] is $value ns at this point, not a positive delay"
        }
        dict set result $table $value
    }

    # Add the load's C VDD^2 to both edges' internal energy, in fJ
    set vdd [dict get $library vdd]
    set energy [expr {([dict get $result rise_power] + [dict get $result fall_power]
        + $::load_pf * $vdd * $vdd) * 1000.0}]
    if {$energy <= 0} {
        error "$cell in [relative $path] draws [format %.6g $energy] fJ for a cycle at this point, not a positive energy"
    }
    dict set result energy $energy
    return $result
}

# A figure to three significant digits, without an exponent
proc significant {value} {
    if {$value == 0} {
        return 0
    }
    set places [expr {max(0, 2 - int(floor(log10(abs($value)))))}]
    return [format %.*f $places $value]
}

# One markdown row of a cell's figures
proc row {cell result} {
    set cells [list $cell [format %.2f [dict get $result area]]]
    if {[dict exists $result capacitance]} {
        lappend cells [format %.2f [expr {[dict get $result capacitance] * 1000.0}]]
        foreach table $::delays {
            lappend cells [format %.2f [expr {[dict get $result $table] * 1000.0}]]
        }
        lappend cells [format %.3f [expr {[dict get $result cell_rise] / [dict get $result cell_fall]}]]
        lappend cells [format %.2f [dict get $result energy]]
    } else {
        lappend cells - - - - - - -
    }
    lappend cells [significant [dict get $result leakage]]
    set states [dict get $result states]
    if {![llength $states]} {
        lappend cells none none
    }
    foreach state $states {
        lassign $state value condition
        set text [significant $value]
        if {$condition ne ""} {
            append text " ($condition)"
        }
        lappend cells $text
    }
    return "| [join $cells { | }] |"
}

# Read the arguments
set options {-corner -kit -slew -load -cells -write}
set given [dict create -slew 0.1223 -load 10]
set liberty ""
set seen {}
for {set index 0} {$index < [llength $argv]} {incr index} {
    set word [lindex $argv $index]
    if {$word in $options} {
        if {$word in $seen} {
            fail "option $word given twice"
        }
        lappend seen $word
        incr index
        if {$index >= [llength $argv]} {
            fail "option $word needs a value"
        }
        dict set given $word [lindex $argv $index]
    } elseif {[string index $word 0] eq "-"} {
        fail "unknown option '$word'\n$usage"
    } elseif {$liberty ne ""} {
        fail "more than one Liberty file given\n$usage"
    } else {
        set liberty $word
    }
}

# Accept a plain positive decimal, so that Inf and hexadecimal are refused
foreach option {-slew -load} {
    set value [dict get $given $option]
    if {![regexp {^(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$} $value] || $value <= 0} {
        fail "$option must be a positive number, got '$value'"
    }
}
set slew [dict get $given -slew]
set load_ff [dict get $given -load]
set load_pf [format %.12g [expr {$load_ff / 1000.0}]]

# Check the corner and the chosen pairs
set corner ""
if {[dict exists $given -corner]} {
    set short [dict get $given -corner]
    if {![dict exists $corners $short]} {
        fail "-corner must be one of [join [dict keys $corners] {, }], got '$short'"
    }
    set corner [dict get $corners $short]
}
set weft_cells {}
foreach {cell kit_cell input output kit_output} $pairs {
    lappend weft_cells $cell
}
set explicit [dict exists $given -cells]
if {$explicit} {
    set chosen {}
    foreach cell [split [string map {, " "} [dict get $given -cells]]] {
        if {$cell eq ""} {
            continue
        }
        if {$cell ni $weft_cells} {
            fail "no pair for cell '$cell'; the pairs are [join $weft_cells {, }]"
        }
        if {$cell in $chosen} {
            fail "cell $cell given twice in -cells"
        }
        lappend chosen $cell
    }
    if {![llength $chosen]} {
        fail "-cells names no cell"
    }
} else {
    set chosen $weft_cells
}

# Check the report's folder before anything is read
set target ""
if {[dict exists $given -write]} {
    set target [file normalize [dict get $given -write]]
    if {[file isdirectory $target]} {
        fail "-write names the folder [dict get $given -write], not a file"
    }
    if {![file isdirectory [file dirname $target]]} {
        fail "the folder of [dict get $given -write] does not exist"
    }
}

# Find weft's file and its corner
if {$liberty eq ""} {
    set liberty [file join $root build lib weft__[expr {$corner eq "" ? "tt_025C_1v80" : $corner}].lib]
}
if {![file isfile $liberty]} {
    fail "weft Liberty file [relative $liberty] is missing; write it first"
}
if {[catch {library $liberty} weft]} {
    fail $weft
}
if {$corner eq ""} {
    set corner [dict get $weft corner]
} elseif {[dict get $weft corner] ne $corner} {
    fail "weft Liberty file [relative $liberty] is of corner [dict get $weft corner], not $corner"
}

# Find the kit's file of the same corner
if {[dict exists $given -kit]} {
    set kit [dict get $given -kit]
    if {![file isfile $kit]} {
        fail "kit Liberty file [relative $kit] is missing"
    }
} else {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        fail "PDK_ROOT is not set; it must name the folder that holds sky130A"
    }
    set kit [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__$corner.lib]
    if {![file isfile $kit]} {
        fail "the kit's Liberty file $kit is missing"
    }
}
if {[catch {library $kit} kit_library]} {
    fail $kit_library
}
if {[dict get $kit_library corner] ne $corner} {
    fail "kit Liberty file [relative $kit] is of corner [dict get $kit_library corner], not $corner"
}

# Find which weft cells are drawn before reading any
set absent {}
foreach cell $chosen {
    if {[catch {::weft::libtable::has_cell $liberty $cell} present]} {
        fail $present
    }
    if {!$present} {
        if {$explicit} {
            fail "cell $cell is not in [relative $liberty]"
        }
        lappend absent $cell
    }
}
if {[llength $absent] == [llength $chosen]} {
    fail "[relative $liberty] holds none of the cells [join $chosen {, }]"
}

# Read each pair, the weft cell first
set rows {}
set kit_results [dict create]
foreach {cell kit_cell input output kit_output} $pairs {
    if {$cell ni $chosen} {
        continue
    }
    set start [clock milliseconds]
    if {$cell in $absent} {
        puts "compare: $cell is not in [relative $liberty]"
        lappend rows "| $cell | not in LIBERTY |[string repeat { |} [expr {$width - 2}]]"
    } else {
        if {[catch {figures $liberty $weft $cell $input $output} result]} {
            fail $result
        }
        puts "compare: read $cell from [relative $liberty] in [expr {[clock milliseconds] - $start}] ms"
        lappend rows [row $cell $result]
    }
    flush stdout

    # Read each kit cell once, since conb_1 stands beside both ties
    set start [clock milliseconds]
    if {![dict exists $kit_results $kit_cell]} {
        if {[catch {figures $kit $kit_library $kit_cell $input $kit_output} result]} {
            fail $result
        }
        dict set kit_results $kit_cell $result
        puts "compare: read $kit_cell from [shown $kit] in [expr {[clock milliseconds] - $start}] ms"
        flush stdout
    }
    lappend rows [row $kit_cell [dict get $kit_results $kit_cell]]
}

# Lay out the report
set command [lmap word $argv {
    expr {[regexp {^[-\w./+=,:]+$} $word] ? $word : "'[string map {' '\\''} $word]'"}
}]
set vdd [dict get $weft vdd]
set lines [list \
    "Generated by bench/char/compare.tcl with `[join [concat tclsh bench/char/compare.tcl $command]]`, from [relative $liberty] and [shown $kit]." \
    "" \
    "Corner $corner, VPWR at [format %g $vdd] V in weft's library and [format %g [dict get $kit_library vdd]] V in the kit's. Timing and energy are those of the output (Y, or X in the kit's buffer) related to A at an input slew of $slew ns and a load of $load_ff fF." \
    "" \
    "| cell | area (um2) | A capacitance (fF) | rise delay (ps) | fall delay (ps) | rise transition (ps) | fall transition (ps) | rise/fall delay | energy per cycle (fJ) | leakage (nW) | least state (nW) | greatest state (nW) |" \
    "|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|"]
lappend lines {*}$rows
lappend lines "" "Energy per cycle is rise_power plus fall_power at this point plus C VDD^2 of the load. Leakage is cell_leakage_power, and the states are the least and greatest leakage_power with their condition."
if {[dict exists $kit_results sky130_fd_sc_hd__conb_1]} {
    set note "The kit has no separate tie-high and tie-low cell. sky130_fd_sc_hd__conb_1 holds both outputs, HI and LO, in one cell, so it stands beside TIEHI and TIELO alike, and its area and leakage are those of both ties together."
    if {![llength [dict get $kit_results sky130_fd_sc_hd__conb_1 states]]} {
        append note " Its leakage is given only as cell_leakage_power, with no leakage_power states."
    }
    lappend lines "" $note
}
set report [join $lines \n]\n

# Print the report, or write it whole
if {$target eq ""} {
    puts ""
    puts -nonewline $report
    exit 0
}
set partial $target.[pid].part
if {[catch {
    set handle [open $partial w]
    puts -nonewline $handle $report
    close $handle
    file rename -force $partial $target
} message]} {
    file delete -force $partial
    fail "cannot write [dict get $given -write]: $message"
}
puts "compare: wrote [dict get $given -write]"
