import numpy as np

from elam import lane, measure
from elam.spice import SimulationError, parse_figures

SOURCES = (("rp", "ctlep"), ("rn", "ctlen"))


def write_source(wave, phase, start, path, held_cm=None):
    """PWL sources of the slicer pins and one phase's clock, from start on and shifted to zero.

    With held_cm the pins keep the recorded differential about that constant common mode.
    """
    if phase not in ("a", "b"):
        raise SimulationError(f"replay: no clock phase {phase!r}")
    keep = wave["time"] >= start
    if keep.sum() < 2:
        raise SimulationError(f"replay: the wave ends before {start:.6g} s")
    time = wave["time"][keep] - start
    columns = {name: np.asarray(wave[column][keep], dtype=float) for name, column in SOURCES}
    if held_cm is not None:
        if not np.isfinite(held_cm):
            raise SimulationError(f"replay: held common mode {held_cm!r}")
        half = (columns["rp"] - columns["rn"]) / 2
        columns = {"rp": held_cm + half, "rn": held_cm - half}
    columns["rck"] = np.asarray(wave[f"ck{phase}"][keep], dtype=float)
    lines = []
    for name, values in columns.items():
        if not np.all(np.isfinite(values)):
            raise SimulationError(f"replay: the source {name} holds NaN or infinite values")
        lines.append(f"v{name} {name} 0 pwl(")
        lines += [f"+ {t:.6e} {v:.6e}" for t, v in zip(time, values)]
        lines.append("+ )")
    path.write_text("\n".join(lines) + "\n")


def sent_levels(wave, vdd, aperture_ps):
    """Sampling instants after start-up, their phases, the level sent at each and the pin samples.

    The levels are aligned on the sent stream as the lane bench aligns them.
    """
    edges = [(t, p) for t, p in lane.sampling_instants(wave, vdd, aperture_ps) if t >= lane.START_UP]
    edges = edges[:lane.SYMBOLS]
    if len(edges) < lane.SYMBOLS:
        raise SimulationError(f"replay: {len(edges)} sampling instants after start-up, expected {lane.SYMBOLS}")
    instants = np.array([t for t, _ in edges])
    phases = [p for _, p in edges]
    samples = measure.sample(wave["time"], wave["ctlep"] - wave["ctlen"], instants)
    stop = lane.START_UP + np.ceil((lane.SYMBOLS + lane.MAX_LATENCY) / 8) * lane.WORD + lane.CAPTURE_MARGIN
    words = int(np.ceil((stop - lane.FIRST_WORD_EDGE) / lane.WORD)) + 1
    levels, _ = lane.align_levels(samples, lane.transmit_symbols(8 * words))
    return instants, phases, np.array(levels), samples


def decisions(time, output, instants, vdd):
    """The output latch read a unit interval after each instant, as the lane bench reads its slicers."""
    reading = measure.sample(time, output, np.asarray(instants) + lane.UI)
    return (reading > vdd / 2).astype(int)


def compare(name, levels, replayed, recorded):
    """Wrong decisions of one slicer against the levels sent, in the replay and in the lane."""
    if name not in lane.SLICERS:
        raise SimulationError(f"replay: no slicer {name!r}")
    levels, replayed, recorded = (np.asarray(values) for values in (levels, replayed, recorded))
    if not len(levels) == len(replayed) == len(recorded) > 0:
        raise SimulationError(
            f"replay: {len(levels)} levels, {len(replayed)} replayed and {len(recorded)} recorded decisions"
        )
    expected = (levels > int(name[1])).astype(int)
    return {
        "replay_wrong": int((replayed != expected).sum()),
        "replay_lane_wrong": int((recorded != expected).sum()),
        "replay_lane_differences": int((replayed != recorded).sum()),
    }


def lane_codes(deck_text):
    """Each slicer's code from the receiver instance of a lane run's stimulus, eight bits a slicer, LSB first."""
    instance = None
    for line in deck_text.splitlines():
        if instance is not None and line.startswith("+"):
            instance += line[1:].split()
            continue
        if instance is not None:
            break
        if line.startswith("xlane "):
            instance = line.split()[1:]
    if instance is None:
        raise SimulationError("replay: the lane stimulus holds no xlane instance")
    bits = instance[8:8 + 8 * len(lane.SLICERS)]
    if len(bits) < 8 * len(lane.SLICERS) or instance[-1] != "rx_lane":
        raise SimulationError("replay: the xlane instance is cut short")
    codes = {}
    for number, name in enumerate(lane.SLICERS):
        word = bits[8 * number:8 * number + 8]
        unknown = [port for port in word if port not in ("0", "vdd_rx")]
        if unknown:
            raise SimulationError(f"replay: slicer {name} code port {unknown[0]} is neither 0 nor vdd_rx")
        value = sum(1 << bit for bit, port in enumerate(word) if port == "vdd_rx")
        codes[name] = value - 256 if value > 127 else value
    return codes


def figure_from_log(text, name):
    """One figure that a deck printed in its log."""
    figures = parse_figures(text)
    if name not in figures:
        raise SimulationError(f"replay: no figure {name} in the log")
    return figures[name]


def held_level(wave, start, stop):
    """The recorded common mode of the slicer pins, averaged in time over the replayed span."""
    keep = (wave["time"] >= start) & (wave["time"] <= stop)
    if keep.sum() < 2:
        raise SimulationError("replay: no recorded points in the replayed span")
    time = wave["time"][keep]
    common = (wave["ctlep"][keep] + wave["ctlen"][keep]) / 2
    level = float(np.trapezoid(common, time) / (time[-1] - time[0]))
    if not np.isfinite(level):
        raise SimulationError("replay: the recorded common mode is not finite")
    return level
