# Sizing bench

The bench estimates, on schematic devices, the P/N ratio of weft's unit inverter, which is one N finger and one P finger. The sweep splits the template's N and P bands together (1.82 um in the current template) between the two fingers. The ratio sought is the one where rise and fall delay are equal at TT 1.80 V 25 C with a fanout-of-4 load.

The deck, inv_fo4.sp, names the kit's models under `@PDK_ROOT@`, which run.tcl replaces with `PDK_ROOT` in the copy that it runs. It drives a chain of unit inverters from a pulse with 50 ps edges. The first inverter shapes the edge, the second is the stage under test, and that stage drives four inverters, each of which drives four more. The devices are plain sky130_fd_pr__nfet_01v8 and pfet_01v8 with L = 0.15 um, diffusion areas of W x 0.29 um and perimeters of 2 (W + 0.29) um. A `.control` loop sweeps the ratio from 2.0 to 3.2 in steps of 0.1, and at each step it runs a transient with a 2 ps step and prints the fall and rise delay of the stage under test, 50% to 50%.

## Running the bench

From the top of the repository, run:

```
tclsh bench/sizing/run.tcl
```

The script runs `ngspice -b` in build/bench/sizing/, where it keeps the log (inv_fo4.log). It reads one result line for every ratio in the deck, finds the ratio where tr = tf by linear interpolation between the two points where tr - tf changes sign, and rounds the N width to the 5 nm grid, so the P width is the rest of the band total. A unit is one finger in each band, so when that split puts more width on one side than its band holds, that side takes its whole band and the other side the width that keeps the ratio. It prints the sweep, the split and the unit.

The script stops with exit status 1 when a result line is missing or garbled, when tr - tf never changes sign or changes sign more than once, when a width falls below 0.42 um, or when the deck's `total` differs from the template's bands. If you change the bands in tech/template.tcl, set `total` in the deck to match before you run the bench.

The arithmetic lives in sizing.tcl, and tests/sizing.test covers it.

## Result

The table below is the output of `tclsh bench/sizing/run.tcl` on the current deck (band total 1.82 um).

| P/N | tf (ps) | tr (ps) | tr - tf (ps) |
|---|---|---|---|
| 2.0 | 48.79 | 56.63 | 7.84 |
| 2.1 | 49.89 | 56.17 | 6.29 |
| 2.2 | 51.02 | 55.79 | 4.78 |
| 2.3 | 52.19 | 55.48 | 3.29 |
| 2.4 | 53.00 | 55.12 | 2.12 |
| 2.5 | 53.80 | 54.80 | 1.00 |
| 2.6 | 54.62 | 54.52 | -0.10 |
| 2.7 | 55.47 | 54.28 | -1.19 |
| 2.8 | 56.35 | 54.07 | -2.28 |
| 2.9 | 57.25 | 53.89 | -3.35 |
| 3.0 | 58.18 | 53.74 | -4.43 |
| 3.1 | 59.13 | 53.62 | -5.51 |
| 3.2 | 60.11 | 53.52 | -6.59 |

On schematic devices, rise and fall delay are equal at P/N 2.591. The split of 1.82 um at that ratio, N 0.505 um and P 1.315 um, needs more P than the 1.215 um P band holds, so the bench's unit is P 1.215 um and N 0.470 um. The unit in `tech/sizing.tcl` comes instead from the same fanout-of-4 circuit on RC-extracted layouts, in the layout study (`bench/layout/study.tcl`), which finds P/N 2.646 with the P finger at its whole band, so N 0.460 um and P 1.215 um. This bench stays as the quick pre-layout estimate, and it no longer writes the sizing table. Clock buffers are sized by a separate study on extracted layouts, `clkbuf.tcl`, which the Clock buffer sizing section of doc/sizing.md describes. It runs one drive at a time (`-drive 4` or `-drive 16`) and ranks the candidates by their energy per cycle among those whose worst_pct is within 9% and whose operating_pct is within 2%. Its arithmetic (the coarse grids, the score, the energy, the choice, the neighbours of a point and the rewrite of the sizing table and of the report) is in `clkbuf_study.tcl`, and `tests/clkbuf_study.test` covers it. Buffers are sized by `buf.tcl`, which the Buffer sizing section of doc/sizing.md describes, with its arithmetic and deck in `buf_study.tcl` and its tests in `tests/buf_study.test`. Both studies share `runner.tcl`, which writes the corner header, sets up a folder for each candidate, extracts it with `signoff extract`, runs the candidates through `xargs`, reads their results, runs the balance bench at the CI corners and rewrites one entry of the sizing table. The energy figures themselves are in `src/energy.tcl`, with their tests in `tests/energy.test`.

