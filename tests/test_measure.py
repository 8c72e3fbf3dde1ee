import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from elam import measure
from elam.measure import MeasurementError
from elam.prbs import pam4_symbols, prbs7

CASES = Path(__file__).parent / "cases"


# wrdata tables

def check_rc_tables(tran, ac):
    """Known answers of the 1 kohm, 1 pF low-pass driven by a 1 ns ramp."""
    assert tran.shape[1] == 4 and ac.shape == (4, 6)
    assert np.array_equal(tran[:, 0], tran[:, 2])
    assert measure.sample(tran[:, 0], tran[:, 1], [0.5e-9])[0] == pytest.approx(0.5, abs=1e-6)
    after_ramp = 1 - (1 - np.exp(-1)) * np.exp(-1)
    assert measure.sample(tran[:, 0], tran[:, 3], [2e-9])[0] == pytest.approx(after_ramp, abs=2e-3)

    response = ac[:, 4] + 1j * ac[:, 5]
    expected = 1 / (1 + 2j * np.pi * ac[:, 3] * 1e-9)
    assert np.allclose(response, expected, atol=1e-5)
    assert np.array_equal(ac[:, 1:3], np.tile([1.0, 0.0], (4, 1)))


def test_stored_ngspice_tables():
    tran = measure.read_table(CASES / "wrdata_tran.txt", 4)
    ac = measure.read_table(CASES / "wrdata_ac.txt", 6)
    check_rc_tables(tran, ac)


def test_tables_from_a_fresh_ngspice_run(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed, so the wrdata format cannot be checked")
    shutil.copy(CASES / "wrdata_rc.sp", tmp_path)
    result = subprocess.run(["ngspice", "-b", "wrdata_rc.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    check_rc_tables(measure.read_table(tmp_path / "wrdata_tran.txt", 4), measure.read_table(tmp_path / "wrdata_ac.txt", 6))


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "empty"),
        ("\n  \n", "empty"),
        (" 0.0 1.0 0.0 2.0\n 1e-9 1.0 1e-9 abc\n", "non-numeric"),
        (" 0.0 1.0 0.0\n", "3 columns"),
        (" 0.0 1.0 0.0 2.0\n 1e-9 1.0 1e-9\n", "3 columns"),
        (" 0.0 1.0 0.0 2.0\n\n 1e-9 1.0 1e-9 2.0\n", "blank line"),
        (" 0.0 nan 0.0 2.0\n", "non-finite"),
        (" time v(a) time v(b)\n 0.0 1.0 0.0 2.0\n", "non-numeric"),
    ],
)
def test_garbled_tables_fail(tmp_path, text, message):
    path = tmp_path / "table.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError, match=message):
        measure.read_table(path, 4)


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        measure.read_table(tmp_path / "absent.txt", 4)


def test_table_column_count_must_be_positive():
    with pytest.raises(MeasurementError, match="columns"):
        measure.read_table(CASES / "wrdata_ac.txt", 0)


# crossings and sampling

def triangle():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    wave = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    return time, wave


def test_rising_and_falling_crossings():
    time, wave = triangle()
    assert np.allclose(measure.crossings(time, wave, 0.25, rising=True), [0.25, 2.25])
    assert np.allclose(measure.crossings(time, wave, 0.25, rising=False), [1.75, 3.75])


def test_crossing_of_a_sample_on_the_level_counts_once():
    time = np.arange(5.0)
    wave = np.array([0.0, 0.5, 1.0, 0.5, 0.0])
    assert np.allclose(measure.crossings(time, wave, 0.5), [1.0])
    assert np.allclose(measure.crossings(time, wave, 0.5, rising=False), [3.0])


def test_no_crossing_gives_empty_result():
    time, wave = triangle()
    assert len(measure.crossings(time, wave, 2.0)) == 0


@pytest.mark.parametrize(
    "time, wave",
    [([0.0, 1.0], [0.0]), ([0.0], [0.0]), ([1.0, 0.0], [0.0, 1.0]), ([0.0, 1.0], [0.0, np.nan]), ([], []), (None, [1.0])],
)
def test_garbled_waveforms_fail(time, wave):
    with pytest.raises(MeasurementError):
        measure.crossings(time, wave, 0.5)


def test_sample_interpolates():
    time, wave = triangle()
    assert np.allclose(measure.sample(time, wave, [0.0, 0.5, 1.25, 4.0]), [0.0, 0.5, 0.75, 0.0])


