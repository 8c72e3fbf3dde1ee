from pathlib import Path

SIMULATORS = ("verilator", "icarus")


class LogicSimError(Exception):
    pass


def required_tools(simulator):
    """Programs the bench calls: the training cases' simulator, and Icarus for the reset test."""
    if simulator not in SIMULATORS:
        raise LogicSimError(f"unknown simulator {simulator!r}")
    tools = ["iverilog", "vvp"]
    if simulator == "verilator":
        tools.insert(0, "verilator")
    return tools


def build_command(simulator, folder, sources, testbench, jobs):
    """Command that compiles the training testbench, and the command that runs its executable."""
    if simulator == "icarus":
        image = folder / "tb_logic.vvp"
        return (["iverilog", "-g2012", "-o", str(image), "-s", "tb_logic", *sources, str(testbench)],
                ["vvp", "-n", str(image)])
    if simulator == "verilator":
        # loops stay rolled: unrolled, the checks of the testbench make 21 MB of C++ that took
        # 185 s to compile, against 2.5 MB and 56 s, for no gain in the run
        objects = folder / "verilator"
        return (["verilator", "--binary", "--timing", "-j", str(jobs), "--unroll-count", "1",
                 "-Wno-lint", "-Wno-style", "-Wno-TIMESCALEMOD", "--top-module", "tb_logic",
                 "--Mdir", str(objects), "-o", "tb_logic", *sources, str(testbench)],
                [str(objects / "tb_logic")])
    raise LogicSimError(f"unknown simulator {simulator!r}")


def drop_precompiled_headers(objects):
    """Remove a Verilator build's precompiled headers, 150 MB that no later step reads."""
    for header in Path(objects).glob("*.gch"):
        header.unlink()
