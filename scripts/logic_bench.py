#!/usr/bin/env python3
"""Logic bench: the training cases around the model's table, and the Icarus reset test.

python3 scripts/logic_bench.py [--dir RUN_FOLDER] [--table-command "python3 -m model.logic_table"]
                               [--simulator verilator|icarus]
"""
import argparse
import os
import re
import resource
import shlex
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from elam.logicsim import SIMULATORS, build_command, drop_precompiled_headers, required_tools  # noqa: E402,F401
from elam.logicsim import LogicSimError as BenchError  # noqa: E402

RTL = (ROOT / "rtl" / "sources.f").read_text().split()
TOPS = {"elam_rx": "elam_rx.sv", "elam_tx": "elam_tx.sv"}

CALIBRATION_LANE = 5
STUCK_LANE = 9
HALF_SKEW_PS = 200

# register cycles for training, and a simulated-time ceiling that ends any hang
TRAINING_CYCLES = 400000
LIMIT_NS = 20_000_000

# figures that a case prints as result lines, printed again by the bench under the same names
CASE_FIGURES = {
    "stopped_transmit": [f"stopped_{kind}_errors_{pattern}" for pattern in ("prbs7", "prbs15", "prbs31")
                         for kind in ("bit", "symbol")],
    "clock_stop": ["clock_stop_timed_out_bit_errors", "clock_stop_fresh_bit_errors", "clock_stop_fresh_cycles"],
    "late_answer": ["late_answer_first_read", "late_answer_second_read"],
    "status_reads": ["status_reads", "status_read_training_cycles"],
    "half_miss": ["half_miss_flag", "half_miss_mispaired_words"],
    "prbs15": ["prbs15_bit_errors", "prbs15_symbol_errors"],
    "prbs31": ["prbs31_bit_errors", "prbs31_symbol_errors"],
}


def parse_case_log(text):
    """Checks and results of one case's simulation log.

    Returns a dict with the failed check names, the failure count the bench reports, the
    tap and calibration flag where the case prints them, and every result line. A log without
    its failure count, with a count that disagrees with its failed checks, or with no check at
    all is an error.
    """
    checks = []
    results = {}
    for line in text.splitlines():
        match = re.fullmatch(r"check (\S+) (pass|FAIL)\b.*", line.strip())
        if match:
            checks.append((match.group(1), match.group(2) == "pass"))
            continue
        match = re.fullmatch(r"result (\w+) = (-?\d+)", line.strip())
        if match:
            if match.group(1) in results:
                raise BenchError(f"result {match.group(1)} printed twice")
            results[match.group(1)] = int(match.group(2))
        elif line.startswith("result "):
            raise BenchError(f"unreadable result line: {line.strip()!r}")
    if "failures" not in results:
        raise BenchError("no failure count in the log (the simulation did not finish)")
    if not checks:
        raise BenchError("no check in the log")
    failed = [name for name, passed in checks if not passed]
    if results["failures"] != len(failed):
        raise BenchError(f"the log reports {results['failures']} failures but lists {len(failed)} failed checks")
    return {"failed": failed, "failures": results["failures"], "tap": results.get("tap"),
            "calibration_flagged": results.get("calibration_flagged"), "results": results}


def case_figures(case, outcome):
    """The figures that a case must print, from its parsed log, in CASE_FIGURES order."""
    figures = {}
    for name in CASE_FIGURES.get(case, []):
        if name not in outcome["results"]:
            raise BenchError(f"case {case} printed no {name}")
        figures[name] = outcome["results"][name]
    return figures


