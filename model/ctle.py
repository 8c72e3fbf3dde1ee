from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares

from model.data import ModelError

# the fit weighs the band that the eye needs, where a two-pole model still holds
FIT_BAND = (1e6, 4e9)
# the delay bench's step, line from the mid level to the top level, and its edge
STEP_FROM = 0.15
STEP_TO = 0.30
STEP_EDGE = 40e-12


@dataclass
class Degenerated:
    """Source-degenerated pair: zero at 1/(Rs Cs), poles at (1 + gm Rs/2)/(Rs Cs) and 1/(RL CL).

    The pair is given by what its response shows: the DC gain gm RL/(1 + gm Rs/2),
    the zero, the degeneration 1 + gm Rs/2 that puts the first pole above the zero,
    and the output pole. A pure delay stands for the poles beyond the band.
    """

    dc_gain: float
    zero_hz: float
    degeneration: float
    pole2_hz: float
    delay: float = 0.0

    @property
    def pole1_hz(self):
        return self.zero_hz * self.degeneration

    @property
    def gm_rs(self):
        return 2 * (self.degeneration - 1)

    @property
    def gm_rl(self):
        return self.dc_gain * self.degeneration

    def shape(self, freq):
        """The response over its DC gain, without the delay."""
        s = 2j * np.pi * np.asarray(freq, dtype=float)
        return (1 + s / (2 * np.pi * self.zero_hz)) / (
            (1 + s / (2 * np.pi * self.pole1_hz)) * (1 + s / (2 * np.pi * self.pole2_hz))
        )

    def __call__(self, freq):
        freq = np.asarray(freq, dtype=float)
        return self.dc_gain * self.shape(freq) * np.exp(-2j * np.pi * freq * self.delay)

    def peak_hz(self):
        grid = np.geomspace(1e7, 2e10, 4001)
        return float(grid[np.argmax(np.abs(self.shape(grid)))])


def fit(freq, gain):
    """DC gain, zero, degeneration, output pole and delay that fit the .ac data in log magnitude and phase."""
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if freq.ndim != 1 or gain.shape != freq.shape or len(freq) < 10:
        raise ModelError("ctle fit: need at least ten frequencies and one gain each")
    if not np.all(np.isfinite(gain)) or np.any(np.abs(gain) == 0):
        raise ModelError("ctle fit: gain holds zero or non-finite values")
    inside = (freq >= FIT_BAND[0]) & (freq <= FIT_BAND[1])
    if np.count_nonzero(inside) < 10:
        raise ModelError("ctle fit: fewer than ten points inside the fitted band")
    freq, gain = freq[inside], gain[inside]
    phase = np.unwrap(np.angle(gain))
    if abs(phase[0]) > np.pi / 2:
        raise ModelError(f"ctle fit: gain at {freq[0]:.3g} Hz has a phase of {np.degrees(phase[0]):.0f} degrees, an inverted output")

    def model(values):
        dc, zero, degeneration, pole2, delay = values
        dc, zero, degeneration, pole2 = np.clip([dc, zero, degeneration, pole2], -30, 30)
        return Degenerated(np.exp(dc), np.exp(zero), 1 + np.exp(degeneration), np.exp(pole2), delay * 1e-12)

    def residual(values):
        response = model(values)(freq)
        ratio = np.log(response / gain)
        wrapped = np.angle(np.exp(1j * ratio.imag))
        return np.concatenate((ratio.real, wrapped))

    best = None
    for zero in (2e8, 5e8, 1e9):
        for pole2 in (1e9, 3e9, 1e10):
            start = [np.log(np.abs(gain[0])), np.log(zero), np.log(1.0), np.log(pole2), 10.0]
            result = least_squares(residual, start, method="lm", max_nfev=4000)
            if best is None or result.cost < best.cost:
                best = result
    fitted = model(best.x)
    if fitted.pole2_hz < fitted.pole1_hz:
        # the response is the same with its two poles swapped, and a two-stage CTLE at
        # the slow corners puts its output pole below the degeneration pole
        if fitted.pole2_hz <= fitted.zero_hz:
            raise ModelError("ctle fit: both poles fell below the zero")
        fitted = Degenerated(fitted.dc_gain, fitted.zero_hz, fitted.pole2_hz / fitted.zero_hz, fitted.pole1_hz,
                             fitted.delay)
    return fitted