@pytest.mark.parametrize("instants", [[4.5], [-0.1], [1.0, 5.0], [np.nan], []])
def test_sample_outside_the_data_fails(instants):
    time, wave = triangle()
    with pytest.raises(MeasurementError):
        measure.sample(time, wave, instants)


# eyes at the slicers

def eye_samples():
    """Level k at 0.1 k with spread, so the eyes are 60, 40 and 70 mV."""
    levels = [0, 1, 2, 3, 0, 1, 2, 3, 0, 1, 2, 3]
    samples = [0.01, 0.08, 0.22, 0.31, -0.01, 0.15, 0.19, 0.30, 0.02, 0.10, 0.20, 0.29]
    return samples, levels


def test_inner_eyes_use_the_worst_samples():
    samples, levels = eye_samples()
    assert np.allclose(measure.inner_eyes(samples, levels), [0.06, 0.04, 0.07])
    assert np.allclose(measure.inner_eyes(samples[::-1], levels[::-1]), [0.06, 0.04, 0.07])


def test_closed_eye_is_negative():
    samples, levels = eye_samples()
    samples[1] = 0.23
    eyes = measure.inner_eyes(samples, levels)
    assert eyes[1] == pytest.approx(0.19 - 0.23)
    assert eyes[0] == pytest.approx(0.10 - 0.02)


def test_eye_centres():
    samples, levels = eye_samples()
    assert np.allclose(measure.eye_centres(samples, levels), [0.05, 0.17, 0.255])


@pytest.mark.parametrize("function", [measure.inner_eyes, measure.eye_centres])
def test_missing_level_fails(function):
    samples, levels = eye_samples()
    levels = [2 if level == 3 else level for level in levels]
    with pytest.raises(MeasurementError, match="level 3"):
        function(samples, levels)


@pytest.mark.parametrize(
    "samples, levels",
    [
        ([0.0, 0.1, 0.2, 0.3], [0, 1, 2, 4]),
        ([0.0, 0.1, 0.2, 0.3], [0, 1, 2]),
        ([0.0, 0.1, 0.2, np.nan], [0, 1, 2, 3]),
        ([0.0, 0.1, 0.2, 0.3], [0.0, 1.0, 2.0, 3.0]),
    ],
)
def test_garbled_eye_input_fails(samples, levels):
    with pytest.raises(MeasurementError):
        measure.inner_eyes(samples, levels)


# symbol comparison

def pattern():
    return pam4_symbols(prbs7(254))


def test_aligned_stream_has_no_errors():
    sent = pattern()
    assert measure.compare_symbols(sent, sent + [0] * 8, 8) == (0, 0, 127)


def test_one_error_is_counted():
    sent = pattern()
    received = [3, 1, 2] + sent + [0, 0]
    received[3 + 50] = (received[3 + 50] + 1) % 4
    assert measure.compare_symbols(sent, received, 5) == (3, 1, 127)


def test_latency_is_found_on_a_shifted_stream():
    sent = pattern()
    received = sent[-7:] + sent + sent[:3]
    assert measure.compare_symbols(sent, received, 10) == (7, 0, 127)


def test_swapped_msb_and_lsb_count_errors():
    sent = pattern()
    swapped = [((level & 1) << 1) | (level >> 1) for level in sent]
    latency, errors, compared = measure.compare_symbols(sent, swapped + swapped[:4], 4)
    assert compared == 127
    assert errors >= 40


def test_short_stream_fails():
    sent = pattern()
    with pytest.raises(MeasurementError, match="received"):
        measure.compare_symbols(sent, sent + [0, 1], 3)


@pytest.mark.parametrize(
    "sent, received, latency",
    [([0, 1], [0, 1, 4], 1), ([], [0], 0), ([0, 1], [0, 1], -1), ([0, 1], [0, 1], 1.0), ([0.0, 1.0], [0, 1], 0)],
)
def test_garbled_comparison_fails(sent, received, latency):
    with pytest.raises(MeasurementError):
        measure.compare_symbols(sent, received, latency)


# receive words

def test_word_bit_order():
    assert measure.words_to_symbols([0x1B1B], "msb_first") == [0, 1, 2, 3, 0, 1, 2, 3]
    assert measure.words_to_symbols([0x1B1B], "lsb_first") == [3, 1, 2, 0, 3, 1, 2, 0]


