"""Tests of the KUBAF characteriser (char/): logic.py, sim.py, run.py, liberty.py.

The session fixture `charred` builds what it needs through make (extracted netlists, LEFs), copies
the extracted netlists into pytest's tmp_path and runs char/run.py's main() for INV_X1, TAP and
FILL1 at tt there (--netlist, --out, two workers; run.ROOT points at the tmp folder so that the run
folders land there too, not in build/char). The Liberty is written from those results by
char/liberty.py's library() with its ROOT at the same folder.

The cross-check runs a hand-written ngspice deck, tests/cases/char/INV_X1_tt_cross.sp, on the same
extracted netlist and compares it with the Liberty and the JSON.

A missing tool (make, ngspice, the kit) fails the tests; nothing here skips.
"""
import json
import os
import re
import shutil
import subprocess
import sys
import tomllib

import pytest
from liberty.parser import parse_liberty

from conftest import make

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "char")
sys.path.insert(0, ROOT)

from char import liberty as charlib  # noqa: E402
from char import logic, sim  # noqa: E402
from char import run as charrun  # noqa: E402
from char.logic import Function, LogicError  # noqa: E402
from char.sim import CharError  # noqa: E402

CELLS = ["INV_X1", "TAP", "FILL1"]
PY = sys.executable
# The cross-check's grid point: input slew 0.09 ns (middle of the grid), load 0.04 pF. At
# 0.013 pF INV_X1's cell_rise and cell_fall differ by less than 1 %, so a swapped delay would pass
# a 2 % check there; at 0.04 pF both the delays and the transitions differ by more than 2 %.
CROSS_SLEW, CROSS_LOAD = 0.09, 0.04
WHAT = "INV_X1 at tt, arc A (side state none)"
# char/run.py's main() with its ROOT (run folders, default output) in a folder of the test's.
RUN_IN = ("import sys; sys.path.insert(0, sys.argv[1]); from char import run; "
          "run.ROOT = sys.argv[2]; sys.exit(run.main(sys.argv[3:]))")


def case(name):
    path = os.path.join(CASES, name)
    assert os.path.isfile(path), f"test input missing: {path}"
    return path


def need_tools():
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "PDK_ROOT is not set: the characteriser needs the kit"
    models = os.path.join(pdk, "ihp-sg13g2", "libs.tech", "ngspice", "models")
    assert os.path.isdir(models), f"the kit's ngspice models are missing: {models}"
    for tool in ("ngspice", "make"):
        assert shutil.which(tool), f"{tool} not found on PATH"
    return models


def sh(cmd, timeout=120, env=None):
    return subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True, timeout=timeout,
                          env=env or os.environ.copy())


def rel(a, b):
    return abs(a - b) / abs(b)


def lef_size(path):
    m = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", open(path).read(), re.M)
    assert m, f"no SIZE in {path}"
    return float(m.group(1)), float(m.group(2))


# ---------------------------------------------------------------- fixtures

@pytest.fixture(scope="session")
def built():
    """Extracted netlists and LEFs of INV_X1, TAP and FILL1 through make (a no-op when up to
    date)."""
    need_tools()
    # Only the three cells' files: `make lef` would build every cell of the Makefile's list.
    make([f"build/{kind}/{c}.{ext}" for c in CELLS
          for kind, ext in (("extracted", "spice"), ("lef", "lef"))])
    return ROOT


@pytest.fixture(scope="session")
def charred(built, tmp_path_factory):
    """char/run.py's main() for each cell at tt, everything under one tmp folder."""
    root = tmp_path_factory.mktemp("char")
    nets = root / "netlists"
    nets.mkdir()
    os.makedirs(root / "build" / "lef")
    for c in CELLS:
        shutil.copy(os.path.join(ROOT, "build", "extracted", f"{c}.spice"), nets / f"{c}.spice")
        shutil.copy(os.path.join(ROOT, "build", "lef", f"{c}.lef"), root / "build" / "lef")
    out, logs = {}, {}
    for c in CELLS:
        js = root / "build" / "char" / "tt" / f"{c}.json"
        p = sh([PY, "-c", RUN_IN, ROOT, str(root), c, "tt", "--workers", "2",
                "--netlist", str(nets / f"{c}.spice"), "--out", str(js)], timeout=120)
        assert p.returncode == 0, f"char/run.py {c} tt exited {p.returncode}:\n{p.stdout}{p.stderr}"
        out[c] = json.load(open(js))
        logs[c] = p.stdout
    return {"root": root, "json": out, "stdout": logs, "netlist": str(nets / "INV_X1.spice")}


