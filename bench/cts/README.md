# Clock tree study

The study builds the clock tree of a register block from weft's clock buffers and sets it beside the same block built from the sky130_fd_sc_hs clock buffers. The block, bank.v, is a bank of 32 counters of 12 bits, each stepped by its own odd stride and the carry of the lane before it, with 8 output registers, so it holds 392 flip-flops. Its constraints (bank.sdc) set a 4.0 ns clock. Both blocks are synthesised against the TT Liberty of the sky130hs platform and placed and routed by OpenROAD-flow-scripts with the design configuration config.mk.

## Running the study

Generate weft's views first, then run the study from the top of the repository:

```
make all
tclsh bench/cts/run.tcl
```

FLOW_HOME must name the flow folder of OpenROAD-flow-scripts, and openroad, yosys, sta, signoff and make must be on PATH. The command runs both flows at once, each on two cores, with WORK_HOME set to build/cts/weft and build/cts/hs. It runs each flow through the final report and the GDS merge, which write the routed netlist, the parasitics that OpenRCX extracts and the block's GDS. It then measures both blocks in OpenSTA with measure.tcl, runs signoff's routed check on each (`signoff run signoff/cts.toml --only routed`, with `-D side=hs` for the reference), and writes reports/cts.md.

| Option | Default | Meaning |
| --- | --- | --- |
| -platform | sky130hs | flow platform, the only one the study knows |
| -liberty | the platform's TT Liberty | Liberty for synthesis and timing |
| -flop | sky130_fd_sc_hs__dfxtp_1 | flip-flop that the Liberty must hold |
| -work | build/cts | flow and measurement folder |
| -report | reports/cts.md | report file |

The command checks the options, the Liberty (the flip-flop and the reference clock buffers), weft's Liberty, LEF and GDS and the tools before any flow starts. It stops with exit status 1 and writes nothing when a check fails. It also stops with exit status 1 when a flow fails, a measurement is missing or garbled, or signoff leaves no report of its routed check. signoff's verdict itself does not stop the study, because its LVS cannot run on an hs block (see the report).

## Flow settings

| Variable | Value |
| --- | --- |
| ADDITIONAL_LEFS | lib/weft.lef, which also holds the weft9t site |
| ADDITIONAL_LIBS | lib/weft__tt_025C_1v80.lib |
| ADDITIONAL_GDS | build/cells/*/*.gds |
| ADDITIONAL_SITES | weft9t |
| DONT_USE_CELLS | every weft cell |
| POST_FLOORPLAN_TCL | rows.tcl |
| CTS_ARGS | `-sink_clustering_enable -repair_clock_nets -buf_list {buffers} -root_buf root -dont_use_dummy_load` |
| CORE_UTILIZATION, PLACE_DENSITY | 40, 0.60 |

The weft block uses CLKBUFX4 and CLKBUFX16 with CLKBUFX16 at the root, and the reference uses sky130_fd_sc_hs__clkbuf_4 and sky130_fd_sc_hs__clkbuf_16 with sky130_fd_sc_hs__clkbuf_16 at the root. The CTS step of the flow sets the dont-use cells before it calls clock_tree_synthesis, but the buffers named in `-buf_list` and `-root_buf` are still used. CTS_ARGS replaces the flow's own arguments, so it repeats the two that the flow passes by default.

Without `-dont_use_dummy_load`, clock_tree_synthesis balances the tree with dummy loads, and it takes them from any cell the libraries offer, even though the buffer list held weft's buffers only. On this block with the weft buffer list (the CTS step run on 2026-12-21 on the placed weft block without the option), it inserted 55 of them (40 sky130_fd_sc_hs__clkinv_1, 11 sky130_fd_sc_hs__clkinv_2, 1 sky130_fd_sc_hs__inv_4, 1 sky130_fd_sc_hs__bufinv_16 and 2 CLKBUFX16, reported as `[INFO CTS-0207]  Dummy loads inserted 55`). The study passes the option in both blocks, so no dummy load is inserted. The report counts every cell on the clock tree and lists those that drive nothing, so a dummy load would show there.

rows.tcl removes the weft9t rows at the lowest and highest y of the core after initialize_floorplan. A weft cell beside an hs tap cell in the bottom row leaves an nsdm neck of 0.19 um, and one in the top row a psdm neck.

## Figures

The report gives, for both blocks at TT, the clock tree cells by master, the sinks, the levels, the leaf skew, the insertion delay, the duty-cycle distortion and the worst setup slack, with the summary lines of the CTS log and the output of OpenSTA's report_clock_skew, and the items of signoff's routed check with the detailed router's remaining violations. The leaf figures come from the arrival of both edges at every register clock pin on the routed block with its parasitics. A falling-edge latency is taken from the clock's falling edge, and the distortion is the mean rising-edge latency less the mean falling-edge one. OpenSTA's report_clock_latency gives the spread of the network latency on each edge, a second computation of the leaf skew. report_clock_skew gives the setup skew of the worst launch and capture pair, and it includes the clock uncertainty (100 ps in bank.sdc).

The arithmetic lives in cts.tcl and report.tcl, and tests/cts.test covers it with the cases in tests/cases/cts/.
