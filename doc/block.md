# Fan-out block

The fan-out block runs in every `make test`, and `reports/skew.md` holds the figures of its last committed run.

The fan-out block shows that the cells work in a real placed and routed block. It is a clock tree of the drawn cells. CLK passes an input chain of BUFX2, BUFX8, INVX2 and INVX8 to a CLKBUFX16 root, which drives four CLKBUFX4 branches, sixteen INVX4 twigs and sixty-four INVX1 leaves, and leaf NN drives the output port YNN. TIEHI drives the output port HI and TIELO the port LO. Every leaf path passes the same cells, so the leaf skew measures placement and wiring. The same tree is also built on the kit's hd cells (sky130_fd_sc_hd__buf_2, buf_8, inv_2, inv_8, clkbuf_16, clkbuf_4, inv_4 and inv_1) and on its hs cells (the sky130_fd_sc_hs__ cells of the same names), because hd is the kit's common library and hs its library at weft's row height. On the kit's trees one conb_1 drives both HI and LO, because a conb_1 with an open output leaves a driver that the SPEF does not annotate, which the timing run refuses.

Build, route and time the three trees with:

```
make block
```

This runs `bin/weft block` on the drawn cells, which writes `build/block/`. The three trees are placed and routed side by side, each flow with a third of the `-jobs` threads (at least one), because OpenROAD's idle threads spin and three flows of eight threads each on eight cores took four times as long as one. The second simulation runs its two corners at once.

| file | contents |
|---|---|
| `tree.v`, `tree_hd.v`, `tree_hs.v` | the tree on weft's, the hd and the hs cells, from `src/block.tcl`, with the same instance names |
| `weft/`, `hd/`, `hs/` | each tree placed and routed by `block/flow.tcl` |
| `sta_weft/`, `sta_hd/`, `sta_hs/` | the OpenSTA script and log of each tree |
| `path/CORNER/` | the ngspice deck, log and waveforms of the second simulation |
| `skew.md` | the skew report |

`make block-views` copies the trees to `block/` and the report to `reports/skew.md`, where they are committed. The sign-off's `rebuilt` check holds the committed trees equal to the built ones. `bin/weft block` refuses a cell that the tree does not know, a cell list without CLKBUFX4, INVX4 or INVX1, and a cell that is not drawn.

## Place and route

`block/flow.tcl` places and routes one tree. `bin/weft block` runs it as follows, and you can run it the same way from the project's root after `make lib`, with `FLOW_HOME` naming the OpenROAD flow scripts' `flow` folder:

```
BLOCK_LIBRARY=weft BLOCK_NETLIST=build/block/tree.v BLOCK_OUT=build/block/weft \
    openroad -exit -no_init -threads 3 block/flow.tcl
BLOCK_LIBRARY=hd BLOCK_NETLIST=build/block/tree_hd.v BLOCK_OUT=build/block/hd \
    openroad -exit -no_init -threads 3 block/flow.tcl
BLOCK_LIBRARY=hs BLOCK_NETLIST=build/block/tree_hs.v BLOCK_OUT=build/block/hs \
    openroad -exit -no_init -threads 3 block/flow.tcl
```

The weft run reads the sky130hs platform's technology LEF, RC rules and layer map, because its rows and tracks equal weft's, with `build/lib/weft.lef` and the TT Liberty. It stops if reading `weft.lef` gives any ODB warning or error. Its li1, met1 and met2 tracks come from the rule table in `tech/template.tcl`, and its met1 rails are the rule table's 0.59 um wide. TAP is the tap and end cell, and FILLX1 fills the gaps. The hd and hs runs take every setting from their own platforms, sky130hd and sky130hs. All three runs name the supply nets VPWR and VGND, floorplan at 40% utilisation, and draw the platform's met4 and met5 straps. The steps are floorplan, make_tracks, place_pins, tapcell, pdngen, global and detailed placement, filler_placement, global and detailed routing, and extract_parasitics with OpenRCX. The flow never buffers or resizes: it fails if the routed block holds any instance other than those of the tree, the taps and the fillers, or if any connection has changed. `block/fanout.sdc` holds the block's constraints: a 10 ns clock on CLK with a 0.1224745 ns input transition, 2 fF on every output, and propagated clocks.

