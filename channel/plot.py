#!/usr/bin/env python3
"""Channel loss plot"""

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import simulate  # noqa: E402

OUTPUT = pathlib.Path(__file__).resolve().parent.parent / "doc" / "channel_loss.png"
MARK = 800e6


def main():
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)

    # run each channel's .ac and draw it
    for subckt, style in (("channel", "-"), ("channel_18db", "--"), ("channel_28db", ":")):
        print(f"running .ac on {subckt}")
        freq, response = simulate.channel_ac(subckt)
        loss = 20 * np.log10(np.abs(response))
        shown = freq <= 5e9
        axes.plot(freq[shown] / 1e9, loss[shown], style, label=subckt)
        if subckt == "channel":
            index = int(np.argmin(np.abs(freq - MARK)))
            axes.plot(freq[index] / 1e9, loss[index], "o", color="black")
            axes.annotate(f"{loss[index]:.2f} dB at 800 MHz", (freq[index] / 1e9, loss[index]),
                          textcoords="offset points", xytext=(10, 8))

    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("|SDD21| (dB)")
    axes.set_ylim(-70, 0)
    axes.grid(True, alpha=0.4)
    axes.legend(loc="lower left")
    axes.set_title("Board channel model from channel/fit.py, ngspice .ac run", fontsize=10)
    figure.tight_layout()
    figure.savefig(OUTPUT)
    print(f"wrote {OUTPUT}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
