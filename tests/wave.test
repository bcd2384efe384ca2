# weft waveform measurement tests

package require tcltest
namespace import ::tcltest::*
::tcltest::configure -verbose {pass error} {*}$argv
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $::test_root src wave.tcl]

# Write a wrdata-style table into a scratch file
proc wrdata {name header rows} {
    set path [file join [scratch wave] $name]
    set handle [open $path w]
    puts $handle " [join $header {          }]"
    foreach row $rows {
        puts $handle " [join [lmap value $row {format %.12e $value}] { }] "
    }
    close $handle
    return $path
}

# Input ramps up from 1 to 2 ns while the output falls from 2 to 3 ns, then the reverse
set times {0 1e-9 2e-9 3e-9 4e-9 5e-9 6e-9 7e-9 8e-9}
set input {0 0 1.8 1.8 1.8 1.8 0 0 0}
set output {1.8 1.8 1.8 0 0 0 0 1.8 1.8}
set table [dict create time $times a $input y $output]

# Crossings and their window

test wave-crossing-1 {a crossing just inside the window is found} -body {
    format %.4f [expr {[::weft::wave::crossing $times $input 0.9 rise 1.49e-9 1.51e-9] * 1e9}]
} -result 1.5000

test wave-crossing-2 {a crossing just before the window fails} -body {
    ::weft::wave::crossing $times $input 0.9 rise 1.51e-9 4e-9
} -returnCodes error -match glob -result "no rising crossing of 0.9 between*"

test wave-crossing-3 {a crossing just after the window fails} -body {
    ::weft::wave::crossing $times $input 0.9 rise 0 1.49e-9
} -returnCodes error -match glob -result "no rising crossing of 0.9 between*"

test wave-crossing-4 {a rise before a fall: each sense finds its own edge} -body {
    list [format %.3f [expr {[::weft::wave::crossing $times $input 0.9 rise 0 8e-9] * 1e9}]] \
        [format %.3f [expr {[::weft::wave::crossing $times $input 0.9 fall 0 8e-9] * 1e9}]]
} -result {1.500 5.500}

test wave-crossing-5 {a fall before a rise: each sense finds its own edge} -body {
    list [format %.3f [expr {[::weft::wave::crossing $times $output 0.9 fall 0 8e-9] * 1e9}]] \
        [format %.3f [expr {[::weft::wave::crossing $times $output 0.9 rise 0 8e-9] * 1e9}]]
} -result {2.500 6.500}

test wave-crossing-6 {a level that the waveform never reaches fails} -body {
    ::weft::wave::crossing $times $input 2.0 rise 0 8e-9
} -returnCodes error -match glob -result "no rising crossing*"

test wave-crossing-7 {an unknown sense fails} -body {
    ::weft::wave::crossing $times $input 0.9 up 0 8e-9
} -returnCodes error -result "unknown sense 'up' (known: rise, fall)"

test wave-crossing-8 {an empty window fails} -body {
    ::weft::wave::crossing $times $input 0.9 rise 3e-9 3e-9
} -returnCodes error -match glob -result "window * is empty"

# Edges of an inverting cell, with unequal rise and fall so that a swap shows

set unequal [dict create time {0 1e-9 2e-9 2.5e-9 4e-9 5e-9 6e-9 7e-9 9e-9 10e-9} \
    a {0 0 1.8 1.8 1.8 1.8 0 0 0 0} \
    y {1.8 1.8 1.8 1.8 0 0 0 0 1.8 1.8}]

test wave-edge-1 {the falling output's delay and 80% to 20% transition} -body {
    set edge [::weft::wave::edge $unequal a y rise fall 1.8 0 5e-9]
    lmap key {delay transition input_slew} {format %.3f [expr {[dict get $edge $key] * 1e9}]}
} -result {1.750 0.900 0.600}

test wave-edge-2 {the rising output's delay and 20% to 80% transition} -body {
    set edge [::weft::wave::edge $unequal a y fall rise 1.8 5e-9 10e-9]
    lmap key {delay transition input_slew} {format %.3f [expr {[dict get $edge $key] * 1e9}]}
} -result {2.500 1.200 0.600}

test wave-edge-3 {an output that does not move in the window fails} -body {
    ::weft::wave::edge $unequal a y rise rise 1.8 0 5e-9
} -returnCodes error -match glob -result "no *crossing*"

# Edges of a non-inverting cell, the output following the input with unequal delays

set following [dict create time {0 1e-9 2e-9 2.5e-9 4e-9 5e-9 6e-9 7e-9 9e-9 10e-9} \
    a {0 0 1.8 1.8 1.8 1.8 0 0 0 0} \
    y {0 0 0 0 1.8 1.8 1.8 1.8 0 0}]

test wave-edge-4 {a buffer's output rises on the rising input: delay and 20% to 80% transition} -body {
    set edge [::weft::wave::edge $following a y rise rise 1.8 0 5e-9]
    lmap key {delay transition input_slew} {format %.3f [expr {[dict get $edge $key] * 1e9}]}
} -result {1.750 0.900 0.600}

