# weft

weft generates SKY130 standard cells on 3.33 um rows. From one parameter set it writes every view of an inverter, a buffer, a clock buffer or a tie cell, and of the tap and filler cells that a row needs: the xschem schematic and symbol, the xschem netlist, the CDL netlist, the Magic layout, the GDS that Magic streams from it, and the LEF abstract. It then characterises the cells on their extracted netlists and writes a Liberty file for each corner and a Verilog model for each cell. `make` builds and `cells/` holds all twelve cells of release one: INVX1, INVX2, INVX4, INVX8, BUFX2, BUFX8, CLKBUFX4, CLKBUFX16, TIEHI, TIELO, TAP and FILLX1.

The cells follow the style of the kit's high-speed library: nine met1 tracks, equal rise and fall, and well and substrate taps inside every cell, as chosen for the OSU library in *Design and Characterization of a Standard Cell Library for the SkyWater 130nm Process* (Ene, 2020), section 2.4.

## Requirements

You need the following on PATH, with `PDK_ROOT` naming the folder that holds `sky130A`:

| tool | used for |
|---|---|
| tclsh 8.6 with tcllib | weft itself and its tests |
| xschem 3.4 | netlisting the schematics |
| Magic 8.3 | painting the layouts and writing GDS and LEF |
| ngspice 45 | characterisation and the delay benches |
| OpenSTA (`sta`) | reading the Liberty files of several corners in one timing session, and timing the fan-out block |
| Icarus Verilog (`iverilog`, `vvp`) | compiling and simulating the Verilog models in the unit tests |
| OpenROAD (`openroad`) and the OpenROAD flow scripts' platforms in `FLOW_HOME` | placing and routing the fan-out block on the sky130hs technology and the sky130hd cells |
| KLayout | streaming the routed block to GDS, and the layout study's DRC on each cell alone |
| Yosys | linking the hd tree against the kit's Liberty in the unit tests |
| `signoff` | the project's sign-off: DRC, abutment, LVS, extraction, LEF, originality, and the Liberty and Verilog models against fresh ngspice runs |

