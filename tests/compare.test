# Comparison bench tests

package require tcltest
namespace import ::tcltest::*
::tcltest::configure -verbose {pass error} {*}$argv
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set cases [file join $::test_root tests cases compare]
set weft_tt [file join $cases weft_tt.lib]
set weft_ss [file join $cases weft_ss.lib]
set kit_tt [file join $cases kit_tt.lib]
set work [scratch compare]

# Run the bench, returning {status output} with the scratch folder cut from paths
proc compare {args} {
    puts "compare.tcl [join $args]"
    flush stdout
    set status [catch {exec tclsh [file join $::test_root bench char compare.tcl] {*}$args 2>@1} output]
    regsub {\n?child process exited abnormally$} $output {} output
    return [list $status [string map [list $::work/ ""] $output]]
}

# Run the bench on the case libraries, which stand in for weft's and the kit's
proc case {args} {
    compare $::weft_tt -kit $::kit_tt {*}$args
}

# Rows of the named cells in an output
proc rows {output pattern} {
    regexp -all -inline -line "^\\| (?:$pattern) \\|.*\$" $output
}

# One column of a cell's row, counting the cell's name as 0
proc column {output cell index} {
    set row [lindex [rows $output $cell] 0]
    string trim [lindex [split $row |] [expr {$index + 1}]]
}

