#!/usr/bin/env python3
"""Sizing study of the full adders: a form (strips of devices, one width per group) and its
widths, run in the cell's matched bench (benches/match_CELL.sp), the carry chain
(study/benches/fa28_chain.sp with the cell put in) and the cell's own benches.

    sizing.py CELL run NAME FORM SIZES [--corners tt ss] [--schematic | --from-build]
    sizing.py CELL search NAME FORM SIZES [--rounds N] [--workers N] [--schematic]
    sizing.py CELL kit [--corners tt ss]
    sizing.py CELL mismatch [--samples 30]
    sizing.py CELL record

SIZES is GROUP=WN/WP,... in um. A run draws the form with cells/CELL/CELL.py (unless
--schematic), has `signoff extract` extract it, and `signoff sim` run the benches at each corner,
in build/size/CELL/NAME. Every run is kept in build/size/CELL/runs.jsonl; `record` writes the
cell's short record study/runs/CELL_sizing_runs.md from it. `kit` runs the carry chain on the
kit's xor2_1/and2_1/a21o_1 composition instead. `mismatch` runs the cell as `make` built it in
signoff's own matched bench at tt with mismatch samples, and prints each figure over the samples.
"""
import argparse
import concurrent.futures as cf
import json
import math
import os
import re
import shutil
import subprocess
import sys
import threading

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "study"))
sys.path.insert(0, os.path.join(ROOT, "tools"))
from char import sim  # noqa: E402
from famjc_study import StudyError, read_figures as figures  # noqa: E402

MATCH = ["skew_pct", "spread_edge_pct", "spread_pct", "worst_ps", "out_slew_ps"]
CHAIN = ["chain_rise_ps", "chain_fall_ps"]
CHAIN_DECK = "study/benches/fa28_chain.sp"
NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# strips: (group, column nets on the NMOS side, gate nets). The PMOS side mirrors the NMOS side
# with VDD for VSS and p1..p5 for n1..n5; a column (N, P) carries N in the NMOS row and P in the
# PMOS row, a gate (N, P) is split, and a gate net's ":K" (its track) is not part of the net.
FA28_FORMS = {
    # the cell before the re-sizing: one CO inverter
    "built": [
        ("coinv", ["CO", "VSS"], ["COUT_b"]),
        ("carry", ["n1", "VSS", "n1", "COUT_b", "n2", "VSS"], ["A", "B", "CI", "B", "A"]),
        ("par", ["VSS", "n3", "VSS", "n3"], ["A", "B", "CI"]),
        ("pair", ["n3", "SUM_b"], ["COUT_b"]),
        ("ser", ["SUM_b", "n5", "n4", "VSS"], ["CI", "B", "A"]),
        ("sinv", ["VSS", "S"], ["SUM_b"]),
    ],
    # three inverters from COUT_b to CO, every group a width of its own (no layout)
    "free": [
        ("inv3", ["CO", "VSS"], ["x2"]),
        ("inv2", ["VSS", "x2"], ["x1"]),
        ("inv1", ["x1", "VSS"], ["COUT_b"]),
        ("carry", ["n1", "VSS", "n1", "COUT_b", "n2", "VSS"], ["A", "B", "CI", "B", "A"]),
        ("par", ["VSS", "n3", "VSS", "n3"], ["A", "B", "CI"]),
        ("pair", ["n3", "SUM_b"], ["COUT_b"]),
        ("ser", ["SUM_b", "n5", "n4", "VSS"], ["CI", "B", "A"]),
        ("sinv", ["VSS", "S"], ["SUM_b"]),
    ],
    # the same circuit in four strips on 22 sites: the last two CO inverters share a strip, the
    # first shares the carry's strip and width, the sum stage takes two strips
    "row22": [
        ("out", ["CO", "VSS", "x2"], ["x2", "x1"]),
        ("carry", ["x1", "VSS", "n2", "COUT_b", "n1", "VSS", "n1"],
         ["COUT_b", "A", "B", "CI", "B", "A"]),
        ("par", ["VSS", "n3", "VSS", "n3", "SUM_b"], ["A", "B", "CI", "COUT_b"]),
        ("ser", ["SUM_b", "n5", "n4", "VSS", "S"], ["CI", "B", "A", "SUM_b"]),
    ],
    # four strips on 22 sites with a small first CO inverter: it shares the sum stage's parallel
    # group's strip and width, the COUT_b pair, the series chain and the S inverter share one
    "row22c": [
        ("out", ["CO", "VSS", "x2"], ["x2", "x1"]),
        ("par", ["x1", "VSS", "n3", "VSS", "n3"], ["COUT_b", "A", "B", "CI"]),
        ("carry", ["n1", "VSS", "n1", "COUT_b", "n2", "VSS"], ["A", "B", "CI", "B", "A"]),
        ("ser", ["n3", "SUM_b", "n5", "n4", "VSS", "S"], ["COUT_b", "CI", "B", "A", "SUM_b"]),
    ],
    # four strips on 22 sites: the S inverter shares the last CO inverter's strip, the first two
    # CO inverters share one, the sum stage takes one width
    "rowD": [
        ("outs", ["S", "VSS", "CO"], ["SUM_b", "x2"]),
        ("inv", ["x2", "VSS", "x1"], ["x1", "COUT_b"]),
        ("sum", ["VSS", "n4", "n5", "SUM_b", "n3", "VSS", "n3", "VSS"],
         ["A", "B", "CI", "COUT_b", "A", "B", "CI"]),
        ("carry", ["n1", "VSS", "n1", "COUT_b", "n2", "VSS"], ["A", "B", "CI", "B", "A"]),
    ],
}

