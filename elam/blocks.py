import numpy as np

from elam import measure
from elam.spice import SimulationError

# the block decks whose figures and data files the model and the training read, longest
# first (CPU seconds of a blocks bench at typical, see the design notes), so that with
# several jobs the longest starts first
LANE_DECKS = [
    "benches/slicer_timing.sp",
    "benches/slicer_dac.sp",
    "benches/clk_rx.sp",
    "benches/tx_serializer.sp",
    "benches/tx_skew.sp",
    "benches/clk_delay.sp",
    "benches/tx_driver.sp",
    "benches/channel.sp",
    "benches/ctle_ac.sp",
    "benches/return_loss.sp",
]

BLOCK_DECKS = LANE_DECKS + [
    "benches/vref_cal.sp",
    "benches/demux4.sp",
]

# the lane bench runs these decks in their lane-only form, which skips the figures that
# only the blocks bench's rows read and keeps the grid that the model reads
LANE_ONLY = ".csparam lane_only=1"
LANE_ONLY_FIGURES = {
    "benches/slicer_timing.sp": [
        "slicer_aperture_ps", "slicer_aperture_m96_ps", "slicer_aperture_m48_ps", "slicer_aperture_0_ps",
        "slicer_aperture_p48_ps", "slicer_aperture_p96_ps",
    ],
    "benches/slicer_dac.sp": [
        "dac_threshold_m96_mv", "dac_threshold_m48_mv", "dac_threshold_0_mv", "dac_threshold_p48_mv",
        "dac_threshold_p96_mv",
    ],
}

REQUIRED = {
    "benches/channel.sp": ["channel_loss_db", "channel_fext_a_db", "channel_fext_b_db"],
    "benches/ctle_ac.sp": [
        "ctle_dc_gain", "ctle_peaking_db", "ctle_peak_freq_ghz", "ctle_out_cm_mv", "ctle_delay_ps",
        "ctle_offset_mv", "ctle_saturation_margin_mv", "ctle_level_ratio", "ctle_power_mw",
    ],
    "benches/return_loss.sp": ["return_loss_db"],
    "benches/vref_cal.sp": ["vref_mv", "vref_disturbance_mv"],
    "benches/slicer_dac.sp": [
        "dac_range_mv", "dac_step_mv", "dac_offset_mv", "dac_lsb_mv", "dac_monotonic",
        "dac_threshold_m96_mv", "dac_threshold_m48_mv", "dac_threshold_0_mv", "dac_threshold_p48_mv",
        "dac_threshold_p96_mv", "dac_cm_move_mv", "dac_cm_move_96_mv",
    ],
    "benches/slicer_timing.sp": [
        "slicer_aperture_ps", "slicer_aperture_outer_ps", "slicer_hysteresis_mv", "slicer_memory_mv",
        "slicer_memory_pins_mv", "slicer_decision_ps", "slicer_clk_q_ps", "slicer_kickback_mv", "slicer_power_uw",
        "slicer_aperture_m96_ps", "slicer_aperture_m48_ps", "slicer_aperture_0_ps", "slicer_aperture_p48_ps",
        "slicer_aperture_p96_ps",
    ],
    "benches/tx_driver.sp": ["level0_mv", "level1_mv", "level2_mv", "level3_mv", "msb_lsb_skew_ps"],
    "benches/tx_serializer.sp": ["serializer_errors", "serializer_first_edge_ns"],
    "benches/clk_rx.sp": [
        "clock_vref_mv", "clock_insertion_ps", "clock_ab_skew_ps", "clock_jitter_pp_ps", "clock_duty_min_pct", "clock_duty_max_pct",
        "demux_clock_offset_a_ps", "demux_clock_offset_b_ps", "clock_startup_cycles", "clock_power_mw",
        "clock_lane_power_mw", "clock_share_mw",
    ],
    "benches/demux4.sp": ["demux_errors"],
    "benches/tx_skew.sp": ["tx_clock_skew_ps"],
    "benches/clk_delay.sp": ["dly_range_ps", "dly_step_ps"],
}


def _complex_table(path, vectors):
    data = measure.read_table(path, 1 + 2 * vectors)
    freq = data[:, 0]
    return freq, [data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k] for k in range(vectors)]


def required(deck, lane_only=False):
    """Figures that a deck must print, in its lane-only form where it has one and lane_only is set."""
    if lane_only and deck in LANE_ONLY_FIGURES:
        return LANE_ONLY_FIGURES[deck]
    return REQUIRED[deck]


def printed_figures(raw, lane_only=False):
    """The figures that the block decks of a bench printed, as one table.

    raw holds the printed figures of each deck. The lane bench (lane_only) runs the
    lane's decks, the lane-only form where a deck has one, and the blocks bench runs
    every block deck in full. A deck missing or short of a figure fails, and so does
    a figure printed by two decks.
    """
    decks = LANE_DECKS if lane_only else BLOCK_DECKS
    absent = [deck for deck in decks if deck not in raw]
    if absent:
        raise SimulationError(f"{', '.join(absent)} did not run")
    figures = {}
    for deck, values in raw.items():
        if deck not in decks:
            raise SimulationError(f"{deck}: not a deck of this bench")
        missing = [name for name in required(deck, lane_only) if name not in values]
        if missing:
            raise SimulationError(f"{deck}: no figure {', '.join(missing)}")
        for name, value in values.items():
            if name in figures:
                raise SimulationError(f"{deck}: figure {name} is printed by two decks")
            figures[name] = value
    return figures


def block_figures(raw, folder, lane_only=False):
    """Figures of a bench's block decks, with the rows' figures taken from the data files.

    The decks echo their own estimates too, and a gap of more than a tenth of a
    dB between the two means that one of them reads the data wrongly.
    """
    figures = printed_figures(raw, lane_only)

    freq, (s21, fext_a, fext_b) = _complex_table(folder / "channel" / "channel_s.txt", 3)
    loss = measure.insertion_loss_db(freq, s21)
    fext = [-measure.insertion_loss_db(freq, response) for response in (fext_a, fext_b)]
    _agree("channel_loss_db", loss, figures["channel_loss_db"])
    figures["channel_loss_db"] = loss
    figures["channel_fext_db"] = min(fext)

    freq, (zin,) = _complex_table(folder / "return_loss" / "return_loss.txt", 1)
    worst = measure.return_loss_db(freq, zin, fmin=10e6, fmax=1e9)
    _agree("return_loss_db", worst, figures["return_loss_db"])
    figures["return_loss_db"] = worst

    freq, (gain,) = _complex_table(folder / "ctle_ac" / "ctle_gain.txt", 1)
    peaking = measure.peaking_db(freq, gain)
    _agree("ctle_peaking_db", peaking, figures["ctle_peaking_db"])
    figures["ctle_peaking_db"] = peaking
    figures["ctle_dc_gain"] = float(np.abs(gain[0]))
    return figures


def _agree(name, python_value, deck_value, tolerance=0.1):
    if abs(python_value - deck_value) > tolerance:
        raise SimulationError(f"{name}: {python_value:.3f} from the data file against {deck_value:.3f} from the deck")
