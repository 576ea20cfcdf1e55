"""The capacitive study's hold bench on FAMJC_X1 at tt: its trip point beside a second simulation
of a lone inverter of the detector's size, and its margins and hold error beside the per-state
lines it prints."""
import os
import re
import sys

import pytest

from conftest import ROOT, extracted

sys.path.insert(0, os.path.join(ROOT, "tools"))
import kitcompare  # noqa: E402

BENCH = os.path.join(ROOT, "study", "benches", "famjc_hold.sp")


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    extracted("FAMJC_X1", "INV_X1")
    corner = kitcompare.sim.corners()["tt"]
    deck = kitcompare.deck("FAMJC_X1", corner, "hold bench test", open(BENCH).read())
    return kitcompare.run(deck, str(tmp_path_factory.mktemp("famjc")), "famjc hold bench")


def one(log, name):
    found = re.findall(rf"^{name} = (\S+)$", log, re.M)
    assert len(found) == 1, name
    return float(found[0])


def test_trip_point_beside_a_lone_inverter(bench, tmp_path):
    """The detector (0.40/0.60 um, CDL) alone, swept in DC: its trip point within 5 mV of the
    bench's, which forces the summing node inside the extracted cell."""
    corner = kitcompare.sim.corners()["tt"]
    lines = kitcompare.sim.deck_head(corner, "lone detector") + [
        "vdd vdd 0 1.2", "vx x 0 0.6",
        "xn y x 0 0 sg13_lv_nmos w=0.40u l=0.13u ng=1",
        "xp y x vdd vdd sg13_lv_pmos w=0.60u l=0.13u ng=1",
        ".control", "set num_threads=1", "dc vx 0.2 1.0 0.5m", "let d = v(y) - v(x)",
        "meas dc trip find v(x) when d=0", "let t = trip * 1000", "echo lone_trip_mv = $&t",
        ".endc", ".end"]
    log = kitcompare.run("\n".join(lines) + "\n", str(tmp_path), "lone detector")
    assert one(bench, "trip_mv") == pytest.approx(one(log, "lone_trip_mv"), abs=5.0)


def test_margins_and_hold_error_from_the_states(bench):
    trip = one(bench, "trip_mv")
    levels = {}
    for when in ("switch", "hold"):
        levels[when] = {s: float(v) for s, v in
                        re.findall(rf"^x_{when}_mv_([01]{{3}}) = (\S+)$", bench, re.M)}
        assert len(levels[when]) == 8
    # five inputs: A, B, CI and COUT_b twice; three or more high: S = 1, X above the trip point
    high = {s for s in levels["hold"] if sum(map(int, s)) + 2 * (sum(map(int, s)) < 2) >= 3}
    assert high == {"001", "010", "100", "111"}
    for when in ("switch", "hold"):
        lv = levels[when]
        low_side = max(v for s, v in lv.items() if s not in high)
        high_side = min(v for s, v in lv.items() if s in high)
        assert one(bench, f"margin_low_{when}_mv") == pytest.approx(trip - low_side, abs=0.01)
        assert one(bench, f"margin_high_{when}_mv") == pytest.approx(high_side - trip, abs=0.01)
    errs = [float(v) for v in re.findall(r"^hold_(?:s|co)_pct_[01]{3} = (\S+)$", bench, re.M)]
    assert len(errs) == 16
    assert one(bench, "hold_error_pct") == pytest.approx(max(errs), abs=1e-3)
