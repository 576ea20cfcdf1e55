# Second review of the plan: measured figures

These are the figures behind cases 1 to 4 of the design review table ("KUBAF design review
table"). The four cases were filed against the plan by reading it. Each was answered by reading the
locked specification and signoff's own help, or by the shortest schematic run that shows it, and
all four held. The deck runs are schematic-level ngspice-45 with the kit's sg13_lv_nmos and
sg13_lv_pmos models, `set num_threads=1`, and at most two runs at a time. None of the cells is
built. The decks' device sizes are this study's own, not designs of FA28_X1, FAMJ_X1, FATG_X1,
CMAJ_X1, IBIAS or TERM_IV. INV_X1 in every deck is Wn 0.74 um, Wp 1.30 um, L 0.13 um.

## How every deck run was made

Each run has a folder of its own, RUN below, outside the repository and not kept. Each deck
includes `corner.inc` from its run folder and fails without it. ROOT is the repository.

```
mkdir -p RUN && cd RUN
cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit . && export PDK=ihp-sg13g2
printf "$CORNER" > corner.inc
ngspice -b $ROOT/study/benches/DECK > run.log 2>&1      # exit status 0 in every run below
grep -ci error run.log                                   # 0 in every run below
```

| corner | `$CORNER` (corner.inc) |
|---|---|
| tt | `.lib cornerMOSlv.lib mos_tt\n.temp 25\n.param vdd=1.20 nsamp=1\n` |
| ss | `.lib cornerMOSlv.lib mos_ss\n.temp 125\n.param vdd=1.08 nsamp=1\n` |
| sf | `.lib cornerMOSlv.lib mos_sf\n.temp 25\n.param vdd=1.20 nsamp=1\n` |
| fs | `.lib cornerMOSlv.lib mos_fs\n.temp 25\n.param vdd=1.20 nsamp=1\n` |
| tt mismatch, 30 | `.lib cornerMOSlv.lib mos_tt_mismatch\n.temp 25\n.param vdd=1.20 nsamp=30\n` |
| tt mismatch, 200 | `.lib cornerMOSlv.lib mos_tt_mismatch\n.temp 25\n.param vdd=1.20 nsamp=200\n` |

Only famj_detector_trip.sp reads `nsamp`, and the other two decks ignore it. The ss runs use the
kit's mos_ss at 1.08 V and 125 C. Their res and cap corners play no part, because the decks hold no
kit resistor or capacitor. sf and fs use tt's supply and temperature.

cmaj_threshold.sp and famj_detector_trip.sp each check their own arithmetic on fixed vectors before
they measure. The worst value is placed first and last, with one value just past the limit and one
just inside it. Each deck prints `selftest_... = 1` and exits 1 on a mismatch. A copy of
cmaj_threshold.sp with one expected value changed (4 to 5) exited 1 with `selftest FAIL`, and so did
a copy of famj_detector_trip.sp with its count threshold moved from 12 to 11 mV.
fatg_xnor_driver.sp run without corner.inc exited 1 (`Could not find include file corner.inc`).
ngspice exits 0 after an error inside `.control`, which is why the recipe's grep for `error` is part
of every run.

## Case 1: spec rows

The plan (KUBAF architecture, section 7) calls the locked limits the specification, with goals and
spec rows, and section 8 gives it the matched-delay targets. At the time of these runs the locked
specification held only the kind, the kit and the corners tt and ss. The project's configuration
had no `[[spec]]` row and no `[[bench]]`, so the planted faults that must fail the XNOR node level
row and the CMAJ swing row named rows that did not exist. Also read were `signoff help`,
`signoff help spec`, `signoff help project` and `signoff help settings`.

| run | command | result |
|---|---|---|
| a copy of the project tree without build/, .git and benches/ | `signoff run signoff/kubaf.toml --only spec -v` | `N/A spec  the configuration has no [[spec]] row or [[bench]]` |
| the same copy with one `[[bench]]` (benches/matched_fa28.sp, absent) and one `[[spec]]` row (matched_fa28.skew_pct, max 25) added to its project configuration | `signoff run signoff/kubaf.toml --only spec -v` | `ERROR spec 0 of 1 items passed ... there is no file benches/matched_fa28.sp`, so the row is judged |
| a folder holding the locked limits plus a `[[spec]]` row as a limits file | `signoff validate signoff/withrow.limits.toml` | `The keys, types and limits are valid.` |

No corner applies. A full `signoff run` was not made, because with `--only` signoff's verdict is
FAIL ("a run that judges nothing fails"). The claim that an N/A spec check does not stop a SIGNOFF
PASS therefore rests on `signoff help` (section "The verdict"), not on a run. The locked
specification has since gained the rows, and the design review table gives their state.

## Case 2: CMAJ swing, 000-vs-111 against all eight states

A current-mode gate of CMAJ_X1's form computes AND, OR or majority depending only on where its
detector trips ("A Novel Mixed Mode Current and Dynamic Voltage Full Adder", section on the mixed
mode current and dynamic full adder), and all three give a full step between 000 and 111.
study/benches/cmaj_threshold.sp models three switched mirror branches summed into a
diode-connected PMOS, an inverter threshold detector, and one switched unit of output current
drawn through a 0 V source. The unit current is 10 uA. It was run at corners tt
and ss, one run folder each. The detector sizings below were chosen at
tt and kept at ss.

| sizing | Wp (um) | Wn (um) | L (um) |
|---|---|---|---|
| maj | 0.5 | 1 | 0.13 |
| and | 0.15 | 3 | 0.13 |
| or | 4 | 0.15 | 2 |

Output current (uA) per state A B C:

| corner | sizing | 000 | 001 | 010 | 011 | 100 | 101 | 110 | 111 | swing_000_111 | gap8 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | maj | 0.00002 | 0.00014 | 0.00014 | 10.196 | 0.00014 | 10.196 | 10.196 | 10.455 | 10.455 | 10.196 |
| tt | and | 0.00002 | 0.00003 | 0.00003 | 0.00013 | 0.00003 | 0.00013 | 0.00013 | 9.851 | 9.851 | 0.0001 |
| tt | or | 0.00002 | 10.492 | 10.492 | 10.502 | 10.492 | 10.502 | 10.502 | 10.504 | 10.504 | 0.0093 |
| ss | maj | 0.00018 | 9.412 | 9.412 | 9.935 | 9.412 | 9.935 | 9.935 | 9.952 | 9.952 | 0.523 |
| ss | and | 0.00018 | 0.00028 | 0.00028 | 9.686 | 0.00028 | 9.686 | 9.686 | 9.928 | 9.928 | 9.685 |
| ss | or | 0.00018 | 9.950 | 9.950 | 9.954 | 9.950 | 9.954 | 9.954 | 9.954 | 9.954 | 0.0032 |

Summed-node voltage v(s) in the maj sizing run, V:

| corner | 0 high inputs | 1 | 2 | 3 |
|---|---|---|---|---|
| tt | 1.114 | 0.594 | 0.493 | 0.419 |
| ss | 1.032 | 0.462 | 0.347 | 0.267 |

gap8 is the least current of states 011, 101, 110 and 111 minus the greatest current of states 000,
001, 010 and 100. At ss the tt-majority sizing gives OR-like output (state 001 sinks nearly a full
unit), while the tt-AND sizing gives majority. A detector near the wrong threshold still leaves a
small positive gap, which is why the swing row's bound must be a stated share of the unit current
well above zero.

## Case 3: FATG XNOR module, A -> H against the driver of B

In the XNOR module of the hybrid transmission-gate full adder paper ("A Novel 1-Bit Hybrid Full
Adder in 90nm and 180nm Technologies", section IV), the controlled inverter's NMOS passes pin B to
H when A = 1. With B held at 0 and A rising, H discharges through that device into pin B, so the
cell that drives B is in series with the A -> S and A -> CO arcs. An NLDM table, made with an ideal
source on the side input, cannot show that.

study/benches/fatg_xnor_driver.sp was run at corners tt and ss, one run folder each, and runs H
loads of 4 fF and 8 fF itself (`alterparam ch`).
The stored text of the paper has no figure, so the module is built from its words. Mp1/Mn1 invert
B (weak, Wn 0.30 um, Wp 0.45 um). Mp2/Mn2 have their gates on A and pass B_b or B to H (Wp 1.00 um,
Wn 0.74 um). Mp3/Mn3, gated by B_b and B, pass A to H (Wp 1.00 um, Wn 0.74 um). A is driven by an
INV_X1 from a 40 ps ideal ramp. B is held at 0 by an ideal source, by an INV_X1 or by 5 kohm. "fix"
is the rearranged form, in which inner inverters (Wn 0.50 um, Wp 0.80 um) give A_b and B_b and the
module is fed only from them.

A rising, B held at 0, H falling (50 % to 50 %), ps (change against the ideal source in brackets):

| corner | H load | plan, ideal B | plan, INV_X1 on B | plan, 5 kohm on B | fix, ideal | fix, INV_X1 | fix, 5 kohm |
|---|---|---|---|---|---|---|---|
| tt | 4 fF | 35.6 | 50.2 (+14.6) | 95.3 (+59.7) | 64.1 | 64.1 (-0.003) | 64.1 (-0.015) |
| tt | 8 fF | 45.1 | 67.0 (+22.0) | 132.6 (+87.5) | 82.4 | 82.4 (-0.002) | 82.4 (-0.014) |
| ss | 4 fF | 57.9 | 81.8 (+23.9) | 122.5 (+64.6) | 107.6 | 107.6 (-0.004) | 107.6 (-0.013) |
| ss | 8 fF | 73.4 | 109.5 (+36.1) | 168.1 (+94.8) | 138.0 | 138.0 (-0.003) | 138.0 (-0.009) |

A falling, B at 0, H rising, ps (change against the ideal source in brackets):

| corner | H load | plan, ideal B | plan, INV_X1 | plan, 5 kohm | fix, ideal | fix, INV_X1 | fix, 5 kohm |
|---|---|---|---|---|---|---|---|
| tt | 4 fF | 98.3 | (+2.4) | (+3.6) | 68.0 | (+0.006) | (+0.026) |
| tt | 8 fF | 141.7 | (+2.9) | (+4.1) | 90.0 | (+0.003) | (+0.016) |
| ss | 4 fF | 157.7 | (+3.5) | (+5.6) | 111.1 | (+0.007) | (+0.021) |
| ss | 8 fF | 226.4 | (+3.8) | (+6.0) | 145.7 | (+0.004) | (+0.012) |

Peak on pin B (held at 0) while H discharges into it, plan's form, mV:

| corner | H load | INV_X1 on B | 5 kohm on B |
|---|---|---|---|
| tt | 4 fF | 153.9 | 321.8 |
| tt | 8 fF | 165.4 | 330.1 |
| ss | 4 fF | 133.2 | 231.5 |

The filed case estimated about 28 ps for 5 kohm and 8 fF, less than a third of what the tt run
gives. When FATG_X1 is built, a bench measures A -> S and A -> CO with the steady side input held
first by an ideal source and then by an INV_X1, at tt and ss, and the two must agree within the
characteriser's cross-check tolerance (2 %). The inner input stage's delay is part of the cell's
matched-delay sizing record.

## Case 4: detector trip point under mismatch and skewed corners

The round-1 study (KUBAF design review, round 1, section "After the round: a schematic study on
this machine") found the capacitive core's summing node only 25 to 55 mV apart for two and three
high inputs. That leaves a margin of 12 to 27 mV on each side of the detector's trip point, which
nominal tt and ss benches never move by mismatch or by skewed NMOS/PMOS corners.

study/benches/famj_detector_trip.sp takes the trip point as v(in) where v(out) = v(in), from a DC
sweep of 0.3 to 0.9 V in 0.5 mV steps. It measures two detectors, one of INV_X1 size and a small one
(Wn 0.30 um, Wp 0.52 um, L 0.13 um). The mismatch runs use the kit's mos_tt_mismatch (local
mismatch only), and sample k is drawn after `setseed k` and `mc_source`.

| run | corner | samples | INV_X1 size, mV | small, mV |
|---|---|---|---|---|
| famj_tt | tt | 1 | 613.1 | 611.0 |
| famj_ss | ss | 1 | 551.5 | 554.4 |
| famj_sf | sf | 1 | 643.8 (+30.7 against tt) | 644.8 (+33.8) |
| famj_fs | fs | 1 | 581.0 (-32.1) | 576.4 (-34.6) |

| run | corner | samples | size | mean, mV | sigma, mV | lowest / highest from mean, mV | beyond 12 mV | beyond 27 mV |
|---|---|---|---|---|---|---|---|---|
| famj_tt_mm30 | tt mismatch | 30 (seeds 1-30) | INV_X1 | 612.7 | 6.0 | -11.9 / +11.1 | 0 | 0 |
| famj_tt_mm30 | tt mismatch | 30 | small | 610.1 | 12.4 | -21.0 / +31.5 | 10 | 1 |
| famj_tt_mm200 | tt mismatch | 200 (seeds 1-200) | INV_X1 | 612.9 | 6.8 | -23.7 / +19.2 | 16 | 0 |
| famj_tt_mm200 | tt mismatch | 200 | small | 611.0 | 11.0 | -35.3 / +31.0 | 48 | 5 |

A second run of the 30-sample case, in a folder of its own, printed the same samples, and
the first 30 samples of the 200-sample run equal the 30-sample run. Both skewed-corner shifts of the
INV_X1-sized detector exceed even the 27 mV side of the margin.

This deck does not model the summing node itself, and how its level moves under mismatch of its
capacitors and under sf/fs was not simulated. The kit has mos_sf and mos_fs, and signoff's corners
accept processes sf and fs. The mismatch runs of the capacitive core use fixed seeds, and
every sample must hold. Thirty samples that all hold bound the failure rate only near 10 %
(95 % confidence), so the stated yield fixes the sample count (300 samples for about 1 %).

## Not done

- No cell, layout, extraction or Liberty exists for these parts, and every figure is
  schematic-level.
- The FATG paper's figure is missing from the stored text, so the XNOR module is this study's
  reading of section IV. The Sum stage and the carry mux were not simulated. Only A -> H was
  measured, not A -> S or A -> CO, and how signoff's arcs check drives side inputs was not read.
- In the CMAJ deck, IBIAS is an ideal current source and TERM_IV is a 0 V source to VDD. Delay and
  rate were not measured.
- For FAMJ only the detector's trip point was measured. The hold and transition behaviour of the
  capacitive core under mismatch and sf/fs was not simulated, and ss mismatch (mos_ss_mismatch) was
  not run.
- Case 1 had no full `signoff run` on a configuration whose only gap is spec.
