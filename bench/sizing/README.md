# Sizing bench

The bench sets the P/N ratio of weft's unit inverter, which is one N finger and one P finger. The two fingers share the row's diffusion height, so their widths always add up to the template's N and P bands together (2.025 um in the current template). The chosen ratio is the one where rise and fall delay are equal at TT 1.80 V 25 C with a fanout-of-4 load.

The deck, inv_fo4.sp, drives a chain of unit inverters from a pulse with 50 ps edges. The first inverter shapes the edge, the second is the stage under test, and that stage drives four inverters, each of which drives four more. The devices are plain sky130_fd_pr__nfet_01v8 and pfet_01v8 with L = 0.15 um, diffusion areas of W x 0.29 um and perimeters of 2 (W + 0.29) um. A `.control` loop sweeps the ratio from 2.0 to 3.2 in steps of 0.1, and at each step it runs a transient with a 2 ps step and prints the fall and rise delay of the stage under test, 50% to 50%.

## Running the bench

From the top of the repository, run:

```
tclsh bench/sizing/run.tcl
```

The script runs `ngspice -b` in build/bench/sizing/, where it keeps the log (inv_fo4.log). It reads one result line for every ratio in the deck, finds the ratio where tr = tf by linear interpolation between the two points where tr - tf changes sign, and rounds the N width to the 5 nm grid, so the P width is the rest of the band total. It prints the sweep and the unit. Add `-write` to put the unit and a comment naming the run into tech/sizing.tcl.

The script stops with exit status 1 and leaves tech/sizing.tcl unchanged when a result line is missing or garbled, when tr - tf never changes sign or changes sign more than once, when a width falls below 0.42 um, or when the deck's `total` differs from the template's bands. If you change the bands in tech/template.tcl, set `total` in the deck to match before you run the bench.

The arithmetic lives in sizing.tcl, and tests/sizing.test covers it.

## Result

The table below is the output of `tclsh bench/sizing/run.tcl` on the current deck (band total 2.025 um).

| P/N | tf (ps) | tr (ps) | tr - tf (ps) |
|---|---|---|---|
| 2.0 | 47.83 | 56.23 | 8.40 |
| 2.1 | 48.84 | 55.77 | 6.93 |
| 2.2 | 49.87 | 55.37 | 5.50 |
| 2.3 | 50.94 | 55.04 | 4.10 |
| 2.4 | 52.05 | 54.77 | 2.72 |
| 2.5 | 53.20 | 54.56 | 1.35 |
| 2.6 | 54.39 | 54.38 | -0.01 |
| 2.7 | 55.54 | 54.23 | -1.31 |
| 2.8 | 56.36 | 54.02 | -2.34 |
| 2.9 | 57.20 | 53.84 | -3.36 |
| 3.0 | 58.06 | 53.68 | -4.37 |
| 3.1 | 58.94 | 53.55 | -5.39 |
| 3.2 | 59.83 | 53.45 | -6.39 |

Rise and fall delay are equal at P/N 2.599, which gives a unit of N 0.565 um and P 1.460 um.

The unit is provisional, because the bench runs on schematic devices without layout parasitics. Clock buffers are sized by a separate study.
