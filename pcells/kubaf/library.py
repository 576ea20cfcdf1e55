"""The KUBAF KLayout PCell library: Template, DeviceRow, GuardRing and BiasTrack.

Loads under `klayout -zz -r` (KLAYOUT_PATH at the kit's libs.tech/klayout, whose autorun registers
SG13_dev) and from a plain Python with the klayout module ($PYTHON_EXE), where load() imports the
kit's sg13g2_pycell_lib from the kit's own folders. Parameters go to the kit's PCells as strings.
"""
import os
import sys

import pya

from .geom import bands, poly_bars, ring_geometry, row_geometry, track_geometry
from .rules import RuleError, Rules, snap

LIBRARY = "KUBAF"
_rules = None
# KLayout catches an exception raised while a PCell is produced and only prints it, leaving an
# empty variant behind. Every such error is kept here, so that the cell builder can stop on it.
ERRORS = []


def rules():
    global _rules
    if _rules is None:
        _rules = Rules()
    return _rules


def load_kit():
    """Make sure the kit's device library is registered; returns it."""
    R = rules()
    lib = pya.Library.library_by_name(R.lib)
    if lib is None:
        kl = os.path.join(R.kdir, "libs.tech", "klayout", "python")
        for p in (kl, os.path.join(kl, "pycell4klayout-api", "source", "python")):
            if p not in sys.path:
                sys.path.append(p)
        import sg13g2_pycell_lib  # noqa: F401  (registers the kit's library)
        lib = pya.Library.library_by_name(R.lib)
    if lib is None:
        raise RuleError(f"the kit's PCell library {R.lib} did not load")
    return lib


def um(v):
    """A length as the kit's PCells take it."""
    return f"{snap(v):.3f}u"


def _box(x0, y0, x1, y1):
    return pya.DBox(x0, y0, x1, y1)


class _Base(pya.PCellDeclarationHelper):
    def produce_impl(self):
        try:
            self.produce_cell()
        except Exception as e:
            ERRORS.append(f"{self.display_text_impl()}: {type(e).__name__}: {e}")
            raise

    def shapes(self, name):
        R = rules()
        l, d = R.layer(name)
        return self.cell.shapes(self.layout.layer(l, d))

    def kit_cell(self, name, params):
        c = self.layout.create_cell(name, rules().lib, params)
        if c is None:
            raise RuleError(f"the kit's PCell {name} could not be made with {params}")
        return c

    def place(self, cell, x, y):
        dbu = self.layout.dbu
        t = pya.Trans(pya.Point(round(x / dbu), round(y / dbu)))
        self.cell.insert(pya.CellInstArray(cell.cell_index(), t))


class Template(_Base):
    """Outline on prBoundary, VDD and VSS rails, NWell and pSD; with taps=True the TAP's ntap1
    under VDD and ptap1 under VSS (the ntap1's nBuLay is removed when the cell is finished)."""

    def __init__(self):
        super().__init__()
        self.param("sites", self.TypeInt, "Width in sites", default=1)
        self.param("taps", self.TypeBoolean, "ntap1 and ptap1 (the tap cell)", default=False)

    def display_text_impl(self):
        return f"Template({self.sites}{', taps' if self.taps else ''})"

    def produce_cell(self):
        R = rules()
        w, h, half = R.width(self.sites), R.height, R.rail_w / 2
        self.shapes("prBoundary.boundary").insert(_box(0, 0, w, h))
        self.shapes("Metal1.drawing").insert(_box(0, -half, w, half))
        self.shapes("Metal1.drawing").insert(_box(0, h - half, w, h + half))
        self.shapes("NWell.drawing").insert(_box(-R.nwell_side, R.well_y, w + R.nwell_side, h))
        psd_top = R.psd_top
        if self.taps:
            psd_top = self._taps(R, w, h, half)
        self.shapes("pSD.drawing").insert(_box(0, R.well_y, w, psd_top))

    def _taps(self, R, w, h, half):
        inset = snap(max(R.edge_activ, R.rule("NW_e") - R.nwell_side, R.edge_pactiv))
        tw = snap(w - 2 * inset)
        if tw < R.tie_h:
            raise RuleError(f"a tap needs {snap(R.tie_h + 2 * inset)} um; {self.sites} sites give {w}")
        # ptap1 centred on VSS, with a pSD strip across the whole width.
        ptap = self.kit_cell("ptap1", {"w": um(tw), "l": um(R.tie_h)})
        self.place(ptap, inset, -R.tie_h / 2)
        strip = snap(R.tie_h / 2 + R.rule("pSD_c1"))
        self.shapes("pSD.drawing").insert(_box(0, -strip, w, strip))
        # ntap1 below VDD, inside the NWell (NW.e from the top edge, where the NWell ends).
        ntop = snap(h - R.rule("NW_e"))
        nbot = snap(ntop - R.tie_h)
        ntap = self.kit_cell("ntap1", {"w": um(tw), "l": um(R.tie_h)})
        self.place(ntap, inset, nbot)
        cy = snap((nbot + ntop) / 2)
        cw = R.rule("Cnt_a") / 2 + R.rule("M1_c1")
        self.shapes("Metal1.drawing").insert(_box(inset, cy - cw, inset + tw, h))
        return snap(nbot - R.rule("pSD_d1"))


