# Clock tree study

The study places a bank of 32 counters of 12 bits with 8 output registers (bench/cts/bank.v) twice with OpenROAD-flow-scripts on the sky130hs platform, with the same RTL, constraints and settings. In the weft block, clock_tree_synthesis builds the tree from CLKBUFX4 and CLKBUFX16 with CLKBUFX16 at the root. In the reference block, it builds it from the platform's clock buffers. Every weft cell is a dont-use cell outside the clock tree, and the weft9t rows at the bottom and top of the core are removed after the floorplan.

## Run

| Item | Value |
| --- | --- |
| Command | `tclsh bench/cts/run.tcl` |
| Started | 2026-12-21 06:28 |
| Run time | 1281 s |
| Flow | OpenROAD-flow-scripts in /opt/orfs/flow, through the final report and the GDS merge |
| Liberty | /opt/orfs/flow/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib and lib/weft__tt_025C_1v80.lib (TT, 25 C, 1.80 V) |

## Figures

Leaf arrivals are taken with OpenSTA on the routed netlist with the parasitics that OpenRCX extracted, at every register clock pin. The leaf skew is the latest rising-edge arrival less the earliest. The insertion delay is the mean arrival. Each falling-edge arrival is taken from the clock's falling edge, and the duty-cycle distortion is the mean rising-edge insertion delay less the mean falling-edge one. The report_clock_latency rows are OpenSTA's own spread of the network latency on each edge, a second computation of the leaf skew. The report_clock_skew row is OpenSTA's setup skew of the worst launch and capture pair, which includes the clock uncertainty of the constraints.

| Figure | weft | hs |
| --- | --- | --- |
| clock tree cells | 90 CLKBUFX16 | 39 sky130_fd_sc_hs__clkbuf_16 |
| sinks | 392 | 392 |
| levels | 3 | 3 |
| cells that drive nothing | none | none |
| leaf skew, rising edge (ps) | 28.7 | 24.5 |
| leaf skew, falling edge (ps) | 27.7 | 24.0 |
| report_clock_latency skew, rising edge (ps) | 28.7 | 24.5 |
| report_clock_latency skew, falling edge (ps) | 27.7 | 24.0 |
| report_clock_skew, setup (ps) | 126.7 | 124.3 |
| insertion delay, rising edge (ps) | 910.4 | 371.0 |
| insertion delay, falling edge (ps) | 917.7 | 395.0 |
| duty-cycle distortion (ps) | -7.3 | -24.0 |
| worst setup slack (ps) | 1840.2 | 1867.3 |
| detailed router violations | 0 | 0 |
| last detailed routing iteration | 44 | 3 |
| detailed routing time (s) | 930 | 87 |
| flow steps' elapsed time (s) | 1083 | 229 |

## DRC and LVS of the routed blocks

signoff's routed check (`signoff run signoff/cts.toml --only routed`, with `-D side=hs` for the reference block) ran Magic's DRC and the kit's KLayout DRC on the GDS of each routed block. Its items are quoted below. Routed LVS was not run to a result. signoff's LVS needs a netlist of every cell in the block, the kit on this machine has no netlist of any hs cell, and a schematic must never be derived from a layout, so none is given. The configuration lists CLKBUFX4 and CLKBUFX16 only, so a uses item fails for a weft clock buffer that clock_tree_synthesis did not place. The hs block holds no weft cell, so its uses items are left out here.

weft block, signoff verdict FAIL:

| Item | Status | Text |
| --- | --- | --- |
| uses/CLKBUFX16 | pass | as now drawn |
| uses/CLKBUFX4 | fail | cts_bank has no instance of it |
| lvs | error | the kit has no netlist of sky130_fd_sc_hs__diode_2: keep it out of the block, or give it a [[cell]] with a schematic |
| drc/KLayout | pass | no violation |
| drc/Magic | pass | no violation |

The detailed router's last interim report of the weft block, after iteration 40 (5_route_drc.rpt-40.rpt), still listed these:

```
Metal Spacing on met1 at (43.2800, 162.7450) - (43.6000, 162.8750), net:_1459_
Metal Spacing on met1 at (168.0800, 69.5050) - (168.4000, 69.6350), net:_0813_
```

hs block, signoff verdict FAIL:

| Item | Status | Text |
| --- | --- | --- |
| lvs | error | the kit has no netlist of sky130_fd_sc_hs__inv_1: keep it out of the block, or give it a [[cell]] with a schematic |
| drc/KLayout | pass | no violation |
| drc/Magic | pass | no violation |

## CTS summary, weft block

These lines are quoted from the CTS step's log.

```
[INFO CTS-0050] Root buffer is CLKBUFX16.
[INFO CTS-0051] Sink buffer is CLKBUFX16.
[INFO CTS-0018]     Created 90 clock buffers.
[INFO CTS-0012]     Minimum number of buffers in the clock path: 3.
[INFO CTS-0013]     Maximum number of buffers in the clock path: 3.
[INFO CTS-0017]     Max level of the clock tree: 3.
[INFO CTS-0099]  Sinks 392
[INFO CTS-0100]  Leaf buffers 81
[INFO CTS-0101]  Average sink wire length 370.26 um
[INFO CTS-0102]  Path depth 3 - 3
```

OpenSTA's report_clock_skew:

```
Clock clk
 0.9198 source latency count[362]$_SDFF_PP0_/CLK ^
-0.8931 target latency count[371]$_DFF_P_/CLK ^
 0.1000 clock uncertainty
 0.0000 CRPR
--------------
 0.1267 setup skew
```

## CTS summary, hs block

These lines are quoted from the CTS step's log.

```
[INFO CTS-0050] Root buffer is sky130_fd_sc_hs__clkbuf_16.
[INFO CTS-0051] Sink buffer is sky130_fd_sc_hs__clkbuf_16.
[INFO CTS-0018]     Created 39 clock buffers.
[INFO CTS-0012]     Minimum number of buffers in the clock path: 3.
[INFO CTS-0013]     Maximum number of buffers in the clock path: 3.
[INFO CTS-0017]     Max level of the clock tree: 2.
[INFO CTS-0099]  Sinks 392
[INFO CTS-0100]  Leaf buffers 34
[INFO CTS-0101]  Average sink wire length 380.81 um
[INFO CTS-0102]  Path depth 3 - 3
```

OpenSTA's report_clock_skew:

```
Clock clk
 0.3870 source latency count[335]$_DFF_P_/CLK ^
-0.3626 target latency count[347]$_DFF_P_/CLK ^
 0.1000 clock uncertainty
 0.0000 CRPR
--------------
 0.1243 setup skew
```
