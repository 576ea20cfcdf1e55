"""tools/template_check.py: the built cells pass; a variant just past each limit fails and the same
exactly at the limit passes; missing, garbled and wrong-kit inputs fail.

Cell GDS files are built in tmp by the cell scripts (conftest.gds); every variant is a copy made
here with klayout.db (conftest.gds_variant). Lengths are in dbu (the cells' dbu is 0.001 um); the
rule values come from the rule file and the kit through Rules (fixture R).
"""
import importlib.util
import os
import shutil
import subprocess
import sys

import klayout.db as db
import pytest

from conftest import CELLS, ROOT, case, kit_env

TOOL = os.path.join(ROOT, "tools", "template_check.py")


@pytest.fixture(scope="session")
def tc():
    """tools/template_check.py as a module."""
    spec = importlib.util.spec_from_file_location("template_check", TOOL)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def u(v):
    """um -> dbu of the built cells (0.001 um)."""
    return round(v / 0.001)


def results(tc, R, path):
    cell, res = tc.check_gds(R, path)
    return {r.rule: r for r in res}


def failed(tc, R, path):
    return sorted(r.rule for r in results(tc, R, path).values() if not r.ok)


def layer(R, ly, name):
    return ly.layer(*R.layer(name))


def texts(R, ly, top):
    return {s.text.string: s for s in top.shapes(layer(R, ly, "Metal1.text")).each() if s.is_text()}


def edit_boxes(R, ly, top, names, match, change):
    """Every box on the named layers for which match(box) holds becomes change(box)."""
    n = 0
    for name in names:
        for s in list(top.shapes(layer(R, ly, name)).each()):
            if s.is_box() and match(s.box):
                s.box = change(s.box)
                n += 1
    assert n, f"no box on {names} matched"


def rail_box(R, W, side):
    half, H = u(R.rail_w / 2), u(R.height)
    yc = H if side == "top" else 0
    return db.Box(0, yc - half, W, yc + half)


def under_text(R, ly, top, name):
    """The Metal1 and Metal1.pin shapes of the merged Metal1 polygon under text `name`."""
    p = texts(R, ly, top)[name].text.trans.disp.to_p()
    m1 = db.Region(top.shapes(layer(R, ly, "Metal1.drawing"))).merged()
    (own,) = [q for q in m1.each() if q.inside(p)]
    own = db.Region(own)
    out = []
    for lname in ("Metal1.drawing", "Metal1.pin"):
        shapes = top.shapes(layer(R, ly, lname))
        out += [(shapes, s) for s in shapes.each()
                if not s.is_text() and (db.Region(s.polygon) - own).is_empty()]
    return out


def set_pin(R, ly, top, name, box):
    """The Metal1 (and pin shape) under text `name` cut down to one box, the text at its centre."""
    for shapes, s in under_text(R, ly, top, name):
        shapes.erase(s)
    top.shapes(layer(R, ly, "Metal1.drawing")).insert(box)
    top.shapes(layer(R, ly, "Metal1.pin")).insert(box)
    texts(R, ly, top)[name].text = db.Text(name, db.Trans(box.center()))


# -- the cells as built ------------------------------------------------------------------------

@pytest.mark.parametrize("cell", CELLS)
def test_built_cell_passes(tc, R, gds, cell):
    res = results(tc, R, gds[cell])
    assert [r.rule for r in res.values() if not r.ok] == [], "\n".join(
        r.line(cell) for r in res.values())
    want = {"outline", "rail VDD", "rail VSS", "NWell", "pSD"}
    if cell == "INV_X1":
        want |= {"pin A", "pin Y"}
    assert set(res) == want


def test_inv_x1_crossings(tc, R, gds):
    res = results(tc, R, gds["INV_X1"])
    assert res["pin A"].text.startswith("4 crossing(s)")
    assert res["pin Y"].text.startswith("9 crossing(s)")
    assert "(0.24, 1.68)" in res["pin A"].text


