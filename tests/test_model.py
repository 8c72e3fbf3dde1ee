import numpy as np
import pytest

from elam.measure import MeasurementError
from model import bench, channel, ctle, data, link, logic_table, receiver, slicer, stateye
from model.data import ModelError

UI = link.UI


class Response:
    """A channel given by its taps: sum of weight exp(-j 2 pi f (delay + k UI))."""

    def __init__(self, weights, delay=0.0):
        self.weights = weights
        self.delay = delay

    def __call__(self, freq):
        freq = np.asarray(freq, dtype=float)
        total = np.zeros(freq.shape, dtype=complex)
        for k, weight in enumerate(self.weights):
            total += weight * np.exp(-2j * np.pi * freq * (self.delay + k * UI))
        return total


class Channel:
    def __init__(self, weights, delay=0.0, fext=0.0):
        self.victim = Response(weights, delay)
        self.fext_a = Response([fext], delay)
        self.fext_b = Response([fext], delay)
        self.delay = delay

    @property
    def dc_gain(self):
        return float(sum(self.victim.weights))


FLAT = ctle.Degenerated(dc_gain=1.0, zero_hz=1e9, degeneration=1.0, pole2_hz=1e14)


def straight_dac(step=2.0, offset=0.0):
    return slicer.CodeMap("threshold", slicer.GRID, [offset + step * code for code in slicer.GRID], rising=True)


def fixed_aperture(aperture=0.0):
    return slicer.CodeMap("aperture", slicer.GRID, [aperture] * len(slicer.GRID))


def flat_receiver(weights=(1.0,), gain=1.0, delay=0.0, taps=None, aperture=0.0, **changes):
    values = dict(
        channel=Channel(list(weights), delay),
        ctle=FLAT,
        curve=ctle.linear_curve(gain, 0.15),
        levels_mv=(0.0, 100.0, 200.0, 300.0),
        vref_mv=150.0 / sum(weights),
        ctle_delay_ps=0.0,
        taps_ps=np.arange(8) * 62.5 if taps is None else taps,
        tx_clock_skew_ps=0.0,
        clock_insertion_ps=0.0,
        ckb_offset_ps=0.0,
        threshold_map=straight_dac(),
        aperture_map=fixed_aperture(aperture),
    )
    values.update(changes)
    return link.Receiver(**values)


def flat_lane(**kwargs):
    lane = link.Lane(flat_receiver(**kwargs), neighbours=False)
    return lane


# slicer threshold and aperture against the code

def bent_thresholds():
    return slicer.CodeMap("threshold", slicer.GRID, [-300.0, -140.0, 0.0, 150.0, 320.0], rising=True)


def test_code_map_interpolates_between_grid_codes():
    thresholds = bent_thresholds()
    assert thresholds(24) == pytest.approx(75.0)
    assert thresholds(-72) == pytest.approx(-220.0)
    assert thresholds(-20) == pytest.approx(-20 * 140 / 48)
    assert thresholds(48) == 150.0


def test_code_map_carries_the_end_slopes_beyond_the_grid():
    thresholds = bent_thresholds()
    assert thresholds(110) == pytest.approx(320.0 + 14 * 170 / 48)
    assert thresholds(-120) == pytest.approx(-380.0)
    apertures = slicer.CodeMap("aperture", slicer.GRID, [95.0, 86.0, 77.0, 74.0, 73.0])
    assert apertures(-128) == pytest.approx(95.0 + 32 * 9 / 48)
    assert apertures(127) == pytest.approx(73.0 - 31 / 48)


def test_code_map_inverse_finds_the_code():
    thresholds = bent_thresholds()
    assert thresholds.inverse(75.0) == pytest.approx(24.0)
    assert thresholds.inverse(-220.0) == pytest.approx(-72.0)
    assert thresholds.inverse(-380.0) == pytest.approx(-120.0)
    assert thresholds.code_for(100.0) == 32
    assert thresholds.code_for(-100.0) == -34
    assert thresholds.code_for(1000.0) == 127
    assert thresholds.code_for(-1000.0) == -128


def test_code_map_line_through_codes_48():
    offset, step = bent_thresholds().line()
    assert offset == pytest.approx(5.0)
    assert step == pytest.approx(290.0 / 96)


