# Characterisation and the library

weft characterises its cells in ngspice on their extracted netlists and writes a Liberty file for each corner and a Verilog model for each cell. The library is committed in `lib/`, at the two CI corners and, in `lib/corners/`, at all 21 corners.

## Characterisation

`weft char` characterises each cell on the netlist that `signoff extract` writes from its layout, with wire resistance, because signoff's `arcs` check simulates that same netlist again. Each corner runs as one ngspice session in its own folder, `build/char/CORNER/`. The session loads the corner's models once, by writing out the corner's section of the kit's combined model library as `.include` lines, and runs on one thread. It holds every cell being characterised, each with its own supply, input source and load, so one transient serves all cells at a table point. A `.control` block walks the 49 points with `alterparam` and `reset` and writes each point's waveforms with `wrdata`. When a session ends, a Tcl process of its own (`src/collect.tcl`) measures its waveforms (`src/wave.tcl`) and takes one of the `-jobs` places until it is done, so that the 21 corners are measured side by side instead of one after another. The corners with the lowest supply start first, because they run longest.

| quantity | definition |
|---|---|
| table | 7 input slews x 7 loads |
| input slews | 0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428 and 1.5 ns, those of the kit's hd tables |
| loads | 0.5 fF to 0.18 pF per unit of drive, in equal ratios (INVX1 0.5 fF to 180 fF, INVX4 0.5 fF to 720 fF); the largest is the output's `max_capacitance` |
| input waveform | a straight ramp whose 20% to 80% time is the table slew, so the full swing takes slew / 0.6 |
| delay | 50% of the input to 50% of the output |
| transition | 20% to 80% of the output, `slew_derate_from_library` 1 |
| pin capacitance | charge into A over the whole edge, divided by VDD, for each edge, at 0.1224745 ns and the fourth load |
| energy | energy from VPWR over each edge, less leakage, less C VDD^2 of the load on the edge where the cell charges it |
| leakage | VPWR current times VDD at the operating point with A low and with A high, and their mean for the cell; a tie's at its one operating point |

A cell's timing sense follows its kind. An inverter's output falls on the rising input, and the output of a buffer or clock buffer rises on it, so `cell_rise`, `rise_transition` and `rise_power` always come from the edge on which the output rises. The Liberty group of a buffer has the function `A` and `timing_sense` `positive_unate`.

Each point runs the input up, then down. After each input ramp the output gets a settling time that grows with the load (see Windows and time steps below) to settle within 2% of VDD of its rail. The wait from the end of the first input ramp to the start of the second must also be at least four times the time from the end of the first ramp to the output's midpoint, because a clock buffer's inner node settles long after its output. At ss_100C_1v60, 0.01 ns and 0.5 fF, CLKBUFX4's output once crossed 0.18 ns after the ramp and the second ramp came 0.4 ns after it, and its fall delay came out 6.6% short of a run with three times the window. With this rule, CLKBUFX4's and INVX1's delays at both CI corners lie within 0.2%, and their transitions within 0.3%, of that longer run. Points whose outputs are still between the rails at the end of an edge, still at the rail they started from (a cell slower than the window, as some of the clock buffer study's candidates were), or whose second edge came too soon, run again, in a session of their own, with twice that time, at most three times, because at slow corners such as `ss_n40C_1v28` some outputs need longer. The points that settled keep their first measurement. The measured input slew must be the table's within 1%, or the run stops. The largest time step is set as Windows and time steps below gives, with the integration settings of signoff's own decks (`klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15`). A unit test compares one INVX1 point with a run at a fixed 1 ps step.

A run that cannot finish writes no Liberty file and removes the one of each corner that it was asked for. That happens for an unknown corner or cell, a cell with no generated views or no extracted netlist, an ngspice error and a failed measurement. The message names the session's deck and log.

`bench/char/session.tcl` runs `weft char` on the drawn cells and prints each corner session's transients and times. `bench/char/compare.tcl` sets each inverter, buffer, clock buffer and tie cell beside the nearest cells of the kit's hd library, at TT or SS, on area, pin capacitance, delays, transitions, energy per cycle and leakage, at one table point (0.1223 ns and 10 fF unless `-slew` and `-load` say otherwise). At 0.1223 ns and 16 fF at TT, CLKBUFX4 has a rise delay of 216.9 ps and a fall delay of 224.6 ps, against 176.0 ps and 189.7 ps for sky130_fd_sc_hd__clkbuf_4 (`tclsh bench/char/compare.tcl lib/weft__tt_025C_1v80.lib -load 16`).

## Windows and time steps