def test_words_are_taken_oldest_first():
    assert measure.words_to_symbols([0xC000, 0x0001], "msb_first") == [3] + [0] * 14 + [1]


def test_words_round_trip_the_pattern():
    symbols = pattern()[:64]
    bits = [bit for level in symbols for bit in (level >> 1, level & 1)]
    words_msb = [int("".join(map(str, bits[index:index + 16])), 2) for index in range(0, len(bits), 16)]
    words_lsb = [int("".join(map(str, bits[index:index + 16][::-1])), 2) for index in range(0, len(bits), 16)]
    assert measure.words_to_symbols(words_msb, "msb_first") == symbols
    assert measure.words_to_symbols(words_lsb, "lsb_first") == symbols
    assert measure.words_to_symbols(words_msb, "lsb_first") != symbols


@pytest.mark.parametrize(
    "words, order",
    [([0x10000], "msb_first"), ([-1], "msb_first"), ([1.0], "msb_first"), ([], "msb_first"), ([0], "big")],
)
def test_garbled_words_fail(words, order):
    with pytest.raises(MeasurementError):
        measure.words_to_symbols(words, order)


# energy

def test_energy_of_a_constant_current():
    time = np.linspace(0, 200e-9, 21)
    current = np.full_like(time, 10e-3)
    assert measure.energy_pj_per_bit(time, [(1.2, current)], 50e-9, 150e-9, 400) == pytest.approx(3.0)


def test_energy_sums_supplies_and_interpolates_the_window():
    time = np.linspace(0, 10e-9, 11)
    ramp = time / 10e-9 * 10e-3
    voltage = np.full_like(time, 1.0)
    single = measure.energy_pj_per_bit(time, [(voltage, ramp)], 2.5e-9, 7.5e-9, 5)
    assert single == pytest.approx(5.0)
    both = measure.energy_pj_per_bit(time, [(voltage, ramp), (1.2, np.full_like(time, 5e-3))], 2.5e-9, 7.5e-9, 5)
    assert both == pytest.approx(5.0 + 6.0)


def test_energy_with_ngspice_sign_is_negative():
    time = np.linspace(0, 100e-9, 11)
    energy = measure.energy_pj_per_bit(time, [(1.2, np.full_like(time, -10e-3))], 0, 100e-9, 400)
    assert energy == pytest.approx(-3.0)


@pytest.mark.parametrize("start, stop", [(-1e-9, 50e-9), (50e-9, 101e-9), (60e-9, 40e-9), (50e-9, 50e-9)])
def test_energy_window_outside_the_data_fails(start, stop):
    time = np.linspace(0, 100e-9, 11)
    with pytest.raises(MeasurementError, match="window"):
        measure.energy_pj_per_bit(time, [(1.2, np.full_like(time, 1e-3))], start, stop, 100)


@pytest.mark.parametrize(
    "supplies, bits",
    [([], 100), ([(1.2, [1e-3] * 3)], 100), ([("x", [1e-3] * 11)], 100), ([(1.2, [1e-3] * 11)], 0), ([(1.2, [1e-3] * 11)], 2.5)],
)
def test_garbled_energy_input_fails(supplies, bits):
    time = np.linspace(0, 100e-9, 11)
    with pytest.raises(MeasurementError):
        measure.energy_pj_per_bit(time, supplies, 0, 100e-9, bits)


# frequency responses

def band():
    return np.logspace(6, 10, 41)


def test_return_loss_of_a_matched_load_is_large():
    freq = band()
    assert measure.return_loss_db(freq, np.full(len(freq), 50.0)) > 200


def test_return_loss_of_100_ohm():
    freq = band()
    assert measure.return_loss_db(freq, np.full(len(freq), 100.0)) == pytest.approx(20 * np.log10(3), abs=1e-6)
    assert measure.return_loss_db(freq, np.full(len(freq), 25.0)) == pytest.approx(20 * np.log10(3), abs=1e-6)


def test_return_loss_of_50_ohm_with_200_fF_is_worst_at_1_GHz():
    freq = band()
    z = 1 / (1 / 50 + 2j * np.pi * freq * 200e-15)
    ratio = 50 * 2 * np.pi * 1e9 * 200e-15
    expected = -20 * np.log10(ratio / np.sqrt(4 + ratio**2))
    assert expected == pytest.approx(30.06, abs=0.01)
    assert measure.return_loss_db(freq, z) == pytest.approx(expected, abs=1e-6)


