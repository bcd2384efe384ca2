# Liberty table reader tests

package require tcltest
namespace import ::tcltest::*
::tcltest::configure -verbose {pass error} {*}$argv
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $::test_root src libtable.tcl]

set cases [file join $::test_root tests cases libtable]
set case [file join $cases case.lib]
set garbled [file join $cases garbled.lib]

proc near {value expected} {
    expr {abs($value - $expected) <= 1e-12 * max(1.0, abs($expected))}
}

proc rise {} {
    ::weft::libtable::read $::case CASEINV Y cell_rise
}

# Message of a failing call, with the case folder cut from the path
proc refusal {args} {
    if {![catch {uplevel 1 $args} message]} {
        return "no error: $message"
    }
    return [string map [list $::cases/ ""] $message]
}

# Reading

test read-table {cell_rise of CASEINV comes back as its indices and rows} -body {
    rise
} -result {index_1 {0.01 0.05 0.2} index_2 {0.001 0.01 0.05} values {{0.02 0.05 0.17} {0.03 0.065 0.19} {0.06 0.1 0.24}}}

test read-every-kind {each of the six tables is told apart by its first value} -body {
    lmap table {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} {
        lindex [dict get [::weft::libtable::read $case CASEINV Y $table] values] 0 0
    }
} -result {0.02 0.015 0.016 0.009 0.008 -0.0021}

test read-related-a {of two related pins, A selects A's table} -body {
    lindex [dict get [::weft::libtable::read $case CASENAND Y cell_rise A] values] 0 0
} -result 0.021

test read-related-b {of two related pins, B selects B's table} -body {
    lindex [dict get [::weft::libtable::read $case CASENAND Y cell_rise B] values] 0 0
} -result 0.025

test read-related-needed {two related pins and none named is refused} -body {
    refusal ::weft::libtable::read $case CASENAND Y cell_rise
} -result {case.lib: pin Y of cell CASENAND has 2 cell_rise tables (related pins: A, B)}

test read-related-unknown {a related pin with no table is refused} -body {
    refusal ::weft::libtable::read $case CASENAND Y cell_rise C
} -result {case.lib: pin Y of cell CASENAND related to C has no cell_rise table}

test read-template-index {a table without indices takes its template's} -body {
    set table [::weft::libtable::read $garbled TEMPLATEINDEX Y cell_rise]
    list [dict get $table index_1] [dict get $table index_2]
} -result {{0.1 0.2 0.3} {0.01 0.02 0.03}}

# Missing parts

test missing-file {a file that does not exist is refused} -body {
    refusal ::weft::libtable::read [file join $cases nofile.lib] CASEINV Y cell_rise
} -result {nofile.lib: no such file}

test missing-cell {a cell that the file does not hold is refused} -body {
    refusal ::weft::libtable::read $case NOCELL Y cell_rise
} -result {case.lib: no cell NOCELL}

test missing-cell-prefix {a cell name that only begins another is not taken for it} -body {
    refusal ::weft::libtable::read $case CASEIN Y cell_rise
} -result {case.lib: no cell CASEIN}

test missing-pin {a pin that the cell does not have is refused} -body {
    refusal ::weft::libtable::read $case CASEINV Z cell_rise
} -result {case.lib: cell CASEINV has no pin Z}

test missing-table {a pin without timing tables is refused} -body {
    refusal ::weft::libtable::read $case CASEINV A cell_rise
} -result {case.lib: pin A of cell CASEINV has no cell_rise table}

test missing-table-kind {a table that CASENAND does not hold is refused} -body {
    refusal ::weft::libtable::read $case CASENAND Y cell_fall A
} -result {case.lib: pin Y of cell CASENAND related to A has no cell_fall table}

test unknown-table {a name that is not one of the six tables is refused} -body {
    refusal ::weft::libtable::read $case CASEINV Y cell_delay
} -result {case.lib: unknown table 'cell_delay', expected one of cell_rise, cell_fall, rise_transition, fall_transition, rise_power, fall_power}

