#!/usr/bin/env python3
"""Drawn-block check of a deck run"""

import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rxmeas.drawn import require_extracted  # noqa: E402
from rxmeas.ngspice import BenchError  # noqa: E402

# Check the cells that signoff placed in the run folder
if __name__ == "__main__":
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise BenchError("missing environment: SIGNOFF_DIR")
        require_extracted({"netlist": str(pathlib.Path(folder) / "cells.spice")})
    except (BenchError, OSError) as error:
        print(f"drawn-block check failed: {error}", file=sys.stderr)
        sys.exit(1)
