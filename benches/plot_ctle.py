#!/usr/bin/env python3
"""CTLE response plot"""

import pathlib
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
CORNER = "ss"
RUN = ROOT / "build" / "signoff" / "ctle.sim.ctle" / "spec" / "ctle" / CORNER
OUTPUT = ROOT / "doc" / "ctle_response.png"


def read_gain(path):
    """Frequency and gain in dB from one wrdata file."""
    if not path.is_file():
        raise SystemExit(f"plot_ctle: {path} is missing, so the ctle bench did not finish")
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] < 2 or len(data) < 10:
        raise SystemExit(f"plot_ctle: {path} does not hold a frequency sweep")
    return data[:, 0], data[:, 1]


def main():
    # Run the ctle bench on the extracted CTLE
    command = ["signoff", "sim", "signoff/ctle.toml", "ctle", "--corner", CORNER]
    print(" ".join(command), flush=True)
    subprocess.run(command, cwd=ROOT, check=True)

    # Plot the gain of every code
    figure, axes = plt.subplots(figsize=(6, 4), dpi=72)
    for code in range(8):
        frequency, gain = read_gain(RUN / f"ctle_gain_c{code}.dat")
        axes.semilogx(frequency / 1e9, gain, label=f"code {code}")
    axes.axvline(0.8, color="black", linewidth=0.8, linestyle="--")
    axes.set_xlim(1e-3, 20)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("gain from the pins (dB)")
    axes.set_title(f"CTLE at {CORNER}, extracted layout, ctle bench", fontsize=10)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(OUTPUT, metadata={"Software": "benches/plot_ctle.py"})
    print(f"wrote {OUTPUT}")


if __name__ == "__main__":
    main()
