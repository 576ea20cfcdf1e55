"""IBIAS on its extracted netlist at tt: the benches ibias_dc and ibias_start, with the current
against a hand calculation from the rppd's sheet resistance and the diode's VGS of the same run."""
import os
import re
import sys

import pytest

from char import sim
from conftest import ROOT, extracted

sys.path.insert(0, os.path.join(ROOT, "tools"))
import ibias_report  # noqa: E402

CDL = os.path.join(ROOT, "cells", "IBIAS", "IBIAS.cdl")


def run(bench, tmp_path):
    return ibias_report.run(bench, sim.corners()["tt"], str(tmp_path), extracted("IBIAS"))


@pytest.fixture(scope="module")
def dc(tmp_path_factory):
    return run("ibias_dc", tmp_path_factory.mktemp("ibias_dc"))


def sheet_resistance(section="res_typ"):
    lib = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "models",
                       "cornerRES.lib")
    text = open(lib).read()
    body = re.search(rf"^\.LIB {section}\n(.*?)^\.ENDL {section}", text, re.M | re.S).group(1)
    return float(re.search(r"rsh_rppd\s*=\s*(\S+)", body).group(1))


def resistor():
    line = next(l for l in open(CDL) if l.startswith("XR1 "))
    size = dict(re.findall(r"(\w+)=([\d.]+)u?", line))
    return float(size["w"]), float(size["l"]), int(size["b"])


def test_current_against_a_hand_calculation(dc):
    # R = R_sheet (b + 1) l / w, the bends and heads left out (they add about 7 %); the current
    # (VDD - VGS) / R, with VGS the diode's in the same run, mirrored 1:1 to IB
    w, l, b = resistor()
    r_ohm = sheet_resistance() * (b + 1) * l / w
    hand_ua = (dc["vdd_v"] - dc["v_diode_v"]) / r_ohm * 1e6
    assert r_ohm == pytest.approx(260 * 16 * 9.1 / 0.5), r_ohm
    assert abs(dc["i_out_ua"] - hand_ua) <= 0.15 * hand_ua, (dc["i_out_ua"], hand_ua)


def test_supply_figure_by_hand(dc):
    want = (dc["i_132_ua"] - dc["i_108_ua"]) / dc["i_120_ua"] / 0.24 * 100
    assert dc["supply_pct_per_v"] == pytest.approx(want, rel=1e-4)
    # the current grows with the supply, and the corner's own point is the 1.20 V one at tt
    assert dc["i_108_ua"] < dc["i_120_ua"] < dc["i_132_ua"]
    assert dc["i_out_ua"] == pytest.approx(dc["i_120_ua"], rel=1e-4)


def test_output_sinks_more_at_a_higher_ib(dc):
    assert dc["i_ib02_ua"] < dc["i_out_ua"] < dc["i_ib08_ua"]


def test_start_from_power_on(dc, tmp_path):
    got = run("ibias_start", tmp_path)
    assert got["i_end_ua"] == pytest.approx(dc["i_out_ua"], rel=0.01)
    assert 0 < got["start_ns"] < 100


@pytest.mark.parametrize("log, message", [
    ("i_end_ua = 11.5\nstart_ns = 4.8\n", "0 lines 'overshoot_pct = ...'"),
    ("i_end_ua = 11.5\nstart_ns = 4.8\novershoot_pct = 0.1\nstart_ns = 4.9\n", "2 lines 'start_ns"),
    ("i_end_ua = 11.5\nstart_ns = 4.8x\novershoot_pct = 0.1\n", "garbled value of start_ns"),
])
def test_missing_or_garbled_figure_fails(log, message):
    with pytest.raises(ibias_report.ReportError, match=message):
        ibias_report.read(log, ibias_report.BENCHES["ibias_start"], "ibias_start at tt")
