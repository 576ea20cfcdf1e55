# FAMJC_X1: the lead paper's capacitive majority adder, a study cell on one row of kit strips.
#   strips: CO inverter | bridge majority-not (n1 COUT_b n2 VSS n1 n2 under A B A B CI) | MOS
#   capacitors (every column X, under COUT_b COUT_b A B CI) | [keeper (X VSS under SUM_b)] |
#   detector (SUM_b VSS under X) | S inverter (VSS S under SUM_b).
# FAMJCK_X1 and FAMJCM_X1 are drawn by build() here with a keeper and with PMOS capacitors beside
# the NMOS ones (reports/famj_capacitive.md). Where a capacitor has no PMOS above it, its poly runs
# up to the pad in the gap. X is strapped on Metal2 near the rail and climbs on Metal2 to the
# detector's pad, since SUM_b crosses the gap on Metal1 between them.
# Run: klayout -zz -r study/cells/FAMJC_X1/FAMJC_X1.py -rd out=build/gds/FAMJC_X1.gds
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "..", "..", "pcells"))
from kubaf.cellkit import out_path  # noqa: E402
from kubaf.strips import Space, StripCell  # noqa: E402

# capacitor NMOS width, PMOS width (0: none) and length; keeper NMOS and PMOS width and length;
# detector NMOS and PMOS width
CAP = (0.90, 0.0, 0.50)
KEEPER = (0.30, 0.30, 1.00)
DETECTOR = (0.40, 0.60)
TRACK = {"COUT_b": 4, "SUM_b": 4, "A": 5, "B": 6, "X": 6, "CI": 7}


def build(name="FAMJC_X1", keeper=False, cap=CAP, detector=DETECTOR):
    """(NMOS width, PMOS width, column nets on the NMOS side, gate nets[, gate length])"""
    strips = [
        (0.40, 0.60, ["CO", "VSS"], ["COUT_b"]),
        # PMOS capacitors' straps close the Metal2 tracks over them: room for the pins' access
        Space(3 if cap[1] else 0),
        (0.91, 1.36, ["n1", "COUT_b", "n2", "VSS", "n1", "n2"], ["A", "B", "A", "B", "CI"]),
        (cap[0], cap[1], ["X"] * 6, ["COUT_b", "COUT_b", "A", "B", "CI"], cap[2]),
    ]
    if keeper:
        strips.append((KEEPER[0], KEEPER[1], ["X", "VSS"], ["SUM_b"], KEEPER[2]))
    strips += [
        (detector[0], detector[1], ["SUM_b", "VSS"], ["X"]),
        (0.60, 0.90, ["VSS", "S"], ["SUM_b"]),
    ]
    s = StripCell(name, strips, TRACK)
    c, R, y = s.c, s.R, s.y
    cnt, w2 = R.rule("Cnt_a") / 2, R.rule("Mn_a") / 2
    pads = s.gate_contacts(away=("CO", "S", "SUM_b"))
    s.strap("n1", "rail")
    s.strap("n2", "gap")
    s.wire("COUT_b", pads["COUT_b"] + [s.cross("COUT_b")])

    # SUM_b: its column crosses the gap on Metal1 and runs along its track to its gates
    (sx, geo), = s.col_x["SUM_b"]
    c.metal1(sx - cnt, geo.n_act[1], sx + cnt, geo.p_act[3])
    s.wire("SUM_b", pads["SUM_b"] + [sx])

    # X: every column on Metal2 near the rail, the PMOS row's joined to it at the last column,
    # then on to the detector's pad and up to it
    s.strap("X", "rail", both=False)
    xs = [x for x, _ in s.col_x["X"]]
    yn, yp = (lv["rail"] for lv in s.levels([g for _, g in s.col_x["X"]], both=False))
    if any(g.p_act for _, g in s.col_x["X"]):
        c.metal2(max(xs) - w2, yn, max(xs) + w2, yp)
    (xp,) = pads["X"]
    c.metal2(max(xs), yn - w2, xp + w2, yn + w2)
    c.metal2(xp - w2, yn - w2, xp + w2, y["X"])
    c.via1(xp, y["X"], m1="v", m2="v")
    # the pad and its landing alone are under the least Metal1 area: run on along the track
    s.wire("X", [xp, xp + s.pitch])

    s.track_pins(("A", "B", "CI"), reach=8, away=("CO", "SUM_b", "S"))
    s.edge_pin("CO", -1)
    s.edge_pin("S", 1)
    c.rail_pins()
    return c


if __name__ == "__main__" or "out" in globals():
    build().write(out_path(globals(), "FAMJC_X1"))
