# FATG_X1 sizing

FATG_X1 is the hybrid transmission-gate full adder (hybrid TG full adder paper, section IV) in the
form the architecture's section 4 fixes. Input inverters give A_b, B_b and CI_b, so that no input
pin reaches a source or drain. The XNOR module gives H = XNOR(A_b, B_b) = XNOR(A, B). Its own
inverter gives B1 = !B_b, a controlled inverter with gates on A_b passes B1 (PMOS) or B_b (NMOS)
to H, and the level-restoring pair, gated by B_b (NMOS) and B1 (PMOS), passes A_b to H where
B_b = 1. A second module gives SUM_b = XNOR(CI_b, H), its inverter giving H_b. An inverter on B1
gives B_d = !B1, logically B_b, and the TG mux gives CO_b = B_d where H = 1, else CI_b. Output
inverters give S and CO. The cell has 28 devices. Its sizing aims at the specification's rows on
the bench match_fatg (benches/match_FATG_X1.sp and benches/matched.py, the walk of 72 timed
edges): skew_pct at most 25, spread_edge_pct at most 30 and out_slew_ps at most 98 ps (tt) and
148 ps (ss), with stretch rows at 10 and 15 %, spread_pct at most 30 and worst_ps at most 159 ps
(tt) and 251 ps (ss). The bench fatg_level holds H to its rails.

## The cell as built

| strip (group) | CDL devices | NMOS / PMOS width (um) |
|---|---|---|
| S and CO inverters (outs) | MN11, MP11, MN12, MP12 | 0.915 / 1.36 |
| second module, controlled inverter (m2inv) | MN7, MP7 | 0.915 / 1.36 |
| second module, pass pair (m2pass) | MN8, MP8 | 0.30 / 0.40 |
| H_b inverter (hbinv) | MN6, MP6 | 0.91 / 1.00 |
| carry mux (mux) | MN9, MN10, MP9, MP10 | 0.58 / 0.70 |
| CI and B_d inverters (cibd) | MN2, MP2, MN13, MP13 | 0.50 / 0.94 |
| B and B1 inverters (bb1) | MN1, MP1, MN3, MP3 | 0.915 / 1.36 |
| XNOR module, controlled inverter and restoring pair (xnor) | MN4, MN5, MP4, MP5 | 0.73 / 1.36 |
| A inverter (ainv) | MN0, MP0 | 0.71 / 1.30 |

All gates are 0.13 um long, one finger each. The cell is 26 sites wide (12.48 um, 62.9 um2), one
site less than before. The figures below come from `study/sizing.py FATG_X1 run` (runs t_built
before the re-sizing and built after it, each on the cell as `make` built it, study/runs/
FATG_X1_sizing_runs.md). The chain is study/benches/fa28_chain.sp with four FATG_X1 in ripple,
A = 1 and B = 0 at every bit, timed from CI0 to CO3.

| figure | before, tt | before, ss | as built, tt | as built, ss | row |
|---|---|---|---|---|---|
| skew_pct | 22.648 | 22.001 | 20.893 | 18.947 | at most 25 (met); stretch 10 (missed) |
| spread_edge_pct | 28.137 | 27.462 | 22.319 | 21.972 | at most 30 (met); stretch 15 (missed) |
| spread_pct | 48.360 | 47.145 | 32.871 | 31.275 | stretch 30 (missed) |
| worst_ps | 484.680 | 787.392 | 344.818 | 557.198 | stretch 159 and 251 (missed) |
| out_slew_ps | 239.463 | 368.967 | 94.039 | 145.493 | at most 98 and 148 (met) |
| h_error_pct | 5.6e-5 | 4.4e-4 | 4.7e-5 | 5.3e-4 | at most 10 (met) |
| chain CI0 to CO3, rise (ps) | 771.6 | 1298.0 | 643.4 | 1078.6 | none |
| chain CI0 to CO3, fall (ps) | 1038.9 | 1746.0 | 674.6 | 1103.2 | none |

The kit's xor2_1/and2_1/a21o_1 composition takes 447.8 ps (rise) and 483.5 ps (fall) in the same
chain at tt, and 725.4 and 772.9 ps at ss (`study/fa28_sizing.py kit`, study/runs/
fa28_sizing_runs.md). In the matched bench its worst arc is 274.8 ps at tt (reports/kit_compare.md,
`make kit-compare` on tree 247a521), so FATG_X1's worst arc went from 1.76 to 1.25 times the
composition's. The goal of bringing it below the composition's was not reached.

