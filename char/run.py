#!/usr/bin/env python3
"""Characterise one KUBAF cell at one corner on its extracted netlist."""
import argparse
import concurrent.futures as cf
import itertools
import json
import os
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from char import logic, sim  # noqa: E402
from char.sim import CharError  # noqa: E402

ROOT = sim.ROOT


def f(v):
    """A number for a deck: plain SPICE, no unit suffix."""
    return f"{v:.6g}"


def header(cell, corner, netlist, title):
    return sim.deck_head(corner, f"characterisation: {cell}, {title}",
                         [os.path.abspath(netlist)])


def instance(cell, ports):
    return f"xdut {' '.join(ports)} {cell}"


def far_condition(o, od, lo, hi):
    """ngspice stop condition: output o past its far slew threshold in direction od."""
    return f"v({o}) gt {f(hi)}" if od == "rise" else f"v({o}) lt {f(lo)}"


def out_dir(arc, o, edge):
    """The direction of output o when the input moves by edge."""
    if edge == "rise":
        return arc["toggles"][o]
    return "fall" if arc["toggles"][o] == "rise" else "rise"


def arc_deck(cell, corner, netlist, ports, cfg, arc):
    """Deck of one (input, side state): both input edges at every grid point."""
    g, th, sm = cfg["grid"], cfg["thresholds"], cfg["sim"]
    vdd, pin = float(corner["vdd"]), arc["input"]
    outs = list(arc["toggles"])
    t0 = sm["t0_ns"] * 1e-9
    lines = header(cell, corner, netlist, f"input {pin}, side state {arc['when'] or '(none)'}")
    lines += [".param v0=0 v1=0 tr=1e-11 cl=1e-15",
              instance(cell, ports), f"vvdd VDD 0 {f(vdd)}", "vvss VSS 0 0",
              f"vin {pin} 0 pwl(0 {{v0}} {f(t0)} {{v0}} {{{f(t0)}+tr}} {{v1}})"]
    for p, lv in arc["side"].items():
        lines.append(f"vside_{p} {p} 0 {f(vdd * lv)}")
    for o in outs:
        lines.append(f"cload_{o} {o} 0 {{cl}}")
    lines += [".control", "set num_threads=1"]
    span = th["slew_high"] - th["slew_low"]
    mid, lo, hi = vdd * th["delay"], vdd * th["slew_low"], vdd * th["slew_high"]
    for edge in ("rise", "fall"):
        v0, v1 = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
        for i, s in enumerate(g["slew"]):
            ramp = s / span * 1e-9                      # rail-to-rail time of the straight ramp
            for j, cl in enumerate(g["load"]):
                limit = t0 + ramp + (sm["limit_ns"] + sm["limit_kohm"] * cl) * 1e-9
                # step ceiling: a share of the input ramp, never above max_step_ps, since an
                # output edge (a buffer's, say) can be sharp whatever the input's slew
                tmax = min(ramp / sm["steps_per_ramp"], sm["max_step_ps"] * 1e-12)
                lines += [f"alterparam v0={f(v0)}", f"alterparam v1={f(v1)}",
                          f"alterparam tr={f(ramp)}", f"alterparam cl={f(cl * 1e-12)}",
                          "reset"]
                # halt once every output is past its far slew threshold (an output that passed
                # it while the run waited for another halts the next step at once)
                for k, o in enumerate(outs):
                    od = out_dir(arc, o, edge)
                    lines += ["delete all", f"stop when {far_condition(o, od, lo, hi)}",
                              f"tran {f(tmax)} {f(limit)} 0 {f(tmax)}" if k == 0 else "resume"]
                vals, slews = [], []
                for o in outs:
                    od = out_dir(arc, o, edge)
                    first, last = (lo, hi) if od == "rise" else (hi, lo)
                    # the last crossings, so that a glitch before the output's edge is never
                    # taken for it
                    lines += [f"meas tran s_{o} trig v({o}) val={f(first)} cross=last "
                              f"targ v({o}) val={f(last)} cross=last"]
                    slews.append(f"s_{o}")
                # then run on for the margin after that halt or the input ramp's end, whichever
                # is later; the supply energy and the input charge need the tail
                lines += ["let t_far = time[length(time)-1]",
                          f"let t_in = {f(t0 + ramp)}",
                          "let t_base = t_far + (t_in - t_far) * (t_in gt t_far)",
                          f"let s_max = {slews[0]}"]
                for sl in slews[1:]:
                    lines.append(f"let s_max = s_max + ({sl} - s_max) * ({sl} gt s_max)")
                lines += [f"let t_end = t_base + {f(sm['margin_slews'])} * s_max + "
                          f"{f(sm['margin_ps'] * 1e-12)}",
                          "delete all", "stop when time gt $&t_end", "resume",
                          "let t_stop = time[length(time)-1]",
                          "let n_points = length(time)"]
                for o in outs:
                    od = out_dir(arc, o, edge)
                    lines += [f"meas tran d_{o} trig v({pin}) val={f(mid)} {edge}=1 "
                              f"targ v({o}) val={f(mid)} cross=last",
                              f"let v_{o} = v({o})[length(time)-1]"]
                    vals += [f"d_{o}=$&d_{o}", f"s_{o}=$&s_{o}", f"v_{o}=$&v_{o}"]
                lines += ["meas tran e_vdd integ i(vvdd) from=0 to=$&t_stop",
                          "meas tran q_in integ i(vin) from=0 to=$&t_stop",
                          f"echo KUBAF {edge}_{i}_{j} {' '.join(vals)} e_vdd=$&e_vdd q_in=$&q_in "
                          f"tstop=$&t_stop tend=$&t_end tlimit={f(limit)} points=$&n_points"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def leak_deck(cell, corner, netlist, ports, inputs):
    vdd = float(corner["vdd"])
    lines = header(cell, corner, netlist, "leakage of every input state")
    lines += [instance(cell, ports), f"vvdd VDD 0 {f(vdd)}", "vvss VSS 0 0"]
    lines += [f"vin_{p} {p} 0 0" for p in inputs]
    lines += [".control", "set num_threads=1"]
    for k, bits in enumerate(itertools.product((0, 1), repeat=len(inputs))):
        lines += [f"alter vin_{p} dc={f(vdd * b)}" for p, b in zip(inputs, bits)]
        # Static power from every source: VDD, and each input held high (its gate leakage).
        feed = "".join(f" - vin_{p}#branch*{f(vdd * b)}" for p, b in zip(inputs, bits) if b)
        lines += ["op", f"let p_vdd = -vvdd#branch*{f(vdd)}", f"let p_all = p_vdd{feed}",
                  f"echo KUBAF leak_{k} {' '.join(f'{p}={b}' for p, b in zip(inputs, bits))} "
                  f"p=$&p_all p_vdd=$&p_vdd"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def _run_job(job):
    t = time.monotonic()
    res = sim.run(job["deck"], job["folder"], job["what"])
    return job["key"], res, time.monotonic() - t


def characterise(cell, corner_name, workers=None, netlist=None, out=None, cfg=None):
    cfg = cfg or sim.load_config()
    cc = cfg.get("cell", {}).get(cell)
    if cc is None:
        raise CharError(f"{cell}: not described in char/char.toml")
    corners = sim.corners()
    if corner_name not in corners:
        raise CharError(f"{cell}: corner {corner_name} is not in the specification")
    corner = corners[corner_name]
    netlist = netlist or os.path.join(ROOT, "build", "extracted", f"{cell}.spice")
    ports = sim.subckt_ports(netlist, cell, corner_name)
    inputs = cc.get("inputs", [])
    outputs = cc.get("outputs", {})
    for p in inputs + list(outputs):
        if p not in ports:
            raise CharError(f"{cell}: pin {p} is no port of the extracted netlist {ports}")
    out = out or os.path.join(ROOT, "build", "char", corner_name, f"{cell}.json")
    base = os.path.join(os.path.dirname(os.path.abspath(out)), cell)   # run folders beside out
    jobs = [{"key": "leak", "what": f"{cell} at {corner_name}, leakage",
             "folder": os.path.join(base, "leak"),
             "deck": leak_deck(cell, corner, netlist, ports, inputs)}]
    arc_list = []
    if cc.get("kind") == "logic":
        try:
            arc_list = logic.arcs(inputs, outputs)
        except logic.LogicError as e:
            raise CharError(f"{cell}: {e}") from e
        for a in arc_list:
            a["when"] = logic.state_text([p for p in inputs if p != a["input"]], a["side"]) \
                if a["side"] else ""
            name = f"{a['input']}" + "".join(f"_{p}{v}" for p, v in a["side"].items())
            jobs.append({"key": name, "arc": a, "folder": os.path.join(base, name),
                         "what": f"{cell} at {corner_name}, arc {a['input']} "
                                 f"(side state {a['when'] or 'none'})",
                         "deck": arc_deck(cell, corner, netlist, ports, cfg, a)})
    elif cc.get("kind") != "physical":
        raise CharError(f"{cell}: kind must be 'logic' or 'physical', is {cc.get('kind')!r}")

    workers = workers or os.cpu_count() or 1
    results, seconds = {}, {}
    with cf.ProcessPoolExecutor(max_workers=min(workers, len(jobs))) as pool:
        for key, res, sec in pool.map(_run_job, jobs):
            results[key], seconds[key] = res, sec

    data = {"cell": cell, "corner": corner_name, "vdd": float(corner["vdd"]),
            "temp": corner["temp"], "process": corner["process"],
            "res": corner.get("res", "typ"), "cap": corner.get("cap", "typ"),
            "netlist": os.path.relpath(netlist, ROOT), "ngspice": sim.ngspice_version(),
            "kind": cc.get("kind"), "inputs": inputs, "outputs": outputs,
            "grid": cfg["grid"], "thresholds": cfg["thresholds"], "sim": cfg["sim"],
            "leakage": leakage(results["leak"], inputs, cell, corner_name), "arcs": [],
            "processes": len(jobs), "seconds": {k: round(v, 2) for k, v in seconds.items()}}
    for job in jobs[1:]:
        data["arcs"].append(tables(cell, corner_name, cfg, job["arc"], results[job["key"]],
                                   data["leakage"], float(corner["vdd"])))
    data["transients"] = sum(len(results[j["key"]]) for j in jobs[1:])
    points = [n for a in data["arcs"] for e in a["edges"].values() for r in e["points"] for n in r]
    data["points"] = {"total": sum(points), "most": max(points, default=0)}
    os.makedirs(os.path.dirname(out), exist_ok=True)
    with open(out, "w") as fh:
        json.dump(data, fh, indent=1, sort_keys=True)
    return data


def leakage(rows, inputs, cell, corner):
    n = 2 ** len(inputs)
    got = {tag: v for tag, v in rows}
    out = []
    for k in range(n):
        tag = f"leak_{k}"
        if tag not in got:
            raise CharError(f"{cell} at {corner}, leakage: no result for state {k}")
        v = got[tag]
        missing = [k for k in inputs + ["p", "p_vdd"] if k not in v]
        if missing:
            raise CharError(f"{cell} at {corner}, leakage: state {k} lacks {', '.join(missing)}")
        out.append({"state": {p: int(v[p]) for p in inputs}, "power_w": v["p"],
                    "vdd_w": v["p_vdd"]})
    return out


def leak_of(leak, levels):
    """The VDD part of a state's leakage (the part inside the supply's energy)."""
    for row in leak:
        if all(row["state"][p] == levels[p] for p in row["state"]):
            return row["vdd_w"]
    raise CharError(f"no leakage for state {levels}")


def tables(cell, corner, cfg, arc, rows, leak, vdd):
    """Delay, slew, internal energy and input charge tables of one arc from its deck's lines."""
    g, th = cfg["grid"], cfg["thresholds"]
    ns, nl = len(g["slew"]), len(g["load"])
    got = {tag: v for tag, v in rows}
    what = f"{cell} at {corner}, arc {arc['input']} (side state {arc['when'] or 'none'})"
    t0 = cfg["sim"]["t0_ns"] * 1e-9
    lo, hi = vdd * th["slew_low"], vdd * th["slew_high"]
    out = {"input": arc["input"], "side": arc["side"], "when": arc["when"],
           "toggles": arc["toggles"], "edges": {}}
    for edge in ("rise", "fall"):
        e = {"cap_pf": [[0.0] * nl for _ in range(ns)], "outputs": {},
             "points": [[0] * nl for _ in range(ns)]}
        before = {**arc["side"], arc["input"]: 0 if edge == "rise" else 1}
        after = {**arc["side"], arc["input"]: 1 if edge == "rise" else 0}
        p0, p1 = leak_of(leak, before), leak_of(leak, after)
        for o in arc["toggles"]:
            e["outputs"][o] = {"dir": out_dir(arc, o, edge),
                               "delay_ns": [[0.0] * nl for _ in range(ns)],
                               "slew_ns": [[0.0] * nl for _ in range(ns)],
                               "energy_pj": [[0.0] * nl for _ in range(ns)]}
        for i in range(ns):
            for j in range(nl):
                tag = f"{edge}_{i}_{j}"
                at = f"at slew {g['slew'][i]} ns, load {g['load'][j]} pF"
                if tag not in got:
                    raise CharError(f"{what}: no result for {edge} {at}")
                v = got[tag]
                missing = [k for k in ("e_vdd", "q_in", "tstop", "tend", "tlimit", "points")
                           if k not in v]
                if missing:
                    raise CharError(f"{what}: {edge} {at} lacks {', '.join(missing)}")
                if v["tend"] > v["tlimit"] or v["tstop"] < v["tend"]:
                    raise CharError(f"{what}: {edge} {at}: the run ended at {v['tstop']:.4g} s, "
                                    f"before its margin after the outputs' far slew threshold "
                                    f"({v['tend']:.4g} s; limit {v['tlimit']:.4g} s)")
                e["points"][i][j] = int(v["points"])
                ramp_s = g["slew"][i] / (th["slew_high"] - th["slew_low"]) * 1e-9
                tcross = t0 + ramp_s * th["delay"]
                leak_j = p0 * tcross + p1 * (v["tstop"] - tcross)
                supply = -v["e_vdd"] * vdd
                e["cap_pf"][i][j] = abs(v["q_in"]) / vdd * 1e12
                toggled = e["outputs"]
                charged = 0.0
                for o in toggled:
                    d, s, end = v.get(f"d_{o}"), v.get(f"s_{o}"), v.get(f"v_{o}")
                    if d is None or s is None or end is None:
                        raise CharError(f"{what}: no delay, slew or end level of {o} for {edge} "
                                        f"{at}")
                    if d <= 0 or s <= 0:
                        raise CharError(f"{what}: {o} {toggled[o]['dir']} (input {edge}): delay "
                                        f"{d} or slew {s} not positive {at}")
                    rising = toggled[o]["dir"] == "rise"
                    if (rising and end <= hi) or (not rising and end >= lo):
                        raise CharError(f"{what}: {o} {toggled[o]['dir']} (input {edge}) ends at "
                                        f"{end:.4g} V, short of its far slew threshold {at}")
                    toggled[o]["delay_ns"][i][j] = d * 1e9
                    toggled[o]["slew_ns"][i][j] = s * 1e9
                    # the supply's share that charged the load: C x VDD x the rise reached
                    if rising:
                        charged += g["load"][j] * 1e-12 * vdd * end
                internal = supply - leak_j - charged
                for o in toggled:
                    # the edge's internal energy is shared equally by the outputs it toggles
                    toggled[o]["energy_pj"][i][j] = internal / len(toggled) * 1e12
        out["edges"][edge] = e
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("cell")
    ap.add_argument("corner")
    ap.add_argument("--workers", type=int, default=None)
    ap.add_argument("--netlist")
    ap.add_argument("--out")
    a = ap.parse_args(argv)
    try:
        d = characterise(a.cell, a.corner, a.workers, a.netlist, a.out)
    except (CharError, logic.LogicError) as e:
        print(f"char: error: {e}", file=sys.stderr)
        return 1
    secs = sum(d["seconds"].values())
    per = f" ({secs / d['transients']:.2f} s a transient)" if d["transients"] else ""
    pts = d["points"]
    most = f", at most {pts['most']} a transient" if d["transients"] else ""
    print(f"char: {a.cell} at {a.corner}: {d['processes']} ngspice runs, {d['transients']} "
          f"transients, {pts['total']} time points{most}, {secs:.1f} s of runs{per}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
