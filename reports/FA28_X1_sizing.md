# FA28_X1 sizing

FA28_X1 is the 28-transistor mirror adder: a carry stage gives COUT_b = !(A B + CI (A + B)), a sum
stage gives SUM_b = !(A B CI + COUT_b (A + B + CI)), and output inverters give S and CO. Its
sizing aims at the specification's matched-delay rows, judged by the bench match_fa28
(benches/match_FA28_X1.sp with benches/matched.py): skew_pct at most 25 and spread_edge_pct at most
30 at tt and ss, with stretch rows at 10 and 15 %, spread_pct at most 30 and worst_ps at most 159
ps (tt) and 251 ps (ss). When CO toggles, S waits for COUT_b through three stages while CO needs
two, and when CO does not toggle S needs two; the sizing trades the carry stage against the sum
stage and the output inverters.

| device group | CDL devices | NMOS / PMOS width as built (um) |
|---|---|---|
| carry stage | MN0-MN4, MP0-MP4 | 0.78 / 1.36 |
| sum stage, parallel group (A, B, CI to n3) | MN5-MN7, MP5-MP7 | 0.40 / 0.60 |
| sum stage, COUT_b pair | MN8, MP8 | 0.91 / 0.51 |
| sum stage, series chain | MN9-MN11, MP9-MP11 | 0.60 / 0.80 |
| S inverter | MN12, MP12 | 0.62 / 0.66 |
| CO inverter | MN13, MP13 | 0.30 / 0.30 |

All gates are 0.13 um long. The pins' gate widths are 6.68 um (A and B) and 4.54 um (CI), against
INV_X1's 2.04 um; the tt Liberty gives 11.8, 11.3 and 7.6 fF of input capacitance, against INV_X1's
3.6 fF, so an input driven by an INV_X1 sees about three of its own inputs.

## Figures of the cell as built

From `signoff run signoff/kubaf.toml` on the extracted cell (spec check, signoff 1.6c):

| figure | tt | ss | row |
|---|---|---|---|
| skew_pct | 23.659 | 23.026 | at most 25 (met); stretch 10 (missed) |
| spread_edge_pct | 29.814 | 29.729 | at most 30 (met); stretch 15 (missed) |
| spread_pct | 45.605 | 45.321 | stretch 30 (missed) |
| worst_ps | 281.142 | 453.187 | stretch 159 at tt, 251 at ss (missed) |
| area | 53.222 um2 (22 sites) | | goal 35.6 um2 (missed) |

The binding rows hold with 1.3 points (skew) and 0.2 points (spread) to spare. The spread is set
by the B arcs to S, whose direct side states (B rising with A = CI = 0) are fast and whose side
states that wait for COUT_b are slow.

## On the walk

The matched bench walks 72 timed single-input edges, each after the one before it
(benches/gen_match.py), and also prints the slowest output slew. From `signoff run
signoff/kubaf.toml` (spec check, signoff 1.6c) on tree e15acbd:

| figure | tt | ss | row |
|---|---|---|---|
| skew_pct | 24.615 | 23.847 | at most 25 (met) |
| spread_edge_pct | 32.698 | 32.225 | at most 30 (missed) |
| spread_pct | 47.793 | 47.345 | stretch 30 (missed) |
| worst_ps | 277.809 | 449.165 | stretch 159 at tt, 251 at ss (missed) |
| out_slew_ps | 262.525 | 407.597 | at most 98 at tt, 148 at ss (missed) |

The spread per edge now comes from CI to S falling: 268.6 ps for CI rising with A = 0 and B = 1
after A fell, 191.2 ps for CI falling with A = B = 1 after CI rose (tt). The slowest output slew is
CO rising, from the 0.30 / 0.30 um CO inverter. The figures above this section came from the bench
of 24 transitions, each from the operating point.

## Schematic search without layout limits

