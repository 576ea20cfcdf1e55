"""ngspice decks for KUBAF characterisation, their runs, and a strict reading of what they print.

A deck prints only lines that start with 'KUBAF ' and hold name=number pairs. Every expected line
must come back, every value must be a number, and the log must hold no ngspice error (ngspice
exits 0 after an error inside .control, so its log is read too). Anything else stops the build
with a message naming the cell, the corner and the arc.
"""
import os
import re
import shutil
import subprocess
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIMITS = os.path.join(ROOT, "signoff", "kubaf.limits.toml")
CONFIG = os.path.join(ROOT, "char", "char.toml")
KIT = "ihp-sg13g2"

# The kit's model sections for a corner's process, res and cap (cornerRES/cornerCAP: typ, wcs, bcs).
MOS = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff", "sf": "mos_sf", "fs": "mos_fs"}
DIO = {"tt": "dio_tt", "ss": "dio_ss", "ff": "dio_ff", "sf": "dio_tt", "fs": "dio_tt"}
RC = {None: "typ", "typ": "typ", "wcs": "wcs", "bcs": "bcs"}

NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LINE = re.compile(r"^KUBAF (\S+)((?: [A-Za-z_][A-Za-z0-9_]*=\S+)*)\s*$")
ERROR_WORDS = re.compile(r"\berror\b|could not|not found|failed|singular|timestep too small",
                         re.IGNORECASE)


class CharError(Exception):
    pass


def load_config(path=CONFIG):
    if not os.path.isfile(path):
        raise CharError(f"characterisation set-up not found: {path}")
    try:
        with open(path, "rb") as f:
            return tomllib.load(f)
    except tomllib.TOMLDecodeError as e:
        raise CharError(f"{path} cannot be read: {e}") from e


def corners(path=LIMITS):
    """The specification's corners by name: process, vdd, temp, res, cap."""
    if not os.path.isfile(path):
        raise CharError(f"the locked specification is missing: {path}")
    with open(path, "rb") as f:
        spec = tomllib.load(f)
    out = {}
    for c in spec.get("corner", []):
        for key in ("name", "process", "vdd", "temp"):
            if key not in c:
                raise CharError(f"corner {c.get('name', '?')} in {path} has no {key}")
        if c["process"] not in MOS:
            raise CharError(f"corner {c['name']}: process {c['process']} has no model section")
        out[c["name"]] = c
    if not out:
        raise CharError(f"no corner in {path}")
    return out


def model_lines(corner):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise CharError("PDK_ROOT is not set")
    models = os.path.join(pdk, KIT, "libs.tech", "ngspice", "models")
    if not os.path.isdir(models):
        raise CharError(f"the kit's ngspice models are missing: {models}")
    for key in ("res", "cap"):
        if corner.get(key) not in RC:
            raise CharError(f"corner {corner.get('name', '?')}: {key} '{corner.get(key)}' has no "
                            f"model section (typ, wcs or bcs)")
    res, cap = RC[corner.get("res")], RC[corner.get("cap")]
    return [f".lib {models}/cornerMOSlv.lib {MOS[corner['process']]}",
            f".lib {models}/cornerRES.lib res_{res}",
            f".lib {models}/cornerCAP.lib cap_{cap}",
            f".lib {models}/cornerDIO.lib {DIO[corner['process']]}",
            f".temp {corner['temp']}",
            ".option seed=1"]


def deck_head(corner, title, netlists=(), lines=()):
    """The first lines of a deck: its title, the corner's models, vdd, the netlists it includes
    and any further lines (a wrapper, a stub)."""
    head = [f"* KUBAF {title} at {corner['name']}"] + model_lines(corner)
    head.append(f".param vdd={float(corner['vdd']):.6g}")
    for p in netlists:
        if not os.path.isfile(p):
            raise CharError(f"{title} at {corner['name']}: netlist not found: {p}")
        head.append(f".include {p}")
    return head + list(lines)


