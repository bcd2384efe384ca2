# weft kit comparison bench

namespace eval ::weft::kit {
    # Cells of the kit's hd library set beside weft's, with their output pin
    variable pairs {
        CLKBUFX4 {cell sky130_fd_sc_hd__clkbuf_4 output X}
        CLKBUFX16 {cell sky130_fd_sc_hd__clkbuf_16 output X}
    }
    variable input A

    # Input slew of the comparison, an index into the characteriser's slews (0.1224745 ns)
    variable slew_index 3

    # Folder of the kit's hd Liberty files under PDK_ROOT
    variable library {sky130A libs.ref sky130_fd_sc_hd lib}

    # Printed figures, in order
    variable names {load_ff energy_fj kit_energy_fj energy_ratio area_um2 kit_area_um2 area_ratio
        rise_ps fall_ps slower_ps kit_slower_ps edge_ratio}

    # Folder of each run's markdown; empty for build/kit
    variable results ""
}

# Folder of each run's markdown
proc ::weft::kit::results {} {
    variable results
    expr {$results eq "" ? [::weft::env::path build kit] : $results}
}

# Kit cell and output pin beside a weft cell
proc ::weft::kit::pair {name} {
    variable pairs
    if {![dict exists $pairs $name]} {
        error "$name has no cell beside it in the kit; weft kit compares [join [dict keys $pairs] { and }]"
    }
    dict get $pairs $name
}

# Kit Liberty file of a corner
proc ::weft::kit::liberty {corner} {
    variable library
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set; it must name the folder that holds sky130A"
    }
    set path [file join $::env(PDK_ROOT) {*}$library sky130_fd_sc_hd__$corner.lib]
    if {![file isfile $path]} {
        error "the kit has no Liberty file of corner $corner ($path is missing)"
    }
    return $path
}

# Input slew of the comparison, in ns
proc ::weft::kit::slew {} {
    variable slew_index
    expr {double([lindex $::weft::char::slews $slew_index])}
}

# A figure rounded to some decimal places, as it is printed
proc ::weft::kit::rounded {value places} {
    expr {double([format %.*f $places $value])}
}

# Slower of the two edges
proc ::weft::kit::slower {rise fall} {
    expr {max($rise, $fall)}
}

# Cell area from the description: whole sites of the template's width and height, in um2
proc ::weft::kit::area {description} {
    set sites [::weft::layout::sites $description]
    set rules $::weft::template::rules
    expr {$sites * [dict get $rules site_width] * [dict get $rules height] / 1e6}
}

# Figures of the kit cell at a slew in ns and a load in pF, from its Liberty file
#   Returns area_um2, rise_ns, fall_ns, rise_energy_fJ, fall_energy_fJ and energy_fJ
proc ::weft::kit::kit_side {path cell output slew load vdd} {
    variable input

    # Units and supply of the file
    set voltage [::weft::libtable::library_value $path voltage_unit]
    if {[string tolower $voltage] ne "1v"} {
        error "$path: voltage_unit is $voltage, the bench reads 1V"
    }
    if {[catch {::weft::libtable::vpwr $path} supply]} {
        error "$path: $supply"
    }
    if {![regexp $::weft::libtable::number_pattern $supply] || abs($supply - $vdd) > 1e-6 * $vdd} {
        error "$path: VPWR is '$supply' V, not the corner's $vdd V"
    }

    # Area of the cell
    set group [::weft::libtable::cell $path $cell]
    set area [::weft::libtable::simple_value $path $group area]
    if {$area eq ""} {
        error "$path: cell $cell has no area"
    }
    if {![regexp $::weft::libtable::number_pattern $area] || $area <= 0} {
        error "$path: cell $cell has area '$area', not a positive number"
    }
    set result [dict create area_um2 [expr {double($area)}]]

    # Delays and internal energies of the output related to the input
    foreach table {cell_rise cell_fall rise_power fall_power} key {rise_ns fall_ns rise_energy_fJ fall_energy_fJ} \
            scale {1 1 1000 1000} {
        set found [::weft::libtable::read $path $cell $output $table $input]
        if {[catch {::weft::libtable::interpolate $found $slew $load} value]} {
            error "$path: $table of pin $output of cell $cell: $value"
        }
        dict set result $key [expr {$value * $scale}]
    }
    foreach key {rise_ns fall_ns} {
        if {[dict get $result $key] <= 0} {
            error "$path: cell $cell has $key [dict get $result $key] at this point, not a positive delay"
        }
    }
    dict set result energy_fJ [::weft::energy::per_cycle [dict get $result rise_energy_fJ] \
        [dict get $result fall_energy_fJ] $load $vdd]
    return $result
}

# Two indices of the table loads around a load in pF
proc ::weft::kit::bracket {loads load} {
    set first [lindex $loads 0]
    set last [lindex $loads end]
    if {$load < $first || $load > $last} {
        error "load $load pF is outside the table's $first to $last pF"
    }
    set below 0
    for {set index 0} {$index < [llength $loads] - 1} {incr index} {
        if {[lindex $loads $index] <= $load} {
            set below $index
        }
    }
    list $below [expr {$below + 1}]
}

# Figures of the weft cell from its measured rows at the slew and load
#   Returns rise_ns, fall_ns, rise_energy_fJ, fall_energy_fJ and energy_fJ
proc ::weft::kit::weft_side {rows slew load vdd} {
    set result [::weft::energy::at $rows $slew $load]
    foreach key {rise_ns fall_ns} {
        if {[dict get $result $key] <= 0} {
            error "the weft cell has $key [dict get $result $key] at this point, not a positive delay"
        }
    }
    dict set result energy_fJ [::weft::energy::per_cycle [dict get $result rise_energy_fJ] \
        [dict get $result fall_energy_fJ] $load $vdd]
    return $result
}

