Roadmap
=======

Release one holds twelve cells on 3.33 um rows: inverters of 1, 2, 4 and 8
units, two buffers, two clock buffers, the two tie cells, TAP and FILLX1.
``signoff/pending`` lists release-one work only, so the list can empty and
the release can be cut. The work below follows release one.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Work
     - Scope
   * - Inverter drives XL and X6
     - INVXL, the weakest inverter, and INVX6, an inverter of six units, from
       the same generator as the other inverters.
   * - Threshold flavours
     - hvt and lvt versions of the cells, on the kit's threshold variants of
       the 1.8 V devices (``sky130_fd_pr__pfet_01v8_hvt``,
       ``sky130_fd_pr__nfet_01v8_lvt`` and ``sky130_fd_pr__pfet_01v8_lvt``).
   * - Decap and antenna cells
     - A decoupling capacitor cell for the power grid, and an antenna diode
       cell that the router can insert.
   * - Sequential cells
     - Flip-flops and latches.
   * - Clock tree synthesis with register sinks
     - Once the library has sequential cells, the block gains registers and
       ``clock_tree_synthesis`` builds a clock tree to them. Until then the
       block's clock tree is the structural fan-out tree, and the skew report
       says so. The clock tree study (``bench/cts``) already runs clock tree
       synthesis with weft's clock buffers on a register block of hs cells,
       outside continuous integration.

When you start one of these items, add its rows to ``signoff/pending`` under
the project's own keys, and move them to signoff's keys once the part exists.