@pytest.fixture(scope="session")
def lib(charred):
    """The tt Liberty written by char/liberty.py's library() from the fixture's results."""
    old = charlib.ROOT
    charlib.ROOT = str(charred["root"])
    try:
        text = charlib.library("tt", CELLS)
    finally:
        charlib.ROOT = old
    path = charred["root"] / "kubaf_tt.lib"
    path.write_text(text)
    return parse_liberty(text)


@pytest.fixture(scope="session")
def config():
    with open(os.path.join(ROOT, "char", "char.toml"), "rb") as f:
        return tomllib.load(f)


ERRORS = re.compile(r"\berror\b|failed|not found|could not|singular|too small|abort", re.I)


@pytest.fixture(scope="session")
def cross(charred, tmp_path_factory):
    """The hand-written deck on the fixture's netlist: {'rise': {...}, 'fall': {...},
    'leak': {...}} from its CROSS lines, every value a number."""
    models = need_tools()
    d = tmp_path_factory.mktemp("cross")
    text = open(case("INV_X1_tt_cross.sp")).read()
    assert "@MODELS@" in text and "@NETLIST@" in text
    text = text.replace("@MODELS@", models).replace("@NETLIST@", charred["netlist"])
    (d / "cross.sp").write_text(text)
    shutil.copy(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice",
                             ".spiceinit"), d / ".spiceinit")
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    p = subprocess.run(["ngspice", "-b", "cross.sp"], cwd=d, env=env, capture_output=True,
                       text=True, timeout=120)
    log = p.stdout + p.stderr
    assert p.returncode == 0, f"ngspice exited {p.returncode} on the cross-check deck:\n{log}"
    bad = [l for l in log.splitlines() if ERRORS.search(l)]
    assert not bad, f"the cross-check deck reports errors: {bad}"
    got = {}
    for line in log.splitlines():
        if line.startswith("CROSS "):
            w = line.split()
            vals = {}
            for pair in w[2:]:
                k, _, v = pair.partition("=")
                vals[k] = float(v)  # a failed measure leaves an empty value: ValueError
            got[w[1]] = vals
    assert set(got) == {"rise", "fall", "leak"}, f"cross-check lines: {got}\n{log}"
    return got


def timing_A_Y(lib):
    cell = lib.get_groups("cell", "INV_X1")[0]
    y = cell.get_groups("pin", "Y")[0]
    groups = y.get_groups("timing")
    assert len(groups) == 1, f"INV_X1 pin Y has {len(groups)} timing groups"
    return groups[0]


def value_at(group, name, i, j):
    return float(group.get_groups(name)[0].get_array("values")[i][j])


# ---------------------------------------------------------------- 1. cross-check

def grid_point(config):
    g = config["grid"]
    assert CROSS_SLEW in g["slew"] and CROSS_LOAD in g["load"], \
        f"the cross-check deck's point ({CROSS_SLEW} ns, {CROSS_LOAD} pF) is off char.toml's grid"
    return g["slew"].index(CROSS_SLEW), g["load"].index(CROSS_LOAD)


def test_cross_deck_input_ramp_is_the_grid_slew(cross):
    # The deck's own input: 20-80 % in 0.09 ns on both edges.
    for edge in ("rise", "fall"):
        assert rel(cross[edge]["s_a"] * 1e9, CROSS_SLEW) < 0.005, cross[edge]


def test_cross_delay_and_slew_per_edge(cross, lib, charred, config):
    i, j = grid_point(config)
    t = timing_A_Y(lib)
    # A rising: Y falls (cell_fall, fall_transition); A falling: Y rises.
    want = {"rise": ("cell_fall", "fall_transition"), "fall": ("cell_rise", "rise_transition")}
    arc = charred["json"]["INV_X1"]["arcs"][0]
    for edge, (delay, trans) in want.items():
        m = cross[edge]
        lib_d, lib_s = value_at(t, delay, i, j), value_at(t, trans, i, j)
        assert rel(m["d"] * 1e9, lib_d) <= 0.02, \
            f"A {edge}: deck delay {m['d'] * 1e9:.5f} ns, Liberty {delay} {lib_d:.5f} ns"
        assert rel(m["s_y"] * 1e9, lib_s) <= 0.02, \
            f"A {edge}: deck slew {m['s_y'] * 1e9:.5f} ns, Liberty {trans} {lib_s:.5f} ns"
        js = arc["edges"][edge]["outputs"]["Y"]
        assert js["dir"] == ("fall" if edge == "rise" else "rise")
        assert rel(m["d"] * 1e9, js["delay_ns"][i][j]) <= 0.02
        assert rel(m["s_y"] * 1e9, js["slew_ns"][i][j]) <= 0.02


