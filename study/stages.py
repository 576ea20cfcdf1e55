#!/usr/bin/env python3
"""Stage delays of one timed edge of the matched bench: the edge after its predecessor, as the
walk has it (benches/gen_match.py), with the last crossing of VDD/2 of every inner node that the
edge toggles, timed from the input pin's crossing.

    stages.py CELL EDGE AFTER [--corners tt ss] [--run NAME] [--schematic]

EDGE and AFTER are walk names (b_fall_a0ci1). The cell is the one `make` last built
(build/gds, build/extracted), or with --run the sizing study's candidate NAME
(build/size/CELL/NAME). Writes build/stages/CELL/EDGE and prints a table for each corner.
"""
import argparse
import os
import re
import shutil
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "study"))
sys.path.insert(0, os.path.join(ROOT, "tools"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import gen_match  # noqa: E402
import sizing  # noqa: E402
import walk  # noqa: E402
from famjc_study import StudyError  # noqa: E402

NUM = sizing.NUM


def maj(v):
    return int(v["a"] + v["b"] + v["ci"] >= 2)


def parity(v):
    return v["a"] ^ v["b"] ^ v["ci"]


# inner nodes as the extracted netlists name them, each a function of the input levels
NODES = {
    "FATG_X1": {
        "a_b": lambda v: 1 - v["a"], "b_b": lambda v: 1 - v["b"], "ci_b": lambda v: 1 - v["ci"],
        "b1": lambda v: v["b"], "b_d": lambda v: 1 - v["b"], "h": lambda v: int(v["a"] == v["b"]),
        "h_b": lambda v: int(v["a"] != v["b"]), "sum_b": lambda v: 1 - parity(v),
        "co_b": lambda v: 1 - maj(v),
    },
    "FAMJ_X1": {
        "cout_b": lambda v: 1 - maj(v), "x1": maj, "x2": lambda v: 1 - maj(v),
        "sum_b": lambda v: 1 - parity(v),
    },
}
OUTPUTS = {"s": parity, "co": maj}


def transition(text):
    m = re.fullmatch(r"(a|b|ci)_(rise|fall)_([a-z]+)([01])([a-z]+)([01])", text)
    if not m:
        raise StudyError(f"{text!r} is not a walk name such as b_fall_a0ci1")
    t = (m.group(1), m.group(2), int(m.group(4)), int(m.group(6)))
    if walk.name(t) != text:
        raise StudyError(f"{text!r}: the side inputs of {t[0]} are "
                         f"{' and '.join(walk.others(t[0]))}, in that order")
    return t


def toggled(cell, t):
    """(node, edge) of every inner node and output that transition t toggles."""
    before, after = walk.levels(t, False), walk.levels(t, True)
    out = []
    for node, f in list(NODES[cell].items()) + list(OUTPUTS.items()):
        if f(before) != f(after):
            out.append((node, "rise" if f(after) else "fall"))
    return out


def deck(cell, p, t):
    """gen_match's bench of p then t, with the stage measures of t."""
    if not walk.follows(p, t):
        raise StudyError(f"{walk.name(t)} cannot follow {walk.name(p)}")
    text = gen_match.deck(cell, [p, t])
    lo, hi = gen_match.edge_ns(1), gen_match.edge_ns(2)
    pin, edge = t[0], t[1]
    lines = ["* stage delays: each node's last crossing in the window, from the pin's"]
    for node, _ in toggled(cell, t):
        probe = node if node in OUTPUTS else f"xdut.{node}"
        lines += [f"meas tran st trig v({pin}) val=$&h {edge}=1 td={lo}n "
                  f"targ v({probe}) val=$&h cross=last from={lo}n to={hi}n",
                  "let x = st * 1e12",
                  f"echo stage_{node}_ps = $&x"]
    if text.count("\n.endc\n") != 1:
        raise StudyError("gen_match's deck has no single .endc")
    return text.replace("\n.endc\n", "\n" + "\n".join(lines) + "\n.endc\n")


def read(text, cell, t):
    """{node: ps} of every toggled node, each exactly once."""
    want = [n for n, _ in toggled(cell, t)]
    return sizing.figures(text, [f"stage_{n}_ps" for n in want], "stage bench")


def table(got, cell, t):
    """Markdown rows in time order: node, edge, time from the pin, time from the node before."""
    edges = dict(toggled(cell, t))
    rows, last = [], 0.0
    for key, ps in sorted(got.items(), key=lambda kv: kv[1]):
        node = key[len("stage_"):-len("_ps")]
        rows.append(f"| {node} | {edges[node]} | {ps:.1f} | {ps - last:.1f} |")
        last = ps
    return rows


def main(argv):
    ap = argparse.ArgumentParser()
    ap.add_argument("cell", choices=sorted(NODES))
    ap.add_argument("edge")
    ap.add_argument("after")
    ap.add_argument("--corners", nargs="+", default=["tt", "ss"])
    ap.add_argument("--run")
    ap.add_argument("--schematic", action="store_true")
    a = ap.parse_args(argv)
    cell = a.cell
    try:
        t, p = transition(a.edge), transition(a.after)
        folder = os.path.join(ROOT, "build", "stages", cell, a.edge)
        os.makedirs(folder, exist_ok=True)
        if a.run:
            src = os.path.join(sizing.path(cell, "out"), a.run)
            files = [os.path.join(src, f"{cell}{x}") for x in (".cdl", ".gds", ".spice")]
        else:
            files = [os.path.join(ROOT, f) for f in (f"cells/{cell}/{cell}.cdl",
                                                     f"build/gds/{cell}.gds",
                                                     f"build/extracted/{cell}.spice")]
        if a.schematic:
            files = files[:1]
        for f in files:
            if not os.path.isfile(f):
                raise StudyError(f"no {f}")
            shutil.copy(f, folder)
        bench = os.path.join(folder, "stages.sp")
        with open(bench, "w") as f:
            f.write(deck(cell, p, t))
        study = sizing.config(cell, folder, a.schematic, False, "stages",
                              decks=[("stages", os.path.relpath(bench, ROOT))])
        for corner in a.corners:
            base = os.path.join(folder, f"sim_{corner}")
            log = sizing.simulate(study, [("stages", "run.log")], corner, base, a.schematic)
            got = read(log["stages"], cell, t)
            print(f"{cell} {a.edge} after {a.after}, {corner}"
                  f"{' (schematic)' if a.schematic else ''}:")
            print("| node | edge | from the pin (ps) | from the node before (ps) |")
            print("|---|---|---|---|")
            print("\n".join(table(got, cell, t)))
    except StudyError as e:
        print(f"stages: error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
