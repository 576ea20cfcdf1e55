#!/usr/bin/env python3
"""KUBAF template check: does each cell's GDS keep the row template of the rule file?

    template_check.py [--rules PATH] GDS [GDS ...]

Each GDS must hold one top cell. Every number comes from the rule file (tech/template.toml, or the
file --rules names) or from the kit's DRC rule table, through kubaf.rules.Rules; lengths are
compared in database units (integers), after converting each rule value with the layout's dbu.
A rule value that is not on the layout's grid is an error, never rounded away.

Rules, one report line each (several for the rails and the pins), with the value measured:
  outline    exactly one prBoundary.boundary box, at the origin; height = site.height; width a
             whole number of site.width.
  rail VDD   (on the rails.vdd side; VSS on rails.vss) on rails.layer: the box
             [0, W] x [yc - w/2, yc + w/2] (w = rails.width, yc = H or 0) lies inside the merged
             Metal1; no Metal1 lies past the rail's outer edge; somewhere along the rail the Metal1
             ends exactly at the rail's inner edge (the rail is w wide, straps may go inward
             elsewhere); a text of the net on the rail, on a pin shape that is all Metal1; a text
             of the net off its rail is a miss.
  NWell      every merged NWell polygon's lowest edge at wells.edge_y; NWell covers
             [0, W] x [edge_y, H].
  pSD        every merged pSD polygon lies within the cell's x range [0, W]; one whose top lies
             above edge_y has its lowest edge at edge_y; pSD
             wholly below edge_y only in taps.cell, inside the VSS rail's band [-w/2, w/2] in y.
  pin NAME   per Metal1 text that names no supply: the merged Metal1 polygon under the text, with a
             Metal1.pin shape under the text, holds at least one Metal1 track x Metal2 track
             crossing (y = metal1 track k = 1 .. count - 2, x = Metal2 track inside (0, W)) where a
             Via1 landing (v1_side by v1_end, either orientation, centred on the crossing) lies
             inside that polygon and keeps at least the kit's M1.b (Euclidean, as the kit's M1.b
             check measures it) from every other Metal1 polygon. The line gives the crossings found.
  probe NAME with --schematics DIR: a Metal1 text that names an inner net of the cell's CDL
             (DIR/CELL/CELL.cdl: a device terminal that is no port) is a probe for a bench, not a
             pin: it must stand on Metal1 and on no Metal1.pin shape.

The last line is `template check: N cells, M misses` (a GDS that is missing, unreadable or holds
other than one top cell counts as one miss). Exit 0 only when every rule of every cell holds; 1 on
any miss, and on a rule file or kit that cannot be read (nothing is printed as a pass then).
"""
import argparse
import os
import sys
from fractions import Fraction

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "pcells"))
from kubaf.rules import TEMPLATE, RuleError, Rules  # noqa: E402
from kubaf.gds import GdsError, read_top  # noqa: E402

SIDES = ("top", "bottom")


class CheckError(Exception):
    """A GDS, or a rule value against a GDS, that the check cannot work with."""


class Result:
    def __init__(self, rule, ok, text):
        self.rule, self.ok, self.text = rule, ok, text

    def line(self, cell):
        return f"{cell}  {self.rule}: {'pass' if self.ok else 'FAIL'}: {self.text}"


def supplies(R):
    """The rail nets by side from the rule file: {'top': 'VDD', 'bottom': 'VSS'}."""
    rails = R.t["rails"]
    nets = {}
    for net in ("vdd", "vss"):
        side = rails.get(net)
        if side not in SIDES:
            raise RuleError(f"rails.{net} must be one of {', '.join(SIDES)}, is {side!r}")
        if side in nets:
            raise RuleError(f"rails.vdd and rails.vss are both on the {side}")
        nets[side] = net.upper()
    return nets


