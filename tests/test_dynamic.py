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
VDD = 1.62
RAMP = 2e-9
DELAY = 0.5e-9
EDGE = 1e-9
FLAT = 4e-9
BUMP_AT = 12e-9

# Settled tone level of each code, dB of the peak amplitude in volts
LEVELS = {0: -35.0, 31: -45.0, 15: -43.0, 16: -44.0, 7: -41.0, 8: -42.5}

# Each step settles with its own time constant, so a swapped name shows
CLEAN_TAUS = {(0, 31): 3e-9, (31, 0): 1.5e-9, (15, 16): 4e-9, (16, 15): 2e-9,
              (7, 8): 5e-9, (8, 7): 1e-9}
SETUP_TAU = 1e-9
BUMP_TAU = 0.5e-9

ARGUMENTS = ("--f0", F0, "--start", START, "--window", WINDOW)


# -----------------------------------------------------------------------------
# Synthetic record
# -----------------------------------------------------------------------------

def bump_shape(elapsed):
    """Raised-cosine edges of EDGE around a flat top of FLAT, from 0 to 1."""
    shape = np.zeros_like(elapsed)
    rising = (elapsed >= 0) & (elapsed < EDGE)
    shape[rising] = 0.5 * (1 - np.cos(np.pi * elapsed[rising] / EDGE))
    shape[(elapsed >= EDGE) & (elapsed < EDGE + FLAT)] = 1.0
    falling = (elapsed >= EDGE + FLAT) & (elapsed < 2 * EDGE + FLAT)
    shape[falling] = 0.5 * (1 + np.cos(np.pi * (elapsed[falling] - EDGE - FLAT) / EDGE))
    return shape


def bump_height(step, beyond_db):
    """Height over the final level that takes the bump beyond_db past the two levels."""
    old, new = LEVELS[step[0]], LEVELS[step[1]]
    bound = max(old, new) if beyond_db > 0 else min(old, new)
    return bound - new + beyond_db


def level_db(time, taus, bumps):
    level = np.full(time.shape, LEVELS[dynamic.SCHEDULE[0]])
    for index in range(len(dynamic.SCHEDULE) - 1):
        step = (dynamic.SCHEDULE[index], dynamic.SCHEDULE[index + 1])
        begin = START + index * WINDOW
        old, new = LEVELS[step[0]], LEVELS[step[1]]
        inside = time >= begin
        elapsed = time[inside] - begin
        level[inside] = new + (old - new) * np.exp(-elapsed / taus.get(step, SETUP_TAU))
        if step in bumps:
            level[inside] += bumps[step] * bump_shape(elapsed - BUMP_AT)
    return level


def line_voltage(time, bit, delays):
    """A gate line following its bit, each edge a 2 ns ramp after its delay."""
    state = (dynamic.SCHEDULE[0] >> bit) & 1
    times, values = [0.0], [VDD * state]
    for index in range(len(dynamic.SCHEDULE) - 1):
        step = (dynamic.SCHEDULE[index], dynamic.SCHEDULE[index + 1])
        new_state = (step[1] >> bit) & 1
        if new_state == state:
            continue
        edge = START + index * WINDOW + delays.get((step, bit), DELAY)
        times += [edge, edge + RAMP]
        values += [VDD * state, VDD * new_state]
        state = new_state
    return np.interp(time, times, values)


