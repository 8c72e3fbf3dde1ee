#!/usr/bin/env python3
import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from elam import spice, training  # noqa: E402
from elam.blocks import BLOCK_DECKS, LANE_DECKS, block_figures  # noqa: E402
from elam.lane import run_lane, scan_settings  # noqa: E402
from model import bench as model_bench  # noqa: E402
from model.data import ModelError  # noqa: E402


def corner_settings(args):
    corner = os.environ.get("SIGNOFF_CORNER") or args.corner
    table = spice.corners()[corner]
    settings = {
        "corner": corner,
        "vdd": float(os.environ.get("SIGNOFF_VDD", table["vdd"])),
        "temp": float(os.environ.get("SIGNOFF_TEMP", table["temp"])),
    }
    for key, value in table.get("params", {}).items():
        settings[key] = float(os.environ.get(f"SIGNOFF_{key.upper()}", value))
    overrides = dict(item.split("=", 1) for item in args.param)
    settings.update({key: float(value) for key, value in overrides.items()})
    return settings, overrides


def run_blocks(decks, settings, folder, jobs, overrides):
    """Block decks at this corner, side by side, one thread each."""

    cpu = {}

    def one(deck):
        run_dir = folder / "blocks" / Path(deck).stem
        usage = {}
        figures = spice.run(ROOT / deck, run_dir, corner=settings["corner"], params=overrides or None, usage=usage)
        cpu[f"{Path(deck).stem}_cpu_s"] = usage["cpu_s"]
        return deck, figures

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        raw = dict(pool.map(one, decks))
    figures = block_figures(raw, folder / "blocks")
    figures.update(cpu)
    figures["block_cpu_s"] = sum(cpu.values())
    return figures


def trained_choice(folder, settings, overrides, symbols, figures):
    """Tap and lane 0's codes that the logic finds when it trains on the model of this corner."""
    began = os.times()
    tap, codes, _ = training.train(folder, settings, figures)
    ended = os.times()
    cpu = (ended.children_user + ended.children_system) - (began.children_user + began.children_system)
    return {"tap": tap, "codes": codes, "cpu": cpu, "figures": {"training_cpu_s": cpu}}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=["blocks", "lane"])
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--param", action="append", default=[])
    parser.add_argument("--dir", default=None)
    parser.add_argument("--jobs", type=int, default=int(os.environ.get("ELAM_JOBS", "3")))
    parser.add_argument("--settings", choices=["trained", "scan"], default="trained",
                        help="tap and codes from training on the model, or from an eye scan of the lane itself")
    args = parser.parse_args()

    settings, overrides = corner_settings(args)
    folder = Path(os.environ.get("SIGNOFF_DIR") or args.dir or ROOT / "runs" / args.bench / settings["corner"])
    folder.mkdir(parents=True, exist_ok=True)

    try:
        decks = BLOCK_DECKS if args.bench == "blocks" else LANE_DECKS
        figures = run_blocks(decks, settings, folder, args.jobs, overrides)
        model_settings = {**settings, "model_dir": str(folder / "model")}
        figures.update(model_bench.block_figures(folder / "blocks", figures, model_settings))
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        if args.bench == "lane":
            choose = trained_choice if args.settings == "trained" else scan_settings
            result = run_lane(settings, figures, folder, overrides, choose=choose)
            for name, value in result.items():
                print(f"{name} = {value:.6g}")
            merged = {**figures, **result}
            comparison = model_bench.lane_figures(folder / "blocks", merged, model_settings, result["inner_eye_mv"])
            for name, value in comparison.items():
                print(f"{name} = {value:.6g}")
    except (spice.SimulationError, ModelError, ValueError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        return 1
    used = os.times()
    print(f"bench_cpu_s = {used.user + used.system + used.children_user + used.children_system:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
