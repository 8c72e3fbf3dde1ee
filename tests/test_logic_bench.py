import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import logic_bench  # noqa: E402
import plot_training  # noqa: E402

CASE_LOG = """\
bench: training took 31200 register cycles, status 0x0072
check good_done pass status 0x0072
check good_mask FAIL mask 0xfdff expected 0xffff
result tap = 17
check good_tap_reference pass tap 17 reference 17
result calibration_flagged = 1
result failures = 1
"""


def test_case_log_known_answer():
    outcome = logic_bench.parse_case_log(CASE_LOG)
    assert outcome["failures"] == 1
    assert outcome["failed"] == ["good_mask"]
    assert outcome["tap"] == 17
    assert outcome["calibration_flagged"] == 1
    assert outcome["results"] == {"tap": 17, "calibration_flagged": 1, "failures": 1}


STOPPED_LOG = """\
check stopped_transmit_prbs7 pass 16384 bit and 8192 symbol errors against 16384 and 8192, status 0x6072
result stopped_bit_errors_prbs7 = 16384
result stopped_symbol_errors_prbs7 = 8192
result stopped_bit_errors_prbs15 = 16380
result stopped_symbol_errors_prbs15 = 8190
result stopped_bit_errors_prbs31 = 0
result stopped_symbol_errors_prbs31 = 0
result failures = 0
"""


def test_case_figures_known_answer():
    figures = logic_bench.case_figures("stopped_transmit", logic_bench.parse_case_log(STOPPED_LOG))
    assert list(figures) == ["stopped_bit_errors_prbs7", "stopped_symbol_errors_prbs7",
                             "stopped_bit_errors_prbs15", "stopped_symbol_errors_prbs15",
                             "stopped_bit_errors_prbs31", "stopped_symbol_errors_prbs31"]
    assert figures["stopped_bit_errors_prbs15"] == 16380
    assert figures["stopped_symbol_errors_prbs15"] == 8190
    assert figures["stopped_bit_errors_prbs31"] == 0


def test_case_figures_missing_figure_fails():
    log = STOPPED_LOG.replace("result stopped_symbol_errors_prbs31 = 0\n", "")
    with pytest.raises(logic_bench.BenchError):
        logic_bench.case_figures("stopped_transmit", logic_bench.parse_case_log(log))


def test_case_figures_garbled_figure_fails():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_case_log(STOPPED_LOG.replace("prbs31 = 0", "prbs31 = none"))


def test_every_case_with_figures_runs():
    source = (Path(__file__).resolve().parent.parent / "scripts" / "logic_bench.py").read_text()
    for case in logic_bench.CASE_FIGURES:
        assert f'("{case}", "good"' in source


def test_case_log_without_count_fails():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_case_log(CASE_LOG.replace("result failures = 1\n", ""))


def test_case_log_count_must_match_checks():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_case_log(CASE_LOG.replace("result failures = 1", "result failures = 0"))


def test_case_log_garbled_result_fails():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_case_log(CASE_LOG.replace("result tap = 17", "result tap = seventeen"))


def test_case_log_without_checks_fails():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_case_log("result failures = 0\n")


VERILATOR_LOG = CASE_LOG.replace("result failures = 1\n", """result failures = 1
- benches/logic/tb_logic.sv:752: Verilog $finish
- S i m u l a t i o n   R e p o r t: Verilator 5.046 2026-02-28
- Verilator: $finish at 957us; walltime 2.466 s; speed 388.534 us/s
- Verilator: cpu 2.464 s on 1 threads; allocated 8 MB
""")


def test_case_log_with_verilator_report():
    assert logic_bench.parse_case_log(VERILATOR_LOG) == logic_bench.parse_case_log(CASE_LOG)


def test_tools_of_each_simulator():
    assert logic_bench.required_tools("verilator") == ["verilator", "iverilog", "vvp"]
    assert logic_bench.required_tools("icarus") == ["iverilog", "vvp"]
    with pytest.raises(logic_bench.BenchError):
        logic_bench.required_tools("nosim")


def test_verilator_build_and_run_commands(tmp_path):
    build, runner = logic_bench.build_command("verilator", tmp_path, ["a.sv", "b.sv"], Path("tb.sv"), 1)
    assert build[:3] == ["verilator", "--binary", "--timing"]
    assert build[build.index("-j") + 1] == "1"
    assert build[build.index("--unroll-count") + 1] == "1"
    assert build[build.index("--top-module") + 1] == "tb_logic"
    assert build[-3:] == ["a.sv", "b.sv", "tb.sv"]
    assert not any("march" in word for word in build)
    assert runner == [str(tmp_path / "verilator" / "tb_logic")]
    build, _ = logic_bench.build_command("verilator", tmp_path, ["a.sv"], Path("tb.sv"), 3)
    assert build[build.index("-j") + 1] == "3"


def test_icarus_build_and_run_commands(tmp_path):
    build, runner = logic_bench.build_command("icarus", tmp_path, ["a.sv", "b.sv"], Path("tb.sv"), 1)
    assert build == ["iverilog", "-g2012", "-o", str(tmp_path / "tb_logic.vvp"), "-s", "tb_logic", "a.sv", "b.sv", "tb.sv"]
    assert runner == ["vvp", "-n", str(tmp_path / "tb_logic.vvp")]