def test_grid_figures_build_the_maps():
    figures = {**FIGURES, **APERTURES}
    thresholds = slicer.threshold_map(figures)
    apertures = slicer.aperture_map(figures)
    assert thresholds(-24) == pytest.approx(-69.0)
    assert thresholds(72) == pytest.approx(209.0)
    assert apertures(-72) == pytest.approx(61.0)
    assert apertures(24) == pytest.approx(42.0)


def test_missing_or_garbled_grid_figures_fail():
    for name in slicer.threshold_names() + slicer.aperture_names():
        figures = {**FIGURES, **APERTURES}
        del figures[name]
        with pytest.raises(ModelError, match=name):
            slicer.threshold_map(figures) if name.startswith("dac") else slicer.aperture_map(figures)
    for value in (float("nan"), "12 mV", None):
        with pytest.raises(ModelError):
            slicer.threshold_map({**FIGURES, "dac_threshold_p48_mv": value})
        with pytest.raises(ModelError):
            slicer.aperture_map({**APERTURES, "slicer_aperture_m48_ps": value})


def test_threshold_that_does_not_rise_with_the_code_fails():
    with pytest.raises(ModelError, match="rise"):
        slicer.threshold_map({**FIGURES, "dac_threshold_p48_mv": 1.0})
    with pytest.raises(ModelError, match="rise"):
        slicer.threshold_map({**FIGURES, "dac_threshold_p96_mv": 138.0})
    swapped = {**FIGURES, "dac_threshold_m96_mv": 280.0, "dac_threshold_p96_mv": -290.0}
    with pytest.raises(ModelError, match="rise"):
        slicer.threshold_map(swapped)
    # the aperture may turn over with the code
    assert slicer.aperture_map({**APERTURES, "slicer_aperture_0_ps": 90.0})(0) == 90.0


def test_settle_code_finds_the_code_that_agrees_with_its_aperture():
    # a centre that drops 0.5 mV a code settles at c = (100 - 0.5 c) / 2
    assert slicer.settle_code(lambda code: 100.0 - 0.5 * code, straight_dac()) == 40
    assert slicer.settle_code(lambda code: -100.0 - 0.5 * code, straight_dac()) == -40
    assert slicer.settle_code(lambda code: 100.0, straight_dac(), offset_mv=-4.0) == 48


def test_settle_code_in_a_loop_keeps_the_nearer_code_in_either_order():
    assert slicer.settle_code(lambda code: 100.8 if code <= 49 else 97.6, straight_dac()) == 50
    assert slicer.settle_code(lambda code: 100.4 if code <= 49 else 97.2, straight_dac()) == 49


def test_settle_code_that_keeps_moving_fails():
    with pytest.raises(ModelError, match="settled"):
        slicer.settle_code(lambda code: 2.0 * code + 10.0, straight_dac())


# pulse response of the fit

def test_single_pole_step_has_its_time_constant_and_delay():
    tau = 100e-12
    model = channel.RationalResponse(np.array([-1 / tau]), np.array([1 / tau]), 0.0, 200e-12)
    time = np.array([150e-12, 300e-12, 400e-12])
    step = model.ramp(time) - model.ramp(time - 1e-15)
    step /= 1e-15
    assert step[0] == pytest.approx(0.0, abs=1e-9)
    assert step[1] == pytest.approx(1 - np.exp(-1), rel=1e-3)
    assert step[2] == pytest.approx(1 - np.exp(-2), rel=1e-3)
    assert model(np.array([0.0]))[0].real == pytest.approx(1.0)


def known_channel(freq):
    """Two real poles at 0.8 and 3 GHz behind 350 ps of line, and a band-pass crosstalk."""
    s = 2j * np.pi * freq
    line = 0.9 / ((1 + s / (2 * np.pi * 0.8e9)) * (1 + s / (2 * np.pi * 3e9))) * np.exp(-s * 350e-12)
    fext = 0.05 * (s / (2 * np.pi * 1e9)) / (1 + s / (2 * np.pi * 1e9)) ** 2 * np.exp(-s * 350e-12)
    return line, fext


