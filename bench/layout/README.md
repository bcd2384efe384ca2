# Layout benches

## Template layout study

`bench/layout/study.tcl` studies the template as `tech/template.tcl` gives it, whose edge meets the kit's sky130_fd_sc_hs cells. It sweeps the unit inverter's P/N ratio with the P finger at its whole band, extracts every variant with `signoff extract` and resistance, and runs the fanout-of-4 deck of `bench/delay/` on it. The unit is taken where rise and fall delay cross. The script then draws INVX1, INVX4, INVX16, TAP and FILLX1, judges them with `signoff run` (drc, lvs and abutment, with their own TAP and with twelve hs cells named in `library.abuts`) and with Magic's full DRC and the kit's KLayout deck on each cell alone, and counts the area for each micrometre of N width. It also measures INVX1 and INVX4 at one delay table point with C and RC extraction, the wire resistance of INVX4, and inverters whose N and P devices split into different finger counts.

From the top of the repository, run:

```
tclsh bench/layout/study.tcl
```

It takes about two minutes and writes `reports/layout.md`. With `-write` it also puts the unit into `tech/sizing.tcl`. The template's rules follow from the hs edge in `tech/template.tcl` and are not written by the study. After a new unit, run `make views` and `make test`, because every committed view changes. The arithmetic of the area figures is in `placement.tcl`, and `tests/placement.test` covers it.

## Wire resistance

The figure is the wire resistance between a pin and each transistor terminal on its net, as Magic's resistance extraction gives it. It is the effective resistance through the extracted resistor network alone, with the pin node grounded and the devices and capacitors left out. Contact and diffusion resistance are included only as far as Magic models them. For an output pin the terminals are the drains and sources on its net, and for an input pin they are the gates.

Extract the cell with `signoff extract` and `parasitics = "rc"`, then, from the top of the repository, run:

```
tclsh bench/layout/resistance.tcl NETLIST PORT ?PORT ...?
```

For each port the script prints one row per terminal (device, terminal, model, node and ohm), sorted by device name, and then the least, greatest and mean value for every transistor model on the drains and sources and for all gates together.

The netlist must hold exactly one `.subckt` of the cell, with transistors as `X` cards, wire resistors as `R` cards and capacitors as `C` cards. Resistor values are read as ngspice reads a plain value, with a scale factor (`1k`, `2.5k`, `1Meg`, `500m`) and an optional `r=` or `resistance=`. The script stops with a message and exit status 1, and prints nothing, when the port is not a pin of the cell, when a terminal on the port's net has no resistor path to the pin, or when a line is garbled or of another kind. It also refuses some values that ngspice would take, because their meaning is unclear or they cannot be solved: digits after a scale factor (`1k5`, which ngspice reads as 1k), an expression in braces, instance parameters after the value, and a value that is zero or negative.