The skew's worst transition is CI rising with A = 1 and B = 0 (S 217.0 ps, CO 176.0 ps, tt). The
spread per edge comes from B to S falling, 344.8 ps for B rising with A = 1 and CI = 0 against
277.7 ps for B falling with A = CI = 1 (tt). The slowest output slew is CO rising, as CI rises
with A = 1 and B = 0, where CO_b falls through the mux's NMOS from CI_b.

## Where the time goes

`study/stages.py` runs the matched bench's edge after its predecessor, as the walk has it, and
prints the last crossing of VDD/2 of every inner node the edge toggles, timed from the input pin's
crossing (tests/test_stages.py holds those measures to the crossings read from the waveform,
within 1 ps). Before the re-sizing the worst arc was B falling with A = 0 and CI = 1, after CI
rose; the table below comes from `study/stages.py FATG_X1 b_fall_a0ci1 ci_rise_a0b1` on the cell
as `make` built it on tree a9d133a. Times are from pin B's crossing, in ps.

| node | edge | tt | tt, from the node before | ss | ss, from the node before |
|---|---|---|---|---|---|
| B_b | rise | 131.0 | 131.0 | 206.0 | 206.0 |
| B1 | fall | 187.3 | 56.3 | 298.9 | 92.9 |
| H | rise | 212.8 | 25.5 | 343.0 | 44.1 |
| H_b | fall | 272.8 | 60.0 | 443.3 | 100.3 |
| SUM_b | fall | 292.1 | 19.3 | 477.6 | 34.3 |
| CO_b | rise | 338.1 | 46.0 | 545.3 | 67.8 |
| S | rise | 459.6 | 121.5 | 747.3 | 202.0 |
| CO | fall | 484.7 | 25.1 | 787.4 | 40.1 |

Two stages took more than half of the arc. The B inverter (0.595 / 0.39 um) took 131 ps, because
B_b drove the B1 inverter, the XNOR module and both sides of the mux. The CO inverter (0.30 /
0.515 um) took 147 ps from CO_b to CO, and the S inverter (0.47 / 0.35 um) 168 ps from SUM_b to S.
The XNOR module's regeneration from B1 to H took 26 ps, the H_b inverter 60 ps and the mux 65 ps.

As built, the worst arc is B rising with A = 1 and CI = 0, after CI fell, timed at S
(`study/stages.py FATG_X1 b_rise_a1ci0 ci_fall_a1b0`):

| node | edge | tt | tt, from the node before | ss | ss, from the node before |
|---|---|---|---|---|---|
| B_b | fall | 30.8 | 30.8 | 49.7 | 49.7 |
| B1 | rise | 66.3 | 35.5 | 107.0 | 57.3 |
| B_d | fall | 105.4 | 39.2 | 173.2 | 66.2 |
| H | rise | 170.8 | 65.3 | 270.5 | 97.3 |
| H_b | fall | 228.2 | 57.4 | 364.5 | 94.0 |
| CO_b | fall | 253.0 | 24.8 | 403.0 | 38.5 |
| SUM_b | rise | 265.1 | 12.1 | 427.3 | 24.3 |
| CO | rise | 324.3 | 59.2 | 517.3 | 90.0 |
| S | fall | 344.8 | 20.5 | 557.2 | 39.9 |

The input inverters now take 31 and 36 ps. The largest stage is the XNOR module's pass from B1 to
H, 105 ps after B1 at tt: with A_b = 0, H rises through the controlled inverter's PMOS alone, and
B1's inverter drives H's whole load through it (the H_b inverter, the second module and both mux
gates). The H_b inverter takes 57 ps, SUM_b follows H_b by 37 ps, and the S inverter takes 80 ps
from SUM_b.

## Mismatch

`study/sizing.py FATG_X1 mismatch --samples 30` runs signoff's own matched bench on the cell as
`make` built it (`signoff sim signoff/kubaf.toml match_fatg --corner tt --samples 30`, fixed seeds)
and takes each figure over the 30 samples. It is reported here and gates nothing.

| figure | nominal | least | mean | sigma | greatest | row |
|---|---|---|---|---|---|---|
| skew_pct | 20.893 | 16.026 | 20.792 | 2.008 | 26.064 | at most 25 |
| spread_edge_pct | 22.319 | 21.018 | 23.531 | 1.693 | 28.142 | at most 30 |
| spread_pct | 32.871 | 30.512 | 33.922 | 1.776 | 39.008 | stretch 30 |
| worst_ps | 344.818 | 339.564 | 344.549 | 3.391 | 352.974 | stretch 159 |
| out_slew_ps | 94.039 | 91.290 | 94.339 | 1.334 | 96.484 | at most 98 |