Each table point gets a window and a largest time step of its own. The settling time after each input ramp is 1.6 ns plus 18 ns times the load of a unit-drive cell at that place in the table over its largest load, so it grows with the load in proportion, as the delay does. The fixed part covers the four-delay wait of CLKBUFX16 at `ss_100C_1v60` and the smallest load (1.36 ns, from the committed SS tables). The load's part is about twice the wait that BUFX8 asks for there at the largest load (8.91 ns), because its output and inner node settle later still. With 10.6 ns at the largest load, its SS fall delay came out 0.5% short, and its rise energy 47% short, of a run at four times the old window (25.6 ns).

| load index | 0 | 1 | 2 | 3 | 4 | 5 | 6 |
|---|---|---|---|---|---|---|---|
| settling time (ns) | 1.65 | 1.73 | 1.96 | 2.55 | 4.13 | 8.35 | 19.6 |
| old settling time (ns) | 0.4 | 1.4 | 2.4 | 3.4 | 4.4 | 5.4 | 6.4 |

The largest time step is a twentieth of the input ramp, between 1 ps and 10 ps, as before, or a hundredth of the settling time where that is longer. At each corner of the ramp ngspice cuts its step to at most a tenth of the time to the next corner, and its error control holds the step small while the cells switch, so the longer step mostly applies in the quiet tail of the window. A ramp longer than 1 ns keeps its own step (10 ps) over the whole window while the settling time is at most three times the ramp, because the cells draw short-circuit current for as long as such a ramp lasts. At `ss_100C_1v60`, 1.5 ns and the fourth load, a 106 ps step moved INVX8's fall energy by 0.17 fJ (18%) from a run at a fixed 1 ps step, and a 10 ps step moved it by 0.004 fJ.

| slew (ns) | step at load index 0 to 6 (ps) |
|---|---|
| 0.01 to 0.2823108 | 16.5, 17.3, 19.6, 25.5, 41.3, 83.5, 196 |
| 0.6507428 | 10, 10, 10, 10, 41.3, 83.5, 196 |
| 1.5 | 10, 10, 10, 10, 10, 83.5, 196 |

The charge from each cell's supply and into its input is counted inside ngspice. A current-controlled current source copies the current of the source into a 1 nF capacitor with 1 Gohm to ground, and the measurement takes the charge as the capacitor's gain plus what the resistor drained. The energy and the pin capacitance therefore follow ngspice's own integration, whatever the step. With the old windows and steps, this count gave the committed TT tables again within 0.34% at 1.5 ns and the largest load. The session saves only the vectors that the points write. The integration settings and the checks are unchanged: an output that is not within 2% of its rail, still at its starting rail, or whose second edge came sooner than four times its delay still runs again with twice the window. In the runs below no point of either CI corner ran a second time, while the old windows ran 10 points again at TT and 12 at SS.

### Processor time

The figures below come from `tclsh bench/char/timing.tcl` at `tt_025C_1v80` and at `ss_100C_1v60` (`-corner ss_100C_1v60`), on release one's cells, on an 8-processor machine where other jobs ran beside them (load average 2.5 to 8.3). The TT run before the change started at 08:56 UTC on 2026-12-21, and the other three at 09:28 UTC, side by side. Each ran one ngspice process at a time on one processor of its own.

| step (processor s) | TT before, all passes | TT after | SS before, all passes | SS after |
|---|---|---|---|---|
| points simulated | 62 | 49 | 66 | 49 |
| loading models and netlists | 2.76 | 0.97 | 2.89 | 0.95 |
| operating points | 2.16 | 0.74 | 2.04 | 0.62 |
| setup of points (alterparam, reset) | 15.93 | 13.98 | 17.22 | 14.04 |
| transients | 425.06 | 107.50 | 450.81 | 102.93 |
| writing waveforms | 6.04 | 2.98 | 6.52 | 2.94 |
| ngspice in all | 452.89 | 126.80 | 480.55 | 122.09 |
| measuring | 58.90 | 11.26 | 61.04 | 11.69 |
| ngspice and measuring | 511.79 | 138.06 | 541.59 | 133.78 |

The session and its measurement took 27.0% of the processor time that they took before at TT, and 24.7% at SS. A transient of the first pass took 1.20 s to 4.16 s of processor time at TT, against 1.46 s to 31.96 s before. At 0.01 ns and the largest load it ran 686 timepoints in 1.76 s, against 13,102 in 31.96 s. The setup of each point (alterparam and reset, which parses the deck again) takes about 0.3 s, 10% of the session now.

`bin/weft char INVX1 INVX2 INVX4 INVX8 BUFX2 BUFX8 CLKBUFX4 CLKBUFX16 TIEHI TIELO TAP FILLX1 -corners ci -jobs 2`, run under `taskset -c 3,4` on the same machine and counted by `/usr/bin/time`, took 1096.1 s of processor time and 553.4 s of wall time before the change, and 257.5 s and 132.1 s after it (23.5% and 23.9%).

