import ast
import os
import re
import sys
from collections import Counter

import pytest

from conftest import ROOT

sys.path.insert(0, os.path.join(ROOT, "study"))
import sizing as st  # noqa: E402

FIGURES = {"skew_pct": 15.0, "spread_edge_pct": 40.0, "spread_pct": 45.0, "worst_ps": 250.0,
           "out_slew_ps": 85.0, "chain_rise_ps": 700.0, "chain_fall_ps": 720.0}
LOG = "\n".join(f"{k} = {v}" for k, v in FIGURES.items()) + "\n"


def cell_script_value(cell, name):
    """A constant of the layout script, read without klayout; a Space between strips is left
    out."""
    tree = ast.parse(open(os.path.join(ROOT, "cells", cell, f"{cell}.py")).read())
    for node in tree.body:
        if isinstance(node, ast.Assign) and node.targets[0].id == name:
            if isinstance(node.value, ast.List):
                node.value.elts = [e for e in node.value.elts if not isinstance(e, ast.Call)]
            return ast.literal_eval(node.value)
    raise AssertionError(f"no {name} in the layout script of {cell}")


def devices(text):
    """Every MOS of a CDL as (type, drain, gate, source, w), source and drain in either order."""
    out = Counter()
    for line in text.splitlines():
        m = re.match(r"^M\S+ (\S+) (\S+) (\S+) \S+ (sg13_lv_\w+) w=([\d.]+)u", line)
        if m:
            d, g, s, kind, w = m.groups()
            out[(kind, tuple(sorted((d, s))), g, round(float(w), 3))] += 1
    return out


DRAWN = [("FA28_X1", 32), ("FAMJ_X1", 34), ("FATG_X1", 28)]


@pytest.mark.parametrize("cell, _", DRAWN)
def test_the_study_form_is_the_layout_scripts(cell, _):
    drawn = st.CELLS[cell]["drawn"]
    assert [tuple(s) for s in cell_script_value(cell, "FORM")] == \
        [tuple(s) for s in st.CELLS[cell]["forms"][drawn]]


@pytest.mark.parametrize("cell, count", DRAWN)
def test_the_committed_schematic_is_the_form_at_the_scripts_widths(cell, count):
    sizes = {g: tuple(w) for g, w in cell_script_value(cell, "SIZES").items()}
    committed = open(os.path.join(ROOT, "cells", cell, f"{cell}.cdl")).read()
    assert devices(committed) == devices(st.cdl(cell, st.CELLS[cell]["drawn"], sizes))
    assert sum(devices(committed).values()) == count


def test_a_split_column_and_gate_give_each_side_its_net():
    sizes = {g: (0.5, 0.7) for g in st.groups("FATG_X1", "strips11")}
    d = devices(st.cdl("FATG_X1", "strips11", sizes))
    # the mux: B_b to CO_b through the NMOS gated by H, through the PMOS gated by H_b
    assert d[("sg13_lv_nmos", ("B_b", "CO_b"), "H", 0.5)] == 1
    assert d[("sg13_lv_pmos", ("B_b", "CO_b"), "H_b", 0.7)] == 1
    assert d[("sg13_lv_nmos", ("B_b", "CO_b"), "H_b", 0.5)] == 0
    # the split gate of the restoring pair, its track left out of the net
    assert d[("sg13_lv_nmos", ("A_b", "H"), "B_b", 0.5)] == 1
    assert d[("sg13_lv_pmos", ("A_b", "H"), "B1", 0.7)] == 1


def test_the_built_form_is_the_28_transistor_cell():
    sizes = st.parse_sizes("FA28_X1", "coinv=0.30/0.30,carry=0.78/1.36,par=0.40/0.60,"
                           "pair=0.91/0.51,ser=0.60/0.80,sinv=0.62/0.66", "built")
    text = st.cdl("FA28_X1", "built", sizes)
    assert sum(devices(text).values()) == 28
    assert devices(text)[("sg13_lv_pmos", ("COUT_b", "p3"), "COUT_b", 0.51)] == 0
    assert devices(text)[("sg13_lv_pmos", ("SUM_b", "p3"), "COUT_b", 0.51)] == 1


def test_pin_width():
    sizes = st.parse_sizes("FA28_X1", "out=0.74/1.30,par=0.30/0.50,carry=0.915/1.36,"
                           "ser=0.74/1.30", "row22c")
    w = st.pin_width("FA28_X1", "row22c", sizes)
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
        st.parse_sizes("FA28_X1", text, "row22c")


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


BARS = [(cell, key, bar) for cell in sorted(st.CELLS) for key, bar in
        sorted(st.CELLS[cell]["bars"].items())]


@pytest.mark.parametrize("cell, key, bar", BARS)
def test_cost_rises_just_past_each_bar(cell, key, bar):
    base = dict(FIGURES, hold_error_pct=0.0, h_error_pct=0.0, spread_edge_pct=20.0,
                skew_pct=10.0, out_slew_ps=60.0)
    at, past = dict(base, **{key: bar}), dict(base, **{key: bar * 1.001})
    aim = st.CELLS[cell]["aims"].get(key, (1.0, 0.0))
    step = aim[1] * bar * 0.001 / aim[0]
    assert st.cost(cell, past) - st.cost(cell, at) == pytest.approx(5 * 0.001 + step)


