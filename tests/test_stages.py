import os
import sys

import pytest

from char.sim import bench_deck
from conftest import ROOT, extracted

sys.path.insert(0, os.path.join(ROOT, "study"))
sys.path.insert(0, os.path.join(ROOT, "tools"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import gen_match  # noqa: E402
import kitcompare  # noqa: E402
import stages  # noqa: E402

WORST = ("b", "fall", 0, 1)       # FATG_X1's slowest edge before its re-sizing (CO falling)
AFTER = ("ci", "rise", 0, 1)


def test_the_nodes_an_edge_toggles():
    # B falls with A = 0, CI = 1: B_b rises, B1 falls, B_d rises, H = XNOR(A, B) rises, the mux
    # turns from CI_b (0) to B_d (1), SUM_b = XNOR(CI_b, H) falls; S rises, CO falls; A_b and
    # CI_b stay
    assert dict(stages.toggled("FATG_X1", WORST)) == {
        "b_b": "rise", "b1": "fall", "b_d": "rise", "h": "rise", "h_b": "fall",
        "sum_b": "fall", "co_b": "rise", "s": "rise", "co": "fall"}


def test_an_edge_of_s_alone_leaves_the_carry():
    # A rises with B = CI = 0: CO stays 0, so COUT_b and the CO chain do not move
    assert dict(stages.toggled("FAMJ_X1", ("a", "rise", 0, 0))) == {"sum_b": "fall", "s": "rise"}


@pytest.mark.parametrize("text", ["b_fal_a0ci1", "b_fall_ci1a0", "b_fall_a0ci2", ""])
def test_a_garbled_or_misordered_name_fails(text):
    with pytest.raises(stages.StudyError):
        stages.transition(text)


def test_an_edge_that_cannot_follow_fails():
    with pytest.raises(stages.StudyError, match="cannot follow"):
        stages.deck("FATG_X1", ("ci", "fall", 0, 1), WORST)


def test_the_deck_times_each_toggled_node_once():
    text = stages.deck("FATG_X1", AFTER, WORST)
    for node, _ in stages.toggled("FATG_X1", WORST):
        assert text.count(f"echo stage_{node}_ps = ") == 1
    assert "stage_a_b_ps" not in text and "stage_ci_b_ps" not in text


LOG = "".join(f"stage_{n}_ps = {10.0 * k + 5}\n"
              for k, (n, _) in enumerate(stages.toggled("FATG_X1", WORST)))


@pytest.mark.parametrize("edit, match", [
    (lambda t: t.replace("stage_h_ps = 35.0\n", ""), "no stage_h_ps"),
    (lambda t: t.replace("= 35.0", "= 3S.0"), "garbled"),
    (lambda t: t + "stage_co_ps = 80\n", "twice"),
])
def test_a_short_garbled_or_doubled_log_fails(edit, match):
    with pytest.raises(stages.StudyError, match=match):
        stages.read(edit(LOG), "FATG_X1", WORST)


@pytest.mark.parametrize("h, h_b", [(30.0, 40.0), (40.0, 30.0)])
def test_the_table_is_in_time_order(h, h_b):
    got = stages.read(LOG, "FATG_X1", WORST)
    got.update(stage_h_ps=h, stage_h_b_ps=h_b)
    rows = [r for r in stages.table(got, "FATG_X1", WORST) if r.startswith(("| h ", "| h_b "))]
    first = "| h " if h < h_b else "| h_b "
    assert rows[0].startswith(first)
    assert rows[1].endswith(f"| {max(h, h_b):.1f} | {abs(h - h_b):.1f} |")


def crossings(path, names, level, t0, t1):
    """The last time in [t0, t1] where each column crosses `level`, interpolated."""
    rows = [[float(v) for v in line.split()] for line in open(path)
            if line.strip() and not line.lstrip().startswith(("t", "T"))]
    out = {}
    for k, name in enumerate(names, start=1):
        last = None
        for a, b in zip(rows, rows[1:]):
            if t0 <= b[0] <= t1 and (a[k] - level) * (b[k] - level) < 0:
                last = a[0] + (level - a[k]) * (b[0] - a[0]) / (b[k] - a[k])
        out[name] = last
    return out


def test_stage_times_against_the_waveform(tmp_path):
    """The stage bench's measures against the crossings read from its own waveform, on the
    cell as built at tt: each within 1 ps."""
    netlists = extracted("INV_X1", "FATG_X1")
    corner = kitcompare.sim.corners()["tt"]
    nodes = [n for n, _ in stages.toggled("FATG_X1", WORST)]
    probes = ["b"] + [n if n in stages.OUTPUTS else f"xdut.{n}" for n in nodes]
    data = tmp_path / "wave.txt"
    body = stages.deck("FATG_X1", AFTER, WORST).replace(
        "\n.endc\n", "\nset wr_singlescale\n"
        f"wrdata {data} " + " ".join(f"v({p})" for p in probes) + "\n.endc\n")
    log = kitcompare.run(bench_deck(corner, "stage bench", netlists, body), str(tmp_path),
                         "stage bench")
    got = stages.read(log, "FATG_X1", WORST)
    lo, hi = gen_match.edge_ns(1) * 1e-9, gen_match.edge_ns(2) * 1e-9
    half = float(corner["vdd"]) / 2
    seen = crossings(data, probes, half, lo, hi)
    start = seen["b"]
    assert start is not None
    for node, probe in zip(nodes, probes[1:]):
        assert seen[probe] is not None, node
        assert got[f"stage_{node}_ps"] == pytest.approx((seen[probe] - start) * 1e12, abs=1.0)


@pytest.mark.parametrize("edit", [lambda t: t.replace("\n.endc\n", "\n"),
                                  lambda t: t + ".endc\n"])
def test_a_bench_without_one_endc_fails(monkeypatch, edit):
    text = gen_match.deck("FATG_X1", [AFTER, WORST])
    monkeypatch.setattr(stages.gen_match, "deck", lambda cell, steps: edit(text))
    with pytest.raises(stages.StudyError, match="no single .endc"):
        stages.deck("FATG_X1", AFTER, WORST)
