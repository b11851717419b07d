# =============================================================================
# measure/twotone.py : two-tone amplitudes node by node, and IIP3
# =============================================================================
import argparse
import csv
import sys
from pathlib import Path

import numpy as np

from .common import MeasureError, code_name, run_cli
from .tran import tail_samples
from .wrdata import read_table

NODES = {
    "g": "v(xdut.xcore.g)",
    "x": "v(xdut.xcore.x)",
    "outp": "v(xdut.outp)",
    "rfout": "v(rfout)",
}
REQUIRED_NODES = ("outp", "rfout")
TABLE_NAME = "twotone.csv"
TABLE_COLUMNS = ("code", "node", "pin_dbm", "tone_v", "im3_low_v", "im3_high_v", "floor_v")
SINGLE_NODE_COLUMNS = ("pin_dbm", "tone_v", "im3_low_v", "im3_high_v")

TONE_LOW = 2.44e9
TONE_HIGH = 2.45e9
WINDOW = 100e-9
GRID_STEP = 1e-12
SOURCE_OHM = 50.0

# Bins 10 to 20 spacings outside the pair hold only products of order 21 and
# above, so their largest amplitude is taken as the floor. Near clipping it
# also holds real high-order products.
FLOOR_OFFSETS = range(10, 21)
FLOOR_MARGIN_DB = 20.0

# small-signal slopes, dB/dB
TONE_SLOPE_TOLERANCE = 0.1
PRODUCT_SLOPE_TOLERANCE = 0.5


def power_tag(power):
    if power != int(power):
        raise MeasureError(f"power {power} dBm is not a whole number")
    power = int(power)
    return f"m{-power:02d}" if power < 0 else f"p{power:02d}"


def parse_list(text, option):
    try:
        values = [float(token) for token in text.split(",") if token.strip()]
    except ValueError:
        raise MeasureError(f"{option} is not a list of numbers ({text!r})") from None
    if not values:
        raise MeasureError(f"{option} is empty")
    if len(set(values)) != len(values):
        raise MeasureError(f"{option} repeats a value ({text})")
    return sorted(values)


def parse_powers(text):
    return parse_list(text, "--powers")


def parse_codes(text):
    codes = parse_list(text, "--codes")
    if any(code != int(code) for code in codes):
        raise MeasureError(f"--codes holds a code that is not a whole number ({text})")
    return [int(code) for code in codes]


def record_name(code, power):
    return f"twotone_{code_name(code)}_{power_tag(power)}.dat"


# -----------------------------------------------------------------------------
# One record: every node at one code and power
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


def spectrum_amplitudes(samples, periods, harmonics):
    """Peak amplitude of each harmonic of the window's fundamental, from one FFT."""
    spectrum = np.fft.rfft(samples)
    amplitudes = {}
    for harmonic in harmonics:
        bin_number = harmonic * periods
        if bin_number >= samples.size / 2:
            raise MeasureError(f"harmonic {harmonic} is above the grid's Nyquist frequency")
        amplitudes[harmonic] = float(2.0 * np.abs(spectrum[bin_number]) / samples.size)
    return amplitudes


def record_amplitudes(path, tone_low=TONE_LOW, tone_high=TONE_HIGH, window=WINDOW):
    """Tone, both third-order products and the floor at every node of one record."""
    spacing, periods, low = spacing_bins(tone_low, tone_high, window)
    table = read_table(path, "time")
    points_per_period = int(round(1.0 / (spacing * GRID_STEP)))

    # Harmonics of the spacing: the tones are low and low + 1
    floor_harmonics = [low - offset for offset in FLOOR_OFFSETS]
    floor_harmonics += [low + 1 + offset for offset in FLOOR_OFFSETS]

    result = {}
    for node, vector in NODES.items():
        samples = tail_samples(table.scale, table.vector(vector), spacing, periods,
                               points_per_period)
        amplitudes = spectrum_amplitudes(samples, periods,
                                         [low - 1, low, low + 1, low + 2] + floor_harmonics)
        tones = (amplitudes[low], amplitudes[low + 1])
        if min(tones) == 0.0:
            raise MeasureError(f"{path}: no tone in {vector}")
        result[node] = {
            "tone": 0.5 * (tones[0] + tones[1]),
            "im3_low": amplitudes[low - 1],
            "im3_high": amplitudes[low + 2],
            "floor": max(amplitudes[harmonic] for harmonic in floor_harmonics),
        }
    return result


