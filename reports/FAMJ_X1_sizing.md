# FAMJ_X1 sizing

FAMJ_X1 is the bridge majority adder (FA24T of the majority paper, section 3.1). A bridge
majority-not gives COUT_b = !MAJ(A, B, CI), a second bridge gives SUM_b = !MAJ(A, B, CI, COUT_b,
COUT_b) with COUT_b on two gate pairs, and output inverters give S and CO. Its sizing aims at the
specification's matched-delay rows, judged by the bench match_famj (benches/match_FAMJ_X1.sp, the
FA28_X1 bench with the cell's name changed, and benches/matched.py): skew_pct at most 25 and
spread_edge_pct at most 30 at tt and ss, with stretch rows at 10 and 15 %, spread_pct at most 30
and worst_ps at most 159 ps (tt) and 251 ps (ss).

## The bridge and its limit

Each bridge has two outer paths of two devices and a bridge device across their middle nodes.
In the carry bridge (CI across), the pair A B conducts through both outer paths in parallel, while
the pairs A CI and B CI conduct through one outer device, the bridge device and another outer
device in series. With all devices of conductance g and the bridge of k g, the pair A B conducts
g and the pairs with CI conduct g / (2 + 1/k): at least half, whatever the sizes. An arc from A or
B to CO therefore sees a fast side state (the other outer input high) and a slow one (CI high), and
the COUT_b stage alone differs by a factor of 2.5 with a two-finger bridge. In the sum bridge the
same holds for the pair COUT_b and its bridge input. S also waits for COUT_b in the side states
where CO toggles, and not in the others. Both effects enter spread_edge_pct, and no sizing under
the layout's limits brought it near 30 %.

The choice of the sum bridge's input sets how the two effects combine:

| sum bridge input | slow COUT_b stage with slow sum stage | effect |
|---|---|---|
| B (as built) | together, in the same side states | S tracks CO: skew low, spread high |
| CI (as the carry bridge) | never together | spread lower, but S is slow where CO is fast: skew high |

The cell as built meets the skew row, the one that matches Sum and carry for the accumulators,
and misses the spread row.

## The cell as built

| device group | CDL devices | NMOS / PMOS width (um) |
|---|---|---|
| carry bridge, outer devices | MN0-MN3, MP0-MP3 | 0.915 / 1.36 |
| carry bridge, CI across (two devices) | MN4, MN4B, MP4, MP4B | 0.915 / 1.36 |
| sum bridge, A and CI and the COUT_b pair | MN5-MN8, MP5-MP8 | 0.915 / 1.36 |
| sum bridge, B across (two devices) | MN9, MN9B, MP9, MP9B | 0.915 / 1.36 |
| S inverter | MN10, MP10 | 0.60 / 1.36 |
| CO inverter | MN11, MP11 | 0.30 / 0.30 |

All gates are 0.13 um long. The cell has 28 devices: the 24 of FA24T, with each bridge device
drawn as two fingers. The widths are the layout's limits: the gap carries four Metal1 tracks
(COUT_b and SUM_b, A, B, CI), which leave NMOS fingers at most 0.915 um and PMOS fingers at most
1.36 um, and all devices of one strip share one width.

From `signoff run signoff/kubaf.toml` (spec check, signoff 1.6c) on the extracted cell, first at
1118413 and again in CI at 223b800 with the same figures (2026-12-20):

| figure | tt | ss | row |
|---|---|---|---|
| skew_pct | 18.148 | 17.859 | at most 25 (met); stretch 10 (missed) |
| spread_edge_pct | 121.381 | 120.450 | at most 30 (missed); stretch 15 (missed) |
| spread_pct | 115.630 | 114.284 | stretch 30 (missed) |
| worst_ps | 344.325 | 543.047 | stretch 159 at tt, 251 at ss (missed) |
| area | 55.642 um2 (23 sites) | | goal 28 um2 (missed) |

The spread is set by the A arc to S with S rising: 110 ps for A rising with B = CI = 0 (SUM_b falls
through A and COUT_b), 341 ps for A falling with B = 1 and CI = 0 (COUT_b rises through A, CI and
A in series, then SUM_b falls through COUT_b, B and COUT_b in series). The CO arcs of A and B alone
spread by 35 % (rising) and 51 to 52 % (falling) at tt, and the CI arcs to CO by 1.3 % at most.

## On the walk

The matched bench walks 72 timed single-input edges, each after the one before it
(benches/gen_match.py), and also prints the slowest output slew. From `signoff run
signoff/kubaf.toml` (spec check, signoff 1.6c) on tree e15acbd:

| figure | tt | ss | row |
|---|---|---|---|
| skew_pct | 17.074 | 16.589 | at most 25 (met) |
| spread_edge_pct | 132.959 | 132.693 | at most 30 (missed) |
| spread_pct | 125.820 | 125.435 | stretch 30 (missed) |
| worst_ps | 358.181 | 569.669 | stretch 159 at tt, 251 at ss (missed) |
| out_slew_ps | 270.487 | 420.063 | at most 98 at tt, 148 at ss (missed) |

