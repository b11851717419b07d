# =============================================================================
# tests/test_twotone.py : checks of the two-tone measurement and IIP3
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
from test_measure import assert_failed_cleanly, write_wrdata

CODES = (0, 31)
POWERS = (-45.0, -40.0)
SETTLING = 60e-9

# Gain a1 from the source EMF and cubic a3 of every node, per code
CUBICS = {
    0: {"g": (1.2, 4.0e1), "x": (2.0, 3.0e2), "outp": (30.0, -2.0e4), "rfout": (12.0, -6.0e3)},
    31: {"g": (1.3, 2.0e1), "x": (0.6, 4.0e1), "outp": (9.0, -1.5e3), "rfout": (3.5, -1.0e3)},
}
# lower and upper products differ by these factors
SKEW = (0.8, 1.2)
DC = {"g": 0.93, "x": 0.62, "outp": 1.8, "rfout": 0.0}


# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------

def cubic_amplitudes(a1, a3, power):
    emf = twotone.source_emf(power)
    tone = a1 * emf + 2.25 * a3 * emf ** 3
    third = 0.75 * abs(a3) * emf ** 3
    return abs(tone), third


def expected_iip3(a1, a3):
    intercept = np.sqrt(4 / 3 * abs(a1 / a3))
    return 10 * np.log10((intercept / 2) ** 2 / (2 * 50) / 1e-3)


def write_record(folder, code, power, im3_scale=1.0, rows=slice(None)):
    """Every node with both tones, both products and a decaying start-up step."""
    rng = np.random.default_rng(5)
    end = SETTLING + twotone.WINDOW
    steps = rng.uniform(3e-12, 5e-12, size=int(end / 4e-12) + 50)
    time = np.r_[0.0, np.cumsum(steps)]
    time = time[time <= end]

    spacing = twotone.TONE_HIGH - twotone.TONE_LOW
    columns = []
    for node in twotone.NODES:
        tone, third = cubic_amplitudes(*CUBICS[code][node], power)
        low, high = SKEW[0] * third * im3_scale, SKEW[1] * third * im3_scale
        columns.append(DC[node]
                       + tone * np.sin(2 * np.pi * twotone.TONE_LOW * time + 0.4)
                       + tone * np.sin(2 * np.pi * twotone.TONE_HIGH * time + 1.1)
                       + low * np.sin(2 * np.pi * (twotone.TONE_LOW - spacing) * time + 2.0)
                       + high * np.sin(2 * np.pi * (twotone.TONE_HIGH + spacing) * time - 0.7)
                       + 0.05 * np.exp(-time / 5e-9))

    path = folder / twotone.record_name(code, power)
    write_wrdata(path, "time", time[rows],
                 [(name, column[rows]) for name, column in zip(twotone.NODES.values(), columns)],
                 digits=10)
    return path


def write_run(folder):
    for code in CODES:
        for power in POWERS:
            write_record(folder, code, power)
    return folder


def run_module(folder):
    codes = ",".join(str(code) for code in CODES)
    powers = ",".join(f"{power:g}" for power in POWERS)
    return subprocess.run([sys.executable, "-m", "measure.twotone", str(folder),
                           f"--codes={codes}", f"--powers={powers}"],
                          cwd=ROOT, capture_output=True, text=True, timeout=300)


def write_cubic_table(path, a1, a3, powers, node="outp", code=0, swap=False,
                      descending=False, floor=1e-12):
    """A written table holding one node and code of a known cubic."""
    lines = ["# synthetic two-tone table", ",".join(twotone.TABLE_COLUMNS)]
    order = sorted(powers, reverse=descending)
    for power in order:
        tone, third = cubic_amplitudes(a1, a3, power)
        low, high = (SKEW[1], SKEW[0]) if swap else SKEW
        lines.append(f"{code},{node},{power:g},{tone:.9e},{low * third:.9e},"
                     f"{high * third:.9e},{floor:.3e}")
    path.write_text("\n".join(lines) + "\n")
    return path


# -----------------------------------------------------------------------------
# Recovered amplitudes
# -----------------------------------------------------------------------------

