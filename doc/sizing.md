# Sizing

A cell's drive is set by its number of fingers at fixed height, and every device width comes from the sizing table in `tech/sizing.tcl`. The inverters take the unit of the layout study, and the buffers and clock buffers take the entries that two sizing studies chose on extracted layouts.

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

A clock buffer switches every cycle, so among the sizings that balance, the study takes the one that draws the least energy. A non-inverting clock buffer also adds its rise and fall difference at its operating point to the tree's duty-cycle distortion at every level, so the study ranks on energy only the candidates that balance there too. The study is `bench/sizing/clkbuf.tcl`. Each candidate is built with `::weft::cells::buffer` into its own folder under `build/sizing/clkbuf/XD/`, extracted with `signoff extract` (with `-D cells=` pointing `signoff/weft.toml` at the folder), and run through the balance bench at both CI corners with the corner's model header, as signoff runs it. A candidate's score is the larger worst_pct of the two corners, and its operating difference the larger operating_pct (see [Balance](balance.md)). A candidate whose score is above 10% is never chosen. The choice is made in this order:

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