# A copy of weft_tt.lib with the first match of a pattern replaced; INVX1 comes first
proc variant {name pattern replacement {all ""}} {
    set text [slurp $::weft_tt]
    set count [regsub {*}[expr {$all eq "all" ? "-all" : ""}] $pattern $text $replacement text]
    if {!$count} {
        error "variant $name: no match of $pattern"
    }
    set path [file join $::work $name.lib]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Figures at a grid point

test compare-rows {the weft cells' rows at a grid point of the case library, in um2, fF, ps, fJ and nW} -body {
    lassign [case -slew 0.1 -load 10] status output
    list $status {*}[rows $output {INVX\d|CLKBUFX4|TIE\w+}]
} -result {0 {| INVX1 | 6.39 | 3.21 | 50.00 | 40.00 | 70.00 | 45.00 | 1.250 | 44.90 | 0.307 | 0.00341 (!A) | 0.611 (A) |} {| INVX2 | not in LIBERTY | | | | | | | | | | |} {| INVX4 | 9.59 | 12.29 | 30.00 | 25.00 | 40.00 | 30.00 | 1.200 | 55.40 | 1.23 | 0.0137 (!A) | 2.44 (A) |} {| INVX8 | not in LIBERTY | | | | | | | | | | |} {| CLKBUFX4 | 20.78 | 3.22 | 60.00 | 55.00 | 45.00 | 40.00 | 1.091 | 141.70 | 1.46 | 0.625 (A) | 2.30 (!A) |} {| TIEHI | not in LIBERTY | | | | | | | | | | |} {| TIELO | 4.80 | - | - | - | - | - | - | - | 0.00120 | 0.00120 | 0.00120 |}}

test compare-kit-case-rows {each kit cell follows its weft cell, conb_1 beside both ties} -body {
    lassign [case -slew 0.1 -load 10] status output
    list $status [lmap row [rows $output {\w+}] {lindex [split $row |] 1}]
} -result {0 {{ cell } { INVX1 } { sky130_fd_sc_hd__inv_1 } { INVX2 } { sky130_fd_sc_hd__inv_2 } { INVX4 } { sky130_fd_sc_hd__inv_4 } { INVX8 } { sky130_fd_sc_hd__inv_8 } { BUFX2 } { sky130_fd_sc_hd__buf_2 } { BUFX8 } { sky130_fd_sc_hd__buf_8 } { CLKBUFX4 } { sky130_fd_sc_hd__clkbuf_4 } { CLKBUFX16 } { sky130_fd_sc_hd__clkbuf_16 } { TIEHI } { sky130_fd_sc_hd__conb_1 } { TIELO } { sky130_fd_sc_hd__conb_1 }}}

test compare-tie-note {the note under the table says that conb_1 holds both ties and states no leakage_power} -body {
    lassign [case] status output
    list $status [rows $output sky130_fd_sc_hd__conb_1] \
        [regexp {conb_1 holds both outputs, HI and LO, in one cell.*no leakage_power states} $output]
} -result {0 {{| sky130_fd_sc_hd__conb_1 | 3.75 | - | - | - | - | - | - | - | 0.00324 | none | none |} {| sky130_fd_sc_hd__conb_1 | 3.75 | - | - | - | - | - | - | - | 0.00324 | none | none |}} 1}

test compare-no-tie-note {without a tie pair there is no note on conb_1} -body {
    lassign [case -cells INVX1,INVX4] status output
    list $status [regexp conb_1 $output]
} -result {0 0}

# Energy against a hand calculation

# INVX1's power tables at slew 0.0325 ns and load 5.5 fF. The slew lies a quarter of the way
# from 0.01 to 0.1 ns and the load half way from 1 to 10 fF, so the weights of the grid points
# (0.01, 1 fF), (0.01, 10 fF), (0.1, 1 fF) and (0.1, 10 fF) are 0.375, 0.375, 0.125 and 0.125.
#   rise_power at the four points: 0.0100, 0.0120, 0.0110, 0.0140 pJ
#     0.375 * (0.0100 + 0.0120) + 0.125 * (0.0110 + 0.0140) = 0.011375 pJ
#   fall_power at the four points: -0.0020, -0.0010, -0.0030, -0.0015 pJ
#     0.375 * (-0.0020 - 0.0010) + 0.125 * (-0.0030 - 0.0015) = -0.0016875 pJ
#   C VDD^2 = 0.0055 pF * 1.8 V * 1.8 V = 0.01782 pJ
#   energy per cycle = 0.011375 - 0.0016875 + 0.01782 = 0.0275075 pJ = 27.51 fJ
# Rise counted twice gives 40.57 fJ, half of C VDD^2 18.60 fJ, no C VDD^2 9.69 fJ and the fall
# energy taken off 30.88 fJ. With the axes swapped, 5.5 fF lies below index_1 and is refused.
test compare-energy-hand {INVX1's energy per cycle between grid points against a hand calculation} -body {
    lassign [case -slew 0.0325 -load 5.5 -cells INVX1] status output
    list $status [column $output INVX1 8]
} -result {0 27.51}

# The kit-like inv_1 takes half of C VDD^2 off each edge: at (0.1 ns, 10 fF) rise_power is
# 0.0054 + 0.0162 pJ and fall_power 0 - 0.0162 pJ, so the sum with C VDD^2 = 0.0324 pJ is
# 0.0054 + 0.0324 = 0.0378 pJ = 37.80 fJ, the same as weft's convention would give.
test compare-energy-kit {the kit-like cell's split of C VDD^2 between the edges drops out of the sum} -body {
    lassign [case -slew 0.1 -load 10 -cells INVX1] status output
    list $status [column $output sky130_fd_sc_hd__inv_1 8]
} -result {0 37.80}

# At the slow corner VPWR is 1.6 V: 0.0112 - 0.0012 + 0.01 * 1.6 * 1.6 = 0.0356 pJ
test compare-energy-supply {the slow corner's energy takes VDD from its own library, with the kit's SS file} -body {
    lassign [compare $weft_ss -slew 0.1 -load 10 -cells INVX1] status output
    list $status [column $output INVX1 8] \
        [regexp {sky130_fd_sc_hd__ss_100C_1v60\.lib} $output] [regexp {Corner ss_100C_1v60, VPWR at 1.6 V} $output]
} -result {0 35.60 1 1}

test compare-energy-past-zero {an energy per cycle just below zero is refused} -body {
    set path [variant energy {"0.0110000, 0.0140000, 0.0240000"} {"0.0110000, -0.0309010, 0.0240000"}]
    compare $path -kit $kit_tt -slew 0.1 -load 10 -cells INVX1
} -result {1 {compare: INVX1 in energy.lib draws -0.001 fJ for a cycle at this point, not a positive energy}}

# 0.001 fF more load adds 0.0032 fJ of C VDD^2 and 0.0006 fJ from the tables, so the cycle draws 0.0029 fJ
test compare-energy-above-zero {the same cell a little further along the load draws a positive energy} -body {
    set path [variant energy {"0.0110000, 0.0140000, 0.0240000"} {"0.0110000, -0.0309010, 0.0240000"}]
    lassign [compare $path -kit $kit_tt -slew 0.1 -load 10.001 -cells INVX1] status output
    list $status [column $output INVX1 8]
} -result {0 0.00}

# Leakage

test compare-leakage-greater-first {INVX1 lists its greater state first: least and greatest are told apart} -body {
    lassign [case -cells INVX1] status output
    list $status [column $output INVX1 9] [column $output INVX1 10] [column $output INVX1 11]
} -result {0 0.307 {0.00341 (!A)} {0.611 (A)}}

test compare-leakage-least-first {INVX4 lists its least state first} -body {
    lassign [case -cells INVX4] status output
    list $status [column $output INVX4 9] [column $output INVX4 10] [column $output INVX4 11]
} -result {0 1.23 {0.0137 (!A)} {2.44 (A)}}

test compare-leakage-no-states {a cell with an input and no leakage_power group is refused} -body {
    set path [variant nostates {        leakage_power \(\) \{[^\}]*\}\n        leakage_power \(\) \{[^\}]*\}\n} ""]
    compare $path -kit $kit_tt -cells INVX1
} -result {1 {compare: nostates.lib: cell INVX1 has no leakage_power group}}

