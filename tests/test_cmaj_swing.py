"""The bench cmaj_swing (benches/cmaj_swing.sp) on stub cells (tests/cases/cmaj/stubs.sp): the
eight-state gap is the least current of the majority-true states less the greatest of the false
ones, whichever states hold them."""
import os
import re

import pytest

from char import sim
from conftest import ROOT, case, extracted

BENCH = os.path.join(ROOT, "benches", "cmaj_swing.sp")
NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
RIGHT = {"000": 0, "001": 0, "010": 0, "011": 10, "100": 0, "101": 10, "110": 10, "111": 10}


def gap(tmp_path, currents):
    stubs = open(case("cmaj/stubs.sp")).read()
    params = " ".join(f"i{s}={v}" for s, v in currents.items())
    lines = [l for l in stubs.splitlines() if not l.startswith(".param")] + [f".param {params}"]
    deck = sim.bench_deck(sim.corners()["tt"], "cmaj_swing on stubs", extracted("INV_X1"),
                          open(BENCH).read(), lines)
    log, rc = sim.ngspice(deck, str(tmp_path))
    assert rc == 0 and not sim.ERROR_WORDS.search(log), sim.tail(log)
    found = re.findall(rf"^gap_ua = ({NUM})\s*$", log, re.M)
    assert len(found) == 1, log[-2000:]
    states = dict(re.findall(rf"^i_out_ua_([01]{{3}}) = ({NUM})\s*$", log, re.M))
    assert sorted(states) == sorted(RIGHT), states
    return float(found[0]), {s: float(v) for s, v in states.items()}


def test_right_stub(tmp_path):
    got, states = gap(tmp_path, RIGHT)
    assert got == pytest.approx(10, abs=1e-3)
    assert all(states[s] == pytest.approx(v, abs=1e-3) for s, v in RIGHT.items())


@pytest.mark.parametrize("changes, want", [
    # the least true current in the first true state, then in the last
    ({"011": 9.0}, 9.0),
    ({"111": 9.0}, 9.0),
    # two true states low by unequal amounts, in both orders
    ({"011": 9.5, "110": 8.5}, 8.5),
    ({"011": 8.5, "110": 9.5}, 8.5),
    # the greatest false current in the first false state, then in the last
    ({"000": 1.0}, 9.0),
    ({"100": 1.0}, 9.0),
    # two false states high by unequal amounts, in both orders
    ({"001": 0.5, "010": 1.5}, 8.5),
    ({"001": 1.5, "010": 0.5}, 8.5),
])
def test_gap_takes_the_least_true_and_the_greatest_false(tmp_path, changes, want):
    got, _ = gap(tmp_path, dict(RIGHT, **changes))
    assert got == pytest.approx(want, abs=1e-3)


def test_and_detector_shows_in_the_gap(tmp_path):
    # an AND (only 111 true) passes a 000-against-111 step but leaves three true states at 0
    got, _ = gap(tmp_path, dict(RIGHT, **{"011": 0, "101": 0, "110": 0}))
    assert got == pytest.approx(0, abs=1e-3)
