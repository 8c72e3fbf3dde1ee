import numpy as np
import pytest

from elam import lane, replay
from elam.spice import SimulationError


def small_wave():
    time = np.arange(0, 10e-9, 1e-9)
    return {
        "time": time,
        "ctlep": 0.3 + 0.01 * np.arange(10),
        "ctlen": 0.3 - 0.01 * np.arange(10),
        "cka": np.where(np.arange(10) % 2, 1.2, 0.0),
        "ckb": np.where(np.arange(10) % 2, 0.0, 1.2),
    }


def test_write_source_shifts_time_and_takes_the_phase_clock(tmp_path):
    path = tmp_path / "replay.spice"
    wave = small_wave()
    replay.write_source(wave, "b", wave["time"][6], path)
    text = path.read_text()
    assert text.splitlines()[0] == "vrp rp 0 pwl("
    assert "+ 0.000000e+00 3.600000e-01" in text
    assert "+ 3.000000e-09 2.100000e-01" in text
    clock = text.split("vrck rck 0 pwl(")[1].splitlines()
    assert clock[1] == "+ 0.000000e+00 1.200000e+00"
    assert clock[2] == "+ 1.000000e-09 0.000000e+00"


def test_write_source_refuses_a_bad_phase_a_late_start_or_a_garbled_wave(tmp_path):
    path = tmp_path / "replay.spice"
    with pytest.raises(SimulationError):
        replay.write_source(small_wave(), "c", 0, path)
    with pytest.raises(SimulationError):
        replay.write_source(small_wave(), "a", 9.5e-9, path)
    wave = small_wave()
    wave["ctlen"][7] = np.nan
    with pytest.raises(SimulationError):
        replay.write_source(wave, "a", 0, path)
    wave = small_wave()
    del wave["cka"]
    with pytest.raises(KeyError):
        replay.write_source(wave, "a", 0, path)


def latched(decisions, instants, delay, high=1.2):
    time = np.arange(0, instants[-1] + 2e-9, 5e-12)
    output = np.zeros_like(time)
    for instant, decision in zip(instants, decisions):
        output[time >= instant + delay] = high * decision
    return time, output


def test_decisions_read_the_latch_a_unit_interval_later():
    instants = 1e-9 + 1e-9 * np.arange(6)
    sent = [1, 0, 0, 1, 1, 0]
    time, output = latched(sent, instants, 300e-12)
    assert list(replay.decisions(time, output, instants, 1.2)) == sent


def test_decisions_of_a_latch_slower_than_a_unit_interval_are_the_old_ones():
    instants = 1e-9 + 1e-9 * np.arange(6)
    time, output = latched([1, 0, 0, 1, 1, 0], instants, 600e-12)
    assert list(replay.decisions(time, output, instants, 1.2)) == [0, 1, 0, 0, 1, 1]


def test_decisions_split_at_half_the_supply():
    instants = np.array([1e-9, 2e-9])
    time, output = latched([1, 1], instants, 100e-12, high=0.7)
    assert list(replay.decisions(time, output, instants, 1.2)) == [1, 1]
    assert list(replay.decisions(time, output, instants, 2.4)) == [0, 0]


def test_decisions_fail_outside_the_data():
    instants = 1e-9 + 1e-9 * np.arange(4)
    time, output = latched([1, 0, 1, 0], instants, 100e-12)
    with pytest.raises(Exception):
        replay.decisions(time[:300], output[:300], instants, 1.2)


def test_compare_counts_each_slicer_against_its_own_level():
    levels = [0, 1, 2, 3, 0, 3]
    assert replay.compare("a0", levels, [0, 1, 1, 1, 0, 1], [0, 1, 1, 1, 1, 1]) == {
        "replay_wrong": 0, "replay_lane_wrong": 1, "replay_lane_differences": 1,
    }
    assert replay.compare("b2", levels, [0, 0, 1, 1, 0, 1], [0, 0, 0, 1, 0, 1]) == {
        "replay_wrong": 1, "replay_lane_wrong": 0, "replay_lane_differences": 1,
    }
    assert replay.compare("a1", levels, [0, 0, 1, 1, 0, 1], [1, 0, 1, 1, 0, 1])["replay_lane_wrong"] == 1


def test_compare_refuses_unequal_lengths_and_unknown_slicers():
    with pytest.raises(SimulationError):
        replay.compare("a0", [0, 1, 2], [0, 1], [0, 1, 1])
    with pytest.raises(SimulationError):
        replay.compare("a0", [], [], [])
    with pytest.raises(SimulationError):
        replay.compare("c0", [0, 1], [0, 1], [0, 1])


