import numpy as np
import pytest

from elam import lane, prbs, training
from elam.spice import SimulationError
from model import slicer
from model.data import ModelError


def straight(step, offset=0.0):
    return slicer.CodeMap("threshold", slicer.GRID, [offset + step * code for code in slicer.GRID], rising=True)


BENT = slicer.CodeMap("threshold", slicer.GRID, [-300.0, -140.0, 0.0, 150.0, 320.0], rising=True)


def test_threshold_codes_take_out_offset_and_step():
    codes, placed = lane.threshold_codes({"a": [-100.0, 0.0, 100.0], "b": [-90.0, 10.0, 110.0]}, straight(2.0))
    assert [codes[f"a{k}"] for k in range(3)] == [-50, 0, 50]
    assert [codes[f"b{k}"] for k in range(3)] == [-45, 5, 55]
    assert placed["b2"] == pytest.approx(110.0)
    shifted, _ = lane.threshold_codes({"a": [-100.0, 0.0, 100.0]}, straight(2.0, 10.0))
    assert [shifted[f"a{k}"] for k in range(3)] == [-55, -5, 45]
    coarse, _ = lane.threshold_codes({"a": [-100.0, 0.0, 100.0]}, straight(4.0))
    assert coarse["a2"] == 25


def test_threshold_codes_invert_a_bent_map():
    # -100 mV lies on the segment of 140 mV over 48 codes, 100 mV on that of 150 mV
    codes, placed = lane.threshold_codes({"a": [-100.0, 0.0, 100.0]}, BENT)
    assert [codes[f"a{k}"] for k in range(3)] == [-34, 0, 32]
    assert placed["a0"] == pytest.approx(-34 * 140 / 48)
    assert placed["a2"] == pytest.approx(100.0)


def test_threshold_codes_clip_at_full_scale():
    codes, placed = lane.threshold_codes({"a": [-400.0, 0.0, 400.0]}, straight(2.0))
    assert codes["a0"] == -128 and codes["a2"] == 127
    assert placed["a2"] == pytest.approx(254.0)


def test_slicer_instants_add_each_slicers_own_aperture():
    apertures = {"a0": 90.0, "a1": 77.0, "a2": 70.0, "b0": 95.0, "b1": 76.0, "b2": 72.0}
    crossings = np.array([1.0e-9, 1.5e-9, 2.0e-9])
    found = lane.slicer_instants(crossings, ["a", "b", "a"], apertures, 0)
    assert found == pytest.approx([1.090e-9, 1.595e-9, 2.090e-9], abs=1e-15)
    found = lane.slicer_instants(crossings, ["b", "a", "b"], apertures, 2)
    assert found == pytest.approx([1.072e-9, 1.570e-9, 2.072e-9], abs=1e-15)


