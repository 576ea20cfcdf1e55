# INV_X1 sizing (schematic study)

Run: `study/benches/inv_fo4_beta.sp` with ngspice-45, the kit's PSP models at tt (mos_tt, 1.20 V,
25 C), schematic level (no parasitics), from an empty folder holding the kit's `.spiceinit`
(command in the deck's header). Made on 2026-12-19 on the development machine.

Wn is 0.74 um, the kit's inv_1 NMOS width, so INV_X1's drive can stand beside the kit's inv_1.
Wp = r x Wn; the inverter under test is driven by a copy of itself (30 ps input ramp) and loaded
by four copies (fan-out of 4). Delays at 50 % of VDD.

| r = Wp/Wn | fall (ps) | rise (ps) |
|---|---|---|
| 1.40 | 44.0 | 49.2 |
| 1.50 | 44.8 | 48.4 |
| 1.60 | 45.5 | 47.7 |
| 1.65 | 45.9 | 47.4 |
| 1.70 | 46.3 | 47.2 |
| 1.75 | 46.8 | 47.0 |
| 1.80 | 47.2 | 46.7 |
| 1.90 | 48.0 | 46.4 |
| 2.00 | 48.9 | 46.1 |

Rise and fall are equal near r = 1.76; INV_X1 takes Wp = 1.30 um (r = 1.757). The kit's inv_1
uses r = 1.51 (Wp = 1.12 um). Equal edges suit the library's purpose: the full adders' Sum and
carry delays are to be matched, and their output inverters follow this ratio.

Not done here: the same sweep on the extracted netlist (the characteriser's issue measures the
extracted cell), and the ss corner.