`make corners JOBS=8`, run after the change on 2026-12-21 at 09:40 UTC on the same machine with other jobs beside it and counted by the shell's `time`, took 7 min 22 s of wall time and 51 min 59 s of processor time (user and system, extraction and measuring included) for all 21 corners. Three corners ran points a second time. The 21 corners of the cells before the change were counted at about 134 processor-minutes in an earlier CI study, so this run took about 39% of that, not a third. The slow corners, such as `ss_n40C_1v28`, need the longest windows, and no run has counted the 21 corners before the change with the same `time` on this machine.

### Figures that moved

`bench/char/same_tables.tcl` compared the two CI corners' files of that run with the committed ones. The leakage, the pin capacitances, `cell_rise` and the transitions stay within 0.5% of the committed values. Every other figure that moved by more than 0.5% is listed below.

| kind | worst at TT | worst at SS | figures past 0.5%, TT and SS |
|---|---|---|---|
| `cell_rise` | 0.09% | 0.11% | none |
| `cell_fall` | 1.32%, BUFX8 at 0.6507428 ns and the largest load | 1.23%, CLKBUFX16 at 0.6507428 ns and the smallest load | 1 and 1 |
| `rise_transition` | 0.31% | 0.42% | none |
| `fall_transition` | 0.24% | 0.30% | none |
| `rise_power` | 316%, BUFX8 at 1.5 ns and the largest load (12.4 fJ to 51.6 fJ) | 12.7%, BUFX8 at 0.1224745 ns and the largest load | 21 and 16 of 392 |
| `fall_power` | 28.1%, BUFX8 at 0.6507428 ns and the largest load | 5.98%, CLKBUFX16 at 0.6507428 ns and the smallest load | 28 and 17 of 392 |
| pin capacitance | 0.04% | 0.04% | none |
| leakage | 0% | 0% | none |

The moved figures fall into three groups. To tell which value is nearer the truth, the old deck was run again at four times its window (the old settling time quadrupled, so 25.6 ns at the largest load) at five points of each CI corner. Written as slew and load indices from 0, they are (5,6), (6,6), (3,6), (5,0) and (0,2) at TT, and (5,0), (3,6), (6,3), (0,0) and (5,6) at SS. At those points the new deck's delays and transitions lie within 0.43% of that run, and its energies within 0.3%, except the inverters' `fall_power` below, which lies within 1.5% (0.008 fJ).

- At the largest load, the old window of 6.4 ns ended before the buffers' and clock buffers' outputs had finished charging 0.36 pF to 1.44 pF (2.88 pF for CLKBUFX16), so part of the rising edge's energy was counted on the falling edge, and BUFX8's inner node had not settled before its second edge. Points that had run again had 12.8 ns or 25.6 ns. The run at four times the old window gave BUFX8's TT fall delay at 0.6507428 ns as 1.2150 ns (new 1.2150, committed 1.1992), and its TT rise energy at 1.5 ns as 51.6 fJ (new 51.6, committed 12.4). At this load the rise energy is a small difference of large terms (CV^2 of 1.44 pF is 4.67 pJ at TT), so a share of a percent of the edge's energy is tens of percent of the table value.
- At the smallest load and 0.6507428 ns or 1.5 ns, the clock buffers' inner nodes had not settled within the old 0.4 ns. The run at four times the old window gave CLKBUFX16's SS fall delay as 0.5978 ns (new 0.5977, committed 0.5904) and its SS rise energy as 93.36 fJ (new 93.39, committed 84.18).
- The inverters' `fall_power` is a small difference too (-9.2 fJ to 3.6 fJ at these points). It moved by 0.003 fJ to 0.08 fJ, up to 5.1% of the value, at the three smallest slews and loads (where the step grew from 1 ps to 4.4 ps to 16.5 ps to 19.6 ps), at 0.2823108 ns and the second load (INVX1 at TT, 0.53%), at 0.6507428 ns and the three smallest loads (where the window grew and the step stayed at 10 ps), and at 1.5 ns and the sixth load (where the step grew from 10 ps to 83.5 ps).

### Comparing two libraries

`bench/char/same_tables.tcl` reads pairs of Liberty files, each reference before its new file, and prints, for each kind of figure, how many it compared and the greatest difference as a share of the reference, with its place and both values. A reference of zero allows only zero. The table indices must be equal, and both files must hold the same cells and figures. It exits with status 1 when a kind differs by more than the limit, 0.5% unless `-limit` gives another, and refuses a missing, garbled or unpaired file before it prints any table. To compare a fresh characterisation with the committed library, run:

```
tclsh bench/char/same_tables.tcl lib/weft__tt_025C_1v80.lib build/lib/weft__tt_025C_1v80.lib \
    lib/weft__ss_100C_1v60.lib build/lib/weft__ss_100C_1v60.lib
```

