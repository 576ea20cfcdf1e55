"""The block's Icarus test (block/tb/tb_kubaf_demo.v) passes the intended netlist and fails a
wrong one. The intended netlist here is block/kubaf_demo.v itself (the flow's 6_final.v holds the
same instances, flattened); the wrong netlists and the wrong testbenches are made from them at run
time."""
import os

import pytest

from conftest import ROOT, run_tb, variant

TB = os.path.join(ROOT, "block", "tb", "tb_kubaf_demo.v")
NETLIST = os.path.join(ROOT, "block", "kubaf_demo.v")


def test_intended_netlist_passes(tmp_path):
    rc, out = run_tb(tmp_path, TB, NETLIST)
    assert rc == 0, out
    assert "block-sim: 256 of 256 vectors agree" in out, out
    assert "FAIL" not in out, out


@pytest.mark.parametrize("pairs", [
    # the sum and carry of bit 3 swapped in the FA28_X1 adder
    [("FA28_X1 u_b3 (.A(a[3]), .B(b[3]), .CI(c3), .S(s[3]), .CO(co))",
      "FA28_X1 u_b3 (.A(a[3]), .B(b[3]), .CI(c3), .S(co), .CO(s[3]))")],
    # a carry skipped: FAMJ_X1's bit 2 takes the carry of bit 0
    [("FAMJ_X1 u_b2 (.A(a[2]), .B(b[2]), .CI(c2)", "FAMJ_X1 u_b2 (.A(a[2]), .B(b[2]), .CI(c1)")],
    # FATG_X1's operand bits 1 and 2 crossed
    [("FATG_X1 u_b1 (.A(a[1])", "FATG_X1 u_b1 (.A(a[2])"),
     ("FATG_X1 u_b2 (.A(a[2])", "FATG_X1 u_b2 (.A(a[1])")],
    # the carry in tied high
    [("TIELO u_tielo (.L_LO(ci0))", "TIEHI u_tielo (.L_HI(ci0))")],
    # the vote over two carries only: a listed miss, since the three adders agree on every
    # vector, so the vote's output is right whichever carries it reads
    pytest.param([(".C(co_fatg), .Y(vote_n)", ".C(co_famj), .Y(vote_n)")],
                 marks=pytest.mark.xfail(strict=True, reason="listed miss: with three adders that "
                                         "agree, the Icarus test cannot tell which carries the "
                                         "vote reads")),
    # one sum bit left undriven
    [("FATG_X1 u_b0 (.A(a[0]), .B(b[0]), .CI(ci), .S(s[0])",
      "FATG_X1 u_b0 (.A(a[0]), .B(b[0]), .CI(ci), .S(s_open)")],
    # the outputs of n1's two loads swapped
    [(".Y(y_inv4)", ".Y(x_buf2)"), (".X(x_buf2)", ".X(y_inv4)")],
    # the tie-high built as a tie-low
    [("TIEHI u_tiehi (.L_HI(hi))", "TIELO u_tiehi (.L_LO(hi))")],
])
def test_wrong_netlist_fails(tmp_path, pairs):
    rc, out = run_tb(tmp_path, TB, variant(tmp_path, NETLIST, "kubaf_demo.v", *pairs))
    assert rc != 0, out
    assert "256 of 256 vectors agree" not in out, out


def test_wrong_expected_sum_fails(tmp_path):
    """A testbench that expects a + b + 1 must fail on the intended netlist, and name a vector."""
    tb = variant(tmp_path, TB, "tb.v", ("sum = a + b;", "sum = a + b + 1;"))
    rc, out = run_tb(tmp_path, tb, NETLIST)
    assert rc != 0, out
    assert "FAIL a=0 b=0 d=0 (a + b = 1)" in out, out
    assert "256 of 256 vectors disagree" in out, out


def test_fewer_vectors_fail(tmp_path):
    """A testbench whose loop stops one vector short must fail on its count."""
    tb = variant(tmp_path, TB, "tb.v", ("i < 256;", "i < 255;"))
    rc, out = run_tb(tmp_path, tb, NETLIST)
    assert rc != 0, out
    assert "block-sim: 255 vectors ran, not 256" in out, out


def test_missing_netlist_fails(tmp_path):
    rc, out = run_tb(tmp_path, TB, str(tmp_path / "absent.v"))
    assert rc != 0, out
