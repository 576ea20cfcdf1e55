#!/usr/bin/env python3
"""The demonstrator's sampled bench: the three 4-bit adders of block/kubaf_demo.v in ngspice.

    gen_demo.py deck [OUT]               writes benches/demo_sample.sp from the block and the vectors
    gen_demo.py draw [OUT]               draws the 16 sampled vectors (seed 21) into the case file
    gen_demo.py same-wiring ROUTED.v     fails unless the routed netlist wires the adders, the tie
                                         and the vote as block/kubaf_demo.v does
"""
import os
import random
import re
import sys

import gen_match

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
BLOCK = os.path.join(ROOT, "block", "kubaf_demo.v")
VECTORS = os.path.join(ROOT, "tests", "cases", "demo", "vectors.txt")
DECK = os.path.join(HERE, "demo_sample.sp")
TOP = "kubaf_demo"
SEED = 21
DRAWN = 16
BITS = 4
# cells of the bench: the adders, their carry-in tie and the vote; the other row cells of the block
# hang on an input of their own
BENCH_CELLS = ("FA28_X1", "FAMJ_X1", "FATG_X1", "TIELO", "MAJN3B_X1")
TOPOLOGIES = ("fa28", "famj", "fatg")
OUTPUT_PINS = {"S", "CO", "Y", "X", "L_HI", "L_LO"}
# the carry-chain worst case: A = 1111, and B0 launches a carry at bit 0 that ripples to CO3
CHAIN = [(15, 0), (15, 1), (15, 0)]
SETTLE_NS = 2
STEP_NS = 4
LOADS = 4


class DemoError(Exception):
    pass


# structural Verilog: the subset that block/kubaf_demo.v and the flow's 6_final.v are written in

IDENT = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"
DECL = re.compile(rf"^(input|output|wire|inout)\s*(\[\s*(\d+)\s*:\s*(\d+)\s*\])?\s*({IDENT}(?:\s*,\s*{IDENT})*)$")
INSTANCE = re.compile(rf"^({IDENT})\s+({IDENT})\s*\((.*)\)$", re.S)
CONNECTION = re.compile(rf"^\.({IDENT})\s*\(\s*(.*?)\s*\)$", re.S)
NET = re.compile(rf"^({IDENT})\s*(?:\[\s*(\d+)\s*\])?$")


def plain(name):
    return name[1:] if name.startswith("\\") else name


def split_top(text, sep=","):
    """`text` split at `sep` outside parentheses."""
    parts, depth, start = [], 0, 0
    for k, ch in enumerate(text):
        if ch == "(":
            depth += 1
        elif ch == ")":
            depth -= 1
        elif ch == sep and depth == 0:
            parts.append(text[start:k])
            start = k + 1
    parts.append(text[start:])
    return [p.strip() for p in parts if p.strip()]


