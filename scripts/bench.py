#!/usr/bin/env python3
import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from elam import spice, training  # noqa: E402
from elam.blocks import BLOCK_DECKS, LANE_DECKS, LANE_ONLY, LANE_ONLY_FIGURES, block_figures  # noqa: E402
from elam.lane import lane_record, over_bar, reference_errors, run_lane, scan_settings, transient_settings  # noqa: E402
from model import bench as model_bench  # noqa: E402
from model.data import ModelError  # noqa: E402


def corner_settings(args, corner=None):
    """The corner's supply, temperature and parameters; signoff's environment sets the lane's own."""
    environment = os.environ if corner is None else {}
    corner = corner or environment.get("SIGNOFF_CORNER") or args.corner
    table = spice.corners()[corner]
    settings = {
        "corner": corner,
        "vdd": float(environment.get("SIGNOFF_VDD", table["vdd"])),
        "temp": float(environment.get("SIGNOFF_TEMP", table["temp"])),
    }
    for key, value in table.get("params", {}).items():
        settings[key] = float(environment.get(f"SIGNOFF_{key.upper()}", value))
    overrides = dict(item.split("=", 1) for item in args.param)
    settings.update({key: float(value) for key, value in overrides.items()})
    return settings, overrides


def default_jobs(environment=None):
    """Decks at once: the cores that signoff grants the bench through OMP_NUM_THREADS, else the machine's."""
    environment = os.environ if environment is None else environment
    granted = environment.get("OMP_NUM_THREADS", "").strip()
    if not granted:
        return os.cpu_count() or 1
    first = granted.split(",")[0].strip()
    if not first.isdigit() or int(first) < 1:
        raise ValueError(f"OMP_NUM_THREADS={granted!r} is not a thread count")
    return int(first)


def run_blocks(decks, settings, folder, jobs, overrides, lane_only=False):
    """Block decks at this corner, jobs at a time, each simulated by this bench.

    With lane_only the decks that have a lane-only form run in it. Each deck's CPU
    seconds are printed under its own name, and block_cpu_s is their sum.
    """
    cpu = {}

    def one(deck):
        usage = {}
        extra = LANE_ONLY if lane_only and deck in LANE_ONLY_FIGURES else ""
        figures = spice.run(ROOT / deck, folder / "blocks" / Path(deck).stem, corner=settings["corner"],
                            params=overrides or None, extra=extra, usage=usage)
        cpu[deck] = usage["cpu_s"]
        return figures

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        raw = dict(zip(decks, pool.map(one, decks)))
    figures = block_figures(raw, folder / "blocks", lane_only)
    figures.update({f"{Path(deck).stem}_cpu_s": cpu[deck] for deck in decks})
    figures["block_cpu_s"] = sum(cpu.values())
    return figures


def trained_choice(folder, settings, overrides, symbols, figures):
    """Tap and lane 0's codes that the logic finds when it trains on the model of this corner."""
    began = os.times()
    tap, codes, _ = training.train(folder, settings, figures)
    ended = os.times()
    cpu = (ended.children_user + ended.children_system) - (began.children_user + began.children_system)
    return {"tap": tap, "codes": codes, "cpu": cpu, "figures": {"training_cpu_s": cpu}}


def trained_elsewhere(args, overrides):
    """Training on the model of another corner, whose tap and codes the lane then runs with.

    The lane also trains on its own corner's model, so the bench prints both taps
    and how far apart in time they lie on this corner's delay line.
    """
    trained_settings, _ = corner_settings(args, args.trained_at)

    def choose(folder, settings, lane_overrides, symbols, figures):
        trained_folder = folder / f"trained_at_{args.trained_at}"
        found = run_blocks(LANE_DECKS, trained_settings, trained_folder, args.jobs, overrides, lane_only=True)
        found.update(model_bench.block_figures(trained_folder / "blocks", found,
                                               {**trained_settings, "model_dir": str(trained_folder / "model")}))
        chosen = trained_choice(trained_folder, trained_settings, overrides, symbols, found)
        own = trained_choice(folder, settings, overrides, symbols, figures)
        taps = figures["clock_taps_ps"]
        chosen["figures"].update({
            "trained_at_tap": float(chosen["tap"]),
            "own_corner_tap": float(own["tap"]),
            "tap_drift_ps": float(taps[own["tap"]] - taps[chosen["tap"]]),
            "trained_at_block_cpu_s": found["block_cpu_s"],
            **{f"own_corner_code_{name}": float(code) for name, code in own["codes"].items()},
        })
        chosen["cpu"] += own["cpu"]
        return chosen

    return choose


