#!/usr/bin/env python3
"""Replay slicers of a lane run on its saved slicer inputs and clock, with the common mode as
recorded and held at its mean, and count their wrong decisions.

python3 scripts/slicer_replay.py LANE_FOLDER a0 b0 --corner slow --dir RUN
"""
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from elam import lane, measure, replay, spice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LEAD_IN = 4e-9


def replay_one(wave, name, code, aperture_ps, vdd, corner, run_dir, held):
    """Wrong decisions of one slicer in one replay, and the symbols where they fall."""
    instants, phases, levels, _ = replay.sent_levels(wave, vdd, aperture_ps)
    phase = name[0]
    chosen = [k for k, value in enumerate(phases) if value == phase]
    start = instants[chosen[0]] - LEAD_IN
    stop = instants[chosen[-1]] + 2 * lane.UI
    held_cm = replay.held_level(wave, start, stop) if held else None
    run_dir.mkdir(parents=True, exist_ok=True)
    replay.write_source(wave, phase, start, run_dir / "lane_replay.spice", held_cm)
    bits = {f"d{k}": bit for k, bit in enumerate(lane.code_bits(code))}
    spice.run(ROOT / "benches" / "slicer_replay.sp", run_dir, corner=corner, params={**bits, "stop": stop - start})
    table = measure.read_table(run_dir / "replay_out.txt", 2)
    replayed = replay.decisions(table[:, 0], table[:, 1], instants[chosen] - start, vdd)
    recorded = replay.decisions(wave["time"], wave[f"q{name}"], instants[chosen], vdd)
    figures = replay.compare(name, levels[chosen], replayed, recorded)
    expected = (np.asarray(levels[chosen]) > int(name[1])).astype(int)
    wrong = [chosen[k] for k in np.flatnonzero(replayed != expected)]
    return figures, wrong, held_cm


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("lane_folder", help="folder of a lane bench run, holding lane/ and blocks/")
    parser.add_argument("slicers", nargs="+", choices=lane.SLICERS)
    parser.add_argument("--corner", default="slow")
    parser.add_argument("--dir", required=True)
    args = parser.parse_args()
    folder = Path(args.lane_folder)
    run_root = Path(args.dir).resolve()
    try:
        wave = lane.read_wave(folder / "lane" / "lane_wave.txt", folder / "lane" / "lane_slicers.txt")
        codes = replay.lane_codes((folder / "lane" / "lane_stimulus.spice").read_text())
        timing_log = folder / "blocks" / "slicer_timing" / "slicer_timing.log"
        aperture_ps = replay.figure_from_log(timing_log.read_text(), "slicer_aperture_ps")
        vdd = float(wave["vdd_rx"].mean())
        for name in args.slicers:
            for held in (False, True):
                mode = "held" if held else "recorded"
                figures, wrong, held_cm = replay_one(wave, name, codes[name], aperture_ps, vdd, args.corner,
                                                     run_root / f"{name}_{mode}", held)
                level = f" at {1000 * held_cm:.1f} mV" if held else ""
                print(f"slicer {name} code {codes[name]}, common mode {mode}{level}: wrong at symbols {wrong}")
                print(f"replay_{name}_{mode}_wrong = {figures['replay_wrong']}")
                print(f"replay_{name}_{mode}_lane_differences = {figures['replay_lane_differences']}")
            print(f"replay_{name}_lane_wrong = {figures['replay_lane_wrong']}")
    except (OSError, spice.SimulationError, measure.MeasurementError) as error:
        print(f"replay failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