def test_cross_would_catch_a_swapped_edge(cross, lib, config):
    """Where cell_rise and cell_fall (or the transitions) differ by more than 2 %, the A-rising
    measurement matches the Y-falling table and not the Y-rising one; at this point at least one
    pair differs, so the check above has the power to see a swap."""
    i, j = grid_point(config)
    t = timing_A_Y(lib)
    checked = []
    for key, fall_name, rise_name in (("d", "cell_fall", "cell_rise"),
                                      ("s_y", "fall_transition", "rise_transition")):
        fall, rise = value_at(t, fall_name, i, j), value_at(t, rise_name, i, j)
        if rel(fall, rise) > 0.02 and rel(rise, fall) > 0.02:
            a_rise, a_fall = cross["rise"][key] * 1e9, cross["fall"][key] * 1e9
            assert rel(a_rise, fall) <= 0.02 and rel(a_rise, rise) > 0.02, (key, a_rise, fall, rise)
            assert rel(a_fall, rise) <= 0.02 and rel(a_fall, fall) > 0.02, (key, a_fall, fall, rise)
            # A factor of two (a half-swing threshold, a ramp twice as long) is far outside too.
            assert rel(a_rise, 2 * fall) > 0.02 and rel(a_rise, fall / 2) > 0.02
            checked.append(key)
    assert checked, "rise and fall tables agree within 2 % at the cross-check point: a swap " \
                    "could not be seen there; move the deck's point"
    assert "d" in checked, "the delays at the cross-check point do not tell the edges apart"


def test_cross_pin_capacitance(cross, lib, charred, config):
    i, j = grid_point(config)
    vdd = 1.2
    # Charge drawn from the input source over each edge: negative while it charges A.
    assert cross["rise"]["q"] < 0 < cross["fall"]["q"], cross
    mine = {e: abs(cross[e]["q"]) / vdd * 1e12 for e in ("rise", "fall")}  # pF
    arc = charred["json"]["INV_X1"]["arcs"][0]
    for e in ("rise", "fall"):
        assert rel(mine[e], arc["edges"][e]["cap_pf"][i][j]) <= 0.05, (e, mine[e])
    pin = lib.get_groups("cell", "INV_X1")[0].get_groups("pin", "A")[0]
    assert rel(mine["rise"], float(pin["rise_capacitance"])) <= 0.05
    assert rel(mine["fall"], float(pin["fall_capacitance"])) <= 0.05
    assert rel((mine["rise"] + mine["fall"]) / 2, float(pin["capacitance"])) <= 0.05


def test_cross_leakage_per_state(cross, lib, charred):
    cell = lib.get_groups("cell", "INV_X1")[0]
    lib_pw = {str(g["when"]).strip('"'): float(g["value"])
              for g in cell.get_groups("leakage_power")}
    assert set(lib_pw) == {"!A", "A"}, lib_pw
    mine = {"!A": cross["leak"]["leak0"] * 1e12, "A": cross["leak"]["leak1"] * 1e12}  # pW
    for when in ("!A", "A"):
        assert mine[when] > 0
        assert rel(mine[when], lib_pw[when]) <= 0.02, (when, mine[when], lib_pw[when])
    js = {r["state"]["A"]: r["power_w"] * 1e12 for r in charred["json"]["INV_X1"]["leakage"]}
    assert rel(mine["!A"], js[0]) <= 0.02 and rel(mine["A"], js[1]) <= 0.02
    mean = float(cell["cell_leakage_power"])
    assert rel((mine["!A"] + mine["A"]) / 2, mean) <= 0.02


# ---------------------------------------------------------------- run.py's results

def test_run_writes_results_and_run_folders(charred, config):
    d = charred["json"]["INV_X1"]
    assert re.search(r"char: INV_X1 at tt: 2 ngspice runs, 50 transients",
                     charred["stdout"]["INV_X1"]), charred["stdout"]["INV_X1"]
    assert d["cell"] == "INV_X1" and d["corner"] == "tt" and d["vdd"] == 1.2 and d["temp"] == 25
    assert d["grid"] == config["grid"] and len(d["arcs"]) == 1
    base = charred["root"] / "build" / "char" / "tt" / "INV_X1"
    for run_dir in ("A", "leak"):
        for f in ("deck.sp", "ngspice.log", ".spiceinit"):
            assert (base / run_dir / f).is_file(), f"{run_dir}/{f} missing"
        deck = (base / run_dir / "deck.sp").read_text()
        assert "set num_threads=1" in deck
        assert charred["netlist"] in deck
    for c in ("TAP", "FILL1"):
        p = charred["json"][c]
        assert p["kind"] == "physical" and p["arcs"] == [] and len(p["leakage"]) == 1


