import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import matched  # noqa: E402
from matched import BenchError  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "match", "FA28_X1_schematic_tt.txt")


def log(values=None, base=100.0):
    """A bench log of all 36 delays at `base` ps, with `values` {name: ps} changed."""
    values = dict(values or {})
    lines = []
    for (pin, edge, s1, s0), outs in matched.transitions():
        for out in outs:
            n = matched.name((pin, edge, s1, s0, out))
            lines.append(f"delay_{n} = {values.pop(n, base)}")
    assert not values, f"names not in the bench: {values}"
    return "\n".join(lines) + "\n"


def figures(text):
    return {k: v for k, (v, _) in matched.figures(matched.read(text)).items()}


# the bench's transitions

def full_adder(a, b, c):
    return a ^ b ^ c, int(a + b + c >= 2)


def test_transitions_and_directions_against_the_truth_table():
    count = {"s": 0, "co": 0}
    for (pin, edge, s1, s0), outs in matched.transitions():
        levels = {}
        for name, v in zip(matched.others(pin), (s1, s0)):
            levels[name] = v
        before, after = dict(levels, **{pin: int(edge == "fall")}), dict(levels, **{pin: int(edge == "rise")})
        s_b, co_b = full_adder(before["a"], before["b"], before["ci"])
        s_a, co_a = full_adder(after["a"], after["b"], after["ci"])
        assert s_b != s_a and "s" in outs
        assert ("co" in outs) == (co_b != co_a)
        for out, (x0, x1) in (("s", (s_b, s_a)), ("co", (co_b, co_a))):
            if out in outs:
                assert matched.direction(edge, s1, s0, out) == ("rise" if x1 > x0 else "fall")
                count[out] += 1
    assert count == {"s": 24, "co": 12}


# hand calculation on a bench log

def test_figures_by_hand_from_the_case_log():
    f = matched.figures(matched.read(open(CASE).read()))
    # skew, CI rising with A=0, B=1: S 219.643 ps, CO 140.511 ps: 79.132 / 180.077 = 43.943 %
    assert f["skew_pct"][0] == pytest.approx(43.943, abs=0.001)
    assert f["skew_pct"][1] == "ci_rise_01"
    # spread of B -> S rising: B rise at (A, CI) = 00 and 11, B fall at 01 and 10:
    # 139.916, 173.855, 231.15, 246.351 ps; (246.351 - 139.916) / 197.818 = 53.805 %
    assert f["spread_edge_pct"][0] == pytest.approx(53.805, abs=0.001)
    assert f["spread_edge_pct"][1] == "b->s rise"
    assert f["worst_ps"] == (246.351, "b_fall_a1ci0_s")


def test_main_prints_the_figures():
    p = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "matched.py"), CASE],
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    lines = [l for l in p.stdout.splitlines() if " = " in l]
    assert lines == ["skew_pct = 43.943", "spread_edge_pct = 53.805", "spread_pct = 52.510",
                     "worst_ps = 246.351"], p.stdout


def test_main_reads_signoff_dir(tmp_path):
    (tmp_path / "run.log").write_text(log())
    p = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "matched.py")],
                       capture_output=True, text=True, env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert p.returncode == 0, p.stderr
    assert "skew_pct = 0.000" in p.stdout


# every worst, least and greatest, in both orders

@pytest.mark.parametrize("first, second", [(120.0, 140.0), (140.0, 120.0)])
def test_skew_takes_the_worst_transition(first, second):
    f = figures(log({"a_rise_b0ci1_s": first, "b_fall_a1ci0_s": second}))
    worst = max(first, second)
    assert f["skew_pct"] == pytest.approx(abs(worst - 100) / ((worst + 100) / 2) * 100)


@pytest.mark.parametrize("s, co", [(130.0, 100.0), (100.0, 130.0)])
def test_skew_is_symmetric_in_s_and_co(s, co):
    f = figures(log({"a_rise_b0ci1_s": s, "a_rise_b0ci1_co": co}))
    assert f["skew_pct"] == pytest.approx(30 / 115 * 100)


@pytest.mark.parametrize("low, high", [("a_rise_b0ci0_s", "a_fall_b0ci1_s"),
                                       ("a_fall_b0ci1_s", "a_rise_b0ci0_s")])
def test_spread_per_edge_takes_greatest_and_least(low, high):
    # both are A -> S rising (A rises with B^CI = 0, falls with B^CI = 1)
    f = figures(log({low: 80.0, high: 140.0}))
    assert f["spread_edge_pct"] == pytest.approx(60 / ((80 + 140 + 200) / 4) * 100)


