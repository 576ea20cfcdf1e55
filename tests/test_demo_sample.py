"""The demonstrator's sampled bench: its generator (benches/gen_demo.py), its post script
(benches/demo.py), and its carry chain beside the cells' own arcs and across the corners."""
import os
import sys

import pytest

from conftest import ROOT, case, extracted

sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import demo  # noqa: E402
import demo_report  # noqa: E402
import gen_demo  # noqa: E402

BLOCK = open(gen_demo.BLOCK).read()
OUTPUTS = list(gen_demo.expected(0, 0))


def modules():
    return gen_demo.parse(BLOCK, "block")


def edit(text, old, new):
    assert text.count(old) == 1, old
    return text.replace(old, new)


# the generator

def test_block_flattens_to_the_bench_instances():
    inst = gen_demo.bench_instances(modules())
    cells = sorted(c for c, _, _ in inst)
    assert cells == sorted(["FA28_X1"] * 4 + ["FAMJ_X1"] * 4 + ["FATG_X1"] * 4
                           + ["TIELO", "MAJN3B_X1"])
    pins = {p: q for _, p, q in inst}
    assert pins["u_famj.u_b0"]["CI"] == pins["u_tielo"]["L_LO"] == "ci0"
    assert pins["u_famj.u_b2"]["CI"] == pins["u_famj.u_b1"]["CO"] == "u_famj.c2"
    assert pins["u_fatg.u_b3"]["A"] == "a[3]" and pins["u_fatg.u_b3"]["CO"] == "co_fatg"
    assert pins["u_vote"] == {"A": "co_fa28", "B": "co_famj", "C": "co_fatg", "Y": "vote_n"}


def test_committed_deck_is_rebuilt():
    want = gen_demo.deck(modules(), gen_demo.sequence())
    assert open(gen_demo.DECK).read() == want, "benches/demo_sample.sp differs from its generator"


def test_committed_vectors_are_the_draw():
    assert gen_demo.read_vectors() == gen_demo.draw()


def test_expected_by_hand():
    # 15 + 1 = 10000: every sum bit low, the carries high, the vote low
    want = gen_demo.expected(15, 1)
    assert all(want[f"s_{t}[{k}]"] == 0 for t in gen_demo.TOPOLOGIES for k in range(4))
    assert all(want[f"co_{t}"] == 1 for t in gen_demo.TOPOLOGIES) and want["vote_n"] == 0
    # 5 + 9 = 01110
    want = gen_demo.expected(5, 9)
    assert [want[f"s_famj[{k}]"] for k in range(4)] == [0, 1, 1, 1]
    assert want["co_famj"] == 0 and want["vote_n"] == 1


def test_pwl_by_hand():
    # b[0] low, high, high, low: its complement falls at vector 1's edge and rises at vector 3's
    lines = gen_demo.pwl("b0", [0, 1, 1, 0])
    assert lines == ["vb0 nb0 0 pwl(0 {vdd} 6n {vdd} {6n+ramp} 0 14n 0 {14n+ramp} {vdd})"]


def test_chain_is_measured_on_the_last_two_vectors():
    text = gen_demo.deck(modules(), gen_demo.CHAIN, keep=("fa28",))
    assert "meas tran d trig v(b_0) val=$&h rise=1 td=6n targ v(co_fa28) val=$&h cross=last " \
           "from=6n to=10n" in text
    assert "meas tran d trig v(b_0) val=$&h fall=1 td=10n targ v(s_fa28_3) val=$&h cross=last " \
           "from=10n to=14n" in text
    assert "famj" not in text and "MAJN3B_X1" not in text


def test_routed_form_has_the_same_wiring():
    assert gen_demo.same_wiring(open(case("demo/routed_flat.v")).read(), BLOCK) == []


@pytest.mark.parametrize("old, new, names", [
    # bit 2 of the FA28_X1 adder takes bit 0's carry
    ("    .CI(_01_),", "    .CI(_00_),", "u_fa28.u_b2"),
    # the vote reads one carry twice
    ("    .C(co_fatg),", "    .C(co_famj),", "u_vote"),
])
def test_crossed_wire_is_found(old, new, names):
    routed = edit(open(case("demo/routed_flat.v")).read(), old, new)
    diffs = gen_demo.same_wiring(routed, BLOCK)
    assert len(diffs) == 1 and diffs[0].startswith(names), diffs


