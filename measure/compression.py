# =============================================================================
# measure/compression.py : single-tone gain against power, and P1dB
# =============================================================================
import argparse
import csv
import sys
from pathlib import Path

import numpy as np

from .common import MeasureError, code_name, db20, run_cli
from .tran import tail_samples, tone_amplitudes
from .twotone import parse_codes, parse_powers, power_tag, source_emf
from .wrdata import read_table

NODES = {
    "outp": "v(xdut.outp)",
    "rfout": "v(rfout)",
}
TABLE_NAME = "compression.csv"
TABLE_COLUMNS = ("code", "node", "pin_dbm", "tone_v", "gain_db")

TONE = 2.44e9
PERIODS = 10
POINTS_PER_PERIOD = 410
COMPRESSION_DB = 1.0


def record_name(code, power):
    return f"compression_{code_name(code)}_{power_tag(power)}.dat"


# -----------------------------------------------------------------------------
# One record
# -----------------------------------------------------------------------------

def record_amplitudes(path):
    """Tone amplitude at every node over the last whole periods of the record."""
    table = read_table(path, "time")
    amplitudes = {}
    for node, vector in NODES.items():
        samples = tail_samples(table.scale, table.vector(vector), TONE, PERIODS,
                               POINTS_PER_PERIOD)
        amplitudes[node] = tone_amplitudes(samples, PERIODS, (1,))[1]
        if amplitudes[node] == 0.0:
            raise MeasureError(f"{path}: no tone in {vector}")
    return amplitudes


# -----------------------------------------------------------------------------
# Gain curve and compression point
# -----------------------------------------------------------------------------

def compression_point(power, gain, compression=COMPRESSION_DB):
    """Input power where the gain has fallen by compression dB from its value
    at the lowest power, interpolated in dB between the powers that bracket it."""
    power, gain = np.asarray(power, dtype=float), np.asarray(gain, dtype=float)
    order = np.argsort(power)
    power, gain = power[order], gain[order]
    if power.size < 2:
        raise MeasureError("fewer than two powers")
    if np.any(np.diff(power) == 0):
        raise MeasureError("a power is repeated")
    if not np.all(np.isfinite(gain)):
        raise MeasureError("a gain is not finite")

    target = gain[0] - compression
    below = np.flatnonzero(gain <= target)
    if below.size == 0:
        raise MeasureError(
            f"the gain falls by {gain[0] - gain.min():.2f} dB at most up to "
            f"{power[-1]:g} dBm, less than {compression:g} dB")
    upper = below[0]
    lower = upper - 1
    fraction = (gain[lower] - target) / (gain[lower] - gain[upper])
    return float(power[lower] + fraction * (power[upper] - power[lower]))


def compression_rows(rundir, codes, powers):
    rows = []
    for code in codes:
        for power in powers:
            amplitudes = record_amplitudes(Path(rundir) / record_name(code, power))
            for node in NODES:
                gain = float(db20(amplitudes[node] / source_emf(power)))
                rows.append((code, node, power, amplitudes[node], gain))
    return rows


def write_table(path, rows):
    with open(path, "w", newline="", encoding="ascii") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(TABLE_COLUMNS)
        for code, node, power, tone, gain in rows:
            writer.writerow([str(code), node, f"{power:g}", f"{tone:.6e}", f"{gain:.4f}"])


def compression_figures(rundir, codes, powers):
    rows = compression_rows(rundir, codes, powers)
    write_table(Path(rundir) / TABLE_NAME, rows)

    figures = {}
    for code in codes:
        for node in NODES:
            curve = [(power, gain) for row_code, row_node, power, _, gain in rows
                     if row_code == code and row_node == node]
            power, gain = np.array(curve).T
            try:
                p1db = compression_point(power, gain)
            except MeasureError as error:
                raise MeasureError(f"{node}, code {code}: {error}") from None
            figures[f"p1db_{code_name(code)}_{node}_dbm"] = p1db
            figures[f"gain_{code_name(code)}_{node}_db"] = gain[0]
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.compression",
                                     description="P1dB of the compression bench.")
    parser.add_argument("rundir", type=Path)
    parser.add_argument("--codes", default="0,31",
                        help="gain codes, one compression_cNN_mPP.dat each per power (default 0,31)")
    parser.add_argument("--powers", required=True,
                        help="available dBm of the tone, the lowest taken as small-signal")
    arguments = parser.parse_args(argv)
    return run_cli("measure.compression", lambda: compression_figures(
        arguments.rundir, parse_codes(arguments.codes), parse_powers(arguments.powers)))


if __name__ == "__main__":
    sys.exit(main())
