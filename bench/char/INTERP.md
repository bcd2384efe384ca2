# Interpolation bench

A timing tool reads a Liberty table at any slew and load, and between the grid points it interpolates bilinearly. signoff's `arcs` check simulates the grid points only. The interpolation bench measures the tables between them. It simulates each cell at the midpoint of every interval of its table's indices, 6 x 6 = 36 points in a 7 x 7 table, and compares `cell_rise`, `cell_fall`, `rise_transition` and `fall_transition` there with the table interpolated at the same point. The error at a point is

    |Liberty - simulation| / simulation x 100

and the bench reports the worst error of each table and of each cell, with the point where it occurs.

## Running the bench

From the top of the repository, run:

```
tclsh bench/char/interp.tcl
tclsh bench/char/interp.tcl -corner ss_100C_1v60
tclsh bench/char/interp.tcl -cells INVX1,BUFX2 -liberty build/lib/weft__tt_025C_1v80.lib -out /tmp/interp
```

| argument | meaning | default |
|---|---|---|
| `-corner NAME` | one corner of the corner table | `tt_025C_1v80` |
| `-cells LIST` | cells with timing, separated by commas or spaces | INVX1, INVX2, INVX4, INVX8, BUFX2, BUFX8, CLKBUFX4 and CLKBUFX16 |
| `-liberty FILE` | the Liberty file whose tables are measured | `lib/weft__CORNER.lib` |
| `-out DIR` | folder of the record and the session | `build/bench/interp` |

The Liberty file must hold the library `weft__CORNER` of the corner asked for. The cells must have been built into `build/cells/`, because the bench extracts them.

Run one bench at a time in a tree. Two runs extract into the same folder of signoff's, and signoff refuses the second one (`another run is using build/signoff/weft.extract.INVX1`). To run the two CI corners side by side, run each in its own copy of the tree.

## Simulation

The cells are simulated as `weft char` simulates them. The bench extracts them with `signoff extract`, and it runs every cell of the corner in one ngspice session on one thread, with the corner's models loaded once. The deck is written by the characteriser's own deck procedure and the waveforms are measured by its own measurement, so the thresholds (50% for delays, 20% to 80% for transitions), the input ramps, the time step and the integration settings are those of [Characterisation and the library](../../doc/characterisation.md), section Characterisation. The characteriser looks each point up by index in its slews and loads, so the bench puts the midpoints in their place while it writes and measures the session, and restores them afterwards.

Points whose outputs have not settled run again with twice the settling time, at most three times, as in `weft char`. A point at a load midpoint gets the settling time of the grid load below it.

### Midpoints

The bench takes the arithmetic midpoint of each interval, (s_i + s_i+1) / 2 for slews and (c_j + c_j+1) / 2 for loads. The indices are spaced in equal ratios, 2.3 between slews and 2.7 (INVX1) to 4.2 (CLKBUFX16) between loads, but the interpolation is linear in the index values, not in their logarithms. For a curve of constant curvature the chord's error is greatest at the arithmetic midpoint. For a curve like the logarithm or the square root of the index, the greatest error lies between the geometric and the arithmetic midpoint. Computed for the logarithm, the square root and the square of the index at ratios of 2.3, 2.7, 3.0 and 4.2, the chord's error at the arithmetic midpoint is at least 95% of its greatest, and at the geometric midpoint as little as 88% (the square at 4.2). The midpoints stay arithmetic for every run, so that runs can be compared.

## Output

The bench prints its progress, then one line for each cell, for example `INVX1.worst_pct = 5.2083`, then a table with five rows for each cell: the worst error of each of the four tables and the worst of all. Each row gives the slew and load of the point, their intervals and the Liberty's and the simulation's value. Intervals are numbered from 0 for the interval between the first and second index entry, so slew interval 5 runs from 0.6507428 to 1.5 ns.

It writes three things into `DIR`:

| file | contents |
|---|---|
| `CORNER.md` | the record: the command, its start and run time, the Liberty file, the transients of each pass, the table, and for each cell a grid of the worst error of the four tables at each midpoint |
| `CORNER.csv` | one row for each cell, table and midpoint, with the slew in ns, the load in pF, the Liberty's and the simulation's value in ns and the error in percent |
| `CORNER/settle_N/` | the deck, log and waveforms of each pass, N being the multiple of the settling time |