# each bridge drawn VSS to VSS, so that the bridges and the inverters beside them share columns
CARRY_BRIDGE = (["VSS", "n1", "n2", "n1", "COUT_b", "n2", "VSS"], ["B", "CI", "CI", "A", "B", "A"])
SUM_BRIDGE = (["VSS", "n3", "n4", "n3", "SUM_b", "n4", "VSS"],
              ["COUT_b", "B", "B", "A", "COUT_b", "CI"])
# the bridges and the S inverter, each a width of its own
BRIDGES = [("carry",) + CARRY_BRIDGE, ("sum",) + SUM_BRIDGE, ("sinv", ["VSS", "S"], ["SUM_b"])]
FAMJ_FORMS = {
    # the cell before the re-sizing: one CO inverter
    "built": [
        ("coinv", ["CO", "VSS"], ["COUT_b"]),
        ("carry", ["n1", "COUT_b", "n2", "VSS", "n1", "n2", "n1"], ["A", "B", "A", "B", "CI", "CI"]),
        ("sum", ["n3", "n4", "n3", "VSS", "n4", "SUM_b", "n3"],
         ["B", "B", "COUT_b", "CI", "COUT_b", "A"]),
        ("sinv", ["VSS", "S"], ["SUM_b"]),
    ],
    # three inverters from COUT_b to CO, every group a width of its own (no layout)
    "free": [
        ("inv1", ["x1", "VSS"], ["COUT_b"]),
        ("inv2", ["VSS", "x2"], ["x1"]),
        ("inv3", ["CO", "VSS"], ["x2"]),
    ] + BRIDGES,
    # five inverters from COUT_b to CO (no layout)
    "free5": [
        ("inv1", ["x1", "VSS"], ["COUT_b"]),
        ("inv2", ["VSS", "x2"], ["x1"]),
        ("inv3", ["x3", "VSS"], ["x2"]),
        ("inv4", ["VSS", "x4"], ["x3"]),
        ("inv5", ["CO", "VSS"], ["x4"]),
    ] + BRIDGES,
    # three inverters from COUT_b to CO, the last of two fingers (no layout)
    "free2f": [
        ("inv1", ["x1", "VSS"], ["COUT_b"]),
        ("inv2", ["VSS", "x2"], ["x1"]),
        ("inv3", ["VSS", "CO", "VSS"], ["x2", "x2"]),
    ] + BRIDGES,
    # the same circuit in two strips: the first two CO inverters, then the last CO inverter, both
    # bridges and the S inverter on shared VSS columns
    "row2": [
        ("buf", ["x1", "VSS", "x2"], ["COUT_b", "x1"]),
        ("main", ["CO"] + CARRY_BRIDGE[0] + SUM_BRIDGE[0][1:] + ["S"],
         ["x2"] + CARRY_BRIDGE[1] + SUM_BRIDGE[1] + ["SUM_b"]),
    ],
    # as row2, with the last CO inverter of two fingers
    "row2f": [
        ("buf", ["x1", "VSS", "x2"], ["COUT_b", "x1"]),
        ("main", ["VSS", "CO"] + CARRY_BRIDGE[0] + SUM_BRIDGE[0][1:] + ["S"],
         ["x2", "x2"] + CARRY_BRIDGE[1] + SUM_BRIDGE[1] + ["SUM_b"]),
    ],
}

