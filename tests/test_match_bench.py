import os
import sys

import pytest
from liberty.parser import parse_liberty

from conftest import ROOT, bilinear, case, extracted, full_deck, load_pf, timing
from test_drive_bound import drive, liberty_slews

sys.path.insert(0, os.path.join(ROOT, "tools"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import gen_match  # noqa: E402
import kitcompare  # noqa: E402
import walk  # noqa: E402

LIB = os.path.join(ROOT, "lib", "kubaf_tt_1p20V_25C.lib")
RISE, FALL = ("a", "rise", 0, 0), ("a", "fall", 0, 0)
# A falling after A rising, then A rising after A falling, with B = CI = 0: only S moves
STEPS = [RISE, FALL, RISE]
TAGS = {"rise": walk.tag(FALL, RISE), "fall": walk.tag(RISE, FALL)}
OTHER = {"rise": "fall", "fall": "rise"}
CELL = "FA28_X1"


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    """The walk bench on FA28_X1 at tt over STEPS: {name: value}."""
    cell = CELL
    netlists = extracted("INV_X1", cell)
    corner = kitcompare.sim.corners()["tt"]
    text = kitcompare.sim.swap_instance(gen_match.deck("FA28_X1", STEPS), "FA28_X1", cell)
    deck = full_deck(corner, "matched-delay bench", netlists, text)
    log = kitcompare.run(deck, str(tmp_path_factory.mktemp("bench")), f"{cell} at tt")
    got = {}
    for prefix in ("delay_", "outslew_", "slew_", "energy_"):
        got.update({prefix + k: v for k, v in kitcompare.values(
            log, prefix, 2, f"{cell} at tt").items()})
    assert set(got) == {f"{p}{TAGS[e]}{s}" for e in TAGS for p, s in
                        (("delay_", "_s"), ("outslew_", "_s"), ("slew_", ""), ("energy_", ""))}
    return got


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
    """The bench's A -> S delay, per edge, beside the Liberty's table at the pin's own slew and
    four INV_X1 inputs. A swapped edge differs by 10 % or more here, a factor of 2 by far more."""
    cell, got = CELL, bench
    slew_ns = got[f"slew_{TAGS[edge]}"] / 1000
    g = timing(lib, cell, "S", "A", "!B&!CI", "timing")
    want = bilinear(g, f"cell_{edge}", slew_ns, load_pf(lib)) * 1000
    other = bilinear(g, f"cell_{OTHER[edge]}", slew_ns, load_pf(lib)) * 1000
    delay = got[f"delay_{TAGS[edge]}_s"]
    assert abs(other - delay) / delay > 0.1, "the edges do not differ here: a swap would pass"
    # a swapped edge or a factor of 2 fails here, before the listed miss below can mark it
    assert delay == pytest.approx(want, rel=0.10), (delay, want)
    if abs(delay - want) > 0.05 * want:
        # listed miss: the Liberty starts each arc from the operating point, and FA28_X1's stack
        # nodes keep what the edge before left them (design review R26)
        pytest.xfail(f"listed miss: {cell} A -> S {edge}: {delay:.1f} ps after the edge before, "
                     f"{want:.1f} ps in the Liberty")
    assert delay == pytest.approx(want, rel=0.05), (delay, want)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_bench_output_slew_against_the_liberty(bench, lib, inv_ratio, edge):
    """S's 20-80 % slew, per edge, beside the Liberty's transition at the pin's own slew and four
    INV_X1 inputs, scaled by INV_X1's own bench/Liberty factor on that edge."""
    # real INV_X1 loads slew slower than their lumped pin capacitance (about 1.25 x on INV_X1 at
    # tt); S's output stage sees the same loads, so it is held to INV_X1's factor within 10 %
    cell, got = CELL, bench
    slew_ns = got[f"slew_{TAGS[edge]}"] / 1000
    g = timing(lib, cell, "S", "A", "!B&!CI", "timing")
    want = bilinear(g, f"{edge}_transition", slew_ns, load_pf(lib)) * 1000 * inv_ratio[edge]
    other = (bilinear(g, f"{OTHER[edge]}_transition", slew_ns, load_pf(lib)) * 1000
             * inv_ratio[OTHER[edge]])
    slew = got[f"outslew_{TAGS[edge]}_s"]
    assert slew == pytest.approx(want, rel=0.1), (slew, want, inv_ratio)
    assert abs(other - slew) / slew > 0.2, "the edges do not differ here: a swap would pass"


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_bench_energy_against_the_liberty(bench, lib, edge):
    """The energy the cell drew over the edge: the Liberty's internal energy plus, where S rises,
    C x VDD^2 of its load."""
    cell, got = CELL, bench
    slew_ns = got[f"slew_{TAGS[edge]}"] / 1000
    c = load_pf(lib)
    g = timing(lib, cell, "S", "A", "!B&!CI", "internal_power")
    want = (bilinear(g, f"{edge}_power", slew_ns, c) * 1000
            + (c * 1.2 * 1.2 * 1000 if edge == "rise" else 0))
    energy = got[f"energy_{TAGS[edge]}"]
    assert energy == pytest.approx(want, rel=0.1), (energy, want)


@pytest.fixture(scope="module")
def hand(tmp_path_factory):
    """The hand-written deck of the same two timed edges, measured with 'when'."""
    netlists = extracted("INV_X1", "FA28_X1")
    corner = kitcompare.sim.corners()["tt"]
    deck = full_deck(corner, "two edges by hand", netlists,
                     open(case("match/FA28_X1_two_edges.sp")).read())
    log = kitcompare.run(deck, str(tmp_path_factory.mktemp("hand")), "FA28_X1 two edges")
    return kitcompare.values(log, "hand_", 4, "FA28_X1 two edges")


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_bench_delay_and_slew_against_a_hand_written_deck(bench, hand, edge):
    """The generated deck's delay and output slew of each timed edge, beside a second deck that
    finds the same crossings another way. The two edges differ by 50 ps in delay and 36 ps in
    slew, so a swapped edge or a factor of 2 fails by far."""
    got = bench
    assert got[f"delay_{TAGS[edge]}_s"] == pytest.approx(hand[f"delay_{edge}"], abs=0.5)
    assert got[f"outslew_{TAGS[edge]}_s"] == pytest.approx(hand[f"outslew_{edge}"], abs=0.5)
    assert abs(hand["delay_rise"] - hand["delay_fall"]) > 20
    assert abs(hand["outslew_rise"] - hand["outslew_fall"]) > 20
