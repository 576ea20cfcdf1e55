#!/usr/bin/env python3
"""FA28_X1 sizing study: a form (strips of devices, one width per group) and its widths, run in
the matched bench (benches/match_FA28_X1.sp) and the carry chain (benches/study/fa28_chain.sp).

    fa28_sizing.py run NAME FORM SIZES [--corners tt ss] [--schematic | --from-build]
    fa28_sizing.py search NAME FORM SIZES [--rounds N] [--workers N] [--schematic]
    fa28_sizing.py kit [--corners tt ss]
    fa28_sizing.py record

SIZES is GROUP=WN/WP,... in um. A run draws the form with cells/FA28_X1/FA28_X1.py (unless
--schematic), has `signoff extract` extract it, and `signoff sim` run both benches at each corner,
in build/fa28size/NAME. Every run is kept in build/fa28size/runs.jsonl; `record` writes the short
record benches/study/fa28_sizing_runs.md from it. `kit` runs the carry chain on the kit's
xor2_1/and2_1/a21o_1 composition instead.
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
sys.path.insert(0, os.path.join(ROOT, "tools"))
from char import sim  # noqa: E402
from famjc_study import StudyError, read_figures as figures  # noqa: E402

OUT = os.path.join(ROOT, "build", "fa28size")
RUNS = os.path.join(OUT, "runs.jsonl")
RECORD = os.path.join(ROOT, "benches", "study", "fa28_sizing_runs.md")
LAYOUT = os.path.join(ROOT, "cells", "FA28_X1", "FA28_X1.py")
MATCH = ["skew_pct", "spread_edge_pct", "spread_pct", "worst_ps", "out_slew_ps"]
CHAIN = ["chain_rise_ps", "chain_fall_ps"]
NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# strips: (group, column nets on the NMOS side, gate nets); the PMOS side mirrors the NMOS side
# with VDD for VSS and p1..p5 for n1..n5
FORMS = {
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
# a finger under the tracks of the gap, and the kit PCell's least finger in the row's form
LIMITS = {"n": (0.30, 0.915), "p": (0.30, 1.36)}


def parse_sizes(text, form):
    sizes = {}
    for item in text.split(","):
        m = re.fullmatch(rf"(\w+)=({NUM})/({NUM})", item.strip())
        if not m:
            raise StudyError(f"size {item!r} is not GROUP=WN/WP")
        sizes[m.group(1)] = (float(m.group(2)), float(m.group(3)))
    groups = {g for g, _, _ in FORMS[form]}
    if set(sizes) != groups:
        raise StudyError(f"form {form} has the groups {', '.join(sorted(groups))}; "
                         f"given {', '.join(sorted(sizes))}")
    return sizes


def sizes_text(sizes):
    return ",".join(f"{g}={wn:.3f}/{wp:.3f}" for g, (wn, wp) in sorted(sizes.items()))


def pside(net):
    if net == "VSS":
        return "VDD"
    return re.sub(r"^n(\d)$", r"p\1", net)


def cdl(form, sizes):
    """The form's subcircuit, one device for each gate of each strip."""
    lines = [f"* FA28_X1 candidate of form {form}: written by tools/fa28_sizing.py",
             ".SUBCKT FA28_X1 A B CI S CO VDD VSS"]
    k = 0
    for group, cols, gates in FORMS[form]:
        wn, wp = sizes[group]
        for i, g in enumerate(gates):
            d, s = cols[i], cols[i + 1]
            lines.append(f"MN{k} {d} {g} {s} VSS sg13_lv_nmos w={wn:.3f}u l=0.13u ng=1 m=1")
            lines.append(f"MP{k} {pside(d)} {g} {pside(s)} VDD sg13_lv_pmos w={wp:.3f}u "
                         f"l=0.13u ng=1 m=1")
            k += 1
    lines.append(".ENDS FA28_X1")
    return "\n".join(lines) + "\n"


def pin_width(form, sizes):
    """Gate width on each input pin (um)."""
    out = {"A": 0.0, "B": 0.0, "CI": 0.0}
    for group, _, gates in FORMS[form]:
        for g in gates:
            if g in out:
                out[g] += sum(sizes[group])
    return out