The spread per edge still comes from A to S rising: 358.2 ps for A falling with B = 1 and CI = 0
after CI fell, 107.2 ps for A rising with B = CI = 0 after A fell (tt). The slowest output slew is
CO rising, from the 0.30 / 0.30 um CO inverter. The figures above this section came from the bench
of 24 transitions, each from the operating point.

## Attempts

Schematic runs use `signoff sim signoff/kubaf.toml match_famj --corner tt --schematic` on the CDL
(no diffusion areas), extracted runs the same without `--schematic` on `signoff extract`'s
netlist. Widths are NMOS / PMOS in um; "x2" marks a bridge device of two fingers.

| attempt | sum bridge | carry | sum | S inv | CO inv | skew % | spread_edge % | spread % | worst ps | run |
|---|---|---|---|---|---|---|---|---|---|---|
| 1, first drawn | B | 0.78/1.36 | 0.60/0.90 | 0.62/0.66 | 0.30/0.30 | 39.3 | 101.7 | 104.6 | 392.6 | schematic, tt |
| 1, first drawn | B | 0.78/1.36 | 0.60/0.90 | 0.62/0.66 | 0.30/0.30 | 34.9 | 102.7 | 106.8 | 384.7 | extracted (20 sites), tt |
| 2 | CI | 0.78/1.36 | 0.60/0.90 | 0.62/0.66 | 0.30/0.30 | 57.3 | 78.1 | 82.9 | 347.4 | schematic, tt |
| 3, least spread of its search | CI | 0.78/1.36 x2 | 0.60/0.65 | 0.62/0.66 | 0.30/0.30 | 52.8 | 66.8 | 73.7 | 329.9 | schematic, tt |
| 3 | CI | 0.78/1.36 x2 | 0.60/0.90 | 0.62/0.66 | 0.30/0.30 | 52.2 | 70.7 | 75.3 | 343.5 | extracted (22 sites), tt |
| 4, as built | B | 0.915/1.36 x2 | 0.915/1.36 x2 | 0.60/1.36 | 0.30/0.30 | 18.1 | 121.4 | 115.6 | 344.3 | extracted (23 sites), tt |
| 4, as built | B | 0.915/1.36 x2 | 0.915/1.36 x2 | 0.60/1.36 | 0.30/0.30 | 17.9 | 120.5 | 114.3 | 543.0 | extracted (23 sites), ss |

Attempt 3 comes from a coordinate search over the eight widths and both bridges' finger counts
(38 schematic runs at tt, objective the larger of skew / 25 and spread_edge / 30, steps of 15 %;
stopped after its third sweep, once the steps had stopped paying). Its best ten:

| carry | carry bridge fingers | sum | sum COUT_b fingers | S inv | CO inv | skew % | spread_edge % | spread % | worst ps |
|---|---|---|---|---|---|---|---|---|---|
| 0.780/1.360 | 2 | 0.600/0.650 | 1 | 0.620/0.660 | 0.300/0.300 | 52.8 | 66.8 | 73.7 | 329.9 |
| 0.780/1.360 | 2 | 0.600/0.765 | 1 | 0.620/0.660 | 0.300/0.300 | 54.6 | 68.7 | 67.6 | 330.4 |
| 0.780/1.360 | 2 | 0.600/0.900 | 1 | 0.715/0.660 | 0.300/0.300 | 57.7 | 69.9 | 78.8 | 346.2 |
| 0.780/1.360 | 2 | 0.690/0.765 | 1 | 0.620/0.660 | 0.300/0.300 | 50.1 | 70.0 | 75.1 | 328.1 |
| 0.780/1.360 | 2 | 0.600/0.880 | 1 | 0.620/0.660 | 0.300/0.300 | 56.4 | 70.4 | 73.8 | 341.6 |
| 0.780/1.360 | 2 | 0.600/0.900 | 1 | 0.620/0.660 | 0.300/0.300 | 56.7 | 70.6 | 75.1 | 343.5 |
| 0.895/1.360 | 2 | 0.600/0.765 | 1 | 0.620/0.660 | 0.300/0.300 | 54.1 | 70.6 | 69.5 | 337.6 |
| 0.665/1.360 | 2 | 0.600/0.765 | 1 | 0.620/0.660 | 0.300/0.300 | 55.1 | 70.7 | 75.1 | 333.5 |
| 0.780/1.360 | 2 | 0.600/0.900 | 1 | 0.620/0.660 | 0.300/0.345 | 56.3 | 70.9 | 75.3 | 344.2 |
| 0.780/1.360 | 2 | 0.600/0.900 | 1 | 0.525/0.660 | 0.300/0.300 | 55.6 | 71.5 | 71.0 | 340.8 |

