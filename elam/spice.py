import os
import re
import resource
import signal
import subprocess
import tempfile
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
OSDI = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
INCLUDE = re.compile(r"^\s*\.include\s+\"?([^\"\s]+)\"?\s*$", re.IGNORECASE)
END = re.compile(r"^\s*\.end\s*$", re.IGNORECASE)
FATAL = re.compile(r"(^|\s)(error|fatal)\b|no such vector|simulation\(s\) aborted|timestep too small|doAnalyses", re.IGNORECASE)

# cpu seconds allowed to one ngspice run, by deck name. The lane deck took up to 1,745 s
# at fast in a sign-off run with every core busy and a block deck up to about 440 s, so
# each limit leaves several times a normal run before a hung one is stopped.
CPU_LIMITS = {
    "lane": 8000,
    "vref_lanes": 8000,
    "two_lane_reset": 3600,
    "slicer_trim": 3600,
}
DEFAULT_CPU_LIMIT = 1800


class SimulationError(RuntimeError):
    pass


def config():
    with open(ROOT / "signoff" / "elam.toml", "rb") as handle:
        return tomllib.load(handle)


def corners(crossed=True):
    """The locked corners, and the crossed corners of hand runs after them."""
    files = [ROOT / "signoff" / "elam.limits.toml"]
    if crossed:
        files.append(ROOT / "benches" / "crossed_corners.toml")
    table = {}
    for path in files:
        with open(path, "rb") as handle:
            for corner in tomllib.load(handle)["corner"]:
                table.setdefault(corner["name"], corner)
    return table


def leaf_cells():
    return list(config()["library"]["cells"])


def leaf_file(cell):
    return ROOT / "circuits" / f"{cell}.sp"


def corner_header(name, **params):
    """Model header for a run outside signoff, in the form that signoff writes."""
    corner = corners()[name]
    values = {"vdd": corner["vdd"], **corner.get("params", {}), **params}
    process = corner["process"]
    res, cap, hbt = (corner.get(key, "typ") for key in ("res", "cap", "hbt"))
    lines = [
        f"* {name}",
        f".lib {MODELS}/cornerMOSlv.lib mos_{process}",
        f".lib {MODELS}/cornerMOShv.lib mos_{process}",
        f".lib {MODELS}/cornerRES.lib res_{res}",
        f".lib {MODELS}/cornerCAP.lib cap_{cap}",
        f".lib {MODELS}/cornerHBT.lib hbt_{hbt}",
        f".lib {MODELS}/cornerDIO.lib dio_{process}",
        f".include {MODELS}/sg13g2_bondpad.lib",
        ".option seed=1",
        f".temp {corner['temp']}",
    ]
    lines += [f".param {key}={value}" for key, value in values.items()]
    return "\n".join(lines) + "\n"


def extracted_cells():
    """Cells that signoff simulates from the project's own extraction, by name."""
    return {cell["name"]: ROOT / cell["extracted"] for cell in config().get("cell", []) if cell.get("extracted")}


def hand_netlist():
    """The leaf cells as signoff hands them over, for runs outside signoff."""
    extracted = extracted_cells()
    parts = ["* leaf cells, read from circuits/ and the extracted layouts"]
    for cell in leaf_cells():
        path = extracted.get(cell, leaf_file(cell))
        if not path.exists():
            hint = " (make extract writes it)" if cell in extracted else ""
            raise SimulationError(f"cell {cell}: no netlist {path}{hint}")
        parts.append(path.read_text())
    return "\n".join(parts) + "\n"


