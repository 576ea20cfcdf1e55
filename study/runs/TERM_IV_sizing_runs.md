# TERM_IV sizing runs

Runs of `study/term_sizing.py` on the schematic (no layout), tree d925b69 with the benches term_dc
and term_step as committed with TERM_IV, at tt (1.20 V, 25 C) and ss (1.08 V, 125 C, res and cap
wcs). OUT is read by the extracted INV_X1 (build/extracted/INV_X1.spice) and loaded by 2 fF for
CMAJ_X1's output switch; the current is an ideal sink. VOUT 10 uA is the figure of the rows
term_low_tt (at most 0.55 V, tt), term_low_ss (at most 0.49 V, ss) and term_headroom (at least
0.35 V); 2 ns off is VOUT 2 ns after the current steps from 10 uA to zero, the figure of
term_recover (at least 0.70 V). The last column is the least margin to those four rows, with the
row and corner that set it; a run whose bench failed gives no margin, and the cell names the
failed measure (a VOUT above 0.70 V or above INV_X1's trip point at 10 uA leaves the step with no
crossing to time). Sizes: PMOS width wp (total), length lp and fingers ng; rhigh width rw,
segment length rl and bends rb (um); for the form pleak, the leaker's wl and ll.

## INV_X1's trip point: `study/term_sizing.py trip`

The input at which the extracted INV_X1's output equals its input, from a DC sweep.

| corner | INV_X1 trip (V) |
|---|---|
| tt | 0.613 |
| ss | 0.552 |

The bounds follow it: 0.613 V less 32 mV (the sf and fs shift) and four sigma of 6.8 mV is
0.554 V at tt, and 0.552 V less the same is 0.493 V at ss.

## A diode alone: `study/term_sizing.py grid --form diode`

A diode-connected sg13_lv_pmos from VDD to OUT, its body on VDD.

