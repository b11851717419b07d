# =============================================================================
# measure/dynamic.py : envelope settling and glitch of gain-code steps
# =============================================================================
import argparse
import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

from .common import MeasureError, db20, run_cli
from .wrdata import read_table

OUTPUT_VECTOR = "v(rfout)"
SUPPLY_LINE = "v(xdut.gm2)"
GATE_LINES = {bit: f"v(xdut.gb{bit})" for bit in (4, 3, 2, 1, 0)}

# Codes held in each window of benches/dynamic.sp, and the steps read from them
SCHEDULE = (0, 31, 0, 15, 16, 15, 7, 8, 7)
STEPS = ((0, 31), (31, 0), (15, 16), (16, 15), (7, 8), (8, 7))

POINTS_PER_PERIOD = 64
SETTLE_DB = 0.1
LEVEL_SPAN = 5e-9

# A unit carries about half its share against M2 with its gate 0.05 V (many
# units on) to 0.19 V (few units on) below VDD, so lines are timed there.
THRESHOLD_BELOW_VDD = 0.1


def step_name(step):
    return f"{step[0]:02d}_{step[1]:02d}"


# -----------------------------------------------------------------------------
# Envelope
# -----------------------------------------------------------------------------

def envelope(time, values, f0, points_per_period=POINTS_PER_PERIOD):
    """Tone amplitude in dB over each whole period of f0, with the period centres."""
    if f0 <= 0:
        raise MeasureError(f"f0 must be positive, not {f0}")
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)

    # Repeated time points (at breakpoints) are dropped, keeping the last value.
    keep = np.append(np.diff(time) > 0, True)
    time, values = time[keep], values[keep]
    period = 1.0 / f0
    periods = int(np.floor((time[-1] - time[0]) * f0 + 1e-9))
    if periods < 1:
        raise MeasureError("record is shorter than one period of the tone")
    if np.max(np.diff(time)) > period / 8:
        raise MeasureError(
            f"time step of {np.max(np.diff(time)) * 1e12:.0f} ps is too coarse for the tone"
        )

    spline = CubicSpline(time, values)
    grid = time[0] + np.arange(periods * points_per_period) * (period / points_per_period)
    samples = spline(grid).reshape(periods, points_per_period)
    phasor = np.exp(-2j * np.pi * np.arange(points_per_period) / points_per_period)
    amplitude = 2.0 * np.abs(samples @ phasor) / points_per_period
    if np.any(amplitude == 0.0):
        raise MeasureError(f"no {f0 / 1e9:.4f} GHz tone in part of the record")
    centres = time[0] + (np.arange(periods) + 0.5) * period
    return centres, db20(amplitude)


def whole_periods(centres, start, end):
    """Periods of the envelope that lie wholly between start and end."""
    half = 0.5 * (centres[1] - centres[0]) if centres.size > 1 else 0.0
    return (centres - half >= start - 1e-15) & (centres + half <= end + 1e-15)


def settled_level(centres, level_db, end, span=LEVEL_SPAN):
    inside = whole_periods(centres, end - span, end)
    if not np.any(inside):
        raise MeasureError(f"no whole period of the tone in the {span * 1e9:.0f} ns before "
                           f"{end * 1e9:.1f} ns")
    return float(np.mean(level_db[inside]))


def step_response(centres, level_db, start, end, before_db, name,
                  tolerance=SETTLE_DB, span=LEVEL_SPAN):
    """Settling time and excursion of one step, from its start to the end of its window."""
    final_db = settled_level(centres, level_db, end, span)
    inside = whole_periods(centres, start, end)
    times, levels = centres[inside], level_db[inside]

    outside = np.flatnonzero(np.abs(levels - final_db) > tolerance)
    settle = 0.0
    if outside.size:
        last = outside[-1]
        settle = (times[last + 1] if last + 1 < times.size else end) - start
    # The envelope must hold the band for one level span before the span that sets it.
    if settle > (end - start) - 2 * span:
        raise MeasureError(
            f"step {name} does not settle within {tolerance} dB in its "
            f"{(end - start) * 1e9:.0f} ns window"
        )

    upper, lower = max(before_db, final_db), min(before_db, final_db)
    excursion = max(0.0, float(np.max(levels - upper)), float(np.max(lower - levels)))
    return settle, excursion