The schematic study sizes the CDL with estimated diffusion (0.34 um beside each finger, as in the
schematic harness's cdl2sp.py, and a drain shared between the two fingers of an ng=2 device), the
kit's models and the INV_X1 subcircuit as driver and load. Fingers are at most 1.73 um (NMOS) and
1.755 um (PMOS) wide. Each run is `PDK=ihp-sg13g2 ngspice -b run.sp` in a folder of its own,
/tmp/kubaf/fa28size/runs/TAG_CORNER_BENCH, which holds the kit's .spiceinit, the candidate's
FA28_X1.cdl and subcircuit, and run.sp. Corner tt is mos_tt at 25 C and 1.20 V, and ss is mos_ss at
125 C and 1.08 V. /tmp/kubaf/fa28size/size.py writes the folders and reads each log with
benches/matched.py, and /tmp/kubaf/fa28size/results.jsonl keeps each run's sizes, delays and
figures. BENCH names the deck:

| BENCH | deck |
|---|---|
| full | benches/match_FA28_X1.sp as committed |
| screen | a copy with a 0.5 ns settle before the edge and a 1.5 ns window |
| slew | the screen copy, which also prints the 20-80 % slews of S and CO |

The screen copy gives the full bench's 36 delays within 0.01 ps (first sizing at tt and ss, attempt
3 at tt). The searches ran on it. Each attempt below was then run with the full bench at tt and ss.
The search cost was max(skew_pct / 25, spread_edge_pct / 30) plus small terms for a spread_pct above
30 %, a worst_ps above the stretch bound and a pin gate width above 10.4 um. A step multiplies or
divides one device group's width, the improving steps are also tried together, and the step shrinks
when none improves. Widths are NMOS / PMOS in um.

| device group | CDL devices | 1 first sizing | 2 outputs at INV_X1 or wider | 3 group search | 4 per-pin search |
|---|---|---|---|---|---|
| carry, A and B devices at the rails | MN0 MN1 MN4, MP0 MP1 MP4 | 1.00 / 1.60 | 1.00 / 1.34 | 1.73 / 1.75 | 1.73 / 1.75 |
| carry, CI device at COUT_b | MN2, MP2 | 1.00 / 1.60 | 0.61 / 1.75 | 0.88 / 1.35 | 0.77 / 1.55 |
| carry, B device at COUT_b | MN3, MP3 | 1.00 / 1.60 | 0.61 / 1.75 | 0.88 / 1.35 | 0.94 / 1.35 |
| sum, parallel group A | MN5, MP5 | 1.00 / 1.60 | 0.55 / 1.75 | 0.46 / 1.75 | 0.53 / 1.75 |
| sum, parallel group B and CI | MN6 MN7, MP6 MP7 | 1.00 / 1.60 | 0.55 / 1.75 | 0.46 / 1.75 | 0.46 / 1.32 |
| sum, COUT_b pair | MN8, MP8 | 1.00 / 1.60 | 0.72 / 0.85 | 1.03 / 0.49 | 1.03 / 0.49 |
| sum, series chain | MN9-MN11, MP9-MP11 | 1.00 / 1.60 | 0.47 / 0.82 | 0.68 / 1.18 | 0.68 / 1.18 |
| S inverter | MN12, MP12 | 0.74 / 1.30 | 0.89 / 1.30 | 0.74 / 0.77 | 0.74 / 0.77 |
| CO inverter | MN13, MP13 | 0.74 / 1.30 | 0.74 / 1.30 | 0.30 / 0.30 | 0.30 / 0.30 |

Every device of these attempts is one finger.

| attempt | corner | skew_pct | spread_edge_pct | spread_pct | worst_ps | pin gate width A / B / CI (um) | total width (um) | TAG |
|---|---|---|---|---|---|---|---|---|
| 1 | tt | 43.9 | 53.8 | 52.5 | 246.4 | 10.40 / 10.40 / 7.80 | 35.28 | att1 |
| 1 | ss | 44.8 | 53.3 | 52.0 | 388.4 | | | att1 |
| 2 | tt | 39.7 | 47.6 | 48.0 | 247.8 | 8.27 / 8.29 / 5.95 | 28.31 | att2 |
| 2 | ss | 39.9 | 50.3 | 51.6 | 405.8 | | | att2 |
| 3 | tt | 20.8 | 25.1 | 28.7 | 244.8 | 11.03 / 9.78 / 6.30 | 30.74 | att3 |
| 3 | ss | 20.4 | 24.8 | 28.7 | 387.4 | | | att3 |
| 4 | tt | 19.7 | 23.6 | 28.0 | 242.5 | 11.10 / 9.41 / 5.96 | 30.10 | att4 |
| 4 | ss | 19.0 | 24.1 | 28.7 | 384.2 | | | att4 |

INV_X1's gate width is 2.04 um. Attempts 3 and 4 meet the binding rows at both corners and the
stretch spread_pct. They miss the stretch skew, spread_edge and worst_ps rows.