class CellCheck:
    """The rules for one top cell of a layout."""

    def __init__(self, R, ly, top, probes=()):
        import klayout.db as db
        self.probes = set(probes)
        self.db, self.R, self.ly, self.top = db, R, ly, top
        self.cell = top.name
        self.dbu = ly.dbu
        self.H = self.u(R.height, "site.height")
        self.site = self.u(R.site_w, "site.width")
        if self.site <= 0 or self.H <= 0:
            raise CheckError(f"site {R.site_w} x {R.height} um is empty")
        self.half = self.u(R.rail_w / 2, "rails.width / 2")
        self.edge = self.u(R.well_y, "wells.edge_y")
        self.m1b = self.u(R.rule("M1_b"), "the kit's M1.b")
        self.land = (self.u(R.v1_side / 2, "Via1 landing side / 2"),
                     self.u(R.v1_end / 2, "Via1 landing end / 2"))
        self.nets = supplies(R)
        rail = R.t["rails"]["layer"]
        self.rail_m1 = self.region(f"{rail}.drawing").merged()
        self.rail_pins = self.region(f"{rail}.pin")
        self.rail_texts = self.texts(f"{rail}.text")
        self.m1 = self.region("Metal1.drawing").merged()
        self.m1_pins = self.region("Metal1.pin")
        self.m1_texts = self.texts("Metal1.text")

    # -- units and layers -------------------------------------------------------------------
    def u(self, v, what):
        """A rule length in um -> database units; a value off the layout's grid is an error."""
        n = v / self.dbu
        if abs(n - round(n)) > 1e-6:
            raise CheckError(f"{what} = {v} um is not on the layout's grid of {self.dbu} um")
        return int(round(n))

    def um(self, v):
        s = f"{v * self.dbu:.6f}".rstrip("0").rstrip(".")
        return "0" if s in ("-0", "") else s

    def pt(self, p):
        return f"({self.um(p.x)}, {self.um(p.y)})"

    def bx(self, b):
        return f"[{self.um(b.left)}, {self.um(b.right)}] x [{self.um(b.bottom)}, {self.um(b.top)}]"

    def li(self, name):
        l, d = self.R.layer(name)
        return self.ly.find_layer(l, d)

    def region(self, name):
        db = self.db
        li = self.li(name)
        return db.Region() if li is None else db.Region(self.top.begin_shapes_rec(li)).flatten()

    def texts(self, name):
        """(string, Point) of every text on a layer, anywhere in the hierarchy, in the top cell's
        coordinates."""
        li = self.li(name)
        out = []
        if li is None:
            return out
        it = self.top.begin_shapes_rec(li)
        while not it.at_end():
            s = it.shape()
            if s.is_text():
                t = s.text.transformed(it.trans())
                out.append((t.string, t.trans.disp.to_p()))
            it.next()
        return out

    @staticmethod
    def polygon_at(region, p):
        """The polygons of a region that hold point p (edges included)."""
        return [poly for poly in region.each() if poly.inside(p)]

    # -- the rules --------------------------------------------------------------------------
    def run(self):
        res = [self.outline()]
        if self.W is None:
            why = "not checked: the cell has no single outline box to take its width from"
            names = [f"rail {self.nets['top']}", f"rail {self.nets['bottom']}", "NWell", "pSD"]
            return res + [Result(n, False, why) for n in names]
        res += [self.rail("top"), self.rail("bottom"), self.nwell(), self.psd()]
        res += self.pins()
        return res

    def outline(self):
        db = self.db
        self.W = None
        li = self.li("prBoundary.boundary")
        shapes = []
        if li is not None:
            it = self.top.begin_shapes_rec(li)
            while not it.at_end():
                s = it.shape()
                if not s.is_text():
                    shapes.append(s.polygon.transformed(it.trans()))
                it.next()
        if len(shapes) != 1:
            return Result("outline", False,
                          f"{len(shapes)} prBoundary.boundary shapes, needs exactly 1")
        poly = shapes[0]
        if not poly.is_box():
            return Result("outline", False, f"the prBoundary.boundary shape is no box: {poly}")
        b = poly.bbox()
        self.W = b.width()
        misses = []
        if (b.left, b.bottom) != (0, 0):
            misses.append(f"lower left at {self.pt(b.p1)}, not at the origin")
        if b.height() != self.H:
            misses.append(f"height {self.um(b.height())}, not site.height {self.um(self.H)}")
        if self.W <= 0 or self.W % self.site:
            misses.append(f"width {self.um(self.W)} is not a whole number of site.width "
                          f"{self.um(self.site)}")
        text = f"one box {self.bx(b)}, {self.um(self.W)} x {self.um(b.height())} um"
        if not misses:
            n = self.W // self.site
            text += (f" = {n} site{'s' if n != 1 else ''} of "
                     f"{self.um(self.site)} x {self.um(self.H)}")
        return Result("outline", not misses, "; ".join([text] + misses))

    def rail(self, side):
        db = self.db
        net, m1, W, half = self.nets[side], self.rail_m1, self.W, self.half
        yc = self.H if side == "top" else 0
        band = db.Box(0, yc - half, W, yc + half)
        misses, says = [], []
        gap = db.Region(band) - m1
        if gap.is_empty():
            says.append(f"Metal1 covers {self.bx(band)}")
        else:
            misses.append(f"{self.bx(band)} is not all Metal1: {gap.count()} part(s) uncovered, "
                          f"within {self.bx(gap.bbox())}")
        bb = m1.bbox()
        if m1.is_empty():
            misses.append("no Metal1")
        elif side == "top":
            (misses if bb.top > yc + half else says).append(
                f"Metal1 top at {self.um(bb.top)} (at most {self.um(yc + half)})")
        else:
            (misses if bb.bottom < yc - half else says).append(
                f"Metal1 bottom at {self.um(bb.bottom)} (at least {self.um(yc - half)})")
        # Where the Metal1 ends at the rail's inner edge: the 1 dbu strip inside it, without Metal1.
        inner = yc - half if side == "top" else yc + half
        strip = db.Box(0, inner - 1, W, inner) if side == "top" else db.Box(0, inner, W, inner + 1)
        ends = (db.Region(strip) - m1).merged()
        length = sum(p.bbox().width() for p in ends.each())
        if gap.is_empty() and length > 0:
            says.append(f"{self.um(2 * half)} wide: ends at y = {self.um(inner)} along "
                        f"{self.um(length)} of {self.um(W)} um")
        elif gap.is_empty():
            misses.append(f"wider than {self.um(2 * half)}: the Metal1 goes on past y = "
                          f"{self.um(inner)} along the whole rail")
        # Its text, on a pin shape on the rail.
        mine = [p for s, p in self.rail_texts if s == net]
        on = [p for p in mine if band.contains(p)]
        for p in mine:
            if not band.contains(p):
                misses.append(f"text {net} at {self.pt(p)} is off the {net} rail")
        good = []
        for p in on:
            pins = self.polygon_at(self.rail_pins, p)
            if not pins:
                misses.append(f"text {net} at {self.pt(p)} is on no Metal1 pin shape")
            elif not (db.Region(pins) - m1).is_empty():
                misses.append(f"the pin shape under text {net} at {self.pt(p)} is not all Metal1")
            else:
                good.append(p)
        if good:
            says.append(f"text {net} at {self.pt(good[0])} on a pin shape")
        elif not on:
            misses.append(f"no text {net} on the rail")
        return Result(f"rail {net}", not misses, "; ".join(misses + says))

    def nwell(self):
        db = self.db
        nw = self.region("NWell.drawing").merged()
        polys = list(nw.each())
        misses = [f"NWell {self.bx(p.bbox())}: lowest edge at {self.um(p.bbox().bottom)}, not at "
                  f"wells.edge_y {self.um(self.edge)}"
                  for p in polys if p.bbox().bottom != self.edge]
        want = db.Box(0, self.edge, self.W, self.H)
        gap = db.Region(want) - nw
        if not gap.is_empty():
            misses.append(f"NWell does not cover {self.bx(want)} (uncovered {self.bx(gap.bbox())})")
        says = [f"{len(polys)} polygon(s), lowest edge(s) at "
                f"{', '.join(sorted({self.um(p.bbox().bottom) for p in polys})) or '-'} "
                f"(wells.edge_y {self.um(self.edge)})"]
        if gap.is_empty():
            says.append(f"covers {self.bx(want)}")
        return Result("NWell", not misses, "; ".join(misses + says))

    def psd(self):
        is_tap = self.cell == self.R.tap_cell
        polys = list(self.region("pSD.drawing").merged().each())
        misses, says = [], []
        for p in polys:
            b = p.bbox()
            if b.left < 0 or b.right > self.W:
                misses.append(f"pSD {self.bx(b)} passes the cell's side edges [0, {self.um(self.W)}]")
            if b.top > self.edge:
                if b.bottom == self.edge:
                    says.append(f"{self.bx(b)} from the wells' edge")
                else:
                    misses.append(f"pSD {self.bx(b)}: lowest edge at {self.um(b.bottom)}, not at "
                                  f"wells.edge_y {self.um(self.edge)}")
            elif not is_tap:
                misses.append(f"pSD {self.bx(b)} below the wells' edge in a cell other than "
                              f"the tap cell {self.R.tap_cell}")
            elif b.bottom < -self.half or b.top > self.half:
                misses.append(f"pSD {self.bx(b)} below the wells' edge and outside the VSS rail's "
                              f"band [{self.um(-self.half)}, {self.um(self.half)}]")
            else:
                says.append(f"{self.bx(b)} in the VSS rail's band (tap cell)")
        if not polys:
            says.append("no pSD")
        return Result("pSD", not misses, "; ".join(misses + says))

    def pins(self):
        supplies_ = set(self.nets.values())
        out = []
        for name, p in self.m1_texts:
            if name in supplies_:
                continue
            out.append(self.probe(name, p) if name in self.probes else self.pin(name, p))
        return out

    def probe(self, name, p):
        rule = f"probe {name}"
        if not self.polygon_at(self.m1, p):
            return Result(rule, False, f"text {name} at {self.pt(p)} is on no Metal1")
        if self.polygon_at(self.m1_pins, p):
            return Result(rule, False, f"text {name} at {self.pt(p)} names an inner net of the "
                          f"CDL and stands on a Metal1 pin shape")
        return Result(rule, True, f"text {name} at {self.pt(p)}: an inner net of the CDL, on "
                      f"Metal1 and on no pin shape")

    def tracks(self):
        R = self.R
        ys = [self.u(R.m1_track(k), f"Metal1 track {k}") for k in range(1, R.m1_count - 1)]
        xs, j = [], 0
        while True:
            x = self.u(R.m2_track(j), f"Metal2 track {j}")
            if x >= self.W:
                break
            if x > 0:
                xs.append(x)
            j += 1
        return xs, ys

    def pin(self, name, p):
        db = self.db
        rule = f"pin {name}"
        under = self.polygon_at(self.m1, p)
        if not under:
            return Result(rule, False, f"text {name} at {self.pt(p)} is on no Metal1")
        own = under[0]
        if not self.polygon_at(self.m1_pins, p):
            return Result(rule, False, f"text {name} at {self.pt(p)} is on no Metal1 pin shape")
        own_r = db.Region(own)
        others = [q for q in self.m1.each() if q != own]
        xs, ys = self.tracks()
        found, inside, spaced_out = [], 0, 0
        for y in ys:
            for x in xs:
                fits = False
                for hx, hy in (self.land, self.land[::-1]):
                    box = db.Box(x - hx, y - hy, x + hx, y + hy)
                    if not (db.Region(box) - own_r).is_empty():
                        continue
                    inside += 1
                    if self.clear(box, others):
                        fits = True
                        break
                    spaced_out += 1
                if fits:
                    found.append(db.Point(x, y))
        text = (f"{len(found)} crossing(s) with a Via1 landing "
                f"{self.um(2 * self.land[0])} x {self.um(2 * self.land[1])}")
        if found:
            text += ": " + " ".join(self.pt(q) for q in found)
        else:
            text += (f" (landings inside the Metal1 under the text: {inside}, of those closer than "
                     f"M1.b {self.um(self.m1b)} to other Metal1: {spaced_out}); Metal1 under the "
                     f"text {self.bx(own.bbox())}")
        return Result(rule, bool(found), text)

    # -- distance ---------------------------------------------------------------------------
    def clear(self, box, others):
        """True when box keeps at least M1.b (Euclidean) from every polygon of others."""
        d = self.m1b
        reach = box.enlarged(d, d)
        for q in others:
            if not q.bbox().touches(reach):
                continue      # farther than d along x or along y
            if dist2(self.db, box, q) < d * d:
                return False
        return True


