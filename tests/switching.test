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
    set deck [::weft::bench::switching::deck {150 150 2 460 1215} $tt]
    list [regexp -all -line {^xn[0-9] } $deck] [regexp -all -line {^xp[0-9] } $deck] \
        [regexp -line {^xn1 n1 a 0 0 sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 m=1$} $deck] \
        [regexp -line {^xn2 y a n1 0 } $deck] [regexp -line {^xp2 y a p1 vdd } $deck]
} -result {2 2 1 1 1}

test switching-deck-2 {each type takes its own gate length, in both orders} -body {
    set long_n [::weft::bench::switching::deck {300 200 1 460 1215} $tt]
    set long_p [::weft::bench::switching::deck {150 250 1 460 1215} $tt]
    list [regexp -line {^xn1 y a 0 0 sky130_fd_pr__nfet_01v8 w=0.46 l=0.3 m=1$} $long_n] \
        [regexp -line {^xp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.215 l=0.2 m=1$} $long_n] \
        [regexp -line {^xn1 y a 0 0 sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 m=1$} $long_p] \
        [regexp -line {^xp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.215 l=0.25 m=1$} $long_p]
} -result {1 1 1 1}

test switching-deck-3 {a P width past the band is split into the fingers that the generator draws} -body {
    set deck [::weft::bench::switching::deck {150 150 1 605 1660} $tt]
    list [regexp -line {^xp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.83 l=0.15 m=2$} $deck] \
        [regexp -line {^xn1 y a 0 0 sky130_fd_pr__nfet_01v8 w=0.605 l=0.15 m=1$} $deck]
} -result {1 1}

test switching-deck-4 {a stack whose widths need a second finger is refused} -body {
    ::weft::bench::switching::deck {150 150 2 605 1660} $tt
} -returnCodes error -result {a stack of 2 is drawn with one N and one P finger, and 605/1660 nm takes more}

# Second simulation: the output at the switching point, from an operating point

test switching-op-1 {at the switching point of the unit pair the output sits within 5 mV of the input} -body {
    set vm [::weft::bench::switching::run {150 150 1 460 1215} $tt $folder]
    set deck [::weft::bench::switching::deck {150 150 1 460 1215} $tt]
    set deck [regsub {vin a 0 0} $deck "vin a 0 $vm"]
    set deck [regsub {\.dc .*\.endc} $deck ".control\nop\nprint v(y)\n.endc"]
    set path [file join $folder op.sp]
    ::weft::char::write_file $path $deck\n
    regexp {v\(y\)\s*=\s*(\S+)} [exec ngspice -b $path 2>@1] -> out
    list [expr {$vm > 0.8 && $vm < 1.0}] [expr {abs($out - $vm) < 0.005}]
} -result {1 1}

file delete -force $folder
cleanupTests
