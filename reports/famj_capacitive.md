# The capacitive 16T majority adder, drawn and measured after extraction

The lead paper's HyFA1 (majority paper, section 5, equations 4 and 5 and table 2) forms Sum_b with
a capacitive 5-input majority-not: MOS capacitors from A, B, CI and Cout_b (twice) sum into a node
X, and an inverter detects whether X lies above its trip point. Cout_b comes from the bridge
majority-not. The summing node has no DC path but leakage, so its level with the inputs held is set
by gate and junction leakage, which the kit's PSP cards model. This study draws the form, extracts
it with `signoff extract`, and measures it at tt, ss, sf and fs and under mismatch. Its result
decides whether the capacitive form could replace the bridge form of FAMJ_X1 (architecture,
section 4).

## Circuit

| group | devices (CDL) | size (um) |
|---|---|---|
| bridge majority-not (Cout_b), one bridge device | MN0-MN4, MP0-MP4 | 0.91 / 1.36, l 0.13 |
| capacitor on Cout_b (two fingers) | MC0 | NMOS 2 x 0.90, l 0.50 |
| capacitors on A, B and CI | MC1-MC3 | NMOS 0.90, l 0.50 |
| detector (X to Sum_b) | MN5, MP5 | 0.40 / 0.60, l 0.13 |
| S inverter | MN6, MP6 | 0.60 / 0.90 |
| CO inverter | MN7, MP7 | 0.40 / 0.60 |

The core has 16 devices: the bridge's ten, four capacitors and the detector. Each capacitor is an
NMOS with its gate on the input and its source and drain on X, so that no input pin reaches a
source or drain. The paper's text gives neither the capacitors' form nor their size, so this form
and the size (0.45 um2 of gate each) are this study's reading. FAMJC_X1 is drawn on the
KUBAF strips (study/cells/FAMJC_X1/FAMJC_X1.py). The capacitors are kit NMOS PCells in an NMOS-only
strip, whose columns are all X. It is not in the library's [library]. signoff/famjc.toml, with
corners tt, ss, sf and fs, serves `signoff extract` and `signoff sim`, and `make test` runs
`signoff run signoff/famjc.toml --only drc,lvs,pex` on all three cells below.

