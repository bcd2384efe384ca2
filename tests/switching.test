# First-stage switching point bench tests

package require tcltest
namespace import ::tcltest::*
::tcltest::configure -verbose {pass error} {*}$argv
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $::test_root bench sizing switching.tcl]

set folder [file join [::tcltest::temporaryDirectory] weft-switching-[pid]]
file delete -force $folder
set tt {tt_025C_1v80 tt 25 1.80}

# Reading

test switching-parse-1 {one switching point is read} -body {
    ::weft::bench::switching::parse "Circuit: x\nvm                  =  8.939813e-01\n"
} -result 0.8939813

test switching-parse-2 {no switching point is an error} -body {
    ::weft::bench::switching::parse "Circuit: x\nError: measure vm: out of interval\n"
} -returnCodes error -result {ngspice printed 0 switching points, one was expected}

test switching-parse-3 {two switching points are an error} -body {
    ::weft::bench::switching::parse "vm = 0.8\nvm = 0.9\n"
} -returnCodes error -result {ngspice printed 2 switching points, one was expected}

test switching-parse-4 {a garbled switching point is an error} -body {
    ::weft::bench::switching::parse "vm = nan\n"
} -returnCodes error -result {ngspice printed the switching point 'nan', not a number}

# Deck

test switching-deck-1 {a stack of two puts two devices of each type in series} -body {
    set deck [::weft::bench::switching::deck {150 2 550 1660} $tt]
    list [regexp -all -line {^xn[0-9] } $deck] [regexp -all -line {^xp[0-9] } $deck] \
        [regexp -line {^xn1 n1 a 0 0 sky130_fd_pr__nfet_01v8 w=0.55 l=0.15$} $deck] \
        [regexp -line {^xn2 y a n1 0 } $deck] [regexp -line {^xp2 y a p1 vdd } $deck]
} -result {2 2 1 1 1}

# Second simulation: the output at the switching point, from an operating point

test switching-op-1 {at the switching point of the unit pair the output sits within 5 mV of the input} -body {
    set vm [::weft::bench::switching::run {150 1 605 1660} $tt $folder]
    set deck [::weft::bench::switching::deck {150 1 605 1660} $tt]
    set deck [regsub {vin a 0 0} $deck "vin a 0 $vm"]
    set deck [regsub {\.dc .*\.endc} $deck ".control\nop\nprint v(y)\n.endc"]
    set path [file join $folder op.sp]
    ::weft::char::write_file $path $deck\n
    regexp {v\(y\)\s*=\s*(\S+)} [exec ngspice -b $path 2>@1] -> out
    list [expr {$vm > 0.8 && $vm < 1.0}] [expr {abs($out - $vm) < 0.005}]
} -result {1 1}

file delete -force $folder
cleanupTests
