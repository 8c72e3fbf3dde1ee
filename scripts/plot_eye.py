#!/usr/bin/env python3
"""Eyes at the slicer inputs from a lane run, the transistor lane beside the model of its blocks:
python3 scripts/plot_eye.py RUN_FOLDER OUTPUT.png --aperture-ps 77 --tap 3 [--vdd 1.2] [--title TEXT]"""
import argparse
import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from elam import lane, measure  # noqa: E402
from model import data, link, receiver  # noqa: E402
from model.data import ModelError  # noqa: E402
from model.logic_table import header_settings  # noqa: E402


def transistor_traces(wave, vdd, aperture_ps, offsets):
    time = wave["time"]
    differential = (wave["ctlep"] - wave["ctlen"]) * 1e3
    edges = [instant for instant, _ in lane.sampling_instants(wave, vdd, aperture_ps) if instant >= lane.START_UP]
    traces = []
    for instant in edges[:lane.SYMBOLS]:
        if instant + lane.UI > time[-1]:
            break
        traces.append(measure.sample(time, differential, instant + offsets))
    return traces


def run_settings(run):
    """vddtx of a lane run, from its blocks' model headers or, under signoff, the run's own header."""
    try:
        return header_settings(run)
    except ModelError:
        header = run / "header.spice"
        match = re.search(r"^\.param\s+vddtx\s*=\s*([-+0-9.eE]+)", header.read_text(), re.MULTILINE) if header.is_file() else None
        if not match:
            raise
        return {"vddtx": float(match.group(1))}


def model_traces(blocks, tap, offsets):
    """The model's periodic slicer input about each phase's sampling instants at the lane's tap."""
    folder = data.block_folder(blocks)
    figures = data.logged_figures(folder)
    model_lane = link.Lane(receiver.from_blocks(folder, figures, {"rxnoise": 0.0, **run_settings(blocks.parent)}))
    traces = []
    for phase in "ab":
        offset, _ = model_lane.launch_offset(tap, phase, 0)
        for n in range(len(model_lane.symbols)):
            traces.append(model_lane.at(n * lane.UI + offset + offsets))
    return traces


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="the lane bench's run folder (holding lane/lane_wave.txt and blocks/)")
    parser.add_argument("output")
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--aperture-ps", type=float, required=True, help="slicer_aperture_ps of the same run")
    parser.add_argument("--tap", type=int, required=True, help="clock_tap of the same run")
    parser.add_argument("--title", default="")
    args = parser.parse_args()
    offsets = np.linspace(-lane.UI, lane.UI, 201)
    try:
        wave = lane.read_wave(Path(args.run) / "lane" / "lane_wave.txt")
        panels = [
            ("transistor lane", transistor_traces(wave, args.vdd, args.aperture_ps, offsets)),
            ("model of the same blocks", model_traces(Path(args.run) / "blocks", args.tap, offsets)),
        ]
    except (OSError, ValueError, ModelError) as error:
        print(f"plot_eye: {error}", file=sys.stderr)
        return 1

    figure, axes = plt.subplots(1, 2, figsize=(9, 4), dpi=64, sharey=True)
    for axis, (name, traces) in zip(axes, panels):
        for trace in traces:
            axis.plot(offsets * 1e12, trace, color="C0", linewidth=0.4, alpha=0.5)
        axis.axvline(0, color="C3", linewidth=0.8, label="slicer aperture")
        axis.set_title(name, fontsize=9)
        axis.set_xlabel("time from the clock crossing plus aperture (ps)", fontsize=8)
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("CTLE output, differential (mV)")
    axes[1].legend(fontsize=8, loc="upper right")
    figure.suptitle(args.title or "Eye at the slicer inputs", fontsize=10)
    figure.tight_layout()
    figure.savefig(args.output)
    plt.close(figure)
    return 0


if __name__ == "__main__":
    sys.exit(main())
