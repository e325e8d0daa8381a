#!/usr/bin/python3
"""RX-pad eye figure from the folded traces of a lane run (lanemeas eye --dump)"""

import argparse
import os
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

HEIGHT_LIMIT_MV = 250
WIDTH_LIMIT_UI = 0.7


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
    for name in ("eye_height_mv", "eye_width_ui", "eye_phase_ui"):
        if name not in figures:
            raise ValueError(f"{path}: no {name}")
    return figures


CORNERS = {("ss", 1.14, 125.0): "slow", ("tt", 1.2, 25.0): "typical", ("ff", 1.26, -40.0): "fast"}


def read_corner(path):
    # name the run's corner; the limits hold at slow alone, so only that run gets them drawn
    text = open(path).read()
    vdd = re.search(r"^\.param vdd=([0-9.]+)", text, re.M)
    temp = re.search(r"^\.temp (\S+)", text, re.M)
    process = re.search(r"mos_(tt|ss|ff|sf|fs)\b", text)
    if not (vdd and temp and process):
        raise ValueError(f"{path}: no process, .temp and vdd")
    vdd, temp, process = float(vdd[1]), float(temp[1]), process[1]
    return process, vdd, temp, CORNERS.get((process, vdd, temp), "a crossed corner")


def in_view(phase):
    # the plot shows two unit intervals, so keep a mark in the middle one
    phase %= 1.0
    return phase + 1 if phase < 0.5 else phase


def mid_crossings(traces, level):
    phases = []
    for trace in traces:
        for (p0, v0), (p1, v1) in zip(trace, trace[1:]):
            if (v0 - level) * (v1 - level) < 0 and p1 > p0:
                phases.append(p0 + (level - v0) * (p1 - p0) / (v1 - v0))
    if not phases:
        raise ValueError("the traces never cross mid-rail")
    return phases


def opening_at(traces, phase, level, window=0.01):
    above, below = [], []
    for trace in traces:
        for p, v in trace:
            if abs(p - phase) <= window:
                (above if v >= level else below).append(v)
    if not above or not below:
        raise ValueError(f"no samples on both sides of mid-rail at phase {phase}")
    return min(above), max(below)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", nargs="?", default=os.path.join(root, "build/run/lane-slow"))
    parser.add_argument("output", nargs="?", default=os.path.join(root, "doc/lane_eye.png"))
    parser.add_argument("--name", help="the run's name for the title (default: its folder)")
    args = parser.parse_args()
    name = args.name or os.path.relpath(args.run, root)
    print(f"plot_eye: reading {args.run}/eye_fold.txt")
    try:
        traces = read_traces(os.path.join(args.run, "eye_fold.txt"))
        figures = read_figures(os.path.join(args.run, "eye.txt"))
        process, vdd, temp, corner = read_corner(os.path.join(args.run, "header.spice"))
    except (OSError, ValueError) as error:
        sys.exit(f"plot_eye: {error}")

    # Draw two unit intervals so the eye sits whole in the middle
    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    for trace in traces:
        phase = [p for p, _ in trace]
        value = [v for _, v in trace]
        for shift in (0, 1):
            axes.plot([p + shift for p in phase], value, color="tab:blue", linewidth=0.4, alpha=0.35)

    # Draw the width limit across the widest opening at mid-rail
    middle = vdd / 2
    crossings = sorted(mid_crossings(traces, middle))
    gaps = [(crossings[0] + 1 - crossings[-1], crossings[-1])]
    gaps += [(later - earlier, earlier) for earlier, later in zip(crossings, crossings[1:])]
    gap, start = max(gaps)
    centre = in_view(start + gap / 2)
    if corner == "slow":
        axes.errorbar([centre], [middle], xerr=[WIDTH_LIMIT_UI / 2], color="black", capsize=6, linewidth=1.2)
        axes.annotate(f"{WIDTH_LIMIT_UI} UI limit at mid-rail", (centre - WIDTH_LIMIT_UI / 2, middle),
                      textcoords="offset points", xytext=(2, -14), fontsize=9)

    # Draw the height limit at the best instant, about the middle of the opening there
    best = figures["eye_phase_ui"]
    upper, lower = opening_at(traces, best, middle)
    height = HEIGHT_LIMIT_MV / 1000
    if corner == "slow":
        axes.errorbar([in_view(best)], [(upper + lower) / 2], yerr=[height / 2], color="black", capsize=6,
                      linewidth=1.2)
        axes.annotate(f"{HEIGHT_LIMIT_MV} mV limit at the best instant",
                      (in_view(best), (upper + lower) / 2 + height / 2),
                      textcoords="offset points", xytext=(4, 4), fontsize=9)

    axes.set_xlim(0, 2)
    axes.set_xlabel("time (UI of 500 ps)")
    axes.set_ylabel("RX pad (V)")
    axes.set_title(f"RX-pad eye at {corner} ({process}, {vdd:g} V, {temp:g} C), neighbours switching\n"
                   f"run {name}: {figures['eye_height_mv']:.0f} mV high, {figures['eye_width_ui']:.3f} UI wide")
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.output)
    print(f"plot_eye: wrote {args.output}")


if __name__ == "__main__":
    main()
