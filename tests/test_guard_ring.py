"""The GuardRing and BiasTrack PCells: their coordinates (pcells/kubaf/geom.py), their shapes as
drawn, the cell builder's pins on them, and signoff's drc on the test block
tests/cases/guard_ring/GR_TEST.py.

Rule values come from the rule file or the kit's rule table through Rules, never from this file;
the lengths written here are only inputs.
"""
import json
import math
import os
import subprocess

import klayout.db as db
import pytest

from conftest import ROOT, case, kit_env, run
from kubaf.geom import bands, psd_enclosure, ring_geometry, ring_least_width, track_geometry
from kubaf.rules import RuleError, kit_pcell_rules, kit_tracks, snap

INNER = (4.8, 2.4)


@pytest.fixture(autouse=True)
def keep_pcell_errors():
    """A PCell that fails leaves its error in library.ERRORS, which stops every later cell script
    of the process; a test that makes one puts the list back."""
    from kubaf import library
    before = list(library.ERRORS)
    yield
    library.ERRORS[:] = before


# -- ring coordinates ----------------------------------------------------------------------------

def test_double_ring_of_the_rule_file(R):
    geo = ring_geometry(R, *INNER)
    assert [(r.tie, r.net, r.width) for r in geo.rings] == [
        ("ptap1", "VSS", R.ring_ptap), ("ntap1", "VDD", R.ring_ntap)]
    x0, y0, x1, y1 = geo.inner
    assert (snap(x1 - x0), snap(y1 - y0)) == INNER
    assert geo.outer[:2] == (0.0, 0.0)


def test_inner_size_snapped_to_the_grid(R):
    x0, y0, x1, y1 = ring_geometry(R, INNER[0] + 0.4 * R.grid, INNER[1] - 0.4 * R.grid).inner
    assert (snap(x1 - x0), snap(y1 - y0)) == INNER


def test_rings_keep_the_kit_spaces(R):
    """Along the left side, from the inner area outwards."""
    geo = ring_geometry(R, *INNER)
    ptap, ntap = geo.rings
    assert ptap.implant_hole == geo.inner and ntap.implant_box == geo.outer
    assert snap(ptap.implant_hole[0] - ptap.hole[0]) >= R.rule("pSD_c1")
    assert snap(ptap.activ[0] - ptap.implant_box[0]) >= R.rule("pSD_c1")
    assert snap(ptap.activ[0] - ntap.implant_hole[0]) >= R.rule("NW_f")
    assert snap(ptap.implant_box[0] - ntap.hole[0]) >= R.rule("pSD_d1")
    assert snap(ptap.activ[0] - ntap.hole[0]) >= R.rule("Act_b")
    assert snap(ntap.implant_hole[0] - ntap.hole[0]) >= R.rule("NW_e")
    assert snap(ntap.activ[0] - ntap.implant_box[0]) >= R.rule("NW_e")


@pytest.mark.parametrize("w, h", [(0, INNER[1]), (INNER[0], 0), (-1.0, INNER[1]),
                                  (INNER[0], -0.005)])
def test_inner_area_not_positive_fails(R, w, h):
    with pytest.raises(RuleError, match="inner area must be positive"):
        ring_geometry(R, w, h)


def test_no_ring_fails(R):
    with pytest.raises(RuleError, match="needs a ptap1 ring, an ntap1 ring or both"):
        ring_geometry(R, *INNER, ptap=False, ntap=False)


@pytest.mark.parametrize("tie", ["ptap1", "ntap1"])
def test_ring_at_the_least_width_passes(R, tie):
    least = ring_least_width(R, tie)
    assert least == snap(R.rule("Cnt_a") + 2 * max(R.rule("Cnt_c"), R.rule("M1_c1")))
    ring_geometry(R, *INNER, **{f"{tie[:4]}_width": least})


