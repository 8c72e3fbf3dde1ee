import numpy as np
import pytest

from elam import lane
from elam.spice import SimulationError
from test_lane import APERTURES, lane_wave

THRESHOLDS = {"a0": -104.0, "a1": 0.0, "a2": 104.0, "b0": -104.0, "b1": 0.0, "b2": 104.0}
CODES = {"a0": -45, "a1": -3, "a2": 39, "b0": -45, "b1": -2, "b2": 39}


def printed(**changes):
    figures = {"clock_tap": 3.0, **{f"code_{name}": float(code) for name, code in CODES.items()},
               "inner_eye_0_mv": 50.0, "inner_eye_1_mv": 52.0, "inner_eye_2_mv": 54.0, "inner_eye_mv": 50.0,
               "sampling_offset_ps": -13.8, "energy_pj_per_bit": 4.72, "symbol_errors": 0.0,
               "lane_cpu_s": 1700.0, "training_cpu_s": 150.0,
               **{f"slicer_aperture_{name}_ps": value for name, value in APERTURES.items()}}
    figures.update(changes)
    return figures


def write_run(folder, wave, figures, points=10765):
    run = folder / "lane"
    run.mkdir(parents=True)
    columns = [wave["time"]] + [wave.get(name, np.zeros_like(wave["time"])) for name in lane.COLUMNS]
    np.savetxt(run / "lane_wave.txt", np.column_stack(columns), fmt="%.9e")
    decisions = [wave["time"]] + [wave[f"q{name}"] for name in lane.SLICERS]
    np.savetxt(run / "lane_slicers.txt", np.column_stack(decisions), fmt="%.9e")
    (run / "lane.log").write_text(f"Circuit: ELAM lane\nlane_points = {points}\n")
    (folder / "figures.txt").write_text("".join(f"{name} = {value:.6g}\n" for name, value in figures.items()))
    return folder


def record(inputs_shift=0.0, crossing_shift=0.0, flipped=None, **changes):
    """A comparison record of 127 alternating edges, 2 ns of crossings 0.5 ns apart."""
    crossings = 30e-9 + lane.UI * np.arange(lane.SYMBOLS)
    phases = ["a" if k % 2 == 0 else "b" for k in range(lane.SYMBOLS)]
    inputs, decisions = {}, {}
    for name in lane.SLICERS:
        count = 64 if name[0] == "a" else 63
        inputs[name] = np.linspace(-100.0, 100.0, count)
        decisions[name] = (inputs[name] > THRESHOLDS[name]).astype(int)
    if crossing_shift:
        crossings = crossings.copy()
        crossings[40] += crossing_shift
    if inputs_shift:
        inputs["b1"] = inputs["b1"].copy()
        inputs["b1"][7] += inputs_shift
    if flipped:
        decisions[flipped] = decisions[flipped].copy()
        decisions[flipped][3] = 1 - decisions[flipped][3]
    return {"figures": printed(**changes), "crossings": crossings, "phases": phases, "inputs": inputs,
            "decisions": decisions, "cpu_s": 1550.0, "points": 10765.0}


def test_reference_errors_known_answer():
    moved = record(inputs_shift=-0.4, crossing_shift=2.5e-12, flipped="a2", inner_eye_1_mv=52.9, inner_eye_2_mv=53.7,
                   sampling_offset_ps=-11.8, energy_pj_per_bit=4.70, symbol_errors=1.0)
    errors = lane.reference_errors(record(), moved)
    assert errors["inner_eye_mv"] == pytest.approx(0.9)
    assert errors["slicer_input_b1_mv"] == pytest.approx(0.4)
    assert errors["slicer_input_a1_mv"] == 0.0
    assert errors["sampling_instant_ps"] == pytest.approx(2.5)
    assert errors["sampling_offset_ps"] == pytest.approx(2.0)
    assert errors["energy_pj_per_bit"] == pytest.approx(0.02)
    assert errors["symbol_errors"] == 1.0
    assert errors["slicer_decisions"] == 1.0


def test_reference_errors_are_the_same_in_both_orders():
    moved = record(inputs_shift=0.7, crossing_shift=-1.5e-12, inner_eye_0_mv=49.2)
    forward = lane.reference_errors(record(), moved)
    backward = lane.reference_errors(moved, record())
    assert forward == pytest.approx(backward)
    assert forward["inner_eye_mv"] == pytest.approx(0.8)
    assert forward["sampling_instant_ps"] == pytest.approx(1.5)


def test_the_same_run_has_no_error():
    errors = lane.reference_errors(record(), record())
    assert all(value == 0.0 for value in errors.values())
    assert len(errors) == 6 + 6


@pytest.mark.parametrize("changes", [{"clock_tap": 4.0}, {"code_b1": -3.0}])
def test_runs_on_other_settings_are_refused(changes):
    with pytest.raises(ValueError, match="reference comparison"):
        lane.reference_errors(record(), record(**changes))