The first sizing's S arcs that wait for COUT_b take 214 to 246 ps at tt, and the direct ones take
131 to 216 ps (CI rising with A = B = 0 is the fastest, through MN8 and MN7). CO takes 140 to 185 ps
(TAG att1). So the spread and the skew both come from the carry stage that S waits for. A screen of
one group at a time (half and 1.6 times its width, tt, TAG sens_GROUP_FACTOR) pointed the way. A
stronger carry PMOS took the spread to 41.1 %, and a CO inverter PMOS of half width took the skew to
34.8 %. A weaker sum parallel NMOS (47.8 %) and a weaker COUT_b PMOS (49.8 %) lowered the spread, at
a cost in skew (45.3 and 57.8 %).

Attempt 3 is the best point of the group search (14 groups, tt, 20 rounds at steps of 1.3 and then
1.14, TAG o1_*). It widens the carry devices at the rails to the finger limit, which speeds COUT_b.
It weakens the sum stage's parallel NMOS, which slows the direct S arcs more than the ones that wait
for COUT_b, because in those the steady input's device is already on and n3 is already low. It keeps
the COUT_b PMOS narrow, which lightens COUT_b. And it takes the CO inverter to the 0.30 um floor of
the search, which delays CO by about as much as the sum stage delays S. The S inverter's narrow PMOS
adds the same delay to each S rise and so narrows that edge's spread.

Attempt 2 repeats the search with both output inverters held at INV_X1's widths or wider (from
attempt 3, TAG o2_*, o2b_* and o2c_*). It stalls at a skew of about 40 %, because with a CO inverter
of X1 drive CO arrives one sum stage earlier than S. The CO inverter is the skew's main control. The
table below holds attempt 3's other widths and changes only the CO inverter (tt, slew bench, TAG
cosw_N_P). CO's slew is its 20-80 % time into the four INV_X1 loads over the 12 transitions that
toggle it.

| CO inverter | skew_pct | spread_edge_pct | CO slew (ps) |
|---|---|---|---|
| 0.30 / 0.30 (attempt 3, TAG att3) | 20.8 | 25.1 | 164 to 286 |
| 0.30 / 0.40 | 20.1 | 25.4 | 165 to 223 |
| 0.30 / 0.53 | 33.1 | 25.8 | 166 to 174 |
| 0.40 / 0.53 | 32.2 | 26.3 | 132 to 175 |
| 0.40 / 0.70 | 45.2 | 27.2 | 133 to 139 |
| 0.50 / 0.66 | 41.9 | 27.5 | 111 to 145 |
| 0.50 / 0.88 | 53.4 | 28.7 | 112 to 119 |
| 0.60 / 1.05 | 58.7 | 30.1 | 98 to 105 |
| 0.74 / 1.30 | 64.1 | 32.2 | 84 to 93 |

Attempt 4 splits the groups by pin (20 groups, with the carry devices at COUT_b and the sum parallel
devices one by one, tt, steps of 1.15 and then 1.07, TAG o5_*, started from attempt 3 after two
rounds of a tt and ss search, TAG o4_*). It is the best point of the sixth round, which stopped part
way because the search process was ended from outside. It gains about one point on each binding row.

The price of the matching is CO's drive. With the 0.30 / 0.30 CO inverter the CO slew is 163 to 286
ps at tt, against 90 to 97 ps with INV_X1's widths in the first sizing (slew bench, TAG att4 and
att1). S's slew is 85 to 136 ps against 79 to 91 ps.

Two probes ask how much wider carry devices would buy (tt, screen, from attempt 3, TAG ng2_*). Two
fingers at the rails (2.40 / 2.60 um) give a spread of 24.3 % with pin A at 14.07 um, and with the
devices at COUT_b also wider (2.80 / 3.20 um at the rails, 1.20 / 1.75 um at COUT_b) 22.5 % with pin
A at 16.07 um. Neither gain is worth the fingers and the pin load.

Wiring is not in the schematic. Added capacitance to VSS on attempt 4 gives its sensitivity (full
bench, TAG att4_wl and att4_wh). The light set is 1 fF on COUT_b, 0.5 fF on SUM_b and on each input,
0.3 fF on S and CO and 0.2 fF on each stack node. The heavy set doubles it.

| wiring set | corner | skew_pct | spread_edge_pct | spread_pct | worst_ps |
|---|---|---|---|---|---|
| light | tt | 20.3 | 25.5 | 31.0 | 258.3 |
| light | ss | 19.7 | 26.4 | 31.5 | 409.8 |
| heavy | tt | 20.9 | 27.8 | 33.5 | 274.0 |
| heavy | ss | 20.3 | 28.7 | 34.0 | 435.1 |

