import ast
import os
import re
import sys
from collections import Counter

import pytest

from conftest import ROOT

sys.path.insert(0, os.path.join(ROOT, "tools"))
import fa28_sizing as st  # noqa: E402

FIGURES = {"skew_pct": 15.0, "spread_edge_pct": 40.0, "spread_pct": 45.0, "worst_ps": 250.0,
           "out_slew_ps": 85.0, "chain_rise_ps": 700.0, "chain_fall_ps": 720.0}
LOG = "\n".join(f"{k} = {v}" for k, v in FIGURES.items()) + "\n"


def cell_script_value(name):
    """A constant of the layout script, read without klayout."""
    tree = ast.parse(open(os.path.join(ROOT, "cells", "FA28_X1", "FA28_X1.py")).read())
    for node in tree.body:
        if isinstance(node, ast.Assign) and node.targets[0].id == name:
            return ast.literal_eval(node.value)
    raise AssertionError(f"no {name} in the layout script")


def devices(text):
    """Every MOS of a CDL as (type, drain, gate, source, w), source and drain in either order."""
    out = Counter()
    for line in text.splitlines():
        m = re.match(r"^M\S+ (\S+) (\S+) (\S+) \S+ (sg13_lv_\w+) w=([\d.]+)u", line)
        if m:
            d, g, s, kind, w = m.groups()
            out[(kind, tuple(sorted((d, s))), g, round(float(w), 3))] += 1
    return out


def test_the_study_form_is_the_layout_scripts():
    assert [tuple(s) for s in cell_script_value("FORM")] == \
        [(g, c, t) for g, c, t in st.FORMS["row22c"]]


def test_the_committed_schematic_is_the_form_at_the_scripts_widths():
    sizes = {g: tuple(w) for g, w in cell_script_value("SIZES").items()}
    committed = open(os.path.join(ROOT, "cells", "FA28_X1", "FA28_X1.cdl")).read()
    assert devices(committed) == devices(st.cdl("row22c", sizes))
    assert sum(devices(committed).values()) == 32


def test_the_built_form_is_the_28_transistor_cell():
    sizes = st.parse_sizes("coinv=0.30/0.30,carry=0.78/1.36,par=0.40/0.60,pair=0.91/0.51,"
                           "ser=0.60/0.80,sinv=0.62/0.66", "built")
    text = st.cdl("built", sizes)
    assert sum(devices(text).values()) == 28
    assert devices(text)[("sg13_lv_pmos", ("COUT_b", "p3"), "COUT_b", 0.51)] == 0
    assert devices(text)[("sg13_lv_pmos", ("SUM_b", "p3"), "COUT_b", 0.51)] == 1


def test_pin_width():
    sizes = st.parse_sizes("out=0.74/1.30,par=0.30/0.50,carry=0.915/1.36,ser=0.74/1.30",
                           "row22c")
    w = st.pin_width("row22c", sizes)
    assert w["A"] == pytest.approx(0.80 + 2 * 2.275 + 2.04)
    assert w["CI"] == pytest.approx(0.80 + 2.275 + 2.04)


@pytest.mark.parametrize("text, match", [
    ("out=0.74/1.30,par=0.30/0.50,carry=0.915/1.36", "has the groups"),
    ("out=0.74/1.30,par=0.30/0.50,carry=0.915/1.36,ser=0.74/1.30,x=1/1", "has the groups"),
    ("out=0.74,par=0.30/0.50,carry=0.915/1.36,ser=0.74/1.30", "not GROUP=WN/WP"),
    ("out=0.74/1.3o,par=0.30/0.50,carry=0.915/1.36,ser=0.74/1.30", "not GROUP=WN/WP"),
])
def test_sizes_fail(text, match):
    with pytest.raises(st.StudyError, match=match):
        st.parse_sizes(text, "row22c")


def test_figures():
    assert st.figures(LOG, st.MATCH + st.CHAIN, "case") == FIGURES


@pytest.mark.parametrize("text, match", [
    (LOG.replace("chain_fall_ps = 720.0\n", ""), "no chain_fall_ps"),
    (LOG.replace("= 85.0", "= 8S.0"), "garbled"),
    (LOG + "skew_pct = 16\n", "twice"),
    ("", "no skew_pct"),
])
def test_figures_fail(text, match):
    with pytest.raises(st.StudyError, match=match):
        st.figures(text, st.MATCH + st.CHAIN, "case")


@pytest.mark.parametrize("key, bar", sorted(st.BARS.items()))
def test_cost_rises_just_past_each_bar(key, bar):
    at, past = dict(FIGURES, **{key: bar}), dict(FIGURES, **{key: bar * 1.001})
    assert st.cost(past) - st.cost(at) == pytest.approx(5 * 0.001)


@pytest.mark.parametrize("low, high", [(39.0, 41.0), (41.0, 39.0)])
def test_the_least_spread_costs_least(low, high):
    a, b = dict(FIGURES, spread_edge_pct=low), dict(FIGURES, spread_edge_pct=high)
    assert (st.cost(a) < st.cost(b)) == (low < high)


def test_bounded_keeps_the_limits():
    s = {"g": (0.80, 1.30)}
    assert st.bounded(s, "g", "n", 1.25) == {"g": (0.915, 1.30)}
    assert st.bounded(s, "g", "p", 1 / 5) == {"g": (0.80, 0.30)}


def test_record_without_runs_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(st, "RUNS", str(tmp_path / "none.jsonl"))
    with pytest.raises(st.StudyError, match="no runs"):
        st.record()


@pytest.mark.parametrize("items", [[(1.7, "a"), (1.6, "b")], [(1.6, "b"), (1.7, "a")]])
def test_cheapest_in_either_order(items):
    assert st.cheapest(items, lambda x: x[0]) == (1.6, "b")


def test_cheapest_of_nothing_fails():
    with pytest.raises(st.StudyError):
        st.cheapest([], lambda x: x)


def test_screen_deck_changes_the_step_ceiling_only():
    text = open(os.path.join(ROOT, "benches", "match_FA28_X1.sp")).read()
    new = st.screen_text(text)
    assert new.count("tran 3p 222n 0 10p") == 1 and "tran 3p 222n 0 3p" not in new
    assert new.replace("tran 3p 222n 0 10p", "tran 3p 222n 0 3p") == text


@pytest.mark.parametrize("edit", [lambda t: t.replace("tran 3p 222n 0 3p", "tran 3p 222n"),
                                  lambda t: t + "tran 3p 222n 0 3p\n"])
def test_screen_deck_without_one_step_line_fails(edit):
    text = open(os.path.join(ROOT, "benches", "match_FA28_X1.sp")).read()
    with pytest.raises(st.StudyError, match="no single line"):
        st.screen_text(edit(text))


def test_kit_body_names_the_four_cells():
    text = open(os.path.join(ROOT, "benches", "study", "fa28_chain.sp")).read()
    body = st.kit_body(text, "KIT_FA")
    assert body.count(" KIT_FA\n") == 4 and " FA28_X1\n" not in body


def test_kit_body_of_three_cells_fails():
    text = open(os.path.join(ROOT, "benches", "study", "fa28_chain.sp")).read()
    three = "\n".join(l for l in text.splitlines() if not l.startswith("xfa3 "))
    with pytest.raises(st.StudyError, match="3 FA28_X1 instances"):
        st.kit_body(three, "KIT_FA")
