# weft sizing table

namespace eval ::weft::sizing {
    # One unit is one N finger and one P finger, in nanometres, filling the template's bands.
    # Equal rise and fall at TT 1.80 V 25 C with a fanout-of-4 load on the RC-extracted
    # unit inverter, from bench/layout/study.tcl, where tr = tf at P/N 2.730.
    variable unit [dict create wn 605 wp 1660 l 150]
}

# Buffers by stage count. Each stage's per-unit N and P widths in nm, first stage first; stage k
# of S has drive / taper^(S-k) units. load adds gate capacitance on n1 in plain units for each
# unit of the first stage. bench/sizing/clkbuf.tcl rewrites the clkbuf entry.
namespace eval ::weft::sizing {
    # Clock buffers, by stage count: each stage's N and P width for one unit, first stage first, in nm,
    # the taper from stage to stage, and the MOS-capacitor load on the first stage's output in units
    # per unit of the first stage. Each entry is the least worst_pct of its stage count found by
    # bench/sizing/clkbuf.tcl on 2026-12-19, over 98 candidates on RC-extracted CLKBUFX4 at the
    # CI corners (record in reports/clkbuf_sizing.md):
    # two stages c050, 8.58%; four stages c093, 6.45%.
    variable clkbuf [dict create \
        2 [dict create stages {{wn 605 wp 1660} {wn 605 wp 1430}} taper 4 load 5] \
        4 [dict create stages {{wn 605 wp 1660} {wn 605 wp 1450} {wn 605 wp 1490} {wn 605 wp 1450}} taper 1.5874 load 9]]

    # Buffers: plain units and a taper of 2, until they are sized for delay and area
    variable buf [dict create \
        2 [dict create stages {{wn 605 wp 1660} {wn 605 wp 1660}} taper 2 load 0]]
}