class DeviceRow(_Base):
    """A complementary row of ng gates: the kit's nmos and pmos PCells (ng fingers each, wn and wp
    per finger), gate poly joining each NMOS gate to the PMOS gate above it, a poly bar and poly
    contact per gate net, and Metal1 straps from the chosen diffusion columns to the rails."""

    def __init__(self):
        super().__init__()
        self.param("x0", self.TypeDouble, "x of the first diffusion column", default=0.6)
        self.param("ng", self.TypeInt, "Gates", default=1)
        self.param("wn", self.TypeDouble, "NMOS width per finger (0: none)", default=0.74)
        self.param("wp", self.TypeDouble, "PMOS width per finger (0: none)", default=1.12)
        self.param("l", self.TypeDouble, "Gate length", default=0.13)
        self.param("nstrap", self.TypeString, "Columns strapped to VSS ('r' or '.')", default="r.")
        self.param("pstrap", self.TypeString, "Columns strapped to VDD ('r' or '.')", default="r.")
        self.param("gates", self.TypeString, "Gate net letters ('.' for no poly contact)", default="a")
        self.param("pcx", self.TypeString, "Poly contact x for each gate net, in order", default="0.24")
        self.param("split", self.TypeString,
                   "Gates whose NMOS and PMOS poly stay apart ('s' or '.')", default="")

    def display_text_impl(self):
        return f"DeviceRow(ng={self.ng}, wn={self.wn}, wp={self.wp})"

    def produce_cell(self):
        R = rules()
        geo = row_geometry(R, self.x0, self.ng, self.wn, self.wp, self.l, self.gates, self.pcx)
        gates = self.gates or "a" * self.ng
        for strap in (self.nstrap, self.pstrap):
            if len(strap) != self.ng + 1 or set(strap) - {"r", "."}:
                raise RuleError(f"strap '{strap}' must give 'r' or '.' for {self.ng + 1} columns")
        dx = snap(R.rule("Cnt_a") / 2 + R.rule("Cnt_c"))
        for kind, w, act in (("nmos", self.wn, geo.n_act), ("pmos", self.wp, geo.p_act)):
            if act is None:
                continue
            c = self.kit_cell(kind, {"w": um(w * self.ng), "l": um(self.l), "ng": str(self.ng)})
            self._check_kit_cell(c, geo, act, dx)
            self._check_implant(R, c, act)
            self.place(c, act[0], act[1])
        half_l = self.l / 2
        split = self.split or "." * self.ng
        if len(split) != self.ng or set(split) - {"s", "."}:
            raise RuleError(f"split '{split}' must give 's' or '.' for {self.ng} gates")
        if geo.n_act and geo.p_act:
            for x, s in zip(geo.gates, split):
                if s == "s":
                    continue
                self.shapes("GatPoly.drawing").insert(
                    _box(x - half_l, geo.n_act[3], x + half_l, geo.p_act[1]))
        # Poly bar, contact and its Metal1 cover for each gate net.
        cnt, pad = R.rule("Cnt_a") / 2, R.rule("Cnt_a") / 2 + R.rule("Cnt_d")
        for g, (lo, hi) in poly_bars(R, geo, gates, self.l).items():
            cx, cy = geo.pc[g], geo.y_pc
            self.shapes("GatPoly.drawing").insert(_box(lo, cy - pad, hi, cy + pad))
            self.shapes("Cont.drawing").insert(_box(cx - cnt, cy - cnt, cx + cnt, cy + cnt))
            end = cnt + R.rule("M1_c1")
            self.shapes("Metal1.drawing").insert(_box(cx - cnt, cy - end, cx + cnt, cy + end))
        # Straps from diffusion columns to the rails.
        for strap, act, y_rail in ((self.nstrap, geo.n_act, 0.0), (self.pstrap, geo.p_act, R.height)):
            if act is None:
                continue
            for x, s in zip(geo.cols, strap):
                if s == "r":
                    y_in = act[1] if y_rail < act[1] else act[3]
                    self.shapes("Metal1.drawing").insert(
                        _box(x - cnt, min(y_rail, y_in), x + cnt, max(y_rail, y_in)))

    def _check_kit_cell(self, c, geo, act, dx):
        """The kit PCell must put its gates where the row expects them (in its own coordinates,
        whose origin is the Activ's lower left corner)."""
        l, d = rules().layer("GatPoly.drawing")
        li = self.layout.find_layer(l, d)
        got = [] if li is None else sorted(
            {round(s.dbox.center().x, 3) for s in c.shapes(li).each() if not s.is_text()})
        want = sorted(round(x - geo.cols[0] + dx, 3) for x in geo.gates)
        if got != want:
            raise RuleError(f"kit PCell gates at {got}, the row expects {want}")


    def _check_implant(self, R, c, act):
        """A kit PCell's pSD must stay under the template's pSD and inside the cell's x range."""
        l, d = R.layer("pSD.drawing")
        li = self.layout.find_layer(l, d)
        if li is None:
            return
        b = c.dbbox(li)
        if b.empty():
            return
        top, left = b.top + act[1], b.left + act[0]
        if top > R.psd_top + 1e-9 or left < -1e-9:
            raise RuleError(f"the kit PCell's pSD reaches y={top:.3f}, x={left:.3f}: past the "
                            f"template's pSD (top {R.psd_top}) or the cell's edge")


