# weft port wire resistance tests

package require tcltest
namespace import ::tcltest::*
::tcltest::configure -verbose {pass error} {*}$argv
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $::test_root bench layout resistance.tcl]

set cases [file join $::test_root tests cases resistance]

proc case {name} {
    slurp [file join $::cases $name.spice]
}

proc near {value expected} {
    expr {abs($value - $expected) <= 1e-9 * max(1.0, abs($expected))}
}

# Terminals as name, kind and ohms rounded to 1 mohm
proc brief {terminals} {
    lmap terminal $terminals {
        lassign $terminal name kind model node ohms
        list $name $kind [format %.3f $ohms]
    }
}

# Summary rows with the figures rounded to 1 mohm
proc rounded {rows} {
    lmap row $rows {
        lassign $row group count least greatest mean
        list $group $count {*}[lmap value [list $least $greatest $mean] {format %.3f $value}]
    }
}

# Wrap element lines in a small cell
proc cell {args} {
    join [list ".subckt T A Y VPWR VGND" {*}$args ".ends T"] \n
}

set nfet "sky130_fd_pr__nfet_01v8 w=0.565 l=0.15"

# Networks

test resistance-series {two resistors in series add} -body {
    set terminals [::weft::bench::resistance::effective [case series] Y]
    list [llength $terminals] [near [lindex $terminals 0 4] [expr {100 + 250}]]
} -result {1 1}

test resistance-parallel {two resistors in parallel, R1 R2 / (R1 + R2)} -body {
    set terminals [::weft::bench::resistance::effective [case parallel] Y]
    near [lindex $terminals 0 4] [expr {300.0 * 600 / (300 + 600)}]
} -result 1

# Bridge in kohm: Y-a 1, Y-b 2, a-t0 2, b-t0 1, a-b 1. With Y grounded and
# 1 A into t0 at voltage v, the node equations are
#   a:  Va/1 + (Va - v)/2 + (Va - Vb)/1 = 0, so 2.5 Va - Vb = 0.5 v
#   b:  Vb/2 + (Vb - v)/1 + (Vb - Va)/1 = 0, so 2.5 Vb - Va = v
# which give Va = 3v/7 and Vb = 4v/7. At t0, (v - Va)/2 + (v - Vb)/1 = 1,
# so 2v/7 + 3v/7 = 1 and v = 1.4 kohm. The bridge formula agrees:
#   (R1 R2 (R3 + R4) + R3 R4 (R1 + R2) + R5 (R1 + R3)(R2 + R4))
#   / ((R1 + R2)(R3 + R4) + R5 (R1 + R2 + R3 + R4)) = (6 + 6 + 9) / (9 + 6) = 1.4
test resistance-bridge {an unbalanced Wheatstone bridge gives 1400 ohm} -body {
    set terminals [::weft::bench::resistance::effective [case bridge] Y]
    near [lindex $terminals 0 4] 1400.0
} -result 1

test resistance-bridge-gate {the bridge cell's gate sees only its own net} -body {
    brief [::weft::bench::resistance::effective [case bridge] A]
} -result {{X0 gate 500.000}}

test resistance-bare-port {terminals on the port node with no resistor are 0 ohm} -body {
    brief [::weft::bench::resistance::effective [case bare_port] Y]
} -result {{X0 drain 0.000} {X1 drain 0.000}}

test resistance-bare-port-gates {gates on the port node with no resistor are 0 ohm} -body {
    brief [::weft::bench::resistance::effective [case bare_port] A]
} -result {{X0 gate 0.000} {X1 gate 0.000}}

test resistance-port-node-in-network {a terminal on the port node is 0 ohm beside wired ones} -body {
    brief [::weft::bench::resistance::effective [cell \
        "X0 Y A VGND VGND $nfet" \
        "X1 Y__t0 A VGND VGND $nfet" \
        "R0 Y Y__t0 80"] Y]
} -result {{X0 drain 0.000} {X1 drain 80.000}}

