# =============================================================================
# measure/dynamic.py : envelope, phase and headroom through gain-code steps
# =============================================================================
import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

from .common import LAST_CODE, MeasureError, db20, run_cli
from .wrdata import read_table

OUTPUT_VECTOR = "v(rfout)"
X_VECTOR = "v(xdut.xcore.x)"
SOURCE_VECTOR = "v(xdut.s)"
VOV_VECTOR = "m1_vov"
RECORDS = {"ci": "dynamic.dat", "up": "dynamic_up.dat", "down": "dynamic_down.dat"}

POINTS_PER_PERIOD = 64
SETTLE_DB = 0.1
LEVEL_SPAN = 5e-9


# -----------------------------------------------------------------------------
# Schedules
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Window:
    code: int
    name: str = ""
    short: bool = False


def step_name(old, new):
    return f"{old:02d}_{new:02d}"


def one_code_windows(first, last):
    direction = 1 if last > first else -1
    return tuple(Window(code, step_name(code - direction, code))
                 for code in range(first + direction, last + direction, direction))


# Each window holds one code from its step to the next; a window without a
# name only sets up the next step and is checked for settling alone, and a
# short one lasts --short-window. The benches hold the same schedules
# (benches/dynamic.sp, benches/dynamic_steps.sp).
SCHEDULES = {
    "ci": (0, (
        Window(31, "00_31"),
        Window(0, "31_00"),
        Window(8, short=True),
        Window(24, "08_24"),
        Window(8, "24_08"),
        Window(15, short=True),
        Window(16, "15_16"),
        Window(15, "16_15"),
        Window(16, "15_16_b4late"),
        Window(15),
        Window(16, "15_16_b4early"),
    )),
    "up": (0, one_code_windows(0, LAST_CODE)),
    "down": (LAST_CODE, one_code_windows(LAST_CODE, 0)),
}


def record_schedule(rundir, schedule):
    """The schedule and record of a run; "steps" takes the one-code record that exists."""
    if schedule != "steps":
        if schedule not in SCHEDULES:
            raise MeasureError(f"no schedule {schedule!r} (has {', '.join(SCHEDULES)}, steps)")
        return schedule, Path(rundir) / RECORDS[schedule]
    found = [name for name in ("up", "down") if (Path(rundir) / RECORDS[name]).is_file()]
    if len(found) != 1:
        raise MeasureError(f"{rundir}: needs exactly one of {RECORDS['up']} and "
                           f"{RECORDS['down']}, has {len(found)}")
    return found[0], Path(rundir) / RECORDS[found[0]]


def window_times(schedule, start, window, short_window):
    """Start and end of every window of a schedule."""
    _, windows = SCHEDULES[schedule]
    begin, times = start, []
    for entry in windows:
        end = begin + (short_window if entry.short else window)
        times.append((begin, end))
        begin = end
    return times


# -----------------------------------------------------------------------------
# Envelope and phase
# -----------------------------------------------------------------------------

def phasors(time, values, f0, points_per_period=POINTS_PER_PERIOD):
    """Complex peak amplitude of f0 over each whole period, with the period centres.

    Periods are counted from the first time point, so the phase of every
    period refers to the same instant of the tone.
    """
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
    kernel = np.exp(-2j * np.pi * np.arange(points_per_period) / points_per_period)
    phasor = 2.0 * (samples @ kernel) / points_per_period
    if np.any(phasor == 0.0):
        raise MeasureError(f"no {f0 / 1e9:.4f} GHz tone in part of the record")
    centres = time[0] + (np.arange(periods) + 0.5) * period
    return centres, phasor


def envelope(time, values, f0, points_per_period=POINTS_PER_PERIOD):
    """Tone amplitude in dB over each whole period of f0, with the period centres."""
    centres, phasor = phasors(time, values, f0, points_per_period)
    return centres, db20(phasor)


def whole_periods(centres, start, end):
    """Periods of the envelope that lie wholly between start and end."""
    half = 0.5 * (centres[1] - centres[0]) if centres.size > 1 else 0.0
    return (centres - half >= start - 1e-15) & (centres + half <= end + 1e-15)


def tail_periods(centres, end, span=LEVEL_SPAN):
    inside = whole_periods(centres, end - span, end)
    if not np.any(inside):
        raise MeasureError(f"no whole period of the tone in the {span * 1e9:.0f} ns before "
                           f"{end * 1e9:.1f} ns")
    return inside


def settled_level(centres, level_db, end, span=LEVEL_SPAN):
    return float(np.mean(level_db[tail_periods(centres, end, span)]))


def settled_phase(centres, phasor, end, span=LEVEL_SPAN):
    """Mean phase over the span before end, radians."""
    unit = phasor[tail_periods(centres, end, span)]
    return float(np.angle(np.sum(unit / np.abs(unit))))


def beyond(values, first, second):
    """How far values go past the interval between two levels, never negative."""
    upper, lower = max(first, second), min(first, second)
    return max(0.0, float(np.max(values - upper)), float(np.max(lower - values)))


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
    return settle, beyond(levels, before_db, final_db)


