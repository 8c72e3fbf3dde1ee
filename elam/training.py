import re
import shutil
import subprocess
from pathlib import Path

from elam import logicsim, spice
from model import logic_table, receiver

ROOT = Path(__file__).resolve().parent.parent
RTL = (ROOT / "rtl" / "sources.f").read_text().split()
SLICER_ORDER = ("a0", "a1", "a2", "b0", "b1", "b2")
LANE = 0

# register cycles for training, and a simulated-time ceiling that ends any hang
TRAINING_CYCLES = 400000
LIMIT_NS = 20_000_000


def parse_training(text, lane=LANE):
    """Tap and one lane's six slicer codes from the fault-free case's log, which must have passed."""
    failures = re.findall(r"^result failures = (\d+)$", text, re.MULTILINE)
    if len(failures) != 1:
        raise spice.SimulationError("training: the logic bench printed no single failure count")
    if int(failures[0]) != 0:
        failed = re.findall(r"^check (\S+) FAIL", text, re.MULTILINE)
        raise spice.SimulationError(f"training: {failures[0]} failed checks on the model ({', '.join(failed)})")
    taps = re.findall(r"^result tap = (\d+)$", text, re.MULTILINE)
    if len(taps) != 1:
        raise spice.SimulationError("training: no single trained tap in the log")
    codes = re.findall(rf"^lane {lane} codes ((?:-?\d+ ?){{6}})$", text, re.MULTILINE)
    if len(codes) != 1:
        raise spice.SimulationError(f"training: no codes of lane {lane} in the log")
    values = [int(value) for value in codes[0].split()]
    if any(not -128 <= value <= 127 for value in values):
        raise spice.SimulationError(f"training: lane {lane} codes {values} are not 8-bit")
    return int(taps[0]), dict(zip(SLICER_ORDER, values))


def train(folder, settings, figures):
    """Train the logic on the model of this corner, with lane 0 as the simulated lane.

    The model's table is built from the blocks run at the corner, lane 0 without
    spread and the other fifteen around it, and the fault-free case of the logic
    bench trains on it in Verilator. Its tap is the slice's, and lane 0's codes go
    to the transistor lane's slicers.
    """
    run_dir = Path(folder) / "training"
    run_dir.mkdir(parents=True, exist_ok=True)
    if shutil.which("verilator") is None:
        raise spice.SimulationError("training: missing tool verilator")
    base = receiver.from_blocks(Path(folder) / "blocks", figures, settings)
    table = run_dir / "table.txt"
    logic_table.write(table, *logic_table.build(base, nominal_lane=LANE))

    sources = [str(ROOT / "rtl" / name) for name in RTL]
    build_command, simulator = logicsim.build_command("verilator", run_dir, sources,
                                                      ROOT / "benches" / "logic" / "tb_logic.sv", 1)
    build = subprocess.run(build_command, cwd=run_dir, capture_output=True, text=True)
    (run_dir / "build.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        raise spice.SimulationError(f"training: verilator failed, see {run_dir / 'build.log'}")
    logicsim.drop_precompiled_headers(run_dir / "verilator")
    command = [*simulator, "+case=good", f"+table={table}",
               f"+cycles={TRAINING_CYCLES}", f"+stop_ns={LIMIT_NS}", f"+trace={run_dir / 'training_trace.txt'}"]
    result = subprocess.run(command, cwd=run_dir, capture_output=True, text=True)
    log = run_dir / "training.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise spice.SimulationError(f"training: the testbench exited {result.returncode}, see {log}")
    tap, codes = parse_training(log.read_text())
    return tap, codes, base
