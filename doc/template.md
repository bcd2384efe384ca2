# Template

Every weft cell is drawn on one row template, 3.33 um high with nine met1 tracks. Its edge, wells and implants are those of the kit's hs cells, which weft cells abut in every flip.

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
