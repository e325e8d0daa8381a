#!/usr/bin/python3
"""Deskew codes of every lane through training, from a model trace"""

import argparse
import os
import sys

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

PHASES = ("start", "calibration", "launch_wait", "eye_training", "track_lock", "request", "settle",
          "prbs_check", "alignment", "marker_end", "mission", "stopped")
CODE_COLUMNS = [f"code_{lane}" for lane in range(16)] + ["code_valid", "code_track"]
HEADER = ["word_clock", "phase", "trainer_lane", "pu_code", "pd_code"] + CODE_COLUMNS
SHADES = {"calibration": "#f5e3c8", "eye_training": "#e3ecf5", "prbs_check": "#e4f2e1", "alignment": "#f1e4f0",
          "mission": "#f7f2d8"}
MID_CODE = 16
TOP_CODE = 31


def read_trace(path):
    # header, then one line per change with rising word clocks
    with open(path) as lines:
        rows = [line.split() for line in lines if line.strip()]
    if not rows or rows[0] != HEADER:
        raise ValueError(f"{path}: the first line is not the trace header")
    clocks, phases, codes = [], [], []
    for number, fields in enumerate(rows[1:], 2):
        if len(fields) != len(HEADER):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, expected {len(HEADER)}")
        if fields[1] not in PHASES:
            raise ValueError(f"{path}:{number}: unknown phase '{fields[1]}'")
        try:
            clock = int(fields[0])
            values = [int(value) for value in fields[3:]]
            if fields[2] != "-":
                int(fields[2])
        except ValueError:
            raise ValueError(f"{path}:{number}: a word clock, lane or code is not a whole number")
        if clocks and clock <= clocks[-1]:
            raise ValueError(f"{path}:{number}: word clock {clock} does not follow {clocks[-1]}")
        if any(value < 0 or value > TOP_CODE for value in values):
            raise ValueError(f"{path}:{number}: a code lies outside 0 to {TOP_CODE}")
        clocks.append(clock)
        phases.append(fields[1])
        codes.append(values[2:])
    if len(clocks) < 2:
        raise ValueError(f"{path}: fewer than two trace lines")
    return clocks, phases, codes


def phase_spans(clocks, phases):
    # each phase from its first line to the next phase's first line
    spans = []
    for clock, phase in zip(clocks, phases):
        if spans and spans[-1][0] == phase:
            continue
        if spans:
            spans[-1][2] = clock
        spans.append([phase, clock, clock])
    spans[-1][2] = clocks[-1]
    return spans


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("trace", help="trace written by saulane_model run --trace")
    parser.add_argument("output", nargs="?", default=os.path.join(root, "doc/training_trace.png"))
    parser.add_argument("--name", help="the run's name for the title (default: the trace's folder)")
    args = parser.parse_args()
    name = args.name or os.path.relpath(os.path.dirname(os.path.abspath(args.trace)), root)

    # Read the trace before anything is drawn
    print(f"plot_training: reading {args.trace}")
    try:
        clocks, phases, codes = read_trace(args.trace)
    except (OSError, ValueError) as error:
        sys.exit(f"plot_training: {error}")
    spans = phase_spans(clocks, phases)
    print(f"plot_training: {len(clocks)} lines over word clocks {clocks[0]} to {clocks[-1]}, "
          f"{len(spans)} phases")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(8, 4.5), dpi=100)

    # Shade the phases and name the wide ones
    width = clocks[-1] - clocks[0]
    for phase, start, stop in spans:
        axes.axvspan(start, stop, color=SHADES.get(phase, "#eeeeee"), linewidth=0)
        if stop - start > 0.06 * width:
            axes.text((start + stop) / 2, TOP_CODE + 1.6, phase.replace("_", " "), ha="center", fontsize=7)

    # Draw the code range and the mid code
    for level in (0, TOP_CODE):
        axes.axhline(level, color="black", linewidth=0.8)
    axes.axhline(MID_CODE, color="black", linestyle="--", linewidth=0.8)

    # Draw every lane's code, held between changes
    colours = plt.get_cmap("viridis")
    for lane in range(16):
        axes.step(clocks, [row[lane] for row in codes], where="post", color=colours(lane / 15), linewidth=0.9,
                  label="data lanes 0 to 15" if lane == 0 else None)
    axes.step(clocks, [row[16] for row in codes], where="post", color="tab:orange", linestyle="--",
              linewidth=1.0, label="Valid")
    axes.step(clocks, [row[17] for row in codes], where="post", color="tab:red", linewidth=1.0, label="Track")

    axes.set_xlim(clocks[0], clocks[-1])
    axes.set_ylim(-1.5, TOP_CODE + 3.5)
    axes.set_yticks([0, 8, MID_CODE, 24, TOP_CODE])
    axes.set_yticklabels(["0", "8", f"{MID_CODE} mid", "24", str(TOP_CODE)])
    axes.set_xlabel("word clock (8 ns)")
    axes.set_ylabel("deskew code")
    axes.legend(loc="lower right", fontsize=7, framealpha=0.9)
    axes.set_title(f"Training trace on the model, run {name}", fontsize=9)
    figure.tight_layout()

    print(f"plot_training: writing {args.output}")
    figure.savefig(args.output)


if __name__ == "__main__":
    main()
