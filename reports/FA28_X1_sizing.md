# FA28_X1 sizing

FA28_X1 is the 28-transistor mirror adder with its carry output taken through three inverters. A
carry stage gives COUT_b = !(A B + CI (A + B)), a sum stage gives SUM_b = !(A B CI + COUT_b (A + B
+ CI)), an inverter gives S = !SUM_b, and three inverters give CO from COUT_b. The cell has 32
devices on 22 sites. Its sizing aims at the specification's rows judged by the bench match_fa28
(benches/match_FA28_X1.sp and benches/matched.py, the walk of 72 timed edges): skew_pct at most 25,
spread_edge_pct at most 30, and out_slew_ps at most 98 ps (tt) and 148 ps (ss), 1.35 times
INV_X1's own slew in that bench.

When CO toggles, S waits for COUT_b and then the sum stage, and CO waits for COUT_b and its
output stage. With one inverter of INV_X1's size from COUT_b to CO, CO arrived about one sum stage
before S (skew 76.8 % on the schematic, design review R23), so the cell before this sizing met its
skew row with a CO inverter of 0.30/0.30 um, which slewed 262.5 ps into the bench's four INV_X1. The
three-inverter chain gives CO the delay of the sum stage with stages of their own size: the first
inverter is small, so that COUT_b's load stays light, and the last two have the widest fingers the
row allows.

## The cell as built

One row of kit device strips (cells/FA28_X1/FA28_X1.py), left to right. The PMOS strips mirror the
NMOS strips, with VDD for VSS and p1 to p5 for n1 to n5.

| strip | NMOS columns | gates | NMOS / PMOS width (um) | devices |
|---|---|---|---|---|
| out | CO, VSS, x2 | x2, x1 | 0.915 / 1.36 | MN15 MP15, MN14 MP14 (third and second CO inverters) |
| par | x1, VSS, n3, VSS, n3 | COUT_b, A, B, CI | 0.375 / 1.04 | MN13 MP13 (first CO inverter), MN5-MN7, MP5-MP7 (sum stage, parallel group) |
| carry | n1, VSS, n1, COUT_b, n2, VSS | A, B, CI, B, A | 0.73 / 1.36 | MN0-MN4, MP0-MP4 |
| ser | n3, SUM_b, n5, n4, VSS, S | COUT_b, CI, B, A, SUM_b | 0.73 / 1.29 | MN8 MP8 (COUT_b pair), MN9-MN11, MP9-MP11 (series chain), MN12 MP12 (S inverter) |

All gates are 0.13 um long. The gap between the rows carries four Metal1 tracks: COUT_b and SUM_b
on track 4, x1 and A on 5, B on 6, x2 and CI on 7. x1, x2, COUT_b and SUM_b cross between the rows
on Metal2, n3 crosses the carry strip on Metal2 near the rails, and n1 joins its columns on Metal2
nearer the gap. The pins S and CO are the NMOS drains, drawn up to below track 4 and out to a Metal2
track on the cell's edge. The four tracks cap the fingers at 0.915 um (NMOS) and 1.36 um (PMOS), and
the strips' widths are the groups of the sizing search below: the first CO inverter shares the
parallel group's strip and width, and the COUT_b pair, the series chain and the S inverter share
another.

Figures from `signoff run signoff/kubaf.toml` (spec check, signoff 1.6c) on the cell as built
(tree 6350c86), beside the cell before this sizing (tree 07eb5f3, the same check), with the carry
chain of four cells in ripple from `study/fa28_sizing.py run` (runs built22 and before in
study/runs/fa28_sizing_runs.md):

| figure | before, tt | before, ss | as built, tt | as built, ss | row |
|---|---|---|---|---|---|
| skew_pct | 24.615 | 23.847 | 13.067 | 12.483 | at most 25 (met) |
| spread_edge_pct | 32.698 | 32.225 | 41.986 | 41.445 | at most 30 (missed) |
| spread_pct | 47.793 | 47.345 | 49.675 | 50.292 | stretch 30 (missed) |
| worst_ps | 277.809 | 449.165 | 247.082 | 398.595 | stretch 159 (tt), 251 (ss) (missed) |
| out_slew_ps | 262.525 | 407.597 | 88.869 | 136.849 | at most 98 (tt), 148 (ss) (met) |
| carry chain, CI0 rise to CO3 (ps) | 884.3 | 1427.1 | 747.7 | 1206.2 | reported |
| carry chain, CI0 fall to CO3 (ps) | 688.1 | 1124.3 | 853.7 | 1383.0 | reported |
| width | 22 sites | | 22 sites | | |

The table's figures are those of tree 6350c86. On tree b3f0173 the layout script draws the output
pins before the input landings, so that A lands at 8.88 um and not 0.10 um from S's Metal2, and
`signoff run signoff/kubaf.toml` (`make signoff`) gave skew_pct 12.735 and 12.145, spread_edge_pct
42.118 and 41.462, spread_pct 49.795 and 50.396, worst_ps 246.261 and 397.187, and out_slew_ps
88.656 and 136.506 (tt and ss).