One sample of 30 passes the skew row's 25 % (26.1 %), and the next worst gives 23.7 %. The spread
per edge stays within its row in every sample, with 1.9 points left at the worst, and so does the
output slew, with 1.5 ps left. The skew's sigma of 2.0 points against a margin of 4.1 points at
tt leaves the skew row about two sigma from the nominal cell.

## Re-sizing to X1 drive

Widening only the output inverters to 0.74 / 1.30 um (run t_x1) met neither binding row: skew
44.3 % and spread per edge 33.3 % at tt, with CO falling at a 135 ps slew behind the mux's
0.30 um PMOS. A search from there (s1, stopped after its first round) found no sizing within
reach, and a schematic look at the old form (p1 to p7) showed why. CO toggles with B in two ways.
With A = 1 and CI = 0 the mux already passes B_b, so CO follows B_b directly, while with A = 0 and
CI = 1 it waits for B1, H and H_b to switch the mux. S always waits for H. Faster devices made the
direct path faster still, so the spread per edge from B to CO and the skew of B's edges grew
together (33.7 to 56.3 % and 30.8 to 49.4 %).

The mux therefore takes B_b from a third inverter, on B1 (B_d, form bd12), two stages after B_b as
H is. On the schematic that brought the skew to 20.3 % at once (q6). Pairing the inverters on
shared VSS columns (form tg9: S with CO, CI with B_d, B with B1) kept the cell within its width,
and the searches then ran on it:

| attempt | form | what | runs | tt skew / spread_edge / out_slew / worst |
|---|---|---|---|---|
| t_x1 | strips11 | output inverters 0.74 / 1.30 um, extracted | 1 | 44.3 / 33.3 / 134.8 / 497.9 |
| s1 | strips11 | search from t_x1, stopped after round 1, extracted | 31 | best 30.7 / 32.9 / 135.0 / 480.2 |
| p1 to p7 | strips11 | faster mux and inverters, schematic | 7 | 30.8 to 49.4 / 33.7 to 56.3 / 94.0 to 128.9 / 315.6 to 447.8 |
| q1 to q7 | bd12 | the mux on B_d, schematic | 7 | 20.3 to 31.8 / 32.8 to 43.9 / 95.3 to 114.7 / 321.7 to 346.9 |
| u1 to u7 | tg9 | inverters paired, schematic | 7 | 17.0 to 29.5 / 38.6 to 41.2 / 99.5 to 116.7 / 327.7 to 366.5 |
| s2 | tg9 | search from u5, schematic, stopped in round 5 | 157 | best 16.6 / 23.8 / 95.1 / 291.4 |
| s3 | tg9 | search from s2's round 4, extracted, stopped in round 3 | 76 | best 21.7 / 27.6 / 98.2 / 356.1 |
| v1 to v6 | tg9 | the CI_b driver and the mux by hand, extracted, tt and ss | 6 | 20.9 to 38.9 / 26.6 to 43.4 / 93.6 to 103.3 / 346.1 to 355.1 |
| s4 | tg9 | search from v6, extracted, stopped in round 2 | 19 | best 21.5 / 25.3 / 98.2 / 359.9 |
| w1 to w6 | tg9 | stronger second module, CI inverter and output pair, extracted | 6 | 20.9 to 31.5 / 22.1 to 36.3 / 94.0 to 101.7 / 344.8 to 362.0 |
| x1 to x6 | tg9 | w3's neighbours, extracted | 6 | 18.1 to 22.5 / 22.2 to 27.2 / 93.2 to 94.5 / 343.9 to 346.8 |

The best of a search is its run of least cost by the committed tool, as the record shows it.
Each search (`study/sizing.py FATG_X1 search`) changed one group's NMOS or PMOS width by a factor
at a time at tt on the matched bench with a 10 ps step ceiling. Its cost bars skew at 22 %,
spread per edge at 27 % and the slew at 90 ps, and weighs the worst arc against the composition's
274 ps and the chain. The extracted searches stalled at a slew of 98 ps: CO rising followed CO_b
falling through the mux, and no single step sped CO_b without making CO early against S. Run w3
widened the output pair's NMOS, the second module's controlled inverter and the CI inverter's NMOS
together, which met every binding row at both corners. Its neighbours x1 to x6 met them too, and
none had more margin at once on skew (4.1 points at tt), spread per edge (7.7 points) and the ss
slew (2.5 ps), so the cell takes w3.

## The layout

