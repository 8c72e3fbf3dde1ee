from dataclasses import dataclass

import numpy as np

from model.link import DT, UI, pad_wave

LANES = 16
SEED = 2026
TARGET = 1e-12
BIN_MV = 0.05
# cursors whose four values span less than this are left out of the sum
SMALLEST_CURSOR_MV = 0.02


@dataclass
class Assumptions:
    """What the statistical eye assumes beyond the pulse responses, printed with its figures.

    The noise is the CTLE's output noise and the slicer's input noise together,
    the random jitter is the part of the clock and data jitter that the
    forwarded clock does not share, and the supply noise adds a sine of the
    clock path's peak-to-peak move. Crosstalk is both neighbours' far-end
    responses with random data. Lanes differ by a skew, a CTLE gain and a
    residual slicer offset, drawn from a fixed seed, and sample at one tap,
    so each also carries up to half a tap step of error.
    """

    noise_mv: float = 1.0
    jitter_ps: float = 1.0
    supply_jitter_pp_ps: float = 0.0
    lane_skew_ps: float = 5.0
    lane_gain: float = 0.02
    offset_residual_lsb: float = 0.5
    lanes: int = LANES
    seed: int = SEED

    def figures(self):
        return {
            "model_stat_noise_mv": self.noise_mv,
            "model_stat_jitter_ps": self.jitter_ps,
            "model_stat_supply_jitter_pp_ps": self.supply_jitter_pp_ps,
            "model_stat_lane_skew_ps": self.lane_skew_ps,
            "model_stat_lane_gain_pct": 100 * self.lane_gain,
            "model_stat_lanes": float(self.lanes),
        }


class Pulses:
    """Linear pulse responses of one lane at the slicer input, one unit interval of symbol at the pad.

    The CTLE's static curve acts symbol by symbol here: each symbol is worth
    its settled output level, and the filter shape, unity at DC, spreads it.
    The victim's pulse is divided by the channel's DC gain, so its cursors sum
    to one.
    """

    def __init__(self, lane):
        r = lane.receiver
        count = len(lane.symbols) * int(round(UI / DT))
        self.period = count * DT
        freq = np.fft.rfftfreq(count, DT)
        unit = np.zeros(len(lane.symbols), dtype=int)
        unit[0] = 1
        spectrum = np.fft.rfft(pad_wave(unit, (0.0, 1.0, 0.0, 0.0)))
        shape = r.ctle.shape(freq) * np.exp(-2j * np.pi * freq * lane.pure_delay)
        self.victim = np.fft.irfft(spectrum * r.channel.victim(freq) * shape, count) / r.channel.dc_gain
        self.neighbours = [np.fft.irfft(spectrum * response(freq) * shape, count) for response in (r.channel.fext_a, r.channel.fext_b)]
        self.time = np.arange(count) * DT
        line_levels = np.asarray(r.levels_mv) * r.channel.dc_gain * r.load_gain / 1e3
        self.levels_mv = r.gain * r.curve(line_levels, lane.vref_rx_mv / 1e3) * 1e3 + r.ctle_offset_mv
        self.slope = r.gain * r.curve.slope(lane.vref_rx_mv / 1e3, lane.vref_rx_mv / 1e3)
        self.neighbour_levels_mv = (np.asarray(r.levels_mv) - np.mean(r.levels_mv)) * r.load_gain

    def cursors(self, wave, instant):
        n = np.arange(int(round(self.period / UI)))
        wrapped = np.mod(instant + n * UI, self.period)
        return np.interp(wrapped, np.append(self.time, self.period), np.append(wave, wave[0]))


