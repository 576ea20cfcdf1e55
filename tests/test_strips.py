import pytest

import json

from kubaf.rules import RuleError
from kubaf.strips import Space, merge, open_track, sized, track_at


def test_merge_shares_a_column_of_equal_widths_and_net():
    rows = merge([(0.5, 1.0, ["n1", "VSS"], ["A"]), (0.5, 1.0, ["VSS", "Y"], ["B"])])
    assert rows == [[(0.5, 1.0), ["n1", "VSS", "Y"], ["A", "B"]]]


@pytest.mark.parametrize("second", [
    (0.6, 1.0, ["VSS", "Y"], ["B"]),        # another width
    (0.5, 1.0, ["n2", "Y"], ["B"]),         # another net at the shared end
])
def test_merge_breaks_otherwise(second):
    rows = merge([(0.5, 1.0, ["n1", "VSS"], ["A"]), second])
    assert len(rows) == 2 and rows[1][1] == second[2]


def test_open_track_from_either_edge(R):
    # Metal2 keep-out: half a wire plus Mn.b; a landing reaches v1_end / 2 from its centre
    keep = R.rule("Mn_a") / 2 + R.rule("Mn_b")
    gap = R.v1_end / 2 + R.rule("Mn_b")
    below = (1.0, 0.5, 1.2, 1.0)                   # a Metal2 bar under the pin at y = 2.1
    above = (1.0, 3.0, 1.2, 3.5)
    assert open_track(R, [below], 1.1, 2.1)        # reached from the top
    assert open_track(R, [above], 1.1, 2.1)        # reached from the bottom
    assert not open_track(R, [below, above], 1.1, 2.1)
    # a bar just inside the keep-out blocks the track; one just outside does not
    assert not open_track(R, [below, above], 1.2 + keep - 0.005, 2.1)
    assert open_track(R, [below, above], 1.2 + keep + 0.005, 2.1)
    # from the top, a bar below the pin that ends just inside the landing's spacing blocks it
    assert not open_track(R, [(1.0, 0.5, 1.2, 2.1 - gap + 0.005)], 1.1, 2.1)
    assert open_track(R, [(1.0, 0.5, 1.2, 2.1 - gap - 0.005)], 1.1, 2.1)


def test_rows_must_leave_the_tracks_clear(R):
    from kubaf.rules import RuleError
    from kubaf.strips import StripCell
    # track 5 (y = 2.10) with its landing and M1.b below it leaves NMOS up to this width
    top = R.m1_track(5) - R.v1_side / 2 - R.rule("M1_b")
    fits = round(top - R.n_bottom, 3)
    StripCell("T", [(fits, 1.0, ["VSS", "Y"], ["A"])], {"A": 5})
    with pytest.raises(RuleError, match="NMOS top"):
        StripCell("T", [(fits + 0.005, 1.0, ["VSS", "Y"], ["A"])], {"A": 5})
    bottom = R.m1_track(7) + R.v1_side / 2 + R.rule("M1_b")
    fits = round(R.p_top - bottom, 3)
    StripCell("T", [(0.5, fits, ["VSS", "Y"], ["A"])], {"A": 7})
    with pytest.raises(RuleError, match="PMOS bottom"):
        StripCell("T", [(0.5, fits + 0.005, ["VSS", "Y"], ["A"])], {"A": 7})


def test_a_space_breaks_the_sharing():
    from kubaf.strips import Space
    strips = [(0.5, 1.0, ["n1", "VSS"], ["A"]), Space(2), (0.5, 1.0, ["VSS", "Y"], ["B"])]
    rows = merge(strips)
    assert len(rows) == 3 and isinstance(rows[1], Space)


def test_a_space_widens_the_cell(R):
    from kubaf.strips import Space, StripCell
    bare = StripCell("T", [(0.6, 1.0, ["VSS", "Y"], ["A"])], {"A": 5})
    wide = StripCell("T", [Space(3), (0.6, 1.0, ["VSS", "Y"], ["A"]), Space(2)], {"A": 5})
    shift = wide.col_x["Y"][0][0] - bare.col_x["Y"][0][0]
    assert shift == pytest.approx(3 * R.m2_pitch)
    assert wide.c.sites >= bare.c.sites + 5


@pytest.mark.parametrize("x, ok", [
    (0.3, True),                    # left of the wire, and far enough from the column
    (1.0, True),                    # on the wire
    (2.0, False),                   # the wire would cross the column at 1.8
    (1.8 - 0.405 + 0.005, False),   # just inside the keep-out of the column
    (1.8 - 0.405 - 0.005, True),    # just outside it
])
def test_between(x, ok):
    from kubaf.strips import between
    assert between(x, 0.9, 1.2, [1.8], 0.405) is ok


