#!/usr/bin/env python3
"""IBIAS sizing on the schematic: the benches ibias_dc and ibias_start (benches/) at tt and ss on a
form of the block with given sizes, one run or a grid.

    ibias_sizing.py run [--form resistor|beta] [SIZE=VALUE ...]
    ibias_sizing.py grid

Forms:
- resistor: an rppd from VDD into a diode-connected sg13_lv_nmos, mirrored 1:1 to IB (the
  library's form). Sizes rw, rl (one segment, um), rb (bends), wn, ln (um), ng.
- beta: a self-biased reference (a PMOS mirror over two NMOS of ratio k, an rppd in the wider
  one's source) with a start-up leg, mirrored to IB; supply-independent to first order. Sizes rw,
  rl, rb, wn, ln, k, wp, lp, ng, and mo (the output mirror's ratio).
Writes build/ibias_size/NAME and prints the figures; study/runs/IBIAS_sizing_runs.md records the
runs.
"""
import argparse
import concurrent.futures as cf
import itertools
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "tools"))
from char import sim  # noqa: E402
import ibias_report  # noqa: E402

DEFAULTS = {
    "resistor": {"rw": 0.5, "rl": 16.0, "rb": 9, "wn": 10.0, "ln": 1.0, "ng": 4},
    "beta": {"rw": 0.5, "rl": 10.0, "rb": 3, "wn": 4.0, "ln": 2.0, "k": 4, "wp": 4.0, "lp": 2.0,
             "ng": 2, "mo": 3},
}


class StudyError(Exception):
    pass


def schematic(form, s):
    """The block's subcircuit at sizes `s`, ports VDD VSS IB."""
    n = f"sg13_lv_nmos w={s['wn']}u l={s['ln']}u ng={s['ng']}"
    r = f"rppd w={s['rw']}u l={s['rl']}u b={int(s['rb'])}"
    if form == "resistor":
        return [".subckt IBIAS VDD VSS IB",
                f"xr1 VDD d VSS {r}",
                f"xm1 d d VSS VSS {n}",
                f"xm2 IB d VSS VSS {n}",
                ".ends IBIAS"]
    if form == "beta":
        p = f"sg13_lv_pmos w={s['wp']}u l={s['lp']}u ng={s['ng']}"
        k = int(s["k"])
        return [".subckt IBIAS VDD VSS IB",
                # the mirror: m3 diode on the left, m4 on the right
                f"xm3 g3 g3 VDD VDD {p}",
                f"xm4 d g3 VDD VDD {p}",
                # m1 diode, m2 k times wider with the resistor in its source
                f"xm1 d d VSS VSS {n}",
                f"xm2 g3 d sr VSS {n} m={k}",
                f"xr1 sr VSS VSS {r}",
                # start-up: a weak PMOS holds su high while d is low, so m7 pulls the PMOS
                # gates down and the loop starts; once m1 conducts, m6 pulls su low
                "xm5 su VSS VDD VDD sg13_lv_pmos w=0.15u l=10u ng=1",
                "xm6 su d VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1",
                "xm7 g3 su VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1",
                f"xm8 IB d VSS VSS {n} m={int(s['mo'])}",
                ".ends IBIAS"]
    raise StudyError(f"unknown form {form}")


def run(form, s, corner, folder):
    try:
        return ibias_report.measure(corner, folder, netlists=(), lines=schematic(form, s))
    except ibias_report.ReportError as e:
        raise StudyError(f"IBIAS ({form}): {e}") from e


def sizes(form, pairs):
    s = dict(DEFAULTS[form])
    for p in pairs:
        key, _, value = p.partition("=")
        if key not in s or not value:
            raise StudyError(f"unknown size {p!r} for the {form} form (sizes: {', '.join(s)})")
        s[key] = float(value)
    return s


def name_of(form, s):
    return form + "_" + "_".join(f"{k}{s[k]:g}" for k in DEFAULTS[form])


def measure(form, s):
    corners = sim.corners()
    base = os.path.join(ROOT, "build", "ibias_size", name_of(form, s))
    return {cn: run(form, s, corners[cn], os.path.join(base, cn)) for cn in ("tt", "ss")}


def row(form, s, f):
    tt, ss = f["tt"], f["ss"]
    return (f"| {' '.join(f'{k}={s[k]:g}' for k in DEFAULTS[form])} | {tt['i_out_ua']:.2f} | "
            f"{ss['i_out_ua']:.2f} | {tt['i_out_ua'] / ss['i_out_ua']:.3f} | "
            f"{tt['supply_pct_per_v']:.1f} | {ss['supply_pct_per_v']:.1f} | "
            f"{tt['v_diode_v']:.3f} | "
            f"{100 * (tt['i_ib08_ua'] - tt['i_ib02_ua']) / tt['i_out_ua']:.2f} | "
            f"{tt['start_ns']:.1f} / {ss['start_ns']:.1f} | "
            f"{tt['i_end_ua'] / tt['i_out_ua']:.3f} / {ss['i_end_ua'] / ss['i_out_ua']:.3f} |")


HEAD = ("| sizes | I tt (uA) | I ss (uA) | tt/ss | supply tt (%/V) | supply ss (%/V) | "
        "VGS tt (V) | IB 0.2 to 0.8 V, tt (%) | start tt / ss (ns) | after start / op, tt / ss |"
        "\n|---|---|---|---|---|---|---|---|---|---|")


def _job(args):
    form, s = args
    return s, measure(form, s)


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    sub = ap.add_subparsers(dest="cmd", required=True)
    r = sub.add_parser("run")
    r.add_argument("--form", default="resistor", choices=sorted(DEFAULTS))
    r.add_argument("size", nargs="*")
    sub.add_parser("grid")
    a = ap.parse_args(argv[1:])
    try:
        if a.cmd == "run":
            s = sizes(a.form, a.size)
            print(HEAD)
            print(row(a.form, s, measure(a.form, s)))
            return 0
        grid = [sizes("resistor", [f"rl={rl}", f"wn={wn}", f"ln={ln}"])
                for rl, (wn, ln) in itertools.product((14, 16, 18),
                                                      ((10, 1), (10, 2), (20, 2), (20, 4), (40, 4)))]
        workers = int(os.environ.get("CHAR_WORKERS") or os.cpu_count() or 1)
        with cf.ProcessPoolExecutor(max_workers=workers) as pool:
            done = list(pool.map(_job, [("resistor", s) for s in grid]))
        print(HEAD)
        for s, f in done:
            print(row("resistor", s, f))
    except StudyError as e:
        print(f"ibias_sizing: error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
