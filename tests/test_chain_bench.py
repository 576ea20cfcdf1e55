"""The carry chain of the sizing study (study/benches/fa28_chain.sp) against a second simulation:
four times one cell's CI -> CO delay in the matched bench's form, per edge, and its sense over the
corners."""
import os
import sys

import pytest

from char.sim import bench_deck
from conftest import ROOT, extracted

sys.path.insert(0, os.path.join(ROOT, "study"))
sys.path.insert(0, os.path.join(ROOT, "tools"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import sizing  # noqa: E402
import gen_match  # noqa: E402
import kitcompare  # noqa: E402
import walk  # noqa: E402

RISE, FALL = ("ci", "rise", 1, 0), ("ci", "fall", 1, 0)
# CI rising and falling with A = 1 and B = 0, as at every bit of the chain
STEPS = [RISE, FALL, RISE]
TAGS = {"rise": walk.tag(FALL, RISE), "fall": walk.tag(RISE, FALL)}


def chain(corner, folder):
    netlists = extracted("INV_X1", "FA28_X1")
    body = open(os.path.join(ROOT, "study", "benches", "fa28_chain.sp")).read()
    deck = bench_deck(kitcompare.sim.corners()[corner], "carry chain", netlists, body)
    log = kitcompare.run(deck, folder, f"chain at {corner}")
    got = sizing.figures(log, sizing.CHAIN, f"chain at {corner}")
    return {"rise": got["chain_rise_ps"], "fall": got["chain_fall_ps"]}


@pytest.fixture(scope="module")
def chains(tmp_path_factory):
    return {c: chain(c, str(tmp_path_factory.mktemp(f"chain_{c}"))) for c in ("tt", "ss")}


@pytest.fixture(scope="module")
def one_cell(tmp_path_factory):
    """FA28_X1's CI -> CO delay per edge at tt, from an INV_X1 into four INV_X1."""
    netlists = extracted("INV_X1", "FA28_X1")
    deck = bench_deck(kitcompare.sim.corners()["tt"], "matched-delay bench", netlists,
                     gen_match.deck("FA28_X1", STEPS))
    log = kitcompare.run(deck, str(tmp_path_factory.mktemp("one")), "FA28_X1 at tt")
    got = kitcompare.values(log, "delay_", 4, "FA28_X1 at tt")
    return {edge: got[f"{TAGS[edge]}_co"] for edge in TAGS}


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_chain_is_four_cells(chains, one_cell, edge):
    """Each bit of the chain drives one CI pin where the single cell drives four INV_X1, and is
    driven by a CO where the single cell is driven by an INV_X1: within 25 %."""
    assert chains["tt"][edge] == pytest.approx(4 * one_cell[edge], rel=0.25), \
        (chains["tt"][edge], one_cell[edge])


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_chain_is_slower_at_ss(chains, edge):
    assert chains["ss"][edge] > 1.2 * chains["tt"][edge]