| sizes | VOUT 10 uA tt (V) | VOUT 10 uA ss (V) | 2 ns off tt (V) | 2 ns off ss (V) | to 0.70 V tt / ss (ns) | VOUT 0 uA tt / ss (V) | VOUT 20 uA tt / ss (V) | Y rise tt / ss (ns) | least margin (mV) |
|---|---|---|---|---|---|---|---|---|---|
| wp=0.15 lp=0.13 ng=1 | 0.433 | 0.225 | 0.759 | 0.575 | 1.11 / 8.31 | 1.098 / 1.066 | 0.289 / 0.053 | 0.24 / 0.21 | -125 (term_headroom, ss) |
| wp=0.15 lp=0.2 ng=1 | 0.313 | 0.096 | 0.719 | 0.566 | 1.76 / 7.16 | 1.124 / 1.074 | 0.111 / -0.149 | 0.24 / 0.22 | -254 (term_headroom, ss) |
| wp=0.15 lp=0.3 ng=1 | 0.205 | -0.044 | 0.670 | 0.549 | 2.38 / 8.69 | 1.117 / 1.073 | -0.058 / -0.363 | 0.23 / 0.21 | -394 (term_headroom, ss) |
| wp=0.3 lp=0.13 ng=1 | 0.463 | 0.303 | 0.778 | 0.630 | 0.92 / 4.03 | 1.146 / 1.076 | 0.340 / 0.163 | 0.27 / 0.24 | -70 (term_recover, ss) |
| wp=0.3 lp=0.2 ng=1 | 0.405 | 0.241 | 0.771 | 0.633 | 1.12 / 3.45 | 1.140 / 1.077 | 0.245 / 0.055 | 0.27 / 0.26 | -109 (term_headroom, ss) |
| wp=0.3 lp=0.3 ng=1 | 0.350 | 0.165 | 0.758 | 0.605 | 1.33 / 3.89 | 1.132 / 1.077 | 0.153 / -0.068 | 0.27 / 0.26 | -185 (term_headroom, ss) |
| wp=0.5 lp=0.13 ng=1 | 0.541 | 0.394 | 0.819 | 0.697 | 0.50 / 2.09 | 1.159 / 1.078 | 0.442 / 0.282 | 0.34 / 0.28 | -3 (term_recover, ss) |
| wp=0.5 lp=0.2 ng=1 | 0.495 | 0.347 | 0.814 | 0.702 | 0.64 / 1.96 | 1.151 / 1.078 | 0.368 / 0.200 | 0.32 / 0.30 | -3 (term_headroom, ss) |
| wp=0.5 lp=0.3 ng=1 | 0.452 | 0.289 | 0.806 | 0.684 | 0.80 / 2.30 | 1.142 / 1.078 | 0.297 / 0.107 | 0.32 / 0.30 | -61 (term_headroom, ss) |
| wp=0.7 lp=0.13 ng=1 | 0.584 | 0.443 | 0.840 | 0.725 | 0.33 / 1.44 | 1.166 / 1.078 | 0.498 / 0.346 | 0.47 / 0.33 | -34 (term_low_tt, tt) |
| wp=0.7 lp=0.2 ng=1 | 0.544 | 0.405 | 0.835 | 0.732 | 0.45 / 1.41 | 1.157 / 1.079 | 0.434 / 0.277 | 0.39 / 0.33 | 6 (term_low_tt, tt) |
| wp=0.7 lp=0.3 ng=1 | 0.507 | 0.355 | 0.827 | 0.717 | 0.58 / 1.69 | 1.149 / 1.079 | 0.375 / 0.200 | 0.37 / 0.33 | 5 (term_headroom, ss) |
| wp=1 lp=0.13 ng=1 | 0.623 | 0.487 | failed | 0.749 | failed / 1.01 | 1.171 / 1.079 | 0.549 / 0.403 | failed / 0.39 | failed: term_step at tt: ngspice failed:  meas tran t_yfall when v(y)=6.000000e-01 fall=1 failed! |
| wp=1 lp=0.2 ng=1 | 0.589 | 0.456 | 0.852 | 0.756 | 0.30 / 1.02 | 1.163 / 1.079 | 0.495 / 0.347 | 0.56 / 0.39 | -39 (term_low_tt, tt) |
| wp=1 lp=0.3 ng=1 | 0.558 | 0.415 | 0.845 | 0.743 | 0.41 / 1.26 | 1.156 / 1.079 | 0.445 / 0.283 | 0.47 / 0.39 | -8 (term_low_tt, tt) |

The two diodes of the design review's finding R24, one run each:

`study/term_sizing.py run --form diode wp=4 lp=0.13 ng=1`

| sizes | VOUT 10 uA tt (V) | VOUT 10 uA ss (V) | 2 ns off tt (V) | 2 ns off ss (V) | to 0.70 V tt / ss (ns) | VOUT 0 uA tt / ss (V) | VOUT 20 uA tt / ss (V) | Y rise tt / ss (ns) | least margin (mV) |
|---|---|---|---|---|---|---|---|---|---|
| wp=4 lp=0.13 ng=1 | 0.728 | 0.607 | failed | failed | failed / failed | 1.188 / 1.080 | 0.683 / 0.555 | failed / failed | failed: term_step at tt: ngspice failed:  meas tran t_up when v(vout)=0.7 rise=1 failed!; term_step at ss: ngspice failed:  meas tran t_yfall when v(y)=5.400000e-01 fall=1 failed! |

`study/term_sizing.py run --form diode wp=2 lp=0.5 ng=1`

| sizes | VOUT 10 uA tt (V) | VOUT 10 uA ss (V) | 2 ns off tt (V) | 2 ns off ss (V) | to 0.70 V tt / ss (ns) | VOUT 0 uA tt / ss (V) | VOUT 20 uA tt / ss (V) | Y rise tt / ss (ns) | least margin (mV) |
|---|---|---|---|---|---|---|---|---|---|
| wp=2 lp=0.5 ng=1 | 0.597 | 0.456 | 0.849 | 0.746 | 0.32 / 1.21 | 1.160 / 1.079 | 0.493 / 0.332 | 0.92 / 0.57 | -47 (term_low_tt, tt) |

