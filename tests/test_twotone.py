# =============================================================================
# tests/test_twotone.py : checks of the two-tone measurement
# =============================================================================
import csv
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]

# Run from any folder, the package is not installed.
sys.path.insert(0, str(ROOT))

from measure import MeasureError
from measure import twotone
from test_measure import assert_failed_cleanly

POWERS = (-45.0, -40.0)
TONE_V = {-45.0: 0.07, -40.0: 0.12}
IM3_LOW_V = {-45.0: 2.5e-4, -40.0: 2.4e-3}
IM3_HIGH_V = {-45.0: 3.0e-4, -40.0: 2.9e-3}
OUTP_DC = 1.77
SETTLING = 40e-9


# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------

def write_power(folder, power, im3_scale=1.0, rows=slice(None)):
    """A record of OUTP with both tones, both products and a step-less start-up tail."""
    rng = np.random.default_rng(5)
    steps = rng.uniform(1.5e-12, 2.5e-12, size=int((SETTLING + twotone.WINDOW) / 2e-12) + 50)
    time = np.r_[0.0, np.cumsum(steps)]
    time = time[time <= SETTLING + twotone.WINDOW]

    spacing = twotone.TONE_HIGH - twotone.TONE_LOW
    tone, low, high = TONE_V[power], IM3_LOW_V[power] * im3_scale, IM3_HIGH_V[power] * im3_scale
    outp = (OUTP_DC
            + tone * np.sin(2 * np.pi * twotone.TONE_LOW * time + 0.4)
            + tone * np.sin(2 * np.pi * twotone.TONE_HIGH * time + 1.1)
            + low * np.sin(2 * np.pi * (twotone.TONE_LOW - spacing) * time + 2.0)
            + high * np.sin(2 * np.pi * (twotone.TONE_HIGH + spacing) * time - 0.7))
    outp += 0.05 * np.exp(-time / 5e-9)
    rfin = 0.5 * (outp - OUTP_DC) / 20.0

    lines = [" time            v(xdut.outp)    v(rfin)"]
    for row in np.column_stack([time, outp, rfin])[rows]:
        lines.append(" " + " ".join(f"{value:.10e}" for value in row) + " ")
    path = folder / f"twotone_{twotone.power_tag(power)}.dat"
    path.write_text("\n".join(lines) + "\n")
    return path


def write_run(folder, **options):
    for power in POWERS:
        write_power(folder, power, **options)
    return folder


def run_module(folder):
    powers = ",".join(f"{power:g}" for power in POWERS)
    return subprocess.run([sys.executable, "-m", "measure.twotone", str(folder),
                           f"--powers={powers}"],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


# -----------------------------------------------------------------------------
# Recovered amplitudes
# -----------------------------------------------------------------------------

def test_amplitudes(tmp_path):
    write_run(tmp_path)
    figures = twotone.twotone_figures(tmp_path, list(POWERS))
    for power in POWERS:
        tag = twotone.power_tag(power)
        assert figures[f"tone_{tag}_v"] == pytest.approx(TONE_V[power], rel=1e-4)
        assert figures[f"im3_low_{tag}_v"] == pytest.approx(IM3_LOW_V[power], rel=1e-3)
        assert figures[f"im3_high_{tag}_v"] == pytest.approx(IM3_HIGH_V[power], rel=1e-3)
        assert figures[f"im3_{tag}_v"] == pytest.approx(
            0.5 * (IM3_LOW_V[power] + IM3_HIGH_V[power]), rel=1e-3)


def test_table(tmp_path):
    write_run(tmp_path)
    result = run_module(tmp_path)
    assert result.returncode == 0, result.stderr
    with open(tmp_path / twotone.TABLE_NAME, newline="") as handle:
        rows = list(csv.reader(handle))
    assert tuple(rows[0]) == twotone.TABLE_COLUMNS
    assert [float(row[0]) for row in rows[1:]] == list(POWERS)
    for row, power in zip(rows[1:], POWERS):
        tone, low, high = map(float, row[1:])
        assert tone == pytest.approx(TONE_V[power], rel=1e-4)
        assert low == pytest.approx(IM3_LOW_V[power], rel=1e-3)
        assert high == pytest.approx(IM3_HIGH_V[power], rel=1e-3)


def test_power_tags():
    assert twotone.power_tag(-45) == "m45"
    assert twotone.power_tag(-9.0) == "m09"
    with pytest.raises(MeasureError, match="whole"):
        twotone.power_tag(-44.5)


# -----------------------------------------------------------------------------
# Failures
# -----------------------------------------------------------------------------

def test_missing_file(tmp_path):
    write_power(tmp_path, POWERS[0])
    result = run_module(tmp_path)
    assert_failed_cleanly(result, "missing", "twotone_m40.dat")
    assert not (tmp_path / twotone.TABLE_NAME).exists()


def test_garbled_line(tmp_path):
    write_run(tmp_path)
    path = tmp_path / "twotone_m45.dat"
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert_failed_cleanly(run_module(tmp_path), "not a number")


def test_product_in_floor(tmp_path):
    write_run(tmp_path)
    write_power(tmp_path, POWERS[0], im3_scale=0.0)
    assert_failed_cleanly(run_module(tmp_path), "buried", "-45 dBm")


def test_short_record(tmp_path):
    write_run(tmp_path)
    write_power(tmp_path, POWERS[1], rows=slice(-60000, None))
    assert_failed_cleanly(run_module(tmp_path), "shorter")


def test_window_off_the_bins():
    with pytest.raises(MeasureError, match="whole bins"):
        twotone.spacing_bins(twotone.TONE_LOW, twotone.TONE_HIGH, 150e-9)