def test_return_loss_picks_the_worse_of_two_points():
    freq = [1e8, 5e8]
    good, bad = 60.0, 100.0
    for z in ([good, bad], [bad, good]):
        assert measure.return_loss_db(freq, z, fmin=1e8, fmax=5e8) == pytest.approx(9.542, abs=1e-3)


def test_return_loss_ignores_points_outside_the_band():
    freq = [1e6, 1e7, 1e9, 5e9]
    assert measure.return_loss_db(freq, [10.0, 50.0, 50.0, 10.0], fmin=1e7, fmax=1e9) > 200


@pytest.mark.parametrize(
    "freq, z, fmin, fmax",
    [
        ([1e8, 1e9], [50, 50], 10e6, 1e9),
        ([1e7, 1e8], [50, 50], 10e6, 1e9),
        ([1e7, 1e9], [50], 10e6, 1e9),
        ([1e9, 1e7], [50, 50], 10e6, 1e9),
        ([1e7, 1e9], [50, np.nan], 10e6, 1e9),
        ([1e7, 1e9], [50, 50], 1e9, 10e6),
    ],
)
def test_garbled_return_loss_input_fails(freq, z, fmin, fmax):
    with pytest.raises(MeasurementError):
        measure.return_loss_db(freq, z, fmin=fmin, fmax=fmax)


def ctle(freq):
    """One zero at 200 MHz and two poles at 1 GHz and 4 GHz, DC gain 1.3."""
    s = 2j * np.pi * freq
    return 1.3 * (1 + s / (2 * np.pi * 200e6)) / ((1 + s / (2 * np.pi * 1e9)) * (1 + s / (2 * np.pi * 4e9)))


def test_peaking_of_a_ctle_response():
    freq = np.logspace(6, 10, 81)
    expected = 20 * np.log10(abs(ctle(np.array(1e9))) / 1.3)
    assert expected == pytest.approx(10.8, abs=0.1)
    assert measure.peaking_db(freq, ctle(freq)) == pytest.approx(expected, abs=0.02)


def test_peaking_between_samples():
    freq = [1e6, 4e8, 2.5e9]
    assert measure.peaking_db(freq, [0.5, 1.0, 4.0]) == pytest.approx(20 * np.log10(4), abs=1e-9)
    assert measure.peaking_db(freq, [2.0, 1.0, 0.25]) == pytest.approx(-20 * np.log10(4), abs=1e-9)


@pytest.mark.parametrize("fpeak", [2e10, 1e5])
def test_peaking_outside_the_data_fails(fpeak):
    freq = np.logspace(6, 10, 41)
    with pytest.raises(MeasurementError, match="outside"):
        measure.peaking_db(freq, ctle(freq), fpeak=fpeak)


def test_peaking_with_zero_dc_gain_fails():
    with pytest.raises(MeasurementError, match="zero"):
        measure.peaking_db([1e6, 1e9], [0.0, 1.0])


def test_insertion_loss():
    freq = np.array([1e6, 1e8, 1e9, 4e9, 1e10])
    s21 = 10 ** (-7 * (freq / 1e9) ** 0.5 / 20) * np.exp(-2j * np.pi * freq * 100e-12)
    assert measure.insertion_loss_db(freq, s21) == pytest.approx(7.0, abs=1e-9)
    assert measure.insertion_loss_db(freq, s21, f=4e9) == pytest.approx(14.0, abs=1e-9)


@pytest.mark.parametrize("freq, s21, f", [([1e6, 1e8], [1, 0.5], 1e9), ([1e6, 1e9], [1, 0], 1e9), ([1e6, 1e9], [1, "x"], 1e9)])
def test_garbled_insertion_loss_input_fails(freq, s21, f):
    with pytest.raises(MeasurementError):
        measure.insertion_loss_db(freq, s21, f)


# sampling point

def eye_sweep(centres, half_width=100e-12, height=0.05):
    time = np.arange(0, 1001e-12, 10e-12)
    opening = np.full_like(time, -height)
    for centre in centres:
        opening = np.maximum(opening, height * (1 - np.abs(time - centre) / half_width))
    return time, opening