The 4/0.13 um diode sits 115 mV (tt) and 55 mV (ss) above INV_X1's trip point at 10 uA, so its
step has no edge to time. The 2/0.5 um diode meets term_recover in this bench (0.746 V at ss) but
sits 47 mV above 0.55 V at tt. A diode narrow enough to sit below 0.55 V at tt needs a VSG of 0.65 V
at 10 uA, far into strong inversion, where its VSG grows from tt to ss (0.5/0.13 um: 0.659 V at
tt, 0.686 V at ss). VOUT then falls from tt to ss by the supply's 120 mV and that growth, 136 to
249 mV in this grid, while the rows leave 200 mV between 0.55 V at tt and 0.35 V at ss. The same
narrow diode carries little current once its VSG nears the 0.38 V that 0.70 V at ss leaves it, so
it recovers slowly at ss. The best runs miss by 3 mV (0.5/0.13 um: term_recover at ss; 0.5/0.2
um: term_headroom at ss), and the two that pass do so by 5 and 6 mV.

## A leaker beside the diode: `study/term_sizing.py grid --form leak`

An rhigh resistor from VDD to OUT beside the diode (rl = 33.8 to 101.5 um is about 110 to
330 kohm). With no current it pulls OUT to VDD, and it speeds the recovery; at 10 uA it takes a
share of the current (about 2 uA at 330 kohm), so the diode must be narrower still.