def write_spiceinit(folder):
    folder.mkdir(parents=True, exist_ok=True)
    lines = [
        "set num_threads=1",
        "set ng_nomodcheck",
        "set norefvalue",
        "set numdgt=10",
    ]
    lines += [f"osdi {OSDI}/{name}" for name in ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")]
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def _inline(path, leaves, seen, run_dir):
    """Deck text with hierarchy files inlined and leaf cells dropped.

    Leaf cells come from the netlist that signoff hands over (schematic or
    extracted), so a hierarchy file's own include of a leaf must not win.
    """
    out = []
    for line in path.read_text().splitlines():
        match = INCLUDE.match(line)
        if not match:
            out.append(line)
            continue
        target = Path(match.group(1))
        if not target.is_absolute() and (run_dir / target).exists():
            out.append(line)
            continue
        if not target.is_absolute():
            local = (path.parent / target).resolve()
            target = local if local.exists() else (ROOT / target).resolve()
        if target in leaves:
            out.append(f"* {target.name} comes from the cell netlist")
            continue
        if not target.exists():
            raise SimulationError(f"{path}: included file {match.group(1)} not found")
        if target in seen:
            continue
        seen.add(target)
        out.append(f"* from {target.relative_to(ROOT) if ROOT in target.parents else target}")
        out.extend(_inline(target, leaves, seen, run_dir))
    return out


def assemble(deck, run_dir, header, netlist, extra=""):
    """Write the run deck: title, models, cells, the deck's own lines, then extra.

    extra goes in just before the deck's .end, so that a .csparam or .param in it
    overrides the deck's own default of the same name.
    """
    deck = Path(deck).resolve()
    leaves = {leaf_file(cell).resolve() for cell in leaf_cells()}
    inlined = _inline(deck, leaves, set(), Path(run_dir))
    title, own = inlined[0], inlined[1:]
    if extra:
        ends = [k for k, line in enumerate(own) if END.match(line)]
        at = ends[-1] if ends else len(own)
        own = own[:at] + extra.rstrip("\n").splitlines() + own[at:]
    target = Path(run_dir) / deck.name
    target.write_text("\n".join([title, f".include {header}", f".include {netlist}"] + own) + "\n")
    return target


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def cpu_limit_of(deck):
    return CPU_LIMITS.get(Path(deck).stem, DEFAULT_CPU_LIMIT)


def run(deck, run_dir, corner=None, params=None, extra="", cpu_limit=None, usage=None):
    """Run one deck in run_dir and return the figures that it echoes.

    Under signoff the header and the cell netlist are the ones it hands over.
    By hand they are written here from the corner table and circuits/.
    The run's CPU seconds are added to usage["cpu_s"] when usage is given.
    A run that reaches cpu_limit CPU seconds (by default the deck's own from
    CPU_LIMITS) is stopped and fails.
    """
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ)
    header = env.get("SIGNOFF_HEADER")
    netlist = env.get("SIGNOFF_NETLIST")
    if not header or params:
        header_path = run_dir / "header.spice"
        if header:
            text = Path(header).read_text()
            for key, value in (params or {}).items():
                text = re.sub(rf"^\.param {key}=.*$", f".param {key}={value}", text, flags=re.M)
                if f".param {key}=" not in text:
                    text += f".param {key}={value}\n"
            header_path.write_text(text)
        else:
            header_path.write_text(corner_header(corner or "typical", **(params or {})))
        header = str(header_path)
    if not netlist:
        netlist_path = run_dir / "cells.spice"
        netlist_path.write_text(hand_netlist())
        netlist = str(netlist_path)
    if "SPICE_USERINIT_DIR" not in env:
        write_spiceinit(run_dir / "spiceinit")
        env["SPICE_USERINIT_DIR"] = str(run_dir / "spiceinit")
    env.setdefault("PDK", "ihp-sg13g2")
    env.setdefault("PDK_ROOT", str(PDK_ROOT))
    target = assemble(deck, run_dir, header, netlist, extra)
    log = run_dir / (target.stem + ".log")
    limit = int(cpu_limit or cpu_limit_of(deck))
    returncode, stdout, stderr, cpu = _ngspice(target.name, run_dir, env, limit)
    if usage is not None:
        usage["cpu_s"] = usage.get("cpu_s", 0.0) + cpu
    log.write_text(stdout + "\n" + stderr)
    if returncode is None:
        raise SimulationError(f"{target.name}: stopped at its CPU limit of {limit} s after {cpu:.0f} CPU s, see {log}")
    if returncode != 0:
        raise SimulationError(f"{target.name}: ngspice exited {returncode}, see {log}")
    for line in (stdout + stderr).splitlines():
        if FATAL.search(line) and "warning" not in line.lower():
            raise SimulationError(f"{target.name}: {line.strip()} (see {log})")
    return parse_figures(stdout)


def _ngspice(name, run_dir, env, cpu_limit):
    """Exit code (None when stopped at cpu_limit), output and CPU seconds of one batch run.

    The child is reaped with wait4 so that its own CPU time is read, since decks
    run side by side in threads and the process-wide child times mix them.
    """
    with tempfile.TemporaryFile("w+") as out, tempfile.TemporaryFile("w+") as err:
        process = subprocess.Popen(["ngspice", "-b", name], cwd=run_dir, env=env, stdout=out, stderr=err, text=True)
        _limit_cpu(process.pid, cpu_limit)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        out.seek(0)
        err.seek(0)
        cpu = usage.ru_utime + usage.ru_stime
        stopped = process.returncode == -signal.SIGXCPU or (process.returncode == -signal.SIGKILL and cpu >= cpu_limit)
        returncode = None if stopped else process.returncode
        return returncode, out.read(), err.read(), cpu


def _limit_cpu(pid, seconds):
    """SIGXCPU at the limit, SIGKILL 30 s later, and no core file.

    The limit is set on the running child, not in a preexec_fn, which can deadlock
    while other threads start decks. It counts the CPU time used before it was set.
    """
    _, ceiling = resource.getrlimit(resource.RLIMIT_CPU)
    hard = seconds + 30 if ceiling == resource.RLIM_INFINITY else min(seconds + 30, ceiling)
    try:
        resource.prlimit(pid, resource.RLIMIT_CORE, (0, 0))
        resource.prlimit(pid, resource.RLIMIT_CPU, (min(seconds, hard), hard))
    except ProcessLookupError:
        pass


def require(figures, names, deck):
    missing = [name for name in names if name not in figures]
    if missing:
        raise SimulationError(f"{deck}: no figure {', '.join(missing)}")
    return [figures[name] for name in names]