def parse(text, what="netlist"):
    """{module: {"ports": [..], "widths": {net: (msb, lsb) or None}, "instances": [(cell, name,
    {pin: net})]}}; anything outside the subset fails."""
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    modules = {}
    for m in re.finditer(r"\bmodule\s+(\S+?)\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text, re.S):
        name, body = plain(m.group(1)), m.group(3)
        mod = {"ports": [plain(p) for p in split_top(m.group(2))], "widths": {}, "instances": []}
        for statement in split_top(body, ";"):
            statement = " ".join(statement.split())
            d = DECL.match(statement)
            if d:
                rng = (int(d.group(3)), int(d.group(4))) if d.group(2) else None
                for net in split_top(d.group(5)):
                    mod["widths"][plain(net)] = rng
                continue
            i = INSTANCE.match(statement)
            if not i:
                raise DemoError(f"{what}: module {name}: cannot read {statement!r}")
            pins = {}
            for c in split_top(i.group(3)):
                cm = CONNECTION.match(c)
                if not cm:
                    raise DemoError(f"{what}: {plain(i.group(2))}: cannot read connection {c!r}")
                pins[plain(cm.group(1))] = cm.group(2)
            mod["instances"].append((plain(i.group(1)), plain(i.group(2)), pins))
        if name in modules:
            raise DemoError(f"{what}: module {name} given twice")
        modules[name] = mod
    if not modules:
        raise DemoError(f"{what}: no module")
    return modules


def bits(mod, expr, what):
    """The bit names of a connection: 'a' over its whole range, 'a[2]' or a scalar."""
    m = NET.match(expr)
    if not m:
        raise DemoError(f"{what}: cannot read net {expr!r}")
    net, index = plain(m.group(1)), m.group(2)
    if net not in mod["widths"]:
        raise DemoError(f"{what}: net {net} is not declared")
    rng = mod["widths"][net]
    if index is not None:
        if rng is None or not min(rng) <= int(index) <= max(rng):
            raise DemoError(f"{what}: {net}[{index}] is outside its range")
        return [f"{net}[{index}]"]
    if rng is None:
        return [net]
    step = 1 if rng[0] < rng[1] else -1
    return [f"{net}[{k}]" for k in range(rng[0], rng[1] + step, step)]


def flatten(modules, top=TOP):
    """The leaf instances under `top` as (cell, path, {pin: bit}); nets of submodules are named
    PATH.NET as the flow's flattening names them, and ports carry the parent's nets."""
    if top not in modules:
        raise DemoError(f"no module {top}")
    out = []

    def walk(name, path, binding):
        mod = modules[name]
        for cell, inst, pins in mod["instances"]:
            where = f"{path}{inst}"
            local = {}
            for pin, expr in pins.items():
                names = bits(mod, expr, f"{where}.{pin}")
                local[pin] = [binding.get(b, f"{path}{b}") for b in names]
            if cell in modules:
                sub = modules[cell]
                inner = {}
                for pin, nets in local.items():
                    if pin not in sub["ports"]:
                        raise DemoError(f"{where}: {cell} has no port {pin}")
                    ports = bits(sub, pin, f"{cell}.{pin}")
                    if len(ports) != len(nets):
                        raise DemoError(f"{where}.{pin}: {len(nets)} bits for {len(ports)}")
                    inner.update(zip(ports, nets))
                walk(cell, f"{where}.", inner)
            else:
                for pin, nets in local.items():
                    if len(nets) != 1:
                        raise DemoError(f"{where}.{pin}: a bus on a cell pin")
                out.append((cell, where, {p: n[0] for p, n in local.items()}))

    walk(top, "", {})
    return out


def bench_instances(modules):
    return [i for i in flatten(modules) if i[0] in BENCH_CELLS]


def wiring(instances, ports):
    """Each bench instance's pins, every net named by a top-level port bit or by the output pin
    that drives it, so that two netlists compare whatever their internal nets are called."""
    drivers = {}
    for cell, path, pins in instances:
        for pin, net in pins.items():
            if pin in OUTPUT_PINS and net not in ports:
                if net in drivers:
                    raise DemoError(f"net {net} has two drivers")
                drivers[net] = f"{path}.{pin}"
    out = {}
    for cell, path, pins in instances:
        out[path] = (cell, {p: n if n in ports else drivers.get(n, f"undriven {n}")
                            for p, n in pins.items()})
    return out


def top_bits(modules):
    mod = modules[TOP]
    return {b for p in mod["ports"] for b in bits(mod, p, f"{TOP}.{p}")}


def same_wiring(routed_text, source_text):
    """The differences between the routed and the source netlist's bench instances (empty if
    none)."""
    got, want = parse(routed_text, "routed netlist"), parse(source_text, "block source")
    a = wiring(bench_instances(got), top_bits(got))
    b = wiring(bench_instances(want), top_bits(want))
    diffs = [f"{p}: only in the source" for p in sorted(set(b) - set(a))]
    diffs += [f"{p}: only in the routed netlist" for p in sorted(set(a) - set(b))]
    diffs += [f"{p}: {a[p]} in the routed netlist, {b[p]} in the source"
              for p in sorted(set(a) & set(b)) if a[p] != b[p]]
    return diffs


# vectors

def draw(seed=SEED, count=DRAWN):
    rng = random.Random(seed)
    return [(rng.randrange(16), rng.randrange(16)) for _ in range(count)]


def write_vectors(path, vectors):
    lines = [f"# generated by benches/gen_demo.py draw (seed {SEED}); do not edit",
             "# operands A B of the three 4-bit adders, MSB first, in the order the bench applies them"]
    lines += [f"{a:04b} {b:04b}" for a, b in vectors]
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")


def read_vectors(path=VECTORS):
    if not os.path.isfile(path):
        raise DemoError(f"vector file not found: {path}")
    out = []
    for n, line in enumerate(open(path), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        m = re.fullmatch(r"([01]{4}) ([01]{4})", line)
        if not m:
            raise DemoError(f"{path}:{n}: cannot read {line!r}")
        out.append((int(m.group(1), 2), int(m.group(2), 2)))
    if len(out) != DRAWN:
        raise DemoError(f"{path}: {len(out)} vectors, expected {DRAWN}")
    return out


def sequence(path=VECTORS):
    """The bench's vectors: the drawn ones, then the carry chain's launch and its return."""
    return read_vectors(path) + CHAIN


def edge_ns(k):
    return SETTLE_NS + STEP_NS * k


def sample_ns(k):
    """Where vector k's outputs are read: at the end of its window, before the next edge."""
    return edge_ns(k + 1) - 0.05


def expected(a, b):
    """{output bit: level} of the block's bench outputs for operands a and b."""
    total = a + b
    out = {}
    for topo in TOPOLOGIES:
        for k in range(BITS):
            out[f"s_{topo}[{k}]"] = (total >> k) & 1
        out[f"co_{topo}"] = (total >> BITS) & 1
    out["vote_n"] = 1 - ((total >> BITS) & 1)
    return out


# the deck

def adder(name):
    """The topology of an adder's instance path (u_fa28.u_b0) or output bit (s_fa28[0], co_fa28)."""
    m = re.match(r"^(?:u|s|co)_([a-z0-9]+)", name)
    return m.group(1) if m else None


def node(net):
    return net.replace("[", "_").replace("]", "").replace(".", "_")


def ports(cell):
    if cell == "KIT_FA":
        return ["A", "B", "CI", "S", "CO", "VDD", "VSS"]
    path = os.path.join(ROOT, "cells", cell, f"{cell}.cdl")
    if not os.path.isfile(path):
        raise DemoError(f"schematic not found: {path}")
    for line in open(path):
        w = line.split()
        if len(w) > 2 and w[0].lower() == ".subckt" and w[1] == cell:
            return w[2:]
    raise DemoError(f"{path}: no .subckt {cell}")


def pwl(name, levels):
    """The PWL source of an operand bit's complement (an INV_X1 drives the bit) over the vectors."""
    def volts(bit):
        return "0" if bit else "{vdd}"
    points = [f"0 {volts(levels[0])}"]
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            at = edge_ns(k)
            points += [f"{at}n {volts(levels[k - 1])}", f"{{{at}n+ramp}} {volts(levels[k])}"]
    return gen_match.pwl(name, points)


def deck(modules, vectors, swap=None, keep=TOPOLOGIES, title=None, step="10p"):
    """The bench deck: operands through INV_X1 drivers, the bench instances wired as the netlist
    wires them, LOADS INV_X1 on each output, each output's level at the end of each vector and the
    carry chain's delays. `swap` renames cells (the kit composition), `keep` chooses adders, and
    `step` is the transient's step and ceiling."""
    swap = swap or {}
    vote = set(keep) == set(TOPOLOGIES)
    instances = [i for i in bench_instances(modules)
                 if i[0] == "TIELO" or (i[0] == "MAJN3B_X1" and vote)
                 or (i[0] not in ("TIELO", "MAJN3B_X1") and adder(i[1]) in keep)]
    outputs = [o for o in expected(0, 0)
               if (o == "vote_n" and vote) or (o != "vote_n" and adder(o) in keep)]
    nodes = {}
    for _, path, pins in instances:
        for net in pins.values():
            n = node(net)
            if nodes.setdefault(n, net) != net:
                raise DemoError(f"nets {net} and {nodes[n]} both become node {n}")
    title = title or ("KUBAF demonstrator sample: the three 4-bit adders of block/kubaf_demo.v, "
                      "INV_X1 drivers (40 ps ramps), four INV_X1 loads on each output")
    lines = [f"* {title}",
             "* generated by benches/gen_demo.py from block/kubaf_demo.v and "
             "tests/cases/demo/vectors.txt; do not edit",
             ".param ramp={40p/0.6}", "",
             "vvdd vdd 0 {vdd}", "vvss vss 0 0", "vhalf half 0 {vdd/2}", "",
             "* operands: each source carries its bit's complement, since an INV_X1 drives the bit"]
    for operand, shift in (("a", 0), ("b", 1)):
        for k in range(BITS):
            levels = [(v[shift] >> k) & 1 for v in vectors]
            lines += pwl(f"{operand}{k}", levels)
            lines.append(f"xd{operand}{k} n{operand}{k} {node(f'{operand}[{k}]')} vdd vss INV_X1")
    lines += ["", "* the block's adders, tie and vote"]
    for cell, path, pins in instances:
        name = swap.get(cell, cell)
        order = ports(name)
        nets = []
        for p in order:
            if p in ("VDD", "VSS"):
                nets.append(p.lower())
            elif p in pins:
                nets.append(node(pins[p]))
            else:
                raise DemoError(f"{path}: pin {p} of {cell} is not connected")
        lines.append(f"x{node(path)} {' '.join(nets)} {name}")
    lines += ["", f"* {LOADS} INV_X1 on each output"]
    for o in outputs:
        for j in range(1, LOADS + 1):
            lines.append(f"xl{j}_{node(o)} {node(o)} ld{j}_{node(o)} vdd vss INV_X1")
    stop = edge_ns(len(vectors))
    lines += ["", ".control", "set num_threads=1", f"tran {step} {stop}n 0 {step}",
              "let vsup = 2 * v(half)[0]", "let h = vsup / 2", "echo vdd_v = $&vsup", "",
              "* each output's level at the end of each vector's window"]
    for k, (a, b) in enumerate(vectors):
        lines.append(f"* vector {k}: a = {a}, b = {b}")
        for o in outputs:
            lines += [f"meas tran lv find v({node(o)}) at={sample_ns(k):g}n",
                      f"echo level_{k}_{node(o)} = $&lv"]
    rise = len(vectors) - 2
    lines += ["", "* the carry chain: b[0] launches a carry at bit 0 with a = 1111, and takes it back",
              "* (each output's last crossing in the window, so that a glitch is never the edge)"]
    for k, edge in ((rise, "rise"), (rise + 1, "fall")):
        lo, hi = edge_ns(k), edge_ns(k + 1)
        for topo in keep:
            for out, tag in ((f"co_{topo}", "co3"), (f"s_{topo}[3]", "s3")):
                lines += [f"meas tran d trig v({node('b[0]')}) val=$&h {edge}=1 td={lo}n "
                          f"targ v({node(out)}) val=$&h cross=last from={lo}n to={hi}n",
                          "let x = d * 1e12",
                          f"echo chain_{edge}_{topo}_{tag} = $&x"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def main(argv):
    try:
        if len(argv) >= 2 and argv[1] == "deck":
            out = argv[2] if len(argv) > 2 else DECK
            text = deck(parse(open(BLOCK).read(), BLOCK), sequence())
            with open(out, "w") as f:
                f.write(text)
            return 0
        if len(argv) >= 2 and argv[1] == "draw":
            write_vectors(argv[2] if len(argv) > 2 else VECTORS, draw())
            return 0
        if len(argv) == 3 and argv[1] == "same-wiring":
            if not os.path.isfile(argv[2]):
                raise DemoError(f"routed netlist not found: {argv[2]}")
            diffs = same_wiring(open(argv[2]).read(), open(BLOCK).read())
            for d in diffs:
                print(f"gen_demo: {d}", file=sys.stderr)
            if diffs:
                return 1
            print(f"gen_demo: {argv[2]} wires the adders, the tie and the vote as {BLOCK}")
            return 0
    except (DemoError, OSError) as e:
        print(f"gen_demo: error: {e}", file=sys.stderr)
        return 1
    print(__doc__, file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv))
