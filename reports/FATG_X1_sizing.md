# FATG_X1 sizing

FATG_X1 is the hybrid transmission-gate full adder (hybrid TG full adder paper, section IV) in the
form the architecture's section 4 fixes. Input inverters give A_b, B_b and CI_b, so that no input
pin reaches a source or drain. The XNOR module gives H = XNOR(A_b, B_b) = XNOR(A, B). Its own
inverter gives B1 = !B_b, a controlled inverter with gates on A_b passes B1 (PMOS) or B_b (NMOS)
to H, and the level-restoring pair, gated by B_b (NMOS) and B1 (PMOS), passes A_b to H where
B_b = 1. A second module gives SUM_b = XNOR(CI_b, H), its inverter giving H_b. The TG mux gives
CO_b = B_b where H = 1, else CI_b, and output inverters give S and CO. The cell has 26 devices.
Its sizing aims at the specification's matched-delay rows, judged by the bench match_fatg
(benches/match_FATG_X1.sp, the FA28_X1 bench with the cell's name changed, and benches/matched.py).
Its binding rows hold skew_pct to at most 25 and spread_edge_pct at most 30 at tt and ss, with
stretch rows at 10 and 15 %, spread_pct at most 30 and worst_ps at most 159 ps (tt) and 251 ps
(ss).

## The layout

One row of kit device strips (cells/FATG_X1/FATG_X1.py, form tg9 of tools/sizing.py), left to
right:

| strip (group) | columns (NMOS/PMOS where they differ) | gates |
|---|---|---|
| second module, controlled inverter (m2inv) | H/H_b, SUM_b | CI_b |
| second module, pass pair (m2pass) | SUM_b, CI_b | H (NMOS) / H_b (PMOS), split |
| H_b inverter (hbinv) | H_b, VSS | H |
| S and CO inverters (outs), 0.18 um after the H_b inverter | S, VSS, CO | SUM_b, CO_b |
| carry mux (mux) | B_d/CI_b, CO_b, CI_b/B_d | H, H_b |
| B_d and CI inverters (cibd), 0.24 um after the mux | B_d, VSS, CI_b | B1, CI |
| B and B1 inverters (bb1) | B_b, VSS, B1 | B, B_b |
| XNOR module (xnor) | B_b/B1, H, A_b | A_b, then B_b (NMOS) / B1 (PMOS), split |
| A inverter (ainv) | A_b, VSS | A |

Each pair of inverters shares its VSS column and one width. The form in tools/sizing.py gave the
cibd strip as CI_b, VSS, B_d. It is drawn mirrored, so that its B_d column stands beside the mux's
CI_b/B_d column, whose PMOS side carries B_d. A Space(0) keeps the two strips of the second
module, and the XNOR module and the A inverter, a diffusion break apart at any widths. The two
Spaces of set length bring the columns of S and CO within 0.03 um of a Metal2 track, and the VSS
columns of the cibd and bb1 strips within 0.06 um of the Metal2 tracks between the joins beside
them, where the pins of CI and B land.

The mux needs no split gate, because each of its end columns carries one net in the NMOS row and
the other in the PMOS row, so that H gates MN9 (B_d to CO_b) and MP10 (CI_b to CO_b) on one poly
column, and H_b gates MN10 and MP9 on the other. The level-restoring pair and the second module's
pass pair are split gates. The NMOS poly runs up to a pad on track 4 or 5, and the PMOS poly down
to a pad on track 7, two pads and Gat.b apart.

The gap carries four Metal1 tracks, each shared by several nets along the row:

| track | nets, left to right |
|---|---|
| 4 | H, from the second module to the XNOR module |
| 5 | CI_b from the second module to the CI inverter, B_b from the B inverter to the XNOR module, A |
| 6 | SUM_b, CO_b, CI, B, A_b |
| 7 | H_b from the second module to the mux, B1 from the B_d inverter's gate to the XNOR module |

A column with one net on both sides joins them on Metal2 across the gap, with a Via1 onto its
net's track. The mux's B_d on the NMOS side reaches the B_d inverter's drain on Metal2 near the
VSS rail, and its B_d on the PMOS side reaches the same drain on Metal1 across the diffusion break.
The columns over that Metal2 line (CO_b, the mux's CI_b on the NMOS side, and B_d) take their
Via1 at the height of a full-width row, their Metal1 drawn on to it, so that their Metal2 keeps
clear of the line at any width. The pins of CI and B are their wires on track 6, that of A its
wire on track 5 out to the Metal2 track at the right edge. The pins of S and CO are their NMOS
drains, drawn up towards track 4 and widened to the nearest Metal2 track, with the PMOS drain
brought down on Metal2 (as in FA28_X1). H is labelled on Metal1 over track 4 at the XNOR module's
H column as a probe for the level bench, not as a pin. The LEF writer and the template check
accept a text of a CDL's inner net only on Metal1 and off every pin shape.

The cell is 26 sites wide (12.48 um, 62.9 um2), one site less than the 11-strip layout before it,
against a goal of 28 um2. Every device is a contacted kit PCell. The script's widths (NMOS/PMOS,
um) are outs 0.915/1.36, m2inv 0.80/1.20, m2pass 0.30/0.40, hbinv 0.915/1.00, mux 0.915/0.70,
cibd 0.40/0.60, bb1 0.915/1.00, xnor 0.915/0.895 and ainv 0.71/0.66. At these widths, with every
group at 0.30/0.30, with every group at 0.915/1.36, and at twelve sets drawn at random within
those limits, the drawn cell passed `signoff run --only drc`, the template check and the match of
`signoff extract` (on 2026-12-20).

## Schematic study

The runs used `signoff sim signoff/kubaf.toml match_fatg --corner tt --schematic` in scratch
clones (2026-12-20), with FATG_X1 added to [library] there and match_fatg as the FA28_X1 bench with
the cell's name changed. The kit's device models give each device as = ad = w x 0.34 um and
ps = pd = 2 (w + 0.34 um) where the netlist leaves them out. Widths were held to the strip limits,
0.30 to 0.915 um NMOS and 0.30 to 1.36 um PMOS, single fingers, l = 0.13 um. A search over the
size groups took the larger of skew / 25 and spread_edge / 30 as its objective. It ran 424 runs in
48 minutes. The runs were kept in /tmp/kubaf/fatgw, which does not persist.

| run | corner | skew % | spread_edge % | spread % | worst ps | skew from | spread_edge from |
|---|---|---|---|---|---|---|---|
| draft (inverters 0.40/0.60, module 0.60/0.80) | tt | 58.3 | 53.7 | 69.4 | 390.5 | b_fall_10 | B -> CO fall |
| by hand: strong module devices, mux 0.30/0.30, CI inverter 0.30/0.45 | tt | 24.6 | 36.3 | 35.9 | 359.9 | b_fall_10 | B -> CO fall |
| search, best | tt | 22.5 | 27.5 | 44.5 | 417.7 | b_rise_01 | B -> CO fall |
| search, best | ss | 22.1 | 27.6 | 43.5 | 669.3 | b_rise_01 | CI -> S fall |

The binding arc is B to CO. With A = 1 and CI = 0, CO_b follows B_b through the mux, which is
already open. With A = 0 and CI = 1, CO_b waits for B1, H and H_b to switch the mux, and until H_b
falls it fights the device still passing CI_b. A weak CI_b driver, a wide mux NMOS beside a narrow
mux PMOS, and strong B1, H_b and restoring devices narrow that gap, and make every output slower,
so that the gap is a smaller share of a longer delay.

## Extracted attempts

Each attempt was built by the layout script, extracted by `signoff extract signoff/kubaf.toml
FATG_X1` and measured by `signoff sim signoff/kubaf.toml match_fatg` (extracted netlists), on
2026-12-20. The searches changed one strip's NMOS or PMOS width at a time by a step (20 %, then
12 %, 6 %), each round from the best so far, and combined the moves that helped. Each run
rebuilt the layout, so the wiring and the diffusion moved with the widths. Their run records were
kept in /tmp/kubaf/search, which does not persist, and the figures below are copied from them. A
further 22 runs of a restarted search measured nothing (signoff refused them, a killed run's
folder being still marked busy) and are not counted.