def phase_wave(symbols, vdd=1.2, step=10e-12):
    """Clocks a and b a unit interval apart and a pin voltage holding each symbol for a unit interval."""
    count = len(symbols)
    time = np.arange(0, lane.START_UP + (count + 2) * lane.UI, step)
    period = 2 * lane.UI
    wave = {"time": time, "vdd_rx": np.full_like(time, vdd)}
    wave["cka"] = np.where((time % period) < lane.UI, vdd, 0.0)
    wave["ckb"] = np.where(((time + lane.UI) % period) < lane.UI, vdd, 0.0)
    index = np.clip(((time - lane.START_UP + 0.75 * lane.UI) // lane.UI).astype(int), 0, count - 1)
    levels = np.array(symbols)[index]
    wave["ctlep"] = 0.3 + 0.05 * (levels - 1.5)
    wave["ctlen"] = 0.3 - 0.05 * (levels - 1.5)
    return wave


def test_sent_levels_aligns_on_the_sent_stream():
    stream = lane.transmit_symbols(400)
    symbols = stream[5:5 + lane.SYMBOLS + 4]
    instants, phases, levels, samples = replay.sent_levels(phase_wave(symbols), 1.2, 100)
    assert len(instants) == lane.SYMBOLS
    assert set(phases) == {"a", "b"}
    assert list(levels) == list(np.round(samples / 0.1 + 1.5).astype(int))


def test_sent_levels_fails_on_a_short_run():
    symbols = lane.transmit_symbols(40)
    with pytest.raises(SimulationError):
        replay.sent_levels(phase_wave(symbols), 1.2, 100)


def test_write_source_holds_the_common_mode_and_keeps_the_differential(tmp_path):
    path = tmp_path / "replay.spice"
    wave = small_wave()
    replay.write_source(wave, "a", wave["time"][6], path, held_cm=0.25)
    text = path.read_text()
    positive = text.split("vrn rn 0 pwl(")[0]
    negative = text.split("vrn rn 0 pwl(")[1].split("vrck")[0]
    assert "+ 0.000000e+00 3.100000e-01" in positive
    assert "+ 3.000000e-09 3.400000e-01" in positive
    assert "+ 0.000000e+00 1.900000e-01" in negative
    assert "+ 3.000000e-09 1.600000e-01" in negative


def test_write_source_refuses_a_garbled_held_level(tmp_path):
    with pytest.raises(SimulationError):
        replay.write_source(small_wave(), "a", 0, tmp_path / "replay.spice", held_cm=float("nan"))


CODES = {"a0": -44, "a1": -5, "a2": 35, "b0": -43, "b1": 0, "b2": 127}


def test_lane_codes_read_back_the_receiver_instance():
    text = "\n".join(["* lane", "xfront a b c", *lane.lane_instance(CODES), "xclock d e"])
    assert replay.lane_codes(text) == CODES
    swapped = dict(CODES, a0=-43, b0=-44)
    assert replay.lane_codes("\n".join(lane.lane_instance(swapped))) == swapped


def test_lane_codes_fail_on_a_missing_cut_or_garbled_instance():
    lines = lane.lane_instance(CODES)
    with pytest.raises(SimulationError):
        replay.lane_codes("xfront a b c\n")
    with pytest.raises(SimulationError):
        replay.lane_codes("\n".join(lines[:2]))
    with pytest.raises(SimulationError):
        replay.lane_codes("\n".join(lines).replace("vdd_rx", "vdd", 1))


def test_figure_from_log_reads_one_figure_and_fails_without_it():
    text = "input step delay 187 ps\nslicer_aperture_ps = 96.25\nslicer_aperture_outer_ps = 108\n"
    assert replay.figure_from_log(text, "slicer_aperture_ps") == pytest.approx(96.25)
    with pytest.raises(SimulationError):
        replay.figure_from_log(text.replace("96.25", "nan ps"), "slicer_aperture_ps")
    with pytest.raises(SimulationError):
        replay.figure_from_log("", "slicer_aperture_ps")


def test_held_level_is_a_time_average_over_the_span():
    time = np.concatenate([np.linspace(0, 1e-9, 101), [1.0001e-9, 2e-9]])
    common = np.where(time <= 1e-9, 0.2, 0.4)
    wave = {"time": time, "ctlep": common + 0.05, "ctlen": common - 0.05}
    assert replay.held_level(wave, 0, 2e-9) == pytest.approx(0.3, abs=0.002)
    assert replay.held_level(wave, 1.00005e-9, 2e-9) == pytest.approx(0.4)
    with pytest.raises(SimulationError):
        replay.held_level(wave, 2.5e-9, 3e-9)