def fit_error_db(model, freq, gain, fmax=FIT_BAND[1]):
    inside = freq <= fmax
    return float(np.max(np.abs(20 * np.log10(np.abs(model(freq[inside]) / gain[inside])))))


@dataclass
class StaticCurve:
    """Differential CTLE output against the line, in volts, measured with the reference at vref."""

    line: np.ndarray
    output: np.ndarray
    vref: float

    def __post_init__(self):
        self.line = np.asarray(self.line, dtype=float)
        self.output = np.asarray(self.output, dtype=float)
        if self.line.ndim != 1 or len(self.line) < 4 or self.output.shape != self.line.shape:
            raise ModelError("static curve: need at least four points of line and output")
        if np.any(np.diff(self.line) <= 0):
            raise ModelError("static curve: the line does not rise through the sweep")

    def __call__(self, line, vref=None):
        """Output for a line voltage, with the reference moved to vref if given.

        Outside the swept range the curve goes on straight with its end slopes.
        """
        shifted = np.asarray(line, dtype=float) - (0.0 if vref is None else vref - self.vref)
        inside = np.interp(shifted, self.line, self.output)
        low_slope = (self.output[1] - self.output[0]) / (self.line[1] - self.line[0])
        high_slope = (self.output[-1] - self.output[-2]) / (self.line[-1] - self.line[-2])
        below = self.output[0] + low_slope * (shifted - self.line[0])
        above = self.output[-1] + high_slope * (shifted - self.line[-1])
        return np.where(shifted < self.line[0], below, np.where(shifted > self.line[-1], above, inside))

    def slope(self, line, vref=None, half_width=0.01):
        return float((self(line + half_width, vref) - self(line - half_width, vref)) / (2 * half_width))

    def resampled(self, low, high, step):
        """The curve on a regular grid, as the AMI model carries it."""
        grid = np.arange(low, high + step / 2, step)
        return StaticCurve(grid, self(grid), self.vref)


def linear_curve(gain, vref, offset=0.0, low=-0.1, high=0.5):
    line = np.linspace(low, high, 7)
    return StaticCurve(line, offset + gain * (line - vref), vref)


def step_delay(shape, delay=0.0, curve=None, vref=None, dt=1e-12):
    """Delay of the output's half-way crossing after the line's, for the delay bench's step.

    The line steps from the mid to the top level through the static curve and
    the filter shape, as the CTLE bench applies it.
    """
    count = 2 ** 15
    time = np.arange(count) * dt
    begin = 4e-9
    ramp = np.clip((time - begin) / STEP_EDGE, 0, 1)
    line = STEP_FROM + (STEP_TO - STEP_FROM) * ramp
    # a falling step half a window later keeps the periodic response settled at both ends
    line = np.where(time > begin + count * dt / 2, STEP_TO - (STEP_TO - STEP_FROM) * np.clip((time - begin - count * dt / 2) / STEP_EDGE, 0, 1), line)
    drive = line if curve is None else curve(line, vref)
    freq = np.fft.rfftfreq(count, dt)
    output = np.fft.irfft(np.fft.rfft(drive) * shape(freq) * np.exp(-2j * np.pi * freq * delay), count)
    settled_low = output[int((begin - 0.5e-9) / dt)]
    settled_high = output[int((begin + 5e-9) / dt)]
    half_line = (STEP_FROM + STEP_TO) / 2
    half_output = (settled_low + settled_high) / 2
    t_line = begin + STEP_EDGE * (half_line - STEP_FROM) / (STEP_TO - STEP_FROM)
    window = (time > begin) & (time < begin + 5e-9)
    above = np.nonzero(window & (output >= half_output))[0]
    if len(above) == 0:
        raise ModelError("ctle step: the output never reaches its half-way level")
    k = above[0]
    t_out = time[k - 1] + dt * (half_output - output[k - 1]) / (output[k] - output[k - 1])
    return float(t_out - t_line)