| sizes | VOUT 10 uA tt (V) | VOUT 10 uA ss (V) | 2 ns off tt (V) | 2 ns off ss (V) | to 0.70 V tt / ss (ns) | VOUT 0 uA tt / ss (V) | VOUT 20 uA tt / ss (V) | Y rise tt / ss (ns) | least margin (mV) |
|---|---|---|---|---|---|---|---|---|---|
| wp=0.25 lp=0.13 ng=1 rw=0.5 rl=33.8 rb=0 | 0.553 | 0.411 | 1.153 | 1.032 | 0.30 / 0.55 | 1.200 / 1.080 | 0.393 / 0.229 | 0.85 / 0.68 | -3 (term_low_tt, tt) |
| wp=0.25 lp=0.13 ng=1 rw=0.5 rl=50.7 rb=0 | 0.511 | 0.361 | 1.062 | 0.935 | 0.46 / 0.86 | 1.200 / 1.080 | 0.363 / 0.191 | 0.74 / 0.64 | 11 (term_headroom, ss) |
| wp=0.25 lp=0.13 ng=1 rw=0.5 rl=67.6 rb=0 | 0.491 | 0.337 | 0.977 | 0.845 | 0.59 / 1.17 | 1.200 / 1.080 | 0.348 / 0.173 | 0.74 / 0.65 | -13 (term_headroom, ss) |
| wp=0.25 lp=0.13 ng=1 rw=0.5 rl=101.5 rb=0 | 0.472 | 0.314 | 0.865 | 0.725 | 0.83 / 1.80 | 1.200 / 1.080 | 0.333 / 0.154 | 0.80 / 0.72 | -36 (term_headroom, ss) |
| wp=0.3 lp=0.13 ng=1 rw=0.5 rl=33.8 rb=0 | 0.570 | 0.432 | 1.154 | 1.033 | 0.27 / 0.52 | 1.200 / 1.080 | 0.422 / 0.263 | 0.92 / 0.69 | -20 (term_low_tt, tt) |
| wp=0.3 lp=0.13 ng=1 rw=0.5 rl=50.7 rb=0 | 0.533 | 0.387 | 1.067 | 0.941 | 0.41 / 0.80 | 1.200 / 1.080 | 0.394 / 0.230 | 0.77 / 0.65 | 17 (term_low_tt, tt) |
| wp=0.3 lp=0.13 ng=1 rw=0.5 rl=67.6 rb=0 | 0.515 | 0.366 | 0.986 | 0.856 | 0.52 / 1.08 | 1.200 / 1.080 | 0.381 / 0.213 | 0.76 / 0.66 | 16 (term_headroom, ss) |
| wp=0.3 lp=0.13 ng=1 rw=0.5 rl=101.5 rb=0 | 0.497 | 0.344 | 0.879 | 0.743 | 0.72 / 1.64 | 1.200 / 1.080 | 0.367 / 0.196 | 0.82 / 0.73 | -6 (term_headroom, ss) |
| wp=0.35 lp=0.13 ng=1 rw=0.5 rl=33.8 rb=0 | 0.585 | 0.449 | 1.155 | 1.034 | 0.24 / 0.49 | 1.200 / 1.080 | 0.446 / 0.291 | 1.02 / 0.71 | -35 (term_low_tt, tt) |
| wp=0.35 lp=0.13 ng=1 rw=0.5 rl=50.7 rb=0 | 0.551 | 0.409 | 1.071 | 0.946 | 0.37 / 0.76 | 1.200 / 1.080 | 0.421 / 0.261 | 0.81 / 0.66 | -1 (term_low_tt, tt) |
| wp=0.35 lp=0.13 ng=1 rw=0.5 rl=67.6 rb=0 | 0.535 | 0.389 | 0.993 | 0.864 | 0.47 / 1.01 | 1.200 / 1.080 | 0.409 / 0.246 | 0.79 / 0.68 | 15 (term_low_tt, tt) |
| wp=0.35 lp=0.13 ng=1 rw=0.5 rl=101.5 rb=0 | 0.519 | 0.370 | 0.890 | 0.757 | 0.63 / 1.51 | 1.200 / 1.080 | 0.397 / 0.231 | 0.84 / 0.74 | 20 (term_headroom, ss) |
| wp=0.4 lp=0.13 ng=1 rw=0.5 rl=33.8 rb=0 | 0.599 | 0.464 | 1.157 | 1.035 | 0.20 / 0.47 | 1.200 / 1.080 | 0.467 / 0.315 | 1.20 / 0.73 | -49 (term_low_tt, tt) |
| wp=0.4 lp=0.13 ng=1 rw=0.5 rl=50.7 rb=0 | 0.567 | 0.427 | 1.074 | 0.950 | 0.33 / 0.72 | 1.200 / 1.080 | 0.444 / 0.287 | 0.86 / 0.68 | -17 (term_low_tt, tt) |
| wp=0.4 lp=0.13 ng=1 rw=0.5 rl=67.6 rb=0 | 0.552 | 0.409 | 0.999 | 0.872 | 0.42 / 0.95 | 1.200 / 1.080 | 0.433 / 0.274 | 0.83 / 0.69 | -2 (term_low_tt, tt) |
| wp=0.4 lp=0.13 ng=1 rw=0.5 rl=101.5 rb=0 | 0.537 | 0.391 | 0.899 | 0.768 | 0.56 / 1.40 | 1.200 / 1.080 | 0.422 / 0.260 | 0.87 / 0.75 | 13 (term_low_tt, tt) |

The best run (wp = 0.35, rl = 101.5) holds every row by 20 mV; the recovery is no longer the
limit, but the narrow diode's spread between tt and ss is, and the resistor is 101.5 um long.

## An always-on PMOS leaker: `study/term_sizing.py grid --form pleak`

A long sg13_lv_pmos with its gate on VSS from VDD to OUT beside the diode.