## Failures

The bench stops with a message on stderr and exit status 1 when:

- an option is unknown, given twice or without a value,
- `-corner` names no corner of the corner table, or names a selection such as `ci` or `all`,
- `-cells` names a cell that weft does not know, a cell without a timing arc, a cell twice or no cell,
- the Liberty file is missing, garbled or of another corner, or lacks a named cell or one of the four tables of the arc from A to Y,
- the four tables of a cell have different indices, or cells have different slews or numbers of loads, or two cells of one drive have different loads, because one session takes one set of points,
- a cell has no LEF in `build/cells/`, `ngspice` or `signoff` is not on PATH, or the kit's models cannot be read,
- the extraction, ngspice or the measurement fails, or points still do not settle after the last rerun,
- a simulated value is not a positive number.

Bad input is refused before anything is written. A run that fails writes no record and removes the record of an earlier run of the same corner, and its session folder stays for you to inspect.

`tests/interp.test` holds the tests of the bench. They check the midpoints of a small index and of INVX1's tables against hand lists, the error against a hand calculation, the worst of unequal errors with the worst first and last, and the interpolation of a 2 x 2 table at its centre. They also hold the bench to its refusals of bad options, corners and cells, of a missing, garbled or other corner's Liberty, of a missing cell or table, of tables that one session cannot take, and of a PATH without ngspice, on small Liberty files in `tests/cases/interp/` and copies of them changed in the test. The failures of the extraction, of ngspice and of the measurement during a run are not tested. One test simulates INVX1 at one midpoint (1.0753714 ns and 0.916792 fF) through the bench and in a plain ngspice deck with `.meas`, on the extracted netlist in the same folder, and holds the delays within 1% and the transitions within 2%. In a run of the tests on 2026-12-21 the two agreed within 0.05% in delay and 0.3% in transition, while the rise and fall delays there differ by 3.3% and the transitions by 13%.

## Release one at TT and SS

The figures below come from two runs started at 08:58 and 08:59 UTC on 2026-12-21:

```
tclsh bench/char/interp.tcl -corner ss_100C_1v60
tclsh bench/char/interp.tcl
```

Each ran in its own copy of the working tree at commit 33ad11c with the bench added, with the drawn cells copied from `build/cells/` and the committed Liberty in `lib/`. The extracted netlists equalled those in `build/extracted/`. Both runs were pinned to the same two cores (`taskset -c 6,7`) of an 8-processor machine (Intel Xeon at 2.00 GHz, 24 GB), while characterisation sessions, a timing bench and unit tests of other work ran on the machine beside them, with a load average of 6.5 to 7.9.

| corner | first pass | second pass (x2) | third pass (x4) | whole run |
|---|---|---|---|---|
| `tt_025C_1v80` | 36 transients, 170.4 s | 4 transients, 12.5 s | 2 transients, 11.7 s | 239 s |
| `ss_100C_1v60` | 36 transients, 171.7 s | 9 transients, 70.8 s | 4 transients, 18.3 s | 308 s |

The whole run includes the extraction, about 12 s. A second run of TT started at 09:07 UTC, with the bench as it now stands and no other run of the bench beside it, wrote the same `tt_025C_1v80.csv` byte for byte in 195 s (first pass 137.3 s).

Worst error of each cell over its four tables, with the table and the intervals where it occurs:

| cell | TT worst (%) | table | slew interval | load interval | SS worst (%) | table | slew interval | load interval |
|---|---|---|---|---|---|---|---|---|
| INVX1 | 5.21 | `cell_rise` | 5 | 4 | 5.94 | `cell_rise` | 5 | 3 |
| INVX2 | 6.05 | `cell_rise` | 5 | 4 | 6.89 | `cell_rise` | 5 | 3 |
| INVX4 | 6.76 | `cell_rise` | 5 | 4 | 7.55 | `cell_rise` | 5 | 3 |
| INVX8 | 7.37 | `cell_rise` | 5 | 4 | 7.83 | `cell_rise` | 5 | 4 |
| BUFX2 | 3.06 | `fall_transition` | 2 | 0 | 2.96 | `cell_fall` | 5 | 2 |
| BUFX8 | 3.59 | `fall_transition` | 2 | 0 | 3.08 | `cell_fall` | 5 | 2 |
| CLKBUFX4 | 3.25 | `rise_transition` | 5 | 2 | 4.54 | `fall_transition` | 4 | 0 |
| CLKBUFX16 | 5.74 | `rise_transition` | 4 | 0 | 2.55 | `cell_fall` | 5 | 3 |

