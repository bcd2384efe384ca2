# weft kit bench tests

package require tcltest
namespace import ::tcltest::*
::tcltest::configure -verbose {pass error} {*}$argv
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $::test_root src weft.tcl]

set cases [file join $::test_root tests cases kit]
set kit_tt [file join $cases kit_tt.lib]
set scratch [scratch kit]
set ::weft::kit::results [file join $scratch results]

# Copy of the case library with every match of a pattern replaced
proc variant {name pattern replacement} {
    set text [slurp $::kit_tt]
    if {![regsub -all $pattern $text $replacement text]} {
        error "variant $name: no match of $pattern"
    }
    set path [file join $::scratch $name.lib]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Figures of the case clkbuf_4 at a point, to 9 decimals
proc kit_point {path slew load {vdd 1.8}} {
    set kit [::weft::kit::kit_side $path sky130_fd_sc_hd__clkbuf_4 X $slew $load $vdd]
    lmap key {rise_ns fall_ns rise_energy_fJ fall_energy_fJ energy_fJ area_um2} {
        format %.9f [dict get $kit $key]
    }
}

# Kit Liberty: interpolation between grid values in both axes
#   At 0.4 ns the slew lies 3/14 of the way from the 0.1 ns row to the 1.5 ns row, and 32.5 fF
#   lies a quarter of the way from the 10 fF column to the 100 fF column.
#   cell_rise: rows 0.16 + 0.25 * 0.36 = 0.25 and 0.46 + 0.25 * 0.44 = 0.57, so (11 * 0.25 + 3 * 0.57) / 14
#   cell_fall: rows 0.175 + 0.25 * 0.385 = 0.27125 and 0.48 + 0.25 * 0.47 = 0.5975, so 4.77625 / 14
#   rise_power: rows 0.04 + 0.25 * 0.141 = 0.07525 and 0.044 + 0.25 * 0.141 = 0.07925, so 1.0655 / 14 pJ
#   fall_power: rows 0.006 - 0.25 * 0.085 = -0.01525 and 0.008 - 0.25 * 0.085 = -0.01325, so -0.2075 / 14 pJ
#   energy: 76.107142857 - 14.821428571 + 32.5 fF * 1.8^2 V^2 = 61.285714286 + 105.3 fJ

test kit-liberty-1 {delays and energies between grid values in both axes, against the values worked out above} -body {
    kit_point $kit_tt 0.4 0.0325
} -result {0.318571429 0.341160714 76.107142857 -14.821428571 166.585714286 7.507200000}

test kit-liberty-2 {at a grid point the energy is rise plus fall plus C VDD^2 once: 40 + 6 + 32.4 fJ} -body {
    lrange [kit_point $kit_tt 0.1 0.01] 2 4
} -result {40.000000000 6.000000000 78.400000000}

test kit-liberty-3 {index_1 is the slew and index_2 the load: a load of 0.4 pF lies past the case's 0.1 pF} -body {
    kit_point $kit_tt 0.1 0.4
} -returnCodes error -match glob -result "*cell_rise of pin X of cell sky130_fd_sc_hd__clkbuf_4: load 0.4 is outside index_2 (0.0005 to 0.1)"

test kit-liberty-4 {a slew past the table is refused, never extrapolated} -body {
    kit_point $kit_tt 1.6 0.01
} -returnCodes error -match glob -result "*slew 1.6 is outside index_1 (0.01 to 1.5)"

test kit-liberty-5 {a missing kit cell is refused} -body {
    ::weft::kit::kit_side [variant no_cell clkbuf_16 clkbuf_15] sky130_fd_sc_hd__clkbuf_16 X 0.1 0.01 1.8
} -returnCodes error -match glob -result "*no cell sky130_fd_sc_hd__clkbuf_16"

test kit-liberty-6 {a missing output pin is refused} -body {
    kit_point [variant no_pin {pin \("X"\)} {pin ("Z")}] 0.1 0.01
} -returnCodes error -match glob -result "*cell sky130_fd_sc_hd__clkbuf_4 has no pin X"

test kit-liberty-7 {a missing fall_power table is refused} -body {
    kit_point [variant no_fall_power {fall_power \(} {fall_energy (}] 0.1 0.01
} -returnCodes error -match glob -result "*pin X of cell sky130_fd_sc_hd__clkbuf_4 related to A has no fall_power table"

test kit-liberty-8 {a missing cell_fall table is refused} -body {
    kit_point [variant no_cell_fall {cell_fall \(} {cell_fell (}] 0.1 0.01
} -returnCodes error -match glob -result "*pin X of cell sky130_fd_sc_hd__clkbuf_4 related to A has no cell_fall table"

test kit-liberty-9 {tables related to another pin are refused} -body {
    kit_point [variant other_pin {related_pin : "A"} {related_pin : "B"}] 0.1 0.01
} -returnCodes error -match glob -result "*related to A has no cell_rise table"

test kit-liberty-10 {a kit supply other than the corner's is refused} -body {
    kit_point $kit_tt 0.1 0.01 1.6
} -returnCodes error -match glob -result "*VPWR is '1.8' V, not the corner's 1.6 V"

test kit-liberty-11 {a missing area is refused} -body {
    kit_point [variant no_area {area : 7.5072;} {}] 0.1 0.01
} -returnCodes error -match glob -result "*cell sky130_fd_sc_hd__clkbuf_4 has no area"

test kit-liberty-12 {a garbled value is refused} -body {
    kit_point [variant garbled 0.1750000 0.17x0000] 0.1 0.01
} -returnCodes error -match glob -result "*non-numeric value '0.17x0000'*"

test kit-liberty-13 {a missing kit Liberty file is refused, with the made-up corner nokit} -body {
    ::weft::kit::liberty nokit
} -returnCodes error -match glob -result "the kit has no Liberty file of corner nokit (*sky130_fd_sc_hd__nokit.lib is missing)"

test kit-pair-1 {a cell without a kit pair is refused} -body {
    ::weft::kit::pair BUFX8
} -returnCodes error -result "BUFX8 has no cell beside it in the kit; weft kit compares CLKBUFX4 and CLKBUFX16"

# The kit's own files at the CI corners

test kit-real-1 {each pair's kit cell has the four tables of X related to A at both CI corners, around the point} -body {
    set found {}
    foreach corner {tt_025C_1v80 ss_100C_1v60} vdd {1.8 1.6} {
        set path [::weft::kit::liberty $corner]
        foreach name {CLKBUFX4 CLKBUFX16} {
            set pair [::weft::kit::pair $name]
            set load [::weft::energy::load [::weft::cells::lookup $name]]
            set kit [::weft::kit::kit_side $path [dict get $pair cell] [dict get $pair output] [::weft::kit::slew] $load $vdd]
            lappend found [format %.4f [dict get $kit area_um2]]
        }
    }
    set found
} -result {7.5072 25.0240 7.5072 25.0240}

# Weft's side: the figures from measured rows at the two loads around the point

set rows {
    {0.1224745 0.005 0.100000 0.110000 10.0000 20.0000}
    {0.1224745 0.015 0.140000 0.150000 14.0000 18.0000}
}

test kit-weft-1 {at 10 fF the energy is 12 + 19 fJ of the edges and 10 fF * 1.8^2 V^2 = 32.4 fJ, once} -body {
    set weft [::weft::kit::weft_side $rows 0.1224745 0.01 1.8]
    lmap key {rise_ns fall_ns rise_energy_fJ fall_energy_fJ energy_fJ} {format %.6f [dict get $weft $key]}
} -result {0.120000 0.130000 12.000000 19.000000 63.400000}

test kit-weft-2 {a load outside the rows is refused} -body {
    ::weft::kit::weft_side $rows 0.1224745 0.02 1.8
} -returnCodes error -match glob -result "*load 0.02 pF is outside*"

test kit-weft-3 {a slew that the rows do not hold is refused} -body {
    ::weft::kit::weft_side $rows 0.2823108 0.01 1.8
} -returnCodes error -match glob -result "*slew 0.2823108 ns is not one of the table's*"

test kit-bracket-1 {the two table loads around a load, at a grid load and between} -body {
    set loads [::weft::char::loads 4]
    list [::weft::kit::bracket $loads 0.0115] [::weft::kit::bracket $loads [lindex $loads 0]] \
        [::weft::kit::bracket $loads [lindex $loads 3]] [::weft::kit::bracket $loads [lindex $loads end]]
} -result {{2 3} {0 1} {3 4} {5 6}}

test kit-bracket-2 {a load past the last table load is refused} -body {
    ::weft::kit::bracket [::weft::char::loads 4] 0.73
} -returnCodes error -result "load 0.73 pF is outside the table's 0.0005 to 0.72 pF"

test kit-area-1 {CLKBUFX4's area from its description is its committed LEF's} -body {
    list [format %.4f [::weft::kit::area [::weft::cells::lookup CLKBUFX4]]] \
        [format %.4f [::weft::char::area CLKBUFX4 [file join $::test_root cells CLKBUFX4 CLKBUFX4.lef]]]
} -result {23.9760 23.9760}

# Printed figures

# Figures of two sides in ps, fJ and um2
proc sides {rise fall energy area kit_rise kit_fall kit_energy kit_area} {
    ::weft::kit::figures \
        [dict create rise_ns [expr {$rise / 1000.0}] fall_ns [expr {$fall / 1000.0}] energy_fJ $energy area_um2 $area] \
        [dict create rise_ns [expr {$kit_rise / 1000.0}] fall_ns [expr {$kit_fall / 1000.0}] energy_fJ $kit_energy \
            area_um2 $kit_area] 0.0115
}

test kit-slower-1 {weft's slower edge is the rise, then the fall, whichever is larger} -body {
    list [dict get [sides 120 100 50 10 90 80 40 10] slower_ps] [dict get [sides 100 120 50 10 90 80 40 10] slower_ps]
} -result {120.0 120.0}

test kit-slower-2 {the kit's slower edge is the rise, then the fall, whichever is larger} -body {
    list [dict get [sides 100 100 50 10 90 80 40 10] kit_slower_ps] [dict get [sides 100 100 50 10 80 90 40 10] kit_slower_ps]
} -result {90.0 90.0}

test kit-slower-3 {the edge ratio sets the slower edges against each other, in both orders} -body {
    list [dict get [sides 120 100 50 10 96 80 40 10] edge_ratio] [dict get [sides 100 120 50 10 80 96 40 10] edge_ratio]
} -result {1.25 1.25}

test kit-limits-1 {ratios just above each limit are printed as measured} -body {
    set figures [sides 100.0001 90 125.0001 15.0001 100 90 100 10]
    lsearch -all -inline -glob [::weft::kit::lines $figures] *_ratio*
} -result {{energy_ratio = 1.250001} {area_ratio = 1.500010} {edge_ratio = 1.000001}}

test kit-limits-2 {ratios just below each limit are printed as measured} -body {
    set figures [sides 99.9999 90 124.9999 14.9999 100 90 100 10]
    lsearch -all -inline -glob [::weft::kit::lines $figures] *_ratio*
} -result {{energy_ratio = 1.249999} {area_ratio = 1.499990} {edge_ratio = 0.999999}}

test kit-lines-1 {twelve lines in order, each name = number} -body {
    lmap line [::weft::kit::lines [sides 120 100 140.5 20.7792 90 80 82 7.5072]] {lindex $line 0}
} -result {load_ff energy_fj kit_energy_fj energy_ratio area_um2 kit_area_um2 area_ratio rise_ps fall_ps slower_ps kit_slower_ps edge_ratio}

test kit-lines-2 {each ratio is taken from the printed figures} -body {
    ::weft::kit::lines [sides 120 100 140.5 20.7792 90 80 82 7.5072]
} -result {{load_ff = 11.5000} {energy_fj = 140.5000} {kit_energy_fj = 82.0000} {energy_ratio = 1.713415} {area_um2 = 20.7792} {kit_area_um2 = 7.5072} {area_ratio = 2.767903} {rise_ps = 120.0000} {fall_ps = 100.0000} {slower_ps = 120.0000} {kit_slower_ps = 90.0000} {edge_ratio = 1.333333}}

# The command, in a copy of the project with a kit of the case library

set project [copy_project [scratch kit-project]]
file copy [file join $::test_root lib] [file join $project lib]
set header [model_header [file join $scratch header.spice]]
set netlist [file join $cases clkbufx4.spice]
set bench_env [dict create SIGNOFF_HEADER $header SIGNOFF_NETLIST $netlist SIGNOFF_DIR [file join $scratch command] \
    SIGNOFF_CORNER tt_025C_1v80 SIGNOFF_VDD 1.8 SIGNOFF_TEMP 25]

# A kit folder that holds one Liberty file as the TT library
proc kit_root {name liberty} {
    set root [file join $::scratch $name]
    set folder [file join $root {*}$::weft::kit::library]
    file mkdir $folder
    file copy -force $liberty [file join $folder sky130_fd_sc_hd__tt_025C_1v80.lib]
    return $root
}

# Run weft kit in the scratch project, returning {status stdout stderr}
proc run_kit {environment kit_root args} {
    set saved $::env(PDK_ROOT)
    dict for {name value} $environment {
        set ::env($name) $value
    }
    if {$kit_root ne ""} {
        set ::env(PDK_ROOT) $kit_root
    }
    file delete -force [dict get $environment SIGNOFF_DIR]
    file mkdir [dict get $environment SIGNOFF_DIR]
    set errors [file join $::scratch stderr.txt]
    try {
        set status [catch {exec tclsh [file join $::project bin weft] kit {*}$args 2>$errors} output]
    } finally {
        set ::env(PDK_ROOT) $saved
        dict for {name value} $environment {
            unset -nocomplain ::env($name)
        }
    }
    if {$status && [lindex $::errorCode 0] ne "CHILDSTATUS"} {
        error "weft kit did not run: $output"
    }
    list $status $output [slurp $errors]
}

# What a refused or failed run left: figure lines on stdout, and markdown files
proc left {output} {
    list [regexp -line {^\w+ = } $output] [glob -nocomplain -directory [file join $::project build kit] *.md]
}

set case_root [kit_root case_kit $kit_tt]

test kit-cli-1 {no cell is refused} -body {
    lassign [run_kit $bench_env $case_root] status output errors
    list $status [string match "*kit needs exactly one cell name*" $errors] {*}[left $output]
} -result {1 1 0 {}}

test kit-cli-2 {a cell without a kit pair is refused} -body {
    lassign [run_kit $bench_env $case_root INVX1] status output errors
    list $status [string match "*INVX1 has no cell beside it in the kit*" $errors] {*}[left $output] \
        [tree [dict get $bench_env SIGNOFF_DIR]]
} -result {1 1 0 {} {}}

test kit-cli-3 {a missing kit Liberty file fails before any simulation} -body {
    lassign [run_kit [dict replace $bench_env SIGNOFF_CORNER nokit] "" CLKBUFX4] status output errors
    list $status [string match "*the kit has no Liberty file of corner nokit*" $errors] {*}[left $output] \
        [tree [dict get $bench_env SIGNOFF_DIR]]
} -result {1 1 0 {} {}}

test kit-cli-4 {a point outside the kit's table fails} -body {
    set root [kit_root short_kit [variant short_loads {0.0005000, 0.0100000, 0.1000000} {0.0005000, 0.0050000, 0.0090000}]]
    lassign [run_kit $bench_env $root CLKBUFX4] status output errors
    list $status [string match "*load 0.00938* is outside index_2 (0.0005 to 0.009)*" $errors] {*}[left $output]
} -result {1 1 0 {}}

test kit-cli-5 {a kit cell without its output pin fails} -body {
    set root [kit_root no_pin_kit [variant no_pin_command {pin \("X"\)} {pin ("Z")}]]
    lassign [run_kit $bench_env $root CLKBUFX4] status output errors
    list $status [string match "*has no pin X*" $errors] {*}[left $output]
} -result {1 1 0 {}}

test kit-cli-6 {a kit cell without a rise_power table fails} -body {
    set root [kit_root no_table_kit [variant no_rise_power {rise_power \(} {rise_energy (}]]
    lassign [run_kit $bench_env $root CLKBUFX4] status output errors
    list $status [string match "*has no rise_power table*" $errors] {*}[left $output]
} -result {1 1 0 {}}

test kit-cli-7 {without SIGNOFF_HEADER the bench is refused} -body {
    lassign [run_kit [dict remove $bench_env SIGNOFF_HEADER] $case_root CLKBUFX4] status output errors
    list $status [string match "*SIGNOFF_HEADER is not set*" $errors] {*}[left $output] \
        [tree [dict get $bench_env SIGNOFF_DIR]]
} -result {1 1 0 {} {}}

test kit-cli-8 {a netlist without the cell's subcircuit is refused} -body {
    lassign [run_kit [dict replace $bench_env SIGNOFF_NETLIST [file join $::test_root tests cases balance buffer.spice]] \
        $case_root CLKBUFX4] status output errors
    list $status [string match "*has no '.subckt CLKBUFX4 A Y VPWR VGND' line*" $errors] {*}[left $output]
} -result {1 1 0 {}}

test kit-cli-9 {an ngspice error fails the bench with no figures} -body {
    lassign [run_kit [dict replace $bench_env SIGNOFF_NETLIST [file join $cases no_model.spice]] $case_root CLKBUFX4] \
        status output errors
    list $status [string match "*deck *session.sp, log *session.log*" $errors] {*}[left $output]
} -result {1 1 0 {}}

test kit-cli-10 {a good run prints the twelve figures alone, and writes its markdown} -body {
    puts "kit: CLKBUFX4 case netlist beside the case library"
    lassign [run_kit $bench_env $case_root CLKBUFX4] status output errors
    puts $output
    set names [lmap line [split $output \n] {
        if {![regexp {^(\w+) = (-?[0-9]+\.[0-9]+)$} $line -> name value]} {
            error "line '$line' is not name = number"
        }
        set figure($name) $value
        set name
    }]
    set markdown [file join $project build kit CLKBUFX4__tt_025C_1v80.md]
    list $status $names [file exists $markdown] [string match "*weft kit: CLKBUFX4 beside sky130_fd_sc_hd__clkbuf_4*" $errors]
} -result {0 {load_ff energy_fj kit_energy_fj energy_ratio area_um2 kit_area_um2 area_ratio rise_ps fall_ps slower_ps kit_slower_ps edge_ratio} 1 1}

test kit-cli-11 {the run's point is the energy load, and its kit figures are the case library's there} -body {
    set load [::weft::energy::load [::weft::cells::lookup CLKBUFX4] [file join $::test_root lib weft__tt_025C_1v80.lib]]
    set kit [::weft::kit::kit_side $kit_tt sky130_fd_sc_hd__clkbuf_4 X [::weft::kit::slew] $load 1.8]
    list [expr {$figure(load_ff) == round($load * 1e7) / 1e4}] \
        [expr {$figure(kit_energy_fj) == round([dict get $kit energy_fJ] * 1e4) / 1e4}] \
        [expr {$figure(kit_slower_ps) == round(max([dict get $kit rise_ns], [dict get $kit fall_ns]) * 1e7) / 1e4}] \
        $figure(kit_area_um2) $figure(area_um2)
} -result {1 1 1 7.5072 23.9760}

test kit-cli-12 {the bench's delays lie within 1% of a plain deck with .meas at the same load} -body {
    set load [expr {$figure(load_ff) / 1000.0}]
    lassign [reference_delays [file join $scratch reference] $header $netlist CLKBUFX4 positive [::weft::kit::slew] $load] \
        rise fall
    puts [format "kit: bench rise %.4f ps, fall %.4f ps; .meas rise %.4f ps, fall %.4f ps" \
        $figure(rise_ps) $figure(fall_ps) [expr {$rise * 1000}] [expr {$fall * 1000}]]
    list [expr {abs($figure(rise_ps) - $rise * 1000) <= 0.01 * $rise * 1000}] \
        [expr {abs($figure(fall_ps) - $fall * 1000) <= 0.01 * $fall * 1000}] \
        [expr {$figure(slower_ps) == max($figure(rise_ps), $figure(fall_ps))}]
} -result {1 1 1}

test kit-cli-13 {the run's markdown holds the printed figures} -body {
    set text [slurp [file join $project build kit CLKBUFX4__tt_025C_1v80.md]]
    list [lindex [split $text \n] 0] \
        [string match "*| energy per cycle (fJ) | $figure(energy_fj) | $figure(kit_energy_fj) | $figure(energy_ratio) |*" $text] \
        [string match "*| area (um2) | $figure(area_um2) | $figure(kit_area_um2) | $figure(area_ratio) |*" $text] \
        [string match "*| slower edge (ps) | $figure(slower_ps) | $figure(kit_slower_ps) | $figure(edge_ratio) |*" $text]
} -result {{## CLKBUFX4 beside sky130_fd_sc_hd__clkbuf_4 at tt_025C_1v80} 1 1 1}

test kit-cli-14 {a failed run leaves no markdown of an earlier good run} -body {
    lassign [run_kit [dict replace $bench_env SIGNOFF_NETLIST [file join $cases no_model.spice]] $case_root CLKBUFX4] \
        status output errors
    list $status {*}[left $output]
} -result {1 0 {}}

file delete -force $project $scratch

set failed $::tcltest::numTests(Failed)
cleanupTests
if {[info script] eq $::argv0 && $failed} {
    exit 1
}
