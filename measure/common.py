# =============================================================================
# measure/common.py : errors, frequency picking and figure output
# =============================================================================
import math
import sys

import numpy as np

FREQUENCY_TOLERANCE = 1.0

BAND_LOW = 2.40e9
BAND_CENTRE = 2.44e9
BAND_HIGH = 2.48e9

# Five gain bits; code 0 is maximum gain and the last code minimum gain.
CODES = range(32)
LAST_CODE = CODES[-1]


class MeasureError(ValueError):
    """A bench output that cannot give the figures asked of it."""


def db20(values):
    magnitude = np.abs(np.asarray(values))
    with np.errstate(divide="ignore"):
        return 20.0 * np.log10(magnitude)


def code_name(code):
    if not 0 <= code <= 99:
        raise MeasureError(f"code {code} is outside 00 to 99")
    return f"c{code:02d}"


# -----------------------------------------------------------------------------
# Frequency points
# -----------------------------------------------------------------------------

def index_at(frequency, target, what="sweep"):
    frequency = np.asarray(frequency, dtype=float)
    if frequency.size == 0:
        raise MeasureError(f"{what} holds no frequency points")
    index = int(np.argmin(np.abs(frequency - target)))
    if abs(frequency[index] - target) > FREQUENCY_TOLERANCE:
        raise MeasureError(f"{what} has no point at {target / 1e9:.4f} GHz")
    return index


def band_indices(frequency, low=BAND_LOW, high=BAND_HIGH, what="sweep"):
    # Both ends must be swept, or a narrow sweep would pass as the whole band.
    index_at(frequency, low, what)
    index_at(frequency, high, what)
    frequency = np.asarray(frequency, dtype=float)
    inside = (frequency >= low - FREQUENCY_TOLERANCE) & (frequency <= high + FREQUENCY_TOLERANCE)
    return np.flatnonzero(inside)


def match_points(frequency, reference, what="sweep", reference_what="reference sweep"):
    indices = []
    for point in np.asarray(frequency, dtype=float):
        try:
            indices.append(index_at(reference, point, reference_what))
        except MeasureError:
            raise MeasureError(
                f"{what} point {point:.6e} Hz is not a point of {reference_what}"
            ) from None
    return np.array(indices, dtype=int)


# -----------------------------------------------------------------------------
# Figure output
# -----------------------------------------------------------------------------

def format_figures(figures):
    lines = []
    for name, value in figures.items():
        value = float(value)
        if not math.isfinite(value):
            raise MeasureError(f"figure {name} is not finite ({value})")
        lines.append(f"{name} = {value:.6g}")
    return lines


def run_cli(program, body):
    """Run body() for its figures and print them, or fail with one message."""
    try:
        lines = format_figures(body())
    except (MeasureError, OSError) as error:
        print(f"{program}: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0
