import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import matched  # noqa: E402
import walk  # noqa: E402
from matched import BenchError  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "match", "FA28_X1_walk_tt.txt")
SCRIPT = os.path.join(ROOT, "benches", "matched.py")


def key(text):
    """'a_rise_b0ci0 after ci_fall_a0b0 s' as a (predecessor, transition, output) key."""
    t, rest = text.split(" after ")
    p, out = rest.split()
    return ({walk.name(x): x for x in walk.transitions()}[p],
            {walk.name(x): x for x in walk.transitions()}[t], out)


def log(delays=None, slews=None, base=100.0, slew=50.0):
    """A bench log of all 108 delays at `base` ps and output slews at `slew` ps, with `delays`
    and `slews` {'T after P OUT': ps} changed."""
    delays, slews = dict(delays or {}), dict(slews or {})
    changed_d = {key(k): v for k, v in delays.items()}
    changed_s = {key(k): v for k, v in slews.items()}
    lines = []
    for p, t in walk.pairs():
        for out in walk.outputs(t):
            k = (p, t, out)
            lines.append(f"delay_{matched.name(k)} = {changed_d.pop(k, base)}")
            lines.append(f"outslew_{matched.name(k)} = {changed_s.pop(k, slew)}")
    assert not changed_d and not changed_s, "names not in the walk"
    return "\n".join(lines) + "\n"


def figures(text):
    return {k: v for k, (v, _) in matched.figures(*matched.read(text)).items()}


def run(path, env=None):
    return subprocess.run([sys.executable, SCRIPT] + ([str(path)] if path else []),
                          capture_output=True, text=True, env=env)


# hand calculation on a bench log

def test_figures_by_hand_from_the_case_log():
    f = matched.figures(*matched.read(open(CASE).read()))
    # skew, CI falling with A=1, B=0 after A rose with B=0, CI=1: S 225.57 ps, CO 176.131 ps:
    # 49.439 / 200.8505 = 24.615 %
    assert f["skew_pct"][0] == pytest.approx(24.615, abs=0.001)
    assert f["skew_pct"][1].startswith("ci_fall_a1b0 after a_rise_b0ci1")
    # CI -> S falling, 12 edges summing to 2,841.263 ps: (268.596 - 191.176) / 236.7719 = 32.698 %
    assert f["spread_edge_pct"][0] == pytest.approx(32.698, abs=0.001)
    assert f["spread_edge_pct"][1].startswith("ci->s fall: 268.6 ps at ci_rise_a0b1 after "
                                              "a_fall_b1ci0, 191.2 ps at ci_fall_a1b1 after "
                                              "ci_rise_a1b1, 12 edges")
    assert f["worst_ps"] == (277.809, "S at b_rise_a0ci1 after a_fall_b0ci1")
    assert f["out_slew_ps"] == (262.525, "CO rise at a_rise_b1ci0 after b_rise_a0ci0")


def test_main_prints_the_figures():
    p = run(CASE)
    assert p.returncode == 0, p.stderr
    lines = [l for l in p.stdout.splitlines() if " = " in l]
    assert lines == ["skew_pct = 24.615", "spread_edge_pct = 32.698", "spread_pct = 47.793",
                     "worst_ps = 277.809", "out_slew_ps = 262.525"], p.stdout