signoff's lvs compares the MOS capacitors and does not drop them as shorted dummies. On copies of
the project, a capacitor drawn at twice its CDL width and a capacitor left out of the CDL each
failed `signoff extract` ("MC1 is sg13_lv_nmos W=0.45 L=0.5 in the schematic and W=0.9 L=0.5 in
the layout"; "sg13_lv_nmos: 12 in the layout, 11 in the schematic"). No own check of the
capacitors is needed.

## Benches

- **Hold** (study/benches/famjc_hold.sp). Each of the eight input states is entered from the opposite
  state's operating point by a 40 ps edge at 1 ns, through INV_X1 drivers, and held for 1 ms, with
  four INV_X1 loads on S and on CO. The bench prints X 10 ns after the edge (the switching level)
  and at 1 ms (the held level), and S and CO at 1 ms. hold_error_pct is the worst distance of S
  and CO from their rails at 1 ms, as a share of VDD (the famj_hold figure).
- **Trip point and margins.** The same deck then closes a switch onto X and sweeps X in DC to
  find the detector's trip point (X where Sum_b equals X). The switch is open, at 1e-20 S, during
  the holds. Two and three high inputs count A, B, CI and Cout_b twice. margin_low is the trip
  point less the highest X with two high inputs, and margin_high is the lowest X with three high
  inputs less the trip point. A negative margin lies on the wrong side.
- **Transitions.** The FA28_X1 matched-delay bench (benches/match_FA28_X1.sp with the cell's name
  changed) and benches/matched.py. Each transition starts from the operating point, which for this
  form is the held state.

study/famjc_study.py runs each bench on each cell at each corner, and at tt with 30 mismatch
samples (signoff's fixed seeds), and writes build/famjc/famjc_figures.md. A run without figures
is listed with its first error. The tests of the hold bench compare its trip point with a lone
inverter of the detector's size swept in DC (within 5 mV), and its margins and hold error with
the per-state levels it prints.

## Attempts

Every figure below is from `make study-famjc` on tree 1a93de2 (2026-12-20, run folders under
build/famjc/runs/). A mismatch row gives the worst over its 30 samples.

### Attempt 1: the paper's form (FAMJC_X1, 58.061 um2)

| corner | hold_error_pct | trip (mV) | margin low, held (mV) | margin high, held (mV) | margin low, switching (mV) | margin high, switching (mV) | transitions |
|---|---|---|---|---|---|---|---|
| tt | 99.995 | 606.0 | -164.7 | 199.6 | -127.5 | 252.8 | no figures |
| ss | 100.542 | 548.1 | 50.8 | -7.7 | 87.8 | 10.1 | no figures |
| sf | 99.995 | 638.7 | -115.2 | 169.0 | -83.4 | 214.9 | no figures |
| fs | 100.015 | 572.5 | -218.3 | 238.8 | -168.3 | 290.9 | no figures |
| tt, 30 samples | 100.015 | 631.7 | -178.9 | 182.4 | -137.8 | 233.1 | no figures (30 of 30) |

X sits above the trip point in every state at tt, so S is 1 in the four states that want 0. Two
and three high inputs part X by about 130 mV when it switches and by about 40 mV after 1 ms. No
sample held, and no transition run gave figures: S did not cross 50 % after an edge ("measure d_s:
out of interval").

### Attempt 2: a weak keeper on X (FAMJCK_X1, 67.738 um2)

A weak inverter (0.30 / 0.30 um, l 1.0 um) feeds Sum_b back to X.

| corner | hold_error_pct | trip (mV) | margin low, held (mV) | margin high, held (mV) | margin low, switching (mV) | margin high, switching (mV) | transitions |
|---|---|---|---|---|---|---|---|
| tt | 100.000 | 606.0 | 603.6 | -606.1 | 605.7 | -606.0 | no figures |
| ss | 100.006 | 548.1 | 547.5 | -550.8 | 548.0 | -549.7 | no figures |
| sf | 100.000 | 638.7 | 637.3 | -638.6 | 637.0 | -638.9 | no figures |
| fs | 100.005 | 572.5 | 570.2 | -574.0 | 572.3 | -572.3 | no figures |
| tt, 30 samples | 100.007 | 622.4 | 581.9 | -622.2 | 584.2 | -622.5 | no figures (30 of 30) |

The keeper latches X at VSS from the first operating point, and no input edge couples enough
charge to overturn it: S is 0 in every state.

### Attempt 3: PMOS capacitors beside the NMOS ones, detector at the levels' middle (FAMJCM_X1, 65.318 um2)

Each input also drives a PMOS capacitor of the same size (body on VDD, source and drain on X),
which couples where the NMOS one is off and balances the junction leakage to VSS with leakage to
the NWell. The detector (0.30 / 1.36 um) moves the trip point to between X's levels at tt. A probe
of three detector PMOS widths at tt (0.70, 1.00 and 1.36 um) put the trip point at 627, 645 and
660 mV: the first left X on the wrong side after 1 ms (hold_error_pct 99.5), and the others held
with 2.0 and 14.6 mV of margin on the low side, so the widest was taken.

| corner | hold_error_pct | trip (mV) | margin low, held (mV) | margin high, held (mV) | margin low, switching (mV) | margin high, switching (mV) | transitions |
|---|---|---|---|---|---|---|---|
| tt | 2.135 | 660.1 | 14.6 | 33.2 | 26.1 | 46.7 | skew 105.3 %, spread_edge 86.4 %, spread 81.8 %, worst 634.7 ps |
| ss | 100.001 | 597.3 | -449.9 | 457.1 | -335.7 | 587.2 | no figures |
| sf | 100.064 | 692.7 | 100.0 | -55.6 | 131.0 | -25.5 | no figures |
| fs | 100.016 | 625.8 | -80.8 | 124.7 | -46.8 | 163.3 | no figures |
| tt, 30 samples | 19.186 | 675.8 | -1.0 | 18.7 | 13.6 | 30.1 | worst of 29: skew 120.3 %, spread_edge 113.3 %, spread 122.6 %, worst 826.7 ps; 1 of 30 without figures |

At tt the form holds and switches, with 15 to 47 mV of margin. Under mismatch 29 of 30 samples
held, and one sample's X sat 1.0 mV on the wrong side after 1 ms. At ss (125 C) leakage pulls X
about 450 mV above the trip point, and at sf and fs X lies 26 to 81 mV on the wrong side of it,
so every skewed corner fails. Where it switches, it is far slower and less matched than FAMJ_X1 (344 ps worst arc,
18 % skew at tt).

## Verdict

The capacitive form misses in all three attempts: none holds and switches at ss, sf and fs, and
the best (attempt 3) fails one of 30 mismatch samples at tt. The bridge form stays FAMJ_X1, and the
row plan:FAMJ_capacitive_16T stays on signoff/pending with these attempts and attempt 3's failing
figures. The margin of attempt 3 at tt (15 mV held) is of the order of the detector's own spread
under mismatch at INV_X1 size (sigma 6.8 mV in the second review's case 4), and the skewed
corners move the trip point by more than that margin.

## Not done

- The form and size of the paper's capacitors are this study's reading, since the paper's text
  gives neither. MIM capacitors (cap_cmim) were not drawn: they sit between Metal5 and TopMetal1,
  above the row's routing layers.
- Attempt 3's detector was tuned at tt only; no sizing was searched per corner, since one cell
  must serve every corner.
- The transitions of attempt 3 were measured only where it switches (tt). The matched-delay bench
  starts each transition from the operating point, which for this form is its held state.
