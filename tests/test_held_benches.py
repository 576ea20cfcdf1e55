"""The benches of held input states, famj_hold (S and CO of FAMJ_X1) and fatg_level (H of
FATG_X1), run at tt with the INV_X1 drivers and loads extracted and a stub standing for the cell:
each stub is an ideal source of the cell's function, moved by off x VDD in state A=0 B=1 CI=1 and
by early x VDD in state A=0 B=0 CI=1, or with an output's sense inverted."""
import os
import re
import sys

import pytest

from conftest import ROOT, extracted

sys.path.insert(0, os.path.join(ROOT, "tools"))
import kitcompare  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
# bench, its figure, the stub, and the stub's parameters that invert an output's sense
BENCHES = {
    "famj_hold": ("famj_hold.sp", "hold_error_pct", os.path.join(CASES, "hold", "FAMJ_X1_stub.sp"),
                  ("flip_s", "flip_co")),
    "fatg_level": ("fatg_level.sp", "h_error_pct", os.path.join(CASES, "level", "FATG_X1_stub.sp"),
                   ("flip",)),
}


def held(tmp_path, name, cell_lines):
    bench, figure, _, _ = BENCHES[name]
    inv, = extracted("INV_X1")
    corner = kitcompare.sim.corners()["tt"]
    deck = kitcompare.sim.bench_deck(corner, f"{name} bench test", [inv],
                                     open(os.path.join(ROOT, "benches", bench)).read(), cell_lines)
    log = kitcompare.run(deck, str(tmp_path), f"{name} bench")
    found = re.findall(rf"^{figure} = (\S+)$", log, re.M)
    assert len(found) == 1, log[-2000:]
    return float(found[0])


def stub(name, off=0.0, flip=None, early=0.0):
    _, _, path, flips = BENCHES[name]
    params = [f"off={off}", f"early={early}"] + [f"{f}={int(f == flip)}" for f in flips]
    return [f".include {path}", ".param " + " ".join(params)]


@pytest.mark.parametrize("name", BENCHES)
@pytest.mark.parametrize("off", [0.099, 0.101])
def test_one_state_off_by_a_share_of_vdd(tmp_path, name, off):
    # the output in state 011 sits off x VDD from its rail: just inside and just past the 10 % row
    assert held(tmp_path, name, stub(name, off=off)) == pytest.approx(off * 100, abs=0.01)


@pytest.mark.parametrize("name", BENCHES)
@pytest.mark.parametrize("early, off", [(0.05, 0.08), (0.08, 0.05)])
def test_the_worst_of_two_states_in_either_order(tmp_path, name, early, off):
    # state 001 (early in the bench's loop) and state 011 (later) off by unequal shares
    got = held(tmp_path, name, stub(name, off=off, early=early))
    assert got == pytest.approx(max(early, off) * 100, abs=0.01)


@pytest.mark.parametrize("name", BENCHES)
def test_a_correct_cell_scores_near_zero(tmp_path, name):
    assert held(tmp_path, name, stub(name)) < 0.01


@pytest.mark.parametrize("name, flip", [(n, f) for n, b in BENCHES.items() for f in b[3]])
def test_a_swapped_sense_scores_a_full_swing(tmp_path, name, flip):
    assert held(tmp_path, name, stub(name, flip=flip)) == pytest.approx(100, abs=0.01)


@pytest.mark.parametrize("name", BENCHES)
def test_a_missing_cell_fails(tmp_path, name):
    with pytest.raises(kitcompare.CompareError):
        held(tmp_path, name, [])
