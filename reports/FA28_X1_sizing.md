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

## Schematic search without layout limits

The first search ran on the schematic (the CDL with estimated diffusion, the kit's models, tt and
ss), with a coordinate descent over 14 device groups and up to 1.73 um NMOS and 1.755 um PMOS per
finger. Screening used the bench with a 0.5 ns settle before each edge; the points below were
confirmed with the unchanged bench. Runs: /tmp/kubaf/fa28size/runs (1,236 runs, results in
/tmp/kubaf/fa28size/results.jsonl).

| point | skew_pct tt / ss | spread_edge_pct tt / ss | spread_pct tt / ss | worst_ps tt / ss |
|---|---|---|---|---|
| first sizing (core 1.00/1.60, both inverters 0.74/1.30) | 43.9 / 44.8 | 53.8 / 53.3 | 52.5 / 52.0 | 246.4 / 388.4 |
| best found | 20.8 / 20.4 | 25.1 / 24.8 | 28.7 / 28.7 | 244.8 / 387.4 |

The best point wants the carry stage's A and B parallel devices and its A series device at 1.73 /
1.75 um, the CI and top-B devices at 0.88 / 1.35 um, a strong COUT_b NMOS in the sum stage (1.03 um)
beside a weak COUT_b PMOS (0.49 um), and a CO inverter of 0.30 / 0.30 um. Its pins' gate widths are
11.0, 9.8 and 6.3 um.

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

## Misses

The stretch rows are missed, and so is the area goal: 22 sites, 53.2 um2 against 35.6 um2, because
every device comes from a contacted kit PCell and the sum stage takes three strips. The schematic
search reached the stretch spread_pct only with carry devices twice as wide as the gap's four
tracks allow. A carry stage of two strips in parallel (ng=2 on every carry device) was not tried;
it would add five gate pitches (2.55 um).
