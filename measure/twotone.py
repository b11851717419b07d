# =============================================================================
# measure/twotone.py : tone and third-order amplitudes at OUTP
# =============================================================================
import argparse
import csv
import sys
from pathlib import Path

import numpy as np

from .common import MeasureError, run_cli
from .tran import tail_samples, tone_amplitudes
from .wrdata import read_table

OUTPUT_VECTOR = "v(xdut.outp)"
TABLE_NAME = "twotone.csv"
TABLE_COLUMNS = ("pin_dbm", "tone_v", "im3_low_v", "im3_high_v")

TONE_LOW = 2.44e9
TONE_HIGH = 2.445e9
WINDOW = 200e-9
GRID_STEP = 1e-12

# Bins 10 to 20 spacings outside the pair hold only products of order 21 and
# above, so their largest amplitude is taken as the floor. Near clipping it
# also holds real high-order products.
FLOOR_OFFSETS = range(10, 21)
FLOOR_MARGIN_DB = 20.0


def power_tag(power):
    if power != int(power):
        raise MeasureError(f"power {power} dBm is not a whole number")
    power = int(power)
    return f"m{-power:02d}" if power < 0 else f"p{power:02d}"


def parse_powers(text):
    try:
        powers = [float(token) for token in text.split(",") if token.strip()]
    except ValueError:
        raise MeasureError(f"--powers is not a list of numbers ({text!r})") from None
    if not powers:
        raise MeasureError("--powers is empty")
    if len(set(powers)) != len(powers):
        raise MeasureError(f"--powers repeats a value ({text})")
    return sorted(powers)


# -----------------------------------------------------------------------------
# One power
# -----------------------------------------------------------------------------

def spacing_bins(tone_low, tone_high, window):
    spacing = tone_high - tone_low
    if spacing <= 0:
        raise MeasureError("the upper tone must lie above the lower one")
    periods = window * spacing
    low = tone_low / spacing
    if abs(periods - round(periods)) > 1e-6 or abs(low - round(low)) > 1e-6:
        raise MeasureError(
            f"the window of {window * 1e9:g} ns and the tones do not fall on whole bins"
        )
    return spacing, int(round(periods)), int(round(low))


def power_amplitudes(path, tone_low=TONE_LOW, tone_high=TONE_HIGH, window=WINDOW):
    spacing, periods, low = spacing_bins(tone_low, tone_high, window)
    table = read_table(path, "time")
    points_per_period = int(round(1.0 / (spacing * GRID_STEP)))
    samples = tail_samples(table.scale, table.vector(OUTPUT_VECTOR), spacing, periods,
                           points_per_period)

    # Harmonics of the spacing: the tones are low and low + 1
    floor_harmonics = [low - offset for offset in FLOOR_OFFSETS]
    floor_harmonics += [low + 1 + offset for offset in FLOOR_OFFSETS]
    amplitudes = tone_amplitudes(samples, periods,
                                 [low - 1, low, low + 1, low + 2] + floor_harmonics)

    tones = (amplitudes[low], amplitudes[low + 1])
    if min(tones) == 0.0:
        raise MeasureError(f"{path}: no tone in {OUTPUT_VECTOR}")
    return {
        "tone": 0.5 * (tones[0] + tones[1]),
        "im3_low": amplitudes[low - 1],
        "im3_high": amplitudes[low + 2],
        "floor": max(amplitudes[harmonic] for harmonic in floor_harmonics),
    }


# -----------------------------------------------------------------------------
# Whole sweep
# -----------------------------------------------------------------------------

def twotone_rows(rundir, powers):
    rows = []
    for power in powers:
        path = Path(rundir) / f"twotone_{power_tag(power)}.dat"
        rows.append((power, power_amplitudes(path)))

    for power, amplitudes in rows:
        product = min(amplitudes["im3_low"], amplitudes["im3_high"])
        with np.errstate(divide="ignore"):
            margin = 20.0 * np.log10(product / amplitudes["floor"])
        if not margin >= FLOOR_MARGIN_DB:
            raise MeasureError(
                f"third-order product at {power:g} dBm is buried in the numerical floor "
                f"({margin:.1f} dB above it, {FLOOR_MARGIN_DB:g} dB needed)"
            )
    return rows


def write_table(path, rows):
    with open(path, "w", newline="", encoding="ascii") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(TABLE_COLUMNS)
        for power, amplitudes in rows:
            writer.writerow([f"{power:g}"] + [
                f"{amplitudes[name]:.6e}" for name in ("tone", "im3_low", "im3_high")])


def read_table_file(path):
    """Rows of a written table (power, tone, lower and upper product), after # lines."""
    lines = [line for line in Path(path).read_text(encoding="ascii").splitlines()
             if line.strip() and not line.startswith("#")]
    if not lines or tuple(lines[0].split(",")) != TABLE_COLUMNS:
        raise MeasureError(f"{path}: no column line {','.join(TABLE_COLUMNS)}")
    rows = []
    for line in lines[1:]:
        try:
            row = [float(field) for field in line.split(",")]
        except ValueError:
            raise MeasureError(f"{path}: not a row of numbers: {line!r}") from None
        if len(row) != len(TABLE_COLUMNS):
            raise MeasureError(f"{path}: {len(row)} fields in {line!r}")
        rows.append(row)
    if len(rows) < 3:
        raise MeasureError(f"{path}: fewer than three input powers")
    return np.array(rows)


def twotone_figures(rundir, powers):
    rows = twotone_rows(rundir, powers)
    write_table(Path(rundir) / TABLE_NAME, rows)

    figures = {}
    for power, amplitudes in rows:
        tag = power_tag(power)
        figures[f"tone_{tag}_v"] = amplitudes["tone"]
        figures[f"im3_{tag}_v"] = 0.5 * (amplitudes["im3_low"] + amplitudes["im3_high"])
        figures[f"im3_low_{tag}_v"] = amplitudes["im3_low"]
        figures[f"im3_high_{tag}_v"] = amplitudes["im3_high"]
        figures[f"floor_{tag}_v"] = amplitudes["floor"]
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.twotone",
                                     description="Two-tone amplitudes of the twotone bench.")
    parser.add_argument("rundir", type=Path)
    parser.add_argument("--powers", default="-60,-55,-50,-45,-40,-35,-30",
                        help="available dBm per tone, one twotone_mNN.dat each "
                             "(default -60,-55,-50,-45,-40,-35,-30)")
    arguments = parser.parse_args(argv)
    return run_cli("measure.twotone", lambda: twotone_figures(
        arguments.rundir, parse_powers(arguments.powers)))


if __name__ == "__main__":
    sys.exit(main())
