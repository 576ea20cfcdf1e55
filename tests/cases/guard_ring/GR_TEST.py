"""GR_TEST: a test block of two rows for signoff's drc of the GuardRing and BiasTrack PCells.

Three rings side by side above the bias track: the double ring of the rule file's widths, a wide
ptap1 ring alone (more than Cnt.b1_nr contact rows) and a wide ntap1 ring alone. The track runs
the block's width with two via stacks, whose Metal1 landings lie below the rings: the rule file's
bias track lies within a ring's width of the block's bottom edge, so a ring drawn from that edge
would short them to its net.
Run: $PYTHON_EXE tests/cases/guard_ring/GR_TEST.py OUT.gds, or klayout -zz -r FILE -rd out=OUT.gds.
"""
import math
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "..",
                                "pcells"))
from kubaf.cellkit import CellBuilder  # noqa: E402
from kubaf.geom import ring_geometry, track_geometry  # noqa: E402
from kubaf.rules import Rules, snap  # noqa: E402

ROWS = 2
RINGS = [
    dict(w=4.8),
    dict(w=2.4, ntap=False, ptap_width=1.8),
    dict(w=2.4, ptap=False, ntap_width=1.0),
]


def build():
    R = Rules()
    # via stacks on Metal2 tracks 2 and 6, the rings from a grid line clear of their landings
    vias = f"{R.m2_track(2)},{R.m2_track(6)}"
    stacks = track_geometry(R, 0, R.m2_track(7), R.rule("Mn_a"), vias).stacks
    y = snap(math.ceil((max(s["Metal1"][3] for s in stacks) + R.rule("M1_b")) / R.grid) * R.grid)
    height = R.height * ROWS
    # rings apart by NW.b1, the widest space two unrelated rings need
    x, places = 0.0, []
    for ring in RINGS:
        margin = ring_geometry(R, 1, 1, **{k: v for k, v in ring.items() if k != "w"}).inner[0]
        places.append((x, dict(ring, h=snap(height - y - 2 * margin))))
        x = snap(x + ring["w"] + 2 * margin + R.rule("NW_b1"))
    sites = math.ceil((x - R.rule("NW_b1")) / R.site_w - 1e-6)

    c = CellBuilder("GR_TEST", sites=sites)
    c.box("prBoundary.boundary", 0, 0, c.width, height)
    for x, ring in places:
        c.guard_ring(x, y, **ring)
    c.bias_track(x0=0, length=c.width, vias=vias)
    return c


def out_gds():
    path = globals().get("out")
    if not path and len(sys.argv) > 1 and sys.argv[1].endswith(".gds"):
        path = sys.argv[1]
    if not path:
        raise SystemExit("GR_TEST.py: give the GDS to write (OUT.gds, or -rd out=OUT.gds)")
    return path


if __name__ == "__main__" or "out" in globals():
    build().write(out_gds())