def parse_reset_log(text, expected_outputs):
    """Count of unknown outputs from the reset test's log, which must have checked every output."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(unknown_outputs|outputs_checked) = (\d+)", line.strip())
        if match:
            found[match.group(1)] = int(match.group(2))
    if "unknown_outputs" not in found or "outputs_checked" not in found:
        raise BenchError("the reset test printed no result")
    if found["outputs_checked"] != expected_outputs:
        raise BenchError(f"the reset test checked {found['outputs_checked']} outputs of {expected_outputs}")
    return found["unknown_outputs"]


def top_outputs(source):
    """Names of the output ports of the module in a SystemVerilog file (ANSI port list)."""
    header = source.split(");", 1)[0]
    return re.findall(r"\boutput\s+logic\s*(?:\[[^\]]*\]\s*)?(\w+)", header)


def default_jobs(environment):
    """Simulations to run at once: OMP_NUM_THREADS when it is set (its first level), else every core."""
    setting = environment.get("OMP_NUM_THREADS")
    if setting is None or setting.strip() == "":
        return os.cpu_count() or 1
    try:
        jobs = int(setting.split(",")[0])
    except ValueError:
        raise BenchError(f"OMP_NUM_THREADS={setting!r} is not a thread count") from None
    if jobs < 1:
        raise BenchError(f"OMP_NUM_THREADS={setting!r} is not a thread count")
    return jobs


def child_cpu_s():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(command, log, cwd):
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=cwd, stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise BenchError(f"{' '.join(map(str, command))} failed with exit code {result.returncode}, see {log}")
    return Path(log).read_text()


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "logic")))
    parser.add_argument("--table-command", default=f"{shlex.quote(sys.executable)} -m model.logic_table")
    parser.add_argument("--jobs", type=int, help="simulations at once (default: OMP_NUM_THREADS, else the core count)")
    parser.add_argument("--simulator", choices=SIMULATORS, default="verilator", help="simulator of the training cases")
    args = parser.parse_args()
    try:
        jobs = args.jobs if args.jobs is not None else default_jobs(os.environ)
    except BenchError as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1
    if jobs < 1:
        print(f"logic_bench: --jobs {jobs} is not a job count", file=sys.stderr)
        return 1

    folder = Path(args.dir).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        for tool in required_tools(args.simulator):
            if shutil.which(tool) is None:
                raise BenchError(f"missing tool: {tool}")

        # tables from the model
        spent = {}
        mark = child_cpu_s()
        environment = dict(os.environ, PYTHONPATH=os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH")])))
        tables = {
            "good": [],
            "calibration": ["--calibration-fault", str(CALIBRATION_LANE)],
            "stuck3": ["--stuck-level", f"{STUCK_LANE}:3"],
            "stuck0": ["--stuck-level", f"{STUCK_LANE}:0"],
        }

        def table(item):
            name, options = item
            command = shlex.split(args.table_command) + [str(folder / f"table_{name}.txt")] + options
            result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
            if result.returncode != 0 or not (folder / f"table_{name}.txt").is_file():
                raise BenchError(f"table {name}: {' '.join(command)} failed: {result.stderr.strip()[-400:]}")

        with ThreadPoolExecutor(max_workers=jobs) as pool:
            list(pool.map(table, tables.items()))

        spent["tables"] = child_cpu_s() - mark

        # build
        mark = child_cpu_s()
        sources = [str(ROOT / "rtl" / name) for name in RTL]
        build, simulator = build_command(args.simulator, folder, sources, ROOT / "benches" / "logic" / "tb_logic.sv", jobs)
        run(build, folder / "build_logic.log", folder)
        drop_precompiled_headers(folder / "verilator")
        run(["iverilog", "-g2012", "-o", str(folder / "tb_reset.vvp"), "-s", "tb_reset", *sources,
             str(ROOT / "benches" / "logic" / "tb_reset.sv")], folder / "build_reset.log", folder)

        spent["builds"] = child_cpu_s() - mark

        def simulate(case, table, extra=()):
            command = [*simulator, f"+case={case}",
                       f"+table={folder / f'table_{table}.txt'}", f"+cycles={TRAINING_CYCLES}",
                       f"+stop_ns={LIMIT_NS}", *extra]
            return parse_case_log(run(command, folder / f"case_{case}_{table}.log", folder))

        # the fault-free case sets the tap that the other cases must keep
        mark = child_cpu_s()
        good = simulate("good", "good", [f"+trace={folder / 'training_trace.txt'}"])
        if good["tap"] is None:
            raise BenchError("the fault-free case printed no tap")
        tap = f"+expect_tap={good['tap']}"
        cases = [
            ("calibration", "calibration", [f"+fault_lane={CALIBRATION_LANE}", tap]),
            ("stuck", "stuck3", [f"+fault_lane={STUCK_LANE}", tap]),
            ("stuck", "stuck0", [f"+fault_lane={STUCK_LANE}", tap]),
            ("dead_clock", "good", []),
            ("reset", "good", [tap]),
            ("slip", "good", [tap]),
            ("half_early", "good", [tap, f"+half_skew_ps={-HALF_SKEW_PS}"]),
            ("half_late", "good", [tap, f"+half_skew_ps={HALF_SKEW_PS}"]),
            ("unanswered_read", "good", [tap]),
            ("silent_transmit", "good", []),
            ("measure_abort", "good", []),
            ("stopped_transmit", "good", [tap]),
            ("clock_stop", "good", [tap]),
            ("late_answer", "good", [tap]),
            ("status_reads", "good", [tap]),
            ("half_miss", "good", [tap]),
            ("prbs15", "good", [tap]),
            ("prbs31", "good", [tap]),
        ]
        with ThreadPoolExecutor(max_workers=jobs) as pool:
            outcomes = list(pool.map(lambda case: simulate(*case), cases))

        spent["cases"] = child_cpu_s() - mark
        mark = child_cpu_s()
        reset_log = run(["vvp", "-n", str(folder / "tb_reset.vvp")], folder / "reset.log", folder)
        expected_outputs = sum(len(top_outputs((ROOT / "rtl" / source).read_text())) for source in TOPS.values())
        unknown = parse_reset_log(reset_log, expected_outputs)
        spent["reset test"] = child_cpu_s() - mark
        figures = {}
        for (case, _, _), outcome in zip(cases, outcomes):
            figures.update(case_figures(case, outcome))
    except (BenchError, OSError) as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1

    failures = 0
    for (case, table, _), outcome in zip([("good", "good", [])] + cases, [good] + outcomes):
        failures += outcome["failures"]
        listed = ", ".join(outcome["failed"]) or "none"
        print(f"# case {case} on table {table}: {outcome['failures']} failed checks ({listed})")
    flagged = sum(1 for outcome in outcomes if outcome["calibration_flagged"] == 1)
    print(f"# trained tap {good['tap']}, training trace in {folder / 'training_trace.txt'}")
    print("# CPU s of " + ", ".join(f"{step} {seconds:.1f}" for step, seconds in spent.items()) + f" ({args.simulator})")
    for name, value in figures.items():
        print(f"{name} = {value}")
    print(f"failures = {failures}")
    print(f"calibration_failures_flagged = {flagged}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
