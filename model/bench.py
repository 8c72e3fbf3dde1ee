import argparse
import sys
from pathlib import Path

import numpy as np

from elam import lane as lane_bench
from elam.spice import parse_figures
from model import ami, data, link, receiver, slicer, stateye
from model import channel as channel_fit
from model.channel import EDGE, UI
from model.data import ModelError
from model.logic_table import header_settings

# the channel deck's transient pulse: 0.3 V from its source into 50 ohm, edges as EDGE
DECK_PULSE_V = 0.3
DECK_PULSE_START = 100e-12


def _setup(blocks_folder, figures, settings):
    folder = data.block_folder(blocks_folder)
    rx = receiver.from_blocks(folder, figures, settings)
    return folder, rx, link.Lane(rx)


def _statistical(lane, tap):
    assumptions = stateye.Assumptions(supply_jitter_pp_ps=lane.receiver.clock_jitter_pp_ps)
    lanes, worst = stateye.statistical_eye(lane, tap, assumptions)
    return assumptions, lanes, worst


def channel_figures(folder, rx):
    channel = rx.channel
    time, source, far = data.channel_pulse(folder)
    start = DECK_PULSE_START + EDGE / 2
    model = channel.victim.trapezoid(time, start, UI, EDGE) * DECK_PULSE_V / 2
    return {
        "model_channel_delay_ps": channel.delay * 1e12,
        "model_channel_dc_gain": channel.dc_gain,
        "model_channel_fit_error_db": channel.fit_error_db,
        "model_channel_pulse_error_mv": channel.pulse_error * max(rx.levels_mv),
        "model_channel_deck_error_mv": float(np.max(np.abs(model - far))) * 1e3,
        "model_fext_pulse_error_mv": channel.fext_pulse_error * max(rx.levels_mv),
    }


def ctle_figures(rx, lane):
    pair = rx.ctle
    return {
        "model_ctle_dc_gain": pair.dc_gain,
        "model_ctle_zero_ghz": pair.zero_hz / 1e9,
        "model_ctle_pole1_ghz": pair.pole1_hz / 1e9,
        "model_ctle_pole2_ghz": pair.pole2_hz / 1e9,
        "model_ctle_gm_rs": pair.gm_rs,
        "model_ctle_peak_ghz": pair.peak_hz() / 1e9,
        "model_ctle_fit_error_db": rx.extra["ctle_fit_error_db"],
        "model_ctle_curve_gain": rx.extra["ctle_curve_gain"],
        "model_ctle_pure_delay_ps": lane.pure_delay * 1e12,
        "model_ctle_offset_mv": lane.offset_mv,
    }


def eye_figures(lane, tap, passes):
    result = {"model_tap": float(tap), "model_tap_window_taps": float(sum(passes)), "model_taps": float(len(passes))}
    _, codes, placed = lane.thresholds(tap)
    eyes = lane.eyes(tap, codes)
    result["model_inner_eye_mv"] = float(min(eyes))
    for k, eye in enumerate(eyes):
        result[f"model_inner_eye_{k}_mv"] = float(eye)
    windows, _ = lane.window_eyes(tap, codes)
    result["model_window_eye_mv"] = float(min(windows))
    for k, eye in enumerate(windows):
        result[f"model_window_eye_{k}_mv"] = float(eye)
    shifts, sweep = lane.eye_sweep(tap, codes)
    result["model_sampling_offset_ps"] = -link.eye_centre(shifts, sweep.min(axis=1)) * 1e12
    for name in placed:
        result[f"model_threshold_{name}_mv"] = float(placed[name])
        result[f"model_code_{name}"] = float(codes[name])
        result[f"model_aperture_{name}_ps"] = lane.receiver.aperture_map(codes[name])
    return result


def lane_codes(figures):
    """The six codes that the lane ran with, or None where the figures hold none of them."""
    names = [f"code_{name}" for name in link.SLICERS]
    present = [name for name in names if name in figures]
    if not present:
        return None
    if len(present) != len(names):
        raise ModelError(f"the lane figures hold {', '.join(present)} but not all six codes")
    return {name: int(figures[f"code_{name}"]) for name in link.SLICERS}


def block_figures(blocks_folder, figures, settings):
    """Model figures of a blocks run at its corner.

    settings may hold model_dir, the folder for the bathtub data and the
    channel's SPICE fit; without it they go to a folder named model beside the
    blocks folder.
    """
    folder, rx, lane = _setup(blocks_folder, figures, settings)
    tap, passes = link.predict(lane)
    result = {}
    result.update(channel_figures(folder, rx))
    result.update(ctle_figures(rx, lane))
    pulses = stateye.Pulses(lane)
    for k, level in enumerate(pulses.levels_mv):
        result[f"model_ctle_level{k}_mv"] = float(level)
    result["model_clock_delay_ps"] = lane.clock_delay * 1e12
    result.update(eye_figures(lane, tap, passes))

    assumptions, lanes, worst = _statistical(lane, tap)
    result.update(assumptions.figures())
    result["model_eye_1e12_mv"] = float(min(min(item["heights"]) for item in lanes))
    result["model_margin_1e12_mv"] = float(min(min(item["margins"]) for item in lanes))
    result["model_worst_lane"] = float(worst)
    offsets, rates = stateye.bathtub(lane, tap, assumptions, lanes[worst]["skew_ps"], lanes[worst]["gain"])
    target = Path(settings.get("model_dir") or folder.parent / "model")
    write_bathtub(target / "bathtub.txt", offsets, rates)
    channel_fit.write_spice(rx.channel, target / "channel_fit.sp")
    return result