class GuardRing(_Base):
    """A closed guard ring around an inner area of w x h: an inner ptap1 ring (pSD, VSS) and an
    outer ntap1 ring in NWell (VDD), either or both, each its tie's Activ with contacts all round
    and Metal1 over it, drawn from the kit's layers as the kit's ptap1 and ntap1 draw them. The
    ntap1 ring carries no nBuLay, as TAP's ntap1 (a drawn nBuLay band would need NBL.a's width;
    the kit's deck derives nBuLay from a wide NWell itself). The rings' extent starts at (0, 0);
    geom.ring_geometry gives the inner area's place. With labels, each ring's bottom band carries
    a Metal1 pin shape and a Metal1 text of its net; CellBuilder.guard_ring leaves them out and
    labels the rings in the top cell."""

    def __init__(self):
        super().__init__()
        R = rules()
        self.param("w", self.TypeDouble, "Inner width (snapped to the grid)", default=4.8)
        self.param("h", self.TypeDouble, "Inner height (snapped to the grid)", default=2.4)
        self.param("ptap", self.TypeBoolean, "Inner ptap1 ring, VSS", default=True)
        self.param("ntap", self.TypeBoolean, "Outer ntap1 ring in NWell, VDD", default=True)
        self.param("ptap_width", self.TypeDouble, "ptap1 ring width", default=R.ring_ptap)
        self.param("ntap_width", self.TypeDouble, "ntap1 ring width", default=R.ring_ntap)
        self.param("labels", self.TypeBoolean, "Metal1 pin shapes and texts VDD, VSS", default=True)

    def display_text_impl(self):
        rings = "+".join(t for t, on in (("ptap1", self.ptap), ("ntap1", self.ntap)) if on)
        return f"GuardRing({self.w} x {self.h}, {rings or 'none'})"

    def produce_cell(self):
        R = rules()
        geo = ring_geometry(R, self.w, self.h, self.ptap, self.ntap, self.ptap_width,
                            self.ntap_width)
        for ring in geo.rings:
            for box in bands(ring.activ, ring.hole):
                self.shapes("Activ.drawing").insert(_box(*box))
                self.shapes("Metal1.drawing").insert(_box(*box))
            for box in bands(ring.implant_box, ring.implant_hole):
                self.shapes(ring.implant).insert(_box(*box))
            for box in ring.contacts:
                self.shapes("Cont.drawing").insert(_box(*box))
            if self.labels:
                x0, y0, x1, y1 = bands(ring.activ, ring.hole)[0]
                self.shapes("Metal1.pin").insert(_box(x0, y0, x1, y1))
                self.shapes("Metal1.text").insert(
                    pya.DText(ring.net, pya.DTrans(pya.DVector(snap((x0 + x1) / 2),
                                                                snap((y0 + y1) / 2)))))