def screen_text(text):
    new, n = re.subn(r"^tran 3p 222n 0 3p$", "tran 3p 222n 0 10p", text, flags=re.M)
    if n != 1:
        raise StudyError("benches/match_FA28_X1.sp: no single line 'tran 3p 222n 0 3p'")
    return new


def screen_deck():
    """The matched bench with a 10 ps step ceiling instead of 3 ps, for the search: on the built
    cell it ran in 31 s instead of 71 s and moved no delay by more than 0.7 ps."""
    new = screen_text(open(os.path.join(ROOT, "benches", "match_FA28_X1.sp")).read())
    path = os.path.join(OUT, "screen_match.sp")
    temp = f"{path}.{os.getpid()}.{threading.get_ident()}"
    with open(temp, "w") as f:
        f.write(new)
    os.replace(temp, path)
    return os.path.relpath(path, ROOT)


def config(folder, schematic, screen, name="study"):
    """The study's signoff configuration for one candidate; returns its path from the root. One
    for the extraction takes no extracted netlist, which signoff would take as the project's
    own."""
    corners = sim.corners()
    rel = os.path.relpath(folder, ROOT)
    lines = ["# written by tools/fa28_sizing.py", 'kind = "cells"', 'kit = "ihp-sg13g2"',
             'name = "fa28size"', "", "[library]", 'cells = ["INV_X1", "TAP"]',
             'layout = "build/gds/{cell}.gds"', 'schematic = "cells/{cell}/{cell}.cdl"',
             'lef = ["lef/{cell}.lef", "lef/kubaf12t.lef"]', 'tap = "TAP"', "",
             "[[cell]]", 'name = "FA28_X1"', f'schematic = "{rel}/FA28_X1.cdl"',
             f'layout = "{rel}/FA28_X1.gds"', 'lef = ["lef/FA28_X1.lef", "lef/kubaf12t.lef"]']
    if not schematic and name == "study":
        lines.append(f'extracted = "{rel}/FA28_X1.spice"')
    lines.append("")
    for c in corners.values():
        lines += ["[[corner]]"] + [f'{k} = {json.dumps(c[k])}' for k in
                                   ("name", "process", "vdd", "temp", "res", "cap") if k in c]
        lines.append("")
    deck = screen_deck() if screen else "benches/match_FA28_X1.sp"
    lines += ["[[bench]]", 'name = "match"', f'deck = "{deck}"',
              'post = "python3 benches/matched.py"', "",
              "[[bench]]", 'name = "chain"', 'deck = "benches/study/fa28_chain.sp"', ""]
    path = os.path.join(folder, f"{name}.toml")
    with open(path, "w") as f:
        f.write("\n".join(lines))
    return os.path.relpath(path, ROOT)


def call(cmd, what, env=None):
    r = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True, env=env)
    if r.returncode:
        raise StudyError(f"{what} exited {r.returncode}: {(r.stdout + r.stderr).strip()[-400:]}")
    return r


def draw(folder, form, sizes):
    with open(os.path.join(folder, "sizes.json"), "w") as f:
        json.dump({"form": form, "sizes": sizes}, f)
    # the kit's PCell library writes under TMPDIR, which parallel runs must not share
    tmp = os.path.join(folder, "tmp")
    os.makedirs(tmp, exist_ok=True)
    call(["klayout", "-zz", "-r", LAYOUT, "-rd", f"out={folder}/FA28_X1.gds",
          "-rd", f"sizes={folder}/sizes.json"], "klayout", dict(os.environ, TMPDIR=tmp))


