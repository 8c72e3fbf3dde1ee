import numpy as np

from elam import lane, measure
from elam.spice import SimulationError

SOURCES = (("rp", "ctlep"), ("rn", "ctlen"))


def write_source(wave, phase, start, path):
    """PWL sources of the slicer pins and one phase's clock, from start on and shifted to zero."""
    if phase not in ("a", "b"):
        raise SimulationError(f"replay: no clock phase {phase!r}")
    keep = wave["time"] >= start
    if keep.sum() < 2:
        raise SimulationError(f"replay: the wave ends before {start:.6g} s")
    time = wave["time"][keep] - start
    lines = []
    for name, column in (*SOURCES, ("rck", f"ck{phase}")):
        values = np.asarray(wave[column][keep], dtype=float)
        if not np.all(np.isfinite(values)):
            raise SimulationError(f"replay: {column} holds NaN or infinite values")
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
