# BUF_X2: one row of three equal gates, the first stage (A) mirrored against the second (two
# fingers on net1). The row draws no contact on A's gate, since its contacts sit on the wells' edge
# where net1's wire runs; A's contact is drawn below that wire, on the Metal2 track 1 crossing.
# Run: klayout -zz -r cells/BUF_X2/BUF_X2.py -rd out=build/gds/BUF_X2.gds
import math
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "pcells"))
from kubaf.cellkit import CellBuilder, out_path  # noqa: E402
from kubaf.rules import snap  # noqa: E402

WN, WP, L = 0.56, 0.96, 0.13


def build():
    c = CellBuilder("BUF_X2", sites=5)
    R = c.R
    cnt, m1b, land, end = R.rule("Cnt_a") / 2, R.rule("M1_b"), R.v1_side / 2, R.v1_end / 2
    pad = R.rule("Cnt_a") / 2 + R.rule("Cnt_d")
    c.template()
    pitch = snap(R.gate_pitch + L)
    # A's landing on track 1 keeps M1.b from net1's column, which sets the row
    a_x = R.m2_track(1)
    x0 = snap(a_x - land - m1b - cnt)
    # net1's poly contact: its pad keeps Gat.b from A's gate
    pc1 = snap(x0 + pitch / 2 + L / 2 + R.rule("Gat_b") + pad)
    geo = c.row(x0=x0, ng=3, wn=WN, wp=WP, l=L, nstrap=".r.r", pstrap=".r.r", gates=".bb",
                pcx=f"{pc1}")
    n1, xo = geo.cols[0], geo.cols[2]
    # net1: both drains of the first stage, and across the gap to its poly contact
    wire = cnt + R.rule("M1_c1")
    c.metal1(n1 - cnt, geo.n_act[1], n1 + cnt, geo.p_act[3])
    c.metal1(n1 - cnt, R.well_y - wire, pc1 + cnt, R.well_y + wire)
    # A: contact and pad on the highest Metal1 track that keeps M1.b below net1's wire
    k = int((R.well_y - wire - m1b - end - R.m1_offset) // R.m1_pitch)
    a_y = R.m1_track(k)
    c.box("GatPoly.drawing", snap(geo.gates[0] - L / 2), a_y - pad, a_x + pad, a_y + pad)
    c.box("Cont.drawing", a_x - cnt, a_y - cnt, a_x + cnt, a_y + cnt)
    # its Metal1 reaches the kit's least Metal1 area by growing to the right, away from net1
    width = math.ceil(R.rule("M1_d") / R.v1_end / R.grid) * R.grid
    c.pin("A", a_x - land, a_y - end, a_x - land + width, a_y + end)
    # X: the second stage's drain column, widened to Metal2 track 3 over two Metal1 tracks in the
    # gap, clear of the last source column
    c.metal1(xo - cnt, geo.n_act[1], xo + cnt, geo.p_act[3])
    c.pin("X", xo - cnt, R.well_y - R.m1_pitch - end, R.m2_track(3) + land, R.well_y + end)
    c.rail_pins()
    return c


if __name__ == "__main__" or "out" in globals():
    build().write(out_path(globals(), "BUF_X2"))
