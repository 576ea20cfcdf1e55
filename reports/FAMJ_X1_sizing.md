# FAMJ_X1 sizing

FAMJ_X1 is the bridge majority adder (FA24T of the majority paper, section 3.1). A bridge
majority-not gives COUT_b = !MAJ(A, B, CI), and a second bridge gives SUM_b = !MAJ(A, B, CI,
COUT_b, COUT_b) with COUT_b on two gate pairs. S = !SUM_b comes from one inverter, and CO from
COUT_b through three inverters (x1, x2, then CO of two fingers). Its sizing aims at the
specification's rows on the bench match_famj (benches/match_FAMJ_X1.sp and benches/matched.py, the
walk of 72 timed edges): skew_pct at most 25, spread_edge_pct at most 30 and out_slew_ps at most
98 ps (tt) and 148 ps (ss), with stretch rows at 10 and 15 %, spread_pct at most 30 and worst_ps
at most 159 ps (tt) and 251 ps (ss). The bench famj_hold holds S and CO to their rails in the
eight held input states.

## The cell as built

| device group | CDL devices | strip | NMOS / PMOS width (um) |
|---|---|---|---|
| carry bridge (CI across as two devices) | MN0-MN5, MP0-MP5 | main | 0.915 / 1.36 |
| sum bridge (B across as two devices) | MN6-MN11, MP6-MP11 | main | 0.915 / 1.36 |
| S inverter | MN12, MP12 | main | 0.915 / 1.36 |
| first and second CO inverters (x1, x2) | MN13, MN14, MP13, MP14 | buf | 0.30 / 0.75 |
| last CO inverter, two fingers | MN15, MN16, MP15, MP16 | main | 0.915 / 1.36 |

All gates are 0.13 um long. The cell has 34 devices on 22 sites (10.56 um, 53.2 um2), one site
less than the 28-device cell before it. The figures below come from `study/sizing.py FAMJ_X1
run` on the cell drawn by its layout script, extracted by `signoff extract` and simulated by
`signoff sim` (runs e7 and before, study/runs/FAMJ_X1_sizing_runs.md). The chain is
study/benches/fa28_chain.sp with four FAMJ_X1 in ripple, A = 1 and B = 0 at every bit, timed
from CI0 to CO3.

| figure | before, tt | before, ss | as built, tt | as built, ss | row |
|---|---|---|---|---|---|
| skew_pct | 17.074 | 16.589 | 15.520 | 13.340 | at most 25 (met); stretch 10 (missed) |
| spread_edge_pct | 132.959 | 132.693 | 127.805 | 127.203 | at most 30 (missed) |
| spread_pct | 125.820 | 125.435 | 127.067 | 126.439 | stretch 30 (missed) |
| worst_ps | 358.181 | 569.669 | 358.112 | 567.884 | stretch 159 and 251 (missed) |
| out_slew_ps | 270.487 | 420.063 | 81.952 | 124.666 | at most 98 and 148 (met) |
| hold_error_pct | 4.2e-5 | 9.6e-5 | 1.3e-5 | 6.0e-5 | at most 10 (met) |
| chain CI0 to CO3, rise (ps) | 1212.7 | 1955.7 | 1061.6 | 1738.5 | none |
| chain CI0 to CO3, fall (ps) | 1180.6 | 1896.0 | 1253.4 | 2008.7 | none |

The kit's xor2_1/and2_1/a21o_1 composition takes 447.8 ps (rise) and 483.5 ps (fall) in the same
chain at tt, and 725.4 and 772.9 ps at ss (`study/fa28_sizing.py kit`, study/runs/
fa28_sizing_runs.md). The spread per edge still comes from A to S rising (358.1 ps for A falling with B = 1 and CI = 0,
111.8 ps for A rising with B = CI = 0, tt), the bridge effect below. The slowest output slew is S
rising. The skew's worst transition is A rising with B = 0 and
CI = 1 at tt (S 309.3 ps, CO 264.8 ps), where COUT_b falls through the bridge's series path and
SUM_b rises through three PMOS in series.

## Re-sizing to X1 drive

Before the re-sizing the cell met its skew row with a 0.30 / 0.30 um CO inverter, whose CO rose
with a 270 ps slew. An X1 CO inverter alone makes CO a whole bridge stage earlier than S, which
waits for COUT_b and then for the sum bridge. CO therefore comes from COUT_b through three
inverters. The first two are small, so that COUT_b's load stays light and x2 reaches the last
inverter late, and the last is as strong as the S inverter. On the schematic the sizing took these
steps (each run at tt, study/runs/FAMJ_X1_sizing_runs.md):

