# Clock tree study

Unlike the fan-out block, whose tree is fixed by its netlist, the clock tree study lets OpenROAD build the tree from weft's clock buffers. It runs outside CI.

The study shows weft's clock buffers where they are meant to be used: in a clock tree that OpenROAD's `clock_tree_synthesis` builds to the registers of an hs block. `bench/cts/bank.v` is a bank of 32 counters of 12 bits with 8 output registers, 392 flip-flops, synthesised by yosys against the sky130hs platform's TT Liberty. OpenROAD-flow-scripts places and routes it twice on sky130hs rows with the project's own configuration, `bench/cts/config.mk`: once with the tree built from CLKBUFX4 and CLKBUFX16 (CLKBUFX16 at the root), and once from sky130_fd_sc_hs__clkbuf_4 and clkbuf_16 as the reference. [Using weft cells in a flow](flow.rst) explains each setting of that configuration, and `bench/cts/README.md` the command and its options. The study runs outside CI, after `make all`:

```
tclsh bench/cts/run.tcl
```

It writes `reports/cts.md`. On the run of 2026-12-21 06:28, 1281 s on an 8-core machine with each flow on two cores, the figures at TT were:

| figure | weft | hs |
|---|---|---|
| clock tree cells | 90 CLKBUFX16 | 39 clkbuf_16 |
| levels | 3 | 3 |
| leaf skew, CLK rise / fall | 28.7 / 27.7 ps | 24.5 / 24.0 ps |
| insertion delay, CLK rise / fall | 910.4 / 917.7 ps | 371.0 / 395.0 ps |
| duty-cycle distortion | -7.3 ps | -24.0 ps |
| worst setup slack at 4.0 ns | 1840.2 ps | 1867.3 ps |
| detailed routing | 44 iterations, 930 s | 3 iterations, 87 s |

clock_tree_synthesis placed no CLKBUFX4 and no dummy load. The weft tree's duty-cycle distortion is less than a third of the hs tree's, and its skew is 4 ps larger. Its insertion delay is 2.45 times the hs tree's, because CLKBUFX16's slower edge is 1.69 times that of the kit's clkbuf_16 (see [Targets against the kit's clock buffers](balance.md#targets-against-the-kits-clock-buffers)), and CTS used more than twice as many buffers. The routed blocks passed Magic's DRC and the kit's KLayout DRC in signoff's routed check (`signoff run signoff/cts.toml --only routed`), and the weft block's outer rows held no weft cell. signoff's routed LVS could not run, because the kit on this machine has no netlist of the hs cells.

The weft block took 44 detailed routing iterations against the reference's 3. After each iteration from the 8th to the 42nd it still held two met1 spacing violations, and its interim reports from the 10th to the 40th list the same two, each a M1M2_PR via whose met1 pad lay 0.13 um from the VGND rail of a weft CLKBUFX16, short of m1.2's 0.14 um. The first met1 track clear of a rail lies 0.555 um from the rail's centre, and weft's 0.59 um rails leave 0.13 um to a via pad there, where the hs cells' 0.49 um rails leave 0.18 um. The test `rail-via-track` in `tests/template.test` states the case and stands in `tests/misses.txt`.