def test_cli_built_cells(gds):
    p = subprocess.run([sys.executable, TOOL] + [gds[c] for c in CELLS], cwd=ROOT, env=kit_env(),
                       capture_output=True, text=True, timeout=120)
    assert p.returncode == 0, p.stdout + p.stderr
    lines = p.stdout.splitlines()
    assert lines[-1] == "template check: 3 cells, 0 misses"
    assert sum(": pass: " in x for x in lines) == 7 + 5 + 5
    assert "FAIL" not in p.stdout


# -- rails -------------------------------------------------------------------------------------

@pytest.mark.parametrize("side, d0, d1, message", [
    ("top", 10, 0, "is not all Metal1"),          # 0.01 narrower at the inner edge
    ("top", 0, -10, "is not all Metal1"),         # 0.01 narrower at the outer edge
    ("bottom", 0, -10, "is not all Metal1"),
    ("bottom", 10, 0, "is not all Metal1"),
    ("top", -10, 0, "wider than 0.44"),           # 0.01 wider inward
    ("top", 0, 10, "Metal1 top at 5.27 (at most 5.26)"),     # 0.01 wider outward
    ("bottom", 0, 10, "wider than 0.44"),
    ("bottom", -10, 0, "Metal1 bottom at -0.23 (at least -0.22)"),
])
def test_rail_width_off(tc, R, gds, gds_variant, side, d0, d1, message):
    W = u(R.width(3))
    rb = rail_box(R, W, side)

    def edit(ly, top):
        edit_boxes(R, ly, top, ["Metal1.drawing", "Metal1.pin"], lambda b: b == rb,
                   lambda b: db.Box(b.left, b.bottom + d0, b.right, b.top + d1))
    res = results(tc, R, gds_variant(gds["INV_X1"], edit))
    net = "VDD" if side == "top" else "VSS"
    assert [r.rule for r in res.values() if not r.ok] == [f"rail {net}"]
    assert message in res[f"rail {net}"].text


@pytest.mark.parametrize("gap, ok", [(5, True), (0, False)])
def test_rail_strap_along_all_but_a_gap(tc, R, gds, gds_variant, gap, ok):
    """A Metal1 strap under VDD along [0, W - gap]: the rail still ends at its inner edge along
    `gap` (passes); along the whole width it is a wider rail (fails)."""
    W, half, H = u(R.width(3)), u(R.rail_w / 2), u(R.height)

    def edit(ly, top):
        top.shapes(layer(R, ly, "Metal1.drawing")).insert(
            db.Box(0, H - half - 100, W - gap, H - half))
    res = results(tc, R, gds_variant(gds["INV_X1"], edit))
    assert res["rail VDD"].ok is ok, res["rail VDD"].text
    assert all(r.ok for k, r in res.items() if k != "rail VDD")


def test_metal1_past_rail_fails(tc, R, gds, gds_variant):
    W, half, H = u(R.width(3)), u(R.rail_w / 2), u(R.height)

    def edit(ly, top):
        top.shapes(layer(R, ly, "Metal1.drawing")).insert(db.Box(600, H + half, 700, H + half + 5))
    res = results(tc, R, gds_variant(gds["INV_X1"], edit))
    assert not res["rail VDD"].ok and "Metal1 top at 5.265" in res["rail VDD"].text


def test_rail_text_missing_or_off(tc, R, gds, gds_variant):
    def drop(ly, top):
        top.shapes(layer(R, ly, "Metal1.text")).erase(texts(R, ly, top)["VSS"])
    res = results(tc, R, gds_variant(gds["INV_X1"], drop, "drop.gds"))
    assert [k for k, r in res.items() if not r.ok] == ["rail VSS"]
    assert "no text VSS on the rail" in res["rail VSS"].text

    def move(ly, top):           # onto the VSS strap, above the rail
        texts(R, ly, top)["VSS"].text = db.Text("VSS", db.Trans(db.Point(600, 400)))
    res = results(tc, R, gds_variant(gds["INV_X1"], move, "move.gds"))
    assert not res["rail VSS"].ok and "is off the VSS rail" in res["rail VSS"].text


