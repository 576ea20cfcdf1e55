"""tools/lef_writer.py: the site LEF, the cell abstracts, and every input it must refuse.

Cell GDS files are built in tmp by the cell scripts (conftest.gds); broken GDS files are copies of
INV_X1's with one change made here with klayout.db.
"""
import os
import re
import shutil

import klayout.db as db
import pytest

from conftest import CELLS, ROOT, case, cdl


def committed(name):
    with open(os.path.join(ROOT, "lef", f"{name}.lef")) as f:
        return f.read()


def pin_names(text):
    return re.findall(r"^  PIN (\S+)$", text, re.M)


# -- what it writes ----------------------------------------------------------------------------

def test_site_lef(lw, R):
    text = lw.site_lef(R)
    assert ("SITE kubaf12t\n  CLASS CORE ;\n  SYMMETRY Y ;\n  SIZE 0.48 BY 5.04 ;\n"
            "END kubaf12t\n") in text
    assert text.endswith("END LIBRARY\n")
    assert text == committed("kubaf12t")


@pytest.mark.parametrize("cell", CELLS)
def test_built_lef_equals_committed(lw, R, gds, cell):
    assert lw.cell_lef(R, gds[cell], cdl(cell)) == committed(cell)


@pytest.mark.parametrize("cell, klass", [
    ("INV_X1", "CORE"), ("TAP", "CORE WELLTAP"), ("FILL1", "CORE SPACER")])
def test_class(lw, R, gds, cell, klass):
    assert f"\n  CLASS {klass} ;\n" in lw.cell_lef(R, gds[cell], cdl(cell))


def test_inv_x1_pins(lw, R, gds):
    text = lw.cell_lef(R, gds["INV_X1"], cdl("INV_X1"))
    assert pin_names(text) == ["A", "Y", "VDD", "VSS"]
    assert "  PIN A\n    DIRECTION INPUT ;\n    USE SIGNAL ;\n" in text
    assert "  PIN Y\n    DIRECTION OUTPUT ;\n    USE SIGNAL ;\n" in text
    assert "  PIN VDD\n    DIRECTION INOUT ;\n    USE POWER ;\n    SHAPE ABUTMENT ;\n" in text
    assert "  PIN VSS\n    DIRECTION INOUT ;\n    USE GROUND ;\n    SHAPE ABUTMENT ;\n" in text
    assert "SIZE 1.44 BY 5.04 ;" in text


def test_pins_follow_cdl_port_order(lw, R, gds):
    text = lw.cell_lef(R, gds["INV_X1"], case("INV_X1_reordered.cdl"))
    assert pin_names(text) == ["VSS", "Y", "VDD", "A"]


def test_cli_writes_and_fails(lw, gds, tmp_path, capsys):
    out = tmp_path / "INV_X1.lef"
    assert lw.main(["lef_writer.py", "cell", gds["INV_X1"], cdl("INV_X1"), str(out)]) == 0
    assert out.read_text() == committed("INV_X1")
    bad = tmp_path / "bad.lef"
    missing = str(tmp_path / "none.gds")
    assert lw.main(["lef_writer.py", "cell", missing, cdl("INV_X1"), str(bad)]) == 1
    assert "lef_writer: error: GDS not found" in capsys.readouterr().err
    assert not bad.exists()


# -- missing or broken inputs ------------------------------------------------------------------

def fails(lw, R, gds_path, cdl_path, message):
    with pytest.raises(lw.LefError, match=message):
        lw.cell_lef(R, gds_path, cdl_path)


def test_missing_gds(lw, R, tmp_path):
    fails(lw, R, str(tmp_path / "INV_X1.gds"), cdl("INV_X1"), "GDS not found")


def test_garbled_gds(lw, R, tmp_path):
    path = tmp_path / "INV_X1.gds"       # (*.gds is git-ignored, so the case is kept as .txt)
    shutil.copy(case("garbled_gds.txt"), path)
    fails(lw, R, str(path), cdl("INV_X1"), "GDS .*INV_X1.gds cannot be read")


def test_missing_cdl(lw, R, gds, tmp_path):
    fails(lw, R, gds["INV_X1"], str(tmp_path / "INV_X1.cdl"), "INV_X1: CDL not found")