# -----------------------------------------------------------------------------
# Table of a whole run
# -----------------------------------------------------------------------------

def twotone_rows(rundir, codes, powers):
    rows = []
    for code in codes:
        for power in powers:
            amplitudes = record_amplitudes(Path(rundir) / record_name(code, power))
            for node in NODES:
                values = amplitudes[node]
                rows.append((code, node, power, values["tone"], values["im3_low"],
                             values["im3_high"], values["floor"]))
    return rows


def write_table(path, rows):
    with open(path, "w", newline="", encoding="ascii") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(TABLE_COLUMNS)
        for code, node, power, *amplitudes in rows:
            writer.writerow([str(code), node, f"{power:g}"]
                            + [f"{value:.6e}" for value in amplitudes])


def table_lines(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"missing file {path}")
    lines = [line.strip() for line in path.read_text(encoding="ascii").splitlines()
             if line.strip() and not line.startswith("#")]
    if not lines:
        raise MeasureError(f"{path}: no column line {','.join(TABLE_COLUMNS)}")
    return lines


def read_records(path):
    """Rows of a written table as (code, node, power, tone, low, high, floor)."""
    lines = table_lines(path)
    if tuple(lines[0].split(",")) != TABLE_COLUMNS:
        raise MeasureError(f"{path}: no column line {','.join(TABLE_COLUMNS)}")
    rows = []
    for line in lines[1:]:
        fields = line.split(",")
        if len(fields) != len(TABLE_COLUMNS):
            raise MeasureError(f"{path}: {len(fields)} fields in {line!r}")
        if fields[1] not in NODES:
            raise MeasureError(f"{path}: unknown node {fields[1]!r} in {line!r}")
        try:
            code = int(fields[0])
            numbers = [float(field) for field in fields[2:]]
        except ValueError:
            raise MeasureError(f"{path}: not a row of numbers: {line!r}") from None
        if not all(np.isfinite(numbers)):
            raise MeasureError(f"{path}: not a row of numbers: {line!r}")
        rows.append((code, fields[1], *numbers))
    return rows


def read_table_file(path):
    """Power, tone and both products at OUTP, code 0, one row a power.

    A table in the earlier format (four columns, OUTP at code 0 alone) is read
    as it is.
    """
    lines = table_lines(path)
    if tuple(lines[0].split(",")) != SINGLE_NODE_COLUMNS:
        return node_table(read_records(path), "outp", 0, path)[:, :4]
    rows = []
    for line in lines[1:]:
        try:
            row = [float(field) for field in line.split(",")]
        except ValueError:
            raise MeasureError(f"{path}: not a row of numbers: {line!r}") from None
        if len(row) != len(SINGLE_NODE_COLUMNS):
            raise MeasureError(f"{path}: {len(row)} fields in {line!r}")
        rows.append(row)
    if len(rows) < 3:
        raise MeasureError(f"{path}: fewer than three input powers")
    return np.array(rows)


def node_table(records, node, code, path="table"):
    """Power, tone, lower and upper product and floor of one node and code, by power."""
    rows = [record[2:] for record in records if record[0] == code and record[1] == node]
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two powers at {node}, code {code}")
    table = np.array(rows, dtype=float)
    table = table[np.argsort(table[:, 0])]
    if np.any(np.diff(table[:, 0]) == 0):
        raise MeasureError(f"{path}: a power is repeated at {node}, code {code}")
    return table


# -----------------------------------------------------------------------------
# IIP3 from a cubic
# -----------------------------------------------------------------------------

def source_emf(power, source=SOURCE_OHM):
    """Peak EMF behind the source for an available power per tone in dBm."""
    return 2.0 * np.sqrt(2.0 * source * 1e-3 * 10.0 ** (np.asarray(power) / 10.0))


def cubic_points(power, tone, third, floor=None):
    """Indices of the lowest run of powers with slopes of 1 and 3 dB/dB.

    A product within the floor margin is no measurement. The run starts at the
    lowest power clear of the floor whose next power keeps both slopes, and
    ends before the first slope outside its tolerance or the next power in the
    floor.
    """
    clear = np.ones(power.size, dtype=bool)
    if floor is not None:
        with np.errstate(divide="ignore"):
            clear = 20.0 * np.log10(third / floor) >= FLOOR_MARGIN_DB
    for first in range(power.size - 1):
        if not clear[first]:
            continue
        last = first
        while last + 1 < power.size and clear[last + 1]:
            step = power[last + 1] - power[last]
            tone_slope = 20.0 * np.log10(tone[last + 1] / tone[last]) / step
            third_slope = 20.0 * np.log10(third[last + 1] / third[last]) / step
            if (abs(tone_slope - 1.0) > TONE_SLOPE_TOLERANCE
                    or abs(third_slope - 3.0) > PRODUCT_SLOPE_TOLERANCE):
                break
            last += 1
        if last > first:
            return np.arange(first, last + 1)
    raise MeasureError("no two adjacent powers give slopes of 1 and 3 dB/dB clear of the floor")


