# IBIAS sizing runs

Runs of `study/ibias_sizing.py` on the schematic (no layout), tree f4448fa with the benches
ibias_dc and ibias_start as committed with IBIAS, at tt (1.20 V, 25 C) and ss (1.08 V, 125 C, rppd
wcs). Currents are IB's into 0.4 V at the corner's supply. The supply sensitivity is
(I(1.32 V) - I(1.08 V)) / I(1.20 V) / 0.24 V. The compliance column is the current's change from
IB at 0.2 V to 0.8 V, as a share of the current at 0.4 V. The start-up time runs from the end of a
1 ns supply ramp to the last time the current passes 90 % of its value 500 ns later; the last
column is that value over the operating point's current. Sizes: rppd width rw, segment length rl
and bends rb (um); NMOS width wn (total), length ln and fingers ng; for the form beta, the NMOS
ratio k, the PMOS mirror's wp and lp, and the output mirror's ratio mo.

## The library's form: `study/ibias_sizing.py grid`

An rppd from VDD into a diode-connected NMOS, mirrored 1:1 to IB. The grid ran the resistor's
length against four device sizes, with rb = 9 (ten segments).

| sizes | I tt (uA) | I ss (uA) | tt/ss | supply tt (%/V) | supply ss (%/V) | VGS tt (V) | IB 0.2 to 0.8 V, tt (%) | start tt / ss (ns) | after start / op, tt / ss |
|---|---|---|---|---|---|---|---|---|---|
| rw=0.5 rl=14 rb=9 wn=10 ln=1 ng=4 | 12.62 | 10.23 | 1.234 | 100.0 | 95.3 | 0.312 | 35.50 | 1.8 / 2.4 | 1.005 / 1.003 |
| rw=0.5 rl=14 rb=9 wn=10 ln=2 ng=4 | 11.99 | 9.54 | 1.257 | 102.3 | 98.4 | 0.333 | 23.56 | 4.7 / 6.4 | 0.999 / 1.001 |
| rw=0.5 rl=14 rb=9 wn=20 ln=2 ng=4 | 13.14 | 10.72 | 1.226 | 97.4 | 92.6 | 0.282 | 28.60 | 6.8 / 8.8 | 1.001 / 1.001 |
| rw=0.5 rl=14 rb=9 wn=20 ln=4 ng=4 | 12.38 | 9.93 | 1.247 | 100.0 | 95.8 | 0.308 | 19.13 | 18.1 / 24.2 | 1.000 / 1.000 |
| rw=0.5 rl=14 rb=9 wn=40 ln=4 ng=4 | 13.58 | 11.15 | 1.218 | 95.2 | 90.2 | 0.253 | 22.73 | 25.0 / 32.2 | 1.000 / 1.000 |
| rw=0.5 rl=16 rb=9 wn=10 ln=1 ng=4 | 11.27 | 9.17 | 1.229 | 99.4 | 94.5 | 0.306 | 36.72 | 2.1 / 2.7 | 1.003 / 1.001 |
| rw=0.5 rl=16 rb=9 wn=10 ln=2 ng=4 | 10.70 | 8.55 | 1.252 | 101.5 | 97.5 | 0.325 | 24.47 | 5.2 / 6.9 | 0.997 / 1.000 |
| rw=0.5 rl=16 rb=9 wn=20 ln=2 ng=4 | 11.72 | 9.60 | 1.221 | 96.8 | 91.8 | 0.275 | 29.56 | 7.3 / 9.4 | 1.001 / 1.000 |
| rw=0.5 rl=16 rb=9 wn=20 ln=4 ng=4 | 11.04 | 8.89 | 1.242 | 99.3 | 95.0 | 0.300 | 19.86 | 19.4 / 25.8 | 1.000 / 1.000 |
| rw=0.5 rl=16 rb=9 wn=40 ln=4 ng=4 | 12.10 | 9.97 | 1.214 | 94.6 | 89.5 | 0.246 | 23.48 | 26.8 / 34.3 | 1.000 / 1.000 |
| rw=0.5 rl=18 rb=9 wn=10 ln=1 ng=4 | 10.19 | 8.32 | 1.225 | 98.8 | 93.9 | 0.300 | 37.80 | 2.2 / 2.9 | 1.000 / 1.000 |
| rw=0.5 rl=18 rb=9 wn=10 ln=2 ng=4 | 9.68 | 7.76 | 1.247 | 100.9 | 96.7 | 0.318 | 25.30 | 5.5 / 7.4 | 0.998 / 1.000 |
| rw=0.5 rl=18 rb=9 wn=20 ln=2 ng=4 | 10.59 | 8.70 | 1.217 | 96.3 | 91.2 | 0.269 | 30.42 | 7.9 / 10.0 | 1.000 / 1.000 |
| rw=0.5 rl=18 rb=9 wn=20 ln=4 ng=4 | 9.98 | 8.06 | 1.237 | 98.8 | 94.3 | 0.293 | 20.52 | 20.7 / 27.3 | 1.000 / 1.000 |
| rw=0.5 rl=18 rb=9 wn=40 ln=4 ng=4 | 10.92 | 9.03 | 1.210 | 94.2 | 88.9 | 0.240 | 24.13 | 28.5 / 36.2 | 1.000 / 1.000 |

