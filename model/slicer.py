import numpy as np

from model.data import ModelError

GRID = (-96, -48, 0, 48, 96)
LOWEST_CODE = -128
HIGHEST_CODE = 127
# codes whose thresholds set the straight line of the logic bench's table
LINE_CODES = (-48, 48)
# rounds of the search for a code that agrees with its own aperture
SETTLE_ROUNDS = 16


def grid_label(code):
    if code == 0:
        return "0"
    return f"{'m' if code < 0 else 'p'}{abs(code)}"


def threshold_names():
    return [f"dac_threshold_{grid_label(code)}_mv" for code in GRID]


def aperture_names():
    return [f"slicer_aperture_{grid_label(code)}_ps" for code in GRID]


class CodeMap:
    """A slicer figure against the DAC code, straight between the grid codes.

    Beyond the end codes the end segments carry on with their own slopes:

        f(c) = f(c_i) + (c - c_i) (f(c_i+1) - f(c_i)) / (c_i+1 - c_i)

    with segment i the one holding c, or the nearer end segment.
    """

    def __init__(self, name, codes, values, rising=False):
        codes = np.asarray(codes, dtype=float)
        values = np.asarray(values, dtype=float)
        if codes.shape != values.shape or len(codes) < 2:
            raise ModelError(f"{name}: {len(values)} values on {len(codes)} codes")
        if not np.all(np.isfinite(values)):
            raise ModelError(f"{name}: a grid value is not a finite number")
        if np.any(np.diff(codes) <= 0):
            raise ModelError(f"{name}: the grid codes do not rise")
        if rising and np.any(np.diff(values) <= 0):
            raise ModelError(f"{name}: the values {list(values)} do not rise with the code")
        self.name = name
        self.codes = codes
        self.values = values

    def _segment(self, code):
        return int(np.clip(np.searchsorted(self.codes, code) - 1, 0, len(self.codes) - 2))

    def __call__(self, code):
        i = self._segment(code)
        slope = (self.values[i + 1] - self.values[i]) / (self.codes[i + 1] - self.codes[i])
        return float(self.values[i] + (code - self.codes[i]) * slope)

    def inverse(self, value):
        """Code, not rounded, at which a rising map reaches value."""
        if np.any(np.diff(self.values) <= 0):
            raise ModelError(f"{self.name}: the map does not rise, so it has no inverse")
        i = int(np.clip(np.searchsorted(self.values, value) - 1, 0, len(self.values) - 2))
        slope = (self.values[i + 1] - self.values[i]) / (self.codes[i + 1] - self.codes[i])
        return float(self.codes[i] + (value - self.values[i]) / slope)

    def code_for(self, value):
        """Nearest DAC code to the one that reaches value, within the DAC's range."""
        return int(np.clip(np.round(self.inverse(value)), LOWEST_CODE, HIGHEST_CODE))

    def line(self, low=LINE_CODES[0], high=LINE_CODES[1]):
        """Offset at code 0 and step of the straight line through two codes."""
        step = (self(high) - self(low)) / (high - low)
        return self(low) - low * step, step


def _read(figures, names):
    missing = [name for name in names if name not in figures]
    if missing:
        raise ModelError(f"no slicer grid figure {', '.join(missing)}")
    try:
        return [float(figures[name]) for name in names]
    except (TypeError, ValueError):
        raise ModelError(f"slicer grid figures {', '.join(names)} hold a value that is not a number") from None


def threshold_map(figures):
    """Threshold in mV of differential input against the code, from the DAC bench's grid."""
    return CodeMap("threshold", GRID, _read(figures, threshold_names()), rising=True)


def aperture_map(figures):
    """Aperture delay in ps after the clock crossing against the code, from the timing bench's grid."""
    return CodeMap("aperture", GRID, _read(figures, aperture_names()))


def settle_code(centre_at, thresholds, offset_mv=0.0, rounds=SETTLE_ROUNDS):
    """Code whose threshold sits nearest the eye centre that the slicer sees at that code's own aperture.

    centre_at(code) is the eye centre in mV with the slicer sampling at its
    aperture for that code. Each round places the code for the centre seen at
    the last one. Where the codes fall into a loop, the code of the loop whose
    threshold lies nearest its own centre is kept, the lower on a tie.
    """
    centres = {}

    def wanted(code):
        if code not in centres:
            centres[code] = centre_at(code) + offset_mv
        return centres[code]

    seen = []
    code = thresholds.code_for(wanted(0))
    for _ in range(rounds):
        seen.append(code)
        code = thresholds.code_for(wanted(code))
        if code in seen:
            loop = seen[seen.index(code):]
            return min(loop, key=lambda item: (abs(thresholds(item) - wanted(item)), item))
    raise ModelError(f"threshold codes {seen} found no settled code in {rounds} rounds")
