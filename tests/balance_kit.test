# Kit balance bench tests

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    set env(PDK_ROOT) /opt/pdk
}

proc balance_kit {args} {
    set status [catch {exec tclsh [file join $::test_root bench char balance_kit.tcl] {*}$args 2>@1} output]
    regsub {\n?child process exited abnormally$} $output {} output
    return [list $status $output]
}

test balance-kit-tt {clkbuf_4 at TT gives the 44.5% that the kit's own table shows} -body {
    lassign [balance_kit] status output
    list $status [regexp -inline -line {^\| tt_025C_1v80 .*$} $output]
} -result {0 {{| tt_025C_1v80 | 44.5 | 35 | 32.4 |}}}

test balance-kit-ss {the SS row is interpolated at the same grid} -body {
    lassign [balance_kit] status output
    list $status [regexp -all -line {^\| ss_100C_1v60 \| [0-9.]+ \| [0-9]+ \| [0-9.]+ \|$} $output]
} -result {0 1}

test balance-kit-sixteen {clkbuf_16, whose largest load the kit rounds apart in its timing and power tables, runs at both corners} -body {
    lassign [balance_kit sky130_fd_sc_hd__clkbuf_16] status output
    list $status [regexp -inline -line {^\| tt_025C_1v80 .*$} $output] \
        [regexp -all -line {^\| ss_100C_1v60 \| [0-9.]+ \| [0-9]+ \| [0-9.]+ \|$} $output]
} -result {0 {{| tt_025C_1v80 | 61.9 | 42 | 38.8 |}} 1}

test balance-kit-unknown {a cell that is not in the kit's library fails} -body {
    lindex [balance_kit sky130_fd_sc_hd__nocell_4] 0
} -result 1

test balance-kit-bad-name {a name outside the hd library is refused} -body {
    balance_kit nokit_clkbuf_4
} -result {1 {balance_kit: 'nokit_clkbuf_4' is not a cell of the kit's hd library
usage: tclsh bench/char/balance_kit.tcl ?CELL?}}

cleanupTests
