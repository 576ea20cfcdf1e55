import os
import sys

import pytest
from liberty.parser import parse_liberty

from char.sim import bench_deck
from conftest import ROOT, bilinear, case, extracted, load_pf, timing
from test_drive_bound import drive, liberty_slews

sys.path.insert(0, os.path.join(ROOT, "tools"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import gen_match  # noqa: E402
import kitcompare  # noqa: E402
import walk  # noqa: E402

LIB = os.path.join(ROOT, "lib", "kubaf_tt_1p20V_25C.lib")
OTHER = {"rise": "fall", "fall": "rise"}
CELL = "FA28_X1"


def arc(pin, sides, out, when, hand):
    """A case: PIN rising and falling with the other two inputs at `sides`, timed at OUT; each
    edge after the other one."""
    rise, fall = (pin, "rise") + sides, (pin, "fall") + sides
    return {"steps": [rise, fall, rise], "out": out, "pin": pin.upper(), "when": when,
            "hand": hand, "tags": {"rise": walk.tag(fall, rise), "fall": walk.tag(rise, fall)}}


# A with B = CI = 0 moves S alone. CI with A = 1 and B = 0 moves S and CO, and is the arc of a
# ripple carry; after the X1 re-sizing its edges differ where A -> S's no longer do.
CASES = {"a_s": arc("a", (0, 0), "s", "!B&!CI", "match/FA28_X1_two_edges.sp"),
         "ci_co": arc("ci", (1, 0), "co", "A&!B", "match/FA28_X1_ci_co_edges.sp")}


# where a case's two edges are alike after the X1 re-sizing: the A -> S case in every comparison,
# and CO's slews in the CI -> CO case (19.9 ps apart against the hand deck's 20 ps guard)
ALIKE = {("a_s", "delay"), ("a_s", "output slew"), ("a_s", "delay (ps)"),
         ("ci_co", "output slew (ps)")}


def swap_guard(case_name, what, apart, bar, note=""):
    """The case must tell the two edges apart by more than `bar`, or a swapped edge could pass.
    A known pair in ALIKE that cannot is a listed miss, its comparison above still standing; any
    other fails."""
    if apart > bar:
        return
    message = (f"the {case_name} case's edges differ in {what} by {apart:.3g}, within {bar}, so "
               f"this case cannot catch a swapped edge{note}")
    if (case_name, what) in ALIKE:
        pytest.xfail(f"listed miss: {message}")
    raise AssertionError(message)


def run_case(name, folder):
    """The walk bench on FA28_X1 at tt over a case's steps: {name: value}."""
    c = CASES[name]
    netlists = extracted("INV_X1", CELL)
    corner = kitcompare.sim.corners()["tt"]
    deck = bench_deck(corner, "matched-delay bench", netlists, gen_match.deck(CELL, c["steps"]))
    log = kitcompare.run(deck, folder, f"{CELL} at tt")
    outs = walk.outputs(c["steps"][1])
    got = {}
    for prefix in ("delay_", "outslew_", "slew_", "energy_"):
        count = 2 * len(outs) if prefix in ("delay_", "outslew_") else 2
        got.update({prefix + k: v for k, v in kitcompare.values(
            log, prefix, count, f"{CELL} at tt").items()})
    assert set(got) == {f"{p}{c['tags'][e]}_{o}" for e in c["tags"] for p in
                        ("delay_", "outslew_") for o in outs} | \
        {f"{p}{c['tags'][e]}" for e in c["tags"] for p in ("slew_", "energy_")}
    return got


@pytest.fixture(scope="module", params=sorted(CASES))
def bench(request, tmp_path_factory):
    """(case name, {name: value}) for each case."""
    return request.param, run_case(request.param, str(tmp_path_factory.mktemp("bench")))


@pytest.fixture(scope="module")
def bench_a_s(tmp_path_factory):
    return run_case("a_s", str(tmp_path_factory.mktemp("bench_a_s")))


@pytest.fixture(scope="module")
def lib():
    return parse_liberty(open(LIB).read())


@pytest.fixture(scope="module")
def inv_ratio(tmp_path_factory, lib):
    """INV_X1's output slew in the bench form over its Liberty transition, per output edge."""
    m = drive("tt", str(tmp_path_factory.mktemp("drive")))
    want = liberty_slews(lib, m["slew"])
    return {edge: m["outslew"][edge] / want[edge] for edge in want}


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_bench_delay_against_the_liberty(bench, lib, edge):
    """The bench's delay, per edge, beside the Liberty's table at the pin's own slew and four
    INV_X1 inputs. A swapped edge differs by 10 % or more in the case, a factor of 2 by far more."""
    name, got = bench
    c = CASES[name]
    slew_ns = got[f"slew_{c['tags'][edge]}"] / 1000
    g = timing(lib, CELL, c["out"].upper(), c["pin"], c["when"], "timing")
    want = bilinear(g, f"cell_{edge}", slew_ns, load_pf(lib)) * 1000
    other = bilinear(g, f"cell_{OTHER[edge]}", slew_ns, load_pf(lib)) * 1000
    delay = got[f"delay_{c['tags'][edge]}_{c['out']}"]
    # a factor of 2 fails here, before the listed misses below can mark it
    assert delay == pytest.approx(want, rel=0.10), (delay, want)
    swap_guard(name, "delay", abs(other - delay) / delay, 0.1,
               f"; the bench's delay is {(delay - want) / want * 100:+.1f} % from the Liberty")
    if abs(delay - want) > 0.05 * want:
        # listed miss: the Liberty starts each arc from the operating point, and FA28_X1's stack
        # nodes keep what the edge before left them (design review R26)
        pytest.xfail(f"listed miss: {CELL} {c['pin']} -> {c['out'].upper()} {edge}: "
                     f"{delay:.1f} ps after the edge before, {want:.1f} ps in the Liberty")
    assert delay == pytest.approx(want, rel=0.05), (delay, want)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_bench_output_slew_against_the_liberty(bench, lib, inv_ratio, edge):
    """The output's 20-80 % slew, per edge, beside the Liberty's transition at the pin's own slew
    and four INV_X1 inputs, scaled by INV_X1's own bench/Liberty factor on that edge."""
    # real INV_X1 loads slew slower than their lumped pin capacitance (about 1.25 x on INV_X1 at
    # tt); the cell's output stage sees the same loads, so it is held to INV_X1's factor within
    # 10 %
    name, got = bench
    c = CASES[name]
    slew_ns = got[f"slew_{c['tags'][edge]}"] / 1000
    g = timing(lib, CELL, c["out"].upper(), c["pin"], c["when"], "timing")
    want = bilinear(g, f"{edge}_transition", slew_ns, load_pf(lib)) * 1000 * inv_ratio[edge]
    other = (bilinear(g, f"{OTHER[edge]}_transition", slew_ns, load_pf(lib)) * 1000
             * inv_ratio[OTHER[edge]])
    slew = got[f"outslew_{c['tags'][edge]}_{c['out']}"]
    assert slew == pytest.approx(want, rel=0.1), (slew, want, inv_ratio)
    swap_guard(name, "output slew", abs(other - slew) / slew, 0.2)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_bench_energy_against_the_liberty(bench_a_s, lib, edge):
    """The energy the cell drew over an edge of the A -> S case, where S alone moves: the
    Liberty's internal energy plus, where S rises, C x VDD^2 of its load."""
    got, tags = bench_a_s, CASES["a_s"]["tags"]
    slew_ns = got[f"slew_{tags[edge]}"] / 1000
    load = load_pf(lib)
    g = timing(lib, CELL, "S", "A", "!B&!CI", "internal_power")
    want = (bilinear(g, f"{edge}_power", slew_ns, load) * 1000
            + (load * 1.2 * 1.2 * 1000 if edge == "rise" else 0))
    energy = got[f"energy_{tags[edge]}"]
    assert energy == pytest.approx(want, rel=0.1), (energy, want)


@pytest.fixture(scope="module")
def hand(bench, tmp_path_factory):
    """The hand-written deck of the case's two timed edges, measured with 'when'."""
    name, _ = bench
    netlists = extracted("INV_X1", CELL)
    corner = kitcompare.sim.corners()["tt"]
    deck = bench_deck(corner, "two edges by hand", netlists,
                     open(case(CASES[name]["hand"])).read())
    log = kitcompare.run(deck, str(tmp_path_factory.mktemp("hand")), f"{CELL} two edges")
    return kitcompare.values(log, "hand_", 4, f"{CELL} two edges")


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_bench_delay_and_slew_against_a_hand_written_deck(bench, hand, edge):
    """The generated deck's delay and output slew of each timed edge, beside a second deck that
    finds the same crossings another way. The case's two edges must differ by more than 20 ps in
    delay and slew, so that a swapped edge or a factor of 2 fails."""
    name, got = bench
    c = CASES[name]
    tag, out = c["tags"][edge], c["out"]
    assert got[f"delay_{tag}_{out}"] == pytest.approx(hand[f"delay_{edge}"], abs=0.5)
    assert got[f"outslew_{tag}_{out}"] == pytest.approx(hand[f"outslew_{edge}"], abs=0.5)
    swap_guard(name, "delay (ps)", abs(hand["delay_rise"] - hand["delay_fall"]), 20)
    swap_guard(name, "output slew (ps)", abs(hand["outslew_rise"] - hand["outslew_fall"]), 20)
