# =============================================================================
# measure/tran.py : tone gain and distortion from the tran bench
# =============================================================================
import argparse
import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

from .common import MeasureError, run_cli
from .wrdata import read_table

OUTPUT_VECTOR = "v(rfout)"
POINTS_PER_PERIOD = 128
HARMONICS = (2, 3)


def tail_samples(time, values, f0, periods, points_per_period=POINTS_PER_PERIOD):
    """The last whole periods of f0 on a uniform grid, end point excluded."""
    if f0 <= 0:
        raise MeasureError(f"f0 must be positive, not {f0}")
    if periods < 1:
        raise MeasureError(f"periods must be at least 1, not {periods}")
    if points_per_period < 64:
        raise MeasureError("at least 64 points a period are needed")
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)

    span = periods / f0
    end = time[-1]
    start = end - span
    if start < time[0] - 1e-6 / f0:
        raise MeasureError(
            f"record of {(end - time[0]) * f0:.2f} periods is shorter than the {periods} asked"
        )

    # Repeated time points (at breakpoints) are dropped, keeping the last value.
    keep = np.append(np.diff(time) > 0, True)
    time, values = time[keep], values[keep]
    first = max(int(np.searchsorted(time, start)) - 4, 0)
    if time.size - first < 4:
        raise MeasureError("too few time points in the analysed tail")
    spline = CubicSpline(time[first:], values[first:])

    count = periods * points_per_period
    grid = start + np.arange(count) * (span / count)
    return spline(np.clip(grid, time[first], end))


def tone_amplitudes(samples, periods, harmonics=(1,) + HARMONICS):
    """Peak amplitude of each harmonic of f0 by a single-bin DFT."""
    samples = np.asarray(samples, dtype=float)
    count = samples.size
    index = np.arange(count)
    amplitudes = {}
    for harmonic in harmonics:
        bin_number = harmonic * periods
        if bin_number >= count / 2:
            raise MeasureError(f"harmonic {harmonic} is above the grid's Nyquist frequency")
        phasor = np.exp(-2j * np.pi * bin_number * index / count)
        amplitudes[harmonic] = float(2.0 * np.abs(np.dot(samples, phasor)) / count)
    return amplitudes


def tran_figures(rundir, vs_peak, f0, periods):
    if vs_peak <= 0:
        raise MeasureError(f"--vs-peak must be positive, not {vs_peak}")
    table = read_table(Path(rundir) / "tran.dat", "time")
    output = table.vector(OUTPUT_VECTOR)
    samples = tail_samples(table.scale, output, f0, periods)
    amplitudes = tone_amplitudes(samples, periods)

    fundamental = amplitudes[1]
    if fundamental == 0.0:
        raise MeasureError(f"no {f0 / 1e9:.4f} GHz tone in {OUTPUT_VECTOR}")
    harmonic_power = sum(amplitudes[harmonic] ** 2 for harmonic in HARMONICS)
    # Floor at -300 dBc so that an ideal tone still gives a finite figure.
    harmonic_power = max(harmonic_power, (1e-15 * fundamental) ** 2)

    return {
        "gain_db": 20.0 * np.log10(2.0 * fundamental / vs_peak),
        "thd_db":  10.0 * np.log10(harmonic_power / fundamental ** 2),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.tran",
                                     description="Tone gain of the tran bench.")
    parser.add_argument("rundir", type=Path)
    parser.add_argument("--vs-peak", type=float, default=2e-3,
                        help="open-circuit peak of the 50 ohm source, V (default 2e-3)")
    parser.add_argument("--f0", type=float, default=2.44e9, help="tone, Hz (default 2.44e9)")
    parser.add_argument("--periods", type=int, default=40,
                        help="whole periods at the end of the record to analyse (default 40)")
    arguments = parser.parse_args(argv)
    return run_cli("measure.tran", lambda: tran_figures(
        arguments.rundir, arguments.vs_peak, arguments.f0, arguments.periods))


if __name__ == "__main__":
    sys.exit(main())