def test_main_reads_signoff_dir(tmp_path):
    (tmp_path / "run.log").write_text(log())
    p = run(None, env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert p.returncode == 0, p.stderr
    assert "skew_pct = 0.000" in p.stdout and "out_slew_ps = 50.000" in p.stdout


# every worst, least and greatest, in both orders

@pytest.mark.parametrize("first, second", [(120.0, 140.0), (140.0, 120.0)])
def test_skew_takes_the_worst_edge(first, second):
    f = figures(log({"a_rise_b0ci1 after a_fall_b0ci1 s": first,
                     "b_fall_a1ci0 after a_rise_b1ci0 s": second}))
    worst = max(first, second)
    assert f["skew_pct"] == pytest.approx(abs(worst - 100) / ((worst + 100) / 2) * 100)


@pytest.mark.parametrize("first, second", [(120.0, 140.0), (140.0, 120.0)])
def test_skew_takes_the_worst_predecessor_of_one_transition(first, second):
    text = log({"a_rise_b0ci1 after a_fall_b0ci1 co": first,
                "a_rise_b0ci1 after b_fall_a0ci1 co": second})
    value, where = matched.figures(*matched.read(text))["skew_pct"]
    worst = max(first, second)
    assert value == pytest.approx(abs(worst - 100) / ((worst + 100) / 2) * 100)
    assert where.startswith("a_rise_b0ci1 after " + ("a_fall_b0ci1" if first > second
                                                     else "b_fall_a0ci1"))


@pytest.mark.parametrize("s, co", [(130.0, 100.0), (100.0, 130.0)])
def test_skew_is_symmetric_in_s_and_co(s, co):
    f = figures(log({"a_rise_b0ci1 after ci_rise_a0b0 s": s,
                     "a_rise_b0ci1 after ci_rise_a0b0 co": co}))
    assert f["skew_pct"] == pytest.approx(30 / 115 * 100)


@pytest.mark.parametrize("low, high", [("a_rise_b0ci0 after b_fall_a0ci0 s",
                                        "a_fall_b0ci1 after a_rise_b0ci1 s"),
                                       ("a_fall_b0ci1 after a_rise_b0ci1 s",
                                        "a_rise_b0ci0 after b_fall_a0ci0 s")])
def test_spread_per_edge_takes_greatest_and_least(low, high):
    # both are A -> S rising, which has 12 edges (4 transitions after 3 predecessors each)
    f = figures(log({low: 80.0, high: 140.0}))
    assert f["spread_edge_pct"] == pytest.approx(60 / ((80 + 140 + 1000) / 12) * 100)


@pytest.mark.parametrize("a, b", [(150.0, 170.0), (170.0, 150.0)])
def test_spread_per_edge_takes_the_worst_arc(a, b):
    f = figures(log({"a_rise_b0ci0 after b_fall_a0ci0 s": a,
                     "ci_fall_a0b1 after a_fall_b1ci1 co": b}))
    # A -> S rising over 12 edges; CI -> CO falling over 6 (CI falls with A != B)
    want = max((a - 100) / ((a + 1100) / 12), (b - 100) / ((b + 500) / 6)) * 100
    assert f["spread_edge_pct"] == pytest.approx(want)


def test_spread_edge_does_not_mix_edges():
    # A -> S rising at 80 ps after every predecessor, falling at 120 ps: each edge alone has none
    values = {}
    for p, t in walk.pairs():
        if t[0] == "a":
            k = f"{walk.name(t)} after {walk.name(p)} s"
            values[k] = 80.0 if walk.direction(t, "s") == "rise" else 120.0
    f = figures(log(values))
    assert f["spread_edge_pct"] == pytest.approx(0.0)
    assert f["spread_pct"] == pytest.approx(40 / 100 * 100)


def test_spread_all_over_twelve_co_edges():
    # one of B -> CO's twelve edges at 160 ps: (160 - 100) / 105 over twelve; six per output edge
    f = figures(log({"b_rise_a0ci1 after a_fall_b0ci1 co": 160.0}))
    assert f["spread_pct"] == pytest.approx(60 / 105 * 100)
    assert f["spread_edge_pct"] == pytest.approx(60 / 110 * 100)


def test_spread_all_over_twenty_four_s_edges():
    f = figures(log({"ci_fall_a1b1 after b_rise_a1ci1 s": 160.0}))
    assert f["spread_pct"] == pytest.approx(60 / 102.5 * 100)


@pytest.mark.parametrize("a, b", [(180.0, 190.0), (190.0, 180.0)])
def test_worst_takes_the_slowest(a, b):
    text = log({"a_rise_b0ci0 after a_fall_b0ci0 s": a, "b_fall_a1ci0 after a_rise_b1ci0 co": b})
    value, where = matched.figures(*matched.read(text))["worst_ps"]
    assert value == 190.0
    assert where == ("S at a_rise_b0ci0 after a_fall_b0ci0" if a > b
                     else "CO at b_fall_a1ci0 after a_rise_b1ci0")


@pytest.mark.parametrize("a, b", [(90.0, 95.0), (95.0, 90.0)])
def test_out_slew_takes_the_slowest_output_edge(a, b):
    text = log(slews={"a_rise_b0ci0 after a_fall_b0ci0 s": a,
                      "ci_rise_a1b0 after a_rise_b0ci0 co": b})
    value, where = matched.figures(*matched.read(text))["out_slew_ps"]
    assert value == 95.0
    assert where == ("S rise at a_rise_b0ci0 after a_fall_b0ci0" if a > b
                     else "CO rise at ci_rise_a1b0 after a_rise_b0ci0")


def test_out_slew_names_a_falling_output():
    text = log(slews={"a_fall_b0ci0 after a_rise_b0ci0 s": 70.0})
    assert matched.figures(*matched.read(text))["out_slew_ps"] == \
        (70.0, "S fall at a_fall_b0ci0 after a_rise_b0ci0")


def test_out_slew_is_not_a_delay():
    f = figures(log({"a_rise_b0ci0 after a_fall_b0ci0 s": 300.0}, slew=60.0))
    assert f["out_slew_ps"] == 60.0 and f["worst_ps"] == 300.0


# just past each bound of the specification: the printed figure stays past it

@pytest.mark.parametrize("key_, delays, slews, bound", [
    ("skew_pct", {"a_rise_b0ci1 after a_fall_b0ci1 s": 100 * (2 + 0.25001) / (2 - 0.25001)},
     {}, 25.0),
    ("spread_edge_pct", {"a_rise_b0ci0 after b_fall_a0ci0 s":
                         (1200 + 1100 * 0.30001) / (12 - 0.30001)}, {}, 30.0),
    ("worst_ps", {"ci_fall_a0b1 after a_fall_b1ci1 co": 159.001}, {}, 159.0),
    ("out_slew_ps", {}, {"b_rise_a0ci1 after a_fall_b0ci1 co": 98.001}, 98.0),
    ("out_slew_ps", {}, {"b_rise_a0ci1 after a_fall_b0ci1 s": 148.001}, 148.0)])
def test_just_past_a_bound_prints_past_it(tmp_path, key_, delays, slews, bound):
    text = log(delays, slews)
    f = figures(text)
    path = tmp_path / "run.log"
    path.write_text(text)
    p = run(path)
    printed = {l.split(" = ")[0]: float(l.split(" = ")[1]) for l in p.stdout.splitlines()
               if " = " in l}
    assert f[key_] > bound and printed[key_] > bound, (f[key_], printed[key_])


# missing, doubled or garbled input fails

GOOD = "delay_a_rise_b0ci0_after_a_fall_b0ci0_s = 100.0"


@pytest.mark.parametrize("text, words", [
    (log().replace(GOOD + "\n", ""),
     "1 of 108 delay lines missing, first delay_a_rise_b0ci0_after_a_fall_b0ci0_s"),
    (log().replace("outslew_a_rise_b0ci0_after_a_fall_b0ci0_s = 50.0\n", ""),
     "1 of 108 outslew lines missing"),
    (log().replace(GOOD, "delay_a_rise_b0ci0_after_a_fall_b0ci0_s ="), "garbled line"),
    (log().replace(GOOD, GOOD + "ps"), "garbled line"),
    (log().replace(GOOD, "delay_a_rise_b0ci0_after_a_fall_b0ci0_s = nan"), "garbled line"),
    (log() + GOOD + "\n", "given twice"),
    (log() + "delay_a_rise_b0ci0_after_a_fall_b0ci0_co = 100.0\n", "does not toggle"),
    (log() + "delay_a_rise_ci0b0_after_a_fall_b0ci0_s = 100.0\n",
     "side inputs of a must be b and ci"),
    (log() + "delay_a_rise_b0ci0_after_a_fall_ci0b0_s = 100.0\n",
     "side inputs of a must be b and ci"),
    (log() + "delay_d_rise_b0ci0_after_a_fall_b0ci0_s = 100.0\n", "unknown transition"),
    (log() + "delay_a_rise_b0ci0_s = 100.0\n", "unknown transition"),
    (log() + "delay_a_rise_b0ci0_after_a_rise_b0ci0_s = 100.0\n",
     "a_rise_b0ci0 cannot follow a_rise_b0ci0"),
    (log() + "delay_b_rise_a0ci0_after_a_rise_b0ci0_s = 100.0\n", "cannot follow"),
    (log().replace(GOOD, "delay_a_rise_b0ci0_after_a_fall_b0ci0_s = -3.0"), "not positive"),
    ("", "108 of 108 delay lines missing")])
def test_garbled_or_missing_fails(text, words):
    with pytest.raises(BenchError, match=words):
        matched.read(text)


def test_missing_log_fails(tmp_path):
    p = run(tmp_path / "absent.log")
    assert p.returncode == 1
    assert p.stderr.startswith("matched: error: no bench log:"), p.stderr
    assert p.stdout == ""


def test_garbled_log_fails_with_no_figure(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(log().replace(GOOD, "delay_a_rise_b0ci0_after_a_fall_b0ci0_s = ?"))
    p = run(path)
    assert p.returncode == 1 and p.stdout == "" and "garbled line" in p.stderr