| attempt | runs | tt skew / spread_edge / spread / worst | ss skew / spread_edge / spread / worst |
|---|---|---|---|
| 1. second module and CI inverter in one strip of 0.60/0.55 um, the schematic study's widths elsewhere | 2 | 35.4 / 47.7 / 52.1 / 494.7 ps | 36.7 / 47.6 / 51.2 / 805.9 ps |
| 2. search from 1 at tt, one round | 41 | 27.4 / 36.9 / - / - (best: that strip 0.48/0.66 um) | not run |
| 3. the second module split into three strips (controlled inverter, pass pair, CI inverter), the schematic study's widths | 1 | 28.0 / 31.9 / 48.6 / 509.9 ps | not run |
| 4. search from 3 at tt | 122 | 24.8 / 29.9 / 45.8 / 495.0 ps | 25.0 / 29.2 / 44.5 / 802.4 ps (skew missed by 0.01) |
| 5. search from 4, judged on the worse of tt and ss, stopped in its eighth round, the best run taken | 281 | 22.6 / 28.1 / 48.4 / 484.7 ps | 22.0 / 27.5 / 47.1 / 787.4 ps |

Attempt 1 missed both rows by far, because the CI inverter, the controlled inverter and the pass pair of
the second module shared one width, while the schematic study had them at 0.30/0.45, 0.795/0.605
and 0.34/0.455 um. Splitting them cost two diffusion breaks (one site) and brought both rows within
reach. Searching at tt alone (attempt 4) left the ss skew just past its row, so the last search
judged each sizing by the worse corner.

