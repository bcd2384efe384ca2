Design review
=============

weft generates SKY130 inverters, buffers and clock buffers on 3.33 um rows,
from one parameter set per cell, and ``signoff`` judges every view it builds.
Before any cell was drawn, the plan was searched for cases in which the design
would fail or could not be checked. This page lists each of those cases, the
change that the plan made for it, and the test or run that covers it, so you
can see which failures are already guarded and which wait for a later part.

Where a part is not built yet, the last column names the issue that carries
its test. Until then the part's items stand in ``signoff/pending``.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A clock buffer whose stages are each sized for equal rise and fall at
       TT with a fanout-of-4 load misses the 10% balance limit at slow input
       slews, at TT and SS alike. The first stage's switching point moves by
       2 to 3% of VDD between the two corners for any plain inverter, and at a
       1.5 ns slew every 1% of VDD pulls the two edges apart by about 18% of
       the small-load delay.
     - High
     - The first stage is sized so that its output edge tracks a slow input
       edge, which cancels most of the drift. The clock buffer is
       sized by a minimax search of the worst balance over all 49 table
       points at both CI corners, on extracted netlists, and the chosen point
       is recorded in ``tech/sizing.tcl`` with the search.
     - Built: the clock buffer study, ``bench/sizing/clkbuf.tcl``, whose
       record is in ``tech/sizing.tcl`` and ``reports/clkbuf_sizing.md``; the
       spec rows ``clkbufx4_balance`` and ``clkbufx4_balance_clock`` of
       ``signoff run`` at both CI corners, through ``weft balance``, and the
       same two rows of CLKBUFX16, which its own run of the study sized.
   * - 2
     - The fault that inverts the clock buffer's ratio cannot be caught. The
       balance row it was meant to break already fails on the clean design,
       and inverting the ratio with N held fixed asks for a 0.24 um P finger,
       which the models reject, so ngspice stops before any check can fail.
     - High
     - The fault swaps the per-unit P and N widths, so every finger stays at
       0.42 um or wider. It targets ``clkbufx4_balance_clock``, the row for
       input slews up to 0.2823 ns, which the clean design must pass.
       ``weft gen`` refuses a finger narrower than 0.42 um as bad input.
     - Built: the ``bad-width-narrow-n``, ``bad-width-narrow-p`` and
       ``narrow-width-message`` cases in ``tests/gen.test``, and the
       ``clkbufx4_ratio_inverted`` fault in ``signoff run``, which
       ``spec:clkbufx4_balance_clock`` catches.
   * - 3
     - The block cannot be routed while only the central cells exist. The
       planned tree instantiates BUFX2, BUFX8, INVX2, INVX8, CLKBUFX16, TIEHI
       and TIELO, and ``link_design`` stops at the first of them.
     - High
     - The first tree uses drawn cells only: CLKBUFX4, four CLKBUFX4, 16
       INVX4 and 64 INVX1, with TAP and FILLX1. The input chain, the
       CLKBUFX16 root and the ties join it as they are drawn.
     - Built: ``weft block`` in ``make test``, which writes the tree from the
       drawn cells, places and routes it and times it, and signoff's
       ``routed`` check, which runs DRC and LVS on the routed block. The tree
       writer's cases are in ``tests/block.test``.
   * - 4
     - A view that CI rebuilds never equals its committed copy. xschem puts
       the absolute path of the schematic on the first line of every netlist,
       and without ``-o`` it writes into a simulations folder under ``$HOME``
       that parallel runs and signoff's fault copies share.
     - High
     - Every xschem run gets its own ``-o`` folder, weft replaces the
       absolute schematic path with the path inside the project, and the
       timestamp line of each saved ``.mag`` is set to a fixed value. The
       Magic on the machine (8.3.629) has no ``cellname timestamp`` command,
       so weft rewrites the line after ``save``.
     - Built: ``two-folders-equal`` in ``tests/gen.test``, which builds INVX1
       in two folders and compares every view byte for byte. Signoff's
       rebuilt check compares the committed views with the CI build.
   * - 5
     - Characterisation is too slow for CI. One ngspice session for each cell
       and corner loads the models 20 times at about 9 s a load, and at a
       fixed 1 ps step a single CLKBUFX16 table point takes 15 s.
     - High
     - One session per corner holds every cell, and one transient serves all
       of them at a table point. The corner's model files are included
       directly, which loads in 0.44 s, and the integration settings follow
       signoff's, which take 0.7 s for a CLKBUFX16 point and stayed within
       0.4 ps of the fixed 1 ps step.
     - Built: ``char-fixed-1`` in ``tests/char.test`` compares INVX1 at one
       table point with a fixed 1 ps step run, and ``weft char`` prints each
       corner session's transients and time, which the CI log keeps.
       ``bench/char/session.tcl`` prints the same figures as a table.
   * - 6
     - The faults either catch nothing or overrun the CI budget. Without a
       build step a fault copy keeps the old ``build/`` folder, so
       ``lvs:INVX8`` still passes, and a full rebuild for each fault costs
       about 23 min on 2 cores.
     - High
     - Every fault has a build that remakes its one cell
       (``bin/weft gen inv -drive 8``,
       ``bin/weft gen clkbuf -drive 4 -stages 2``), and signoff extracts and
       checks only that cell.
     - The faults check of ``signoff run``, with its time in the CI log. Each
       fault is added with its cell: ``clkbufx4_ratio_inverted`` is in
       ``signoff/weft.toml`` with CLKBUFX4, and ``invx8_finger_short`` comes
       with INVX8.
   * - 7
     - A rule that every shape be legal in a lone cell cannot be met. A
       one-site FILLX1 has a 0.48 um nwell where nwell.1 asks for 0.84 um,
       a one-site TAP has no room for an ntap contact and its enclosures,
       and a two-site filler would leave one-site gaps that nothing can fill
       (*Design and Characterization of a Standard Cell Library for the
       SkyWater 130nm Process*, section 2.3). The first cells answered this
       by breaking the template instead: their taps were centred on the
       rails, and their nwell, nsdm and psdm reached 0.13 to 0.265 um past
       the cell boundary, so half of each tap and 15 layer extents in all lay
       outside the cell.
     - Medium
     - Every nwell, nsdm, psdm, diffusion and tap shape now lies inside the
       boundary, with the well and implant edges on it, and every cell with
       transistors carries both taps in a column at one side. The layout
       study drew tap strips along both rails against this column. Strips
       leave 1.540 um of finger height and the column 2.265 um, at a cost of
       0.44 um of width in every cell. With each unit balanced on its
       extracted netlist, INVX1, INVX4 and INVX16 take 3, 5 and 16 sites
       with strips and 4, 6 and 17 with the column, that is 11.28, 4.70 and
       3.76 um2 against 10.57, 3.96 and 2.81 um2 for each micrometre of N
       width, so the column is chosen at every drive. Cells with transistors
       and TAP meet the well and implant rules alone. FILLX1 stays one site
       wide, holds no tap and, like the kit's one-site filler, is legal only
       between other cells, so it breaks nwell.1 and nwell.4 alone. The
       layout study lists those lone-cell errors. TAP is two sites, so it can
       end a row (three on template 2, whose tap islands stand clear of both
       sides).
     - Built: ``bin/weft check -template`` on every drawn cell in
       ``make test``, with its cases in ``tests/template_check.test``;
       signoff's drc, abutment and lvs checks on TAP, FILLX1, INVX1 and
       INVX4; the tap placement study in ``reports/layout.md``, with Magic's
       and the kit's KLayout DRC on each cell alone; signoff's ``routed``
       check, which runs both DRC decks on the routed block.
   * - 8
     - A pending row under one of signoff's keys for a part that is not
       configured yet, such as ``weft:faults:invx8_finger_short``, has no
       failing item under it, and signoff refuses such a row.
     - Medium
     - A part that signoff cannot fail yet is listed under the project's own
       keys (``release1:...``). Its row moves to signoff's keys once the part
       exists.
     - Built: the ``release1`` rows of ``signoff/pending``. The first CI run
       must end in ``SIGNOFF OPEN``.