`tests/same_tables.test` holds its tests.

## Liberty and Verilog

There is one Liberty file for each corner, `weft__CORNER.lib`, and each names its library after its file (`weft__tt_025C_1v80` and so on) and holds the corner's operating conditions. The kit names its libraries the same way, so a timing session of several corners can hold them side by side. `tests/sta.test` reads the two CI corners' files into one OpenSTA session with two corners and fails on any warning or error. It follows the kit's hd library in units (ns, V, pF, mA, kohm, nW) and thresholds (50% for delays, 20% and 80% for transitions). Every cell has the power pins VPWR and VGND. TIEHI and TIELO have an output pin with the function "1" or "0" and no timing. Each inverter, buffer, clock buffer and tie carries a `cell_footprint` of its function (`weft_inv`, `weft_buf`, `weft_clkbuf`, `weft_tiehi`, `weft_tielo`), as the kit's libraries do, so OpenROAD's resizer swaps a cell only for another of the same function. TAP and FILLX1 have none. TAP and FILLX1 carry area and power pins only, and are marked `dont_use`. Areas come from the LEF.

Each cell's Verilog model is `CELL.v` beside its other views, with the power pins under `USE_POWER_PINS`. An inverter is a `not` primitive with the path `(A -=> Y)`, and a buffer or clock buffer a `buf` primitive with the path `(A => Y)`. Their `specify` delays are `cell_rise` and `cell_fall` of the TT Liberty at 0.1224745 ns and 10 fF. `weft lib` writes the models and merges `weft.lef` (the site and every cell), `weft.v` and the Liberty files into one folder. The LEF views carry no nwell, because the sky130hs technology LEF has no such layer and OpenROAD drops every pin that names one, so the view writer removes the well shapes that Magic writes. It also removes Magic's `NOWIREEXTENSIONATPIN`, which OpenROAD reports as obsolete since LEF 5.6. `tests/lef_read.test` reads `weft.lef`, and each cell's LEF after `tech/weft9t.lef`, in OpenROAD on the sky130hs and the sky130hd technology LEF, and fails on any ODB warning or error and on any pin whose li1 or met1 rectangles in the LEF differ in number from those in OpenROAD's database.

## Corners

The library's characterisation corners are the 21 corners of Table 3.1 in *Design and Characterization of a Standard Cell Library for the SkyWater 130nm Process* (Ene, 2020), section 3.4. `tech/corners.tsv` lists them in the thesis's order, one row each with the kit's corner name, the process, the supply in V and the temperature in C. A name gives the process, the temperature in three characters (n for below zero) and the supply, so `ss_n40C_1v60` is SS at -40 C and 1.60 V. The names equal those of `signoff/corners.limits.toml` in the same order, and a unit test holds the two equal.

The table is generated and must not be edited by hand. `tech/cut_corners.tcl` cuts it from a plain-text copy of the thesis, and refuses a table that does not hold exactly 21 rows of FF, SS or TT corners. To regenerate it, run the following, where `THESIS` names the text file:

```
make corners-table THESIS=thesis.txt
```

`make corners` characterises the drawn cells at all 21 corners into `build/lib/corners/`, one ngspice session a corner and `JOBS` of them at once (all cores by default), and copies the Liberty files into `lib/corners/`, where they are committed. Run it after any change to a cell or to the characterisation, and commit the files it writes. [Continuous integration](../README.md#continuous-integration) in the README gives its time.

`make test` does not characterise the 21 corners. It copies the committed files into `build/lib/corners/`, the folder that the locked limits of `signoff/corners.toml` name, and runs `signoff run signoff/corners.toml` on them last, after the cells have been rebuilt. The `arcs` check simulates each cell again at every corner and compares the committed tables with it, so a cell that changed without `make corners` fails there. `make signoff-corners` runs the same stage alone. The fault `invx4_narrow_p` (`tests/faults/invx4_narrow_p.patch`) shows it: it draws INVX4's P devices at 0.7 of the unit width in a copy of the project and leaves the committed files alone, and the sign-off must then fail `arcs:INVX4`. Two `[[rebuilt]]` rows of `signoff/corners.toml` also hold the committed TT and SS files equal to the ones that `make test` has just characterised. The main sign-off, `signoff/weft.toml`, and the committed library in `lib/` use two of the corners, as set in `signoff/weft.limits.toml`:

| corner | process | supply | temperature |
|---|---|---|---|
| `tt_025C_1v80` | TT | 1.80 V | 25 C |
| `ss_100C_1v60` | SS | 1.60 V | 100 C |

In Tcl, `::weft::corners::select` picks corners from the table by `ci`, `all` or a comma-separated list of names.
