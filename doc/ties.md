# Tie cells

TIEHI and TIELO are weft's tie cells, each one unit and four sites wide. signoff holds their level under load to at most 100 mV at both CI corners with the tie bench.

A tie cell gives a constant to an input that a design ties off, so that no gate in the design is wired straight to a rail. In TIEHI the pfet MP1 connects HI to VPWR. Its gate n1 is held low by the nfet MN1, whose gate and drain are both on n1 and whose source is on VGND. TIELO is the mirror: the nfet MN1 connects LO to VGND, and its gate n1 is held high by the diode-connected pfet MP1. Neither cell has an input, and the taps in the cell tie the bodies as in every other cell.

| cell | ports | output device | diode-connected device | LEF class | Liberty function |
|---|---|---|---|---|---|
| TIEHI | HI, VPWR, VGND | pfet, W 1.215 um | nfet, W 0.46 um | CORE TIEHIGH | "1" |
| TIELO | LO, VPWR, VGND | nfet, W 0.46 um | pfet, W 1.215 um | CORE TIELOW | "0" |

Both devices are one unit, L 0.15 um, and the cell is four sites wide, as INVX1. The layout is the inverter's: one poly gate crosses both devices and is contacted between the bands. The diode-connected device's drain runs into the gate pad, which is no pin, while the output device's drain stands alone, clear of the pad, and carries the output pin on li1. The pin is an li1 bar on the met1 track nearest the middle of the drain's contacts, and it reaches to the next li1 track.

At both CI corners the output stays within 100 mV of its rail with 64 INVX1 inputs and 10 uA on it, which the tie bench below checks at the operating point. After a power-up at ss_n40C_1v28, ss_n40C_1v44, ss_n40C_1v60, tt_025C_1v20 and tt_025C_1v35 (TIEHI), and at ss_n40C_1v28 and ss_n40C_1v44 (TIELO), a tie fails to carry 10 uA: the power-up leaves n1 near a threshold voltage, the diode-connected device drains it by subthreshold current alone, and the output stays far from its rail, at first near the other rail for TIEHI at ss_n40C_1v28 and ss_n40C_1v44 and for TIELO at ss_n40C_1v28. With gate inputs alone the output reaches its rail. In `signoff run signoff/weft.toml` on the cells drawn on template 2 (unit N 0.46 um, P 1.215 um), the rows `tiehi_level` and `tielo_level` read, on the RC-extracted cells:

| corner | VPWR - V(HI) | V(LO) |
|---|---|---|
| tt_025C_1v80 | 34.65 mV | 26.16 mV |
| ss_100C_1v60 | 43.58 mV | 40.62 mV |

On the first template's unit (N 0.605 um, P 1.66 um) the same rows read 26.6 mV and 20.3 mV at TT. There, a lone device as the extraction writes it (without the schematic's `nrd` and `nrs`), with its gate at the far rail and 10 mV across it, had 2.10 kohm for the pfet and 1.56 kohm for the nfet, that is 21.0 mV and 15.6 mV at 10 uA, and the extracted wiring added the rest. The narrower unit of template 2 raises both levels about in proportion to its widths.

`weft char` extracts a tie and simulates its operating point alone. The ties' operating point runs at a current tolerance (abstol) of 1e-17 A, set for that operating point only, while the other cells' leakage points and tables keep ngspice's default of 1 pA. With the output open, no junction in the extracted tie is biased and the kit's models carry no gate current, so the tie has no path from VPWR. In the characterisation of the CI corners on 2026-12-21 its supply current read 5.6e-17 A at tt_025C_1v80 and 1.1e-16 A at ss_100C_1v60, which is round-off of the solution, below the 1 fA that the operating point resolves (1.8e-06 nW at 1.8 V). Its `cell_leakage_power` is therefore written as 0, and the datasheets give it as below 1 fA. The kit's conb_1 gives 3.24 pW at TT, which equals the current of ngspice's default gmin of 1 pS across 1.8 V (1.8 V x 1.8 V x 1e-12 S = 3.2400 pW), so it is no measure of that cell's own leakage either. A tie that returns more than 1 fA to its supply stops the run. A tie has no timing group, and its Verilog model is an `assign` of the constant (`assign HI = 1'b1;`) with no `specify` block.

## Tie bench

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