The tree has no register sinks, so the structural fan-out tree is the clock tree, and the flow does not run `clock_tree_synthesis`. OpenROAD 26Q2's clock tree synthesis crashes on all three trees inside `TritonCTS::separateMacroRegSinks`. The trigger is an inverter on a clock net whose output net has no instance load, for which `dbNet::get1stSignalInput` returns null before `getInst` is called on it: a netlist of one `CLK -> sky130_fd_sc_hd__inv_1 -> output port` crashes, and the same netlist with buf_1 completes. The options -sink_clustering_enable, -obstruction_aware and -repair_clock_nets crash the same way. With buffered leaves, buffer leaves or flip-flop leaves, CTS treats each four-load net as a tree of its own and adds 63 clock buffers, so the result is no longer the structural tree that the skew report measures. Only `-clk_nets CLK`, or skipping all 21 nets, leaves the tree unchanged, and both make CTS do nothing. Clock tree synthesis with register sinks, where weft's clock buffers are meant to be used, runs in the [clock tree study](cts.md), on a register block of hs cells, and the [roadmap](roadmap.rst) keeps it for the fan-out block until weft has sequential cells.

The run folder holds these files, and appears only when the run has finished with no routing violation. A failed run leaves `BLOCK_OUT.partial` behind.

| file | contents |
|---|---|
| `fanout.def`, `fanout.odb` | the routed block |
| `fanout.v` | the routed netlist without taps and fillers, for OpenSTA |
| `fanout.spef` | parasitics from OpenRCX with the platform's `rcx_patterns.rules` |
| `fanout.gds` | the routed DEF streamed by `block/stream.py`, with each cell's own GDS (weft: `build/cells/CELL/CELL.gds`) |
| `figures.tcl` | the block's figures, also printed at the end of the run |
| `drc.rpt` | the detailed router's violations, empty when there are none |

Two runs of one library give the same DEF and GDS. `signoff run signoff/weft.toml` (and `signoff/corners.toml`) judges the weft block in its `routed` check: the block must use every row cell as now drawn, and its GDS must pass Magic's and the kit's KLayout DRC and Magic and netgen LVS. The hd and hs blocks are not signed off. A unit test adds up the routed segments of a weft block's DEF and sets the sum beside the wire length that OpenROAD reported for it (1120.5 um against 1115.9 um), and the die area beside the DEF's DIEAREA.

## Timing

`block/sta.tcl` is the OpenSTA script that times one routed tree at both CI corners in one session. It defines the corners, reads each corner's Liberty file (weft's `build/lib/weft__CORNER.lib`, the kit's hd Liberty of the same corner, or the sky130hs platform's Liberty, which exists at TT only, so the hs tree is timed at TT alone), the routed netlist, the constraints and the same SPEF at each corner, with OpenSTA's list of the drivers that the SPEF misses. It then prints `report_arrival -digits 5` for CLK and for every leaf input at each corner, between the lines `begin arrivals` and `end arrivals`. Its inputs come from a preamble of `set` commands, which `::weft::skew::measure` (`src/skew.tcl`) writes:

| variable | holds |
|---|---|
| `corners` | the corner names, in order |
| `libraries` | corner and Liberty file, as a dict |
| `netlist` | the Verilog of module `fanout` |
| `sdc` | the constraints |
| `spef` | the parasitics, or empty for the unrouted tree |
| `leaves` | the leaf instances, from `::weft::block::leaves` |
| `pin` | the input pin of a leaf (`A`) |

The run stops on any line of OpenSTA's output that begins with `Warning` or `Error`, and the log stays in the work folder as `sta.log`. OpenSTA reads a SPEF that lacks a net, or whose net misses a pin, without a warning and times that net without wire, so the run also fails when any driver but the supply ports VPWR and VGND is wholly or partly unannotated. The tree inverts once, at the twigs, so a rising CLK edge makes a falling leaf input and a falling CLK edge a rising one, and the run fails if OpenSTA's transitions disagree with the plan. The figures of each corner and CLK edge are computed from the printed five-decimal arrivals, each measured from the same edge at CLK:

| figure | meaning |
|---|---|
| leaf skew | the latest leaf arrival less the earliest |
| insertion delay | the mean leaf arrival |
| slowest, fastest leaf | the leaf of the latest and of the earliest arrival, or of two equal arrivals the leaf whose name sorts first |
| duty-cycle distortion | the corner's mean arrival after the CLK rise edge less that after the CLK fall edge |

A positive duty-cycle distortion means that the falling leaf input comes later than the rising one, so the leaf inputs are high for 5 ns plus that figure. The report is refused when its arrival section is missing or unended, a line in it cannot be read, a leaf or a corner is missing or reported twice, a pin is not a leaf input, the min and max arrivals differ, or the leaves do not all make the same transition on a CLK edge.

## Second simulation