def test_text_on_no_pin_shape(tc, R, gds, gds_variant):
    def edit(ly, top):
        top.shapes(layer(R, ly, "Metal1.pin")).clear()
    res = results(tc, R, gds_variant(gds["INV_X1"], edit))
    assert sorted(k for k, r in res.items() if not r.ok) == ["pin A", "pin Y", "rail VDD",
                                                             "rail VSS"]
    assert "is on no Metal1 pin shape" in res["pin A"].text
    assert "is on no Metal1 pin shape" in res["rail VDD"].text


def probe_cells(tmp_path, cdl_case):
    """A schematics folder whose INV_X1 is the given CDL case."""
    os.makedirs(tmp_path / "sch" / "INV_X1")
    shutil.copy(case(cdl_case), tmp_path / "sch" / "INV_X1" / "INV_X1.cdl")
    return str(tmp_path / "sch")


def add_text(R, ly, top, name, where):
    """Text name at a free point on a small Metal1 box ("free") or on the VSS pin ("pin")."""
    if where == "pin":
        p = texts(R, ly, top)["VSS"].text.trans.disp
    else:
        p = db.Point(u(0.72), u(R.well_y))
        top.shapes(layer(R, ly, "Metal1.drawing")).insert(db.Box(p, p).enlarged(80))
    top.shapes(layer(R, ly, "Metal1.text")).insert(db.Text(name, db.Trans(p)))


def test_probe_of_an_inner_net(tc, R, gds, gds_variant, tmp_path):
    path = gds_variant(gds["INV_X1"], lambda ly, top: add_text(R, ly, top, "n1", "free"))
    cell, res = tc.check_gds(R, path, probe_cells(tmp_path, "INV_X1_inner.cdl"))
    res = {r.rule: r for r in res}
    assert res["probe n1"].ok and "pin n1" not in res
    # without the schematics the same text is a pin with no pin shape
    assert not results(tc, R, path)["pin n1"].ok


def test_probe_on_a_pin_shape_fails(tc, R, gds, gds_variant, tmp_path):
    path = gds_variant(gds["INV_X1"], lambda ly, top: add_text(R, ly, top, "n1", "pin"))
    cell, res = tc.check_gds(R, path, probe_cells(tmp_path, "INV_X1_inner.cdl"))
    res = {r.rule: r for r in res}
    assert not res["probe n1"].ok and "stands on a Metal1 pin shape" in res["probe n1"].text


def test_text_of_no_net_stays_a_pin(tc, R, gds, gds_variant, tmp_path):
    path = gds_variant(gds["INV_X1"], lambda ly, top: add_text(R, ly, top, "zz", "free"))
    cell, res = tc.check_gds(R, path, probe_cells(tmp_path, "INV_X1_inner.cdl"))
    res = {r.rule: r for r in res}
    assert not res["pin zz"].ok and "probe zz" not in res


def test_probe_without_its_cdl_fails(tc, R, gds, tmp_path):
    os.makedirs(tmp_path / "empty")
    with pytest.raises(tc.CheckError, match="CDL not found"):
        tc.check_gds(R, gds["INV_X1"], str(tmp_path / "empty"))


# -- pins --------------------------------------------------------------------------------------

@pytest.mark.parametrize("dx", [5, -5])
def test_pin_moved_off_track(tc, R, gds, gds_variant, dx):
    """A's Metal1 (exactly v1_side wide on Metal2 track 0) moved by 0.005 um: no landing fits."""
    def edit(ly, top):
        for shapes, s in under_text(R, ly, top, "A"):
            s.transform(db.Trans(dx, 0))
        t = texts(R, ly, top)["A"]
        t.transform(db.Trans(dx, 0))
    res = results(tc, R, gds_variant(gds["INV_X1"], edit))
    assert [k for k, r in res.items() if not r.ok] == ["pin A"]
    assert res["pin A"].text.startswith("0 crossing(s)")


def crossing(R):
    """The crossing of Metal2 track 0 and Metal1 track 4 in INV_X1's A column (dbu)."""
    return u(R.m2_track(0)), u(R.m1_track(4))