No cell comes within 2% at either corner. Of the 36 midpoints, between 5 (CLKBUFX16 at SS) and 25 (INVX4 at TT) have an error above 2% in at least one table. At the worst `cell_rise` and `cell_fall` point of every cell and corner the simulation is slower than the table, so the tables are optimistic there. INVX2 at TT reads 5.75% in `cell_rise` (13.1 ps) at 0.4665 ns and 26.8 fF, near the point where issue 27 found 5.3% (0.473 ns and 28.75 fF).

As a control, the bench's procedures were run from a script at six grid points of INVX1 and INVX8 at TT (slew and load indices 5 and 4, 6 and 4, 5 and 5, 6 and 5, 4 and 3, 5 and 3), with the Liberty's own indices in place of the midpoints. There the simulation matched the committed tables within 0.26%, so at those points the bench and the characterisation agree, and the errors above are the interpolation's.

### Where the errors fall

The worst error of any cell and table in each interval:

| interval | 0 | 1 | 2 | 3 | 4 | 5 |
|---|---|---|---|---|---|---|
| slew, delays at TT (%) | 1.71 | 3.09 | 4.38 | 5.65 | 6.25 | 7.37 |
| slew, delays at SS (%) | 1.86 | 3.11 | 3.90 | 5.34 | 7.07 | 7.83 |
| slew, transitions at TT (%) | 5.84 | 4.64 | 4.07 | 3.86 | 5.74 | 4.74 |
| slew, transitions at SS (%) | 1.78 | 6.64 | 4.46 | 4.46 | 4.62 | 5.38 |
| load, all tables at TT (%) | 5.84 | 5.46 | 4.93 | 6.25 | 7.37 | 4.54 |
| load, all tables at SS (%) | 6.64 | 5.96 | 6.77 | 7.70 | 7.83 | 4.47 |

The delay errors grow with the input slew. In the inverters' grids no error passes 0.9% where a fast input drives a heavy load, at the points whose slew interval lies two or more below their load interval. At the points whose slew interval is at least their load interval, where the input is slow for its load, 161 of 168 at the two corners have an error above 2%. The greatest lie at the slowest slews near the diagonal, in slew interval 5 and load intervals 3 and 4. In the first slew interval no delay error passes 1.9%, and in the last load interval no error of any table passes 1.7% below slew interval 5. The largest transition errors lie at the smallest loads, in load interval 0, for the worst of each corner and for 10 of the 16 worst transition points of the cells. The inverters are the worst cells. The buffers and clock buffers stay within 4.6%, except CLKBUFX16's `rise_transition` at TT.

These runs suggest the following for the study of the index values:

- Every slew interval holds errors above 2%. In interval 0 these are transitions at the smallest loads, and in intervals 1 to 5 delays as well, which reach 5.3% to 7.8% in intervals 3 to 5 (0.1224745 to 1.5 ns). The slews need more points, most of all above 0.12 ns.
- Every load interval holds errors above 2%, the last one only at slew interval 5 (4.5%). The loads need more points up to the sixth index entry (67.5 fF for INVX1, 382 fF for INVX8), most of all in load intervals 3 and 4 for the delays and in load interval 0 for the transitions.
- The last load interval and, for the delays, the first slew interval need the fewest added points.

A chord's error at constant curvature shrinks with the square of the interval's width. Splitting an interval of ratio r at its geometric midpoint divides that error by about (sqrt(r) + 1)^2, which is 6.3 for the slews' 2.3 and 7 to 9 for the loads. With both indices split once, 13 x 13, the worst 7.8% might therefore fall near 1.3%, but no run has measured this. The bench samples each interval only at its centre in both indices at once, so it does not separate the slew's share of an error from the load's. Runs at the slew midpoints on grid loads, and at the load midpoints on grid slews, would show which index needs the points.
