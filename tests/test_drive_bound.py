"""INV_X1 as the device in the matched-delay bench form (tests/cases/match/INV_X1_drive.sp), run at
tt and ss on the extracted INV_X1: its slowest output slew is the figure the full adders' drive rows
are 1.35 times of, and each edge is set beside the Liberty's transition into four INV_X1 inputs."""
import os
import sys
import tomllib

import pytest
from liberty.parser import parse_liberty

from char.sim import bench_deck
from conftest import ROOT, bilinear, case, extracted, load_pf, timing

sys.path.insert(0, os.path.join(ROOT, "tools"))
import kitcompare  # noqa: E402

LIMITS = os.path.join(ROOT, "signoff", "kubaf.limits.toml")
LIBS = {"tt": os.path.join(ROOT, "lib", "kubaf_tt_1p20V_25C.lib"),
        "ss": os.path.join(ROOT, "lib", "kubaf_ss_1p08V_125C.lib")}
# INV_X1's slowest slew in the bench form, as the specification states it
STATED = {"tt": 72.6, "ss": 109.8}
DRIVE_ROWS = ("fa28", "famj", "fatg")


def drive(name, folder):
    """INV_X1's output slews, pin slews and delays in the bench form at corner `name`, by output
    edge: {'outslew': {'rise': ps, 'fall': ps}, 'slew': {...}, 'delay': {...}}."""
    inv, = extracted("INV_X1")
    corner = kitcompare.sim.corners()[name]
    deck = bench_deck(corner, "INV_X1 drive bench", [inv],
                     open(case("match/INV_X1_drive.sp")).read())
    what = f"INV_X1 drive bench at {name}"
    log = kitcompare.run(deck, folder, what)
    return {kind: {k.removesuffix("_y"): v for k, v in
                   kitcompare.values(log, kind + "_", 2, what).items()}
            for kind in ("outslew", "slew", "delay")}


def liberty_slews(lib, pin_slews):
    """INV_X1's Liberty rise_transition and fall_transition (ps) into four INV_X1 inputs, each at
    the bench's pin slew of that output edge."""
    g = timing(lib, "INV_X1", "Y", "A", "", "timing")
    return {edge: bilinear(g, f"{edge}_transition", pin_slews[edge] / 1000, load_pf(lib)) * 1000
            for edge in ("rise", "fall")}


def locked_row(path, name):
    """The [[spec]] row `name` of a limits file; a missing file or row fails."""
    assert os.path.isfile(path), f"the locked specification is missing: {path}"
    with open(path, "rb") as f:
        rows = [r for r in tomllib.load(f).get("spec", []) if r.get("name") == name]
    assert len(rows) == 1, f"{path}: {len(rows)} rows named {name}"
    assert "max" in rows[0], f"{path}: row {name} has no max"
    return rows[0]


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    return {name: drive(name, str(tmp_path_factory.mktemp(f"drive_{name}"))) for name in STATED}


@pytest.mark.parametrize("name", STATED)
def test_slowest_slew_is_the_stated_figure(measured, name):
    got = max(measured[name]["outslew"].values())
    assert got == pytest.approx(STATED[name], rel=0.02), measured[name]


@pytest.mark.parametrize("name", STATED)
def test_each_edge_beside_the_liberty(measured, name):
    """Four real INV_X1 loads slew slower than the Liberty's lumped four input capacitances, by
    about the same factor on both edges; a swapped edge moves the two factors apart by the rise/fall
    ratio (about 1.17), and a factor of 2 on one edge takes it out of the band."""
    m = measured[name]
    lib = liberty_slews(parse_liberty(open(LIBS[name]).read()), m["slew"])
    ratio = {edge: m["outslew"][edge] / lib[edge] for edge in lib}
    for edge in ratio:
        assert 1.1 < ratio[edge] < 1.4, (edge, m["outslew"], lib)
    assert ratio["rise"] == pytest.approx(ratio["fall"], rel=0.05), (m["outslew"], lib)
    # the 1.3 um PMOS against the 0.74 um NMOS: rise is the slower edge in both
    assert m["outslew"]["rise"] > m["outslew"]["fall"] and lib["rise"] > lib["fall"]


@pytest.mark.parametrize("name", STATED)
@pytest.mark.parametrize("cell", DRIVE_ROWS)
def test_locked_drive_bound_is_1p35_inv_x1(measured, name, cell):
    row = locked_row(LIMITS, f"{cell}_drive_{name}")
    assert row["figure"] == f"match_{cell}.out_slew_ps" and row["corners"] == [name], row
    got = max(measured[name]["outslew"].values())
    assert abs(row["max"] - 1.35 * got) <= 1, (row["max"], got)


def test_a_missing_row_or_file_fails(tmp_path):
    text = open(LIMITS).read()
    assert 'name = "famj_drive_ss"' in text
    short = tmp_path / "short.toml"
    short.write_text(text.replace('name = "famj_drive_ss"', 'name = "famj_drive_sx"'))
    assert locked_row(str(short), "famj_drive_tt")["max"] > 0
    with pytest.raises(AssertionError, match="0 rows named famj_drive_ss"):
        locked_row(str(short), "famj_drive_ss")
    with pytest.raises(AssertionError, match="missing"):
        locked_row(str(tmp_path / "none.toml"), "fa28_drive_tt")
    with pytest.raises(tomllib.TOMLDecodeError):
        locked_row(case("garbled.toml"), "fa28_drive_tt")
