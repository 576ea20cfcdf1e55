# FAMJ_X1: the bridge majority full adder with three inverters from COUT_b to CO, on one row of
# kit device strips:
#   buf: x1 VSS x2 (the first two CO inverters) | main: VSS CO VSS (the last CO inverter, two
#   fingers), the carry bridge n1 n2 n1 COUT_b n2 VSS, the sum bridge n3 n4 n3 SUM_b n4 VSS, then S
#   (the S inverter); the PMOS strips mirror the NMOS strips.
# The gap carries four Metal1 tracks: 4 COUT_b, 5 x2 and A, 6 B and SUM_b, 7 x1 and CI. Each
# bridge's internal nodes interleave along the strip, so each row carries two Metal2 straps: the
# node whose columns enclose the bridge's output near the rail, the other near the gap. The main
# strip starts where CO's column lies on a Metal2 track.
# Run: klayout -zz -r cells/FAMJ_X1/FAMJ_X1.py -rd out=build/gds/FAMJ_X1.gds
#   [-rd sizes=FILE.json]   widths of study/sizing.py's form row2f, for the sizing study
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "pcells"))
from kubaf.cellkit import out_path  # noqa: E402
from kubaf.strips import Router, Space, StripCell, aligned, sized  # noqa: E402

# NMOS / PMOS width of each strip (um); reports/FAMJ_X1_sizing.md
SIZES = {"buf": (0.30, 0.75), "main": (0.915, 1.36)}
FORM = [
    ("buf", ["x1", "VSS", "x2"], ["COUT_b", "x1"]),
    ("main", ["VSS", "CO", "VSS", "n1", "n2", "n1", "COUT_b", "n2", "VSS", "n3", "n4", "n3",
              "SUM_b", "n4", "VSS", "S"],
     ["x2", "x2", "B", "CI", "CI", "A", "B", "A", "COUT_b", "B", "B", "A", "COUT_b", "CI",
      "SUM_b"]),
]
TRACK = {"COUT_b": 4, "x2": 5, "A": 5, "SUM_b": 6, "B": 6, "x1": 7, "CI": 7}
STRAPS = {"n1": "gap", "n2": "rail", "n3": "gap", "n4": "rail"}


def build():
    buf, main = sized(FORM, SIZES, globals().get("sizes"), "row2f")
    s = StripCell("FAMJ_X1", aligned([buf, Space(0), main], "CO", TRACK), TRACK)
    c, R = s.c, s.R
    g = s.gate_contacts()
    for net, level in STRAPS.items():
        s.strap(net, level)
    r = Router(s)
    x = r.x

    # columns k, left to right: 0 x1, 1 VSS, 2 x2, 3 VSS, 4 CO, 5 VSS, 6 n1, 7 n2, 8 n1,
    # 9 COUT_b, 10 n2, 11 VSS, 12 n3, 13 n4, 14 n3, 15 SUM_b, 16 n4, 17 VSS, 18 S
    r.join(0, "x1", TRACK["x1"])
    r.wire(TRACK["x1"], x(0), max(g["x1"]))
    r.join(2, "x2", TRACK["x2"])
    r.wire(TRACK["x2"], x(2), max(g["x2"]))
    r.join(9, "COUT_b", TRACK["COUT_b"])
    r.wire(TRACK["COUT_b"], min(g["COUT_b"]), max(g["COUT_b"]))
    r.join(15, "SUM_b", TRACK["SUM_b"])
    r.wire(TRACK["SUM_b"], x(15), max(g["SUM_b"]))

    r.low_pin("CO", 4, -1)
    r.low_pin("S", 18, 1)

    # each input's landing stays clear of the wire that shares its track
    land = R.v1_end / 2
    keep = land + R.rule("M1_b") + r.cnt + R.rule("M1_c1")
    s.track_pins(("A", "B", "CI"), reach=5,
                 within={"A": (max(g["x2"]) + keep, c.width),
                         "B": (0.0, x(15) - land - R.rule("M1_b") - land),
                         "CI": (max(g["x1"]) + keep, c.width)})
    c.rail_pins()
    return c


if __name__ == "__main__" or "out" in globals():
    build().write(out_path(globals(), "FAMJ_X1"))
