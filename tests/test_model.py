# =============================================================================
# tests/test_model.py : model fit on synthetic block responses
# =============================================================================
import numpy as np
import pytest

from measure.common import MeasureError
from measure.model import iip3_dbm
from measure.modelfit import (Buffer, Coils, DrainAdmittance, Drive, fit_buffer, fit_coils,
                              fit_drive, fit_k, fit_tank, resonance, tank_z)
from measure.sweep import card_alphas
from measure.twotone import read_table_file

FREQUENCY = np.linspace(2.0e9, 3.0e9, 201)
TANK_FREQUENCY = np.linspace(1.6e9, 3.6e9, 401)
COILS = Coils(lg=11.15e-9, rlg=17.09, ldeg=0.3e-9, rdeg=0.46, lp=5e-9, rp=7.67, ls=1.3e-9,
              rs=1.99, k=0.3)


def transformer(coils, k):
    return coils.z_transformer(FREQUENCY, k)


# -----------------------------------------------------------------------------
# Coils and buffer
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("k", [0.3, -0.3])
def test_coils_recovered_with_the_sign_of_k(k):
    omega = 2 * np.pi * FREQUENCY
    fit = fit_coils(FREQUENCY, COILS.rlg + 1j * omega * COILS.lg,
                    COILS.rdeg + 1j * omega * COILS.ldeg, transformer(COILS, k))
    assert fit.lp == pytest.approx(COILS.lp)
    assert fit.rs == pytest.approx(COILS.rs)
    assert fit.k == pytest.approx(k)


def test_coil_that_is_not_series_rl_is_refused():
    omega = 2 * np.pi * FREQUENCY
    bent = COILS.rlg + 1j * omega * COILS.lg + 1 / (1j * omega * 1e-12)
    with pytest.raises(MeasureError, match="not R"):
        fit_coils(FREQUENCY, bent, COILS.rdeg + 1j * omega * COILS.ldeg, transformer(COILS, 0.3))


def test_buffer_recovered():
    truth = Buffer(abuf=0.86, rbuf=47.5, csrc=0.17e-12, cbuf=8.75e-12)
    gain = truth.gain(FREQUENCY)
    fit = fit_buffer(FREQUENCY, gain, truth.z_out(FREQUENCY), 2.44e9, 6.4e-10)
    assert fit.abuf == pytest.approx(0.86, rel=1e-4)
    assert fit.rbuf == pytest.approx(47.5, rel=1e-3)
    assert fit.cbuf == pytest.approx(8.75e-12, rel=1e-3)
    index = int(np.argmin(np.abs(FREQUENCY - 2.44e9)))
    assert fit.vnbuf == pytest.approx((6.4e-10 * 0.86 / abs(gain[index])) ** 2, rel=1e-3)


# -----------------------------------------------------------------------------
# Input loop and split
# -----------------------------------------------------------------------------

def synthetic_drive(alpha):
    return Drive(lg=10.7e-9, rlg=25.0, cgs=0.39e-12, gm1=33e-3, cx=0.43e-12, gx=18e-3,
                 alpha=alpha, bxp=-14e-15, bxs=125e-15, ldeg=COILS.ldeg, rdeg=COILS.rdeg)


@pytest.mark.parametrize("alpha", [0.0, 7.0, 15.0])
def test_drive_recovered(alpha):
    truth = synthetic_drive(alpha)
    z_in = truth.z_in(FREQUENCY)
    v_rfin = z_in / (50 + z_in)
    i_outp, i_outs = truth.drain_currents(FREQUENCY)
    v_x = -(i_outp + i_outs) / (truth.gx + 2j * np.pi * FREQUENCY * (truth.bxp + truth.bxs))
    fit = fit_drive(FREQUENCY, v_rfin, i_outp, i_outs, v_x, COILS)
    assert fit.alpha == pytest.approx(alpha, abs=1e-6)
    assert fit.gm1 == pytest.approx(truth.gm1, rel=1e-3)
    assert fit.cgs == pytest.approx(truth.cgs, rel=1e-3)
    assert fit.lg == pytest.approx(truth.lg, rel=1e-4)
    assert fit.bxs == pytest.approx(truth.bxs, rel=1e-3)


# -----------------------------------------------------------------------------
# Tank
# -----------------------------------------------------------------------------

def synthetic_tank(k, code):
    admittance = DrainAdmittance({"pp": (0.4e-3 + 0.02e-3 * code, 0.0, 0.72e-12, 0.0),
                                  "ps": (-0.5e-3, 0.0, -60e-15, 0.0),
                                  "sp": (0.1e-3, 0.0, -40e-15, 0.0),
                                  "ss": (0.9e-3, 0.0, 0.48e-12, 0.0)})
    return tank_z(TANK_FREQUENCY, admittance, COILS, k), admittance