`src/path.tcl` rebuilds the routed weft tree in ngspice from the cells' RC-extracted netlists (`build/extracted/CELL.spice`) and one grounded capacitor on each net, the SPEF's total for that net, and measures when each CLK edge reaches every leaf input. `bin/weft block` runs it at both CI corners. OpenSTA's slowest and fastest leaf of each CLK edge must arrive within 10% of OpenSTA's figure in the simulation, and the slowest must arrive no earlier than the fastest, or `bin/weft block` exits with status 1. `bench/path/README.md` describes the circuit, its checks on the SPEF and a second model of the nets with the SPEF's resistors.

## Results

`reports/skew.md` holds the figures of the last committed run. On the run of `bin/weft block INVX1 INVX2 INVX4 INVX8 BUFX2 BUFX8 CLKBUFX4 CLKBUFX16 TIEHI TIELO TAP FILLX1 -jobs 3` that wrote it, on an 8-core machine beside a 21-corner characterisation, on the cells that the sizing studies of 2026-12-21 sized on template 2, the figures were:

| figure | weft | hd | hs |
|---|---|---|---|
| leaf skew at TT, CLK rise / fall | 9.65 / 9.19 ps | 14.74 / 15.61 ps | 8.42 / 9.91 ps |
| leaf skew at SS, CLK rise / fall | 13.01 / 12.37 ps | 24.34 / 24.66 ps | no SS Liberty |
| insertion delay at TT, CLK rise / fall | 926.6 / 920.9 ps | 664.0 / 765.1 ps | 524.0 / 598.5 ps |
| insertion delay at SS, CLK rise / fall | 1364.3 / 1272.1 ps | 1190.3 / 1354.0 ps | no SS Liberty |
| duty-cycle distortion at TT / SS | 5.6 / 92.2 ps | -101.2 / -163.7 ps | -74.5 ps / none |
| die area | 2336.8 um2 | 1364.9 um2 | 1704.9 um2 |
| core area | 1745.5 um2 | 963.4 um2 | 1214.8 um2 |
| cell area of the tree | 786.4 um2 | 434.2 um2 | 556.2 um2 |
| instances, taps and fillers included | 601 | 205 | 201 |
| routed wire length | 1165.7 um | 792.4 um | 900.6 um |

The weft tree's leaf skew is 0.59 to 0.65 of the hd tree's at TT and 0.50 to 0.53 of it at SS, and 0.93 to 1.15 of the hs tree's at TT. Its duty-cycle distortion at TT is 5.6 ps against -101 ps for hd and -75 ps for hs, because weft's inverters and buffers rise and fall alike at TT, while the kit's hd inverters rise 1.4 to 2.1 times slower than they fall and its clock buffers fall slower than they rise. At SS weft's distortion is 92.2 ps against hd's -163.7 ps. Before the second sizing on template 2, the weft tree had 9.41 and 8.99 ps of skew at TT, 12.66 and 12.07 ps at SS, insertion delays of 755.1 and 760.2 ps at TT and a distortion of -5.1 ps at TT and 47.1 ps at SS. The re-sized clock buffers are slower (see [Targets against the kit's clock buffers](balance.md#targets-against-the-kits-clock-buffers)), and the SS distortion has grown: CLKBUFX4 and CLKBUFX16 rise 6.5% and 4.6% slower than they fall at their worst operating point at SS, and BUFX8's output stage now has a P/N of 1.46.

The leaf skew changed as cells joined the tree. With the central cells only, the weft tree's skew at TT was 6.77 and 6.38 ps. With INVX2, INVX8 and the ties it was 9.37 and 8.77 ps. The hd tree's was 9.95 and 10.88 ps, then 13.74 and 14.81 ps. With BUFX2 and BUFX8 and a CLKBUFX4 root, weft's was 8.64 and 7.95 ps and hd's 11.87 and 12.35 ps. The placement changes with every cell that joins, and no run has separated that from the cells' own part.

In the second simulation every arrival lay within 1.1% of OpenSTA's at both corners, with the order kept, and the simulated leaf skews lay within 0.91 ps of OpenSTA's. The duty-cycle distortion agrees less well: ngspice gives 14.5 ps at TT and 107.4 ps at SS, against OpenSTA's 5.6 and 92.2 ps, because the mean arrival after the falling CLK edge comes 9.1 ps earlier in ngspice at TT and 6.8 ps earlier at SS, while that after the rising edge comes 0.2 ps earlier at TT and 8.5 ps later at SS. The whole `bin/weft block` took 55 s.
