"""TERM_IV on its extracted netlist at tt, read by the extracted INV_X1: the benches term_dc and
term_step, with the resistor's drop against a hand calculation from the rhigh sheet resistance,
and the reading of the figures and the rows' margins."""
import os
import re
import sys

import pytest

from char import sim
from conftest import ROOT, case, extracted

sys.path.insert(0, os.path.join(ROOT, "tools"))
import term_report  # noqa: E402

CDL = os.path.join(ROOT, "cells", "TERM_IV", "TERM_IV.cdl")
I_UNIT = 10e-6


def run(bench, tmp_path):
    return term_report.run(bench, sim.corners()["tt"], str(tmp_path),
                           extracted("TERM_IV", "INV_X1"))


@pytest.fixture(scope="module")
def dc(tmp_path_factory):
    return run("term_dc", tmp_path_factory.mktemp("term_dc"))


@pytest.fixture(scope="module")
def step(tmp_path_factory):
    return run("term_step", tmp_path_factory.mktemp("term_step"))


def models(name):
    return open(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice",
                             "models", name)).read()


def sheet_resistance(section="res_typ"):
    body = re.search(rf"^\.LIB {section}\n(.*?)^\.ENDL {section}", models("cornerRES.lib"),
                     re.M | re.S).group(1)
    return float(re.search(r"rsh_rhigh\s*=\s*(\S+)", body).group(1))


def rhigh_model():
    """The rhigh model's width loss (its weff less the r3_cmc card's xw, in um) and its head
    resistance times width (rzspec, ohm um)."""
    text = models("resistors_mod.lib")
    sub = re.search(r"^\.subckt rhigh .*?^\.ends rhigh", text, re.M | re.S).group(0)
    weff = float(re.search(r"\+weff=w-(\S+)", sub).group(1)) * 1e6
    xw = float(re.search(r"\+xw=(\S+)", sub).group(1))
    rzspec = float(re.search(r"\+rzspec=(\S+)", sub).group(1)) * 1e6
    return weff - xw, rzspec


def resistor():
    line = next(l for l in open(CDL) if l.startswith("XR1 "))
    assert " rhigh " in line, line
    size = dict(re.findall(r"(\w+)=([\d.]+)u?", line))
    return float(size["w"]), float(size["l"]), int(size["b"])


def test_resistor_drop_against_a_hand_calculation(dc):
    # R = R_sheet l / w_eff plus a head at each end, w_eff the drawn width less the model's loss
    # (0.04 um in the subcircuit and 0.04 um more in the r3_cmc card). All of I_U flows through
    # the resistor, as S has no other DC path.
    w, l, b = resistor()
    assert b == 0
    loss, rzspec = rhigh_model()
    assert (loss, rzspec) == pytest.approx((0.08, 80.0))
    r_ohm = sheet_resistance() * l / (w - loss) + 2 * rzspec / w
    assert r_ohm == pytest.approx(1360 * 5.8 / 0.42 + 320), r_ohm
    hand_v = I_UNIT * r_ohm
    drop_v = dc["vdd_v"] - dc["v_source_v"]
    assert abs(drop_v - hand_v) <= 0.05 * hand_v, (drop_v, hand_v)


def test_vout_falls_as_the_current_grows(dc):
    levels = [dc[k] for k in ("v_0ua_v", "v_5ua_v", "v_8p5ua_v", "v_unit_v", "v_12p5ua_v",
                              "v_15ua_v", "v_20ua_v")]
    assert all(a > b for a, b in zip(levels, levels[1:])), levels
    # with no current nothing flows: OUT within 2 % of the supply, S above OUT at I_U
    assert dc["v_0ua_v"] > 0.98 * dc["vdd_v"]
    assert dc["v_unit_v"] < dc["v_source_v"] < dc["vdd_v"]


def test_inv_x1_reads_the_levels(dc):
    assert dc["y_unit_v"] > 0.9 * dc["vdd_v"]
    assert dc["y_0ua_v"] < 0.1 * dc["vdd_v"]


