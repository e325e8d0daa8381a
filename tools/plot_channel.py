#!/usr/bin/python3
"""Channel loss and crosstalk figure from a run of benches/channel.sp"""

import argparse
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

LOSS_MIN_DB = 4.5
LOSS_MAX_DB = 5.5


def read_curves(path):
    # wrdata repeats the frequency before every column
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 6:
        raise ValueError(f"{path}: expected 6 columns (freq loss freq next freq fext), found {data.shape[1]}")
    if data[0, 0] > 1e9 or data[-1, 0] < 1e9:
        raise ValueError(f"{path}: the sweep does not reach 1 GHz")
    return data[:, 0], data[:, 1], data[:, 3], data[:, 5]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", nargs="?", default=os.path.join(root, "build/run/channel"))
    parser.add_argument("output", nargs="?", default=os.path.join(root, "doc/channel_loss.png"))
    parser.add_argument("--name", help="the run's name for the title (default: its folder)")
    args = parser.parse_args()
    name = args.name or os.path.relpath(args.run, root)
    source = os.path.join(args.run, "channel_ac.txt")
    print(f"plot_channel: reading {source}")
    try:
        freq, loss, next_db, fext_db = read_curves(source)
    except (OSError, ValueError) as error:
        sys.exit(f"plot_channel: {error}")

    # Keep 0 to 5 GHz
    keep = freq <= 5e9
    freq_ghz = freq[keep] / 1e9
    loss_1g = np.interp(1e9, freq, loss)

    # Draw the curves
    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    axes.plot(freq_ghz, -loss[keep], label="S21, victim (insertion loss)")
    axes.plot(freq_ghz, next_db[keep], label="near-end crosstalk, one neighbour")
    axes.plot(freq_ghz, fext_db[keep], label="far-end crosstalk, one neighbour")
    axes.plot([1.0], [-loss_1g], "o", color="black")
    axes.annotate(f"{loss_1g:.2f} dB at 1 GHz", (1.0, -loss_1g), textcoords="offset points", xytext=(10, 6))

    # Draw the loss limits at 1 GHz, enlarged in an inset
    limit = f"limit {LOSS_MIN_DB} to {LOSS_MAX_DB} dB at 1 GHz"
    near = (freq >= 0.5e9) & (freq <= 1.5e9)
    inset = axes.inset_axes([0.45, 0.62, 0.5, 0.22])
    inset.plot(freq[near] / 1e9, -loss[near])
    inset.errorbar([1.0], [-(LOSS_MIN_DB + LOSS_MAX_DB) / 2], yerr=[(LOSS_MAX_DB - LOSS_MIN_DB) / 2],
                   color="black", capsize=6, linewidth=1)
    inset.axhspan(-LOSS_MAX_DB, -LOSS_MIN_DB, color="grey", alpha=0.15)
    inset.plot([1.0], [-loss_1g], "o", color="black")
    inset.set_xlim(0.5, 1.5)
    inset.set_ylim(-LOSS_MAX_DB - 1, -LOSS_MIN_DB + 1)
    inset.set_title(limit, fontsize=8)
    inset.tick_params(labelsize=7)
    inset.grid(True, alpha=0.4)

    axes.set_xlim(0, 5)
    axes.set_ylim(-70, 0)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("magnitude (dB), 50 ohm ports")
    axes.set_title(f"25 mm stripline model, pads excluded (channel model)\nrun {name}")
    axes.grid(True, alpha=0.4)
    axes.legend(loc="lower left")
    figure.tight_layout()

    print(f"plot_channel: writing {args.output}")
    figure.savefig(args.output)


if __name__ == "__main__":
    main()
