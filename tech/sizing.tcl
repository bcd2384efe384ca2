# weft sizing table

namespace eval ::weft::sizing {
    # One unit is one N finger and one P finger, in nanometres, filling the template's bands.
    # Equal rise and fall at TT 1.80 V 25 C with a fanout-of-4 load on the RC-extracted
    # unit inverter, from bench/layout/study.tcl, where tr = tf at P/N 2.730.
    variable unit [dict create wn 605 wp 1660 l 150]
}

# Buffers by drive, and clock buffers by drive and then stage count. Each stage gives its per-unit
# N and P widths in nm, first stage first, and may give its gate length l and contact pitch in nm
# and a stack of series gates; stage k of S has drive / taper^(S-k) units. load adds gate
# capacitance on n1 in plain units for each unit of the first stage, and load_l is its gate length
# in nm. bench/sizing/buf.tcl rewrites the buf entry and bench/sizing/clkbuf.tcl the clkbuf entry.
namespace eval ::weft::sizing {
    # Clock buffers, by drive and then stage count: each stage's N and P width for one unit, first
    # stage first, in nm, the taper from stage to stage, and the MOS-capacitor load on the first
    # stage's output in units per unit of the first stage. Each CLKBUFX4 entry is the least worst_pct
    # of its stage count found by bench/sizing/clkbuf.tcl on 2026-12-19, over 98 candidates on
    # RC-extracted CLKBUFX4 at the CI corners (record in reports/clkbuf_sizing.md):
    # two stages c050, 8.58%; four stages c093, 6.45%.
    variable clkbuf [dict create \
        4 [dict create \
            2 [dict create stages {{wn 605 wp 1660} {wn 605 wp 1430}} taper 4 load 5] \
            4 [dict create stages {{wn 605 wp 1660} {wn 605 wp 1450} {wn 605 wp 1490} {wn 605 wp 1450}} taper 1.5874 load 9]]]

    # Buffers, by drive: each stage's N and P width for one unit, first stage first, in nm, and the
    # taper from stage to stage. Each entry is the least mean of rise and fall delay, with rise and
    # fall within 5% of their mean, at TT, 0.1225 ns and a load of 4 output-stage units per unit of
    # drive, found by bench/sizing/buf.tcl on 2026-12-20 over 151 candidates on RC-extracted
    # BUFX2 and BUFX8 (record in reports/buf_sizing.md):
    # BUFX2 c126, 142.97 ps; BUFX8 c138, 147.63 ps.
    variable buf [dict create \
        2 [dict create stages {{wn 605 wp 1400} {wn 605 wp 1080}} taper 2 load 0] \
        8 [dict create stages {{wn 605 wp 1180} {wn 605 wp 940}} taper 2 load 0]]
}
