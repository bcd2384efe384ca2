# weft sizing table

namespace eval ::weft::sizing {
    # One unit is one N finger and one P finger, in nanometres, filling the template's bands.
    # Equal rise and fall at TT 1.80 V 25 C with a fanout-of-4 load on the RC-extracted
    # unit inverter, from bench/layout/study.tcl, where tr = tf at P/N 2.730.
    variable unit [dict create wn 605 wp 1660 l 150]
}