def test_bridge_straps_keep_two_levels_apart(R):
    from kubaf.strips import StripCell
    s = StripCell("T", [(0.6, 1.0, ["n1", "Y", "n2", "VSS", "n1", "n2"],
                         ["A", "B", "A", "B", "C"])], {"Y": 4, "A": 5, "B": 6, "C": 7})
    geos = [g for _, g in s.col_x["n1"]]
    n, p = s.levels(geos)
    apart = R.rule("Mn_a") + R.rule("Mn_b")
    assert n["gap"] - n["rail"] >= apart - 1e-9 and p["rail"] - p["gap"] >= apart - 1e-9
    # the gap level sits on the column: no higher than the NMOS top, no lower than the PMOS bottom
    assert n["gap"] <= geos[0].n_act[3] + 1e-9 and p["gap"] >= geos[0].p_act[1] - 1e-9


def test_rows_too_narrow_for_two_straps(R):
    from kubaf.rules import RuleError
    from kubaf.strips import StripCell
    s = StripCell("T", [(0.3, 0.3, ["n1", "Y", "n1"], ["A", "B"])], {"Y": 4, "A": 5, "B": 6})
    with pytest.raises(RuleError, match="two Metal2 straps"):
        s.levels([g for _, g in s.col_x["n1"]])


@pytest.mark.parametrize("wn, island", [(0.56, True), (0.565, False)])
def test_strap_landing_on_a_narrow_column_makes_up_the_least_metal1_area(R, wn, island):
    # the column's Metal1 (a contact wide, the device tall) is under M1.d just below 0.5625 um
    import pya
    from kubaf.strips import StripCell
    s = StripCell("T", [(wn, 0.0, ["n1", "Y", "n1"], ["A", "B"])], {"A": 5, "B": 6})
    s.strap("n1", "rail", both=False)
    y = s.levels([g for _, g in s.col_x["n1"]], both=False)[0]["rail"]
    li = s.c.layer("Metal1.drawing")
    areas = [sh.dbox.area() for sh in s.c.top.shapes(li).each()
             if sh.dbox.contains(pya.DPoint(s.col_x["n1"][0][0], y))]
    assert len(areas) == 1
    assert (areas[0] >= R.rule("M1_d") - 1e-9) is island


def poly_at(s, x, y):
    """Whether the cell's GatPoly covers the point (x, y)."""
    import pya
    li = s.c.layer("GatPoly.drawing")
    s.c.top.flatten(-1, True)
    return any(sh.dbox.contains(pya.DPoint(x, y)) for sh in s.c.top.shapes(li).each())


def test_a_split_gate_leaves_its_poly_apart_between_the_pads(R):
    from kubaf.strips import StripCell
    s = StripCell("T", [(0.6, 1.0, ["VSS", "Y", ("n1", "p1")], ["A", ("B:4", "C:6")])],
                  {"Y": 5, "A": 5})
    s.gate_contacts()
    (gx, n, p), = s.split_x
    assert (n, p) == ("B:4", "C:6")
    ax = s.gate_x["A"][0]
    between = (R.m1_track(4) + R.m1_track(6)) / 2
    assert poly_at(s, ax, between)                     # a joined gate runs across the gap
    assert not poly_at(s, gx, between)                 # a split one does not
    assert poly_at(s, gx, R.m1_track(4)) and poly_at(s, gx, R.m1_track(6))


def test_a_split_gate_needs_its_pads_two_tracks_apart():
    from kubaf.rules import RuleError
    from kubaf.strips import StripCell
    def cell(gate):
        return StripCell("T", [(0.6, 1.0, ["VSS", "Y"], [gate])], {"Y": 4, "A": 7})
    cell(("B:5", "C:7")).gate_contacts()
    with pytest.raises(RuleError, match="split gate"):
        cell(("B:5", "C:6")).gate_contacts()
    with pytest.raises(RuleError, match="split gate"):
        cell(("B:7", "C:5")).gate_contacts()


def test_a_column_of_two_nets_lists_each_on_its_side():
    from kubaf.strips import StripCell
    s = StripCell("T", [(0.6, 1.0, [("n1", "p1"), "Y", ("VSS", "VDD")], ["A", "B"])],
                  {"A": 5, "B": 6})
    x0 = s.side_x["n"]["n1"][0][0]
    assert s.side_x["p"]["p1"][0][0] == x0
    assert "n1" not in s.col_x and "p1" not in s.col_x      # col_x: one net on both sides
    assert s.col_x["Y"][0][0] > x0


def test_a_space_of_a_length_moves_the_next_column(R):
    from kubaf.strips import Space, StripCell
    bare = StripCell("T", [(0.6, 1.0, ["VSS", "Y"], ["A"])], {"A": 5})
    moved = StripCell("T", [Space(0, um=0.15), (0.6, 1.0, ["VSS", "Y"], ["A"])], {"A": 5})
    assert moved.col_x["Y"][0][0] - bare.col_x["Y"][0][0] == pytest.approx(0.15)


def test_within_keeps_a_pin_landing_inside_its_range(R):
    from kubaf.rules import RuleError
    from kubaf.strips import Space, StripCell

    def cell():
        s = StripCell("T", [Space(3), (0.6, 1.0, ["VSS", "Y"], ["A"]), Space(3)], {"A": 5})
        s.gate_contacts()
        return s
    s = cell()
    ax = s.gate_x["A"][0]
    s.track_pins(("A",), reach=4, within={"A": (ax, ax + 2)})
    (_, box), = [p for p in s.c.pins if p[0] == "A"]
    assert box[0] >= ax - R.rule("Cnt_a") / 2 - R.rule("M1_c1") - 1e-9
    with pytest.raises(RuleError, match="pin A"):
        cell().track_pins(("A",), reach=4, within={"A": (ax + 5, ax + 6)})