| sizes | VOUT 10 uA tt (V) | VOUT 10 uA ss (V) | 2 ns off tt (V) | 2 ns off ss (V) | to 0.70 V tt / ss (ns) | VOUT 0 uA tt / ss (V) | VOUT 20 uA tt / ss (V) | Y rise tt / ss (ns) | least margin (mV) |
|---|---|---|---|---|---|---|---|---|---|
| wp=0.3 lp=0.13 ng=1 wl=0.15 ll=2 | 0.509 | 0.328 | 1.105 | 0.840 | 0.43 / 1.21 | 1.200 / 1.080 | 0.371 / 0.179 | 0.61 / 0.47 | -22 (term_headroom, ss) |
| wp=0.3 lp=0.13 ng=1 wl=0.15 ll=4 | 0.485 | 0.315 | 0.936 | 0.715 | 0.61 / 1.85 | 1.200 / 1.080 | 0.355 / 0.171 | 0.60 / 0.50 | -35 (term_headroom, ss) |
| wp=0.3 lp=0.13 ng=1 wl=0.15 ll=8 | 0.474 | 0.309 | 0.822 | 0.655 | 0.81 / 2.78 | 1.200 / 1.080 | 0.347 / 0.167 | 0.68 / 0.53 | -45 (term_recover, ss) |
| wp=0.4 lp=0.13 ng=1 wl=0.15 ll=2 | 0.549 | 0.378 | 1.113 | 0.864 | 0.35 / 1.03 | 1.200 / 1.080 | 0.426 / 0.248 | 0.67 / 0.49 | 1 (term_low_tt, tt) |
| wp=0.4 lp=0.13 ng=1 wl=0.15 ll=4 | 0.528 | 0.367 | 0.955 | 0.747 | 0.48 / 1.52 | 1.200 / 1.080 | 0.413 / 0.240 | 0.64 / 0.52 | 17 (term_headroom, ss) |
| wp=0.4 lp=0.13 ng=1 wl=0.15 ll=8 | 0.518 | 0.362 | 0.845 | 0.689 | 0.61 / 2.19 | 1.200 / 1.080 | 0.406 / 0.237 | 0.71 / 0.55 | -11 (term_recover, ss) |
| wp=0.5 lp=0.13 ng=1 wl=0.15 ll=2 | 0.577 | 0.414 | 1.118 | 0.879 | 0.28 / 0.91 | 1.200 / 1.080 | 0.466 / 0.295 | 0.77 / 0.51 | -27 (term_low_tt, tt) |
| wp=0.5 lp=0.13 ng=1 wl=0.15 ll=4 | 0.558 | 0.404 | 0.968 | 0.767 | 0.39 / 1.30 | 1.200 / 1.080 | 0.454 / 0.288 | 0.70 / 0.54 | -8 (term_low_tt, tt) |
| wp=0.5 lp=0.13 ng=1 wl=0.15 ll=8 | 0.549 | 0.399 | 0.860 | 0.710 | 0.48 / 1.82 | 1.200 / 1.080 | 0.448 / 0.285 | 0.76 / 0.57 | 1 (term_low_tt, tt) |

The best run holds every row by 17 mV. The leaker is weaker at ss, where it is needed, and its
channel adds to OUT's capacitance as it grows longer.

## The library's form, a resistor into the diode's source: `study/term_sizing.py grid --form source`

An rhigh resistor from VDD into the source S of a wide diode. The resistor supplies most of the
drop at 10 uA, and its temperature coefficient (-2300 ppm/K) offsets its slow-corner sheet
resistance (1700 against 1360 ohm/sq), so its drop is nearly equal at tt and ss. A wide diode's VSG
at 10 uA barely moves between tt and ss. VOUT then falls from tt to ss by 112 to 126 mV, close
to the supply's 120 mV.

