#!/usr/bin/env python3
"""Write one corner's Liberty from the characteriser's results.

    liberty.py CORNER OUT.lib CELL [CELL ...]
"""
import json
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from char import logic, sim  # noqa: E402
from char.sim import CharError  # noqa: E402

ROOT = sim.ROOT


def num(v):
    return f"{v:.6g}"


def libname(corner):
    v = f"{float(corner['vdd']):.2f}".replace(".", "p")
    t = int(corner["temp"])
    return f"kubaf_{corner['name']}_{v}V_{'m' if t < 0 else ''}{abs(t)}C"


def area(cell):
    lef = os.path.join(ROOT, "build", "lef", f"{cell}.lef")
    if not os.path.isfile(lef):
        raise CharError(f"{cell}: LEF not found for its area: {lef}")
    m = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", open(lef).read(), re.M)
    if not m:
        raise CharError(f"{cell}: no SIZE in {lef}")
    return round(float(m.group(1)) * float(m.group(2)), 6)


def load(corner, cell):
    path = os.path.join(ROOT, "build", "char", corner, f"{cell}.json")
    if not os.path.isfile(path):
        raise CharError(f"{cell} at {corner}: no characterisation results: {path}")
    with open(path) as f:
        return json.load(f)


def table(name, template, rows, ind, ix1, ix2):
    out = [f"{ind}{name} ({template}) {{",
           f'{ind}  index_1 ("{", ".join(num(v) for v in ix1)}");',
           f'{ind}  index_2 ("{", ".join(num(v) for v in ix2)}");',
           f"{ind}  values ( \\"]
    for k, r in enumerate(rows):
        end = ", \\" if k < len(rows) - 1 else " \\"
        out.append(f'{ind}    "{", ".join(num(v) for v in r)}"{end}')
    out += [f"{ind}  );", f"{ind}}}"]
    return out


def edge_of(arc, output, direction):
    """The input edge of an arc whose output moves in direction."""
    for edge, e in arc["edges"].items():
        if output in e["outputs"] and e["outputs"][output]["dir"] == direction:
            return e["outputs"][output]
    return None


