"""Rule access for KUBAF: the rule file (tech/template.toml), the kit's layer table, the kit's
DRC rule values and its tech LEF's routing grid, and the few lengths every layout derives from them.

Pure Python (no klayout module), so the LEF writer, the template check and the tests use it too.
Every number of the template comes from tech/template.toml; every rule value of the kit comes from
the kit's own files under PDK_ROOT. A missing or garbled file raises RuleError: nothing is guessed.
"""
import json
import math
import os
import re
import tomllib
import xml.etree.ElementTree as ET

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
TEMPLATE = os.path.join(ROOT, "tech", "template.toml")

# Keys the rule file must hold (section.key); a missing one is an error, never a default.
REQUIRED = [
    "kit", "site.name", "site.width", "site.height", "site.class", "site.symmetry",
    "metal1_tracks.pitch", "metal1_tracks.offset", "metal1_tracks.count",
    "metal2_tracks.pitch", "metal2_tracks.offset",
    "rails.layer", "rails.width", "wells.edge_y", "taps.cell", "taps.latchup",
    "bias.layer", "bias.track", "guard_ring.ptap_width", "guard_ring.ntap_width",
    "devices.library", "devices.nmos", "devices.pmos",
]
NUMBERS = [k for k in REQUIRED if k.split(".")[-1] in
           ("width", "height", "pitch", "offset", "count", "edge_y", "latchup", "track",
            "ptap_width", "ntap_width")]


class RuleError(Exception):
    """A rule file, kit file or kit rule that is missing or cannot be read."""


def _get(d, dotted):
    cur = d
    for part in dotted.split("."):
        if not isinstance(cur, dict) or part not in cur:
            raise KeyError(dotted)
        cur = cur[part]
    return cur


def load_template(path=TEMPLATE):
    """Read and check the rule file; returns the parsed dict."""
    if not os.path.isfile(path):
        raise RuleError(f"rule file not found: {path}")
    try:
        with open(path, "rb") as f:
            t = tomllib.load(f)
    except tomllib.TOMLDecodeError as e:
        raise RuleError(f"rule file {path} cannot be read: {e}") from e
    missing = []
    for key in REQUIRED:
        try:
            _get(t, key)
        except KeyError:
            missing.append(key)
    if missing:
        raise RuleError(f"rule file {path} lacks: {', '.join(missing)}")
    for key in NUMBERS:
        v = _get(t, key)
        if isinstance(v, bool) or not isinstance(v, (int, float)):
            raise RuleError(f"rule file {path}: {key} must be a number, is {v!r}")
    return t