def test_device_row_split_must_name_each_gate():
    from kubaf.cellkit import CellBuilder
    from kubaf.rules import RuleError
    c = CellBuilder("T", sites=6)
    with pytest.raises(RuleError, match="split"):
        c.row(x0=0.6, ng=2, wn=0.6, wp=1.0, nstrap="r..", pstrap="r..", gates="..", pcx="",
              split="s")


@pytest.mark.parametrize("dx, k", [(0.0, 9), (-0.005, 8), (0.005, 9), (0.475, 9)])
def test_track_at_a_column_on_beside_or_between_tracks(R, dx, k):
    # track 9 lies at 4.56 um, which divides back to 8.999... and truncates to track 8
    x = R.m2_track(9) + dx
    assert int((R.m2_track(9) - R.m2_offset) / R.m2_pitch) == 8
    assert track_at(R, x) == k


FORM = [("a", ["X", "VSS"], ["A"]), Space(1), ("b", ["VSS", "Y"], ["B"])]
SIZES = {"a": (0.5, 0.7), "b": (0.6, 0.8)}


def test_sized_keeps_the_spaces_and_takes_the_given_widths(tmp_path):
    strips = sized(FORM, SIZES)
    assert strips[0] == (0.5, 0.7, ["X", "VSS"], ["A"]) and isinstance(strips[1], Space)
    given = tmp_path / "sizes.json"
    given.write_text(json.dumps({"form": "f", "sizes": {"a": [0.3, 0.4], "b": [0.6, 0.8]}}))
    assert sized(FORM, SIZES, str(given), "f")[0][:2] == (0.3, 0.4)


@pytest.mark.parametrize("data", [
    {"form": "g", "sizes": {"a": [0.3, 0.4], "b": [0.6, 0.8]}},
    {"form": "f", "sizes": {"a": [0.3, 0.4]}},
    {"form": "f", "sizes": {"a": [0.3, 0.4], "b": [0.6, 0.8], "c": [1, 1]}},
    {"sizes": {"a": [0.3, 0.4], "b": [0.6, 0.8]}},
])
def test_sized_refuses_another_form_or_other_groups(tmp_path, data):
    given = tmp_path / "sizes.json"
    given.write_text(json.dumps(data))
    with pytest.raises(RuleError, match="widths of form f"):
        sized(FORM, SIZES, str(given), "f")


def test_sized_refuses_a_garbled_file(tmp_path):
    given = tmp_path / "sizes.json"
    given.write_text("{form: f")
    with pytest.raises(ValueError):
        sized(FORM, SIZES, str(given), "f")


def low_pin_cell(um):
    """Output Y's column, then after a break and `um` more the column of n1; Y's pin widened
    right, towards n1."""
    from kubaf.strips import Router, StripCell
    s = StripCell("T", [(0.5, 1.0, ["VSS", "Y"], ["A"]), Space(0, um),
                        (0.5, 1.0, ["n1", "VSS"], ["B"])], {"A": 5, "B": 6})
    r = Router(s)
    r.low_pin("Y", 1, 1)
    return s


def metal1_gap(s, left, right):
    """Space between the merged Metal1 shapes through the NMOS row at x left and at x right."""
    import pya
    s.c.top.flatten(-1, True)
    region = pya.Region(s.c.top.begin_shapes_rec(s.c.layer("Metal1.drawing"))).merged()
    y = round((s.col_x["Y"][0][1].n_act[1] + s.col_x["Y"][0][1].n_act[3]) / 2 / s.c.ly.dbu)

    def box(x):
        (poly,) = [p for p in region.each() if p.inside(pya.Point(round(x / s.c.ly.dbu), y))]
        return poly.bbox()
    return (box(right).left - box(left).right) * s.c.ly.dbu


def test_low_pin_keeps_m1b_from_the_next_column(R):
    far = low_pin_cell(1.0)
    gap = metal1_gap(far, far.col_x["Y"][0][0], far.side_x["n"]["n1"][0][0])
    um = round(1.0 - (gap - R.rule("M1_b")), 3)
    # just inside: the drawn pin lies M1.b from n1's column Metal1
    s = low_pin_cell(um)
    assert metal1_gap(s, s.col_x["Y"][0][0], s.side_x["n"]["n1"][0][0]) == \
        pytest.approx(R.rule("M1_b"), abs=1e-6)
    # just past: one step of the kit's 5 nm grid nearer fails, naming the column and its net
    with pytest.raises(RuleError, match=r"pin Y of column 1 .* 0\.175 um from column 2 \(n1\)"):
        low_pin_cell(round(um - 0.005, 3))


def test_low_pin_over_a_column_of_another_net_fails():
    with pytest.raises(RuleError, match=r"column 2 \(n1\) .* less than M1\.b"):
        low_pin_cell(0.0)