@pytest.mark.parametrize("tie", ["ptap1", "ntap1"])
def test_ring_too_narrow_fails(R, tie):
    narrow = snap(ring_least_width(R, tie) - R.grid)
    message = f"the {tie} ring's width {narrow} um is under the kit's least"
    with pytest.raises(RuleError, match=message):
        ring_geometry(R, *INNER, **{f"{tie[:4]}_width": narrow})


def test_inner_area_at_lu_b_passes_and_past_it_fails(R):
    side = snap(2 * (R.rule("LU_b") - psd_enclosure(R)))
    ring_geometry(R, side, side + 10)
    with pytest.raises(RuleError, match=r"past LU\.b"):
        ring_geometry(R, snap(side + 2 * R.grid), side + 10)


def test_ntap1_ring_alone_is_not_held_to_lu_b(R):
    side = snap(2 * R.rule("LU_b") + 1)
    ring_geometry(R, side, side, ptap=False)


def test_ntap1_ring_alone_needs_nw_b_across(R):
    narrow = snap(R.rule("NW_b") - R.grid)
    ring_geometry(R, R.rule("NW_b"), INNER[1], ptap=False)
    with pytest.raises(RuleError, match=r"NWell hole is .* under NW\.b"):
        ring_geometry(R, narrow, INNER[1], ptap=False)


def test_ptap1_ring_needs_psd_l_inside(R):
    side = snap(math.sqrt(R.rule("pSD_l")) - R.grid)
    with pytest.raises(RuleError, match=r"pSD hole of .* um2 is under pSD\.l"):
        ring_geometry(R, side, side)


def test_wide_ring_takes_cnt_b1(R):
    """Past Cnt.b1_nr rows the contacts keep Cnt.b1 apart both ways."""
    width = snap((R.rule("Cnt_b1_nr") + 1) * (R.rule("Cnt_a") + R.rule("Cnt_b1"))
                 + 2 * R.rule("Cnt_c"))
    ring = ring_geometry(R, *INNER, ptap_width=width).rings[0]
    region = db.Region([db.DBox(*b).to_itype(0.001) for b in ring.contacts])
    assert region.space_check(round(R.rule("Cnt_b1") * 1000)).is_empty()
    rows = {b[1] for b in ring.contacts if b[1] < ring.hole[1]}
    assert len(rows) > R.rule("Cnt_b1_nr")


# -- track coordinates ---------------------------------------------------------------------------

def test_track_y_from_the_rule_file_and_the_kit_tech_lef(R):
    direction, pitch, offset = kit_tracks(R.kdir)[R.t["bias"]["layer"]]
    assert direction == "HORIZONTAL"
    assert R.bias_y == snap(offset + pitch * R.t["bias"]["track"])
    geo = track_geometry(R, 0, 4.8, R.rule("Mn_a"))
    assert snap((geo.track[1] + geo.track[3]) / 2) == R.bias_y
    assert snap(geo.track[3] - geo.track[1]) == R.rule("Mn_a")


def via_limits(R, x0, length):
    reach = R.rule("Vn_a") / 2 + R.pcell_rule("Mn_c1")
    return snap(x0 + reach), snap(x0 + length - reach)


def test_via_stacks_at_the_track_ends_pass(R):
    lo, hi = via_limits(R, 1.0, 4.8)
    geo = track_geometry(R, 1.0, 4.8, R.rule("Mn_a"), f"{hi}, {lo}")
    assert [s["Via2"][0] + R.rule("Vn_a") / 2 for s in geo.stacks] == pytest.approx([lo, hi])
    assert set(geo.stacks[0]) == {"Via1", "Via2", "Metal1", "Metal2"}


@pytest.mark.parametrize("end", ["left", "right"])
def test_via_stack_outside_the_track_fails(R, end):
    lo, hi = via_limits(R, 1.0, 4.8)
    x = snap(lo - R.grid) if end == "left" else snap(hi + R.grid)
    with pytest.raises(RuleError, match=f"a via stack at x={x} lies outside the bias track"):
        track_geometry(R, 1.0, 4.8, R.rule("Mn_a"), f"{x}")