def kit_dir(kit):
    """The kit's folder under PDK_ROOT; an unknown kit is an error."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RuleError("PDK_ROOT is not set")
    d = os.path.join(pdk_root, kit)
    if not os.path.isdir(os.path.join(d, "libs.tech", "klayout")):
        raise RuleError(f"kit '{kit}' is not installed under PDK_ROOT ({pdk_root})")
    return d


def kit_layers(kdir):
    """Layer name (as the kit's layer properties spell it, 'Metal1.pin') -> (layer, datatype)."""
    lyp = os.path.join(kdir, "libs.tech", "klayout", "tech", "sg13g2.lyp")
    if not os.path.isfile(lyp):
        raise RuleError(f"kit layer table not found: {lyp}")
    layers = {}
    try:
        root = ET.parse(lyp).getroot()
    except ET.ParseError as e:
        raise RuleError(f"kit layer table {lyp} cannot be read: {e}") from e
    for props in root.iter("properties"):
        name, source = props.findtext("name"), props.findtext("source")
        if not name or not source or "/" not in source:
            continue
        ld = source.split("@")[0]
        try:
            layer, dtype = ld.split("/")
            layers[name.strip()] = (int(layer), int(dtype))
        except ValueError as e:
            raise RuleError(f"kit layer table {lyp}: source '{source}' of {name} not understood") from e
    if "Metal1.drawing" not in layers:
        raise RuleError(f"kit layer table {lyp} has no Metal1.drawing")
    return layers


def kit_drc(kdir):
    """The kit's DRC rule values by rule name with '_' for '.' (M1_b for M1.b), in um."""
    path = os.path.join(kdir, "libs.tech", "klayout", "tech", "drc", "rule_decks",
                        "sg13g2_tech_default.json")
    if not os.path.isfile(path):
        raise RuleError(f"kit DRC rule table not found: {path}")
    try:
        with open(path) as f:
            return json.load(f)["drc_rules"]
    except (json.JSONDecodeError, KeyError, TypeError) as e:
        raise RuleError(f"kit DRC rule table {path} cannot be read: {e}") from e


def kit_pcell_rules(kdir):
    """The rule values that the kit's own PCells draw with (techParams of their tech table)."""
    path = os.path.join(kdir, "libs.tech", "klayout", "python", "sg13g2_pycell_lib",
                        "sg13g2_tech.json")
    if not os.path.isfile(path):
        raise RuleError(f"kit PCell tech table not found: {path}")
    try:
        with open(path) as f:
            return json.load(f)["techParams"]
    except (json.JSONDecodeError, KeyError, TypeError) as e:
        raise RuleError(f"kit PCell tech table {path} cannot be read: {e}") from e


def kit_tracks(kdir):
    """Routing tracks of the kit's tech LEF: layer -> (direction, pitch, offset)."""
    path = os.path.join(kdir, "libs.ref", "sg13g2_stdcell", "lef", "sg13g2_tech.lef")
    if not os.path.isfile(path):
        raise RuleError(f"kit tech LEF not found: {path}")
    with open(path) as f:
        text = f.read()
    tracks = {}
    # a layer's own block opens with "LAYER name" alone on its line; a via's layers end in ';'
    for m in re.finditer(r"^LAYER\s+(\S+)\s*$(.*?)^END\s+\1\s*$", text, re.M | re.S):
        name, body = m.group(1), m.group(2)
        fields = dict(re.findall(r"^\s*(TYPE|DIRECTION|PITCH|OFFSET)\s+(\S+)\s*;", body, re.M))
        if fields.get("TYPE") != "ROUTING":
            continue
        try:
            tracks[name] = (fields["DIRECTION"], float(fields["PITCH"]), float(fields["OFFSET"]))
        except (KeyError, ValueError) as e:
            raise RuleError(f"kit tech LEF {path}: routing layer {name} has no readable {e}") from e
    if not tracks:
        raise RuleError(f"kit tech LEF {path} has no routing layers")
    return tracks


def snap(v, grid=0.005):
    """Round a length to the kit's drawing grid."""
    return round(round(v / grid) * grid, 6)


class Rules:
    """The template with the kit's rule values and the lengths derived from both."""

    def __init__(self, template_path=TEMPLATE):
        self.t = load_template(template_path)
        self.kdir = kit_dir(self.t["kit"])
        self.layers = kit_layers(self.kdir)
        self.drc = kit_drc(self.kdir)
        self.pcell_rules = kit_pcell_rules(self.kdir)
        t, r = self.t, self.drc
        self.site = t["site"]["name"]
        self.site_w = float(t["site"]["width"])
        self.height = float(t["site"]["height"])
        self.m1_pitch = float(t["metal1_tracks"]["pitch"])
        self.m1_offset = float(t["metal1_tracks"]["offset"])
        self.m1_count = int(t["metal1_tracks"]["count"])
        self.m2_pitch = float(t["metal2_tracks"]["pitch"])
        self.m2_offset = float(t["metal2_tracks"]["offset"])
        self.rail_w = float(t["rails"]["width"])
        self.well_y = float(t["wells"]["edge_y"])
        self.latchup = float(t["taps"]["latchup"])
        self.tap_cell = t["taps"]["cell"]
        self.lib = t["devices"]["library"]
        self.ring_ptap = float(t["guard_ring"]["ptap_width"])
        self.ring_ntap = float(t["guard_ring"]["ntap_width"])
        self._bias(t["bias"], kit_tracks(self.kdir))

        try:
            self._derive(r)
        except KeyError as e:
            raise RuleError(f"the kit's rule table lacks {e}") from e

    def _derive(self, r):
        """Derived lengths (each from the kit's rule table; see the comment on each)."""
        half = self.rail_w / 2
        self.grid = float(r["grid"])
        # A tie row on a rail: one contact row, Activ around it, pSD around a ptap.
        self.tie_h = r["Cnt_a"] + 2 * r["Cnt_c"]
        ptap_psd_top = self.tie_h / 2 + r["pSD_c1"]
        # NMOS Activ: clear of a neighbouring TAP's ptap pSD (pSD.j) and its Metal1 clear of VSS.
        self.n_bottom = snap(max(ptap_psd_top + r["pSD_j"], half + r["M1_b"]))
        self.n_top_max = snap(self.well_y - max(r["NW_d"], r["pSD_j"]))
        self.p_bottom_min = snap(self.well_y + max(r["NW_c"], r["pSD_i"]))
        # pSD of the PMOS half stops half a pSD.b short of the top edge, so that the pSD of two rows
        # sharing VDD never meets, even corner to corner across the rail.
        self.psd_top = snap(self.height - r["pSD_b"] / 2)
        # PMOS Activ: its contact Metal1 clear of VDD, inside the NWell that ends at the top edge,
        # and its PCell's pSD (pSD.i past the Activ's ends, where the gates end) under the template's.
        self.p_top = snap(min(self.height - half - r["M1_b"], self.height - r["NW_c"],
                              self.psd_top - r["pSD_i"]))
        # Keep-outs from the side edges, so that any two cells abut cleanly.
        self.edge_activ = r["Act_b"] / 2
        self.edge_pactiv = r["pSD_c"]          # the PMOS PCell's pSD stays inside the cell
        self.edge_m1 = r["M1_b"] / 2
        self.edge_poly = r["Gat_b"] / 2
        # NWell passes the side edges so that a PMOS at its keep-out is enclosed (NW.c).
        self.nwell_side = snap(r["NW_c"] - r["pSD_c"])
        # Contacted gate pitch of the kit's multi-finger PCells.
        self.gate_pitch = snap(r["Cnt_a"] + 2 * r["Cnt_f"])   # plus the gate length
        # Via1 landing on Metal1: the cut with the kit's enclosure, and its endcap on one axis.
        self.v1_side = snap(r["V1_a"] + 2 * r["V1_c"])
        self.v1_end = snap(r["V1_a"] + 2 * r["V1_c1"])

    def _bias(self, bias, tracks):
        """The bias track: its index in the rule file, its layer's grid from the kit's tech LEF."""
        self.bias_layer = bias["layer"]
        index = bias["track"]
        if (isinstance(index, float) and not index.is_integer()) or index < 0:
            raise RuleError(f"bias.track must be a track index (0, 1, ...), is {index!r}")
        self.bias_index = int(index)
        if self.bias_layer not in tracks:
            raise RuleError(f"the kit's tech LEF has no routing layer {self.bias_layer} "
                            f"(bias.layer)")
        direction, self.bias_pitch, self.bias_offset = tracks[self.bias_layer]
        if direction != "HORIZONTAL":
            raise RuleError(f"bias.layer {self.bias_layer} runs {direction} in the kit's tech LEF; "
                            f"a bias track needs a horizontal layer")
        self.bias_y = snap(self.bias_offset + self.bias_pitch * self.bias_index)

    def layer(self, name):
        if name not in self.layers:
            raise RuleError(f"the kit has no layer {name}")
        return self.layers[name]

    def rule(self, name):
        if name not in self.drc:
            raise RuleError(f"the kit's rule table has no {name}")
        return float(self.drc[name])

    def pcell_rule(self, name):
        """A rule value that the DRC rule table lacks, from the kit's PCell tech table."""
        if name in self.drc:
            raise RuleError(f"{name} is in the kit's DRC rule table: take it through rule()")
        if name not in self.pcell_rules:
            raise RuleError(f"the kit's PCell tech table has no {name}")
        try:
            return float(self.pcell_rules[name])
        except (TypeError, ValueError) as e:
            raise RuleError(f"the kit's PCell tech table gives {name} as "
                            f"{self.pcell_rules[name]!r}") from e

    def m1_track(self, k):
        return snap(self.m1_offset + self.m1_pitch * k)

    def m2_track(self, k):
        return snap(self.m2_offset + self.m2_pitch * k)

    def width(self, sites):
        return snap(self.site_w * sites)

    def sites_of(self, width):
        """Whole sites in a width, or None when it is not a whole number of sites."""
        n = width / self.site_w
        return int(round(n)) if math.isclose(n, round(n), abs_tol=1e-6) else None
