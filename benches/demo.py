#!/usr/bin/env python3
"""Post script of the bench demo_sample: counts the adders' wrong outputs over the sampled vectors.

    demo.py [LOG]     (default: $SIGNOFF_DIR/run.log)

An output is right at the end of a vector's window when it lies within RAIL_PCT of the supply from
the rail that a + b gives it; anything else, a missing level included, is wrong or fails the run.
"""
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import gen_demo  # noqa: E402

RAIL_PCT = 10
NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
GROUPS = gen_demo.TOPOLOGIES + ("vote",)
EDGES = ("rise", "fall")
CHAIN_OUTPUTS = ("co3", "s3")


class BenchError(Exception):
    pass


def values(text, pattern, what):
    """{key: number} of the lines 'NAME = NUMBER' whose NAME matches `pattern` (its groups are the
    key); a garbled value or a name given twice fails."""
    out = {}
    for line in text.splitlines():
        m = re.match(rf"^({pattern}) = (.*?)\s*$", line)
        if not m:
            continue
        if not re.fullmatch(NUM, m.group(m.lastindex)):
            raise BenchError(f"{what}: garbled line: {line!r}")
        key = m.groups()[1:-1]
        if key in out:
            raise BenchError(f"{what}: {m.group(1)} given twice")
        out[key] = float(m.group(m.lastindex))
    return out


def read(text, vectors, outputs):
    """The supply and {(vector, output): volts}; every level of every vector must be there."""
    vdd = values(text, r"vdd_v", "bench log")
    if () not in vdd:
        raise BenchError("bench log: no line 'vdd_v = ...'")
    nodes = {gen_demo.node(o): o for o in outputs}
    raw = values(text, r"level_(\d+)_(\S+)", "bench log")
    levels = {}
    for (k, n), v in raw.items():
        if n not in nodes or not 0 <= int(k) < len(vectors):
            raise BenchError(f"bench log: level_{k}_{n} is no output of a vector")
        levels[(int(k), nodes[n])] = v
    for k in range(len(vectors)):
        for o in outputs:
            if (k, o) not in levels:
                raise BenchError(f"bench log: no level of {gen_demo.node(o)} at vector {k}")
    return vdd[()], levels


def group(output):
    return "vote" if output == "vote_n" else gen_demo.adder(output)


def wrong(vdd, levels, vectors, outputs):
    """{group: [(vector, a, b, output, volts, expected bit)]} of the outputs off their rail."""
    if vdd <= 0:
        raise BenchError(f"bench log: supply {vdd} V")
    out = {g: [] for g in GROUPS}
    for k, (a, b) in enumerate(vectors):
        want = gen_demo.expected(a, b)
        for o in outputs:
            v = levels[(k, o)]
            if abs(v - want[o] * vdd) > RAIL_PCT / 100 * vdd:
                out[group(o)].append((k, a, b, o, v, want[o]))
    return out


def chains(text, topologies=gen_demo.TOPOLOGIES):
    """{(edge, topology, output): ps} of the carry chain; all of them must be there."""
    got = values(text, r"chain_(rise|fall)_([a-z0-9]+)_(co3|s3)", "bench log")
    for e in EDGES:
        for t in topologies:
            for o in CHAIN_OUTPUTS:
                if (e, t, o) not in got:
                    raise BenchError(f"bench log: no line chain_{e}_{t}_{o}")
    return got


def main(argv):
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."),
                                                        "run.log")
    try:
        if not os.path.isfile(path):
            raise BenchError(f"no bench log: {path}")
        text = open(path).read()
        vectors = gen_demo.sequence()
        outputs = list(gen_demo.expected(0, 0))
        found = wrong(*read(text, vectors, outputs), vectors, outputs)
        chains(text)
    except (BenchError, gen_demo.DemoError) as e:
        print(f"demo: error: {e}", file=sys.stderr)
        return 1
    print(f"vectors = {len(vectors)}")
    print(f"wrong_outputs = {sum(len(w) for w in found.values())}")
    for g in GROUPS:
        print(f"wrong_{g} = {len(found[g])}")
        for k, a, b, o, v, bit in found[g]:
            print(f"  (vector {k}, a = {a}, b = {b}: {o} at {v:.3f} V, expected {bit})")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
