#!/usr/bin/env python3
"""Lane eye plot"""

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from lane import QUIET_BITS, SETTLE_BITS, TOTAL_BITS, lane_signals  # noqa: E402
from rxmeas import measure  # noqa: E402
from rxmeas.tx import UNIT_INTERVAL, prbs7  # noqa: E402
from rxmeas.wrdata import read_wrdata  # noqa: E402


def main(argv):
    if len(argv) != 4:
        print("usage: plot_lane.py RUN_FOLDER CORNER OUTPUT.png", file=sys.stderr)
        return 2
    folder, corner, output = pathlib.Path(argv[1]), argv[2], argv[3]

    # fold the slicer input on the transmitted bit clock
    time, values = read_wrdata(folder / "lane.dat", list(lane_signals()))
    differential = values["slp"] - values["sln"]
    bits = prbs7(TOTAL_BITS)
    first = QUIET_BITS + SETTLE_BITS
    eye = measure.eye(time, differential, bits, first, TOTAL_BITS - first - 30)
    print(f"eye {eye['height']:.1f} mV, {eye['width']:.3f} UI", flush=True)

    figure, axes = plt.subplots(figsize=(6, 4), dpi=72)
    for bit in range(first, TOTAL_BITS - 31):
        start = bit * UNIT_INTERVAL + eye["delay"] - UNIT_INTERVAL / 2
        phase = np.linspace(0, 2 * UNIT_INTERVAL, 80)
        trace = np.interp(start + phase, time, differential)
        axes.plot(phase / UNIT_INTERVAL, 1e3 * trace, color="tab:blue", alpha=0.25, linewidth=0.8)
    axes.set_xlabel("time (UI)")
    axes.set_ylabel("slicer input (mV, differential)")
    axes.set_title(f"Lane at {corner}, schematic, lane bench: "
                   f"{eye['height']:.0f} mV, {eye['width']:.2f} UI", fontsize=10)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
