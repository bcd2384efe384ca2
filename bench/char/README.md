# Liberty comparison

`compare.tcl` sets weft's inverters beside the kit's high-density inverters of the same drive. It reads INVX1 and INVX4 from weft's TT Liberty and `sky130_fd_sc_hd__inv_1` and `sky130_fd_sc_hd__inv_4` from the kit's `sky130_fd_sc_hd__tt_025C_1v80.lib`, where the kit installs it under `PDK_ROOT`. For each cell it interpolates the `cell_rise`, `cell_fall`, `rise_transition` and `fall_transition` tables of Y related to A at one input slew and one load, with the table reader in `src/libtable.tcl`.

## Running the comparison

From the top of the repository, run:

```
tclsh bench/char/compare.tcl
tclsh bench/char/compare.tcl build/lib/weft__tt_025C_1v80.lib -slew 0.05 -load 5
```

| argument | meaning | default |
|---|---|---|
| `LIBERTY` | weft's TT Liberty file | `build/lib/weft__tt_025C_1v80.lib` |
| `-slew NS` | input slew, in ns | 0.1223 |
| `-load FF` | load on Y, in fF | 10 |

The script prints one progress line for each cell it reads, with the time that the read took, and then a markdown table with one row for each cell:

| column | meaning |
|---|---|
| rise delay (ps) | `cell_rise`, A falling to Y rising |
| fall delay (ps) | `cell_fall`, A rising to Y falling |
| rise transition (ps) | `rise_transition` of Y |
| fall transition (ps) | `fall_transition` of Y |
| rise/fall delay | rise delay divided by fall delay |

The tables are bilinear interpolations between the four grid points around the asked point. A point outside a table's grid is refused and never extrapolated, so the slew and load must lie inside both libraries' indices. In the kit's inverter tables these run from 0.01 ns to 1.5 ns and from 0.5 fF to 181 fF (inv_1) or 563 fF (inv_4).

## Failures

The script stops with a message on stderr and exit status 1, and prints no table, when:

- the weft Liberty file is missing, or `PDK_ROOT` is unset or holds no kit Liberty file,
- an option is unknown, given twice or without a value, or a slew or load is not a positive number,
- a cell, its pin Y or one of the four tables related to A is missing, or a table is garbled,
- a library states a time unit other than 1 ns or a capacitance unit other than 1 pF,
- the point lies outside a table's grid,
- a delay is zero or negative at the point.

`tests/libtable.test` holds the tests of the table reader and of this script.
