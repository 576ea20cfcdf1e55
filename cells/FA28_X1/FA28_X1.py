# FA28_X1: the 28-transistor mirror adder on one row of kit device strips.
#   strips: CO inverter | carry (n1 A VSS B n1 CI COUT_b B n2 A VSS) | sum parallel group (VSS A n3
#   B VSS CI n3) | sum COUT_b pair (n3 COUT_b SUM_b) | sum series chain (SUM_b CI n5 B n4 A VSS) |
#   S inverter; the P strips mirror the N strips.
# The gap between the rows carries four Metal1 tracks: COUT_b and SUM_b, A, B, CI. COUT_b and
# SUM_b cross between the rows on Metal2, and n1, p1, n3 and p3 join their columns on Metal2 over
# the rows, since Metal1 there would cut the input tracks.
# Run: klayout -zz -r cells/FA28_X1/FA28_X1.py -rd out=build/gds/FA28_X1.gds
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "pcells"))
from kubaf.cellkit import out_path  # noqa: E402
from kubaf.rules import snap  # noqa: E402
from kubaf.strips import StripCell, rows_y  # noqa: E402

# (NMOS width, PMOS width, column nets on the NMOS side, gate nets); reports/FA28_X1_sizing.md
STRIPS = [
    (0.30, 0.30, ["CO", "VSS"], ["COUT_b"]),
    (0.78, 1.36, ["n1", "VSS", "n1", "COUT_b", "n2", "VSS"], ["A", "B", "CI", "B", "A"]),
    (0.40, 0.60, ["VSS", "n3", "VSS", "n3"], ["A", "B", "CI"]),
    (0.91, 0.51, ["n3", "SUM_b"], ["COUT_b"]),
    (0.60, 0.80, ["SUM_b", "n5", "n4", "VSS"], ["CI", "B", "A"]),
    (0.62, 0.66, ["VSS", "S"], ["SUM_b"]),
]
TRACK = {"COUT_b": 4, "SUM_b": 4, "A": 5, "B": 6, "CI": 7}     # Metal1 track of each gate net


def build():
    s = StripCell("FA28_X1", STRIPS, TRACK)
    c, R, y = s.c, s.R, s.y
    pads = s.gate_contacts(away=("CO", "S"))
    land, w2 = R.v1_end / 2, R.rule("Mn_a") / 2

    # internal nets on two or more columns: Metal2 over each row, at a height inside every row
    # they join
    for net, where in s.col_x.items():
        if net in ("VSS", "CO", "S") or len(where) < 2:
            continue
        xs = [cx for cx, _ in where]
        for ym in rows_y(R, [g for _, g in where]):
            for cx in xs:
                c.via1(cx, ym, m1="v", m2="h", island=True)
            c.metal2(min(xs) - land, ym - w2, max(xs) + land, ym + w2)

    # COUT_b and SUM_b: Metal2 from the NMOS column to the PMOS column, a Via1 onto the track
    for net in ("COUT_b", "SUM_b"):
        cx, _ = s.col_x[net][0]
        yn, yp = rows_y(R, [g for _, g in s.col_x[net]])
        c.via1(cx, yn, m1="v", m2="v", island=True)
        c.via1(cx, yp, m1="v", m2="v", island=True)
        c.metal2(cx - w2, yn, cx + w2, yp)
    # SUM_b lands on its track beside the sum's COUT_b gate: shift it clear of that pad
    sum_x = s.col_x["SUM_b"][0][0]
    sum_land = snap(sum_x + s.pitch / 2)
    c.metal2(sum_x - w2, y["SUM_b"] - w2, sum_land, y["SUM_b"] + w2)
    c.via1(sum_land, y["SUM_b"], m1="h", m2="h")
    cout_x = s.col_x["COUT_b"][0][0]
    c.via1(cout_x, y["COUT_b"], m1="h", m2="v")
    s.wire("COUT_b", pads["COUT_b"] + [cout_x])
    s.wire("SUM_b", pads["SUM_b"] + [sum_land])

    s.track_pins(("A", "B", "CI"))
    s.edge_pin("CO", -1)
    s.edge_pin("S", 1)
    c.rail_pins()
    return c


if __name__ == "__main__" or "out" in globals():
    build().write(out_path(globals(), "FA28_X1"))
