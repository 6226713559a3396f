#!/usr/bin/env python3
"""Lane eye and pull-in plots"""

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from lane import EYE_BITS, QUIET_BITS, SETTLE_BITS, lane_figures, lane_signals  # noqa: E402
from rxmeas import measure  # noqa: E402
from rxmeas.tx import UNIT_INTERVAL  # noqa: E402
from rxmeas.wrdata import read_wrdata  # noqa: E402

CORNER_VDD = {"tt": 1.2, "ss": 1.14, "ff": 1.26}


def plot_eye(time, differential, figures, corner, output):
    """Slicer input folded on the delayed bit clock, with the 0 V threshold."""
    first, delay = figures["eye_first_bit"], 1e-9 * figures["chain_delay_ns"]
    figure, axes = plt.subplots(figsize=(6, 4), dpi=72)
    phase = np.linspace(0, 2 * UNIT_INTERVAL, 80)
    for bit in range(first, first + EYE_BITS):
        start = bit * UNIT_INTERVAL + delay - UNIT_INTERVAL / 2
        trace = np.interp(start + phase, time, differential)
        axes.plot(phase / UNIT_INTERVAL, 1e3 * trace, color="tab:blue", alpha=0.25, linewidth=0.8)
    axes.axhline(0, color="black", linewidth=0.8)
    axes.set_xlabel("time (UI)")
    axes.set_ylabel("slicer input (mV, differential)")
    axes.set_title(f"Lane at {corner}, schematic, lane bench: {figures['eye_height_mv']:.0f} mV, "
                   f"{figures['eye_width_ui']:.2f} UI about 0 V", fontsize=10)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


def plot_pull_in(time, values, vdd, figures, corner, output):
    """Ring frequency, net votes and recovered phase against time."""
    delay = 1e-9 * figures["chain_delay_ns"]
    edges = measure.crossings(time, values["ck0"], vdd / 2)
    middles = 0.5 * (edges[1:] + edges[:-1])
    frequency = 1e-6 / np.diff(edges)

    # leave out the ring's start, which would squash the scale
    settled = middles > 10e-9
    middles, frequency = middles[settled], frequency[settled]

    # net votes: up legs minus down legs high at each time point
    net = sum((values[f"up{k}"] > vdd / 2).astype(int) - (values[f"dn{k}"] > vdd / 2).astype(int)
              for k in range(4))

    # phase of the data instants once the pattern has reached the slicers
    instants = measure.phase_instants(edges)[:, 0::2].reshape(-1)
    instants = instants[instants > delay + UNIT_INTERVAL]
    phase = measure.sampling_phase(instants, delay)

    # shift by whole UI so that the locked phase reads near 0
    phase -= np.round(phase[-32:].mean())

    enable = QUIET_BITS * UNIT_INTERVAL * 1e9
    count = (QUIET_BITS + SETTLE_BITS) * UNIT_INTERVAL * 1e9
    figure, axes = plt.subplots(3, 1, figsize=(6, 5.5), dpi=72, sharex=True)
    axes[0].plot(1e9 * middles, frequency, linewidth=0.8)
    axes[0].axhline(400, color="black", linewidth=0.6)
    axes[0].set_ylabel("ring (MHz)")
    axes[1].plot(1e9 * time, net, linewidth=0.6, drawstyle="steps-post")
    axes[1].set_ylabel("net votes")
    axes[2].plot(1e9 * instants, phase, ".", markersize=2)
    axes[2].set_ylabel("phase (UI)")
    axes[2].set_xlabel("time (ns)")
    for axis in axes:
        axis.axvline(enable, color="tab:red", linewidth=0.8)
        axis.axvline(count, color="tab:green", linewidth=0.8)
        axis.grid(True, alpha=0.3)
    axes[0].set_title(f"Pull-in at {corner}, schematic, lane bench\n"
                      f"pd_en and fine step at {enable:.2f} ns (red), counting from "
                      f"{count:.0f} ns (green)", fontsize=9)
    figure.tight_layout()
    figure.savefig(output)


def main(argv):
    if len(argv) not in (4, 5):
        print("usage: plot_lane.py RUN_FOLDER CORNER EYE.png [PULL_IN.png]", file=sys.stderr)
        return 2
    folder, corner = pathlib.Path(argv[1]), argv[2]
    vdd = CORNER_VDD[corner]

    # measure the run as the bench does
    time, values = read_wrdata(folder / "lane.dat", list(lane_signals()))
    figures = lane_figures({"vdd": vdd}, time, values)
    print(f"eye {figures['eye_height_mv']:.1f} mV, {figures['eye_width_ui']:.3f} UI, "
          f"phase drift {figures['phase_drift_ui']:+.4f} UI, "
          f"{figures['bits_to_lock']} bits to lock", flush=True)

    plot_eye(time, values["slp"] - values["sln"], figures, corner, argv[3])
    print(f"wrote {argv[3]}", flush=True)
    if len(argv) == 5:
        plot_pull_in(time, values, vdd, figures, corner, argv[4])
        print(f"wrote {argv[4]}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