def test_missing_instance_is_found():
    routed = open(case("demo/routed_flat.v")).read()
    start = routed.index(" MAJN3B_X1 u_vote")
    routed = routed[:start] + routed[routed.index(";", start) + 1:]
    assert gen_demo.same_wiring(routed, BLOCK) == ["u_vote: only in the source"]


@pytest.mark.parametrize("old, new, message", [
    ("  wire ci0, n1;", "  wire ci0, n1;\n  assign n2 = n1;", "cannot read"),
    ("  wire ci0, n1;", "  wire n1;", "net ci0 is not declared"),
    (".A(a[3]), .B(b[3]), .CI(c3), .S(s[3]), .CO(co));\nendmodule\n\nmodule rca4_FAMJ",
     ".A(a[4]), .B(b[3]), .CI(c3), .S(s[3]), .CO(co));\nendmodule\n\nmodule rca4_FAMJ",
     "a[4] is outside its range"),
    ("  TIELO u_tielo (.L_LO(ci0));", "  TIELO u_tielo (.L_LO(ci0));\n  TIELO u_tie2 (.L_LO(ci0));",
     "net ci0 has two drivers"),
    ("  rca4_FA28 u_fa28 (.a(a), .b(b)", "  rca4_FA28 u_fa28 (.a(a[0]), .b(b)", "1 bits for 4"),
])
def test_garbled_netlist_fails(old, new, message):
    with pytest.raises(gen_demo.DemoError, match=message.replace("[", r"\[").replace("]", r"\]")):
        m = gen_demo.parse(edit(BLOCK, old, new), "block")
        gen_demo.wiring(gen_demo.bench_instances(m), gen_demo.top_bits(m))


def test_no_module_fails():
    with pytest.raises(gen_demo.DemoError, match="no module"):
        gen_demo.parse("// nothing here\n", "empty")


@pytest.mark.parametrize("lines, message", [
    (["0101 1101"] * 15, "15 vectors"),
    (["0101 1101"] * 15 + ["0101 110"], "cannot read"),
    (["0101 1101"] * 15 + ["0101 1102"], "cannot read"),
])
def test_garbled_vectors_fail(tmp_path, lines, message):
    path = tmp_path / "vectors.txt"
    path.write_text("# vectors\n" + "\n".join(lines) + "\n")
    with pytest.raises(gen_demo.DemoError, match=message):
        gen_demo.read_vectors(str(path))


def test_same_wiring_of_a_missing_netlist_fails(tmp_path, capsys):
    assert gen_demo.main(["gen_demo.py", "same-wiring", str(tmp_path / "absent.v")]) == 1
    assert "routed netlist not found" in capsys.readouterr().err


# the post script

VECTORS = gen_demo.sequence()


def log(vdd=1.2, change=None, drop=None, extra=()):
    """A bench log whose levels are all right, but for `change` {(vector, output): volts}; `drop`
    leaves one line out."""
    lines = [f"vdd_v = {vdd}"]
    for k, (a, b) in enumerate(VECTORS):
        want = gen_demo.expected(a, b)
        for o in OUTPUTS:
            if (k, o) == drop:
                continue
            v = (change or {}).get((k, o), want[o] * vdd)
            lines.append(f"level_{k}_{gen_demo.node(o)} = {v:.6g}")
    for e in demo.EDGES:
        for t in gen_demo.TOPOLOGIES:
            for o in demo.CHAIN_OUTPUTS:
                lines.append(f"chain_{e}_{t}_{o} = 800")
    return "\n".join(lines + list(extra)) + "\n"


def wrong_of(text):
    return demo.wrong(*demo.read(text, VECTORS, OUTPUTS), VECTORS, OUTPUTS)


def test_right_log_has_no_wrong_output(tmp_path, capsys):
    assert all(v == [] for v in wrong_of(log()).values())
    path = tmp_path / "run.log"
    path.write_text(log())
    assert demo.main(["demo.py", str(path)]) == 0
    out = capsys.readouterr().out
    assert f"vectors = {len(VECTORS)}\nwrong_outputs = 0\n" in out


