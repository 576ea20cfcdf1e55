import os
import subprocess
import sys

import pytest
from liberty.parser import parse_liberty

from conftest import ROOT, extracted
from test_matched import log

sys.path.insert(0, os.path.join(ROOT, "tools"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import kitcompare  # noqa: E402
import matched  # noqa: E402
from kitcompare import CompareError  # noqa: E402


def delays(values=None):
    return matched.read(log(values))


# the arc table's picks

@pytest.mark.parametrize("slow, fast", [(150.0, 90.0), (90.0, 150.0)])
def test_arc_edges_slowest_and_fastest_in_both_orders(slow, fast):
    # A -> S rising: A rise at (B, CI) = 00 and 11, A fall at 01 and 10
    t = kitcompare.arc_edges(delays({"a_rise_b0ci0_s": slow, "a_fall_b1ci0_s": fast}))
    hi, hs, lo, ls = t[("a", "s", "rise")]
    assert (hi, lo) == (max(slow, fast), min(slow, fast))
    assert hs == ("b0ci0" if slow > fast else "b1ci0")
    assert ls == ("b1ci0" if slow > fast else "b0ci0")


def test_arc_edges_keeps_edges_apart():
    t = kitcompare.arc_edges(delays({"ci_rise_a0b1_co": 130.0, "ci_fall_a1b0_co": 70.0}))
    assert t[("ci", "co", "rise")][0] == 130.0 and t[("ci", "co", "rise")][2] == 100.0
    assert t[("ci", "co", "fall")][0] == 100.0 and t[("ci", "co", "fall")][2] == 70.0


# the lines it reads

@pytest.mark.parametrize("text, words", [
    ("energy_a = 1\nenergy_b = 2\n", "2 lines 'energy_...', expected 3"),
    ("energy_a = 1\nenergy_b = 2\nenergy_c =\n", "garbled line"),
    ("energy_a = 1\nenergy_b = 2\nenergy_c = 1e-3fJ\n", "garbled line"),
    ("energy_a = 1\nenergy_a = 2\nenergy_c = 3\n", "given twice"),
    ("", "0 lines")])
def test_values_missing_or_garbled_fails(text, words):
    with pytest.raises(CompareError, match=words):
        kitcompare.values(text, "energy_", 3, "cell at tt")


def test_values_reads_numbers():
    assert kitcompare.values("x\nleak_000 = 4.5e-10\nleak_001 = 1\n", "leak_", 2, "c") == \
        {"000": 4.5e-10, "001": 1.0}


def test_bench_deck_replaces_only_the_cell(monkeypatch, tmp_path):
    bench = tmp_path / "bench.sp"
    bench.write_text("* title\nxda na a vdd vss INV_X1\nxdut a b ci s co vdut vss FA28_X1\n.end\n")
    monkeypatch.setattr(kitcompare, "BENCH", str(bench))
    monkeypatch.setattr(kitcompare, "header", lambda n, c, t: ["* header"])
    deck = kitcompare.bench_deck("OTHER_X1", {"name": "tt"})
    assert "xdut a b ci s co vdut vss OTHER_X1" in deck and "FA28_X1" not in deck
    assert "xda na a vdd vss INV_X1" in deck


def test_bench_deck_without_the_cell_fails(monkeypatch, tmp_path):
    bench = tmp_path / "bench.sp"
    bench.write_text("* title\nxdut a b ci s co vdut vss OTHER_X1\n.end\n")
    monkeypatch.setattr(kitcompare, "BENCH", str(bench))
    with pytest.raises(CompareError, match="no single instance line"):
        kitcompare.bench_deck("FA28_X1", {"name": "tt"})


def test_kit_area_by_hand():
    # two xor2_1 (3.84 x 3.78), and2_1 (2.40 x 3.78), a21o_1 (3.36 x 3.78): 3.78 x 13.44
    assert kitcompare.area(kitcompare.KIT) == pytest.approx(50.8032, abs=1e-6)


def test_missing_netlist_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(kitcompare, "ROOT", str(tmp_path))
    with pytest.raises(CompareError, match="extracted netlist not found"):
        kitcompare.netlists("FA28_X1")


def test_main_without_cells_prints_usage():
    p = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "kitcompare.py")],
                       capture_output=True, text=True)
    assert p.returncode == 2 and "kitcompare.py OUT.md CELL" in p.stderr


# a second simulation: leakage from the comparison's deck against the Liberty's

def test_leakage_against_the_liberty(tmp_path):
    extracted("FA28_X1", "INV_X1")
    corner = kitcompare.sim.corners()["tt"]
    log = kitcompare.run(kitcompare.leak_deck("FA28_X1", corner), str(tmp_path), "FA28_X1 at tt")
    mine = kitcompare.values(log, "leak_", 8, "FA28_X1 at tt")
    lib = parse_liberty(open(os.path.join(ROOT, "lib", "kubaf_tt_1p20V_25C.lib")).read())
    cell = lib.get_groups("cell", "FA28_X1")[0]
    theirs = {}
    for g in cell.get_groups("leakage_power"):
        when = str(g["when"]).strip('"')
        bits = "".join("0" if f"!{p}" in when.split("&") else "1" for p in ("A", "B", "CI"))
        theirs[bits] = float(g["value"]) * 1e-12          # pW
    assert len(theirs) == 8
    for bits, p in mine.items():
        assert p > 0 and p == pytest.approx(theirs[bits], rel=0.02), (bits, p, theirs[bits])


def test_run_fails_on_an_ngspice_error(tmp_path):
    deck = "* broken deck\n.include absent_netlist.spice\nv1 a 0 1\n.end\n"
    with pytest.raises(CompareError, match="FA28_X1 at tt: ngspice"):
        kitcompare.run(deck, str(tmp_path), "FA28_X1 at tt")


def test_tree_outside_a_repository_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(kitcompare, "ROOT", str(tmp_path))
    monkeypatch.setenv("GIT_CEILING_DIRECTORIES", str(tmp_path.parent))
    with pytest.raises(CompareError, match="git describe failed"):
        kitcompare.tree()


@pytest.mark.parametrize("text", [
    "xdut a y vdd vss FA28_X1\nxdut b z vdd vss FA28_X1\n",    # two instances
    "xdut a y vdd vss FA28_X1B\n",                               # another cell's name
    "",
])
def test_swap_instance_wants_exactly_one_line(text):
    assert kitcompare.sim.swap_instance(text, "FA28_X1", "FAMJ_X1") is None


def test_swap_instance_keeps_the_rest():
    text = "* FA28_X1 bench\nxdut a b ci s co vdut vss FA28_X1\n"
    assert kitcompare.sim.swap_instance(text, "FA28_X1", "FAMJ_X1") == \
        "* FA28_X1 bench\nxdut a b ci s co vdut vss FAMJ_X1\n"
