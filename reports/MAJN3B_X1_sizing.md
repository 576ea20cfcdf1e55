# MAJN3B_X1 sizing

MAJN3B_X1 is the bridge majority-not of the majority paper (sections 3.1 and 5.1), Y = !(A B + B C
+ C A). Each network has two outer paths (Y-A-n1-B and Y-B-n2-A to the rail) and C across their
middle nodes. The pair A B conducts through both outer paths, the pairs A C and B C through an
outer device, the bridge device and another outer device in series, so the arcs of A and B are
slower where C is the other high input than where B or A is. It is drawn as one strip (columns n1
Y n2 VSS n1 n2 n1 under gates A B A B C C), with room on both sides where the pins reach open
Metal2 tracks, and all fingers at the layout's limits: 0.91 um NMOS and 1.36 um PMOS, l = 0.13 um.

Figures from the tt Liberty at the nominal grid point (0.09 ns input slew, 13 fF, about four
INV_X1 inputs), from `make char lib` on the extracted cell (2026-12-20):

| attempt | C device | area (um2) | Cin A / B / C (fF) | slowest rise (ps) | slowest fall (ps) |
|---|---|---|---|---|---|
| 1 | one finger | 26.611 (11 sites) | 7.45 / 7.29 / 3.76 | 200.6 (C, A&!B) | 147.8 (A, !B&C) |
| 2, as built | two fingers | 29.030 (12 sites) | 7.47 / 7.46 / 7.07 | 183.8 (C, !A&B) | 136.7 (B, !A&C) |

INV_X1 at the same point rises in 78.6 ps and falls in 78.0 ps. The second finger on C makes the
three input capacitances nearly equal and takes 7 to 12 % off the slowest arcs, for one site.
MAJN3B_X1 remains about 2.3 times slower than INV_X1 in its slowest arc, since every path holds
two or three devices in series and the gap's four Metal1 tracks cap the fingers.

Characterisation of the cell as built (`make char`, 2 workers a corner): 7 ngspice runs and 300
transients a corner; 113,433 time points and 66.0 s of runs at tt, 154,067 points and 77.7 s at
ss.
