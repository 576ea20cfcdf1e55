#!/usr/bin/env python3
"""The demonstrator's report: the routed block's figures, the 256-vector Icarus run, and the bench
demo_sample at each corner beside the kit's composition in the same bench.

    demo_report.py OUT.md
"""
import collections
import concurrent.futures as cf
import glob
import json
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "tools"))
from char import sim  # noqa: E402
import demo  # noqa: E402
import gen_demo  # noqa: E402
import gen_match  # noqa: E402
import kitcompare  # noqa: E402
import walk  # noqa: E402

BLOCK = os.path.join(ROOT, "build", "block")
RESULTS = os.path.join(BLOCK, "results", "ihp-sg13g2", "kubaf_demo", "base")
LOGS = os.path.join(BLOCK, "logs", "ihp-sg13g2", "kubaf_demo", "base")
CELL = {"fa28": "FA28_X1", "famj": "FAMJ_X1", "fatg": "FATG_X1"}
KIT = "kit"
FA_CELLS = tuple(CELL.values())


class ReportError(Exception):
    pass


def netlists(cells):
    paths = [os.path.join(ROOT, "build", "extracted", f"{c}.spice") for c in cells]
    for p in paths:
        if not os.path.isfile(p):
            raise ReportError(f"extracted netlist not found: {p} (run `signoff extract`)")
    return paths


def sample_deck(corner, vectors, keep=gen_demo.TOPOLOGIES, kit=False, step="10p", options=()):
    """The bench demo_sample's deck for `vectors` on the chosen adders, or on the kit composition
    in the FA28_X1 adder's place; `step` and `options` (.options lines) set the transient."""
    modules = gen_demo.parse(open(gen_demo.BLOCK).read(), gen_demo.BLOCK)
    if kit:
        body = gen_demo.deck(modules, vectors, swap={"FA28_X1": kitcompare.KIT}, keep=("fa28",),
                             title="KUBAF demonstrator sample: the kit composition's 4-bit adder",
                             step=step)
        cells = kitcompare.KIT_CELLS + ["INV_X1", "TIELO"]
        return sim.bench_deck(corner, "demonstrator sample, kit composition", netlists(cells),
                              body, [kitcompare.KIT_WRAPPER.rstrip()] + list(options))
    body = gen_demo.deck(modules, vectors, keep=keep, step=step)
    cells = ["INV_X1", "TIELO", "MAJN3B_X1"] + [CELL[t] for t in keep]
    return sim.bench_deck(corner, "demonstrator sample", netlists(cells), body, list(options))


def run(deck, folder, what):
    try:
        return kitcompare.run(deck, folder, what)
    except kitcompare.CompareError as e:
        raise ReportError(str(e)) from e


def sample(corner, folder, vectors=None, keep=gen_demo.TOPOLOGIES, kit=False, step="10p",
           options=()):
    """{"wrong": {group: [...]}, "chain": {(edge, topology, output): ps}} of one run."""
    vectors = vectors or gen_demo.sequence()
    what = f"demonstrator sample{' (kit composition)' if kit else ''} at {corner['name']}"
    log = run(sample_deck(corner, vectors, keep, kit, step, options), folder, what)
    outputs = [o for o in gen_demo.expected(0, 0)
               if (o == "vote_n" and set(keep) == set(gen_demo.TOPOLOGIES) and not kit)
               or (o != "vote_n" and gen_demo.adder(o) in (("fa28",) if kit else keep))]
    try:
        wrong = demo.wrong(*demo.read(log, vectors, outputs), vectors, outputs)
        chain = demo.chains(log, ("fa28",) if kit else keep)
    except demo.BenchError as e:
        raise ReportError(f"{what}: {e}") from e
    return {"wrong": wrong, "chain": chain}


# the chain's arcs: B -> CO at bit 0 (A = 1, CI = 0), then CI -> CO at bits 1 to 3 (A = 1, B = 0)
BIT0 = ("b", 1, 0)
RIPPLE = ("ci", 1, 0)


