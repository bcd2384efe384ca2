# Clock buffer study arithmetic tests

package require tcltest
namespace import ::tcltest::*
::tcltest::configure -verbose {pass error} {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench sizing clkbuf_study.tcl]

# Make a result with the worst_pct of each corner
proc result {index tt ss {delay 170.0} {area 19.0}} {
    dict create index $index delay $delay area $area point [dict create stages 2] corners [dict create \
        tt [dict create worst_pct $tt misses 0 clock_worst_pct 1] \
        ss [dict create worst_pct $ss misses 0 clock_worst_pct 1]]
}

proc point {wp1 wp2 load} {
    dict create stages 2 taper 4 load $load \
        widths [list [dict create wn 605 wp $wp1] [dict create wn 605 wp $wp2]]
}

# Score and choice

test clkbuf-score-1 {the score is the larger corner, TT worse} -body {
    ::weft::bench::clkbuf::score [result 0 9.5 7.25]
} -result 9.5

test clkbuf-score-2 {the score is the larger corner, SS worse} -body {
    ::weft::bench::clkbuf::score [result 0 7.25 9.5]
} -result 9.5

test clkbuf-best-1 {the least score wins, best first} -body {
    dict get [::weft::bench::clkbuf::best [list [result 0 8.0 9.0] [result 1 12.0 3.0] [result 2 9.5 9.4]]] index
} -result 0

test clkbuf-best-2 {the least score wins, best last} -body {
    dict get [::weft::bench::clkbuf::best [list [result 0 12.0 3.0] [result 1 9.5 9.4] [result 2 8.0 9.0]]] index
} -result 2

test clkbuf-best-3 {equal scores fall to the shorter delay, in both orders} -body {
    list [dict get [::weft::bench::clkbuf::best [list [result 0 9.0 8.0 180.0] [result 1 8.0 9.0 170.0]]] index] \
        [dict get [::weft::bench::clkbuf::best [list [result 0 8.0 9.0 170.0] [result 1 9.0 8.0 180.0]]] index]
} -result {1 0}

test clkbuf-best-4 {equal score and delay fall to the smaller area} -body {
    dict get [::weft::bench::clkbuf::best [list [result 0 9.0 8.0 170.0 21.0] [result 1 9.0 8.0 170.0 19.0]]] index
} -result 1

test clkbuf-best-5 {a stage count with no candidate fails} -body {
    ::weft::bench::clkbuf::best [list [result 0 9.0 8.0]] 4
} -returnCodes error -match glob -result {no candidate with 4 stages*}

# Neighbours

test clkbuf-neighbours-1 {one step each way on each P width, then the load} -body {
    lmap point [::weft::bench::clkbuf::neighbours [point 1660 1450 5] {wp 40 load 1}] {
        ::weft::bench::clkbuf::key $point
    }
} -result {{S2 T4 L5 605/1620 605/1450} {S2 T4 L5 605/1700 605/1450} {S2 T4 L5 605/1660 605/1410} {S2 T4 L5 605/1660 605/1490} {S2 T4 L4 605/1660 605/1450} {S2 T4 L6 605/1660 605/1450}}

test clkbuf-neighbours-2 {a load never goes below zero, and widths stay on the grid} -body {
    lmap point [::weft::bench::clkbuf::neighbours [point 1660 1450 0.5] {wp 22 load 1}] {
        ::weft::bench::clkbuf::key $point
    }
} -result {{S2 T4 L0.5 605/1640 605/1450} {S2 T4 L0.5 605/1680 605/1450} {S2 T4 L0.5 605/1660 605/1430} {S2 T4 L0.5 605/1660 605/1470} {S2 T4 L1.5 605/1660 605/1450}}

# Balance bench output

test clkbuf-figures-1 {the three figures are read} -body {
    ::weft::bench::clkbuf::figures "weft: balance\nworst_pct = 9.75\nmisses = 0\nclock_worst_pct = 6.5\n"
} -result {worst_pct 9.75 misses 0 clock_worst_pct 6.5}

test clkbuf-figures-2 {a missing figure fails} -body {
    ::weft::bench::clkbuf::figures "worst_pct = 9.75\nmisses = 0\n"
} -returnCodes error -result {balance bench printed no clock_worst_pct}

test clkbuf-figures-3 {a garbled figure fails} -body {
    ::weft::bench::clkbuf::figures "worst_pct = nan%\nmisses = 0\nclock_worst_pct = 6.5\n"
} -returnCodes error -result {balance bench printed 'worst_pct = nan%', not a number}

test clkbuf-figures-4 {a figure printed twice fails} -body {
    ::weft::bench::clkbuf::figures "worst_pct = 9\nworst_pct = 8\nmisses = 0\nclock_worst_pct = 6.5\n"
} -returnCodes error -result {balance bench printed worst_pct twice}

# Small-load delay

set rows {{0.01 0.0005 0.150 0.160} {0.1224745 0.0005 0.170 0.180} {0.1224745 0.0016 0.175 0.185}}

test clkbuf-delay-1 {the small-load delay is the mean at 0.1225 ns and 0.5 fF, in ps} -body {
    format %.3f [::weft::bench::clkbuf::small_delay $rows]
} -result 175.000

test clkbuf-delay-2 {rows without the point fail} -body {
    ::weft::bench::clkbuf::small_delay [lrange $rows 0 0]
} -returnCodes error -match glob -result {balance table has no point*}

# Sizing table rewrite

set sizing {# weft sizing table

namespace eval ::weft::sizing {
    variable unit [dict create wn 605 wp 1660 l 150]

    # Clock buffers, old record
    variable clkbuf [dict create \
        2 [dict create stages {{wn 605 wp 1660} {wn 605 wp 1660}} taper 4 load 0]]

    variable buf [dict create \
        2 [dict create stages {{wn 605 wp 1660} {wn 605 wp 1660}} taper 4 load 0]]
}}

test clkbuf-rewrite-1 {the entry and its comments are replaced, the rest kept} -body {
    set block [::weft::bench::clkbuf::block [dict create 2 [point 1700 1450 5]] {{new record}}]
    set text [::weft::bench::clkbuf::rewrite $sizing $block]
    namespace eval ::weft::sizing {}
    eval $text
    list [dict get $::weft::sizing::clkbuf 2] [string match "*old record*" $text] [string match "*# new record*" $text] \
        [dict exists $::weft::sizing::buf 2]
} -result {{stages {{wn 605 wp 1700} {wn 605 wp 1450}} taper 4 load 5} 0 1 1}

test clkbuf-rewrite-2 {a table without the entry fails} -body {
    ::weft::bench::clkbuf::rewrite "namespace eval ::weft::sizing {\n    variable unit {}\n}" "x"
} -returnCodes error -result {sizing table has no 'variable clkbuf' entry}

test clkbuf-rewrite-3 {an entry that never closes fails} -body {
    ::weft::bench::clkbuf::rewrite "    variable clkbuf \[dict create \\\n        2 \[dict create" "x"
} -returnCodes error -result {sizing table's clkbuf entry does not end}

cleanupTests
