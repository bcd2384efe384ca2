# weft datasheet tests

package require tcltest
namespace import ::tcltest::*
::tcltest::configure -verbose {pass error} {*}$argv
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $::test_root src weft.tcl]

set cases [file join $::test_root tests cases sheet]
set case_lib [file join $cases lib]
set scratch [scratch sheet]

# Keep the command's own scratch folders where a test can see them
set ::env(TMPDIR) [file join $scratch tmp]
file mkdir $::env(TMPDIR)

# Draw with stand-ins for the picture and plot scripts, and read the case's sign-off figures
set ::weft::sheet::picture_script [file join $cases picture_stub.py]
set ::weft::sheet::plot_script [file join $cases plot_stub.py]
set ::weft::sheet::values [file join $cases values.csv]

# Write sheets into a folder, returning nothing
proc sheet {out args} {
    ::weft::cli::dispatch [list sheet {*}$args -out $out]
}

# Run a sheet that must be refused: the message, whether the output exists, and leftovers
proc refused {out args} {
    set code [catch {sheet $out {*}$args} message]
    list $code $message [file exists $out] [glob -nocomplain -tails -directory $::env(TMPDIR) *]
}

# Whole text of a file
proc text_of {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Write a text into the scratch folder
proc scratch_file {name text} {
    set path [file join $::scratch $name]
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Copy of the case library folder with every match of a pattern replaced in one file
proc variant {name file pattern replacement} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file copy $::case_lib $folder
    set path [file join $folder $file]
    set text [text_of $path]
    if {![regsub -all -- $pattern $text $replacement text]} {
        error "variant $name: no match of $pattern"
    }
    scratch_file [file join $name $file] $text
    return $folder
}

# Cells of the rows of the first table after a heading line
proc table_rows {text heading} {
    set lines [split $text \n]
    set start [lsearch -exact $lines $heading]
    if {$start < 0} {
        error "no heading '$heading'"
    }
    set rows {}
    set inside 0
    foreach line [lrange $lines $start+1 end] {
        if {[string match |* $line]} {
            set inside 1
            set cells [lmap cell [split [string range $line 1 end-1] |] {string trim $cell}]
            if {[lindex $cells 0] ne "---"} {
                lappend rows $cells
            }
        } elseif {$inside} {
            break
        } elseif {[string match #* $line]} {
            error "heading '$heading' has no table"
        }
    }
    return $rows
}

# The row whose first two cells are given
proc row_of {rows first second} {
    foreach cells $rows {
        if {[lindex $cells 0] eq $first && [lindex $cells 1] eq $second} {
            return $cells
        }
    }
    error "no row $first $second"
}

# Value of a simple attribute of a pin, read from the Liberty text with a pattern of its own
proc pin_attribute {path cell pin name} {
    set text [text_of $path]
    set start [string first "cell (\"$cell\")" $text]
    set start [string first "pin (\"$pin\")" $text $start]
    if {![regexp -start $start "$name : (\[^;\]+);" $text -> value]} {
        error "no $name of pin $pin of $cell"
    }
    return $value
}

# Value of the leakage_power of a cell in one state, read from the Liberty text
proc leakage_when {path cell when} {
    set text [text_of $path]
    set start [string first "cell (\"$cell\")" $text]
    set end [string first "pin (" $text $start]
    set body [string range $text $start $end]
    if {![regexp "value : (\[^;\]+);\\s*when : \"[string map {! \\!} $when]\";" $body -> value]} {
        error "no leakage of $cell when $when"
    }
    return $value
}

# Linear value between the two grid loads around a load, on one row of a table read directly
proc between {table row load} {
    set loads [dict get $table index_2]
    set values [lindex [dict get $table values] $row]
    for {set k 0} {$k < [llength $loads] - 1} {incr k} {
        set low [lindex $loads $k]
        set high [lindex $loads $k+1]
        if {$load >= $low && $load <= $high} {
            set share [expr {($load - $low) / ($high - $low)}]
            return [expr {[lindex $values $k] + $share * ([lindex $values $k+1] - [lindex $values $k])}]
        }
    }
    error "load $load is outside the table"
}

# Whether two figures agree within a tolerance
proc near {printed expected tolerance} {
    expr {abs($printed - $expected) <= $tolerance}
}

# Real sheets from the committed library

puts stderr "sheet.test: writing the sheets of the committed library"
set real [file join $scratch real]
sheet $real INVX1 CLKBUFX4 TIELO TAP FILLX1
set lib_tt [file join $::test_root lib weft__tt_025C_1v80.lib]
set lib_ss [file join $::test_root lib weft__ss_100C_1v60.lib]
set clkbufx4 [text_of [file join $real CLKBUFX4.md]]
set invx1 [text_of [file join $real INVX1.md]]

test sheet-real-1 {every named cell has its sheet and pictures, a timed cell its plot, and the index is written} -body {
    tree $real
} -result {CLKBUFX4.md CLKBUFX4_delay.svg CLKBUFX4_delay.tsv CLKBUFX4_layout.svg CLKBUFX4_symbol.svg FILLX1.md FILLX1_layout.svg FILLX1_symbol.svg INVX1.md INVX1_delay.svg INVX1_delay.tsv INVX1_layout.svg INVX1_symbol.svg README.md TAP.md TAP_layout.svg TAP_symbol.svg TIELO.md TIELO_layout.svg TIELO_symbol.svg}

test sheet-real-2 {a sheet says on its first lines that weft sheet generated it and that it is not edited by hand} -body {
    set lines [split $clkbufx4 \n]
    list [lindex $lines 0] [string match "Generated by `weft sheet` (src/sheet.tcl) from lib/weft__tt_025C_1v80.lib, *. Do not edit it by hand." [lindex $lines 2]]
} -result {{# CLKBUFX4} 1}

# At SS, 0.6507428 ns and CLKBUFX4's sixth table load, its rise and fall differ by several ps,
# so a swapped edge shows
set load_ss [format %.4f [expr {[lindex [dict get [::weft::libtable::read $lib_ss CLKBUFX4 Y cell_rise A] index_2] 5] * 1000}]]

test sheet-real-3 {delays at one point equal a direct read of cell_rise and cell_fall, and the edges differ} -body {
    set row [row_of [table_rows $clkbufx4 "### CLKBUFX4 at ss_100C_1v60 (1.60 V)"] 0.6507428 $load_ss]
    set rise [lindex [dict get [::weft::libtable::read $lib_ss CLKBUFX4 Y cell_rise A] values] 5 5]
    set fall [lindex [dict get [::weft::libtable::read $lib_ss CLKBUFX4 Y cell_fall A] values] 5 5]
    list [near [lindex $row 2] [expr {$rise * 1000}] 0.005] [near [lindex $row 3] [expr {$fall * 1000}] 0.005] \
        [expr {abs($rise - $fall) * 1000 > 1}]
} -result {1 1 1}

test sheet-real-4 {transitions at one point equal a direct read of rise_transition and fall_transition, and the edges differ} -body {
    set row [row_of [table_rows $clkbufx4 "### CLKBUFX4 at ss_100C_1v60 (1.60 V)"] 0.6507428 $load_ss]
    set rise [lindex [dict get [::weft::libtable::read $lib_ss CLKBUFX4 Y rise_transition A] values] 5 5]
    set fall [lindex [dict get [::weft::libtable::read $lib_ss CLKBUFX4 Y fall_transition A] values] 5 5]
    list [near [lindex $row 4] [expr {$rise * 1000}] 0.005] [near [lindex $row 5] [expr {$fall * 1000}] 0.005] \
        [expr {abs($rise - $fall) * 1000 > 1}]
} -result {1 1 1}

test sheet-real-5 {energy per cycle at one point is a direct read of rise_power and fall_power plus C VDD^2 at 1.6 V} -body {
    set row [row_of [table_rows $clkbufx4 "### CLKBUFX4 at ss_100C_1v60 (1.60 V)"] 0.6507428 $load_ss]
    set rise [::weft::libtable::read $lib_ss CLKBUFX4 Y rise_power A]
    set fall [::weft::libtable::read $lib_ss CLKBUFX4 Y fall_power A]
    set load [lindex [dict get $rise index_2] 5]
    set energy [expr {([lindex [dict get $rise values] 5 5] + [lindex [dict get $fall values] 5 5]) * 1000
        + $load * 1000 * 1.6 * 1.6}]
    near [lindex $row 6] $energy 0.005
} -result 1

test sheet-real-6 {A's capacitance at TT and SS is the Liberty's in fF} -body {
    set row [row_of [table_rows $clkbufx4 "## Pins"] A input]
    list [near [lindex $row 2] [expr {[pin_attribute $lib_tt CLKBUFX4 A capacitance] * 1000}] 0.00005] \
        [near [lindex $row 3] [expr {[pin_attribute $lib_ss CLKBUFX4 A capacitance] * 1000}] 0.00005] \
        [lrange $row 4 5]
} -result {1 1 {{} {}}}

test sheet-real-7 {Y's max capacitance is the Liberty's in fF, and its antenna diff area the LEF's} -body {
    lrange [row_of [table_rows $clkbufx4 "## Pins"] Y output] 2 end
} -result {{} {} 720.0000 720.0000 {} 0.873600}

test sheet-real-8 {leakage in each state at SS is the Liberty's leakage_power in pW, and the states differ} -body {
    set rows [table_rows $invx1 "## Leakage"]
    set high [expr {[leakage_when $lib_ss INVX1 A] * 1000}]
    set low [expr {[leakage_when $lib_ss INVX1 !A] * 1000}]
    list [near [lindex [lsearch -inline -index 0 $rows `A`] 2] $high 0.005] \
        [near [lindex [lsearch -inline -index 0 $rows `!A`] 2] $low 0.005] [expr {$high > 2 * $low}]
} -result {1 1 1}

test sheet-real-9 {the kit's inv_1 at TT, 0.1224745 ns and INVX1's fourth load is a direct read, linear in load on the kit's 0.122474 ns row} -body {
    set hd [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
    set row [row_of [table_rows $invx1 "### sky130_fd_sc_hd__inv_1 at tt_025C_1v80 (context only)"] 0.1224745 9.4868]
    set rise_table [::weft::libtable::read $hd sky130_fd_sc_hd__inv_1 Y cell_rise A]
    set fall_table [::weft::libtable::read $hd sky130_fd_sc_hd__inv_1 Y cell_fall A]
    set slew_row [lsearch -exact [lmap slew [dict get $rise_table index_1] {expr {abs($slew - 0.1224745) < 1e-6}}] 1]
    set rise [expr {[between $rise_table $slew_row 0.009486833] * 1000}]
    set fall [expr {[between $fall_table $slew_row 0.009486833] * 1000}]
    list $slew_row [near [lindex $row 2] $rise 0.005] [near [lindex $row 3] $fall 0.005] [expr {abs($rise - $fall) > 1}]
} -result {3 1 1 1}

test sheet-real-10 {the index gives INVX1 at 10 fF as a direct read, linear in load on the grid slew} -body {
    set row [lsearch -inline -exact -index 0 [table_rows [text_of [file join $real README.md]] "# weft datasheets"] {[INVX1](INVX1.md)}]
    set rise [expr {[between [::weft::libtable::read $lib_tt INVX1 Y cell_rise A] 3 0.010] * 1000}]
    set fall [expr {[between [::weft::libtable::read $lib_tt INVX1 Y cell_fall A] 3 0.010] * 1000}]
    list [lrange $row 1 3] [near [lindex $row 4] $rise 0.005] [near [lindex $row 5] $fall 0.005]
} -result {{{`Y = (!A)`} 4 6.3936} 1 1}

test sheet-real-11 {CLKBUFX4's size is 15 sites of 0.48 um by 3.33 um, 7.2 um and 23.976 um2} -body {
    table_rows $clkbufx4 "## Size"
} -result {{sites {width (um)} {height (um)} {area (um2)}} {15 7.200 3.330 23.9760}}

test sheet-real-12 {the sign-off figures are the rows of values.csv at both corners} -body {
    list [table_rows $clkbufx4 "## Sign-off figures"] [table_rows [text_of [file join $real TIELO.md]] "## Sign-off figures"]
} -result {{{figure tt_025C_1v80 ss_100C_1v60} {{worst_pct (%)} 6.50 9.25} {{clock_worst_pct (%)} 6.50 8.75} {{operating_pct (%)} 2.50 6.25}} {{figure tt_025C_1v80 ss_100C_1v60} {{level_mv (mV)} 26.25 40.50}}}

test sheet-real-13 {the plot data has its comment and header, weft's 7 loads at each corner, and sorted rows} -body {
    set lines [split [string trimright [text_of [file join $real CLKBUFX4_delay.tsv]] \n] \n]
    set rows [lmap line [lrange $lines 2 end] {split $line \t}]
    set order {weft 0 hd 1 hs 2}
    set keys [lmap cells $rows {list [dict get $order [lindex $cells 0]] [lindex $cells 2] [lindex $cells 3]}]
    set sorted [lsort -index 2 -real $keys]
    set sorted [lsort -index 1 $sorted]
    set sorted [lsort -integer -index 0 $sorted]
    list [lindex $lines 0] [lindex $lines 1] [llength [lsearch -all -index 0 $rows weft]] \
        [lsort -unique [lmap cells $rows {lrange $cells 0 2}]] [expr {$keys eq $sorted}]
} -result [list "# generated by weft sheet (src/sheet.tcl)" "library\tcell\tcorner\tload_ff\trise_ps\tfall_ps" 14 \
    {{hd sky130_fd_sc_hd__clkbuf_4 ss_100C_1v60} {hd sky130_fd_sc_hd__clkbuf_4 tt_025C_1v80} {hs sky130_fd_sc_hs__clkbuf_4 tt_025C_1v80} {weft CLKBUFX4 ss_100C_1v60} {weft CLKBUFX4 tt_025C_1v80}} 1]

test sheet-real-14 {the kit's plot rows lie within weft's loads, 0.5 to 720 fF, and hs starts past its own 0 fF} -body {
    set rows [lmap line [lrange [split [string trimright [text_of [file join $real CLKBUFX4_delay.tsv]] \n] \n] 2 end] {split $line \t}]
    set loads [lmap cells $rows {expr {[lindex $cells 0] eq "weft" ? [continue] : [lindex $cells 3]}}]
    set hs [lmap cells $rows {
        if {[lindex $cells 0] ne "hs"} continue
        lindex $cells 3
    }]
    list [expr {[tcl::mathfunc::min {*}$loads] >= 0.5}] [expr {[tcl::mathfunc::max {*}$loads] <= 720.0}] [lindex $hs 0]
} -result {1 1 9.4300}

test sheet-real-15 {TAP and FILLX1 have placement and no timing, leakage or plot} -body {
    lmap name {TAP FILLX1} {
        set text [text_of [file join $real $name.md]]
        list [string match "*## Placement*" $text] [string match "*Timing*" $text] [string match "*## Leakage*" $text] \
            [string match "*delay*" $text]
    }
} -result {{1 0 0 0} {1 0 0 0}}

test sheet-real-16 {TAP's placement gives the sky130hs platform's tap distance, and FILLX1's says it goes only between cells} -body {
    set distance [::weft::flow::read_tap_distance [file join $::env(FLOW_HOME) platforms sky130hs tapcell.tcl]]
    list [string match "*tap distance of the sky130hs platform's tapcell script ([format %g $distance] um)*" \
        [text_of [file join $real TAP.md]]] \
        [string match "*FILLX1 must only be placed between other cells*" [text_of [file join $real FILLX1.md]]]
} -result {1 1}

test sheet-real-17 {a tie has a truth table of its constant and no timing arc} -body {
    set text [text_of [file join $real TIELO.md]]
    list [table_rows $text "## Function"] [string match "*A tie has no timing arc.*" $text]
} -result {{LO 0} 1}

# Case library: each table value is its base plus a digit for the slew and load index

puts stderr "sheet.test: writing the sheets of the case library"
set case_out [file join $scratch case]
sheet $case_out INVX1 -lib $case_lib
set case [text_of [file join $case_out INVX1.md]]

test sheet-case-1 {at TT, 0.1224745 ns and 9.4868 fF the figures are the tables' 0.133, 0.233, 0.333 and 0.433 ns, and energy 13.3 + 23.3 + 9.486833 x 1.8^2 = 67.34 fJ} -body {
    row_of [table_rows $case "### INVX1 at tt_025C_1v80 (1.80 V)"] 0.1224745 9.4868
} -result {0.1224745 9.4868 133.00 233.00 333.00 433.00 67.34}

test sheet-case-2 {at SS the figures are 0.533 to 0.833 ns, and energy 33.3 + 43.3 + 9.486833 x 1.6^2 = 100.89 fJ} -body {
    row_of [table_rows $case "### INVX1 at ss_100C_1v60 (1.60 V)"] 0.1224745 9.4868
} -result {0.1224745 9.4868 533.00 633.00 733.00 833.00 100.89}

test sheet-case-3 {the points are slews 1, 3 and 5 by loads 1, 3 and 5 of the table} -body {
    lmap cells [lrange [table_rows $case "### INVX1 at tt_025C_1v80 (1.80 V)"] 1 end] {lrange $cells 0 2}
} -result {{0.0230506 1.3336 111.00} {0.0230506 9.4868 113.00} {0.0230506 67.4873 115.00} {0.1224745 1.3336 131.00} {0.1224745 9.4868 133.00} {0.1224745 67.4873 135.00} {0.6507428 1.3336 151.00} {0.6507428 9.4868 153.00} {0.6507428 67.4873 155.00}}

test sheet-case-4 {capacitance is the mean of 3 and 2 fF at TT and of 2.8 and 1.8 fF at SS, and the antenna areas the LEF's} -body {
    table_rows $case "## Pins"
} -result {{pin direction {capacitance TT (fF)} {capacitance SS (fF)} {max capacitance TT (fF)} {max capacitance SS (fF)} {antenna gate area (um2)} {antenna diff area (um2)}} {A input 2.5000 2.3000 {} {} 0.250000 {}} {Y output {} {} 180.0000 180.0000 {} 0.440000}}

test sheet-case-5 {leakage of 0.5 and 0.002 nW at TT and 0.9 and 0.004 nW at SS is written in pW, with their means} -body {
    table_rows $case "## Leakage"
} -result {{{input state} {TT (pW)} {SS (pW)}} {`!A` 2.00 4.00} {`A` 500.00 900.00} {{cell (cell_leakage_power)} 251.00 452.00}}

# 10 fF lies (10 - 9.486833) / (25.30298 - 9.486833) = 0.0324458 of the way from the fourth load to the fifth,
# so rise is 133 + 0.0324 ps, and energy 13.30324 + 23.30324 + 10 x 3.24 = 69.0065 fJ

test sheet-case-6 {the index gives INVX1 at 10 fF, interpolated between the fourth and fifth load} -body {
    lrange [lindex [table_rows [text_of [file join $case_out README.md]] "# weft datasheets"] 1] 0 6
} -result {{[INVX1](INVX1.md)} {`Y = (!A)`} 4 6.3936 133.03 233.03 69.01}

test sheet-case-7 {the truth table of (!A) inverts} -body {
    table_rows $case "## Function"
} -result {{A Y} {0 1} {1 0}}

test sheet-case-8 {two runs write the same bytes} -body {
    set again [file join $scratch case_again]
    sheet $again INVX1 -lib $case_lib
    set differ {}
    foreach name [tree $case_out] {
        if {[slurp [file join $case_out $name]] ne [slurp [file join $again $name]]} {
            lappend differ $name
        }
    }
    list [expr {[tree $case_out] eq [tree $again]}] $differ
} -result {1 {}}

test sheet-case-9 {no absolute path or date stands in a sheet of the committed library} -body {
    set found {}
    foreach name [tree $real] {
        if {[string match *.svg $name]} {
            continue
        }
        set text [text_of [file join $real $name]]
        if {[string first $::test_root $text] >= 0 || [string first $::env(PDK_ROOT) $text] >= 0
                || [regexp {20[0-9][0-9]-[0-9][0-9]-[0-9][0-9]} $text]} {
            lappend found $name
        }
    }
    set found
} -result {}

test sheet-case-10 {leakage in a library of 1uW is scaled to pW, 0.5 uW to 500000 pW} -body {
    set folder [variant micro weft__tt_025C_1v80.lib {leakage_power_unit : "1nW";} {leakage_power_unit : "1uW";}]
    set out [file join $scratch micro_out]
    sheet $out INVX1 -lib $folder
    lindex [table_rows [text_of [file join $out INVX1.md]] "## Leakage"] 2
} -result {`A` 500000.00 900.00}

# Refusals, with nothing written

test sheet-refuse-1 {an unknown cell is refused} -body {
    refused [file join $scratch refuse1] NOCELL
} -result {1 {unknown cell 'NOCELL'; weft sheet writes INVX1, INVX2, INVX4, INVX8, BUFX2, BUFX8, CLKBUFX4, CLKBUFX16, TIEHI, TIELO, TAP, FILLX1} 0 {}}

test sheet-refuse-2 {a cell that the Liberty does not hold is refused} -body {
    refused [file join $scratch refuse2] INVX1 BUFX2 -lib $case_lib
} -match glob -result "1 {*weft__tt_025C_1v80.lib holds no cell BUFX2} 0 {}"

test sheet-refuse-3 {a garbled table value is refused} -body {
    refused [file join $scratch refuse3] INVX1 -lib [variant garbled weft__ss_100C_1v60.lib {0\.533,} {0.5x33,}]
} -match glob -result "1 {*non-numeric value '0.5x33'*} 0 {}"

test sheet-refuse-4 {a table without its closing brace is refused} -body {
    refused [file join $scratch refuse4] INVX1 -lib [variant unclosed weft__tt_025C_1v80.lib {(cell_rise \("del_1_7_7"\) \{[^\}]*)\}} {\1}]
} -match glob -result "1 {*pin Y of cell INVX1 related to A has no cell_fall table} 0 {}"

test sheet-refuse-4b {an attribute without its colon is refused} -body {
    refused [file join $scratch refuse4b] INVX1 -lib [variant colon weft__ss_100C_1v60.lib {area : 6.3936;} {area 6.3936;}]
} -match glob -result "1 {*unexpected '6.3936' at line *} 0 {}"

test sheet-refuse-5 {a time unit other than 1ns is refused} -body {
    refused [file join $scratch refuse5] INVX1 -lib [variant units weft__tt_025C_1v80.lib {"1ns"} {"1ps"}]
} -match glob -result "1 {*time_unit is 1ps, tables are read in 1ns} 0 {}"

test sheet-refuse-5b {a leakage unit that the sheets do not read is refused} -body {
    refused [file join $scratch refuse5b] INVX1 -lib [variant femto weft__ss_100C_1v60.lib {leakage_power_unit : "1nW";} {leakage_power_unit : "1fW";}]
} -match glob -result "1 {*leakage_power_unit is '1fW', not one that the sheets read} 0 {}"

test sheet-refuse-6 {a slew threshold other than 20% is refused} -body {
    refused [file join $scratch refuse6] INVX1 -lib [variant threshold weft__ss_100C_1v60.lib \
        {slew_lower_threshold_pct_rise : 20} {slew_lower_threshold_pct_rise : 10}]
} -match glob -result "1 {*slew_lower_threshold_pct_rise is 10, the sheets compare figures measured at 20} 0 {}"

test sheet-refuse-7 {a missing values.csv is refused for a cell that needs it} -body {
    set ::weft::sheet::values [file join $scratch missing values.csv]
    refused [file join $scratch refuse7] TIELO
} -cleanup {
    set ::weft::sheet::values [file join $cases values.csv]
} -match glob -result "1 {*values.csv is missing; run signoff run signoff/weft.toml first} 0 {}"

test sheet-refuse-8 {a values.csv without a needed row is refused} -body {
    set ::weft::sheet::values [scratch_file no_row.csv [regsub {tielo_level,ss_100C_1v60[^\n]*\n} [text_of [file join $cases values.csv]] ""]]
    refused [file join $scratch refuse8] TIELO
} -cleanup {
    set ::weft::sheet::values [file join $cases values.csv]
} -match glob -result "1 {*has no row tielo_level at ss_100C_1v60; run signoff run signoff/weft.toml first} 0 {}"

test sheet-refuse-9 {a values.csv with a row twice is refused} -body {
    set text [text_of [file join $cases values.csv]]
    set ::weft::sheet::values [scratch_file twice.csv "$text[lindex [split $text \n] 1]\n"]
    refused [file join $scratch refuse9] TIELO
} -cleanup {
    set ::weft::sheet::values [file join $cases values.csv]
} -match glob -result "1 {*row clkbufx4_balance at tt_025C_1v80 appears twice} 0 {}"

test sheet-refuse-10 {a values.csv whose figure is not a number is refused} -body {
    set ::weft::sheet::values [scratch_file garbled.csv [string map {26.25 26.2x5} [text_of [file join $cases values.csv]]]]
    refused [file join $scratch refuse10] TIELO
} -cleanup {
    set ::weft::sheet::values [file join $cases values.csv]
} -match glob -result "1 {*row tielo_level at tt_025C_1v80 has value '26.2x5', not a number} 0 {}"

test sheet-refuse-11 {a values.csv with another header is refused} -body {
    set ::weft::sheet::values [scratch_file header.csv [string map {row,where where,row} [text_of [file join $cases values.csv]]]]
    refused [file join $scratch refuse11] TIELO
} -cleanup {
    set ::weft::sheet::values [file join $cases values.csv]
} -match glob -result "1 {*the header is 'where,row,value,unit,netlist', expected 'row,where,value,unit,netlist'} 0 {}"

test sheet-refuse-12 {a missing GDS is refused} -body {
    set ::weft::sheet::built [file join $scratch no_views]
    refused [file join $scratch refuse12] INVX1 -lib $case_lib
} -cleanup {
    set ::weft::sheet::built ""
} -match glob -result "1 {INVX1 has no GDS view: *no_views/INVX1/INVX1.gds is missing} 0 {}"

test sheet-refuse-13 {a missing symbol is refused} -body {
    set ::weft::sheet::drawn [file join $scratch no_views]
    refused [file join $scratch refuse13] INVX1 -lib $case_lib
} -cleanup {
    set ::weft::sheet::drawn ""
} -match glob -result "1 {INVX1 has no SYM view: *no_views/INVX1/INVX1.sym is missing} 0 {}"

test sheet-refuse-14 {a folder without the LEF is refused} -body {
    set folder [variant no_lef weft.lef MACRO MACRO]
    file delete [file join $folder weft.lef]
    refused [file join $scratch refuse14] INVX1 -lib $folder
} -match glob -result "1 {*no_lef/weft.lef is missing} 0 {}"

test sheet-refuse-15 {a folder without a corner's Liberty is refused} -body {
    set folder [variant no_ss weft.lef MACRO MACRO]
    file delete [file join $folder weft__ss_100C_1v60.lib]
    refused [file join $scratch refuse15] INVX1 -lib $folder
} -match glob -result "1 {*no_ss/weft__ss_100C_1v60.lib is missing; run make views or point -lib at a folder that holds it} 0 {}"

test sheet-refuse-16 {a picture script that fails is a failed run} -body {
    set ::weft::sheet::picture_script [file join $cases fail_stub.py]
    refused [file join $scratch refuse16] INVX1 -lib $case_lib
} -cleanup {
    set ::weft::sheet::picture_script [file join $cases picture_stub.py]
} -match glob -result "1 {picture.py layout of INVX1 failed: fail stub: refused on purpose} 0 {}"

test sheet-refuse-17 {a plot script that fails is a failed run} -body {
    set ::weft::sheet::plot_script [file join $cases fail_stub.py]
    refused [file join $scratch refuse17] INVX1 -lib $case_lib
} -cleanup {
    set ::weft::sheet::plot_script [file join $cases plot_stub.py]
} -match glob -result "1 {plot.py of INVX1 failed: fail stub: refused on purpose} 0 {}"

test sheet-refuse-18 {a failed run leaves an existing output folder as it was} -body {
    set out [file join $scratch refuse18]
    file mkdir $out
    scratch_file refuse18/INVX1.md old
    set ::weft::sheet::plot_script [file join $cases fail_stub.py]
    set code [catch {sheet $out INVX1 -lib $case_lib}]
    list $code [tree $out] [text_of [file join $out INVX1.md]]
} -cleanup {
    set ::weft::sheet::plot_script [file join $cases plot_stub.py]
} -result {1 INVX1.md old}

test sheet-refuse-19 {an unknown option, a missing value and no cell are refused} -body {
    lmap words {{INVX1 -bogus} {INVX1 -lib} {-out x}} {
        catch {::weft::cli::dispatch [list sheet {*}$words]} message
        lindex [split $message \n] 0
    }
} -result {{unknown option '-bogus' of sheet} {-lib needs a folder} {sheet needs at least one cell name}}

test sheet-refuse-20 {bin/weft exits with status 1 on an unknown cell and writes nothing} -body {
    set out [file join $scratch refuse20]
    lassign [run_weft $::test_root sheet NOCELL -out $out] status output
    list $status [string match "weft: unknown cell 'NOCELL'*" $output] [file exists $out]
} -result {1 1 0}

# Limits

test sheet-limit-1 {Liberty and LEF areas 5e-5 um2 apart are taken, 2e-4 um2 apart refused} -body {
    set taken [catch {sheet [file join $scratch limit1a] INVX1 -lib [variant area_close weft__tt_025C_1v80.lib {area : 6.3936;} {area : 6.39365;}]}]
    list $taken [refused [file join $scratch limit1b] INVX1 -lib [variant area_far weft__tt_025C_1v80.lib {area : 6.3936;} {area : 6.3938;}]]
} -match glob -result "0 {1 {*cell INVX1 has area 6.3938, the LEF gives 6.3936 um2} 0 {}}"

test sheet-limit-2 {a macro that is not a whole number of sites is refused} -body {
    refused [file join $scratch limit2] INVX1 -lib [variant sites weft.lef {SIZE 1.920 BY} {SIZE 1.930 BY}]
} -match glob -result "1 {*MACRO INVX1 is 1.930 by 3.330 um, not whole sites of 0.480 by 3.330 um} 0 {}"

# A 2 x 2 table from 0.1 to 0.2 ns and 1 to 2 fF
set square [dict create index_1 {0.1 0.2} index_2 {0.001 0.002} values {{1.0 2.0} {3.0 4.0}}]
set tables [dict create]
foreach kind {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} {
    dict set tables $kind $square
}

test sheet-limit-3 {a point on the kit's last load is read, one just past it is outside, never extrapolated} -body {
    list [dict get [::weft::sheet::point $tables 0.2 0.002 1.8] rise_ps] \
        [::weft::sheet::point $tables 0.2 [expr {0.002 * (1 + 1e-6)}] 1.8] \
        [::weft::sheet::point $tables [expr {0.2 * (1 + 1e-6)}] 0.002 1.8] \
        [::weft::sheet::point $tables [expr {0.1 * (1 - 1e-6)}] 0.001 1.8]
} -result {4000.0 outside outside outside}

# Plot rows of a made-up sheet, whose kit table has a load on weft's largest and one just past it
proc plot_sheet {kit_loads} {
    set weft [dict create index_1 {0.01 0.02 0.05 0.1225} index_2 {0.001 0.004} \
        values {{0.1 0.2} {0.1 0.2} {0.1 0.2} {0.1 0.2}}]
    set kit [dict create index_1 {0.01 0.5} index_2 $kit_loads \
        values [list [lrepeat [llength $kit_loads] 0.3] [lrepeat [llength $kit_loads] 0.3]]]
    set sheet [dict create name INVX1 pair {hd sky130_fd_sc_hd__inv_1 hs sky130_fd_sc_hs__inv_1 output Y}]
    foreach short {tt ss} {
        dict set sheet weft $short tables [dict create cell_rise $weft cell_fall $weft]
        dict set sheet kit hd $short tables [dict create cell_rise $kit cell_fall $kit]
    }
    dict set sheet kit hs tt tables [dict create cell_rise $kit cell_fall $kit]
    return $sheet
}

test sheet-limit-4 {the kit's plot rows take loads equal to weft's least and largest and leave out those just past them} -body {
    set rows [::weft::sheet::plot_rows [plot_sheet [list 0.0 [expr {0.001 * (1 - 1e-6)}] 0.001 0.004 [expr {0.004 * (1 + 1e-6)}]]]]
    lmap cells [lsearch -all -inline -index 0 $rows hs] {lindex $cells 3}
} -result {1.0000 4.0000}

test sheet-limit-5 {the plot rows run weft, hd, hs, and within each the corners in order and the loads rising} -body {
    lmap cells [::weft::sheet::plot_rows [plot_sheet {0.002 0.004}]] {list [lindex $cells 0] [string range [lindex $cells 2] 0 1] [lindex $cells 3]}
} -result {{weft ss 1.0000} {weft ss 4.0000} {weft tt 1.0000} {weft tt 4.0000} {hd ss 2.0000} {hd ss 4.0000} {hd tt 2.0000} {hd tt 4.0000} {hs tt 2.0000} {hs tt 4.0000}}

# Functions

test sheet-function-1 {a buffer's function follows A, an inverter's opposes it} -body {
    list [::weft::sheet::truth A Y A] [::weft::sheet::truth A Y (!A)]
} -result {{{0 0} {1 1}} {{0 1} {1 0}}}

test sheet-function-2 {a function that the sheets do not read is refused} -body {
    ::weft::sheet::truth A Y "A'"
} -returnCodes error -result "function 'A'' holds ''', which the sheets do not read"

test sheet-function-3 {a constant has one row} -body {
    set rows [::weft::sheet::truth {} HI 1]
    list [llength $rows] [lindex $rows 0]
} -result {1 1}

file delete -force $scratch
cleanupTests