`signoff` judges everything that weft builds. Its last line is the verdict, and a cell is signed off only where that line reads `SIGNOFF PASS`. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`, the list of what is not met yet.

## Commands

Build every drawn cell into `build/cells/`:

```
make
```

Build from source, characterise the two CI corners while the unit tests run beside them, merge their library, check the template, place, route and time the fan-out block, run the sign-off at the CI corners, and run the sign-off of the committed 21-corner Liberty against the cells just built:

```
make test
```

`make lib` characterises the drawn cells at the two CI corners and merges the library into `build/lib/`. `make views` copies the built views into `cells/` and merges the library into `lib/`, where both are committed. The sign-off's `rebuilt` check holds the committed copies equal to a fresh build, so run it after every change to the generator or the tables.

The generator itself is `bin/weft`:

| command | writes |
|---|---|
| `bin/weft gen inv -drive D` | INVXD, an inverter of D units |
| `bin/weft gen inv -drive D -wn 0.5 -wp 2.0` | the same with other unit widths of the N and P device, in um; each device is split into the fewest equal fingers that fit its band |
| `bin/weft gen inv -drive D -l 0.3` | the same with another gate length, in um; the contact pitch grows to hold it |
| `bin/weft gen buf -drive D` | BUFXD, a two-stage buffer whose output stage has D units; D must have an entry in the sizing table (2 and 8 have) |
| `bin/weft gen clkbuf -drive D` | CLKBUFXD, a clock buffer of two stages whose output stage has D units; D must have an entry in the sizing table (4 and 16 have) |
| `bin/weft gen clkbuf -drive D -stages S` | the same with S stages; S must be even and have an entry under D in the sizing table |
| `bin/weft gen tiehi` | TIEHI, whose output HI is tied to VPWR through a pfet |
| `bin/weft gen tielo` | TIELO, whose output LO is tied to VGND through an nfet |
| `bin/weft gen tap` | TAP, three sites of well and substrate taps |
| `bin/weft gen fill -width N` | FILLXN, N sites of rails, well and implants |
| `bin/weft check CELL ...` | runs the template check on each CELL, then signoff's drawn checks, and prints the items of each CELL |
| `bin/weft check -template CELL ...` | runs the template check alone |
| `bin/weft char CELL ... -corners ci` | extracts each CELL with `signoff extract`, simulates its 7 x 7 tables and writes `build/lib/weft__CORNER.lib` for each corner; `-corners` takes `ci`, `all` or a comma-separated list of corner names, and `-jobs N` (default 2) sets how many corner sessions run at once |
| `bin/weft lib CELL ... -corners ci` | writes `build/cells/CELL/CELL.v` for each CELL, and merges the LEF, the Liberty files of the corners and the Verilog into `lib/` (`-out DIR` for another folder) |
| `bin/weft balance CELL` | the balance bench that signoff runs at each corner: simulates the 7 x 7 table of CELL, prints `worst_pct`, `misses`, `clock_worst_pct` and `operating_pct`, and writes `build/balance/CELL__CORNER.md` (`-results DIR` for another folder, as the sizing study uses) |
| `bin/weft balance -report` | gathers every `build/balance/*.md` into `reports/balance.md` |
| `bin/weft tie CELL` | the tie bench that signoff runs at each corner: loads the output of TIEHI or TIELO and prints `level_mv` |
| `bin/weft kit CELL` | the kit comparison bench that signoff runs: simulates CLKBUFX4 or CLKBUFX16 at one point, sets it beside `sky130_fd_sc_hd__clkbuf_4` or `clkbuf_16` from the kit's Liberty of the same corner, prints `load_ff`, `energy_fj`, `kit_energy_fj`, `energy_ratio`, `area_um2`, `kit_area_um2`, `area_ratio`, `rise_ps`, `fall_ps`, `slower_ps`, `kit_slower_ps` and `edge_ratio`, and writes `build/kit/CELL__CORNER.md` |
| `bin/weft block CELL ...` | writes the fan-out tree of the drawn CELLs on weft's, the hd and the hs cells, places, routes and times each, simulates the weft tree again in ngspice, and writes `build/block/skew.md` (`-out DIR` for another folder, `-jobs N` for the OpenROAD threads that the three flows share, default 2) |

Every view lands in `build/cells/CELL/`. A run that fails leaves the old views in place and writes its logs to `build/log/CELL/`. Bad input (an unknown kind or option, a drive that is not a positive integer, a stage count that is odd, below 2, not an integer or without a sizing entry, a buffer drive without a sizing entry, a device or finger narrower than the models' 0.42 um or wider than its band, a gate length (N or P) below the models' 0.15 um or off the 5 nm grid, a stage that gives `l` with both `ln` and `lp`, a contact pitch off the 10 nm grid or too narrow for its gates, a stacked stage of more than one finger a device, a missing `PDK_ROOT` or tool, a kit other than sky130A) is refused with a message and exit status 1, and nothing is written.

`bin/weft check` judges cells that are already built in `build/cells/`. The template check reads each cell's GDS and LEF and reports every nwell, diffusion, tap, nsdm and psdm shape that reaches past the cell boundary, every tap implant island that stands less than 0.38 um from the split or from a cell edge, every rail mcon off the edge or off a site centre line and every site centre line without one, and every signal pin that covers no crossing of an li1 track and a met1 track inside the cell. It ends with `template: CELL pass` or `template: CELL fail (N findings)` for each cell. You need `PYTHON_EXE` to name a Python that has the klayout module. The command exits with status 1 when any named cell fails, and refuses a cell that is not in `signoff/weft.toml` or has no GDS or LEF. `make template` runs the template check on every drawn cell, and `make test` runs it between the build and the sign-off.

## Template

Every generator reads the rule table in `tech/template.tcl`. The table below is the same table, and a unit test holds the two equal. Lengths are y from the cell's bottom edge (the VGND rail's centre line), and x from the cell side that holds the tap column.

| rule | value | meaning |
|---|---|---|
| `height` | 3.330 um | cell height, the row pitch |
| `tracks` | 9 | horizontal met1 tracks |
| `site_name` | weft9t | placement site, declared in `tech/weft9t.lef` |
| `site_width` | 0.480 um | site width; every cell is a whole number of sites |
| `met1_pitch` | 0.370 um | horizontal met1 track pitch |
| `met1_offset` | 0.185 um | first met1 track |
| `li1_pitch` | 0.480 um | vertical li1 track pitch |
| `li1_offset` | 0.240 um | first li1 track, and the first site centre line |
| `met2_pitch` | 0.480 um | vertical met2 track pitch |
| `met2_offset` | 0.240 um | first met2 track |
| `rail_width` | 0.590 um | met1 rails, VGND centred on the bottom edge and VPWR on the top edge |
| `rail_li1` | 0.170 um | li1 rail across the cell, centred on each edge, with an mcon of 0.17 um on each site centre line |
| `contact_pitch` | 0.430 um | least source and drain contact pitch along a row of fingers |
| `gate_length` | 0.150 um | shortest L, which every device takes unless its sizing entry gives another |
| `gate_space` | 0.055 um | least spacing of a diffusion contact to a gate (kit rule licon.11) |
| `min_width` | 0.420 um | narrowest finger, the models' smallest width |
| `grid` | 0.005 um | manufacturing grid |
| `taps` | column | placement of the well and substrate taps |
| `implant_split` | 1.660 um | boundary of nsdm below and psdm above, at the height of the hs cells' split |
| `tap_inset` | 0.380 um | least distance of a tap's implant island from the split and from every cell edge |
| `nband_top` | 0.880 um | highest edge of an N finger |
| `nband_bottom` | 0.275 um | lowest edge of an N finger |
| `pband_top` | 3.055 um | highest edge of a P finger |
| `pband_bottom` | 1.840 um | lowest edge of a P finger |
| `gate_contact_y` | 1.520 um | centre of the gate contacts between the bands |
| `nwell_bottom` | 1.660 um | lower edge of the nwell; it runs to the top edge |
| `ptap_left` | 0.505 um | left edge of the p tap |
| `ptap_right` | 0.675 um | right edge of the p tap |
| `ptap_bottom` | 0.505 um | lower edge of the p tap |
| `ptap_top` | 1.155 um | upper edge of the p tap |
| `ntap_left` | 0.505 um | left edge of the n tap |
| `ntap_right` | 0.675 um | right edge of the n tap |
| `ntap_bottom` | 2.165 um | lower edge of the n tap |
| `ntap_top` | 2.825 um | upper edge of the n tap |
| `tap_column` | 0.800 um | width of the column that holds the tap islands |
| `tap_margin` | 1.070 um | least distance from the tap side to the first contact centre |
| `side_margin` | 0.305 um | least distance from the other side to the last contact centre |

weft's cells are placed in rows beside the kit's 3.33 um high-speed cells (sky130_fd_sc_hs), at their sides and across a shared rail, in every flip, so the template's edge is the one that the hs cells have. The nwell spans the cell from `nwell_bottom`, 1.66 um, to the top edge. nsdm fills the cell below `implant_split` and psdm above it, so every side of a weft cell shows the plain split at 1.66 um, and rows that share a rail meet the same implant on both sides of it wherever their cells lie. Every nwell, nsdm, psdm, diffusion and tap shape lies inside the cell boundary, and the well and implant edges lie on it. A cell with transistors, and TAP, therefore meets the well and implant rules alone, and abutted cells form continuous wells and implants in every flip. Magic would otherwise derive the implants from the diffusion, so weft writes them as mask hints in the `.mag` file.

Each rail has li1 0.17 um wide across the whole cell, centred on the edge, and an mcon 0.17 um square centred on the edge on each site centre line (x = 0.24 + 0.48k um), as in the hs cells. Every cell puts these mcons at the same x, so they coincide across flips, mirrored rows and hs neighbours. A source or tap li1 column runs into the rail li1 and has no mcon of its own. The met1 rails are 0.59 um wide, which covers the hs cells' 0.49 um rails. The bands follow from this edge. A drain's contact sits 0.06 um inside its finger, its li1 ends 0.08 um past the contact, and that li1 must keep 0.17 um (li.3) from the rail li1, so the N band starts at 0.275 um and the P band ends at 3.055 um. The P band starts 0.18 um inside the nwell, and the gate contacts lie 0.235 um below it (licon.9 with psdm.5a). `nband_top` is the one band edge that is chosen, and the template refuses one that comes within 0.19 um of the gate contacts (licon.14). Signal pins are on li1, and each covers at least one crossing of an li1 track and a met1 track, with room for a whole mcon around it.

`bin/weft check -template` checks every built cell for shapes past the boundary, for nsdm above the split or psdm below it that stands less than `tap_inset` from the split or from a cell edge, for rail mcons off the edge or off the site centre lines and for site centre lines without one, and for signal pins that cover no track crossing. The layout study runs Magic's full DRC and the kit's KLayout deck on each cell alone, with nothing beside it.

Each cell with transistors carries a p tap and an n tap in a column at its left side (the right side when the cell is flipped). Each tap sits in an implant island of its own, psdm around the p tap below the split and nsdm around the n tap above it, and each island stands 0.38 um clear of the split and of every cell edge. The column is therefore 0.80 um wide, and the first contact column stands 1.07 um from the tap side, so the first finger keeps its implant enclosure past the column and 0.27 um (difftap.3) from the taps. The islands stand clear of the sides because the hs cells' sides are not a clean split (sky130_fd_sc_hs__dfxtp_1 has psdm from 1.71 um, dfrtp_1 from 2.04 um, sdfbbp_1 from 2.16 um), and islands at the hs tap cell's own 0.19 um distances would leave 0.19 um implant strips against weft's boundary. The taps stand apart from the fingers instead of butting the outer source. A butted tap must end flush with the diffusion that it butts, so its implant would reach the rail and meet the mirrored row's other implant at a corner. TAP carries the same two taps, each with one contact column in its middle, in islands that stand clear of both sides, so it is three sites wide. FILLX1 is one site wide and has no room for a tap, so it holds none. Its nwell is 0.48 um wide, below the 0.84 um minimum of nwell.1, and has no tap of its own (nwell.4).

A one-site filler is legal only between other cells, as the kit's one-site filler is. signoff's `drc` check judges FILLX1 in a row between TAP cells and its `abutment` check judges it beside every cell in every flip, and both pass. Alone, FILLX1 breaks the well rules, and `reports/layout.md` lists those errors as the lone-cell errors of such a filler.

An hs cell's implants reach 0.19 um past its rails. In an inner row the next row's cells cover that overhang, but at a block's outer edge nothing does, and no template whose implants end on the cell boundary can fill it. Beside sky130_fd_sc_hs__tapvpwrvgnd_1 at a bare VGND edge, a weft cell leaves a 0.19 um nsdm neck (nsdm.2), and the layout study met exactly that neck in the bottom row of signoff's abutment array. Weft cells must therefore stay out of the outermost rows of an hs block: remove the weft9t rows there after initialize_floorplan.

`reports/layout.md` holds the layout study of this template. `tclsh bench/layout/study.tcl -write` sweeps the unit, draws INVX1, INVX4 and INVX16 with TAP and FILLX1, judges them with signoff beside each other and beside twelve hs cells, and alone, and measures their delay and wire resistance. INVX1, INVX4 and INVX16 take 4, 7 and 18 sites. The first template's study compared the tap column with tap strips along both rails. Strips cannot meet the hs edge, because a p tap strip in a psdm island 0.38 um clear of the bottom edge and of the split would cover the whole N band.

The unit inverter is one N finger and one P finger, with the P finger filling its band: N 0.460 um and P 1.215 um. On the RC-extracted unit, the fanout-of-4 bench at TT 1.80 V 25 C gives equal rise and fall at P/N 2.646 (tf 72.9 ps and tr 73.1 ps on the unit in the same run). That ratio needs more P than the band holds when both bands are split between N and P, so the P finger takes the whole band and the N finger the width that balances it. The schematic sizing bench (`tclsh bench/sizing/run.tcl`, over both bands' 1.82 um) puts equal delay at P/N 2.591, N 0.505 um and P 1.315 um, and caps it the same way at N 0.470 um and P 1.215 um. `tclsh bench/layout/study.tcl -write` made the sweep on extracted netlists and put the unit into `tech/sizing.tcl`.

## Adding a drive

An inverter's drive is its number of units, and one unit is one N finger and one P finger of the widths in `tech/sizing.tcl`. Drive is added by fingers at fixed height, so a drive of D needs D gate columns at the contact pitch. For example, to add INVX2:

1. Run `bin/weft gen inv -drive 2` and look at the views in `build/cells/INVX2/`.
2. Add a rule for `build/cells/INVX2/INVX2.mag` to the `Makefile` and add INVX2 to `DRAWN`.
3. Run `make views` and `make test`, and remove the INVX2 rows from `signoff/pending` once its items pass.

The cell width follows from the finger count: `ceil((1.07 + 0.43 D + 0.305) / 0.48)` sites, so INVX1 is four sites, INVX2 five, INVX4 seven and INVX8 eleven. The P finger fills its band, so a drive of D has D P fingers, and its N width of D x 0.46 um splits into D fingers or fewer (INVX8 has seven of 0.525 um).

INVX8 has eight P fingers of the unit's 1.215 um and seven N fingers of 0.525 um, and its output strap runs across all of them. On its RC-extracted netlist, the fanout-of-4 deck of `bench/delay/` (`tclsh bench/delay/run.tcl fo4 -cell INVX8`) gives tf 76.10 ps and tr 76.92 ps at TT, 1.1% apart, against 72.92 ps and 73.12 ps for INVX1 on the same deck. A fixed 1 ps step gives 76.10 ps and 76.90 ps. The wire resistance from Y to the farthest drain or source (`tclsh bench/layout/resistance.tcl NETLIST Y`) is 321 ohm on the N fingers and 300 ohm on the P fingers, against 294 ohm and 267 ohm in INVX1, so the strap adds little to the contact resistance that every drain has. Rise and fall stay within 5% of each other, so the layout needs no extra straps or contacts.

## Buffers

A buffer is a chain of an even number of inverting stages, from A through the inner nets n1, n2 and so on to Y. Stage k of S has drive / taper^(S-k) units, so the last stage has D units and each stage before it is taper times smaller. A fraction of a unit is allowed. Each stage takes its own per-unit N and P widths from the sizing table, and each device's total width is rounded to the 5 nm grid and split into the fewest equal fingers that fit its band. Unequal finger counts on N and P, and P/N ratios below 1, are therefore normal. A total or finger width below 0.42 um is refused, as is a buffer whose first stage would fall below it.

`tech/sizing.tcl` holds the buffers' entries by drive and the clock buffers' entries by drive and then stage count. Each drive has an entry of its own, because the sizing studies may choose another taper, and for a clock buffer another first stage, for each. `weft gen buf -drive 4` is therefore refused with a message that lists the drives in the table, and nothing is written. `clkbuf` without `-stages` takes the drive's two-stage entry.

| key | meaning |
|---|---|
| `stages` | per-unit `wn` and `wp` of each stage in nm, first stage first |
| `taper` | units of each stage over the units of the stage before it |
| `load` | added gate load on n1, in plain units (N 0.460 um, P 1.215 um) for each unit of the first stage |
| `load_l` | gate length of the load devices in nm, 150 unless given |

A stage may also carry these keys:

| key | meaning |
|---|---|
| `l` | gate length of the stage's devices in nm, 150 unless given |
| `ln` | gate length of the stage's nfets in nm, `l` unless given |
| `lp` | gate length of the stage's pfets in nm, `l` unless given |
| `stack` | devices in series in each of the stage's N and P branches, 1 unless given |
| `pitch` | contact pitch of the stage in nm, by default the least that holds its gates |

The least contact pitch is the contact, a gate space on each side, the gates and a poly space (0.21 um, kit rule poly.2) between stacked gates, rounded up to 10 nm so that half a pitch stays on the grid, and never below `contact_pitch`. A 0.30 um gate takes 0.58 um, and two 0.15 um gates in series take 0.79 um. A stacked stage is drawn with one N and one P finger, each holding its gates in series between two contacts, and the schematic draws the same chain (MN1_1, MN1_2 and so on, with inner nets s1n1 and s1p1). A stack that needs more than one finger is refused.

With `ln` and `lp` a stage's nfets and pfets take gate lengths of their own. `l` may go with one of them, which the other then takes, but a stage that gives all three is refused. Each gate is drawn `ln` wide over the N diffusion and `lp` wide over the P diffusion, both from the same left edge, and the wider part runs on through the poly bar at the gate contact, so the width steps on the bar at least 0.13 um (poly.8) past the diffusion of the wider gate. The longer of the two sets the contact pitch and the spacing of stacked gates, and the netlists give each nfet `ln` and each pfet `lp`. The load keeps its one `load_l`.

The load is an nfet with its drain, source and body on VGND and a pfet with all three on VPWR, both gated by n1. They follow the stages in the netlist as one more device pair, so a two-stage buffer's load is MN3 and MP3. A load of 0 adds no devices.

The `clkbuf` entries come from the clock buffer study and the `buf` entries from the buffer study, both below.

A study can build a candidate from its own entry without editing the table. In Tcl, after sourcing `src/weft.tcl`, the following writes CLKBUFX4 into `build/sizing/c03/CLKBUFX4/`, and the logs of a failed run into `build/sizing/c03/log/CLKBUFX4/`:

```
set entry {stages {{wn 460 wp 1215 ln 300} {wn 460 wp 1100}} taper 4 load 2}
::weft::views::generate [::weft::cells::buffer clkbuf 4 2 $entry] build/sizing/c03
```

The stages are drawn left to right, with the load between the first and second stage. Each stage's output bar is joined to the next stage's input pad by li1 along the pin row, and this n1 link runs over the load, whose contact columns all tie to their rails below and above it. Where two of these meet, the gap depends on the last contact column of the one on the left:

| last column on the left | gap | diffusion |
|---|---|---|
| a source (even column count) or a load's column | 0.13 um | shared, with one contact column in the middle of the gap |
| a drain (odd column count) | 0.52 um | broken, 0.27 um apart |

The 0.13 um gap keeps the next input pad's poly 0.21 um from the last gate on the left. A device that ends one column short of its neighbour keeps at least 0.27 um of diffusion space across the gap too.

| cell | units per stage | load | sites |
|---|---|---|---|
| CLKBUFX4 | 1, 4 | 6 | 15 |
| CLKBUFX4, `-stages 4` | 1, 1.59, 2.52, 4 | 9 | 24 |
| CLKBUFX16 | 1, 16 | 1 | 20 |
| BUFX2 | 1.14, 2 | 0 | 7 |
| BUFX8 | 4, 8 | 0 | 13 |

These are the widths with the current sizing table on template 2. The load column gives the whole load on n1 in plain units. CLKBUFX4's first stage has a 0.20 um nfet gate and a 0.15 um pfet gate. CLKBUFX16's output stage takes 13 N fingers of 0.565 um and 15 P fingers of 1.17 um, and its one-unit first stage splits its 1.295 um of P into two fingers. The four-stage CLKBUFX4 keeps the first template's entry, whose P widths past the 1.215 um band are split into fingers.

## Clock buffer sizing

A clock buffer cannot be sized stage by stage for equal rise and fall. At a 1.5 ns input slew the input ramp lasts 2.5 ns, so a first-stage switching point 1% of VDD away from VDD/2 moves the two edges about 25 ps apart. The switching point of a plain inverter moves by 2 to 3% of VDD between TT 1.80 V 25 C and SS 1.60 V 100 C, so a buffer balanced at TT misses the 10% limit at slow slews at one corner or the other. A clock buffer therefore slows its first stage's output n1, so that n1 ramps slowly enough to follow a slow input, and the second stage's drift then cancels most of the first's. n1 is slowed by MOS-capacitor load devices, by a first stage that is small against the output stage (a large taper), by longer first-stage gates or by two first-stage devices in series. The first stage's switching point sets where the slow-slew points sit, and the output stage's P/N sets the balance at the heaviest loads. A longer gate on both first-stage devices pulls the switching point down, because the pfet loses more current than the nfet, while a longer nfet alone hardly moves it at TT and lowers it by about 1% of VDD at SS (the table in bench/sizing/README.md). The first stage may therefore take unequal N and P gates (`ln` and `lp`).

A clock buffer switches every cycle, so among the sizings that balance, the study takes the one that draws the least energy. A non-inverting clock buffer also adds its rise and fall difference at its operating point to the tree's duty-cycle distortion at every level, so the study ranks on energy only the candidates that balance there too. The study is `bench/sizing/clkbuf.tcl`. Each candidate is built with `::weft::cells::buffer` into its own folder under `build/sizing/clkbuf/XD/`, extracted with `signoff extract` (with `-D cells=` pointing `signoff/weft.toml` at the folder), and run through the balance bench at both CI corners with the corner's model header, as signoff runs it. A candidate's score is the larger worst_pct of the two corners, and its operating difference the larger operating_pct (see the Balance section). A candidate whose score is above 10% is never chosen. The choice is made in this order:

1. Among the candidates whose score is at most 9% and whose operating difference is at most 2%, the least energy per cycle wins, then the smaller area, the shorter small-load delay (the mean of rise and fall at TT, 0.1225 ns and 0.5 fF) and the earlier candidate.
2. When none of them is within 2%, the least operating difference among the candidates within 9% wins, then the same order.
3. When none is within 9%, the least score wins, then the same order.

A candidate whose balance bench printed no operating_pct ends the study with an error. The candidate tables of the record and the report give worst_pct and operating_pct at each corner side by side.

The energy per cycle is read from the candidate's own TT balance table at 0.1224745 ns, at the energy load: the input capacitance of 4 units of the candidate's output stage. That is four times INVX1's A capacitance in the committed TT Liberty, scaled by the output stage's N plus P width against the unit's, 9.39 fF for an output stage of 0.460 um and 1.100 um a unit. The energy is linear in load between the two table loads around it, and it is the rise plus the fall energy plus C VDD^2 at 1.80 V, the sum that bench/char's README explains. `tests/study_energy.test` holds the same figure, from the balance bench's TT table of each clock buffer as now drawn, within 2% of the same sum from the committed Liberty.

Each drive has its own coarse grid (`coarse` in `bench/sizing/clkbuf_study.tcl`), on the unit of template 2: the output stage has the unit's N of 0.460 um per unit, and P 1.00, 1.10 or 1.215 um. Both grids cover MOS-capacitor loads, long-channel loads, longer first-stage gates on both devices, first stages whose nfet takes the longer gate (N and P gates of 0.30 and 0.15, 0.30 and 0.20, 0.40 and 0.20 or 0.50 and 0.25 um) and two first-stage devices in series. Drive 4's grid starts with the current two-stage entry and takes loads of 2 to 5 units, because on this unit the output stage's gates load n1 less against the first stage than on the first template. Drive 16's grid tries first stages of 4, 2 and 1 units. A series first stage takes N 0.420, 0.440 or 0.460 um a unit, which keep the switching point of the single pair within 0.6% of VDD. From the leader of each first-stage family (its units and its stack) whose worst is within 15%, a pattern search then tries one step up and one step down on every stage's P width, the first stage's N width, the load, the first stage's N and P gate lengths and the load's gate length. It halves the steps (from 80 nm, 40 nm, 1 unit, 50 nm and 200 nm, down to 20 nm, 10 nm, 0.5 units, 25 nm and 100 nm) when no neighbour leads, and `-rounds` limits the rounds of each family. A series first stage came closest to the limit at far less energy on the first template, so its family steps the N width by 20 nm down to 5 nm and runs twice the rounds. Candidates run `-jobs` at a time (default 4), each in its own folder with one ngspice thread, in a fixed order.

```
tclsh bench/sizing/clkbuf.tcl -drive 16 -jobs 8 -rounds 3 -write
tclsh bench/sizing/clkbuf.tcl -drive 4 -jobs 8 -rounds 3 -write
```

The run prints every candidate as it ends and writes its section of `build/sizing/clkbuf/record.md`. With `-write` it also writes the drive's section of `reports/clkbuf_sizing.md`, and puts the choice into `tech/sizing.tcl` as the drive's two-stage entry. For drive 4 the choice goes in when it sits in a better tier of the order above than the current entry (within 9% and 2% against outside them, within 9% against outside, within 10% against outside), and otherwise only when it comes first in that order at an equal or smaller area. The report says why an entry is kept. Each section ends with the chosen candidate beside the kit's clock buffer of the same drive, at the energy point, from the kit's TT Liberty.

The runs of 2026-12-21 on template 2, `tclsh bench/sizing/clkbuf.tcl -drive 16 -jobs 5 -rounds 1 -write` and `tclsh bench/sizing/clkbuf.tcl -drive 4 -jobs 8 -rounds 2 -write`, chose these two-stage entries. Their tables are in `reports/clkbuf_sizing.md`.

| cell | candidate | taper | first stage N / P per unit, gates (um) | output P per unit (um) | load per first-stage unit | worst_pct TT / SS | operating_pct TT / SS | clock_worst_pct TT / SS | energy | small-load delay | area | candidates | run time |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| CLKBUFX16 | c023 | 16 | 0.460 / 1.295, 0.15 | 1.10 | 1 | 5.33 / 8.76 | 3.31 / 4.48 | 5.33 / 5.23 | 257.83 fJ | 279.3 ps | 31.97 um2 | 54 | 3193 s |
| CLKBUFX4 | c053 | 4 | 0.460 / 1.215, N 0.20 and P 0.15 | 1.10 | 6 | 6.59 / 9.13 | 2.70 / 6.28 | 6.59 / 8.84 | 124.34 fJ | 207.2 ps | 23.98 um2 | 76 | 1489 s |

Every output stage has the unit's N of 0.460 um per unit. Drive 16 ran 5 candidates at a time, and drive 4 ran 8 at a time beside it, on the machine's 8 cores. Drive 16 ran one round of the pattern search and drive 4 two (four for its series family), to keep the runs short, so neither search went as far as the earlier runs of three rounds. Neither choice reaches 2% at the operating point, so the study took, for CLKBUFX16, the least operating difference of the 2 candidates within 9%, and for CLKBUFX4, where none was within 9%, the least worst of the 2 within 10%. CLKBUFX4's earlier entry (c000 of its run, drawn on template 2) reached 12.59% at SS, so c053, within the limit, took its place.

What the runs show:

- A longer nfet gate in the first stage is what brings CLKBUFX4 within the limit. With N 0.20 um and P 0.15 um gates (c043, load 5) the worst falls to 6.69% / 9.77% from 9.66% / 11.08% with plain gates (c011), because at SS the longer nfet lowers the first stage's switching point, which sat high, while at TT it hardly moves it. A longer pfet (N 0.15 um and P 0.20 um) or a longer gate on both devices moves the switching point the other way and misses by far, with a worst of 49% to 73%.
- On the unit of template 2, CLKBUFX4 needs a larger load on n1 than before, 5 or 6 units against 4.5 on the first template's wider output stage, and the largest loads cost energy: c053 draws 124.34 fJ against 110.0 fJ for c052 (load 4, 7.39% / 10.63%).
- Two first-stage devices in series draw the least energy, 80 to 87 fJ on CLKBUFX4, but the N band leaves no room to narrow their nfets below the models' 0.42 um, so the best (c058, N 0.420 um, output P 1.02 um) reached 12.13% / 13.32%.
- Long-channel loads give the same capacitance in fewer columns, and none was within 10% (CLKBUFX4's best, c056, 11.86% / 7.83%).
- On CLKBUFX16, a one-unit first stage (taper 16) balances best, and the chosen c023 is slow: 279.3 ps at the small load against 180 to 200 ps with a first stage of 2 units (taper 8), whose best (c039, half a unit of load with 0.50 um gates and a 0.20 um first-stage nfet gate) reached 8.02% / 9.70%, just past 9%.

The four-stage entry of drive 4 comes from the run of 2026-12-19 (`tclsh bench/sizing/clkbuf.tcl -jobs 8 -rounds 5 -write`, 98 candidates in 73 min), whose table the history of `reports/clkbuf_sizing.md` keeps: c093, 6.39% / 6.45%, 314.0 ps and 35.16 um2. The four-stage buffer balances better but is 1.7 times slower and 1.7 times larger, so CLKBUFX4 keeps two stages.

## Buffer sizing

BUFX2 and BUFX8 are sized for speed as the stage before them sees it. Their entries come from `bench/sizing/buf.tcl`, which shares the clock buffer study's runner (`bench/sizing/runner.tcl`). Each candidate is built with `::weft::cells::buffer` into its own folder under `build/sizing/buf/`, extracted with RC by `signoff extract` and simulated once at TT 1.80 V 25 C on one ngspice thread.

The deck drives A with an ideal ramp of 0.1225 ns from 20% to 80%, the stimulus of the delay bench's point deck, and loads Y with the buffer's own fanout of 4. That load is four unit inverters of the output stage's per-unit widths for each unit of drive, so 8 for BUFX2 and 32 for BUFX8. Each is a sky130_fd_pr__nfet_01v8 and pfet_01v8 pair with L 0.15 um and an open output, written out one by one because ngspice ignores m on a subcircuit instance. The load hangs from Y through a 0 V source, and the charge through it over each edge, divided by VDD, is the load in fF that the report gives (the mean of both edges). The charge that the ramp's own source drives into A, divided by VDD in the same way, is the input capacitance. tr and tf are the delays from A to Y rising and falling, 50% to 50%.

An ideal ramp charges nothing for the input capacitance, so on its own the mean delay always favours the largest first stage, and the first run on the first template chose the smallest taper on its grid for both drives. Each candidate is therefore scored with the delay that its input adds to the stage before it, taken as INVX1: the mean of INVX1's rise and fall delay at 0.1225 ns into the measured input capacitance, from the committed TT Liberty.

| figure | rule |
|---|---|
| kept | tr and tf within 5% of their mean |
| score | the mean of tr and tf plus INVX1's delay into the input (driven), least first |
| tie | the smaller area from the LEF, then the earlier candidate |

The mean, the difference and the driven delay are rounded to 0.01 ps and 0.01% before they are compared, so the printed figure is the one that is judged. A candidate whose run fails or that leaves no result ends the study with an error, and is never scored.

The coarse grid crosses each drive with the taper (1.25, 1.5, 1.75, 2, 2.5, 3 and 4) and each stage's P width per unit (0.85, 1.05, 1.25 and 1.45 um), 224 candidates, with the unit's N of 0.460 um per unit in every stage. The generator refuses 96 of them, because their first stage would need an N finger below 0.42 um: BUFX2 with a taper of 1.25, 1.5, 3 or 4 (a first stage of 1.6 or 1.33 units needs two N fingers, and one of 0.67 or 0.5 units is too narrow), and BUFX8 with a taper of 3. The report lists them as not buildable, with the generator's message. From the best candidate of each drive a pattern search then moves each stage's P width one step each way, and halves the step from 160 nm down to 20 nm when no neighbour is better. `-rounds` (default 6) limits the rounds of each drive. You run the study with:

```
tclsh bench/sizing/buf.tcl -jobs 6 -write
```

The run prints each candidate as it ends and writes the table to `build/sizing/buf/record.md`. With `-write` it also puts the chosen entry of each drive into `tech/sizing.tcl` and the table into `reports/buf_sizing.md`.

The run of `tclsh bench/sizing/buf.tcl -jobs 2 -rounds 6 -write` on 2026-12-21 tried 165 candidates in 991 s, 2 at a time beside the clock buffer studies on an 8-core machine, and chose:

| cell | candidate | taper | P per unit, stage 1 / 2 | tr | tf | mean | difference | input | driven | load | area |
|---|---|---|---|---|---|---|---|---|---|---|---|
| BUFX2 | c004 | 1.75 | 1.05 / 0.85 um | 144.86 ps | 137.86 ps | 141.36 ps | 4.95% | 2.63 fF | 205.37 ps | 13.42 fF | 11.19 um2 |
| BUFX8 | c163 | 2 | 0.83 / 0.67 um | 151.31 ps | 146.01 ps | 148.66 ps | 3.57% | 7.92 fF | 246.84 ps | 46.96 fF | 20.78 um2 |

The best driven delay of each taper shows where the input starts to cost more than it gains:

| taper | BUFX2 mean | BUFX2 driven | BUFX8 mean | BUFX8 driven |
|---|---|---|---|---|
| 1.25 | not buildable | | 139.33 ps | 260.87 ps |
| 1.5 | not buildable | | 143.21 ps | 255.44 ps |
| 1.75 | 141.36 ps | 205.37 ps | 147.82 ps | 253.16 ps |
| 2 | 146.17 ps | 208.17 ps | 148.66 ps | 246.84 ps |
| 2.5 | | | 158.53 ps | 252.34 ps |
| 4 | | | 178.44 ps | 257.11 ps |

The mean delay alone still falls all the way to the smallest taper, but BUFX8's driven delay is least at a taper of 2, with a first stage of 4 units. BUFX2's least lies at 1.75, the smallest taper whose first stage the N band holds in one finger. BUFX2 rows at tapers of 2.5 and more, and the empty cells, had no kept candidate in the grid. Near each choice the driven delay changes by about 1 ps across the P widths, and the least lies close to the 5% limit on rise and fall, because a narrower P lowers each stage's gate load but slows the rising edges.

The load is 1.68 fF per load inverter for BUFX2 and 1.47 fF for BUFX8. A unit test runs the deck with 4 loads of the unit's widths (0.460 and 1.215 um) and measures 8.37 fF, 17% below four times INVX1's input capacitance in the TT Liberty (2.52 fF), which is measured on the extracted cell with its poly bar, input pad and li1. That test fails its 15% bound and is a listed miss in `tests/misses.txt`. The study's load is therefore lighter than 4 real INVX1s. Another unit test runs the deck on the committed BUFX2 and holds the measured input capacitance within 15% of BUFX2's A capacitance in the TT Liberty, and a third holds INVX1's delay at a point of its table and halfway between two loads against a direct read of the Liberty.

A buffer has no balance limit at each table point. The report still gives each chosen candidate's figures from `weft balance` on its extracted netlist at both CI corners, beside those of the kit's buffers from `bench/char/balance_kit.tcl`:

| cell | corner | worst_pct | points above 10% | clock_worst_pct |
|---|---|---|---|---|
| BUFX2 | tt_025C_1v80 | 32.20 | 21 | 32.20 |
| BUFX2 | ss_100C_1v60 | 28.08 | 21 | 13.31 |
| sky130_fd_sc_hd__buf_2 | tt_025C_1v80 | 64.60 | 44 | 56.20 |
| sky130_fd_sc_hd__buf_2 | ss_100C_1v60 | 42.70 | 42 | 42.70 |
| BUFX8 | tt_025C_1v80 | 50.83 | 40 | 50.83 |
| BUFX8 | ss_100C_1v60 | 34.92 | 25 | 34.92 |
| sky130_fd_sc_hd__buf_8 | tt_025C_1v80 | 101.30 | 46 | 76.60 |
| sky130_fd_sc_hd__buf_8 | ss_100C_1v60 | 68.70 | 46 | 68.70 |

The chosen output stages have a P/N of 1.85 (BUFX2) and 1.46 (BUFX8), so at the heaviest loads Y rises much later than it falls. The kit's tables end at other loads (0.316 pF for buf_2 and 5.0 pF for buf_8), so the two grids share the slews but not the loads.

## Tie cells

A tie cell gives a constant to an input that a design ties off, so that no gate in the design is wired straight to a rail. In TIEHI the pfet MP1 connects HI to VPWR. Its gate n1 is held low by the nfet MN1, whose gate and drain are both on n1 and whose source is on VGND. TIELO is the mirror: the nfet MN1 connects LO to VGND, and its gate n1 is held high by the diode-connected pfet MP1. Neither cell has an input, and the taps in the cell tie the bodies as in every other cell.

| cell | ports | output device | diode-connected device | LEF class | Liberty function |
|---|---|---|---|---|---|
| TIEHI | HI, VPWR, VGND | pfet, W 1.215 um | nfet, W 0.46 um | CORE TIEHIGH | "1" |
| TIELO | LO, VPWR, VGND | nfet, W 0.46 um | pfet, W 1.215 um | CORE TIELOW | "0" |

Both devices are one unit, L 0.15 um, and the cell is four sites wide, as INVX1. The layout is the inverter's: one poly gate crosses both devices and is contacted between the bands. The diode-connected device's drain runs into the gate pad, which is no pin, while the output device's drain stands alone, clear of the pad, and carries the output pin on li1. The pin is an li1 bar on the met1 track nearest the middle of the drain's contacts, and it reaches to the next li1 track.

The output must stay within 100 mV of its rail with 64 INVX1 inputs and 10 uA on it, which the tie bench below checks. One unit meets that with room to spare. In `signoff run signoff/weft.toml` on the cells drawn on template 2 (unit N 0.46 um, P 1.215 um), the rows `tiehi_level` and `tielo_level` read, on the RC-extracted cells:

| corner | VPWR - V(HI) | V(LO) |
|---|---|---|
| tt_025C_1v80 | 34.65 mV | 26.16 mV |
| ss_100C_1v60 | 43.58 mV | 40.62 mV |

On the first template's unit (N 0.605 um, P 1.66 um) the same rows read 26.6 mV and 20.3 mV at TT. There, a lone device as the extraction writes it (without the schematic's `nrd` and `nrs`), with its gate at the far rail and 10 mV across it, had 2.10 kohm for the pfet and 1.56 kohm for the nfet, that is 21.0 mV and 15.6 mV at 10 uA, and the extracted wiring added the rest. The narrower unit of template 2 raises both levels about in proportion to its widths.

`weft char` extracts a tie and simulates its operating point alone. With the output open, no junction in the extracted tie is biased, and its supply current lies below what the operating point resolves (ngspice's default current tolerance of 1 pA, which is 0.0018 nW at 1.8 V). Its `cell_leakage_power` is therefore written as 0. A tie that returns more than that to its supply stops the run. A tie has no timing group, and its Verilog model is an `assign` of the constant (`assign HI = 1'b1;`) with no `specify` block.

### Tie bench

A tie output may sag from its rail only a little under load, because a net that sits between the rails wastes current in the gates that it drives and takes longer to recover from a coupled edge.

`bin/weft tie CELL` is the tie bench that signoff runs as a command bench, once for each corner, on the netlist that `signoff extract` writes from the tie cell's layout. It reads the same `SIGNOFF_*` variables as the balance bench and writes the deck `tie.sp`, its `.spiceinit` and the log `tie.log` in the run's folder. The deck includes the corner's header, the tie cell's netlist and INVX1 from `cells/INVX1/INVX1.spice`. The tie output drives the inputs of 64 INVX1, whose outputs are left open, and a DC current of 10 uA is drawn out of HI or driven into LO. ngspice finds the operating point on one thread, and the bench prints the output's distance from its own rail:

| figure | meaning |
|---|---|
| `level_mv` | VPWR less V(HI) for TIEHI, V(LO) for TIELO, in mV to 0.0001 mV |

At the operating point the inverter inputs draw only leakage, so the level is close to 10 uA times the on-resistance of the tie transistor. The bench does not judge the level. Signoff's rows `tiehi_level` and `tielo_level` in `signoff/weft.toml`, on the benches `tie_tiehi` and `tie_tielo`, hold it to at most 100 mV at both CI corners. 100 mV at 10 uA is an output resistance of at most 10 kohm, so an edge that couples onto a tie net of 20 fF dies out within about 0.2 ns (10 kohm x 20 fF). The bench's progress line on stderr gives the level, the rail and the corner.

The bench refuses a cell other than TIEHI and TIELO, a missing or bad variable, a netlist without `.subckt TIEHI HI VPWR VGND` (`.subckt TIELO LO VPWR VGND` for TIELO) and a missing INVX1 netlist with exit status 1 before it writes anything. An ngspice error, a log without exactly one number for the output and for VPWR, and an output beyond its rail end the bench with exit status 1. The message names the deck and log, and no figure is printed.

You can run the bench alone at both CI corners with:

```
signoff sim signoff/weft.toml tie_tiehi tie_tielo
```

`tests/tie.test` runs the bench at TT 1.80 V 25 C on netlists of the two circuits in `tests/cases/tie/`, with unit devices (N 0.605 um, P 1.66 um, L 0.15 um), and compares each level with 10 uA times the on-resistance of the lone tie transistor at 2 mV across it, with its gate at n1:

| cell | bench | on-resistance | 10 uA x on-resistance |
|---|---|---|---|
| TIEHI | 24.29 mV | 2404 ohm | 24.04 mV |
| TIELO | 18.57 mV | 1841 ohm | 18.41 mV |

## Characterisation

`weft char` characterises each cell on the netlist that `signoff extract` writes from its layout, with wire resistance, because signoff's `arcs` check simulates that same netlist again. Each corner runs as one ngspice session in its own folder, `build/char/CORNER/`. The session loads the corner's models once, by writing out the corner's section of the kit's combined model library as `.include` lines, and runs on one thread. It holds every cell being characterised, each with its own supply, input source and load, so one transient serves all cells at a table point. A `.control` block walks the 49 points with `alterparam` and `reset` and writes each point's waveforms with `wrdata`. When a session ends, a Tcl process of its own (`src/collect.tcl`) measures its waveforms (`src/wave.tcl`) and takes one of the `-jobs` places until it is done, so that the 21 corners are measured side by side instead of one after another. The corners with the lowest supply start first, because they run longest.

| quantity | definition |
|---|---|
| table | 7 input slews x 7 loads |
| input slews | 0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428 and 1.5 ns, those of the kit's hd tables |
| loads | 0.5 fF to 0.18 pF per unit of drive, in equal ratios (INVX1 0.5 fF to 180 fF, INVX4 0.5 fF to 720 fF); the largest is the output's `max_capacitance` |
| input waveform | a straight ramp whose 20% to 80% time is the table slew, so the full swing takes slew / 0.6 |
| delay | 50% of the input to 50% of the output |
| transition | 20% to 80% of the output, `slew_derate_from_library` 1 |
| pin capacitance | charge into A over the whole edge, divided by VDD, for each edge, at 0.1224745 ns and the fourth load |
| energy | energy from VPWR over each edge, less leakage, less C VDD^2 of the load on the edge where the cell charges it |
| leakage | VPWR current times VDD at the operating point with A low and with A high, and their mean for the cell; a tie's at its one operating point |

A cell's timing sense follows its kind. An inverter's output falls on the rising input, and the output of a buffer or clock buffer rises on it, so `cell_rise`, `rise_transition` and `rise_power` always come from the edge on which the output rises. The Liberty group of a buffer has the function `A` and `timing_sense` `positive_unate`.

Each point runs the input up, then down. After each input ramp the output gets 0.4 ns plus up to 6 ns, in proportion to the load's place in the table, to settle within 2% of VDD of its rail. The wait from the end of the first input ramp to the start of the second must also be at least four times the time from the end of the first ramp to the output's midpoint, because a clock buffer's inner node settles long after its output. At ss_100C_1v60, 0.01 ns and 0.5 fF, CLKBUFX4's output once crossed 0.18 ns after the ramp and the second ramp came 0.4 ns after it, and its fall delay came out 6.6% short of a run with three times the window. With this rule, CLKBUFX4's and INVX1's delays at both CI corners lie within 0.2%, and their transitions within 0.3%, of that longer run. Points whose outputs are still between the rails at the end of an edge, still at the rail they started from (a cell slower than the window, as some of the clock buffer study's candidates were), or whose second edge came too soon, run again, in a session of their own, with twice that time, at most three times, because at slow corners such as `ss_n40C_1v28` some outputs need longer. The points that settled keep their first measurement. The measured input slew must be the table's within 1%, or the run stops. The time step is a twentieth of the input ramp, between 1 ps and 10 ps, with the integration settings of signoff's own decks (`klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15`). A unit test compares one INVX1 point with a run at a fixed 1 ps step.

A run that cannot finish writes no Liberty file and removes the one of each corner that it was asked for. That happens for an unknown corner or cell, a cell with no generated views or no extracted netlist, an ngspice error and a failed measurement. The message names the session's deck and log.

`bench/char/session.tcl` runs `weft char` on the drawn cells and prints each corner session's transients and times. `bench/char/compare.tcl` sets each inverter, buffer, clock buffer and tie cell beside the nearest cells of the kit's hd library, at TT or SS, on area, pin capacitance, delays, transitions, energy per cycle and leakage, at one table point (0.1223 ns and 10 fF unless `-slew` and `-load` say otherwise). At 0.1223 ns and 16 fF at TT, CLKBUFX4 has a rise delay of 216.9 ps and a fall delay of 224.6 ps, against 176.0 ps and 189.7 ps for sky130_fd_sc_hd__clkbuf_4 (`tclsh bench/char/compare.tcl lib/weft__tt_025C_1v80.lib -load 16`).

## Liberty and Verilog

There is one Liberty file for each corner, `weft__CORNER.lib`, and each names its library after its file (`weft__tt_025C_1v80` and so on) and holds the corner's operating conditions. The kit names its libraries the same way, so a timing session of several corners can hold them side by side. `tests/sta.test` reads the two CI corners' files into one OpenSTA session with two corners and fails on any warning or error. It follows the kit's hd library in units (ns, V, pF, mA, kohm, nW) and thresholds (50% for delays, 20% and 80% for transitions). Every cell has the power pins VPWR and VGND. TIEHI and TIELO have an output pin with the function "1" or "0" and no timing. TAP and FILLX1 carry area and power pins only, and are marked `dont_use`. Areas come from the LEF.

Each cell's Verilog model is `CELL.v` beside its other views, with the power pins under `USE_POWER_PINS`. An inverter is a `not` primitive with the path `(A -=> Y)`, and a buffer or clock buffer a `buf` primitive with the path `(A => Y)`. Their `specify` delays are `cell_rise` and `cell_fall` of the TT Liberty at 0.1224745 ns and 10 fF. `weft lib` writes the models and merges `weft.lef` (the site and every cell), `weft.v` and the Liberty files into one folder. The LEF views carry no nwell, because the sky130hs technology LEF has no such layer and OpenROAD drops every pin that names one, so the view writer removes the well shapes that Magic writes. It also removes Magic's `NOWIREEXTENSIONATPIN`, which OpenROAD reports as obsolete since LEF 5.6. `tests/lef_read.test` reads `weft.lef`, and each cell's LEF after `tech/weft9t.lef`, in OpenROAD on the sky130hs and the sky130hd technology LEF, and fails on any ODB warning or error and on any pin whose li1 or met1 rectangles in the LEF differ in number from those in OpenROAD's database.

## Balance

A clock buffer must rise and fall alike, so that the clock keeps its duty cycle through a tree. At each point of the buffer's 7 x 7 table, the rise and fall delay must differ by at most 10% of their mean. `bin/weft balance CELL` is the testbench that signoff runs as a command bench, once for each corner, on the netlist that `signoff extract` writes. It simulates the whole table in one ngspice session with the characteriser's deck and measurements, so its delays are those of the Liberty tables. The deck includes the header that signoff writes for the corner, which holds the models, the temperature and the supply, instead of the characteriser's own model lines.

The bench reads the corner from the environment that signoff sets:

| variable | holds |
|---|---|
| `SIGNOFF_HEADER` | models, temperature and supply of the corner |
| `SIGNOFF_NETLIST` | the extracted netlist, with `.subckt CELL A Y VPWR VGND` |
| `SIGNOFF_DIR` | the run's folder, where the deck, its log and the waveforms are written |
| `SIGNOFF_CORNER` | the corner's name |
| `SIGNOFF_VDD` | the supply in V |
| `SIGNOFF_TEMP` | the temperature in C |

The measured delays go to `balance_table.tsv` in the run's folder, one line per point with the columns `slew_ns`, `load_pF`, `rise_ns`, `fall_ns`, `rise_energy_fJ` and `fall_energy_fJ`. The two energies are the internal energy of each output edge, as in the Liberty's power tables, and can be negative at small loads. The figures are then computed from that file alone, with the load bound of operating_pct, and a file that lacks one of the 49 points, holds one twice, holds a slew, load or delay that is not a positive number or an energy that is not a number fails the bench:

| figure | meaning |
|---|---|
| `worst_pct` | the largest `abs(rise - fall) / ((rise + fall) / 2) x 100` over the 49 points |
| `misses` | the number of points above 10% |
| `clock_worst_pct` | the largest of the same over the points whose input slew is at most 0.2823 ns, the range of a built clock tree |
| `operating_pct` | the largest of the same over the points whose input slew is at most 0.2823 ns and whose load is at most four times the energy load (the input of 4 units of the cell's output stage, so loads up to 37.56 fF for CLKBUFX4 and 37.46 fF for CLKBUFX16 as now drawn), where a clock tree runs the cell |

The energy load is that of the Clock buffer sizing section, computed from the cell's own description and INVX1's input capacitance in the committed TT Liberty, so a cell without a stage description or a missing TT Liberty stops the bench before it simulates. Each point's percentage is rounded to 0.0001 % before it is compared, so the printed figure is the one that is judged, and a point at exactly 10% is not a miss. The bench prints the four figures as `name = value` lines, then one line for each missing point with its slew, load, rise and fall delay and percentage. It writes the same figures, the operating region and the point that sets operating_pct to `build/balance/CELL__CORNER.md`, and `bin/weft balance -report` gathers every such file into `reports/balance.md`.

While you work on a clock buffer, `signoff sim` runs the bench alone at one corner and prints its figures (read `signoff help spec`). A missing variable, an unknown cell, a cell without an arc from A to Y and a netlist without the cell's subcircuit are refused with exit status 1 before anything is written. An ngspice error or a failed measurement ends the bench with exit status 1, names the deck and log, and prints no figures.

### The clock buffers beside the kit's

`signoff run signoff/weft.toml` runs the bench on CLKBUFX4 and CLKBUFX16 through the locked rows `clkbufx4_balance` and `clkbufx16_balance` (worst_pct at most 10) and the project's rows `clkbufx4_balance_clock` and `clkbufx16_balance_clock` (clock_worst_pct at most 10), at both CI corners. The stretch rows `clkbufx4_operating` and `clkbufx16_operating` hold operating_pct to at most 1 at both CI corners. Every sign-off measures and prints them, and neither gates it. The kit's sky130_fd_sc_hd__clkbuf_4 and clkbuf_16 are set beside them by `tclsh bench/char/balance_kit.tcl CELL`, which works out the same figures with the same arithmetic from the kit's own delay tables, at the characteriser's slews and the kit's TT loads (0.5 fF to 0.517 pF for clkbuf_4, and to 1.532 pF for clkbuf_16). At TT those are the kit's own table points, and at SS the kit's tables are interpolated to them. It prints no operating_pct, because weft holds no stage description of a kit cell to take the energy load from.

| cell | corner | worst_pct | misses | clock_worst_pct |
|---|---|---|---|---|
| CLKBUFX4 | tt_025C_1v80 | 6.59 | 0 | 6.59 |
| CLKBUFX4 | ss_100C_1v60 | 9.13 | 0 | 8.84 |
| sky130_fd_sc_hd__clkbuf_4 | tt_025C_1v80 | 44.5 | 35 | 32.4 |
| sky130_fd_sc_hd__clkbuf_4 | ss_100C_1v60 | 22.8 | 13 | 22.8 |
| CLKBUFX16 | tt_025C_1v80 | 5.33 | 0 | 5.23 |
| CLKBUFX16 | ss_100C_1v60 | 8.76 | 0 | 5.15 |
| sky130_fd_sc_hd__clkbuf_16 | tt_025C_1v80 | 61.9 | 42 | 38.8 |
| sky130_fd_sc_hd__clkbuf_16 | ss_100C_1v60 | 31.1 | 41 | 31.1 |

The weft rows come from `signoff run signoff/weft.toml` on the cells that the clock buffer study of 2026-12-21 sized on template 2, and every row is within the 10% limit. The same run gave operating_pct of 2.70% (TT) and 6.28% (SS) for CLKBUFX4 and 3.31% and 4.48% for CLKBUFX16, so both stretch rows are missed. CLKBUFX4's largest operating difference is at SS, 0.01 ns and 19.0 fF, where the rise is 6.5% slower than the fall. CLKBUFX16's is at SS, 0.01 ns and 2.1 fF, with the rise 4.6% slower. The kit's rows from `tclsh bench/char/balance_kit.tcl` and `tclsh bench/char/balance_kit.tcl sky130_fd_sc_hd__clkbuf_16`. The loads of weft's grid run to 0.18 pF a unit of drive (0.72 pF for CLKBUFX4 and 2.88 pF for CLKBUFX16), past the kit's largest, so the two grids share the slews but not the largest loads.

### Targets against the kit's clock buffers

The clock buffers carry three targets of the project's own against the kit's hd clock buffers (sky130_fd_sc_hd__clkbuf_4 for CLKBUFX4 and clkbuf_16 for CLKBUFX16), at TT, 0.1224745 ns and the energy load of the Clock buffer sizing section:

| target | at most |
|---|---|
| energy per cycle | 1.25 times the kit cell's |
| area | 1.5 times the kit cell's |
| slower of the rise and fall delay | the kit cell's slower edge |

`bin/weft kit CELL` is the command bench that measures them. It simulates the cell's netlist at the table's slew index 3 and the two table loads around the energy load, in one ngspice session with the characteriser's deck, and interpolates linearly in load. The kit cell's figures come from the kit's Liberty of the same corner, interpolated in slew and load, and its area from the Liberty. The area of the weft cell is its width in sites times the site and the row height. The bench prints `load_ff`, `energy_fj`, `kit_energy_fj`, `energy_ratio`, `area_um2`, `kit_area_um2`, `area_ratio`, `rise_ps`, `fall_ps`, `slower_ps`, `kit_slower_ps` and `edge_ratio`, and writes `build/kit/CELL__CORNER.md`. A cell without a kit pair, a missing kit Liberty, cell, pin or table, and a point outside the kit's table are refused with exit status 1 and no figures.

`signoff/weft.toml` runs it as the benches `kit_clkbufx4` and `kit_clkbufx16`, under six `[[spec]]` rows with `stretch = true` and `corners = ["tt_025C_1v80"]` (clkbufx4_energy_kit, clkbufx4_area_kit, clkbufx4_edge_kit and the same for clkbufx16). Every sign-off measures and prints them, and none gates it. `tests/kit.test` holds the bench's delays within 1% of a plain `.meas` deck at the same point, and its energy sums against hand calculations that a doubled edge or a missing C VDD^2 would fail.

On the run of `signoff run signoff/weft.toml` on the cells that the clock buffer study of 2026-12-21 sized, with the energy load 9.39 fF for CLKBUFX4 and 9.36 fF for CLKBUFX16, the bench printed:

| figure | CLKBUFX4 | clkbuf_4 | ratio | CLKBUFX16 | clkbuf_16 | ratio |
|---|---|---|---|---|---|---|
| energy per cycle | 124.34 fJ | 74.73 fJ | 1.66, missed | 257.83 fJ | 197.35 fJ | 1.31, missed |
| area | 23.98 um2 | 7.51 um2 | 3.19, missed | 31.97 um2 | 25.02 um2 | 1.28, met |
| rise delay | 237.54 ps | 159.62 ps | | 286.67 ps | 143.86 ps | |
| fall delay | 240.21 ps | 175.98 ps | | 294.37 ps | 174.34 ps | |
| slower edge | 240.21 ps | 175.98 ps | 1.37, missed | 294.37 ps | 174.34 ps | 1.69, missed |

Five of the six targets are missed, and CLKBUFX16's area is met. On the unit of template 2 each output stage has 0.460 um of N a unit against 0.605 um before, close to the kit's 0.42 um, so CLKBUFX16 takes 20 sites against 25 and draws less energy than the cells drawn from the first template's entries (257.83 fJ against 319.63 fJ at their own energy loads). The balance costs both buffers a slow n1, which keeps the output stage conducting longer and adds delay: CLKBUFX4 carries 6 units of MOS capacitor on n1, and CLKBUFX16 a first stage of one unit against 16, so both are slower than before (the slower edge was 197.22 ps and 207.86 ps). The Clock buffer sizing section names the variants that came closer.

## Fan-out block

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

### Place and route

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

The tree has no register sinks, so the structural fan-out tree is the clock tree, and the flow does not run `clock_tree_synthesis`. OpenROAD 26Q2's clock tree synthesis crashes on all three trees inside `TritonCTS::separateMacroRegSinks`. The trigger is an inverter on a clock net whose output net has no instance load, for which `dbNet::get1stSignalInput` returns null before `getInst` is called on it: a netlist of one `CLK -> sky130_fd_sc_hd__inv_1 -> output port` crashes, and the same netlist with buf_1 completes. The options -sink_clustering_enable, -obstruction_aware and -repair_clock_nets crash the same way. With buffered leaves, buffer leaves or flip-flop leaves, CTS treats each four-load net as a tree of its own and adds 63 clock buffers, so the result is no longer the structural tree that the skew report measures. Only `-clk_nets CLK`, or skipping all 21 nets, leaves the tree unchanged, and both make CTS do nothing. Clock tree synthesis with register sinks, where weft's clock buffers are meant to be used, runs in the clock tree study below, on a register block of hs cells, and the roadmap (`doc/roadmap.rst`) keeps it for the fan-out block until weft has sequential cells.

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

### Timing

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

### Second simulation

`src/path.tcl` rebuilds the routed weft tree in ngspice from the cells' RC-extracted netlists (`build/extracted/CELL.spice`) and one grounded capacitor on each net, the SPEF's total for that net, and measures when each CLK edge reaches every leaf input. `bin/weft block` runs it at both CI corners. OpenSTA's slowest and fastest leaf of each CLK edge must arrive within 10% of OpenSTA's figure in the simulation, and the slowest must arrive no earlier than the fastest, or `bin/weft block` exits with status 1. `bench/path/README.md` describes the circuit, its checks on the SPEF and a second model of the nets with the SPEF's resistors.

### Results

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

The weft tree's leaf skew is 0.59 to 0.65 of the hd tree's at TT and 0.50 to 0.53 of it at SS, and 0.93 to 1.15 of the hs tree's at TT. Its duty-cycle distortion at TT is 5.6 ps against -101 ps for hd and -75 ps for hs, because weft's inverters and buffers rise and fall alike at TT, while the kit's hd inverters rise 1.4 to 2.1 times slower than they fall and its clock buffers fall slower than they rise. At SS weft's distortion is 92.2 ps against hd's -163.7 ps. Before the second sizing on template 2, the weft tree had 9.41 and 8.99 ps of skew at TT, 12.66 and 12.07 ps at SS, insertion delays of 755.1 and 760.2 ps at TT and a distortion of -5.1 ps at TT and 47.1 ps at SS. The re-sized clock buffers are slower (see Targets against the kit's clock buffers), and the SS distortion has grown: CLKBUFX4 and CLKBUFX16 rise 6.5% and 4.6% slower than they fall at their worst operating point at SS, and BUFX8's output stage now has a P/N of 1.46.

The leaf skew changed as cells joined the tree. With the central cells only, the weft tree's skew at TT was 6.77 and 6.38 ps. With INVX2, INVX8 and the ties it was 9.37 and 8.77 ps. The hd tree's was 9.95 and 10.88 ps, then 13.74 and 14.81 ps. With BUFX2 and BUFX8 and a CLKBUFX4 root, weft's was 8.64 and 7.95 ps and hd's 11.87 and 12.35 ps. The placement changes with every cell that joins, and no run has separated that from the cells' own part.

In the second simulation every arrival lay within 1.1% of OpenSTA's at both corners, with the order kept, and the simulated leaf skews lay within 0.91 ps of OpenSTA's. The duty-cycle distortion agrees less well: ngspice gives 14.5 ps at TT and 107.4 ps at SS, against OpenSTA's 5.6 and 92.2 ps, because the mean arrival after the falling CLK edge comes 9.1 ps earlier in ngspice at TT and 6.8 ps earlier at SS, while that after the rising edge comes 0.2 ps earlier at TT and 8.5 ps later at SS. The whole `bin/weft block` took 55 s.

## Clock tree study

The study shows weft's clock buffers where they are meant to be used: in a clock tree that OpenROAD's `clock_tree_synthesis` builds to the registers of an hs block. `bench/cts/bank.v` is a bank of 32 counters of 12 bits with 8 output registers, 392 flip-flops, synthesised by yosys against the sky130hs platform's TT Liberty. OpenROAD-flow-scripts places and routes it twice on sky130hs rows with the project's own configuration, `bench/cts/config.mk`: once with the tree built from CLKBUFX4 and CLKBUFX16 (CLKBUFX16 at the root), and once from sky130_fd_sc_hs__clkbuf_4 and clkbuf_16 as the reference. [Using weft cells in a flow](doc/flow.rst) explains each setting of that configuration, and `bench/cts/README.md` the command and its options. The study runs outside CI, after `make all`:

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

clock_tree_synthesis placed no CLKBUFX4 and no dummy load. The weft tree's duty-cycle distortion is less than a third of the hs tree's, and its skew is 4 ps larger. Its insertion delay is 2.45 times the hs tree's, because CLKBUFX16's slower edge is 1.69 times that of the kit's clkbuf_16 (see Targets against the kit's clock buffers), and CTS used more than twice as many buffers. The routed blocks passed Magic's DRC and the kit's KLayout DRC in signoff's routed check (`signoff run signoff/cts.toml --only routed`), and the weft block's outer rows held no weft cell. signoff's routed LVS could not run, because the kit on this machine has no netlist of the hs cells.

The weft block took 44 detailed routing iterations against the reference's 3. After each iteration from the 8th to the 42nd it still held two met1 spacing violations, and its interim reports from the 10th to the 40th list the same two, each a M1M2_PR via whose met1 pad lay 0.13 um from the VGND rail of a weft CLKBUFX16, short of m1.2's 0.14 um. The first met1 track clear of a rail lies 0.555 um from the rail's centre, and weft's 0.59 um rails leave 0.13 um to a via pad there, where the hs cells' 0.49 um rails leave 0.18 um. The test `rail-via-track` in `tests/template.test` states the case and stands in `tests/misses.txt`.

## Continuous integration

`.ci/run` installs the Debian packages that it uses, checks that every EDA tool is on PATH and that `FLOW_HOME` holds the sky130hs and sky130hd platforms, and runs `make test` with an empty HOME. Each stage of `make test` prints its time. CI characterises the two CI corners only, TT 1.80 V 25 C and SS 1.60 V 100 C, each in one ngspice session with the models loaded once, and the unit tests run on one core beside the two sessions. The 21 corners' Liberty is not characterised in CI. `signoff run signoff/corners.toml` judges the committed files in `lib/corners/` against the cells that CI has just rebuilt, so `make corners` must be run, and its files committed, after every change to a cell or to the characterisation.

Both runs below are `bash .ci/run` on clean clones of the commit that drew every cell from the second sizing on template 2 (3fadb62), one on an 8-core machine and one under `taskset -c 0,1` on the same machine, each with nothing else running:

| stage | 8 cores | 2 cores |
|---|---|---|
| install the Debian packages | 5 s | 5 s |
| generate the drawn cells, with `make -j` | 2 s | 6 s |
| characterise TT and SS, one session each | 486 s | 732 s |
| the unit tests (1330 cases) on one core, beside the characterisation | within the 486 s | within the 732 s |
| merge the library of the CI corners | 1 s | 0 s |
| template check | 4 s | 4 s |
| `weft block`: place, route and time the weft, hd and hs trees, and the second simulation | 47 s | 59 s |
| `signoff run signoff/weft.toml`, with the balance, tie and kit benches, the two faults and the routed block | 185 s | 303 s |
| `signoff run signoff/corners.toml` on the committed Liberty, with the routed block and the INVX4 fault | 79 s | 283 s |
| whole run | 13 min 29 s | 23 min 12 s |

The characterisation stage is the two sessions' 49 transients (286 s and 287 s on 8 cores), then a second session for the points whose outputs had not settled (10 at TT and 12 at SS, 104 s and 115 s), and a third for 3 and 5 points that needed four times the settling time. The re-sized clock buffers are slower than before, so more points need the longer window. On 2 cores the TT session's 49 transients took 460 s and the SS session's 347 s, as the unit tests shared the two cores with them.

Earlier runs took longer on 2 cores when other work shared the machine: 20 min 55 s on 0f6bc6c with six other cores busy, and 27 min 23 s on fad5e12 with nothing else running. On the commit before template 2 (3afe4bd) the pair took 12 min 28 s on 8 cores and 26 min 47 s on 2 cores. The characterisation sessions of one deck took between 242 s and 328 s on 8 cores in two runs of the first template's cells, so a stage's time can move by a third from run to run.

The 21-corner characterisation of `make corners` runs as many sessions at once as `JOBS` allows. On 8 cores, with 6 corners at a time (`make corners JOBS=6`) and the CI-corner characterisation, the block and a sign-off beside it, it took 31 min 15 s for the files now in `lib/corners/`.

## Layout of the repository

| folder | contents |
|---|---|
| `bin/` | the `weft` command |
| `src/` | the Tcl package: command line, cell descriptions, schematic, layout, view writer, characteriser, balance and tie benches, Liberty writer and reader, Verilog models, LEF merge |
| `tech/` | the rule table, the sizing table, the site LEF, the corner table and the script that cuts it |
| `cells/CELL/` | committed views, the Verilog model among them |
| `lib/` | the committed library: `weft.lef`, `weft.v` and `weft__CORNER.lib` at the CI corners, and in `lib/corners/` the Liberty of all 21 corners from `make corners` |
| `block/` | the fan-out block's flow, its stream script, its constraints and its OpenSTA script |
| `bench/` | the sizing bench, the delay benches on extracted netlists, the layout study, the characterisation benchmark, the Liberty comparison with the kit, the fan-out tree in SPICE and the clock tree study |
| `reports/` | short generated reports, such as the layout study and the balance list |
| `doc/` | the design review table, the roadmap and the page on using weft cells in a flow |
| `signoff/` | the sign-off configurations, their locked limits, and the pending list |
| `tests/` | tcltest unit tests, run by `tclsh tests/all.tcl` |

## Corners

The library's characterisation corners are the 21 corners of Table 3.1 in *Design and Characterization of a Standard Cell Library for the SkyWater 130nm Process* (Ene, 2020), section 3.4. `tech/corners.tsv` lists them in the thesis's order, one row each with the kit's corner name, the process, the supply in V and the temperature in C. A name gives the process, the temperature in three characters (n for below zero) and the supply, so `ss_n40C_1v60` is SS at -40 C and 1.60 V. The names equal those of `signoff/corners.limits.toml` in the same order, and a unit test holds the two equal.

The table is generated and must not be edited by hand. `tech/cut_corners.tcl` cuts it from a plain-text copy of the thesis, and refuses a table that does not hold exactly 21 rows of FF, SS or TT corners. To regenerate it, run the following, where `THESIS` names the text file:

```
make corners-table THESIS=thesis.txt
```

`make corners` characterises the drawn cells at all 21 corners into `build/lib/corners/`, one ngspice session a corner and `JOBS` of them at once (all cores by default), and copies the Liberty files into `lib/corners/`, where they are committed. Run it after any change to a cell or to the characterisation, and commit the files it writes. The Continuous integration section gives its time.

`make test` does not characterise the 21 corners. It copies the committed files into `build/lib/corners/`, the folder that the locked limits of `signoff/corners.toml` name, and runs `signoff run signoff/corners.toml` on them last, after the cells have been rebuilt. The `arcs` check simulates each cell again at every corner and compares the committed tables with it, so a cell that changed without `make corners` fails there. `make signoff-corners` runs the same stage alone. The fault `invx4_narrow_p` (`tests/faults/invx4_narrow_p.patch`) shows it: it draws INVX4's P devices at 0.7 of the unit width in a copy of the project and leaves the committed files alone, and the sign-off must then fail `arcs:INVX4`. Two `[[rebuilt]]` rows of `signoff/corners.toml` also hold the committed TT and SS files equal to the ones that `make test` has just characterised. The main sign-off, `signoff/weft.toml`, and the committed library in `lib/` use two of the corners, as set in `signoff/weft.limits.toml`:

| corner | process | supply | temperature |
|---|---|---|---|
| `tt_025C_1v80` | TT | 1.80 V | 25 C |
| `ss_100C_1v60` | SS | 1.60 V | 100 C |

In Tcl, `::weft::corners::select` picks corners from the table by `ci`, `all` or a comma-separated list of names.