def test_late_and_early_edges():
    time, opening = eye_sweep([263e-12])
    assert measure.sampling_offset_ps(time, opening, 303e-12) == pytest.approx(40.0, abs=1e-6)
    assert measure.sampling_offset_ps(time, opening, 223e-12) == pytest.approx(-40.0, abs=1e-6)


def test_nearest_of_two_eyes_is_used():
    time, opening = eye_sweep([263e-12, 763e-12])
    assert measure.sampling_offset_ps(time, opening, 300e-12) == pytest.approx(37.0, abs=1e-6)
    assert measure.sampling_offset_ps(time, opening, 700e-12) == pytest.approx(-63.0, abs=1e-6)


def test_edge_in_a_closed_region_still_measures():
    time, opening = eye_sweep([263e-12])
    assert measure.sampling_offset_ps(time, opening, 400e-12) == pytest.approx(137.0, abs=1e-6)


def test_cut_off_eye_is_ignored_unless_sampled():
    time, opening = eye_sweep([263e-12, 960e-12])
    assert measure.sampling_offset_ps(time, opening, 500e-12) == pytest.approx(237.0, abs=1e-6)
    with pytest.raises(MeasurementError, match="cuts off"):
        measure.sampling_offset_ps(time, opening, 950e-12)


@pytest.mark.parametrize(
    "centres, edge",
    [([], 300e-12), ([-200e-12], 300e-12), ([263e-12], 1.2e-9)],
)
def test_eye_without_a_centre_fails(centres, edge):
    time, opening = eye_sweep(centres)
    with pytest.raises(MeasurementError):
        measure.sampling_offset_ps(time, opening, edge)


def test_eye_open_everywhere_fails():
    time = np.arange(0, 1001e-12, 10e-12)
    with pytest.raises(MeasurementError, match="cuts off"):
        measure.sampling_offset_ps(time, np.full_like(time, 0.05), 300e-12)


def test_decision_bracket_with_no_wrong_decision_bounds_the_threshold():
    samples = [-30.0, -10.0, 5.0, 20.0, 40.0]
    assert measure.decision_bracket(samples, [0, 0, 0, 1, 1]) == (5.0, 20.0)
    assert measure.decision_bracket(samples[::-1], [1, 1, 0, 0, 0]) == (5.0, 20.0)


def test_decision_bracket_with_one_wrong_decision_in_either_order():
    samples = [0.0, 10.0, 20.0, 30.0, 40.0, 50.0]
    # 20 read high and 30 read low, so no threshold fits every decision
    assert measure.decision_bracket(samples, [0, 0, 1, 0, 1, 1]) == (30.0, 20.0)
    assert measure.decision_bracket(samples[::-1], [1, 1, 0, 1, 0, 0]) == (30.0, 20.0)
    # one sample read high far below the rest
    assert measure.decision_bracket(samples, [0, 1, 0, 0, 1, 1]) == (30.0, 10.0)
    assert measure.decision_bracket(samples, [0, 0, 0, 1, 0, 1]) == (40.0, 30.0)


def test_decision_bracket_with_two_wrong_decisions():
    samples = [0.0, 10.0, 20.0, 30.0, 40.0, 50.0]
    assert measure.decision_bracket(samples, [1, 0, 0, 1, 1, 0]) == (50.0, 0.0)
    assert measure.decision_bracket(samples[::-1], [0, 1, 1, 0, 0, 1]) == (50.0, 0.0)


def test_decision_bracket_inverted_decisions_swap_it():
    samples = [-30.0, -10.0, 5.0, 20.0, 40.0]
    assert measure.decision_bracket(samples, [1, 1, 0, 0, 0]) == (40.0, -30.0)


def test_decision_bracket_leaves_an_unreached_side_open():
    assert measure.decision_bracket([1.0, 2.0], [0, 0]) == (2.0, None)
    assert measure.decision_bracket([1.0, 2.0], [1, 1]) == (None, 1.0)


def test_decision_bracket_rejects_bad_input():
    with pytest.raises(measure.MeasurementError):
        measure.decision_bracket([1.0, 2.0], [0, 2])
    with pytest.raises(measure.MeasurementError):
        measure.decision_bracket([1.0, 2.0, 3.0], [0, 1])
    with pytest.raises(measure.MeasurementError):
        measure.decision_bracket([1.0, float("nan")], [0, 1])
    with pytest.raises(measure.MeasurementError):
        measure.decision_bracket([], [])