The search's runs were kept in /tmp/kubaf/me/runs.jsonl, which does not persist.

## Search with B across the sum bridge

A second search (79 schematic runs, 75 at tt and 4 at ss, in /tmp/kubaf/size, which does not
persist) explored the form as built: hand-picked sizings, then coordinate descents from a
low-skew and a low-spread start. The kit's device models give each device as = ad = w x 0.34 um
and ps = pd = 2 (w + 0.34 um) where the netlist leaves them out, so the schematic runs carry that
estimate of diffusion. The least spread_edge_pct at each skew (tt):

| carry | sum | S inv | CO inv | skew % | spread_edge % | worst ps |
|---|---|---|---|---|---|---|
| 0.915/1.21 (one-finger bridge) | 0.915/1.36 x2 | 0.45/1.21 | 0.30/0.30 | 20.0 | 131.8 | 408.8 |
| 0.915/1.21 x2 | 0.915/1.36 x2 | 0.45/1.21 | 0.30/0.30 | 21.3 | 121.7 | 378.0 |
| 0.915/1.36 x2 | 0.915/1.36 x2 | 0.45/1.21 | 0.30/0.30 | 21.9 | 116.3 | 383.4 |
| 0.915/1.36 x2 | 0.915/1.36 x2 | 0.45/1.06 | 0.30/0.30 | 22.9 | 113.8 | 379.8 |
| 0.915/1.36 x2 | 0.60/0.90 x2 | 0.62/1.36 | 0.30/0.30 | 29.8 | 105.6 | 366.9 |
| 0.915/1.36 x2 | 0.40/0.60 x2 | 0.30/0.60 | 0.30/0.30 | 45.9 | 85.9 | 378.9 |
| 0.915/1.21 x2 | 0.30/0.30 x2 | 0.30/0.30 | 0.30/0.30 | 64.7 | 66.2 | 411.2 |

The sizings that meet the skew row put the sum bridge at its widest and the S inverter's PMOS
near it, against the smallest CO inverter. That removes most of the delay that every transition
shares, which is what dilutes the spread, so the two rows pull apart. The CO arcs alone miss 30 %
too: the search's most balanced carry (0.60/1.36 x2) spread them by 40.9 % falling and 38.5 %
rising, and the extracted cell as built by 52 % falling and 35 % rising. Meeting 30 % would take
an output stage slower than the 0.30 um inverter, for example a longer gate, or another circuit.

## The layout

cells/FAMJ_X1/FAMJ_X1.py draws form row2f of tools/sizing.py in two strips of kit device rows,
22 sites wide (10.56 um, 53.22 um2). Strip buf carries the first two CO inverters (columns x1 VSS
x2 under COUT_b and x1) at 0.30 / 0.30 um. Strip main, one diffusion break to the right, carries
the last CO inverter as two fingers (VSS CO VSS under x2 and x2), the carry bridge, the sum bridge
and the S inverter on shared VSS columns, all at 0.915 / 1.36 um. All gates are 0.13 um long. The
devices alone take 20.5 sites. Strip main starts 0.27 um further right, so that CO's column lies on
a Metal2 track, and the cell takes 22.

The gap carries four Metal1 tracks. Track 4 carries COUT_b from the buf gate to the sum bridge's
second COUT_b gate. Track 5 carries x2 and then A, track 6 B and then SUM_b, track 7 x1 and then CI.
x1, x2, COUT_b and SUM_b cross the gap on Metal2 from their NMOS to their PMOS columns, with a
Via1 onto their tracks. In each row of each bridge two Metal2 straps join the internal nodes. n2
and n4, whose columns enclose the bridge's output, run near the rail. n1 and n3 run near the gap and
end before the output's crossing.

CO and S are low pins. Each is its NMOS drain's Metal1, drawn up to below track 4 and out to a
Metal2 track (CO's own, the next one right of S), with the PMOS drain brought down on Metal2. The
input pins are their track wires, with Via1 landings on Metal2 tracks open to a cell edge. The
straps of the two bridges close every Metal2 track from x = 3.60 to 9.12 um above and below the
gap. B lands at 2.16 um and CI at 3.12 um, left of the carry bridge, and A at 9.36 and 10.32 um,
right of the sum bridge.

On this layout `signoff run signoff/kubaf.toml --only drc,lvs,lef,abutment,original` and `--only
logic` passed for FAMJ_X1. From `-rd sizes=FILE` the script also drew the 16 corners of the range
(buf 0.30 to 0.60 / 0.30 to 1.0 um, main 0.70 to 0.915 / 1.0 to 1.36 um) and five width sets inside
it, among them buf 0.40 / 0.60 with main 0.80 / 1.20. Each passed drc and lvs in a configuration of
its own against the CDL that tools/sizing.py writes for it. Characterisation, pex, arcs and the
spec benches were not run on this layout, so no figure in the sections above comes from it.