test missing-template {a table whose template is not in the library is refused} -body {
    refusal ::weft::libtable::read $garbled NOTEMPLATE Y cell_rise
} -result {garbled.lib: no lu_table_template del_9_9}

test missing-index {a table without index_2 whose template has none is refused} -body {
    refusal ::weft::libtable::read $garbled NOINDEX Y cell_rise
} -result {garbled.lib: cell_rise of pin Y of cell NOINDEX (line 306) has no index_2, nor has its template bare_3_3}

# Garbled tables

test garbled-short-row {a row with too few values is refused} -body {
    refusal ::weft::libtable::read $garbled SHORTROW Y cell_rise
} -result {garbled.lib: cell_rise of pin Y of cell SHORTROW (line 32) has 2 values in row 2, index_2 has 3 entries}

test garbled-long-row {a row with too many values is refused} -body {
    refusal ::weft::libtable::read $garbled LONGROW Y cell_rise
} -result {garbled.lib: cell_rise of pin Y of cell LONGROW (line 52) has 4 values in row 3, index_2 has 3 entries}

test garbled-few-rows {fewer rows than slews is refused} -body {
    refusal ::weft::libtable::read $garbled FEWROWS Y cell_rise
} -result {garbled.lib: cell_rise of pin Y of cell FEWROWS (line 72) has 2 rows of values, index_1 has 3 entries}

test garbled-non-number {a word among the values is refused} -body {
    refusal ::weft::libtable::read $garbled NONNUMBER Y cell_rise
} -result {garbled.lib: cell_rise of pin Y of cell NONNUMBER (line 91) has a non-numeric value 'abc' in row 2}

test garbled-infinite {Inf is not taken as a number} -body {
    refusal ::weft::libtable::read $garbled INFINITE Y cell_rise
} -result {garbled.lib: cell_rise of pin Y of cell INFINITE (line 111) has a non-numeric value 'Inf' in row 3}

test garbled-empty-field {an empty field between commas is refused} -body {
    refusal ::weft::libtable::read $garbled EMPTYFIELD Y cell_rise
} -result {garbled.lib: cell_rise of pin Y of cell EMPTYFIELD (line 131) has a non-numeric value '' in row 2}

test garbled-decreasing {an index that falls is refused} -body {
    refusal ::weft::libtable::read $garbled DECREASING Y cell_rise
} -result {garbled.lib: cell_rise of pin Y of cell DECREASING (line 151) has index_1 not strictly increasing (0.2 then 0.05)}

test garbled-repeated {an index that holds one value twice is refused} -body {
    refusal ::weft::libtable::read $garbled REPEATED Y cell_rise
} -result {garbled.lib: cell_rise of pin Y of cell REPEATED (line 171) has index_2 not strictly increasing (0.01 then 0.01)}

test garbled-two-timings {two timing groups of one related pin are refused} -body {
    refusal ::weft::libtable::read $garbled TWOTIMINGS Y cell_rise A
} -result {garbled.lib: pin Y of cell TWOTIMINGS related to A has 2 cell_rise tables (related pins: A, A)}

test garbled-two-tables {two tables of one kind in one timing group are refused} -body {
    refusal ::weft::libtable::read $garbled TWOTABLES Y cell_rise
} -result {garbled.lib: pin Y of cell TWOTABLES has 2 cell_rise tables (related pins: A, A)}

test garbled-swapped {a template whose first variable is the load is refused} -body {
    refusal ::weft::libtable::read $garbled SWAPPED Y cell_rise
} -result {garbled.lib: template swapped_3_3 has variable_1 'total_output_net_capacitance', expected input_net_transition or input_transition_time}

test garbled-unclosed {a string with no closing quote is refused} -body {
    refusal ::weft::libtable::read [file join $cases unclosed.lib] CASEINV Y cell_rise
} -result {unclosed.lib: unexpected a string with no closing quote at line 24}

