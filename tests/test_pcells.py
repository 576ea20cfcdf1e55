"""DeviceRow coordinates (pcells/kubaf/geom.py), the KUBAF PCell library and the cell scripts
(GuardRing and BiasTrack are in test_guard_ring.py).

Layer numbers come from the kit's layer table through Rules().layer, never from this file.
"""
import os

import klayout.db as db
import pytest

from conftest import CELLS, build_klayout, build_python, case, run
from kubaf.geom import poly_bars, row_geometry
from kubaf.rules import RuleError, snap

L = 0.13


# -- geom.row_geometry -------------------------------------------------------------------------

def nrow(R, wn):
    return row_geometry(R, 0.6, 1, wn, 0, L, "a", "0.24")


def prow(R, wp):
    return row_geometry(R, 0.6, 1, 0, wp, L, "a", "0.24")


def test_nmos_widest_passes(R):
    widest = snap(R.n_top_max - R.n_bottom)
    assert nrow(R, widest).n_act[3] == R.n_top_max


def test_nmos_just_past_widest_fails(R):
    widest = snap(R.n_top_max - R.n_bottom)
    with pytest.raises(RuleError, match=f"NMOS width .* at most {widest}$"):
        nrow(R, snap(widest + R.grid))


def test_pmos_widest_passes(R):
    widest = snap(R.p_top - R.p_bottom_min)
    assert prow(R, widest).p_act[1] == R.p_bottom_min


def test_pmos_just_past_widest_fails(R):
    widest = snap(R.p_top - R.p_bottom_min)
    with pytest.raises(RuleError, match=f"PMOS width .* at most {widest}$"):
        prow(R, snap(widest + R.grid))


@pytest.mark.parametrize("pcx", ["0.24", "0.24,1.8,2.4"])
def test_pcx_wrong_length_fails(R, pcx):
    with pytest.raises(RuleError, match="must give one poly contact x for each of"):
        row_geometry(R, 0.6, 2, 0.74, 1.12, L, "ab", pcx)


def test_gates_wrong_length_fails(R):
    with pytest.raises(RuleError, match="must name 2 gates"):
        row_geometry(R, 0.6, 2, 0.74, 1.12, L, "abc", "0.24,1.8")


def test_no_gate_fails(R):
    with pytest.raises(RuleError, match="at least one gate"):
        row_geometry(R, 0.6, 0, 0.74, 1.12, L, "", "")


def test_negative_width_fails(R):
    with pytest.raises(RuleError):
        row_geometry(R, 0.6, 1, -0.74, 1.12, L, "a", "0.24")


# -- geom.poly_bars ----------------------------------------------------------------------------

def two_gates(R, xa, xb):
    """A two-gate row, gate nets a and b, poly contacts at xa and xb; returns (geometry, bars)."""
    geo = row_geometry(R, 0.6, 2, 0.74, 1.12, L, "ab", f"{snap(xa)},{snap(xb)}")
    return geo, poly_bars(R, geo, "ab", L)


def limits(R):
    """Gate centres, and the poly contact x at which a net's bar ends exactly Gat.b from the
    other net's gate: a's contact right of gate a, b's contact left of gate b."""
    x0, x1 = row_geometry(R, 0.6, 2, 0.74, 1.12, L, "ab", "0,0").gates
    half_pad = R.rule("Cnt_a") / 2 + R.rule("Cnt_d")
    space = R.rule("Gat_b")
    return x0, x1, snap(x1 - L / 2 - space - half_pad), snap(x0 + L / 2 + space + half_pad)


def test_poly_bars_apart_pass(R):
    x0, x1, _, _ = limits(R)
    _, bars = two_gates(R, x0 - 0.3, x1 + 0.3)
    assert bars["a"][1] < bars["b"][0]


@pytest.mark.parametrize("order", ["a_bar_past_b", "b_bar_past_a"])
def test_poly_bar_across_other_gate_fails(R, order):
    x0, x1, _, _ = limits(R)
    xa, xb, net, other = ((x1 + 0.3, x1 + 0.6, "a", "b") if order == "a_bar_past_b"
                          else (x0 - 0.6, x0 - 0.3, "b", "a"))
    message = f"poly bar of gate net '{net}' runs into gate net '{other}'"
    with pytest.raises(RuleError, match=message):
        two_gates(R, xa, xb)


@pytest.mark.parametrize("order", ["b_left_of_b_gate", "a_right_of_a_gate"])
def test_poly_bar_exactly_gat_b_from_other_gate_passes(R, order):
    x0, x1, xa_lim, xb_lim = limits(R)
    if order == "a_right_of_a_gate":
        two_gates(R, xa_lim, x1 + 0.3)
    else:
        two_gates(R, x0 - 0.3, xb_lim)


