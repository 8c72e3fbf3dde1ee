import argparse
import re
import sys
import tempfile
from pathlib import Path

import numpy as np

from elam import spice
from model import data, link, receiver, stateye
from model.data import ModelError

ROOT = Path(__file__).resolve().parent.parent
LANES = 16
SEED = 7
# per-lane spread of the behavioural receiver
SLICER_OFFSET_SIGMA_MV = 8.0
CTLE_OFFSET_SIGMA_MV = 2.0
TIMING_SIGMA_PS = 5.0
GAIN_SIGMA = 0.02
# the tap count register is six bits wide, so the search reaches taps 0 to 62
SEARCHED_TAPS = 63
FAULT_OFFSET_MV = 400.0
FAULT_SLICER = 1


def spread(lanes=LANES, seed=SEED):
    """Slicer offsets (a0 a1 a2 b0 b1 b2), CTLE offset, skew and gain of every lane, from the fixed seed."""
    rng = np.random.default_rng(seed)
    return {
        "slicer_offsets_mv": rng.normal(0, SLICER_OFFSET_SIGMA_MV, (lanes, 6)),
        "ctle_offsets_mv": rng.normal(0, CTLE_OFFSET_SIGMA_MV, lanes),
        "timing_ps": rng.normal(0, TIMING_SIGMA_PS, lanes),
        "gain": 1 + rng.normal(0, GAIN_SIGMA, lanes),
    }


def searched_taps(rx):
    return min(len(rx.taps_ps), SEARCHED_TAPS)


def lane_samples(lane):
    """Slicer input in mV at every tap for every symbol of the pattern, phases alternating from phase A.

    The instants are absolute, so once a tap moves the sampling point by a unit
    interval the same entry holds the next symbol, taken by the other phase.
    The table holds one sample a symbol for all three slicers of a phase, so
    every slicer samples at the aperture of code 0.
    """
    taps = searched_taps(lane.receiver)
    _, first_shift = lane.launch_offset(0, "a", 0)
    count = len(lane.symbols)
    table = np.zeros((taps, count))
    for tap in range(taps):
        for first, phase in enumerate("ab"):
            offset, shift = lane.launch_offset(tap, phase, 0)
            k = np.arange(first, count, 2)
            table[tap, first::2] = lane.at(k * link.UI + offset + (shift - first_shift) * link.UI)
    return table


def build(base, calibration_fault=None, stuck=None, nominal_lane=None):
    """The table's numbers: header, slicer offsets, CTLE offsets and samples, all in microvolts.

    nominal_lane, where given, is left without spread, so that it stands for the
    lane that the transistor bench simulates.
    """
    values = spread()
    if nominal_lane is not None:
        values["slicer_offsets_mv"][nominal_lane] = 0.0
        values["ctle_offsets_mv"][nominal_lane] = 0.0
        values["timing_ps"][nominal_lane] = 0.0
        values["gain"][nominal_lane] = 1.0
    offsets = values["slicer_offsets_mv"].copy()
    if calibration_fault is not None:
        offsets[calibration_fault, FAULT_SLICER] = FAULT_OFFSET_MV
    ctle_offsets, samples = [], []
    for number in range(LANES):
        lane = link.Lane(base.with_lane(
            slicer_offsets_mv=tuple(offsets[number]),
            ctle_offset_mv=float(values["ctle_offsets_mv"][number]),
            timing_ps=float(values["timing_ps"][number]),
            gain=float(values["gain"][number]),
        ))
        ctle_offsets.append(lane.offset_mv)
        table = lane_samples(lane)
        if stuck is not None and stuck[0] == number:
            table[:] = stateye.Pulses(lane).levels_mv[stuck[1]]
        samples.append(table)
    # the bench's DAC is a straight line, the one through the thresholds at codes -48 and 48
    dac_offset, dac_lsb = base.threshold_map.line()
    header = [LANES, searched_taps(base), len(samples[0][0]), dac_lsb * 1e3, dac_offset * 1e3]
    return header, offsets, np.array(ctle_offsets), np.array(samples)


