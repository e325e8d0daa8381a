#!/usr/bin/python3
"""Model margin figure of every data lane at the three corners"""

import argparse
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

CORNERS = ("typical", "slow", "fast")
LANES = 16
LIMIT_UI = 0.15


def read_run(path):
    # every figure line is 'name = number'
    figures = {}
    with open(path) as lines:
        for number, line in enumerate(lines, 1):
            fields = line.split()
            if len(fields) == 3 and fields[1] == "=":
                try:
                    figures[fields[0]] = float(fields[2])
                except ValueError:
                    raise ValueError(f"{path}:{number}: '{fields[2]}' is not a number")
    if figures.get("trained") != 1:
        raise ValueError(f"{path}: the slice did not train")
    for name in ("bits_compared", "bit_errors"):
        if name not in figures:
            raise ValueError(f"{path}: no {name}")
    margins = []
    for lane in range(LANES):
        pair = []
        for side in ("early", "late"):
            name = f"lane_{lane}_margin_{side}_ui"
            if name not in figures:
                raise ValueError(f"{path}: no {name}")
            pair.append(figures[name])
        margins.append(pair)
    return margins, figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", nargs="?", default=os.path.join(root, "build/run/model-{corner}"),
                        help="the model bench's run folder of each corner, with {corner} in its place")
    parser.add_argument("output", nargs="?", default=os.path.join(root, "doc/model_margins.png"))
    parser.add_argument("--name", help="the runs' name for the title (default: the folder pattern)")
    args = parser.parse_args()
    if "{corner}" not in args.runs:
        sys.exit("plot_margins: the run folders need {corner} in their name")
    name = args.name or os.path.relpath(args.runs, root).replace("{corner}", "CORNER")

    # Read one run a corner
    runs = {}
    for corner in CORNERS:
        source = os.path.join(args.runs.replace("{corner}", corner), "model.txt")
        print(f"plot_margins: reading {source}")
        try:
            runs[corner] = read_run(source)
        except (OSError, ValueError) as error:
            sys.exit(f"plot_margins: {error}")

    # Draw early and late margins side by side
    figure, (early_axes, late_axes) = plt.subplots(1, 2, figsize=(9, 4), dpi=90, sharey=True)
    lanes = range(LANES)
    for corner, style in zip(CORNERS, ("o-", "s-", "^-")):
        margins, figures = runs[corner]
        label = (f"{corner}: least {min(m[0] for m in margins):.3f} and {min(m[1] for m in margins):.3f} UI, "
                 f"{figures['bit_errors']:.0f} errors in {figures['bits_compared']:,.0f} bits")
        early_axes.plot(lanes, [m[0] for m in margins], style, markersize=4, label=label)
        late_axes.plot(lanes, [m[1] for m in margins], style, markersize=4, label=label)
    for axes, side in ((early_axes, "before"), (late_axes, "after")):
        axes.axhline(LIMIT_UI, color="black", linestyle="--", linewidth=1)
        axes.set_ylim(0, 0.5)
        axes.set_xlabel("data lane")
        axes.set_title(f"margin {side} the sampling point")
        axes.grid(True, alpha=0.3)
    early_axes.set_ylabel("least margin over the ramp (UI)")
    early_axes.annotate("limit 0.15 UI", (0, LIMIT_UI), textcoords="offset points", xytext=(2, 4))
    late_axes.legend(loc="lower right", fontsize=8)
    figure.suptitle(f"Model bench, Track through a 100 C ramp and a 5% supply step, front-end offset from its own spread run\n"
                    f"run {name}", fontsize=10)
    figure.tight_layout()

    print(f"plot_margins: writing {args.output}")
    figure.savefig(args.output)


if __name__ == "__main__":
    main()
