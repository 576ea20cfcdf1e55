"""tools/adder_map_check.py holds an adder8 netlist to 8 of the chosen full adder and none of the
other two; block/adder8/tb_adder8.v runs every (a, b, ci) in Icarus. The netlists are
tests/cases/adder8/ (fa28_8.v: eight FA28_X1 in ripple, as ORFS writes them; fa28_7_fallback.v:
bit 7 from MAJN3B_X1 and INV_X1 in place of a full adder); the other variants, a netlist cut
off inside bit 5 among them, are made from them at run time."""
import os
import subprocess
import sys

import pytest

from conftest import CASES, ROOT, run_tb, variant

CHECK = os.path.join(ROOT, "tools", "adder_map_check.py")
TB = os.path.join(ROOT, "block", "adder8", "tb_adder8.v")
EIGHT = os.path.join(CASES, "adder8", "fa28_8.v")
FALLBACK = os.path.join(CASES, "adder8", "fa28_7_fallback.v")


def check(cell, *netlists, bits=8):
    p = subprocess.run([sys.executable, CHECK, "--cell", cell, "--bits", str(bits), *netlists],
                       capture_output=True, text=True)
    return p.returncode, p.stdout + p.stderr


# the map check

def test_eight_of_the_cell_pass():
    rc, out = check("FA28_X1", EIGHT)
    assert rc == 0, out
    assert "FA28_X1 8, TAP 2" in out, out
    assert "pass" in out and "8 of 8 bits are FA28_X1" in out, out


def test_seven_with_a_bit_fallen_back_fail():
    rc, out = check("FA28_X1", FALLBACK)
    assert rc == 1, out
    assert "FA28_X1 7, INV_X1 4, MAJN3B_X1 3, TAP 2" in out, out
    assert "FAIL" in out and "7 of FA28_X1, not 8" in out, out


def test_nine_of_the_cell_fail(tmp_path):
    extra = " FA28_X1 \\spare.fa  (.A(a[0]),\n    .B(b[0]),\n    .CI(ci));\n TAP TAP_0 ();"
    netlist = variant(tmp_path, EIGHT, "fa28_9.v", (" TAP TAP_0 ();", extra))
    rc, out = check("FA28_X1", netlist)
    assert rc == 1, out
    assert "9 of FA28_X1, not 8" in out, out


def test_eight_of_another_full_adder_fail():
    rc, out = check("FAMJ_X1", EIGHT)
    assert rc == 1, out
    assert "0 of FAMJ_X1, not 8" in out, out
    assert "8 of FA28_X1, which is not FAMJ_X1" in out, out


def test_one_other_full_adder_among_eight_fail(tmp_path):
    netlist = variant(tmp_path, EIGHT, "mixed.v", (" FA28_X1 \\slice[3].fa ", " FATG_X1 \\slice[3].fa "))
    rc, out = check("FA28_X1", netlist)
    assert rc == 1, out
    assert "7 of FA28_X1, not 8" in out and "1 of FATG_X1, which is not FA28_X1" in out, out


def test_each_netlist_is_judged():
    rc, out = check("FA28_X1", EIGHT, FALLBACK)
    assert rc == 1, out
    assert out.count("adder_map_check: pass") == 1, out


def test_unknown_cell_fail():
    rc, out = check("nokit", EIGHT)
    assert rc == 1, out
    assert "nokit is not a full adder of the kit" in out, out


def test_garbled_netlist_fail(tmp_path):
    # fa28_8.v cut off inside bit 5, at its 47th line
    path = tmp_path / "garbled.v"
    path.write_text("".join(open(EIGHT).readlines()[:47]))
    rc, out = check("FA28_X1", str(path))
    assert rc == 1, out
    assert "no endmodule" in out and "pass" not in out, out


def test_missing_netlist_fail(tmp_path):
    rc, out = check("FA28_X1", str(tmp_path / "6_final.v"))
    assert rc == 1, out
    assert "cannot be read" in out, out


def test_empty_netlist_fail(tmp_path):
    path = tmp_path / "empty.v"
    path.write_text("")
    rc, out = check("FA28_X1", str(path))
    assert rc == 1, out
    assert "no module" in out, out


@pytest.mark.parametrize("pairs, says", [
    ([(" TAP TAP_1 ();", " TAP TAP_1 ();\n stray words;")], "not a declaration, an assign or an instance"),
    ([(" TAP TAP_1 ();", " assign s_x = a[0] ^ b[0];")], "logic in an assign"),
    ([(" FA28_X1 \\slice[2].fa  (", " FA28_X1 #(.W(1)) \\slice[2].fa  (")], "has parameters"),
    ([("endmodule\n", "endmodule\nmodule spare ();\nendmodule\n")], "must be flattened to one module"),
])
def test_unread_statement_fail(tmp_path, pairs, says):
    rc, out = check("FA28_X1", variant(tmp_path, EIGHT, "odd.v", *pairs))
    assert rc == 1, out
    assert says in out and "pass" not in out, out


# the Icarus test of the function

@pytest.mark.parametrize("netlist", [EIGHT, FALLBACK])
def test_adder_passes_every_vector(tmp_path, netlist):
    rc, out = run_tb(tmp_path, TB, netlist)
    assert rc == 0, out
    assert "adder8-sim: 131072 of 131072 vectors agree" in out, out
    assert "FAIL" not in out, out


def test_wrong_expected_sum_fails(tmp_path):
    tb = variant(tmp_path, TB, "tb.v", ("sum = a + b + ci;", "sum = a + b + ci + 1;"))
    rc, out = run_tb(tmp_path, tb, EIGHT)
    assert rc != 0, out
    assert "FAIL a=0 b=0 ci=0 (a + b + ci = 1): co=0 s=0" in out, out
    assert "131072 of 131072 vectors disagree" in out, out


def test_fewer_vectors_fail(tmp_path):
    tb = variant(tmp_path, TB, "tb.v", ("i < 131072;", "i < 131071;"))
    rc, out = run_tb(tmp_path, tb, EIGHT)
    assert rc != 0, out
    assert "adder8-sim: 131071 vectors ran, not 131072" in out, out


def test_carry_skipped_fails(tmp_path):
    netlist = variant(tmp_path, EIGHT, "skip.v", ("    .CI(\\c5 ),", "    .CI(\\c4 ),"))
    rc, out = run_tb(tmp_path, TB, netlist)
    assert rc != 0, out
    assert "FAIL a=" in out and "vectors disagree" in out, out


def test_missing_netlist_fails_in_icarus(tmp_path):
    rc, out = run_tb(tmp_path, TB, str(tmp_path / "absent.v"))
    assert rc != 0, out
