"""The rule file (tech/template.toml) and its reader (pcells/kubaf/rules.py).

Rule-file variants are made at run time from the committed rule file by changing one line, so that
no test input repeats the template's numbers.
"""
import pytest

from conftest import case
from kubaf.rules import TEMPLATE, RuleError, Rules


def variant(tmp_path, old, new):
    """A copy of the rule file with the one line that starts with `old` replaced by `new`."""
    lines = open(TEMPLATE).read().splitlines(keepends=True)
    hits = [i for i, line in enumerate(lines) if line.startswith(old)]
    assert len(hits) == 1, f"'{old}' starts {len(hits)} lines of the rule file"
    lines[hits[0]] = new
    path = tmp_path / "template.toml"
    path.write_text("".join(lines))
    return str(path)


# -- the plan's numbers ------------------------------------------------------------------------

def test_site(R):
    assert (R.site, R.site_w, R.height) == ("kubaf12t", 0.48, 5.04)
    assert (R.t["site"]["class"], R.t["site"]["symmetry"]) == ("CORE", "Y")


def test_metal1_tracks(R):
    assert R.m1_count == 13
    assert [R.m1_track(k) for k in range(13)] == pytest.approx(
        [0.42 * k for k in range(13)], abs=1e-9)
    assert R.m1_track(12) == R.height          # k = 12 is the VDD rail, k = 0 VSS


def test_metal2_tracks(R):
    assert [R.m2_track(k) for k in range(6)] == pytest.approx(
        [0.24 + 0.48 * k for k in range(6)], abs=1e-9)


def test_rails_wells_latchup(R):
    assert (R.rail_w, R.well_y, R.latchup) == (0.44, 2.52, 20.0)
    assert R.t["rails"]["layer"] == "Metal1"
    assert R.tap_cell == "TAP"


def test_bias_track_and_guard_ring(R):
    assert (R.bias_layer, R.bias_index) == ("Metal3", 1)
    assert (R.bias_pitch, R.bias_offset, R.bias_y) == (0.42, 0.0, 0.42)   # kit tech LEF grid
    assert (R.ring_ptap, R.ring_ntap) == (0.30, 0.30)


def test_kit_layers_and_rules(R):
    assert R.layer("Metal1.drawing") == (8, 0)
    assert R.layer("Metal1.pin") == (8, 2)
    assert R.layer("Metal1.text") == (8, 25)
    assert R.rule("grid") == 0.005
    with pytest.raises(RuleError, match="the kit has no layer Metal99.drawing"):
        R.layer("Metal99.drawing")
    with pytest.raises(RuleError, match="rule table has no M99_a"):
        R.rule("M99_a")


# -- broken rule files -------------------------------------------------------------------------

@pytest.mark.parametrize("line, key", [
    ("kit = ", "kit"),
    ("width = 0.48", "site.width"),
    ("offset = 0.24", "metal2_tracks.offset"),
    ("latchup = ", "taps.latchup"),
    ("ptap_width = ", "guard_ring.ptap_width"),
    ("ntap_width = ", "guard_ring.ntap_width"),
])
def test_missing_key_is_named(tmp_path, line, key):
    path = variant(tmp_path, line, "\n")
    with pytest.raises(RuleError, match=f"lacks: {key}$"):
        Rules(path)


@pytest.mark.parametrize("line, message", [
    ("track = 1.5\n", "bias.track must be a track index"),
    ("track = -1\n", "bias.track must be a track index"),
    ('layer = "Metal2"\n', "runs VERTICAL in the kit's tech LEF"),
    ('layer = "Metal9"\n', "has no routing layer Metal9"),
])
def test_bad_bias_track_fails(tmp_path, line, message):
    old = "track = " if line.startswith("track") else 'layer = "Metal3"'
    path = variant(tmp_path, old, line)
    with pytest.raises(RuleError, match=message):
        Rules(path)


def test_garbled_toml_fails():
    with pytest.raises(RuleError, match="cannot be read"):
        Rules(case("garbled.toml"))


def test_missing_rule_file_fails(tmp_path):
    with pytest.raises(RuleError, match="rule file not found"):
        Rules(str(tmp_path / "none.toml"))


def test_kit_not_installed_fails(tmp_path):
    path = variant(tmp_path, "kit = ", 'kit = "nokit"\n')
    with pytest.raises(RuleError, match="kit 'nokit' is not installed"):
        Rules(path)


def test_pdk_root_unset_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(RuleError, match="PDK_ROOT is not set"):
        Rules()


def test_non_numeric_value_fails_with_rule_error(tmp_path):
    path = variant(tmp_path, "width = 0.48", 'width = "wide"\n')
    with pytest.raises(RuleError, match="site.width"):
        Rules(path)


# -- sites_of ----------------------------------------------------------------------------------

@pytest.mark.parametrize("width, sites", [
    (0.48, 1), (1.44, 3), (1.445, None), (1.435, None), (0.005, None),
])
def test_sites_of(R, width, sites):
    assert R.sites_of(width) == sites
