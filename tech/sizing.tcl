# weft sizing table

namespace eval ::weft::sizing {
    # One unit is one N finger and one P finger, in nanometres, with the P finger filling its band.
    # Equal rise and fall at TT 1.80 V 25 C with a fanout-of-4 load on the RC-extracted
    # unit inverter, from `tclsh bench/layout/study.tcl -write`, where tr = tf at P/N 2.646.
    variable unit [dict create wn 460 wp 1215 l 150]
}

# Buffers by drive, and clock buffers by drive and then stage count. Each stage gives its per-unit
# N and P widths in nm, first stage first, and may give its gate length l and contact pitch in nm
# and a stack of series gates; stage k of S has drive / taper^(S-k) units. load adds gate
# capacitance on n1 in plain units for each unit of the first stage, and load_l is its gate length
# in nm. bench/sizing/buf.tcl rewrites the buf entry and bench/sizing/clkbuf.tcl the clkbuf entry.
namespace eval ::weft::sizing {
    # Clock buffers, by drive and then stage count. Each stage gives its N and P width for one unit
    # in nm, first stage first, and may give its gate length l in nm (150 unless given) and, for a
    # stage of one finger a device, its series stack (1 unless given). taper is the ratio from stage
    # to stage, load the MOS-capacitor gate on n1 in units per unit of the first stage, and load_l
    # the gate length of those devices in nm (150 unless given). Each drive's record follows.
    #
    # CLKBUFX4: The two-stage entry is c034 of `tclsh bench/sizing/clkbuf.tcl -drive 4 -jobs 3
    # -rounds 3 -write` on 2026-12-20, over 61 candidates on RC-extracted CLKBUFX4 at the CI corners
    # (record in reports/clkbuf_sizing.md): worst 8.94% (TT 8.38%, SS 8.94%), clock worst 7.05%,
    # 142.15 fJ a cycle, small-load delay 177.4 ps, area 20.78 um2. It draws the least energy of the
    # candidates whose worst_pct is at most 9% at both CI corners (6 of 61). Against the entry
    # before it, c034 draws 142.15 fJ at 20.78 um2, the current entry (c000) 146.28 fJ at 20.78 um2,
    # so the choice draws less energy at an equal or smaller area. The four-stage entry stays as an
    # earlier run chose it.
    #
    # CLKBUFX16: The two-stage entry is c042 of `tclsh bench/sizing/clkbuf.tcl -drive 16 -jobs 8
    # -rounds 3 -write` on 2026-12-20, over 115 candidates on RC-extracted CLKBUFX16 at the CI
    # corners (record in reports/clkbuf_sizing.md): worst 8.90% (TT 8.24%, SS 8.90%), clock worst
    # 8.24%, 299.55 fJ a cycle, small-load delay 180.5 ps, area 31.97 um2. It draws the least energy
    # of the candidates whose worst_pct is at most 9% at both CI corners (23 of 115).
    variable clkbuf [dict create \
        4 [dict create \
            2 [dict create stages {{wn 605 wp 1660} {wn 605 wp 1430}} taper 4 load 4.5] \
            4 [dict create stages {{wn 605 wp 1660} {wn 605 wp 1450} {wn 605 wp 1490} {wn 605 wp 1450}} taper 1.5874 load 9]] \
        16 [dict create \
            2 [dict create stages {{wn 605 wp 1660} {wn 605 wp 1430}} taper 8 load 0.5]]]

    # Buffers, by drive: each stage's N and P width for one unit, first stage first, in nm, and the
    # taper from stage to stage. Each entry is the least mean of rise and fall delay plus INVX1's
    # delay into its input capacitance, with rise and fall within 5% of their mean, at TT, 0.1225 ns
    # and a load of 4 output-stage units per unit of drive, found by bench/sizing/buf.tcl on 2026-12-21
    # over 165 candidates on RC-extracted BUFX2 and BUFX8 (record in
    # reports/buf_sizing.md):
    # BUFX2 c004, 141.36 ps with 2.63 fF at A, 205.37 ps with INVX1's; BUFX8 c163, 148.66 ps with 7.92 fF at A, 246.84 ps with INVX1's.
    variable buf [dict create \
        2 [dict create stages {{wn 460 wp 1050} {wn 460 wp 850}} taper 1.75 load 0] \
        8 [dict create stages {{wn 460 wp 830} {wn 460 wp 670}} taper 2 load 0]]
}
