# Layout benches

## Tap placement study

`bench/layout/study.tcl` compares two placements of the in-cell well and substrate taps: strips along both rails, and a column at one side of the cell. For each placement it sweeps the unit inverter's P/N ratio, extracts every variant with `signoff extract` and resistance, and runs the fanout-of-4 deck of `bench/delay/` on it. The unit of each placement is taken where rise and fall delay cross. The script then draws INVX1, INVX4, INVX16, TAP and FILLX1 of each placement, judges them with `signoff run` (drc, lvs and abutment, with the placement's own TAP) and with Magic's full DRC and the kit's KLayout deck on each cell alone, and counts the area for each micrometre of N width. The placement that needs the least area at most of the three drives is chosen. For the chosen placement it also measures INVX1 and INVX4 at one delay table point with C and RC extraction, the wire resistance of INVX4, a variant with two contacts on each N drain, and inverters whose N and P devices split into different finger counts.

From the top of the repository, run:

```
tclsh bench/layout/study.tcl
```

It takes about three minutes and writes `reports/layout.md`. With `-write` it also puts the chosen placement's bands into `tech/template.tcl` and the unit into `tech/sizing.tcl`. After that, run `make views` and `make test`, because every committed view changes. The arithmetic of the choice is in `placement.tcl`, and `tests/placement.test` covers it.

## Wire resistance

The figure is the wire resistance between a pin and each transistor terminal on its net, as Magic's resistance extraction gives it. It is the effective resistance through the extracted resistor network alone, with the pin node grounded and the devices and capacitors left out. Contact and diffusion resistance are included only as far as Magic models them. For an output pin the terminals are the drains and sources on its net, and for an input pin they are the gates.

Extract the cell with `signoff extract` and `parasitics = "rc"`, then, from the top of the repository, run:

```
tclsh bench/layout/resistance.tcl NETLIST PORT ?PORT ...?
```

For each port the script prints one row per terminal (device, terminal, model, node and ohm), sorted by device name, and then the least, greatest and mean value for every transistor model on the drains and sources and for all gates together.

The netlist must hold exactly one `.subckt` of the cell, with transistors as `X` cards, wire resistors as `R` cards and capacitors as `C` cards. Resistor values are read as ngspice reads a plain value, with a scale factor (`1k`, `2.5k`, `1Meg`, `500m`) and an optional `r=` or `resistance=`. The script stops with a message and exit status 1, and prints nothing, when the port is not a pin of the cell, when a terminal on the port's net has no resistor path to the pin, or when a line is garbled or of another kind. It also refuses some values that ngspice would take, because their meaning is unclear or they cannot be solved: digits after a scale factor (`1k5`, which ngspice reads as 1k), an expression in braces, instance parameters after the value, and a value that is zero or negative.
