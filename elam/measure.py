import numbers
from pathlib import Path

import numpy as np

from elam.prbs import pam4_symbols

WORD_BITS = 16


class MeasurementError(ValueError):
    pass


def read_table(path, columns):
    """Numeric table from ngspice wrdata, one row a line, as a 2-D array.

    wrdata writes a scale column before each real vector and a scale, real and
    imaginary column for each complex one. Leave wr_vecnames unset, because its
    header line is read as a non-numeric field.
    """
    if isinstance(columns, bool) or not isinstance(columns, numbers.Integral) or columns < 1:
        raise MeasurementError(f"read_table: columns must be a positive integer, got {columns!r}")
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = path.read_text().strip().splitlines()
    if not lines:
        raise MeasurementError(f"{path}: empty file")

    rows = []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if len(fields) != columns:
            found = "blank line" if not fields else f"{len(fields)} columns"
            raise MeasurementError(f"{path}:{number}: {found}, expected {columns} columns")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: non-numeric field in {line.strip()!r}") from None
        if not all(np.isfinite(row)):
            raise MeasurementError(f"{path}:{number}: non-finite value in {line.strip()!r}")
        rows.append(row)
    return np.array(rows)


def crossings(time, wave, level, rising=True):
    """Times where wave passes level in one direction, by linear interpolation.

    A sample exactly at level counts as above it. The result is empty when the
    wave never crosses.
    """
    time, wave = _waveform("crossings", time, wave)
    above = wave >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def sample(time, wave, instants):
    """The wave linearly interpolated at each instant."""
    time, wave = _waveform("sample", time, wave)
    instants = _finite("sample", "instants", instants)
    outside = (instants < time[0]) | (instants > time[-1])
    if outside.any():
        first = instants[outside][0]
        raise MeasurementError(f"sample: instant {first:.6g} s outside the data ({time[0]:.6g} to {time[-1]:.6g} s)")
    return np.interp(instants, time, wave)


def inner_eyes(samples, levels):
    """Heights of the three inner eyes, negative where an eye is closed.

    Eye k lies between level k and level k+1 and is the lowest sample of the
    upper level less the highest sample of the lower one.
    """
    highest, lowest = _level_extremes("inner_eyes", samples, levels)
    return [float(lowest[k + 1] - highest[k]) for k in range(3)]


def eye_centres(samples, levels):
    """Midpoint of each inner eye, where its threshold belongs."""
    highest, lowest = _level_extremes("eye_centres", samples, levels)
    return [float((lowest[k + 1] + highest[k]) / 2) for k in range(3)]


def decision_bracket(samples, decisions):
    """Highest sample decided 0 and lowest sample decided 1, as (low, high).

    Every threshold that agrees with all the decisions lies between the two,
    so the decisions bound a threshold only when low < high. A side that no
    decision reaches is None. Every decision must be 0 or 1.
    """
    samples = _finite("decision_bracket", "samples", samples)
    decisions = np.asarray(decisions)
    if decisions.shape != samples.shape:
        raise MeasurementError(f"decision_bracket: {len(samples)} samples against {decisions.size} decisions")
    if not np.all((decisions == 0) | (decisions == 1)):
        raise MeasurementError("decision_bracket: decisions must be 0 or 1")
    low = float(samples[decisions == 0].max()) if np.any(decisions == 0) else None
    high = float(samples[decisions == 1].min()) if np.any(decisions == 1) else None
    return low, high


def compare_symbols(sent, received, max_latency):
    """Latency with the fewest symbol errors, as (latency, errors, compared).

    Every latency from 0 to max_latency compares exactly len(sent) symbols, so
    received must hold at least len(sent) + max_latency of them. A tie goes to
    the shortest latency.
    """
    sent = _symbols("compare_symbols", "sent", sent)
    received = _symbols("compare_symbols", "received", received)
    if isinstance(max_latency, bool) or not isinstance(max_latency, numbers.Integral) or max_latency < 0:
        raise MeasurementError(f"compare_symbols: max_latency must be a non-negative integer, got {max_latency!r}")
    if len(received) < len(sent) + max_latency:
        raise MeasurementError(
            f"compare_symbols: {len(received)} symbols received, need {len(sent)} sent plus {max_latency} of latency"
        )

    errors = []
    for latency in range(max_latency + 1):
        window = received[latency:latency + len(sent)]
        errors.append(int(np.count_nonzero(window != sent)))
    latency = int(np.argmin(errors))
    return latency, errors[latency], len(sent)