@pytest.mark.parametrize("rotated", [False, True])
@pytest.mark.parametrize("short, ok", [(0, True), (5, False)])
def test_pin_strip_landing(tc, R, gds, gds_variant, rotated, short, ok):
    """A cut down to one landing at one crossing (v1_side across, v1_end along, or turned): the
    exact fit passes with one crossing, 0.005 um short fails."""
    x, y = crossing(R)
    hx, hy = u(R.v1_side / 2), u(R.v1_end / 2)
    if rotated:
        hx, hy = hy, hx
    box = db.Box(x - hx, y - hy, x + hx, y + hy - short)

    def edit(ly, top):
        set_pin(R, ly, top, "A", box)
    res = results(tc, R, gds_variant(gds["INV_X1"], edit))
    assert res["pin A"].ok is ok, res["pin A"].text
    assert res["pin A"].text.startswith(f"{1 if ok else 0} crossing(s)")
    assert all(r.ok for k, r in res.items() if k != "pin A")


def strip_with_neighbours(R, boxes):
    """An edit: A cut to the exact landing at its crossing, plus the given Metal1 boxes in order."""
    x, y = crossing(R)
    hx, hy = u(R.v1_side / 2), u(R.v1_end / 2)

    def edit(ly, top):
        set_pin(R, ly, top, "A", db.Box(x - hx, y - hy, x + hx, y + hy))
        for b in boxes(x + hx, y + hy, y - hy):
            top.shapes(layer(R, ly, "Metal1.drawing")).insert(b)
    return edit


@pytest.mark.parametrize("less, ok", [(0, True), (5, False)])
def test_pin_landing_spacing_side(tc, R, gds, gds_variant, less, ok):
    """Another Metal1 beside the landing at M1.b passes, 0.005 um nearer fails."""
    gap = u(R.rule("M1_b")) - less
    edit = strip_with_neighbours(R, lambda right, top, bottom: [
        db.Box(right + gap, bottom, right + gap + 200, top)])
    res = results(tc, R, gds_variant(gds["INV_X1"], edit))
    assert res["pin A"].ok is ok, res["pin A"].text
    if not ok:
        assert "of those closer than M1.b 0.18 to other Metal1: 1" in res["pin A"].text


@pytest.mark.parametrize("a, ok", [(128, True), (127, False)])
def test_pin_landing_spacing_corner_is_euclidean(tc, R, gds, gds_variant, a, ok):
    """Metal1 off the landing's corner by a, a on both axes: 0.128 * sqrt 2 = 0.181 >= M1.b passes,
    0.127 * sqrt 2 = 0.1796 fails (the kit's M1.b check is Euclidean)."""
    assert (2 * a * a >= u(R.rule("M1_b")) ** 2) is ok
    edit = strip_with_neighbours(R, lambda right, top, bottom: [
        db.Box(right + a, top + a, right + a + 100, top + a + 100)])
    res = results(tc, R, gds_variant(gds["INV_X1"], edit))
    assert res["pin A"].ok is ok, res["pin A"].text


@pytest.mark.parametrize("near_first", [True, False])
def test_pin_landing_nearest_of_two_neighbours(tc, R, gds, gds_variant, near_first):
    """Two Metal1 neighbours, one 0.005 um nearer than M1.b, one far: fails in either order."""
    gap = u(R.rule("M1_b"))

    def near(right, top, bottom):
        return db.Box(right + gap - 5, bottom, right + gap + 195, top)

    def far(right, top, bottom):
        return db.Box(right - 300, top + 400, right, top + 600)
    order = [near, far] if near_first else [far, near]
    edit = strip_with_neighbours(R, lambda *a: [f(*a) for f in order])
    res = results(tc, R, gds_variant(gds["INV_X1"], edit))
    assert not res["pin A"].ok and res["pin A"].text.startswith("0 crossing(s)")