@pytest.mark.parametrize("cell, key", [(c, k) for c in sorted(st.CELLS)
                                       for k in sorted(st.CELLS[c]["aims"])])
@pytest.mark.parametrize("low, high", [(0.9, 1.1), (1.1, 0.9)])
def test_each_aim_costs_less_when_less(cell, key, low, high):
    scale = st.CELLS[cell]["aims"][key][0] / 2
    a, b = dict(FIGURES, **{key: low * scale}), dict(FIGURES, **{key: high * scale})
    assert (st.cost(cell, a) < st.cost(cell, b)) == (low < high)


def test_bounded_keeps_the_limits():
    s = {"g": (0.80, 1.30)}
    assert st.bounded(s, "g", "n", 1.25) == {"g": (0.915, 1.30)}
    assert st.bounded(s, "g", "p", 1 / 5) == {"g": (0.80, 0.30)}


def test_record_without_runs_fails(tmp_path, monkeypatch):
    monkeypatch.setitem(st.CELLS, "FA28_X1", dict(st.CELLS["FA28_X1"], out=str(tmp_path)))
    with pytest.raises(st.StudyError, match="no runs"):
        st.record("FA28_X1")


def test_kit_chain_without_the_kit_netlists_fails(tmp_path, monkeypatch):
    import kitcompare
    monkeypatch.setitem(st.CELLS, "FA28_X1", dict(st.CELLS["FA28_X1"], out=str(tmp_path)))
    monkeypatch.setattr(kitcompare, "ROOT", str(tmp_path))
    with pytest.raises(st.StudyError, match="extracted netlist not found"):
        st.kit_chain("FA28_X1", ["tt"])


@pytest.mark.parametrize("items", [[(1.7, "a"), (1.6, "b")], [(1.6, "b"), (1.7, "a")]])
def test_cheapest_in_either_order(items):
    assert st.cheapest(items, lambda x: x[0]) == (1.6, "b")


def test_cheapest_of_nothing_fails():
    with pytest.raises(st.StudyError):
        st.cheapest([], lambda x: x)


def test_screen_deck_changes_the_step_ceiling_only():
    text = open(os.path.join(ROOT, "benches", "match_FA28_X1.sp")).read()
    new = st.screen_text(text, "case")
    assert new.count("tran 3p 222n 0 10p") == 1 and "tran 3p 222n 0 3p" not in new
    assert new.replace("tran 3p 222n 0 10p", "tran 3p 222n 0 3p") == text


@pytest.mark.parametrize("edit", [lambda t: t.replace("tran 3p 222n 0 3p", "tran 3p 222n"),
                                  lambda t: t + "tran 3p 222n 0 3p\n"])
def test_screen_deck_without_one_step_line_fails(edit):
    text = open(os.path.join(ROOT, "benches", "match_FA28_X1.sp")).read()
    with pytest.raises(st.StudyError, match="no single line"):
        st.screen_text(edit(text), "case")


def test_chain_body_names_the_four_cells():
    text = open(os.path.join(ROOT, "study", "benches", "fa28_chain.sp")).read()
    body = st.chain_body(text, "KIT_FA")
    assert body.count(" KIT_FA\n") == 4 and " FA28_X1\n" not in body


def test_chain_body_of_three_cells_fails():
    text = open(os.path.join(ROOT, "study", "benches", "fa28_chain.sp")).read()
    three = "\n".join(l for l in text.splitlines() if not l.startswith("xfa3 "))
    with pytest.raises(st.StudyError, match="3 FA28_X1 instances"):
        st.chain_body(three, "KIT_FA")


@pytest.mark.parametrize("values", [[18.0, 20.0, 22.0], [22.0, 18.0, 20.0]])
def test_spread_of_samples_in_either_order(values):
    # by hand: mean 20, deviations -2, 0, 2, sigma = sqrt(8 / 2) = 2
    assert st.spread_of(values) == pytest.approx((18.0, 20.0, 2.0, 22.0))


def test_spread_of_one_sample_fails():
    with pytest.raises(st.StudyError, match="at least two"):
        st.spread_of([20.0])


def write_samples(folder, logs):
    for k, text in enumerate(logs, start=1):
        (folder / f"tt_sample_{k}").mkdir()
        (folder / f"tt_sample_{k}" / "post.log").write_text(text)


def test_sample_figures(tmp_path):
    write_samples(tmp_path, [LOG, LOG.replace("= 15.0", "= 17.0")])
    got = st.sample_figures(str(tmp_path), 2)
    assert got["skew_pct"] == [15.0, 17.0] and got["out_slew_ps"] == [85.0, 85.0]


@pytest.mark.parametrize("logs, samples, match", [
    ([LOG], 2, "no .*tt_sample_2"),
    ([LOG, LOG.replace("= 85.0", "= 8S.0")], 2, "garbled"),
    ([LOG, LOG.replace("out_slew_ps = 85.0\n", "")], 2, "no out_slew_ps"),
    ([LOG, LOG, LOG], 2, "beyond"),
])
def test_sample_figures_fail(tmp_path, logs, samples, match):
    write_samples(tmp_path, logs)
    with pytest.raises(st.StudyError, match=match):
        st.sample_figures(str(tmp_path), samples)