@pytest.mark.parametrize("output, level, wrong", [
    # a high output 10 % of the supply below its rail is right, 1 mV further is wrong
    ("s_famj[1]", 1.2 * 0.9 + 0.001, False),
    ("s_famj[1]", 1.2 * 0.9 - 0.001, True),
    # a low one 10 % above ground is right, 1 mV further is wrong
    ("vote_n", 0.12 - 0.001, False),
    ("vote_n", 0.12 + 0.001, True),
])
def test_level_just_past_the_rail_band(output, level, wrong):
    # vector 0 is 5 + 13 = 10010: s[1] and the carries high, vote_n low
    assert VECTORS[0] == (5, 13)
    found = wrong_of(log(change={(0, output): level}))
    group = demo.group(output)
    assert [f[3] for f in found[group]] == ([output] if wrong else [])
    assert all(found[g] == [] for g in found if g != group)


def test_wrong_outputs_counted_per_group(tmp_path, capsys):
    text = log(change={(3, "co_fatg"): 1.2 - float(gen_demo.expected(*VECTORS[3])["co_fatg"]) * 1.2,
                       (5, "s_fa28[2]"): 0.6})
    path = tmp_path / "run.log"
    path.write_text(text)
    assert demo.main(["demo.py", str(path)]) == 0
    out = capsys.readouterr().out
    assert "wrong_outputs = 2\n" in out and "wrong_fatg = 1\n" in out and "wrong_fa28 = 1\n" in out
    assert "wrong_famj = 0\n" in out and "wrong_vote = 0\n" in out
    assert "(vector 5, a = " in out


def with_line(name, value):
    """The right log with the line NAME given `value` as written."""
    text = log()
    start = text.index(f"\n{name} = ") + 1
    return text[:start] + f"{name} = {value}" + text[text.index("\n", start):]


@pytest.mark.parametrize("text, message", [
    (log(drop=(4, "s_fatg[2]")), "no level of s_fatg_2 at vector 4"),
    (with_line("level_2_co_famj", "0.0.1"), "garbled"),
    (with_line("level_2_co_famj", "nan"), "garbled"),
    (log(extra=["level_2_co_famj = 0"]), "given twice"),
    (log(extra=["level_2_co_nokit = 0"]), "no output of a vector"),
    (log(extra=[f"level_{len(VECTORS)}_co_famj = 0"]), "no output of a vector"),
    (log().replace("vdd_v = 1.2\n", ""), "no line 'vdd_v"),
])
def test_garbled_log_fails(text, message):
    with pytest.raises(demo.BenchError, match=message):
        wrong_of(text)


def test_missing_chain_line_fails():
    text = log().replace("chain_fall_famj_s3 = 800\n", "")
    with pytest.raises(demo.BenchError, match="chain_fall_famj_s3"):
        demo.chains(text)


def test_missing_log_fails(tmp_path, capsys):
    assert demo.main(["demo.py", str(tmp_path / "run.log")]) == 1
    assert "no bench log" in capsys.readouterr().err


def test_within_by_hand():
    assert demo_report.within(125.0, 100.0, 25) and not demo_report.within(125.1, 100.0, 25)
    assert demo_report.within(75.0, 100.0, 25) and not demo_report.within(74.9, 100.0, 25)
    with pytest.raises(demo_report.ReportError):
        demo_report.within(100.0, 0.0, 25)


# the carry chain in ngspice: FA28_X1's adder on the chain's vectors

@pytest.fixture(scope="module")
def chain(tmp_path_factory):
    extracted("INV_X1", "TIELO", "FA28_X1")
    corners = demo_report.sim.corners()
    return {cn: demo_report.sample(corners[cn], str(tmp_path_factory.mktemp(f"chain_{cn}")),
                                   gen_demo.CHAIN, keep=("fa28",))
            for cn in ("tt", "ss")}


@pytest.fixture(scope="module")
def cell_sum(tmp_path_factory):
    extracted("INV_X1", "FA28_X1")
    corner = demo_report.sim.corners()["tt"]
    return demo_report.cell_sum("FA28_X1", corner, str(tmp_path_factory.mktemp("cell_sum")))


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_chain_against_the_cells_arcs(chain, cell_sum, edge):
    """The 4-bit chain's delay to CO3 against B -> CO plus three CI -> CO of the cell alone in the
    matched-delay bench's form, within 25 % at tt; the chain's right outputs as well."""
    got = chain["tt"]["chain"][(edge, "fa28", "co3")]
    assert demo_report.within(got, cell_sum[edge], 25), (edge, got, cell_sum[edge])
    assert chain["tt"]["wrong"]["fa28"] == []


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_chain_is_slower_at_ss(chain, edge):
    tt, ss = (chain[cn]["chain"][(edge, "fa28", "co3")] for cn in ("tt", "ss"))
    assert ss > tt, (edge, tt, ss)