# ---------------------------------------------------------------- 2. logic

def test_slowest_picks_greatest_in_both_orders():
    assert logic.slowest([[[1, 5]], [[3, 2]]]) == [[3, 5]]
    assert logic.slowest([[[3, 2]], [[1, 5]]]) == [[3, 5]]
    a, b = [[1.0, 9.0], [4.0, 2.0]], [[2.0, 1.0], [3.0, 8.0]]
    assert logic.slowest([a, b]) == logic.slowest([b, a]) == [[2.0, 9.0], [4.0, 8.0]]
    assert logic.slowest([a]) == a


@pytest.mark.parametrize("tables", [
    [[[1, 2]], [[1, 2, 3]]],            # row lengths differ
    [[[1, 2]], [[1, 2], [3, 4]]],       # row counts differ
    [[[1, 2], [3, 4]], [[1, 2]]],       # the same, the other order
])
def test_slowest_different_shapes_fail(tables):
    with pytest.raises(LogicError, match="different shapes"):
        logic.slowest(tables)


def test_slowest_no_tables_fails():
    with pytest.raises(LogicError, match="no table"):
        logic.slowest([])


def test_arcs_inverter():
    a = logic.arcs(["A"], {"Y": "!A"})
    assert a == [{"input": "A", "side": {}, "toggles": {"Y": "fall"}}]
    assert logic.sense(a, "A", "Y") == "negative_unate"


def test_arcs_and2_only_with_side_high():
    a = logic.arcs(["A", "B"], {"Y": "A&B"})
    assert [(x["input"], x["side"], x["toggles"]) for x in a] == [
        ("A", {"B": 1}, {"Y": "rise"}), ("B", {"A": 1}, {"Y": "rise"})]
    assert logic.sense(a, "A", "Y") == logic.sense(a, "B", "Y") == "positive_unate"


def test_arcs_xor2_non_unate():
    a = logic.arcs(["A", "B"], {"Y": "A^B"})
    mine = [(x["side"], x["toggles"]["Y"]) for x in a if x["input"] == "A"]
    assert mine == [({"B": 0}, "rise"), ({"B": 1}, "fall")]
    assert logic.sense(a, "A", "Y") == logic.sense(a, "B", "Y") == "non_unate"
    # One side state alone is unate: each `when` group of the Liberty.
    assert logic.sense([x for x in a if x["side"] == {"B": 1}], "A", "Y") == "negative_unate"


def test_arcs_majority_only_when_sides_differ():
    a = logic.arcs(["A", "B", "C"], {"CO": "(A&B)|(A&C)|(B&C)"})
    assert [x["side"] for x in a if x["input"] == "A"] == [{"B": 0, "C": 1}, {"B": 1, "C": 0}]
    assert [x["side"] for x in a if x["input"] == "C"] == [{"A": 0, "B": 1}, {"A": 1, "B": 0}]
    assert all(x["toggles"] == {"CO": "rise"} for x in a) and len(a) == 6
    assert logic.sense(a, "A", "CO") == "positive_unate"
    assert logic.state_text(["B", "C"], {"B": 0, "C": 1}) == "!B&C"


def test_sense_without_arc_fails():
    a = logic.arcs(["A", "B"], {"Y": "!A"})
    with pytest.raises(LogicError, match="no arc from B to Y"):
        logic.sense(a, "B", "Y")


@pytest.mark.parametrize("expr", ["A & & B", "(A&B", "A&B)", "A $ B", "", "!"])
def test_function_garbled_fails(expr):
    with pytest.raises(LogicError):
        Function(expr)


def test_function_liberty_forms():
    f = Function("(A*B)' + C")
    levels = ((1, 1, 0), (1, 1, 1), (0, 1, 0))
    assert [f({"A": a, "B": b, "C": c}) for a, b, c in levels] == [0, 1, 1]
    with pytest.raises(LogicError, match="needs a level for C"):
        f({"A": 1, "B": 1})


