#!/usr/bin/env python3
"""Matched-delay figures of a full adder from its bench's log, over the 72 timed edges of the walk.

    matched.py [LOG]     (default: $SIGNOFF_DIR/run.log)
"""
import os
import re
import sys

import walk

NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
TRANSITION = r"(a|b|ci)_(rise|fall)_([a-z]+)([01])([a-z]+)([01])"
LINE = re.compile(r"^(delay|outslew)_(\S*?)\s*=\s*(\S*)\s*$")
NAME = re.compile(rf"^{TRANSITION}_after_{TRANSITION}_(s|co)$")
FIGURES = ("skew_pct", "spread_edge_pct", "spread_pct", "worst_ps", "out_slew_ps")


class BenchError(Exception):
    pass


def transition(groups, line):
    pin, edge, n1, s1, n0, s0 = groups
    if [n1, n0] != walk.others(pin):
        raise BenchError(f"side inputs of {pin} must be {' and '.join(walk.others(pin))}: {line!r}")
    return (pin, edge, int(s1), int(s0))


def expected():
    """Every (predecessor, transition, output) that the walk times."""
    return {(p, t, o) for p, t in walk.pairs() for o in walk.outputs(t)}


def read(text):
    """({(p, t, out): delay ps}, {(p, t, out): output slew ps}) from a bench log; every edge of
    the walk exactly once in each."""
    got = {"delay": {}, "outslew": {}}
    for line in text.splitlines():
        if not line.startswith(("delay_", "outslew_")):
            continue
        m = LINE.match(line)
        if not m or not re.fullmatch(NUM, m.group(3)):
            raise BenchError(f"garbled line: {line!r}")
        n = NAME.match(m.group(2))
        if not n:
            raise BenchError(f"unknown transition in line: {line!r}")
        t = transition(n.groups()[0:6], line)
        p = transition(n.groups()[6:12], line)
        if not walk.follows(p, t):
            raise BenchError(f"{walk.name(t)} cannot follow {walk.name(p)}: {line!r}")
        key = (p, t, n.group(13))
        table = got[m.group(1)]
        if key in table:
            raise BenchError(f"given twice: {line!r}")
        value = float(m.group(3))
        if value <= 0:
            raise BenchError(f"not positive: {line!r}")
        table[key] = value
    want = expected()
    for kind, table in got.items():
        missing = sorted(want - set(table))
        if missing:
            raise BenchError(f"{len(missing)} of {len(want)} {kind} lines missing, first "
                             f"{kind}_{name(missing[0])}")
        extra = sorted(set(table) - want)
        if extra:
            raise BenchError(f"{kind} of an output that does not toggle: {kind}_{name(extra[0])}")
    return got["delay"], got["outslew"]


def name(key):
    p, t, out = key
    return f"{walk.tag(p, t)}_{out}"


def edge(key):
    """An edge and the transition before it, for a reader."""
    p, t, out = key
    return f"{walk.name(t)} after {walk.name(p)}"


def spread(values):
    return (max(values) - min(values)) / (sum(values) / len(values)) * 100


def spread_of(label, items):
    """(spread %, words naming the slowest and the fastest edge) over [(ps, key)]."""
    hi, lo = max(items), min(items)
    where = (f"{label}: {hi[0]:.1f} ps at {edge(hi[1])}, {lo[0]:.1f} ps at {edge(lo[1])}, "
             f"{len(items)} edges")
    return spread([v for v, _ in items]), where


def figures(delays, slews):
    """Each figure with the words that name where it came from."""
    skew = []
    for p, t in walk.pairs():
        if "co" in walk.outputs(t):
            ts, tc = delays[(p, t, "s")], delays[(p, t, "co")]
            skew.append((abs(ts - tc) / ((ts + tc) / 2) * 100,
                         f"{edge((p, t, 's'))}: S {ts:.1f} ps, CO {tc:.1f} ps"))
    per_edge, both = [], []
    for pin in walk.PINS:
        for out in ("s", "co"):
            arc = [(v, k) for k, v in delays.items() if k[1][0] == pin and k[2] == out]
            both.append(spread_of(f"{pin}->{out}", arc))
            for od in walk.EDGES:
                per_edge.append(spread_of(f"{pin}->{out} {od}",
                                          [(v, k) for v, k in arc
                                           if walk.direction(k[1], out) == od]))
    worst = max((v, k) for k, v in delays.items())
    slowest = max((v, k) for k, v in slews.items())
    return {"skew_pct": max(skew), "spread_edge_pct": max(per_edge), "spread_pct": max(both),
            "worst_ps": (worst[0], f"{worst[1][2].upper()} at {edge(worst[1])}"),
            "out_slew_ps": (slowest[0], f"{slowest[1][2].upper()} "
                                        f"{walk.direction(slowest[1][1], slowest[1][2])} at "
                                        f"{edge(slowest[1])}")}


def main(argv):
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."),
                                                        "run.log")
    try:
        if not os.path.isfile(path):
            raise BenchError(f"no bench log: {path}")
        f = figures(*read(open(path).read()))
    except BenchError as e:
        print(f"matched: error: {e}", file=sys.stderr)
        return 1
    for key in FIGURES:
        value, where = f[key]
        print(f"{key} = {value:.3f}")
        print(f"  ({key} from {where})")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
