# FAMJCK_X1: FAMJC_X1 with a weak keeper on its summing node (an inverter from SUM_b back to X),
# drawn by FAMJC_X1's script.
# Run: klayout -zz -r study/cells/FAMJCK_X1/FAMJCK_X1.py -rd out=build/gds/FAMJCK_X1.gds
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "FAMJC_X1"))
from FAMJC_X1 import build, out_path  # noqa: E402

if __name__ == "__main__" or "out" in globals():
    build("FAMJCK_X1", keeper=True).write(out_path(globals(), "FAMJCK_X1"))
