# =============================================================================
# tests/test_dynamic.py : checks of the code-step envelope measurement
# =============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]

# Run from any folder, the package is not installed.
sys.path.insert(0, str(ROOT))

from measure import MeasureError
from measure import dynamic
from test_measure import assert_failed_cleanly, figures_of, run_module, write_wrdata

F0 = 2.44e9
START = 10e-9
WINDOW = 40e-9
SHORT = 25e-9
EDGE = 1e-9
FLAT = 4e-9
BUMP_AT = 12e-9

# Settled tone level (dB of the peak amplitude in volts), phase (degrees) and
# X (volts) of each code of the CI schedule
LEVELS = {0: -35.0, 31: -45.0, 8: -41.0, 24: -44.0, 15: -42.0, 16: -42.6}
PHASES = {0: 20.0, 31: 28.0, 8: 24.0, 24: 27.0, 15: 25.0, 16: 25.4}
X_LEVELS = {0: 0.80, 31: 1.06, 8: 0.98, 24: 1.04, 15: 1.01, 16: 1.015}
SOURCE = 0.0008
VOV = 0.285

# Each step settles with its own time constant, so a swapped name shows
CLEAN_TAUS = {"00_31": 3e-9, "31_00": 1.5e-9, "08_24": 4e-9, "24_08": 2e-9,
              "15_16": 2.5e-9, "16_15": 1.2e-9, "15_16_b4early": 3.5e-9,
              "15_16_b4late": 0.8e-9}
SETUP_TAU = 1e-9
BUMP_TAU = 0.5e-9

ARGUMENTS = ("--f0", F0, "--start", START, "--window", WINDOW, "--short-window", SHORT)


# -----------------------------------------------------------------------------
# Synthetic record
# -----------------------------------------------------------------------------

def law(code):
    """Level, phase and X of any code for the one-code schedules."""
    return -35.0 - 0.33 * code, 20.0 + 0.25 * code, 0.80 + 0.008 * code


def code_values(schedule, which):
    if schedule == "ci":
        return {"level": LEVELS, "phase": PHASES, "x": X_LEVELS}[which]
    index = ("level", "phase", "x").index(which)
    return {code: law(code)[index] for code in range(32)}


def bump_shape(elapsed):
    """Raised-cosine edges of EDGE around a flat top of FLAT, from 0 to 1."""
    shape = np.zeros_like(elapsed)
    rising = (elapsed >= 0) & (elapsed < EDGE)
    shape[rising] = 0.5 * (1 - np.cos(np.pi * elapsed[rising] / EDGE))
    shape[(elapsed >= EDGE) & (elapsed < EDGE + FLAT)] = 1.0
    falling = (elapsed >= EDGE + FLAT) & (elapsed < 2 * EDGE + FLAT)
    shape[falling] = 0.5 * (1 + np.cos(np.pi * (elapsed[falling] - EDGE - FLAT) / EDGE))
    return shape


def codes_of(schedule, name):
    first, windows = dynamic.SCHEDULES[schedule]
    old = first
    for entry in windows:
        if entry.name == name:
            return old, entry.code
        old = entry.code
    raise KeyError(name)


def bump_height(name, beyond, which="level", schedule="ci"):
    """Height over the final value that takes the bump beyond the two codes' values."""
    old, new = codes_of(schedule, name)
    values = code_values(schedule, which)
    bound = max(values[old], values[new]) if beyond > 0 else min(values[old], values[new])
    return bound - values[new] + beyond


def trace(time, schedule, which, taus, bumps, setup_tau=SETUP_TAU):
    """One quantity through the schedule: exponential steps plus bumps at BUMP_AT."""
    first, windows = dynamic.SCHEDULES[schedule]
    values = code_values(schedule, which)
    times = dynamic.window_times(schedule, START, WINDOW, SHORT)
    result = np.full(time.shape, values[first])
    old = first
    for entry, (begin, _) in zip(windows, times):
        inside = time >= begin
        elapsed = time[inside] - begin
        tau = taus.get(entry.name, setup_tau) if entry.name else setup_tau
        result[inside] = values[entry.code] + (values[old] - values[entry.code]) * np.exp(
            -elapsed / tau)
        if entry.name in bumps:
            result[inside] += bumps[entry.name] * bump_shape(elapsed - BUMP_AT)
        old = entry.code
    return result