def compare(args, vdd):
    """A lane run's errors against the reference run, and against the bar when a run of the deck is given."""
    if not args.against:
        raise ValueError("compare needs --against, the reference run's folder")
    reference = lane_record(args.against, vdd)
    run = lane_record(args.dir, vdd)
    errors = reference_errors(reference, run)
    print(f"lane_transient_cpu_s = {run['cpu_s']:.6g}")
    print(f"lane_points = {run['points']:.6g}")
    for name, value in errors.items():
        print(f"error_{name} = {value:.6g}")
    if args.bar:
        bar = reference_errors(reference, lane_record(args.bar, vdd))
        over = over_bar(bar, errors)
        for name, value in bar.items():
            print(f"bar_{name} = {value:.6g}")
        for name in over:
            print(f"over the bar: {name}")
        print(f"figures_over_bar = {len(over)}")
    return 0


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=["blocks", "lane", "compare"])
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--param", action="append", default=[])
    parser.add_argument("--dir", default=None)
    parser.add_argument("--jobs", type=int, default=None,
                        help="decks run at once, by default OMP_NUM_THREADS or else the machine's cores")
    parser.add_argument("--settings", choices=["trained", "scan"], default="trained",
                        help="tap and codes from training on the model, or from an eye scan of the lane itself")
    parser.add_argument("--trained-at", default=None,
                        help="train on the model of this corner and run the transistor lane at --corner")
    parser.add_argument("--reference", action="store_true",
                        help="the lane with the reference run's step limit and tolerances, which judge the deck's own")
    parser.add_argument("--option", action="append", default=[],
                        help="an ngspice option for the lane run, such as trtol=14, to try against the reference")
    parser.add_argument("--against", default=None,
                        help="compare: the reference lane run's folder, against which --dir is measured")
    parser.add_argument("--bar", default=None,
                        help="compare: a lane run of the deck's own settings, whose error against the reference is the bar")
    args = parser.parse_args()
    if args.bench == "compare":
        if not args.dir:
            parser.error("compare needs --dir, the lane run's folder")
        settings, _ = corner_settings(args)
        try:
            return compare(args, settings["vdd"])
        except (spice.SimulationError, ModelError, ValueError, OSError) as error:
            print(f"compare failed: {error}", file=sys.stderr)
            return 1
    if args.jobs is None:
        try:
            args.jobs = default_jobs()
        except ValueError as error:
            parser.error(str(error))
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")

    settings, overrides = corner_settings(args)
    # absolute, because the training's Verilator build runs in a folder of its own
    folder = Path(os.environ.get("SIGNOFF_DIR") or args.dir or ROOT / "runs" / args.bench / settings["corner"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    printed = []

    def show(name, value):
        printed.append(f"{name} = {value:.6g}")
        print(printed[-1])

    try:
        decks = BLOCK_DECKS if args.bench == "blocks" else LANE_DECKS
        figures = run_blocks(decks, settings, folder, args.jobs, overrides, lane_only=args.bench == "lane")
        model_settings = {**settings, "model_dir": str(folder / "model")}
        figures.update(model_bench.block_figures(folder / "blocks", figures, model_settings))
        for name, value in figures.items():
            show(name, value)
        if args.bench == "lane":
            choose = trained_choice if args.settings == "trained" else scan_settings
            if args.trained_at:
                choose = trained_elsewhere(args, overrides)
            transient = transient_settings(args.reference, tuple(args.option))
            result = run_lane(settings, figures, folder, overrides, choose=choose, transient=transient)
            for name, value in result.items():
                show(name, value)
            merged = {**figures, **result}
            comparison = model_bench.lane_figures(folder / "blocks", merged, model_settings, result["inner_eye_mv"])
            for name, value in comparison.items():
                show(name, value)
    except (spice.SimulationError, ModelError, ValueError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        return 1
    used = os.times()
    show("bench_cpu_s", used.user + used.system + used.children_user + used.children_system)
    (folder / "figures.txt").write_text("\n".join(printed) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
