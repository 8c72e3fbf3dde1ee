#!/usr/bin/env python3
"""Flow bench: the kit's stock OpenROAD flow on elam_rx and elam_tx, with slack at each corner.

python3 scripts/flow.py [--dir RUN_FOLDER] [--threads N] [--top elam_rx] [--top elam_tx]
"""
import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOPS = ("elam_rx", "elam_tx")
CORNERS = ("slow", "fast")
PLATFORM = "ihp-sg13g2"

# reset_n is the one input without an input delay; the constraints bound it by a max delay
ASYNCHRONOUS_INPUTS = {"reset_n"}


class FlowError(Exception):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{what}: {text!r} is not finite")
    return value


def parse_corners_report(text):
    """Figures of one top from the final report's 6_corners.rpt.

    Returns a dict with setup and hold slack (ns) and power (mW) for each corner, the cell
    count, the cell and die area (um2). A report without its closing line, with a line it
    cannot read, a figure twice or one missing, a slack the timer left at its infinite
    default, or a constraint warning other than an asynchronous input's missing input delay
    is an error.
    """
    lines = [line.rstrip() for line in text.splitlines()]
    if "end" not in lines:
        raise FlowError("corner report has no closing line (the final report did not finish)")
    figures = {}
    warnings = []
    for line in lines[:lines.index("end")]:
        if not line.strip():
            continue
        if line.startswith("check_setup "):
            warnings.append(line[len("check_setup "):])
            continue
        fields = line.split()
        if len(fields) == 3 and fields[0] in ("setup_slack_ns", "hold_slack_ns", "power_mw"):
            if fields[1] not in CORNERS:
                raise FlowError(f"corner report: unknown corner in {line!r}")
            key = f"{fields[0]}_{fields[1]}"
        elif len(fields) == 2 and fields[0] in ("cells", "cell_area_um2", "die_area_um2"):
            key = fields[0]
        else:
            raise FlowError(f"corner report: unreadable line {line!r}")
        if key in figures:
            raise FlowError(f"corner report: {key} given twice")
        figures[key] = number(fields[-1], f"corner report {key}")
    wanted = [f"{kind}_{corner}" for kind in ("setup_slack_ns", "hold_slack_ns", "power_mw") for corner in CORNERS]
    wanted += ["cells", "cell_area_um2", "die_area_um2"]
    missing = [key for key in wanted if key not in figures]
    if missing:
        raise FlowError(f"corner report: missing {', '.join(missing)}")
    for key, value in figures.items():
        if "slack" in key and abs(value) > 1e3:
            raise FlowError(f"corner report: {key} = {value:g} ns, so no path was timed")
    if figures["cells"] < 1 or figures["cell_area_um2"] <= 0 or figures["die_area_um2"] < figures["cell_area_um2"]:
        raise FlowError("corner report: cell count or areas out of order")
    check_constraints(warnings)
    return figures


def check_constraints(warnings):
    """Fails on any check_setup warning but the missing input delay of an asynchronous input."""
    index = 0
    while index < len(warnings):
        line = warnings[index].strip()
        match = re.fullmatch(r"Warning: There (?:is|are) (\d+) input ports? missing set_input_delay\.", line)
        if not match:
            raise FlowError(f"constraint check: {line}")
        count = int(match.group(1))
        ports = [item.strip() for item in warnings[index + 1:index + 1 + count]]
        if len(ports) != count or set(ports) - ASYNCHRONOUS_INPUTS:
            raise FlowError(f"constraint check: inputs without input delay: {', '.join(ports) or 'not listed'}")
        index += 1 + count


def count_route_violations(text):
    """Violations in the detailed router's DRC report; an empty report has none."""
    count = 0
    for line in text.splitlines():
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not line.startswith((" ", "\t")):
            raise FlowError(f"route report: unreadable line {line.strip()!r}")
    return count


def combine(tops):
    """Worst slack at each corner over the tops, and the sum of their route violations."""
    if not tops:
        raise FlowError("no top to combine")
    combined = {}
    for kind in ("setup_slack", "hold_slack"):
        for corner in CORNERS:
            combined[f"{kind}_{corner}_ns"] = min(top[f"{kind}_ns_{corner}"] for top in tops.values())
    combined["route_violations"] = sum(int(top["route_violations"]) for top in tops.values())
    return combined


def child_cpu_s():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_top(top, work, threads, flow_home):
    """Runs the stock flow of one top in a fresh folder up to its final report."""
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    log = work / "make.log"
    target = work / "logs" / PLATFORM / top / "base" / "6_report.log"
    command = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={ROOT / 'flow' / top / 'config.mk'}",
               f"WORK_HOME={work}", f"NUM_CORES={threads}", str(target)]
    with open(log, "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, cwd=work)
    if result.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-15:]
        raise FlowError(f"{top}: the flow failed, see {log}:\n" + "\n".join(tail))
    return read_top(work / "reports" / PLATFORM / top / "base")


def read_top(reports):
    """Figures of one top from its final report and its detailed router's DRC report."""
    corners = reports / "6_corners.rpt"
    drc = reports / "5_route_drc.rpt"
    for path in (corners, drc):
        if not path.is_file():
            raise FlowError(f"no {path}")
    try:
        figures = parse_corners_report(corners.read_text())
        figures["route_violations"] = count_route_violations(drc.read_text())
    except FlowError as error:
        raise FlowError(f"{reports}: {error}") from None
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "runs" / "flow")))
    parser.add_argument("--threads", type=int, default=int(os.environ.get("OMP_NUM_THREADS", "1")),
                        help="threads of each OpenROAD step (default: OMP_NUM_THREADS, else 1)")
    parser.add_argument("--top", action="append", choices=TOPS, help="one top alone (default: both)")
    args = parser.parse_args()
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        print("flow: FLOW_HOME does not hold the OpenROAD flow", file=sys.stderr)
        return 1
    if args.threads < 1:
        print(f"flow: --threads {args.threads} is not a thread count", file=sys.stderr)
        return 1

    folder = Path(args.dir).resolve()
    tops = {}
    spent = {}
    failed = False
    for top in args.top or TOPS:
        start, mark = time.monotonic(), child_cpu_s()
        try:
            tops[top] = run_top(top, folder / top, args.threads, flow_home)
        except FlowError as error:
            print(f"flow: {error}", file=sys.stderr)
            failed = True
        spent[top] = (time.monotonic() - start, child_cpu_s() - mark)

    for top, figures in tops.items():
        for corner in CORNERS:
            print(f"{top}_setup_slack_{corner}_ns = {figures[f'setup_slack_ns_{corner}']:.4f}")
            print(f"{top}_hold_slack_{corner}_ns = {figures[f'hold_slack_ns_{corner}']:.4f}")
        print(f"{top}_route_violations = {figures['route_violations']}")
        print(f"{top}_cells = {int(figures['cells'])}")
        print(f"{top}_cell_area_um2 = {figures['cell_area_um2']:.1f}")
        print(f"{top}_die_area_um2 = {figures['die_area_um2']:.1f}")
        for corner in CORNERS:
            print(f"{top}_power_{corner}_mw = {figures[f'power_mw_{corner}']:.4f}")
    for top, (wall, cpu) in spent.items():
        print(f"{top}_wall_s = {wall:.0f}")
        print(f"{top}_cpu_s = {cpu:.0f}")
    print(f"threads = {args.threads}")
    if failed:
        return 1
    for name, value in combine(tops).items():
        print(f"{name} = {value:.4f}" if name.endswith("_ns") else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
