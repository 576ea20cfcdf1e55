import os
import re
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, os.path.join(ROOT, "tools"))
import kitcompare  # noqa: E402

BENCH = os.path.join(ROOT, "benches", "famj_hold.sp")
STUB = os.path.join(ROOT, "tests", "cases", "hold", "FAMJ_X1_stub.sp")
INV = os.path.join(ROOT, "build", "extracted", "INV_X1.spice")


def hold(tmp_path, cell_lines):
    """hold_error_pct of the bench at tt with the INV_X1 drivers and loads extracted and the
    given lines standing for FAMJ_X1."""
    if not os.path.isfile(INV):
        pytest.fail(f"{INV} is missing: run `make extract`")
    corner = kitcompare.sim.corners()["tt"]
    lines = [f"* KUBAF hold bench test at {corner['name']}"] + kitcompare.sim.model_lines(corner)
    lines += [f".param vdd={float(corner['vdd']):.6g}", f".include {INV}"] + cell_lines
    deck = "\n".join(lines) + "\n*" + open(BENCH).read()
    log = kitcompare.run(deck, str(tmp_path), "hold bench")
    found = re.findall(r"^hold_error_pct = (\S+)$", log, re.M)
    assert len(found) == 1, log[-2000:]
    return float(found[0])


def stub(off=0.0, flip_s=0, flip_co=0):
    return [f".include {STUB}", f".param off={off} flip_s={flip_s} flip_co={flip_co}"]


@pytest.mark.parametrize("off", [0.099, 0.101])
def test_one_state_off_by_a_share_of_vdd(tmp_path, off):
    # S in state 011 sits off x VDD above its low rail: just inside and just past the 10 % row
    assert hold(tmp_path, stub(off=off)) == pytest.approx(off * 100, abs=0.01)


def test_a_correct_cell_scores_near_zero(tmp_path):
    assert hold(tmp_path, stub()) < 0.01


@pytest.mark.parametrize("flip", [{"flip_s": 1}, {"flip_co": 1}])
def test_a_swapped_sense_scores_a_full_swing(tmp_path, flip):
    assert hold(tmp_path, stub(**flip)) == pytest.approx(100, abs=0.01)


def test_a_missing_cell_fails(tmp_path):
    with pytest.raises(kitcompare.CompareError):
        hold(tmp_path, [])