| sizes | VOUT 10 uA tt (V) | VOUT 10 uA ss (V) | 2 ns off tt (V) | 2 ns off ss (V) | to 0.70 V tt / ss (ns) | VOUT 0 uA tt / ss (V) | VOUT 20 uA tt / ss (V) | Y rise tt / ss (ns) | least margin (mV) |
|---|---|---|---|---|---|---|---|---|---|
| wp=2 lp=0.13 ng=2 rw=0.5 rl=5 rb=0 | 0.490 | 0.365 | 0.866 | 0.763 | 0.46 / 1.05 | 1.183 / 1.079 | 0.247 / 0.115 | 0.42 / 0.38 | 15 (term_headroom, ss) |
| wp=2 lp=0.13 ng=2 rw=0.5 rl=5.4 rb=0 | 0.476 | 0.350 | 0.864 | 0.761 | 0.49 / 1.10 | 1.183 / 1.079 | 0.218 / 0.086 | 0.41 / 0.37 | 0 (term_headroom, ss) |
| wp=2 lp=0.13 ng=2 rw=0.5 rl=5.8 rb=0 | 0.461 | 0.335 | 0.863 | 0.759 | 0.52 / 1.14 | 1.183 / 1.079 | 0.189 / 0.057 | 0.41 / 0.37 | -15 (term_headroom, ss) |
| wp=2 lp=0.13 ng=2 rw=0.5 rl=6.2 rb=0 | 0.446 | 0.321 | 0.861 | 0.757 | 0.55 / 1.18 | 1.183 / 1.079 | 0.159 / 0.029 | 0.40 / 0.37 | -29 (term_headroom, ss) |
| wp=2 lp=0.13 ng=2 rw=0.5 rl=6.6 rb=0 | 0.431 | 0.306 | 0.859 | 0.754 | 0.58 / 1.22 | 1.183 / 1.079 | 0.130 / -0.000 | 0.39 / 0.36 | -44 (term_headroom, ss) |
| wp=4 lp=0.13 ng=2 rw=0.5 rl=5 rb=0 | 0.538 | 0.419 | 0.887 | 0.790 | 0.36 / 0.79 | 1.189 / 1.080 | 0.306 / 0.182 | 0.58 / 0.49 | 12 (term_low_tt, tt) |
| wp=4 lp=0.13 ng=2 rw=0.5 rl=5.4 rb=0 | 0.523 | 0.404 | 0.886 | 0.788 | 0.39 / 0.83 | 1.189 / 1.080 | 0.277 / 0.153 | 0.55 / 0.48 | 27 (term_low_tt, tt) |
| wp=4 lp=0.13 ng=2 rw=0.5 rl=5.8 rb=0 | 0.508 | 0.390 | 0.884 | 0.786 | 0.42 / 0.87 | 1.189 / 1.080 | 0.248 / 0.124 | 0.53 / 0.47 | 40 (term_headroom, ss) |
| wp=4 lp=0.13 ng=2 rw=0.5 rl=6.2 rb=0 | 0.493 | 0.375 | 0.882 | 0.784 | 0.45 / 0.91 | 1.189 / 1.080 | 0.219 / 0.095 | 0.51 / 0.47 | 25 (term_headroom, ss) |
| wp=4 lp=0.13 ng=2 rw=0.5 rl=6.6 rb=0 | 0.479 | 0.360 | 0.880 | 0.782 | 0.48 / 0.95 | 1.189 / 1.080 | 0.190 / 0.067 | 0.50 / 0.46 | 10 (term_headroom, ss) |
| wp=6 lp=0.13 ng=2 rw=0.5 rl=5 rb=0 | 0.560 | 0.445 | 0.896 | 0.801 | 0.32 / 0.71 | 1.192 / 1.080 | 0.334 / 0.214 | 0.73 / 0.59 | -10 (term_low_tt, tt) |
| wp=6 lp=0.13 ng=2 rw=0.5 rl=5.4 rb=0 | 0.545 | 0.431 | 0.894 | 0.799 | 0.35 / 0.75 | 1.192 / 1.080 | 0.305 / 0.185 | 0.68 / 0.58 | 5 (term_low_tt, tt) |
| wp=6 lp=0.13 ng=2 rw=0.5 rl=5.8 rb=0 | 0.531 | 0.416 | 0.892 | 0.797 | 0.38 / 0.79 | 1.192 / 1.080 | 0.275 / 0.156 | 0.64 / 0.56 | 19 (term_low_tt, tt) |
| wp=6 lp=0.13 ng=2 rw=0.5 rl=6.2 rb=0 | 0.516 | 0.401 | 0.890 | 0.795 | 0.41 / 0.83 | 1.192 / 1.080 | 0.246 / 0.127 | 0.62 / 0.55 | 34 (term_low_tt, tt) |
| wp=6 lp=0.13 ng=2 rw=0.5 rl=6.6 rb=0 | 0.501 | 0.387 | 0.888 | 0.792 | 0.45 / 0.88 | 1.192 / 1.080 | 0.217 / 0.098 | 0.60 / 0.54 | 37 (term_headroom, ss) |
| wp=8 lp=0.13 ng=2 rw=0.5 rl=5 rb=0 | 0.575 | 0.462 | 0.900 | 0.807 | 0.30 / 0.67 | 1.193 / 1.080 | 0.351 / 0.234 | 0.89 / 0.69 | -25 (term_low_tt, tt) |
| wp=8 lp=0.13 ng=2 rw=0.5 rl=5.4 rb=0 | 0.560 | 0.447 | 0.898 | 0.804 | 0.33 / 0.72 | 1.193 / 1.080 | 0.322 / 0.205 | 0.81 / 0.67 | -10 (term_low_tt, tt) |
| wp=8 lp=0.13 ng=2 rw=0.5 rl=5.8 rb=0 | 0.545 | 0.433 | 0.896 | 0.802 | 0.37 / 0.76 | 1.193 / 1.080 | 0.293 / 0.176 | 0.76 / 0.65 | 5 (term_low_tt, tt) |
| wp=8 lp=0.13 ng=2 rw=0.5 rl=6.2 rb=0 | 0.530 | 0.418 | 0.894 | 0.800 | 0.40 / 0.81 | 1.193 / 1.080 | 0.263 / 0.147 | 0.72 / 0.64 | 20 (term_low_tt, tt) |
| wp=8 lp=0.13 ng=2 rw=0.5 rl=6.6 rb=0 | 0.515 | 0.403 | 0.892 | 0.797 | 0.43 / 0.85 | 1.193 / 1.080 | 0.234 / 0.118 | 0.69 / 0.62 | 35 (term_low_tt, tt) |

