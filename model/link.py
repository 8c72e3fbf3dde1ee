from dataclasses import dataclass, field, replace

import numpy as np

from elam import measure, prbs
from model.ctle import step_delay
from model.data import ModelError
from model.slicer import settle_code

UI = 0.5e-9
SLICERS = ("a0", "a1", "a2", "b0", "b1", "b2")
DT = 1e-12
SYMBOLS = 127
NEIGHBOUR_SEEDS = (0x35, 0x5A)
# driver edges, 0 to 100 %, as the channel deck's pulse
EDGE = 30e-12
WINDOW = 40e-12
SUPPLY_NOISE_HZ = 125e6


@dataclass
class Receiver:
    """One lane at one corner: the fitted channel and CTLE and the block figures that place the samples.

    Voltages are in mV and times in ps, as the block benches print them.
    """

    channel: object
    ctle: object
    curve: object
    levels_mv: tuple
    vref_mv: float
    ctle_delay_ps: float
    taps_ps: np.ndarray
    tx_clock_skew_ps: float
    clock_insertion_ps: float
    ckb_offset_ps: float
    threshold_map: object
    aperture_map: object
    slicer_offsets_mv: tuple = (0.0,) * 6
    gain: float = 1.0
    timing_ps: float = 0.0
    ctle_offset_mv: float = 0.0
    clock_jitter_pp_ps: float = 0.0
    termination_ohms: float = 50.0
    extra: dict = field(default_factory=dict)

    def with_lane(self, **changes):
        return replace(self, **changes)

    @property
    def load_gain(self):
        """1 + the termination's reflection, which the channel's 50 ohm ports leave out.

        The driver's levels are measured into 50 ohm and the channel's S21 between
        50 ohm ports, so a termination away from 50 ohm scales what arrives by
        this, to first order. vref sees the same termination and the same factor
        in its own bench, so it is left as it is.
        """
        return 2 * self.termination_ohms / (self.termination_ohms + 50.0)


def pattern(seed=0x7F, count=SYMBOLS):
    return np.array(prbs.pam4_symbols(prbs.prbs7(2 * count, seed=seed)))


