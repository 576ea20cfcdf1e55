import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "pcells"))
from kubaf.cellkit import out_path  # noqa: E402
from kubaf.rules import snap  # noqa: E402
from kubaf.strips import Router, Space, StripCell, aligned, sized  # noqa: E402

# NMOS / PMOS width of each strip (um); reports/FATG_X1_sizing.md
SIZES = {"sinv": (0.47, 0.35), "m2inv": (0.80, 0.60), "m2pass": (0.30, 0.40),
         "ciinv": (0.30, 0.45), "hbinv": (0.915, 0.60), "coinv": (0.30, 0.515),
         "mux": (0.915, 0.30), "binv": (0.595, 0.39), "b1inv": (0.915, 1.15),
         "xnor": (0.915, 0.895), "ainv": (0.71, 0.66)}
# (group, column nets, gate nets). A column written (N, P) carries one net in the NMOS row and
# another in the PMOS row: the mux needs no split gate that way. A gate written (N, P) is split,
# its NMOS poly up to a pad on a low track and its PMOS poly down to one on track 7. A Space(0)
# keeps strips that may come to equal widths from sharing a column.
FORM = [
    ("sinv", ["S", "VSS"], ["SUM_b"]),
    ("m2inv", [("H", "H_b"), "SUM_b"], ["CI_b"]),
    Space(0),
    ("m2pass", ["SUM_b", "CI_b"], [("H:4", "H_b:7")]),
    Space(0),
    ("ciinv", ["CI_b", "VSS"], ["CI"]),
    Space(1),
    ("hbinv", ["H_b", "VSS"], ["H"]),
    Space(0, um=0.0),                   # set by aligned(): CO's column onto a Metal2 track
    ("coinv", ["CO", "VSS"], ["CO_b"]),
    ("mux", [("B_b", "CI_b"), "CO_b", ("CI_b", "B_b")], ["H", "H_b"]),
    ("binv", ["B_b", "VSS"], ["B"]),
    Space(0),
    ("b1inv", ["VSS", "B1"], ["B_b"]),
    ("xnor", [("B_b", "B1"), "H", "A_b"], ["A_b", ("B_b:5", "B1:7")]),
    Space(0),
    ("ainv", ["A_b", "VSS"], ["A"]),
]
# the four tracks of the gap each carry several nets along the row
#   4: H from the second module to the XNOR module
#   5: CI_b from the second module to the mux, B_b from the B inverter to the XNOR module, A
#   6: SUM_b, CI, CO_b, B, A_b
#   7: H_b from the second module to the mux, B1
TRACK = {"H": 4, "CI_b": 5, "B_b": 5, "A": 5, "SUM_b": 6, "CI": 6, "CO_b": 6, "B": 6, "A_b": 6,
         "H_b": 7}


def build():
    strips = sized(FORM, SIZES, globals().get("sizes"), "strips11")
    s = StripCell("FATG_X1", aligned(strips, "CO", TRACK), TRACK)
    c, R = s.c, s.R
    pads = s.gate_contacts(away=("S", "CO"))
    r = Router(s)
    x, t = r.x, r.t
    g = pads

    # columns k, left to right: 0 S, 1 VSS, 2 H/H_b, 3 SUM_b, 4 SUM_b, 5 CI_b, 6 CI_b, 7 VSS, 8 H_b,
    # 9 VSS, 10 CO, 11 VSS, 12 B_b/CI_b, 13 CO_b, 14 CI_b/B_b, 15 B_b, 16 VSS, 17 VSS, 18 B1,
    # 19 B_b/B1, 20 H, 21 A_b, 22 A_b, 23 VSS
    r.join(3, "SUM_b", 6)
    r.join(4, "SUM_b", 6)
    r.wire(6, x(4), min(g["SUM_b"]))
    r.join(5, "CI_b", 5)
    r.join(6, "CI_b", 5)
    r.stub(12, "CI_b", "p", 5)            # the mux's PMOS side
    r.stub(14, "CI_b", "n", 5)            # the mux's NMOS side
    r.wire(5, min(g["CI_b"]), x(14))
    r.ext(2, "H", "n", 4)                 # H: the second module's NMOS source ...
    r.ext(20, "H", "n", 4)                # ... and the XNOR module's drain
    r.join(20, "H")
    r.wire(4, x(2), x(20))
    r.ext(2, "H_b", "p", 7)               # H_b: the second module's PMOS source ...
    r.ext(8, "H_b", "p", 7)               # ... and the H_b inverter's drain
    r.join(8, "H_b")
    r.wire(7, x(2), max(g["H_b"]))
    r.join(13, "CO_b", 6)
    r.wire(6, min(g["CO_b"]), x(13))
    # CO: the NMOS drain, drawn up towards track 4, is the pin; a router's Via1 reaches it from
    # below on the Metal2 track over the column, clear of the join's Via1 near track 4
    co_top = snap(t(4) - r.cnt - R.rule("M1_b"))
    co_via = snap(co_top - R.v1_end / 2)
    cx, geo = r.col(10, "CO")
    r.c.metal1(cx - R.v1_side / 2, geo.n_act[1], cx + R.v1_side / 2, co_top)
    r.c.via1(cx, co_via, m1="v", m2="v")
    n, p = r.levels(10)
    r.c.via1(cx, p["gap"], m1="v", m2="v", island=r.narrow(10, "p"))
    r.c.metal2(cx - r.w2, co_via, cx + r.w2, p["gap"])
    # B_b: the B inverter's drain to the mux near the rails, and to the B1 inverter and the XNOR
    # module on track 5
    r.rail_line("B_b", "n", [12, 15, 19], bare=(15,))
    r.rail_line("B_b", "p", [14, 15], bare=(15,))
    r.join(15, "B_b", 5, rails=True)
    r.wire(5, x(15), max(g["B_b:5"]))
    r.join(18, "B1", 7)
    r.ext(19, "B1", "p", 7)
    r.wire(7, x(18), max(g["B1:7"]))
    r.join(21, "A_b", 6)
    r.join(22, "A_b", 6)
    r.wire(6, min(g["A_b"]), x(22))

    # each input's landing stays between the wires that share its track
    m1b = R.v1_end / 2 + R.rule("M1_b") + r.cnt + R.rule("M1_c1")
    s.track_pins(("CI", "B", "A"), reach=4, away=("S", "CO"),
                 within={"CI": (x(4) + m1b, min(g["CO_b"]) - m1b),
                         "B": (x(13) + m1b, min(g["A_b"]) - m1b),
                         "A": (x(22) + m1b, c.width)})
    s.edge_pin("S", -1)
    c.pin("CO", cx - R.v1_side / 2, geo.n_act[1], cx + R.v1_side / 2, co_top, draw=False)
    c.label("H", x(20), t(4))
    c.rail_pins()
    return c


if __name__ == "__main__" or "out" in globals():
    build().write(out_path(globals(), "FATG_X1"))
