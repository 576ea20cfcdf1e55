"""IBIAS layout: the unit-current reference as a block of three rows inside a GuardRing.

An rppd serpentine (w 0.5 um, 16 segments of 9.1 um, 15 bends) from VDD into the diode-connected
NMOS MN1 (w 10 um, l 2 um, two fingers); MN2, its twin, mirrors the current 1:1 and sinks it at IB
(study/ibias_sizing.py, run "resistor" in study/runs/IBIAS_sizing_runs.md). Both NMOS sit side by
side right of the resistor, their gates joined by one Metal1 strip above them that carries D (with
MN1's drain), labelled for the bench ibias_dc. Sources run down to the ptap1 ring (VSS). The
resistor's VDD end reaches the ntap1 ring's left side on Metal2; its other end reaches D on
Metal2. IB leaves MN2's drain on Metal2, which crosses both rings to a Via2 on the Metal3 bias
track; nothing on Metal1 sits under that Via2, where the ntap1 ring runs below the track.
Run: klayout -zz -r cells/IBIAS/IBIAS.py -rd out=build/gds/IBIAS.gds (or $PYTHON_EXE FILE OUT).
"""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "pcells"))
from kubaf.cellkit import CellBuilder, out_path  # noqa: E402
from kubaf.rules import RuleError, snap  # noqa: E402

ROWS = 3
SITES = 57
R_W, R_L, R_B = 0.5, 9.1, 15
WN, LN, NG = 10.0, 2.0, 2
# lower-left corners of the kit PCells' own origins
R_AT = (2.0, 2.5)
M1_AT = (14.0, 2.0)
M2_AT = (20.26, 2.0)


def build():
    c = CellBuilder("IBIAS", sites=SITES)
    R = c.R
    _, _, rings = c.block_frame(ROWS)
    track = c.bias_track(x0=0, length=c.width)
    vss, vdd = rings["VSS"], rings["VDD"]

    res = c.kit_device("rppd", R_AT, w=f"{R_W}u", l=f"{R_L}u", b=R_B)
    m1 = c.kit_device("nmos", M1_AT, w=f"{WN}u", l=f"{LN}u", ng=NG)
    m2 = c.kit_device("nmos", M2_AT, w=f"{WN}u", l=f"{LN}u", ng=NG)

    # sources to the ptap1 ring, the drain columns as drawn
    cols = {}
    for name, dev, at in (("MN1", m1, M1_AT), ("MN2", m2, M2_AT)):
        m1s = c.kit_shapes(dev, "Metal1.drawing", at)
        if len(m1s) != 3:
            raise RuleError(f"IBIAS: {name} has {len(m1s)} Metal1 columns, not 3")
        for s in (m1s[0], m1s[2]):
            c.metal1(s[0], vss.activ[1], s[2], s[3])
        cols[name] = m1s

    # D: both gate strips joined, MN1's drain up into them
    top = max(s[3] for s in cols["MN1"])
    g1 = c.gate_strip(m1, M1_AT, top)
    g2 = c.gate_strip(m2, M2_AT, top)
    c.metal1(g1[0], g1[1], g2[2], g1[3])
    d1 = cols["MN1"][1]
    c.metal1(d1[0], d1[1], d1[2], g1[3])
    c.label("D", snap((g1[0] + g1[2]) / 2), snap((g1[1] + g1[3]) / 2))

    # the resistor's ends: the left one to VDD, the right one to D
    ends = c.kit_shapes(res, "Metal1.drawing", R_AT)
    if len(ends) != 2:
        raise RuleError(f"IBIAS: the rppd has {len(ends)} Metal1 ends, not 2")
    left, right = ends[0], ends[1]
    ly_, ry_ = snap((left[1] + left[3]) / 2), snap((right[1] + right[3]) / 2)
    lx, rx = snap((left[0] + left[2]) / 2), snap((right[0] + right[2]) / 2)
    w2 = R.rule("Mn_a") / 2
    c.via1(lx, ly_, m1="h", m2="h")
    vdd_x = snap((vdd.activ[0] + vdd.hole[0]) / 2)
    c.via1(vdd_x, ly_, m1="v", m2="h")
    c.metal2(vdd_x, ly_ - w2, lx, ly_ + w2)
    gy = snap((g1[1] + g1[3]) / 2)
    gx = snap(g1[0] + R.v1_end / 2)
    c.via1(rx, ry_, m1="h", m2="v")
    c.via1(gx, gy, m1="h", m2="h")
    c.metal2(rx - w2, ry_, rx + w2, gy + w2)
    c.metal2(rx - w2, gy - w2, gx, gy + w2)

    # IB: MN2's drain down across both rings to the bias track
    d2 = cols["MN2"][1]
    x = snap((d2[0] + d2[2]) / 2)
    y = snap((d2[1] + d2[3]) / 2)
    c.via1(x, y, m1="v", m2="v", island=True)
    c.via2(x, track.y)
    c.metal2(x - w2, track.y, x + w2, y)
    return c


if __name__ == "__main__" or "out" in globals():
    build().write(out_path(globals(), "IBIAS"))