@pytest.mark.parametrize("name, message", [
    ("INV_X1_nosubckt.cdl", "INV_X1: no .SUBCKT INV_X1 in"),
    ("INV_X1_noends.cdl", "INV_X1: .SUBCKT INV_X1 has no .ENDS"),
    ("INV_X1_nopininfo_Y.cdl", "INV_X1: no PININFO direction for Y in"),
    ("INV_X1_badpininfo.cdl", "INV_X1: PININFO entry 'A:X' not understood"),
])
def test_broken_cdl(lw, R, gds, name, message):
    fails(lw, R, gds["INV_X1"], case(name), message)


@pytest.mark.parametrize("name", ["INV_X1_pininfo_noport.cdl", "INV_X1_pininfo_twice.cdl"])
def test_pininfo_not_matching_ports(lw, R, gds, name):
    fails(lw, R, gds["INV_X1"], case(name), "PININFO")


# -- GDS variants of INV_X1 --------------------------------------------------------------------

def layer(R, ly, name):
    return ly.layer(*R.layer(name))


def texts(R, ly, top, name="Metal1.text"):
    return {s.text.string: s for s in top.shapes(layer(R, ly, name)).each() if s.is_text()}


def free_point(R, ly, top):
    """A point of INV_X1 (dbu) with no Metal1: between the A and Y strips, on the wells' edge."""
    p = db.Point(round(0.72 / ly.dbu), round(R.well_y / ly.dbu))
    m1 = db.Region(top.shapes(layer(R, ly, "Metal1.drawing")))
    assert m1.interacting(db.Region(db.Box(p, p).enlarged(1))).is_empty()
    return p


def test_text_of_no_port(lw, R, gds, gds_variant):
    def edit(ly, top):
        y = texts(R, ly, top)["VSS"].text.trans.disp
        top.shapes(layer(R, ly, "Metal1.text")).insert(db.Text("Z", db.Trans(y)))
    fails(lw, R, gds_variant(gds["INV_X1"], edit), cdl("INV_X1"),
          "INV_X1: Metal1 text Z is no port of the CDL")


def inner_text(R, ly, top, where):
    """Text n1 (an inner net of INV_X1_inner.cdl) at where: "free" on a Metal1 box drawn at a
    point with no Metal1, "bare" there with no box, "pin" on the VSS pin."""
    if where == "pin":
        p = texts(R, ly, top)["VSS"].text.trans.disp
    else:
        p = free_point(R, ly, top)
    if where == "free":
        top.shapes(layer(R, ly, "Metal1.drawing")).insert(db.Box(p, p).enlarged(80))
    top.shapes(layer(R, ly, "Metal1.text")).insert(db.Text("n1", db.Trans(p)))


@pytest.mark.parametrize("schematic", ["INV_X1_inner.cdl", "INV_X1_inner_x.cdl"])
def test_text_of_an_inner_net_is_no_pin(lw, R, gds, gds_variant, schematic):
    # n1 is a resistor's node in one CDL, a subcircuit instance's third node in the other
    path = gds_variant(gds["INV_X1"], lambda ly, top: inner_text(R, ly, top, "free"))
    text = lw.cell_lef(R, path, case(schematic))
    assert pin_names(text) == ["A", "Y", "VDD", "VSS"]
    obs = text[text.index("  OBS"):]
    assert "LAYER Metal1 ;" in obs


@pytest.mark.parametrize("where, message", [
    ("pin", "the text of inner net n1 is on a Metal1 pin shape"),
    ("bare", "the text of inner net n1 is not on Metal1"),
])
def test_text_of_an_inner_net_off_its_place(lw, R, gds, gds_variant, where, message):
    path = gds_variant(gds["INV_X1"], lambda ly, top: inner_text(R, ly, top, where))
    fails(lw, R, path, case("INV_X1_inner.cdl"), message)


def test_port_without_text(lw, R, gds, gds_variant):
    def edit(ly, top):
        top.shapes(layer(R, ly, "Metal1.text")).erase(texts(R, ly, top)["A"])
    fails(lw, R, gds_variant(gds["INV_X1"], edit), cdl("INV_X1"),
          "INV_X1: port A has no Metal1 text in the top cell")


