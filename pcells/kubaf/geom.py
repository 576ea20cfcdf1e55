"""Coordinates of a DeviceRow, a GuardRing and a BiasTrack, shared by the PCells that draw them and
the cell scripts that wire them.

Pure Python. A DeviceRow is a complementary row of ng gates at the kit's contacted gate pitch: one
kit nmos PCell (ng fingers) under one kit pmos PCell (ng fingers), NMOS Activ on the lowest legal
line above VSS, PMOS Activ on the highest legal line below VDD. Diffusion column c (0 .. ng) is
shared by gates c-1 and c. Poly contacts sit in the gap between the rows, on the wells' edge.
"""
import math
from dataclasses import dataclass, field

from .rules import RuleError, snap

EPS = 1e-6   # lengths are on a 0.005 um grid; comparisons allow for float rounding only


@dataclass
class RowGeometry:
    cols: list                 # x of each diffusion column's centre (contact centre)
    gates: list                # x of each gate's centre
    n_act: tuple               # (x0, y0, x1, y1) of the NMOS Activ, or None
    p_act: tuple               # (x0, y0, x1, y1) of the PMOS Activ, or None
    y_pc: float                # y of the poly contacts' centre
    pc: dict = field(default_factory=dict)   # gate net letter -> poly contact x


def parse_list(text):
    text = (text or "").strip()
    return [s.strip() for s in text.split(",")] if text else []


def row_geometry(R, x0, ng, wn, wp, l, gates="", pcx=""):
    """Compute and check a row; raises RuleError when it breaks the template."""
    if ng < 1:
        raise RuleError("a DeviceRow needs at least one gate")
    if wn < 0 or wp < 0 or (wn == 0 and wp == 0):
        raise RuleError(f"device widths must be positive (0 leaves a row out): wn={wn}, wp={wp}")
    cnt, enc = R.rule("Cnt_a"), R.rule("Cnt_c")
    pitch = snap(R.gate_pitch + l)
    cols = [snap(x0 + c * pitch) for c in range(ng + 1)]
    gx = [snap((cols[i] + cols[i + 1]) / 2) for i in range(ng)]
    ax0, ax1 = snap(cols[0] - cnt / 2 - enc), snap(cols[-1] + cnt / 2 + enc)
    n_act = p_act = None
    if wn > 0:
        n_act = (ax0, R.n_bottom, ax1, snap(R.n_bottom + wn))
        if n_act[3] > R.n_top_max + EPS:
            raise RuleError(f"NMOS width {wn} passes the wells' edge: at most "
                            f"{snap(R.n_top_max - R.n_bottom)}")
    if wp > 0:
        p_act = (ax0, snap(R.p_top - wp), ax1, R.p_top)
        if p_act[1] < R.p_bottom_min - EPS:
            raise RuleError(f"PMOS width {wp} passes the wells' edge: at most "
                            f"{snap(R.p_top - R.p_bottom_min)}")
    gates = gates or "a" * ng
    if len(gates) != ng:
        raise RuleError(f"gates '{gates}' must name {ng} gates")
    letters = []
    for g in gates:
        if g != "." and g not in letters:
            letters.append(g)
    xs = parse_list(pcx)
    if len(xs) != len(letters):
        raise RuleError(f"pcx '{pcx}' must give one poly contact x for each of {letters}")
    pc = {g: snap(float(x)) for g, x in zip(letters, xs)}
    return RowGeometry(cols, gx, n_act, p_act, R.well_y, pc)


def poly_bars(R, geo, gates, l):
    """Horizontal poly bars that join each net's gates to its contact: letter -> (x0, x1)."""
    half_pad = R.rule("Cnt_a") / 2 + R.rule("Cnt_d")
    bars = {}
    for g, cx in geo.pc.items():
        own = [x for x, n in zip(geo.gates, gates) if n == g]
        lo = snap(min([cx - half_pad] + [x - l / 2 for x in own]))
        hi = snap(max([cx + half_pad] + [x + l / 2 for x in own]))
        for x, n in zip(geo.gates, gates):
            reach = R.rule("Gat_b") + l / 2
            if n != g and lo - reach + EPS < x < hi + reach - EPS:
                raise RuleError(f"poly bar of gate net '{g}' runs into gate net '{n}' at x={x}")
        bars[g] = (lo, hi)
    # All bars lie on one line (the wells' edge): two nets' bars must keep Gat.b apart.
    spans = sorted((lo, hi, g) for g, (lo, hi) in bars.items())
    for (lo1, hi1, g1), (lo2, hi2, g2) in zip(spans, spans[1:]):
        if lo2 - hi1 < R.rule("Gat_b") - EPS:
            raise RuleError(f"poly bars of gate nets '{g1}' and '{g2}' are {snap(lo2 - hi1)} apart, "
                            f"less than Gat.b")
    return bars