def bench_deck(corner, title, netlists, body, lines=()):
    """A bench's text behind deck_head; the bench's own title line becomes a comment."""
    return "\n".join(deck_head(corner, title, netlists, lines)) + "\n*" + body


def subckt_ports(netlist, cell, corner=""):
    """The port order of the extracted subcircuit."""
    at = f" at {corner}" if corner else ""
    if not os.path.isfile(netlist):
        raise CharError(f"{cell}{at}: extracted netlist not found: {netlist} "
                        f"(run `signoff extract`)")
    for line in open(netlist):
        w = line.split()
        if len(w) >= 2 and w[0].lower() == ".subckt" and w[1] == cell:
            return w[2:]
    raise CharError(f"{cell}{at}: no .subckt {cell} in {netlist}")


def swap_instance(text, old, new):
    """A bench deck with its one instance line 'xdut ... OLD' naming the cell NEW; None where the
    deck has no such line, or more than one."""
    line = re.compile(rf"^(xdut .*) {re.escape(old)}$", re.M)
    if len(line.findall(text)) != 1:
        return None
    return line.sub(lambda m: f"{m.group(1)} {new}", text)


def ngspice_version():
    exe = shutil.which("ngspice")
    if not exe:
        raise CharError("ngspice not found")
    out = subprocess.run([exe, "-v"], capture_output=True, text=True).stdout
    m = re.search(r"ngspice-(\S+)", out)
    if not m:
        raise CharError(f"ngspice -v printed no version: {out[:200]!r}")
    return m.group(1)


def ngspice(deck_text, folder):
    """Run one deck in its own folder (one thread); return its log and exit status."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise CharError("PDK_ROOT is not set")
    exe = shutil.which("ngspice")
    if not exe:
        raise CharError("ngspice not found")
    os.makedirs(folder, exist_ok=True)
    shutil.copy(os.path.join(pdk, KIT, "libs.tech", "ngspice", ".spiceinit"),
                os.path.join(folder, ".spiceinit"))
    with open(os.path.join(folder, "deck.sp"), "w") as f:
        f.write(deck_text)
    env = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    p = subprocess.run([exe, "-b", "deck.sp"], cwd=folder, env=env, capture_output=True, text=True)
    log = p.stdout + p.stderr
    with open(os.path.join(folder, "ngspice.log"), "w") as f:
        f.write(log)
    return log, p.returncode


def run(deck_text, folder, what):
    """Run one deck; return its KUBAF lines as [(tag, {name: float})]. `what` names the cell,
    corner and arc in every error."""
    log, returncode = ngspice(deck_text, folder)
    return parse(log, what, returncode)


def parse(log, what, returncode=0):
    if returncode != 0:
        raise CharError(f"{what}: ngspice exited {returncode}: {tail(log)}")
    results = []
    for line in log.splitlines():
        if line.startswith("KUBAF "):
            m = LINE.match(line)
            if not m:
                raise CharError(f"{what}: unparsed line from ngspice: {line!r}")
            values = {}
            for pair in m.group(2).split():
                k, v = pair.split("=", 1)
                if not re.fullmatch(NUM, v):
                    raise CharError(f"{what}: {k} is not a number ({v!r}): a measure failed? "
                                    f"line: {line!r}")
                if k in values:
                    raise CharError(f"{what}: {k} given twice in line {line!r}")
                values[k] = float(v)
            if any(tag == m.group(1) for tag, _ in results):
                raise CharError(f"{what}: result {m.group(1)} printed twice")
            results.append((m.group(1), values))
        elif ERROR_WORDS.search(line):
            raise CharError(f"{what}: ngspice reports: {line.strip()}")
    if not results:
        raise CharError(f"{what}: ngspice printed no result: {tail(log)}")
    return results


def tail(log, n=6):
    lines = [l for l in log.splitlines() if l.strip()]
    return " | ".join(lines[-n:])
