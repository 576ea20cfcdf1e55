# FA28_X1: the 28-transistor mirror adder on one row of kit device strips.
#   strips: CO inverter | carry (n1 A VSS B n1 CI COUT_b B n2 A VSS) + sum (VSS A n3 B VSS CI n3
#   COUT_b SUM_b CI n5 B n4 A VSS) | S inverter; the P strips mirror the N strips.
# The gap between the rows carries four Metal1 tracks: COUT_b and SUM_b, A, B, CI. COUT_b and
# SUM_b cross between the rows on Metal2, and n1, p1, n3 and p3 join their two columns on Metal2
# over the rows, since Metal1 there would cut the input tracks.
# Run: klayout -zz -r cells/FA28_X1/FA28_X1.py -rd out=build/gds/FA28_X1.gds
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "pcells"))
from kubaf.cellkit import CellBuilder, out_path  # noqa: E402
from kubaf.rules import RuleError, snap  # noqa: E402

L = 0.13
# strips: (NMOS width, PMOS width, column nets on the NMOS side, gate nets); the PMOS side takes
# VDD for VSS and p for n. The sum stage is three strips, so that its parallel group, its COUT_b
# pair and its series chain are sized apart.
STRIPS = [
    (0.30, 0.30, ["CO", "VSS"], ["COUT_b"]),
    (0.78, 1.36, ["n1", "VSS", "n1", "COUT_b", "n2", "VSS"], ["A", "B", "CI", "B", "A"]),
    (0.40, 0.60, ["VSS", "n3", "VSS", "n3"], ["A", "B", "CI"]),
    (0.91, 0.51, ["n3", "SUM_b"], ["COUT_b"]),
    (0.60, 0.80, ["SUM_b", "n5", "n4", "VSS"], ["CI", "B", "A"]),
    (0.62, 0.66, ["VSS", "S"], ["SUM_b"]),
]
TRACK = {"COUT_b": 4, "SUM_b": 4, "A": 5, "B": 6, "CI": 7}     # Metal1 track of each gate net


def p_net(net):
    return "VDD" if net == "VSS" else "p" + net[1:] if net[0] == "n" and net[1:].isdigit() else net


def merge(strips):
    """Rows to draw: neighbouring strips of equal widths whose end columns carry the same net
    share that column; others are a diffusion break apart."""
    rows = []
    for wn, wp, cols, gates in strips:
        if rows and rows[-1][0] == (wn, wp) and rows[-1][1][-1] == cols[0]:
            rows[-1][1].extend(cols[1:])
            rows[-1][2].extend(gates)
        else:
            rows.append([(wn, wp), list(cols), list(gates)])
    return rows