@pytest.mark.parametrize("a, b", [(150.0, 170.0), (170.0, 150.0)])
def test_spread_per_edge_takes_the_worst_arc(a, b):
    f = figures(log({"a_rise_b0ci0_s": a, "ci_fall_a0b1_co": b}))
    # A -> S rising over 4 transitions; CI -> CO falling over 2 (CI falls with A != B)
    want = max((a - 100) / ((a + 300) / 4), (b - 100) / ((b + 100) / 2)) * 100
    assert f["spread_edge_pct"] == pytest.approx(want)


def test_spread_edge_does_not_mix_edges():
    # A -> S rising at 80 ps everywhere, falling at 120 ps: each edge alone has no spread
    rising = {"a_rise_b0ci0_s", "a_rise_b1ci1_s", "a_fall_b0ci1_s", "a_fall_b1ci0_s"}
    values = {}
    for (pin, edge, s1, s0), outs in matched.transitions():
        if pin == "a":
            n = matched.name((pin, edge, s1, s0, "s"))
            values[n] = 80.0 if n in rising else 120.0
    f = figures(log(values))
    assert f["spread_edge_pct"] == pytest.approx(0.0)
    assert f["spread_pct"] == pytest.approx(40 / 100 * 100)


def test_spread_all_over_four_co_transitions():
    # one of B -> CO's four transitions at 140 ps: (140 - 100) / 110 over four, not eight
    f = figures(log({"b_rise_a0ci1_co": 140.0}))
    assert f["spread_pct"] == pytest.approx(40 / 110 * 100)
    assert f["spread_edge_pct"] == pytest.approx(40 / 120 * 100)   # B -> CO rising: two


def test_spread_all_over_eight_s_transitions():
    f = figures(log({"ci_fall_a1b1_s": 140.0}))
    assert f["spread_pct"] == pytest.approx(40 / 105 * 100)


@pytest.mark.parametrize("a, b", [(180.0, 190.0), (190.0, 180.0)])
def test_worst_takes_the_slowest(a, b):
    f = figures(log({"a_rise_b0ci0_s": a, "b_fall_a1ci0_co": b}))
    assert f["worst_ps"] == 190.0


# just past each bound of the specification: the printed figure stays past it

@pytest.mark.parametrize("key, changes, bound", [
    ("skew_pct", {"a_rise_b0ci1_s": 100 * (2 + 0.25001) / (2 - 0.25001)}, 25.0),
    ("spread_edge_pct", {"a_rise_b0ci0_s": (400 + 300 * 0.30001) / (4 - 0.30001)}, 30.0),
    ("worst_ps", {"ci_fall_a0b1_co": 159.001}, 159.0)])
def test_just_past_a_bound_prints_past_it(tmp_path, key, changes, bound):
    text = log(changes)
    f = figures(text)
    path = tmp_path / "run.log"
    path.write_text(text)
    p = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "matched.py"), str(path)],
                       capture_output=True, text=True)
    printed = {l.split(" = ")[0]: float(l.split(" = ")[1]) for l in p.stdout.splitlines()
               if " = " in l}
    assert f[key] > bound and printed[key] > bound, (f[key], printed[key])


# missing or garbled input fails

@pytest.mark.parametrize("text, words", [
    (log().replace("delay_a_rise_b0ci0_s = 100.0\n", ""), "1 of 36 delays missing, first a_rise_b0ci0_s"),
    (log().replace("delay_a_rise_b0ci0_s = 100.0", "delay_a_rise_b0ci0_s ="), "garbled delay line"),
    (log().replace("delay_a_rise_b0ci0_s = 100.0", "delay_a_rise_b0ci0_s = 1e-10ps"), "garbled"),
    (log() + "delay_a_rise_b0ci0_s = 100.0\n", "delay given twice"),
    (log() + "delay_a_rise_b0ci0_co = 100.0\n", "does not toggle: a_rise_b0ci0_co"),
    (log() + "delay_a_rise_ci0b0_s = 100.0\n", "side inputs of a must be b and ci"),
    (log() + "delay_d_rise_b0ci0_s = 100.0\n", "unknown transition"),
    (log({"b_fall_a1ci1_s": -3.0}), "not positive"),
    ("", "36 of 36 delays missing")])
def test_garbled_or_missing_fails(text, words):
    with pytest.raises(BenchError, match=words):
        matched.read(text)


def test_missing_log_fails(tmp_path):
    p = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "matched.py"),
                        str(tmp_path / "absent.log")], capture_output=True, text=True)
    assert p.returncode == 1
    assert p.stderr.startswith("matched: error: no bench log:"), p.stderr
    assert p.stdout == ""