def cell_text(d, area_um2):
    g = d["grid"]
    sl, ld = g["slew"], g["load"]
    ind = "    "
    out = [f"  cell ({d['cell']}) {{", f"{ind}area : {num(area_um2)};"]
    leak_pw = [r["power_w"] * 1e12 for r in d["leakage"]]
    out.append(f"{ind}cell_leakage_power : {num(sum(leak_pw) / len(leak_pw))};")
    if d["inputs"]:
        for r, p in zip(d["leakage"], leak_pw):
            when = logic.state_text(d["inputs"], r["state"])
            out += [f"{ind}leakage_power () {{", f"{ind}  value : {num(p)};",
                    f'{ind}  when : "{when}";', f"{ind}}}"]
    if d["kind"] == "physical":
        out += [f"{ind}dont_touch : true;", f"{ind}dont_use : true;"]
    for pg, kind in (("VDD", "primary_power"), ("VSS", "primary_ground")):
        out += [f"{ind}pg_pin ({pg}) {{", f"{ind}  pg_type : {kind};",
                f'{ind}  voltage_name : "{pg}";', f"{ind}}}"]
    arcs = d["arcs"]
    n0, n1 = g["nominal"]
    for pin in d["inputs"]:
        mine = [a for a in arcs if a["input"] == pin]
        out += [f"{ind}pin ({pin}) {{", f"{ind}  direction : input;",
                f'{ind}  related_power_pin : "VDD";', f'{ind}  related_ground_pin : "VSS";',
                f"{ind}  max_transition : {num(max(sl))};"]
        if mine:
            caps = {}
            for edge in ("rise", "fall"):
                nominal = max(a["edges"][edge]["cap_pf"][n0][n1] for a in mine)
                every = [v for a in mine for r in a["edges"][edge]["cap_pf"] for v in r]
                caps[edge] = (nominal, min(every), max(every))
            out += [f"{ind}  capacitance : {num((caps['rise'][0] + caps['fall'][0]) / 2)};"]
            for edge in ("rise", "fall"):
                c, lo, hi = caps[edge]
                out += [f"{ind}  {edge}_capacitance : {num(c)};",
                        f"{ind}  {edge}_capacitance_range ({num(lo)}, {num(hi)});"]
        else:
            raise CharError(f"{d['cell']}: input {pin} toggles no output, so it has no capacitance "
                            f"measured")
        out.append(f"{ind}}}")
    for o, func in d["outputs"].items():
        out += [f"{ind}pin ({o}) {{", f"{ind}  direction : output;",
                f'{ind}  function : "{func}";',
                f'{ind}  related_power_pin : "VDD";', f'{ind}  related_ground_pin : "VSS";',
                f"{ind}  max_capacitance : {num(max(ld))};"]
        for pin in d["inputs"]:
            mine = [a for a in arcs if a["input"] == pin and o in a["toggles"]]
            if not mine:
                continue
            groups = [(a["when"], [a]) for a in mine]
            if any(a["side"] for a in mine):
                groups.append(("", mine))
            for when, members in groups:
                sense = logic.sense(members, pin, o)
                out += [f"{ind}  timing () {{", f'{ind}    related_pin : "{pin}";',
                        f"{ind}    timing_sense : {sense};", f"{ind}    timing_type : combinational;"]
                if when:
                    out += [f'{ind}    when : "{when}";', f'{ind}    sdf_cond : "{when}";']
                for kind, key, direction in (("cell_rise", "delay_ns", "rise"),
                                             ("rise_transition", "slew_ns", "rise"),
                                             ("cell_fall", "delay_ns", "fall"),
                                             ("fall_transition", "slew_ns", "fall")):
                    tabs = [t[key] for t in (edge_of(a, o, direction) for a in members) if t]
                    if not tabs:
                        raise CharError(f"{d['cell']}: no {direction} of {o} from {pin}")
                    out += table(kind, "delay_5x5", logic.slowest(tabs), ind + "    ", sl, ld)
                out.append(f"{ind}  }}")
            for when, members in groups:
                out += [f"{ind}  internal_power () {{", f'{ind}    related_pin : "{pin}";']
                if when:
                    out.append(f'{ind}    when : "{when}";')
                for kind, direction in (("rise_power", "rise"), ("fall_power", "fall")):
                    tabs = [t["energy_pj"] for t in (edge_of(a, o, direction) for a in members) if t]
                    mean = [[sum(t[i][j] for t in tabs) / len(tabs) for j in range(len(ld))]
                            for i in range(len(sl))]
                    out += table(kind, "energy_5x5", mean, ind + "    ", sl, ld)
                out.append(f"{ind}  }}")
        out.append(f"{ind}}}")
    out.append("  }")
    return out


