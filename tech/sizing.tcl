# weft sizing table

namespace eval ::weft::sizing {
    # One unit is one N finger and one P finger, in nanometres, with the P finger filling its band.
    # Equal rise and fall at TT 1.80 V 25 C with a fanout-of-4 load on the RC-extracted
    # unit inverter, from `tclsh bench/layout/study.tcl -write`, where tr = tf at P/N 2.646.
    variable unit [dict create wn 460 wp 1215 l 150]
}

# Buffers by drive, and clock buffers by drive and then stage count. Each stage gives its per-unit
# N and P widths in nm, first stage first, and may give its gate length l (or ln and lp, one for
# each device type) and contact pitch in nm and a stack of series gates; stage k of S has drive / taper^(S-k) units. load adds gate
# capacitance on n1 in plain units for each unit of the first stage, and load_l is its gate length
# in nm. bench/sizing/buf.tcl rewrites the buf entry and bench/sizing/clkbuf.tcl the clkbuf entry.
namespace eval ::weft::sizing {
    # Clock buffers, by drive and then stage count. Each stage gives its N and P width for one unit
    # in nm, first stage first, and may give its gate length l in nm (150 unless given), or ln and
    # lp for its nfets and pfets, and, for a stage of one finger a device, its series stack (1 unless given). taper is the ratio from stage
    # to stage, load the MOS-capacitor gate on n1 in units per unit of the first stage, and load_l
    # the gate length of those devices in nm (150 unless given). Each drive's record follows.
    #
    # CLKBUFX4: The two-stage entry is c053 of `tclsh bench/sizing/clkbuf.tcl -drive 4 -jobs 8
    # -rounds 2 -write` on 2026-12-21, over 76 candidates on RC-extracted CLKBUFX4 at the CI corners
    # (record in reports/clkbuf_sizing.md): worst 9.13% (TT 6.59%, SS 9.13%), operating 6.28% (TT
    # 2.70%, SS 6.28%), clock worst 8.84%, 124.34 fJ a cycle, small-load delay 207.2 ps, area 23.98
    # um2. No candidate is within 9%, and it has the least worst_pct of those within 10% (2 of 76).
    # Against the entry before it, c053 has worst 9.13% and operating 6.28% and draws 124.34 fJ at
    # 23.98 um2, the current entry (c000) 12.59%, 3.70%, 136.49 fJ and 23.98 um2, so the choice is
    # better balanced. The four-stage entry stays as an earlier run chose it.
    #
    # CLKBUFX16: The two-stage entry is c023 of `tclsh bench/sizing/clkbuf.tcl -drive 16 -jobs 5
    # -rounds 1 -write` on 2026-12-21, over 54 candidates on RC-extracted CLKBUFX16 at the CI
    # corners (record in reports/clkbuf_sizing.md): worst 8.76% (TT 5.33%, SS 8.76%), operating
    # 4.48% (TT 3.31%, SS 4.48%), clock worst 5.23%, 257.83 fJ a cycle, small-load delay 279.3 ps,
    # area 31.97 um2. No candidate within 9% has an operating_pct within 2%, and it has the least
    # operating_pct of those within 9% (2 of 54).
    variable clkbuf [dict create \
        4 [dict create \
            2 [dict create stages {{wn 460 wp 1215 ln 200 lp 150} {wn 460 wp 1100}} taper 4 load 6] \
            4 [dict create stages {{wn 605 wp 1660} {wn 605 wp 1450} {wn 605 wp 1490} {wn 605 wp 1450}} taper 1.5874 load 9]] \
        16 [dict create \
            2 [dict create stages {{wn 460 wp 1295} {wn 460 wp 1100}} taper 16 load 1]]]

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