def test_channel_fit_puts_the_delay_back_and_matches_the_fft():
    freq = np.geomspace(1e7, 1e10, 301)
    line, fext = known_channel(freq)
    fitted = channel.build(freq, line, fext, 0.5 * fext)
    assert fitted.dc_gain == pytest.approx(0.9, rel=0.01)
    assert fitted.fit_error_db < 0.05
    assert fitted.pulse_error < 0.005
    count = 2 ** 15
    time = np.arange(count) * 1e-12
    pulse = fitted.victim.trapezoid(time, 100e-12, UI, 30e-12)
    sent = np.clip((time - 85e-12) / 30e-12, 0, 1) - np.clip((time - 585e-12) / 30e-12, 0, 1)
    exact = np.fft.irfft(np.fft.rfft(sent) * known_channel(np.fft.rfftfreq(count, 1e-12))[0], count)
    assert np.max(np.abs(pulse - exact)) < 0.005
    half = 0.5 * np.max(exact)
    assert abs(time[np.argmax(pulse > half)] - time[np.argmax(exact > half)]) < 2e-12
    assert fitted.fext_b(np.array([1e9]))[0] == pytest.approx(0.5 * fitted.fext_a(np.array([1e9]))[0], rel=0.02)


def test_channel_fit_refuses_short_or_garbled_data():
    freq = np.geomspace(1e7, 1e10, 301)
    line, fext = known_channel(freq)
    with pytest.raises(ModelError):
        channel.build(freq[:10], line[:10], fext[:10], fext[:10])
    broken = line.copy()
    broken[5] = np.nan
    with pytest.raises(ModelError):
        channel.build(freq, broken, fext, fext)


# the CTLE

def known_ctle():
    return ctle.Degenerated(dc_gain=1.3, zero_hz=410e6, degeneration=1e9 / 410e6, pole2_hz=2e9, delay=15e-12)


def test_ctle_fit_recovers_the_degenerated_pair():
    freq = np.geomspace(1e6, 2e10, 173)
    fitted = ctle.fit(freq, known_ctle()(freq))
    assert fitted.dc_gain == pytest.approx(1.3, rel=0.01)
    assert fitted.zero_hz == pytest.approx(410e6, rel=0.01)
    assert fitted.pole1_hz == pytest.approx(1e9, rel=0.01)
    assert fitted.pole2_hz == pytest.approx(2e9, rel=0.01)
    assert fitted.delay == pytest.approx(15e-12, abs=1e-12)
    assert fitted.gm_rs == pytest.approx(2 * (1e9 / 410e6 - 1), rel=0.01)


def test_ctle_fit_orders_an_output_pole_below_the_first():
    freq = np.geomspace(1e6, 2e10, 173)
    slow_output = ctle.Degenerated(dc_gain=1.3, zero_hz=300e6, degeneration=1.5e9 / 300e6, pole2_hz=0.8e9, delay=15e-12)
    fitted = ctle.fit(freq, slow_output(freq))
    assert fitted.pole1_hz == pytest.approx(0.8e9, rel=0.01)
    assert fitted.pole2_hz == pytest.approx(1.5e9, rel=0.01)
    assert fitted.zero_hz == pytest.approx(300e6, rel=0.01)
    assert np.allclose(fitted(freq), slow_output(freq), rtol=1e-3)


def test_ctle_peaking_follows_the_equations():
    pair = known_ctle()
    s = 2j * np.pi * 1e9
    expected = abs((1 + s / (2 * np.pi * 410e6)) / ((1 + s / (2 * np.pi * 1e9)) * (1 + s / (2 * np.pi * 2e9))))
    assert abs(pair.shape(np.array([1e9]))[0]) == pytest.approx(expected, rel=1e-9)
    assert 20 * np.log10(expected) == pytest.approx(4.44, abs=0.01)


def test_ctle_fit_refuses_an_inverted_output():
    freq = np.geomspace(1e6, 2e10, 173)
    with pytest.raises(ModelError):
        ctle.fit(freq, -known_ctle()(freq))


def test_static_curve_moves_with_vref_and_extends_straight():
    curve = ctle.StaticCurve(np.array([0.0, 0.1, 0.2, 0.3]), np.array([-0.2, -0.07, 0.06, 0.16]), 0.15)
    assert curve(0.1) == pytest.approx(-0.07)
    assert curve(0.12, vref=0.17) == pytest.approx(-0.07)
    assert curve(0.4) == pytest.approx(0.26)
    assert curve(-0.1) == pytest.approx(-0.33)
    assert curve.slope(0.25) == pytest.approx(1.0)


