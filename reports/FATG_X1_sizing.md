# FATG_X1 sizing

FATG_X1 is the hybrid transmission-gate full adder (hybrid TG full adder paper, section IV) in the
form the architecture's section 4 fixes. Input inverters give A_b, B_b and CI_b, so that no input
pin reaches a source or drain. The XNOR module gives H = XNOR(A_b, B_b) = XNOR(A, B). Its own
inverter gives B1 = !B_b, a controlled inverter with gates on A_b passes B1 (PMOS) or B_b (NMOS)
to H, and the level-restoring pair, gated by B_b (NMOS) and B1 (PMOS), passes A_b to H where
B_b = 1. A second module gives SUM_b = XNOR(CI_b, H), its inverter giving H_b. The TG mux gives
CO_b = B_b where H = 1, else CI_b, and output inverters give S and CO. The cell has 26 devices.

The cell has no layout yet. This page records the schematic study that precedes it. Its sizes must
be checked again after extraction, where wiring and shared diffusion will move the figures.

## Schematic study

The runs used `signoff sim signoff/kubaf.toml match_fatg --corner tt --schematic` in scratch
clones (2026-12-20), with FATG_X1 added to [library] there and match_fatg as the FA28_X1 bench with
the cell's name changed. The kit's device models give each device as = ad = w x 0.34 um and
ps = pd = 2 (w + 0.34 um) where the netlist leaves them out. Widths were held to the strip limits,
0.30 to 0.915 um NMOS and 0.30 to 1.36 um PMOS, single fingers, l = 0.13 um. A search over the
size groups (A and B input inverters together, the CI inverter, each module's devices, the mux as
one NMOS and one PMOS width, both output inverters) took the larger of skew / 25 and
spread_edge / 30 as its objective. It ran 424 runs in 48 minutes, in steps of 15 %, and stopped
at its time limit before the 8 % steps. The runs were kept in /tmp/kubaf/fatgw, which does not
persist.

| run | corner | skew % | spread_edge % | spread % | worst ps | skew from | spread_edge from |
|---|---|---|---|---|---|---|---|
| draft (inverters 0.40/0.60, module 0.60/0.80) | tt | 58.3 | 53.7 | 69.4 | 390.5 | b_fall_10 | B -> CO fall |
| first sweep | tt | 40.1 | 48.2 | 51.8 | 391.3 | ci_rise_01 | B -> CO fall |
| second sweep | tt | 36.2 | 43.8 | 49.6 | 399.0 | ci_rise_01 | B -> CO fall |
| by hand: strong module devices, mux 0.30/0.30, CI inverter 0.30/0.45 | tt | 24.6 | 36.3 | 35.9 | 359.9 | b_fall_10 | B -> CO fall |
| by hand: then mux NMOS 0.915 | tt | 20.8 | 33.4 | 37.8 | 401.1 | b_fall_10 | B -> CO fall |
| by hand: then mux NMOS 0.915 | ss | 20.2 | 33.0 | 36.5 | 642.2 | a_fall_01 | B -> CO fall |
| search from there, second best | tt | 23.0 | 27.3 | 49.0 | 419.1 | b_rise_01 | B -> CO fall |
| search from there, second best | ss | 22.5 | 28.3 | 48.4 | 672.2 | b_rise_01 | A -> S rise |
| search from there, best | tt | 22.5 | 27.5 | 44.5 | 417.7 | b_rise_01 | B -> CO fall |
| search from there, best | ss | 22.1 | 27.6 | 43.5 | 669.3 | b_rise_01 | CI -> S fall |

The best sizing meets both binding rows on the schematic, with 2.5 points (spread) and 2.5 to 2.9
points (skew) to spare, and misses every stretch row:

| device group | CDL devices | NMOS / PMOS width (um) |
|---|---|---|
| A and B input inverters | MN0, MP0, MN1, MP1 | 0.530 / 0.390 |
| CI input inverter | MN2, MP2 | 0.300 / 0.450 |
| module inverter (B1) | MN3, MP3 | 0.915 / 1.150 |
| controlled inverter | MN4, MP4 | 0.690 / 0.570 |
| restoring pair | MN5, MP5 | 0.915 / 1.030 |
| H_b inverter | MN6, MP6 | 0.915 / 0.605 |
| second module, gates on CI_b | MN7, MP7 | 0.795 / 0.605 |
| second module, pass pair | MN8, MP8 | 0.340 / 0.455 |
| mux | MN9, MN10 / MP9, MP10 | 0.915 / 0.300 |
| S inverter | MN11, MP11 | 0.350 / 0.450 |
| CO inverter | MN12, MP12 | 0.300 / 0.515 |

The binding arc is B to CO with CO falling. With A = 1 and CI = 0, CO_b follows B_b through the
mux, which is already open. With A = 0 and CI = 1, CO_b waits for B1, H and H_b to switch the mux,
and until H_b falls it fights the device still passing CI_b. At an intermediate sizing, probes at
tt put CO_b at 143 ps on the direct path and 273 ps through the chain. The sizing narrows that
gap (a weak CI_b driver, a wide mux NMOS beside a narrow mux PMOS, strong B1, H_b and restoring
devices) and makes every output slower, so that the gap is a smaller share of a longer delay.
Larger input inverters made it worse, since they speed the direct path more than the chain.
That is why the worst arc is 418 ps at tt and 669 ps at ss.

## Level row and the planned fault

A schematic deck in the form of FAMJ_X1's hold bench (`.op` in each input state, INV_X1 drivers
and loads) prints h_error_pct, the worst distance of H from its rail, as a share of VDD:

| run | 000 | 001 | 010 | 011 | 100 | 101 | 110 | 111 | h_error_pct | row (10 %) |
|---|---|---|---|---|---|---|---|---|---|---|
| best, tt | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 7.1e-5 | met |
| best, ss | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 5.1e-4 | met |
| best, restoring pair cut, tt | 12.01 | 15.79 | 0 | 0 | 18.37 | 12.77 | 0 | 0 | 18.4 | fails |
| best, restoring pair cut, ss | 7.78 | 15.82 | 0 | 0 | 20.20 | 13.35 | 0 | 0 | 20.2 | fails |

With the pair cut, only the states with B = 0 fall short: H high passes through MN4 alone (states
000 and 001) and H low through MP4 alone (states 100 and 101). State 000 alone does not fail the
row at ss (7.78 %), so the fault is caught through states 001, 100 and 101. The intact cell holds
H at the rails in every state, since both the controlled inverter and the restoring pair pass
full levels where they conduct.

## Not done

- No layout, extraction, characterisation or logic check of FATG_X1 yet. The TG devices need a
  different NMOS and PMOS gate on one poly column (the restoring pair, the second module's pass
  pair) and separate NMOS and PMOS column nets, which the strip helpers do not draw yet.
- No mismatch run, and ss only for the sizings in the table.
- The design review quotes 11.2 to 18.0 % of VDD for the cut pair, and this deck gives up to
  20.4 % at ss on the draft. The difference was not looked into.