def write_bathtub(path, offsets, rates):
    """Offset from the sampling instant in ps, then the error rate of each inner eye, one row an offset."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = []
    for offset, row in zip(offsets, rates):
        lines.append(f"{offset * 1e12:.3f} " + " ".join(f"{max(value, 1e-300):.6e}" for value in row))
    path.write_text("\n".join(lines) + "\n")
    return path


def lane_neighbour_shift_ps(figures):
    """Delay of the lane bench's neighbour symbols after the victim's, at the drivers' inputs.

    The lane bench starts the neighbours' sources so that their edges cross
    half-way with the victim's first serializer edge, serializer_first_edge_ns
    of the serializer bench, which leaves no shift.
    """
    first_ns, = data.require(figures, ["serializer_first_edge_ns"])
    first = first_ns * 1e-9
    start = lane_bench.neighbour_start(first)
    return (start + lane_bench.EDGE / 2 - first) * 1e12


def lane_figures(blocks_folder, figures, settings, transistor_inner_eye_mv):
    """Model and AMI eyes of the lane's pattern, and their errors against the transistor eye.

    The eyes are taken at the tap and codes that the lane ran with when
    figures hold clock_tap and code_a0 to code_b2, and at the model's own
    otherwise, each slicer at its aperture for its code. The neighbours are timed
    as the lane bench times them, from neighbour_shift_ps when figures hold it
    and from the serializer bench's first edge otherwise.
    """
    if not transistor_inner_eye_mv > 0:
        raise ModelError(f"the transistor inner eye is {transistor_inner_eye_mv} mV, so no relative error can be formed")
    if "neighbour_shift_ps" in figures:
        shift_ps = float(figures["neighbour_shift_ps"])
    else:
        shift_ps = lane_neighbour_shift_ps(figures)
    folder = data.block_folder(blocks_folder)
    rx = receiver.from_blocks(folder, figures, settings)
    lane = link.Lane(rx, neighbour_shift=shift_ps * 1e-12)
    if "clock_tap" in figures:
        tap = int(figures["clock_tap"])
    else:
        tap, _ = link.predict(lane)
    codes = lane_codes(figures) or lane.thresholds(tap)[1]
    eyes = lane.eyes(tap, codes)
    model_eye = float(min(eyes))
    found = ami.run(lane, tap, codes=codes)
    ami_eye = float(min(found["eyes"]))
    result = {
        "model_lane_tap": float(tap),
        "model_lane_inner_eye_mv": model_eye,
        "ami_inner_eye_mv": ami_eye,
        "model_error_pct": 100 * abs(model_eye - transistor_inner_eye_mv) / transistor_inner_eye_mv,
        "ami_error_pct": 100 * abs(ami_eye - transistor_inner_eye_mv) / transistor_inner_eye_mv,
        "ami_symbol_errors": float(found["errors"]),
        "ami_symbols_compared": float(found["compared"]),
        "model_lane_neighbour_shift_ps": shift_ps,
    }
    if "sampling_offset_ps" in figures:
        # the model's eye where the lane itself sampled, which sets the timing chain aside
        shifts, sweep = lane.eye_sweep(tap, codes)
        own_offset = -link.eye_centre(shifts, sweep.min(axis=1))
        at_lane = lane.eyes(tap, codes, shift=float(figures["sampling_offset_ps"]) * 1e-12 - own_offset)
        result["model_eye_at_lane_offset_mv"] = float(min(at_lane))
    for k, (model_k, ami_k) in enumerate(zip(eyes, found["eyes"])):
        result[f"model_lane_inner_eye_{k}_mv"] = float(model_k)
        result[f"ami_inner_eye_{k}_mv"] = float(ami_k)
    return result


def grid_figures(path, figures):
    """The threshold and aperture grid from a file, refused where the run prints any of it itself."""
    found = parse_figures(Path(path).read_text())
    names = slicer.threshold_names() + slicer.aperture_names()
    unknown = sorted(set(found) - set(names))
    if unknown:
        raise ModelError(f"{path}: {', '.join(unknown)} are no slicer grid figures")
    printed = [name for name in found if name in figures]
    if printed:
        raise ModelError(f"{path}: the run prints {', '.join(printed)} itself")
    return found


def main(argv=None):
    """Hand run of the model on a blocks run folder, printing name = value lines."""
    parser = argparse.ArgumentParser(description="model figures of a blocks run, by hand")
    parser.add_argument("blocks")
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--grid", help="file of name = value lines with the slicer grid figures, for a run that lacks them")
    parser.add_argument("--model-dir")
    parser.add_argument("--lane-eye-mv", type=float, help="the transistor lane's smallest inner eye, for the lane figures")
    parser.add_argument("--clock-tap", type=int)
    parser.add_argument("--sampling-offset-ps", type=float)
    args = parser.parse_args(argv)
    try:
        folder = data.block_folder(args.blocks)
        figures = data.logged_figures(folder)
        if args.grid:
            figures.update(grid_figures(args.grid, figures))
        settings = {"corner": args.corner, "rxnoise": 0.0, **header_settings(folder)}
        if args.model_dir:
            settings["model_dir"] = args.model_dir
        result = block_figures(folder, figures, settings)
        if args.lane_eye_mv is not None:
            if args.clock_tap is not None:
                figures["clock_tap"] = args.clock_tap
            if args.sampling_offset_ps is not None:
                figures["sampling_offset_ps"] = args.sampling_offset_ps
            result.update(lane_figures(folder, figures, settings, args.lane_eye_mv))
    except (ModelError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
