#!/usr/bin/env python3
"""Arc table of KUBAF full adders beside the kit's xor2_1/a21o_1/and2_1 composition.

    kitcompare.py OUT.md CELL [CELL ...]
"""
import concurrent.futures as cf
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))
from char import liberty, sim  # noqa: E402
import matched  # noqa: E402
import walk  # noqa: E402

BENCH = os.path.join(ROOT, "benches", "match_FA28_X1.sp")
BENCH_CELL = "FA28_X1"
KIT = "KIT_FA"
KIT_CELLS = ["sg13g2_xor2_1", "sg13g2_and2_1", "sg13g2_a21o_1"]
# S = xor2_1(xor2_1(A, B), CI); CO = a21o_1(P, CI, and2_1(A, B)), P the first XOR's output
KIT_WRAPPER = """.subckt KIT_FA A B CI S CO VDD VSS
xp P A B VDD VSS sg13g2_xor2_1
xs S P CI VDD VSS sg13g2_xor2_1
xg G A B VDD VSS sg13g2_and2_1
xc CO P CI G VDD VSS sg13g2_a21o_1
.ends KIT_FA
"""
PORTS = "A B CI S CO VDD VSS"
NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
TAGS = [walk.tag(p, t) for p, t in walk.pairs()]


class CompareError(Exception):
    pass


def netlists(name):
    cells = KIT_CELLS if name == KIT else [name]
    paths = [os.path.join(ROOT, "build", "extracted", f"{c}.spice") for c in cells + ["INV_X1"]]
    for p in paths:
        if not os.path.isfile(p):
            raise CompareError(f"extracted netlist not found: {p} (run `signoff extract`)")
    return paths


def wrapper(name):
    return [KIT_WRAPPER.rstrip()] if name == KIT else []


def header(name, corner, title):
    return sim.deck_head(corner, f"kit comparison: {name}, {title}", netlists(name), wrapper(name))


def deck(name, corner, title, body):
    """A bench body behind the header of `name`; the body's title line becomes a comment."""
    return sim.bench_deck(corner, f"kit comparison: {name}, {title}", netlists(name), body,
                          wrapper(name))


def bench_deck(name, corner):
    text = sim.swap_instance(open(BENCH).read(), BENCH_CELL, name)
    if text is None:
        raise CompareError(f"{BENCH}: no single instance line 'xdut ... {BENCH_CELL}'")
    return deck(name, corner, "matched-delay bench", text)