The library's sizing, wp = 4 um in two fingers and one segment of 5.8 um (about 19 kohm), balances
term_low_tt (42 mV) against term_headroom at ss (40 mV). Wider diodes narrow the spread by a
few mV more but need a longer resistor, and add gate capacitance and area:

`study/term_sizing.py run`

| sizes | VOUT 10 uA tt (V) | VOUT 10 uA ss (V) | 2 ns off tt (V) | 2 ns off ss (V) | to 0.70 V tt / ss (ns) | VOUT 0 uA tt / ss (V) | VOUT 20 uA tt / ss (V) | Y rise tt / ss (ns) | least margin (mV) |
|---|---|---|---|---|---|---|---|---|---|
| wp=4 lp=0.13 ng=2 rw=0.5 rl=5.8 rb=0 | 0.508 | 0.390 | 0.884 | 0.786 | 0.42 / 0.87 | 1.189 / 1.080 | 0.248 / 0.124 | 0.53 / 0.47 | 40 (term_headroom, ss) |

No supply current flows but the sunk current, and none with no current sunk. The cost is the
transfer's slope above 10 uA: VOUT at 20 uA is 0.248 V (tt) and 0.124 V (ss), against 0.442 V
and 0.282 V for the 0.5/0.13 um diode alone.

## The drawn block: `signoff sim build/scratch/term.toml term_dc term_step --corner tt` (and `ss`)

The extracted TERM_IV (`signoff extract`) in the same benches; build/scratch/term.toml names
TERM_IV and the benches term_dc and term_step, and includes the extracted INV_X1.

| figure | tt | ss |
|---|---|---|
| VOUT at 10 uA (V) | 0.508 | 0.390 |
| S at 10 uA (V) | 1.008 | 0.891 |
| VOUT at 0, 5, 15 and 20 uA (V) | 1.189, 0.654, 0.375, 0.248 | 1.080, 0.541, 0.254, 0.124 |
| VOUT at 8.5 and 12.5 uA (V) | 0.550, 0.441 | 0.433, 0.320 |
| VOUT 2 ns after the current stops (V) | 0.882 | 0.784 |
| time to 0.70 V (ns) | 0.429 | 0.895 |
| INV_X1's output fall after the current stops (ns) | 0.229 | 0.362 |
| INV_X1's output rise after the current starts (ns) | 0.545 | 0.483 |

With `--samples 30` (mismatch, fixed seeds), VOUT at 10 uA has a sigma of 7.0 mV at tt and 6.9 mV
at ss (0.492 to 0.515 V and 0.373 to 0.397 V), and VOUT 2 ns after the current stops ranges from
0.777 to 0.789 V at ss.
