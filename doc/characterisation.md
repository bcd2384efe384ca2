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

Each point runs the input up, then down. After each input ramp the output gets 0.4 ns plus up to 6 ns, in proportion to the load's place in the table, to settle within 2% of VDD of its rail. The wait from the end of the first input ramp to the start of the second must also be at least four times the time from the end of the first ramp to the output's midpoint, because a clock buffer's inner node settles long after its output. At ss_100C_1v60, 0.01 ns and 0.5 fF, CLKBUFX4's output once crossed 0.18 ns after the ramp and the second ramp came 0.4 ns after it, and its fall delay came out 6.6% short of a run with three times the window. With this rule, CLKBUFX4's and INVX1's delays at both CI corners lie within 0.2%, and their transitions within 0.3%, of that longer run. Points whose outputs are still between the rails at the end of an edge, still at the rail they started from (a cell slower than the window, as some of the clock buffer study's candidates were), or whose second edge came too soon, run again, in a session of their own, with twice that time, at most three times, because at slow corners such as `ss_n40C_1v28` some outputs need longer. The points that settled keep their first measurement. The measured input slew must be the table's within 1%, or the run stops. The time step is a twentieth of the input ramp, between 1 ps and 10 ps, with the integration settings of signoff's own decks (`klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15`). A unit test compares one INVX1 point with a run at a fixed 1 ps step.

A run that cannot finish writes no Liberty file and removes the one of each corner that it was asked for. That happens for an unknown corner or cell, a cell with no generated views or no extracted netlist, an ngspice error and a failed measurement. The message names the session's deck and log.

`bench/char/session.tcl` runs `weft char` on the drawn cells and prints each corner session's transients and times. `bench/char/compare.tcl` sets each inverter, buffer, clock buffer and tie cell beside the nearest cells of the kit's hd library, at TT or SS, on area, pin capacitance, delays, transitions, energy per cycle and leakage, at one table point (0.1223 ns and 10 fF unless `-slew` and `-load` say otherwise). At 0.1223 ns and 16 fF at TT, CLKBUFX4 has a rise delay of 216.9 ps and a fall delay of 224.6 ps, against 176.0 ps and 189.7 ps for sky130_fd_sc_hd__clkbuf_4 (`tclsh bench/char/compare.tcl lib/weft__tt_025C_1v80.lib -load 16`).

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