One row of kit device strips (cells/FATG_X1/FATG_X1.py, form tg9 of study/sizing.py), left to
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

Each pair of inverters shares its VSS column and one width. The form in study/sizing.py gave the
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
against a goal of 28 um2. Every device is a contacted kit PCell. At the first widths it was drawn
with (outs 0.915/1.36, m2inv 0.80/1.20, m2pass 0.30/0.40, hbinv 0.915/1.00, mux 0.915/0.70,
cibd 0.40/0.60, bb1 0.915/1.00, xnor 0.915/0.895 and ainv 0.71/0.66 um), with every group at
0.30/0.30, with every group at 0.915/1.36, and at twelve sets drawn at random within those limits,
the drawn cell passed `signoff run --only drc`, the template check and the match of `signoff
extract`. The widths as built are in the first section.

## Level row and the planted fault

The bench fatg_level (benches/fatg_level.sp) sets each of the eight input states from the
operating point and prints h_error_pct, the worst distance of H (the Metal1 text over track 4)
from its rail, as a share of VDD. On the cell as built it gives 4.7e-5 % at tt and 5.3e-4 % at
ss, because the controlled inverter and the restoring pair each pass a full level where they
conduct.

The planted fault fatg_feedback (tests/faults/fatg_feedback.patch) cuts the restoring pair from
A_b in the layout script and the CDL alike. In a clone with the patch applied to the cell as
built (`git apply tests/faults/fatg_feedback.patch`, then `make build/extracted/FATG_X1.spice`),
`signoff sim signoff/kubaf.toml fatg_level --corner tt,ss` gave (% of VDD):

| state (A B CI) | 000 | 001 | 010 | 011 | 100 | 101 | 110 | 111 | h_error_pct |
|---|---|---|---|---|---|---|---|---|---|
| tt | 13.12 | 16.45 | 0.00 | 0.00 | 17.67 | 13.23 | 0.00 | 0.00 | 17.67 |
| ss | 7.43 | 14.72 | 0.00 | 0.00 | 19.94 | 16.67 | 0.00 | 0.00 | 19.94 |

Only the states with B = 0 fall short. There H high passes through MN4 alone (states 000 and 001)
and H low through MP4 alone (states 100 and 101). State 000 at ss stays inside the row. The
`faults` check of `signoff run` applies the patch to a copy, remakes only FATG_X1's GDS and
netlist, and reports the fault caught by spec:fatg_level.

## Not done

- No skewed corner (sf, fs) of the matched-delay bench.
- The stretch rows are missed. The worst arc is 1.25 times the kit composition's (344.8 against
  274.8 ps at tt), and the largest stage in it is the XNOR module's pass to H.
- One of 30 mismatch samples at tt misses the skew row (26.1 %), which the sizing did not aim at.
- The searches were stopped early (s1, s2, s3 and s4), and w3 was found by hand. A search judged
  at both corners was not run on form tg9.
- The design review quotes 11.2 to 18.0 % of VDD for the cut pair, and the schematic deck gave
  up to 20.4 % at ss on the draft sizing. The difference was not looked into.

## Schematic study before the re-sizing

This study and the attempts after it sized the 26-device cell of eleven strips with the mux on
B_b, before the drive rows. The cell they led to had output inverters of 0.47 / 0.35 um (S) and
0.30 / 0.515 um (CO).
The runs used `signoff sim signoff/kubaf.toml match_fatg --corner tt --schematic` in clones of
the repository that were not kept, with FATG_X1 added to [library] there and match_fatg as the FA28_X1 bench with
the cell's name changed. The kit's device models give each device as = ad = w x 0.34 um and
ps = pd = 2 (w + 0.34 um) where the netlist leaves them out. Widths were held to the strip limits,
0.30 to 0.915 um NMOS and 0.30 to 1.36 um PMOS, single fingers, l = 0.13 um. A search over the
size groups took the larger of skew / 25 and spread_edge / 30 as its objective. It ran 424 runs in
48 minutes, whose records were not kept.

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

## Extracted attempts before the re-sizing

Each attempt was built by the layout script, extracted by `signoff extract signoff/kubaf.toml
FATG_X1` and measured by `signoff sim signoff/kubaf.toml match_fatg` (extracted netlists). The
searches changed one strip's NMOS or PMOS width at a time by a step (20 %, then 12 %, 6 %), each
round from the best so far, and combined the moves that helped. Each run
rebuilt the layout, so the wiring and the diffusion moved with the widths. Their run records were
not kept, and the figures below were copied from them while they stood. A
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
