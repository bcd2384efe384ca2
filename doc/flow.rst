Using weft cells in a flow
==========================

weft's cells are placed in designs whose logic comes from the kit's 3.33 um
library, sky130_fd_sc_hs. In OpenROAD-flow-scripts such a design uses the
sky130hs platform, and weft's views are added to it beside the platform's
own. The clock tree study in ``bench/cts`` is such a design, and its
configuration below is the one this page describes. You can copy it into your
own design and set ``WEFT_ROOT`` to a weft checkout in which ``make all`` has
run.

.. literalinclude:: ../bench/cts/config.mk
   :language: make

Settings
--------

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Variable
     - Purpose
   * - ``ADDITIONAL_LEFS``
     - ``lib/weft.lef``, the cells' abstracts and the ``weft9t`` site.
   * - ``ADDITIONAL_LIBS``
     - ``lib/weft__tt_025C_1v80.lib``. The sky130hs platform ships the TT
       Liberty only, so a flow on it times at TT. weft's other corners are in
       ``lib/corners``.
   * - ``ADDITIONAL_GDS``
     - Each cell's GDS from ``build/cells``, which the final merge needs.
   * - ``ADDITIONAL_SITES``
     - ``weft9t``. Without it the floorplan has hs rows only, and detailed
       placement inside the CTS stage fails on the weft cells with
       ``[ERROR DPL-0036] Detailed placement failed.``
   * - ``DONT_USE_CELLS``
     - Every weft cell, so that synthesis, placement and the resizer take
       the hs cells they know. Clock tree synthesis still uses the buffers
       that ``CTS_ARGS`` names.
   * - ``CTS_BUF_LIST`` and ``CTS_ARGS``
     - ``-buf_list {CLKBUFX4 CLKBUFX16} -root_buf CLKBUFX16`` builds the tree
       from weft's clock buffers alone. ``CTS_ARGS`` replaces the flow's own
       arguments, so it repeats ``-sink_clustering_enable`` and
       ``-repair_clock_nets``.
   * - ``-dont_use_dummy_load``
     - Keeps clock tree synthesis from balancing the tree with dummy loads.
       It takes them from any cell in the libraries, whatever the buffer
       list says. The study's CTS step, run again on 2026-12-21 on its placed
       weft block without the option, inserted 55 of them, 40 of them
       sky130_fd_sc_hs__clkinv_1.
   * - ``POST_FLOORPLAN_TCL``
     - ``bench/cts/rows.tcl``, which removes the outer ``weft9t`` rows (see
       below).

The outer rows
--------------

weft cells must stay out of the lowest and highest row of the core.
Every weft cell ends its wells and implants on its boundary. The hs cells
carry their implants 0.19 um past it, and in an inner row the next row's
cells fill that strip. In the outermost rows nothing does, so a weft cell
beside an hs tap leaves an nsdm neck of 0.19 um (nsdm.2) in the bottom row
and a psdm neck in the top row, and TAP or FILLX1 between two hs cells leaves
an nwell notch. ``rows.tcl`` deletes the ``weft9t`` rows at the lowest and
highest y after ``initialize_floorplan``, so the placer cannot put a weft
cell there. Run it, or a script of your own that does the same, in every
design.

Figures of the study block
--------------------------

The `clock tree study report <../reports/cts.md>`_ gives the tree that
clock tree synthesis builds from weft's clock buffers, its skew, insertion
delay, duty-cycle distortion and slack beside the same block built from the
hs clock buffers, and the DRC of the routed block.
