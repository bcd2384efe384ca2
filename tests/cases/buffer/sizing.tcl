# Sizing table of the buffer tests, fixed so that the tests do not follow the sizing study

namespace eval ::weft::sizing {
    # One unit is one N finger and one P finger, in nanometres, filling the template's bands.
    # Equal rise and fall at TT 1.80 V 25 C with a fanout-of-4 load on the RC-extracted
    # unit inverter, from bench/layout/study.tcl, where tr = tf at P/N 2.730.
    variable unit [dict create wn 605 wp 1660 l 150]
}

# Buffers by drive, and clock buffers by drive and then stage count.
# Each stage's per-unit N and P widths in nm, first stage first; stage k of S has
# drive / taper^(S-k) units. load adds gate capacitance on n1 in plain units for each
# unit of the first stage.
namespace eval ::weft::sizing {
variable clkbuf [dict create \
    4 [dict create \
        2 [dict create stages {{wn 605 wp 1660} {wn 605 wp 1660}} taper 4 load 0] \
        4 [dict create stages {{wn 605 wp 1660} {wn 605 wp 1660} {wn 605 wp 1660} {wn 605 wp 1660}} taper 2 load 0]] \
    16 [dict create \
        2 [dict create stages {{wn 605 wp 1660} {wn 605 wp 1660}} taper 4 load 0] \
        4 [dict create stages {{wn 605 wp 1660} {wn 605 wp 1660} {wn 605 wp 1660} {wn 605 wp 1660}} taper 2 load 0]]]
variable buf [dict create \
    2 [dict create stages {{wn 605 wp 1660} {wn 605 wp 1660}} taper 4 load 0] \
    8 [dict create stages {{wn 605 wp 1660} {wn 605 wp 1660}} taper 4 load 0]]
}