# -- guard ring ----------------------------------------------------------------------------------

@dataclass
class Ring:
    tie: str                   # ptap1 or ntap1
    net: str                   # VSS or VDD
    width: float               # width of the tie's Activ and of the Metal1 over it
    activ: tuple               # outer box of the Activ and Metal1 ring
    hole: tuple                # the Activ and Metal1 ring's hole
    implant: str               # pSD.drawing or NWell.drawing
    implant_box: tuple         # outer box of the implant ring
    implant_hole: tuple        # its hole
    contacts: list = field(default_factory=list)


@dataclass
class RingGeometry:
    inner: tuple               # the inner area, clear of every shape of the rings
    outer: tuple               # the rings' extent, from (0, 0)
    rings: list                # the inner ring first


def grown(box, d):
    return tuple(snap(v) for v in (box[0] - d, box[1] - d, box[2] + d, box[3] + d))


def shifted(box, dx, dy):
    return tuple(snap(v) for v in (box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy))


def bands(outer, hole):
    """A rectangular ring as four boxes: bottom and top over the whole width, left and right
    between them."""
    (ox0, oy0, ox1, oy1), (hx0, hy0, hx1, hy1) = outer, hole
    return [(ox0, oy0, ox1, hy0), (ox0, hy1, ox1, oy1), (ox0, hy0, hx0, hy1), (hx1, hy0, ox1, hy1)]


def psd_enclosure(R):
    """pSD past a ptap's Activ: pSD.c1, and Cnt.g2 past a contact Cnt.c inside the Activ."""
    return snap(max(R.rule("pSD_c1"), R.rule("Cnt_g2") - R.rule("Cnt_c")))


def contact_edge(R):
    """A contact's least distance from the ring's edge, where Activ and Metal1 end together."""
    return max(R.rule("Cnt_c"), R.rule("M1_c1"))


def ring_least_width(R, tie):
    least = [R.rule("Cnt_a") + 2 * contact_edge(R), R.rule("Act_a"), R.rule("M1_a")]
    if tie == "ptap1":
        least.append(R.rule("pSD_a") - 2 * psd_enclosure(R))
    else:
        least.append(R.rule("NW_a") - 2 * R.rule("NW_e"))
    return snap(max(least))


def _fit(R, lo, hi, space):
    """Lower edges of the contacts that fit between lo and hi at the pitch Cnt.a + space,
    centred on the grid."""
    a = R.rule("Cnt_a")
    n = int((hi - lo + space) / (a + space) + EPS) if hi - lo >= a - EPS else 0
    if n <= 0:
        return []
    first = lo + math.floor((hi - lo - (n * a + (n - 1) * space)) / 2 / R.grid + EPS) * R.grid
    return [snap(first + i * (a + space)) for i in range(n)]


def ring_contacts(R, activ, width):
    """Contacts all round a ring: rows across the bottom and top bands over the whole width,
    columns up the side bands between them. More than Cnt.b1_nr rows take Cnt.b1 both ways."""
    a, edge = R.rule("Cnt_a"), contact_edge(R)
    space = R.rule("Cnt_b")
    if len(_fit(R, edge, width - edge, space)) > R.rule("Cnt_b1_nr"):
        space = R.rule("Cnt_b1")
    rows = _fit(R, edge, width - edge, space)
    x0, y0, x1, y1 = activ
    boxes = []
    for x in _fit(R, x0 + edge, x1 - edge, space):
        for r in rows:
            boxes += [(x, snap(y0 + r), snap(x + a), snap(y0 + r + a)),
                      (x, snap(y1 - r - a), snap(x + a), snap(y1 - r))]
    reach = rows[-1] + a + space
    for y in _fit(R, y0 + reach, y1 - reach, space):
        for r in rows:
            boxes += [(snap(x0 + r), y, snap(x0 + r + a), snap(y + a)),
                      (snap(x1 - r - a), y, snap(x1 - r), snap(y + a))]
    return boxes


def _hole_rules(R, ring):
    """(layer, hole, notch rule, enclosed area rule) of each shape of a ring."""
    out = [("Activ", ring.hole, "Act_b", "Act_e"), ("Metal1", ring.hole, "M1_b", None)]
    if ring.tie == "ptap1":
        out.append(("pSD", ring.implant_hole, "pSD_b", "pSD_l"))
    else:
        out.append(("NWell", ring.implant_hole, "NW_b", None))
    return out


