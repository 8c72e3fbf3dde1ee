#!/usr/bin/env python3
"""Slicer codes and launch tap of one lane against time: python3 scripts/plot_training.py TRACE OUTPUT.png [--title TEXT]"""
import argparse
import sys

STEPS = {1: "reset", 2: "offset trim", 3: "phase search", 4: "PRBS lock", 5: "adaptation", 6: "check", 7: "done"}
SLICERS = ["a0", "a1", "a2", "b0", "b1", "b2"]


def read_trace(path):
    """Rows of (time in ns, step, tap, six codes) from the logic bench's training trace."""
    rows = []
    with open(path) as trace:
        for number, line in enumerate(trace, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                values = [int(field) for field in fields]
            except ValueError:
                raise ValueError(f"{path}:{number}: not integers: {line.strip()!r}") from None
            if len(values) != 9:
                raise ValueError(f"{path}:{number}: {len(values)} fields, expected 9")
            if not 0 <= values[1] <= 7 or not all(-128 <= code <= 127 for code in values[3:]):
                raise ValueError(f"{path}:{number}: step or code out of range")
            if rows and values[0] < rows[-1][0]:
                raise ValueError(f"{path}:{number}: time goes backwards")
            rows.append(tuple(values))
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two rows")
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("trace")
    parser.add_argument("output")
    parser.add_argument("--title", default="")
    args = parser.parse_args()
    try:
        rows = read_trace(args.trace)
    except (OSError, ValueError) as error:
        print(f"plot_training: {error}", file=sys.stderr)
        return 1

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time = [row[0] / 1000 for row in rows]
    figure, (codes_axis, tap_axis) = plt.subplots(2, 1, sharex=True, figsize=(8, 5.5),
                                                  gridspec_kw={"height_ratios": [3, 1]})
    for index, name in enumerate(SLICERS):
        codes_axis.step(time, [row[3 + index] for row in rows], where="post", label=name, linewidth=1)
    tap_axis.step(time, [row[2] for row in rows], where="post", color="black", linewidth=1)

    # steps as shaded spans
    colours = {1: "#eeeeee", 2: "#fde0c5", 3: "#d6e9f8", 4: "#fff3b0", 5: "#dcf2d6", 6: "#eadcf2", 7: "#ffffff"}
    starts = [0] + [index for index in range(1, len(rows)) if rows[index][1] != rows[index - 1][1]]
    shown = set()
    for number, first in enumerate(starts):
        last = starts[number + 1] if number + 1 < len(starts) else len(rows) - 1
        step = rows[first][1]
        label = STEPS.get(step) if step not in shown else None
        shown.add(step)
        for axis in (codes_axis, tap_axis):
            axis.axvspan(time[first], time[last], color=colours.get(step, "#ffffff"), alpha=0.8, linewidth=0,
                         label=label if axis is tap_axis else None)

    codes_axis.set_ylabel("slicer code")
    codes_axis.legend(ncol=6, fontsize=7, loc="lower right")
    codes_axis.grid(True, alpha=0.3)
    tap_axis.set_ylabel("launch tap")
    tap_axis.legend(ncol=4, fontsize=7, loc="upper right")
    tap_axis.set_xlabel("time (us)")
    tap_axis.grid(True, alpha=0.3)
    if args.title:
        codes_axis.set_title(args.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(args.output, dpi=120)
    return 0


if __name__ == "__main__":
    sys.exit(main())
