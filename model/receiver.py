import numpy as np

from model import channel as channel_fit
from model import ctle as ctle_fit
from model import data
from model import slicer
from model.link import Receiver

TIMING = ["tx_clock_skew_ps", "clock_insertion_ps", "clock_ab_skew_ps", "ctle_delay_ps"]
LEVELS = ["level0_mv", "level1_mv", "level2_mv", "level3_mv"]

# block parameters for a run without block benches, where only the channel deck is
# simulated. The timing puts the eye centre inside the tap range.
NOMINAL = {
    "level0_mv": 0.0,
    "level1_mv": 100.0,
    "level2_mv": 200.0,
    "level3_mv": 300.0,
    "vref_mv": 150.0,
    "ctle_dc_gain": 1.3,
    "ctle_zero_hz": 410e6,
    "ctle_pole1_hz": 1.0e9,
    "ctle_pole2_hz": 2.0e9,
    "ctle_delay_ps": 40.0,
    **{name: 2.4 * code for name, code in zip(slicer.threshold_names(), slicer.GRID)},
    "taps": 48,
    "tap_step_ps": 15.0,
    "tap0_ps": 300.0,
    **{name: 40.0 for name in slicer.aperture_names()},
    "tx_clock_skew_ps": 0.0,
    "clock_insertion_ps": 150.0,
    "clock_ab_skew_ps": 0.0,
}


def fit_channel(folder):
    return channel_fit.build(*data.channel_data(folder))


def from_blocks(folder, figures, settings=None, fitted_channel=None):
    """Receiver at the corner of a blocks run, from its data files and its block figures."""
    settings = settings or {}
    levels = data.require(figures, LEVELS)
    clock_vref, = data.require(figures, ["clock_vref_mv"])
    skew, insertion, ckb_offset, ctle_delay = data.require(figures, TIMING)
    threshold_map = slicer.threshold_map(figures)
    aperture_map = slicer.aperture_map(figures)
    jitter = 0.0
    if float(settings.get("rxnoise", 0.0)) > 0:
        jitter, = data.require(figures, ["clock_jitter_pp_ps"])

    # vref as the clock receiver bench finds it, with the transmit clock lane's own
    # SST units and the package in front of it. The lane carries it through the
    # channel model as it does the levels, so it is referred back to the pads here.
    channel = fitted_channel or fit_channel(folder)
    vref = clock_vref / channel.dc_gain

    # the blocks run has no mismatch, so each slicer's offset is what the DAC's
    # threshold at code 0 holds and nothing more. Mismatch enters through the lanes' spread.
    freq, gain = data.ctle_gain(folder)
    line, output, curve_vref = data.ctle_levels(folder)
    curve = ctle_fit.StaticCurve(line, output, float(np.mean(curve_vref)))
    fitted_ctle = ctle_fit.fit(freq, gain)
    receiver = Receiver(
        channel=channel,
        ctle=fitted_ctle,
        curve=curve,
        levels_mv=tuple(levels),
        vref_mv=vref,
        ctle_delay_ps=ctle_delay,
        taps_ps=data.clock_taps(folder),
        tx_clock_skew_ps=skew,
        clock_insertion_ps=insertion,
        ckb_offset_ps=ckb_offset,
        threshold_map=threshold_map,
        aperture_map=aperture_map,
        clock_jitter_pp_ps=jitter,
        termination_ohms=data.termination_ohms(folder),
    )
    receiver.extra.update(
        ctle_fit_error_db=ctle_fit.fit_error_db(fitted_ctle, freq, gain),
        ctle_curve_gain=curve.slope(vref / 1e3),
    )
    return receiver


def nominal(fitted_channel, table=NOMINAL):
    """Receiver from the nominal table, with the CTLE's static curve a straight line of its DC gain."""
    pair = ctle_fit.Degenerated(
        dc_gain=table["ctle_dc_gain"],
        zero_hz=table["ctle_zero_hz"],
        degeneration=table["ctle_pole1_hz"] / table["ctle_zero_hz"],
        pole2_hz=table["ctle_pole2_hz"],
    )
    vref = table["vref_mv"] / 1e3
    taps = table["tap0_ps"] + table["tap_step_ps"] * np.arange(table["taps"])
    return Receiver(
        channel=fitted_channel,
        ctle=pair,
        curve=ctle_fit.linear_curve(pair.dc_gain, vref),
        levels_mv=tuple(table[name] for name in LEVELS),
        vref_mv=table["vref_mv"],
        ctle_delay_ps=table["ctle_delay_ps"],
        taps_ps=taps,
        tx_clock_skew_ps=table["tx_clock_skew_ps"],
        clock_insertion_ps=table["clock_insertion_ps"],
        ckb_offset_ps=table["clock_ab_skew_ps"],
        threshold_map=slicer.threshold_map(table),
        aperture_map=slicer.aperture_map(table),
    )