test compare-leakage-no-cell {a cell without cell_leakage_power is refused} -body {
    set path [variant nocell {        cell_leakage_power : [^;]*;\n} ""]
    compare $path -kit $kit_tt -cells INVX1
} -result {1 {compare: nocell.lib: cell_leakage_power of INVX1 is missing}}

test compare-leakage-garbled {a leakage_power value that is not a number is refused} -body {
    set path [variant leakword {value : 0.61109278;} {value : high;}]
    compare $path -kit $kit_tt -cells INVX1
} -result {1 {compare: leakword.lib: leakage_power value of INVX1 is 'high', not a number}}

# Grid limits

test compare-power-grid-inside {INVX4's power tables end at 50 fF, where a load is still taken} -body {
    lindex [case -slew 0.1 -load 50 -cells INVX4] 0
} -result 0

test compare-power-grid-outside {a load just past the power table's last load is refused, not extrapolated} -body {
    case -slew 0.1 -load 50.0001 -cells INVX4
} -result {1 {compare: INVX4 rise_power in tests/cases/compare/weft_tt.lib: load 0.0500001 is outside index_2 (0.001 to 0.05)}}

test compare-slew-outside {a slew just past weft's last slew is refused, though inside the kit's} -body {
    case -slew 1.0001 -cells INVX1
} -result {1 {compare: INVX1 cell_rise in tests/cases/compare/weft_tt.lib: slew 1.0001 is outside index_1 (0.01 to 1.0)}}

# Missing and garbled input

test compare-missing-row {a weft cell that is not drawn yet is a row that says so} -body {
    lassign [case] status output
    list $status [rows $output TIEHI] [regexp -line {^compare: TIEHI is not in tests/cases/compare/weft_tt.lib$} $output]
} -result {0 {{| TIEHI | not in LIBERTY | | | | | | | | | | |}} 1}

test compare-missing-explicit {a weft cell that is missing but named in -cells is refused} -body {
    case -cells INVX1,TIEHI
} -result {1 {compare: cell TIEHI is not in tests/cases/compare/weft_tt.lib}}

