# FAMJCM_X1: FAMJC_X1 with a PMOS capacitor beside each NMOS one (gate on the input, source and
# drain on X, body on VDD) and a detector of 0.30 um NMOS and 1.36 um PMOS, whose trip point lies
# between the summing node's levels at tt; drawn by FAMJC_X1's script.
# Run: klayout -zz -r study/cells/FAMJCM_X1/FAMJCM_X1.py -rd out=build/gds/FAMJCM_X1.gds
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "FAMJC_X1"))
from FAMJC_X1 import CAP, build, out_path  # noqa: E402

if __name__ == "__main__" or "out" in globals():
    build("FAMJCM_X1", cap=(CAP[0], CAP[0], CAP[2]), detector=(0.30, 1.36)).write(
        out_path(globals(), "FAMJCM_X1"))