def test_port_text_on_metal2_only(lw, R, gds, gds_variant):
    def edit(ly, top):
        s = texts(R, ly, top)["A"]
        top.shapes(layer(R, ly, "Metal2.text")).insert(s.text)
        top.shapes(layer(R, ly, "Metal1.text")).erase(s)
    fails(lw, R, gds_variant(gds["INV_X1"], edit), cdl("INV_X1"),
          "INV_X1: port A has no Metal1 text in the top cell")


def test_text_off_metal1(lw, R, gds, gds_variant):
    def edit(ly, top):
        s = texts(R, ly, top)["A"]
        s.text = db.Text("A", db.Trans(free_point(R, ly, top)))
    fails(lw, R, gds_variant(gds["INV_X1"], edit), cdl("INV_X1"),
          "INV_X1: the text of port A is not on Metal1$")


def test_text_off_pin_shape(lw, R, gds, gds_variant):
    def edit(ly, top):
        top.shapes(layer(R, ly, "Metal1.pin")).clear()
    fails(lw, R, gds_variant(gds["INV_X1"], edit), cdl("INV_X1"),
          "INV_X1: the text of port A is not on a Metal1 pin shape")


def test_two_ports_on_one_shape(lw, R, gds, gds_variant):
    def edit(ly, top):
        t = texts(R, ly, top)
        t["Y"].text = db.Text("Y", t["A"].text.trans)
    fails(lw, R, gds_variant(gds["INV_X1"], edit), cdl("INV_X1"),
          "INV_X1: port Y shares its Metal1 with another port")


def outline(R, gds_variant, src, dx0=0, dy0=0, dx1=0, dy1=0, extra=False):
    """INV_X1 with its prBoundary box moved by the given dbu on each side (or a second box)."""
    def edit(ly, top):
        shapes = top.shapes(layer(R, ly, "prBoundary.boundary"))
        (s,) = list(shapes.each())
        b = s.box
        s.box = db.Box(b.left + dx0, b.bottom + dy0, b.right + dx1, b.top + dy1)
        if extra:
            shapes.insert(db.Box(0, 0, 10, 10))
    return gds_variant(src, edit)


@pytest.mark.parametrize("dx, width", [(5, "1.445"), (-5, "1.435")])
def test_width_not_whole_sites(lw, R, gds, gds_variant, dx, width):
    fails(lw, R, outline(R, gds_variant, gds["INV_X1"], dx1=dx), cdl("INV_X1"),
          f"INV_X1: width {width}0* is not a whole number of 0.48 um sites")


@pytest.mark.parametrize("dy, height", [(5, "5.045"), (-5, "5.035")])
def test_height_off_row(lw, R, gds, gds_variant, dy, height):
    fails(lw, R, outline(R, gds_variant, gds["INV_X1"], dy1=dy), cdl("INV_X1"),
          f"INV_X1: height {height}0* is not the row's 5.04")


def test_whole_sites_wider_outline_passes(lw, R, gds, gds_variant):
    text = lw.cell_lef(R, outline(R, gds_variant, gds["INV_X1"], dx1=480), cdl("INV_X1"))
    assert "SIZE 1.92 BY 5.04 ;" in text


def test_outline_off_origin(lw, R, gds, gds_variant):
    fails(lw, R, outline(R, gds_variant, gds["INV_X1"], dx0=5, dx1=5), cdl("INV_X1"),
          "INV_X1: the outline must start at 0,0")


def test_two_outlines(lw, R, gds, gds_variant):
    fails(lw, R, outline(R, gds_variant, gds["INV_X1"], extra=True), cdl("INV_X1"),
          "INV_X1: needs exactly one prBoundary outline box, has 2")


def test_two_top_cells(lw, R, gds, gds_variant):
    def edit(ly, top):
        ly.create_cell("STRAY")
    fails(lw, R, gds_variant(gds["INV_X1"], edit), cdl("INV_X1"), "must hold one top cell, has 2")


