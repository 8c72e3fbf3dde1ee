#!/usr/bin/env python3
"""Run one bench deck by hand: python3 scripts/deck.py benches/X.sp [--corner slow] [--dir runs/me]"""
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from elam import spice  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("deck")
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--dir", default=None)
    parser.add_argument("--param", action="append", default=[], help="NAME=VALUE")
    args = parser.parse_args()
    params = dict(item.split("=", 1) for item in args.param)
    run_dir = Path(args.dir or f"runs/{Path(args.deck).stem}/{args.corner}")
    try:
        figures = spice.run(args.deck, run_dir, corner=args.corner, params=params)
    except spice.SimulationError as error:
        print(f"deck failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