def run(name, form, sizes, corners, schematic, screen=False, from_build=False):
    """Figures of one candidate at each corner: {corner: {figure: value}}. from_build: the cell
    as `make` last built it (build/gds, build/extracted), not drawn here."""
    folder = os.path.join(OUT, name)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "FA28_X1.cdl"), "w") as f:
        f.write(cdl(form, sizes))
    study = config(folder, schematic, screen)
    if from_build:
        for src in ("build/gds/FA28_X1.gds", "build/extracted/FA28_X1.spice"):
            if not os.path.isfile(os.path.join(ROOT, src)):
                raise StudyError(f"no {src}: run make first")
            shutil.copy(os.path.join(ROOT, src), folder)
    elif not schematic:
        draw(folder, form, sizes)
        call(["signoff", "extract", config(folder, schematic, screen, "extract"), "FA28_X1",
              "--to", folder, "--out", os.path.join(folder, "extract")], "signoff extract")
        if not os.path.isfile(os.path.join(folder, "FA28_X1.spice")):
            raise StudyError(f"signoff extract wrote no {folder}/FA28_X1.spice")
    out = {}
    for corner in corners:
        base = os.path.join(folder, f"sim_{corner}")
        cmd = ["signoff", "sim", study, "match", "chain", "--corner", corner, "--out", base]
        if schematic:
            cmd.append("--schematic")
        call(cmd, f"signoff sim at {corner}")
        got = {}
        for bench, log, names in (("match", "post.log", MATCH), ("chain", "run.log", CHAIN)):
            runs = [d for d in os.listdir(os.path.join(base, "spec", bench))]
            if len(runs) != 1:
                raise StudyError(f"{base}: {len(runs)} runs of {bench}, one expected")
            path = os.path.join(base, "spec", bench, runs[0], log)
            if not os.path.isfile(path):
                raise StudyError(f"no {path}")
            got.update(figures(open(path).read(), names, path))
        out[corner] = got
    return out


def kit_body(text, cell):
    """The chain deck with its four FA28_X1 instances naming `cell`."""
    body, n = re.subn(r"^(xfa\d .*) FA28_X1$", rf"\1 {cell}", text, flags=re.M)
    if n != 4:
        raise StudyError(f"benches/study/fa28_chain.sp: {n} FA28_X1 instances, 4 expected")
    return body


def kit_chain(corners):
    """The carry chain on the kit's xor2_1/and2_1/a21o_1 composition (tools/kitcompare.py's
    KIT_FA, on the kit cells' netlists from `signoff extract`): {corner: {figure: value}}."""
    import kitcompare
    body = kit_body(open(os.path.join(ROOT, "benches", "study", "fa28_chain.sp")).read(),
                    kitcompare.KIT)
    out = {}
    for corner in corners:
        c = sim.corners()[corner]
        deck = "\n".join(kitcompare.header(kitcompare.KIT, c, "carry chain")) + "\n*" + body
        folder = os.path.join(OUT, "kit", corner)
        os.makedirs(folder, exist_ok=True)
        try:
            log = kitcompare.run(deck, folder, f"kit chain at {corner}")
        except kitcompare.CompareError as e:
            raise StudyError(str(e)) from e
        out[corner] = figures(log, CHAIN, f"kit chain at {corner}")
    return out


def keep(name, form, sizes, schematic, result, command, screen=False):
    os.makedirs(OUT, exist_ok=True)
    with open(RUNS, "a") as f:
        f.write(json.dumps({"name": name, "form": form, "sizes": sizes_text(sizes),
                            "mode": ("schematic" if schematic else "extracted")
                            + (", screen" if screen else ""),
                            "figures": result, "command": command,
                            "pins": pin_width(form, sizes)}) + "\n")


# search: skew and drive within bars that leave room for wiring, history and the full bench's
# step, then the least spread; the chain and the worst arc break ties
BARS = {"skew_pct": 21.0, "out_slew_ps": 90.0}


def cost(f):
    over = sum(max(0.0, f[k] / v - 1) for k, v in BARS.items())
    return (f["spread_edge_pct"] / 27 + 5 * over + 0.05 * f["chain_rise_ps"] / 500
            + 0.05 * f["worst_ps"] / 250)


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


def search(name, form, start, rounds, workers, schematic, command):
    groups = [g for g, _, _ in FORMS[form]]
    best, step, k = dict(start), 1.25, 0
    done = {}

    def evaluate(tag_sizes):
        tag, s = tag_sizes
        key = sizes_text(s)
        if key in done:
            return done[key]
        try:
            r = run(tag, form, s, ["tt"], schematic, screen=True)
            keep(tag, form, s, schematic, r, command, screen=True)
            done[key] = (cost(r["tt"]), r["tt"])
        except StudyError as e:
            print(f"{tag}: {e}", file=sys.stderr)
            done[key] = (math.inf, None)
        return done[key]

    base = evaluate((f"{name}_r0", best))
    print(f"round 0: cost {base[0]:.4f} {sizes_text(best)}", flush=True)
    with cf.ThreadPoolExecutor(max_workers=workers) as pool:
        for r in range(1, rounds + 1):
            trials = []
            for g in groups:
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
                    for g in groups:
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