## Sizing within the layout

The layout puts every device in strips of the kit's device PCells, one width per strip, and runs
four Metal1 tracks in the gap between the NMOS and the PMOS rows (COUT_b and SUM_b, A, B, CI).
Those tracks leave room for NMOS fingers of at most 0.915 um and PMOS fingers of at most 1.36 um
wherever the tracks pass, which is over every strip but the two output inverters. The kit's device
PCell draws no finger narrower than 0.30 um in the form that the row expects. A strip of a width
of its own costs a diffusion break (one gate pitch, 0.51 um) where its neighbour shares a column
net with it.

Schematic search under those limits (the bench with a 0.5 ns settle, tt, coordinate descent;
scripts in /tmp/kubaf/fa28lay/opt, runs in /tmp/kubaf/fa28size/runs/lay_* and spl_*):

| form | best point | skew_pct | spread_edge_pct | spread_pct | worst_ps |
|---|---|---|---|---|---|
| carry and sum each one width | carry 0.78/1.36, sum 0.50/0.60, S inverter 0.74/0.77, CO inverter 0.30/0.30 | 22.1 | 36.8 | 38.6 | 251.8 |
| sum in three strips (parallel group, COUT_b pair, series chain) | carry 0.78/1.36, parallel 0.40/0.60, COUT_b pair 0.91/0.51, series 0.60/0.80, inverters as above | 20.2 | 31.9 | 46.5 | 276.5 |

With one width for the sum stage, the S arcs whose side state turns the parallel group's device on
(B rising with A = CI = 0, for example) are fast, and those that wait for COUT_b are slow; the spread
stays near 36 %. Three strips let the parallel group be weak and the COUT_b NMOS strong, which takes
the spread to about 31 % on the schematic.

## Attempts on the extracted cell

Each attempt was drawn by cells/FA28_X1/FA28_X1.py with its widths, extracted by `signoff extract
signoff/kubaf.toml FA28_X1` and run by `signoff sim signoff/kubaf.toml match_fa28 --corner tt`
(and ss where given), in a copy of the tree under /tmp/kubaf/cand_NAME (candU and candS in
/tmp/kubaf/candU and /tmp/kubaf/candS). Widths are NMOS/PMOS in um.

| attempt | sizes | corner | skew_pct | spread_edge_pct | spread_pct | worst_ps | width (sites) |
|---|---|---|---|---|---|---|---|
| 1 first sizing | core 0.90/1.35, both inverters 0.74/1.30 | tt | 45.4 | 55.1 | 53.3 | 223.3 | 19 |
| 1 | | ss | 45.7 | 54.5 | 52.7 | 355.4 | |
| 2 candU | carry 0.78/1.36, sum 0.50/0.60, S inv 0.74/0.77, CO inv 0.30/0.30 | tt | 21.1 | 37.4 | 39.8 | 241.7 | 20 |
| 2 | | ss | 20.2 | 37.1 | 39.6 | 384.7 | |
| 3 candS | carry 0.78/1.36, parallel 0.40/0.60, COUT_b pair 0.91/0.51, series 0.60/0.80, S inv 0.74/0.77, CO inv 0.30/0.30 | tt | 21.3 | 30.4 | 47.7 | 277.5 | 22 |
| 3 | | ss | 20.8 | 30.2 | 47.0 | 446.7 | |
| v1 | as 3, COUT_b pair PMOS 0.45 | tt | 21.8 | 30.2 | 51.3 | 286.4 | 22 |
| v2 | as 3, parallel NMOS 0.35 | tt | 24.5 | 30.3 | 43.3 | 277.4 | 22 |
| v3 | as 3, series NMOS 0.55 | tt | 21.1 | 30.3 | 46.6 | 274.7 | 22 |
| v4 | as 3, carry NMOS 0.915 | tt | 20.9 | 31.1 | 44.1 | 269.7 | 22 |
| w4 | as 3, S inv 0.50/0.55 | tt | 27.2 | 29.2 | 43.0 | 287.1 | 22 |
| 4 w1 (built) | as 3, S inv 0.62/0.66 | tt | 23.6 | 29.9 | 45.7 | 280.9 | 22 |
| 4 | | ss | 23.0 | 29.8 | 45.4 | 452.8 | |

