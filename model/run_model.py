#!/usr/bin/env python3
"""Behavioural loop run"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import bench  # noqa: E402

# The block benches, the fit and the loop runs live in model/bench.py, which takes the same --corner
if __name__ == "__main__":
    sys.exit(bench.main())
