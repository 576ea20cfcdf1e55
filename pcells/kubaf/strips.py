"""Cells drawn as one row of kit device strips, with Metal1 tracks in the gap between the rows."""
import json
import math

from .cellkit import CellBuilder
from .library import load, rules
from .rules import RuleError, snap


class Space:
    """Room between two strips, in Metal2 pitches, where pins can reach open Metal2 tracks; um
    adds a length, to bring the next column onto a Metal2 track."""

    def __init__(self, tracks, um=0.0):
        self.tracks, self.um = tracks, um


def sized(form, sizes, given=None, name=""):
    """The strips of form, each (group, column nets, gate nets) or a Space, at sizes {group:
    (NMOS width, PMOS width)}. given: a file of study/sizing.py, {"form": name, "sizes": {...}},
    whose widths replace sizes, for the sizing study."""
    if given:
        with open(given) as f:
            data = json.load(f)
        if data.get("form") != name or set(data.get("sizes", {})) != set(sizes):
            raise RuleError(f"{given}: widths of form {name} for {', '.join(sizes)} expected")
        sizes = {g: tuple(w) for g, w in data["sizes"].items()}
    return [st if isinstance(st, Space) else tuple(sizes[st[0]]) + tuple(st[1:]) for st in form]


def merge(strips):
    rows = []
    for strip in strips:
        if isinstance(strip, Space):
            rows.append(strip)
            continue
        wn, wp, cols, gates = strip[:4]
        size = (wn, wp) + tuple(strip[4:])
        if rows and not isinstance(rows[-1], Space) and rows[-1][0] == size \
                and rows[-1][1][-1] == cols[0]:
            rows[-1][1].extend(cols[1:])
            rows[-1][2].extend(gates)
        else:
            rows.append([size, list(cols), list(gates)])
    return rows