def arc_pair(cell, corner, folder, arc, step="3p", options=()):
    """{edge: ps} of CO for one arc in the matched-delay bench's form: the pin rises after it fell
    and falls after it rose, the other two inputs held."""
    pin, s1, s0 = arc
    steps = [(pin, "fall", s1, s0), (pin, "rise", s1, s0), (pin, "fall", s1, s0)]
    try:
        body = gen_match.deck(cell, steps, step)
    except ValueError as e:
        raise ReportError(str(e)) from e
    deck = sim.bench_deck(corner, f"{cell} {pin} -> CO", netlists(["INV_X1", cell]), body,
                          list(options))
    log = run(deck, folder, f"{cell} {pin} -> CO at {corner['name']}")
    try:
        got = kitcompare.values(log, "delay_", 4, f"{cell} {pin} -> CO at {corner['name']}")
    except kitcompare.CompareError as e:
        raise ReportError(str(e)) from e
    out = {}
    for p, t in zip(steps, steps[1:]):
        key = f"{walk.tag(p, t)}_co"
        if key not in got:
            raise ReportError(f"{cell} {pin} -> CO at {corner['name']}: no delay_{key}")
        out[t[1]] = got[key]
    return out


def cell_sum(cell, corner, folder, step="3p", options=()):
    """{edge: ps}: the bit-0 arc and three ripple arcs of the cell alone, summed."""
    b0 = arc_pair(cell, corner, os.path.join(folder, "bit0"), BIT0, step, options)
    ci = arc_pair(cell, corner, os.path.join(folder, "ripple"), RIPPLE, step, options)
    return {e: b0[e] + 3 * ci[e] for e in ("rise", "fall")}


def within(chain, reference, pct):
    """True where the chain's delay lies within pct of the reference."""
    if reference <= 0:
        raise ReportError(f"reference delay {reference} ps")
    return abs(chain - reference) <= pct / 100 * reference


# the routed block

def block_figures():
    files = {"report": os.path.join(LOGS, "6_report.json"),
             "route": os.path.join(LOGS, "5_2_route.json"),
             "netlist": os.path.join(RESULTS, "6_final.v")}
    for p in files.values():
        if not os.path.isfile(p):
            raise ReportError(f"the routed block's {p} is missing (run `make block`)")
    rep, route = json.load(open(files["report"])), json.load(open(files["route"]))
    keys = {"die_um2": (rep, "finish__design__die__area"),
            "core_um2": (rep, "finish__design__core__area"),
            "cells_um2": (rep, "finish__design__instance__area__stdcell"),
            "taps": (rep, "finish__design__instance__count__class:tap_cell"),
            "fills": (rep, "finish__design__instance__count__class:fill_cell"),
            "wire_um": (route, "detailedroute__route__wirelength"),
            "vias": (route, "detailedroute__route__vias")}
    out = {}
    for k, (d, key) in keys.items():
        if key not in d:
            raise ReportError(f"the flow's metrics have no {key}")
        out[k] = float(d[key])
    try:
        modules = gen_demo.parse(open(files["netlist"]).read(), files["netlist"])
        counts = collections.Counter(c for c, _, _ in gen_demo.flatten(modules))
    except gen_demo.DemoError as e:
        raise ReportError(str(e)) from e
    out["counts"] = dict(sorted(counts.items()))
    return out


def icarus():
    """The last line of the block's Icarus test on the routed netlist."""
    models = sorted(glob.glob(os.path.join(ROOT, "cells", "*", "*.v")))
    tb = os.path.join(ROOT, "block", "tb", "tb_kubaf_demo.v")
    vvp = os.path.join(BLOCK, "sim", "report.vvp")
    os.makedirs(os.path.dirname(vvp), exist_ok=True)
    c = subprocess.run(["iverilog", "-g2012", "-o", vvp, tb, os.path.join(RESULTS, "6_final.v")]
                       + models, capture_output=True, text=True)
    if c.returncode != 0:
        raise ReportError(f"iverilog failed: {c.stderr.strip()}")
    r = subprocess.run(["vvp", "-n", vvp], capture_output=True, text=True)
    lines = [l for l in r.stdout.splitlines() if l.startswith("block-sim:")]
    if r.returncode != 0 or not lines or not lines[-1].startswith("block-sim: 256 of 256"):
        raise ReportError(f"the Icarus test failed: {r.stdout.strip()[-400:]}")
    return lines[-1]