test units-ps {a library in ps is refused} -body {
    refusal ::weft::libtable::read [file join $cases units_ps.lib] CASEINV Y cell_rise
} -result {units_ps.lib: time_unit is 1ps, tables are read in 1ns}

test units-missing {a library without capacitive_load_unit is refused} -body {
    refusal ::weft::libtable::read [file join $cases units_none.lib] CASEINV Y cell_rise
} -result {units_none.lib: 0 capacitive_load_unit attributes, one of 1 pf is needed}

# The reader tokenises a cell in slices of 16384 characters and more. A comment
# that holds a closing brace and runs across the end of the first slice must not
# end the cell there.
test read-long-cell {a cell whose comment runs across the first slice's end is read whole} -body {
    set dir [scratch libtable-long]
    set text [slurp $case]
    set opening "cell (\"CASEINV\") \{"
    set head [string last $opening $text]
    set body [expr {$head + [string length $opening]}]
    set padding [string repeat "        area : 3.75;\n" [expr {(16384 - 40) / 21}]]
    set comment "        /* a closing brace \} and more text across the slice end, \} again */\n"
    set text "[string range $text 0 $body]\n$padding$comment[string range $text $body+1 end]"
    set path [file join $dir long.lib]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    set start [string first /* $text $head]
    list [expr {$start - $body < 16384 && $start - $body + 60 > 16384}] \
        [lindex [dict get [::weft::libtable::read $path CASEINV Y cell_rise] values] 2 2]
} -result {1 0.24}

# Interpolation

test grid-exact {every grid point gives its value exactly} -body {
    set table [rise]
    set off {}
    foreach slew [dict get $table index_1] row [dict get $table values] {
        foreach load [dict get $table index_2] value $row {
            set got [::weft::libtable::interpolate $table $slew $load]
            if {$got != $value} {
                lappend off "$slew $load: $got, not $value"
            }
        }
    }
    set off
} -result {}

# slew 0.02 is a quarter of the way from 0.01 to 0.05 and load 0.0055 half way
# from 0.001 to 0.01, so 0.75 * 0.5 * (0.020 + 0.050) + 0.25 * 0.5 * (0.030 + 0.065)
# = 0.02625 + 0.011875 = 0.038125. Swapped axes would give 0.033125.
test between-first-cell {a point inside the first grid cell against a hand calculation} -body {
    near [::weft::libtable::interpolate [rise] 0.02 0.0055] 0.038125
} -result 1

# slew 0.08 is 0.2 of the way from 0.05 to 0.2 and load 0.04 is 0.75 of the way
# from 0.01 to 0.05: 0.8 * (0.25 * 0.065 + 0.75 * 0.190) + 0.2 * (0.25 * 0.100 + 0.75 * 0.240)
# = 0.8 * 0.15875 + 0.2 * 0.205 = 0.127 + 0.041 = 0.168
test between-last-cell {a point inside the last grid cell against a hand calculation} -body {
    near [::weft::libtable::interpolate [rise] 0.08 0.04] 0.168
} -result 1

test on-grid-line {a point on a slew line interpolates along the load alone} -body {
    near [::weft::libtable::interpolate [rise] 0.05 0.03] [expr {0.5 * 0.065 + 0.5 * 0.190}]
} -result 1

foreach {name slew load index} {
    below-slew {0.01 * (1 - 1e-8)} 0.01 index_1
    above-slew {0.2 * (1 + 1e-8)} 0.01 index_1
    below-load 0.05 {0.001 * (1 - 1e-8)} index_2
    above-load 0.05 {0.05 * (1 + 1e-8)} index_2
} {
    test outside-$name "a point just outside the grid, $name, is refused" -body {
        catch {::weft::libtable::interpolate [rise] [expr $slew] [expr $load]} message
        string match "* is outside $index *" $message
    } -result 1
}

foreach {name slew load expected} {
    low-slew {0.01 * (1 + 1e-8)} 0.001 0.02
    high-slew {0.2 * (1 - 1e-8)} 0.001 0.06
    low-load 0.01 {0.001 * (1 + 1e-8)} 0.02
    high-load 0.01 {0.05 * (1 - 1e-8)} 0.17
} {
    test inside-$name "a point just inside the grid, $name, is taken" -body {
        expr {abs([::weft::libtable::interpolate [rise] [expr $slew] [expr $load]] - $expected) < 1e-6}
    } -result 1
}

test edge-tolerance {a point beyond the last load by less than 1e-9 is taken as on it} -body {
    ::weft::libtable::interpolate [rise] 0.2 [expr {0.05 * (1 + 1e-10)}]
} -result 0.24

test interpolate-not-number {a slew that is not a number is refused} -body {
    catch {::weft::libtable::interpolate [rise] fast 0.01} message
    set message
} -result {slew 'fast' is not a number}

test interpolate-garbled-table {a table with a short row is refused} -body {
    set table [rise]
    dict set table values [lreplace [dict get $table values] 1 1 {0.03 0.065}]
    catch {::weft::libtable::interpolate $table 0.02 0.002} message
    set message
} -result {table has 2 values in row 2, index_2 has 3 entries}

# The kit's library

test kit-inv-1 {cell_rise of the kit's inv_1 at its first grid point is 0.0203433} -body {
    set path [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
    set table [::weft::libtable::read $path sky130_fd_sc_hd__inv_1 Y cell_rise A]
    ::weft::libtable::interpolate $table 0.0100000000 0.0005
} -result 0.0203433

test kit-inv-4 {the kit's inv_4 is told apart from inv_1 and inv_12} -body {
    set path [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
    set table [::weft::libtable::read $path sky130_fd_sc_hd__inv_4 Y cell_fall A]
    lindex [dict get $table values] 0 0
} -result 0.0119441

# Library attributes and cells

test library-name {the name of the library group is read} -body {
    ::weft::libtable::library_name $case
} -result case

test library-value {a library attribute is read without its quotes} -body {
    ::weft::libtable::library_value $case delay_model
} -result table_lookup

test library-value-missing {an attribute that the file does not state is refused} -body {
    refusal ::weft::libtable::library_value $case voltage_unit
} -result {case.lib: 0 voltage_unit attributes, one is needed}

test library-value-commented {attributes inside comments are neither read nor counted} -body {
    set dir [scratch libtable-attributes]
    set path [file join $dir attributes.lib]
    set handle [open $path w]
    puts $handle "/* old: voltage_unit : \"1mV\"; voltage_map (\"VPWR\", 3.3); */"
    puts $handle "library (\"attributes\") \{"
    puts $handle "    time_unit : \"1ns\";"
    puts $handle "    capacitive_load_unit (1, \"pf\");"
    puts $handle "    voltage_unit : \"1V\";"
    puts $handle "    voltage_map (\"VPWR\", 1.8);"
    puts $handle "    voltage_map (\"VGND\", 0);"
    puts $handle "    my_voltage_unit : \"2V\";"
    puts $handle "\}"
    close $handle
    list [::weft::libtable::library_value $path voltage_unit] [::weft::libtable::library_complex $path voltage_map]
} -result {1V {{VPWR 1.8} {VGND 0}}}

test has-cell {a cell is found by its whole name, and not in a comment} -body {
    lmap name {CASEINV CASEIN NOCELL} {::weft::libtable::has_cell $case $name}
} -result {1 0 0}

test cell-group {a cell's own attributes are read from its parsed group} -body {
    ::weft::libtable::simple_value $case [::weft::libtable::cell $case CASEINV] area
} -result 3.75

test cell-missing {a cell that the file does not hold is refused} -body {
    refusal ::weft::libtable::cell $case NOCELL
} -result {case.lib: no cell NOCELL}

cleanupTests