def build():
    R = None
    rows = merge(STRIPS)
    pitch = None
    c = CellBuilder("FA28_X1", sites=1)
    R = c.R
    pitch = snap(R.gate_pitch + L)
    edge = snap(R.rule("Cnt_a") / 2 + R.rule("Cnt_c"))
    # columns: the first at the PMOS keep-out; a break keeps Act.b, which is one gate pitch
    x = snap(R.edge_pactiv + edge)
    placed = []
    for (wn, wp), cols, gates in rows:
        xs = [snap(x + k * pitch) for k in range(len(cols))]
        placed.append(((wn, wp), cols, gates, xs))
        x = snap(xs[-1] + edge + R.rule("Act_b") + edge)
    right = snap(placed[-1][3][-1] + edge + R.edge_pactiv)
    sites = -(-round(right * 1000) // round(R.site_w * 1000))
    c = CellBuilder("FA28_X1", sites=sites)
    R = c.R
    c.template()

    y = {net: R.m1_track(k) for net, k in TRACK.items()}
    cnt = R.rule("Cnt_a") / 2
    col_x, gate_x = {}, {}       # net -> [x] of diffusion columns (NMOS side) and of gates
    geos = []
    for (wn, wp), cols, gates, xs in placed:
        strap_n = "".join("r" if n == "VSS" else "." for n in cols)
        geo = c.row(x0=xs[0], ng=len(gates), wn=wn, wp=wp, l=L, nstrap=strap_n, pstrap=strap_n,
                    gates="." * len(gates), pcx="")
        geos.append(geo)
        check_channel(R, geo, y)
        for n, cx in zip(cols, geo.cols):
            col_x.setdefault(n, []).append((cx, geo))
        for g, gx in zip(gates, geo.gates):
            gate_x.setdefault(g, []).append(gx)

    # gate contacts on their net's track; a gate beside an output column moves its pad away
    out_cols = [cx for n in ("CO", "S") for cx, _ in col_x[n]]
    pads = {}
    for net, xs in gate_x.items():
        for gx in xs:
            dx = 0.0
            for ox in out_cols:
                if abs(gx - ox) < pitch:
                    keep = cnt + R.rule("M1_b") + cnt + R.rule("M1_c1")
                    dx = snap((keep - abs(gx - ox)) * (1 if gx > ox else -1))
            pads.setdefault(net, []).append(c.poly_contact(gx, y[net], dx, L))

    # internal nets on two or more columns: Metal2 over each row, at a height inside every row
    # they join
    land = R.v1_end / 2
    for net, where in col_x.items():
        if net in ("VSS", "CO", "S") or len(where) < 2:
            continue
        xs = [cx for cx, _ in where]
        for ym in rows_y(R, [g for _, g in where]):
            for cx in xs:
                c.via1(cx, ym, m1="v", m2="h", island=True)
            c.metal2(min(xs) - land, ym - R.rule("Mn_a") / 2, max(xs) + land,
                     ym + R.rule("Mn_a") / 2)

    # COUT_b and SUM_b: Metal2 from the NMOS column to the PMOS column, a Via1 onto the track
    for net in ("COUT_b", "SUM_b"):
        cx, geo = col_x[net][0]
        yn, yp = rows_y(R, [g for _, g in col_x[net]])
        c.via1(cx, yn, m1="v", m2="v", island=True)
        c.via1(cx, yp, m1="v", m2="v", island=True)
        c.metal2(cx - R.rule("Mn_a") / 2, yn, cx + R.rule("Mn_a") / 2, yp)
    # SUM_b lands on its track beside the sum's COUT_b gate: shift it clear of that pad
    sum_x = col_x["SUM_b"][0][0]
    sum_land = snap(sum_x + pitch / 2)
    c.metal2(sum_x - R.rule("Mn_a") / 2, y["SUM_b"] - R.rule("Mn_a") / 2,
             sum_land, y["SUM_b"] + R.rule("Mn_a") / 2)
    c.via1(sum_land, y["SUM_b"], m1="h", m2="h")
    cout_x = col_x["COUT_b"][0][0]
    c.via1(cout_x, y["COUT_b"], m1="h", m2="v")
    wire(c, R, y["COUT_b"], pads["COUT_b"] + [cout_x])
    wire(c, R, y["SUM_b"], pads["SUM_b"] + [sum_land])

    # inputs: one wire each along its track, held as the pin, with Via1 landings on Metal2
    # tracks that the cell's own Metal2 leaves open to the top or the bottom edge; a wire may run
    # on past its last gate by up to a site to reach one. Each pin takes one track in turn, the
    # pin with the fewest first, then a second where one is left.
    half = cnt + R.rule("M1_c1")
    span = {net: (min(pads[net]) - half, max(pads[net]) + half) for net in ("A", "B", "CI")}
    free = {net: [k for k in range(c.sites)
                  if lo - R.site_w <= R.m2_track(k) <= hi + R.site_w
                  and open_track(R, c.m2_boxes, R.m2_track(k), y[net])]
            for net, (lo, hi) in span.items()}
    picks = {net: [] for net in span}
    for _ in range(2):
        for net in sorted(span, key=lambda n: len(free[n])):
            left = [k for k in free[net] if all(k not in p for p in picks.values())]
            if left:
                picks[net].append(left[0] if not picks[net] else left[-1])
    for net, (lo, hi) in span.items():
        if not picks[net]:
            raise RuleError(f"pin {net}: no Metal2 track reaches its wire from a cell edge")
        xs = [R.m2_track(k) for k in picks[net]]
        c.pin(net, min([lo] + [x - land for x in xs]), y[net] - cnt,
              max([hi] + [x + land for x in xs]), y[net] + cnt)
        for tx in xs:
            c.metal1(tx - land, y[net] - R.v1_side / 2, tx + land, y[net] + R.v1_side / 2)

    # outputs: the drain columns joined between the rows, widened to a Metal2 track
    for net, side in (("CO", -1), ("S", 1)):
        (cx, geo), = col_x[net]
        c.pin(net, *output_box(R, geo, cx, side))

    c.rail_pins()
    return c


def rows_y(R, geos):
    """Heights inside every NMOS and every PMOS row of geos: the middle of the narrowest."""
    yn = min(snap((g.n_act[1] + g.n_act[3]) / 2) for g in geos)
    yp = max(snap((g.p_act[1] + g.p_act[3]) / 2) for g in geos)
    return yn, yp


def open_track(R, boxes, x, y):
    """A router's Metal2 wire on the track at x reaches height y from the top or the bottom edge
    clear of the cell's own Metal2."""
    keep = R.rule("Mn_a") / 2 + R.rule("Mn_b")
    near = [b for b in boxes if b[0] - keep < x < b[2] + keep]
    above = all(b[3] < y - R.v1_end / 2 - R.rule("Mn_b") for b in near)
    below = all(b[1] > y + R.v1_end / 2 + R.rule("Mn_b") for b in near)
    return above or below


def wire(c, R, y, xs):
    half = R.rule("Cnt_a") / 2 + R.rule("M1_c1")
    c.metal1(min(xs) - half, y - R.rule("Cnt_a") / 2, max(xs) + half, y + R.rule("Cnt_a") / 2)


def output_box(R, geo, cx, side):
    """An output's column from row to row, widened to the nearest Metal2 track on the side away
    from its inverter's gate."""
    cnt = R.rule("Cnt_a") / 2
    land = R.v1_side / 2
    k = (cx - R.m2_offset) / R.m2_pitch
    tx = R.m2_track(int(k) + (1 if side > 0 else 0))
    return (min(cx - cnt, tx - land), geo.n_act[1], max(cx + cnt, tx + land), geo.p_act[3])


def check_channel(R, geo, y):
    """The rows must leave the four tracks of the gap clear by M1.b."""
    lo, hi = min(y.values()), max(y.values())
    half = R.v1_side / 2
    if geo.n_act[3] > lo - half - R.rule("M1_b") + 1e-9:
        raise RuleError(f"NMOS top {geo.n_act[3]} leaves no room for the track at {lo}")
    if geo.p_act[1] < hi + half + R.rule("M1_b") - 1e-9:
        raise RuleError(f"PMOS bottom {geo.p_act[1]} leaves no room for the track at {hi}")


if __name__ == "__main__" or "out" in globals():
    build().write(out_path(globals(), "FA28_X1"))
