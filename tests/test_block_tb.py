"""The block's Icarus test (block/tb/tb_kubaf_demo.v) passes the intended netlist and fails a
wrong one. The intended netlist here is block/kubaf_demo.v itself (the flow's 6_final.v holds the
same instances); the wrong ones are made from it at run time."""
import glob
import os
import shutil
import subprocess

import pytest

from conftest import ROOT

TB = os.path.join(ROOT, "block", "tb", "tb_kubaf_demo.v")
MODELS = sorted(glob.glob(os.path.join(ROOT, "cells", "*", "*.v")))
NETLIST = os.path.join(ROOT, "block", "kubaf_demo.v")


def run_tb(tmp_path, netlist):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} not found"
    vvp = str(tmp_path / "tb.vvp")
    c = subprocess.run(["iverilog", "-g2012", "-o", vvp, TB, netlist] + MODELS,
                       capture_output=True, text=True)
    if c.returncode != 0:
        return c.returncode, c.stdout + c.stderr
    r = subprocess.run(["vvp", "-n", vvp], capture_output=True, text=True)
    return r.returncode, r.stdout + r.stderr


def variant(tmp_path, *pairs):
    """The intended netlist with each (old, new) replaced at once (so that two may swap)."""
    text = open(NETLIST).read()
    marks = []
    for k, (old, new) in enumerate(pairs):
        assert text.count(old) == 1, old
        marks.append((f"@@{k}@@", new))
        text = text.replace(old, f"@@{k}@@")
    for mark, new in marks:
        text = text.replace(mark, new)
    path = tmp_path / "kubaf_demo.v"
    path.write_text(text)
    return str(path)


def test_intended_netlist_passes(tmp_path):
    rc, out = run_tb(tmp_path, NETLIST)
    assert rc == 0, out
    assert "block-sim: 8 of 8 vectors agree" in out, out


@pytest.mark.parametrize("pairs", [
    # the outputs of n1's two loads swapped
    [(".Y(y_inv4)", ".Y(x_buf2)"), (".X(x_buf2)", ".X(y_inv4)")],
    # one output left undriven
    [(".Y(y_inv4)", ".Y(y_inv4_open)")],
    # the tie-high built as a tie-low
    [("TIEHI u_tiehi (.L_HI(hi))", "TIELO u_tiehi (.L_LO(hi))")],
    # the second inverter fed from a instead of b
    [("INV_X1 u_inv1b (.A(b)", "INV_X1 u_inv1b (.A(a)")],
    # the full adder's sum and carry swapped
    [(".S(s_fa28), .CO(co_fa28)", ".S(co_fa28), .CO(s_fa28)")],
    # the full adder's carry-in tied to a
    [("u_fa28 (.A(a), .B(b), .CI(ci)", "u_fa28 (.A(a), .B(b), .CI(a)")],
    # the majority adder's sum and carry swapped
    [(".S(s_famj), .CO(co_famj)", ".S(co_famj), .CO(s_famj)")],
    # the majority-not's third input fed from a
    [(".C(ci), .Y(y_majn)", ".C(a), .Y(y_majn)")],
])
def test_wrong_netlist_fails(tmp_path, pairs):
    rc, out = run_tb(tmp_path, variant(tmp_path, *pairs))
    assert rc != 0, out
    assert "agree" not in out or "disagree" in out, out


def test_missing_netlist_fails(tmp_path):
    rc, out = run_tb(tmp_path, str(tmp_path / "absent.v"))
    assert rc != 0, out