FATG_FORMS = {
    # the cell's eleven strips, each a diffusion break apart
    "strips11": [
        ("sinv", ["S", "VSS"], ["SUM_b"]),
        ("m2inv", [("H", "H_b"), "SUM_b"], ["CI_b"]),
        ("m2pass", ["SUM_b", "CI_b"], [("H:4", "H_b:7")]),
        ("ciinv", ["CI_b", "VSS"], ["CI"]),
        ("hbinv", ["H_b", "VSS"], ["H"]),
        ("coinv", ["CO", "VSS"], ["CO_b"]),
        ("mux", [("B_b", "CI_b"), "CO_b", ("CI_b", "B_b")], ["H", "H_b"]),
        ("binv", ["B_b", "VSS"], ["B"]),
        ("b1inv", ["VSS", "B1"], ["B_b"]),
        ("xnor", [("B_b", "B1"), "H", "A_b"], ["A_b", ("B_b:5", "B1:7")]),
        ("ainv", ["A_b", "VSS"], ["A"]),
    ],
    # the mux takes B_b from an inverter on B1 (B_d), two stages after B_b as H is (no layout)
    "bd12": [
        ("sinv", ["S", "VSS"], ["SUM_b"]),
        ("m2inv", [("H", "H_b"), "SUM_b"], ["CI_b"]),
        ("m2pass", ["SUM_b", "CI_b"], [("H:4", "H_b:7")]),
        ("ciinv", ["CI_b", "VSS"], ["CI"]),
        ("hbinv", ["H_b", "VSS"], ["H"]),
        ("coinv", ["CO", "VSS"], ["CO_b"]),
        ("mux", [("B_d", "CI_b"), "CO_b", ("CI_b", "B_d")], ["H", "H_b"]),
        ("bdinv", ["B_d", "VSS"], ["B1"]),
        ("binv", ["B_b", "VSS"], ["B"]),
        ("b1inv", ["VSS", "B1"], ["B_b"]),
        ("xnor", [("B_b", "B1"), "H", "A_b"], ["A_b", ("B_b:5", "B1:7")]),
        ("ainv", ["A_b", "VSS"], ["A"]),
    ],
    # bd12 in nine strips: inverters in pairs on a shared VSS column, each pair of one width
    "tg9": [
        ("m2inv", [("H", "H_b"), "SUM_b"], ["CI_b"]),
        ("m2pass", ["SUM_b", "CI_b"], [("H:4", "H_b:7")]),
        ("hbinv", ["H_b", "VSS"], ["H"]),
        ("outs", ["S", "VSS", "CO"], ["SUM_b", "CO_b"]),
        ("mux", [("B_d", "CI_b"), "CO_b", ("CI_b", "B_d")], ["H", "H_b"]),
        ("cibd", ["B_d", "VSS", "CI_b"], ["B1", "CI"]),
        ("bb1", ["B_b", "VSS", "B1"], ["B", "B_b"]),
        ("xnor", [("B_b", "B1"), "H", "A_b"], ["A_b", ("B_b:5", "B1:7")]),
        ("ainv", ["A_b", "VSS"], ["A"]),
    ],
}

# search: the binding rows within bars that leave room for wiring, history and the full bench's
# step, then each cell's aims; cost = sum of weight * figure / scale + 5 * the excess over bars
CELLS = {
    "FA28_X1": {
        "forms": FA28_FORMS, "drawn": "row22c", "tool": "study/fa28_sizing.py",
        "out": "build/fa28size", "record": "study/runs/fa28_sizing_runs.md",
        "bars": {"skew_pct": 21.0, "out_slew_ps": 90.0},
        "aims": {"spread_edge_pct": (27.0, 1.0), "chain_rise_ps": (500.0, 0.05),
                 "worst_ps": (250.0, 0.05)},
        "benches": [],
        # runs whose layout the committed script no longer draws
        "replaced": {"row22": "drawn by an earlier layout script for form row22, which row22c's "
                              "replaced; these runs cannot be remade"},
    },
    "FAMJ_X1": {
        "forms": FAMJ_FORMS, "drawn": "row2f", "tool": "study/sizing.py FAMJ_X1",
        "out": "build/size/FAMJ_X1", "record": "study/runs/FAMJ_X1_sizing_runs.md",
        "bars": {"skew_pct": 21.0, "out_slew_ps": 90.0},
        "aims": {"spread_edge_pct": (133.0, 1.0), "chain_rise_ps": (1200.0, 0.25),
                 "chain_fall_ps": (1200.0, 0.25), "worst_ps": (358.0, 0.25)},
        "benches": [("hold", "benches/famj_hold.sp", ["hold_error_pct"])],
        "replaced": {"built": "of the cell as `make` built it before the re-sizing (--from-build), "
                              "whose layout script row2f's replaced; these runs cannot be remade"},
    },
    "FATG_X1": {
        "forms": FATG_FORMS, "drawn": "tg9", "tool": "study/sizing.py FATG_X1",
        "out": "build/size/FATG_X1", "record": "study/runs/FATG_X1_sizing_runs.md",
        "bars": {"skew_pct": 22.0, "spread_edge_pct": 27.0, "out_slew_ps": 90.0},
        "aims": {"worst_ps": (274.0, 1.0), "chain_rise_ps": (1000.0, 0.25),
                 "chain_fall_ps": (1000.0, 0.25)},
        "benches": [("level", "benches/fatg_level.sp", ["h_error_pct"])],
        "replaced": {"strips11": "drawn by an earlier layout script for form strips11, which tg9's "
                                 "replaced; these runs cannot be remade"},
    },
}
# a finger under the tracks of the gap, and the kit PCell's least finger in the row's form
LIMITS = {"n": (0.30, 0.915), "p": (0.30, 1.36)}