test wave-edge-5 {a buffer's output falls on the falling input: delay and 80% to 20% transition} -body {
    set edge [::weft::wave::edge $following a y fall fall 1.8 5e-9 10e-9]
    lmap key {delay transition input_slew} {format %.3f [expr {[dict get $edge $key] * 1e9}]}
} -result {2.500 1.200 0.600}

test wave-edge-6 {a buffer measured as an inverter finds no falling output on the rising input} -body {
    ::weft::wave::edge $following a y rise fall 1.8 0 5e-9
} -returnCodes error -match glob -result "no falling crossing*"

test wave-edge-7 {an unknown input sense fails} -body {
    ::weft::wave::edge $following a y up rise 1.8 0 5e-9
} -returnCodes error -result "unknown sense 'up' (known: rise, fall)"

# Values and integrals

test wave-value-1 {a value between points is interpolated} -body {
    format %.3f [::weft::wave::value_at $times $output 2.5e-9]
} -result 0.900

test wave-value-2 {a time past the waveform fails} -body {
    ::weft::wave::value_at $times $output 9e-9
} -returnCodes error -match glob -result "time * lies outside the waveform*"

test wave-integral-1 {a ramp and a plateau against a hand sum} -body {
    # 0.5 * 1.8 * 1 ns for the ramp, then 1.8 * 1 ns
    format %.4f [expr {[::weft::wave::integral $times $input 1e-9 3e-9] * 1e9}]
} -result 2.7000

test wave-integral-2 {a window that cuts intervals in the middle} -body {
    # half the ramp's second half, 0.5 * (0.9 + 1.8) * 0.5 ns, then 1.8 * 0.5 ns
    format %.4f [expr {[::weft::wave::integral $times $input 1.5e-9 2.5e-9] * 1e9}]
} -result 1.5750

test wave-integral-3 {a window past the waveform fails} -body {
    ::weft::wave::integral $times $input 1e-9 9e-9
} -returnCodes error -match glob -result "window * lies outside the waveform*"

# Reading ngspice's tables

set rows {}
foreach t $times a $input y $output {
    lappend rows [list $t $a $y]
}

test wave-read-1 {a whole table is read by column} -body {
    set path [wrdata good.txt {time v(a) v(y)} $rows]
    set read [::weft::wave::read $path {v(a) v(y)}]
    list [llength [dict get $read time]] [lindex [dict get $read v(y)] 3]
} -result {9 0.000000000000e+00}

test wave-read-2 {a missing file fails} -body {
    ::weft::wave::read [file join [scratch wave] none.txt] {v(a) v(y)}
} -returnCodes error -match glob -result "waveform file * is missing"

test wave-read-3 {other columns than asked for fail} -body {
    ::weft::wave::read [wrdata columns.txt {time v(a) v(z)} $rows] {v(a) v(y)}
} -returnCodes error -match glob -result "*has columns 'time v(a) v(z)', expected 'time v(a) v(y)'"

test wave-read-4 {a short row fails with its line} -body {
    set short [lreplace $rows 4 4 [lrange [lindex $rows 4] 0 1]]
    ::weft::wave::read [wrdata short.txt {time v(a) v(y)} $short] {v(a) v(y)}
} -returnCodes error -match glob -result "*line 6 has 2 fields, expected 3"

test wave-read-5 {a garbled number fails with its line} -body {
    set path [wrdata garbled.txt {time v(a) v(y)} $rows]
    set text [slurp $path]
    set handle [open $path w]
    puts -nonewline $handle [string map {1.800000000000e+00 1.8000000e+0x} $text]
    close $handle
    ::weft::wave::read $path {v(a) v(y)}
} -returnCodes error -match glob -result "*line 2: '1.8000000e+0x' is not a number"

test wave-read-6 {time that goes back fails} -body {
    set back [lreplace $rows 5 5 [list 2e-9 1.8 0]]
    ::weft::wave::read [wrdata back.txt {time v(a) v(y)} $back] {v(a) v(y)}
} -returnCodes error -match glob -result "*time 2.000000000000e-09 does not follow 4.000000000000e-09"

test wave-read-7 {a table cut off after its header fails} -body {
    ::weft::wave::read [wrdata cut.txt {time v(a) v(y)} {}] {v(a) v(y)}
} -returnCodes error -match glob -result "*holds fewer than two time points"

test wave-read-8 {an operating point holds one row} -body {
    set path [wrdata op.txt {vpwr_invx1 i(vpwr_invx1)} {{1.8 -1.9e-12}}]
    dict get [::weft::wave::read $path {i(vpwr_invx1)} vpwr_invx1] i(vpwr_invx1)
} -result -1.900000000000e-12

test wave-read-9 {an operating point with two rows fails} -body {
    set path [wrdata op2.txt {vpwr_invx1 i(vpwr_invx1)} {{1.8 -1.9e-12} {1.8 -1.9e-12}}]
    ::weft::wave::read $path {i(vpwr_invx1)} vpwr_invx1
} -returnCodes error -match glob -result "*holds 2 rows, expected 1"

cleanupTests
