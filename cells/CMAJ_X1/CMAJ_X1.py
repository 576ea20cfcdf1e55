"""CMAJ_X1 layout: the current-summing majority as a block of three rows inside a GuardRing.

The six NMOS of the NR mirror (fingers of 4 um by 2 um, all placed the same way round) fill two
stacked rows of Activ that share one poly bar between them for NR: MMO, MN1 and MN2 above, and
MMA, MMB and MMC below, one column to the right. The lower row's sources go down to the ptap1
ring, the upper row's up to a Metal1 VSS bus that meets the ring's sides. MN1's drain rises through
a gap in the bus, past a contact on its finger's top end, into MP2's drain. Over the bus a strip of
devices 2 um tall holds the switches MSO, MSC, MSA and MSB, an NWell with its ntap1 tie, MP2 and
MP1, MP3, MP4 and the inverters' PMOS, and the inverters' NMOS beyond the NWell. The other mirror
drains (SO, SA, SB, SC, DET) reach the strip on Metal2, and SUM and IB cross it on Metal2. IB leaves
the strip past the rows' right end for a Via2 on the bias track, with no Metal1 under it but the
ntap1 ring. The switches' gate contacts under the ring's top band are the pins A, B and C, with OUT
beside them, and EN runs over them on Metal1 to the inverters. The PMOS sources and the tie reach
the ntap1 ring on Metal2.
Run: klayout -zz -r cells/CMAJ_X1/CMAJ_X1.py -rd out=build/gds/CMAJ_X1.gds
(or $PYTHON_EXE FILE OUT).
"""
import math
import os
import sys

import pya

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "pcells"))
from kubaf.cellkit import CellBuilder, out_path  # noqa: E402
from kubaf.rules import RuleError, snap  # noqa: E402

ROWS = 3
SITES = 42
# the CDL's sizes: w over all fingers, l, fingers
MIRROR = (8.0, 2.0, 2)
COMPARATOR = (12.0, 2.0, 3)
SWITCH = (2.0, 0.13, 1)
PMIRROR = (2.0, 1.0, 1)
INV_P = (1.3, 0.13, 1)
INV_N = (0.74, 0.13, 1)
EPS = 1e-6


def moved(box, dx, dy):
    return (snap(box[0] + dx), snap(box[1] + dy), snap(box[2] + dx), snap(box[3] + dy))


class Device:
    """A kit nmos, pmos or ntap1 PCell placed so that its first diffusion column's centre lies at x
    and its Activ's bottom at y; its columns, gates, Activ and pSD in the block's coordinates."""

    def __init__(self, c, kind, params, x, y, place=True):
        cell = c.ly.create_cell(kind, c.R.lib, params)
        if cell is None:
            raise RuleError(f"CMAJ_X1: the kit's PCell {kind} could not be made with {params}")
        activ = c.kit_shapes(cell, "Activ.drawing")
        metal = c.kit_shapes(cell, "Metal1.drawing")
        if len(activ) != 1:
            raise RuleError(f"CMAJ_X1: {kind} {params} has {len(activ)} Activ shapes")
        dx = snap(x - (metal[0][0] + metal[0][2]) / 2)
        dy = snap(y - activ[0][1])
        if place:
            dbu = c.ly.dbu
            c.top.insert(pya.CellInstArray(cell.cell_index(),
                                           pya.Trans(pya.Point(round(dx / dbu), round(dy / dbu)))))
        self.activ = moved(activ[0], dx, dy)
        self.cols = [snap((m[0] + m[2]) / 2 + dx) for m in metal]
        self.gates = [moved(g, dx, dy) for g in c.kit_shapes(cell, "GatPoly.drawing")]
        psd = c.kit_shapes(cell, "pSD.drawing")
        self.psd = moved(psd[0], dx, dy) if psd else None

    def gate_x(self, k=0):
        g = self.gates[k]
        return snap((g[0] + g[2]) / 2)


def mos(c, kind, size, x, y, place=True):
    w, l, ng = size
    d = Device(c, kind, {"w": f"{w}u", "l": f"{l}u", "ng": str(ng)}, x, y, place)
    if len(d.cols) != ng + 1 or len(d.gates) != ng:
        raise RuleError(f"CMAJ_X1: {kind} {size} has {len(d.cols)} columns, {len(d.gates)} gates")
    return d