The slowest output slew is now S rising (A falling with B = 0 and CI = 1, after CI rose), where
SUM_b falls through the sum stage's NMOS and the S inverter's PMOS pulls S up. The spread per edge
comes from CI -> S rising: 235.9 ps at CI falling with A = 1 and B = 0, where S waits for COUT_b,
against 154.3 ps at CI rising with A = B = 0, where COUT_b stays high and SUM_b falls through the
parallel group's CI device and the COUT_b pair (tt).

The carry chain (study/benches/fa28_chain.sp) holds A = 1 and B = 0 at each of four cells, CO of
one driving CI of the next, and launches a carry at CI0 from an INV_X1. Each S and CO3 carry four
INV_X1. The kit's xor2_1/and2_1/a21o_1 composition takes 447.8 ps (rise) and 483.5 ps (fall) in
the same bench at tt, and 725.4 and 772.9 ps at ss (`study/fa28_sizing.py kit`, run kit).
The rise got faster, since CO now comes from an inverter of the row's widest fingers where it came
from a 0.30/0.30 um one. The fall got slower, since CI -> CO now passes four stages where
it passed two. tests/test_chain_bench.py holds the chain to four times one cell's CI -> CO delay
in the matched bench's form within 25 %, per edge, and holds it slower at ss than at tt.

## The sizing study