test compare-missing-all {a weft library that holds none of the cells is refused} -body {
    set path [variant other {cell \("(\w+)"\)} {cell ("OTHER\1")} all]
    compare $path -kit $kit_tt
} -result {1 {compare: other.lib holds none of the cells INVX1, INVX2, INVX4, INVX8, BUFX2, BUFX8, CLKBUFX4, CLKBUFX16, TIEHI, TIELO}}

test compare-unknown-cell {a cell without a pair is refused} -body {
    case -cells INVX3
} -result {1 {compare: no pair for cell 'INVX3'; the pairs are INVX1, INVX2, INVX4, INVX8, BUFX2, BUFX8, CLKBUFX4, CLKBUFX16, TIEHI, TIELO}}

test compare-missing {a missing weft file stops the bench with status 1} -body {
    compare [file join $cases nofile.lib]
} -result {1 {compare: weft Liberty file tests/cases/compare/nofile.lib is missing; write it first}}

test compare-missing-kit {a missing kit file is refused} -body {
    compare $weft_tt -kit [file join $cases nokit.lib]
} -result {1 {compare: kit Liberty file tests/cases/compare/nokit.lib is missing}}

test compare-no-power {a cell without internal_power is refused, not taken as zero} -body {
    set path [variant nopower {internal_power \(\) \{.*?\n            \}\n} ""]
    compare $path -kit $kit_tt -cells INVX1
} -result {1 {compare: nopower.lib: pin Y of cell INVX1 related to A has no rise_power table}}

test compare-garbled-power {a power table with a word among its values is refused} -body {
    set path [variant garbled {"0.0110000, 0.0140000, 0.0240000"} {"0.0110000, abc, 0.0240000"}]
    compare $path -kit $kit_tt -cells INVX1
} -result {1 {compare: garbled.lib: rise_power of pin Y of cell INVX1 related to A (line 43) has a non-numeric value 'abc' in row 2}}

test compare-no-area {a cell without area is refused} -body {
    set path [variant noarea {        area : 6.3936;\n} ""]
    compare $path -kit $kit_tt -cells INVX1
} -result {1 {compare: noarea.lib: area of INVX1 is missing}}

test compare-area-zero {an area of zero is refused} -body {
    set path [variant zeroarea {area : 6.3936;} {area : 0;}]
    compare $path -kit $kit_tt -cells INVX1
} -result {1 {compare: zeroarea.lib: area of INVX1 is 0, not a positive number}}

test compare-capacitance-zero {an input capacitance of zero is refused} -body {
    set path [variant zerocap {capacitance : 0.0032107365;} {capacitance : 0;}]
    compare $path -kit $kit_tt -cells INVX1
} -result {1 {compare: zerocap.lib: capacitance of pin A of INVX1 is 0, not a positive number}}

test compare-no-input-pin {a cell without its input pin is refused} -body {
    set path [variant nopin {        pin \("A"\) \{[^\}]*\}\n} ""]
    compare $path -kit $kit_tt -cells INVX1
} -result {1 {compare: nopin.lib: cell INVX1 has 0 pin groups of A, one is needed}}

test compare-unknown-corner {a library named after a corner that the comparison does not know is refused} -body {
    set path [variant hot {library \("weft__tt_025C_1v80"\)} {library ("weft__tt_100C_1v80")}]
    compare $path -kit $kit_tt
} -result {1 {compare: hot.lib: library weft__tt_100C_1v80 is of no corner that the comparison knows (tt_025C_1v80, ss_100C_1v60)}}

test compare-leakage-unit {a library in mW of leakage is refused} -body {
    set path [variant milliwatt {leakage_power_unit : "1nW";} {leakage_power_unit : "1mW";}]
    compare $path -kit $kit_tt
} -result {1 {compare: milliwatt.lib: leakage_power_unit is 1mW, the comparison reads 1nW}}

