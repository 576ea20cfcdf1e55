"""The benches of the current-mode blocks: one deck on a block, and the figures it prints."""
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from char import sim  # noqa: E402

NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class BenchError(Exception):
    pass


def read(log, names, what):
    """{name: value} of the lines 'NAME = NUMBER', each exactly once."""
    out = {}
    for name in names:
        found = re.findall(rf"^{name} = (\S+)\s*$", log, re.M)
        if len(found) != 1:
            raise BenchError(f"{what}: {len(found)} lines '{name} = ...', expected 1")
        if not re.fullmatch(NUM, found[0]):
            raise BenchError(f"{what}: garbled value of {name}: {found[0]!r}")
        out[name] = float(found[0])
    return out


def run(bench, names, corner, folder, netlists, lines=()):
    """The figures `names` of benches/BENCH.sp on the netlists (and any subcircuit that `lines`
    gives)."""
    what = f"{bench} at {corner['name']}"
    text = open(os.path.join(ROOT, "benches", f"{bench}.sp")).read()
    try:
        deck = sim.bench_deck(corner, bench, list(netlists), text, list(lines))
        log, rc = sim.ngspice(deck, folder)
    except sim.CharError as e:
        raise BenchError(f"{what}: {e}") from e
    bad = [line for line in log.splitlines() if sim.ERROR_WORDS.search(line)]
    if rc != 0 or bad:
        raise BenchError(f"{what}: ngspice failed: {(bad or [sim.tail(log)])[0]}")
    return read(log, names, what)


def tree():
    p = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True,
                       text=True)
    if p.returncode != 0 or not p.stdout.strip():
        raise BenchError(f"git describe failed: {p.stderr.strip()}")
    return p.stdout.strip()


def report_main(argv, doc, name, netlists, measure, report):
    """A report tool's command line: OUT.md from `measure` at each corner of the specification
    (run folders build/NAME/CORNER) and `report`; a missing netlist or a failed bench fails."""
    if len(argv) != 2:
        print(doc, file=sys.stderr)
        return 2
    try:
        for p in netlists:
            if not os.path.isfile(p):
                raise BenchError(f"extracted netlist not found: {p} (run `signoff extract`)")
        corners = sim.corners()
        base = os.path.join(ROOT, "build", name)
        results = {cn: measure(c, os.path.join(base, cn)) for cn, c in corners.items()}
        text = report(results, corners, tree())
    except (BenchError, sim.CharError) as e:
        print(f"{name}: error: {e}", file=sys.stderr)
        return 1
    with open(argv[1], "w") as f:
        f.write(text)
    return 0