## The cell as built

| strip | CDL devices | NMOS / PMOS width (um) |
|---|---|---|
| S inverter | MN11, MP11 | 0.47 / 0.35 |
| second module, controlled inverter | MN7, MP7 | 0.80 / 0.60 |
| second module, pass pair | MN8, MP8 | 0.30 / 0.40 |
| CI inverter | MN2, MP2 | 0.30 / 0.45 |
| H_b inverter | MN6, MP6 | 0.915 / 0.60 |
| CO inverter | MN12, MP12 | 0.30 / 0.515 |
| mux | MN9, MN10, MP9, MP10 | 0.915 / 0.30 |
| B inverter | MN1, MP1 | 0.595 / 0.39 |
| B1 inverter | MN3, MP3 | 0.915 / 1.15 |
| XNOR module (controlled inverter and restoring pair) | MN4, MN5, MP4, MP5 | 0.915 / 0.895 |
| A inverter | MN0, MP0 | 0.71 / 0.66 |

All gates are 0.13 um long, one finger each. From `signoff run signoff/kubaf.toml` (spec check,
signoff 1.6c) on the extracted cell, on tree 4ae283f (2026-12-20):

| figure | tt | ss | row |
|---|---|---|---|
| skew_pct | 22.648 | 22.001 | at most 25 (met), stretch 10 (missed) |
| spread_edge_pct | 28.137 | 27.462 | at most 30 (met), stretch 15 (missed) |
| spread_pct | 48.360 | 47.145 | stretch 30 (missed) |
| worst_ps | 484.680 | 787.392 | stretch 159 at tt, 251 at ss (missed) |
| h_error_pct (fatg_level) | 5.6e-5 | 4.4e-4 | at most 10 (met) |
| area | 65.318 um2 (27 sites) | | goal 28 um2 (missed) |