def test_pin_text_on_no_metal1(tc, R, gds, gds_variant):
    def edit(ly, top):           # between the A and Y columns, on the wells' edge: no Metal1
        texts(R, ly, top)["A"].text = db.Text("A", db.Trans(db.Point(u(0.72), u(R.well_y))))
    res = results(tc, R, gds_variant(gds["INV_X1"], edit))
    assert not res["pin A"].ok and "is on no Metal1" in res["pin A"].text


# -- wells -------------------------------------------------------------------------------------

@pytest.mark.parametrize("name, rule", [("NWell.drawing", "NWell"), ("pSD.drawing", "pSD")])
@pytest.mark.parametrize("dy", [10, -10])
def test_well_edge_off(tc, R, gds, gds_variant, name, rule, dy):
    edge = u(R.well_y)

    def edit(ly, top):
        edit_boxes(R, ly, top, [name], lambda b: b.bottom == edge,
                   lambda b: db.Box(b.left, b.bottom + dy, b.right, b.top))
    res = results(tc, R, gds_variant(gds["INV_X1"], edit))
    assert [k for k, r in res.items() if not r.ok] == [rule]
    assert f"lowest edge at {(edge + dy) / 1000:g}, not at wells.edge_y 2.52" in res[rule].text


def test_nwell_short_of_top_fails(tc, R, gds, gds_variant):
    H = u(R.height)

    def edit(ly, top):
        edit_boxes(R, ly, top, ["NWell.drawing"], lambda b: b.top == H,
                   lambda b: db.Box(b.left, b.bottom, b.right, H - 5))
    res = results(tc, R, gds_variant(gds["FILL1"], edit))
    assert [k for k, r in res.items() if not r.ok] == ["NWell"]
    assert "NWell does not cover [0, 0.48] x [2.52, 5.04]" in res["NWell"].text


def test_nwell_island_fails(tc, R, gds, gds_variant):
    def edit(ly, top):
        top.shapes(layer(R, ly, "NWell.drawing")).insert(db.Box(0, 1000, 480, 1500))
    assert failed(tc, R, gds_variant(gds["FILL1"], edit)) == ["NWell"]


@pytest.mark.parametrize("cell", ["INV_X1", "FILL1"])
def test_psd_below_edge_in_non_tap_cell(tc, R, gds, gds_variant, cell):
    """The ptap's pSD strip under VSS, allowed in TAP only."""
    half = u(R.rail_w / 2)

    def edit(ly, top):
        top.shapes(layer(R, ly, "pSD.drawing")).insert(db.Box(0, -half + 40, 480, half - 40))
    res = results(tc, R, gds_variant(gds[cell], edit))
    assert [k for k, r in res.items() if not r.ok] == ["pSD"]
    assert "below the wells' edge in a cell other than the tap cell TAP" in res["pSD"].text


@pytest.mark.parametrize("grow, ok", [(40, True), (45, False)])
def test_tap_psd_strip_band(tc, R, gds, gds_variant, grow, ok):
    """TAP's pSD strip ([-0.18, 0.18]) grown to the VSS band [-0.22, 0.22] passes, 0.005 um past
    it fails."""
    strip = u(R.tie_h / 2 + R.rule("pSD_c1"))

    def edit(ly, top):
        edit_boxes(R, ly, top, ["pSD.drawing"], lambda b: b.bottom == -strip,
                   lambda b: db.Box(b.left, b.bottom - grow, b.right, b.top))
    res = results(tc, R, gds_variant(gds["TAP"], edit))
    assert res["pSD"].ok is ok, res["pSD"].text
    assert all(r.ok for k, r in res.items() if k != "pSD")


# -- outline -----------------------------------------------------------------------------------

def edit_outline(R, change):
    def edit(ly, top):
        edit_boxes(R, ly, top, ["prBoundary.boundary"], lambda b: True, change)
    return edit


def test_width_not_whole_sites(tc, R, gds, gds_variant):
    edit = edit_outline(R, lambda b: db.Box(b.left, b.bottom, b.right + 5, b.top))
    res = results(tc, R, gds_variant(gds["INV_X1"], edit))
    assert not res["outline"].ok
    assert "width 1.445 is not a whole number of site.width 0.48" in res["outline"].text