@pytest.mark.parametrize("k", [0.3, -0.3])
def test_k_recovered_with_its_sign(k):
    z_by_code = {code: synthetic_tank(k, code)[0] for code in (0, 7, 15)}
    assert fit_k(TANK_FREQUENCY, z_by_code, COILS) == pytest.approx(k, abs=1e-3)


def test_tank_admittance_recovered():
    z_matrix, truth = synthetic_tank(0.3, 0)
    fit = fit_tank(TANK_FREQUENCY, z_matrix, COILS, 0.3)
    for name, terms in truth.terms.items():
        assert fit.terms[name][0] == pytest.approx(terms[0], rel=1e-6, abs=1e-9)
        assert fit.terms[name][2] == pytest.approx(terms[2], rel=1e-6, abs=1e-18)


def test_resonance_of_a_parallel_rlc():
    inductance, capacitance, quality = 5e-9, 0.8e-12, 8.0
    peak = 1 / (2 * np.pi * np.sqrt(inductance * capacitance))
    resistance = quality * 2 * np.pi * peak * inductance
    omega = 2 * np.pi * TANK_FREQUENCY
    z = 1 / (1 / resistance + 1 / (1j * omega * inductance) + 1j * omega * capacitance)
    found_peak, found_quality = resonance(TANK_FREQUENCY, np.abs(z))
    assert found_peak == pytest.approx(peak, rel=1e-3)
    assert found_quality == pytest.approx(quality, rel=2e-2)


# -----------------------------------------------------------------------------
# IIP3 from the two-tone table
# -----------------------------------------------------------------------------

def two_tone_table(tmp_path, a1, a3, powers):
    lines = ["# synthetic two-tone table", "pin_dbm,tone_v,im3_low_v,im3_high_v"]
    for power in powers:
        amplitude = 2 * np.sqrt(2 * 50 * 1e-3 * 10 ** (power / 10))
        tone = a1 * amplitude + 2.25 * a3 * amplitude ** 3
        third = 0.75 * a3 * amplitude ** 3
        lines.append(f"{power},{tone:.9e},{third:.9e},{third:.9e}")
    path = tmp_path / "twotone.csv"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_iip3_of_a_known_cubic(tmp_path):
    a1, a3 = 30.0, 2.0e4
    path = two_tone_table(tmp_path, a1, a3, [-60, -55, -50, -45])
    intercept = np.sqrt(4 / 3 * a1 / a3)
    expected = 10 * np.log10((intercept / 2) ** 2 / 100 / 1e-3)
    iip3, used = iip3_dbm(read_table_file(path))
    assert iip3 == pytest.approx(expected, abs=0.01)
    assert used == 4


def test_iip3_leaves_out_powers_past_the_cubic(tmp_path):
    a1, a3 = 30.0, 2.0e4
    path = two_tone_table(tmp_path, a1, a3, [-60, -55, -50, -45])
    with open(path, "a") as handle:
        handle.write("-40,1.3e-1,1.0e-3,1.0e-3\n-35,2.3e-1,1.4e-3,1.5e-3\n")
    iip3, used = iip3_dbm(read_table_file(path))
    intercept = np.sqrt(4 / 3 * a1 / a3)
    assert iip3 == pytest.approx(10 * np.log10((intercept / 2) ** 2 / 100 / 1e-3), abs=0.01)
    assert used == 4


def test_two_tone_table_with_a_word_is_refused(tmp_path):
    path = tmp_path / "twotone.csv"
    path.write_text("pin_dbm,tone_v,im3_low_v,im3_high_v\n-45,0.1,1e-6,1e-6\n-42,x,1e-6,1e-6\n")
    with pytest.raises(MeasureError, match="not a row of numbers"):
        read_table_file(path)


def test_two_tone_table_without_its_column_line_is_refused(tmp_path):
    path = tmp_path / "twotone.csv"
    path.write_text("-50,0.04,5e-5,5e-5\n-45,0.07,3e-4,3e-4\n-40,0.13,1e-3,1e-3\n")
    with pytest.raises(MeasureError, match="no column line"):
        read_table_file(path)


def test_card_alphas_reads_every_code(tmp_path):
    lines = []
    for code in range(32):
        lines += [f".model vglna_c{code:02d} vglna_model", f"+ gx=0.02 alpha={code * 0.5:g}"]
    path = tmp_path / "cards.inc"
    path.write_text("\n".join(lines) + "\n")
    assert card_alphas(path)[31] == 15.5
    path.write_text("\n".join(lines[:-2]) + "\n")
    with pytest.raises(MeasureError, match="no alpha"):
        card_alphas(path)