## First-stage switching point

A clock buffer's balance at slow input slews rests on the switching point of its first stage, so the clock buffer study's first stages are chosen to keep the switching point of the plain unit pair (N 0.460 um, P 1.215 um, L 0.15 um). `tclsh bench/sizing/switching.tcl` sweeps the input of one first-stage pair on schematic devices at both CI corners and prints the input voltage where the output equals it. Each pair gives the N and P gate length, the stack and the N and P width of one unit, and each width is split into the fingers that the template's bands give it (the P band holds 1.215 um and the N band 0.605 um), as the generator draws them. Its decks and logs stay in build/bench/switching/, and tests/switching.test checks the reading and the decks and holds one point against an operating point at the found voltage.

| N L (nm) | P L (nm) | stack | N (nm) | P (nm) | fingers N / P | TT (V) | TT share of VDD | SS (V) | SS share of VDD |
|---|---|---|---|---|---|---|---|---|---|
| 150 | 150 | 1 | 605 | 1660 | 1 x 605 / 2 x 830 | 0.9003 | 0.5002 | 0.8451 | 0.5282 |
| 150 | 150 | 1 | 460 | 1215 | 1 x 460 / 1 x 1215 | 0.8956 | 0.4976 | 0.8516 | 0.5322 |
| 150 | 150 | 1 | 420 | 1215 | 1 x 420 / 1 x 1215 | 0.9020 | 0.5011 | 0.8622 | 0.5389 |
| 200 | 200 | 1 | 460 | 1215 | 1 x 460 / 1 x 1215 | 0.8141 | 0.4523 | 0.7713 | 0.4821 |
| 300 | 300 | 1 | 460 | 1215 | 1 x 460 / 1 x 1215 | 0.7582 | 0.4212 | 0.7174 | 0.4484 |
| 200 | 150 | 1 | 460 | 1215 | 1 x 460 / 1 x 1215 | 0.8899 | 0.4944 | 0.8358 | 0.5224 |
| 300 | 150 | 1 | 460 | 1215 | 1 x 460 / 1 x 1215 | 0.8946 | 0.4970 | 0.8367 | 0.5229 |
| 300 | 200 | 1 | 460 | 1215 | 1 x 460 / 1 x 1215 | 0.8132 | 0.4518 | 0.7687 | 0.4804 |
| 400 | 200 | 1 | 460 | 1215 | 1 x 460 / 1 x 1215 | 0.8305 | 0.4614 | 0.7837 | 0.4898 |
| 500 | 250 | 1 | 460 | 1215 | 1 x 460 / 1 x 1215 | 0.8132 | 0.4518 | 0.7677 | 0.4798 |
| 150 | 200 | 1 | 460 | 1215 | 1 x 460 / 1 x 1215 | 0.8248 | 0.4582 | 0.7902 | 0.4939 |
| 150 | 150 | 2 | 460 | 1215 | 1 x 460 / 1 x 1215 | 0.8847 | 0.4915 | 0.8483 | 0.5302 |
| 150 | 150 | 2 | 420 | 1215 | 1 x 420 / 1 x 1215 | 0.8906 | 0.4948 | 0.8607 | 0.5379 |
| 200 | 150 | 2 | 460 | 1215 | 1 x 460 / 1 x 1215 | 0.8724 | 0.4846 | 0.8282 | 0.5176 |
| 250 | 150 | 2 | 460 | 1215 | 1 x 460 / 1 x 1215 | 0.8664 | 0.4814 | 0.8206 | 0.5129 |

The table is the output of that command on the commit that added the per-type gate lengths. The first row is the first stage that the clock buffers had before template 2's second sizing, with its P width of 1.66 um now split into two fingers of 0.83 um. Its switching point is within 0.3% of VDD of the new unit pair at TT and 0.4% at SS.

A longer gate on both devices lowers the switching point by 4.5% of VDD at 0.20 um and 7.6% at 0.30 um, because the pfet loses more of its current than the nfet. A longer nfet alone hardly moves it (0.30 um against 0.15 um lowers it by 0.1% of VDD at TT and 0.9% at SS), because the nfet's threshold falls as its gate grows, while a longer pfet alone lowers it by 3.9% at 0.20 um. A first stage that is weakened by its gates therefore takes the longer gate on the nfet. Two devices in series keep the switching point within 0.6% of VDD, and N 0.420 um in series brings it within 0.3% at TT and 0.6% at SS. The N band leaves little room below the unit's 0.460 um, since 0.420 um is the models' narrowest device, so the study's series first stages try N 0.420, 0.440 and 0.460 um, and the search steps that width by 20 nm down to 5 nm.