def _job(args):
    kind, name, corner, folder = args
    if kind == "sample":
        return (kind, name, corner["name"]), sample(corner, folder, kit=(name == KIT))
    return (kind, name, corner["name"]), cell_sum(name, corner, folder)


def report(results, corners, block, sim_line, made_from):
    label = {"fa28": "FA28_X1", "famj": "FAMJ_X1", "fatg": "FATG_X1", KIT: "kit composition"}
    lines = ["# Demonstrator: three 4-bit ripple-carry adders", "",
             f"Generated by tools/demo_report.py (`make demo-report`, tree {made_from}, "
             f"ngspice-{sim.ngspice_version()}). Do not edit.", "",
             "The block (block/kubaf_demo.v) holds a structural 4-bit ripple-carry adder of each "
             "full-adder cell (rca4_FA28, rca4_FAMJ and rca4_FATG) on shared operands A and B. "
             "Each bit's CO drives the next bit's CI, and CI0 comes from one TIELO. A MAJN3B_X1 "
             "votes over the three CO3 (its output vote_n is low when they agree on a carry). "
             "INV_X1, INV_X4, BUF_X2 and TIEHI hang on an input of their own. OpenROAD places "
             "and routes it through the ORFS overlay (`make block`), and signoff's routed check "
             "judges its DRC and LVS.", "",
             "## Routed block", "",
             "| figure | value |", "|---|---|",
             f"| die area (um2) | {block['die_um2']:.1f} |",
             f"| core area (um2) | {block['core_um2']:.1f} |",
             f"| cell area, taps included and fillers not (um2) | {block['cells_um2']:.1f} |",
             f"| utilisation of the core (%) | {100 * block['cells_um2'] / block['core_um2']:.1f} |",
             f"| routed wirelength (um) | {block['wire_um']:.0f} |",
             f"| vias | {block['vias']:.0f} |", "",
             "| cell | instances |", "|---|---|"]
    lines += [f"| {c} | {n} |" for c, n in block["counts"].items()]
    lines += [f"| TAP | {block['taps']:.0f} |", f"| FILL1 and FILL4 | {block['fills']:.0f} |",
              "", "Areas, wirelength and the counts of taps and fillers are the flow's metrics "
              "(6_report.json and 5_2_route.json); the other counts are read from 6_final.v.", "",
              "## Function", "",
              "The Icarus test (block/tb/tb_kubaf_demo.v, `make block-sim`) drives all 256 "
              "operand pairs on the routed netlist with the cells' Verilog models and checks each "
              "adder's S[3:0] and CO3 and the vote against a + b. This run printed "
              f"`{sim_line}`.", "",
              "The bench demo_sample (benches/demo_sample.sp, generated by benches/gen_demo.py) "
              "composes the three adders from the cells' extracted netlists, wired as the routed "
              "netlist wires them (`make block-sim` compares the two). Each operand bit is "
              "driven by an INV_X1 from a 40 ps ramp, and each output is loaded by four INV_X1. "
              f"The {len(gen_demo.sequence())} vectors are {gen_demo.DRAWN} drawn with seed "
              f"{gen_demo.SEED} (tests/cases/demo/vectors.txt), then the carry chain's launch and "
              f"return, {gen_demo.STEP_NS} ns apart. An output is wrong when it lies more than "
              f"{demo.RAIL_PCT} % of the supply from its rail at the end of its vector. The "
              "wires are ideal, because the routed block's parasitics are not in the bench.", "",
              "| corner | " + " | ".join(label[t] for t in gen_demo.TOPOLOGIES)
              + " | vote | kit composition |",
              "|---|" + "---|" * (len(gen_demo.TOPOLOGIES) + 2)]
    for cn in corners:
        row = f"| {cn} |"
        wrong = results[("sample", "demo", cn)]["wrong"]
        for g in gen_demo.TOPOLOGIES + ("vote",):
            row += f" {len(wrong[g])} |"
        row += f" {len(results[('sample', KIT, cn)]['wrong']['fa28'])} |"
        lines.append(row)
    lines += ["", "Wrong outputs over the sampled vectors (the row demo_errors holds the adders' "
              "and the vote's count to 0 at tt and ss).", ""]
    for cn in corners:
        for g, found in results[("sample", "demo", cn)]["wrong"].items():
            for k, a, b, o, v, bit in found:
                lines.append(f"- {cn}: vector {k} (a = {a}, b = {b}), {o} at {v:.3f} V, "
                             f"expected {bit}")
    lines += ["## Carry chain", "",
              "B0 launches a carry at bit 0 with A = 1111 and B = 0000, and takes it back. The "
              "delays run from B0's 50 % to the last 50 % crossing of CO3 and S3 in the vector's "
              "window, in ps. The cell sum is the same path in the cell's matched-delay bench "
              "form (benches/gen_match.py: an INV_X1 driver from a 40 ps ramp, four INV_X1 "
              "loads): B -> CO at A = 1 and CI = 0, plus three times CI -> CO at A = 1 and B = 0, "
              "each edge timed after the opposite edge.", ""]
    for cn in corners:
        c = corners[cn]
        lines += [f"### {cn} ({float(c['vdd']):.2f} V, {c['temp']} C)", "",
                  "| adder | B0 rise to CO3 rise | B0 rise to S3 fall | B0 fall to CO3 fall | "
                  "B0 fall to S3 rise | cell sum, rise | cell sum, fall |",
                  "|---|---|---|---|---|---|---|"]
        for t in gen_demo.TOPOLOGIES + (KIT,):
            key = ("sample", KIT if t == KIT else "demo", cn)
            chain = results[key]["chain"]
            src = "fa28" if t == KIT else t
            row = f"| {label[t]} |"
            for e in ("rise", "fall"):
                row += f" {chain[(e, src, 'co3')]:.1f} | {chain[(e, src, 's3')]:.1f} |"
            if t == KIT:
                row += " | |"
            else:
                s = results[("sum", CELL[t], cn)]
                row += f" {s['rise']:.1f} | {s['fall']:.1f} |"
            lines.append(row)
        lines.append("")
    lines += ["The review's figures for CI0 rising to CO3 at tt, with the kit's inv_1 as driver "
              "and load, were 868 ps (FA28_X1), 1,199 ps (FAMJ_X1), 760 ps (FATG_X1) and 445 ps "
              "(the composition). That bench launched the carry at CI0 and loaded the chain "
              "differently, so its figures are not expected to equal these.", ""]
    return "\n".join(lines)


def main(argv):
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        corners = {cn: c for cn, c in sim.corners().items()}
        block = block_figures()
        sim_line = icarus()
        base = os.path.join(ROOT, "build", "demo")
        jobs = []
        for cn, c in corners.items():
            jobs.append(("sample", "demo", c, os.path.join(base, cn, "demo")))
            jobs.append(("sample", KIT, c, os.path.join(base, cn, "kit")))
            jobs += [("sum", cell, c, os.path.join(base, cn, cell)) for cell in FA_CELLS]
        workers = int(os.environ.get("CHAR_WORKERS") or os.cpu_count() or 1)
        with cf.ProcessPoolExecutor(max_workers=min(workers, len(jobs))) as pool:
            results = dict(pool.map(_job, jobs))
        text = report(results, corners, block, sim_line, kitcompare.tree())
    except (ReportError, gen_demo.DemoError, sim.CharError, kitcompare.CompareError) as e:
        print(f"demo_report: error: {e}", file=sys.stderr)
        return 1
    with open(argv[1], "w") as f:
        f.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