def test_step_delay_of_a_pure_delay():
    assert ctle.step_delay(FLAT.shape, 30e-12) * 1e12 == pytest.approx(30.0, abs=0.5)
    assert ctle.step_delay(FLAT.shape, 60e-12) * 1e12 == pytest.approx(60.0, abs=0.5)


# the pattern's eyes

def test_flat_channel_eyes_are_the_level_steps():
    lane = flat_lane()
    tap, _ = link.predict(lane)
    assert lane.eyes(tap) == pytest.approx([100.0, 100.0, 100.0], abs=0.5)
    doubled = flat_lane(gain=2.0)
    assert doubled.eyes(tap) == pytest.approx([200.0, 200.0, 200.0], abs=1.0)
    _, codes, placed = lane.thresholds(tap)
    assert [placed[name] for name in ("a0", "a1", "a2")] == pytest.approx([-100.0, 0.0, 100.0], abs=1.0)
    assert codes["a2"] == 50


def test_thresholds_are_placed_by_inverting_the_threshold_map():
    lane = flat_lane(threshold_map=bent_thresholds())
    tap, _ = link.predict(lane)
    centres, codes, placed = lane.thresholds(tap)
    assert centres["a0"] == pytest.approx(-100.0, abs=0.5)
    assert [codes[f"{phase}{k}"] for phase in "ab" for k in range(3)] == [-34, 0, 32] * 2
    assert placed["a0"] == pytest.approx(-34 * 140 / 48)
    assert placed["b2"] == pytest.approx(100.0)


SIX_CODES = {"a0": -50, "a1": 0, "a2": 50, "b0": -50, "b1": 0, "b2": 50}
LATE_LOW = slicer.CodeMap("aperture", slicer.GRID, [250.0, 250.0, 0.0, 0.0, 0.0])
LATE_HIGH = slicer.CodeMap("aperture", slicer.GRID, [0.0, 0.0, 0.0, 250.0, 250.0])


def test_each_eye_is_read_at_its_own_slicers_aperture_in_either_order():
    # half a unit interval late, a slicer reads the next symbol, so its eye closes and the others stay
    low = flat_lane(aperture_map=LATE_LOW)
    tap, _ = link.predict(low)
    eyes = low.eyes(tap, SIX_CODES)
    assert eyes[0] < -100 and eyes[1:] == pytest.approx([100.0, 100.0], abs=0.5)
    eyes = flat_lane(aperture_map=LATE_HIGH).eyes(tap, SIX_CODES)
    assert eyes[2] < -100 and eyes[:2] == pytest.approx([100.0, 100.0], abs=0.5)


def test_sampling_instant_moves_with_the_aperture_at_the_code():
    lane = flat_lane(aperture_map=slicer.CodeMap("aperture", slicer.GRID, [95.0, 86.0, 77.0, 74.0, 73.0]))
    base, shift = lane.launch_offset(2, "a", 0)
    for code, aperture in ((-24, 81.5), (-96, 95.0), (72, 73.5)):
        offset, moved = lane.launch_offset(2, "a", code)
        assert offset + moved * UI - (base + shift * UI) == pytest.approx((aperture - 77.0) * 1e-12, abs=1e-15)


def test_post_cursor_closes_the_eye_by_its_share():
    lane = flat_lane(weights=(0.8, 0.2))
    tap, passes = link.predict(lane)
    # the main cursor gives 80 mV a step, the post-cursor takes up to 0.2 * 300 mV of it
    assert min(lane.eyes(tap)) == pytest.approx(20.0, abs=1.0)
    # one unit interval late the post-cursor is sampled as the main one
    late = min(lane.eyes(tap, shift=UI))
    assert late != pytest.approx(20.0, abs=5.0)