class StripCell:
    """strips: (NMOS width, PMOS width, column nets on the NMOS side, gate nets[, gate length])
    each, the PMOS side taking VDD where the NMOS side has VSS; a PMOS width of 0 leaves the PMOS
    row out. A column given as (NMOS net, PMOS net) carries a different net on each side, and a
    gate given as (NMOS gate net, PMOS gate net) is split: its NMOS poly runs up to its pad, its
    PMOS poly down to its own. Neighbouring strips of equal sizes whose end columns carry the same
    net share that column, others are a diffusion break apart. tracks: the Metal1 track of each
    gate net in the gap; a gate net written NET:K takes track K there."""

    def __init__(self, name, strips, tracks, l=0.13):
        self.l = l
        rows = merge(strips)
        load()
        R = rules()
        self.pitch = snap(R.gate_pitch + l)
        edge = snap(R.rule("Cnt_a") / 2 + R.rule("Cnt_c"))
        # columns: the first at the PMOS keep-out; a break keeps Act.b, which is one gate pitch
        x = snap(R.edge_pactiv + edge)
        placed, tail = [], 0.0
        for row in rows:
            if isinstance(row, Space):
                x = snap(x + row.tracks * R.m2_pitch + row.um)
                tail = snap(tail + row.tracks * R.m2_pitch + row.um)
                continue
            tail = 0.0
            size, cols, gates = row
            pitch = snap(R.gate_pitch + (size[2] if len(size) > 2 else l))
            xs = [snap(x + k * pitch) for k in range(len(cols))]
            placed.append((size, cols, gates, xs))
            x = snap(xs[-1] + edge + R.rule("Act_b") + edge)
        right = snap(placed[-1][3][-1] + edge + R.edge_pactiv + tail)
        sites = -(-round(right * 1000) // round(R.site_w * 1000))
        self.c = c = CellBuilder(name, sites=sites)
        self.R = R = c.R
        c.template()
        self.y = {net: R.m1_track(k) for net, k in tracks.items()}
        self.col_x, self.gate_x = {}, {}    # net -> [(x, row geometry)], net -> [x]
        self.side_x = {"n": {}, "p": {}}    # side -> net -> [(x, row geometry)]
        self.split_x = []                   # split gates: (x, NMOS gate net, PMOS gate net)
        self.gate_geo = {}                  # gate x -> (row geometry, gate length)
        for size, cols, gates, xs in placed:
            wn, wp = size[:2]
            gl = size[2] if len(size) > 2 else l
            nets = [col if isinstance(col, tuple) else (col, col) for col in cols]
            nstrap = "".join("r" if n == "VSS" else "." for n, _ in nets)
            pstrap = "".join("r" if p in ("VSS", "VDD") else "." for _, p in nets)
            split = "".join("s" if isinstance(g, tuple) else "." for g in gates)
            extra = {"split": split} if "s" in split else {}
            geo = c.row(x0=xs[0], ng=len(gates), wn=wn, wp=wp, l=gl, nstrap=nstrap, pstrap=pstrap,
                        gates="." * len(gates), pcx="", **extra)
            self.check_channel(geo)
            for (n, p), cx in zip(nets, geo.cols):
                if n == p:
                    self.col_x.setdefault(n, []).append((cx, geo))
                self.side_x["n"].setdefault(n, []).append((cx, geo))
                self.side_x["p"].setdefault(p, []).append((cx, geo))
            for g, gx in zip(gates, geo.gates):
                if isinstance(g, tuple):
                    self.split_x.append((gx,) + g)
                else:
                    self.gate_x.setdefault(g, []).append(gx)
                self.gate_geo[gx] = (geo, gl)

    def track_y(self, spec):
        """The height of a gate net's track: NET from the tracks given, NET:K on track K."""
        net, _, k = spec.partition(":")
        return self.R.m1_track(int(k)) if k else self.y[net]

    def check_channel(self, geo):
        """The rows must leave the tracks of the gap clear by M1.b."""
        R = self.R
        lo, hi = min(self.y.values()), max(self.y.values())
        half = R.v1_side / 2
        if geo.n_act[3] > lo - half - R.rule("M1_b") + 1e-9:
            raise RuleError(f"NMOS top {geo.n_act[3]} leaves no room for the track at {lo}")
        if geo.p_act and geo.p_act[1] < hi + half + R.rule("M1_b") - 1e-9:
            raise RuleError(f"PMOS bottom {geo.p_act[1]} leaves no room for the track at {hi}")

    def gate_contacts(self, away=()):
        """A contact on every gate, on its net's track; a gate beside one of the columns `away`
        (an output crossing the gap on Metal1) moves its pad clear of it."""
        R, c = self.R, self.c
        cnt = R.rule("Cnt_a") / 2
        out_cols = [cx for n in away for cx, _ in self.col_x[n]]
        self.pads = {}
        wanted = [(gx, net, None) for net, xs in self.gate_x.items() for gx in xs]
        wanted += [(gx, spec, side) for gx, n, p in self.split_x
                   for spec, side in ((n, "n"), (p, "p"))]
        for gx, net, side in wanted:
            dx = 0.0
            for ox in out_cols:
                if abs(gx - ox) < self.pitch:
                    keep = cnt + R.rule("M1_b") + cnt + R.rule("M1_c1")
                    dx = snap((keep - abs(gx - ox)) * (1 if gx > ox else -1))
            geo, gl = self.gate_geo[gx]
            y = self.track_y(net)
            self.pads.setdefault(net, []).append(c.poly_contact(gx, y, dx, gl))
            x0, x1 = snap(gx - gl / 2), snap(gx + gl / 2)
            if side == "n" or (side is None and geo.p_act is None):
                # no PMOS gate joined above: the NMOS gate's poly runs on up to its pad
                c.box("GatPoly.drawing", x0, geo.n_act[3], x1, y)
            elif side == "p":
                c.box("GatPoly.drawing", x0, y, x1, geo.p_act[1])
        for gx, n, p in self.split_x:
            pad = R.rule("Cnt_a") / 2 + R.rule("Cnt_d")
            if self.track_y(p) - self.track_y(n) < 2 * pad + R.rule("Gat_b") - 1e-9:
                raise RuleError(f"split gate at {gx}: the PMOS pad ({p}) must lie above the NMOS "
                                f"pad ({n}) by two pads and Gat.b")
        return self.pads

    def wire(self, net, xs):
        """A Metal1 wire along a net's track over xs."""
        R = self.R
        half, cnt = R.rule("Cnt_a") / 2 + R.rule("M1_c1"), R.rule("Cnt_a") / 2
        y = self.y[net]
        self.c.metal1(min(xs) - half, y - cnt, max(xs) + half, y + cnt)

    def track_pins(self, nets, reach=1, away=(), within=None):
        """Each net's wire along its track as its pin, with Via1 landings on Metal2 tracks that
        the cell's own Metal2 leaves open to the top or the bottom edge; a wire may run on past
        its last pad by up to `reach` sites to reach one, and keeps M1.b from the columns of the
        outputs `away`, which cross the gap on Metal1. within: net -> (x0, x1), where its
        landings must lie, for a track that other nets share. Each pin takes one track in turn,
        the pin with the fewest first, then a second where one is left."""
        R, c, y = self.R, self.c, self.y
        cnt, land = R.rule("Cnt_a") / 2, R.v1_end / 2
        half = cnt + R.rule("M1_c1")
        span = {net: (min(self.pads[net]) - half, max(self.pads[net]) + half) for net in nets}
        out_cols = [cx for n in away for cx, _ in self.col_x[n]]
        free = {net: [k for k in range(c.sites)
                      if lo - reach * R.site_w <= R.m2_track(k) <= hi + reach * R.site_w
                      and open_track(R, c.m2_boxes, R.m2_track(k), y[net])
                      and between(R.m2_track(k), lo, hi, out_cols, land + cnt + R.rule("M1_b"))
                      and (within is None or net not in within
                           or within[net][0] <= R.m2_track(k) <= within[net][1])]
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

    def levels(self, geos, both=True):
        """Heights of Metal2 straps in the NMOS and the PMOS rows of geos: "rail" as near the
        row's rail as the Via1 landing's Metal1 may come, "gap" as near the gap's lowest or
        highest track, and on the column Metal1 of the narrowest row. both: the rows carry a
        strap at each level, which must keep Mn.b apart."""
        R = self.R
        end, m1b = R.v1_end / 2, R.rule("M1_b")
        n_top = min(g.n_act[3] for g in geos)
        p_bottom = max([g.p_act[1] for g in geos if g.p_act] or [0.0])
        n = {"rail": snap(R.rail_w / 2 + m1b + end),
             "gap": snap(min(min(self.y.values()) - R.v1_side / 2 - m1b - end, n_top))}
        p = {"rail": snap(R.height - R.rail_w / 2 - m1b - end),
             "gap": snap(max(max(self.y.values()) + R.v1_side / 2 + m1b + end, p_bottom))}
        apart = R.rule("Mn_a") + R.rule("Mn_b")
        if both and (n["gap"] - n["rail"] < apart - 1e-9 or p["rail"] - p["gap"] < apart - 1e-9):
            raise RuleError(f"{self.c.name}: no room for two Metal2 straps in a row: {n}, {p}")
        return n, p

    def strap(self, net, level, both=True):
        """Metal2 over each row that joins a net's columns, at a height of levels(); both=False
        where the rows carry no strap at the other level. A row left out of a strip has none."""
        R, c = self.R, self.c
        land = R.v1_end / 2
        geos = [g for _, g in self.col_x[net]]
        n, p = self.levels(geos, both)
        for y, act in ((n[level], lambda g: g.n_act), (p[level], lambda g: g.p_act)):
            xs = [(cx, act(g)) for cx, g in self.col_x[net] if act(g)]
            if not xs:
                continue
            for cx, a in xs:
                thin = narrow(R, a)
                c.via1(cx, y, m1="h" if thin else "v", m2="h", island=thin)
            c.metal2(min(x for x, _ in xs) - land, y - R.rule("Mn_a") / 2,
                     max(x for x, _ in xs) + land, y + R.rule("Mn_a") / 2)

    def cross(self, net, shift=0):
        """An output inside a strip: Metal2 from its NMOS to its PMOS column at the gap level,
        and a Via1 onto its track, `shift` gate pitches along (clear of a pad beside it).
        Returns the landing's x."""
        R, c = self.R, self.c
        (cx, geo), = self.col_x[net]
        w2 = R.rule("Mn_a") / 2
        (n, p), y = self.levels([geo]), self.y[net]
        c.via1(cx, n["gap"], m1="v", m2="h")
        c.via1(cx, p["gap"], m1="v", m2="h")
        c.metal2(cx - w2, n["gap"], cx + w2, p["gap"])
        x = snap(cx + shift * self.pitch)
        if x != cx:
            c.metal2(min(cx, x) - w2, y - w2, max(cx, x) + w2, y + w2)
        c.via1(x, y, m1="h", m2="h")
        return x

    def edge_pin(self, net, side):
        """An output's drain column from row to row, widened to the nearest Metal2 track on the
        side away from its inverter's gate (side -1: left, 1: right)."""
        R = self.R
        (cx, geo), = self.col_x[net]
        cnt, land = R.rule("Cnt_a") / 2, R.v1_side / 2
        tx = R.m2_track(track_at(R, cx) + (1 if side > 0 else 0))
        self.c.pin(net, min(cx - cnt, tx - land), geo.n_act[1], max(cx + cnt, tx + land),
                   geo.p_act[3])


class Router:
    """Wires of the gap on the strip cell s, by column index k (a break counts as a column)."""

    def __init__(self, s):
        self.s, self.c, self.R = s, s.c, s.R
        R = self.R
        self.cnt = R.rule("Cnt_a") / 2
        self.w2 = R.rule("Mn_a") / 2
        self.geo, self.nets = {}, {}
        for side in ("n", "p"):
            for net, where in s.side_x[side].items():
                for cx, g in where:
                    self.geo[cx] = g
                    self.nets.setdefault(cx, {})[side] = net
        self.cols = sorted(self.geo)

    def x(self, k):
        return self.cols[k]

    def t(self, track):
        return self.R.m1_track(track)

    def col(self, k, net=None, side=None):
        """Column k's x and row; net: the net it must carry (on side, or on both)."""
        x = self.x(k)
        have = self.nets[x]
        if net is not None and any(have[sd] != net for sd in ((side,) if side else ("n", "p"))):
            raise ValueError(f"column {k} carries {have}, not {net}")
        return x, self.geo[x]

    def ext(self, k, net, side, track):
        """A column's Metal1 drawn on to the nearest track of the gap on its side."""
        x, g = self.col(k, net, side)
        y = self.t(track)
        if side == "n":
            self.c.metal1(x - self.cnt, g.n_act[3] - 0.1, x + self.cnt, y + self.cnt)
        else:
            self.c.metal1(x - self.cnt, y - self.cnt, x + self.cnt, g.p_act[1] + 0.1)

    def narrow(self, k, side):
        g = self.col(k)[1]
        return narrow(self.R, g.n_act if side == "n" else g.p_act)

    def levels(self, k):
        n, p = self.s.levels([self.col(k)[1]], both=False)
        return n, p

    def join(self, k, net, track=None, rails=False):
        """Metal2 from the NMOS to the PMOS column across the gap; a Via1 onto a track. rails: the
        Metal2 runs on to the rail-level lines on both sides, which end on it."""
        x, _ = self.col(k, net)
        n, p = self.levels(k)
        self.c.via1(x, n["gap"], m1="v", m2="v", island=self.narrow(k, "n"))
        self.c.via1(x, p["gap"], m1="v", m2="v", island=self.narrow(k, "p"))
        lo, hi = (n["rail"] - self.w2, p["rail"] + self.w2) if rails else (n["gap"], p["gap"])
        self.c.metal2(x - self.w2, lo, x + self.w2, hi)
        if track is not None:
            self.c.via1(x, self.t(track), m1="h", m2="v")

    def stub(self, k, net, side, track):
        """Metal2 from one side's column into the gap, with a Via1 onto a track."""
        x, _ = self.col(k, net, side)
        n, p = self.levels(k)
        y0 = n["gap"] if side == "n" else p["gap"]
        y1 = self.t(track)
        self.c.via1(x, y0, m1="v", m2="v", island=self.narrow(k, side))
        self.c.metal2(x - self.w2, min(y0, y1), x + self.w2, max(y0, y1))
        self.c.via1(x, y1, m1="h", m2="v")

    def wire(self, track, x0, x1):
        half = self.cnt + self.R.rule("M1_c1")
        y = self.t(track)
        self.c.metal1(min(x0, x1) - half, y - self.cnt, max(x0, x1) + half, y + self.cnt)

    def low_pin(self, net, k, side):
        """An output's NMOS drain, drawn up to below track 4 and out to the nearest Metal2 track
        on the cell's edge side (side -1: left, 1: right), is its pin; its PMOS drain comes down
        on Metal2 to a Via1 on the pin. The pin leaves the gap's tracks free, so the pads beside
        it keep their gates' x."""
        c, R = self.c, self.R
        cx, geo = self.col(k, net)
        top = self.t(4) - self.cnt - R.rule("M1_b")
        via = top - R.v1_end / 2
        land = R.v1_side / 2
        tx = R.m2_track(track_at(R, cx) + (1 if side > 0 else 0))
        x0, x1 = min(cx - land, tx - land), max(cx + land, tx + land)
        self.clear_of_columns(net, k, x0, x1)
        c.pin(net, x0, geo.n_act[1], x1, top)
        c.via1(cx, via, m1="v", m2="v")
        _, p = self.levels(k)
        c.via1(cx, p["gap"], m1="v", m2="v", island=self.narrow(k, "p"))
        c.metal2(cx - self.w2, via, cx + self.w2, p["gap"])

    def clear_of_columns(self, net, k, x0, x1):
        """A Metal1 shape of net from column k over x0 .. x1 in the NMOS row must keep M1.b from
        the Metal1 of every NMOS column of another net (every NMOS row starts at one height)."""
        keep = self.R.rule("M1_b")
        for j, x in enumerate(self.cols):
            other = self.nets[x].get("n")
            if other in (None, net):
                continue
            gap = round(max(x - self.cnt - x1, x0 - x - self.cnt), 6)
            if gap < keep - 1e-9:
                raise RuleError(f"{self.c.name}: pin {net} of column {k} over x {x0:.3f} .. "
                                f"{x1:.3f} um comes {gap:.3f} um from column {j} ({other}) at x "
                                f"{x:.3f} um, less than M1.b ({keep} um)")

    def rail_line(self, net, side, ks, bare=()):
        """Metal2 at the rail level over one side's columns ks, with a Via1 on each but those in
        bare (a join's Metal2 that runs on to the line)."""
        land = self.R.v1_end / 2
        i = 0 if side == "n" else 1
        xs = [self.col(k, net, side)[0] for k in ks]
        y = self.levels(ks[0])[i]["rail"]
        for k, x in zip(ks, xs):
            if self.levels(k)[i]["rail"] != y:
                raise ValueError(f"rail level differs at k={k}")
            if k not in bare and self.narrow(k, side):
                # on a narrow row the landing lies along the row, clear of the rail, and the
                # column's Metal1 runs on into the gap for the least Metal1 area
                g = self.col(k)[1]
                end = g.n_act[3] + 0.2 if side == "n" else g.p_act[1] - 0.2
                self.c.metal1(x - self.cnt, min(y, end), x + self.cnt, max(y, end))
                self.c.via1(x, y, m1="h", m2="h")
            elif k not in bare:
                self.c.via1(x, y, m1="v", m2="h")
        self.c.metal2(min(xs) - land, y - self.w2, max(xs) + land, y + self.w2)


def aligned(strips, net, tracks):
    """strips with the Space before net's strip lengthened so that net's column lies on a Metal2
    track (a router's Via1 then lands on the column itself)."""
    where = next(i for i, st in enumerate(strips) if not isinstance(st, Space) and net in st[2])
    if not isinstance(strips[where - 1], Space):
        raise ValueError(f"no Space before the strip of {net}")
    probe = StripCell("probe", strips, tracks)
    R, ((x, _),) = probe.R, probe.col_x[net]
    um = snap((R.m2_offset - x) % R.m2_pitch)
    out = list(strips)
    out[where - 1] = Space(strips[where - 1].tracks, um=snap(strips[where - 1].um + um))
    return out


def track_at(R, x):
    """The Metal2 track at x, or the nearest one left of it; a column that lies on a track in
    snapped um counts as on it, whatever the float division gives."""
    return math.floor(round((x - R.m2_offset) / R.m2_pitch, 6))


def narrow(R, act):
    """A device of this Activ has a column Metal1 too short for the kit's least Metal1 area, so
    a Via1 landing on it must make up the area."""
    return (act[3] - act[1]) * R.rule("Cnt_a") < R.rule("M1_d")


def between(x, lo, hi, cols, keep):
    """A landing at x, on a wire over lo .. hi stretched to reach it, crosses none of cols and
    keeps `keep` from each."""
    a, b = min(lo, x), max(hi, x)
    return all(c <= a - keep + 1e-9 or c >= b + keep - 1e-9 for c in cols)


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