# Printed figures from both sides; each ratio is taken from the rounded figures that are printed
#   weft and kit: dicts of rise_ns, fall_ns, energy_fJ and area_um2
proc ::weft::kit::figures {weft kit load} {
    set result [dict create load_ff [rounded [expr {$load * 1000.0}] 4]]
    dict set result energy_fj [rounded [dict get $weft energy_fJ] 4]
    dict set result kit_energy_fj [rounded [dict get $kit energy_fJ] 4]
    dict set result area_um2 [rounded [dict get $weft area_um2] 4]
    dict set result kit_area_um2 [rounded [dict get $kit area_um2] 4]
    dict set result rise_ps [rounded [expr {[dict get $weft rise_ns] * 1000.0}] 4]
    dict set result fall_ps [rounded [expr {[dict get $weft fall_ns] * 1000.0}] 4]
    dict set result kit_rise_ps [rounded [expr {[dict get $kit rise_ns] * 1000.0}] 4]
    dict set result kit_fall_ps [rounded [expr {[dict get $kit fall_ns] * 1000.0}] 4]
    dict set result slower_ps [slower [dict get $result rise_ps] [dict get $result fall_ps]]
    dict set result kit_slower_ps [slower [dict get $result kit_rise_ps] [dict get $result kit_fall_ps]]
    foreach {ratio figure} {energy_ratio energy area_ratio area edge_ratio slower} {
        set unit [dict get {energy fj area um2 slower ps} $figure]
        set own [dict get $result ${figure}_$unit]
        set theirs [dict get $result kit_${figure}_$unit]
        if {$theirs <= 0} {
            error "the kit cell's ${figure}_$unit is $theirs, so no ratio can be taken"
        }
        dict set result $ratio [rounded [expr {$own / $theirs}] 6]
    }
    return $result
}

# Lines that the bench prints, one a figure
proc ::weft::kit::lines {figures} {
    variable names
    lmap name $names {
        format "%s = %.*f" $name [expr {[string match *_ratio $name] ? 6 : 4}] [dict get $figures $name]
    }
}

# Markdown section of one bench run
proc ::weft::kit::markdown {name kit_cell environment path figures} {
    set lines [list "## $name beside $kit_cell at [dict get $environment corner]" ""]
    set shown [file normalize $path]
    set root [file normalize $::env(PDK_ROOT)]
    if {[string first $root/ $shown] == 0} {
        set shown "\$PDK_ROOT/[string range $shown [string length $root/] end]"
    }
    lappend lines [format "Generated by `weft kit %s` (src/kit.tcl) at %g V and %g C, in %s, against %s." \
        $name [dict get $environment vdd] [dict get $environment temp] \
        [::weft::views::relative [dict get $environment dir]] $shown] ""
    lappend lines [format "Input slew %.7g ns and load %.4f fF, the input of 4 units of %s's output stage." \
        [slew] [dict get $figures load_ff] $name] ""
    lappend lines "| figure | $name | $kit_cell | ratio |" "|---|---|---|---|"
    lappend lines [format "| energy per cycle (fJ) | %.4f | %.4f | %.6f |" [dict get $figures energy_fj] \
        [dict get $figures kit_energy_fj] [dict get $figures energy_ratio]]
    lappend lines [format "| area (um2) | %.4f | %.4f | %.6f |" [dict get $figures area_um2] \
        [dict get $figures kit_area_um2] [dict get $figures area_ratio]]
    lappend lines [format "| slower edge (ps) | %.4f | %.4f | %.6f |" [dict get $figures slower_ps] \
        [dict get $figures kit_slower_ps] [dict get $figures edge_ratio]]
    lappend lines [format "| rise delay (ps) | %.4f | %.4f | |" [dict get $figures rise_ps] [dict get $figures kit_rise_ps]]
    lappend lines [format "| fall delay (ps) | %.4f | %.4f | |" [dict get $figures fall_ps] [dict get $figures kit_fall_ps]]
    return [join $lines \n]\n
}

# Run the bench on one cell at the corner that signoff gives
proc ::weft::kit::main {name} {
    set pair [pair $name]
    set description [::weft::cells::lookup $name]
    set cell [::weft::balance::cell $name]
    set environment [::weft::balance::environment kit]
    ::weft::char::check_netlist [dict get $environment netlist] $name

    # An old result must not outlive a failed run
    set corner [dict get $environment corner]
    set markdown [file join [results] ${name}__$corner.md]
    file delete $markdown

    # The point: the table's slew, and the input of 4 units of the output stage
    set slew [slew]
    set load [::weft::energy::load $description]
    set vdd [dict get $environment vdd]

    # Read the kit's side first, since it needs no simulation
    set path [liberty $corner]
    set kit [kit_side $path [dict get $pair cell] [dict get $pair output] $slew $load $vdd]

    # Simulate weft's cell at the two table loads around the point
    variable slew_index
    set loads [::weft::char::loads [dict get $cell drive]]
    set points [lmap index [bracket $loads $load] {list $slew_index $index}]
    set rows [::weft::balance::simulate $cell $environment $points kit]
    set weft [weft_side $rows $slew $load $vdd]
    dict set weft area_um2 [area $description]

    set figures [figures $weft $kit $load]
    file mkdir [results]
    ::weft::char::write_file $markdown [markdown $name [dict get $pair cell] $environment $path $figures]
    puts stderr [format "weft kit: %s beside %s at %s, %.7g ns and %.4f fF" $name [dict get $pair cell] \
        $corner $slew [dict get $figures load_ff]]
    foreach line [lines $figures] {
        puts $line
    }
}
