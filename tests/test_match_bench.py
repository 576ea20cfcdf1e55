import os
import sys

import pytest
from liberty.parser import parse_liberty

from conftest import ROOT, extracted

sys.path.insert(0, os.path.join(ROOT, "tools"))
import kitcompare  # noqa: E402

LIB = os.path.join(ROOT, "lib", "kubaf_tt_1p20V_25C.lib")


def bilinear(group, name, x, y):
    """A Liberty table at (input slew x, load y), between its grid points."""
    t = group.get_groups(name)[0]
    xs = [float(v) for v in t.get_array("index_1")[0]]
    ys = [float(v) for v in t.get_array("index_2")[0]]
    z = [[float(v) for v in row] for row in t.get_array("values")]
    i = max(k for k in range(len(xs) - 1) if xs[k] <= x or k == 0)
    j = max(k for k in range(len(ys) - 1) if ys[k] <= y or k == 0)
    fx, fy = (x - xs[i]) / (xs[i + 1] - xs[i]), (y - ys[j]) / (ys[j + 1] - ys[j])
    assert 0 <= fx <= 1 and 0 <= fy <= 1, (x, y)
    return ((1 - fx) * (1 - fy) * z[i][j] + fx * (1 - fy) * z[i + 1][j]
            + (1 - fx) * fy * z[i][j + 1] + fx * fy * z[i + 1][j + 1])


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    """The matched-delay bench on FA28_X1 at tt, cut to its first two transitions: A rising and
    falling with B = CI = 0, where only S moves."""
    extracted("FA28_X1", "INV_X1")
    corner = kitcompare.sim.corners()["tt"]
    deck = kitcompare.bench_deck("FA28_X1", corner)
    assert deck.count("while k lt 24") == 1
    deck = deck.replace("while k lt 24", "while k lt 2")
    log = kitcompare.run(deck, str(tmp_path_factory.mktemp("bench")), "FA28_X1 at tt")
    got = {}
    for prefix in ("delay_", "slew_", "energy_"):
        got.update({prefix + k: v for k, v in kitcompare.values(
            log, prefix, 2, "FA28_X1 at tt").items()})
    return got


@pytest.fixture(scope="module")
def lib():
    return parse_liberty(open(LIB).read())


def timing(lib, cell, pin, related, when, kind):
    out = lib.get_groups("cell", cell)[0].get_groups("pin", pin)[0]
    groups = [g for g in out.get_groups(kind)
              if str(g["related_pin"]).strip('"') == related and
              str(g["when"] if "when" in g else "").strip('"') == when]
    assert len(groups) == 1, (pin, related, when, kind)
    return groups[0]


def load_pf(lib):
    inv = lib.get_groups("cell", "INV_X1")[0].get_groups("pin", "A")[0]
    return 4 * float(inv["capacitance"])


@pytest.mark.parametrize("edge, table", [("rise", "cell_rise"), ("fall", "cell_fall")])
def test_bench_delay_against_the_liberty(bench, lib, edge, table):
    """The bench's A -> S delay, per edge, beside the Liberty's table at the pin's own slew and
    four INV_X1 inputs. A swapped edge differs by 30 % or more here, a factor of 2 by far more."""
    slew_ns = bench[f"slew_a_{edge}_b0ci0"] / 1000
    g = timing(lib, "FA28_X1", "S", "A", "!B&!CI", "timing")
    want = bilinear(g, table, slew_ns, load_pf(lib)) * 1000
    other = bilinear(g, "cell_fall" if table == "cell_rise" else "cell_rise", slew_ns,
                     load_pf(lib)) * 1000
    got = bench[f"delay_a_{edge}_b0ci0_s"]
    assert got == pytest.approx(want, rel=0.05), (got, want)
    assert abs(other - got) / got > 0.1, "the edges do not differ here: a swap would pass"


@pytest.mark.parametrize("edge, table", [("rise", "rise_power"), ("fall", "fall_power")])
def test_bench_energy_against_the_liberty(bench, lib, edge, table):
    """The energy the cell drew over the edge: the Liberty's internal energy plus, where S rises,
    C x VDD^2 of its load."""
    slew_ns = bench[f"slew_a_{edge}_b0ci0"] / 1000
    c = load_pf(lib)
    g = timing(lib, "FA28_X1", "S", "A", "!B&!CI", "internal_power")
    want = bilinear(g, table, slew_ns, c) * 1000 + (c * 1.2 * 1.2 * 1000 if edge == "rise" else 0)
    got = bench[f"energy_a_{edge}_b0ci0"]
    assert got == pytest.approx(want, rel=0.1), (got, want)


@pytest.mark.parametrize("cell", ["FAMJ_X1", "FATG_X1"])
def test_each_full_adder_runs_the_same_deck(cell):
    """match_CELL.sp is match_FA28_X1.sp with only the cell's name changed."""
    base = open(os.path.join(ROOT, "benches", "match_FA28_X1.sp")).read()
    other = open(os.path.join(ROOT, "benches", f"match_{cell}.sp")).read()
    assert base.count("FA28_X1") == 2
    assert other == base.replace("FA28_X1", cell)