def path(cell, key):
    return os.path.join(ROOT, CELLS[cell][key])


def groups(cell, form):
    return [g for g, _, _ in CELLS[cell]["forms"][form]]


def parse_sizes(cell, text, form):
    sizes = {}
    for item in text.split(","):
        m = re.fullmatch(rf"(\w+)=({NUM})/({NUM})", item.strip())
        if not m:
            raise StudyError(f"size {item!r} is not GROUP=WN/WP")
        sizes[m.group(1)] = (float(m.group(2)), float(m.group(3)))
    want = set(groups(cell, form))
    if set(sizes) != want:
        raise StudyError(f"form {form} has the groups {', '.join(sorted(want))}; "
                         f"given {', '.join(sorted(sizes))}")
    return sizes


def sizes_text(sizes):
    return ",".join(f"{g}={wn:.3f}/{wp:.3f}" for g, (wn, wp) in sorted(sizes.items()))


def sides(net):
    """(NMOS net, PMOS net) of a column."""
    if isinstance(net, tuple):
        return net
    if net == "VSS":
        return net, "VDD"
    return net, re.sub(r"^n(\d)$", r"p\1", net)


def gate_sides(gate):
    n, p = gate if isinstance(gate, tuple) else (gate, gate)
    return n.partition(":")[0], p.partition(":")[0]


def cdl(cell, form, sizes):
    """The form's subcircuit, one NMOS and one PMOS for each gate of each strip."""
    lines = [f"* {cell} candidate of form {form}: written by study/sizing.py",
             f".SUBCKT {cell} A B CI S CO VDD VSS"]
    k = 0
    for group, cols, gates in CELLS[cell]["forms"][form]:
        wn, wp = sizes[group]
        for i, g in enumerate(gates):
            (dn, dp), (sn, sp), (gn, gp) = sides(cols[i]), sides(cols[i + 1]), gate_sides(g)
            lines.append(f"MN{k} {dn} {gn} {sn} VSS sg13_lv_nmos w={wn:.3f}u l=0.13u ng=1 m=1")
            lines.append(f"MP{k} {dp} {gp} {sp} VDD sg13_lv_pmos w={wp:.3f}u l=0.13u ng=1 m=1")
            k += 1
    lines.append(f".ENDS {cell}")
    return "\n".join(lines) + "\n"


def pin_width(cell, form, sizes):
    """Gate width on each input pin (um)."""
    out = {"A": 0.0, "B": 0.0, "CI": 0.0}
    for group, _, gates in CELLS[cell]["forms"][form]:
        for g in gates:
            for side, net in zip((0, 1), gate_sides(g)):
                if net in out:
                    out[net] += sizes[group][side]
    return out


def screen_text(text, what):
    new, n = re.subn(r"^tran 3p 222n 0 3p$", "tran 3p 222n 0 10p", text, flags=re.M)
    if n != 1:
        raise StudyError(f"{what}: no single line 'tran 3p 222n 0 3p'")
    return new


def written(cell, name, text):
    """A deck of the study in the cell's folder, written whole, whichever run writes it."""
    out = path(cell, "out")
    os.makedirs(out, exist_ok=True)
    deck = os.path.join(out, name)
    temp = f"{deck}.{os.getpid()}.{threading.get_ident()}"
    with open(temp, "w") as f:
        f.write(text)
    os.replace(temp, deck)
    return os.path.relpath(deck, ROOT)