# -----------------------------------------------------------------------------
# Gate lines
# -----------------------------------------------------------------------------

def crossing_time(time, line, threshold, start, end, rising):
    inside = (time >= start) & (time <= end)
    times, values = time[inside], line[inside]
    beyond = values >= threshold if rising else values <= threshold
    hits = np.flatnonzero(beyond)
    if hits.size == 0:
        return None
    index = hits[0]
    if index == 0:
        return float(times[0])
    t0, t1 = times[index - 1], times[index]
    v0, v1 = values[index - 1], values[index]
    return float(t0 + (threshold - v0) * (t1 - t0) / (v1 - v0))


def line_skew(table, step, start, end, threshold):
    """Spread of the threshold crossings of the lines that switch in one step."""
    old, new = step
    crossings = []
    for bit, name in GATE_LINES.items():
        was, becomes = (old >> bit) & 1, (new >> bit) & 1
        if was == becomes:
            continue
        moment = crossing_time(table.scale, table.vector(name), threshold, start, end,
                               rising=bool(becomes))
        if moment is None:
            raise MeasureError(
                f"gate line GB{bit} never crosses {threshold:.3f} V in step {step_name(step)}"
            )
        crossings.append(moment)
    return max(crossings) - min(crossings) if crossings else 0.0


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def dynamic_figures(rundir, f0, start, window):
    if start <= LEVEL_SPAN:
        raise MeasureError(f"--start must leave {LEVEL_SPAN * 1e9:.0f} ns of settled tone")
    if window <= 2 * LEVEL_SPAN:
        raise MeasureError(f"--window must be longer than {2 * LEVEL_SPAN * 1e9:.0f} ns")
    table = read_table(Path(rundir) / "dynamic.dat", "time")
    output = table.vector(OUTPUT_VECTOR)
    for name in GATE_LINES.values():
        table.vector(name)

    first, last = table.scale[0], table.scale[-1]
    stop = start + (len(SCHEDULE) - 1) * window
    if first > start - LEVEL_SPAN or last < stop - 1e-12:
        raise MeasureError(
            f"record from {first * 1e9:.1f} to {last * 1e9:.1f} ns is too short for the "
            f"windows from {(start - LEVEL_SPAN) * 1e9:.1f} to {stop * 1e9:.1f} ns"
        )

    vdd = float(np.median(table.vector(SUPPLY_LINE)))
    if not 1.0 < vdd < 2.5:
        raise MeasureError(f"{SUPPLY_LINE} sits at {vdd:.3f} V, not at a supply")
    threshold = vdd - THRESHOLD_BELOW_VDD

    centres, level_db = envelope(table.scale, output, f0)

    figures, settles, excursions, skews = {}, [], [], []
    for index in range(len(SCHEDULE) - 1):
        step = (SCHEDULE[index], SCHEDULE[index + 1])
        if step not in STEPS:
            continue
        name = step_name(step)
        begin = start + index * window
        end = begin + window
        before_db = settled_level(centres, level_db, begin)
        settle, excursion = step_response(centres, level_db, begin, end, before_db, name)
        skew = line_skew(table, step, begin, end, threshold)
        figures[f"settle_{name}_ns"] = settle * 1e9
        figures[f"excursion_{name}_db"] = excursion
        figures[f"skew_{name}_ns"] = skew * 1e9
        settles.append(settle)
        excursions.append(excursion)
        skews.append(skew)

    figures["settling_ns"] = max(settles) * 1e9
    figures["excursion_db"] = max(excursions)
    figures["skew_ns"] = max(skews) * 1e9
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.dynamic",
                                     description="Envelope of the dynamic bench's code steps.")
    parser.add_argument("rundir", type=Path)
    parser.add_argument("--f0", type=float, default=2.44e9, help="tone, Hz (default 2.44e9)")
    parser.add_argument("--start", type=float, default=20e-9,
                        help="time of the first code step, s (default 20e-9)")
    parser.add_argument("--window", type=float, default=150e-9,
                        help="time between code steps, s (default 150e-9)")
    arguments = parser.parse_args(argv)
    return run_cli("measure.dynamic", lambda: dynamic_figures(
        arguments.rundir, arguments.f0, arguments.start, arguments.window))


if __name__ == "__main__":
    sys.exit(main())