class BiasTrack(_Base):
    """The bias net's wire on the rule file's bias track (bias.layer, y from the kit's tech LEF
    grid of that layer at bias.track), in the block's coordinates: from x0, length long, width
    wide, with a via stack down to Metal1 at each x of vias (Metal1 and Metal2 landings, each the
    kit's least area) where a device's Metal1 below can reach it. With labels, the wire carries a
    pin shape and a text of its net on its own layer; CellBuilder.bias_track leaves them out and
    labels the track in the top cell."""

    def __init__(self):
        super().__init__()
        R = rules()
        self.param("x0", self.TypeDouble, "x of the track's left end", default=0.0)
        self.param("length", self.TypeDouble, "Track length", default=4.8)
        self.param("width", self.TypeDouble, "Track width", default=R.rule("Mn_a"))
        self.param("net", self.TypeString, "Net", default="IB")
        self.param("vias", self.TypeString, "x of each via stack to Metal1, comma-separated",
                   default="")
        self.param("labels", self.TypeBoolean, "Pin shape and text of the net", default=True)

    def display_text_impl(self):
        return f"BiasTrack({self.net}, {self.length} x {self.width})"

    def produce_cell(self):
        if not self.net.strip():
            raise RuleError("a bias track needs a net name")
        geo = track_geometry(rules(), self.x0, self.length, self.width, self.vias)
        self.shapes(f"{geo.layer}.drawing").insert(_box(*geo.track))
        for stack in geo.stacks:
            for name, box in stack.items():
                self.shapes(f"{name}.drawing").insert(_box(*box))
        if self.labels:
            x0, y0, x1, y1 = geo.track
            self.shapes(f"{geo.layer}.pin").insert(_box(*geo.track))
            self.shapes(f"{geo.layer}.text").insert(
                pya.DText(self.net, pya.DTrans(pya.DVector(snap((x0 + x1) / 2), geo.y))))


class KubafLibrary(pya.Library):
    def __init__(self):
        self.description = "KUBAF full-adder kit: row template, device rows, guard ring, bias track"
        self.layout().register_pcell("Template", Template())
        self.layout().register_pcell("DeviceRow", DeviceRow())
        self.layout().register_pcell("GuardRing", GuardRing())
        self.layout().register_pcell("BiasTrack", BiasTrack())
        self.register(LIBRARY)


def load():
    """Register the kit's library and KUBAF (once); returns KUBAF."""
    load_kit()
    lib = pya.Library.library_by_name(LIBRARY)
    return lib if lib is not None else KubafLibrary()