def ring_geometry(R, w, h, ptap=True, ntap=True, ptap_width=None, ntap_width=None):
    """A guard ring around an inner area of w x h: an inner ptap1 ring (VSS) and an outer ntap1
    ring in NWell (VDD), either or both. The rings' extent starts at (0, 0); raises RuleError
    when an input breaks the kit's rules."""
    w, h = snap(w), snap(h)
    if w <= 0 or h <= 0:
        raise RuleError(f"a guard ring's inner area must be positive: {w} x {h} um")
    if not (ptap or ntap):
        raise RuleError("a guard ring needs a ptap1 ring, an ntap1 ring or both")
    specs = []
    if ptap:
        specs.append(("ptap1", "VSS", snap(R.ring_ptap if ptap_width is None else ptap_width)))
    if ntap:
        specs.append(("ntap1", "VDD", snap(R.ring_ntap if ntap_width is None else ntap_width)))
    for tie, net, width in specs:
        least = ring_least_width(R, tie)
        if width < least - EPS:
            implant = "pSD.a" if tie == "ptap1" else "NW.a"
            raise RuleError(f"the {tie} ring's width {width} um is under the kit's least, "
                            f"{least} um (Cnt.a + 2 Cnt.c, Act.a, M1.a, {implant})")

    # from the inner area outwards
    inner, rings = (0.0, 0.0, w, h), []
    for tie, net, width in specs:
        if tie == "ptap1":
            enc = psd_enclosure(R)
            hole = grown(inner, enc)
        else:
            enc = R.rule("NW_e")
            if rings:
                # clear of the ptap1 ring: the NWell by NW.f, the ntap1's Activ by Act.b and pSD.d1
                gap = max(R.rule("NW_f") + enc, R.rule("Act_b"), R.rule("M1_b"),
                          psd_enclosure(R) + R.rule("pSD_d1"))
                hole = grown(rings[-1].activ, gap)
            else:
                hole = grown(inner, enc)
        activ = grown(hole, width)
        layer = "pSD.drawing" if tie == "ptap1" else "NWell.drawing"
        rings.append(Ring(tie, net, width, activ, hole, layer, grown(activ, enc),
                          grown(hole, -enc)))

    dx, dy = -rings[-1].implant_box[0], -rings[-1].implant_box[1]
    for ring in rings:
        for name in ("activ", "hole", "implant_box", "implant_hole"):
            setattr(ring, name, shifted(getattr(ring, name), dx, dy))
        ring.contacts = ring_contacts(R, ring.activ, ring.width)
    geo = RingGeometry(shifted(inner, dx, dy), rings[-1].implant_box, rings)

    for ring in rings:
        for layer, (x0, y0, x1, y1), notch, area in _hole_rules(R, ring):
            hw, hh = snap(x1 - x0), snap(y1 - y0)
            if min(hw, hh) < R.rule(notch) - EPS:
                raise RuleError(f"inner area {w} x {h} um: the {ring.tie} ring's {layer} hole "
                                f"is {hw} x {hh} um, under {notch.replace('_', '.')} "
                                f"({R.rule(notch)} um)")
            if area and hw * hh < R.rule(area) - EPS:
                raise RuleError(f"inner area {w} x {h} um: the {ring.tie} ring's {layer} hole "
                                f"of {snap(hw * hh, 0.0001)} um2 is under {area.replace('_', '.')} "
                                f"({R.rule(area)} um2)")
    if ptap:
        reach = snap(min(w, h) / 2 + psd_enclosure(R))
        if reach > R.rule("LU_b") + EPS:
            raise RuleError(f"inner area {w} x {h} um: its middle lies {reach} um from the ptap1 "
                            f"ring, past LU.b ({R.rule('LU_b')} um)")
    return geo


# -- bias track ----------------------------------------------------------------------------------

@dataclass
class TrackGeometry:
    y: float                   # the track's centre line
    layer: str                 # the bias layer, MetalN
    track: tuple               # the wire, and its pin shape
    stacks: list               # per stack, {name: box} of Via1 .. Via(N-1) and Metal1 .. Metal(N-1)


def _up(v, grid):
    return snap(math.ceil(v / grid - EPS) * grid, grid)


def _metal(k):
    """Width, space and area rules of Metal k (M1 or Mn)."""
    return ("M1_a", "M1_b", "M1_d") if k == 1 else ("Mn_a", "Mn_b", "Mn_d")