def phase_excursion(centres, phasor, start, end, before, span=LEVEL_SPAN):
    """Phase of the tone beyond both codes' settled phases during one step, degrees."""
    final = settled_phase(centres, phasor, end, span)
    inside = whole_periods(centres, start, end)
    # Phases are taken against the new code's, so no step wraps.
    relative = np.degrees(np.angle(phasor[inside] * np.exp(-1j * final)))
    before_relative = np.degrees(np.angle(np.exp(1j * (before - final))))
    return beyond(relative, before_relative, 0.0)


# -----------------------------------------------------------------------------
# X and M1's headroom
# -----------------------------------------------------------------------------

def lowest(time, values, start, end):
    # Raw samples, tone included; at -50 dBm it moves X by a few mV.
    inside = (time >= start) & (time <= end)
    if not np.any(inside):
        raise MeasureError(f"no time point between {start * 1e9:.1f} and {end * 1e9:.1f} ns")
    return float(np.min(values[inside]))


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def dynamic_figures(rundir, f0, start, window, short_window, schedule="ci"):
    if start <= LEVEL_SPAN:
        raise MeasureError(f"--start must leave {LEVEL_SPAN * 1e9:.0f} ns of settled tone")
    if min(window, short_window) <= 2 * LEVEL_SPAN:
        raise MeasureError(f"windows must be longer than {2 * LEVEL_SPAN * 1e9:.0f} ns")

    schedule, record = record_schedule(rundir, schedule)
    table = read_table(record, "time")
    output = table.vector(OUTPUT_VECTOR)
    x = table.vector(X_VECTOR)
    source = table.vector(SOURCE_VECTOR)
    # The deck writes M1's saturation voltage as 2 I/gm of the bias mirror.
    vov = float(np.median(table.vector(VOV_VECTOR)))
    if not 0.0 < vov < 1.0:
        raise MeasureError(f"{VOV_VECTOR} of {vov:.3f} V is no saturation voltage")
    margin = x - source - vov

    first_code, windows = SCHEDULES[schedule]
    times = window_times(schedule, start, window, short_window)
    first, last = table.scale[0], table.scale[-1]
    stop = times[-1][1]
    if first > start - LEVEL_SPAN or last < stop - 1e-12:
        raise MeasureError(
            f"record from {first * 1e9:.1f} to {last * 1e9:.1f} ns is too short for the "
            f"windows from {(start - LEVEL_SPAN) * 1e9:.1f} to {stop * 1e9:.1f} ns"
        )

    centres, phasor = phasors(table.scale, output, f0)
    level_db = db20(phasor)

    figures, worst = {}, {}
    old = first_code
    for entry, (begin, end) in zip(windows, times):
        name = entry.name or f"{step_name(old, entry.code)} (setup)"
        before_db = settled_level(centres, level_db, begin)
        settle, excursion = step_response(centres, level_db, begin, end, before_db, name)
        old = entry.code
        if not entry.name:
            continue

        before_phase = settled_phase(centres, phasor, begin)
        step = {
            "settle": settle * 1e9,
            "excursion": excursion,
            "phase_excursion": phase_excursion(centres, phasor, begin, end, before_phase),
            "x_min": lowest(table.scale, x, begin, end),
            "m1_margin": lowest(table.scale, margin, begin, end),
        }
        figures[f"settle_{entry.name}_ns"] = step["settle"]
        figures[f"excursion_{entry.name}_db"] = step["excursion"]
        figures[f"phase_excursion_{entry.name}_deg"] = step["phase_excursion"]
        figures[f"x_min_{entry.name}_v"] = step["x_min"]
        figures[f"m1_margin_{entry.name}_v"] = step["m1_margin"]
        worst[entry.name] = step

    def largest(key):
        return max(step[key] for step in worst.values())

    def smallest(key):
        return min(step[key] for step in worst.values())

    figures["settling_ns"] = largest("settle")
    figures["excursion_db"] = largest("excursion")
    figures["phase_excursion_deg"] = largest("phase_excursion")
    figures["x_min_v"] = smallest("x_min")
    figures["m1_margin_min_v"] = smallest("m1_margin")
    figures["m1_vov_est_v"] = vov

    # The one-code schedules also name their worst step by its two codes.
    if schedule != "ci":
        name = max(worst, key=lambda step: worst[step]["excursion"])
        figures["excursion_worst_from_code"] = int(name[:2])
        figures["excursion_worst_to_code"] = int(name[3:5])
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="measure.dynamic",
        description="Envelope, phase and M1's headroom through the dynamic bench's code steps.")
    parser.add_argument("rundir", type=Path)
    parser.add_argument("--f0", type=float, default=2.44e9, help="tone, Hz (default 2.44e9)")
    parser.add_argument("--start", type=float, default=20e-9,
                        help="time of the first code step, s (default 20e-9)")
    parser.add_argument("--window", type=float, default=100e-9,
                        help="length of a measured step's window, s (default 100e-9)")
    parser.add_argument("--short-window", type=float, default=60e-9,
                        help="length of a short set-up window, s (default 60e-9)")
    parser.add_argument("--schedule", default="ci", choices=sorted(SCHEDULES) + ["steps"],
                        help="code schedule of the bench; steps reads whichever one-code "
                             "record the run wrote (default ci)")
    arguments = parser.parse_args(argv)
    return run_cli("measure.dynamic", lambda: dynamic_figures(
        arguments.rundir, arguments.f0, arguments.start, arguments.window,
        arguments.short_window, arguments.schedule))


if __name__ == "__main__":
    sys.exit(main())