def write(path, header, offsets, ctle_offsets, samples):
    def row(values):
        return " ".join(str(int(round(value))) for value in values)

    lines = [row(header)]
    lines += [row(lane * 1e3) for lane in offsets]
    lines += [row([value * 1e3]) for value in ctle_offsets]
    for lane in samples:
        lines += [row(tap * 1e3) for tap in lane]
    Path(path).write_text("\n".join(lines) + "\n")


def read(path):
    """The table back as (header, offsets, ctle offsets, samples), checking its shape."""
    words = Path(path).read_text().split()
    try:
        numbers = [int(word) for word in words]
    except ValueError:
        raise ModelError(f"{path}: a field is not a decimal integer") from None
    if len(numbers) < 5:
        raise ModelError(f"{path}: no header")
    lanes, taps, symbols = numbers[:3]
    expected = 5 + 6 * lanes + lanes + lanes * taps * symbols
    if len(numbers) != expected:
        raise ModelError(f"{path}: {len(numbers)} numbers, {expected} expected")
    body = np.array(numbers[5:])
    offsets = body[: 6 * lanes].reshape(lanes, 6)
    ctle = body[6 * lanes: 7 * lanes]
    samples = body[7 * lanes:].reshape(lanes, taps, symbols)
    return numbers[:5], offsets, ctle, samples


def header_settings(folder):
    """vddtx of the corner that a blocks run simulated, read from its model header."""
    for header in sorted(data.block_folder(folder).glob("*/header.spice")):
        match = re.search(r"^\.param\s+vddtx\s*=\s*([-+0-9.eE]+)", header.read_text(), re.MULTILINE)
        if match:
            return {"vddtx": float(match.group(1))}
    raise ModelError(f"{folder}: no header.spice with vddtx")


def channel_only(corner="typical"):
    """Fitted channel from the channel deck alone, run into a temporary folder."""
    with tempfile.TemporaryDirectory(prefix="elam_channel_") as folder:
        run = Path(folder) / "blocks" / "channel"
        spice.run(ROOT / "benches" / "channel.sp", run, corner=corner)
        return receiver.fit_channel(Path(folder) / "blocks")


def _stuck(text):
    try:
        lane, level = (int(part) for part in text.split(":"))
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not LANE:LEVEL") from None
    if not (0 <= lane < LANES and 0 <= level <= 3):
        raise argparse.ArgumentTypeError(f"lane must be 0..{LANES - 1} and level 0..3")
    return lane, level


def _lane(text):
    lane = int(text)
    if not 0 <= lane < LANES:
        raise argparse.ArgumentTypeError(f"lane must be 0..{LANES - 1}")
    return lane


def main(argv=None):
    parser = argparse.ArgumentParser(description="the logic bench's table of the model's slicer inputs")
    parser.add_argument("out")
    parser.add_argument("--blocks", help="blocks run whose figures and data files set the receiver")
    parser.add_argument("--calibration-fault", type=_lane, metavar="LANE", help=f"give this lane's slicer a1 an offset of {FAULT_OFFSET_MV:.0f} mV")
    parser.add_argument("--stuck-level", type=_stuck, metavar="LANE:LEVEL", help="hold every sample of a lane at that level's value")
    args = parser.parse_args(argv)
    try:
        if args.blocks:
            folder = data.block_folder(args.blocks)
            base = receiver.from_blocks(folder, data.logged_figures(folder), header_settings(folder))
        else:
            base = receiver.nominal(channel_only())
        write(args.out, *build(base, args.calibration_fault, args.stuck_level))
    except (ModelError, OSError, RuntimeError) as error:
        print(f"logic_table: {error}", file=sys.stderr)
        return 1
    header, _, _, samples = read(args.out)
    print(f"lanes = {header[0]}")
    print(f"taps = {header[1]}")
    print(f"symbols = {header[2]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