study/fa28_sizing.py runs one candidate or a search. A candidate is a form, the cell's strips with
one width per group, and the groups' widths. The tool writes the candidate's CDL from the form,
draws the layout with the cell's script (`-rd sizes=FILE`, form row22c only), has `signoff
extract` extract it, and has `signoff sim` run the matched bench and the carry chain at each
corner on the extracted netlist, or with `--schematic` on the CDL alone (the kit's model then
estimates each device's diffusion). A search varies one group's NMOS or PMOS width at a time by a
step factor (1.25 at first, its square root when no step gains), within the fingers the row
allows (0.30 to 0.915 um NMOS, 0.30 to 1.36 um PMOS, on a 10 nm grid), tries the gaining steps
together, and keeps the best. Its runs use a copy of the matched bench with a 10 ps step ceiling
instead of 3 ps. On the cell before this sizing that copy ran in 31 s instead of 71 s and moved no
delay by more than 0.7 ps. Its cost is spread_edge_pct / 27, plus 5 times the share by which
skew_pct passes 21 or out_slew_ps passes 90 ps, plus small terms for the chain's rise and the worst
arc. The bars leave room for the full bench's step and for ss. Every run is kept in
build/fa28size/runs.jsonl, and study/runs/fa28_sizing_runs.md, the short record, lists each
command with its runs (`study/fa28_sizing.py record` writes it).

The forms:

| form | strips (one width each) | sites | drawn |
|---|---|---|---|
| built | CO inverter, carry, parallel group, COUT_b pair, series chain, S inverter | 22 | the cell before this sizing |
| free | three CO inverters, carry, parallel group, COUT_b pair, series chain, S inverter, each of its own width | 26 | no |
| row22 | two last CO inverters, first CO inverter with the carry, parallel group with the COUT_b pair, series chain with the S inverter | 22 | an earlier layout script, replaced |
| row22c | two last CO inverters, first CO inverter with the parallel group, carry, COUT_b pair with the series chain and the S inverter | 22 | cells/FA28_X1/FA28_X1.py |
| rowD | S inverter with the last CO inverter, the first two CO inverters, the sum stage in one width, carry | 22 | no: both outputs share one strip, so one pin sits mid-cell, and SUM_b would cross the CO inverters' strip on Metal2; not tried |

## Attempts

Figures at tt unless a corner is named. The command of each is in the record, where the run's name
finds it.

| attempt | form, mode | best point (NMOS/PMOS um) | skew_pct | spread_edge_pct | out_slew_ps | chain rise / fall (ps) | run |
|---|---|---|---|---|---|---|---|
| 0, before | built, extracted | CO inverter 0.30/0.30, S inverter 0.62/0.66 | 24.6 | 32.7 | 262.5 | 884.3 / 688.1 | before |
| 1 | row22, schematic search | carry 0.62/1.36, out 0.59/1.04, par 0.50/0.60, ser 0.74/0.83 | 36.9 | 47.2 | 126.1 | 776.0 / 760.5 | s1 (stopped in round 3) |
| 1 | row22, extracted | carry 0.78/1.36, out 0.74/1.30, par 0.50/0.60, ser 0.74/1.30 | 41.6 | 51.6 | 97.1 | 720.3 / 753.8 | t0 |
| 2 | free, schematic search | carry 0.78/1.36, inv1 0.30/0.45, inv2 0.50/0.88, inv3 0.74/1.30, par 0.32/0.75, pair 0.91/0.51, ser 0.60/0.80, S inverter 0.74/1.30 | 31.4 | 36.5 | 103.2 | 765.5 / 767.9 | s2 (stopped in round 3) |
| 3 | rowD, schematic search | carry 0.915/1.36, inv 0.30/0.50, outs 0.915/1.30, sum 0.50/0.80 | 12.5 | 44.7 | 101.7 | 730.0 / 783.6 | s5 (stopped in round 1) |
| 4 | row22c, schematic search | carry 0.73/1.36, out 0.915/1.36, par 0.375/0.625, ser 0.59/0.83 | 21.7 | 41.5 | 126.1 | 762.7 / 778.3 | s4 (stopped in round 2) |
| 5, built | row22c, extracted search | carry 0.73/1.36, out 0.915/1.36, par 0.375/1.04, ser 0.73/1.29 | 13.1 | 42.0 | 88.9 | 747.7 / 853.7 | s6 (ended by its step), then built22 |
| 5, built, ss | | | 12.5 | 41.4 | 136.8 | 1206.2 / 1383.0 | built22 |

Five extracted probes of row22c preceded attempt 5 (e1, e3, e4, v1 and v2 in the record, tt).
With the series chain, the COUT_b pair and the S inverter at 0.915/1.36 um they met the skew and
drive bars (skew 12.0 to 16.6 %, out_slew_ps 88.0 to 91.2 ps) at a spread per edge of 51.4 to
57.3 %, since the arcs through a strong series chain are the fastest. Attempt 5's search started
from e1.

The searches of attempts 1 to 4 ran with an earlier cost, the largest of skew_pct / 22,
spread_edge_pct / 27 and out_slew_ps / 88, and were stopped from outside once their form was
judged. Attempt 5's search ran eight rounds with the cost above.

Single probes on the free form (schematic, tt, runs h1 to h14 in the record) separated the
levers:

- The first CO inverter's size sets COUT_b's load. At the carry's width (0.915/1.36 um) it gave
  skew 39.2 % and spread 51.6 %, at 0.30/0.40 um 26.1 % and 43.0 % (h2 against h1).
- The S inverter sets the drive. With SUM_b's slow edges at its input, S slewed 105.6 ps with
  an S inverter of INV_X1's size (0.74/1.30 um, h1), 125.9 ps at 0.59/0.83 um (h3) and 87.1 ps at
  1.3/1.75 um (h4). h4 cost 3.4 points of skew against h3, since SUM_b then carries more.
- A weak series chain makes the arcs through it the slowest instead of the fastest (280.9 ps for
  CI falling with A = B = 0 at 0.40/0.60 um, h7), so it cannot widen the window in the other
  direction.
- No run of a three-inverter form took the spread per edge under 36.5 % (s2, free form).

## Why the spread stays open

Over the 72 edges of the cell as built (run built22, tt), the S arcs fall into two groups. Those
where COUT_b stays take 141 to 185 ps, and those that wait for COUT_b take 210 to 247 ps. CO takes
187 to 236 ps. The gap between the groups is about the carry stage's own delay, against a mean S
delay near 200 ps. So the spread per edge stays near 40 % unless the carry stage gets much faster
or the arcs where COUT_b stays get slower. The search narrowed the carry's NMOS from the 0.915 um
limit to 0.73 um, since wider devices load the inputs and COUT_b about as much as they speed it.
A lighter COUT_b (a smaller COUT_b pair and first CO inverter) trades against the sum stage's own
delay and the skew, and the searches of the 22-site forms ended at 41 to 47 %. Slowing the direct arcs
needs a weak parallel group together with a weak series chain and a strong S inverter, which the
22-site forms cannot give at once, since the series chain shares a strip with the S inverter (or
with the COUT_b pair, where the pair must stay strong). The free form, with no layout limits,
stayed at 36.5 %.

The row fa28_spread therefore stays open at 42.0 % (tt) and 41.4 % (ss), with these five recorded
attempts, in signoff/pending.

## Misses

- fa28_spread (at most 30 %): 42.0 % at tt and 41.4 % at ss.
- The stretch rows: skew_pct 13.1 % against 10, spread_edge_pct 42.0 % against 15, spread_pct
  49.7 % against 30, worst_ps 247.1 ps against 159 at tt and 398.6 ps against 251 at ss.
- The area goal: 53.2 um2 (22 sites) against 35.6 um2. Every device is a contacted kit PCell, the
  four Metal1 tracks of the gap cap the fingers at 0.915/1.36 um, and the 16 gates of four strips
  of their own widths fill the row.
- The carry chain's fall (853.7 ps at tt) is slower than before (688.1 ps). Both edges stay
  about 1.7 times the kit's xor2_1/and2_1/a21o_1 composition in the same bench, 447.8 ps (rise)
  and 483.5 ps (fall) at tt, 725.4 and 772.9 ps at ss (`study/fa28_sizing.py kit`, run kit).
