#!/usr/bin/env python3
"""Standard-cell count of both logic parts from yosys: python3 scripts/logic_cells.py [--dir FOLDER]"""
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
SOURCES = ["elam_sync.sv", "elam_lane_checker.sv", "elam_checker.sv", "elam_gearbox.sv", "elam_rx_word.sv", "elam_rx_train.sv",
           "elam_rx.sv", "elam_tx.sv"]
TOPS = ["elam_rx", "elam_tx"]


def cell_count(log):
    """Cell count of the last liberty-mapped statistics in a yosys log."""
    counts = re.findall(r"^\s*(\d+)\s+\S+\s+cells\s*$", log, re.MULTILINE)
    if not counts:
        raise ValueError("no mapped cell count in the yosys log")
    return int(counts[-1])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=str(ROOT / "build" / "logic_cells"))
    args = parser.parse_args()
    liberty = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / LIBERTY
    if not liberty.is_file():
        print(f"logic_cells: no liberty file at {liberty}", file=sys.stderr)
        return 1
    if shutil.which("yosys") is None:
        print("logic_cells: missing tool: yosys", file=sys.stderr)
        return 1
    folder = Path(args.dir)
    folder.mkdir(parents=True, exist_ok=True)

    total = 0
    for top in TOPS:
        sources = " ".join(str(ROOT / "rtl" / name) for name in SOURCES)
        script = folder / f"{top}.ys"
        script.write_text(f"read_slang {sources} --top {top}\n"
                          f"synth -flatten -top {top}\n"
                          "check -assert\n"
                          "select -assert-none t:$dlatch t:$adlatch t:$dlatchsr t:$_DLATCH_* t:$_DLATCHSR_*\n"
                          f"dfflibmap -liberty {liberty}\n"
                          f"abc -liberty {liberty}\n"
                          "opt_clean\n"
                          f"stat -liberty {liberty}\n")
        log = folder / f"{top}.log"
        result = subprocess.run(["yosys", "-q", "-l", str(log), str(script)], capture_output=True, text=True)
        try:
            if result.returncode != 0:
                raise ValueError(f"yosys failed: {result.stderr.strip()[-300:]}")
            count = cell_count(log.read_text())
        except (OSError, ValueError) as error:
            print(f"logic_cells: {top}: {error}", file=sys.stderr)
            return 1
        print(f"cells_{top} = {count}")
        total += count
    print(f"cells = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
