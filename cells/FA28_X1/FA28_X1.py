# FA28_X1: the 28-transistor mirror adder with three inverters from COUT_b to CO, on one row of
# kit device strips:
#   out: CO VSS x2 (the last two CO inverters) | par: x1 VSS n3 VSS n3 (the first CO inverter,
#   then the sum stage's parallel group) | carry: n1 VSS n1 COUT_b n2 VSS | ser: n3 SUM_b n5 n4
#   VSS S (the sum stage's COUT_b pair and series chain, then the S inverter); the PMOS strips
#   mirror the NMOS strips.
# The gap between the rows carries four Metal1 tracks: 4 COUT_b and SUM_b, 5 x1 and A, 6 B,
# 7 x2 and CI. Inner outputs cross between the rows on Metal2, so the tracks pass under them;
# n3 crosses the carry strip on Metal2 near the rails, n1 joins its columns nearer the gap.
# Run: klayout -zz -r cells/FA28_X1/FA28_X1.py -rd out=build/gds/FA28_X1.gds
#   [-rd sizes=FILE.json]   widths of study/sizing.py's form row22c, for the sizing study
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "pcells"))
from kubaf.cellkit import out_path  # noqa: E402
from kubaf.rules import snap  # noqa: E402
from kubaf.strips import Router, StripCell, sized  # noqa: E402

# NMOS / PMOS width of each strip (um); reports/FA28_X1_sizing.md
SIZES = {"out": (0.915, 1.36), "par": (0.375, 1.04), "carry": (0.73, 1.36), "ser": (0.73, 1.29)}
FORM = [
    ("out", ["CO", "VSS", "x2"], ["x2", "x1"]),
    ("par", ["x1", "VSS", "n3", "VSS", "n3"], ["COUT_b", "A", "B", "CI"]),
    ("carry", ["n1", "VSS", "n1", "COUT_b", "n2", "VSS"], ["A", "B", "CI", "B", "A"]),
    ("ser", ["n3", "SUM_b", "n5", "n4", "VSS", "S"], ["COUT_b", "CI", "B", "A", "SUM_b"]),
]
TRACK = {"COUT_b": 4, "SUM_b": 4, "x1": 5, "A": 5, "B": 6, "x2": 7, "CI": 7}


def build():
    s = StripCell("FA28_X1", sized(FORM, SIZES, globals().get("sizes"), "row22c"), TRACK)
    c, R = s.c, s.R
    g = s.gate_contacts()
    r = Router(s)
    x = r.x

    # columns k, left to right: 0 CO, 1 VSS, 2 x2, 3 x1, 4 VSS, 5 n3, 6 VSS, 7 n3, 8 n1, 9 VSS,
    # 10 n1, 11 COUT_b, 12 n2, 13 VSS, 14 n3, 15 SUM_b, 16 n5, 17 n4, 18 VSS, 19 S
    s.strap("n3", "rail", both=False)
    s.strap("n1", "gap")

    # CO chain: x2 and x1 cross on Metal2, x1's wire passes under x2's column
    r.join(2, "x2", TRACK["x2"])
    r.wire(TRACK["x2"], min(g["x2"]), x(2))
    r.join(3, "x1", TRACK["x1"])
    r.wire(TRACK["x1"], min(g["x1"]), x(3))

    # COUT_b: the carry's drain to the first CO inverter and the sum's COUT_b pair
    r.join(11, "COUT_b", TRACK["COUT_b"])
    r.wire(TRACK["COUT_b"], min(g["COUT_b"]), max(g["COUT_b"]))

    # SUM_b lands on track 4 half a pitch along, clear of the COUT_b pair's pad
    r.join(15, "SUM_b")
    y4, land = r.t(TRACK["SUM_b"]), snap(x(15) + s.pitch / 2)
    c.metal2(x(15) - r.w2, y4 - r.w2, land, y4 + r.w2)
    c.via1(land, y4, m1="h", m2="h")
    r.wire(TRACK["SUM_b"], land, max(g["SUM_b"]))

    # the output pins first, so that no input's landing comes near their Metal2; each input's
    # landing stays clear of the wires that share its track
    r.low_pin("CO", 0, -1)
    r.low_pin("S", 19, 1)
    keep = R.v1_end / 2 + R.rule("M1_b") + r.cnt + R.rule("M1_c1")
    s.track_pins(("A", "B", "CI"), reach=2,
                 within={"A": (x(3) + keep, c.width), "CI": (x(2) + keep, c.width)})
    c.rail_pins()
    return c


if __name__ == "__main__" or "out" in globals():
    build().write(out_path(globals(), "FA28_X1"))
