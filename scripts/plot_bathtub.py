#!/usr/bin/env python3
"""Bathtub of the model's statistical eye: python3 scripts/plot_bathtub.py BATHTUB.txt OUTPUT.png [--title TEXT]"""
import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from elam import measure  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bathtub", help="bathtub.txt written by the model's block figures")
    parser.add_argument("output")
    parser.add_argument("--title", default="")
    args = parser.parse_args()
    try:
        table = measure.read_table(args.bathtub, 4)
    except (OSError, ValueError) as error:
        print(f"plot_bathtub: {error}", file=sys.stderr)
        return 1

    figure, axes = plt.subplots(figsize=(6, 4))
    for k in range(3):
        axes.semilogy(table[:, 0], np.clip(table[:, 1 + k], 1e-30, 1), label=f"eye {k}")
    axes.axhline(1e-12, color="grey", linestyle="--", linewidth=0.8)
    axes.set_ylim(1e-30, 1)
    axes.set_xlabel("sampling offset from the trained instant (ps)")
    axes.set_ylabel("symbol error rate")
    axes.set_title(args.title or "model bathtub, worst of 16 lanes")
    axes.grid(True, which="major", linewidth=0.4)
    axes.legend()
    figure.tight_layout()
    figure.savefig(args.output, dpi=100)
    return 0


if __name__ == "__main__":
    sys.exit(main())
