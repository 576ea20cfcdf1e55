#!/usr/bin/env python3
"""TERM_IV sizing on the schematic: the benches term_dc and term_step (benches/) at tt and ss on a
form of the block with given sizes, one run or a grid, and INV_X1's trip point.

    term_sizing.py run [--form diode|leak|pleak|source] [SIZE=VALUE ...]
    term_sizing.py grid [--form diode|leak|pleak|source]
    term_sizing.py trip

Forms (every PMOS body on VDD):
- diode: a diode-connected sg13_lv_pmos from VDD to OUT. Sizes wp (total), lp (um), ng.
- leak: the diode with an rhigh leaker from VDD to OUT beside it. Sizes wp, lp, ng, and the
  resistor's rw, rl (one segment, um) and rb (bends).
- pleak: the diode with an always-on sg13_lv_pmos leaker (gate on VSS) from VDD to OUT beside it.
  Sizes wp, lp, ng, wl, ll.
- source: the diode with an rhigh resistor from VDD into its source (the library's form). Sizes
  wp, lp, ng, rw, rl, rb.
INV_X1 is the extracted one (build/extracted/INV_X1.spice). Writes build/term_size/NAME and prints
the figures and the least margin to the locked rows term_low_tt, term_low_ss, term_headroom and
term_recover; study/runs/TERM_IV_sizing_runs.md records the runs.
"""
import argparse
import concurrent.futures as cf
import itertools
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "tools"))
from char import sim  # noqa: E402
import term_report  # noqa: E402

INV = os.path.join(ROOT, "build", "extracted", "INV_X1.spice")
DEFAULTS = {
    "diode": {"wp": 0.5, "lp": 0.13, "ng": 1},
    "leak": {"wp": 0.3, "lp": 0.13, "ng": 1, "rw": 0.5, "rl": 67.6, "rb": 0},
    "pleak": {"wp": 0.3, "lp": 0.13, "ng": 1, "wl": 0.15, "ll": 4.0},
    "source": {"wp": 4.0, "lp": 0.13, "ng": 2, "rw": 0.5, "rl": 5.8, "rb": 0},
}
GRIDS = {
    "diode": {"wp": (0.15, 0.3, 0.5, 0.7, 1.0), "lp": (0.13, 0.2, 0.3)},
    "leak": {"wp": (0.25, 0.3, 0.35, 0.4), "rl": (33.8, 50.7, 67.6, 101.5)},
    "pleak": {"wp": (0.3, 0.4, 0.5), "ll": (2.0, 4.0, 8.0)},
    "source": {"wp": (2.0, 4.0, 6.0, 8.0), "rl": (5.0, 5.4, 5.8, 6.2, 6.6)},
}


class StudyError(Exception):
    pass


def schematic(form, s):
    """The block's subcircuit at sizes `s`, ports VDD VSS OUT."""
    if form not in DEFAULTS:
        raise StudyError(f"unknown form {form}")
    p = f"sg13_lv_pmos w={s['wp']}u l={s['lp']}u ng={int(s['ng'])}"
    lines = [".subckt TERM_IV VDD VSS OUT"]
    # the diode's source is S in every form, which the bench term_dc reads
    if form == "source":
        lines.append(f"xr1 VDD s VSS rhigh w={s['rw']}u l={s['rl']}u b={int(s['rb'])}")
    else:
        lines.append("vs1 VDD s 0")
    lines.append(f"xp1 OUT OUT s VDD {p}")
    if form == "leak":
        lines.append(f"xr1 VDD OUT VSS rhigh w={s['rw']}u l={s['rl']}u b={int(s['rb'])}")
    if form == "pleak":
        lines.append(f"xp2 OUT VSS VDD VDD sg13_lv_pmos w={s['wl']}u l={s['ll']}u ng=1")
    return lines + [".ends TERM_IV"]


def run(form, s, corner, folder):
    """The figures of both benches; a bench that fails leaves its figures out and its message
    under 'failed'."""
    out = {"failed": []}
    for bench in term_report.BENCHES:
        try:
            out.update(term_report.run(bench, corner, os.path.join(folder, bench), (INV,),
                                       schematic(form, s)))
        except term_report.ReportError as e:
            out["failed"].append(str(e))
    return out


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
    base = os.path.join(ROOT, "build", "term_size", name_of(form, s))
    return {cn: run(form, s, corners[cn], os.path.join(base, cn)) for cn in ("tt", "ss")}


def figure(f, key, fmt):
    return fmt.format(f[key]) if key in f else "failed"