def _point_box2(x, y, b):
    dx = max(b.left - x, 0, x - b.right)
    dy = max(b.bottom - y, 0, y - b.top)
    return dx * dx + dy * dy


def _point_segment2(px, py, ax, ay, bx, by):
    vx, vy = bx - ax, by - ay
    ll = vx * vx + vy * vy
    if ll == 0:
        return (px - ax) ** 2 + (py - ay) ** 2
    t = Fraction((px - ax) * vx + (py - ay) * vy, ll)
    t = min(max(t, Fraction(0)), Fraction(1))
    qx, qy = ax + t * vx - px, ay + t * vy - py
    return qx * qx + qy * qy


def dist2(db, box, poly):
    """Squared Euclidean distance (exact, in dbu^2) between a box and a polygon; 0 if they meet."""
    if not (db.Region(box) & db.Region(poly)).is_empty():
        return 0
    corners = [(box.left, box.bottom), (box.left, box.top), (box.right, box.bottom),
               (box.right, box.top)]
    best = None
    for e in poly.each_edge():
        cands = [_point_box2(e.p1.x, e.p1.y, box)]
        cands += [_point_segment2(cx, cy, e.p1.x, e.p1.y, e.p2.x, e.p2.y) for cx, cy in corners]
        m = min(cands)
        best = m if best is None else min(best, m)
    return best


