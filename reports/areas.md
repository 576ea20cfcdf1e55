# Cell areas beside the kit's nearest cells

KUBAF areas: signoff's CELL.area_um2 from `signoff run signoff/kubaf.toml` (signoff 1.6c) on
2026-12-19, and for BUF_X2 on 2026-12-20 after its re-sizing (report "BUF_X2 sizing"). Kit areas: the `area` of the same-named
cells in the kit's sg13g2_stdcell_typ_1p20V_25C.lib (row height 3.78 um; KUBAF's is 5.04 um, a
ratio of 1.33). The kit's cells hold their own well ties; KUBAF's row cells are tapless and TAP
ties the row.

| KUBAF cell | area (um2) | kit cell | kit area (um2) | ratio |
|---|---|---|---|---|
| INV_X1 | 7.2576 | sg13g2_inv_1 | 5.4432 | 1.33 |
| INV_X4 | 12.0960 | sg13g2_inv_4 | 10.8864 | 1.11 |
| BUF_X2 | 12.0960 | sg13g2_buf_2 | 9.0720 | 1.33 |
| TIEHI | 7.2576 | sg13g2_tiehi | 7.2576 | 1.00 |
| TIELO | 7.2576 | sg13g2_tielo | 7.2576 | 1.00 |
| TAP | 4.8384 | (none: the kit's cells carry their own ties) | - | - |
| FILL1 | 2.4192 | sg13g2_fill_1 | 1.8144 | 1.33 |
| FILL4 | 9.6768 | sg13g2_fill_4 | 7.2576 | 1.33 |

BUF_X2 takes five sites, as the kit's buf_2 does. INV_X4's ratio is below the row-height ratio:
five sites with three tall fingers, where the kit's inv_4 takes six with four. TIEHI and TIELO are
two-device ties (the kit's use four) on three sites, the same area as the kit's on four sites.
