#!/usr/bin/env python3
"""The capacitive majority adder study: FAMJC_X1 and its two variants, each in the hold bench and
the matched-delay bench, at each corner and under mismatch, on signoff's extracted netlists.

    famjc_study.py OUT CORNER [CORNER ...] [--samples N] [--workers N] [--reuse]

Writes the decks and a study configuration (including signoff/famjc.toml) into OUT, runs
`signoff sim` on every (cell, bench, corner) and on every (cell, bench) at tt with N mismatch
samples, and writes OUT/famjc_figures.md. A run that gives no figure is reported as such.
--reuse reads the run folders of an earlier call instead of running them again.
"""
import argparse
import concurrent.futures as cf
import glob
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from char import sim  # noqa: E402

CELLS = ["FAMJC_X1", "FAMJCK_X1", "FAMJCM_X1"]
HOLD_DECK = os.path.join("study", "benches", "famjc_hold.sp")
MATCH_DECK = os.path.join("benches", "match_FA28_X1.sp")
HOLD = ["hold_error_pct", "trip_mv", "margin_low_hold_mv", "margin_high_hold_mv",
        "margin_low_switch_mv", "margin_high_switch_mv"]
MATCH = ["skew_pct", "spread_edge_pct", "spread_pct", "worst_ps"]
# over mismatch samples, the worst of a figure is its greatest, or for a margin its least
LEAST_IS_WORST = {"margin_low_hold_mv", "margin_high_hold_mv", "margin_low_switch_mv",
                  "margin_high_switch_mv"}
HOLD_BAR = 10.0
NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class StudyError(Exception):
    pass


def deck(template, old, cell):
    """A bench deck with its instance line's cell `old` replaced by `cell`."""
    text = sim.swap_instance(open(os.path.join(ROOT, template)).read(), old, cell)
    if text is None:
        raise StudyError(f"{template}: no single instance line 'xdut ... {old}'")
    return text


def bench_name(kind, cell):
    return f"{kind}_{cell.lower()}"


def write_setup(out):
    """Decks and the study configuration; returns the configuration's path from the root."""
    os.makedirs(os.path.join(out, "decks"), exist_ok=True)
    lines = ["# written by study/famjc_study.py", 'include = "signoff/famjc.toml"', ""]
    for cell in CELLS:
        for kind, template, old in (("hold", HOLD_DECK, "FAMJC_X1"),
                                    ("match", MATCH_DECK, "FA28_X1")):
            path = os.path.join(out, "decks", f"{kind}_{cell}.sp")
            with open(path, "w") as f:
                f.write(deck(template, old, cell))
            lines += ["[[bench]]", f'name = "{bench_name(kind, cell)}"',
                      f'deck = "{os.path.relpath(path, ROOT)}"']
            if kind == "match":
                lines.append('post = "python3 benches/matched.py"')
            lines.append("")
    config = os.path.join(out, "study.toml")
    with open(config, "w") as f:
        f.write("\n".join(lines))
    return os.path.relpath(config, ROOT)


def read_figures(text, names, what):
    """{name: value} of the lines 'NAME = NUMBER'; each name exactly once."""
    got = {}
    for line in text.splitlines():
        m = re.match(r"^(\w+)\s*=\s*(\S+)\s*$", line)
        if not m or m.group(1) not in names:
            continue
        if not re.fullmatch(NUM, m.group(2)):
            raise StudyError(f"{what}: garbled line {line!r}")
        if m.group(1) in got:
            raise StudyError(f"{what}: {m.group(1)} printed twice")
        got[m.group(1)] = float(m.group(2))
    missing = [n for n in names if n not in got]
    if missing:
        raise StudyError(f"{what}: no {', '.join(missing)}")
    return got


def run_folders(base, bench):
    """The run folders of one `signoff sim` call: one per corner, or one per sample."""
    return sorted(glob.glob(os.path.join(base, "spec", bench, "*")),
                  key=lambda p: [int(t) if t.isdigit() else t for t in re.split(r"(\d+)", p)])


def first_error(folder):
    """The first line of a run's log that reports an error, for the record of a run without
    figures."""
    path = os.path.join(folder, "run.log")
    if not os.path.isfile(path):
        return "no run.log"
    for line in open(path).read().splitlines():
        if re.search(r"error|failed", line, re.I):
            return line.strip()
    return "no error line in run.log"


def job(args):
    """One `signoff sim` call (none with `reuse`, which reads the folders of an earlier call);
    returns a list of (folder, figures or the reason there are none)."""
    config, bench, kind, corner, samples, base, reuse = args
    detail = ""
    if not reuse:
        cmd = ["signoff", "sim", config, bench, "--corner", corner, "--out", base]
        if samples:
            cmd += ["--samples", str(samples)]
        r = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
        detail = f" (exit {r.returncode}): {(r.stdout + r.stderr).strip()[-300:]}"
    folders = run_folders(base, bench)
    if not folders:
        return [(base, "signoff sim wrote no run" + detail)]
    out = []
    for folder in folders:
        log = "post.log" if kind == "match" else "run.log"
        path = os.path.join(folder, log)
        try:
            if not os.path.isfile(path):
                raise StudyError(f"no {log}")
            out.append((folder, read_figures(open(path).read(),
                                             MATCH if kind == "match" else HOLD, path)))
        except StudyError as e:
            out.append((folder, f"{e}; {first_error(folder)}"))
    return out