@pytest.mark.parametrize("dx, ok", [(0, True), (1, False)])
def test_text_at_metal1_edge(lw, R, gds, gds_variant, dx, ok):
    """A's text on the right edge of its Metal1 is on it; one database unit beyond is not."""
    def edit(ly, top):
        s = texts(R, ly, top)["A"]
        pos = s.text.trans.disp
        m1 = db.Region(top.shapes(layer(R, ly, "Metal1.drawing"))).merged()
        right = [p for p in m1.each() if p.inside(db.Point(pos.x, pos.y))][0].bbox().right
        s.text = db.Text("A", db.Trans(db.Vector(right + dx, pos.y)))
        # A pin shape under the text either way, so that only the Metal1 decides.
        top.shapes(layer(R, ly, "Metal1.pin")).insert(db.Box(right - 10, pos.y - 10,
                                                             right + 10, pos.y + 10))
    path = gds_variant(gds["INV_X1"], edit)
    if ok:
        assert "PIN A" in lw.cell_lef(R, path, cdl("INV_X1"))
    else:
        fails(lw, R, path, cdl("INV_X1"), "INV_X1: the text of port A is not on Metal1$")


# -- blocks (current-mode cells in a guard ring) ------------------------------------------------

@pytest.fixture(scope="module")
def ibias(tmp_path_factory):
    from conftest import build_python
    return build_python("IBIAS", tmp_path_factory.mktemp("ibias") / "IBIAS.gds")


def block_fails(lw, R, gds_path, message):
    with pytest.raises(lw.LefError, match=message):
        lw.cell_lef(R, gds_path, cdl("IBIAS"), block=True)


def test_block_lef_equals_committed(lw, R, ibias):
    text = lw.cell_lef(R, ibias, cdl("IBIAS"), block=True)
    assert text == committed("IBIAS")
    assert "\n  CLASS BLOCK ;\n" in text and "  SITE " not in text and "ABUTMENT" not in text
    assert pin_names(text) == ["VDD", "VSS", "IB"]
    # IB on the rule file's Metal3 bias track (y 0.32 to 0.52), the whole block wide
    assert re.search(r"  PIN IB\n    DIRECTION OUTPUT ;\n    USE SIGNAL ;\n    PORT\n"
                     r"      LAYER Metal3 ;\n        RECT 0 0.32 27.36 0.52 ;\n    END\n", text)
    assert "SIZE 27.36 BY 15.12 ;" in text


def test_block_as_a_row_cell_fails(lw, R, ibias):
    with pytest.raises(lw.LefError, match="height 15.12 is not the row's 5.04"):
        lw.cell_lef(R, ibias, cdl("IBIAS"))


def test_block_height_off_the_rows_fails(lw, R, ibias, gds_variant):
    def edit(ly, top):
        li = layer(R, ly, "prBoundary.boundary")
        box = next(top.shapes(li).each()).bbox()
        top.shapes(li).clear()
        top.shapes(li).insert(db.Box(box.left, box.bottom, box.right, box.top + 10))
    block_fails(lw, R, gds_variant(ibias, edit), "height 15.13 is not a whole number of 5.04 um rows")


def test_block_pin_text_without_pin_shape_fails(lw, R, ibias, gds_variant):
    def edit(ly, top):
        top.shapes(layer(R, ly, "Metal3.pin")).clear()
    block_fails(lw, R, gds_variant(ibias, edit), "the text of port IB is not on a Metal3 pin shape")


def test_block_pin_text_off_its_metal_fails(lw, R, ibias, gds_variant):
    def edit(ly, top):
        t = texts(R, ly, top, "Metal3.text")["IB"]
        top.shapes(layer(R, ly, "Metal3.text")).erase(t)
        top.shapes(layer(R, ly, "Metal3.text")).insert(db.Text("IB", db.Trans(db.Vector(0, 5000))))
    block_fails(lw, R, gds_variant(ibias, edit), "the text of port IB is not on Metal3")


def test_block_without_its_bias_text_fails(lw, R, ibias, gds_variant):
    def edit(ly, top):
        top.shapes(layer(R, ly, "Metal3.text")).clear()
    block_fails(lw, R, gds_variant(ibias, edit), "port IB has no Metal1 or Metal2 or Metal3 text")
