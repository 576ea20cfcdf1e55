"""Shared fixtures of the KUBAF tests.

Cell GDS files are built at run time into pytest's tmp_path by the cell scripts themselves
(`$PYTHON_EXE cells/X/X.py OUT.gds`), never taken from build/ or committed. A tool that cannot run
(no PDK_ROOT, no klayout, a cell script that fails or prints an error) fails the test.
"""
import atexit
import fcntl
import glob
import importlib.util
import os
import shutil
import subprocess
import sys
import tempfile

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
CELLS = ["INV_X1", "TAP", "FILL1"]

sys.path.insert(0, os.path.join(ROOT, "pcells"))
sys.path.insert(0, ROOT)
from kubaf.rules import Rules  # noqa: E402


def pytest_configure(config):
    # the kit's PCell library writes its modules to TMPDIR and deletes them after loading, so
    # each pytest-xdist worker, and the cell scripts it starts, take a folder of their own (its
    # tmp_path lies under the basetemp that the controller hands it)
    worker = os.environ.get("PYTEST_XDIST_WORKER")
    if worker:
        folder = tempfile.mkdtemp(prefix=f"kubaf-{worker}-")
        atexit.register(shutil.rmtree, folder, True)
        os.environ["TMPDIR"] = folder
        tempfile.tempdir = folder


def kit_env():
    """The environment the cell scripts and klayout run in (KLAYOUT_PATH at the kit's folder)."""
    env = os.environ.copy()
    pdk = env.get("PDK_ROOT")
    assert pdk, "PDK_ROOT is not set: the tests need the kit"
    env["KLAYOUT_PATH"] = os.path.join(pdk, "ihp-sg13g2", "libs.tech", "klayout")
    return env


def run(cmd):
    """Run a command in the repository; it must exit 0 and print no KLayout ERROR."""
    p = subprocess.run(cmd, cwd=ROOT, env=kit_env(), capture_output=True, text=True, timeout=300)
    out = p.stdout + p.stderr
    assert p.returncode == 0, f"{' '.join(cmd)} exited {p.returncode}:\n{out}"
    assert "ERROR" not in out, f"{' '.join(cmd)} printed an error:\n{out}"
    return p


def make(targets):
    """Targets of the Makefile, made (a no-op when up to date) by one pytest worker at a time, so
    that two workers never run the same recipe at once."""
    os.makedirs(os.path.join(ROOT, "build"), exist_ok=True)
    with open(os.path.join(ROOT, "build", "pytest-make.lock"), "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        built = subprocess.run(["make", "--no-print-directory"] + targets, cwd=ROOT,
                               capture_output=True, text=True, timeout=600)
    assert built.returncode == 0, \
        f"make {' '.join(targets)} exited {built.returncode}:\n{built.stdout}{built.stderr}"
    for t in targets:
        assert os.path.getsize(os.path.join(ROOT, t)) > 0, f"make wrote no {t}"


def extracted(*cells):
    """Paths of the cells' netlists from `signoff extract`."""
    paths = [f"build/extracted/{c}.spice" for c in cells]
    make(paths)
    return [os.path.join(ROOT, p) for p in paths]


def build_python(cell, out):
    run([sys.executable, f"cells/{cell}/{cell}.py", str(out)])
    assert os.path.getsize(out) > 0, f"{cell}: no GDS written"
    return str(out)


def build_klayout(cell, out):
    run(["klayout", "-zz", "-r", f"cells/{cell}/{cell}.py", "-rd", f"out={out}"])
    assert os.path.getsize(out) > 0, f"{cell}: no GDS written"
    return str(out)


@pytest.fixture(scope="session")
def R():
    return Rules()


@pytest.fixture(scope="session")
def gds(tmp_path_factory):
    """Each cell's GDS, built once per session by its cell script under plain Python."""
    d = tmp_path_factory.mktemp("gds")
    return {c: build_python(c, d / f"{c}.gds") for c in CELLS}


@pytest.fixture(scope="session")
def lw():
    """tools/lef_writer.py as a module."""
    spec = importlib.util.spec_from_file_location(
        "lef_writer", os.path.join(ROOT, "tools", "lef_writer.py"))
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


@pytest.fixture
def gds_variant(tmp_path):
    """gds_variant(src, edit) -> path: a copy of src, read with klayout.db, after
    edit(layout, top)."""
    import klayout.db as db

    def make(src, edit, name=None):
        ly = db.Layout()
        ly.read(src)
        top = ly.top_cell()
        edit(ly, top)
        out = tmp_path / (name or os.path.basename(src))
        ly.write(str(out))
        return str(out)
    return make


def cdl(cell):
    return os.path.join(ROOT, "cells", cell, f"{cell}.cdl")


def case(name):
    path = os.path.join(CASES, name)
    assert os.path.isfile(path), f"test input missing: {path}"
    return path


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


def variant(tmp_path, source, name, *pairs):
    """`source` with each (old, new) replaced at once (so that two may swap); each old must occur
    once."""
    text = open(source).read()
    marks = []
    for k, (old, new) in enumerate(pairs):
        assert text.count(old) == 1, old
        marks.append((f"@@{k}@@", new))
        text = text.replace(old, f"@@{k}@@")
    for mark, new in marks:
        text = text.replace(mark, new)
    path = tmp_path / name
    path.write_text(text)
    return str(path)


def run_tb(tmp_path, tb, netlist):
    """An Icarus testbench on a netlist with the cells' Verilog models: (exit status, output)."""
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} not found"
    models = sorted(glob.glob(os.path.join(ROOT, "cells", "*", "*.v")))
    vvp = str(tmp_path / "tb.vvp")
    c = subprocess.run(["iverilog", "-g2012", "-o", vvp, tb, netlist] + models,
                       capture_output=True, text=True)
    if c.returncode != 0:
        return c.returncode, c.stdout + c.stderr
    r = subprocess.run(["vvp", "-n", vvp], capture_output=True, text=True, timeout=120)
    return r.returncode, r.stdout + r.stderr