def write_run(folder, schedule="ci", taus=None, bumps=None, phase_bumps=None, x_dips=None,
              phase_offset=0.0, setup_tau=SETUP_TAU, stop=None, drop=None, vov=VOV):
    period = 1 / F0
    stop = stop if stop is not None else dynamic.window_times(schedule, START, WINDOW,
                                                              SHORT)[-1][1]
    rng = np.random.default_rng(23)
    steps = period * rng.uniform(1 / 30, 1 / 14, size=int(stop / period * 30) + 10)
    time = np.r_[0.0, np.cumsum(steps)]
    time = np.r_[time[time < stop], stop]

    taus = CLEAN_TAUS if taus is None else taus
    amplitude = 10 ** (trace(time, schedule, "level", taus, bumps or {}, setup_tau) / 20)
    phase = np.radians(trace(time, schedule, "phase", taus, phase_bumps or {}) + phase_offset)
    x = trace(time, schedule, "x", taus, {name: -depth for name, depth in (x_dips or {}).items()})
    vectors = [
        ("v(rfout)", 0.01 + amplitude * np.sin(2 * np.pi * F0 * time + phase)),
        ("v(xdut.xcore.x)", x),
        ("v(xdut.s)", np.full(time.shape, SOURCE)),
        ("m1_vov", np.full(time.shape, vov)),
        ("v(xdut.gu15)", np.zeros_like(time)),
    ]
    vectors = [vector for vector in vectors if vector[0] != drop]
    write_wrdata(folder / dynamic.RECORDS[schedule], "time", time, vectors)
    return folder


def figures(folder, schedule="ci"):
    return dynamic.dynamic_figures(folder, F0, START, WINDOW, SHORT, schedule)


def bump_settle(name, beyond_db, schedule="ci"):
    """Time after the step at which the bump's falling edge enters the 0.1 dB band."""
    height = abs(bump_height(name, beyond_db, schedule=schedule))
    return BUMP_AT + EDGE + FLAT + EDGE * np.arccos(2 * dynamic.SETTLE_DB / height - 1) / np.pi


def named_steps(schedule="ci"):
    return [entry.name for entry in dynamic.SCHEDULES[schedule][1] if entry.name]


# -----------------------------------------------------------------------------
# Settling and excursion of the envelope
# -----------------------------------------------------------------------------

def test_schedule_windows_follow_the_bench():
    first, windows = dynamic.SCHEDULES["ci"]
    assert [first] + [entry.code for entry in windows] == [0, 31, 0, 8, 24, 8, 15, 16, 15, 16,
                                                           15, 16]
    assert [index for index, entry in enumerate(windows, 1) if entry.short] == [3, 6]
    assert [index for index, entry in enumerate(windows, 1) if not entry.name] == [3, 6, 10]
    times = dynamic.window_times("ci", START, WINDOW, SHORT)
    assert times[-1][1] == pytest.approx(START + 9 * WINDOW + 2 * SHORT)


def test_clean_steps_settle_on_their_own_time_constants(tmp_path):
    result = figures(write_run(tmp_path))
    for name, tau in CLEAN_TAUS.items():
        old, new = codes_of("ci", name)
        size = abs(LEVELS[old] - LEVELS[new])
        expected = tau * np.log(size / dynamic.SETTLE_DB) * 1e9
        assert result[f"settle_{name}_ns"] == pytest.approx(expected, abs=0.6), name
        assert result[f"excursion_{name}_db"] < 0.02, name
        assert result[f"phase_excursion_{name}_deg"] < 0.05, name
    assert result["settling_ns"] == pytest.approx(4e-9 * np.log(30) * 1e9, abs=0.6)
    assert result["excursion_db"] < 0.02


def test_excursion_inside_the_two_levels_counts_zero(tmp_path):
    # 31 to 0 rises by 10 dB; a 4 dB dip after it stays above code 31's level.
    taus = dict(CLEAN_TAUS, **{"31_00": BUMP_TAU})
    result = figures(write_run(tmp_path, taus=taus, bumps={"31_00": -4.0}))
    assert result["excursion_31_00_db"] < 0.02


@pytest.mark.parametrize("name, beyond_db", [("00_31", -0.6), ("31_00", 0.9)])
def test_overshoot_of_known_size_in_each_direction(tmp_path, name, beyond_db):
    taus = dict(CLEAN_TAUS, **{name: BUMP_TAU})
    bumps = {name: bump_height(name, beyond_db)}
    result = figures(write_run(tmp_path, taus=taus, bumps=bumps))
    assert result[f"excursion_{name}_db"] == pytest.approx(abs(beyond_db), abs=0.02)
    assert result["excursion_db"] == pytest.approx(abs(beyond_db), abs=0.02)
    assert result[f"settle_{name}_ns"] == pytest.approx(bump_settle(name, beyond_db) * 1e9,
                                                        abs=0.6)