def pad_wave(symbols, levels_mv, dt=DT):
    """Periodic line voltage at the driver pads in mV, symbol n centred at n UI, with linear edges."""
    symbols = np.asarray(symbols)
    per_symbol = int(round(UI / dt))
    count = len(symbols) * per_symbol
    time = np.arange(count) * dt
    index = np.floor(time / UI + 0.5).astype(int) % len(symbols)
    stair = np.asarray(levels_mv, dtype=float)[symbols[index]]
    width = int(round(EDGE / dt))
    box = np.zeros(count)
    box[:width] = 1.0 / width
    box = np.roll(box, -(width // 2))
    return np.fft.irfft(np.fft.rfft(stair) * np.fft.rfft(box), count)


def clock_delay(channel, dt=DT):
    """Delay of the forwarded clock's crossings through the channel, for a 1 GHz clock with the driver's edges."""
    period = 2 * UI
    count = int(round(period / dt))
    time = np.arange(count) * dt
    square = np.where((time >= period / 4) & (time < 3 * period / 4), 1.0, -1.0)
    width = int(round(EDGE / dt))
    box = np.zeros(count)
    box[:width] = 1.0 / width
    box = np.roll(box, -(width // 2))
    sent = np.fft.irfft(np.fft.rfft(square) * np.fft.rfft(box), count)
    freq = np.fft.rfftfreq(count, dt)
    received = np.fft.irfft(np.fft.rfft(sent) * channel.victim(freq), count)
    sent_edge = _rising_zero(time, sent)
    received_edge = _rising_zero(time, received)
    return (received_edge - sent_edge) % period


def _rising_zero(time, wave):
    edges = measure.crossings(np.append(time, time[-1] + time[1]), np.append(wave, wave[0]), 0.0, rising=True)
    if len(edges) != 1:
        raise ModelError(f"clock: {len(edges)} rising crossings in one period")
    return float(edges[0])


class Lane:
    """The periodic waveform at the slicer inputs for the 127-symbol pattern with both neighbours switching.

    The neighbours' symbols leave with the victim's, as the lanes of one slice
    share the transmit clock, unless neighbour_shift delays them.
    """

    def __init__(self, receiver, symbols=None, neighbours=True, neighbour_shift=0.0):
        self.receiver = receiver
        self.symbols = pattern() if symbols is None else np.asarray(symbols)
        r = receiver
        count = len(self.symbols) * int(round(UI / DT))
        self.period = count * DT
        self.time = np.arange(count) * DT
        freq = np.fft.rfftfreq(count, DT)

        line = np.fft.rfft(pad_wave(self.symbols, r.levels_mv)) * r.channel.victim(freq)
        if neighbours:
            for seed, response in zip(NEIGHBOUR_SEEDS, (r.channel.fext_a, r.channel.fext_b)):
                sent = np.roll(pad_wave(pattern(seed, len(self.symbols)), r.levels_mv), int(round(neighbour_shift / DT)))
                line += np.fft.rfft(sent) * response(freq)
        self.line_mv = np.fft.irfft(line, count) * r.load_gain

        # vref follows the clock pair's levels, which the same channel carries to the receiver
        self.vref_rx_mv = r.vref_mv * r.channel.dc_gain
        static = r.curve(self.line_mv / 1e3, self.vref_rx_mv / 1e3) * 1e3
        self.pure_delay = self.ctle_pure_delay(r)
        shaped = np.fft.rfft(static) * r.ctle.shape(freq) * np.exp(-2j * np.pi * freq * self.pure_delay)
        self.output_mv = r.gain * np.fft.irfft(shaped, count) + r.ctle_offset_mv
        self.offset_mv = r.gain * float(r.curve(self.vref_rx_mv / 1e3, self.vref_rx_mv / 1e3)) * 1e3 + r.ctle_offset_mv
        self.clock_delay = clock_delay(r.channel)
        self.peak = self._pulse_peak(freq, count)

    @staticmethod
    def ctle_pure_delay(receiver):
        """Delay that brings the model's step crossing to the CTLE bench's ctle_delay_ps.

        The transistor step is slower than its .ac response, so the fitted
        delay of the .ac data is not used for timing.
        """
        return receiver.ctle_delay_ps * 1e-12 - step_delay(receiver.ctle.shape, 0.0, receiver.curve)

    def _pulse_peak(self, freq, count):
        r = self.receiver
        pulse = np.zeros(len(self.symbols), dtype=int)
        pulse[0] = 1
        wave = pad_wave(pulse, (0.0, 1.0, 0.0, 0.0))
        response = r.channel.victim(freq) * r.ctle.shape(freq) * np.exp(-2j * np.pi * freq * self.pure_delay)
        out = np.fft.irfft(np.fft.rfft(wave) * response, count)
        peak = float(self.time[int(np.argmax(out))])
        return peak - self.period if peak > self.period / 2 else peak

    def launch_offset(self, tap, phase, code):
        """Sampling instant after the launch of the symbol it samples, and that symbol's index offset.

        The forwarded clock leaves the pads tx_clock_skew_ps after the data eye
        centre at tap 0, crosses the same channel as the data, and reaches the
        slicer clocks clock_insertion_ps after the receiver pads. The slicer
        decides its aperture at its DAC code after its clock edge. Phase B's
        edges sit ckb_offset_ps away from half a clock period after phase A's.
        """
        r = self.receiver
        taps = np.asarray(r.taps_ps, dtype=float)
        if not 0 <= tap < len(taps):
            raise ModelError(f"tap {tap} outside the {len(taps)} taps")
        delay = (
            r.tx_clock_skew_ps + taps[tap] - taps[0] + r.clock_insertion_ps + r.aperture_map(code) + r.timing_ps
            + (r.ckb_offset_ps if phase == "b" else 0.0)
        ) * 1e-12 + self.clock_delay
        shift = int(np.round((delay - self.peak) / UI))
        return delay - shift * UI, shift

    def sample_pass(self, offset, shift=0.0):
        """One phase's slicer input at every symbol of the pattern.

        With supply noise the instants move by a 125 MHz sine of
        clock_jitter_pp_ps, in phase with the pattern's first symbol.
        """
        instants = np.arange(len(self.symbols)) * UI + offset + shift
        if self.receiver.clock_jitter_pp_ps:
            instants = instants + self.receiver.clock_jitter_pp_ps / 2 * 1e-12 * np.sin(2 * np.pi * SUPPLY_NOISE_HZ * instants)
        return self.at(instants)

    def samples(self, phase_a, phase_b, shift=0.0):
        """Slicer inputs of every symbol of the pattern at each phase, as (values, levels, phases).

        Each phase samples every symbol once over two passes of the odd-length
        pattern.
        """
        values = np.concatenate((self.sample_pass(phase_a, shift), self.sample_pass(phase_b, shift)))
        phases = np.array(["a"] * len(self.symbols) + ["b"] * len(self.symbols))
        return values, np.concatenate((self.symbols, self.symbols)), phases

    def at(self, instants):
        wrapped = np.mod(instants, self.period)
        return np.interp(wrapped, np.append(self.time, self.period), np.append(self.output_mv, self.output_mv[0]))

    def slicer_samples(self, tap, codes, k, shift=0.0):
        """Samples of inner eye k, each phase's taken at its slicer k's own aperture."""
        return self.samples(self.launch_offset(tap, "a", codes[f"a{k}"])[0], self.launch_offset(tap, "b", codes[f"b{k}"])[0], shift)

    def eyes(self, tap, codes=None, shift=0.0):
        """The three inner eyes, each read where its own two slicers sample; the model's own codes when none are given."""
        if codes is None:
            codes = self.thresholds(tap)[1]
        return [measure.inner_eyes(*self.slicer_samples(tap, codes, k, shift)[:2])[k] for k in range(3)]

    def eye_sweep(self, tap, codes=None, span=UI, step=1e-12):
        """Each inner eye against a shift of the sampling instants."""
        if codes is None:
            codes = self.thresholds(tap)[1]
        shifts = np.arange(-span / 2, span / 2 + step / 2, step)
        eyes = np.array([self.eyes(tap, codes, s) for s in shifts])
        return shifts, eyes

    def window_eyes(self, tap, codes=None, window=WINDOW):
        """Each eye's smallest opening over +/- window about its own centre, and those centres."""
        shifts, eyes = self.eye_sweep(tap, codes, span=UI + 2 * window)
        inside = np.abs(shifts) <= UI / 2
        opening, centres = [], []
        for k in range(3):
            centre = eye_centre(shifts[inside], eyes[inside, k])
            near = np.abs(shifts - centre) <= window + 1e-15
            centres.append(centre)
            opening.append(float(np.min(eyes[near, k])))
        return opening, centres

    def middle_code(self, phase):
        """Code of a middle slicer trimmed to the CTLE's own offset, as the phase search holds it."""
        offset = self.receiver.slicer_offsets_mv[SLICERS.index(f"{phase}1")]
        return self.receiver.threshold_map.code_for(self.offset_mv + offset)

    def middle_passes(self, tap):
        """No MSB error from the middle slicers at their trimmed zero, the CTLE's own offset."""
        codes = {f"{phase}1": self.middle_code(phase) for phase in "ab"}
        values, levels, _ = self.slicer_samples(tap, codes, 1)
        upper = values[levels >= 2]
        lower = values[levels <= 1]
        return bool(np.min(upper) > self.offset_mv and np.max(lower) < self.offset_mv)

    def centre_at(self, tap, name, code, shift=0.0):
        """Centre of slicer name's eye with the slicer sampling at its aperture for code."""
        values = self.sample_pass(self.launch_offset(tap, name[0], code)[0], shift)
        return measure.eye_centres(values, self.symbols)[int(name[1])]

    def thresholds(self, tap):
        """Each slicer's eye centre at its own aperture, the DAC code that places its threshold there with its offset, and that threshold.

        The code and the aperture depend on each other, so the code is
        settled by slicer.settle_code.
        """
        r = self.receiver
        centres, codes, placed = {}, {}, {}
        for name, offset in zip(SLICERS, r.slicer_offsets_mv):
            code = settle_code(lambda value: self.centre_at(tap, name, value), r.threshold_map, offset)
            codes[name] = code
            centres[name] = self.centre_at(tap, name, code)
            placed[name] = r.threshold_map(code)
        return centres, codes, placed


def eye_centre(shifts, opening):
    """Middle of the open stretch that holds the widest opening, or the widest point of a closed eye."""
    opening = np.asarray(opening, dtype=float)
    best = int(np.argmax(opening))
    if opening[best] <= 0:
        return float(shifts[best])
    low = best
    while low > 0 and opening[low - 1] > 0:
        low -= 1
    high = best
    while high < len(opening) - 1 and opening[high + 1] > 0:
        high += 1
    return float((shifts[low] + shifts[high]) / 2)


def pick_tap(passes):
    """Tap farthest from the edges of its error-free window, the earliest on a tie; None when no tap passes.

    The first and last taps count as window edges, because the search sees no
    further.
    """
    passes = [bool(value) for value in passes]
    best, best_distance = None, 0
    start = None
    for k, good in enumerate(passes + [False]):
        if good and start is None:
            start = k
        if not good and start is not None:
            for tap in range(start, k):
                distance = min(tap - start + 1, k - tap)
                if distance > best_distance:
                    best, best_distance = tap, distance
            start = None
    return best


def predict(lane):
    """Tap that the phase search would keep, the taps that pass, and the figures at that tap."""
    taps = len(lane.receiver.taps_ps)
    passes = [lane.middle_passes(tap) for tap in range(taps)]
    tap = pick_tap(passes)
    if tap is None:
        smallest = [min(lane.eyes(k)) for k in range(taps)]
        tap = int(np.argmax(smallest))
    return tap, passes