def test_function_unknown_pin_fails():
    with pytest.raises(LogicError, match="output Y uses B, which is no input"):
        logic.arcs(["A"], {"Y": "A&B"})


def test_function_xor_binds_tighter_than_and():
    # Liberty: A^B&C is (A^B)&C; at A=1, B=0, C=0 that is 0 (A^(B&C) would be 1).
    assert Function("A^B&C")({"A": 1, "B": 0, "C": 0}) == 0


# ---------------------------------------------------------------- 3. failures

def test_parse_good_log():
    got = sim.parse(open(case("ngspice_good.txt")).read(), WHAT)
    assert got == [("rise_0_0", {"d_Y": 1.5044e-11, "s_Y": 9.30717e-12, "e_vdd": 4.58391e-16,
                                 "q_in": -4.34437e-15, "tstop": 2.21667e-09}),
                   ("leak_1", {"A": 1.0, "p": 8.55037e-11, "p_vdd": 6.08977e-11})]


@pytest.mark.parametrize("name, words", [
    ("ngspice_unparsed_line.txt",
     "unparsed line from ngspice: 'KUBAF rise_0_0 d_Y=1.5044E-11 s_Y 9.3"),
    ("ngspice_empty_value.txt", "unparsed line from ngspice: 'KUBAF rise_0_0 d_Y= s_Y="),
    ("ngspice_not_a_number.txt", "d_Y is not a number ('nan'): a measure failed?"),
    ("ngspice_measure_failed.txt", "ngspice reports: meas tran d_y trig v(a) val=0.6"),
    ("ngspice_error_line.txt", "ngspice reports: Error: measure  e_vdd  integ(INTEG)"),
    ("ngspice_no_result.txt", "ngspice printed no result: "),
])
def test_parse_garbled_fails(name, words):
    with pytest.raises(CharError) as e:
        sim.parse(open(case(name)).read(), WHAT)
    msg = str(e.value)
    assert msg.startswith(WHAT + ": "), msg
    assert words in msg, msg


def test_parse_nonzero_exit_fails():
    with pytest.raises(CharError) as e:
        sim.parse(open(case("ngspice_good.txt")).read(), WHAT, returncode=1)
    assert str(e.value).startswith(f"{WHAT}: ngspice exited 1: "), str(e.value)
    assert "Simulation executed" in str(e.value)  # the log's tail


def test_run_dead_cell_names_cell_corner_arc(built, tmp_path):
    """A netlist whose output never moves: the leakage `.op` runs, each transient runs to its limit
    and the slew measure fails; the run stops with exit 1 and names the cell, the corner and the
    arc."""
    p = sh([PY, "-c", RUN_IN, ROOT, str(tmp_path), "INV_X1", "tt", "--workers", "2",
            "--netlist", case("INV_X1_dead.spice"), "--out", str(tmp_path / "x.json")])
    assert p.returncode == 1, p.stdout + p.stderr
    assert f"char: error: {WHAT}: ngspice reports: meas tran s_y" in p.stderr, p.stderr
    assert not (tmp_path / "x.json").exists()


def test_run_missing_netlist(tmp_path):
    absent = tmp_path / "absent.spice"
    p = sh([PY, "char/run.py", "INV_X1", "tt", "--workers", "1", "--netlist", str(absent),
            "--out", str(tmp_path / "x.json")])
    assert p.returncode == 1, p.stdout + p.stderr
    assert p.stderr.strip() == (f"char: error: INV_X1 at tt: extracted netlist not found: {absent} "
                                f"(run `signoff extract`)"), p.stderr
    assert not (tmp_path / "x.json").exists()


def test_run_cell_not_in_config(tmp_path):
    p = sh([PY, "char/run.py", "NOCELL", "tt", "--out", str(tmp_path / "x.json")])
    assert p.returncode == 1, p.stdout + p.stderr
    assert p.stderr.strip() == "char: error: NOCELL: not described in char/char.toml", p.stderr


def test_run_corner_not_in_specification(tmp_path):
    p = sh([PY, "char/run.py", "INV_X1", "nocorner", "--out", str(tmp_path / "x.json")])
    assert p.returncode == 1, p.stdout + p.stderr
    assert p.stderr.strip() == \
        "char: error: INV_X1: corner nocorner is not in the specification", p.stderr


def test_liberty_missing_results(tmp_path):
    out = tmp_path / "x.lib"
    p = sh([PY, "char/liberty.py", "tt", str(out), "NOCELL"])
    assert p.returncode == 1, p.stdout + p.stderr
    want = os.path.join(ROOT, "build", "char", "tt", "NOCELL.json")
    assert p.stderr.strip() == f"liberty: error: NOCELL at tt: no characterisation results: {want}"
    assert not out.exists()