| form | what changed | skew % | out_slew ps | runs |
|---|---|---|---|---|
| built | the cell before, for comparison | 21.3 | 298.4 | b0 |
| free | three inverters of their own widths, last 0.74 / 1.30 or 0.915 / 1.36 um | 24.6 to 33.7 | 90.7 to 96.0 | f1 to f4 |
| row2 | two strips, the last CO inverter of one finger at the bridges' width | 26.9 to 33.7 | 90.7 to 92.0 | r1 to r5 |
| free5 | five inverters | 19.1 and 23.4 | 90.7 and 90.9 | g1, g2 |
| free2f | three inverters, the last of two fingers | 19.5 to 24.5 | 90.7 to 90.9 | h1 to h3 |
| row2f | two strips, the last CO inverter of two fingers | 20.9 to 26.3 | 90.7 to 92.0 | k1 to k5 |

Five inverters met the skew as well, but their chain took 1278 / 1448 ps (g2) against
1154 / 1319 ps for three inverters with a last one of two fingers (h3), so form row2f was drawn. It puts the two fingers, both bridges and the S
inverter on one strip of shared VSS columns, which is why the cell lost a site. The extracted runs
then moved the best first-strip width. The extracted cell's wiring on COUT_b made CO later than on
the schematic, so a stronger first strip gave the least skew:

| run | buf (um) | main (um) | skew tt / ss % | spread_edge tt % | out_slew tt / ss ps | chain rise / fall tt ps |
|---|---|---|---|---|---|---|
| e1 | 0.30 / 0.30 | 0.915 / 1.36 | 30.8 / 32.1 | 126.5 | 81.8 / 124.4 | 1165.9 / 1458.6 |
| e3 | 0.36 / 0.36 | 0.915 / 1.36 | 23.3 / 24.0 | 126.9 | 81.8 / 124.5 | 1110.0 / 1382.0 |
| e2 | 0.30 / 0.40 | 0.915 / 1.36 | 21.3 / 22.1 | 126.8 | 81.8 / 124.5 | 1122.8 / 1366.6 |
| e5 | 0.30 / 0.50 | 0.915 / 1.36 | 17.3 / 18.0 | 127.1 | 81.9 / 124.5 | 1095.8 / 1312.9 |
| e6 | 0.30 / 0.60 | 0.915 / 1.36 | 14.6 / 15.3 | 127.4 | 81.9 / 124.6 | 1077.4 / 1279.5 |
| e8 | 0.36 / 0.60 | 0.915 / 1.36 | 16.7 / 14.8 | 127.6 | 81.9 / 124.6 | 1045.2 / 1259.7 |
| e7, as built | 0.30 / 0.75 | 0.915 / 1.36 | 15.5 / 13.3 | 127.8 | 82.0 / 124.7 | 1061.6 / 1253.4 |
| e9 | 0.30 / 0.90 | 0.915 / 1.36 | 16.7 / 14.5 | 128.3 | 82.0 / 124.8 | 1053.0 / 1242.2 |
| e4 | 0.30 / 0.30 | 0.80 / 1.36 | 27.0 / 28.0 | 122.1 | 82.1 / 125.6 | 1202.1 / 1423.2 |
| m1_best, search m1's best at both corners | 0.38 / 0.75 | 0.69 / 1.36 | 20.7 / 19.1 | 118.9 | 87.0 / 138.6 | 1104.8 / 1165.5 |

The search m1 (`study/sizing.py FAMJ_X1 search m1 row2f buf=0.30/0.75,main=0.915/1.36`, four
rounds at tt) weighs the spread per edge beside the chain and the worst arc, and bars skew at 21 %
and the slew at 90 ps. It bought 9 points of spread (still four times the row) with 5 points of
skew margin, a weaker output stage and a slower rising chain. The cell takes e7 instead. Its
skew at the worse corner (15.5 %) is 0.2 points above the least (e6), and its chain is 16 and
26 ps faster than e6's.

The spread per edge stays a listed miss (kubaf:spec:famj_spread). No run of this re-sizing (five
forms on the schematic, form row2f extracted) came below 118 %, and none of the attempts before it
below 66 % (below).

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

## The layout

cells/FAMJ_X1/FAMJ_X1.py draws form row2f of study/sizing.py in two strips of kit device rows,
22 sites wide (10.56 um, 53.22 um2). Strip buf carries the first two CO inverters (columns x1 VSS
x2 under COUT_b and x1) at 0.30 / 0.75 um. Strip main, one diffusion break to the right, carries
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
its own against the CDL that study/sizing.py writes for it.

## Attempts before the re-sizing

These attempts sized the cell with one 0.30 / 0.30 um CO inverter, before the drive rows.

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
| 4, built before the re-sizing | B | 0.915/1.36 x2 | 0.915/1.36 x2 | 0.60/1.36 | 0.30/0.30 | 18.1 | 121.4 | 115.6 | 344.3 | extracted (23 sites), tt |
| 4, built before the re-sizing | B | 0.915/1.36 x2 | 0.915/1.36 x2 | 0.60/1.36 | 0.30/0.30 | 17.9 | 120.5 | 114.3 | 543.0 | extracted (23 sites), ss |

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

The search's own runs were not kept, and its ten best are the only record of it.

## Search with B across the sum bridge, before the re-sizing

A second search (79 schematic runs, 75 at tt and 4 at ss, whose runs were not kept) explored the form as built: hand-picked sizings, then coordinate descents from a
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