def _via(k):
    """Size, space, and the enclosure and endcap of the metal above, of Via k (V1 or Vn)."""
    return ("V1_a", "V1_b", "V1_c", "V1_c1") if k == 1 else ("Vn_a", "Vn_b", "Vn_c", "Vn_c1")


def metal_endcap(R):
    """Metaln's endcap over the via below (M2.c1, M3.c1): the kit's DRC deck checks it, but its
    rule table lacks the value, so it comes from the table the kit's PCells draw with."""
    return R.pcell_rule("Mn_c1")


def _landing(R, k, top):
    """Half width and half length of Metal k's landing for a vertical via stack: it holds Via k
    above (V1.c or Vn.c, endcaps along y) and Via k-1 below (Mn.c); the kit's least area."""
    wa, _, area = _metal(k)
    half_w, half_l = R.rule(wa) / 2, 0.0
    if k < top:
        va, _, vc, vc1 = _via(k)
        half_w = max(half_w, R.rule(va) / 2 + R.rule(vc))
        half_l = max(half_l, R.rule(va) / 2 + R.rule(vc1))
    if k > 1:
        va = _via(k - 1)[0]
        half_w = max(half_w, R.rule(va) / 2 + R.rule("Mn_c"))
        half_l = max(half_l, R.rule(va) / 2 + metal_endcap(R))
    half_w = _up(half_w, R.grid)
    half_l = max(_up(half_l, R.grid), _up(R.rule(area) / (2 * half_w) / 2, R.grid))
    return half_w, half_l


def track_geometry(R, x0, length, width, vias=""):
    """The bias track from x0, length long, on the rule file's track of the bias layer, and a via
    stack down to Metal1 at each x of vias (a comma-separated list); raises RuleError when an input
    breaks the kit's rules."""
    layer = R.bias_layer
    if not (layer.startswith("Metal") and layer[5:].isdigit() and int(layer[5:]) >= 2):
        raise RuleError(f"bias.layer must be Metal2 or above, is {layer}")
    top = int(layer[5:])
    x0, length = snap(x0), snap(length)
    if length <= 0 or width <= 0:
        raise RuleError(f"a bias track needs a positive length and width: {length} x {width} um")
    if abs(width / (2 * R.grid) - round(width / (2 * R.grid))) > EPS:
        raise RuleError(f"the bias track's width {width} um must be a multiple of {2 * R.grid} um, "
                        f"so that its edges lie on the grid")
    width = snap(width)
    va = _via(top - 1)[0]
    least = snap(max(R.rule("Mn_a"), R.rule(va) + 2 * R.rule("Mn_c")))
    if width < least - EPS:
        raise RuleError(f"the bias track's width {width} um is under the kit's least, {least} um "
                        f"(Mn.a, and Mn.c around a via)")
    if length * width < R.rule("Mn_d") - EPS:
        raise RuleError(f"the bias track of {length} x {width} um is under Mn.d "
                        f"({R.rule('Mn_d')} um2)")
    y = R.bias_y
    track = (x0, snap(y - width / 2), snap(x0 + length), snap(y + width / 2))

    try:
        xs = sorted(snap(float(x)) for x in parse_list(vias))
    except ValueError as e:
        raise RuleError(f"via stack positions '{vias}' must be numbers: {e}") from e
    reach = R.rule(va) / 2 + metal_endcap(R)
    for x in xs:
        if x - reach < track[0] - EPS or x + reach > track[2] + EPS:
            raise RuleError(f"a via stack at x={x} lies outside the bias track ({track[0]} to "
                            f"{track[2]} um), which must hold it with the endcap Mn.c1 past the "
                            f"via")
    half = {k: _landing(R, k, top) for k in range(1, top)}
    pitch = max([2 * half[k][0] + R.rule(_metal(k)[1]) for k in half] +
                [R.rule(_via(k)[0]) + R.rule(_via(k)[1]) for k in half])
    for a, b in zip(xs, xs[1:]):
        if b - a < pitch - EPS:
            raise RuleError(f"via stacks at x={a} and x={b} are closer than {snap(pitch)} um "
                            f"(their landings' width and space)")
    stacks = []
    for x in xs:
        stack = {}
        for k in range(1, top):
            hw, hl = half[k]
            stack[f"Metal{k}"] = (snap(x - hw), snap(y - hl), snap(x + hw), snap(y + hl))
            c = R.rule(_via(k)[0]) / 2
            stack[f"Via{k}"] = (snap(x - c), snap(y - c), snap(x + c), snap(y + c))
        stacks.append(stack)
    return TrackGeometry(y, layer, track, stacks)