def test_sampling_instant_adds_the_timing_figures():
    lane = flat_lane(delay=300e-12, tx_clock_skew_ps=-20.0, clock_insertion_ps=100.0, aperture=40.0, ckb_offset_ps=7.0)
    assert lane.clock_delay * 1e12 == pytest.approx(300.0, abs=1.0)
    offset_a, shift_a = lane.launch_offset(3, "a", 0)
    offset_b, shift_b = lane.launch_offset(3, "b", 0)
    total = (-20.0 + 3 * 62.5 + 100.0 + 40.0) * 1e-12 + lane.clock_delay
    assert offset_a + shift_a * UI == pytest.approx(total, abs=1e-13)
    assert offset_b + shift_b * UI - (offset_a + shift_a * UI) == pytest.approx(7e-12, abs=1e-14)
    with pytest.raises(ModelError):
        lane.launch_offset(8, "a", 0)


def test_pick_tap_takes_the_widest_margin_in_either_order():
    wide_late = [True, True, False, False, True, True, True, True, True]
    wide_early = [True, True, True, True, True, False, False, True, True]
    assert link.pick_tap(wide_late) == 6
    assert link.pick_tap(wide_early) == 2
    assert link.pick_tap([False, True, True, True, False, True, True, True]) == 2
    assert link.pick_tap([False, False]) is None


def test_eye_centre_takes_the_stretch_of_the_widest_opening_in_either_order():
    shifts = np.arange(10.0)
    first = [1, 2, 1, -1, -1, 3, 5, 6, 5, 3]
    assert link.eye_centre(shifts, first) == pytest.approx(7.0)
    assert link.eye_centre(shifts, first[::-1]) == pytest.approx(2.0)
    assert link.eye_centre(shifts, [-3, -1, -2]) == pytest.approx(1.0)


def test_window_eye_is_the_smallest_over_the_window():
    lane = flat_lane(weights=(0.8, 0.2))
    windows, centres = lane.window_eyes(0)
    eyes = min(lane.eyes(0))
    assert min(windows) <= eyes + 1e-9
    assert min(windows) > 0


# statistical eye

def test_statistical_eye_of_a_flat_channel_is_the_step_less_the_noise_tails():
    lane = flat_lane()
    assumptions = stateye.Assumptions(noise_mv=1.0, jitter_ps=0.0, lane_skew_ps=0.0, lane_gain=0.0)
    pulses = stateye.Pulses(lane)
    instant, _ = lane.launch_offset(2, "a", 0)
    axis, below, above = stateye.level_tails(pulses, instant, assumptions)
    heights, _ = stateye.eye_at(axis, below, above)
    # 1e-12 is 7.03 sigma of a normal tail on each side
    assert heights == pytest.approx([100 - 2 * 7.03] * 3, abs=0.3)
    wider = stateye.Assumptions(noise_mv=2.0, jitter_ps=0.0)
    axis, below, above = stateye.level_tails(pulses, instant, wider)
    assert stateye.eye_at(axis, below, above)[0] == pytest.approx([100 - 4 * 7.03] * 3, abs=0.5)


def test_isi_distribution_of_a_post_cursor_spreads_each_level():
    lane = flat_lane(weights=(0.8, 0.2))
    pulses = stateye.Pulses(lane)
    instant, _ = lane.launch_offset(2, "a", 0)
    grid, probability, main = stateye.isi_distribution(pulses, instant)
    assert probability.sum() == pytest.approx(1.0)
    assert main == pytest.approx(0.8, abs=0.01)
    spread = grid[probability > 1e-9]
    # the post-cursor moves the sample by 0.2 of the 300 mV between the outer levels
    assert spread.max() - spread.min() == pytest.approx(0.2 * 300, abs=1.0)


def test_jitter_points_weigh_a_gaussian():
    offsets, weights = stateye.jitter_points(stateye.Assumptions(jitter_ps=2.0))
    assert weights.sum() == pytest.approx(1.0)
    assert np.sqrt(np.sum(weights * offsets ** 2)) * 1e12 == pytest.approx(2.0, rel=0.05)


# input files

