# =============================================================================
# tests/test_compression.py : checks of the single-tone P1dB measurement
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
from measure import compression
from measure.twotone import source_emf
from test_measure import assert_failed_cleanly, write_wrdata

CODES = (0, 31)
POWERS = (-50.0, -14.0, -12.0, -10.0, -8.0, -6.0)
SETTLING = 10e-9

# Gain a1 from the source EMF and cubic a3 of each node, per code
CUBICS = {
    0: {"outp": (15.0, -60.0), "rfout": (4.0, -24.0)},
    31: {"outp": (5.0, -12.0), "rfout": (1.6, -12.0)},
}
DC = {"outp": 1.8, "rfout": 0.0}


# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------

def tone_of(a1, a3, power):
    emf = source_emf(power)
    return a1 * emf + 0.75 * a3 * emf ** 3


def cubic_p1db(a1, a3):
    """Input 1 dB point of a1 v + a3 v^3, available dBm."""
    emf = np.sqrt((1 - 10 ** (-1 / 20)) / 0.75 * abs(a1 / a3))
    return 10 * np.log10((emf / 2) ** 2 / (2 * 50) / 1e-3)


def write_record(folder, code, power, rows=slice(None)):
    rng = np.random.default_rng(3)
    end = SETTLING + compression.PERIODS / compression.TONE
    steps = rng.uniform(3e-12, 5e-12, size=int(end / 4e-12) + 50)
    time = np.r_[0.0, np.cumsum(steps)]
    time = time[time <= end]

    columns = []
    for node in compression.NODES:
        tone = tone_of(*CUBICS[code][node], power)
        columns.append(DC[node] + tone * np.sin(2 * np.pi * compression.TONE * time + 0.3)
                       + 0.02 * np.exp(-time / 1e-9))
    path = folder / compression.record_name(code, power)
    write_wrdata(path, "time", time[rows],
                 [(name, column[rows]) for name, column in zip(compression.NODES.values(), columns)],
                 digits=10)
    return path


def write_run(folder):
    for code in CODES:
        for power in POWERS:
            write_record(folder, code, power)
    return folder


def run_module(folder, powers=POWERS):
    return subprocess.run([sys.executable, "-m", "measure.compression", str(folder),
                           "--codes=" + ",".join(str(code) for code in CODES),
                           "--powers=" + ",".join(f"{power:g}" for power in powers)],
                          cwd=ROOT, capture_output=True, text=True, timeout=300)


# -----------------------------------------------------------------------------
# Compression point
# -----------------------------------------------------------------------------

def test_point_on_a_sweep_power():
    power = np.array([-30.0, -20.0, -15.0, -10.0])
    gain = np.array([20.0, 19.9, 19.5, 19.0])
    assert compression.compression_point(power, gain) == pytest.approx(-10.0)


def test_point_between_powers_in_any_order():
    power = np.array([-10.0, -30.0, -20.0, -15.0])
    gain = np.array([18.0, 20.0, 19.9, 19.5])
    assert compression.compression_point(power, gain) == pytest.approx(-15 + 5 * 0.5 / 1.5)


def test_point_of_a_known_cubic():
    a1, a3 = 15.0, -60.0
    power = np.r_[-50.0, np.arange(-20.0, 0.0, 1.0)]
    gain = 20 * np.log10(tone_of(a1, a3, power) / source_emf(power))
    assert compression.compression_point(power, gain) == pytest.approx(
        cubic_p1db(a1, a3), abs=0.05)


def test_gain_expansion_before_compression():
    power = np.array([-40.0, -20.0, -10.0, -5.0, 0.0])
    gain = np.array([20.0, 20.4, 20.2, 19.4, 18.6])
    assert compression.compression_point(power, gain) == pytest.approx(-5 + 5 * 0.4 / 0.8)


def test_no_compression_within_the_sweep():
    with pytest.raises(MeasureError, match="less than 1 dB"):
        compression.compression_point([-40.0, -20.0, -10.0], [20.0, 19.8, 19.2])


# -----------------------------------------------------------------------------
# Command
# -----------------------------------------------------------------------------

def test_table_and_figures(tmp_path):
    write_run(tmp_path)
    result = run_module(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = {name: float(value) for name, value in
               (line.split(" = ") for line in result.stdout.splitlines())}
    for code in CODES:
        for node in compression.NODES:
            a1, a3 = CUBICS[code][node]
            assert figures[f"gain_c{code:02d}_{node}_db"] == pytest.approx(
                20 * np.log10(a1), abs=0.01)
            power = np.array(POWERS)
            gain = 20 * np.log10(tone_of(a1, a3, power) / source_emf(power))
            assert figures[f"p1db_c{code:02d}_{node}_dbm"] == pytest.approx(
                compression.compression_point(power, gain), abs=0.01)

    with open(tmp_path / compression.TABLE_NAME, newline="") as handle:
        rows = list(csv.reader(handle))
    assert tuple(rows[0]) == compression.TABLE_COLUMNS
    assert len(rows) == 1 + len(CODES) * len(POWERS) * len(compression.NODES)


def test_missing_record(tmp_path):
    write_run(tmp_path)
    (tmp_path / compression.record_name(31, -8.0)).unlink()
    assert_failed_cleanly(run_module(tmp_path), "missing", "compression_c31_m08.dat")


def test_garbled_record(tmp_path):
    write_run(tmp_path)
    path = tmp_path / compression.record_name(0, -12.0)
    lines = path.read_text().splitlines()
    lines[50] = lines[50].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert_failed_cleanly(run_module(tmp_path), "not a number")


def test_short_record(tmp_path):
    write_run(tmp_path)
    write_record(tmp_path, 0, -10.0, rows=slice(-1000, None))
    assert_failed_cleanly(run_module(tmp_path), "shorter")


def test_sweep_short_of_compression(tmp_path):
    write_run(tmp_path)
    assert_failed_cleanly(run_module(tmp_path, POWERS[:3]), "outp, code 0", "less than 1 dB")
