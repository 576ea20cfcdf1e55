#!/usr/bin/env python3
"""Hold a synthesised or routed adder to the full adder it was mapped onto.

    adder_map_check.py --cell CELL --bits N NETLIST [NETLIST ...]

Each NETLIST is flattened structural Verilog (ORFS's 1_2_yosys.v or 6_final.v): one module of
cell instances, with plain assigns between nets. It prints the count of every cell type, and fails
unless CELL is there exactly N times and no other full adder of the kit is. A netlist that is
missing or cannot be read (a second module, an instance with parameters, logic in an assign, a
statement that is neither a declaration, an assign nor an instance, a module left open) fails.
"""
import argparse
import re
import sys
from collections import Counter

ADDERS = ("FA28_X1", "FAMJ_X1", "FATG_X1")
DECLARATIONS = {"input", "output", "inout", "wire", "tri", "supply0", "supply1"}

TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<comment>//[^\n]*|/\*.*?\*/)
  | (?P<attribute>\(\*.*?\*\))
  | (?P<escaped>\\\S+)
  | (?P<number>\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+|\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<string>"(?:[^"\\]|\\.)*")
  | (?P<symbol>[()\[\]{},;:.=#])
  | (?P<operator>[~!&|^+\-*/%<>?]+)
""", re.S | re.X)


class NetlistError(Exception):
    pass


def tokens(text, path):
    """(kind, text, line) of each token; comments and attributes are dropped."""
    out, pos, line = [], 0, 1
    while pos < len(text):
        m = TOKEN.match(text, pos)
        if not m:
            raise NetlistError(f"{path}:{line}: cannot read {text[pos:pos + 20]!r}")
        if m.lastgroup not in ("space", "comment", "attribute"):
            out.append((m.lastgroup, m.group(), line))
        line += m.group().count("\n")
        pos = m.end()
    return out


def statements(toks, path):
    """The module's statements, each a list of tokens without its semicolon."""
    if not toks:
        raise NetlistError(f"{path}: no module")
    if toks[0][1] != "module":
        raise NetlistError(f"{path}:{toks[0][2]}: {toks[0][1]!r} before the module")
    out, current, depth = [], [], 0
    for k, tok in enumerate(toks):
        kind, text, line = tok
        if text == "endmodule" and depth == 0 and not current:
            if k != len(toks) - 1:
                after = toks[k + 1]
                raise NetlistError(f"{path}:{after[2]}: {after[1]!r} after the module; the netlist "
                                   f"must be flattened to one module")
            return out
        if text == "(":
            depth += 1
        elif text == ")":
            depth -= 1
            if depth < 0:
                raise NetlistError(f"{path}:{line}: ')' without '('")
        if text == ";" and depth == 0:
            out.append(current)
            current = []
        else:
            current.append(tok)
    raise NetlistError(f"{path}: the module has no endmodule (cut off?)")


def instance(statement, path):
    """The cell type of an instance statement, or an error naming its line."""
    kind, first, line = statement[0]
    if kind in ("name", "escaped") and "#" in (t[1] for t in statement[1:3]):
        raise NetlistError(f"{path}:{line}: {first} has parameters; a mapped netlist has none")
    if kind not in ("name", "escaped") or len(statement) < 4 or statement[1][0] not in ("name", "escaped"):
        raise NetlistError(f"{path}:{line}: not a declaration, an assign or an instance: "
                           f"{' '.join(t[1] for t in statement[:8])}")
    if statement[2][1] != "(" or statement[-1][1] != ")":
        raise NetlistError(f"{path}:{line}: instance {statement[1][1]} of {first} is not NAME (pins)")
    return first.lstrip("\\")


def count_cells(path):
    """Counter of cell types in the one module of the netlist at path."""
    try:
        text = open(path).read()
    except OSError as e:
        raise NetlistError(f"{path}: cannot be read ({e.strerror})")
    counts = Counter()
    for statement in statements(tokens(text, path), path):
        if not statement:
            continue
        head, line = statement[0][1], statement[0][2]
        if head == "module" or head in DECLARATIONS:
            continue
        if head == "assign":
            logic = [t[1] for t in statement if t[0] == "operator"]
            if logic:
                raise NetlistError(f"{path}:{line}: logic in an assign ({' '.join(logic)}), not in a cell")
            continue
        counts[instance(statement, path)] += 1
    return counts


def judge(cell, bits, counts):
    """The failures of one netlist's counts: CELL exactly `bits` times, no other full adder."""
    wrong = []
    if counts[cell] != bits:
        wrong.append(f"{counts[cell]} of {cell}, not {bits}")
    for other in ADDERS:
        if other != cell and counts[other]:
            wrong.append(f"{counts[other]} of {other}, which is not {cell}")
    return wrong


def main(argv):
    p = argparse.ArgumentParser(description="Hold an adder's netlist to the full adder it was mapped onto.")
    p.add_argument("--cell", required=True)
    p.add_argument("--bits", type=int, required=True)
    p.add_argument("netlists", nargs="+")
    a = p.parse_args(argv)
    if a.cell not in ADDERS:
        print(f"adder_map_check: error: {a.cell} is not a full adder of the kit ({', '.join(ADDERS)})")
        return 1
    if a.bits < 1:
        print(f"adder_map_check: error: --bits {a.bits}: an adder has one bit or more")
        return 1
    failed = False
    for path in a.netlists:
        try:
            counts = count_cells(path)
        except NetlistError as e:
            print(f"adder_map_check: error: {e}")
            failed = True
            continue
        listed = ", ".join(f"{name} {n}" for name, n in sorted(counts.items())) or "no cell"
        print(f"adder_map_check: {path}: {listed}")
        wrong = judge(a.cell, a.bits, counts)
        for line in wrong:
            print(f"adder_map_check: FAIL {path}: {line}")
        if not wrong:
            print(f"adder_map_check: pass {path}: {a.bits} of {a.bits} bits are {a.cell}")
        failed |= bool(wrong)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
