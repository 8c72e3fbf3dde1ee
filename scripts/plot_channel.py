#!/usr/bin/env python3
"""Plot the channel's insertion loss and far-end crosstalk from the wrdata file of benches/channel.sp."""
import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from elam import measure  # noqa: E402

MARK = 1e9


def load(path):
    """Frequency and complex S21, FEXT a and FEXT b from a wr_singlescale file."""
    data = measure.read_table(path, 7)
    frequency = data[:, 0]
    if np.any(np.diff(frequency) <= 0):
        raise ValueError(f"{path}: frequency is not increasing")
    if not frequency[0] <= MARK <= frequency[-1]:
        raise ValueError(f"{path}: sweep does not reach {MARK:g} Hz")
    s21, fext_a, fext_b = (data[:, k] + 1j * data[:, k + 1] for k in (1, 3, 5))
    return frequency, s21, fext_a, fext_b


def decibels(values):
    return 20 * np.log10(np.abs(values))


def at_mark(frequency, values):
    return np.interp(np.log(MARK), np.log(frequency), values)


def plot(frequency, s21, fext_a, fext_b, output):
    figure, axes = plt.subplots(figsize=(7, 4.5), dpi=100)
    curves = [
        ("victim S21", decibels(s21), "C0", "-"),
        ("FEXT from neighbour a", decibels(fext_a), "C3", "-"),
        ("FEXT from neighbour b", decibels(fext_b), "C1", "--"),
    ]
    for label, values, color, style in curves:
        level = at_mark(frequency, values)
        axes.semilogx(frequency, values, color=color, linestyle=style, label=f"{label} ({level:.2f} dB at 1 GHz)")
        axes.plot(MARK, level, "o", color=color, markersize=5)
    axes.axvline(MARK, color="0.6", linewidth=0.8)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("dB")
    axes.set_title("ELAM package channel, ngspice .ac run of the RLGC ladder (typical)", fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8, loc="center left")
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", help="channel_s.txt written by benches/channel.sp")
    parser.add_argument("output", help="PNG to write, e.g. doc/img/channel.png")
    args = parser.parse_args()
    try:
        frequency, s21, fext_a, fext_b = load(args.data)
    except (OSError, ValueError) as error:
        print(f"plot_channel: {error}", file=sys.stderr)
        return 1
    plot(frequency, s21, fext_a, fext_b, args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