def test_runs_whose_edges_do_not_pair_are_refused():
    short = record()
    short["crossings"] = short["crossings"][:-1]
    short["phases"] = short["phases"][:-1]
    with pytest.raises(ValueError, match="do not pair up"):
        lane.reference_errors(record(), short)
    swapped = record()
    swapped["phases"] = ["b" if phase == "a" else "a" for phase in swapped["phases"]]
    with pytest.raises(ValueError, match="do not pair up"):
        lane.reference_errors(record(), swapped)


def test_over_bar_names_each_figure_past_the_bar_in_either_order():
    bar = {"inner_eye_mv": 0.3, "sampling_instant_ps": 2.0}
    assert lane.over_bar(bar, {"inner_eye_mv": 0.9, "sampling_instant_ps": 1.0}) == ["inner_eye_mv"]
    assert lane.over_bar(bar, {"inner_eye_mv": 0.1, "sampling_instant_ps": 4.7}) == ["sampling_instant_ps"]
    assert lane.over_bar(bar, {"inner_eye_mv": 0.3, "sampling_instant_ps": 2.0}) == []


def test_over_bar_refuses_a_missing_figure():
    with pytest.raises(ValueError, match="the bar has"):
        lane.over_bar({"inner_eye_mv": 0.3, "sampling_instant_ps": 2.0}, {"inner_eye_mv": 0.1})


def test_lane_record_reads_each_slicer_at_its_own_instants(tmp_path):
    symbols = lane.transmit_symbols(240)
    folder = write_run(tmp_path / "run", lane_wave(symbols, APERTURES, THRESHOLDS), printed())
    found = lane.lane_record(folder, 1.2)
    assert len(found["crossings"]) == lane.SYMBOLS
    assert found["crossings"][0] == pytest.approx(30e-9 + 0.25e-9 - 70e-12, abs=0.1e-12)
    assert found["phases"][:3] in (["a", "b", "a"], ["b", "a", "b"])
    # the ramp rises 0.2 mV/ps, slicer 1 sits at the middle and slicers 0 and 2 20 ps either side
    first = int(round((found["crossings"][0] + 70e-12) / lane.UI - 0.5))
    level = symbols[first]
    assert found["inputs"][f"{found['phases'][0]}1"][0] == pytest.approx(-150.0 + 100.0 * level, abs=0.01)
    assert found["inputs"][f"{found['phases'][0]}0"][0] == pytest.approx(-154.0 + 100.0 * level, abs=0.01)
    assert found["inputs"][f"{found['phases'][0]}2"][0] == pytest.approx(-146.0 + 100.0 * level, abs=0.01)
    for name in lane.SLICERS:
        assert np.array_equal(found["decisions"][name], (found["inputs"][name] > THRESHOLDS[name]).astype(int))
    assert found["cpu_s"] == 1550.0 and found["points"] == 10765.0


def test_lane_record_of_a_shifted_run_gives_the_shift(tmp_path):
    symbols = lane.transmit_symbols(240)
    wave = lane_wave(symbols, APERTURES, THRESHOLDS)
    reference = lane.lane_record(write_run(tmp_path / "reference", wave, printed()), 1.2)
    moved = dict(wave)
    moved["ctlep"] = wave["ctlep"] + 0.25e-3
    moved["ctlen"] = wave["ctlen"] - 0.25e-3
    errors = lane.reference_errors(reference, lane.lane_record(write_run(tmp_path / "run", moved, printed()), 1.2))
    assert all(errors[f"slicer_input_{name}_mv"] == pytest.approx(0.5, abs=1e-6) for name in lane.SLICERS)
    assert errors["sampling_instant_ps"] == pytest.approx(0.0, abs=1e-6)
    assert errors["slicer_decisions"] == 0.0


def test_lane_record_refuses_missing_or_garbled_input(tmp_path):
    symbols = lane.transmit_symbols(240)
    wave = lane_wave(symbols, APERTURES, THRESHOLDS)
    short = printed()
    del short["energy_pj_per_bit"]
    with pytest.raises(SimulationError, match="energy_pj_per_bit"):
        lane.lane_record(write_run(tmp_path / "short", wave, short), 1.2)
    garbled = write_run(tmp_path / "garbled", wave, printed())
    with open(garbled / "figures.txt", "a") as handle:
        handle.write("inner_eye_mv = fifty\n")
    with pytest.raises(SimulationError, match="not a figure line"):
        lane.lane_record(garbled, 1.2)
    pointless = write_run(tmp_path / "pointless", wave, printed())
    (pointless / "lane" / "lane.log").write_text("Circuit: ELAM lane\n")
    with pytest.raises(SimulationError, match="0 lane_points lines"):
        lane.lane_record(pointless, 1.2)
    with pytest.raises(FileNotFoundError):
        lane.lane_record(tmp_path / "nothing", 1.2)
