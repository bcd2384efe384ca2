# Sizing bench

The bench estimates, on schematic devices, the P/N ratio of weft's unit inverter, which is one N finger and one P finger. The two fingers share the row's diffusion height, so their widths always add up to the template's N and P bands together (2.265 um in the current template). The ratio sought is the one where rise and fall delay are equal at TT 1.80 V 25 C with a fanout-of-4 load.

The deck, inv_fo4.sp, names the kit's models under `@PDK_ROOT@`, which run.tcl replaces with `PDK_ROOT` in the copy that it runs. It drives a chain of unit inverters from a pulse with 50 ps edges. The first inverter shapes the edge, the second is the stage under test, and that stage drives four inverters, each of which drives four more. The devices are plain sky130_fd_pr__nfet_01v8 and pfet_01v8 with L = 0.15 um, diffusion areas of W x 0.29 um and perimeters of 2 (W + 0.29) um. A `.control` loop sweeps the ratio from 2.0 to 3.2 in steps of 0.1, and at each step it runs a transient with a 2 ps step and prints the fall and rise delay of the stage under test, 50% to 50%.

## Running the bench

From the top of the repository, run:

```
tclsh bench/sizing/run.tcl
```

The script runs `ngspice -b` in build/bench/sizing/, where it keeps the log (inv_fo4.log). It reads one result line for every ratio in the deck, finds the ratio where tr = tf by linear interpolation between the two points where tr - tf changes sign, and rounds the N width to the 5 nm grid, so the P width is the rest of the band total. It prints the sweep and the unit.

The script stops with exit status 1 when a result line is missing or garbled, when tr - tf never changes sign or changes sign more than once, when a width falls below 0.42 um, or when the deck's `total` differs from the template's bands. If you change the bands in tech/template.tcl, set `total` in the deck to match before you run the bench.

The arithmetic lives in sizing.tcl, and tests/sizing.test covers it.

## Result

The table below is the output of `tclsh bench/sizing/run.tcl` on the current deck (band total 2.265 um).

| P/N | tf (ps) | tr (ps) | tr - tf (ps) |
|---|---|---|---|
| 2.0 | 47.05 | 55.89 | 8.84 |
| 2.1 | 47.98 | 55.42 | 7.44 |
| 2.2 | 48.94 | 55.02 | 6.08 |
| 2.3 | 49.93 | 54.68 | 4.74 |
| 2.4 | 50.96 | 54.39 | 3.43 |
| 2.5 | 52.01 | 54.15 | 2.14 |
| 2.6 | 53.10 | 53.96 | 0.86 |
| 2.7 | 54.21 | 53.80 | -0.41 |
| 2.8 | 55.36 | 53.69 | -1.67 |
| 2.9 | 56.54 | 53.60 | -2.93 |
| 3.0 | 57.74 | 53.55 | -4.19 |
| 3.1 | 58.98 | 53.52 | -5.46 |
| 3.2 | 59.90 | 53.43 | -6.47 |

On schematic devices, rise and fall delay are equal at P/N 2.668 (N 0.620 um, P 1.645 um). The unit in `tech/sizing.tcl` comes instead from the same fanout-of-4 circuit on RC-extracted layouts, in the layout study (`bench/layout/study.tcl`), which finds P/N 2.73 and N 0.605 um, P 1.660 um. This bench stays as the quick pre-layout estimate, and it no longer writes the sizing table. Clock buffers are sized by a separate study on extracted layouts, `clkbuf.tcl`, which the main README describes under Clock buffer sizing. It runs one drive at a time (`-drive 4` or `-drive 16`) and ranks the candidates by their energy per cycle among those balanced within 9%. Its arithmetic (the coarse grids, the score, the energy, the choice, the neighbours of a point and the rewrite of the sizing table and of the report) is in `clkbuf_study.tcl`, and `tests/clkbuf_study.test` covers it. Buffers are sized by `buf.tcl`, which the main README describes under Buffer sizing, with its arithmetic and deck in `buf_study.tcl` and its tests in `tests/buf_study.test`. Both studies share `runner.tcl`, which writes the corner header, sets up a folder for each candidate, extracts it with `signoff extract`, runs the candidates through `xargs`, reads their results, runs the balance bench at the CI corners and rewrites one entry of the sizing table. The energy figures themselves are in `src/energy.tcl`, with their tests in `tests/energy.test`.