@pytest.mark.parametrize("order", ["a_right_of_a_gate", "b_left_of_b_gate"])
def test_poly_bar_one_grid_closer_fails(R, order):
    x0, x1, xa_lim, xb_lim = limits(R)
    with pytest.raises(RuleError, match="runs into gate net"):
        if order == "a_right_of_a_gate":
            two_gates(R, xa_lim + R.grid, x1 + 0.3)
        else:
            two_gates(R, x0 - 0.3, xb_lim - R.grid)


def test_poly_bars_of_two_nets_overlapping_fail(R):
    x0, x1, xa_lim, xb_lim = limits(R)
    # Each bar alone keeps Gat.b from the other net's gate, but bar a (contact right of gate a)
    # and bar b (contact left of gate b) overlap between the gates.
    with pytest.raises(RuleError):
        geo, bars = two_gates(R, xa_lim - R.grid, xb_lim)
        assert bars["a"][1] > bars["b"][0]      # they overlap: the case is what it claims to be


# -- the KUBAF library -------------------------------------------------------------------------

def test_library_loads_in_python(R):
    import pya
    from kubaf.library import LIBRARY, load
    lib = load()
    assert lib.name() == LIBRARY == "KUBAF"
    assert sorted(lib.layout().pcell_names()) == ["BiasTrack", "DeviceRow", "GuardRing", "Template"]
    assert pya.Library.library_by_name(R.lib) is not None


def test_library_loads_under_klayout():
    p = run(["klayout", "-zz", "-r", case("load_library.py")])
    assert "KUBAF-LOAD KUBAF BiasTrack DeviceRow GuardRing Template SG13_dev" in p.stdout


# -- cell scripts ------------------------------------------------------------------------------

def test_inv_x1_same_bytes_python_and_klayout(gds, tmp_path):
    out = build_klayout("INV_X1", tmp_path / "INV_X1.gds")
    assert open(out, "rb").read() == open(gds["INV_X1"], "rb").read()


@pytest.mark.parametrize("cell", CELLS)
def test_cell_script_deterministic(gds, tmp_path, cell):
    out = build_python(cell, tmp_path / f"{cell}.gds")
    assert open(out, "rb").read() == open(gds[cell], "rb").read()


def read(path):
    ly = db.Layout()
    ly.read(path)
    return ly


def shapes_on(R, ly, name):
    li = ly.find_layer(*R.layer(name))
    return [] if li is None else list(ly.top_cell().shapes(li).each())


def test_inv_x1_flat_with_metal1_pins(R, gds):
    ly = read(gds["INV_X1"])
    assert [c.name for c in ly.each_cell()] == ["INV_X1"]          # one cell: flat
    texts = {s.text.string: s.text.trans.disp
             for s in shapes_on(R, ly, "Metal1.text") if s.is_text()}
    assert sorted(texts) == ["A", "VDD", "VSS", "Y"]
    pins = db.Region([s.polygon for s in shapes_on(R, ly, "Metal1.pin")])
    m1 = db.Region([s.polygon for s in shapes_on(R, ly, "Metal1.drawing")])
    for net, p in texts.items():
        probe = db.Region(db.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1))
        assert not pins.interacting(probe).is_empty(), f"{net}: no Metal1 pin shape at its text"
        assert not m1.interacting(probe).is_empty(), f"{net}: no Metal1 at its text"


def test_inv_x1_has_no_other_texts(R, gds):
    ly = read(gds["INV_X1"])
    text_li = ly.find_layer(*R.layer("Metal1.text"))
    for li in ly.layer_indexes():
        if li != text_li:
            assert not [s for s in ly.top_cell().shapes(li).each() if s.is_text()], ly.get_info(li)


@pytest.mark.parametrize("cell", ["INV_X1", "TAP"])
def test_no_nbulay(R, gds, cell):
    assert shapes_on(R, read(gds[cell]), "nBuLay.drawing") == []


def test_kit_ntap1_carries_nbulay(R):
    """The kit's ntap1 does draw nBuLay, so TAP's lack of it is the cell kit's doing."""
    import pya
    from kubaf.library import load_kit
    load_kit()
    ly = pya.Layout()
    c = ly.create_cell("ntap1", R.lib, {"w": "0.6u", "l": "0.3u"})
    li = ly.find_layer(*R.layer("nBuLay.drawing"))
    assert li is not None and not c.dbbox(li).empty()


# -- a PCell's error must stop the cell script ---------------------------------------------------

@pytest.mark.parametrize("broken", ["tap_on_one_site", "strap_of_wrong_length"])
def test_pcell_error_stops_cell_script(tmp_path, broken):
    from kubaf.cellkit import CellBuilder
    with pytest.raises((RuleError, RuntimeError)):
        if broken == "tap_on_one_site":
            c = CellBuilder("BROKEN", sites=1)
            c.template(taps=True)                      # a tap needs more than one site
        else:
            c = CellBuilder("BROKEN", sites=3)
            c.template()
            c.row(x0=0.6, ng=1, gates="a", pcx="0.24", nstrap="rrr")   # 3 columns for 1 gate
        c.write(str(tmp_path / "BROKEN.gds"))
    assert os.path.exists(tmp_path / "BROKEN.gds") is False