def screen_deck(cell):
    """The matched bench with a 10 ps step ceiling instead of 3 ps, for the search: on the built
    FA28_X1 it ran in 31 s instead of 71 s and moved no delay by more than 0.7 ps."""
    match = f"benches/match_{cell}.sp"
    return written(cell, "screen_match.sp",
                   screen_text(open(os.path.join(ROOT, match)).read(), match))


def chain_body(text, cell):
    """The chain deck with its four FA28_X1 instances naming `cell`."""
    body, n = re.subn(r"^(xfa\d .*) FA28_X1$", rf"\1 {cell}", text, flags=re.M)
    if n != 4:
        raise StudyError(f"{CHAIN_DECK}: {n} FA28_X1 instances, 4 expected")
    return body


def chain_deck(cell):
    if cell == "FA28_X1":
        return CHAIN_DECK
    text = chain_body(open(os.path.join(ROOT, CHAIN_DECK)).read(), cell)
    return written(cell, "chain.sp", text.replace("four FA28_X1", f"four {cell}", 1))


def config(cell, folder, schematic, screen, name="study", decks=None):
    """The study's signoff configuration for one candidate; returns its path from the root. One
    for the extraction (name "extract") takes no extracted netlist, which signoff would take as
    the project's own. decks: [(bench, deck)] instead of the study's benches."""
    corners = sim.corners()
    rel = os.path.relpath(folder, ROOT)
    lines = ["# written by study/sizing.py", 'kind = "cells"', 'kit = "ihp-sg13g2"',
             f'name = "{cell.lower()}size"', "", "[library]", 'cells = ["INV_X1", "TAP"]',
             'layout = "build/gds/{cell}.gds"', 'schematic = "cells/{cell}/{cell}.cdl"',
             'lef = ["lef/{cell}.lef", "lef/kubaf12t.lef"]', 'tap = "TAP"', "",
             "[[cell]]", f'name = "{cell}"', f'schematic = "{rel}/{cell}.cdl"',
             f'layout = "{rel}/{cell}.gds"', f'lef = ["lef/{cell}.lef", "lef/kubaf12t.lef"]']
    if not schematic and name != "extract":
        lines.append(f'extracted = "{rel}/{cell}.spice"')
    lines.append("")
    for c in corners.values():
        lines += ["[[corner]]"] + [f'{k} = {json.dumps(c[k])}' for k in
                                   ("name", "process", "vdd", "temp", "res", "cap") if k in c]
        lines.append("")
    if decks is None:
        match = screen_deck(cell) if screen else f"benches/match_{cell}.sp"
        lines += ["[[bench]]", 'name = "match"', f'deck = "{match}"',
                  'post = "python3 benches/matched.py"', ""]
        decks = [("chain", chain_deck(cell))] + [(b, d) for b, d, _ in CELLS[cell]["benches"]]
    for bench, deck in decks:
        lines += ["[[bench]]", f'name = "{bench}"', f'deck = "{deck}"', ""]
    config_path = os.path.join(folder, f"{name}.toml")
    with open(config_path, "w") as f:
        f.write("\n".join(lines))
    return os.path.relpath(config_path, ROOT)


def call(cmd, what, env=None):
    r = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True, env=env)
    if r.returncode:
        raise StudyError(f"{what} exited {r.returncode}: {(r.stdout + r.stderr).strip()[-400:]}")
    return r


def draw(cell, folder, form, sizes):
    with open(os.path.join(folder, "sizes.json"), "w") as f:
        json.dump({"form": form, "sizes": sizes}, f)
    # the kit's PCell library writes under TMPDIR, which parallel runs must not share
    tmp = os.path.join(folder, "tmp")
    os.makedirs(tmp, exist_ok=True)
    call(["klayout", "-zz", "-r", os.path.join(ROOT, "cells", cell, f"{cell}.py"),
          "-rd", f"out={folder}/{cell}.gds", "-rd", f"sizes={folder}/sizes.json"], "klayout",
         dict(os.environ, TMPDIR=tmp))


def benches(cell):
    """(bench, log, figures) of every bench a run reads."""
    return [("match", "post.log", MATCH), ("chain", "run.log", CHAIN)] + \
        [(b, "run.log", names) for b, _, names in CELLS[cell]["benches"]]


