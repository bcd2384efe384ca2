# Fan-out tree in SPICE

The fan-out block is simulated a second time, in ngspice, to check OpenSTA's clock arrivals on the routed tree. The tree is rebuilt from the plan of `::weft::block::plan`, each instance as the netlist that `signoff extract` writes from its layout, and each net with the parasitics that OpenRCX wrote into the block's SPEF. The run measures when each CLK edge reaches the input of every leaf. The code is `src/path.tcl` (namespace `::weft::path`), and `bench/path/run.tcl` runs it on a routed block at the CI corners.

## The circuit

| part | model |
|---|---|
| instances | every instance of the plan as its extracted subcircuit, `build/extracted/CELL.spice` by default (tie cells carry no clock and are left out) |
| nets, `lumped` (default) | one grounded capacitor on each net, the D_NET's total |
| nets, `network` | the D_NET's resistors and capacitors, with every coupling capacitor grounded on the net's own side |
| output ports | 0.002 pF each |
| CLK | an ideal straight ramp whose 20% to 80% time is 0.1224745 ns (full swing 0.2041 ns), rising at 0.1 ns and falling 4 ns after the end of the rise |
| supply | ideal VPWR at the corner's supply, VGND at ground |
| models | the corner's section of the kit's model library, written out, at the corner's temperature |
| integration | the characteriser's settings (`klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15`), a largest step of 10 ps, one thread |

The SPEF gives wire capacitance only (OpenRCX writes `PIN_CAP NONE`), so the pins' capacitance comes from the cells' own netlists. OpenSTA grounds coupling capacitors in the same way unless crosstalk analysis is on.

An arrival runs from 50% of CLK to 50% of the leaf input, for the CLK rise and the CLK fall. The direction in which the leaf input moves follows from the senses of the cells on its path, and a leaf input that moves the other way fails the measurement. Every leaf input must be within 2% of VDD of a rail when CLK starts to fall and at the end of the run, or the run fails.

## Checks on the inputs

The whole SPEF is read before the deck is written. A line that does not parse, a value for more than one corner, a reduced net (`*R_NET`), a name missing from the NAME_MAP and a D_NET whose total differs from the sum of its CAP lines by more than 0.1% each stop the run with the file and line. Every net of the tree must have a D_NET, and that D_NET's `*CONN` section must list exactly the tree's pins and ports on the net, with the plan's cell wherever it names one (`*D`). A routed netlist that differs from the plan, for example by an inserted buffer, therefore stops the run. In the network model, every pin and inner node of a net must be joined to the net's driver by resistors.

Every cell must have its netlist with `.subckt CELL A Y VPWR VGND`. An ngspice error, a missing or garbled waveform file and a failed measurement stop the run, and the message names the deck and the log.

## Comparison with OpenSTA

`::weft::path::compare` takes OpenSTA's slowest and fastest leaf, with their arrivals, for each CLK edge at one corner, and the simulated arrivals of that corner. Each of the four simulated arrivals must lie within 10% of OpenSTA's (`abs(sim - sta) / sta <= 0.10`), and OpenSTA's slowest leaf must arrive no earlier than its fastest leaf in the simulation too. The result holds the verdict, one row for each arrival with both figures and their share, and a reason for each failure.

## Running the bench

You need the cells' extracted netlists in `build/extracted/`, which `make lib` writes. Then run the bench from the top of the repository:

```
make lib
tclsh bench/path/run.tcl -spef fanout.spef -sta arrivals.tcl
```

| option | meaning |
|---|---|
| `-spef PATH` | the routed block's SPEF (required) |
| `-sta FILE` | OpenSTA's leaf arrivals, a Tcl dict of leaf, corner and CLK edge to arrival in ns from the same edge at CLK; without it the bench only simulates |
| `-corners SPEC` | `ci` (default), `all` or a comma-separated list of corner names |
| `-model lumped\|network` | the model of the nets (default `lumped`) |
| `-work DIR` | folder of the run folders, one for each corner and model (default `build/bench/path`) |
| `-netlists DIR` | folder of the cells' netlists (default `build/extracted`) |
| `-cells LIST` | the drawn cells that the tree is planned from (default `"INVX1 INVX4 CLKBUFX4 TAP FILLX1"`) |