def test_via_stacks_too_close_fail(R):
    close = snap(1.0 + R.rule("Vn_a") + R.rule("Vn_b") - R.grid)
    with pytest.raises(RuleError, match="are closer than"):
        track_geometry(R, 0, 4.8, R.rule("Mn_a"), f"1.0, {close}")


def test_via_stack_position_not_a_number_fails(R):
    with pytest.raises(RuleError, match="must be numbers"):
        track_geometry(R, 0, 4.8, R.rule("Mn_a"), "1.0, one")


@pytest.mark.parametrize("case_, message", [
    ("no_length", "positive length and width"),
    ("negative_width", "positive length and width"),
    ("under_mn_a", "under the kit's least"),
    ("off_grid_edges", "must be a multiple of"),
    ("under_mn_d", r"under Mn\.d"),
])
def test_track_past_a_limit_fails(R, case_, message):
    least = R.rule("Mn_a")
    length, width = {
        "no_length": (0, least),
        "negative_width": (4.8, -least),
        "under_mn_a": (4.8, snap(least - 2 * R.grid)),
        "off_grid_edges": (4.8, snap(least + R.grid)),
        "under_mn_d": (snap(R.rule("Mn_d") / least - 2 * R.grid), least),
    }[case_]
    with pytest.raises(RuleError, match=message):
        track_geometry(R, 0, length, width)


def test_kit_files_missing_fail(tmp_path):
    with pytest.raises(RuleError, match="kit tech LEF not found"):
        kit_tracks(str(tmp_path))
    with pytest.raises(RuleError, match="kit PCell tech table not found"):
        kit_pcell_rules(str(tmp_path))


def test_pcell_rule_only_for_what_the_drc_table_lacks(R):
    assert R.pcell_rule("Mn_c1") > 0
    with pytest.raises(RuleError, match="take it through rule"):
        R.pcell_rule("Mn_c")


# -- the PCells as drawn -------------------------------------------------------------------------

def draw(name, **params):
    """A flat layout of one KUBAF PCell variant."""
    import pya
    from kubaf.library import ERRORS, LIBRARY, load
    load()
    ly = pya.Layout()
    ly.dbu = 0.001
    before = len(ERRORS)
    pcell = ly.create_cell(name, LIBRARY, params)
    if len(ERRORS) > before:
        raise RuleError("; ".join(ERRORS[before:]))
    top = ly.create_cell("TOP")
    top.insert(pya.CellInstArray(pcell.cell_index(), pya.Trans()))
    top.flatten(-1, True)
    return ly, top


def region(R, ly, top, name):
    li = ly.find_layer(*R.layer(name))
    return db.Region() if li is None else db.Region(top.begin_shapes_rec(li))


def texts(R, ly, top, name):
    li = ly.find_layer(*R.layer(name))
    return [] if li is None else [(s.text.string, s.text.trans.disp)
                                  for s in top.shapes(li).each() if s.is_text()]


def dbox(box):
    return db.Region(db.DBox(*box).to_itype(0.001))


@pytest.fixture(scope="module")
def ring(R):
    ly, top = draw("GuardRing", w=INNER[0], h=INNER[1])
    return ly, top, ring_geometry(R, *INNER)


@pytest.mark.parametrize("layer", ["Activ.drawing", "Metal1.drawing"])
def test_each_ring_closed_round_the_inner_area(R, ring, layer):
    ly, top, geo = ring
    shapes = region(R, ly, top, layer).merged()
    assert shapes.count() == 2, f"{layer}: {shapes.count()} pieces for two rings"
    inner = dbox(geo.inner)
    for polygon in shapes.each():
        assert polygon.holes() == 1, f"{layer}: a ring with {polygon.holes()} holes"
        hole = db.Region(db.Polygon(list(polygon.each_point_hole(0))))
        assert (inner - hole).is_empty(), f"{layer}: the inner area is not inside a ring's hole"
        assert (db.Region(polygon) & inner).is_empty()


