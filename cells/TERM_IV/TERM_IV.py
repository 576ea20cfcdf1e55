"""TERM_IV layout: the current-to-voltage termination as a block of two rows inside a GuardRing.

The diode-connected PMOS MP1 (w 4 um, l 0.13 um, two fingers) takes the current that CMAJ_X1
sinks from OUT; an rhigh resistor (w 0.5 um, one segment of 5.8 um, laid along the row) from VDD
feeds its source S (study/term_sizing.py, form "source", in study/runs/TERM_IV_sizing_runs.md).
MP1 sits in an NWell of its own inside the ptap1 ring, with an ntap1 tie beside it; both fingers'
gates join MP1's drain on a Metal1 strip above them, which carries the OUT pin. MP1's outer
columns (S) meet on a Metal1 strip below it, labelled for the bench term_dc, which runs down to
the resistor's right end. The resistor's left end and the tie reach the ntap1 ring (VDD) on
Metal2, across the ptap1 ring.
Run: klayout -zz -r cells/TERM_IV/TERM_IV.py -rd out=build/gds/TERM_IV.gds
(or $PYTHON_EXE FILE OUT).
"""
import math
import os
import sys

import pya

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "pcells"))
from kubaf.cellkit import CellBuilder, out_path  # noqa: E402
from kubaf.rules import RuleError, snap  # noqa: E402

ROWS = 2
SITES = 22
R_W, R_L = 0.5, 5.8
WP, LP, NG = 4.0, 0.13, 2
# the resistor's body (laid along x) from its right end, and the PMOS Activ's lower left corner
R_END = (8.1, 2.05)
P_AT = (5.6, 4.0)
# the ntap1 tie's gap from the PMOS Activ (past the PMOS's pSD), and its width
TIE_GAP, TIE_W = 0.42, 0.3


def build():
    c = CellBuilder("TERM_IV", sites=SITES)
    R = c.R
    _, ring, rings = c.block_frame(ROWS)
    vdd, vss = rings["VDD"], rings["VSS"]
    w2 = R.rule("Mn_a") / 2

    # the resistor along x: the PCell's body runs up from its origin, turned a quarter left
    r_at = pya.DTrans(pya.DTrans.R90, pya.DVector(*R_END))
    res = c.kit_device("rhigh", r_at, w=f"{R_W}u", l=f"{R_L}u", b=0)
    ends = c.kit_shapes(res, "Metal1.drawing", r_at)
    if len(ends) != 2:
        raise RuleError(f"TERM_IV: the rhigh has {len(ends)} Metal1 ends, not 2")
    left, right = ends
    block = c.kit_shapes(res, "EXTBlock.drawing", r_at)[0]

    # the PMOS and its tie in an NWell of their own
    p_at = pya.DTrans(pya.DVector(*P_AT))
    mp = c.kit_device("pmos", p_at, w=f"{WP}u", l=f"{LP}u", ng=NG)
    activ = c.kit_shapes(mp, "Activ.drawing", p_at)[0]
    cols = c.kit_shapes(mp, "Metal1.drawing", p_at)
    if len(cols) != NG + 1:
        raise RuleError(f"TERM_IV: the pmos has {len(cols)} Metal1 columns, not {NG + 1}")
    t_at = pya.DTrans(pya.DVector(snap(activ[2] + TIE_GAP), activ[1]))
    tie = c.kit_device("ntap1", t_at, w=f"{TIE_W}u", l=f"{snap(activ[3] - activ[1])}u")
    tie_act = c.kit_shapes(tie, "Activ.drawing", t_at)[0]
    tie_m1 = c.kit_shapes(tie, "Metal1.drawing", t_at)[0]
    well = (snap(activ[0] - R.rule("NW_c")), snap(activ[1] - R.rule("NW_c")),
            snap(tie_act[2] + R.rule("NW_e")), snap(activ[3] + R.rule("NW_c")))
    c.box("NWell.drawing", *well)
    hole = vss.hole
    if min(well[0] - hole[0], well[1] - hole[1], hole[2] - well[2], hole[3] - well[3]) \
            < R.rule("NW_f") - 1e-9:
        raise RuleError(f"TERM_IV: the NWell {well} comes within NW.f of the ptap1 ring {hole}")
    psd = c.kit_shapes(mp, "pSD.drawing", p_at)[0]
    inner = ring.inner
    if min(block[0] - inner[0], block[1] - inner[1], inner[2] - block[2], psd[1] - block[3]) \
            < R.rule("EXTB_c") - 1e-9:
        raise RuleError(f"TERM_IV: the rhigh's EXTBlock {block} comes within EXTB.c of a pSD")

    # OUT: both gates on a strip above the fingers, the drain column up into it
    drain = cols[1]
    g = c.gate_strip(mp, p_at, max(s[3] for s in cols), per_finger=False)
    c.metal1(drain[0], drain[1], drain[2], g[3])
    # the pin holds a Via1 landing at the crossing of a Metal2 track and the Metal1 track above
    x_out = R.m2_track(round((g[0] + g[2]) / 2 / R.m2_pitch - 0.5))
    y_out = R.m1_track(math.ceil(g[3] / R.m1_pitch))
    c.pin("OUT", min(g[0], x_out - R.v1_end / 2), g[1], max(g[2], x_out + R.v1_end / 2),
          snap(y_out + R.v1_side / 2))

    # S: the outer columns down to a strip under the Activ, and on to the resistor's right end
    s_top = snap(activ[1] - R.rule("M1_b"))
    s_bot = snap(s_top - R.rule("M1_a"))
    for col in (cols[0], cols[2]):
        c.metal1(col[0], s_bot, col[2], col[3])
    xr = snap((right[0] + right[2]) / 2)
    c.metal1(cols[0][0], s_bot, max(cols[2][2], xr + R.rule("M1_a") / 2), s_top)
    c.metal1(xr - R.rule("M1_a") / 2, right[1], xr + R.rule("M1_a") / 2, s_top)
    c.label("S", snap((cols[0][2] + cols[2][0]) / 2), snap((s_bot + s_top) / 2))

    # VDD: the resistor's left end to the ring's left side, the tie to its right side, on Metal2
    lx, ly_ = snap((left[0] + left[2]) / 2), snap((left[1] + left[3]) / 2)
    c.via1(lx, ly_, m1="v", m2="h")
    ring_left = snap((vdd.activ[0] + vdd.hole[0]) / 2)
    ring_right = snap((vdd.activ[2] + vdd.hole[2]) / 2)
    c.via1(ring_left, ly_, m1="v", m2="h")
    c.metal2(ring_left, ly_ - w2, lx, ly_ + w2)
    tx, ty = snap((tie_m1[0] + tie_m1[2]) / 2), snap((tie_m1[1] + tie_m1[3]) / 2)
    c.via1(tx, ty, m1="v", m2="h")
    c.via1(ring_right, ty, m1="v", m2="h")
    c.metal2(tx, ty - w2, ring_right, ty + w2)
    return c


if __name__ == "__main__" or "out" in globals():
    build().write(out_path(globals(), "TERM_IV"))
