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

import pya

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


def kit(c, name, at, **params):
    """A kit device PCell placed with its own origin at `at`."""
    cell = c.ly.create_cell(name, c.R.lib, {k: str(v) for k, v in params.items()})
    if cell is None:
        raise RuleError(f"IBIAS: the kit's PCell {name} could not be made with {params}")
    dbu = c.ly.dbu
    c.top.insert(pya.CellInstArray(cell.cell_index(),
                                   pya.Trans(pya.Point(round(at[0] / dbu), round(at[1] / dbu)))))
    return cell


def shapes(c, cell, layer, at):
    """The boxes of one layer of a placed kit cell, in the block's coordinates."""
    li = c.layer(layer)
    dbu = c.ly.dbu
    out = []
    for poly in pya.Region(cell.begin_shapes_rec(li)).merged().each():
        b = poly.bbox()
        out.append((snap(b.left * dbu + at[0]), snap(b.bottom * dbu + at[1]),
                    snap(b.right * dbu + at[0]), snap(b.top * dbu + at[1])))
    return sorted(out)


def gate_strip(c, nmos, at, y0):
    """A poly bar over the fingers' top ends with contacts and a Metal1 strip on them; returns the
    Metal1 strip's box."""
    R = c.R
    cnt, enc, end = R.rule("Cnt_a") / 2, R.rule("Cnt_d"), R.rule("M1_c1")
    fingers = shapes(c, nmos, "GatPoly.drawing", at)
    activ = shapes(c, nmos, "Activ.drawing", at)[0]
    x0, x1 = min(f[0] for f in fingers), max(f[2] for f in fingers)
    # the strip's Metal1 one M1.b above the columns' ends
    yc = snap(y0 + R.rule("M1_b") + end + cnt)
    if yc - cnt - enc < activ[3] + R.rule("Gat_d") - 1e-9 or yc - cnt < activ[3] + R.rule("Cnt_e") - 1e-9:
        raise RuleError(f"IBIAS: the gate contacts at {yc} come too near the Activ at {activ[3]}")
    if yc - cnt - enc > max(f[3] for f in fingers) + 1e-9:
        raise RuleError(f"IBIAS: the poly bar at {yc} does not reach the fingers' ends")
    c.box("GatPoly.drawing", x0, snap(yc - cnt - enc), x1, snap(yc + cnt + enc))
    step = R.rule("Cnt_a") + R.rule("Cnt_b")
    for f in fingers:
        n = int((f[2] - f[0] - 2 * enc - 2 * cnt) // step) + 1
        span = (n - 1) * step
        for k in range(n):
            x = snap((f[0] + f[2]) / 2 - span / 2 + k * step)
            c.box("Cont.drawing", x - cnt, yc - cnt, x + cnt, yc + cnt)
    strip = (snap(x0), snap(yc - cnt - end), snap(x1), snap(yc + cnt + end))
    c.metal1(*strip)
    return strip


def via2(c, x, y):
    """A Via2 with its Metal2 landing (endcaps along y); the Metal3 above is the caller's."""
    R = c.R
    a = R.rule("Vn_a") / 2
    c.box("Via2.drawing", snap(x - a), snap(y - a), snap(x + a), snap(y + a))
    c.metal2(x - a - R.rule("Vn_c"), y - a - R.rule("Vn_c1"), x + a + R.rule("Vn_c"),
             y + a + R.rule("Vn_c1"))


def build():
    c = CellBuilder("IBIAS", sites=SITES)
    R = c.R
    height = snap(ROWS * R.height)
    c.box("prBoundary.boundary", 0, 0, c.width, height)
    margin = 1.35
    ring = c.guard_ring(0, 0, snap(c.width - 2 * margin), snap(height - 2 * margin))
    if abs(ring.inner[0] - margin) > 1e-9 or abs(ring.outer[2] - c.width) > 1e-9:
        raise RuleError(f"IBIAS: the ring's margin is not {margin}: {ring.inner} in {ring.outer}")
    track = c.bias_track(x0=0, length=c.width)
    vss = next(r for r in ring.rings if r.net == "VSS")
    vdd = next(r for r in ring.rings if r.net == "VDD")

    res = kit(c, "rppd", R_AT, w=f"{R_W}u", l=f"{R_L}u", b=R_B)
    m1 = kit(c, "nmos", M1_AT, w=f"{WN}u", l=f"{LN}u", ng=NG)
    m2 = kit(c, "nmos", M2_AT, w=f"{WN}u", l=f"{LN}u", ng=NG)

    # sources to the ptap1 ring, the drain columns as drawn
    cols = {}
    for name, dev, at in (("MN1", m1, M1_AT), ("MN2", m2, M2_AT)):
        m1s = shapes(c, dev, "Metal1.drawing", at)
        if len(m1s) != 3:
            raise RuleError(f"IBIAS: {name} has {len(m1s)} Metal1 columns, not 3")
        for s in (m1s[0], m1s[2]):
            c.metal1(s[0], vss.activ[1], s[2], s[3])
        cols[name] = m1s

    # D: both gate strips joined, MN1's drain up into them
    top = max(s[3] for s in cols["MN1"])
    g1 = gate_strip(c, m1, M1_AT, top)
    g2 = gate_strip(c, m2, M2_AT, top)
    c.metal1(g1[0], g1[1], g2[2], g1[3])
    d1 = cols["MN1"][1]
    c.metal1(d1[0], d1[1], d1[2], g1[3])
    c.label("D", snap((g1[0] + g1[2]) / 2), snap((g1[1] + g1[3]) / 2))

    # the resistor's ends: the left one to VDD, the right one to D
    ends = shapes(c, res, "Metal1.drawing", R_AT)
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
    via2(c, x, track.y)
    c.metal2(x - w2, track.y, x + w2, y)
    return c


if __name__ == "__main__" or "out" in globals():
    build().write(out_path(globals(), "IBIAS"))
