# =============================================================================
# tests/test_plots.py : checks of the datasheet plotting script
# =============================================================================
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
SWEEP = CASES / "nf_gain_sweep.csv"

# Run from any folder, the package is not installed.
sys.path.insert(0, str(ROOT))

from measure import MeasureError
from measure.plots import (find_corners, labelled_codes, read_core_layout, read_sweep,
                           sweep_curves, transistor_points)
from test_measure import CENTRE_GAIN_DB, write_rf_run


def mkdir(folder):
    folder.mkdir(parents=True)
    return folder


def run_plots(*arguments):
    return subprocess.run([sys.executable, "-m", "measure.plots", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


def assert_failed_cleanly(result, *words):
    assert result.returncode != 0
    message = result.stderr.strip()
    assert len(message.splitlines()) == 1, message
    assert "error" in message
    for word in words:
        assert word in message, message


# -----------------------------------------------------------------------------
# Sweep CSV
# -----------------------------------------------------------------------------

def test_sweep_case_reads_whole():
    sweep = read_sweep(SWEEP)
    assert sweep.k.size == 80
    assert sweep.values_of("k") == [0.0, 0.1, 0.2, 0.3, 0.4]
    assert sweep.values_of("alpha") == [float(code) for code in range(16)]
    assert sorted(set(sweep.code)) == list(range(16))


def test_sweep_curves_follow_code_order():
    curves = sweep_curves(SWEEP)
    assert len(curves) == 5
    gain_db, nf_db = curves[0.3]
    assert gain_db.size == nf_db.size == 16
    assert gain_db[0] == pytest.approx(24.8)
    assert nf_db[0] == pytest.approx(2.2)
    assert np.all(np.diff(gain_db) < 0)


def test_sweep_curve_falls_less_with_coupling():
    curves = sweep_curves(SWEEP)
    assert curves[0.3][0][-1] > curves[0.0][0][-1]


@pytest.mark.parametrize("body, words", [
    ("k,alpha,code,gain,nf\n0,15,0,24.8,2.2\n", "expected k,alpha,code,gain_db,nf_db"),
    ("k,alpha,code,gain_db,nf_db\n", "no rows"),
    ("k,alpha,code,gain_db,nf_db\n0,15,0,24.8\n", "4 fields"),
    ("k,alpha,code,gain_db,nf_db\n0,15,0,x,2.2\n", "gain_db is not a number"),
    ("k,alpha,code,gain_db,nf_db\n0,15,0,nan,2.2\n", "gain_db is nan"),
    ("k,alpha,code,gain_db,nf_db\n0,15,32,24.8,2.2\n", "code 32"),
    ("k,alpha,code,gain_db,nf_db\n0,15,1.5,24.8,2.2\n", "code 1.5"),
    ("k,alpha,code,gain_db,nf_db\n0,15,0,24.8,2.2\n0,15,0,24.7,2.3\n", "repeats"),
    ("k,alpha,code,gain_db,nf_db\n0,15,0,24.8,2.2\n# late\n", "comment after"),
])
def test_sweep_rejects(tmp_path, body, words):
    path = tmp_path / "sweep.csv"
    path.write_text("# test\n" + body)
    with pytest.raises(MeasureError, match=words):
        read_sweep(path)


def test_sweep_without_emphasised_k(tmp_path):
    path = tmp_path / "sweep.csv"
    path.write_text("k,alpha,code,gain_db,nf_db\n0,15,0,24.8,2.2\n0,15,1,21.0,2.6\n")
    with pytest.raises(MeasureError, match="no rows at k = 0.3"):
        sweep_curves(path)


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def test_missing_rf_folder_fails(tmp_path):
    result = run_plots("--rf", tmp_path / "absent", "--out", tmp_path / "out",
                       "--only", "s21_codes,nf_codes,s11_k")
    assert_failed_cleanly(result, "missing rf folder")
    assert not (tmp_path / "out").exists()


def test_missing_corner_fails(tmp_path):
    (tmp_path / "rf" / "tt").mkdir(parents=True)
    result = run_plots("--rf", tmp_path / "rf", "--corners", "tt,ss_hot", "--only", "nf_codes",
                       "--out", tmp_path / "out")
    assert_failed_cleanly(result, "ss_hot")


def test_missing_sweep_fails_before_drawing(tmp_path):
    result = run_plots("--sweep", tmp_path / "absent.csv", "--gds", tmp_path / "absent.gds",
                       "--only", "nf_gain,vglna_core", "--out", tmp_path / "out")
    assert_failed_cleanly(result, "missing sweep file")
    assert not (tmp_path / "out").exists()


def test_nf_gain_drawn(tmp_path):
    write_rf_run(mkdir(tmp_path / "rf" / "tt"))
    result = run_plots("--sweep", SWEEP, "--rf", tmp_path / "rf", "--only", "nf_gain",
                       "--out", tmp_path)
    assert result.returncode == 0, result.stderr
    png = (tmp_path / "nf_gain.png").read_bytes()
    assert png[:8] == b"\x89PNG\r\n\x1a\n"
    width, height = int.from_bytes(png[16:20], "big"), int.from_bytes(png[20:24], "big")
    assert (width, height) == (640, 420)


def test_nf_gain_needs_the_transistor_run(tmp_path):
    result = run_plots("--sweep", SWEEP, "--rf", tmp_path / "rf", "--only", "nf_gain",
                       "--out", tmp_path / "out")
    assert_failed_cleanly(result, "tt")
    assert not (tmp_path / "out").exists()


def test_transistor_points_follow_the_codes(tmp_path):
    write_rf_run(mkdir(tmp_path / "tt"))
    gain_db, nf_db = transistor_points(tmp_path)
    assert gain_db == pytest.approx(CENTRE_GAIN_DB, abs=1e-6)
    assert nf_db[0] == pytest.approx(2.5, abs=1e-6) and nf_db[31] == pytest.approx(3.4, abs=1e-6)


def test_labelled_codes():
    assert labelled_codes(range(32)) == [0, 4, 8, 12, 16, 20, 24, 28, 31]


def test_corners_in_order(tmp_path):
    for name in ("ff_cold", "tt", "ss_hot", "extra"):
        (tmp_path / name).mkdir()
    assert find_corners(tmp_path) == ["tt", "ss_hot", "ff_cold", "extra"]


# -----------------------------------------------------------------------------
# Layout
# -----------------------------------------------------------------------------

def test_core_layout_keeps_edge_labels(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("core")
    cell.shapes(layout.layer(235, 4)).insert(db.DBox(0, 0, 40, 20))
    cell.shapes(layout.layer(68, 20)).insert(db.DBox(1, 1, 10, 10))
    cell.shapes(layout.layer(68, 20)).insert(db.DBox(5, 5, 15, 15))
    cell.shapes(layout.layer(68, 5)).insert(db.DText("IN", 0.25, 5))
    cell.shapes(layout.layer(68, 5)).insert(db.DText("NET", 20, 10))
    cell.shapes(layout.layer(68, 5)).insert(db.DText("OUT", 30, 19.75))
    path = tmp_path / "core.gds"
    layout.write(str(path))

    core = read_core_layout(path)
    assert core.outline == (0, 0, 40, 20)
    assert list(core.layers) == ["met1"]
    assert sorted((name, side) for name, _, _, side in core.ports) == [("IN", "left"),
                                                                       ("OUT", "top")]
    assert core.row is None


def test_core_layout_finds_the_cascode_row(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("core")
    cell.shapes(layout.layer(235, 4)).insert(db.DBox(0, 0, 100, 80))
    cell.shapes(layout.layer(68, 20)).insert(db.DBox(1, 1, 99, 79))
    cell.shapes(layout.layer(68, 5)).insert(db.DText("IN", 0.25, 5))
    cell.shapes(layout.layer(125, 44)).insert(db.DBox(20, 40, 60, 50))
    cell.shapes(layout.layer(125, 44)).insert(db.DBox(62, 40, 80, 50))
    path = tmp_path / "core.gds"
    layout.write(str(path))
    assert read_core_layout(path).row == pytest.approx((17, 37, 83, 53))