@pytest.mark.parametrize("layer", ["Activ.drawing", "Metal1.drawing"])
def test_rings_measured_widths(R, ring, layer):
    ly, top, geo = ring
    shapes = region(R, ly, top, layer).merged()
    for r in geo.rings:
        x, y = snap((r.activ[0] + r.activ[2]) / 2), snap((r.activ[1] + r.activ[3]) / 2)
        probes = [(x - 0.001, r.activ[1] - 0.1, x + 0.001, r.hole[1] + 0.1),
                  (x - 0.001, r.hole[3] - 0.1, x + 0.001, r.activ[3] + 0.1),
                  (r.activ[0] - 0.1, y - 0.001, r.hole[0] + 0.1, y + 0.001),
                  (r.hole[2] - 0.1, y - 0.001, r.activ[2] + 0.1, y + 0.001)]
        for k, probe in enumerate(probes):
            b = (dbox(probe) & shapes).bbox()
            measured = snap((b.height() if k < 2 else b.width()) / 1000)
            assert measured == r.width, f"{r.tie} {layer}: {measured} um across"


def test_contacts_all_round_both_rings(R, ring):
    ly, top, geo = ring
    cont = region(R, ly, top, "Cont.drawing")
    m1 = region(R, ly, top, "Metal1.drawing")
    a, space = round(R.rule("Cnt_a") * 1000), round(R.rule("Cnt_b") * 1000)
    assert all(b.width() == a and b.height() == a for b in (p.bbox() for p in cont.each()))
    assert cont.space_check(space).is_empty()
    assert (cont - m1).is_empty(), "a contact without Metal1"
    pitch = round((R.rule("Cnt_a") + R.rule("Cnt_b1")) * 1000)
    for r in geo.rings:
        activ = dbox(r.activ) - dbox(r.hole)
        own = cont & activ
        assert own.count() == len(r.contacts)
        for side, band in zip(("bottom", "top", "left", "right"), bands(r.activ, r.hole)):
            assert not (own & dbox(band)).is_empty(), f"{r.tie}: no contact on the {side} band"
        assert (activ - own.sized(pitch)).is_empty(), f"{r.tie}: Activ a pitch away from contacts"
    assert (cont - (region(R, ly, top, "Activ.drawing"))).is_empty()


def test_implants_of_the_rings(R, ring):
    ly, top, geo = ring
    ptap, ntap = geo.rings
    psd = region(R, ly, top, "pSD.drawing")
    nwell = region(R, ly, top, "NWell.drawing")
    ptap_activ = dbox(ptap.activ) - dbox(ptap.hole)
    ntap_activ = dbox(ntap.activ) - dbox(ntap.hole)
    assert (ptap_activ.sized(round(R.rule("pSD_c1") * 1000)) - psd).is_empty()
    assert (ntap_activ.sized(round(R.rule("NW_e") * 1000)) - nwell).is_empty()
    assert (psd & ntap_activ).is_empty() and (nwell & ptap_activ).is_empty()
    assert region(R, ly, top, "nSD.drawing").is_empty()
    assert region(R, ly, top, "nBuLay.drawing").is_empty()


def test_ring_labels(R, ring):
    ly, top, geo = ring
    m1 = region(R, ly, top, "Metal1.drawing").merged()
    pins = region(R, ly, top, "Metal1.pin")
    found = texts(R, ly, top, "Metal1.text")
    assert sorted(net for net, _ in found) == ["VDD", "VSS"]
    for net, p in found:
        r = next(r for r in geo.rings if r.net == net)
        spot = db.Region(db.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1))
        assert not (spot & (dbox(r.activ) - dbox(r.hole))).is_empty(), f"{net} not on its ring"
        assert not pins.interacting(spot).is_empty() and not m1.interacting(spot).is_empty()


def test_ring_without_labels(R):
    ly, top = draw("GuardRing", w=INNER[0], h=INNER[1], labels=False)
    assert texts(R, ly, top, "Metal1.text") == []
    assert region(R, ly, top, "Metal1.pin").is_empty()