def test_liberty_missing_results_in_folder(tmp_path, monkeypatch):
    monkeypatch.setattr(charlib, "ROOT", str(tmp_path))
    with pytest.raises(CharError,
                       match=r"INV_X1 at tt: no characterisation results: .*INV_X1\.json"):
        charlib.library("tt", ["INV_X1"])


def test_liberty_corner_not_in_specification(tmp_path):
    p = sh([PY, "char/liberty.py", "nocorner", str(tmp_path / "x.lib"), "INV_X1"])
    assert p.returncode == 1, p.stdout + p.stderr
    assert p.stderr.strip() == "liberty: error: corner nocorner is not in the specification"


def test_model_lines_unknown_res_fails_with_message():
    with pytest.raises(CharError, match="nocorner"):
        sim.model_lines({"name": "nocorner", "process": "tt", "vdd": 1.2, "temp": 25,
                         "res": "nokit"})


def test_deck_head_title_models_vdd_netlists_then_lines(tmp_path):
    corner = sim.corners()["ss"]
    a, b = tmp_path / "a.spice", tmp_path / "b.spice"
    a.write_text("* a\n")
    b.write_text("* b\n")
    head = sim.deck_head(corner, "some bench", [str(b), str(a)], ["xw w w W"])
    assert head[0] == "* KUBAF some bench at ss"
    assert head[1:7] == sim.model_lines(corner)
    assert head[7:] == [".param vdd=1.08", f".include {b}", f".include {a}", "xw w w W"]


def test_bench_deck_comments_the_bench_title(tmp_path):
    deck = sim.bench_deck(sim.corners()["tt"], "t", [], "BENCH TITLE\nv1 a 0 1\n.end\n")
    assert "\n*BENCH TITLE\nv1 a 0 1\n" in deck
    assert ".param vdd=1.2\n" in deck


def test_deck_head_missing_netlist_fails(tmp_path):
    with pytest.raises(CharError, match=r"some bench at tt: netlist not found: .*none\.spice"):
        sim.deck_head(sim.corners()["tt"], "some bench", [str(tmp_path / "none.spice")])

def _inv_arc():
    a = logic.arcs(["A"], {"Y": "!A"})[0]
    a["when"] = ""
    return a


LEAK = [{"state": {"A": 0}, "power_w": 4e-11, "vdd_w": 4e-11},
        {"state": {"A": 1}, "power_w": 8e-11, "vdd_w": 6e-11}]


def _rows(**change):
    """A whole grid of INV_X1 lines that tables() accepts (Y ends at the rail), with `change`
    applied to every line."""
    rows = []
    for e in ("rise", "fall"):
        for i in range(5):
            for j in range(5):
                v = {"d_Y": 1e-11, "s_Y": 1e-11, "v_Y": 0.0 if e == "rise" else 1.2,
                     "e_vdd": -1e-14, "q_in": -4e-15, "tstop": 1e-9, "tend": 1e-9,
                     "tlimit": 3e-9, "points": 500}
                v.update(change)
                rows.append((f"{e}_{i}_{j}", v))
    return rows


def test_tables_line_without_charge_fails_with_message(config):
    rows = [(tag, {k: x for k, x in v.items() if k != "q_in"}) for tag, v in _rows()]
    with pytest.raises(CharError, match="INV_X1 at tt, arc A .* lacks q_in"):
        charrun.tables("INV_X1", "tt", config, _inv_arc(), rows, LEAK, 1.2)


def test_leakage_line_without_power_fails_with_message():
    with pytest.raises(CharError, match="INV_X1 at tt"):
        charrun.leakage([("leak_0", {"A": 0.0, "p": 4e-11}), ("leak_1", {"A": 1.0, "p": 8e-11})],
                        ["A"], "INV_X1", "tt")


def test_leakage_missing_state_fails():
    with pytest.raises(CharError, match="INV_X1 at tt, leakage: no result for state 1"):
        charrun.leakage([("leak_0", {"A": 0.0, "p": 4e-11, "p_vdd": 4e-11})],
                        ["A"], "INV_X1", "tt")


def test_tables_missing_point_fails(config):
    rows = [row for row in _rows() if row[0] != "rise_0_1"]
    with pytest.raises(CharError, match=r"INV_X1 at tt, arc A \(side state none\): no result for "
                                        r"rise at slew 0.01 ns, load 0.004 pF"):
        charrun.tables("INV_X1", "tt", config, _inv_arc(), rows, LEAK, 1.2)