def test_amplitudes(tmp_path):
    write_record(tmp_path, 0, -40.0)
    amplitudes = twotone.record_amplitudes(tmp_path / twotone.record_name(0, -40.0))
    for node in twotone.NODES:
        tone, third = cubic_amplitudes(*CUBICS[0][node], -40.0)
        assert amplitudes[node]["tone"] == pytest.approx(tone, rel=1e-4)
        assert amplitudes[node]["im3_low"] == pytest.approx(SKEW[0] * third, rel=1e-3)
        assert amplitudes[node]["im3_high"] == pytest.approx(SKEW[1] * third, rel=1e-3)
        assert amplitudes[node]["floor"] < 1e-3 * third


def test_table_and_figures(tmp_path):
    write_run(tmp_path)
    result = run_module(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    for code in CODES:
        for node in twotone.NODES:
            name = f"iip3_c{code:02d}_{node}"
            assert float(figures[f"{name}_dbm"]) == pytest.approx(
                expected_iip3(*CUBICS[code][node]), abs=0.02)
            assert float(figures[f"{name}_points"]) == 2

    with open(tmp_path / twotone.TABLE_NAME, newline="") as handle:
        rows = list(csv.reader(handle))
    assert tuple(rows[0]) == twotone.TABLE_COLUMNS
    assert len(rows) == 1 + len(CODES) * len(POWERS) * len(twotone.NODES)
    for row in rows[1:]:
        code, node, power = int(row[0]), row[1], float(row[2])
        tone, third = cubic_amplitudes(*CUBICS[code][node], power)
        assert float(row[3]) == pytest.approx(tone, rel=1e-4)
        assert float(row[4]) == pytest.approx(SKEW[0] * third, rel=1e-3)
        assert float(row[5]) == pytest.approx(SKEW[1] * third, rel=1e-3)


def test_power_tags():
    assert twotone.power_tag(-45) == "m45"
    assert twotone.power_tag(-9.0) == "m09"
    assert twotone.record_name(31, -50) == "twotone_c31_m50.dat"
    with pytest.raises(MeasureError, match="whole"):
        twotone.power_tag(-44.5)


# -----------------------------------------------------------------------------
# IIP3 of a known cubic
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("a3", [-2.0e4, 2.0e4])
@pytest.mark.parametrize("swap", [False, True])
@pytest.mark.parametrize("descending", [False, True])
def test_iip3_of_a_known_cubic(tmp_path, a3, swap, descending):
    path = write_cubic_table(tmp_path / "twotone.csv", 30.0, a3, [-55, -50, -45, -40],
                             swap=swap, descending=descending)
    iip3, points = twotone.node_iip3_dbm(path, "outp", 0)
    assert iip3 == pytest.approx(expected_iip3(30.0, a3), abs=0.005)
    assert points == 4


def test_iip3_leaves_out_powers_past_the_cubic(tmp_path):
    path = write_cubic_table(tmp_path / "twotone.csv", 30.0, -2.0e4, [-55, -50, -45])
    with open(path, "a") as handle:
        handle.write("0,outp,-40,1.3e-1,1.0e-3,1.0e-3,1e-12\n"
                     "0,outp,-35,2.3e-1,1.4e-3,1.5e-3,1e-12\n")
    iip3, points = twotone.node_iip3_dbm(path, "outp", 0)
    assert iip3 == pytest.approx(expected_iip3(30.0, -2.0e4), abs=0.005)
    assert points == 3


def test_iip3_leaves_out_products_in_the_floor(tmp_path):
    path = write_cubic_table(tmp_path / "twotone.csv", 30.0, -2.0e4, [-55, -50, -45, -40],
                             floor=1e-5)
    iip3, points = twotone.node_iip3_dbm(path, "outp", 0)
    assert iip3 == pytest.approx(expected_iip3(30.0, -2.0e4), abs=0.005)
    assert points == 3


def test_iip3_reads_one_node_and_code(tmp_path):
    first = write_cubic_table(tmp_path / "a.csv", 30.0, -2.0e4, [-50, -45, -40])
    second = write_cubic_table(tmp_path / "b.csv", 9.0, -1.5e3, [-50, -45, -40], code=31)
    lines = first.read_text().splitlines() + second.read_text().splitlines()[2:]
    path = tmp_path / "twotone.csv"
    path.write_text("\n".join(lines) + "\n")
    assert twotone.node_iip3_dbm(path, "outp", 31)[0] == pytest.approx(
        expected_iip3(9.0, -1.5e3), abs=0.005)
    assert twotone.node_iip3_dbm(path, "outp", 0)[0] == pytest.approx(
        expected_iip3(30.0, -2.0e4), abs=0.005)


def test_single_node_reader_takes_outp_at_code_0(tmp_path):
    path = write_cubic_table(tmp_path / "twotone.csv", 30.0, -2.0e4, [-50, -45, -40],
                             descending=True)
    table = twotone.read_table_file(path)
    assert table.shape == (3, 4)
    assert list(table[:, 0]) == [-50, -45, -40]


# -----------------------------------------------------------------------------
# Failures of the IIP3 reader
# -----------------------------------------------------------------------------

def test_iip3_of_a_missing_table(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        twotone.node_iip3_dbm(tmp_path / "twotone.csv", "outp", 0)


def test_iip3_of_a_missing_code(tmp_path):
    path = write_cubic_table(tmp_path / "twotone.csv", 30.0, -2.0e4, [-50, -45, -40])
    with pytest.raises(MeasureError, match="code 31"):
        twotone.node_iip3_dbm(path, "outp", 31)
    with pytest.raises(MeasureError, match="unknown node"):
        twotone.node_iip3_dbm(path, "rfin", 0)


def test_iip3_of_a_garbled_row(tmp_path):
    path = write_cubic_table(tmp_path / "twotone.csv", 30.0, -2.0e4, [-50, -45, -40])
    lines = path.read_text().splitlines()
    lines[3] = lines[3].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="not a row of numbers"):
        twotone.node_iip3_dbm(path, "outp", 0)


def test_iip3_of_a_table_without_its_column_line(tmp_path):
    path = write_cubic_table(tmp_path / "twotone.csv", 30.0, -2.0e4, [-50, -45, -40])
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:1] + lines[2:]) + "\n")
    with pytest.raises(MeasureError, match="no column line"):
        twotone.node_iip3_dbm(path, "outp", 0)