def isi_distribution(pulses, instant, gain=1.0):
    """Distribution of everything but the main cursor on a grid of BIN_MV, as (grid, probability, main cursor)."""
    victim = pulses.cursors(pulses.victim, instant) * gain
    terms = [np.outer(victim[1:], pulses.levels_mv)]
    for wave in pulses.neighbours:
        terms.append(np.outer(pulses.cursors(wave, instant), pulses.neighbour_levels_mv * pulses.slope * gain))
    values = np.vstack(terms)
    values = values[np.ptp(values, axis=1) >= SMALLEST_CURSOR_MV]
    count = int(np.ceil(np.sum(np.ptp(values, axis=1)) / BIN_MV)) + 2
    probability = np.zeros(count)
    probability[0] = 1.0
    for row in values:
        shifts = (row - row.min()) / BIN_MV
        base = np.floor(shifts).astype(int)
        frac = shifts - base
        widened = np.zeros(count)
        reach = count - base.max() - 1
        for k in range(4):
            widened[base[k]:base[k] + reach] += probability[:reach] * (1 - frac[k]) / 4
            widened[base[k] + 1:base[k] + 1 + reach] += probability[:reach] * frac[k] / 4
        probability = widened
    grid = np.sum(values.min(axis=1)) + np.arange(count) * BIN_MV
    return grid, probability, float(victim[0])


def level_tails(pulses, instant, assumptions, gain=1.0):
    """For each level, P(sample < v) and P(sample > v) on one grid, with noise and jitter."""
    offsets, weights = jitter_points(assumptions)
    parts = [isi_distribution(pulses, instant + offset, gain) for offset in offsets]
    margin = 12 * assumptions.noise_mv + 5
    low = min(grid[0] + main * pulses.levels_mv.min() for grid, _, main in parts) - margin
    high = max(grid[-1] + main * pulses.levels_mv.max() for grid, _, main in parts) + margin
    axis = np.arange(low, high, BIN_MV)
    histogram = np.zeros((4, len(axis) + 1))
    for (grid, probability, main), weight in zip(parts, weights):
        for level in range(4):
            position = (grid + main * pulses.levels_mv[level] - low) / BIN_MV
            base = np.floor(position).astype(int)
            frac = position - base
            np.add.at(histogram[level], base, probability * weight * (1 - frac))
            np.add.at(histogram[level], base + 1, probability * weight * frac)
    histogram = histogram[:, :-1]
    reach = np.arange(-int(np.ceil(12 * assumptions.noise_mv / BIN_MV)), int(np.ceil(12 * assumptions.noise_mv / BIN_MV)) + 1)
    kernel = np.exp(-0.5 * (reach * BIN_MV / assumptions.noise_mv) ** 2)
    kernel /= kernel.sum()
    density = np.array([np.convolve(row, kernel, mode="same") for row in histogram])
    below = np.cumsum(density, axis=1)
    above = np.cumsum(density[:, ::-1], axis=1)[:, ::-1]
    return axis, below, above


def jitter_points(assumptions, step=1e-12):
    """Sampling offsets and their weights: Gaussian random jitter with the sine of the supply noise."""
    sigma = assumptions.jitter_ps * 1e-12
    amplitude = assumptions.supply_jitter_pp_ps / 2 * 1e-12
    reach = 7 * sigma + amplitude
    offsets = np.arange(-reach, reach + step / 2, step) if reach > 0 else np.array([0.0])
    if sigma > 0:
        weights = np.exp(-0.5 * (offsets / sigma) ** 2)
    else:
        weights = np.ones(len(offsets))
    if amplitude > 0:
        phase = np.linspace(0, 2 * np.pi, 64, endpoint=False)
        sine = np.zeros(len(offsets))
        for value in amplitude * np.sin(phase):
            sine += np.exp(-0.5 * ((offsets - value) / max(sigma, step)) ** 2)
        weights = sine
    weights = weights / weights.sum()
    keep = weights > 1e-16
    return offsets[keep], weights[keep]


def eye_at(axis, below, above, target=TARGET):
    """Height of each inner eye at the target probability: the upper level's low tail less the lower level's high tail."""
    heights, bounds = [], []
    for k in range(3):
        upper = _first_above(axis, below[k + 1], target)
        lower = _last_above(axis, above[k], target)
        heights.append(upper - lower)
        bounds.append((lower, upper))
    return heights, bounds


