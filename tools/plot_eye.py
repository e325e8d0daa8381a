#!/usr/bin/python3
"""RX-pad eye figure from the folded traces of a lane run (lanemeas eye --dump)"""

import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def read_traces(path):
    # blank lines separate the unit intervals
    traces, trace = [], []
    with open(path) as lines:
        for number, line in enumerate(lines, 1):
            fields = line.split()
            if not fields:
                if trace:
                    traces.append(trace)
                trace = []
                continue
            if len(fields) != 2:
                raise ValueError(f"{path}:{number}: expected 'phase value'")
            trace.append((float(fields[0]), float(fields[1])))
    if trace:
        traces.append(trace)
    if len(traces) < 10:
        raise ValueError(f"{path}: only {len(traces)} unit intervals")
    return traces


def read_figures(path):
    figures = {}
    with open(path) as lines:
        for line in lines:
            fields = line.split()
            if len(fields) == 3 and fields[1] == "=":
                figures[fields[0]] = float(fields[2])
    return figures


def main():
    run = sys.argv[1] if len(sys.argv) > 1 else os.path.join(root, "build/run/lane-typical")
    output = sys.argv[2] if len(sys.argv) > 2 else os.path.join(root, "doc/lane_eye.png")
    print(f"plot_eye: reading {run}/eye_fold.txt")
    try:
        traces = read_traces(os.path.join(run, "eye_fold.txt"))
        figures = read_figures(os.path.join(run, "eye.txt"))
    except (OSError, ValueError) as error:
        sys.exit(f"plot_eye: {error}")

    # draw two unit intervals so the eye sits whole in the middle
    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    for trace in traces:
        phase = [p for p, _ in trace]
        value = [v for _, v in trace]
        for shift in (0, 1):
            axes.plot([p + shift for p in phase], value, color="tab:blue", linewidth=0.4, alpha=0.35)
    axes.set_xlim(0, 2)
    axes.set_xlabel("time (UI of 500 ps)")
    axes.set_ylabel("RX pad (V)")
    title = "RX-pad eye, typical corner, neighbours switching (schematic)"
    if "eye_height_mv" in figures and "eye_width_ui" in figures:
        title += f"\n{figures['eye_height_mv']:.0f} mV high, {figures['eye_width_ui']:.2f} UI wide"
    axes.set_title(title)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)
    print(f"plot_eye: wrote {output}")


if __name__ == "__main__":
    main()
