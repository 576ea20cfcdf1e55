import pytest

from kubaf.strips import merge, open_track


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
