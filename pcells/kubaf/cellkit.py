"""What a cell script uses: a top cell built from KUBAF PCells, wires and pins, written as one flat
GDS cell.

Finishing a cell flattens the PCells into the top cell and removes what the kit's device PCells add
for their own use and a row cell must not carry: their pin shapes (datatype 'pin') and texts, whose
nets are the cell's and are labelled here, and the ntap1's nBuLay, which breaks NBL.b between two
abutted taps. Then every port gets a pin shape and a text on its metal in the top cell: Metal1, or
the bias layer for a BiasTrack's net.
"""
import math
import os

import pya

from .geom import bands, ring_geometry, row_geometry, shifted, track_geometry
from .library import ERRORS, LIBRARY, load, rules
from .rules import RuleError, snap

KIT_PIN_PURPOSE = ".pin"


class CellBuilder:
    def __init__(self, name, sites):
        load()
        self.R = rules()
        self.name, self.sites = name, sites
        self.ly = pya.Layout()
        self.ly.dbu = 0.001
        self.ly.technology_name = "sg13g2"
        self.top = self.ly.create_cell(name)
        self.width = self.R.width(sites)
        self.pins = []          # (net, box) in the order given
        self.upper_pins = []    # (net, box, metal): pins on a metal above Metal1
        self.labels = []        # (net, x, y): Metal1 texts of inner nets, for benches to probe
        self.m2_boxes = []      # Metal2 drawn here, for the pins' access

    # -- geometry ---------------------------------------------------------------------------
    def layer(self, name):
        l, d = self.R.layer(name)
        return self.ly.layer(l, d)

    def box(self, layer_name, x0, y0, x1, y1):
        self.top.shapes(self.layer(layer_name)).insert(pya.DBox(x0, y0, x1, y1))

    def pcell(self, name, at=(0.0, 0.0), **params):
        before = len(ERRORS)
        c = self.ly.create_cell(name, LIBRARY, params)
        if len(ERRORS) > before:
            raise RuleError(f"{self.name}: {LIBRARY} PCell {name} failed: {'; '.join(ERRORS[before:])}")
        if c is None:
            raise RuleError(f"{LIBRARY} PCell {name} could not be made with {params}")
        dbu = self.ly.dbu
        t = pya.Trans(pya.Point(round(at[0] / dbu), round(at[1] / dbu)))
        self.top.insert(pya.CellInstArray(c.cell_index(), t))
        return c

    def template(self, taps=False):
        return self.pcell("Template", sites=self.sites, taps=taps)

    def row(self, **params):
        """Place a DeviceRow; returns its coordinates (geom.RowGeometry)."""
        full = dict(x0=0.6, ng=1, wn=0.74, wp=1.12, l=0.13, gates="", pcx="")
        full.update(params)
        self.pcell("DeviceRow", **full)
        return row_geometry(self.R, full["x0"], full["ng"], full["wn"], full["wp"], full["l"],
                            full["gates"], full["pcx"])

    def guard_ring(self, x, y, w, h, **params):
        """Place a GuardRing round an inner area of w x h, its extent from (x, y), and pin its
        rings' bottom bands (VSS on the ptap1 ring, VDD on the ntap1 ring); returns its coordinates
        (geom.RingGeometry) in the cell."""
        full = dict(w=w, h=h, ptap=True, ntap=True, ptap_width=self.R.ring_ptap,
                    ntap_width=self.R.ring_ntap)
        full.update(params, labels=False)
        self.pcell("GuardRing", at=(x, y), **full)
        geo = ring_geometry(self.R, full["w"], full["h"], full["ptap"], full["ntap"],
                            full["ptap_width"], full["ntap_width"])
        geo.inner, geo.outer = shifted(geo.inner, x, y), shifted(geo.outer, x, y)
        for ring in geo.rings:
            for name in ("activ", "hole", "implant_box", "implant_hole"):
                setattr(ring, name, shifted(getattr(ring, name), x, y))
            ring.contacts = [shifted(b, x, y) for b in ring.contacts]
            self.pin(ring.net, *bands(ring.activ, ring.hole)[0], draw=False)
        return geo

    def block_frame(self, rows):
        """A block's outline, `rows` rows high and the cell's width, with a double GuardRing
        from its edges; returns the height, the ring's coordinates and its rings by net."""
        height = snap(rows * self.R.height)
        self.box("prBoundary.boundary", 0, 0, self.width, height)
        margin = ring_geometry(self.R, self.width, height).inner[0]
        ring = self.guard_ring(0, 0, snap(self.width - 2 * margin), snap(height - 2 * margin))
        if abs(ring.outer[2] - self.width) > 1e-9 or abs(ring.outer[3] - height) > 1e-9:
            raise RuleError(f"{self.name}: the ring's extent {ring.outer} is not the block's "
                            f"outline")
        return height, ring, {r.net: r for r in ring.rings}

    def bias_track(self, x0, length, **params):
        """Place a BiasTrack from x0, length long (in the cell's coordinates), and pin it on its
        own layer; returns its coordinates (geom.TrackGeometry)."""
        full = dict(x0=x0, length=length, width=self.R.rule("Mn_a"), net="IB", vias="")
        full.update(params, labels=False)
        self.pcell("BiasTrack", **full)
        geo = track_geometry(self.R, full["x0"], full["length"], full["width"], full["vias"])
        self.pin(full["net"], *geo.track, draw=False, layer=geo.layer)
        return geo

    def kit_device(self, name, at, **params):
        """A kit device PCell (SG13_dev), its own origin placed at `at`: (x, y) or a pya.DTrans."""
        cell = self.ly.create_cell(name, self.R.lib, {k: str(v) for k, v in params.items()})
        if cell is None:
            raise RuleError(f"{self.name}: the kit's PCell {name} could not be made with {params}")
        self.top.insert(pya.DCellInstArray(cell.cell_index(), _dtrans(at)))
        return cell

    def kit_shapes(self, cell, layer, at=(0.0, 0.0)):
        """The merged boxes of one layer of a kit cell placed at `at`, in this cell's coordinates,
        sorted."""
        dbu = self.ly.dbu
        region = pya.Region(cell.begin_shapes_rec(self.layer(layer))).merged()
        boxes = (p.bbox() for p in region.transformed(_dtrans(at).to_itype(dbu)).each())
        return sorted((snap(b.left * dbu), snap(b.bottom * dbu), snap(b.right * dbu),
                       snap(b.top * dbu)) for b in boxes)

    def gate_strip(self, dev, at, y0, per_finger=True):
        """A poly bar over a kit MOS's fingers' top ends, its Metal1 one M1.b above y0 (the
        columns' ends), with contacts over each finger (per_finger) or along the whole bar (for
        fingers too short to hold one); returns the Metal1 strip's box."""
        R = self.R
        cnt, enc, end = R.rule("Cnt_a") / 2, R.rule("Cnt_d"), R.rule("M1_c1")
        fingers = self.kit_shapes(dev, "GatPoly.drawing", at)
        activ = self.kit_shapes(dev, "Activ.drawing", at)[0]
        x0, x1 = min(f[0] for f in fingers), max(f[2] for f in fingers)
        yc = snap(y0 + R.rule("M1_b") + end + cnt)
        if (yc - cnt - enc < activ[3] + R.rule("Gat_d") - 1e-9
                or yc - cnt < activ[3] + R.rule("Cnt_e") - 1e-9):
            raise RuleError(f"{self.name}: the gate contacts at {yc} come too near the Activ at "
                            f"{activ[3]}")
        if yc - cnt - enc > max(f[3] for f in fingers) + 1e-9:
            raise RuleError(f"{self.name}: the poly bar at {yc} does not reach the fingers' ends")
        self.box("GatPoly.drawing", x0, snap(yc - cnt - enc), x1, snap(yc + cnt + enc))
        step = R.rule("Cnt_a") + R.rule("Cnt_b")
        for f0, f1 in ([(f[0], f[2]) for f in fingers] if per_finger else [(x0, x1)]):
            n = int((f1 - f0 - 2 * enc - 2 * cnt) // step) + 1
            if n < 1:
                raise RuleError(f"{self.name}: the poly from {f0} to {f1} holds no contact")
            span = (n - 1) * step
            for k in range(n):
                x = snap((f0 + f1) / 2 - span / 2 + k * step)
                self.box("Cont.drawing", x - cnt, yc - cnt, x + cnt, yc + cnt)
        strip = (snap(x0), snap(yc - cnt - end), snap(x1), snap(yc + cnt + end))
        self.metal1(*strip)
        return strip

    def via2(self, x, y):
        """A Via2 with its Metal2 landing (endcaps along y); the Metal3 above is the caller's."""
        R = self.R
        a = R.rule("Vn_a") / 2
        self.box("Via2.drawing", snap(x - a), snap(y - a), snap(x + a), snap(y + a))
        self.metal2(x - a - R.rule("Vn_c"), y - a - R.rule("Vn_c1"), x + a + R.rule("Vn_c"),
                    y + a + R.rule("Vn_c1"))

    def right_x0(self, ng, l):
        """x0 of a DeviceRow of ng gates whose last diffusion column lies as far right as the PMOS
        keep-out allows (its PCell's pSD inside the cell)."""
        edge = self.R.rule("Cnt_a") / 2 + self.R.rule("Cnt_c")
        return snap(self.width - self.R.edge_pactiv - edge - ng * snap(self.R.gate_pitch + l))

    def metal1(self, x0, y0, x1, y1):
        self.box("Metal1.drawing", snap(x0), snap(y0), snap(x1), snap(y1))

    def metal2(self, x0, y0, x1, y1):
        b = (snap(x0), snap(y0), snap(x1), snap(y1))
        self.m2_boxes.append(b)
        self.box("Metal2.drawing", *b)

    def via1(self, x, y, m1="h", m2="v", island=False):
        """A Via1 at (x, y) with its Metal1 and Metal2 landings; "h" or "v" gives the axis of each
        landing's endcaps. island: the Metal1 landing may stand nearly alone (a narrow device's
        column), so it is drawn long enough for the kit's least Metal1 area."""
        R, a = self.R, self.R.rule("V1_a") / 2
        self.box("Via1.drawing", snap(x - a), snap(y - a), snap(x + a), snap(y + a))
        side, end = R.v1_side / 2, R.v1_end / 2
        if island:
            end = max(end, math.ceil(R.rule("M1_d") / R.v1_side / 2 / R.grid) * R.grid)
        hx, hy = (end, side) if m1 == "h" else (side, end)
        self.metal1(x - hx, y - hy, x + hx, y + hy)
        w2, e2 = R.rule("Mn_a") / 2, a + R.rule("V1_c1")
        hx, hy = (e2, w2) if m2 == "h" else (w2, e2)
        self.metal2(x - hx, y - hy, x + hx, y + hy)

    def poly_contact(self, x_gate, y, dx=0.0, l=0.13):
        """A contact on a gate's poly at height y, its pad shifted by dx along the row; its Metal1
        has the kit's endcaps along the row."""
        R = self.R
        cnt, pad = R.rule("Cnt_a") / 2, R.rule("Cnt_a") / 2 + R.rule("Cnt_d")
        x = snap(x_gate + dx)
        if abs(dx) > pad + l / 2 - R.rule("Gat_a") / 2 + 1e-9:
            raise RuleError(f"{self.name}: poly contact at {x} does not reach its gate at {x_gate}")
        self.box("GatPoly.drawing", x - pad, y - pad, x + pad, y + pad)
        self.box("Cont.drawing", x - cnt, y - cnt, x + cnt, y + cnt)
        end = cnt + R.rule("M1_c1")
        self.metal1(x - end, y - cnt, x + end, y + cnt)
        return x

    def pin(self, net, x0, y0, x1, y1, draw=True, layer="Metal1"):
        """A port: metal (unless the PCells drew it) with a pin shape and a text on that metal
        (both added when the cell is finished)."""
        b = tuple(snap(v) for v in (x0, y0, x1, y1))
        if draw:
            self.box(f"{layer}.drawing", *b)
        if layer == "Metal1":
            self.pins.append((net, b))
        else:
            self.upper_pins.append((net, b, layer))

    def label(self, net, x, y):
        """A Metal1 text on an inner net (no pin shape), added when the cell is finished."""
        self.labels.append((net, snap(x), snap(y)))

    def rail_pins(self):
        """Pin shapes and texts on the rails that the Template draws."""
        half = self.R.rail_w / 2
        self.pin("VDD", 0, self.R.height - half, self.width, self.R.height + half, draw=False)
        self.pin("VSS", 0, -half, self.width, half, draw=False)

    # -- output -----------------------------------------------------------------------------
    def finish(self):
        self.top.flatten(-1, True)
        for li in self.ly.layer_indexes():
            info = self.ly.get_info(li)
            shapes = self.top.shapes(li)
            texts = [s for s in shapes.each() if s.is_text()]
            for s in texts:
                shapes.erase(s)
            name = self._kit_name(info)
            if name and (name.endswith(KIT_PIN_PURPOSE) or name == "nBuLay.drawing"):
                shapes.clear()
        pins = [(net, b, "Metal1") for net, b in self.pins] + self.upper_pins
        for net, (x0, y0, x1, y1), layer in pins:
            self.top.shapes(self.layer(f"{layer}.pin")).insert(pya.DBox(x0, y0, x1, y1))
            self.top.shapes(self.layer(f"{layer}.text")).insert(
                pya.DText(net, pya.DTrans(pya.DVector(snap((x0 + x1) / 2), snap((y0 + y1) / 2)))))
        text_li = self.layer("Metal1.text")
        for net, x, y in self.labels:
            self.top.shapes(text_li).insert(pya.DText(net, pya.DTrans(pya.DVector(x, y))))

    def _kit_name(self, info):
        for name, (l, d) in self.R.layers.items():
            if (l, d) == (info.layer, info.datatype):
                return name
        return None

    def write(self, path):
        if ERRORS:
            raise RuleError(f"{self.name}: PCell errors, no GDS written: {'; '.join(ERRORS)}")
        self.finish()
        os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
        opt = pya.SaveLayoutOptions()
        opt.format = "GDS2"
        opt.gds2_write_timestamps = False
        opt.write_context_info = False
        opt.gds2_libname = "KUBAF"
        self.ly.write(path, opt)


def _dtrans(at):
    return at if isinstance(at, pya.DTrans) else pya.DTrans(pya.DVector(at[0], at[1]))


def out_path(script_globals, name):
    """Where a cell script writes: `klayout -rd out=PATH`, else the first argument of a plain
    Python run, else build/gds/NAME.gds in the repository."""
    import sys
    out = script_globals.get("out")
    if not out and len(sys.argv) > 1 and sys.argv[1].endswith(".gds"):
        out = sys.argv[1]
    return out or os.path.join(rules_root(), "build", "gds", f"{name}.gds")


def rules_root():
    from .rules import ROOT
    return ROOT


def tie(name, pin, held, wn, wp, L=0.13):
    """A tie cell on three sites: one gate column, as INV_X1's. `held` names the diode-connected
    device ('nmos' for a tie-high, 'pmos' for a tie-low), whose drain joins the shared gate (n1)
    through the gap between the rows; the other device's drain is the pin."""
    if held not in ("nmos", "pmos"):
        raise RuleError(f"{name}: held must be 'nmos' or 'pmos', is {held!r}")
    c = CellBuilder(name, sites=3)
    R = c.R
    cnt, m1b, land = R.rule("Cnt_a") / 2, R.rule("M1_b"), R.v1_side / 2
    c.template()
    x_s = c.right_x0(1, L)
    x_d = snap(x_s + R.gate_pitch + L)
    geo = c.row(x0=x_s, ng=1, wn=wn, wp=wp, l=L, nstrap="r.", pstrap="r.", gates="n",
                pcx=f"{x_d}")
    end = cnt + R.rule("M1_c1")
    if held == "nmos":
        # n1: the NMOS drain up to the poly contact; the pin: the PMOS drain, widened to track 2.
        c.metal1(x_d - cnt, geo.n_act[1], x_d + cnt, R.well_y + end)
        c.pin(pin, x_d - cnt, geo.p_act[1], R.m2_track(2) + land, geo.p_act[3])
    else:
        # n1: the PMOS drain down to the poly contact; the pin: the NMOS drain, widened to
        # track 2 and up towards the gap, clear of n1.
        c.metal1(x_d - cnt, R.well_y - end, x_d + cnt, geo.p_act[3])
        c.pin(pin, x_d - cnt, geo.n_act[1], R.m2_track(2) + land, R.well_y - end - m1b)
    c.rail_pins()
    return c


def filler(name, sites):
    """A filler: sites of rails and wells, nothing else."""
    c = CellBuilder(name, sites=sites)
    c.template()
    c.rail_pins()
    return c
