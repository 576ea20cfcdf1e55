#!/usr/bin/env python3
"""CMAJ_X1 sizing on the schematic: the bench cmaj_swing (benches/cmaj_swing.sp) at tt and ss,
with the extracted IBIAS on IB and TERM_IV on OUT (extracted, or before it was drawn, the schematic
stand-in below: a plain PMOS diode).

    cmaj_sizing.py run [SIZE=VALUE ...] [--term schematic|extracted]

Sizes: wp, lp (the PMOS diodes and mirrors), wn, ln (half an NMOS unit of the mirrors: each unit
is two of them), ws (the input and output switches). The comparator's NMOS is 1.5 units.
"""
import argparse
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "tools"))
from char import sim  # noqa: E402
import block_bench  # noqa: E402

DEFAULTS = {"wp": 2.0, "lp": 1.0, "wn": 4.0, "ln": 2.0, "ws": 2.0}
STATES = [f"{k >> 2}{(k >> 1) & 1}{k & 1}" for k in range(8)]


class StudyError(Exception):
    pass


def schematic(s):
    """The CDL's form at sizes s (the committed CDL is wp=2 lp=1 wn=4 ln=2 ws=2, each NMOS unit of
    the mirrors two fingers of wn)."""
    p = f"sg13_lv_pmos w={s['wp']}u l={s['lp']}u ng=1"
    n = f"sg13_lv_nmos w={s['wn']}u l={s['ln']}u ng=1"
    sw = f"sg13_lv_nmos w={s['ws']}u l=0.13u ng=1"
    return [".subckt CMAJ_X1 A B C IB OUT VDD VSS",
            f"xp1 IB IB VDD VDD {p}",
            f"xp2 NR IB VDD VDD {p}",
            f"xn1 NR NR VSS VSS {n} m=2",
            f"xsa SUM A ma VSS {sw}", f"xma ma NR VSS VSS {n} m=2",
            f"xsb SUM B mb VSS {sw}", f"xmb mb NR VSS VSS {n} m=2",
            f"xsc SUM C mc VSS {sw}", f"xmc mc NR VSS VSS {n} m=2",
            f"xp3 SUM SUM VDD VDD {p}",
            f"xp4 DET SUM VDD VDD {p}",
            f"xn2 DET NR VSS VSS {n} m=3",
            "xp5 DETB DET VDD VDD sg13_lv_pmos w=1.3u l=0.13u ng=1",
            "xn5 DETB DET VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1",
            "xp6 EN DETB VDD VDD sg13_lv_pmos w=1.3u l=0.13u ng=1",
            "xn6 EN DETB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1",
            f"xso OUT EN mo VSS {sw}", f"xmo mo NR VSS VSS {n} m=2",
            ".ends CMAJ_X1"]


TERM_STANDIN = [".subckt TERM_IV VDD VSS OUT",
                "xp OUT OUT VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1",
                ".ends TERM_IV"]


def run(s, corner, folder, term):
    names = ["IBIAS", "INV_X1"] + (["TERM_IV"] if term == "extracted" else [])
    netlists = [os.path.join(ROOT, "build", "extracted", f"{c}.spice") for c in names]
    lines = schematic(s) + (TERM_STANDIN if term == "schematic" else [])
    figures = [f"i_out_ua_{x}" for x in STATES] + [f"v_out_v_{x}" for x in STATES] + ["gap_ua"]
    try:
        return block_bench.run("cmaj_swing", figures, corner, folder, netlists, lines)
    except block_bench.BenchError as e:
        raise StudyError(str(e)) from e


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cmd", choices=["run"])
    ap.add_argument("size", nargs="*")
    ap.add_argument("--term", default="extracted", choices=["schematic", "extracted"])
    a = ap.parse_args(argv[1:])
    s = dict(DEFAULTS)
    try:
        for p in a.size:
            k, _, v = p.partition("=")
            if k not in s or not v:
                raise StudyError(f"unknown size {p!r} (sizes: {', '.join(s)})")
            s[k] = float(v)
        corners = sim.corners()
        base = os.path.join(ROOT, "build", "cmaj_size", "_".join(f"{k}{v:g}" for k, v in s.items()))
        print("| corner | " + " | ".join(STATES) + " | gap (uA) | VOUT 000 / 111 (V) |")
        print("|---|" + "---|" * 10)
        for cn in ("tt", "ss"):
            f = run(s, corners[cn], os.path.join(base, a.term, cn), a.term)
            print(f"| {cn} | " + " | ".join(f"{f[f'i_out_ua_{x}']:.2f}" for x in STATES)
                  + f" | {f['gap_ua']:.2f} | {f['v_out_v_000']:.3f} / {f['v_out_v_111']:.3f} |")
    except StudyError as e:
        print(f"cmaj_sizing: error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