def write_run(folder, taus=CLEAN_TAUS, bumps=None, delays=None, stop=None,
              drop=None, stuck=None):
    period = 1 / F0
    stop = stop if stop is not None else START + (len(dynamic.SCHEDULE) - 1) * WINDOW
    rng = np.random.default_rng(23)
    steps = period * rng.uniform(1 / 30, 1 / 14, size=int(stop / period * 30) + 10)
    time = np.r_[0.0, np.cumsum(steps)]
    time = np.r_[time[time < stop], stop]

    amplitude = 10 ** (level_db(time, taus, bumps or {}) / 20)
    vectors = [("v(rfout)", 0.01 + amplitude * np.sin(2 * np.pi * F0 * time + 0.3))]
    for bit in (4, 3, 2, 1, 0):
        line = line_voltage(time, bit, delays or {})
        if bit == stuck:
            line = np.zeros_like(time)
        vectors.append((f"v(xdut.gb{bit})", line))
    vectors.append(("v(xdut.gm2)", np.full(time.shape, VDD)))
    vectors = [vector for vector in vectors if vector[0] != drop]
    write_wrdata(folder / "dynamic.dat", "time", time, vectors)
    return folder


def figures(folder):
    return dynamic.dynamic_figures(folder, F0, START, WINDOW)


def crossing(delay, rising):
    threshold = VDD - dynamic.THRESHOLD_BELOW_VDD
    fraction = threshold / VDD if rising else 1 - threshold / VDD
    return delay + RAMP * fraction


def bump_settle(step, beyond_db):
    """Time after the step at which the bump's falling edge enters the 0.1 dB band."""
    height = abs(bump_height(step, beyond_db))
    return BUMP_AT + EDGE + FLAT + EDGE * np.arccos(2 * dynamic.SETTLE_DB / height - 1) / np.pi


# -----------------------------------------------------------------------------
# Settling, excursion and skew
# -----------------------------------------------------------------------------

def test_clean_steps_settle_on_their_own_time_constants(tmp_path):
    result = figures(write_run(tmp_path))
    for step, tau in CLEAN_TAUS.items():
        name = dynamic.step_name(step)
        size = abs(LEVELS[step[0]] - LEVELS[step[1]])
        expected = tau * np.log(size / dynamic.SETTLE_DB) * 1e9
        assert result[f"settle_{name}_ns"] == pytest.approx(expected, abs=0.6), name
        assert result[f"excursion_{name}_db"] < 0.02, name
    assert result["settling_ns"] == pytest.approx(3e-9 * np.log(100) * 1e9, abs=0.6)
    assert result["excursion_db"] < 0.02


def test_excursion_inside_the_two_levels_counts_zero(tmp_path):
    # 31 to 0 rises by 10 dB; a 4 dB dip after it stays above code 31's level.
    taus = dict(CLEAN_TAUS)
    taus[(31, 0)] = BUMP_TAU
    result = figures(write_run(tmp_path, taus=taus, bumps={(31, 0): -4.0}))
    assert result["excursion_31_00_db"] < 0.02


@pytest.mark.parametrize("step, beyond_db", [((0, 31), -0.6), ((31, 0), 0.9)])
def test_overshoot_of_known_size_in_each_direction(tmp_path, step, beyond_db):
    taus = dict(CLEAN_TAUS)
    taus[step] = BUMP_TAU
    bumps = {step: bump_height(step, beyond_db)}
    result = figures(write_run(tmp_path, taus=taus, bumps=bumps))
    name = dynamic.step_name(step)
    assert result[f"excursion_{name}_db"] == pytest.approx(abs(beyond_db), abs=0.02)
    assert result["excursion_db"] == pytest.approx(abs(beyond_db), abs=0.02)
    assert result[f"settle_{name}_ns"] == pytest.approx(bump_settle(step, beyond_db) * 1e9,
                                                        abs=0.6)


def test_glitch_toward_higher_and_lower_gain(tmp_path):
    taus = dict(CLEAN_TAUS)
    taus[(15, 16)] = taus[(16, 15)] = BUMP_TAU
    bumps = {(15, 16): bump_height((15, 16), 2.5), (16, 15): bump_height((16, 15), -1.2)}
    result = figures(write_run(tmp_path, taus=taus, bumps=bumps))
    assert result["excursion_15_16_db"] == pytest.approx(2.5, abs=0.02)
    assert result["excursion_16_15_db"] == pytest.approx(1.2, abs=0.02)
    assert result["excursion_db"] == pytest.approx(2.5, abs=0.02)
    assert result["settle_15_16_ns"] == pytest.approx(bump_settle((15, 16), 2.5) * 1e9, abs=0.6)
    assert result["settle_16_15_ns"] == pytest.approx(bump_settle((16, 15), -1.2) * 1e9, abs=0.6)
    settles = [result[f"settle_{dynamic.step_name(step)}_ns"] for step in dynamic.STEPS]
    assert result["settling_ns"] == pytest.approx(max(settles))