test resistance-order {terminals are sorted by device name, X2 before X10} -body {
    brief [::weft::bench::resistance::effective [cell \
        "X10 Y__t1 A VGND VGND $nfet" \
        "X2 VGND A Y__t0 VGND $nfet" \
        "R0 Y Y__t0 10" \
        "R1 Y Y__t1 20"] Y]
} -result {{X2 source 10.000} {X10 drain 20.000}}

test resistance-two-terminals {a device with two terminals on the net lists both, drain first} -body {
    set terminals [::weft::bench::resistance::effective [cell \
        "X0 Y__t0 Y__t1 VGND VGND $nfet" \
        "R0 Y Y__t0 10" \
        "R1 Y__t0 Y__t1 20"] Y]
    list [brief $terminals] [rounded [::weft::bench::resistance::summary $terminals]]
} -result {{{X0 drain 10.000} {X0 gate 30.000}} {{gate 1 30.000 30.000 30.000} {sky130_fd_pr__nfet_01v8 1 10.000 10.000 10.000}}}

test resistance-prefix {nodes that only start like the port are another net} -body {
    brief [::weft::bench::resistance::effective [cell \
        "X0 Y__t0 A VGND VGND $nfet" \
        "X1 YB__t0 A VGND VGND $nfet" \
        "X2 Y_t0 A VGND VGND $nfet" \
        "R0 Y Y__t0 10" \
        "R1 Y YB__t0 20" \
        "R2 Y Y_t0 30"] Y]
} -result {{X0 drain 10.000}}

# Values

test resistance-suffix {1k, 2.5k, r=1Meg, R = 500m and 2e3Ohm} -body {
    set netlist [::weft::bench::resistance::parse [case suffix]]
    set values [lmap resistor [dict get $netlist resistors] {lindex $resistor 3}]
    set terminals [::weft::bench::resistance::effective [case suffix] Y]
    list $values [brief $terminals]
} -result {{1000.0 2500.0 1000000.0 0.5 2000.0} {{X0 drain 1000.000} {X1 drain 3500.000}}}

test resistance-number-forms {the scale factors that ngspice reads} -body {
    lmap text {1t 1G 1meg 1MEG 1k 1m 1mil 1u 1n 1p 1f 1a 10ohm .5k 5. +2 1e3 1.5e-3k} {
        format %.6g [::weft::bench::resistance::number $text]
    }
} -result {1e+12 1e+09 1e+06 1e+06 1000 0.001 2.54e-05 1e-06 1e-09 1e-12 1e-15 1e-18 10 500 5 2 1000 1.5}

test resistance-keyword {resistance= is read like r=} -body {
    dict get [::weft::bench::resistance::parse [cell "R0 Y Y__t0 resistance = 2k"]] resistors
} -result {{R0 Y Y__t0 2000.0}}

test resistance-digits-after-factor {1k5, which ngspice reads as 1k, fails} -body {
    ::weft::bench::resistance::parse [cell "R0 Y Y__t0 1k5"]
} -returnCodes error -match glob -result {line 2: garbled resistor line, '1k5' has digits after its scale factor or unit*}

test resistance-expression {a brace expression fails} -body {
    ::weft::bench::resistance::parse [cell "R0 Y Y__t0 {1k}"]
} -returnCodes error -match glob -result {*garbled resistor line, '{1k}' is not a number*}

test resistance-extra-field {a multiplier after the value fails} -body {
    ::weft::bench::resistance::parse [cell "R0 Y Y__t0 1k m=2"]
} -returnCodes error -match glob -result {*garbled resistor line, fields after the value (m=2)*}

test resistance-model {a resistor model name fails} -body {
    ::weft::bench::resistance::parse [cell "R0 Y Y__t0 rpoly"]
} -returnCodes error -match glob -result {*'rpoly' is not a number*}

test resistance-zero {a zero resistor fails} -body {
    ::weft::bench::resistance::parse [cell "R0 Y Y__t0 0"]
} -returnCodes error -match glob -result {*value '0' is not positive*}