def words_to_symbols(words, order):
    """Symbol stream from 16-bit receive words, oldest word first.

    A word holds eight symbols, phase A and B alternating (A0 B0 A1 B1 ...),
    oldest first and each MSB first. order tells where that bit stream starts:
    "msb_first" puts the oldest bit in word bit 15, "lsb_first" in bit 0.
    """
    if order == "msb_first":
        positions = range(WORD_BITS - 1, -1, -1)
    elif order == "lsb_first":
        positions = range(WORD_BITS)
    else:
        raise MeasurementError(f"words_to_symbols: order must be 'msb_first' or 'lsb_first', got {order!r}")

    words = list(words)
    if not words:
        raise MeasurementError("words_to_symbols: no words")
    bits = []
    for index, word in enumerate(words):
        if isinstance(word, bool) or not isinstance(word, numbers.Integral) or not 0 <= word < 1 << WORD_BITS:
            raise MeasurementError(f"words_to_symbols: word {index} is {word!r}, not a 16-bit integer")
        bits += [(int(word) >> position) & 1 for position in positions]
    return pam4_symbols(bits)


def energy_pj_per_bit(time, supplies, start, stop, bits):
    """Supply energy over [start, stop] divided by the bits sent, in pJ/bit.

    Each supply is a (voltage, current) pair with the voltage an array or a
    constant. Current is positive out of the supply into the circuit, which is
    the negative of ngspice's i(vsource). A wrong sign convention shows as
    negative energy, and the caller must reject it.
    """
    time = _finite("energy_pj_per_bit", "time", time)
    _check_time("energy_pj_per_bit", time)
    if not supplies:
        raise MeasurementError("energy_pj_per_bit: no supplies")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(
            f"energy_pj_per_bit: window {start:.6g} to {stop:.6g} s is not inside the data "
            f"({time[0]:.6g} to {time[-1]:.6g} s)"
        )
    if isinstance(bits, bool) or not isinstance(bits, numbers.Integral) or bits <= 0:
        raise MeasurementError(f"energy_pj_per_bit: bits must be a positive integer, got {bits!r}")

    power = np.zeros_like(time)
    for number, (voltage, current) in enumerate(supplies):
        current = _finite("energy_pj_per_bit", f"current of supply {number}", current)
        if np.ndim(voltage) == 0:
            voltage = np.full(len(time), voltage)
        voltage = _finite("energy_pj_per_bit", f"voltage of supply {number}", voltage)
        if not len(voltage) == len(current) == len(time):
            raise MeasurementError(f"energy_pj_per_bit: supply {number} does not match the time axis in length")
        power += voltage * current

    inside = (time > start) & (time < stop)
    window = np.concatenate(([start], time[inside], [stop]))
    watts = np.interp(window, time, power)
    joules = np.sum((watts[1:] + watts[:-1]) / 2 * np.diff(window))
    return float(joules / bits * 1e12)


def return_loss_db(freq, z, z0=50, fmin=10e6, fmax=1e9):
    """Smallest return loss over [fmin, fmax] in dB, from the input impedance.

    A perfect match is capped at 240 dB, so the figure stays a finite number.
    """
    freq, z = _spectrum("return_loss_db", freq, z)
    _check_band("return_loss_db", freq, fmin, fmax)
    reflection = np.abs((z - z0) / (z + z0))

    inside = (freq >= fmin) & (freq <= fmax)
    edges = np.interp([fmin, fmax], freq, reflection)
    worst = max(np.max(reflection[inside], initial=0.0), np.max(edges))
    return float(-20 * np.log10(max(worst, 1e-12)))


def peaking_db(freq, gain, fpeak=1e9):
    """Gain at fpeak over gain at the lowest frequency, in dB."""
    freq, gain = _spectrum("peaking_db", freq, gain)
    low = np.abs(gain[0])
    if low == 0:
        raise MeasurementError("peaking_db: zero gain at the lowest frequency")
    return _interpolated_db("peaking_db", freq, gain, fpeak) - 20 * np.log10(low)


def insertion_loss_db(freq, s21, f=1e9):
    """Insertion loss at f in dB, positive for a lossy channel."""
    freq, s21 = _spectrum("insertion_loss_db", freq, s21)
    return -_interpolated_db("insertion_loss_db", freq, s21, f)