The cell as built is attempt 4 with Metal1 landings on the narrow columns grown to the kit's least
Metal1 area; its figures are the signoff run's above.

Attempt 1 came from the signoff run on the first layout (19 sites); its ss row is the kit comparison
run of that layout (tools/kitcompare.py, build/kitcompare/ss/FA28_X1). A weaker S inverter adds the
same delay to every S arc of an edge, which narrows each edge's spread, while S arrives later than CO
and the skew grows; w1 takes the binding rows with 0.2 % and 1.4 % to spare on the spread and the
skew. Two trials with a CO inverter of 0.25/0.25 and 0.22/0.22 did not draw: below 0.30 um the kit's
PCell changes its contact form and the row refuses it.

## Two carry strips on the schematic

The built widths were also run on the schematic harness, alone and with carry devices of two fingers
of the built widths (0.78 / 1.36 um each, as a second carry strip in parallel would give).
/tmp/kubaf/fa28size/builtrun.py writes these runs from the committed CDL, with folders named as in
the schematic search above (full bench). The "lower" rows widen only the A and B devices at the
rails (MN0 MN1 MN4, MP0 MP1 MP4).

| form | corner | skew_pct | spread_edge_pct | spread_pct | worst_ps | pin gate width A / B / CI (um) | total width (um) | TAG |
|---|---|---|---|---|---|---|---|---|
| as built | tt | 22.3 | 31.7 | 43.8 | 276.8 | 6.68 / 6.68 / 4.54 | 21.20 | built |
| as built | ss | 21.6 | 31.8 | 44.1 | 439.7 | | | built |
| all carry devices two fingers | tt | 26.6 | 23.4 | 36.1 | 260.4 | 10.96 / 10.96 / 6.68 | 31.90 | built_carryng2 |
| all carry devices two fingers | ss | 26.0 | 23.1 | 34.2 | 412.3 | | | built_carryng2 |
| lower carry devices two fingers | tt | 26.3 | 23.5 | 36.0 | 257.4 | 10.96 / 8.82 / 4.54 | 27.62 | built_carrybotng2 |
| lower carry devices two fingers | ss | 25.7 | 24.2 | 36.9 | 410.0 | | | built_carrybotng2 |
| all two fingers, S inverter 0.74 / 1.00 | tt | 19.2 | 22.7 | 45.7 | 267.9 | 10.96 / 10.96 / 6.68 | 32.36 | built_carryng2_s0.74_1.0 |
| all two fingers, S inverter 0.74 / 1.00 | ss | 19.2 | 22.5 | 45.5 | 423.0 | | | built_carryng2_s0.74_1.0 |
| lower two fingers, S inverter 0.74 / 1.00 | tt | 19.1 | 22.9 | 48.4 | 264.2 | 10.96 / 8.82 / 4.54 | 28.08 | built_carrybotng2_s0.74_1.0 |
| lower two fingers, S inverter 0.74 / 1.00 | ss | 19.1 | 23.8 | 48.3 | 419.1 | | | built_carrybotng2_s0.74_1.0 |

On the schematic the built widths miss the spread row (31.7 % at tt), while the extracted cell meets
it (29.8 %). At tt the extracted cell's skew is 1.4 points higher, its spread 1.9 points lower and
its worst arc 4.3 ps slower than the schematic's, so the schematic harness guides to within a few
points and bounds nothing. A faster carry stage narrows the S spread by about 8 points but shortens
CO as much as S, which raises the skew over 25 %. A stronger S inverter (0.74 / 1.00 um against the
built 0.62 / 0.66 um) brings the skew back to 19 %. The lower devices alone give nearly all of the
gain with three extra gate pitches instead of five. Pin A's gate width grows from 6.68 to 10.96 um.
With S inverter 0.74 / 1.00 the S slew is 93 to 111 ps at tt (slew bench, TAG
built_carrybotng2_s0.74_1.0), and CO's stays at 160 to 287 ps (165 to 288 ps as built, TAG built).
The layout, LVS and extraction of these forms were not run.

## Misses

The stretch rows are missed, and so is the area goal: 22 sites, 53.2 um2 against 35.6 um2, because
every device comes from a contacted kit PCell and the sum stage takes three strips. The schematic
search reached the stretch spread_pct only with carry devices twice as wide as the gap's four
tracks allow. A carry stage of two strips in parallel (ng=2 on every carry device) was not drawn.
It would add five gate pitches (2.55 um), and on the schematic it takes the spread to about 23 %
(Two carry strips on the schematic).