def build():
    c = CellBuilder("CMAJ_X1", sites=SITES)
    R = c.R
    rule = R.rule
    cnt, pad = rule("Cnt_a") / 2, rule("Cnt_a") / 2 + rule("Cnt_d")
    end = rule("Cnt_a") / 2 + rule("M1_c1")
    land = R.v1_side / 2
    e2 = rule("V1_a") / 2 + rule("V1_c1")
    w2 = rule("Mn_a") / 2
    _, ring, rings = c.block_frame(ROWS)
    track = c.bias_track(x0=0, length=c.width)
    vss, vdd = rings["VSS"], rings["VDD"]
    inner = ring.inner

    def poly(x0, y0, x1, y1):
        c.box("GatPoly.drawing", snap(x0), snap(y0), snap(x1), snap(y1))

    def contact(x, y):
        """A poly pad with one contact; its Metal1 is the caller's."""
        poly(x - pad, y - pad, x + pad, y + pad)
        c.box("Cont.drawing", snap(x - cnt), snap(y - cnt), snap(x + cnt), snap(y + cnt))

    def m1_line(x0, x1, y):
        """A Metal1 line one contact high, with the kit's endcaps past x0 and x1."""
        c.metal1(min(x0, x1) - end, y - cnt, max(x0, x1) + end, y + cnt)

    def column(x, y0, y1):
        c.metal1(x - cnt, min(y0, y1), x + cnt, max(y0, y1))

    def m2_path(points):
        """Metal2 along horizontal and vertical legs through the points."""
        for (xa, ya), (xb, yb) in zip(points, points[1:]):
            c.metal2(min(xa, xb) - w2, min(ya, yb) - w2, max(xa, xb) + w2, max(ya, yb) + w2)

    # the mirror rows: the upper one at the ring's left, the lower one a column to its right
    probe = mos(c, "nmos", MIRROR, 0, 0, place=False)
    edge = snap(probe.cols[0] - probe.activ[0])
    ext = snap(probe.activ[1] - probe.gates[0][1])
    pitch = snap(probe.cols[1] - probe.cols[0])
    x_b = snap(max(inner[0] + rule("pSD_d"), vss.hole[0] + rule("Act_b")) + edge)
    b = [snap(x_b + k * pitch) for k in range(2 * 2 + COMPARATOR[2] + 1)]
    y_a0 = snap(max(vss.hole[1] + rule("Gat_d") + ext, inner[1] + rule("pSD_j"),
                    vss.hole[1] + rule("Act_b"), vss.hole[1] + rule("M1_b")))
    lower = [mos(c, "nmos", MIRROR, b[k], y_a0) for k in (1, 3, 5)]
    y_a1 = lower[0].activ[3]
    bar_y = (snap(y_a1 + rule("Gat_d")),
             snap(max(y_a1 + rule("Gat_d") + rule("Gat_a"), lower[0].gates[0][3])))
    y_b0 = snap(max(bar_y[1] + rule("Gat_d"), y_a1 + rule("Act_b"), y_a1 + rule("M1_b")))
    mmo = mos(c, "nmos", MIRROR, b[0], y_b0)
    mn1 = mos(c, "nmos", MIRROR, b[2], y_b0)
    mn2 = mos(c, "nmos", COMPARATOR, b[4], y_b0)
    if y_b0 - ext > bar_y[1] + EPS:
        raise RuleError("CMAJ_X1: the upper row's gates do not reach the NR bar")
    y_b1 = mmo.activ[3]
    if mn2.activ[2] > min(inner[2] - rule("pSD_d"), vss.hole[2] - rule("Act_b")) + EPS:
        raise RuleError(f"CMAJ_X1: the mirror rows end at {mn2.activ[2]}, past the ring")
    poly(mmo.gates[0][0], bar_y[0], mn2.gates[-1][2], bar_y[1])
    for k in (1, 3, 5, 7):
        column(b[k], vss.hole[1], y_a0)

    # VSS bus over the upper row, open round NR: a contact on MN1's left finger and MN1's drain
    y_bus = (snap(y_b1 + rule("M1_b")), snap(y_b1 + rule("M1_b") + rule("M1_a")))
    x_nr = snap(mn1.gates[0][2] - pad)
    y_nr = snap(y_b1 + rule("Cnt_e") + cnt)
    contact(x_nr, y_nr)
    m1_line(x_nr, b[3], y_nr)
    gap = (snap(x_nr - end - rule("M1_b")), snap(b[3] + end + rule("M1_b")))
    c.metal1(vss.activ[0], y_bus[0], gap[0], y_bus[1])
    c.metal1(gap[1], y_bus[0], vss.activ[2], y_bus[1])
    for k in (0, 2, 4, 6):
        column(b[k], y_b1, y_bus[1])
    c.label("NR", b[3], snap((y_b0 + y_b1) / 2))

    # the strip: Activ over the bus, contacts under the ring's top band, EN above them
    y_s0 = snap(max(y_b1 + rule("NW_d") + rule("NW_c"), y_bus[1] + rule("M1_b"),
                    y_b1 + ext + rule("Gat_b") + ext))
    y_s1 = snap(y_s0 + PMIRROR[0])
    yc = snap(y_s1 + max(land + rule("M1_b"), cnt + rule("Cnt_e"), pad + rule("Gat_d")))
    y_en = snap(yc + land + rule("M1_b") + cnt)
    if (y_en + cnt + rule("M1_b") > vss.hole[3] + EPS
            or yc + pad > vss.hole[3] - rule("Gat_d") + EPS):
        raise RuleError(f"CMAJ_X1: the EN line at {y_en} comes too near the ptap1 ring")
    nwell_y = (snap(y_b1 + rule("NW_d")), snap(y_s1 + rule("NW_c")))

    # NWell: the tie, MP2 over MN1's drain, MP1 beside it sharing VDD, MP3 and MP4, MP5 and MP6
    mp2 = mos(c, "pmos", PMIRROR, b[3], y_s0)
    mp1 = mos(c, "pmos", PMIRROR, mp2.cols[1], y_s0)
    if x_nr + pad + rule("Gat_b") > mp2.gates[0][0] + EPS:
        raise RuleError("CMAJ_X1: the NR contact comes too near MP2's gate")
    tie_params = {"w": f"{R.tie_h}u", "l": f"{snap(y_s1 - y_s0)}u"}
    tie = Device(c, "ntap1", tie_params, snap(mp2.psd[0] - rule("pSD_d") - R.tie_h / 2), y_s0)
    mp3 = mos(c, "pmos", PMIRROR, snap(mp1.activ[2] + rule("Act_b") + edge), y_s0)
    mp4 = mos(c, "pmos", PMIRROR, mp3.cols[1], y_s0)
    x_det = mp4.cols[1]
    if not b[5] <= x_det <= b[7]:
        raise RuleError(f"CMAJ_X1: MP4's drain at {x_det} is not over MN2 ({b[5]} to {b[7]})")
    y_p = snap(y_s1 - INV_P[0])
    mp5 = mos(c, "pmos", INV_P, snap(mp4.activ[2] + rule("Act_b") + edge), y_p)
    mp6 = mos(c, "pmos", INV_P, mp5.cols[1], y_p)
    well = (snap(tie.activ[0] - rule("NW_e")), nwell_y[0], snap(mp6.activ[2] + rule("NW_c")),
            nwell_y[1])
    c.box("NWell.drawing", *well)

    # inverters' NMOS right of the NWell, mirroring the PMOS: EN, DETB gate, VSS, DET gate, DETB
    y_n = snap(y_s1 - INV_N[0])
    mn6 = mos(c, "nmos", INV_N, snap(well[2] + rule("NW_d") + edge), y_n)
    mn5 = mos(c, "nmos", INV_N, mn6.cols[1], y_n)
    if mn5.activ[2] > min(inner[2] - rule("pSD_d"), vss.hole[2] - rule("Act_b")) + EPS:
        raise RuleError(f"CMAJ_X1: the inverters' NMOS end at {mn5.activ[2]}, past the ring")

    # switches left of the NWell: MSO's source over SO, then MSC, MSA and MSB
    y_sw = snap(y_s1 - SWITCH[0])
    probe = mos(c, "nmos", SWITCH, 0, 0, place=False)
    pitch_s = snap(probe.cols[1] - probe.cols[0])
    mso = mos(c, "nmos", SWITCH, snap(b[1] - pitch_s), y_sw)
    msc = mos(c, "nmos", SWITCH, snap(mso.activ[2] + rule("Act_b") + edge), y_sw)
    msa = mos(c, "nmos", SWITCH, snap(msc.activ[2] + rule("Act_b") + edge), y_sw)
    msb = mos(c, "nmos", SWITCH, snap(msa.activ[2] + rule("Act_b") + edge), y_sw)
    if msb.activ[2] + rule("NW_d") > well[0] + EPS:
        raise RuleError("CMAJ_X1: MSB comes too near the NWell")

    # NR: MN1's drain up into MP2's
    column(b[3], y_b1, y_s0)

    # gate bars of the PMOS mirrors under the ring, the diode's drain up into each
    def gate_bar(devices, diode_x):
        x0, x1 = devices[0].gates[0][0], devices[-1].gates[0][2]
        poly(x0, yc - pad, x1, yc + pad)
        step = rule("Cnt_a") + rule("Cnt_b")
        for d in devices:
            g = d.gates[0]
            poly(g[0], g[3], g[2], yc)
            n = int((g[2] - g[0] - 2 * rule("Cnt_d") - rule("Cnt_a")) // step) + 1
            for k in range(n):
                x = snap((g[0] + g[2]) / 2 + (k - (n - 1) / 2) * step)
                c.box("Cont.drawing", snap(x - cnt), snap(yc - cnt), snap(x + cnt), snap(yc + cnt))
        c.metal1(min(x0, diode_x - cnt), yc - cnt, max(x1, diode_x + cnt), yc + cnt)
        column(diode_x, y_s1, yc + cnt)

    gate_bar([mp2, mp1], mp1.cols[1])
    gate_bar([mp3, mp4], mp3.cols[0])

    # the switches' gates: contacts under the ring, the pins A, B and C
    pin_half = max(R.v1_end, rule("M1_d") / R.v1_side) / 2
    pin_half = snap(math.ceil(pin_half / R.grid - EPS) * R.grid)
    for net, sw in (("A", msa), ("B", msb), ("C", msc)):
        g = sw.gates[0]
        poly(g[0], g[3], g[2], yc)
        contact(sw.gate_x(), yc)
        c.pin(net, sw.gate_x() - pin_half, yc - land, sw.gate_x() + pin_half, yc + land)

    # EN: MSO's gate contact, shifted towards its source, up to the line over the pins
    g = mso.gates[0]
    gx = snap(mso.gate_x() + pad + (g[2] - g[0]) / 2 - rule("Gat_a") / 2)
    poly(g[0], g[3], g[2], yc)
    contact(gx, yc)
    m1_line(gx, gx, yc)
    column(gx, yc, y_en)
    m1_line(gx, mn6.cols[0], y_en)
    column(mp6.cols[1], y_s1, y_en)
    column(mn6.cols[0], y_s1, y_en)
    c.label("EN", mn6.cols[0], snap((mn6.activ[1] + mn6.activ[3]) / 2))
    column(mn6.cols[1], y_s1, vss.hole[3])

    # OUT: MSO's drain up to a pad left of the EN contact
    out_right = snap(gx - end - rule("M1_b"))
    if out_right < mso.cols[0] - cnt + EPS:
        raise RuleError("CMAJ_X1: the OUT pad does not reach MSO's drain")
    column(mso.cols[0], y_s1, yc)
    c.pin("OUT", out_right - 2 * pin_half, yc - land, out_right, yc + land)

    # inverters' gates below them: DETB on the upper line, DET on the lower one
    y_gb = snap(mp5.activ[1] - max(rule("M1_b") + cnt, rule("Cnt_e") + cnt, rule("Gat_d") + pad))
    y_ga = snap(y_gb - 2 * cnt - rule("M1_b"))
    if y_ga - cnt < y_bus[1] + rule("M1_b") - EPS or y_ga - pad < y_b1 + ext + rule("Gat_b") - EPS:
        raise RuleError(f"CMAJ_X1: the DET line at {y_ga} comes too near the VSS bus")
    for d, y in ((mp5, y_ga), (mp6, y_gb), (mn6, y_gb), (mn5, y_ga)):
        g = d.gates[0]
        poly(g[0], y, g[2], g[1])
        contact(d.gate_x(), y)
    m1_line(x_det, mn5.gate_x(), y_ga)
    m1_line(mp5.cols[0], mn5.cols[1], y_gb)
    column(mp5.cols[0], y_gb, mp5.activ[1])
    column(mn5.cols[1], y_gb, mn5.activ[1])
    c.label("DET", x_det, snap((y_s0 + y_s1) / 2))

    # Metal2 levels in the strip: the mirrors' drains land, then SUM, IB and VDD
    y_land = snap(y_s0 + R.v1_end / 2)
    y_sum = snap(y_land + e2 + rule("Mn_b") + w2)
    y_ib = snap(y_sum + 2 * w2 + rule("Mn_b"))
    y_up = snap(y_ib + w2 + rule("Mn_b") + e2)
    if y_up + R.v1_end / 2 > y_s1 + EPS:
        raise RuleError(f"CMAJ_X1: the strip's Metal2 levels run past its top ({y_up})")

    # the mirrors' drains: SO and DET from the upper row, SA, SB and SC from the lower one
    y_hi = snap(y_b1 - R.v1_end / 2)
    y_mid = snap((y_a0 + y_a1) / 2)
    y_lo = snap(y_mid - R.v1_end - rule("Mn_b"))
    for x in (b[1], b[5], b[7]):
        c.via1(x, y_hi, m1="v", m2="h")
    for x in (b[2], b[4]):
        c.via1(x, y_mid, m1="v", m2="h")
    c.via1(b[6], y_lo, m1="v", m2="h")
    for x in (mso.cols[1], msa.cols[1], msb.cols[1], msc.cols[0], x_det):
        c.via1(x, y_land, m1="v", m2="v")
    m2_path([(b[1], y_hi), (b[1], y_land)])
    m2_path([(b[2], y_mid), (msa.cols[1], y_mid), (msa.cols[1], y_land)])
    m2_path([(b[4], y_mid), (msb.cols[1], y_mid), (msb.cols[1], y_land)])
    m2_path([(b[6], y_lo), (msc.cols[0], y_lo), (msc.cols[0], y_land)])
    m2_path([(b[5], y_hi), (b[7], y_hi)])
    m2_path([(x_det, y_hi), (x_det, y_land)])

    # SUM across the strip to MP3
    sums = [msc.cols[1], msa.cols[0], msb.cols[0], mp3.cols[0]]
    for x in sums:
        c.via1(x, y_sum, m1="v", m2="h")
    m2_path([(sums[0], y_sum), (sums[-1], y_sum)])
    c.label("SUM", msa.cols[0], snap((y_sw + y_s1) / 2))

    # IB: MP1's drain across the strip, past the rows' right end and both rings to the bias track
    x_ib = snap(b[7] + e2 + rule("Mn_b") + w2)
    c.via1(mp1.cols[1], y_ib, m1="v", m2="h")
    m2_path([(mp1.cols[1], y_ib), (x_ib, y_ib), (x_ib, track.y)])
    c.via2(x_ib, track.y)

    # VDD: the PMOS sources and the tie up to the ntap1 ring
    y_ring = snap((vdd.hole[3] + vdd.activ[3]) / 2)
    tie_x = snap((tie.activ[0] + tie.activ[2]) / 2)
    for x in (mp2.cols[1], tie_x, mp3.cols[1], mp5.cols[1]):
        c.via1(x, y_up, m1="v", m2="v")
        c.via1(x, y_ring, m1="h", m2="v")
        m2_path([(x, y_up), (x, y_ring)])
    return c


if __name__ == "__main__" or "out" in globals():
    build().write(out_path(globals(), "CMAJ_X1"))