def run(cell, name, form, sizes, corners, schematic, screen=False, from_build=False):
    """Figures of one candidate at each corner: {corner: {figure: value}}. from_build: the cell
    as `make` last built it (build/gds, build/extracted), not drawn here."""
    folder = os.path.join(path(cell, "out"), name)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, f"{cell}.cdl"), "w") as f:
        f.write(cdl(cell, form, sizes))
    study = config(cell, folder, schematic, screen)
    if from_build:
        for src in (f"build/gds/{cell}.gds", f"build/extracted/{cell}.spice"):
            if not os.path.isfile(os.path.join(ROOT, src)):
                raise StudyError(f"no {src}: run make first")
            shutil.copy(os.path.join(ROOT, src), folder)
    elif not schematic:
        draw(cell, folder, form, sizes)
        call(["signoff", "extract", config(cell, folder, schematic, screen, "extract"), cell,
              "--to", folder, "--out", os.path.join(folder, "extract")], "signoff extract")
        if not os.path.isfile(os.path.join(folder, f"{cell}.spice")):
            raise StudyError(f"signoff extract wrote no {folder}/{cell}.spice")
    out = {}
    for corner in corners:
        base = os.path.join(folder, f"sim_{corner}")
        logs = simulate(study, [(b, log) for b, log, _ in benches(cell)], corner, base, schematic)
        got = {}
        for bench, _, wanted in benches(cell):
            got.update(figures(logs[bench], wanted, f"{base}: {bench}"))
        out[corner] = got
    return out


def simulate(study, wanted, corner, base, schematic):
    """`signoff sim` of a study's benches at one corner: {bench: its log's text}; wanted: (bench,
    log file) each, one run of each bench expected."""
    cmd = ["signoff", "sim", study] + [b for b, _ in wanted] + ["--corner", corner, "--out", base]
    if schematic:
        cmd.append("--schematic")
    call(cmd, f"signoff sim at {corner}")
    out = {}
    for bench, log in wanted:
        runs = os.listdir(os.path.join(base, "spec", bench))
        if len(runs) != 1:
            raise StudyError(f"{base}: {len(runs)} runs of {bench}, one expected")
        path_ = os.path.join(base, "spec", bench, runs[0], log)
        if not os.path.isfile(path_):
            raise StudyError(f"no {path_}")
        out[bench] = open(path_).read()
    return out


def kit_chain(cell, corners):
    """The carry chain on the kit's xor2_1/and2_1/a21o_1 composition (tools/kitcompare.py's
    KIT_FA, on the kit cells' netlists from `signoff extract`): {corner: {figure: value}}."""
    import kitcompare
    body = chain_body(open(os.path.join(ROOT, CHAIN_DECK)).read(), kitcompare.KIT)
    out = {}
    for corner in corners:
        c = sim.corners()[corner]
        folder = os.path.join(path(cell, "out"), "kit", corner)
        os.makedirs(folder, exist_ok=True)
        try:
            deck = kitcompare.deck(kitcompare.KIT, c, "carry chain", body)
            log = kitcompare.run(deck, folder, f"kit chain at {corner}")
        except kitcompare.CompareError as e:
            raise StudyError(str(e)) from e
        out[corner] = figures(log, CHAIN, f"kit chain at {corner}")
    return out


def keep(cell, name, form, sizes, schematic, result, command, screen=False):
    os.makedirs(path(cell, "out"), exist_ok=True)
    with open(os.path.join(path(cell, "out"), "runs.jsonl"), "a") as f:
        f.write(json.dumps({"name": name, "form": form, "sizes": sizes_text(sizes),
                            "mode": ("schematic" if schematic else "extracted")
                            + (", screen" if screen else ""),
                            "figures": result, "command": command,
                            "pins": pin_width(cell, form, sizes)}) + "\n")


def cost(cell, f):
    spec = CELLS[cell]
    over = sum(max(0.0, f[k] / v - 1) for k, v in spec["bars"].items())
    return sum(w * f[k] / s for k, (s, w) in spec["aims"].items()) + 5 * over


def cheapest(items, price):
    """The item of least price; of equal prices, the first."""
    if not items:
        raise StudyError("nothing to choose from")
    return min(items, key=price)


def bounded(sizes, group, side, factor):
    wn, wp = sizes[group]
    lo, hi = LIMITS[side]
    w = min(hi, max(lo, round((wn if side == "n" else wp) * factor, 2)))
    new = dict(sizes)
    new[group] = (w, wp) if side == "n" else (wn, w)
    return new