@pytest.mark.parametrize("d, s", [(-1e-12, 1e-11), (1e-11, 0.0)])
def test_tables_non_positive_delay_or_slew_fails(config, d, s):
    with pytest.raises(CharError, match=r"INV_X1 at tt, arc A \(side state none\): Y fall \(input rise\): "
                                        r"delay .* not positive at slew 0.01 ns, load 0.001 pF"):
        charrun.tables("INV_X1", "tt", config, _inv_arc(), _rows(d_Y=d, s_Y=s), LEAK, 1.2)


def test_tables_accepts_a_whole_grid(config):
    t = charrun.tables("INV_X1", "tt", config, _inv_arc(), _rows(), LEAK, 1.2)
    assert t["edges"]["rise"]["outputs"]["Y"]["dir"] == "fall"
    assert t["edges"]["fall"]["points"][4][4] == 500


@pytest.mark.parametrize("tstop, passes", [(1e-9 * (1 - 1e-6), False), (1e-9, True)])
def test_tables_run_ended_before_its_margin(config, tstop, passes):
    """tend is the far threshold's crossing plus the margin; a run that stops just short of it
    fails, one that reaches it passes."""
    rows = _rows(tstop=tstop)
    if passes:
        charrun.tables("INV_X1", "tt", config, _inv_arc(), rows, LEAK, 1.2)
    else:
        with pytest.raises(CharError, match=r"INV_X1 at tt, arc A \(side state none\): rise at "
                                            r"slew 0.01 ns, load 0.001 pF: the run ended at 1e-09 s, "
                                            r"before its margin"):
            charrun.tables("INV_X1", "tt", config, _inv_arc(), rows, LEAK, 1.2)


@pytest.mark.parametrize("tend, passes", [(3e-9 * (1 + 1e-6), False), (3e-9, True)])
def test_tables_margin_past_the_limit(config, tend, passes):
    """A margin's end past the run's limit fails even where the run reports reaching it."""
    rows = _rows(tend=tend, tstop=tend)
    if passes:
        charrun.tables("INV_X1", "tt", config, _inv_arc(), rows, LEAK, 1.2)
    else:
        with pytest.raises(CharError, match=r"before its margin .*limit 3e-09 s"):
            charrun.tables("INV_X1", "tt", config, _inv_arc(), rows, LEAK, 1.2)


@pytest.mark.parametrize("edge, end, passes", [
    ("rise", 0.24, False), ("rise", 0.2399, True),      # Y falls: far threshold 20 % of 1.2 V
    ("fall", 0.96, False), ("fall", 0.9601, True)])     # Y rises: far threshold 80 %
def test_tables_output_short_of_its_far_threshold(config, edge, end, passes):
    rows = [(tag, dict(v, v_Y=end) if tag.startswith(edge) else v) for tag, v in _rows()]
    if passes:
        charrun.tables("INV_X1", "tt", config, _inv_arc(), rows, LEAK, 1.2)
    else:
        with pytest.raises(CharError, match=rf"Y (fall|rise) \(input {edge}\) ends at {end:.4g} V, "
                                            r"short of its far slew threshold"):
            charrun.tables("INV_X1", "tt", config, _inv_arc(), rows, LEAK, 1.2)


@pytest.mark.parametrize("drop", ["tend", "tlimit", "points", "v_Y"])
def test_tables_line_without_window_figures_fails(config, drop):
    rows = [(tag, {k: x for k, x in v.items() if k != drop}) for tag, v in _rows()]
    with pytest.raises(CharError, match=r"INV_X1 at tt, arc A \(side state none\)"):
        charrun.tables("INV_X1", "tt", config, _inv_arc(), rows, LEAK, 1.2)


