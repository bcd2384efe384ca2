# weft

weft generates SKY130 standard cells on 3.33 um rows. From one parameter set it writes every view of an inverter, a buffer, a clock buffer or a tie cell, and of the tap and filler cells that a row needs: the xschem schematic and symbol, the xschem netlist, the CDL netlist, the Magic layout, the GDS that Magic streams from it, and the LEF abstract. It then characterises the cells on their extracted netlists and writes a Liberty file for each corner and a Verilog model for each cell. `make` builds and `cells/` holds all twelve cells of release one: INVX1, INVX2, INVX4, INVX8, BUFX2, BUFX8, CLKBUFX4, CLKBUFX16, TIEHI, TIELO, TAP and FILLX1.

The cells follow the style of the kit's high-speed library: nine met1 tracks, equal rise and fall, and well and substrate taps inside every cell, as chosen for the OSU library in *Design and Characterization of a Standard Cell Library for the SkyWater 130nm Process* (Ene, 2020), section 2.4.

## Requirements

You need the following on PATH, with `PDK_ROOT` naming the folder that holds `sky130A`:

| tool | used for |
|---|---|
| tclsh 8.6 with tcllib | weft itself and its tests |
| xschem 3.4 | netlisting the schematics |
| Magic 8.3 | painting the layouts and writing GDS and LEF |
| ngspice 45 | characterisation and the delay benches |
| OpenSTA (`sta`) | reading the Liberty files of several corners in one timing session, and timing the fan-out block |
| Icarus Verilog (`iverilog`, `vvp`) | compiling and simulating the Verilog models in the unit tests |
| OpenROAD (`openroad`) and the OpenROAD flow scripts' platforms in `FLOW_HOME` | placing and routing the fan-out block on the sky130hs technology and the sky130hd cells |
| KLayout, and its Python module in `PYTHON_EXE` | streaming the routed block to GDS, the layout study's DRC on each cell alone, the template check and the datasheets' layout pictures |
| Yosys | linking the hd tree against the kit's Liberty in the unit tests |
| Python 3 with matplotlib (`PLOT_PYTHON`, default `/usr/bin/python3`, Debian's `python3-matplotlib`) | the datasheets' delay plots |
| `signoff` | the project's sign-off: DRC, abutment, LVS, extraction, LEF, originality, and the Liberty and Verilog models against fresh ngspice runs |

## Commands

You work with two commands: `bin/weft`, which generates, characterises and compares the cells, and `signoff`, which judges them. The `Makefile` runs both for the usual builds and for the tests.

### Building and testing

Build every drawn cell into `build/cells/`:

```
make
```

Build from source, characterise the two CI corners while the unit tests run beside them, merge their library, check the template, place, route and time the fan-out block, run the sign-off at the CI corners, and run the sign-off of the committed 21-corner Liberty against the cells just built:

```
make test
```

`make datasheets` writes the datasheets from the last sign-off into `doc/datasheets/`, and `make release` cuts a release (see [Releases](doc/releases.rst)). `make lib` characterises the drawn cells at the two CI corners and merges the library into `build/lib/`. `make views` copies the built views into `cells/` and merges the library into `lib/`, where both are committed. The sign-off's `rebuilt` check holds the committed copies equal to a fresh build, so run it after every change to the generator or the tables.

### bin/weft

The generator itself is `bin/weft`:

| command | writes |
|---|---|
| `bin/weft gen inv -drive D` | INVXD, an inverter of D units |
| `bin/weft gen inv -drive D -wn 0.5 -wp 2.0` | the same with other unit widths of the N and P device, in um; each device is split into the fewest equal fingers that fit its band |
| `bin/weft gen inv -drive D -l 0.3` | the same with another gate length, in um; the contact pitch grows to hold it |
| `bin/weft gen buf -drive D` | BUFXD, a two-stage buffer whose output stage has D units; D must have an entry in the sizing table (2 and 8 have) |
| `bin/weft gen clkbuf -drive D` | CLKBUFXD, a clock buffer of two stages whose output stage has D units; D must have an entry in the sizing table (4 and 16 have) |
| `bin/weft gen clkbuf -drive D -stages S` | the same with S stages; S must be even and have an entry under D in the sizing table |
| `bin/weft gen tiehi` | TIEHI, whose output HI is tied to VPWR through a pfet |
| `bin/weft gen tielo` | TIELO, whose output LO is tied to VGND through an nfet |
| `bin/weft gen tap` | TAP, three sites of well and substrate taps |
| `bin/weft gen fill -width N` | FILLXN, N sites of rails, well and implants |
| `bin/weft check CELL ...` | runs the template check on each CELL, then signoff's drawn checks, and prints the items of each CELL |
| `bin/weft check -template CELL ...` | runs the template check alone |
| `bin/weft char CELL ... -corners ci` | extracts each CELL with `signoff extract`, simulates its 7 x 7 tables and writes `build/lib/weft__CORNER.lib` for each corner; `-corners` takes `ci`, `all` or a comma-separated list of corner names, and `-jobs N` (default 2) sets how many corner sessions run at once |
| `bin/weft lib CELL ... -corners ci` | writes `build/cells/CELL/CELL.v` for each CELL, and merges the LEF, the Liberty files of the corners and the Verilog into `lib/` (`-out DIR` for another folder) |
| `bin/weft sheet CELL ... [-out DIR] [-lib DIR]` | writes the datasheet `DIR/CELL.md` of each CELL with its symbol and layout pictures and, for a cell with timing, its delay plot and plot data, and `DIR/README.md`, the index of the named cells (DIR defaults to `build/datasheets`); it reads the CI corners' Liberty and `weft.lef` from the `-lib` folder (default `lib`), each cell's GDS from `build/cells/` and symbol from `cells/`, the kit's hd Liberty of both corners, the sky130hs platform's TT Liberty, and for clock buffers and ties the last sign-off's `build/signoff/weft/spec/values.csv`; `make datasheets` copies the set into `doc/datasheets/` |
| `bin/weft balance CELL` | the balance bench that signoff runs at each corner: simulates the 7 x 7 table of CELL, prints `worst_pct`, `misses`, `clock_worst_pct` and `operating_pct`, and writes `build/balance/CELL__CORNER.md` (`-results DIR` for another folder, as the sizing study uses) |
| `bin/weft balance -report` | gathers every `build/balance/*.md` into `reports/balance.md` |
| `bin/weft tie CELL` | the tie bench that signoff runs at each corner: loads the output of TIEHI or TIELO and prints `level_mv` |
| `bin/weft kit CELL` | the kit comparison bench that signoff runs: simulates CLKBUFX4 or CLKBUFX16 at one point, sets it beside `sky130_fd_sc_hd__clkbuf_4` or `clkbuf_16` from the kit's Liberty of the same corner, prints `load_ff`, `energy_fj`, `kit_energy_fj`, `energy_ratio`, `area_um2`, `kit_area_um2`, `area_ratio`, `rise_ps`, `fall_ps`, `slower_ps`, `kit_slower_ps` and `edge_ratio`, and writes `build/kit/CELL__CORNER.md` |
| `bin/weft block CELL ...` | writes the fan-out tree of the drawn CELLs on weft's, the hd and the hs cells, places, routes and times each, simulates the weft tree again in ngspice, and writes `build/block/skew.md` (`-out DIR` for another folder, `-jobs N` for the OpenROAD threads that the three flows share, default 2) |

Every view lands in `build/cells/CELL/`. A run that fails leaves the old views in place and writes its logs to `build/log/CELL/`. Bad input (an unknown kind or option, a drive that is not a positive integer, a stage count that is odd, below 2, not an integer or without a sizing entry, a buffer drive without a sizing entry, a device or finger narrower than the models' 0.42 um or wider than its band, a gate length (N or P) below the models' 0.15 um or off the 5 nm grid, a stage that gives `l` with both `ln` and `lp`, a contact pitch off the 10 nm grid or too narrow for its gates, a stacked stage of more than one finger a device, a missing `PDK_ROOT` or tool, a kit other than sky130A) is refused with a message and exit status 1, and nothing is written.

`bin/weft check` judges cells that are already built in `build/cells/`. The template check reads each cell's GDS and LEF and reports every nwell, diffusion, tap, nsdm and psdm shape that reaches past the cell boundary, every tap implant island that stands less than 0.38 um from the split or from a cell edge, every rail mcon off the edge or off a site centre line and every site centre line without one, and every signal pin that covers no crossing of an li1 track and a met1 track inside the cell. It ends with `template: CELL pass` or `template: CELL fail (N findings)` for each cell. You need `PYTHON_EXE` to name a Python that has the klayout module. The command exits with status 1 when any named cell fails, and refuses a cell that is not in `signoff/weft.toml` or has no GDS or LEF. `make template` runs the template check on every drawn cell, and `make test` runs it between the build and the sign-off.

### signoff

`signoff` is the project's sign-off command. The project needs it on PATH, because `bin/weft check` and `bin/weft char` call it and `make test` ends with it. `signoff` judges everything that weft builds. Its last line is the verdict, and a cell is signed off only where that line reads `SIGNOFF PASS`. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`, the list of what is not met yet.

The project runs it on these configurations:

| command | judges |
|---|---|
| `signoff run signoff/weft.toml` | the built cells at the two CI corners, with the balance, tie and kit benches, the two faults and the routed fan-out block (`make signoff`) |
| `signoff run signoff/corners.toml` | the committed Liberty of all 21 corners in `lib/corners/`, against the cells just built (`make signoff-corners`) |
| `signoff run signoff/cts.toml --only routed` | the routed blocks of the clock tree study |

`signoff sim` runs benches of a configuration alone and prints their figures, for example `signoff sim signoff/weft.toml tie_tiehi tie_tielo` (read `signoff help spec`). `bin/weft char` and the benches simulate the netlist that `signoff extract` writes from each cell's layout.

## Cells

Release one holds twelve cells. Every cell is 3.33 um high, and its width is a whole number of 0.48 um `weft9t` sites, which the table gives from `lib/weft.lef`. The inverters and buffers have the input A and the output Y, and every cell has the power pins VPWR and VGND.

| cell | function | sites | rise / fall delay and energy per cycle at TT, 0.1225 ns, 10 fF |
|---|---|---|---|
| INVX1 | inverter of 1 unit, Y = !A | 4 | 110.05 / 110.18 ps, 38.32 fJ |
| INVX2 | inverter of 2 units, Y = !A | 5 | 78.49 / 78.17 ps, 40.81 fJ |
| INVX4 | inverter of 4 units, Y = !A | 7 | 61.18 / 61.44 ps, 48.64 fJ |
| INVX8 | inverter of 8 units, Y = !A | 11 | 54.67 / 56.40 ps, 64.95 fJ |
| BUFX2 | buffer of two stages, output stage of 2 units, Y = A | 7 | 134.81 / 132.80 ps, 59.14 fJ |
| BUFX8 | buffer of two stages, output stage of 8 units, Y = A | 13 | 107.39 / 118.00 ps, 115.34 fJ |
| CLKBUFX4 | clock buffer of two stages, output stage of 4 units, Y = A | 15 | 239.34 / 241.95 ps, 126.33 fJ |
| CLKBUFX16 | clock buffer of two stages, output stage of 16 units, Y = A | 20 | 287.40 / 295.04 ps, 259.44 fJ |
| TIEHI | tie cell, HI = 1 | 4 | no timing |
| TIELO | tie cell, LO = 0 | 4 | no timing |
| TAP | well and substrate taps | 3 | no timing |
| FILLX1 | filler of one site | 1 | no timing |

The figures come from the [datasheet index](doc/datasheets/README.md), which interpolates the TT Liberty at 10 fF. TAP and FILLX1 are marked `dont_use` in the Liberty. FILLX1 is legal only between other cells, as [Template](doc/template.md) explains.

## Using the cells in a flow

weft's cells are placed beside the kit's sky130_fd_sc_hs cells, on the sky130hs platform of OpenROAD-flow-scripts. [Using weft cells in a flow](doc/flow.rst) gives the configuration of the clock tree study as a working example and explains each of its settings. A flow takes these files:

| file | contents |
|---|---|
| `lib/weft.lef` | the abstract of every cell and the `weft9t` site |
| `lib/weft__*.lib` | the Liberty at the two CI corners, `tt_025C_1v80` and `ss_100C_1v60` |
| `lib/corners/` | the Liberty at all 21 corners |
| `lib/weft.v` | the Verilog models |
| `build/cells/CELL/CELL.gds` | the GDS of each cell, which `make all` writes and the final merge needs |

The GDS is not committed, so run `make all` in your weft checkout before the flow reads it. Keep weft cells out of the lowest and highest row of the core, as the flow page describes.

## Datasheets

Each cell has a datasheet in `doc/datasheets/CELL.md` (for example [INVX1](doc/datasheets/INVX1.md)), and [doc/datasheets/README.md](doc/datasheets/README.md) is their index. `bin/weft sheet` writes them after a sign-off, and `make test` writes them again and holds the committed set equal to the fresh one in `signoff run signoff/corners.toml`. The pictures are SVG. The layout and symbol pictures come from `src/picture.py` with KLayout's Python (`PYTHON_EXE`), and the delay plot from `src/plot.py` with matplotlib (`PLOT_PYTHON`, default `/usr/bin/python3`). The plot's bytes follow the matplotlib version, so the committed plots equal a fresh build on the machine image that CI uses.

## Design notes

These pages record how the cells were designed and sized, and the studies behind them:

- [Template](doc/template.md) gives the rule table of the row template, the cell edge that meets the hs cells, the taps, the one-site filler and the layout study that set the unit inverter.
- [Sizing](doc/sizing.md) covers adding an inverter drive, how the sizing table draws buffers and clock buffers, and the clock buffer and buffer sizing studies with their runs.
- [Tie cells](doc/ties.md) describes TIEHI and TIELO, their levels under load and the tie bench.
- [Characterisation and the library](doc/characterisation.md) gives the characteriser's tables and deck, the Liberty files and Verilog models, and the 21 corners.
- [Balance](doc/balance.md) describes the balance bench and sets the clock buffers beside the kit's, with the targets against the kit's clock buffers.
- [Fan-out block](doc/block.md) covers the placed and routed tree on weft's, the hd and the hs cells, its timing, the second simulation and its figures.
- [Clock tree study](doc/cts.md) reports clock tree synthesis with weft's clock buffers in an hs register bank.
- [Design review](doc/design_review.rst) lists the cases in which the design could fail, the change made for each and the test or run that covers it.
- [Roadmap](doc/roadmap.rst) lists the work after release one.

## Continuous integration

`.ci/run` installs the Debian packages that it uses, checks that every EDA tool is on PATH and that `FLOW_HOME` holds the sky130hs and sky130hd platforms, and runs `make test` with an empty HOME. Each stage of `make test` prints its time. CI characterises the two CI corners only, TT 1.80 V 25 C and SS 1.60 V 100 C, each in one ngspice session with the models loaded once, and the unit tests run on one core beside the two sessions. The 21 corners' Liberty is not characterised in CI. `signoff run signoff/corners.toml` judges the committed files in `lib/corners/` against the cells that CI has just rebuilt, so `make corners` must be run, and its files committed, after every change to a cell or to the characterisation.

Both runs below are `bash .ci/run` on clean clones of the commit that added the datasheets and `make release` (cd5fbff), one on an 8-core machine with nothing else running, and one under `taskset -c 0,1` on the same machine while other work (two characterisation benches and a characterisation study) ran on the other six cores:

| stage | 8 cores | 2 cores |
|---|---|---|
| install the Debian packages | 6 s | 5 s |
| generate the drawn cells, with `make -j` | 2 s | 6 s |
| characterise TT and SS, one session each | 413 s | 879 s |
| the unit tests (1480 cases) on one core, beside the characterisation | within the 413 s | 920 s, 41 s past it |
| merge the library of the CI corners | 1 s | 0 s |
| template check | 4 s | 4 s |
| `weft block`: place, route and time the weft, hd and hs trees, and the second simulation | 48 s | 53 s |
| `signoff run signoff/weft.toml`, with the balance, tie and kit benches, the two faults and the routed block | 212 s | 384 s |
| `weft sheet`: the twelve datasheets | 42 s | 44 s |
| `signoff run signoff/corners.toml` on the committed Liberty, with the routed block, the INVX4 fault and the datasheets | 91 s | 305 s |
| whole run | 13 min 39 s | 28 min 41 s |

On 8 cores the characterisation stage is the two sessions' 49 transients (219 s each), then a second session for the points whose outputs had not settled (10 at TT and 12 at SS, 99 s and 116 s), and a third for 3 and 5 points that needed four times the settling time. On 2 cores the first sessions took 420 s and 496 s, as the unit tests shared the two cores with them. The run before, on 3fadb62, took 13 min 29 s on 8 cores and 23 min 12 s on 2 cores with nothing else running.

Earlier runs took longer on 2 cores when other work shared the machine: 20 min 55 s on 0f6bc6c with six other cores busy, and 27 min 23 s on fad5e12 with nothing else running. On the commit before template 2 (3afe4bd) the pair took 12 min 28 s on 8 cores and 26 min 47 s on 2 cores. The characterisation sessions of one deck took between 242 s and 328 s on 8 cores in two runs of the first template's cells, so a stage's time can move by a third from run to run.

The 21-corner characterisation of `make corners` runs as many sessions at once as `JOBS` allows. The files now in `lib/corners/` come from `make corners JOBS=8` on 2026-12-21 after the characterisation's windows were fitted to the load, which took 7 min 22 s of wall time and 51 min 59 s of processor time on 8 cores with other jobs beside it ([Characterisation](doc/characterisation.md#windows-and-time-steps)). Before that change, `make corners JOBS=7` took 26 min 21 s of wall time, and `JOBS=6` with the CI-corner characterisation, the block and a sign-off beside it 31 min 15 s.

## Layout of the repository

| folder | contents |
|---|---|
| `bin/` | the `weft` command |
| `src/` | the Tcl package: command line, cell descriptions, schematic, layout, view writer, characteriser, balance and tie benches, Liberty writer and reader, Verilog models, LEF merge |
| `tech/` | the rule table, the sizing table, the site LEF, the corner table and the script that cuts it |
| `cells/CELL/` | committed views, the Verilog model among them |
| `lib/` | the committed library: `weft.lef`, `weft.v` and `weft__CORNER.lib` at the CI corners, and in `lib/corners/` the Liberty of all 21 corners from `make corners` |
| `block/` | the fan-out block's flow, its stream script, its constraints and its OpenSTA script |
| `bench/` | the sizing bench, the delay benches on extracted netlists, the layout study, the characterisation benchmark, the Liberty comparison with the kit, the fan-out tree in SPICE and the clock tree study |
| `reports/` | short generated reports, such as the layout study and the balance list |
| `doc/` | the design notes, the design review table, the roadmap, the page on using weft cells in a flow, and in `doc/datasheets/` the datasheets |
| `signoff/` | the sign-off configurations, their locked limits, and the pending list |
| `tests/` | tcltest unit tests, run by `tclsh tests/all.tcl` |
