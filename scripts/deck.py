#!/usr/bin/env python3
"""Run one bench deck: python3 scripts/deck.py benches/X.sp [--corner slow] [--dir runs/me] [--lane-only]"""
import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from elam import spice  # noqa: E402
from elam.blocks import LANE_ONLY  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("deck")
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--dir", default=None)
    parser.add_argument("--param", action="append", default=[], help="NAME=VALUE")
    parser.add_argument("--lane-only", action="store_true",
                        help="the deck's lane-only form, as the lane bench runs it")
    args = parser.parse_args()
    params = dict(item.split("=", 1) for item in args.param)
    run_dir = Path(os.environ.get("SIGNOFF_DIR") or args.dir or f"runs/{Path(args.deck).stem}/{args.corner}")
    try:
        figures = spice.run(args.deck, run_dir, corner=args.corner, params=params,
                            extra=LANE_ONLY if args.lane_only else "")
    except spice.SimulationError as error:
        print(f"deck failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