For each corner the bench prints the run folder, the ngspice time, and the simulated slowest and fastest leaf of each CLK edge. With `-sta` it adds the comparison table and exits with status 1 if a corner fails.

From Tcl, you can simulate one corner and compare it as follows, where `sta_extremes` holds OpenSTA's slowest and fastest leaf of each CLK edge in the shape that `::weft::path::extremes` returns:

```
set tree [::weft::block::plan {INVX1 INVX4 CLKBUFX4 TAP FILLX1}]
set result [::weft::path::simulate $tree fanout.spef tt_025C_1v80 build/path/tt -model network]
set comparison [::weft::path::compare $sta_extremes [dict get $result arrivals]]
```

## Results

The figures below come from one routed weft block of the block flow (1115.9 um of wire, 86 nets). The SPEF's MD5 without its `*DATE` line is `ab83d4cf4ae83ce7ca0ec12c14e35992`, and a later run of the flow wrote the same SPEF. OpenSTA's arrivals were read on the same SPEF and routed netlist, with `build/lib/weft__tt_025C_1v80.lib` and `build/lib/weft__ss_100C_1v60.lib`, by the block's skew measurement (`::weft::skew::measure`), written out as a Tcl dict for `-sta`. The simulations were run with `tclsh bench/path/run.tcl -spef fanout.spef -sta arrivals.tcl -model lumped`, and again with `-model network`. OpenSTA and the network model name the same slowest leaf (leaf52) and fastest leaf (leaf12) at both corners and on both edges. The lumped model finds the same two twigs, where leaf52 and leaf12 come first among four leaves of equal arrival.

| corner | CLK edge | leaf | OpenSTA (ns) | lumped (ns) | share | network (ns) | share |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | rise | leaf52 (slowest) | 0.5356 | 0.5341 | -0.28% | 0.5357 | +0.02% |
| tt_025C_1v80 | rise | leaf12 (fastest) | 0.5288 | 0.5279 | -0.17% | 0.5289 | +0.02% |
| tt_025C_1v80 | fall | leaf52 (slowest) | 0.5370 | 0.5236 | -2.51% | 0.5250 | -2.24% |
| tt_025C_1v80 | fall | leaf12 (fastest) | 0.5307 | 0.5181 | -2.36% | 0.5189 | -2.21% |
| ss_100C_1v60 | rise | leaf52 (slowest) | 0.7591 | 0.7599 | +0.10% | 0.7615 | +0.31% |
| ss_100C_1v60 | rise | leaf12 (fastest) | 0.7505 | 0.7513 | +0.10% | 0.7523 | +0.23% |
| ss_100C_1v60 | fall | leaf52 (slowest) | 0.7184 | 0.7008 | -2.44% | 0.7023 | -2.23% |
| ss_100C_1v60 | fall | leaf12 (fastest) | 0.7100 | 0.6936 | -2.31% | 0.6945 | -2.19% |

Every corner passes in both models. ngspice took 17.8 s (TT) and 17.7 s (SS) on the lumped tree, and 20.5 s and 21.3 s on the network, whose deck holds 1017 resistors and capacitors against 86. The whole bench took 36 s for the lumped model and 43 s for the network, both corners run one after the other.

The TT lumped deck was run again with a fixed 1 ps step. Over all 128 arrivals, the largest difference from the run with the 10 ps limit was 0.13 ps.

## What the model leaves out

The lumped model has no wire resistance. It misses the wire's own delay and the shielding of a driver from its far load, and it gives the four leaves on one twig the same arrival, so that a tie within a twig goes to the leaf that comes first. The network model keeps the resistance. In both models a coupling capacitor counts fully to ground, so the neighbours' switching, which can speed or slow an edge, is left out. The supply rails are ideal, with no IR drop and no decoupling, and CLK comes from an ideal source, as OpenSTA's input transition does. Only the two CI corners have been run on the routed block, and the hd tree has not been simulated.