def test_whole_site_wider_passes(tc, R, gds, gds_variant):
    """One site more of outline, rails (Metal1 and pin shapes) and wells: every rule holds."""
    W, site = u(R.width(3)), u(R.site_w)

    def edit(ly, top):
        edit_boxes(R, ly, top, ["prBoundary.boundary", "Metal1.drawing", "Metal1.pin",
                                "NWell.drawing", "pSD.drawing"], lambda b: b.right >= W,
                   lambda b: db.Box(b.left, b.bottom, b.right + site, b.top))
    res = results(tc, R, gds_variant(gds["INV_X1"], edit))
    assert all(r.ok for r in res.values()), [r.line("INV_X1") for r in res.values()]
    assert "1.92 x 5.04 um = 4 sites" in res["outline"].text


def test_whole_site_wider_outline_only_fails_rails_and_nwell(tc, R, gds, gds_variant):
    site = u(R.site_w)
    edit = edit_outline(R, lambda b: db.Box(b.left, b.bottom, b.right + site, b.top))
    assert failed(tc, R, gds_variant(gds["INV_X1"], edit)) == ["NWell", "rail VDD", "rail VSS"]


@pytest.mark.parametrize("change, message", [
    (lambda b: db.Box(b.left, b.bottom, b.right, b.top + 5), "height 5.045, not site.height 5.04"),
    (lambda b: db.Box(b.left, b.bottom, b.right, b.top - 5), "height 5.035, not site.height 5.04"),
    (lambda b: b.moved(480, 0), "lower left at (0.48, 0), not at the origin"),
])
def test_outline_off(tc, R, gds, gds_variant, change, message):
    res = results(tc, R, gds_variant(gds["FILL1"], edit_outline(R, change)))
    assert not res["outline"].ok and message in res["outline"].text


@pytest.mark.parametrize("count", [0, 2])
def test_not_one_outline(tc, R, gds, gds_variant, count):
    def edit(ly, top):
        shapes = top.shapes(layer(R, ly, "prBoundary.boundary"))
        if count == 0:
            shapes.clear()
        else:
            shapes.insert(db.Box(0, 0, 480, 5040))
    res = results(tc, R, gds_variant(gds["FILL1"], edit))
    assert not any(r.ok for r in res.values())
    assert f"{count} prBoundary.boundary shapes, needs exactly 1" in res["outline"].text
    assert "not checked" in res["NWell"].text


# -- inputs that cannot be checked -------------------------------------------------------------

def run_main(tc, capsys, args):
    rc = tc.main(args)
    out = capsys.readouterr()
    return rc, out.out, out.err


def test_missing_gds(tc, gds, tmp_path, capsys):
    missing = str(tmp_path / "INV_X1.gds")
    rc, out, err = run_main(tc, capsys, [gds["FILL1"], missing])
    assert rc == 1
    assert f"template_check: error: GDS not found: {missing}" in err
    assert out.splitlines()[-1] == "template check: 2 cells, 1 misses"


@pytest.mark.parametrize("source", ["garbled", "empty"])
def test_unreadable_gds(tc, tmp_path, capsys, source):
    path = tmp_path / "INV_X1.gds"        # (*.gds is git-ignored, so the case is kept as .txt)
    if source == "garbled":
        shutil.copy(case("garbled_gds.txt"), path)
    else:
        path.write_bytes(b"")
    rc, out, err = run_main(tc, capsys, [str(path)])
    assert rc == 1
    assert f"template_check: error: GDS {path} cannot be read" in err
    assert out.splitlines()[-1] == "template check: 1 cells, 1 misses"


def test_two_top_cells(tc, gds, gds_variant, capsys):
    path = gds_variant(gds["FILL1"], lambda ly, top: ly.create_cell("STRAY"))
    rc, out, err = run_main(tc, capsys, [path])
    assert rc == 1 and "must hold one top cell, has 2" in err


