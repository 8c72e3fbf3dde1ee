#!/usr/bin/env python3
"""Eye at the slicer inputs from a lane run: python3 scripts/plot_eye.py RUN_FOLDER OUTPUT.png --aperture-ps 77 [--vdd 1.2] [--title TEXT]"""
import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from elam import lane, measure  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="the lane bench's run folder (holding lane/lane_wave.txt)")
    parser.add_argument("output")
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--aperture-ps", type=float, required=True, help="slicer_aperture_ps of the same run")
    parser.add_argument("--title", default="")
    args = parser.parse_args()
    try:
        wave = lane.read_wave(Path(args.run) / "lane" / "lane_wave.txt")
    except (OSError, ValueError) as error:
        print(f"plot_eye: {error}", file=sys.stderr)
        return 1

    time = wave["time"]
    differential = (wave["ctlep"] - wave["ctlen"]) * 1e3
    edges = [instant for instant, _ in lane.sampling_instants(wave, args.vdd, args.aperture_ps) if instant >= lane.START_UP]
    edges = edges[:lane.SYMBOLS]
    offsets = np.linspace(-lane.UI, lane.UI, 201)

    figure, axes = plt.subplots(figsize=(7, 4.5), dpi=64)
    for instant in edges:
        if instant + lane.UI > time[-1]:
            break
        trace = measure.sample(time, differential, instant + offsets)
        axes.plot(offsets * 1e12, trace, color="C0", linewidth=0.4, alpha=0.5)
    axes.axvline(0, color="C3", linewidth=0.8, label="slicer aperture")
    axes.set_xlabel("time from the slicer clock crossing plus the aperture delay (ps)")
    axes.set_ylabel("CTLE output, differential (mV)")
    axes.set_title(args.title or "Eye at the slicer inputs, transistor lane", fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8, loc="upper right")
    figure.tight_layout()
    figure.savefig(args.output)
    plt.close(figure)
    return 0


if __name__ == "__main__":
    sys.exit(main())
