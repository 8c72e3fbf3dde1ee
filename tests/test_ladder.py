from pathlib import Path

import numpy as np
import pytest

from elam import spice

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "slicer_ladder.sp"
STAND_IN = ROOT / "tests" / "cases" / "ladder_slicer.spice"
FIGURES = ["dac_monotonic", "ladder_step_min_mv", "ladder_step_max_mv", "ladder_bottom_mv", "ladder_top_mv"]
VDD = spice.corners()["typical"]["vdd"]
UNIT = 10e3


def ladder_output(sources, legs):
    """Open-circuit output of an r-2r ladder: sources and leg resistances from the lsb up."""
    size = len(sources)
    conductance = np.zeros((size, size))
    current = np.zeros(size)
    conductance[0, 0] += 1 / (2 * UNIT)
    for node, (level, leg) in enumerate(zip(sources, legs)):
        conductance[node, node] += 1 / leg
        current[node] += level / leg
        if node + 1 < size:
            conductance[node, node] += 1 / UNIT
            conductance[node + 1, node + 1] += 1 / UNIT
            conductance[node, node + 1] -= 1 / UNIT
            conductance[node + 1, node] -= 1 / UNIT
    return np.linalg.solve(conductance, current)[-1]


def expected(positive_legs, negative_legs):
    """Gate differential g2 - g1 in mV at codes -128 to 127, and the deck's figures from it."""
    differential = []
    for code in range(-128, 128):
        bits = [((code + 256) >> bit) & 1 for bit in range(8)]
        positive = [VDD * bit for bit in bits[:7]] + [VDD * (1 - bits[7])]
        negative = [VDD * (1 - bit) for bit in bits[:7]] + [VDD * bits[7]]
        differential.append(1000 * (ladder_output(positive, positive_legs) - ladder_output(negative, negative_legs)))
    steps = np.diff(differential)
    return {
        "dac_monotonic": float(np.all(steps > 0.001)),
        "ladder_step_min_mv": steps.min(),
        "ladder_step_max_mv": steps.max(),
        "ladder_bottom_mv": differential[0],
        "ladder_top_mv": differential[-1],
    }


def legs(short=None):
    lengths = [2 * UNIT] * 8
    if short is not None:
        lengths[short] = UNIT
    return lengths


def run(tmp_path, monkeypatch, cell_text):
    cells = tmp_path / "cells.spice"
    cells.write_text(cell_text)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    figures = spice.run(DECK, tmp_path / "run", corner="typical")
    return dict(zip(FIGURES, spice.require(figures, FIGURES, DECK.name)))


def replaced(old, new):
    text = STAND_IN.read_text()
    assert text.count(old) == 1
    return text.replace(old, new)


def check(figures, answer):
    assert figures["dac_monotonic"] == answer["dac_monotonic"]
    for name in FIGURES[1:]:
        assert figures[name] == pytest.approx(answer[name], rel=1e-5, abs=1e-3)


def test_ideal_ladders_are_monotonic_with_equal_steps(tmp_path, monkeypatch):
    figures = run(tmp_path, monkeypatch, STAND_IN.read_text())
    lsb = 2000 * VDD / 256
    assert figures["dac_monotonic"] == 1
    assert figures["ladder_step_min_mv"] == pytest.approx(lsb, abs=1e-3)
    assert figures["ladder_step_max_mv"] == pytest.approx(lsb, abs=1e-3)
    assert figures["ladder_bottom_mv"] == pytest.approx(-255 * lsb / 2, rel=1e-5)
    assert figures["ladder_top_mv"] == pytest.approx(255 * lsb / 2, rel=1e-5)
    check(figures, expected(legs(), legs()))


def test_short_leg_of_bit_6_on_the_positive_ladder_steps_back(tmp_path, monkeypatch):
    figures = run(tmp_path, monkeypatch, replaced("rlp6 p6 ap6 20k", "rlp6 p6 ap6 10k"))
    answer = expected(legs(6), legs())
    assert answer["dac_monotonic"] == 0
    assert answer["ladder_step_min_mv"] < -10
    check(figures, answer)


def test_short_leg_of_bit_6_on_the_negative_ladder_steps_back(tmp_path, monkeypatch):
    figures = run(tmp_path, monkeypatch, replaced("rln6 n6 an6 20k", "rln6 n6 an6 10k"))
    answer = expected(legs(), legs(6))
    assert answer["dac_monotonic"] == 0
    check(figures, answer)


def test_short_leg_of_bit_2_moves_the_smallest_and_largest_steps(tmp_path, monkeypatch):
    figures = run(tmp_path, monkeypatch, replaced("rlp2 p2 ap2 20k", "rlp2 p2 ap2 10k"))
    answer = expected(legs(2), legs())
    check(figures, answer)


def test_a_dead_lsb_gives_flat_steps_and_fails(tmp_path, monkeypatch):
    text = replaced("ep0 p0 vss d0 vss 1", "ep0 p0 vss d0 vss 0")
    text = text.replace("en0 n0 vss vdd d0 1", "en0 n0 vss vdd vss 1")
    figures = run(tmp_path, monkeypatch, text)
    assert figures["dac_monotonic"] == 0
    assert figures["ladder_step_min_mv"] == pytest.approx(0, abs=1e-6)
    assert figures["ladder_step_max_mv"] == pytest.approx(2 * 2000 * VDD / 256, abs=1e-3)


def test_a_cell_without_the_threshold_gate_net_fails(tmp_path, monkeypatch):
    text = STAND_IN.read_text().replace(" g1", " gate1")
    with pytest.raises(spice.SimulationError):
        run(tmp_path, monkeypatch, text)


def test_a_garbled_cell_fails(tmp_path, monkeypatch):
    with pytest.raises(spice.SimulationError):
        run(tmp_path, monkeypatch, replaced("rrp3 ap3 ap4 10k", "rrp3 ap3 ap4 ten"))


def test_a_missing_figure_fails():
    with pytest.raises(spice.SimulationError, match="no figure ladder_step_max_mv"):
        spice.require({"dac_monotonic": 1, "ladder_step_min_mv": 2.7}, FIGURES, DECK.name)