def test_skewed_pins_toward_higher_and_lower_gain(tmp_path):
    taus = dict(CLEAN_TAUS, **{"15_16_b4early": BUMP_TAU, "15_16_b4late": BUMP_TAU})
    bumps = {"15_16_b4early": bump_height("15_16_b4early", -0.7),
             "15_16_b4late": bump_height("15_16_b4late", 0.4)}
    result = figures(write_run(tmp_path, taus=taus, bumps=bumps))
    assert result["excursion_15_16_b4early_db"] == pytest.approx(0.7, abs=0.02)
    assert result["excursion_15_16_b4late_db"] == pytest.approx(0.4, abs=0.02)
    assert result["excursion_15_16_db"] < 0.02
    assert result["excursion_db"] == pytest.approx(0.7, abs=0.02)
    assert result["settle_15_16_b4early_ns"] == pytest.approx(
        bump_settle("15_16_b4early", -0.7) * 1e9, abs=0.6)
    assert result["settle_15_16_b4late_ns"] == pytest.approx(
        bump_settle("15_16_b4late", 0.4) * 1e9, abs=0.6)
    settles = [result[f"settle_{name}_ns"] for name in named_steps()]
    assert result["settling_ns"] == pytest.approx(max(settles))


@pytest.mark.parametrize("up, down", [(0.8, 0.3), (0.3, 0.8)])
def test_worst_excursion_in_either_order(tmp_path, up, down):
    taus = dict(CLEAN_TAUS, **{"08_24": BUMP_TAU, "24_08": BUMP_TAU})
    bumps = {"08_24": bump_height("08_24", up), "24_08": bump_height("24_08", -down)}
    result = figures(write_run(tmp_path, taus=taus, bumps=bumps))
    assert result["excursion_08_24_db"] == pytest.approx(up, abs=0.02)
    assert result["excursion_24_08_db"] == pytest.approx(down, abs=0.02)
    assert result["excursion_db"] == pytest.approx(max(up, down), abs=0.02)


# -----------------------------------------------------------------------------
# Phase, X and M1's headroom
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("offset", [0.0, 157.0])
def test_phase_excursion_of_known_size(tmp_path, offset):
    # With the offset the phases lie near 180 degrees and the bump crosses it.
    taus = dict(CLEAN_TAUS, **{"15_16": BUMP_TAU, "24_08": BUMP_TAU, "00_31": BUMP_TAU})
    phase_bumps = {"15_16": bump_height("15_16", 3.0, "phase"),
                   "24_08": bump_height("24_08", -2.0, "phase"),
                   "00_31": -5.0}
    result = figures(write_run(tmp_path, taus=taus, phase_bumps=phase_bumps,
                               phase_offset=offset))
    assert result["phase_excursion_15_16_deg"] == pytest.approx(3.0, abs=0.05)
    assert result["phase_excursion_24_08_deg"] == pytest.approx(2.0, abs=0.05)
    # 0 to 31 turns by 8 degrees, and a 5 degree dip back stays inside.
    assert result["phase_excursion_00_31_deg"] < 0.05
    assert result["phase_excursion_deg"] == pytest.approx(3.0, abs=0.05)
    assert result["excursion_db"] < 0.05


def test_lowest_x_and_m1_margin(tmp_path):
    # Without a dip the lowest X is the lower code's, less the first record
    # step's move, hence the looser tolerance there.
    result = figures(write_run(tmp_path, x_dips={"31_00": 0.07}))
    assert result["x_min_31_00_v"] == pytest.approx(X_LEVELS[0] - 0.07, abs=1e-4)
    assert result["x_min_00_31_v"] == pytest.approx(X_LEVELS[0], abs=1e-3)
    assert result["x_min_08_24_v"] == pytest.approx(X_LEVELS[8], abs=1e-3)
    assert result["x_min_15_16_v"] == pytest.approx(X_LEVELS[15], abs=1e-3)
    assert result["m1_margin_31_00_v"] == pytest.approx(X_LEVELS[0] - 0.07 - SOURCE - VOV,
                                                        abs=1e-4)
    assert result["m1_margin_24_08_v"] == pytest.approx(X_LEVELS[8] - SOURCE - VOV, abs=1e-3)
    assert result["x_min_v"] == pytest.approx(X_LEVELS[0] - 0.07, abs=1e-4)
    assert result["m1_margin_min_v"] == pytest.approx(X_LEVELS[0] - 0.07 - SOURCE - VOV,
                                                      abs=1e-4)
    assert result["m1_vov_est_v"] == pytest.approx(VOV)


