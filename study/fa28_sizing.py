#!/usr/bin/env python3
"""FA28_X1's sizing study under the name its record gives: `fa28_sizing.py ARGS` runs
`sizing.py FA28_X1 ARGS`."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import sizing  # noqa: E402

if __name__ == "__main__":
    sys.exit(sizing.main(["FA28_X1"] + sys.argv[1:], "study/fa28_sizing.py", sys.argv[1:]))
