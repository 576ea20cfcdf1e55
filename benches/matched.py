#!/usr/bin/env python3
"""Matched-delay figures of a full adder from its bench's log.

    matched.py [LOG]     (default: $SIGNOFF_DIR/run.log)
"""
import os
import re
import sys

PINS = ("a", "b", "ci")
NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LINE = re.compile(rf"^delay_(\S*?)\s*=\s*(\S*)\s*$")
NAME = re.compile(r"^(a|b|ci)_(rise|fall)_([a-z]+)([01])([a-z]+)([01])_(s|co)$")


class BenchError(Exception):
    pass


def others(pin):
    return [p for p in PINS if p != pin]


def transitions():
    """Every single-input transition: (pin, edge, s1, s0) with the outputs it toggles."""
    out = []
    for pin in PINS:
        for s1 in (0, 1):
            for s0 in (0, 1):
                for edge in ("rise", "fall"):
                    outs = ["s"] + (["co"] if s1 != s0 else [])
                    out.append(((pin, edge, s1, s0), outs))
    return out


def direction(pin_edge, s1, s0, out):
    """The output's edge: S follows the parity of the three inputs after the edge; CO toggles only
    where the side inputs differ, and then follows the input."""
    after = 1 if pin_edge == "rise" else 0
    if out == "co":
        return pin_edge
    return "rise" if after ^ s1 ^ s0 else "fall"


def read(text):
    """{(pin, edge, s1, s0, out): ps} from a bench log; every expected delay exactly once."""
    got = {}
    for line in text.splitlines():
        if not line.startswith("delay_"):
            continue
        m = LINE.match(line)
        if not m or not re.fullmatch(NUM, m.group(2)):
            raise BenchError(f"garbled delay line: {line!r}")
        n = NAME.match(m.group(1))
        if not n:
            raise BenchError(f"unknown transition in line: {line!r}")
        pin, edge, n1, s1, n0, s0, out = n.groups()
        if [n1, n0] != others(pin):
            raise BenchError(f"side inputs of {pin} must be {' and '.join(others(pin))}: {line!r}")
        key = (pin, edge, int(s1), int(s0), out)
        if key in got:
            raise BenchError(f"delay given twice: {line!r}")
        value = float(m.group(2))
        if value <= 0:
            raise BenchError(f"delay not positive: {line!r}")
        got[key] = value
    want = {t + (o,) for t, outs in transitions() for o in outs}
    missing = sorted(want - set(got))
    if missing:
        raise BenchError(f"{len(missing)} of {len(want)} delays missing, first "
                         f"{name(missing[0])}")
    extra = sorted(set(got) - want)
    if extra:
        raise BenchError(f"delay of an output that does not toggle: {name(extra[0])}")
    return got


def name(key):
    pin, edge, s1, s0, out = key
    n1, n0 = others(pin)
    return f"{pin}_{edge}_{n1}{s1}{n0}{s0}_{out}"


def spread(values):
    return (max(values) - min(values)) / (sum(values) / len(values)) * 100


def figures(d):
    """skew_pct, spread_edge_pct, spread_pct, worst_ps, each with the transition or arc it came
    from."""
    skew = []
    for (pin, edge, s1, s0), outs in transitions():
        if "co" in outs:
            ts, tc = d[(pin, edge, s1, s0, "s")], d[(pin, edge, s1, s0, "co")]
            skew.append((abs(ts - tc) / ((ts + tc) / 2) * 100, f"{pin}_{edge}_{s1}{s0}"))
    per_edge, both = [], []
    for pin in PINS:
        for out in ("s", "co"):
            arc = {k: v for k, v in d.items() if k[0] == pin and k[4] == out}
            both.append((spread(list(arc.values())), f"{pin}->{out}"))
            for od in ("rise", "fall"):
                vals = [v for (p, e, s1, s0, o), v in arc.items() if direction(e, s1, s0, o) == od]
                per_edge.append((spread(vals), f"{pin}->{out} {od}"))
    worst = max((v, name(k)) for k, v in d.items())
    return {"skew_pct": max(skew), "spread_edge_pct": max(per_edge),
            "spread_pct": max(both), "worst_ps": worst}


def main(argv):
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."),
                                                        "run.log")
    try:
        if not os.path.isfile(path):
            raise BenchError(f"no bench log: {path}")
        f = figures(read(open(path).read()))
    except BenchError as e:
        print(f"matched: error: {e}", file=sys.stderr)
        return 1
    for key in ("skew_pct", "spread_edge_pct", "spread_pct", "worst_ps"):
        value, where = f[key]
        print(f"{key} = {value:.3f}")
        print(f"  ({key} from {where})")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