def write_blocks(folder, taps=(600.0, 660.0, 725.0)):
    freq = np.geomspace(1e7, 1e10, 301)
    line, fext = known_channel(freq)
    rows = [[f, *sum(([v.real, v.imag] for v in (a, b, b)), [])] for f, a, b in zip(freq, line, fext)]
    (folder / "channel").mkdir(parents=True)
    np.savetxt(folder / "channel" / "channel_s.txt", rows)
    time = np.arange(0, 4e-9, 1e-12)
    np.savetxt(folder / "channel" / "channel_pulse.txt", np.column_stack([time, time * 0, time, time * 0, time * 0, time * 0]))
    (folder / "ctle_ac").mkdir()
    cfreq = np.geomspace(1e6, 2e10, 173)
    gain = known_ctle()(cfreq)
    np.savetxt(folder / "ctle_ac" / "ctle_gain.txt", np.column_stack([cfreq, gain.real, gain.imag]))
    line_v = np.arange(-0.02, 0.34, 0.001)
    np.savetxt(folder / "ctle_ac" / "ctle_levels.txt", np.column_stack([2 * line_v, line_v, 1.3 * (line_v - 0.15), 0.15 + 0 * line_v]))
    (folder / "return_loss").mkdir()
    rfreq = np.geomspace(1e7, 1e9, 81)
    np.savetxt(folder / "return_loss" / "return_loss.txt", np.column_stack([rfreq, 55.0 + 0 * rfreq, -rfreq * 1e-9]))
    (folder / "clk_delay").mkdir()
    np.savetxt(folder / "clk_delay" / "clk_delay_taps.txt", np.column_stack([taps, taps]))
    return folder


FIGURES = {
    "level0_mv": 0.0, "level1_mv": 100.0, "level2_mv": 200.0, "level3_mv": 300.0, "vref_mv": 150.0,
    "tx_clock_skew_ps": 0.0, "clock_insertion_ps": 150.0, "clock_ab_skew_ps": 0.0, "ctle_delay_ps": 60.0,
    "clock_vref_mv": 135.0,
    "dac_threshold_m96_mv": -290.0, "dac_threshold_m48_mv": -140.0, "dac_threshold_0_mv": 2.0,
    "dac_threshold_p48_mv": 138.0, "dac_threshold_p96_mv": 280.0,
}
APERTURES = {
    "slicer_aperture_m96_ps": 70.0, "slicer_aperture_m48_ps": 52.0, "slicer_aperture_0_ps": 40.0,
    "slicer_aperture_p48_ps": 44.0, "slicer_aperture_p96_ps": 50.0,
}


def test_receiver_from_blocks_reads_every_file(tmp_path):
    folder = write_blocks(tmp_path / "blocks")
    rx = receiver.from_blocks(tmp_path, {**FIGURES, **APERTURES}, {"vddtx": 1.2})
    assert rx.ctle.zero_hz == pytest.approx(410e6, rel=0.01)
    assert rx.curve(0.25) == pytest.approx(0.13, abs=1e-6)
    assert list(rx.taps_ps) == [600.0, 660.0, 725.0]
    assert rx.aperture_map(-48) == 52.0 and rx.aperture_map(-24) == pytest.approx(46.0)
    assert rx.threshold_map(24) == pytest.approx(70.0)
    assert data.block_folder(tmp_path) == folder
    assert rx.termination_ohms == pytest.approx(55.0)
    assert rx.load_gain == pytest.approx(110 / 105)
    assert rx.vref_mv * rx.channel.dc_gain == pytest.approx(135.0)


def test_termination_scales_the_eyes():
    matched = flat_lane()
    heavy = flat_lane(termination_ohms=75.0)
    assert min(heavy.eyes(2)) == pytest.approx(1.2 * min(matched.eyes(2)), rel=0.01)


def test_missing_aperture_or_figure_fails(tmp_path):
    write_blocks(tmp_path / "blocks")
    with pytest.raises(ModelError, match="slicer_aperture_m96_ps"):
        receiver.from_blocks(tmp_path, FIGURES, {"vddtx": 1.2})
    figures = {**FIGURES, **APERTURES}
    del figures["slicer_aperture_p48_ps"]
    with pytest.raises(ModelError, match="slicer_aperture_p48_ps"):
        receiver.from_blocks(tmp_path, figures, {"vddtx": 1.2})
    figures = {**FIGURES, **APERTURES, "slicer_aperture_ps": 40.0}
    del figures["dac_threshold_0_mv"]
    with pytest.raises(ModelError, match="dac_threshold_0_mv"):
        receiver.from_blocks(tmp_path, figures, {"vddtx": 1.2})
    figures = {**FIGURES, **APERTURES}
    del figures["ctle_delay_ps"]
    with pytest.raises(ModelError, match="ctle_delay_ps"):
        receiver.from_blocks(tmp_path, figures, {"vddtx": 1.2})
    figures = {**FIGURES, **APERTURES}
    del figures["clock_vref_mv"]
    with pytest.raises(ModelError, match="clock_vref_mv"):
        receiver.from_blocks(tmp_path, figures, {"vddtx": 1.2})


