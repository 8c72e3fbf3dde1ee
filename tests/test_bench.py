import argparse
import importlib.util
from pathlib import Path

import pytest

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