@pytest.mark.parametrize("up, down", [(0.8, 0.3), (0.3, 0.8)])
def test_worst_excursion_in_either_order(tmp_path, up, down):
    taus = dict(CLEAN_TAUS)
    taus[(7, 8)] = taus[(8, 7)] = BUMP_TAU
    bumps = {(7, 8): bump_height((7, 8), up), (8, 7): bump_height((8, 7), -down)}
    result = figures(write_run(tmp_path, taus=taus, bumps=bumps))
    assert result["excursion_07_08_db"] == pytest.approx(up, abs=0.02)
    assert result["excursion_08_07_db"] == pytest.approx(down, abs=0.02)
    assert result["excursion_db"] == pytest.approx(max(up, down), abs=0.02)


def test_skew_follows_edge_direction_and_delay(tmp_path):
    delays = {((8, 7), 0): 3e-9, ((16, 15), 4): 1.5e-9}
    result = figures(write_run(tmp_path, delays=delays))
    carry = (crossing(DELAY, True) - crossing(DELAY, False)) * 1e9
    late_rise = (crossing(3e-9, True) - crossing(DELAY, False)) * 1e9
    late_fall = (crossing(DELAY, True) - crossing(1.5e-9, False)) * 1e9
    assert result["skew_00_31_ns"] == pytest.approx(0.0, abs=0.02)
    assert result["skew_31_00_ns"] == pytest.approx(0.0, abs=0.02)
    assert result["skew_15_16_ns"] == pytest.approx(carry, abs=0.02)
    assert result["skew_07_08_ns"] == pytest.approx(carry, abs=0.02)
    assert result["skew_08_07_ns"] == pytest.approx(late_rise, abs=0.02)
    assert result["skew_16_15_ns"] == pytest.approx(late_fall, abs=0.02)
    assert result["skew_ns"] == pytest.approx(late_rise, abs=0.02)


def test_figures_through_the_command_line(tmp_path):
    result = run_module("measure.dynamic", write_run(tmp_path), *ARGUMENTS)
    assert result.returncode == 0, result.stderr
    printed = figures_of(result.stdout)
    names = []
    for step in dynamic.STEPS:
        name = dynamic.step_name(step)
        names += [f"settle_{name}_ns", f"excursion_{name}_db", f"skew_{name}_ns"]
    assert list(printed) == names + ["settling_ns", "excursion_db", "skew_ns"]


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
    write_run(tmp_path, stop=START + 7.5 * WINDOW)
    assert_failed_cleanly(run_module("measure.dynamic", tmp_path, *ARGUMENTS), "too short")


def test_step_that_never_settles(tmp_path):
    taus = dict(CLEAN_TAUS)
    taus[(31, 0)] = 30e-9
    write_run(tmp_path, taus=taus)
    assert_failed_cleanly(run_module("measure.dynamic", tmp_path, *ARGUMENTS),
                          "31_00", "does not settle")


def test_missing_gate_line(tmp_path):
    write_run(tmp_path, drop="v(xdut.gb2)")
    with pytest.raises(MeasureError, match=r"v\(xdut\.gb2\)"):
        figures(tmp_path)


def test_gate_line_that_never_switches(tmp_path):
    write_run(tmp_path, stuck=3)
    assert_failed_cleanly(run_module("measure.dynamic", tmp_path, *ARGUMENTS),
                          "GB3 never crosses")
