import os
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, os.path.join(ROOT, "study"))
import famjc_study as st  # noqa: E402

HOLD_LOG = """trip_mv = 606.031
hold_error_pct = 99.9947
margin_low_hold_mv = -164.853
margin_high_hold_mv = 199.486
margin_low_switch_mv = -125.454
margin_high_switch_mv = 253.181
"""


def test_read_figures():
    got = st.read_figures(HOLD_LOG, st.HOLD, "case")
    assert got["trip_mv"] == 606.031 and got["margin_low_hold_mv"] == -164.853


@pytest.mark.parametrize("text, match", [
    (HOLD_LOG.replace("trip_mv = 606.031\n", ""), "no trip_mv"),
    (HOLD_LOG.replace("606.031", "6o6.031"), "garbled"),
    (HOLD_LOG + "trip_mv = 600\n", "twice"),
    ("", "no hold_error_pct"),
])
def test_read_figures_fails(text, match):
    with pytest.raises(st.StudyError, match=match):
        st.read_figures(text, st.HOLD, "case")


@pytest.mark.parametrize("values", [[3.0, 9.0], [9.0, 3.0]])
def test_worst_is_the_greatest(values):
    assert st.worst(values, "hold_error_pct") == 9.0


@pytest.mark.parametrize("values", [[-5.0, 12.0], [12.0, -5.0]])
def test_worst_margin_is_the_least(values):
    assert st.worst(values, "margin_low_hold_mv") == -5.0


def test_worst_of_nothing_fails():
    with pytest.raises(st.StudyError):
        st.worst([], "trip_mv")


def test_summary_counts_the_runs_that_held_and_those_without_figures():
    f = st.read_figures(HOLD_LOG, st.HOLD, "case")
    just_in = dict(f, hold_error_pct=10.0)
    just_out = dict(f, hold_error_pct=10.001)
    s = st.summary([("a", just_in), ("b", just_out), ("c", "no run.log")], st.HOLD)
    assert s["runs"] == 3 and s["held"] == 1 and s["failed"] == [("c", "no run.log")]
    assert s["figures"]["hold_error_pct"] == 10.001


def test_deck_replaces_the_instance_only(tmp_path):
    text = st.deck(st.MATCH_DECK, "FA28_X1", "FAMJCM_X1")
    assert "xdut a b ci s co vdut vss FAMJCM_X1" in text
    assert "FA28_X1 on a walk of 72" in text     # the title keeps its words


def test_deck_without_the_instance_fails():
    with pytest.raises(st.StudyError):
        st.deck(st.HOLD_DECK, "FA28_X1", "FAMJCM_X1")


def test_run_folders_in_sample_order(tmp_path):
    for k in (10, 2, 1):
        (tmp_path / "spec" / "b" / f"tt_sample_{k}").mkdir(parents=True)
    got = [os.path.basename(p) for p in st.run_folders(str(tmp_path), "b")]
    assert got == ["tt_sample_1", "tt_sample_2", "tt_sample_10"]


def test_report_shows_a_row_without_figures():
    f = st.read_figures(HOLD_LOG, st.HOLD, "case")
    ok = st.summary([("a", f)], st.HOLD)
    bad = st.summary([("folder", "no run.log")], st.HOLD)
    empty_match = st.summary([("folder", "no post.log")], st.MATCH)
    results = {}
    for cell in st.CELLS:
        results[(cell, "hold", "tt", 0)] = ok if cell == "FAMJC_X1" else bad
        results[(cell, "match", "tt", 0)] = empty_match
    text = st.report(results, ["tt"], 0)
    assert "| FAMJC_X1 | tt | 1 | 99.995 | 606.031 |" in text
    assert "| FAMJCK_X1 | tt | 1 | none |" in text
    assert "FAMJCK_X1, tt: 1 of the row's runs" in text and "no run.log" in text