def test_missing_or_garbled_files_fail(tmp_path):
    folder = write_blocks(tmp_path / "blocks")
    levels = folder / "ctle_ac" / "ctle_levels.txt"
    text = levels.read_text().splitlines()
    text[3] = text[3].replace(text[3].split()[2], "nan?")
    levels.write_text("\n".join(text) + "\n")
    with pytest.raises(MeasurementError):
        data.ctle_levels(folder)
    (folder / "return_loss" / "return_loss.txt").write_text("1e7 0.5 0\n")
    with pytest.raises(ModelError, match="resistance"):
        data.termination_ohms(folder)
    (folder / "channel" / "channel_s.txt").unlink()
    with pytest.raises(MeasurementError, match="no such file"):
        data.channel_data(folder)
    with pytest.raises(ModelError):
        data.block_folder(tmp_path / "nothing")


def test_falling_taps_fail(tmp_path):
    folder = write_blocks(tmp_path / "blocks", taps=(600.0, 590.0, 700.0))
    with pytest.raises(ModelError, match="rise"):
        data.clock_taps(folder)


def test_deck_columns_come_from_the_wrdata_line(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.control\nset wr_singlescale\ndc v1 0 1 0.1\nwrdata out.txt line diff v(vref)\n.endc\n")
    assert data.deck_columns(deck, "out.txt") == ["scale", "line", "diff", "v(vref)"]
    with pytest.raises(ModelError):
        data.deck_columns(deck, "other.txt")
    deck.write_text("title\n.control\nwrdata out.txt line diff\n.endc\n")
    with pytest.raises(ModelError, match="wr_singlescale"):
        data.deck_columns(deck, "out.txt")


def test_logged_figures_read_every_log_and_refuse_an_empty_run(tmp_path):
    (tmp_path / "a").mkdir()
    (tmp_path / "a" / "a.log").write_text("noise\nlevel0_mv = 1.5\n")
    (tmp_path / "b").mkdir()
    (tmp_path / "b" / "b.log").write_text("vref_mv = 150\n")
    assert data.logged_figures(tmp_path) == {"level0_mv": 1.5, "vref_mv": 150.0}
    (tmp_path / "c").mkdir()
    (tmp_path / "c" / "c.log").write_text("vref_mv = 151\n")
    with pytest.raises(ModelError, match="two decks"):
        data.logged_figures(tmp_path)
    with pytest.raises(ModelError):
        data.logged_figures(tmp_path / "a" / "empty")


def test_lane_figures_refuse_a_closed_transistor_eye(tmp_path):
    with pytest.raises(ModelError):
        bench.lane_figures(tmp_path, FIGURES, {"vddtx": 1.2}, 0.0)


def test_lane_codes_take_all_six_or_none():
    figures = {f"code_{name}": float(code) for name, code in SIX_CODES.items()}
    assert bench.lane_codes(figures) == SIX_CODES
    assert bench.lane_codes({}) is None
    del figures["code_b1"]
    with pytest.raises(ModelError, match="six codes"):
        bench.lane_codes(figures)


def test_grid_file_stands_in_only_for_grid_figures(tmp_path):
    path = tmp_path / "grid.txt"
    path.write_text("dac_threshold_0_mv = 2.5\nslicer_aperture_m96_ps = 90\n")
    assert bench.grid_figures(path, {}) == {"dac_threshold_0_mv": 2.5, "slicer_aperture_m96_ps": 90.0}
    with pytest.raises(ModelError, match="itself"):
        bench.grid_figures(path, {"dac_threshold_0_mv": 1.0})
    path.write_text("dac_lsb_mv = 2.9\n")
    with pytest.raises(ModelError, match="no slicer grid"):
        bench.grid_figures(path, {})


def test_lane_neighbour_shift_follows_the_lane_stimulus():
    assert bench.lane_neighbour_shift_ps({"serializer_first_edge_ns": 6.43}) == pytest.approx(0.0, abs=0.01)
    assert bench.lane_neighbour_shift_ps({"serializer_first_edge_ns": 7.43}) == pytest.approx(0.0, abs=0.01)
    with pytest.raises(ModelError, match="serializer_first_edge_ns"):
        bench.lane_neighbour_shift_ps({})


def test_neighbour_shift_moves_the_crosstalk():
    base = flat_receiver()
    base.channel.fext_a.weights = [0.05]
    base.channel.fext_b.weights = [0.05]
    aligned = link.Lane(base).line_mv
    shifted = link.Lane(base, neighbour_shift=UI).line_mv
    assert not np.allclose(aligned, shifted)
    victim = link.Lane(base, neighbours=False).line_mv
    assert np.max(np.abs(aligned - victim)) == pytest.approx(0.05 * 300 * 2, abs=1.0)


# the logic bench's table

def test_logic_table_round_trip_and_faults(tmp_path):
    base = flat_receiver(weights=(0.8, 0.2))
    header, offsets, ctle_offsets, samples = logic_table.build(base, calibration_fault=3, stuck=(5, 2))
    path = tmp_path / "table.txt"
    logic_table.write(path, header, offsets, ctle_offsets, samples)
    read_header, read_offsets, read_ctle, read_samples = logic_table.read(path)
    assert read_header == [16, 8, 127, 2000, 0]
    assert read_offsets[3, 1] == 400000
    assert read_offsets[2, 1] != 400000
    assert np.all(read_samples[5] == read_samples[5, 0, 0])
    assert len(np.unique(read_samples[4])) > 4
    assert read_samples.shape == (16, 8, 127)
    assert abs(read_ctle).max() < 10000
    path.write_text(path.read_text().replace("400000", "4e5"))
    with pytest.raises(ModelError):
        logic_table.read(path)
    path.write_text("16 8 127 2000 0\n1 2 3\n")
    with pytest.raises(ModelError):
        logic_table.read(path)


def test_logic_table_header_holds_the_line_through_codes_48():
    base = flat_receiver(threshold_map=bent_thresholds())
    header, _, _, _ = logic_table.build(base)
    assert header[3] == pytest.approx(290.0 / 96 * 1e3)
    assert header[4] == pytest.approx(5000.0)


def test_logic_table_samples_at_the_aperture_of_code_0():
    lane = link.Lane(flat_receiver(aperture_map=LATE_LOW), neighbours=False)
    early = link.Lane(flat_receiver(), neighbours=False)
    assert np.allclose(logic_table.lane_samples(lane), logic_table.lane_samples(early))
    late = link.Lane(flat_receiver(aperture_map=fixed_aperture(250.0)), neighbours=False)
    assert not np.allclose(logic_table.lane_samples(late), logic_table.lane_samples(early))


def test_logic_table_samples_follow_the_sent_levels():
    lane = flat_lane()
    table = logic_table.lane_samples(lane)
    tap, _ = link.predict(lane)
    levels = lane.symbols
    row = table[tap]
    # with a flat channel each entry is its symbol's level, or the next symbol's after a unit interval of delay
    matches = [np.allclose(row, -150 + 100 * np.roll(levels, -shift), atol=1.0) for shift in (0, 1, -1)]
    assert any(matches)


def test_logic_table_samples_each_entry_at_its_own_phase():
    lane = link.Lane(flat_receiver(weights=(0.7, 0.3), ckb_offset_ps=90.0, taps=np.arange(8) * 41.0), neighbours=False)
    table = logic_table.lane_samples(lane)
    _, first_shift = lane.launch_offset(0, "a", 0)
    expected = np.zeros_like(table)
    for tap in range(table.shape[0]):
        for k in range(table.shape[1]):
            offset, shift = lane.launch_offset(tap, "ab"[k % 2], 0)
            expected[tap, k] = lane.at(np.array([k * UI + offset + (shift - first_shift) * UI]))[0]
    assert np.array_equal(table, expected)
    swapped = np.zeros_like(table)
    for tap in range(table.shape[0]):
        for k in range(table.shape[1]):
            offset, shift = lane.launch_offset(tap, "ba"[k % 2], 0)
            swapped[tap, k] = lane.at(np.array([k * UI + offset + (shift - first_shift) * UI]))[0]
    assert not np.allclose(table, swapped, atol=1.0)