def leak_deck(name, corner):
    vdd = float(corner["vdd"])
    lines = header(name, corner, "leakage in the eight input states")
    lines += [f"xdut a b ci s co vdut 0 {name}", f"vdut vdut 0 {vdd:.6g}",
              "va a 0 0", "vb b 0 0", "vc ci 0 0", ".control", "set num_threads=1"]
    for k in range(8):
        bits = [(k >> 2) & 1, (k >> 1) & 1, k & 1]
        lines += [f"alter {src} dc={vdd * b:.6g}" for src, b in zip(("va", "vb", "vc"), bits)]
        # from every source, the inputs held high included (their gates leak too)
        feed = "".join(f" - {src}#branch * {vdd:.6g}" for src, b in zip(("va", "vb", "vc"), bits)
                       if b)
        lines += ["op", f"let p = -vdut#branch * {vdd:.6g}{feed}",
                  f"echo leak_{bits[0]}{bits[1]}{bits[2]} = $&p"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def values(log, prefix, count, what):
    """{tag: number} of the lines 'PREFIX_TAG = NUMBER'; exactly `count` of them."""
    out = {}
    for line in log.splitlines():
        if not line.startswith(prefix):
            continue
        m = re.fullmatch(rf"{prefix}(\S+) = ({NUM})\s*", line)
        if not m:
            raise CompareError(f"{what}: garbled line: {line!r}")
        if m.group(1) in out:
            raise CompareError(f"{what}: {prefix}{m.group(1)} given twice")
        out[m.group(1)] = float(m.group(2))
    if len(out) != count:
        raise CompareError(f"{what}: {len(out)} lines '{prefix}...', expected {count}")
    return out


def run(deck, folder, what):
    try:
        log, returncode = sim.ngspice(deck, folder)
    except sim.CharError as e:
        raise CompareError(f"{what}: {e}") from e
    if returncode != 0:
        raise CompareError(f"{what}: ngspice exited {returncode}: {sim.tail(log)}")
    bad = [l for l in log.splitlines() if sim.ERROR_WORDS.search(l)]
    if bad:
        raise CompareError(f"{what}: ngspice reports: {bad[0].strip()}")
    return log


def measure(name, corner, base):
    """Delays, output slews, pin slews and energies of the walk's timed edges, and leakage of the
    8 states."""
    what = f"{name} at {corner['name']}"
    log = run(bench_deck(name, corner), os.path.join(base, "bench"), f"{what}, bench")
    try:
        delays, outslews = matched.read(log)
    except matched.BenchError as e:
        raise CompareError(f"{what}, bench: {e}") from e
    energy = values(log, "energy_", len(TAGS), f"{what}, bench")
    slews = values(log, "slew_", len(TAGS), f"{what}, bench")
    for prefix, table in (("energy_", energy), ("slew_", slews)):
        unknown = sorted(set(table) - set(TAGS))
        if unknown:
            raise CompareError(f"{what}, bench: {prefix}{unknown[0]} is no edge of the walk")
    leak = values(run(leak_deck(name, corner), os.path.join(base, "leak"), f"{what}, leakage"),
                  "leak_", 8, f"{what}, leakage")
    return {"delays": delays, "outslews": outslews, "energy": energy, "slews": slews,
            "leak": leak}


def area(name):
    if name == KIT:
        pdk = os.environ.get("PDK_ROOT", "")
        lef = os.path.join(pdk, sim.KIT, "libs.ref", "sg13g2_stdcell", "lef", "sg13g2_stdcell.lef")
        if not os.path.isfile(lef):
            raise CompareError(f"the kit's cell LEF is missing: {lef}")
        text = open(lef).read()
        total = 0.0
        for c in ["sg13g2_xor2_1", "sg13g2_xor2_1", "sg13g2_and2_1", "sg13g2_a21o_1"]:
            m = re.search(rf"^MACRO {c}\n(?:.*\n)*?\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", text, re.M)
            if not m:
                raise CompareError(f"no SIZE of {c} in {lef}")
            total += float(m.group(1)) * float(m.group(2))
        return total
    try:
        return liberty.area(name)
    except sim.CharError as e:
        raise CompareError(str(e)) from e


def where(p, t):
    """A timed edge for the table: its side state and the transition before it."""
    n1, n0 = walk.others(t[0])
    return f"{n1}{t[2]}{n0}{t[3]} after {walk.name(p)}"


def arc_edges(delays):
    """For each arc and output edge: (slowest, where, fastest, where) over every timed edge."""
    out = {}
    for pin in walk.PINS:
        for o in ("s", "co"):
            for od in walk.EDGES:
                got = [(v, where(p, t)) for (p, t, oo), v in delays.items()
                       if t[0] == pin and oo == o and walk.direction(t, oo) == od]
                if not got:
                    raise CompareError(f"no delay of {pin} -> {o} {od}")
                hi, lo = max(got), min(got)
                out[(pin, o, od)] = (hi[0], hi[1], lo[0], lo[1])
    return out


def summary(m):
    f = matched.figures(m["delays"], m["outslews"])
    e = list(m["energy"].values())
    return {"skew_pct": f["skew_pct"][0], "spread_edge_pct": f["spread_edge_pct"][0],
            "spread_pct": f["spread_pct"][0], "worst_ps": f["worst_ps"][0],
            "out_slew_ps": f["out_slew_ps"][0],
            "energy_mean_fj": sum(e) / len(e), "energy_max_fj": max(e),
            "leak_mean_nw": sum(m["leak"].values()) / 8 * 1e9}


def tree():
    p = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True,
                       text=True)
    if p.returncode != 0 or not p.stdout.strip():
        raise CompareError(f"git describe failed: {p.stderr.strip()}")
    return p.stdout.strip()