Second review
-------------

A later reading of the plan found one more case, in the pending list itself.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 9
     - Release one can never be signed off, because its pending list also
       carries work planned after it: the next release's cells, and clock
       tree synthesis of the block, which has no register sinks until
       sequential cells exist.
     - Medium
     - ``signoff/pending`` holds release-one work only. The next release's
       cells and clock tree synthesis with register sinks are listed in the
       `Roadmap <roadmap.rst>`_. The skew report states that the block's
       clock tree is the structural tree.
     - The content of ``signoff/pending`` now, and ``signoff run --release``
       once release one is cut.

Template 2 review
-----------------

weft cells go into designs whose logic comes from the kit's 3.33 um hs
cells, so every weft cell must abut every hs cell at its sides and across a
shared rail, in every flip. A trial of the first template beside hs cells,
and a reading of the template 2 plan against all 390 hs cells of that height,
found these cases.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - No weft cell of the first template can stand beside an hs cell.
       signoff's abutment check with inv_1 and dfxtp_1 named fails with
       mcon.2, li.3, li.c2, diff/tap.9, li.1 and li.c1 errors, and an hs
       design whose clock tree uses weft's clock buffers fails the kit's
       KLayout deck at every weft cell: ct.2 and li.3 where an hs cell in the
       next row shares the rail, nsdm.1, psdm.1 and psdm.2 at the tap side.
     - High
     - Template 2 moves the nwell and the implant split to the hs height,
       1.66 um, and puts rail li1 and rail mcons on the cell edge, one mcon
       on each site's centre line, as the hs cells have them.
     - Built: ``library.abuts`` in ``signoff/weft.toml`` and
       ``signoff/corners.toml`` names twelve hs cells, so signoff's
       abutment check judges the hs edge at every run; the template check's
       cases for a rail mcon off its site centre line or off the edge, in
       ``tests/template_check.test``.
   * - 11
     - A tap column filled with psdm from 1.66 um meets the hs cells' uneven
       sides (dfxtp_1 has psdm from 1.71 um, dfrtp_1 from 2.04 um, sdfbbp_1
       from 2.16 um) in slivers, corners and notches: 118 of the 390 hs
       cells fail beside it. Islands at the hs tap's own 0.19 um distances
       leave 0.19 um strips against weft's boundary.
     - High
     - Each tap stands in an implant island 0.38 um clear of every cell edge
       and of the split, so every weft side shows the plain split. The tap
       column grows to 0.80 um, and TAP to three sites.
     - Built: the ``tap_inset`` rule of ``tech/template.tcl`` and its cases
       in ``tests/template.test``; the template check's cases for an island
       too close to the split or to a cell edge; signoff's abutment check
       with the twelve hs cells named.
   * - 12
     - In a block's outermost rows the hs cells' 0.19 um implant overhang is
       not filled by a next row, so a weft cell beside an hs tap leaves an
       nsdm neck (nsdm.2), and TAP or FILLX1 between two hs cells an nwell
       notch. No template whose implants end on the cell boundary can fill
       it.
     - High
     - weft cells stay out of an hs design's outermost rows: the weft9t rows
       there are removed after ``initialize_floorplan``. The README, the
       template notes (`Template <template.md>`_) and the user's page on
       flows (`Using weft cells in a flow <flow.rst>`_) say so.
     - Built: ``bench/cts/rows.tcl`` removes the rows in the clock tree
       study's block, and signoff's routed check runs Magic's and the kit's
       KLayout DRC on that block (reports/cts.md).
   * - 13
     - With rail li1 on the edge and the first template's bands (N from
       0.235 um, P to 3.095 um), a drain's li1, which ends 0.08 um past its
       cut, comes within 0.13 to 0.165 um of the rail li1 for some finger
       widths, short of li.3's 0.17 um.
     - High
     - The bands follow from the rail li1: N from 0.275 um and P to
       3.055 um, so the P band is 1.215 um and the unit is N 0.460 um with
       P 1.215 um.
     - Built: ``tests/edge.test``, which sweeps finger widths in 5 nm steps
       across both bands and runs signoff's drc on the cell with the worst
       finger of each band.

Clock tree study
----------------

The clock tree study (``bench/cts``) placed and routed an hs register block
whose clock tree is built from weft's clock buffers, and found one more case.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - The first met1 track clear of a rail lies 0.555 um from the rail's
       centre. The met1 pad of the platform's M1M2_PR via (0.32 by 0.26 um)
       on that track comes within 0.13 um of a 0.59 um rail, short of
       m1.2's 0.14 um, while an hs cell's 0.49 um rail leaves 0.18 um. Over
       a weft cell the detailed router must keep such vias off that track.
     - Medium
     - Open. The 0.59 um rail width is a rule of the template.
     - ``rail-via-track`` in ``tests/template.test``, a listed miss, and the
       detailed routing figures of the `clock tree study report
       <../reports/cts.md>`_.

Tie cells after power-up
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - After power-up at cold or low-supply corners a tie cannot carry
       10 uA: n1 stays near a threshold voltage.
     - Low
     - The Tie cells page names the corners; the cells stay.
     - None: the tie bench reads the operating point.
