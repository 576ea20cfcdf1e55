"""tools/jitter.py: the central difference, the sense check and the agreement with the cells alone
by hand, a garbled or missing bench line, and FA28_X1's chain in ngspice against the cells alone."""
import concurrent.futures as cf
import os
import sys

import pytest

from conftest import ROOT, extracted

sys.path.insert(0, os.path.join(ROOT, "tools"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import demo_report  # noqa: E402
import gen_demo  # noqa: E402
import jitter  # noqa: E402


def test_slope_by_hand():
    # 820 ps at -20 mV and 780 ps at +20 mV: -40 ps over 40 mV
    assert jitter.slope({-20: 820.0, 0: 800.0, 20: 780.0}, 20) == pytest.approx(-1.0)
    assert jitter.slope({-40: 880.0, 40: 720.0}, 40) == pytest.approx(-2.0)


@pytest.mark.parametrize("delays, mv, message", [
    ({-20: 820.0, 0: 800.0}, 20, r"no delay at \+20 mV"),
    ({0: 800.0, 20: 780.0}, 20, "no delay at -20 mV"),
    ({-20: 820.0, 20: 780.0}, 0, "not positive"),
])
def test_slope_without_its_points_fails(delays, mv, message):
    with pytest.raises(jitter.JitterError, match=message):
        jitter.slope(delays, mv)


def test_sense_passes_a_delay_that_grows_as_the_supply_falls():
    jitter.sense({-40: 840.0, -20: 820.0, 0: 800.0, 20: 780.01, 40: 780.0})


@pytest.mark.parametrize("delays, where", [
    # two equal neighbours: the delay does not grow
    ({-40: 840.0, -20: 820.0, 0: 800.0, 20: 780.0, 40: 780.0}, r"\+20 mV"),
    # one step the wrong way, given low to high and high to low
    ({-40: 840.0, -20: 799.0, 0: 800.0, 20: 780.0, 40: 760.0}, "-20 mV"),
    ({40: 760.0, 20: 780.0, 0: 800.0, -20: 799.0, -40: 840.0}, "-20 mV"),
    ({-20: 800.0}, "1 supply points"),
])
def test_sense_fails_where_the_delay_does_not_grow(delays, where):
    with pytest.raises(jitter.JitterError, match=where):
        jitter.sense(delays)


@pytest.mark.parametrize("chain, cells, ok", [
    (-1.25, -1.0, True), (-1.2501, -1.0, False),
    (-0.75, -1.0, True), (-0.7499, -1.0, False),
    (-1.0, -1.25, True), (-1.0, -0.75, False),
])
def test_agreement_just_inside_and_past(chain, cells, ok):
    assert jitter.agrees(chain, cells) is ok


def test_agreement_with_a_zero_slope_fails():
    with pytest.raises(jitter.JitterError):
        jitter.agrees(-1.0, 0.0)


def test_supplied_moves_only_the_supply():
    corner = {"name": "tt", "process": "tt", "vdd": 1.2, "temp": 25}
    moved = jitter.supplied(corner, -40)
    assert moved["vdd"] == pytest.approx(1.16) and corner["vdd"] == 1.2
    assert {k: v for k, v in moved.items() if k != "vdd"} == \
        {k: v for k, v in corner.items() if k != "vdd"}


def chain_log(change=None, drop=None):
    """A right bench log of FA28_X1's adder on the chain's vectors."""
    vdd = 1.2
    outputs = [o for o in gen_demo.expected(0, 0) if gen_demo.adder(o) == "fa28"]
    lines = [f"vdd_v = {vdd}"]
    for k, (a, b) in enumerate(gen_demo.CHAIN):
        want = gen_demo.expected(a, b)
        for o in outputs:
            v = (change or {}).get((k, o), want[o] * vdd)
            lines.append(f"level_{k}_{gen_demo.node(o)} = {v}")
    for e in ("rise", "fall"):
        for o in ("co3", "s3"):
            if (e, o) != drop:
                lines.append(f"chain_{e}_fa28_{o} = {800 if e == 'rise' else 900}")
    return "\n".join(lines) + "\n"


@pytest.fixture
def fake_run(monkeypatch, tmp_path):
    """jitter.chain on a given log in place of ngspice; the netlists are not read."""
    def use(text):
        monkeypatch.setattr(demo_report, "run", lambda deck, folder, what: text)
        monkeypatch.setattr(demo_report, "netlists", lambda cells: [])
        corner = {"name": "tt", "process": "tt", "vdd": 1.2, "temp": 25}
        return jitter.chain("fa28", corner, 20, str(tmp_path))
    return use


def test_chain_reads_the_bench(fake_run):
    assert fake_run(chain_log()) == {"rise": 800.0, "fall": 900.0}


def test_chain_with_a_missing_line_fails(fake_run):
    with pytest.raises(demo_report.ReportError, match="chain_fall_fa28_co3"):
        fake_run(chain_log(drop=("fall", "co3")))


def test_chain_with_a_garbled_line_fails(fake_run):
    with pytest.raises(demo_report.ReportError, match="garbled"):
        fake_run(chain_log().replace("chain_rise_fa28_co3 = 800", "chain_rise_fa28_co3 = 8OO"))


def test_chain_with_a_wrong_output_fails(fake_run):
    # vector 1 is 15 + 1: CO3 high
    with pytest.raises(jitter.JitterError, match="co_fa28 at 0.600 V after vector 1"):
        fake_run(chain_log(change={(1, "co_fa28"): 0.6}))


def fake_results(bad=None):
    """Chains that lose 1 ps per mV around 800 ps, and cells alone that lose 1.1 ps per mV."""
    corners = {"tt": {}}
    results = {}
    for t in jitter.TOPOLOGIES:
        for mv in jitter.OFFSETS_MV:
            d = 800.0 - mv
            results[("chain", t, "tt", mv)] = {"rise": d, "fall": d + 100}
    for t in gen_demo.TOPOLOGIES:
        for mv in (-20, 20):
            d = 780.0 - 1.1 * mv
            results[("cells", demo_report.CELL[t], "tt", mv)] = {"rise": d, "fall": d + 100}
    if bad:
        results[bad]["rise"] = 900.0
    return results, corners


def test_figures_by_hand():
    results, corners = fake_results()
    fig = jitter.figures(results, corners)
    f = fig[("tt", "famj", "rise")]
    assert f["slope20"] == pytest.approx(-1.0) and f["slope40"] == pytest.approx(-1.0)
    assert f["pct_per_mv"] == pytest.approx(-0.125)
    assert f["cells_slope"] == pytest.approx(-1.1) and f["agrees"]
    assert "cells_slope" not in fig[("tt", jitter.KIT, "fall")]
    text = jitter.report(fig, {"tt": {"vdd": 1.2, "temp": 25}}, "nokit-tree")
    assert "| FAMJ_X1 | rise | 800.0 | -1.000 | -1.000 | -0.125 | -1.100 | yes |" in text


def test_figures_fail_on_a_chain_that_speeds_up_as_the_supply_falls():
    results, corners = fake_results(bad=("chain", "fatg", "tt", 40))
    with pytest.raises(jitter.JitterError, match=r"\+20 mV"):
        jitter.figures(results, corners)


# FA28_X1's chain and its cells alone in ngspice at tt, 20 mV either side

@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    extracted("INV_X1", "TIELO", "FA28_X1")
    corner = jitter.sim.corners()["tt"]
    base = tmp_path_factory.mktemp("jitter")
    runs = [(fn, name, mv, str(base / f"{name}{mv:+d}"))
            for fn, name in ((jitter.chain, "fa28"), (jitter.cells, "FA28_X1")) for mv in (-20, 20)]
    # four ngspice runs at once, each in its own folder with one thread
    with cf.ThreadPoolExecutor(max_workers=len(runs)) as pool:
        got = list(pool.map(lambda r: r[0](r[1], corner, r[2], r[3]), runs))
    chain = {mv: g for (fn, _, mv, _), g in zip(runs, got) if fn is jitter.chain}
    cells = {mv: g for (fn, _, mv, _), g in zip(runs, got) if fn is jitter.cells}
    return chain, cells


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_chain_sensitivity_against_the_cells_alone(measured, edge):
    chain, cells = measured
    a = jitter.slope({mv: chain[mv][edge] for mv in chain}, 20)
    b = jitter.slope({mv: cells[mv][edge] for mv in cells}, 20)
    assert jitter.agrees(a, b), (edge, a, b)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_chain_delay_grows_as_vdd_falls(measured, edge):
    chain, _ = measured
    jitter.sense({mv: chain[mv][edge] for mv in chain})
