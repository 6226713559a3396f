#!/usr/bin/env python3
"""Slice benches"""

import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from rxmeas.drawn import require_extracted  # noqa: E402
from rxmeas.ngspice import BenchError, environment  # noqa: E402


def main(argv):
    if len(argv) != 2 or argv[1] not in ("model", "lane"):
        raise BenchError("usage: slice.py model|lane")
    env = environment()
    require_extracted(env)

    # measure the blocks and train the model, then go on to the lane
    if argv[1] == "model":
        import model
        model.main_model(env)
    else:
        import lane
        lane.main_lane(env)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except Exception as error:  # a bench that can't finish must fail
        print(f"{sys.argv[1:] or 'slice'} bench failed: {error}", file=sys.stderr)
        sys.exit(1)