def search(cell, name, form, start, rounds, workers, schematic, command):
    names = groups(cell, form)
    best, step, k = dict(start), 1.25, 0
    done = {}

    def evaluate(tag_sizes):
        tag, s = tag_sizes
        key = sizes_text(s)
        if key in done:
            return done[key]
        try:
            r = run(cell, tag, form, s, ["tt"], schematic, screen=True)
            keep(cell, tag, form, s, schematic, r, command, screen=True)
            done[key] = (cost(cell, r["tt"]), r["tt"])
        except StudyError as e:
            print(f"{tag}: {e}", file=sys.stderr)
            done[key] = (math.inf, None)
        return done[key]

    base = evaluate((f"{name}_r0", best))
    print(f"round 0: cost {base[0]:.4f} {sizes_text(best)}", flush=True)
    with cf.ThreadPoolExecutor(max_workers=workers) as pool:
        for r in range(1, rounds + 1):
            trials = []
            for g in names:
                for side in "np":
                    for f in (step, 1 / step):
                        s = bounded(best, g, side, f)
                        if s != best:
                            trials.append((f"{name}_r{r}_{k}", s))
                            k += 1
            results = list(pool.map(evaluate, trials))
            better = [(c, s) for (c, _), (_, s) in zip(results, trials) if c < base[0]]
            if len(better) > 1:
                merged = dict(best)
                for _, s in better:
                    for g in names:
                        if s[g] != best[g]:
                            merged[g] = tuple(s[g][i] if s[g][i] != best[g][i] else merged[g][i]
                                              for i in range(2))
                c = evaluate((f"{name}_r{r}_all", merged))
                better.append((c[0], merged))
            if better:
                c, s = cheapest(better, lambda x: x[0])
                best, base = s, done[sizes_text(s)]
                print(f"round {r}: cost {c:.4f} {sizes_text(best)} {base[1]}", flush=True)
            else:
                step = math.sqrt(step)
                print(f"round {r}: no gain, step {step:.3f}", flush=True)
                if step < 1.03:
                    break
    return best, base


def spread_of(values):
    """(least, mean, sigma over n - 1, greatest)."""
    if len(values) < 2:
        raise StudyError(f"{len(values)} samples, at least two needed")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1))
    return min(values), mean, sigma, max(values)


def sample_figures(folder, samples):
    """{figure: [value of each sample]} from signoff's sample runs tt_sample_1..N; every sample's
    post script must print every figure once."""
    out = {k: [] for k in MATCH}
    for k in range(1, samples + 1):
        log = os.path.join(folder, f"tt_sample_{k}", "post.log")
        if not os.path.isfile(log):
            raise StudyError(f"no {log}")
        for name, v in figures(open(log).read(), MATCH, log).items():
            out[name].append(v)
    extra = [d for d in os.listdir(folder) if re.fullmatch(r"tt_sample_(\d+)", d)
             and not 1 <= int(d.split("_")[-1]) <= samples]
    if extra:
        raise StudyError(f"{folder}: {len(extra)} samples beyond the {samples} asked for")
    return out


def mismatch(cell, samples):
    """The cell's bench in signoff/kubaf.toml at tt with mismatch samples: the nominal figures
    and each figure's spread over the samples."""
    bench = "match_" + cell.split("_")[0].lower()
    base = os.path.join(path(cell, "out"), "mismatch")
    shutil.rmtree(base, ignore_errors=True)
    call(["signoff", "sim", "signoff/kubaf.toml", bench, "--corner", "tt", "--samples",
          str(samples), "--out", base], "signoff sim with mismatch samples")
    folder = os.path.join(base, "spec", bench)
    nominal = figures(open(os.path.join(folder, "tt", "post.log")).read(), MATCH, "nominal run")
    return nominal, {k: spread_of(v) for k, v in sample_figures(folder, samples).items()}