def sampling_offset_ps(eye_time, eye_open, edge_time):
    """Offset of the clock edge from the centre of the eye that it samples, in ps.

    eye_open is the eye height against sampling time, positive where the eye
    is open. The centre is the midpoint of the open interval nearest the edge.
    A positive offset means the edge comes after the centre, so it samples late.
    """
    eye_time, eye_open = _waveform("sampling_offset_ps", eye_time, eye_open)
    if not eye_time[0] <= edge_time <= eye_time[-1]:
        raise MeasurementError(
            f"sampling_offset_ps: edge at {edge_time:.6g} s outside the sweep "
            f"({eye_time[0]:.6g} to {eye_time[-1]:.6g} s)"
        )

    opens = crossings(eye_time, eye_open, 0.0, rising=True)
    closes = crossings(eye_time, eye_open, 0.0, rising=False)
    if eye_open[0] >= 0:
        opens = np.concatenate(([-np.inf], opens))
    if eye_open[-1] >= 0:
        closes = np.concatenate((closes, [np.inf]))
    if len(opens) == 0:
        raise MeasurementError("sampling_offset_ps: the eye is never open")

    # the sweep cuts off an eye that is open at either end, so its centre is unknown
    centres = []
    for begin, end in zip(opens, closes):
        if np.isfinite(begin) and np.isfinite(end):
            centres.append((begin + end) / 2)
        elif begin <= edge_time <= end:
            raise MeasurementError("sampling_offset_ps: the edge falls in an eye that the sweep cuts off")
    if not centres:
        raise MeasurementError("sampling_offset_ps: no eye opens and closes within the sweep")

    centre = min(centres, key=lambda value: abs(edge_time - value))
    return float((edge_time - centre) * 1e12)


def _finite(caller, name, values):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasurementError(f"{caller}: {name} is not numeric") from None
    if array.ndim != 1 or len(array) == 0:
        raise MeasurementError(f"{caller}: {name} must be a non-empty 1-D sequence")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{caller}: {name} holds NaN or infinite values")
    return array


def _check_time(caller, time):
    if len(time) < 2:
        raise MeasurementError(f"{caller}: need at least two time points")
    if np.any(np.diff(time) < 0):
        raise MeasurementError(f"{caller}: time runs backwards (is more than one sweep in the data?)")


def _waveform(caller, time, wave):
    time = _finite(caller, "time", time)
    wave = _finite(caller, "wave", wave)
    if len(time) != len(wave):
        raise MeasurementError(f"{caller}: {len(time)} time points against {len(wave)} wave points")
    _check_time(caller, time)
    return time, wave


def _spectrum(caller, freq, response):
    freq = _finite(caller, "freq", freq)
    try:
        response = np.asarray(response, dtype=complex)
    except (TypeError, ValueError):
        raise MeasurementError(f"{caller}: response is not numeric") from None
    if response.shape != freq.shape:
        raise MeasurementError(f"{caller}: {len(freq)} frequencies against a response of shape {response.shape}")
    if not np.all(np.isfinite(response)):
        raise MeasurementError(f"{caller}: response holds NaN or infinite values")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise MeasurementError(f"{caller}: frequencies must be positive and rising")
    return freq, response


def _check_band(caller, freq, fmin, fmax):
    if not fmin < fmax:
        raise MeasurementError(f"{caller}: empty band {fmin:.6g} to {fmax:.6g} Hz")
    # allow a few ppm of rounding at the sweep ends
    if freq[0] > fmin * (1 + 1e-6) or freq[-1] < fmax * (1 - 1e-6):
        raise MeasurementError(
            f"{caller}: data ({freq[0]:.6g} to {freq[-1]:.6g} Hz) does not cover {fmin:.6g} to {fmax:.6g} Hz"
        )


def _interpolated_db(caller, freq, response, at):
    """Magnitude in dB at one frequency, interpolated linearly in dB over log frequency."""
    if not freq[0] * (1 - 1e-6) <= at <= freq[-1] * (1 + 1e-6):
        raise MeasurementError(f"{caller}: {at:.6g} Hz outside the data ({freq[0]:.6g} to {freq[-1]:.6g} Hz)")
    magnitude = np.abs(response)
    if np.any(magnitude == 0):
        raise MeasurementError(f"{caller}: zero response, so no dB value")
    decibels = 20 * np.log10(magnitude)
    return float(np.interp(np.log10(at), np.log10(freq), decibels))


def _symbols(caller, name, values):
    array = np.asarray(values)
    if array.ndim != 1 or len(array) == 0:
        raise MeasurementError(f"{caller}: {name} must be a non-empty 1-D sequence of levels")
    if array.dtype.kind not in "iu" or array.min() < 0 or array.max() > 3:
        raise MeasurementError(f"{caller}: {name} holds values other than the levels 0..3")
    return array


def _level_extremes(caller, samples, levels):
    samples = _finite(caller, "samples", samples)
    levels = _symbols(caller, "levels", levels)
    if len(samples) != len(levels):
        raise MeasurementError(f"{caller}: {len(samples)} samples against {len(levels)} levels")
    missing = [level for level in range(4) if not np.any(levels == level)]
    if missing:
        raise MeasurementError(f"{caller}: no sample of level {', '.join(map(str, missing))}")
    highest = [samples[levels == level].max() for level in range(4)]
    lowest = [samples[levels == level].min() for level in range(4)]
    return highest, lowest