# runs whose layout the committed script no longer draws
REPLACED = {"row22": "drawn by an earlier layout script for form row22, which row22c's replaced; "
                     "these runs cannot be remade"}


def record():
    """The short record: each call's command, its runs and, for a search, its best point by the
    committed cost."""
    if not os.path.isfile(RUNS):
        raise StudyError(f"no runs: {RUNS}")
    calls = {}
    for line in open(RUNS):
        r = json.loads(line)
        calls.setdefault(r["command"], []).append(r)
    lines = ["# FA28_X1 sizing runs", "",
             "Generated by `tools/fa28_sizing.py record` from the runs of tools/fa28_sizing.py; "
             "do not edit. Figures are the matched bench's and the carry chain's (CI0 to CO3, "
             "in ps). A search shows its best run by the cost of the committed tool. Widths are "
             "NMOS/PMOS in um.", ""]
    for command, runs in calls.items():
        kind = command.split()[1]
        lines += [f"## `{command}`", "", f"{len(runs)} runs."]
        extracted = [r for r in runs if r["mode"].startswith("extracted")]
        if extracted and runs[0]["form"] in REPLACED:
            lines.append(f"The extracted runs were {REPLACED[runs[0]['form']]}.")
        lines += ["", "| run | mode | corner | sizes | skew | spread_edge | spread | worst | "
                  "out_slew | chain rise | chain fall |", "|" + "---|" * 11]
        tt = [r for r in runs if "tt" in r["figures"]]
        shown = runs if kind in ("run", "kit") else \
            [cheapest(tt, lambda r: cost(r["figures"]["tt"]))] if tt else []
        for r in shown:
            for corner, f in r["figures"].items():
                lines.append(f"| {r['name']} | {r['mode']} | {corner} | {r['sizes']} | "
                             + " | ".join(f"{f[k]:.1f}" if k in f else "" for k in MATCH + CHAIN)
                             + " |")
        lines.append("")
    with open(RECORD, "w") as f:
        f.write("\n".join(lines))


def main(argv):
    ap = argparse.ArgumentParser()
    ap.add_argument("what", choices=["run", "search", "record", "kit"])
    ap.add_argument("name", nargs="?")
    ap.add_argument("form", nargs="?", choices=sorted(FORMS))
    ap.add_argument("sizes", nargs="?")
    ap.add_argument("--corners", nargs="+", default=["tt", "ss"])
    ap.add_argument("--schematic", action="store_true")
    ap.add_argument("--from-build", action="store_true")
    ap.add_argument("--rounds", type=int, default=12)
    ap.add_argument("--workers", type=int, default=max(1, (os.cpu_count() or 2) - 1))
    a = ap.parse_args(argv[1:])
    command = "tools/fa28_sizing.py " + " ".join(argv[1:])
    try:
        if a.what == "record":
            record()
            return 0
        if a.what == "kit":
            r = kit_chain(a.corners)
            with open(RUNS, "a") as f:
                f.write(json.dumps({"name": "kit", "form": "kit", "sizes": "", "mode": "extracted",
                                    "figures": r, "command": command, "pins": {}}) + "\n")
            print(json.dumps(r, indent=1))
            return 0
        if not (a.name and a.form and a.sizes):
            raise StudyError("run and search take NAME FORM SIZES")
        sizes = parse_sizes(a.sizes, a.form)
        if a.what == "run":
            r = run(a.name, a.form, sizes, a.corners, a.schematic, from_build=a.from_build)
            keep(a.name, a.form, sizes, a.schematic, r, command)
            print(json.dumps(r, indent=1))
        else:
            best, (c, f) = search(a.name, a.form, sizes, a.rounds, a.workers, a.schematic,
                                  command)
            print(f"best: cost {c:.4f} {sizes_text(best)} {f}")
    except StudyError as e:
        print(f"fa28_sizing: error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