def record(cell):
    """The short record: each call's command, its runs and, for a search, its best point by the
    committed cost."""
    runs_path = os.path.join(path(cell, "out"), "runs.jsonl")
    if not os.path.isfile(runs_path):
        raise StudyError(f"no runs: {runs_path}")
    calls = {}
    for line in open(runs_path):
        r = json.loads(line)
        calls.setdefault(r["command"], []).append(r)
    tool = CELLS[cell]["tool"]
    extra = [n for _, _, names in CELLS[cell]["benches"] for n in names]
    lines = [f"# {cell} sizing runs", "",
             f"Generated by `{tool} record` from the runs of {tool.split()[0]}; do not edit. "
             "Figures are the matched bench's and the carry chain's (CI0 to CO3, in ps)"
             + (f", and {', '.join(extra)} of the cell's own bench" if extra else "")
             + ". A search shows its best run by the cost of the committed tool. Widths are "
             "NMOS/PMOS in um.", ""]
    heads = ["skew", "spread_edge", "spread", "worst", "out_slew", "chain rise", "chain fall"]
    heads += extra
    for command, runs in calls.items():
        kind = next(w for w in command.split() if w in ("run", "search", "kit"))
        lines += [f"## `{command}`", "", f"{len(runs)} run{'' if len(runs) == 1 else 's'}."]
        extracted = [r for r in runs if r["mode"].startswith("extracted")]
        if extracted and runs[0]["form"] in CELLS[cell]["replaced"]:
            lines.append(f"The extracted runs were {CELLS[cell]['replaced'][runs[0]['form']]}.")
        lines += ["", "| run | mode | corner | sizes | " + " | ".join(heads) + " |",
                  "|" + "---|" * (4 + len(heads))]
        tt = [r for r in runs if "tt" in r["figures"]]
        shown = runs if kind in ("run", "kit") else \
            [cheapest(tt, lambda r: cost(cell, r["figures"]["tt"]))] if tt else []
        for r in shown:
            for corner, f in r["figures"].items():
                lines.append(f"| {r['name']} | {r['mode']} | {corner} | {r['sizes']} | "
                             + " | ".join(fmt(f[k]) if k in f else ""
                                          for k in MATCH + CHAIN + extra) + " |")
        lines.append("")
    with open(path(cell, "record"), "w") as f:
        f.write("\n".join(lines))


def fmt(v):
    return f"{v:.1f}" if abs(v) >= 0.05 or v == 0 else f"{v:.1e}"


def main(argv, tool="study/sizing.py", shown=None):
    """shown: the arguments the record gives after the tool's name (default: argv)."""
    ap = argparse.ArgumentParser()
    ap.add_argument("cell", choices=sorted(CELLS))
    ap.add_argument("what", choices=["run", "search", "record", "kit", "mismatch"])
    ap.add_argument("name", nargs="?")
    ap.add_argument("form", nargs="?")
    ap.add_argument("sizes", nargs="?")
    ap.add_argument("--corners", nargs="+", default=["tt", "ss"])
    ap.add_argument("--schematic", action="store_true")
    ap.add_argument("--from-build", action="store_true")
    ap.add_argument("--rounds", type=int, default=12)
    ap.add_argument("--workers", type=int, default=max(1, (os.cpu_count() or 2) - 1))
    ap.add_argument("--samples", type=int, default=30)
    a = ap.parse_args(argv)
    cell = a.cell
    command = f"{tool} " + " ".join(argv if shown is None else shown)
    try:
        if a.form is not None and a.form not in CELLS[cell]["forms"]:
            raise StudyError(f"{cell} has the forms {', '.join(sorted(CELLS[cell]['forms']))}")
        if a.what == "record":
            record(cell)
            return 0
        if a.what == "mismatch":
            nominal, spread = mismatch(cell, a.samples)
            print(f"{cell} at tt, {a.samples} mismatch samples ({command}):")
            print("| figure | nominal | least | mean | sigma | greatest |")
            print("|---|---|---|---|---|---|")
            for k in MATCH:
                print(f"| {k} | {nominal[k]:.3f} | " + " | ".join(f"{v:.3f}" for v in spread[k])
                      + " |")
            return 0
        if a.what == "kit":
            r = kit_chain(cell, a.corners)
            with open(os.path.join(path(cell, "out"), "runs.jsonl"), "a") as f:
                f.write(json.dumps({"name": "kit", "form": "kit", "sizes": "", "mode": "extracted",
                                    "figures": r, "command": command, "pins": {}}) + "\n")
            print(json.dumps(r, indent=1))
            return 0
        if not (a.name and a.form and a.sizes):
            raise StudyError("run and search take NAME FORM SIZES")
        sizes = parse_sizes(cell, a.sizes, a.form)
        if a.what == "run":
            r = run(cell, a.name, a.form, sizes, a.corners, a.schematic, from_build=a.from_build)
            keep(cell, a.name, a.form, sizes, a.schematic, r, command)
            print(json.dumps(r, indent=1))
        else:
            best, (c, f) = search(cell, a.name, a.form, sizes, a.rounds, a.workers, a.schematic,
                                  command)
            print(f"best: cost {c:.4f} {sizes_text(best)} {f}")
    except StudyError as e:
        print(f"sizing: error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
