# Layout benches

## Wire resistance

The figure is the wire resistance between a pin and each transistor terminal on its net, as Magic's resistance extraction gives it. It is the effective resistance through the extracted resistor network alone, with the pin node grounded and the devices and capacitors left out. Contact and diffusion resistance are included only as far as Magic models them. For an output pin the terminals are the drains and sources on its net, and for an input pin they are the gates.

Extract the cell with `signoff extract` and `parasitics = "rc"`, then, from the top of the repository, run:

```
tclsh bench/layout/resistance.tcl NETLIST PORT ?PORT ...?
```

For each port the script prints one row per terminal (device, terminal, model, node and ohm), sorted by device name, and then the least, greatest and mean value for every transistor model on the drains and sources and for all gates together.

The netlist must hold exactly one `.subckt` of the cell, with transistors as `X` cards, wire resistors as `R` cards and capacitors as `C` cards. Resistor values are read as ngspice reads a plain value, with a scale factor (`1k`, `2.5k`, `1Meg`, `500m`) and an optional `r=` or `resistance=`. The script stops with a message and exit status 1, and prints nothing, when the port is not a pin of the cell, when a terminal on the port's net has no resistor path to the pin, or when a line is garbled or of another kind. It also refuses some values that ngspice would take, because their meaning is unclear or they cannot be solved: digits after a scale factor (`1k5`, which ngspice reads as 1k), an expression in braces, instance parameters after the value, and a value that is zero or negative.
