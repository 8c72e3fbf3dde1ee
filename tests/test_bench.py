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


def busy_until(deck_calls):
    """run_one that finds each deck busy for its given number of calls without waiting."""
    calls = []

    def run_one(deck, wait):
        calls.append((deck, wait))
        if not wait and deck_calls.get(deck, 0) > 0:
            deck_calls[deck] -= 1
            raise bench.runcache.Busy(deck)
        return f"ran {deck}"

    return run_one, calls


def test_busy_decks_go_to_the_back_and_every_deck_runs_once():
    run_one, calls = busy_until({"b": 1})
    results = bench.share_decks(["a", "b", "c"], run_one, 1)
    assert results == {"a": "ran a", "b": "ran b", "c": "ran c"}
    assert list(results) == ["a", "b", "c"]
    assert calls == [("a", False), ("b", False), ("c", False), ("b", False)]


def test_a_thread_waits_only_when_every_deck_left_is_busy():
    run_one, calls = busy_until({"a": 5, "b": 5})
    results = bench.share_decks(["a", "b"], run_one, 1)
    assert set(results) == {"a", "b"}
    assert calls[:3] == [("a", False), ("b", False), ("a", True)]
    assert calls[3:] == [("b", False), ("b", True)]


def test_a_failed_deck_fails_the_bench():
    def run_one(deck, wait):
        if deck == "bad":
            raise bench.spice.SimulationError("bad: ngspice exited 1")
        return deck

    with pytest.raises(bench.spice.SimulationError, match="bad"):
        bench.share_decks(["good", "bad", "other"], run_one, 2)