def cubic_iip3(power, tone, third, floor=None, source=SOURCE_OHM):
    """IIP3 in dBm and the count of powers fitted, from a1 v + a3 v^3.

    power is the available power per tone (dBm), tone and third the node's tone
    and mean third-order amplitudes at those powers.
    """
    power, tone, third = (np.asarray(values, dtype=float) for values in (power, tone, third))
    if floor is not None:
        floor = np.asarray(floor, dtype=float)
    order = np.argsort(power)
    power, tone, third = power[order], tone[order], third[order]
    if floor is not None:
        floor = floor[order]
    if np.any(np.diff(power) == 0):
        raise MeasureError("a power is repeated")
    if not (np.all(tone > 0) and np.all(third > 0)):
        raise MeasureError("a tone or third-order amplitude is not positive")

    used = cubic_points(power, tone, third, floor)
    emf = source_emf(power[used], source)
    a3 = np.exp(np.mean(np.log(third[used] / (0.75 * emf ** 3))))

    # The tone carries 9/4 a3 v^3 beside a1 v, and magnitudes do not give the
    # sign of a3. The sign that leaves a1 flattest over the powers is taken.
    best = None
    for sign in (1.0, -1.0):
        linear = tone[used] - sign * 3.0 * third[used]
        if np.any(linear <= 0):
            continue
        gains = np.log(linear / emf)
        if best is None or np.ptp(gains) < best[0]:
            best = (np.ptp(gains), np.exp(np.mean(gains)))
    if best is None:
        raise MeasureError("the third-order products exceed the tones")
    a1 = best[1]

    intercept = np.sqrt(4.0 / 3.0 * a1 / a3)
    iip3 = 10.0 * np.log10((intercept / 2.0) ** 2 / (2.0 * source) / 1e-3)
    return float(iip3), int(used.size)


def node_iip3_dbm(path, node="outp", code=0):
    """IIP3 in dBm (available power per tone) and the count of powers fitted,
    at one node and one gain code of a two-tone table (model/twotone_tt.csv)."""
    if node not in NODES:
        raise MeasureError(f"unknown node {node!r} (one of {', '.join(NODES)})")
    table = node_table(read_records(path), node, code, path)
    third = 0.5 * (table[:, 2] + table[:, 3])
    try:
        return cubic_iip3(table[:, 0], table[:, 1], third, table[:, 4])
    except MeasureError as error:
        raise MeasureError(f"{path}: {node}, code {code}: {error}") from None


# -----------------------------------------------------------------------------
# Command
# -----------------------------------------------------------------------------

def twotone_figures(rundir, codes, powers):
    rows = twotone_rows(rundir, codes, powers)
    table = Path(rundir) / TABLE_NAME
    write_table(table, rows)

    # G and X may hold their products in the floor at every power; they print
    # when they can be fitted, and OUTP and RFOUT must be.
    figures = {}
    for code in codes:
        for node in NODES:
            try:
                iip3, points = node_iip3_dbm(table, node, code)
            except MeasureError:
                if node in REQUIRED_NODES:
                    raise
                continue
            figures[f"iip3_{code_name(code)}_{node}_dbm"] = iip3
            figures[f"iip3_{code_name(code)}_{node}_points"] = points
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.twotone",
                                     description="Two-tone amplitudes and IIP3 of the twotone bench.")
    parser.add_argument("rundir", type=Path)
    parser.add_argument("--codes", default="0,31",
                        help="gain codes, one twotone_cNN_mPP.dat each per power (default 0,31)")
    parser.add_argument("--powers", default="-50,-45,-40,-35,-30",
                        help="available dBm per tone (default -50,-45,-40,-35,-30)")
    arguments = parser.parse_args(argv)
    return run_cli("measure.twotone", lambda: twotone_figures(
        arguments.rundir, parse_codes(arguments.codes), parse_powers(arguments.powers)))


if __name__ == "__main__":
    sys.exit(main())
