"""benches/fatg_side_driver.sp: FATG_X1's A arcs do not depend on the driver of the steady pin B
(second review, case 3), within 2 % against an ideal source."""
import os
import re
import sys

import pytest

from conftest import ROOT, extracted

sys.path.insert(0, os.path.join(ROOT, "tools"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import gen_match  # noqa: E402
import kitcompare  # noqa: E402

BENCH = os.path.join(ROOT, "benches", "fatg_side_driver.sp")
PLAN_FORM = os.path.join(ROOT, "tests", "cases", "side", "FATG_X1_plan_form.sp")
LIMIT = 2.0


def side(tmp_path, corner_name, cell_lines, delays=None):
    """(side_inv1_pct, side_r5k_pct) of the bench with the given lines standing for FATG_X1;
    delays, a dict, takes each delay it printed."""
    inv, = extracted("INV_X1")
    corner = kitcompare.sim.corners()[corner_name]
    deck = kitcompare.sim.bench_deck(corner, "side-driver bench", [inv], open(BENCH).read(),
                                     cell_lines)
    log = kitcompare.run(deck, str(tmp_path), "side-driver bench")
    got = []
    for name in ("side_inv1_pct", "side_r5k_pct"):
        found = re.findall(rf"^{name} = (\S+)$", log, re.M)
        assert len(found) == 1, log[-2000:]
        got.append(float(found[0]))
    found = dict(re.findall(r"^(delay_b\d_\w+) = (\S+)$", log, re.M))
    assert len(found) == 18, log[-2000:]
    if delays is not None:
        delays.update({k: float(v) for k, v in found.items()})
    return tuple(got)


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_fatg_a_arcs_ignore_the_driver_of_b(tmp_path, corner):
    cell, = extracted("FATG_X1")
    inv1, r5k = side(tmp_path, corner, [f".include {cell}"])
    assert inv1 <= LIMIT and r5k <= LIMIT, (inv1, r5k)


def test_delays_against_the_matched_delay_bench(tmp_path):
    # a second simulation: with B held by an INV_X1 the side-driver bench is the matched-delay
    # bench on a walk of A rising, falling and rising again with B = CI = 0 (only S moves); the
    # side-driver bench starts each edge 2 ns after the one before, the walk 3 ns
    cell, = extracted("FATG_X1")
    mine = {}
    side(tmp_path / "side", "tt", [f".include {cell}"], mine)
    corner = kitcompare.sim.corners()["tt"]
    rise, fall = ("a", "rise", 0, 0), ("a", "fall", 0, 0)
    text = kitcompare.sim.swap_instance(gen_match.deck("FA28_X1", [rise, fall, rise]),
                                        "FA28_X1", "FATG_X1")
    deck = kitcompare.deck("FATG_X1", corner, "walk of three edges", text)
    log = kitcompare.run(deck, str(tmp_path), "FATG_X1 at tt")
    for edge, tag in (("rise", "a_rise_b0ci0_after_a_fall_b0ci0"),
                      ("fall", "a_fall_b0ci0_after_a_rise_b0ci0")):
        theirs = re.findall(rf"^delay_{tag}_s = (\S+)$", log, re.M)
        assert len(theirs) == 1, log[-2000:]
        assert mine[f"delay_b0_{edge}_s_inv1"] == pytest.approx(float(theirs[0]), rel=0.02), edge


def test_a_pin_on_a_diffusion_is_seen(tmp_path):
    # the plan's first form puts B's driver in series with the A arcs: past the limit
    inv1, r5k = side(tmp_path, "tt", [f".include {PLAN_FORM}"])
    assert inv1 > LIMIT and r5k > inv1, (inv1, r5k)


def test_a_missing_cell_fails(tmp_path):
    with pytest.raises(kitcompare.CompareError):
        side(tmp_path, "tt", [])