def library(corner_name, cells):
    corners = sim.corners()
    if corner_name not in corners:
        raise CharError(f"corner {corner_name} is not in the specification")
    corner = corners[corner_name]
    data = [load(corner_name, c) for c in cells]
    first = data[0]
    for d in data:
        if d["grid"] != first["grid"] or d["thresholds"] != first["thresholds"]:
            raise CharError(f"{d['cell']} at {corner_name} was characterised on another grid")
        same = (abs(d["vdd"] - float(corner["vdd"])) < 1e-9 and d["temp"] == corner["temp"]
                and d["process"] == corner["process"]
                and d["res"] == corner.get("res", "typ") and d["cap"] == corner.get("cap", "typ"))
        if not same:
            raise CharError(f"{d['cell']} at {corner_name}: results are for {d['process']}, "
                            f"{d['vdd']} V, {d['temp']} C, res {d['res']}, cap {d['cap']}: not "
                            f"the specification's corner")
    nets = {d["netlist"] for d in data}
    pattern = all(d["netlist"] == f"build/extracted/{d['cell']}.spice" for d in data)
    netlists = "build/extracted/CELL.spice" if pattern else ", ".join(sorted(nets))
    g, th = first["grid"], first["thresholds"]
    name = libname(corner)
    vdd, temp = float(corner["vdd"]), corner["temp"]
    pct = lambda v: num(v * 100)  # noqa: E731
    models = "; ".join(l for l in sim.model_lines(corner) if l.startswith(".lib"))
    models = models.replace(os.environ.get("PDK_ROOT", "\0"), "$PDK_ROOT")
    out = ["/*",
           f" {name}: KUBAF cells at {corner_name} ({vdd} V, {temp} C, process {corner['process']}, "
           f"res {corner.get('res', 'typ')}, cap {corner.get('cap', 'typ')}).",
           " Generated by char/liberty.py from char/run.py's results; do not edit.",
           f" Netlists: {netlists}, written by `signoff extract` (Magic, with wiring capacitance).",
           f" Simulator: ngspice-{first['ngspice']}, one thread a run; models: {models}.",
           f" Grid: input slew {', '.join(num(v) for v in g['slew'])} ns (20-80 %) x load "
           f"{', '.join(num(v) for v in g['load'])} pF.",
           f" Input waveform: a straight ramp from rail to rail; delay at {pct(th['delay'])} % of "
           f"VDD, slew from {pct(th['slew_low'])} to {pct(th['slew_high'])} %.",
           " One transient per grid point and input edge per (input, side state), ending a set"
           " margin after every output",
           " has passed its far slew threshold; internal energy from VDD less leakage and, where an"
           " output rises, the",
           " energy its load drew (C x VDD x the level it reached). It can be negative on an edge where"
           " the input's coupling",
           " returns charge to VDD; rise plus fall is the pin's energy. Pin capacitance is the"
           " input's charge over the swing.",
           "*/",
           f"library ({name}) {{",
           "  delay_model : table_lookup;",
           '  time_unit : "1ns";', '  voltage_unit : "1V";', '  current_unit : "1uA";',
           "  capacitive_load_unit (1,pf);", '  leakage_power_unit : "1pW";',
           '  pulling_resistance_unit : "1kohm";',
           "  nom_process : 1;", f"  nom_temperature : {num(temp)};", f"  nom_voltage : {num(vdd)};",
           f"  voltage_map (VDD, {num(vdd)});", "  voltage_map (VSS, 0);"]
    for e in ("rise", "fall"):
        out += [f"  input_threshold_pct_{e} : {pct(th['delay'])};",
                f"  output_threshold_pct_{e} : {pct(th['delay'])};",
                f"  slew_lower_threshold_pct_{e} : {pct(th['slew_low'])};",
                f"  slew_upper_threshold_pct_{e} : {pct(th['slew_high'])};"]
    out += ["  slew_derate_from_library : 1;",
            f"  operating_conditions ({name}) {{", "    process : 1;",
            f"    temperature : {num(temp)};", f"    voltage : {num(vdd)};", "  }",
            f"  default_operating_conditions : {name};"]
    # A power table's slew axis is input_transition_time in the Liberty's syntax (a delay table's
    # is input_net_transition); OpenSTA reads either without a word but cannot find power with the
    # wrong one.
    for kind, tname, slew in (("lu_table_template", "delay_5x5", "input_net_transition"),
                              ("power_lut_template", "energy_5x5", "input_transition_time")):
        out += [f"  {kind} ({tname}) {{", f"    variable_1 : {slew};",
                "    variable_2 : total_output_net_capacitance;",
                f'    index_1 ("{", ".join(num(v) for v in g["slew"])}");',
                f'    index_2 ("{", ".join(num(v) for v in g["load"])}");', "  }"]
    for d in data:
        out += cell_text(d, area(d["cell"]))
    out.append("}")
    return "\n".join(out) + "\n"


def main(argv):
    if len(argv) < 4:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        text = library(argv[1], argv[3:])
    except CharError as e:
        print(f"liberty: error: {e}", file=sys.stderr)
        return 1
    os.makedirs(os.path.dirname(os.path.abspath(argv[2])), exist_ok=True)
    with open(argv[2], "w") as f:
        f.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
