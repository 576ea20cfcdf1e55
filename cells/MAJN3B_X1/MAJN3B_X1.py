# MAJN3B_X1: the bridge majority-not as one strip, columns n1 Y n2 VSS n1 n2 under gates A B A B C
# (the PMOS strip mirrors it with VDD), with room on both sides for the pins' Metal2 access.
# n1 and n2 interleave along the strip, so each row carries two Metal2 straps: n1 near the rail,
# passing under Y's Via1, and n2 near the gap. Y crosses the gap on Metal2 and lands on its track.
# Run: klayout -zz -r cells/MAJN3B_X1/MAJN3B_X1.py -rd out=build/gds/MAJN3B_X1.gds
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "pcells"))
from kubaf.cellkit import out_path  # noqa: E402
from kubaf.strips import Space, StripCell  # noqa: E402

# (NMOS width, PMOS width, column nets on the NMOS side, gate nets)
STRIPS = [
    Space(2),
    (0.91, 1.36, ["n1", "Y", "n2", "VSS", "n1", "n2", "n1"], ["A", "B", "A", "B", "C", "C"]),
    Space(2),
]
TRACK = {"Y": 4, "A": 5, "B": 6, "C": 7}


def build():
    s = StripCell("MAJN3B_X1", STRIPS, TRACK)
    s.gate_contacts()
    s.strap("n1", "rail")
    s.strap("n2", "gap")
    s.pads["Y"] = [s.cross("Y")]
    s.track_pins(("Y", "A", "B", "C"), reach=5)
    s.c.rail_pins()
    return s.c


if __name__ == "__main__" or "out" in globals():
    build().write(out_path(globals(), "MAJN3B_X1"))