test resistance-negative {a negative resistor fails} -body {
    ::weft::bench::resistance::parse [cell "R0 Y Y__t0 -1m"]
} -returnCodes error -match glob -result {*value '-1m' is not positive*}

test resistance-smallest {the smallest positive value is read} -body {
    expr {[lindex [dict get [::weft::bench::resistance::parse [cell "R0 Y Y__t0 1a"]] resistors] 0 3] > 0}
} -result 1

test resistance-empty-r {r= without a value fails} -body {
    ::weft::bench::resistance::parse [cell "R0 Y Y__t0 r="]
} -returnCodes error -match glob -result {*no value after '='*}

# Parsing

test resistance-parse-device {a device line is read whole} -body {
    set netlist [::weft::bench::resistance::parse [cell \
        "X0 Y__t6 A__t1 VGND__t5 VGND__t4 sky130_fd_pr__nfet_01v8 ad=0.0791 pd=0.845 w=0.565 l=0.15"]]
    list [dict get $netlist cell] [dict get $netlist ports] [dict get $netlist devices]
} -result {T {A Y VPWR VGND} {{name X0 model sky130_fd_pr__nfet_01v8 drain Y__t6 gate A__t1 source VGND__t5 body VGND__t4 w 0.565 l 0.15}}}

test resistance-continuation {a card continued on a + line is joined} -body {
    set netlist [::weft::bench::resistance::parse [cell \
        "X0 Y A VGND VGND sky130_fd_pr__nfet_01v8" "+ w=0.565" "+ l=0.15" \
        "R0 Y" "+ Y__t0 40"]]
    list [llength [dict get $netlist devices]] [dict get $netlist resistors]
} -result {1 {{R0 Y Y__t0 40.0}}}

test resistance-device-short {a device line with too few fields fails} -body {
    ::weft::bench::resistance::parse [cell "X0 Y A VGND sky130_fd_pr__nfet_01v8 w=0.565 l=0.15"]
} -returnCodes error -match glob -result {line 2: garbled device line, 4 fields before the parameters*}

test resistance-device-width {a device width that is not a number fails} -body {
    ::weft::bench::resistance::parse [cell "X0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=wide l=0.15"]
} -returnCodes error -match glob -result {line 2: garbled device line, 'wide' is not a number*}

test resistance-device-no-length {a device line without l fails} -body {
    ::weft::bench::resistance::parse [cell "X0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.565"]
} -returnCodes error -match glob -result {*garbled device line, no l=*}

test resistance-unsupported {an element other than X, R or C fails} -body {
    ::weft::bench::resistance::parse [cell "M0 Y A VGND VGND nmos w=0.565 l=0.15"]
} -returnCodes error -match glob -result {line 2: unsupported element*}

test resistance-no-subckt {a netlist without .subckt fails} -body {
    ::weft::bench::resistance::parse "* cut\nR0 Y Y__t0 10\n"
} -returnCodes error -result {line 2: element outside .subckt: 'R0 Y Y__t0 10'}

test resistance-no-ends {a netlist cut before .ends fails} -body {
    ::weft::bench::resistance::parse ".subckt T A Y\nR0 Y Y__t0 10\n"
} -returnCodes error -result {netlist has no .ends line for T}

test resistance-two-cells {a second .subckt fails} -body {
    ::weft::bench::resistance::parse "[cell {R0 Y Y__t0 10}]\n.subckt U A\n.ends U"
} -returnCodes error -match glob -result {line 4: second .subckt*}

test resistance-twice {an element named twice fails} -body {
    ::weft::bench::resistance::parse [cell "R0 Y Y__t0 10" "r0 Y Y__t1 10"]
} -returnCodes error -match glob -result {line 3: r0 is named twice*}

# Refused inputs

test resistance-missing-port {a port that the cell does not have fails} -body {
    ::weft::bench::resistance::effective [case series] Z
} -returnCodes error -result {port Z is not a pin of SERIES (A Y VPWR VGND)}