def report(results, names, areas, corners, made_from="(tree not given)"):
    lines = ["# Arc table: KUBAF full adders beside the kit's composition", "",
             f"Generated by tools/kitcompare.py (`make kit-compare`, tree {made_from}, "
             f"ngspice-{sim.ngspice_version()}). Do not edit.", "",
             "The composition is S = xor2_1(xor2_1(A, B), CI) and "
             "CO = a21o_1(P, CI, and2_1(A, B)), where P is the first XOR's output, on the kit "
             "cells' netlists from `signoff extract`. Every cell sits in the matched-delay bench "
             "(benches/match_FA28_X1.sp with its cell name changed). Each input is driven by an "
             "INV_X1 from a 40 ps ramp, and S and CO are each loaded by four INV_X1.", "",
             f"The bench walks {len(TAGS)} timed single-input edges, 3 ns apart, each after the "
             "one before it (an untimed first edge sets the starting state). The walk is an Euler "
             "circuit of the transitions' successor graph, generated by benches/gen_match.py, in "
             "which each of the 24 transitions (3 inputs x 4 side states x 2 edges) follows each "
             "of its three possible predecessors once.", "",
             "Delays are from the input pin's 50 % to the output's last 50 % crossing in the "
             "edge's window, in ps. An edge in the arc table is named by the levels of the other "
             "two inputs and the transition before it (on A -> S, b0ci0 after a_fall_b0ci0 is A "
             "rising with B and CI low, after A fell). Skew is the worst difference between the S "
             "and CO delays of one edge, as a percentage of their mean, over the edges that "
             "toggle both. Spread per edge is the worst (max - min) / mean of one arc's delay "
             "over the timed edges that move its output in one direction, and the spread over "
             "both edges takes the two directions together. The output slew is the slowest "
             "20-80 % slew of S or CO at the bench's load, in ps. The energy is what the cell "
             "alone drew from its supply over a timed edge's 3 ns window, its loads' charge "
             "included, in fJ. Leakage is drawn from the supply and the inputs held high, in nW.",
             ""]
    label = {n: ("kit composition" if n == KIT else n) for n in names}
    for cn in corners:
        c = corners[cn]
        lines += [f"## {cn} ({float(c['vdd']):.2f} V, {c['temp']} C)", ""]
        head = "| arc | output edge |" + "".join(f" {label[n]} slowest | {label[n]} fastest |"
                                                for n in names)
        lines += [head, "|---|---|" + "---|---|" * len(names)]
        tables = {n: arc_edges(results[(cn, n)]["delays"]) for n in names}
        for pin in walk.PINS:
            for o in ("s", "co"):
                for od in walk.EDGES:
                    row = f"| {pin.upper()} -> {o.upper()} | {od} |"
                    for n in names:
                        hi, hs, lo, ls = tables[n][(pin, o, od)]
                        row += f" {hi:.1f} ({hs}) | {lo:.1f} ({ls}) |"
                    lines.append(row)
        lines += ["", "| figure |" + "".join(f" {label[n]} |" for n in names),
                  "|---|" + "---|" * len(names)]
        sums = {n: summary(results[(cn, n)]) for n in names}
        for key, text, fmt in (("skew_pct", "skew (%)", "{:.1f}"),
                               ("spread_edge_pct", "spread per edge (%)", "{:.1f}"),
                               ("spread_pct", "spread, both edges (%)", "{:.1f}"),
                               ("worst_ps", "worst arc (ps)", "{:.1f}"),
                               ("out_slew_ps", "output slew, slowest (ps)", "{:.1f}"),
                               ("energy_mean_fj",
                                f"energy per timed edge, mean of {len(TAGS)} (fJ)", "{:.1f}"),
                               ("energy_max_fj", "energy per timed edge, most (fJ)", "{:.1f}"),
                               ("leak_mean_nw", "leakage, mean of 8 states (nW)", "{:.3f}")):
            lines.append(f"| {text} |" + "".join(f" {fmt.format(sums[n][key])} |" for n in names))
        lines.append("")
    lines += ["## Area", "", "| cell | area (um2) |", "|---|---|"]
    for n in names:
        lines.append(f"| {label[n]} | {areas[n]:.3f} |")
    lines += ["", "KUBAF areas are the LEF's (signoff's CELL.area_um2). The composition's is the "
              "sum of its four kit cells' LEF areas on the kit's 3.78 um row.", ""]
    return "\n".join(lines)


def _job(args):
    name, cn, corner, base = args
    return (cn, name), measure(name, corner, base)


def main(argv):
    if len(argv) < 3:
        print(__doc__, file=sys.stderr)
        return 2
    out, cells = argv[1], argv[2:]
    names = cells + [KIT]
    try:
        corners = sim.corners()
        areas = {n: area(n) for n in names}
        jobs = [(n, cn, corners[cn], os.path.join(ROOT, "build", "kitcompare", cn, n))
                for cn in corners for n in names]
        workers = int(os.environ.get("CHAR_WORKERS") or os.cpu_count() or 1)
        with cf.ProcessPoolExecutor(max_workers=min(workers, len(jobs))) as pool:
            results = dict(pool.map(_job, jobs))
        text = report(results, names, areas, corners, tree())
    except CompareError as e:
        print(f"kitcompare: error: {e}", file=sys.stderr)
        return 1
    with open(out, "w") as f:
        f.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