@pytest.mark.parametrize("params, message", [
    (dict(w=0.0), "inner area must be positive"),
    (dict(h=-1.0), "inner area must be positive"),
    (dict(ptap_width=0.2), "under the kit's least"),
])
def test_ring_pcell_past_a_limit_fails(params, message):
    full = dict(w=INNER[0], h=INNER[1])
    full.update(params)
    with pytest.raises(RuleError, match=message):
        draw("GuardRing", **full)


def test_track_as_drawn(R):
    lo, hi = via_limits(R, 0.0, 4.8)
    ly, top = draw("BiasTrack", x0=0.0, length=4.8, vias=f"{lo},{hi}")
    layer = R.t["bias"]["layer"]
    m3 = region(R, ly, top, f"{layer}.drawing")
    assert m3.count() == 1
    box = m3.bbox()
    assert snap(box.center().y / 1000) == R.bias_y
    assert snap(box.height() / 1000) == R.rule("Mn_a")
    assert (region(R, ly, top, f"{layer}.pin") ^ m3).is_empty()
    assert [net for net, _ in texts(R, ly, top, f"{layer}.text")] == ["IB"]
    via1, via2 = region(R, ly, top, "Via1.drawing"), region(R, ly, top, "Via2.drawing")
    assert via1.count() == via2.count() == 2
    assert (via1 ^ via2).is_empty(), "Via1 and Via2 are not stacked"
    assert sorted(snap(p.bbox().center().x / 1000) for p in via2.each()) == [lo, hi]
    assert (via2 - m3).is_empty()
    for name, area in (("Metal1.drawing", "M1_d"), ("Metal2.drawing", "Mn_d")):
        landing = region(R, ly, top, name)
        assert landing.count() == 2 and (via1 - landing).is_empty()
        assert all(p.area() >= round(R.rule(area) * 1e6) for p in landing.each())


def test_track_pcell_via_outside_fails(R):
    _, hi = via_limits(R, 0.0, 4.8)
    with pytest.raises(RuleError, match="lies outside the bias track"):
        draw("BiasTrack", x0=0.0, length=4.8, vias=f"{snap(hi + R.grid)}")


# -- the test block: pins through the cell builder, and signoff's drc ------------------------------

@pytest.fixture(scope="module")
def gr_test(tmp_path_factory):
    out = tmp_path_factory.mktemp("guard_ring") / "GR_TEST.gds"
    run(["klayout", "-zz", "-r", case("guard_ring/GR_TEST.py"), "-rd", f"out={out}"])
    assert os.path.getsize(out) > 0, "GR_TEST.py wrote no GDS"
    return str(out)


def test_block_pins_from_the_cell_builder(R, gr_test):
    ly = db.Layout()
    ly.read(gr_test)
    top = ly.top_cell()
    nets = sorted(net for net, _ in texts(R, ly, top, "Metal1.text"))
    assert nets == ["VDD", "VDD", "VSS", "VSS"]
    layer = R.t["bias"]["layer"]
    (net, p), = texts(R, ly, top, f"{layer}.text")
    assert net == "IB" and snap(p.y / 1000) == R.bias_y
    assert region(R, ly, top, "Metal1.pin").count() == 4
    assert region(R, ly, top, f"{layer}.pin").count() == 1


def test_signoff_drc_of_the_test_block(gr_test):
    config = case("guard_ring/ring.toml")
    p = subprocess.run(["signoff", "run", config, "-D", f"gds={gr_test}", "--only", "drc"],
                       cwd=ROOT, env=kit_env(), capture_output=True, text=True, timeout=900)
    out = p.stdout + p.stderr
    assert p.returncode == 0, out
    assert "FAIL" not in out and "ERROR" not in out, out
    assert out.strip().splitlines()[-1].startswith("SIGNOFF PARTIAL"), out
    with open(os.path.join(ROOT, "build", "signoff", "guard_ring", "report.json")) as f:
        items = json.load(f)["checks"]["drc"]["items"]
    assert [(i["name"], i["status"]) for i in items] == [("GR_TEST", "pass")]

