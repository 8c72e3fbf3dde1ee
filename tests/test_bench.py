import argparse
import importlib.util
from pathlib import Path

import pytest

from elam import blocks
from model import slicer

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("bench_script", ROOT / "scripts" / "bench.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def arguments(*param):
    return argparse.Namespace(corner="typical", param=list(param))


def test_signoff_environment_sets_the_lane_corner(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "slow")
    monkeypatch.setenv("SIGNOFF_TEMP", "125")
    settings, _ = bench.corner_settings(arguments())
    assert settings["corner"] == "slow"
    assert settings["temp"] == 125


def test_training_corner_ignores_the_lane_environment(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "slow")
    monkeypatch.setenv("SIGNOFF_TEMP", "125")
    monkeypatch.setenv("SIGNOFF_VDDTX", "1.14")
    settings, _ = bench.corner_settings(arguments(), "slow_cold")
    assert settings["corner"] == "slow_cold"
    assert settings["temp"] == -40
    assert settings["vddtx"] == 1.26


def test_parameters_override_both_corners(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    lane, overrides = bench.corner_settings(arguments("vddtx=1.14"))
    trained, _ = bench.corner_settings(arguments("vddtx=1.14"), "slow_cold")
    assert overrides == {"vddtx": "1.14"}
    assert lane["vddtx"] == trained["vddtx"] == 1.14


def test_unknown_training_corner_fails():
    with pytest.raises(KeyError):
        bench.corner_settings(arguments(), "nocorner")


def test_jobs_follow_the_cores_that_signoff_grants(monkeypatch):
    monkeypatch.setattr(bench.os, "cpu_count", lambda: 8)
    assert bench.default_jobs({"OMP_NUM_THREADS": "1"}) == 1
    assert bench.default_jobs({"OMP_NUM_THREADS": "4"}) == 4
    assert bench.default_jobs({"OMP_NUM_THREADS": "2,1"}) == 2


def test_jobs_without_a_grant_are_the_machine_cores(monkeypatch):
    monkeypatch.setattr(bench.os, "cpu_count", lambda: 6)
    assert bench.default_jobs({}) == 6
    assert bench.default_jobs({"OMP_NUM_THREADS": ""}) == 6
    monkeypatch.setattr(bench.os, "cpu_count", lambda: None)
    assert bench.default_jobs({}) == 1


@pytest.mark.parametrize("granted", ["0", "many", "-2", "1.5"])
def test_garbled_thread_count_fails(granted):
    with pytest.raises(ValueError):
        bench.default_jobs({"OMP_NUM_THREADS": granted})


def figures_of(deck, lane_only):
    return {name: 1.0 for name in blocks.required(deck, lane_only)}


@pytest.fixture
def simulated(monkeypatch):
    """spice.run that records each call and spends 10 s on the first deck, 20 s on the second and so on."""
    calls = []

    def run(deck, run_dir, corner=None, params=None, extra="", cpu_limit=None, usage=None):
        name = f"benches/{Path(deck).name}"
        calls.append((name, extra))
        usage["cpu_s"] = usage.get("cpu_s", 0.0) + 10.0 * len(calls)
        return figures_of(name, extra == bench.LANE_ONLY)

    monkeypatch.setattr(bench.spice, "run", run)
    monkeypatch.setattr(bench, "block_figures", lambda raw, folder, lane_only: blocks.printed_figures(raw, lane_only))
    return calls


def test_lane_runs_only_the_cut_decks_in_their_lane_only_form(simulated, tmp_path):
    figures = bench.run_blocks(bench.LANE_DECKS, {"corner": "typical"}, tmp_path, 1, {}, lane_only=True)
    assert [deck for deck, _ in simulated] == bench.LANE_DECKS
    cut = {deck for deck, extra in simulated if extra == bench.LANE_ONLY}
    assert cut == {"benches/slicer_timing.sp", "benches/slicer_dac.sp"}
    assert all(extra in ("", bench.LANE_ONLY) for _, extra in simulated)
    assert "slicer_memory_mv" not in figures and "dac_cm_move_mv" not in figures
    assert figures["slicer_aperture_p96_ps"] == 1.0


def test_blocks_runs_every_deck_in_full(simulated, tmp_path):
    figures = bench.run_blocks(bench.BLOCK_DECKS, {"corner": "typical"}, tmp_path, 1, {})
    assert [deck for deck, _ in simulated] == bench.BLOCK_DECKS
    assert all(extra == "" for _, extra in simulated)
    assert figures["slicer_memory_mv"] == 1.0 and figures["dac_cm_move_mv"] == 1.0


def test_each_deck_prints_its_own_cpu_and_the_bench_their_sum(simulated, tmp_path):
    figures = bench.run_blocks(bench.LANE_DECKS, {"corner": "typical"}, tmp_path, 1, {}, lane_only=True)
    assert figures["slicer_timing_cpu_s"] == 10.0
    assert figures["slicer_dac_cpu_s"] == 20.0
    assert figures["return_loss_cpu_s"] == 100.0
    assert figures["block_cpu_s"] == sum(10.0 * k for k in range(1, len(bench.LANE_DECKS) + 1))
    assert not any("shared" in name or "cached" in name for name in figures)


def test_a_failed_deck_fails_the_bench(monkeypatch, tmp_path):
    def run(deck, run_dir, usage=None, **options):
        usage["cpu_s"] = 1.0
        if Path(deck).name == "clk_rx.sp":
            raise bench.spice.SimulationError("clk_rx.sp: ngspice exited 1")
        return figures_of(f"benches/{Path(deck).name}", False)

    monkeypatch.setattr(bench.spice, "run", run)
    with pytest.raises(bench.spice.SimulationError, match="clk_rx"):
        bench.run_blocks(bench.LANE_DECKS, {"corner": "typical"}, tmp_path, 2, {})


def full_figures(decks, lane_only=False):
    return {deck: figures_of(deck, lane_only) for deck in decks}


def test_cut_figures_pass_only_as_the_lane_only_form():
    raw = full_figures(blocks.LANE_DECKS, lane_only=True)
    assert blocks.printed_figures(raw, lane_only=True)["dac_threshold_0_mv"] == 1.0
    raw.update(full_figures(["benches/vref_cal.sp", "benches/demux4.sp"]))
    with pytest.raises(bench.spice.SimulationError, match="slicer_timing.sp: no figure slicer_aperture_outer_ps"):
        blocks.printed_figures(raw)


@pytest.mark.parametrize("lane_only", [False, True])
def test_a_missing_grid_figure_fails(lane_only):
    raw = full_figures(blocks.LANE_DECKS if lane_only else blocks.BLOCK_DECKS, lane_only)
    del raw["benches/slicer_dac.sp"]["dac_threshold_p48_mv"]
    with pytest.raises(bench.spice.SimulationError, match="slicer_dac.sp: no figure dac_threshold_p48_mv"):
        blocks.printed_figures(raw, lane_only)


def test_a_deck_that_did_not_run_fails_either_bench():
    raw = full_figures(blocks.BLOCK_DECKS)
    del raw["benches/demux4.sp"]
    with pytest.raises(bench.spice.SimulationError, match="demux4.sp did not run"):
        blocks.printed_figures(raw)
    raw = full_figures(blocks.LANE_DECKS, lane_only=True)
    del raw["benches/clk_delay.sp"]
    with pytest.raises(bench.spice.SimulationError, match="clk_delay.sp did not run"):
        blocks.printed_figures(raw, lane_only=True)


def test_the_lane_runs_no_deck_that_it_does_not_read():
    raw = full_figures(blocks.LANE_DECKS, lane_only=True)
    raw["benches/vref_cal.sp"] = figures_of("benches/vref_cal.sp", False)
    with pytest.raises(bench.spice.SimulationError, match="vref_cal.sp: not a deck of this bench"):
        blocks.printed_figures(raw, lane_only=True)


def test_a_figure_printed_by_two_decks_fails():
    raw = full_figures(blocks.LANE_DECKS, lane_only=True)
    raw["benches/tx_skew.sp"]["clock_vref_mv"] = 2.0
    with pytest.raises(bench.spice.SimulationError, match="clock_vref_mv is printed by two decks"):
        blocks.printed_figures(raw, lane_only=True)


def test_the_lane_only_form_reads_every_figure_of_the_model_grid():
    needed = set(slicer.threshold_names()) | set(slicer.aperture_names())
    cut = set(blocks.LANE_ONLY_FIGURES["benches/slicer_timing.sp"]) | set(blocks.LANE_ONLY_FIGURES["benches/slicer_dac.sp"])
    assert needed <= cut


@pytest.mark.parametrize("deck", sorted(blocks.LANE_ONLY_FIGURES))
def test_each_cut_deck_defaults_to_its_full_form(deck):
    text = (ROOT / deck).read_text()
    assert text.count(".csparam lane_only=0") == 1
    for name in blocks.LANE_ONLY_FIGURES[deck]:
        assert f'echo "{name} = ' in text
