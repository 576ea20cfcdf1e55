import os
import subprocess
import sys

import pytest
from liberty.parser import parse_liberty

from conftest import ROOT, extracted

sys.path.insert(0, os.path.join(ROOT, "tools"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import kitcompare  # noqa: E402
import matched  # noqa: E402
import walk  # noqa: E402
from kitcompare import CompareError  # noqa: E402

BASE = {"delay_": 100.0, "outslew_": 50.0, "slew_": 40.0, "energy_": 30.0}
LEAK = "".join(f"leak_{k:03b} = 1e-10\n" for k in range(8))


def log(changes=None):
    """A bench log of the whole walk, every line at its BASE value, with `changes`
    {line name: value} changed."""
    changes = dict(changes or {})
    lines = []
    for p, t in walk.pairs():
        tag = walk.tag(p, t)
        names = [f"{kind}{tag}_{o}" for o in walk.outputs(t) for kind in ("delay_", "outslew_")]
        names += [f"slew_{tag}", f"energy_{tag}"]
        for n in names:
            lines.append(f"{n} = {changes.pop(n, BASE[n[:n.index('_') + 1]])}")
    assert not changes, f"names not in the bench: {changes}"
    return "\n".join(lines) + "\n"


def delays(changes=None):
    return matched.read(log(changes))[0]


def measured(monkeypatch, text, leak=LEAK):
    monkeypatch.setattr(kitcompare, "bench_deck", lambda n, c: "bench")
    monkeypatch.setattr(kitcompare, "leak_deck", lambda n, c: "leak")
    monkeypatch.setattr(kitcompare, "run",
                        lambda deck, folder, what: text if deck == "bench" else leak)
    return kitcompare.measure("FA28_X1", {"name": "tt"}, "unused")


# the arc table's picks

# A -> S rising over two side states (A rising with B = CI = 0, A falling with B = 1, CI = 0), and
# over two of the three predecessors of one transition (A rising with B = CI = 0)
PICKS = [("a_rise_b0ci0_after_b_fall_a0ci0", "b0ci0 after b_fall_a0ci0",
          "a_fall_b1ci0_after_ci_fall_a1b1", "b1ci0 after ci_fall_a1b1"),
         ("a_rise_b0ci0_after_a_fall_b0ci0", "b0ci0 after a_fall_b0ci0",
          "a_rise_b0ci0_after_ci_fall_a0b0", "b0ci0 after ci_fall_a0b0")]


@pytest.mark.parametrize("one, one_where, other, other_where", PICKS)
@pytest.mark.parametrize("slow, fast", [(150.0, 90.0), (90.0, 150.0)])
def test_arc_edges_slowest_and_fastest_in_both_orders(one, one_where, other, other_where, slow,
                                                      fast):
    t = kitcompare.arc_edges(delays({f"delay_{one}_s": slow, f"delay_{other}_s": fast}))
    hi, hs, lo, ls = t[("a", "s", "rise")]
    assert (hi, lo) == (max(slow, fast), min(slow, fast))
    assert (hs, ls) == ((one_where, other_where) if slow > fast else (other_where, one_where))


def test_arc_edges_keeps_edges_apart():
    t = kitcompare.arc_edges(delays({"delay_ci_rise_a0b1_after_b_rise_a0ci0_co": 130.0,
                                     "delay_ci_fall_a1b0_after_ci_rise_a1b0_co": 70.0}))
    assert t[("ci", "co", "rise")][0] == 130.0 and t[("ci", "co", "rise")][2] == 100.0
    assert t[("ci", "co", "fall")][0] == 100.0 and t[("ci", "co", "fall")][2] == 70.0
    # S moves the other way on both edges and is untouched
    assert t[("ci", "s", "fall")][0] == t[("ci", "s", "fall")][2] == 100.0


def test_arc_edges_without_an_arc_fails():
    d = {k: v for k, v in delays().items() if not (k[1][0] == "b" and k[2] == "co")}
    with pytest.raises(CompareError, match="no delay of b -> co"):
        kitcompare.arc_edges(d)


# hand calculation of the figures table

@pytest.mark.parametrize("first, second", [(102.0, 66.0), (66.0, 102.0)])
def test_summary_by_hand(monkeypatch, first, second):
    changes = {
        # CI rising with A = 0, B = 1: S falls in 150 ps, CO rises in 100 ps
        "delay_ci_rise_a0b1_after_b_rise_a0ci0_s": 150.0,
        "outslew_a_rise_b0ci0_after_a_fall_b0ci0_s": 80.0 if first > second else 60.0,
        "outslew_b_fall_a1ci0_after_ci_fall_a1b1_co": 60.0 if first > second else 80.0,
        "energy_a_rise_b0ci0_after_a_fall_b0ci0": first,
        "energy_ci_fall_a1b0_after_b_fall_a1ci1": second}
    leak = LEAK.replace("leak_101 = 1e-10", "leak_101 = 9e-10")
    s = kitcompare.summary(measured(monkeypatch, log(changes), leak))
    # skew: 50 / 125; CI -> S falling: 12 edges, 11 at 100 ps and one at 150 ps, 50 / 104.1667;
    # both edges: 24 edges, 50 / 102.0833
    assert s["skew_pct"] == pytest.approx(40.0, abs=1e-9)
    assert s["spread_edge_pct"] == pytest.approx(48.0, abs=1e-9)
    assert s["spread_pct"] == pytest.approx(48.97959, abs=1e-4)
    assert s["worst_ps"] == 150.0
    assert s["out_slew_ps"] == 80.0
    # (70 x 30 + 102 + 66) / 72 fJ; (7 x 0.1 + 0.9) / 8 nW
    assert s["energy_mean_fj"] == pytest.approx(31.5, abs=1e-9)
    assert s["energy_max_fj"] == 102.0
    assert s["leak_mean_nw"] == pytest.approx(0.2, abs=1e-9)


def test_report_names_each_edge_and_its_predecessor(monkeypatch):
    m = measured(monkeypatch, log({"delay_a_rise_b0ci0_after_b_fall_a0ci0_s": 150.0,
                                   "delay_a_fall_b1ci0_after_ci_fall_a1b1_s": 90.0,
                                   "outslew_a_rise_b0ci0_after_a_fall_b0ci0_s": 80.0}))
    corners = {"tt": {"name": "tt", "vdd": 1.2, "temp": 25}}
    text = kitcompare.report({("tt", "FA28_X1"): m}, ["FA28_X1"], {"FA28_X1": 30.0}, corners,
                             "abc")
    assert ("| A -> S | rise | 150.0 (b0ci0 after b_fall_a0ci0) | "
            "90.0 (b1ci0 after ci_fall_a1b1) |") in text
    assert "| output slew, slowest (ps) | 80.0 |" in text
    assert "| energy per timed edge, mean of 72 (fJ) | 30.0 |" in text
    assert "walks 72 timed single-input edges" in text


# the lines it reads

def test_measure_reads_the_whole_walk(monkeypatch):
    m = measured(monkeypatch, log())
    assert (len(m["delays"]), len(m["outslews"]), len(m["slews"]), len(m["energy"]),
            len(m["leak"])) == (108, 108, 72, 72, 8)
    assert set(m["energy"]) == set(kitcompare.TAGS)
    assert m["outslews"][(("a", "fall", 0, 0), ("a", "rise", 0, 0), "s")] == 50.0


def drop(text, start):
    lines = text.splitlines(keepends=True)
    i = next(k for k, l in enumerate(lines) if l.startswith(start))
    return "".join(lines[:i] + lines[i + 1:])


@pytest.mark.parametrize("change, words", [
    (lambda t: drop(t, "energy_"), "71 lines 'energy_...', expected 72"),
    (lambda t: drop(t, "slew_"), "71 lines 'slew_...', expected 72"),
    (lambda t: drop(t, "delay_"), "delay lines missing"),
    (lambda t: drop(t, "outslew_"), "outslew lines missing"),
    (lambda t: t.replace("energy_a_rise_b0ci0_after_a_fall_b0ci0 = 30.0",
                         "energy_a_rise_b0ci0_after_a_fall_b0ci0 ="), "garbled line"),
    (lambda t: t.replace("slew_b_rise_a0ci0_after_a_fall_b0ci0 = 40.0",
                         "slew_b_rise_a0ci0_after_a_fall_b0ci0 = 4e1ps"), "garbled line"),
    (lambda t: t.replace("energy_a_rise_b0ci0_after_a_fall_b0ci0 =",
                         "energy_a_rise_b0ci0_after_a_rise_b0ci0 ="), "no edge of the walk"),
    (lambda t: t.replace("delay_a_rise_b0ci0_after_a_fall_b0ci0_s = 100.0",
                         "delay_a_rise_b0ci0_after_a_fall_b0ci0_s = nan"), "garbled line"),
    (lambda t: "", "bench: .*missing"),
])
def test_measure_missing_or_garbled_fails(monkeypatch, change, words):
    with pytest.raises(CompareError, match=words):
        measured(monkeypatch, change(log()))


def test_measure_without_a_leakage_state_fails(monkeypatch):
    with pytest.raises(CompareError, match="leakage: 7 lines 'leak_...', expected 8"):
        measured(monkeypatch, log(), drop(LEAK, "leak_011"))


def test_the_bench_prints_one_slew_and_one_energy_per_timed_edge():
    deck = open(kitcompare.BENCH).read()
    for prefix in ("slew_", "energy_"):
        got = [l.split()[1][len(prefix):] for l in deck.splitlines()
               if l.startswith(f"echo {prefix}")]
        assert sorted(got) == sorted(kitcompare.TAGS), prefix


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
    monkeypatch.setattr(kitcompare, "netlists", lambda n: [])
    deck = kitcompare.bench_deck("OTHER_X1", kitcompare.sim.corners()["tt"])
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