The drawn block takes the length of rl = 15 with rb = 9 as 16 segments of 9.1 um (rb = 15), so that
the serpentine is about as wide as it is tall, and wn = 10, ln = 2 in two fingers of 5 um:

`study/ibias_sizing.py run rl=9.1 rb=15 wn=10 ln=2 ng=2`

| sizes | I tt (uA) | I ss (uA) | tt/ss | supply tt (%/V) | supply ss (%/V) | VGS tt (V) | IB 0.2 to 0.8 V, tt (%) | start tt / ss (ns) | after start / op, tt / ss |
|---|---|---|---|---|---|---|---|---|---|
| rw=0.5 rl=9.1 rb=15 wn=10 ln=2 ng=2 | 11.50 | 9.19 | 1.251 | 100.6 | 96.6 | 0.318 | 23.97 | 4.8 / 6.5 | 0.999 / 1.001 |

Both currents lie inside the row ibias_current (8.5 to 12.5 uA) with 8 % margin at ss and 8 % at
tt, and the sensitivity is a third inside ibias_supply (150 %/V). The current follows
(VDD - VGS) / R, so its sensitivity stays near 1 / (VDD - VGS), about 100 %/V in every size of the
grid. The stretch row (30 %/V) needs a reference whose current does not follow the supply.

## The stretch attempt: `study/ibias_sizing.py run --form beta ...`

A self-biased reference: a PMOS mirror over two NMOS of ratio k, an rppd in the wider one's source
(the current then follows the devices and the resistor, not the supply, to first order), a
start-up leg (a weak PMOS holds a node high while the diode is off, so that an NMOS pulls the
PMOS gates down; once the diode conducts, the node is pulled low), and an output NMOS mo times
the diode. Six sizings, each given by its arguments:

| arguments |
|---|
| (none: the defaults) |
| `lp=4` |
| `lp=4 ln=4` |
| `rl=12 ln=6 lp=6` |
| `rl=12 ln=4 lp=4 k=8` |
| `rl=12 ln=8 lp=8 wn=8 wp=8` |

| sizes | I tt (uA) | I ss (uA) | tt/ss | supply tt (%/V) | supply ss (%/V) | VGS tt (V) | IB 0.2 to 0.8 V, tt (%) | start tt / ss (ns) | after start / op, tt / ss |
|---|---|---|---|---|---|---|---|---|---|
| rw=0.5 rl=10 rb=3 wn=4 ln=2 k=4 wp=4 lp=2 ng=2 mo=3 | 10.61 | 12.08 | 0.879 | 39.2 | 37.9 | 0.314 | 25.90 | 15.1 / 72.8 | 0.989 / 1.000 |
| rw=0.5 rl=10 rb=3 wn=4 ln=2 k=4 wp=4 lp=4 ng=2 mo=3 | 10.16 | 11.44 | 0.888 | 40.7 | 40.6 | 0.311 | 26.27 | 20.0 / 41.1 | 0.982 / 1.001 |
| rw=0.5 rl=10 rb=3 wn=4 ln=4 k=4 wp=4 lp=4 ng=2 mo=3 | 12.33 | 14.50 | 0.850 | 34.0 | 33.3 | 0.362 | 15.99 | 25.9 / 178.8 | 1.000 / 1.000 |
| rw=0.5 rl=12 rb=3 wn=4 ln=6 k=4 wp=4 lp=6 ng=2 mo=3 | 11.22 | 13.21 | 0.849 | 30.8 | 37.8 | 0.384 | 12.99 | 42.1 / 317.2 | 1.006 / 0.971 |
| rw=0.5 rl=12 rb=3 wn=4 ln=4 k=8 wp=4 lp=4 ng=2 mo=3 | 14.48 | 17.23 | 0.841 | 26.8 | 29.0 | 0.377 | 15.19 | 29.8 / 192.1 | 1.001 / 1.000 |
| rw=0.5 rl=12 rb=3 wn=8 ln=8 k=4 wp=8 lp=8 ng=2 mo=3 | 9.70 | 11.65 | 0.833 | 27.8 | 26.9 | 0.320 | 14.37 | 60.1 / 256.7 | 1.095 / 0.931 |

The last sizing meets both the current row and the stretch row on the schematic (27.8 and 26.9
%/V), but starts slowly: 60 ns at tt and 257 ns at ss, and 500 ns after power-on its current is
still 9.5 % (tt) and 7 % (ss) off its operating point. Its current also runs the other way over
the corners (higher at ss), and the form needs about 1.1 V of headroom (a PMOS VSG over an NMOS
VGS), which 1.08 V at ss barely gives. It is not drawn: the library keeps the resistor form,
which meets the binding rows and misses the stretch row at about 100 %/V.