def inner_nets(schematics, cell):
    """The inner nets of schematics/CELL/CELL.cdl; CheckError when it cannot be read."""
    sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
    from lef_writer import LefError, read_cdl
    try:
        return read_cdl(os.path.join(schematics, cell, f"{cell}.cdl"), cell)[3]
    except LefError as e:
        raise CheckError(str(e)) from e


def check_gds(R, path, schematics=None):
    """(cell name, [Result]) for one GDS; CheckError when it is missing, unreadable or not one
    top cell, or when schematics is given and the cell's CDL cannot be read."""
    try:
        ly, top = read_top(path)
    except GdsError as e:
        raise CheckError(str(e)) from e
    probes = inner_nets(schematics, top.name) if schematics else ()
    return top.name, CellCheck(R, ly, top, probes).run()


def main(argv=None):
    ap = argparse.ArgumentParser(prog="template_check.py",
                                 description="KUBAF template check of cell GDS files.")
    ap.add_argument("--rules", default=TEMPLATE, help="the rule file (default tech/template.toml)")
    ap.add_argument("--schematics", help="folder of CELL/CELL.cdl: texts of a CDL's inner nets "
                    "are probes, not pins")
    ap.add_argument("gds", nargs="+", help="cell GDS files, one top cell each")
    a = ap.parse_args(argv)
    try:
        R = Rules(a.rules)
        supplies(R)
        R.rule("M1_b")
        for name in ("prBoundary.boundary", "NWell.drawing", "pSD.drawing", "Metal1.drawing",
                     "Metal1.pin", "Metal1.text"):
            R.layer(name)
        for purpose in ("drawing", "pin", "text"):
            R.layer(f"{R.t['rails']['layer']}.{purpose}")
    except RuleError as e:
        print(f"template_check: error: {e}", file=sys.stderr)
        return 1
    misses = 0
    for path in a.gds:
        name = os.path.splitext(os.path.basename(path))[0]
        try:
            cell, results = check_gds(R, path, a.schematics)
        except (CheckError, RuleError) as e:
            print(f"{name}  read: FAIL: {e}")
            print(f"template_check: error: {e}", file=sys.stderr)
            misses += 1
            continue
        print(f"{cell}  ({path})")
        for r in results:
            print(r.line(cell))
            misses += not r.ok
    print(f"template check: {len(a.gds)} cells, {misses} misses")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