def test_tables_energy_by_hand(config):
    """Input falling, Y rising into 0.004 pF from 1.2 V: the supply gave 20 fJ over 1 ns, the load
    took C x VDD x its end level, leakage is 4e-11 W before the input's 50 % point and 6e-11 W
    after it. An end level of 1.0 V instead of 1.2 V leaves 0.96 fJ more inside."""
    i, j = 1, 1                                     # slew 0.03 ns, load 0.004 pF
    want = {}
    for end in (1.2, 1.0):
        rows = _rows(e_vdd=-20e-15 / 1.2, v_Y=end)
        rows = [(tag, dict(v, v_Y=0.0)) if tag.startswith("rise") else (tag, v) for tag, v in rows]
        t = charrun.tables("INV_X1", "tt", config, _inv_arc(), rows, LEAK, 1.2)
        got = t["edges"]["fall"]["outputs"]["Y"]["energy_pj"][i][j]
        tcross = 0.1e-9 + 0.03e-9 / 0.6 * 0.5
        leak = 6e-11 * tcross + 4e-11 * (1e-9 - tcross)    # input falls: A=1 before, A=0 after
        want[end] = (20e-15 - leak - 0.004e-12 * 1.2 * end) * 1e12
        assert got == pytest.approx(want[end], rel=1e-9), (end, got, want[end])
    assert want[1.0] - want[1.2] == pytest.approx(0.004e-12 * 1.2 * 0.2 * 1e12, rel=1e-9)


def test_run_time_points_held_to_a_count(charred):
    """INV_X1 at tt, 50 transients: the window ends a margin after the output's far slew
    threshold (13,606 points, at most 1,325 in one transient, when this test was written). The
    first row's window (2 ns + 100 kohm x load after every ramp) took 129,490 time points for the
    same 50 transients."""
    d = charred["json"]["INV_X1"]
    assert d["transients"] == 50
    assert d["points"]["total"] <= 14000, d["points"]
    assert d["points"]["most"] <= 1400, d["points"]
    assert f"{d['points']['total']} time points, at most {d['points']['most']} a transient" \
        in charred["stdout"]["INV_X1"]


def test_run_ending_before_the_output_crosses_fails(built, tmp_path, config):
    """A limit at the ramp's end: at slew 0.01 ns and 0.12 pF, Y has not reached its far slew
    threshold when the run stops, and the run fails naming the arc."""
    cfg = json.loads(json.dumps(config))
    cfg["grid"].update(slew=[0.01], load=[0.12], nominal=[0, 0])
    cfg["sim"].update(limit_ns=0.0, limit_kohm=0.0)
    with pytest.raises(CharError, match=rf"{re.escape(WHAT)}: ngspice reports: meas tran s_y"):
        charrun.characterise("INV_X1", "tt", workers=2,
                             netlist=os.path.join(ROOT, "build", "extracted", "INV_X1.spice"),
                             out=str(tmp_path / "x.json"), cfg=cfg)
    assert not (tmp_path / "x.json").exists()


# ---------------------------------------------------------------- 4. Liberty

def test_liberty_inv_x1(lib, config, charred):
    cell = lib.get_groups("cell", "INV_X1")[0]
    a = cell.get_groups("pin", "A")[0]
    assert a["direction"] == "input" and float(a["capacitance"]) > 0
    y = cell.get_groups("pin", "Y")[0]
    assert y["direction"] == "output" and str(y["function"]).strip('"') == "!A"
    t = timing_A_Y(lib)
    assert str(t["related_pin"]).strip('"') == "A"
    assert t["timing_sense"] == "negative_unate"
    assert t.get("when") is None
    g = config["grid"]
    for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        tab = t.get_groups(name)[0]
        assert [float(v) for v in tab.get_array("index_1")[0]] == g["slew"], name
        assert [float(v) for v in tab.get_array("index_2")[0]] == g["load"], name
        vals = tab.get_array("values")
        assert vals.shape == (5, 5), (name, vals.shape)
        assert (vals > 0).all(), name
    # The Liberty's rows are the JSON's slew rows (index_1 = slew), not transposed.
    js = charred["json"]["INV_X1"]["arcs"][0]["edges"]["rise"]["outputs"]["Y"]["delay_ns"]
    got = t.get_groups("cell_fall")[0].get_array("values").tolist()
    assert [v for r in got for v in r] == pytest.approx([v for r in js for v in r], rel=1e-5)
    w, h = lef_size(os.path.join(ROOT, "build", "lef", "INV_X1.lef"))
    assert h == 5.04, f"INV_X1 is {h} um high, not the 12-track row"
    assert float(cell["area"]) == pytest.approx(w * h, abs=1e-6)


@pytest.mark.parametrize("name", ["TAP", "FILL1"])
def test_liberty_physical_cells(lib, name):
    cells = lib.get_groups("cell", name)
    assert len(cells) == 1, f"{name} not in the Liberty"
    c = cells[0]
    assert c["dont_use"] == "true"
    assert not c.get_groups("pin")
    w, h = lef_size(os.path.join(ROOT, "build", "lef", f"{name}.lef"))
    assert float(c["area"]) == pytest.approx(w * h, abs=1e-6)
