Releases
========

``make release`` cuts a release from a clean checkout. It stops unless
``signoff/pending`` holds no row, characterises all 21 corners afresh and
stops unless the new Liberty files equal those in ``lib/corners/``, and
stops unless ``signoff run signoff/weft.toml --release`` and
``signoff run signoff/corners.toml --release`` both end ``SIGNOFF PASS``.
It then writes ``build/release/weft-VERSION/`` and its tarball, with the
version from ``VERSION``. The GDS is a release artefact and is never
committed.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Path in the bundle
     - Contents
   * - ``cells/CELL/``
     - Each cell's GDS, as ``make all`` streams it, and its LEF, CDL, SPICE
       netlist and Verilog model from ``cells/``, which the sign-off holds
       equal to a fresh build.
   * - ``lib/weft.lef``, ``lib/weft.v``
     - The merged LEF, with the ``weft9t`` site, and the merged Verilog.
   * - ``lib/weft__CORNER.lib``
     - The Liberty of all 21 corners.
   * - ``datasheets/``
     - The datasheets and their index, pictures and plot data.
   * - ``VERSION``, ``SHA256SUMS``
     - The version, and the SHA-256 of every other file in the bundle.

Release 1.0.0
-------------

Release 1.0.0 was cut from commit cd5fbff (tag ``v1.0.0``) by ``make release``
on a clean clone on 2026-12-21, in 42 min 9 s on an 8-core machine with one
other single-core job beside it. The fresh 21-corner Liberty equalled the
committed files, and both sign-offs ended ``SIGNOFF PASS`` at the release
bars. The bundle holds 138 files, 2.2 MB in all, and its tarball
``weft-1.0.0.tar.gz`` is 419546 bytes:

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Files
     - Count
     - Bytes
   * - ``cells/CELL/CELL.{gds,lef,cdl,spice,v}``
     - 60
     - 109353, of which the GDS 75292
   * - ``lib/weft__CORNER.lib``
     - 21
     - 1397389
   * - ``lib/weft.lef``, ``lib/weft.v``
     - 2
     - 20068
   * - ``datasheets/``
     - 53
     - 615859
   * - ``VERSION``, ``SHA256SUMS``
     - 2
     - 12424

Release one holds twelve cells on 3.33 um rows: INVX1, INVX2, INVX4 and
INVX8, the buffers BUFX2 and BUFX8, the clock buffers CLKBUFX4 and
CLKBUFX16, the tie cells TIEHI and TIELO, TAP and FILLX1. Every cell abuts
the kit's sky130_fd_sc_hs cells, and the Liberty covers the 21 corners of
the corner table. The datasheets give each cell's figures beside the kit's
hd and hs cells.

These targets of the project's own are measured at every sign-off and are
not met in release one. They gate nothing. The figures are those of
``signoff run signoff/weft.toml`` on 2026-12-21 on the cells of this
release.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Target
     - Figure
   * - Clock buffers' rise and fall difference at their operating point, at
       most 1%
     - CLKBUFX4 2.70% at TT and 6.28% at SS, CLKBUFX16 3.31% and 4.48%
   * - Energy per cycle at most 1.25 times the kit's hd clock buffer
     - CLKBUFX4 1.66 times, CLKBUFX16 1.31 times
   * - Area at most 1.5 times the kit's hd clock buffer
     - CLKBUFX4 3.19 times (CLKBUFX16 meets it at 1.28 times)
   * - Slower edge at most the kit's hd clock buffer's
     - CLKBUFX4 1.37 times, CLKBUFX16 1.69 times

These test cases fail and stay in ``tests/misses.txt``:

- ``buf-sim-2``: four schematic unit inverters take 17% less input
  capacitance than four INVX1 inputs in the TT Liberty, whose extracted pin
  adds the gate's poly bar, pad and li1.
- ``rail-via-track``: the 0.59 um met1 rail leaves 0.13 um to the met1 pad
  of a M1M2_PR via on the first met1 track clear of it, short of m1.2's
  0.14 um. The detailed router has to keep such vias off that track over a
  weft cell, and in the clock tree study it took 44 iterations against the
  hs block's 3.

The ties' ``cell_leakage_power`` is 0, because their supply current lies
below the 1 fA that the characteriser's operating point resolves (see the
tie cells page). The sky130hs platform ships a TT Liberty only, so a flow
on it times weft's cells at TT.