def staircase(levels, ramp=0.0, step=1e-12):
    """CTLE output at -150, -50, 50 or 150 mV for each level in the middle of its unit interval,
    rising ramp mV/ps through it, one symbol a unit interval from time 0."""
    time = np.arange(0, len(levels) * lane.UI, step)
    index = (time // lane.UI).astype(int)
    into = (time - index * lane.UI) * 1e12 - 250.0
    return time, -150.0 + 100.0 * np.asarray(levels)[index] + ramp * into


def test_placed_thresholds_invert_the_map_at_each_slicers_aperture():
    levels = np.array(prbs.pam4_symbols(prbs.prbs7(2 * 60))[:60])
    crossings = (np.arange(2, 58) + 0.5) * lane.UI - 80e-12
    phases = ["a", "b"] * 28
    time, wave = staircase(levels)
    flat = slicer.CodeMap("aperture", slicer.GRID, [80.0] * 5)
    found = lane.placed_thresholds(time, wave, crossings, phases, levels[2:58], BENT, flat)
    assert found["a"] == [pytest.approx(-34 * 140 / 48), 0.0, pytest.approx(100.0)]
    assert found["b"] == found["a"]
    # the input rises 0.2 mV/ps, and slicer 0 samples 52 to 58 ps early near code -56
    time, wave = staircase(levels, ramp=0.2)
    early = slicer.CodeMap("aperture", slicer.GRID, [-20.0, 30.0, 80.0, 80.0, 80.0])
    moved = lane.placed_thresholds(time, wave, crossings, phases, levels[2:58], straight(2.0), early)
    assert moved["a"] == [pytest.approx(-112.0), pytest.approx(0.0), pytest.approx(100.0)]
    late = slicer.CodeMap("aperture", slicer.GRID, [80.0, 80.0, 80.0, 130.0, 180.0])
    moved = lane.placed_thresholds(time, wave, crossings, phases, levels[2:58], straight(2.0), late)
    assert moved["b"] == [pytest.approx(-100.0), pytest.approx(0.0), pytest.approx(112.0)]


LEVELS = [0, 1, 1, 2, 0, 3, 1, 2]
INPUTS = [-60.0, 2.0, 8.0, 40.0, -25.0, 90.0, 5.0, 55.0]


def test_decision_figures_with_no_wrong_decision():
    decided = [0, 1, 1, 1, 0, 1, 1, 1]
    found = lane.decision_figures("a0", INPUTS, LEVELS, decided, -10.0)
    assert found["slicer_errors_a0"] == 0 and found["slicer_disagreements_a0"] == 0
    assert found["threshold_bracket_low_a0_mv"] == pytest.approx(-15.0)
    assert found["threshold_bracket_high_a0_mv"] == pytest.approx(12.0)
    assert found["threshold_bracket_bounded_a0"] == 1.0


def test_decision_figures_with_one_wrong_decision_in_either_order():
    # the level-1 input at 8 mV read low: the decisions no longer bound the threshold
    decided = [0, 1, 0, 1, 0, 1, 1, 1]
    found = lane.decision_figures("a0", INPUTS, LEVELS, decided, -10.0)
    assert found["slicer_errors_a0"] == 1 and found["slicer_disagreements_a0"] == 1
    assert found["threshold_bracket_low_a0_mv"] == pytest.approx(18.0)
    assert found["threshold_bracket_high_a0_mv"] == pytest.approx(12.0)
    assert found["threshold_bracket_bounded_a0"] == 0.0
    again = lane.decision_figures("a0", INPUTS[::-1], LEVELS[::-1], decided[::-1], -10.0)
    assert again == found
    # a level-0 input read high moves the other end
    decided = [0, 1, 1, 1, 1, 1, 1, 1]
    found = lane.decision_figures("a0", INPUTS, LEVELS, decided, -10.0)
    assert found["threshold_bracket_low_a0_mv"] == pytest.approx(-50.0)
    assert found["threshold_bracket_high_a0_mv"] == pytest.approx(-15.0)
    assert found["threshold_bracket_bounded_a0"] == 1.0
    assert found["slicer_errors_a0"] == 1 and found["slicer_disagreements_a0"] == 1


def test_decision_figures_with_two_wrong_decisions():
    decided = [1, 1, 0, 1, 0, 1, 1, 1]
    found = lane.decision_figures("a0", INPUTS, LEVELS, decided, -10.0)
    assert found["slicer_errors_a0"] == 2
    assert found["threshold_bracket_low_a0_mv"] == pytest.approx(18.0)
    assert found["threshold_bracket_high_a0_mv"] == pytest.approx(-50.0)
    assert found["threshold_bracket_bounded_a0"] == 0.0
    again = lane.decision_figures("a0", INPUTS[::-1], LEVELS[::-1], decided[::-1], -10.0)
    assert again == found


def test_decision_figures_of_a_middle_slicer_and_of_a_stuck_one():
    decided = [0, 0, 0, 1, 0, 1, 0, 1]
    found = lane.decision_figures("b1", INPUTS, LEVELS, decided, 20.0)
    assert found["slicer_errors_b1"] == 0
    assert found["threshold_bracket_low_b1_mv"] == pytest.approx(-12.0)
    assert found["threshold_bracket_high_b1_mv"] == pytest.approx(20.0)
    stuck = lane.decision_figures("b1", INPUTS, LEVELS, [1] * 8, 20.0)
    assert "threshold_bracket_low_b1_mv" not in stuck
    assert stuck["threshold_bracket_high_b1_mv"] == pytest.approx(-80.0)
    assert stuck["threshold_bracket_bounded_b1"] == 0.0
    assert stuck["slicer_errors_b1"] == 5


def test_code_bits_are_twos_complement_lsb_first():
    assert lane.code_bits(1) == [1, 0, 0, 0, 0, 0, 0, 0]
    assert lane.code_bits(-1) == [1] * 8
    assert lane.code_bits(-128) == [0] * 7 + [1]


TAPS = 100.0 + 35.0 * np.arange(16)


def test_clock_tap_known_answer():
    tap, needed = lane.clock_tap(TAPS, 50.0)
    assert needed == pytest.approx(50.0)
    assert tap == 1


def test_clock_tap_wraps_around_the_unit_interval():
    assert lane.clock_tap(TAPS, -2.0) == (0, pytest.approx(498.0))
    assert lane.clock_tap(TAPS, 520.0) == (15, pytest.approx(20.0))


def test_clock_tap_sign_of_centre():
    assert lane.clock_tap(TAPS, 105.0)[0] == 3
    assert lane.clock_tap(TAPS, -105.0)[0] == 11


def test_eye_centre_of_open_eye():
    shifts = np.arange(-500, 501, 5)
    opening = 40.0 - np.abs(shifts - 120.0) * 0.5
    assert lane.eye_centre_ps(shifts, opening) == pytest.approx(120.0, abs=1.0)
    assert lane.eye_centre_ps(shifts, 40.0 - np.abs(shifts + 120.0) * 0.5) == pytest.approx(-120.0, abs=1.0)


def test_eye_centre_of_closed_eye_is_its_best_point():
    shifts = np.arange(-500, 501, 5)
    opening = -10.0 - np.abs(shifts - 60.0) * 0.1
    assert lane.eye_centre_ps(shifts, opening) == pytest.approx(60.0)


def scan(shift_ps):
    return {"a": [shift_ps, 1.0, 2.0], "b": [shift_ps, 10.0, 20.0]}


def test_landing_thresholds_within_a_unit_interval():
    assert lane.landing_thresholds(130.0, 120.0, scan) == {"a": [pytest.approx(130.0), 1.0, 2.0], "b": [pytest.approx(130.0), 10.0, 20.0]}


def test_landing_thresholds_swap_phases_on_odd_intervals():
    found = lane.landing_thresholds(630.0, 120.0, scan)
    assert found["a"] == [pytest.approx(130.0), 10.0, 20.0] and found["b"] == [pytest.approx(130.0), 1.0, 2.0]
    assert lane.landing_thresholds(1130.0, 120.0, scan)["a"] == [pytest.approx(130.0), 1.0, 2.0]
    found = lane.landing_thresholds(-370.0, 120.0, scan)
    assert found["a"][1] == 10.0


def test_align_levels_finds_offset():
    symbols = prbs.pam4_symbols(prbs.prbs7(2 * 200))
    samples = np.array([60.0 * level - 90.0 for level in symbols[37:37 + 127]])
    levels, offset = lane.align_levels(samples, symbols)
    assert offset % 127 == 37
    assert levels == symbols[37:37 + 127]


def test_align_levels_rejects_noise():
    symbols = prbs.pam4_symbols(prbs.prbs7(2 * 200))
    samples = np.random.default_rng(3).normal(size=127)
    with pytest.raises(SimulationError):
        lane.align_levels(samples, symbols)


def test_pwl_has_real_edges_and_starts_at_first_bit():
    text = lane.pwl([(1e-9, 1), (2e-9, 1), (3e-9, 0), (4e-9, 1)], 0.0, 1.2)
    values = text[len("pwl("):-1].split()
    assert values == ["0.0000n", "1.2000", "3.0000n", "1.2000", "3.0400n", "0.0000", "4.0000n", "0.0000", "4.0400n", "1.2000"]


def synthetic_wave(symbols, vdd=1.2, start=4e-9):
    """A word clock and sixteen demultiplexer outputs holding the given symbols."""
    step = 1e-11
    time = np.arange(0, start + 4e-9 * (len(symbols) // 8) + 4e-9, step)
    wave = {"time": time, "ck4": np.where((time % 4e-9) < 2e-9, vdd, 0.0)}
    for name in lane.RECEIVED:
        wave[name] = np.zeros_like(time)
    for word in range(len(symbols) // 8):
        window = (time >= start + word * 4e-9 - 2e-9) & (time < start + word * 4e-9 + 2e-9)
        for k in range(4):
            for index, phase in enumerate("ab"):
                level = symbols[8 * word + 2 * k + index]
                wave[f"{phase}m{k}"][window] = vdd * (level >> 1)
                wave[f"{phase}l{k}"][window] = vdd * (level & 1)
    return wave


def test_received_symbols_interleave_phases():
    symbols = [0, 1, 2, 3, 3, 2, 1, 0] * 3
    received, stamps = lane.received_symbols(synthetic_wave(symbols), 1.2)
    assert received[:24] == symbols
    assert np.all(np.diff(stamps) == pytest.approx(4e-9))


def _latched_wave(decisions, instants, delay, high=1.2):
    """A slicer output that takes each decision delay after its instant and holds it."""
    time = np.arange(0, instants[-1] + 2e-9, 5e-12)
    output = np.zeros_like(time)
    for instant, decision in zip(instants, decisions):
        output[time >= instant + delay] = high * decision
    return {"time": time, "qa1": output, "vdd_rx": np.full_like(time, high)}


def test_slicer_decisions_read_each_phase_own_instants():
    instants = 1e-9 + 0.5e-9 * np.arange(8)
    phases = ["a", "b"] * 4
    sent = [1, 0, 0, 1]
    wave = _latched_wave(sent, instants[0::2], 150e-12)
    chosen, decided = lane.slicer_decisions(wave, instants, phases, "a1")
    assert chosen == [0, 2, 4, 6]
    assert list(decided) == sent


def test_slicer_decisions_too_slow_a_latch_reads_the_old_decision():
    instants = 1e-9 + 0.5e-9 * np.arange(8)
    phases = ["a", "b"] * 4
    wave = _latched_wave([1, 0, 1, 0], instants[0::2], 600e-12)
    _, decided = lane.slicer_decisions(wave, instants, phases, "a1")
    assert list(decided) == [0, 1, 0, 1]


def test_slicer_decisions_fail_outside_the_data():
    instants = 1e-9 + 0.5e-9 * np.arange(8)
    wave = _latched_wave([1, 0, 1, 0], instants[0::2], 100e-12)
    wave = {name: values[:300] for name, values in wave.items()}
    with pytest.raises(Exception):
        lane.slicer_decisions(wave, instants, ["a", "b"] * 4, "a1")


TRAINED = """bench: training took 93400 register cycles, status 0x0002
check good_done pass status 0x0002
result tap = 23
lane 0 codes -41 3 44 -40 2 45
lane 1 codes -39 1 46 -42 0 43
result failures = 0
"""


def test_parse_training_known_answer():
    tap, codes = training.parse_training(TRAINED)
    assert tap == 23
    assert codes == {"a0": -41, "a1": 3, "a2": 44, "b0": -40, "b1": 2, "b2": 45}
    assert training.parse_training(TRAINED, lane=1)[1]["a0"] == -39


def test_parse_training_refuses_a_failed_or_cut_log():
    with pytest.raises(SimulationError):
        training.parse_training(TRAINED.replace("result failures = 0", "check x FAIL\nresult failures = 1"))
    with pytest.raises(SimulationError):
        training.parse_training(TRAINED.replace("result failures = 0\n", ""))
    with pytest.raises(SimulationError):
        training.parse_training(TRAINED.replace("lane 0 codes", "lane 7 codes"))
    with pytest.raises(SimulationError):
        training.parse_training(TRAINED.replace("-41 3", "-141 300"))


def test_training_without_verilator_fails_before_building(tmp_path, monkeypatch):
    monkeypatch.setattr(training.shutil, "which", lambda tool: None)
    with pytest.raises(SimulationError, match="missing tool verilator"):
        training.train(tmp_path, {}, {})
    assert not (tmp_path / "training" / "table.txt").exists()


def neighbour_crossings(first_edge):
    """Half-way instants of every change of the first neighbour's MSB source."""
    line = next(text for text in lane.neighbour_stimulus(40, 1.2, first_edge) if text.startswith("vnamsb "))
    values = [float(item.rstrip("n")) for item in line[line.index("pwl(") + 4:-1].split()]
    points = list(zip(values[0::2], values[1::2]))
    return [(a[0] + b[0]) / 2 * 1e-9 for a, b in zip(points[1::2], points[2::2])]


@pytest.mark.parametrize("first_edge", [6.43e-9, 7.18e-9])
def test_neighbours_switch_with_the_victims_first_edge(first_edge):
    crossings = np.array(neighbour_crossings(first_edge))
    assert len(crossings) > 10
    assert crossings[0] >= first_edge - 1e-13
    units = (crossings - first_edge) / lane.UI
    assert np.allclose(units, np.round(units), atol=1e-3)


def test_neighbours_follow_a_later_victim_edge():
    early, late = neighbour_crossings(6.43e-9), neighbour_crossings(6.68e-9)
    assert late[0] - early[0] == pytest.approx(0.25e-9, abs=1e-12)


APERTURES = {"a0": 50.0, "a1": 70.0, "a2": 90.0, "b0": 50.0, "b1": 70.0, "b2": 90.0}


def lane_wave(symbols, apertures, thresholds, vdd=1.2):
    """A lane run's columns: a staircase rising 0.2 mV/ps through each unit interval, clocks
    crossing 70 ps before each symbol's middle, and slicers deciding at their own apertures."""
    wave = synthetic_wave(symbols, vdd)
    time = wave["time"]
    index = np.minimum((time // lane.UI).astype(int), len(symbols) - 1)
    into = (time - (index + 0.5) * lane.UI) * 1e12
    differential = -150.0 + 100.0 * np.asarray(symbols)[index] + 0.2 * into
    wave["ctlep"] = 0.6 + differential / 2e3
    wave["ctlen"] = 0.6 - differential / 2e3
    crossings = (np.arange(len(symbols)) + 0.5) * lane.UI - 70e-12
    for phase, first in (("a", 0), ("b", 1)):
        clock = np.zeros_like(time)
        for crossing in crossings[first::2]:
            clock += np.clip((time - crossing) / 10e-12 + 0.5, 0, 1) - np.clip((time - crossing - 0.5e-9) / 10e-12 + 0.5, 0, 1)
        wave[f"ck{phase}"] = vdd * clock
        for k in range(3):
            name = f"{phase}{k}"
            output = np.zeros_like(time)
            for crossing in crossings[first::2]:
                instant = crossing + apertures[name] * 1e-12
                decided = np.interp(instant, time, differential) > thresholds[name]
                output[time >= instant + 100e-12] = vdd * decided
            wave[f"q{name}"] = output
    for name in ("vdd_rx", "vdd_rxclk"):
        wave[name] = np.full_like(time, vdd)
    for name in ("i_vtxd", "i_vtxc", "i_vrxd", "i_vrxc"):
        wave[name] = np.full_like(time, -1e-3)
    wave["vref"] = np.full_like(time, 0.15)
    return wave


def test_analyse_reads_each_slicer_at_its_own_aperture():
    symbols = lane.transmit_symbols(240)
    thresholds = {"a0": -104.0, "a1": 0.0, "a2": 104.0, "b0": -104.0, "b1": 0.0, "b2": 104.0}
    wave = lane_wave(symbols, APERTURES, thresholds)
    found = lane.analyse(wave, symbols, thresholds, 1.2, 1.2, APERTURES)
    assert [found[f"inner_eye_{k}_mv"] for k in range(3)] == pytest.approx([100.0] * 3, abs=0.01)
    assert found["symbol_errors"] == 0 and found["symbols_compared"] == 127
    for name in lane.SLICERS:
        # slicer 0 samples 20 ps early and slicer 2 20 ps late on the ramp, 4 mV off the middle
        assert found[f"threshold_error_{name}_mv"] == pytest.approx(0.0, abs=0.01)
        assert found[f"slicer_errors_{name}"] == 0
        assert found[f"threshold_bracket_low_{name}_mv"] == pytest.approx(-50.0, abs=0.01)
        assert found[f"threshold_bracket_high_{name}_mv"] == pytest.approx(50.0, abs=0.01)
        assert found[f"threshold_bracket_bounded_{name}"] == 1.0
    assert found["sampling_offset_ps"] == pytest.approx(0.0, abs=5.0)


def test_analyse_with_the_apertures_swapped_moves_the_outer_thresholds():
    symbols = lane.transmit_symbols(240)
    thresholds = {"a0": -104.0, "a1": 0.0, "a2": 104.0, "b0": -104.0, "b1": 0.0, "b2": 104.0}
    swapped = {"a0": 90.0, "a1": 70.0, "a2": 50.0, "b0": 90.0, "b1": 70.0, "b2": 50.0}
    found = lane.analyse(lane_wave(symbols, swapped, thresholds), symbols, thresholds, 1.2, 1.2, swapped)
    assert found["threshold_error_a0_mv"] == pytest.approx(-8.0, abs=0.01)
    assert found["threshold_error_b2_mv"] == pytest.approx(8.0, abs=0.01)
    assert found["threshold_error_a1_mv"] == pytest.approx(0.0, abs=0.01)
    assert found["threshold_bracket_low_a0_mv"] == pytest.approx(-42.0, abs=0.01)
    assert found["threshold_bracket_high_b2_mv"] == pytest.approx(42.0, abs=0.01)


GRID_FIGURES = {
    "dac_threshold_m96_mv": -300.0, "dac_threshold_m48_mv": -140.0, "dac_threshold_0_mv": 0.0,
    "dac_threshold_p48_mv": 150.0, "dac_threshold_p96_mv": 320.0,
    "slicer_aperture_m96_ps": 30.0, "slicer_aperture_m48_ps": 50.0, "slicer_aperture_0_ps": 70.0,
    "slicer_aperture_p48_ps": 90.0, "slicer_aperture_p96_ps": 110.0,
    "serializer_first_edge_ns": 6.43,
}


def test_run_lane_prints_each_slicers_aperture_at_its_trained_code(monkeypatch, tmp_path):
    codes = {"a0": -36, "a1": 0, "a2": 32, "b0": -36, "b1": 0, "b2": 32}
    apertures = {"a0": 55.0, "a1": 70.0, "a2": 70.0 + 32 * 20 / 48, "b0": 55.0, "b1": 70.0, "b2": 70.0 + 32 * 20 / 48}

    def simulate(run_dir, settings, overrides, symbols, stop, receiver, tap, first_edge, transient=None):
        return lane_wave(symbols, apertures, {name: BENT(code) for name, code in codes.items()}), 1.0, 0.0, 100.0

    monkeypatch.setattr(lane, "simulate", simulate)
    monkeypatch.setattr(lane, "block_data", lambda folder: {"clock_taps_ps": TAPS})
    found = lane.run_lane({"vdd": 1.2, "vddtx": 1.2}, GRID_FIGURES, tmp_path, {},
                          choose=lambda *args: {"tap": 3, "codes": codes})
    for name in lane.SLICERS:
        assert found[f"slicer_aperture_{name}_ps"] == pytest.approx(apertures[name])
        assert found[f"code_{name}"] == codes[name]
    # -105 mV at code -36 against the centre -103 mV seen 15 ps early on the ramp
    assert found["threshold_error_a0_mv"] == pytest.approx(-2.0, abs=0.01)
    assert found["threshold_error_b2_mv"] == pytest.approx(100.0 - (100.0 + 0.2 * 32 * 20 / 48), abs=0.01)
    assert found["symbol_errors"] == 0
    missing = {name: value for name, value in GRID_FIGURES.items() if name != "slicer_aperture_p48_ps"}
    with pytest.raises(ModelError, match="slicer_aperture_p48_ps"):
        lane.run_lane({"vdd": 1.2, "vddtx": 1.2}, missing, tmp_path, {}, choose=lambda *args: {"tap": 3, "codes": codes})


def latency_stream(sent, latency, extra=0):
    """sent behind latency symbols of filler, with extra symbols of filler after it."""
    filler = [(3 - symbol) % 4 for symbol in sent]
    return filler[:latency] + list(sent) + filler[:extra]


def test_symbol_latency_known_answer():
    sent = lane.transmit_symbols(lane.SYMBOLS)
    received = latency_stream(sent, 8, lane.MAX_LATENCY - 8)
    assert lane.symbol_latency(sent, received) == (8, 0, lane.SYMBOLS)
    received[8 + 30] = (received[8 + 30] + 1) % 4
    assert lane.symbol_latency(sent, received) == (8, 1, lane.SYMBOLS)


def test_symbol_latency_picks_the_fewer_errors_in_either_order():
    # a pattern of period 7 fits latencies 3 and 10 alike, until one window takes an error
    period = [0, 1, 3, 2, 2, 0, 3]
    sent = [period[k % 7] for k in range(lane.SYMBOLS)]
    clean = [period[(k - 3) % 7] for k in range(lane.SYMBOLS + lane.MAX_LATENCY)]
    assert lane.symbol_latency(sent, clean)[:2] == (3, 0)
    early_error = list(clean)
    early_error[4] = (early_error[4] + 1) % 4
    assert lane.symbol_latency(sent, early_error)[:2] == (10, 0)
    late_error = list(clean)
    late_error[133] = (late_error[133] + 1) % 4
    late_error[134] = (late_error[134] + 1) % 4
    assert lane.symbol_latency(sent, late_error)[:2] == (3, 0)
    both = list(early_error)
    both[133] = (both[133] + 1) % 4
    both[134] = (both[134] + 1) % 4
    assert lane.symbol_latency(sent, both)[:2] == (3, 1)


def test_symbol_latency_on_the_last_one_searched_fails():
    sent = lane.transmit_symbols(lane.SYMBOLS)
    assert lane.symbol_latency(sent, latency_stream(sent, lane.MAX_LATENCY - 1, 1))[0] == lane.MAX_LATENCY - 1
    with pytest.raises(SimulationError, match="last one searched"):
        lane.symbol_latency(sent, latency_stream(sent, lane.MAX_LATENCY))


def test_symbol_latency_refuses_a_short_or_garbled_stream():
    sent = lane.transmit_symbols(lane.SYMBOLS)
    with pytest.raises(ValueError, match="need"):
        lane.symbol_latency(sent, latency_stream(sent, 2))
    garbled = latency_stream(sent, 2, lane.MAX_LATENCY - 2)
    garbled[5] = 7
    with pytest.raises(ValueError):
        lane.symbol_latency(sent, garbled)


@pytest.mark.parametrize("first_capture_ns", [0.0, 1.3, 3.99])
def test_stop_time_holds_the_words_searched_for_any_word_clock_phase(first_capture_ns):
    stop = lane.stop_time()
    captures = np.arange(lane.START_UP + first_capture_ns * 1e-9, stop, lane.WORD)
    assert 8 * len(captures) >= lane.SYMBOLS + lane.MAX_LATENCY
    assert stop == pytest.approx(104e-9)
