import warnings
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import skrf

from model.data import ModelError

# starting poles of the vector fit, log-spaced over the band
REAL_POLES = 0
COMPLEX_POLES = 8
# only part of the smallest phase delay is taken out. With all of it out, the
# remainder's phase turns quickly near the ladder's cut-off and the fit needs
# poles that blow up above the band; the share that gives the closest pulse wins.
DELAY_SHARES = (0.4, 0.5, 0.6)
# the pulse of the fit check: one unit interval at 50 %, edges as the channel deck's
UI = 0.5e-9
EDGE = 30e-12


@dataclass
class RationalResponse:
    """H(s) = d + sum r_k / (s - p_k) over every pole, conjugate pairs written out, then a pure delay."""

    poles: np.ndarray
    residues: np.ndarray
    constant: float
    delay: float

    def __call__(self, freq):
        s = 2j * np.pi * np.asarray(freq, dtype=float)
        response = np.full(s.shape, self.constant, dtype=complex)
        for pole, residue in zip(self.poles, self.residues):
            response = response + residue / (s - pole)
        return response * np.exp(-s * self.delay)

    def ramp(self, time):
        """Response to the unit ramp t u(t) that starts at zero."""
        t = np.asarray(time, dtype=float) - self.delay
        after = t > 0
        t = np.where(after, t, 0.0)
        total = self.constant * t
        for pole, residue in zip(self.poles, self.residues):
            total = total + residue / pole * ((np.expm1(pole * t)) / pole - t)
        return np.where(after, total.real, 0.0)

    def trapezoid(self, time, start, width, edge):
        """Response to a unit pulse with linear edges, from start, 50 % width as given."""
        time = np.asarray(time, dtype=float)
        rise = start - edge / 2
        fall = start + width - edge / 2
        return (
            self.ramp(time - rise) - self.ramp(time - rise - edge)
            - self.ramp(time - fall) + self.ramp(time - fall - edge)
        ) / edge


def _expand(poles, residues):
    """Every pole and residue, with the conjugate of each complex pair written out."""
    all_poles, all_residues = [], []
    for pole, residue in zip(poles, residues):
        all_poles.append(pole)
        all_residues.append(residue)
        if pole.imag != 0:
            all_poles.append(np.conj(pole))
            all_residues.append(np.conj(residue))
    return np.array(all_poles), np.array(all_residues)


def phase_delay(freq, response):
    return -np.unwrap(np.angle(response)) / (2 * np.pi * freq)


def fit(freq, response, delay):
    """Vector fit of one transfer function with its delay taken out, and that delay.

    The response is carried as the S21 and S12 of a matched two-port, so that the
    fit can also be written as a SPICE subcircuit.
    """
    freq = np.asarray(freq, dtype=float)
    response = np.asarray(response, dtype=complex)
    if freq.ndim != 1 or len(freq) < 20 or response.shape != freq.shape:
        raise ModelError("channel fit: need at least 20 frequency points and one response value each")
    if not np.all(np.isfinite(response)) or np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise ModelError("channel fit: frequencies must be positive and rising, responses finite")
    remainder = response * np.exp(2j * np.pi * freq * delay)

    s = np.zeros((len(freq), 2, 2), dtype=complex)
    s[:, 1, 0] = remainder
    s[:, 0, 1] = remainder
    network = skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="hz"), s=s)
    fitting = skrf.vectorFitting.VectorFitting(network)
    with warnings.catch_warnings():
        warnings.simplefilter("ignore")
        fitting.vector_fit(n_poles_real=REAL_POLES, n_poles_cmplx=COMPLEX_POLES, init_pole_spacing="log",
                              fit_constant=False, enforce_dc=False)
    if np.any(fitting.poles.real >= 0):
        raise ModelError("channel fit: an unstable pole")
    poles, residues = _expand(fitting.poles, fitting.residues[2])
    model = RationalResponse(poles, residues, float(fitting.constant_coeff[2]), float(delay))
    return model, fitting


