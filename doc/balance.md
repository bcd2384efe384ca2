# Balance

signoff runs the balance bench on both clock buffers at both CI corners, and the kit comparison bench sets them beside the kit's hd clock buffers on energy, area and speed.

A clock buffer must rise and fall alike, so that the clock keeps its duty cycle through a tree. At each point of the buffer's 7 x 7 table, the rise and fall delay must differ by at most 10% of their mean. `bin/weft balance CELL` is the testbench that signoff runs as a command bench, once for each corner, on the netlist that `signoff extract` writes. It simulates the whole table in one ngspice session with the characteriser's deck and measurements, so its delays are those of the Liberty tables. The deck includes the header that signoff writes for the corner, which holds the models, the temperature and the supply, instead of the characteriser's own model lines.

The bench reads the corner from the environment that signoff sets:

| variable | holds |
|---|---|
| `SIGNOFF_HEADER` | models, temperature and supply of the corner |
| `SIGNOFF_NETLIST` | the extracted netlist, with `.subckt CELL A Y VPWR VGND` |
| `SIGNOFF_DIR` | the run's folder, where the deck, its log and the waveforms are written |
| `SIGNOFF_CORNER` | the corner's name |
| `SIGNOFF_VDD` | the supply in V |
| `SIGNOFF_TEMP` | the temperature in C |

The measured delays go to `balance_table.tsv` in the run's folder, one line per point with the columns `slew_ns`, `load_pF`, `rise_ns`, `fall_ns`, `rise_energy_fJ` and `fall_energy_fJ`. The two energies are the internal energy of each output edge, as in the Liberty's power tables, and can be negative at small loads. The figures are then computed from that file alone, with the load bound of operating_pct, and a file that lacks one of the 49 points, holds one twice, holds a slew, load or delay that is not a positive number or an energy that is not a number fails the bench:

| figure | meaning |
|---|---|
| `worst_pct` | the largest `abs(rise - fall) / ((rise + fall) / 2) x 100` over the 49 points |
| `misses` | the number of points above 10% |
| `clock_worst_pct` | the largest of the same over the points whose input slew is at most 0.2823 ns, the range of a built clock tree |
| `operating_pct` | the largest of the same over the points whose input slew is at most 0.2823 ns and whose load is at most four times the energy load (the input of 4 units of the cell's output stage, so loads up to 37.56 fF for CLKBUFX4 and 37.46 fF for CLKBUFX16 as now drawn), where a clock tree runs the cell |

The energy load is that of [Clock buffer sizing](sizing.md#clock-buffer-sizing), computed from the cell's own description and INVX1's input capacitance in the committed TT Liberty, so a cell without a stage description or a missing TT Liberty stops the bench before it simulates. Each point's percentage is rounded to 0.0001 % before it is compared, so the printed figure is the one that is judged, and a point at exactly 10% is not a miss. The bench prints the four figures as `name = value` lines, then one line for each missing point with its slew, load, rise and fall delay and percentage. It writes the same figures, the operating region and the point that sets operating_pct to `build/balance/CELL__CORNER.md`, and `bin/weft balance -report` gathers every such file into `reports/balance.md`.

While you work on a clock buffer, `signoff sim` runs the bench alone at one corner and prints its figures (read `signoff help spec`). A missing variable, an unknown cell, a cell without an arc from A to Y and a netlist without the cell's subcircuit are refused with exit status 1 before anything is written. An ngspice error or a failed measurement ends the bench with exit status 1, names the deck and log, and prints no figures.

## The clock buffers beside the kit's

`signoff run signoff/weft.toml` runs the bench on CLKBUFX4 and CLKBUFX16 through the locked rows `clkbufx4_balance` and `clkbufx16_balance` (worst_pct at most 10) and the project's rows `clkbufx4_balance_clock` and `clkbufx16_balance_clock` (clock_worst_pct at most 10), at both CI corners. The stretch rows `clkbufx4_operating` and `clkbufx16_operating` hold operating_pct to at most 1 at both CI corners. Every sign-off measures and prints them, and neither gates it. The kit's sky130_fd_sc_hd__clkbuf_4 and clkbuf_16 are set beside them by `tclsh bench/char/balance_kit.tcl CELL`, which works out the same figures with the same arithmetic from the kit's own delay tables, at the characteriser's slews and the kit's TT loads (0.5 fF to 0.517 pF for clkbuf_4, and to 1.532 pF for clkbuf_16). At TT those are the kit's own table points, and at SS the kit's tables are interpolated to them. It prints no operating_pct, because weft holds no stage description of a kit cell to take the energy load from.

| cell | corner | worst_pct | misses | clock_worst_pct |
|---|---|---|---|---|
| CLKBUFX4 | tt_025C_1v80 | 6.59 | 0 | 6.59 |
| CLKBUFX4 | ss_100C_1v60 | 9.13 | 0 | 8.84 |
| sky130_fd_sc_hd__clkbuf_4 | tt_025C_1v80 | 44.5 | 35 | 32.4 |
| sky130_fd_sc_hd__clkbuf_4 | ss_100C_1v60 | 22.8 | 13 | 22.8 |
| CLKBUFX16 | tt_025C_1v80 | 5.33 | 0 | 5.23 |
| CLKBUFX16 | ss_100C_1v60 | 8.76 | 0 | 5.15 |
| sky130_fd_sc_hd__clkbuf_16 | tt_025C_1v80 | 61.9 | 42 | 38.8 |
| sky130_fd_sc_hd__clkbuf_16 | ss_100C_1v60 | 31.1 | 41 | 31.1 |

The weft rows come from `signoff run signoff/weft.toml` on the cells that the clock buffer study of 2026-12-21 sized on template 2, and every row is within the 10% limit. The same run gave operating_pct of 2.70% (TT) and 6.28% (SS) for CLKBUFX4 and 3.31% and 4.48% for CLKBUFX16, so both stretch rows are missed. CLKBUFX4's largest operating difference is at SS, 0.01 ns and 19.0 fF, where the rise is 6.5% slower than the fall. CLKBUFX16's is at SS, 0.01 ns and 2.1 fF, with the rise 4.6% slower. The kit's rows from `tclsh bench/char/balance_kit.tcl` and `tclsh bench/char/balance_kit.tcl sky130_fd_sc_hd__clkbuf_16`. The loads of weft's grid run to 0.18 pF a unit of drive (0.72 pF for CLKBUFX4 and 2.88 pF for CLKBUFX16), past the kit's largest, so the two grids share the slews but not the largest loads.

## Targets against the kit's clock buffers

The clock buffers carry three targets of the project's own against the kit's hd clock buffers (sky130_fd_sc_hd__clkbuf_4 for CLKBUFX4 and clkbuf_16 for CLKBUFX16), at TT, 0.1224745 ns and the energy load of [Clock buffer sizing](sizing.md#clock-buffer-sizing):

| target | at most |
|---|---|
| energy per cycle | 1.25 times the kit cell's |
| area | 1.5 times the kit cell's |
| slower of the rise and fall delay | the kit cell's slower edge |

`bin/weft kit CELL` is the command bench that measures them. It simulates the cell's netlist at the table's slew index 3 and the two table loads around the energy load, in one ngspice session with the characteriser's deck, and interpolates linearly in load. The kit cell's figures come from the kit's Liberty of the same corner, interpolated in slew and load, and its area from the Liberty. The area of the weft cell is its width in sites times the site and the row height. The bench prints `load_ff`, `energy_fj`, `kit_energy_fj`, `energy_ratio`, `area_um2`, `kit_area_um2`, `area_ratio`, `rise_ps`, `fall_ps`, `slower_ps`, `kit_slower_ps` and `edge_ratio`, and writes `build/kit/CELL__CORNER.md`. A cell without a kit pair, a missing kit Liberty, cell, pin or table, and a point outside the kit's table are refused with exit status 1 and no figures.

`signoff/weft.toml` runs it as the benches `kit_clkbufx4` and `kit_clkbufx16`, under six `[[spec]]` rows with `stretch = true` and `corners = ["tt_025C_1v80"]` (clkbufx4_energy_kit, clkbufx4_area_kit, clkbufx4_edge_kit and the same for clkbufx16). Every sign-off measures and prints them, and none gates it. `tests/kit.test` holds the bench's delays within 1% of a plain `.meas` deck at the same point, and its energy sums against hand calculations that a doubled edge or a missing C VDD^2 would fail.

On the run of `signoff run signoff/weft.toml` on the cells that the clock buffer study of 2026-12-21 sized, with the energy load 9.39 fF for CLKBUFX4 and 9.36 fF for CLKBUFX16, the bench printed:

| figure | CLKBUFX4 | clkbuf_4 | ratio | CLKBUFX16 | clkbuf_16 | ratio |
|---|---|---|---|---|---|---|
| energy per cycle | 124.34 fJ | 74.73 fJ | 1.66, missed | 257.83 fJ | 197.35 fJ | 1.31, missed |
| area | 23.98 um2 | 7.51 um2 | 3.19, missed | 31.97 um2 | 25.02 um2 | 1.28, met |
| rise delay | 237.54 ps | 159.62 ps | | 286.67 ps | 143.86 ps | |
| fall delay | 240.21 ps | 175.98 ps | | 294.37 ps | 174.34 ps | |
| slower edge | 240.21 ps | 175.98 ps | 1.37, missed | 294.37 ps | 174.34 ps | 1.69, missed |

Five of the six targets are missed, and CLKBUFX16's area is met. On the unit of template 2 each output stage has 0.460 um of N a unit against 0.605 um before, close to the kit's 0.42 um, so CLKBUFX16 takes 20 sites against 25 and draws less energy than the cells drawn from the first template's entries (257.83 fJ against 319.63 fJ at their own energy loads). The balance costs both buffers a slow n1, which keeps the output stage conducting longer and adds delay: CLKBUFX4 carries 6 units of MOS capacitor on n1, and CLKBUFX16 a first stage of one unit against 16, so both are slower than before (the slower edge was 197.22 ps and 207.86 ps). [Clock buffer sizing](sizing.md#clock-buffer-sizing) names the variants that came closer.