def row(form, s, f):
    tt, ss = f["tt"], f["ss"]
    failed = tt["failed"] + ss["failed"]
    if failed:
        # a row left unmeasured is a miss, so no margin is given
        least = "failed: " + "; ".join(failed)
    else:
        (rname, cn), m = term_report.least(term_report.margins(f, term_report.rows()))
        least = f"{1000 * m:.0f} ({rname}, {cn})"
    pair = " / ".join
    return (f"| {' '.join(f'{k}={s[k]:g}' for k in DEFAULTS[form])} | "
            f"{figure(tt, 'v_unit_v', '{:.3f}')} | {figure(ss, 'v_unit_v', '{:.3f}')} | "
            f"{figure(tt, 'v_off_v', '{:.3f}')} | {figure(ss, 'v_off_v', '{:.3f}')} | "
            f"{pair(figure(c, 't_070_ns', '{:.2f}') for c in (tt, ss))} | "
            f"{pair(figure(c, 'v_0ua_v', '{:.3f}') for c in (tt, ss))} | "
            f"{pair(figure(c, 'v_20ua_v', '{:.3f}') for c in (tt, ss))} | "
            f"{pair(figure(c, 't_y_rise_ns', '{:.2f}') for c in (tt, ss))} | {least} |")


HEAD = ("| sizes | VOUT 10 uA tt (V) | VOUT 10 uA ss (V) | 2 ns off tt (V) | 2 ns off ss (V) | "
        "to 0.70 V tt / ss (ns) | VOUT 0 uA tt / ss (V) | VOUT 20 uA tt / ss (V) | "
        "Y rise tt / ss (ns) | least margin (mV) |"
        "\n|---|---|---|---|---|---|---|---|---|---|")


def trip(corner, folder):
    """INV_X1's trip point: the input at which its output equals its input, from a DC sweep."""
    # .control takes no {vdd}, so the sweep runs to the highest corner supply
    body = "\n".join([
        "vvdd vdd 0 {vdd}", "vvss vss 0 0", "va a 0 0", "xinv a y vdd vss INV_X1",
        ".control", "set num_threads=1", "dc va 0 1.2 0.5m",
        "let d = v(y) - v(a)", "meas dc vm find v(a) when d=0", "echo trip_v = $&vm",
        ".endc", ".end"])
    what = f"INV_X1 trip at {corner['name']}"
    try:
        deck = "\n".join(sim.deck_head(corner, "INV_X1 trip", [INV])) + "\n" + body
        log, rc = sim.ngspice(deck, folder)
    except sim.CharError as e:
        raise StudyError(f"{what}: {e}") from e
    bad = [line for line in log.splitlines() if sim.ERROR_WORDS.search(line)]
    if rc != 0 or bad:
        raise StudyError(f"{what}: ngspice failed: {(bad or [sim.tail(log)])[0]}")
    found = re.findall(rf"^trip_v = ({term_report.NUM})\s*$", log, re.M)
    if len(found) != 1:
        raise StudyError(f"{what}: {len(found)} lines 'trip_v = NUMBER', expected 1")
    return float(found[0])


def _job(args):
    form, s = args
    return s, measure(form, s)


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    sub = ap.add_subparsers(dest="cmd", required=True)
    r = sub.add_parser("run")
    r.add_argument("--form", default="source", choices=sorted(DEFAULTS))
    r.add_argument("size", nargs="*")
    g = sub.add_parser("grid")
    g.add_argument("--form", default="source", choices=sorted(DEFAULTS))
    sub.add_parser("trip")
    a = ap.parse_args(argv[1:])
    try:
        if a.cmd == "trip":
            print("| corner | INV_X1 trip (V) |\n|---|---|")
            for cn, c in sim.corners().items():
                v = trip(c, os.path.join(ROOT, "build", "term_size", "trip", cn))
                print(f"| {cn} | {v:.3f} |")
            return 0
        if a.cmd == "run":
            s = sizes(a.form, a.size)
            f = measure(a.form, s)
            print(HEAD)
            print(row(a.form, s, f))
            return 1 if f["tt"]["failed"] or f["ss"]["failed"] else 0
        axes = GRIDS[a.form]
        grid = [sizes(a.form, [f"{k}={v}" for k, v in zip(axes, values)])
                for values in itertools.product(*axes.values())]
        workers = int(os.environ.get("CHAR_WORKERS") or os.cpu_count() or 1)
        with cf.ProcessPoolExecutor(max_workers=workers) as pool:
            done = list(pool.map(_job, [(a.form, s) for s in grid]))
        print(HEAD)
        for s, f in done:
            print(row(a.form, s, f))
    except (StudyError, term_report.ReportError, sim.CharError) as e:
        print(f"term_sizing: error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