def fit_error_db(model, freq, response, fmax):
    inside = freq <= fmax
    return float(np.max(np.abs(20 * np.log10(np.abs(model(freq[inside]) / response[inside])))))


def fft_pulse(freq, response, time, start, width, edge):
    """Pulse response by an inverse FFT of the measured response, on a grid from 0 Hz to the top of the data.

    Magnitude in dB and phase, less the smallest phase delay, are interpolated
    linearly. Below the lowest frequency the magnitude is held and the phase
    goes linearly to zero at 0 Hz, and above the highest the response is zero.
    """
    freq = np.asarray(freq, dtype=float)
    delay = float(np.min(phase_delay(freq, response)))
    phase = np.unwrap(np.angle(response)) + 2 * np.pi * freq * delay
    decibels = 20 * np.log10(np.abs(response))
    step = 5e6
    period = 1 / step
    grid = np.arange(0, freq[-1], step)
    magnitude = 10 ** (np.interp(grid, freq, decibels) / 20)
    angle = np.interp(grid, np.concatenate(([0.0], freq)), np.concatenate(([0.0], phase)))
    values = magnitude * np.exp(1j * angle)
    dt = 1e-12
    count = int(round(period / dt))
    samples = np.arange(count) * dt
    pulse = _trapezoid_wave(samples, start, width, edge, period)
    spectrum = np.fft.rfft(pulse)[: len(grid)] * values * np.exp(-2j * np.pi * grid * delay)
    wave = np.fft.irfft(spectrum, count)
    return np.interp(time, samples, wave)


def _trapezoid_wave(time, start, width, edge, period):
    t = np.mod(time - start + edge / 2, period)
    rise = np.clip(t / edge, 0, 1)
    fall = np.clip((t - width) / edge, 0, 1)
    return rise - fall


@dataclass
class Channel:
    """The victim's S21 and the two neighbours' far-end crosstalk, each fitted, with their shared delay."""

    victim: RationalResponse
    fext_a: RationalResponse
    fext_b: RationalResponse
    fitting: object
    pulse_error: float
    fit_error_db: float
    fext_pulse_error: float

    @property
    def delay(self):
        return self.victim.delay

    @property
    def dc_gain(self):
        return float(self.victim(np.array([0.0]))[0].real)


def build(freq, s21, fext_a, fext_b):
    """Fit the three responses and check each fit's pulse against an FFT of its data."""
    freq = np.asarray(freq, dtype=float)
    smallest = float(np.min(phase_delay(freq, s21)))
    if not smallest > 0:
        raise ModelError(f"channel: the smallest phase delay is {smallest * 1e12:.1f} ps, not positive")
    time = np.arange(0, 8e-9, 1e-12)
    start = 2 * EDGE

    def check(model, response):
        return float(np.max(np.abs(model.trapezoid(time, start, UI, EDGE) - fft_pulse(freq, response, time, start, UI, EDGE))))

    best = None
    for share in DELAY_SHARES:
        model, fitting = fit(freq, s21, share * smallest)
        error = check(model, s21)
        if best is None or error < best[0]:
            best = (error, model, fitting)
    error, victim, fitting = best
    neighbours = [fit(freq, response, victim.delay)[0] for response in (fext_a, fext_b)]
    fext_error = max(check(model, response) for model, response in zip(neighbours, (fext_a, fext_b)))
    return Channel(victim, *neighbours, fitting, error, fit_error_db(victim, freq, s21, 3e9), fext_error)


def write_spice(channel, path, name="channel_fit"):
    """The victim's fit as a SPICE subcircuit, with its delay as a lossless T line (rel=10) behind it."""
    path = Path(path)
    fitted = path.with_name(path.stem + "_poles.sp")
    channel.fitting.write_spice_subcircuit_s(str(fitted), fitted_model_name=f"{name}_poles")
    lines = [
        f".include {fitted.name}",
        f".subckt {name} in out",
        f"x{name} in mid {name}_poles",
        f"tdelay mid 0 out 0 z0=50 td={channel.delay:.6e} rel=10",
        ".ends",
    ]
    path.write_text("\n".join(lines) + "\n")
    return path