def test_unknown_simulator_fails(tmp_path):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.build_command("nosim", tmp_path, ["a.sv"], Path("tb.sv"), 1)


def test_missing_verilator_fails(tmp_path, monkeypatch, capsys):
    real_which = logic_bench.shutil.which
    monkeypatch.setattr(logic_bench.shutil, "which", lambda tool: None if tool == "verilator" else real_which(tool))
    monkeypatch.setattr(sys, "argv", ["logic_bench.py", "--dir", str(tmp_path), "--jobs", "1"])
    assert logic_bench.main() == 1
    assert "missing tool: verilator" in capsys.readouterr().err
    assert not list(tmp_path.glob("table_*"))


def test_precompiled_headers_dropped_and_the_model_kept(tmp_path):
    for name in ("Vtb_logic__pch.h.fast.gch", "Vtb_logic__pch.h.slow.gch", "Vtb_logic__ALL.a", "tb_logic"):
        (tmp_path / name).write_text("x")
    logic_bench.drop_precompiled_headers(tmp_path)
    assert sorted(path.name for path in tmp_path.iterdir()) == ["Vtb_logic__ALL.a", "tb_logic"]
    logic_bench.drop_precompiled_headers(tmp_path / "none")


def test_jobs_follow_omp_num_threads():
    assert logic_bench.default_jobs({"OMP_NUM_THREADS": "1"}) == 1
    assert logic_bench.default_jobs({"OMP_NUM_THREADS": "3"}) == 3
    assert logic_bench.default_jobs({"OMP_NUM_THREADS": "4,2"}) == 4


def test_jobs_without_omp_num_threads_take_every_core(monkeypatch):
    monkeypatch.setattr(logic_bench.os, "cpu_count", lambda: 5)
    assert logic_bench.default_jobs({}) == 5
    assert logic_bench.default_jobs({"OMP_NUM_THREADS": ""}) == 5


@pytest.mark.parametrize("setting", ["two", "0", "-1", "1.5"])
def test_jobs_garbled_omp_num_threads_fails(setting):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.default_jobs({"OMP_NUM_THREADS": setting})


def test_reset_log_known_answer():
    text = "unknown output elam_rx.rx_data\noutputs_checked = 17\nunknown_outputs = 1\n"
    assert logic_bench.parse_reset_log(text, 17) == 1
    assert logic_bench.parse_reset_log(text.replace("= 1\n", "= 0\n"), 17) == 0


def test_reset_log_missing_or_short_fails():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_reset_log("outputs_checked = 17\n", 17)
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_reset_log("outputs_checked = 16\nunknown_outputs = 0\n", 17)


def test_top_outputs_lists_every_output():
    source = """module top #(parameter int N = 4) (
  input  logic clock,
  output logic [N-1:0] data,
  output logic done,
  input  logic [3:0] select
);
  logic inner;
endmodule
"""
    assert logic_bench.top_outputs(source) == ["data", "done"]


def test_rtl_tops_have_their_outputs():
    root = Path(__file__).resolve().parent.parent / "rtl"
    assert len(logic_bench.top_outputs((root / "elam_rx.sv").read_text())) == 12
    assert len(logic_bench.top_outputs((root / "elam_tx.sv").read_text())) == 6


def test_trace_known_answer(tmp_path):
    trace = tmp_path / "trace.txt"
    trace.write_text("100 1 0 0 0 0 0 0 0\n250 2 0 -3 127 127 127 127 127\n900 3 12 -3 5 -7 2 4 -1\n")
    rows = plot_training.read_trace(trace)
    assert rows[1] == (250, 2, 0, -3, 127, 127, 127, 127, 127)
    assert [row[2] for row in rows] == [0, 0, 12]


@pytest.mark.parametrize("text", [
    "100 1 0 0 0 0 0 0 0\n",
    "100 1 0 0 0 0 0 0 0\n200 1 0 0 0 0 0 0\n",
    "100 1 0 0 0 0 0 0 0\n200 1 0 0 0 0 0 0 x\n",
    "100 1 0 0 0 0 0 0 0\n50 1 0 0 0 0 0 0 0\n",
    "100 1 0 0 0 0 0 0 0\n200 1 0 0 0 0 0 0 200\n",
])
def test_trace_garbled_fails(tmp_path, text):
    trace = tmp_path / "trace.txt"
    trace.write_text(text)
    with pytest.raises(ValueError):
        plot_training.read_trace(trace)


def test_trace_missing_fails(tmp_path):
    with pytest.raises(OSError):
        plot_training.read_trace(tmp_path / "none.txt")


import logic_cells  # noqa: E402

YOSYS_STAT = """\
=== elam_tx ===

        +----------Local Count, excluding submodules.
        |        +-Local Area, excluding submodules.
     1186        - cells
     1140 2.31E+04 cells
      700 1.15E+04   sg13g2_dfrbpq_1
"""


def test_cell_count_takes_the_mapped_count():
    assert logic_cells.cell_count(YOSYS_STAT) == 1140


def test_cell_count_missing_fails():
    with pytest.raises(ValueError):
        logic_cells.cell_count("=== elam_tx ===\n   1186 wires\n")
