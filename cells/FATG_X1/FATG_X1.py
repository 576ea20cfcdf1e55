# FATG_X1: the hybrid transmission-gate full adder on one row of kit device strips (form tg9).
# Run: klayout -zz -r cells/FATG_X1/FATG_X1.py -rd out=build/gds/FATG_X1.gds
#   [-rd sizes=FILE.json]   widths of study/sizing.py's form tg9, for the sizing study
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "pcells"))
from kubaf.cellkit import out_path  # noqa: E402
from kubaf.rules import snap  # noqa: E402
from kubaf.strips import Router, Space, StripCell, sized  # noqa: E402

# NMOS / PMOS width of each strip (um); reports/FATG_X1_sizing.md
SIZES = {"outs": (0.915, 1.36), "m2inv": (0.915, 1.36), "m2pass": (0.30, 0.40),
         "hbinv": (0.91, 1.00), "mux": (0.58, 0.70), "cibd": (0.50, 0.94),
         "bb1": (0.915, 1.36), "xnor": (0.73, 1.36), "ainv": (0.71, 1.30)}
# (group, column nets, gate nets). A column written (N, P) carries one net in the NMOS row and
# another in the PMOS row: the mux needs no split gate that way. A gate written (N, P) is split,
# its NMOS poly up to a pad on a low track and its PMOS poly down to one on track 7. A Space(0)
# keeps strips that may come to equal widths from sharing a column. The two Spaces of set length
# bring the output columns, and the VSS columns where the pins of CI and B land between two joins,
# near Metal2 tracks.
FORM = [
    ("m2inv", [("H", "H_b"), "SUM_b"], ["CI_b"]),
    Space(0),
    ("m2pass", ["SUM_b", "CI_b"], [("H:4", "H_b:7")]),
    ("hbinv", ["H_b", "VSS"], ["H"]),
    Space(0, um=0.18),
    ("outs", ["S", "VSS", "CO"], ["SUM_b", "CO_b"]),
    ("mux", [("B_d", "CI_b"), "CO_b", ("CI_b", "B_d")], ["H", "H_b"]),
    Space(0, um=0.24),
    ("cibd", ["B_d", "VSS", "CI_b"], ["B1", "CI"]),
    ("bb1", ["B_b", "VSS", "B1"], ["B", "B_b"]),
    ("xnor", [("B_b", "B1"), "H", "A_b"], ["A_b", ("B_b:5", "B1:7")]),
    Space(0),
    ("ainv", ["A_b", "VSS"], ["A"]),
]
# the four tracks of the gap each carry several nets along the row
#   4: H from the second module to the XNOR module
#   5: CI_b from the second module to the CI inverter, B_b from the B inverter to the XNOR module, A
#   6: SUM_b, CO_b, CI, B, A_b
#   7: H_b from the second module to the mux, B1
TRACK = {"H": 4, "CI_b": 5, "B_b": 5, "A": 5, "SUM_b": 6, "CO_b": 6, "CI": 6, "B": 6, "A_b": 6,
         "H_b": 7, "B1": 7}


def build():
    s = StripCell("FATG_X1", sized(FORM, SIZES, globals().get("sizes"), "tg9"), TRACK)
    c, R = s.c, s.R
    g = s.gate_contacts()
    r = Router(s)
    x, t = r.x, r.t

    # columns k, left to right: 0 H/H_b, 1 SUM_b, 2 SUM_b, 3 CI_b, 4 H_b, 5 VSS, 6 S, 7 VSS, 8 CO,
    # 9 B_d/CI_b, 10 CO_b, 11 CI_b/B_d, 12 B_d, 13 VSS, 14 CI_b, 15 B_b, 16 VSS, 17 B1,
    # 18 B_b/B1, 19 H, 20 A_b, 21 A_b, 22 VSS
    end = R.v1_end / 2
    lift = {"n": snap(t(4) - R.v1_side / 2 - R.rule("M1_b") - end),
            "p": snap(t(7) + R.v1_side / 2 + R.rule("M1_b") + end)}

    def riser(k, net, side):
        """A Via1 on a column at the gap level of a full-width row, the column's Metal1 drawn on
        to it, so that its Metal2 keeps clear of B_d's rail line at any width."""
        cx, geo = r.col(k, net, side)
        y = lift[side]
        if side == "n":
            c.metal1(cx - r.cnt, geo.n_act[1], cx + r.cnt, y + end)
        else:
            c.metal1(cx - r.cnt, y - end, cx + r.cnt, geo.p_act[3])
        c.via1(cx, y, m1="v", m2="v")
        return cx, y

    def lifted(k, net, track=None):
        cx, y0 = riser(k, net, "n")
        _, y1 = riser(k, net, "p")
        c.metal2(cx - r.w2, y0, cx + r.w2, y1)
        if track is not None:
            c.via1(cx, t(track), m1="h", m2="v")

    r.ext(0, "H", "n", 4)                 # the second module's NMOS source
    r.ext(0, "H_b", "p", 7)               # and its PMOS source
    r.join(1, "SUM_b", 6)
    r.join(2, "SUM_b", 6)
    r.wire(6, x(1), min(g["SUM_b"]))
    r.join(3, "CI_b", 5)
    r.ext(4, "H_b", "p", 7)
    r.join(4, "H_b")
    r.wire(7, x(0), max(g["H_b"]))
    r.ext(19, "H", "n", 4)
    r.join(19, "H")
    r.wire(4, x(0), x(19))
    lifted(10, "CO_b", 6)
    r.wire(6, min(g["CO_b"]), x(10))
    # CI_b: the mux's PMOS side, its NMOS side and the CI inverter on track 5
    r.stub(9, "CI_b", "p", 5)
    cx, y = riser(11, "CI_b", "n")
    c.metal2(cx - r.w2, y, cx + r.w2, t(5))
    c.via1(cx, t(5), m1="h", m2="v")
    r.join(14, "CI_b", 5)
    r.wire(5, min(g["CI_b"]), x(14))
    # B_d: the mux's NMOS side on a rail line, its PMOS side on Metal1 across the break
    lifted(12, "B_d")
    r.rail_line("B_d", "n", [9, 12])
    y = r.levels(12)[1]["rail"]
    c.metal1(x(11) - r.cnt, y - r.cnt, x(12) + r.cnt, y + r.cnt)
    r.join(15, "B_b", 5)
    r.stub(18, "B_b", "n", 5)
    r.wire(5, x(15), max(g["B_b:5"]))
    r.join(17, "B1", 7)
    r.ext(18, "B1", "p", 7)
    r.wire(7, min(g["B1"]), max(g["B1:7"]))
    r.join(20, "A_b", 6)
    r.join(21, "A_b", 6)
    r.wire(6, min(g["A_b"]), x(21))

    # each input's landing stays between the wires that share its track
    m1b = end + R.rule("M1_b") + r.cnt + R.rule("M1_c1")
    s.track_pins(("CI", "B", "A"), reach=4,
                 within={"CI": (x(10) + m1b, min(g["B"]) - m1b),
                         "B": (max(g["CI"]) + m1b, min(g["A_b"]) - m1b),
                         "A": (x(21) + m1b, c.width)})
    r.wire(6, x(12), max(g["CI"]))        # CI's wire on over the B_d column, for M1.d
    r.low_pin("S", 6, 1)
    r.low_pin("CO", 8, -1)
    c.label("H", x(19), t(4))
    c.rail_pins()
    return c


if __name__ == "__main__" or "out" in globals():
    build().write(out_path(globals(), "FATG_X1"))