def test_step_starts_and_ends_at_the_operating_point(dc, step):
    assert step["v_low_v"] == pytest.approx(dc["v_unit_v"], abs=1e-3)
    assert step["v_back_v"] == pytest.approx(dc["v_unit_v"], abs=1e-3)
    # OUT keeps climbing after 2 ns, and passes INV_X1's trip before 0.70 V
    assert step["v_off_v"] < step["v_end_v"] < dc["v_0ua_v"]
    assert 0 < step["t_y_fall_ns"] < step["t_070_ns"]
    assert (step["t_070_ns"] < 2) == (step["v_off_v"] > 0.70)
    assert 0 < step["t_y_rise_ns"] < 5


def test_rows_from_the_locked_file():
    got = {name: (figure, kind, bound, corners)
           for name, figure, kind, bound, corners in term_report.rows()}
    assert got == {"term_low_tt": ("v_unit_v", "max", 0.55, ["tt"]),
                   "term_low_ss": ("v_unit_v", "max", 0.49, ["ss"]),
                   "term_headroom": ("v_unit_v", "min", 0.35, None),
                   "term_recover": ("v_off_v", "min", 0.70, None)}


def test_a_row_on_a_figure_no_bench_prints_fails():
    with pytest.raises(term_report.ReportError, match="term_step.v_2ns_v is no figure"):
        term_report.rows(case("term/wrong_figure.limits.toml"))


ROWS = [("low_tt", "v_unit_v", "max", 0.55, ["tt"]), ("headroom", "v_unit_v", "min", 0.35, None),
        ("recover", "v_off_v", "min", 0.70, None)]


def test_margins_by_hand():
    results = {"tt": {"v_unit_v": 0.50, "v_off_v": 0.90}, "ss": {"v_unit_v": 0.40, "v_off_v": 0.75}}
    got = term_report.margins(results, ROWS)
    assert got == pytest.approx({("low_tt", "tt"): 0.05, ("headroom", "tt"): 0.15,
                                 ("headroom", "ss"): 0.05, ("recover", "tt"): 0.20,
                                 ("recover", "ss"): 0.05})


@pytest.mark.parametrize("first, second, want", [
    (0.030, 0.010, ("headroom", "ss")),
    (0.010, 0.030, ("low_tt", "tt")),
])
def test_least_margin_in_both_orders(first, second, want):
    margin = {("low_tt", "tt"): first, ("headroom", "ss"): second, ("recover", "ss"): 0.2}
    key, m = term_report.least(margin)
    assert key == want
    assert m == min(first, second)


def test_a_missed_row_is_the_least_margin():
    results = {"tt": {"v_unit_v": 0.57, "v_off_v": 0.90}, "ss": {"v_unit_v": 0.40, "v_off_v": 0.75}}
    key, m = term_report.least(term_report.margins(results, ROWS))
    assert key == ("low_tt", "tt")
    assert m == pytest.approx(-0.02)


@pytest.mark.parametrize("log, message", [
    ("v_low_v = 0.5\nv_off_v = 0.88\nt_070_ns = 0.43\nt_y_fall_ns = 0.23\nv_end_v = 0.98\n"
     "t_y_rise_ns = 0.54\n", "0 lines 'v_back_v = ...'"),
    ("v_low_v = 0.5\nv_off_v = 0.88\nt_070_ns = 0.43\nt_y_fall_ns = 0.23\nv_end_v = 0.98\n"
     "t_y_rise_ns = 0.54\nv_back_v = 0.5\nv_off_v = 0.87\n", "2 lines 'v_off_v"),
    ("v_low_v = 0.5\nv_off_v = 0.88\nt_070_ns =\nt_y_fall_ns = 0.23\nv_end_v = 0.98\n"
     "t_y_rise_ns = 0.54\nv_back_v = 0.5\n", "0 lines 't_070_ns = ...'"),
    ("v_low_v = 0.5\nv_off_v = 0.88v\nt_070_ns = 0.43\nt_y_fall_ns = 0.23\nv_end_v = 0.98\n"
     "t_y_rise_ns = 0.54\nv_back_v = 0.5\n", "garbled value of v_off_v"),
])
def test_missing_or_garbled_figure_fails(log, message):
    with pytest.raises(term_report.ReportError, match=message):
        term_report.read(log, term_report.BENCHES["term_step"], "term_step at tt")