def rules_variant(tmp_path, old, new):
    """tech/template.toml with one line changed, written in tmp."""
    with open(os.path.join(ROOT, "tech", "template.toml")) as f:
        text = f.read()
    lines = text.splitlines(keepends=True)
    hits = [i for i, line in enumerate(lines) if line.startswith(old)]
    assert len(hits) == 1, f"the rule file has {len(hits)} lines starting {old!r}"
    lines[hits[0]] = new + "\n"
    path = tmp_path / "template.toml"
    path.write_text("".join(lines))
    return str(path)


def test_nokit(tc, gds, tmp_path, capsys):
    rules = rules_variant(tmp_path, "kit = ", 'kit = "nokit"')
    rc, out, err = run_main(tc, capsys, ["--rules", rules, gds["FILL1"]])
    assert rc == 1
    assert "template_check: error:" in err and "nokit" in err
    assert "pass" not in out


def test_cli_nokit_and_missing(gds, tmp_path):
    rules = rules_variant(tmp_path, "kit = ", 'kit = "nokit"')
    for args in (["--rules", rules, gds["FILL1"]], [str(tmp_path / "none.gds")]):
        p = subprocess.run([sys.executable, TOOL] + args, cwd=ROOT, env=kit_env(),
                           capture_output=True, text=True, timeout=120)
        assert p.returncode == 1, p.stdout + p.stderr
        assert "template_check: error:" in p.stderr


def test_missing_rule_file(tc, gds, tmp_path, capsys):
    rc, out, err = run_main(tc, capsys, ["--rules", str(tmp_path / "none.toml"), gds["FILL1"]])
    assert rc == 1 and "rule file not found" in err


@pytest.mark.parametrize("old, new, misses", [
    ("edge_y = ", "edge_y = 2.94", ["NWell", "pSD"]),
    ("width = 0.44", "width = 0.46", ["rail VDD", "rail VSS"]),
    ("height = ", "height = 5.46", ["NWell", "outline", "rail VDD"]),
])
def test_numbers_come_from_the_rule_file(tc, gds, tmp_path, capsys, old, new, misses):
    rules = rules_variant(tmp_path, old, new)
    rc, out, err = run_main(tc, capsys, ["--rules", rules, gds["FILL1"]])
    assert rc == 1, out + err
    assert fail_rules(out) == misses


def fail_rules(out):
    """The rules of the FAIL lines of a report ('CELL  RULE: FAIL: ...'), sorted."""
    return sorted(x.split("  ", 1)[1].split(": ", 1)[0] for x in out.splitlines()
                  if ": FAIL: " in x)


def test_hierarchy_is_read_flat(tc, R, gds, gds_variant):
    """INV_X1's shapes and texts moved into a child cell, shifted by -(0.1, 0.1) and placed back at
    (0.1, 0.1): the same report as the flat cell."""
    def edit(ly, top):
        child = ly.create_cell("CHILD")
        for li in ly.layer_indexes():
            for s in top.shapes(li).each():
                child.shapes(li).insert(s).transform(db.Trans(-100, -100))
            top.shapes(li).clear()
        top.insert(db.CellInstArray(child.cell_index(), db.Trans(100, 100)))
    flat = results(tc, R, gds["INV_X1"])
    deep = results(tc, R, gds_variant(gds["INV_X1"], edit))
    assert [(r.rule, r.ok, r.text) for r in deep.values()] == \
        [(r.rule, r.ok, r.text) for r in flat.values()]


@pytest.mark.parametrize("dx, ok", [(0, True), (5, False)])
def test_psd_past_side_edge(tc, R, gds, gds_variant, dx, ok):
    """pSD reaching the cell's right edge passes; 0.005 um past it fails."""
    def edit(ly, top):
        w, e = u(R.width(3)), u(R.well_y)
        top.shapes(layer(R, ly, "pSD.drawing")).insert(db.Box(w - 200, e, w + dx, e + 400))
    res = results(tc, R, gds_variant(gds["INV_X1"], edit))
    assert res["pSD"].ok is ok, res["pSD"]
    if not ok:
        assert "passes the cell's side edges" in res["pSD"].text
