# =============================================================================
# tests/test_sensitivity.py : coil Q and reference records
# =============================================================================
import pytest

from measure.common import MeasureError
from measure.sensitivity import (COIL_FIGURES, coil_rows, parse_folders, reference_rows,
                                 run_figures, write_record)


def write_run(folder, figures, log="post.log"):
    folder.mkdir(parents=True)
    (folder / log).write_text("".join(f"{name} = {value:g}\n" for name, value in figures.items()))


def coil_figures(offset):
    return {name: 10.0 * index + offset for index, name in enumerate(COIL_FIGURES)}


# -----------------------------------------------------------------------------
# Coils
# -----------------------------------------------------------------------------

def test_coil_rows_put_each_coil_in_q_order(tmp_path):
    write_run(tmp_path / "plain" / "tt", coil_figures(0.5))
    folders = {"plain": tmp_path / "plain"}
    for number, parameter in enumerate(("qlg", "qld", "qlp", "qls")):
        # the high Q written first, so the order cannot come from the folder names alone
        write_run(tmp_path / parameter / "tt_" f"{parameter}_15.0", coil_figures(number + 0.15))
        write_run(tmp_path / parameter / "tt_" f"{parameter}_7.0", coil_figures(number + 0.07))
        folders[parameter] = tmp_path / parameter
    rows = coil_rows(folders)
    assert [(row[0], row[1]) for row in rows] == [
        (coil, q) for coil in ("Lg", "Ldeg", "Lpri", "Lsec") for q in (7.0, 10.0, 15.0)]
    by_key = {(row[0], row[1]): row[2:] for row in rows}
    assert by_key[("Lpri", 7.0)][0] == pytest.approx(2.07)
    assert by_key[("Lpri", 15.0)][-1] == pytest.approx(52.15)
    assert by_key[("Lsec", 10.0)][1] == pytest.approx(10.5)


def test_coil_rows_need_the_plain_run(tmp_path):
    write_run(tmp_path / "qlg" / "tt_qlg_7.0", coil_figures(0))
    write_run(tmp_path / "qlg" / "tt_qlg_15.0", coil_figures(0))
    with pytest.raises(MeasureError, match="plain run"):
        coil_rows({"qlg": tmp_path / "qlg"})


def test_coil_rows_refuse_a_missing_figure_and_a_single_run(tmp_path):
    write_run(tmp_path / "plain" / "tt", coil_figures(0))
    figures = coil_figures(0)
    del figures["nf_db"]
    write_run(tmp_path / "qlg" / "tt_qlg_7.0", figures)
    write_run(tmp_path / "qlg" / "tt_qlg_15.0", coil_figures(0))
    with pytest.raises(MeasureError, match="nf_db"):
        coil_rows({"plain": tmp_path / "plain", "qlg": tmp_path / "qlg"})
    write_run(tmp_path / "qld" / "tt_qld_7.0", coil_figures(0))
    with pytest.raises(MeasureError, match="fewer than two"):
        coil_rows({"plain": tmp_path / "plain", "qld": tmp_path / "qld"})
    with pytest.raises(MeasureError, match="not a coil"):
        coil_rows({"plain": tmp_path / "plain", "kps": tmp_path / "qld"})


def test_run_folder_without_figures_fails(tmp_path):
    (tmp_path / "tt").mkdir()
    with pytest.raises(MeasureError, match="no post.log"):
        run_figures(tmp_path)
    (tmp_path / "tt" / "post.log").write_text("garbled\n")
    with pytest.raises(MeasureError, match="no figures"):
        run_figures(tmp_path)
    with pytest.raises(MeasureError, match="no tt run"):
        run_figures(tmp_path / "tt")


# -----------------------------------------------------------------------------
# Reference current
# -----------------------------------------------------------------------------

def test_reference_rows(tmp_path):
    for current in (150, 50, 100):
        rf = {"s21_2p44_db": 20 + current / 50, "range_db": 10.0, "nf_db": 3 - current / 100,
              "nf_rise_db": 0.9, "s11_db": -11.0}
        write_run(tmp_path / "rf" / f"tt_iref_ua_{current}.0", rf)
        write_run(tmp_path / "tran" / f"tt_iref_ua_{current}.0", {"power_mw": current / 10},
                  log="run.log")
        write_run(tmp_path / "twotone" / f"tt_iref_ua_{current}.0",
                  {"iip3_c00_outp_dbm": -12 + current / 100, "iip3_c31_outp_dbm": 0.0})
    rows = reference_rows(tmp_path / "rf", tmp_path / "tran", tmp_path / "twotone")
    assert [row[0] for row in rows] == [50, 100, 150]
    assert rows[0][1] == pytest.approx(21.0) and rows[2][3] == pytest.approx(1.5)
    assert rows[1][6] == pytest.approx(10.0)
    assert [row[7] for row in rows] == pytest.approx([-11.5, -11.0, -10.5])


def test_reference_rows_refuse_a_missing_current(tmp_path):
    write_run(tmp_path / "rf" / "tt_iref_ua_50.0", {"s21_2p44_db": 1, "range_db": 1, "nf_db": 1,
                                                    "nf_rise_db": 1, "s11_db": 1})
    write_run(tmp_path / "tran" / "tt_iref_ua_150.0", {"power_mw": 1})
    write_run(tmp_path / "twotone" / "tt_iref_ua_50.0", {"iip3_c00_outp_dbm": -11})
    with pytest.raises(MeasureError, match="no tran run at IREF = 50"):
        reference_rows(tmp_path / "rf", tmp_path / "tran", tmp_path / "twotone")


def test_reference_rows_need_the_two_tone_figure(tmp_path):
    for bench, figures in (("rf", {"s21_2p44_db": 1, "range_db": 1, "nf_db": 1,
                                   "nf_rise_db": 1, "s11_db": 1}),
                           ("tran", {"power_mw": 1}), ("twotone", {"iip3_c00_rfout_dbm": -17})):
        write_run(tmp_path / bench / "tt_iref_ua_50.0", figures)
    with pytest.raises(MeasureError, match="twotone at 50 uA: no iip3_c00_outp_dbm"):
        reference_rows(tmp_path / "rf", tmp_path / "tran", tmp_path / "twotone")


def test_record_and_folder_arguments(tmp_path):
    write_record(tmp_path / "record.csv", "title", "make target", ("a", "b"), [("Lg", 7.0)])
    lines = (tmp_path / "record.csv").read_text().splitlines()
    assert lines[0] == "# title" and "make target" in lines[1] and lines[2:] == ["a,b", "Lg,7"]
    assert parse_folders(["qlg=build/x"])["qlg"].name == "x"
    with pytest.raises(MeasureError):
        parse_folders(["qlg"])