test resistance-no-terminal {a port with no terminal on its net fails} -body {
    ::weft::bench::resistance::effective [case series] VPWR
} -returnCodes error -result {port VPWR reaches no drain, source or gate}

test resistance-unconnected {a terminal without a wire to its port fails} -body {
    ::weft::bench::resistance::effective [case unconnected] Y
} -returnCodes error -result {drain of X1 (Y__t1) is not connected to port Y through resistors}

test resistance-unconnected-bare {a named terminal node with no resistor at all fails} -body {
    ::weft::bench::resistance::effective [cell "X0 Y__t0 A VGND VGND $nfet"] Y
} -returnCodes error -result {drain of X0 (Y__t0) is not connected to port Y through resistors}

test resistance-garbled {a resistor line with too few fields fails} -body {
    ::weft::bench::resistance::effective [case garbled_resistor] Y
} -returnCodes error -result {line 5: garbled resistor line, too few fields: 'R1 Y__n0 Y__t0'}

test resistance-empty {an empty netlist fails} -body {
    ::weft::bench::resistance::effective [case empty] Y
} -returnCodes error -result {netlist is empty}

# Summary

test resistance-summary-ab {least and greatest, nearer terminals listed first} -body {
    rounded [::weft::bench::resistance::summary [::weft::bench::resistance::effective [case unequal_ab] Y]]
} -result {{sky130_fd_pr__nfet_01v8 2 100.000 400.000 250.000} {sky130_fd_pr__pfet_01v8 1 50.000 50.000 50.000}}

test resistance-summary-ba {least and greatest, farther terminals listed first} -body {
    rounded [::weft::bench::resistance::summary [::weft::bench::resistance::effective [case unequal_ba] Y]]
} -result {{sky130_fd_pr__nfet_01v8 2 100.000 400.000 250.000} {sky130_fd_pr__pfet_01v8 1 50.000 50.000 50.000}}

test resistance-summary-gates-ab {every gate in one group, nearer first} -body {
    rounded [::weft::bench::resistance::summary [::weft::bench::resistance::effective [case unequal_ab] A]]
} -result {{gate 3 10.000 30.000 23.333}}

test resistance-summary-gates-ba {every gate in one group, farther first} -body {
    rounded [::weft::bench::resistance::summary [::weft::bench::resistance::effective [case unequal_ba] A]]
} -result {{gate 3 10.000 30.000 23.333}}

test resistance-summary-empty {an empty list fails} -body {
    ::weft::bench::resistance::summary {}
} -returnCodes error -result {no terminals to summarise}

# Command line

test resistance-command {the command prints every terminal and the summary} -body {
    set output [exec tclsh [file join $::test_root bench layout resistance.tcl] \
        [file join $cases unequal_ab.spice] Y A]
    list [regexp -line {^\s+X1\s+drain\s+sky130_fd_pr__nfet_01v8\s+Y__t1\s+400\.0$} $output] \
        [regexp -line {^\s+gate\s+3\s+10\.0\s+30\.0\s+23\.3$} $output]
} -result {1 1}

test resistance-command-missing {a missing netlist fails on stderr with exit 1 and no output} -body {
    set status [catch {exec tclsh [file join $::test_root bench layout resistance.tcl] \
        [file join $cases absent.spice] Y} output]
    list $status $output
} -match glob -result {1 {resistance: netlist */tests/cases/resistance/absent.spice is missing or unreadable}}

test resistance-command-bad-port {a bad second port leaves stdout empty} -body {
    set stdout [scratch resistance]/stdout
    set status [catch {exec tclsh [file join $::test_root bench layout resistance.tcl] \
        [file join $cases unequal_ab.spice] Y Z >$stdout} output]
    list $status $output [file size $stdout]
} -cleanup {
    file delete -force [file dirname $stdout]
} -result {1 {resistance: port Z is not a pin of UNEQUAL (A Y VPWR VGND)} 0}

# Report and exit non-zero on a failure when run alone
set failed $::tcltest::numTests(Failed)
cleanupTests
if {[info script] eq $::argv0 && $failed} {
    exit 1
}
