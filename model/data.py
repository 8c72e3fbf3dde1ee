import re
from pathlib import Path

import numpy as np

from elam import measure
from elam.spice import parse_figures

ROOT = Path(__file__).resolve().parent.parent
WRDATA = re.compile(r"^\s*wrdata\s+(\S+)\s+(.*)$", re.IGNORECASE)


class ModelError(ValueError):
    pass


def deck_columns(deck, filename):
    """Column names of a wrdata file, read from the line of the deck that writes it.

    The decks set wr_singlescale, so the scale comes once, first, and every
    vector after it takes one column (the real vectors of a .dc or .tran run).
    """
    text = Path(deck).read_text()
    if not re.search(r"^\s*set\s+wr_singlescale\b", text, re.MULTILINE):
        raise ModelError(f"{deck}: wr_singlescale is not set, so the columns of {filename} are unknown")
    for line in text.splitlines():
        match = WRDATA.match(line)
        if match and match.group(1) == filename:
            return ["scale"] + match.group(2).split()
    raise ModelError(f"{deck}: no wrdata line writes {filename}")


def read_columns(path, deck):
    names = deck_columns(deck, Path(path).name)
    table = measure.read_table(path, len(names))
    return {name: table[:, k] for k, name in enumerate(names)}


def read_complex(path, vectors):
    """Frequency and complex vectors of an .ac wrdata file (scale, then real and imaginary pairs)."""
    table = measure.read_table(path, 1 + 2 * vectors)
    freq = table[:, 0]
    return freq, [table[:, 1 + 2 * k] + 1j * table[:, 2 + 2 * k] for k in range(vectors)]


def block_folder(folder):
    """The folder of one deck subfolder each, given either itself or the run folder above it."""
    folder = Path(folder)
    if (folder / "blocks").is_dir():
        folder = folder / "blocks"
    if not folder.is_dir():
        raise ModelError(f"{folder}: no such blocks folder")
    return folder


def channel_data(folder):
    freq, (s21, fext_a, fext_b) = read_complex(block_folder(folder) / "channel" / "channel_s.txt", 3)
    return freq, s21, fext_a, fext_b


def channel_pulse(folder):
    """Source and far-end voltage of the channel deck's transient pulse."""
    table = measure.read_table(block_folder(folder) / "channel" / "channel_pulse.txt", 6)
    return table[:, 0], table[:, 1], table[:, 3]


def ctle_gain(folder):
    freq, (gain,) = read_complex(block_folder(folder) / "ctle_ac" / "ctle_gain.txt", 1)
    return freq, gain


def ctle_levels(folder):
    """Static curve of the CTLE: line at the pad core, differential output and vref, in volts."""
    columns = read_columns(block_folder(folder) / "ctle_ac" / "ctle_levels.txt", ROOT / "benches" / "ctle_ac.sp")
    for name in ("line", "diff", "v(vref)"):
        if name not in columns:
            raise ModelError(f"ctle_levels.txt: no column {name} in the deck's wrdata line")
    return columns["line"], columns["diff"], columns["v(vref)"]


def termination_ohms(folder):
    """Receiver input resistance at the lowest frequency of the return-loss run."""
    freq, (zin,) = read_complex(block_folder(folder) / "return_loss" / "return_loss.txt", 1)
    resistance = float(zin[0].real)
    if not 10 < resistance < 500:
        raise ModelError(f"return_loss.txt: input resistance {resistance:.3g} ohm at {freq[0]:.3g} Hz")
    return resistance


def clock_taps(folder):
    """Delay of every launch-delay tap in ps, as many as the bench wrote."""
    taps = measure.read_table(block_folder(folder) / "clk_delay" / "clk_delay_taps.txt", 2)[:, 1]
    if len(taps) < 2:
        raise ModelError(f"clk_delay_taps.txt: {len(taps)} taps")
    if np.any(np.diff(taps) <= 0):
        raise ModelError("clk_delay_taps.txt: tap delays do not rise with the tap")
    return taps


def logged_figures(folder):
    """Every figure that the decks of a blocks run echoed into their logs."""
    folder = block_folder(folder)
    figures = {}
    logs = sorted(folder.glob("*/*.log"))
    if not logs:
        raise ModelError(f"{folder}: no deck logs")
    for log in logs:
        for name, value in parse_figures(log.read_text()).items():
            if name in figures and figures[name] != value:
                raise ModelError(f"{log}: figure {name} is printed by two decks")
            figures[name] = value
    return figures


def require(figures, names):
    missing = [name for name in names if name not in figures]
    if missing:
        raise ModelError(f"no block figure {', '.join(missing)}")
    values = [float(figures[name]) for name in names]
    if not all(np.isfinite(values)):
        raise ModelError(f"block figures {', '.join(names)} hold a non-finite value")
    return values