def test_iip3_without_a_cubic(tmp_path):
    path = tmp_path / "twotone.csv"
    path.write_text(",".join(twotone.TABLE_COLUMNS) + "\n"
                    "0,outp,-45,5.0e-2,6.0e-5,6.0e-5,1e-12\n"
                    "0,outp,-40,9.0e-2,1.0e-4,1.0e-4,1e-12\n")
    with pytest.raises(MeasureError, match="slopes"):
        twotone.node_iip3_dbm(path, "outp", 0)


# -----------------------------------------------------------------------------
# Failures of the command
# -----------------------------------------------------------------------------

def test_missing_record(tmp_path):
    write_run(tmp_path)
    (tmp_path / twotone.record_name(31, -40.0)).unlink()
    assert_failed_cleanly(run_module(tmp_path), "missing", "twotone_c31_m40.dat")
    assert not (tmp_path / twotone.TABLE_NAME).exists()


def test_garbled_line(tmp_path):
    write_run(tmp_path)
    path = tmp_path / twotone.record_name(0, -45.0)
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert_failed_cleanly(run_module(tmp_path), "not a number")


def test_product_in_floor(tmp_path):
    write_run(tmp_path)
    for power in POWERS:
        write_record(tmp_path, 0, power, im3_scale=0.0)
    assert_failed_cleanly(run_module(tmp_path), "outp, code 0", "floor")


def test_short_record(tmp_path):
    write_run(tmp_path)
    write_record(tmp_path, 31, POWERS[1], rows=slice(-15000, None))
    assert_failed_cleanly(run_module(tmp_path), "shorter")


def test_window_off_the_bins():
    with pytest.raises(MeasureError, match="whole bins"):
        twotone.spacing_bins(twotone.TONE_LOW, twotone.TONE_HIGH, 150e-9)
