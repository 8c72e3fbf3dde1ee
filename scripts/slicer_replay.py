#!/usr/bin/env python3
"""Replay one slicer on a lane run's saved slicer inputs and clock, and count its wrong decisions.

python3 scripts/slicer_replay.py LANE_FOLDER a0 -43 --aperture-ps 93.8 --corner slow --dir RUN
"""
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from elam import lane, measure, replay, spice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LEAD_IN = 4e-9


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("lane_folder", help="folder holding lane_wave.txt and lane_slicers.txt")
    parser.add_argument("slicer", choices=lane.SLICERS)
    parser.add_argument("code", type=int)
    parser.add_argument("--aperture-ps", type=float, required=True)
    parser.add_argument("--corner", default="slow")
    parser.add_argument("--dir", required=True)
    args = parser.parse_args()
    folder = Path(args.lane_folder)
    run_dir = Path(args.dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    try:
        wave = lane.read_wave(folder / "lane_wave.txt", folder / "lane_slicers.txt")
        vdd = float(wave["vdd_rx"].mean())
        instants, phases, levels, _ = replay.sent_levels(wave, vdd, args.aperture_ps)
        phase = args.slicer[0]
        chosen = [k for k, value in enumerate(phases) if value == phase]
        start = instants[chosen[0]] - LEAD_IN
        stop = instants[chosen[-1]] + 2 * lane.UI - start
        replay.write_source(wave, phase, start, run_dir / "lane_replay.spice")
        bits = {f"d{k}": bit for k, bit in enumerate(lane.code_bits(args.code))}
        spice.run(ROOT / "benches" / "slicer_replay.sp", run_dir, corner=args.corner, params={**bits, "stop": stop})
        table = measure.read_table(run_dir / "replay_out.txt", 2)
        replayed = replay.decisions(table[:, 0], table[:, 1], instants[chosen] - start, vdd)
        recorded = replay.decisions(wave["time"], wave[f"q{args.slicer}"], instants[chosen], vdd)
        figures = replay.compare(args.slicer, levels[chosen], replayed, recorded)
    except (spice.SimulationError, measure.MeasurementError) as error:
        print(f"replay failed: {error}", file=sys.stderr)
        return 1
    print(f"replay_decisions = {len(chosen)}")
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
