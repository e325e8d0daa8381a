#!/usr/bin/python3
"""Channel loss and crosstalk figure from a run of benches/channel.sp"""

import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def read_curves(path):
    # wrdata repeats the frequency before every column
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 6:
        raise ValueError(f"{path}: expected 6 columns (freq loss freq next freq fext), found {data.shape[1]}")
    return data[:, 0], data[:, 1], data[:, 3], data[:, 5]


def main():
    run = sys.argv[1] if len(sys.argv) > 1 else os.path.join(root, "build/run/channel/channel")
    output = sys.argv[2] if len(sys.argv) > 2 else os.path.join(root, "doc/channel_loss.png")
    source = os.path.join(run, "channel_ac.txt")
    print(f"plot_channel: reading {source}")
    try:
        freq, loss, next_db, fext_db = read_curves(source)
    except (OSError, ValueError) as error:
        sys.exit(f"plot_channel: {error}")

    # Keep 0 to 5 GHz
    keep = freq <= 5e9
    freq_ghz = freq[keep] / 1e9
    loss_1g = np.interp(1e9, freq, loss)

    # Draw
    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    axes.plot(freq_ghz, -loss[keep], label="S21, victim (insertion loss)")
    axes.plot(freq_ghz, next_db[keep], label="near-end crosstalk, one neighbour")
    axes.plot(freq_ghz, fext_db[keep], label="far-end crosstalk, one neighbour")
    axes.plot([1.0], [-loss_1g], "o", color="black")
    axes.annotate(f"{loss_1g:.2f} dB at 1 GHz", (1.0, -loss_1g), textcoords="offset points", xytext=(8, 6))
    axes.set_xlim(0, 5)
    axes.set_ylim(-70, 0)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("magnitude (dB), 50 ohm ports")
    axes.set_title("25 mm stripline model, pads excluded")
    axes.grid(True, alpha=0.4)
    axes.legend(loc="lower left")
    figure.tight_layout()

    print(f"plot_channel: writing {output}")
    figure.savefig(output)


if __name__ == "__main__":
    main()