def _first_above(axis, tail, target):
    index = np.nonzero(tail >= target)[0]
    return float(axis[index[0]]) if len(index) else float(axis[-1])


def _last_above(axis, tail, target):
    index = np.nonzero(tail >= target)[0]
    return float(axis[index[-1]]) if len(index) else float(axis[0])


def lane_spread(assumptions, tap_step_ps, lsb_mv):
    """Skew, gain and residual offset of each lane, from the fixed seed."""
    rng = np.random.default_rng(assumptions.seed)
    skew = rng.normal(0, assumptions.lane_skew_ps, assumptions.lanes) + rng.uniform(-tap_step_ps / 2, tap_step_ps / 2, assumptions.lanes)
    gain = 1 + rng.normal(0, assumptions.lane_gain, assumptions.lanes)
    offset = rng.uniform(-1, 1, (assumptions.lanes, 3)) * assumptions.offset_residual_lsb * lsb_mv
    return skew, gain, offset


def eye_instants(lane, tap):
    """Phase A's instant for each inner eye, with its slicer at its own aperture for its code at the tap."""
    _, codes, _ = lane.thresholds(tap)
    return [lane.launch_offset(tap, "a", codes[f"a{k}"])[0] for k in range(3)]


def eye_tails(pulses, instants, assumptions, gain=1.0):
    """level_tails at each eye's own instant, once for each distinct instant."""
    found = {}
    for instant in instants:
        if instant not in found:
            found[instant] = level_tails(pulses, instant, assumptions, gain)
    return [found[instant] for instant in instants]


def own_eyes(tails, target=TARGET):
    """Height and bounds of each inner eye k from the tails at its own instant."""
    heights, bounds = [], []
    for k, (axis, below, above) in enumerate(tails):
        found, limits = eye_at(axis, below, above, target)
        heights.append(found[k])
        bounds.append(limits[k])
    return heights, bounds


def statistical_eye(lane, tap, assumptions):
    """Smallest inner eye at TARGET over the lanes, each lane's eyes and threshold margins, and the worst lane."""
    r = lane.receiver
    pulses = Pulses(lane)
    instants = eye_instants(lane, tap)
    step = float(np.max(np.diff(r.taps_ps)))
    skews, gains, offsets = lane_spread(assumptions, step, r.threshold_map.line()[1])
    lanes = []
    for skew, gain, offset in zip(skews, gains, offsets):
        tails = eye_tails(pulses, [instant + skew * 1e-12 for instant in instants], assumptions, gain)
        heights, bounds = own_eyes(tails)
        thresholds = [(low + high) / 2 + error for (low, high), error in zip(bounds, offset)]
        margins = [min(high - threshold, threshold - low) for (low, high), threshold in zip(bounds, thresholds)]
        lanes.append({"skew_ps": skew, "gain": gain, "heights": heights, "margins": margins})
    worst = int(np.argmin([min(item["heights"]) for item in lanes]))
    return lanes, worst


def bathtub(lane, tap, assumptions, skew_ps=0.0, gain=1.0, span=UI, step=10e-12):
    """Error rate of each inner eye against the sampling offset, with thresholds at the centres found at the tap."""
    pulses = Pulses(lane)
    instants = [instant + skew_ps * 1e-12 for instant in eye_instants(lane, tap)]
    _, bounds = own_eyes(eye_tails(pulses, instants, assumptions, gain), 1e-6)
    thresholds = [(low + high) / 2 for low, high in bounds]
    offsets = np.arange(-span / 2, span / 2 + step / 2, step)
    rates = np.zeros((len(offsets), 3))
    for i, offset in enumerate(offsets):
        tails = eye_tails(pulses, [instant + offset for instant in instants], assumptions, gain)
        for k, ((axis, below, above), threshold) in enumerate(zip(tails, thresholds)):
            rates[i, k] = 0.5 * (np.interp(threshold, axis, above[k]) + np.interp(threshold, axis, below[k + 1]))
    return offsets, rates
