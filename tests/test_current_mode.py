"""tools/current_mode.py: the rate deck and the levels it holds by hand, and CMAJ_X1's output
current against IBIAS's in the bench cmaj_swing on the extracted blocks."""
import os
import re
import sys

import pytest

from char import sim
from conftest import ROOT, extracted

sys.path.insert(0, os.path.join(ROOT, "tools"))
import block_bench  # noqa: E402
import current_mode  # noqa: E402


def test_rate_deck_by_hand():
    text = current_mode.rate_deck(2)
    # A is high in 110, 111, 101 and 100 (states 4 to 7 of the Gray walk): its complement falls
    # at 5 + 4 x 2 ns and rises at 5 + 8 x 2 ns
    assert "va na 0 pwl(0 {vdd} 13n {1*vdd} {13n+ramp} {0*vdd} 21n {0*vdd} {21n+ramp} {1*vdd})" in text
    assert "tran 5p 23n 0 10p" in text
    assert "meas tran v4 find v(out) at=14.95n" in text and "echo v_4_110 = $&v4" in text


def levels(change=None, vdd=1.2):
    out = {}
    for i, s in enumerate(current_mode.GRAY):
        out[f"v_{i}_{s}"] = 0.4 if current_mode.majority(s) else 1.1
    out.update(change or {})
    return out


@pytest.mark.parametrize("change, bad", [
    ({}, []),
    # a majority state right at VDD - 0.65 V meets its level, 1 mV above does not
    ({"v_5_111": 0.55}, []),
    ({"v_5_111": 0.551}, [("111", 0.551)]),
    # a state without majority right at 0.70 V meets its level, 1 mV below does not
    ({"v_1_001": 0.70}, []),
    ({"v_1_001": 0.699}, [("001", 0.699)]),
    # two misses, given in either order of size
    ({"v_2_011": 0.6, "v_3_010": 0.5}, [("011", 0.6), ("010", 0.5)]),
    ({"v_2_011": 0.9, "v_3_010": 0.6}, [("011", 0.9), ("010", 0.6)]),
])
def test_levels_just_inside_and_past(change, bad):
    assert current_mode.meets(levels(change), 1.2) == bad


def test_missing_level_fails():
    log = "\n".join(f"{k} = {v}" for k, v in levels().items() if k != "v_6_101")
    with pytest.raises(block_bench.BenchError, match="0 lines 'v_6_101"):
        block_bench.read(log, list(levels()), "cmaj_rate")


@pytest.fixture(scope="module")
def swing(tmp_path_factory):
    netlists = extracted("IBIAS", "CMAJ_X1", "TERM_IV", "INV_X1")
    return block_bench.run("cmaj_swing", current_mode.SWING, sim.corners()["tt"],
                           str(tmp_path_factory.mktemp("cmaj_swing")), netlists)


def test_output_current_against_ibias(swing):
    # IB's current, mirrored 1:1 into the NMOS reference and 1:1 to the output: the output current
    # of a majority state lies within 10 % of what IBIAS sinks in the same run
    for s in ("011", "101", "110", "111"):
        assert swing[f"i_out_ua_{s}"] == pytest.approx(swing[f"i_ib_ua_{s}"], rel=0.10)
    for s in ("000", "001", "010", "100"):
        assert abs(swing[f"i_out_ua_{s}"]) < 0.01
    assert swing["gap_ua"] == pytest.approx(swing["least_true_ua"] - swing["most_false_ua"],
                                            abs=1e-3)


def test_report_without_a_netlist_fails(tmp_path, capsys):
    missing = str(tmp_path / "CMAJ_X1.spice")
    out = str(tmp_path / "out.md")
    assert block_bench.report_main(["tool", out], "usage", "missing_report", [missing],
                                   None, None) == 1
    assert "extracted netlist not found" in capsys.readouterr().err
    assert block_bench.report_main(["tool"], "usage", "missing_report", [], None, None) == 2


def fake_rate(monkeypatch, least):
    """ngspice in place: a rate run meets every level when its hold is at least `least` ns, and
    else leaves state 011 high."""
    def run(deck, folder):
        hold = float(re.search(r"each held (\S+) ns", deck).group(1))
        out = levels({} if hold >= least else {"v_2_011": 1.1})
        return "\n".join(f"{k} = {v}" for k, v in out.items()) + "\n", 0
    monkeypatch.setattr(current_mode.sim, "ngspice", run)
    monkeypatch.setattr(current_mode, "NETLISTS", ())
    return current_mode.max_rate(sim.corners()["tt"], "/nonexistent")


@pytest.mark.parametrize("least, passed, missed", [
    (3, 3, 2),        # the shortest hold that passes, and the one just past it
    (6, 6, 5),
    (2, 2, None),     # every hold passes
    (25, None, 20),   # none passes
])
def test_max_rate_takes_the_shortest_passing_hold(monkeypatch, least, passed, missed):
    got, miss = fake_rate(monkeypatch, least)
    assert got == passed
    assert (miss[0] if miss else None) == missed
    if miss:
        assert miss[1] == [("011", 1.1)]


@pytest.fixture(scope="module")
def timing(tmp_path_factory):
    netlists = extracted("IBIAS", "CMAJ_X1", "TERM_IV", "INV_X1")
    corner = sim.corners()["tt"]
    base = tmp_path_factory.mktemp("cmaj_timing")
    step = block_bench.run("cmaj_step", current_mode.STEP, corner, str(base / "step"), netlists)
    return step, current_mode.max_rate(corner, str(base / "rate"))


def test_max_rate_against_the_delays(timing):
    # a second simulation of the same path: a state held for the shortest passing hold must be
    # longer than the step bench's slower delay to the trip point, since the levels lie past it;
    # and the next shorter hold, which missed, must be shorter than that delay plus one hold step
    step, (passed, missed) = timing
    slower_ns = max(step["delay_on_ps"], step["delay_off_ps"]) / 1000
    assert passed is not None and passed > slower_ns, (passed, slower_ns)
    assert missed is not None and missed[0] < slower_ns + 1, (missed, slower_ns)