def worst(values, name):
    """The worst of one figure over samples: the greatest, or for a margin the least."""
    if not values:
        raise StudyError(f"{name}: no value to take the worst of")
    return min(values) if name in LEAST_IS_WORST else max(values)


def summary(results, names):
    """Worst figures over the runs that gave them, the runs that gave none, and for the hold
    bench how many runs held (hold_error_pct within HOLD_BAR)."""
    good = [f for _, f in results if isinstance(f, dict)]
    bad = [(folder, f) for folder, f in results if not isinstance(f, dict)]
    figures = {n: worst([f[n] for f in good], n) for n in names} if good else {}
    held = sum(1 for f in good if f.get("hold_error_pct", HOLD_BAR + 1) <= HOLD_BAR)
    return {"figures": figures, "runs": len(results), "failed": bad, "held": held}


def cell_table(rows, names, head):
    lines = ["| cell | " + head + " | runs | " + " | ".join(names) + " | runs without figures |",
             "|---|---|---|" + "---|" * len(names) + "---|"]
    for cell, where, s in rows:
        vals = [f"{s['figures'][n]:.3f}" if n in s["figures"] else "none" for n in names]
        lines.append(f"| {cell} | {where} | {s['runs']} | " + " | ".join(vals) +
                     f" | {len(s['failed'])} |")
    return lines


def report(results, corners, samples):
    lines = ["# FAMJC study figures", "",
             "Generated by study/famjc_study.py (`make study-famjc`); do not edit. Each figure is "
             "from `signoff sim` on signoff's extracted netlist; a mismatch row gives the worst "
             f"over its {samples} samples (the greatest, or for a margin the least).", ""]
    for kind, names in (("hold", HOLD), ("match", MATCH)):
        lines += [f"## {'Hold bench' if kind == 'hold' else 'Matched-delay bench'}", ""]
        rows = []
        for cell in CELLS:
            for corner in corners:
                rows.append((cell, corner, results[(cell, kind, corner, 0)]))
            if samples:
                rows.append((cell, f"tt, mismatch", results[(cell, kind, "tt", samples)]))
        lines += cell_table(rows, names, "corner")
        if kind == "hold":
            lines += ["", "| cell | corner | runs | runs that held (hold_error_pct <= 10) |",
                      "|---|---|---|---|"]
            for cell, where, s in rows:
                lines.append(f"| {cell} | {where} | {s['runs']} | {s['held']} |")
        failed = [(cell, where, s["failed"]) for cell, where, s in rows if s["failed"]]
        if failed:
            lines += ["", "Runs without figures (the first of each row, with its reason):", ""]
            for cell, where, runs in failed:
                folder, why = runs[0]
                lines.append(f"- {cell}, {where}: {len(runs)} of the row's runs; "
                             f"{os.path.relpath(folder, ROOT)}: {why}")
        lines.append("")
    return "\n".join(lines)


def main(argv):
    ap = argparse.ArgumentParser()
    ap.add_argument("out")
    ap.add_argument("corners", nargs="+")
    ap.add_argument("--samples", type=int, default=0)
    ap.add_argument("--reuse", action="store_true")
    ap.add_argument("--workers", type=int, default=int(os.environ.get("CHAR_WORKERS") or
                                                       os.cpu_count() or 1))
    a = ap.parse_args(argv[1:])
    out = os.path.abspath(a.out)
    try:
        config = write_setup(out)
        jobs = []
        for cell in CELLS:
            for kind in ("hold", "match"):
                bench = bench_name(kind, cell)
                for corner in a.corners:
                    folder = os.path.join(out, "runs", f"{bench}_{corner}")
                    jobs.append(((cell, kind, corner, 0),
                                 (config, bench, kind, corner, 0, folder, a.reuse)))
                if a.samples:
                    folder = os.path.join(out, "runs", f"{bench}_tt_mm{a.samples}")
                    jobs.append(((cell, kind, "tt", a.samples),
                                 (config, bench, kind, "tt", a.samples, folder, a.reuse)))
        with cf.ThreadPoolExecutor(max_workers=max(1, a.workers)) as pool:
            done = dict(zip([k for k, _ in jobs], pool.map(job, [j for _, j in jobs])))
        results = {k: summary(v, HOLD if k[1] == "hold" else MATCH) for k, v in done.items()}
        text = report(results, a.corners, a.samples)
    except StudyError as e:
        print(f"famjc_study: error: {e}", file=sys.stderr)
        return 1
    with open(os.path.join(out, "famjc_figures.md"), "w") as f:
        f.write(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