test compare-no-supply {a library without a voltage_map of VPWR is refused} -body {
    set path [variant nosupply {    voltage_map \("VPWR", 1.8\);\n} ""]
    compare $path -kit $kit_tt
} -result {1 {compare: nosupply.lib: 0 voltage_map attributes of VPWR, one is needed}}

# Options

test compare-corner-from-library {weft's slow library against the kit's typical file is refused} -body {
    compare $weft_ss -kit $kit_tt
} -result {1 {compare: kit Liberty file tests/cases/compare/kit_tt.lib is of corner tt_025C_1v80, not ss_100C_1v60}}

test compare-corner-option {-corner tt with weft's slow library is refused} -body {
    compare $weft_ss -corner tt
} -result {1 {compare: weft Liberty file tests/cases/compare/weft_ss.lib is of corner ss_100C_1v60, not tt_025C_1v80}}

test compare-corner-unknown {a corner other than tt and ss is refused} -body {
    case -corner ff
} -result {1 {compare: -corner must be one of tt, ss, got 'ff'}}

test compare-outside {a slew past the grid stops the bench with status 1} -body {
    lindex [case -slew 2] 0
} -result 1

test compare-bad-load {a load that is not a positive number is refused} -body {
    case -load -3
} -result {1 {compare: -load must be a positive number, got '-3'}}

test compare-cells-twice {a cell named twice in -cells is refused} -body {
    case -cells INVX1,INVX4,INVX1
} -result {1 {compare: cell INVX1 given twice in -cells}}

test compare-twice {an option given twice is refused} -body {
    case -cells INVX1 -cells INVX4
} -result {1 {compare: option -cells given twice}}

# Writing the report

test compare-write {-write puts the report, headed by its command line and files, into the file alone} -body {
    set path [file join $work report.md]
    file delete -force $path
    lassign [case -cells INVX1 -write $path] status output
    set lines [split [slurp $path] \n]
    list $status [regexp {\| INVX1 } $output] [regexp -line {^compare: wrote } $output] \
        [string match "Generated by bench/char/compare.tcl with `tclsh bench/char/compare.tcl * -cells INVX1 -write *`, from tests/cases/compare/weft_tt.lib and tests/cases/compare/kit_tt.lib." [lindex $lines 0]] \
        [llength [rows [join $lines \n] {INVX1|sky130_fd_sc_hd__inv_1}]]
} -result {0 0 1 1 2}

test compare-write-refused {bad input with -write writes no file} -body {
    set path [file join $work refused.md]
    file delete -force $path
    lassign [case -cells TIEHI -write $path] status output
    list $status [file exists $path] [glob -nocomplain -directory $work refused.md*]
} -result {1 0 {}}

test compare-write-folder {a report in a folder that does not exist is refused} -body {
    case -write [file join $work nofolder report.md]
} -result {1 {compare: the folder of nofolder/report.md does not exist}}

# The kit's own files

test compare-kit-rows {with the kit's TT file, each kit row holds every figure} -body {
    lassign [compare $weft_tt] status output
    set full {(?: \| [0-9.]+){9} \| [0-9.]+ \(!?A\) \| [0-9.]+ \(!?A\) \|$}
    list $status [llength [rows $output {sky130_fd_sc_hd__(?:inv_[1248]|clkbuf_4)}]] \
        [llength [lmap row [rows $output {sky130_fd_sc_hd__(?:inv_[1248]|clkbuf_4)}] {
            if {![regexp $full $row]} continue
            set row
        }]] [regexp {\$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80\.lib} $output]
} -result {0 5 5 1}

test compare-kit-inv-1 {the kit's inv_1 at the default point: its area, pin capacitance and delays} -body {
    lassign [compare $weft_tt -cells INVX1] status output
    list $status [lrange [split [lindex [rows $output sky130_fd_sc_hd__inv_1] 0] |] 2 7]
} -result {0 {{ 3.75 } { 2.30 } { 123.76 } { 88.84 } { 95.42 } { 61.67 }}}

file delete -force $work
cleanupTests
