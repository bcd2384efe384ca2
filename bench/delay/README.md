# Delay bench

The delay bench simulates one inverting cell from its netlist, normally the netlist that `signoff extract` writes from the layout. Any subcircuit with the ports `A Y VPWR VGND`, in that order, can be measured, so the bench keeps working while the cells change.

There are two decks. The point deck is one point of a delay table. The cell is driven from an ideal ramp whose 20% to 80% time is the given slew, so the full swing takes slew / 0.6, and Y is loaded with a capacitor. The input rises once and falls once. The fanout-of-4 deck measures a unit inverter as the sizing bench does. A shaping stage drives the stage under test, which drives four loads, each loaded by four more. Every stage is an instance of the same netlist, and the shaping stage is driven with the sizing bench's 50 ps edges (30 ps from 20% to 80%). As in the sizing bench, the shaping stage drives only the stage under test, so the two benches give the same figures for the same devices.

Both decks load the corner's models by writing out their section of the kit's `sky130.lib.spice` as `.param` cards and `.include` lines with whole paths, because `.lib` takes about 9 s to parse. They use the integration settings of signoff's own decks (`klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15`) and run on one thread.

| corner | process | supply | temperature |
|---|---|---|---|
| `tt` (default) | TT | 1.80 V | 25 C |
| `ss` | SS | 1.60 V | 100 C |

The fanout-of-4 deck always runs at TT.

## Running the bench

First extract the cell. From the top of the repository, run:

```
make all
tclsh bench/delay/extract.tcl INVX4 rc build/bench/delay/nets/INVX4_rc.spice
```

The second argument is `c` for capacitances only or `rc` for wire resistors as well. The script writes a one-cell configuration under `build/bench/delay/`, runs `signoff extract` and copies `build/extracted/CELL.spice` to the file you name. Note that signoff writes every extraction of a cell to the same file, so a C and an RC extraction of one cell must each be copied away before the next is made.

Then run a deck on the netlist:

```
tclsh bench/delay/run.tcl point -cell INVX4 -netlist build/bench/delay/nets/INVX4_rc.spice -slew 0.1223 -load 10
tclsh bench/delay/run.tcl fo4 -cell INVX1 -netlist build/bench/delay/nets/INVX1_rc.spice
```

| option | meaning |
|---|---|
| `-cell CELL` | name of the subcircuit |
| `-netlist PATH` | file that contains `.subckt CELL A Y VPWR VGND` |
| `-slew NS` | input slew, 20% to 80%, in ns (point only) |
| `-load FF` | capacitor on Y, in fF (point only) |
| `-corner tt\|ss` | corner (point only) |
| `-fixed` | run at a fixed 1 ps step instead of the default step |

ngspice runs with `ngspice -b` in a folder of its own, `build/bench/delay/point_CELL_CORNER/` or `build/bench/delay/fo4_CELL/` (with `_fixed` added for `-fixed`), which keeps the deck and its log.

## Figures

The bench prints one line, for example `INVX4 tf_ps = 59.12 tr_ps = 59.70 slew_rise_ps = 122.30 slew_fall_ps = 122.30`. All thresholds are fractions of the corner's supply.

| figure | meaning |
|---|---|
| `tf_ps` | A rising to Y falling, 50% to 50% |
| `tr_ps` | A falling to Y rising, 50% to 50% |
| `slew_rise_ps` | 20% to 80% time of the rising input, measured (point only) |
| `slew_fall_ps` | 20% to 80% time of the falling input, measured (point only) |

In the fanout-of-4 deck, A is the input of the stage under test, so its edges are those of the shaping stage. The measured input slews are a check of the source, and they should equal the asked slew.

## Time step and window

By default the largest time step equals the print step, which is a twentieth of the input ramp, kept between 1 ps and 10 ps. With `-fixed` both are 1 ps. The difference between the two is a measure of the default step's error. The tests hold it within 1 ps for INVX4 with RC at 0.1223 ns and 10 fF, and for INVX1 with RC at fanout 4.

The first input edge starts at 0.1 ns. Each edge is followed by a settling time before the next edge or the end of the run. The settling time is 4 ns in the point deck and 2 ns in the fanout-of-4 deck. Y is sampled at the end of each settling time and must be within 2% of the supply of its rail. A point whose load is too large to settle in that time is refused, because the next edge would start from a wrong level.

## Failures

The bench stops with exit status 1 and a message that names the deck and the log when:

- ngspice exits with an error or prints an error line,
- a measurement fails, for example because Y never crosses 50% within the run,
- a result line is missing, garbled or printed twice,
- a delay or a slew is zero or negative,
- Y has not settled within the settling time.

Bad input (an unknown mode or option, a missing or unreadable netlist, a netlist without the `.subckt CELL A Y VPWR VGND` line, a slew or load that is not a positive number, an unknown corner) is refused before anything is written. `extract.tcl` fails when `signoff` is not on PATH, when the cell's views are missing from `build/cells/`, or when the extraction fails or does not contain the subcircuit.

The deck builders, the parser and the runner live in `delay.tcl`, and `tests/delay.test` holds their tests.