def test_figures_through_the_command_line(tmp_path):
    result = run_module("measure.dynamic", write_run(tmp_path), *ARGUMENTS)
    assert result.returncode == 0, result.stderr
    printed = figures_of(result.stdout)
    names = []
    for name in named_steps():
        names += [f"settle_{name}_ns", f"excursion_{name}_db", f"phase_excursion_{name}_deg",
                  f"x_min_{name}_v", f"m1_margin_{name}_v"]
    assert list(printed) == names + ["settling_ns", "excursion_db", "phase_excursion_deg",
                                     "x_min_v", "m1_margin_min_v", "m1_vov_est_v"]


# -----------------------------------------------------------------------------
# Every one-code step
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("schedule, name, beyond_db", [("up", "20_21", -0.5),
                                                       ("down", "07_06", 0.35)])
def test_one_code_schedule_names_its_worst_step(tmp_path, schedule, name, beyond_db):
    taus = {step: 1.0e-9 + 0.05e-9 * index
            for index, step in enumerate(named_steps(schedule))}
    taus[name] = BUMP_TAU
    bumps = {name: bump_height(name, beyond_db, schedule=schedule)}
    result = figures(write_run(tmp_path, schedule=schedule, taus=taus, bumps=bumps), schedule)
    assert len(named_steps(schedule)) == 31
    assert result[f"excursion_{name}_db"] == pytest.approx(abs(beyond_db), abs=0.02)
    assert result["excursion_db"] == pytest.approx(abs(beyond_db), abs=0.02)
    old, new = codes_of(schedule, name)
    assert result["excursion_worst_from_code"] == old
    assert result["excursion_worst_to_code"] == new
    assert result[f"x_min_{name}_v"] == pytest.approx(min(law(old)[2], law(new)[2]), abs=1e-3)


def test_one_code_record_found_through_the_command_line(tmp_path):
    write_run(tmp_path, schedule="down", taus={})
    result = run_module("measure.dynamic", tmp_path, *ARGUMENTS, "--schedule", "steps")
    assert result.returncode == 0, result.stderr
    printed = figures_of(result.stdout)
    assert "excursion_31_30_db" in printed and "excursion_01_00_db" in printed
    assert printed["excursion_worst_to_code"] == printed["excursion_worst_from_code"] - 1


def test_both_one_code_records_refused(tmp_path):
    write_run(tmp_path, schedule="up", taus={})
    write_run(tmp_path, schedule="down", taus={})
    assert_failed_cleanly(run_module("measure.dynamic", tmp_path, *ARGUMENTS, "--schedule",
                                     "steps"), "exactly one")


# -----------------------------------------------------------------------------
# Missing and garbled input
# -----------------------------------------------------------------------------

def test_missing_record(tmp_path):
    assert_failed_cleanly(run_module("measure.dynamic", tmp_path, *ARGUMENTS), "missing")


def test_garbled_record(tmp_path):
    path = write_run(tmp_path) / "dynamic.dat"
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    assert_failed_cleanly(run_module("measure.dynamic", tmp_path, *ARGUMENTS), "not a number")


def test_record_too_short_for_the_last_window(tmp_path):
    write_run(tmp_path, stop=START + 8 * WINDOW + 2 * SHORT + 0.5 * WINDOW)
    assert_failed_cleanly(run_module("measure.dynamic", tmp_path, *ARGUMENTS), "too short")


def test_step_that_never_settles(tmp_path):
    write_run(tmp_path, taus=dict(CLEAN_TAUS, **{"31_00": 30e-9}))
    assert_failed_cleanly(run_module("measure.dynamic", tmp_path, *ARGUMENTS),
                          "31_00", "does not settle")


def test_setup_window_that_never_settles(tmp_path):
    write_run(tmp_path, setup_tau=12e-9)
    assert_failed_cleanly(run_module("measure.dynamic", tmp_path, *ARGUMENTS),
                          "00_08 (setup)", "does not settle")


@pytest.mark.parametrize("vector", ["v(rfout)", "v(xdut.xcore.x)", "v(xdut.s)", "m1_vov"])
def test_missing_vector(tmp_path, vector):
    write_run(tmp_path, drop=vector)
    with pytest.raises(MeasureError, match=vector.replace("(", r"\(").replace(")", r"\)")):
        figures(tmp_path)
    assert_failed_cleanly(run_module("measure.dynamic", tmp_path, *ARGUMENTS), "no vector")


def test_saturation_estimate_out_of_range(tmp_path):
    write_run(tmp_path, vov=0.0)
    assert_failed_cleanly(run_module("measure.dynamic", tmp_path, *ARGUMENTS),
                          "m1_vov", "no saturation voltage")