The binding rows hold with 2.4 points (skew) and 1.9 points (spread per edge) to spare. The
spread per edge comes from B to CO with CO falling, as on the schematic, and the skew from CI rising
with A = 1 and B = 0. The worst arc, B to CO falling with A = 0 and CI = 1, is the one that waits
for H and H_b to switch the mux.

The arc table beside the kit's composition (reports/kit_compare.md) holds the cell's arcs. Its
A arcs do not depend on the driver of B. benches/fatg_side_driver.sp, with B held by an ideal
source, an INV_X1 or 5 kohm, moved no A arc by more than 0.013 % (INV_X1) and 0.048 % (5 kohm) at
tt, and 0.013 % and 0.029 % at ss (tests/test_side_driver.py, which holds them to 2 %). The same
bench on the plan's first form, pin B on the controlled inverter's NMOS source
(tests/cases/side), moved them by 25.2 % and 99.6 % at tt.

## On the walk

The matched bench walks 72 timed single-input edges, each after the one before it
(benches/gen_match.py), and also prints the slowest output slew. From `signoff run
signoff/kubaf.toml` (spec check, signoff 1.6c) on tree e15acbd:

| figure | tt | ss | row |
|---|---|---|---|
| skew_pct | 22.648 | 22.001 | at most 25 (met) |
| spread_edge_pct | 28.137 | 27.462 | at most 30 (met) |
| spread_pct | 48.360 | 47.145 | stretch 30 (missed) |
| worst_ps | 484.680 | 787.392 | stretch 159 at tt, 251 at ss (missed) |
| out_slew_ps | 239.463 | 368.967 | at most 98 at tt, 148 at ss (missed) |

The skew, spread and worst arc are those of the bench of 24 transitions from the operating point, to
the printed 0.001. The slowest output slew is S rising, from the 0.47 / 0.35 um S inverter.

## Level row and the planted fault

The bench fatg_level (benches/fatg_level.sp) sets each of the eight input states from the
operating point and prints h_error_pct, the worst distance of H (the Metal1 text over track 4)
from its rail, as a share of VDD. On the cell as built it gives 5.6e-5 % at tt and 4.4e-4 % at
ss, because the controlled inverter and the restoring pair each pass a full level where they
conduct.

The planted fault fatg_feedback (tests/faults/fatg_feedback.patch) cuts the restoring pair from
A_b in the layout script and the CDL alike. In a scratch copy with the patch applied,
`signoff sim signoff/kubaf.toml fatg_level --corner tt,ss` gave (% of VDD):

| state (A B CI) | 000 | 001 | 010 | 011 | 100 | 101 | 110 | 111 | h_error_pct |
|---|---|---|---|---|---|---|---|---|---|
| tt | 12.56 | 15.34 | 0.00 | 0.00 | 17.47 | 13.84 | 0.00 | 0.00 | 17.47 |
| ss | 7.20 | 13.82 | 0.00 | 0.00 | 19.62 | 16.61 | 0.00 | 0.00 | 19.62 |

Only the states with B = 0 fall short. There H high passes through MN4 alone (states 000 and 001)
and H low through MP4 alone (states 100 and 101). State 000 at ss stays inside the row. The
`faults` check of `signoff run` applies the patch to a copy, remakes only FATG_X1's GDS and
netlist, and reports the fault caught by spec:fatg_level (19.62 % at ss).

## Not done

- No mismatch run and no skewed corner (sf, fs) of the matched-delay bench.
- The stretch rows are missed by far. The sizing makes every output slower so that the gaps
  between side states are a smaller share of the delay, and the worst arc is about 1.8 times the
  kit composition's (484.7 against 273.9 ps at tt, reports/kit_compare.md).
- The design review quotes 11.2 to 18.0 % of VDD for the cut pair, and the schematic deck gave
  up to 20.4 % at ss on the draft sizing. The difference was not looked into.
