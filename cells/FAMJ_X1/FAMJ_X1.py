# FAMJ_X1: the bridge majority full adder on one row of kit device strips.
#   strips: CO inverter | carry bridge (n1 COUT_b n2 VSS n1 n2 n1 under A B A B CI CI) | sum
#   bridge (n4 n3 VSS n4 SUM_b n3 under CI COUT_b B COUT_b A) | S inverter; the P strips mirror
#   the N strips, with room between the inverters and the bridges for the pins' Metal2 access.
# The gap carries four Metal1 tracks: COUT_b and SUM_b, A, B, CI. Each bridge's internal nodes
# interleave along its strip, so each row carries two Metal2 straps: the node whose columns enclose
# the output near the rail, the other near the gap. COUT_b and SUM_b cross the gap on Metal2.
# Run: klayout -zz -r cells/FAMJ_X1/FAMJ_X1.py -rd out=build/gds/FAMJ_X1.gds
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "pcells"))
from kubaf.cellkit import out_path  # noqa: E402
from kubaf.strips import Space, StripCell  # noqa: E402

# (NMOS width, PMOS width, column nets on the NMOS side, gate nets); reports/FAMJ_X1_sizing.md
STRIPS = [
    (0.30, 0.30, ["CO", "VSS"], ["COUT_b"]),
    Space(2),
    (0.915, 1.36, ["n1", "COUT_b", "n2", "VSS", "n1", "n2", "n1"], ["A", "B", "A", "B", "CI", "CI"]),
    (0.915, 1.36, ["n3", "n4", "n3", "VSS", "n4", "SUM_b", "n3"], ["B", "B", "COUT_b", "CI", "COUT_b", "A"]),
    Space(1),
    (0.60, 1.36, ["VSS", "S"], ["SUM_b"]),
]
TRACK = {"COUT_b": 4, "SUM_b": 4, "A": 5, "B": 6, "CI": 7}
STRAPS = {"n1": "rail", "n2": "gap", "n3": "rail", "n4": "gap"}


def build():
    s = StripCell("FAMJ_X1", STRIPS, TRACK)
    pads = s.gate_contacts(away=("CO", "S"))
    for net, level in STRAPS.items():
        s.strap(net, level)
    s.wire("COUT_b", pads["COUT_b"] + [s.cross("COUT_b")])
    # SUM_b lands beside the sum's last COUT_b gate: half a pitch on, clear of that pad
    s.wire("SUM_b", pads["SUM_b"] + [s.cross("SUM_b", shift=0.5)])
    s.track_pins(("A", "B", "CI"), reach=8, away=("CO", "S"))
    s.edge_pin("CO", -1)
    s.edge_pin("S", 1)
    s.c.rail_pins()
    return s.c


if __name__ == "__main__" or "out" in globals():
    build().write(out_path(globals(), "FAMJ_X1"))
