# =============================================================================
# tests/test_model.py : model fit, card network and the example deck
# =============================================================================
import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure.common import MeasureError, db20
from measure.model import model_card
from measure.modelfit import (Buffer, Coils, DrainAdmittance, Drive, InputResponses,
                              card_network, card_noise_figure, card_s_parameters, fit_buffer,
                              fit_coils, fit_drive, fit_k, fit_noise, fit_tank, noise_error_db,
                              noise_model, read_cards, resonance, tank_z)
from measure.sweep import card_alphas
from measure.twotone import read_table_file

ROOT = Path(__file__).resolve().parents[1]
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
# Input stage and split
# -----------------------------------------------------------------------------

def synthetic_drive(alpha):
    return Drive(lg=COILS.lg, rlg=COILS.rlg, ldeg=COILS.ldeg, rdeg=COILS.rdeg, rin=-2.6,
                 rbias=11e3, cgs=0.23e-12, cgd=31e-15, gm1=25e-3, cm1=-90e-15, cx=0.6e-12,
                 gx=18e-3 * (1 + alpha / 4), alpha=alpha, bxp=-20e-15, bxs=-10e-15 * alpha,
                 grp=0.9e-3, crp=13e-15, grs=0.2e-3 * alpha, crs=125e-15)


def input_responses(drive):
    v_rfin, v_x, i_outp, i_outs = drive.respond(FREQUENCY, 1.0)
    p_rfin, p_x, _, _ = drive.respond(FREQUENCY, 0.0, (1.0, 0.0))
    s_rfin, s_x, _, _ = drive.respond(FREQUENCY, 0.0, (0.0, 1.0))
    return InputResponses(FREQUENCY, v_rfin, i_outp, i_outs, v_x, p_rfin, p_x, s_rfin, s_x)


@pytest.mark.parametrize("alpha", [0.0, 4.0, 15.5])
def test_drive_recovered(alpha):
    truth = synthetic_drive(alpha)
    swing = (np.full(FREQUENCY.size, 12.0), np.full(FREQUENCY.size, 3.5))
    fit = fit_drive(input_responses(truth), COILS, swing)
    assert fit.alpha == pytest.approx(alpha, abs=1e-5)
    for name in ("gm1", "cgs", "cgd", "rbias", "gx", "grp", "crs"):
        assert getattr(fit, name) == pytest.approx(getattr(truth, name), rel=1e-3), name
    assert fit.rin == pytest.approx(truth.rin, abs=1e-3)


def test_input_impedance_of_a_bare_loop():
    """With no bias feed, Cgd or reverse path, Zin is the textbook series loop."""
    drive = Drive(lg=10e-9, rlg=20.0, ldeg=0.3e-9, rdeg=0.5, rin=1.0, rbias=1e15, cgs=0.4e-12,
                  cgd=0.0, gm1=30e-3, cx=0.4e-12, gx=20e-3)
    s = 2j * np.pi * FREQUENCY
    z_deg = 0.5 + s * 0.3e-9
    expected = 21.0 + s * 10e-9 + 1 / (s * 0.4e-12) + z_deg * (1 + 30e-3 / (s * 0.4e-12))
    assert np.allclose(drive.z_in(FREQUENCY), expected, rtol=1e-9)


def test_noise_coefficients_recovered():
    """One gamma1 and one gammac are found again from every code's drain noise."""
    frequency = np.array([2.40e9, 2.44e9, 2.48e9])
    admittance = DrainAdmittance({"pp": (0.02e-3, 0.0, 0.66e-12, 0.0), "ps": (0.0, 0.0, 0.0, 0.0),
                                  "sp": (0.0, 0.0, 0.0, 0.0), "ss": (0.9e-3, 0.0, 0.66e-12, 0.0)},
                                 rph=59.0, cph=4.8e-12)
    drives = [synthetic_drive(code / 2) for code in range(32)]
    densities = {}
    for code, drive in enumerate(drives):
        fixed, first, second = noise_model(drive, admittance, frequency, 300.15)
        densities[code] = np.sqrt(fixed + 2.3 * first + 1.7 * second)
    admittances = [admittance] * 32
    gamma1, gammac = fit_noise(drives, admittances, frequency, densities, 300.15)
    assert gamma1 == pytest.approx(2.3, rel=1e-6)
    assert gammac == pytest.approx(1.7, rel=1e-6)
    assert noise_error_db(drives, admittances, frequency, densities, 300.15) < 1e-6


def test_partition_noise_follows_the_split():
    """At low frequency each side's noise leaves alpha/(1 + alpha) in its own drain."""
    drive = Drive(lg=10e-9, rlg=0.0, ldeg=0.3e-9, rdeg=0.0, rbias=1e15, cgs=0.4e-12, cgd=0.0,
                  gm1=30e-3, cx=0.0, gx=40e-3, alpha=3.0, gamma1=0.0)
    _, _, second = drive.noise_parts(np.array([1e6]), 300.15)
    four_kt = 4 * 1.380649e-23 * 300.15
    partition = four_kt * drive.gx * drive.alpha / (1 + drive.alpha) ** 2
    assert second[0, 0] == pytest.approx(partition, rel=1e-6)
    assert second[0, 1] == pytest.approx(partition, rel=1e-6)
    assert second[0, 2] == pytest.approx(0.0, abs=1e-6 * partition)


# -----------------------------------------------------------------------------
# Tank
# -----------------------------------------------------------------------------

def synthetic_tank(k, code):
    admittance = DrainAdmittance({"pp": (0.02e-3 + 0.002e-3 * code, 0.0, 0.66e-12, 0.0),
                                  "ps": (0.1e-3, 0.0, -4e-15, 0.0),
                                  "sp": (-0.01e-3, 0.0, 0.5e-15, 0.0),
                                  "ss": (0.9e-3, 0.0, 0.66e-12, 0.0)}, rph=59.0, cph=4.8e-12)
    stage = synthetic_drive(code / 2).drain_admittance(TANK_FREQUENCY)
    return tank_z(TANK_FREQUENCY, admittance, COILS, k, stage), admittance, stage


@pytest.mark.parametrize("k", [0.3, -0.3])
def test_k_recovered_with_its_sign(k):
    tanks = {code: synthetic_tank(k, code) for code in (0, 7, 15)}
    z_by_code = {code: tank[0] for code, tank in tanks.items()}
    stages = {code: tank[2] for code, tank in tanks.items()}
    found, (rph, cph) = fit_k(TANK_FREQUENCY, z_by_code, COILS, stages)
    assert found == pytest.approx(k, abs=1e-4)
    assert rph == pytest.approx(59.0, rel=1e-3)
    assert cph == pytest.approx(4.8e-12, rel=1e-3)


def test_tank_admittance_recovered():
    z_matrix, truth, stage = synthetic_tank(0.3, 0)
    fit = fit_tank(TANK_FREQUENCY, z_matrix, COILS, 0.3, stage, (59.0, 4.8e-12))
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
# Cards
# -----------------------------------------------------------------------------

def synthetic_card(tmp_path, code=31):
    admittance = synthetic_tank(0.3, code)[1]
    admittance.terms["pp"] = (0.02e-3, 0.01e-3, 0.66e-12, -5e-15)
    buffer = Buffer(abuf=0.87, rbuf=45.0, csrc=0.18e-12, cbuf=9.9e-12, vnbuf=1.5e-18)
    drive = synthetic_drive(code / 2)
    path = tmp_path / "cards.inc"
    path.write_text(model_card(code, COILS, 0.3, drive, admittance, buffer) + "\n")
    return read_cards(path)[f"vglna_c{code:02d}"], drive, admittance, buffer


def test_card_read_back_gives_the_tank(tmp_path):
    """The card's own network, seen at the drains, is the tank that was fitted."""
    values, drive, admittance, _ = synthetic_card(tmp_path)
    assert values["rbias"] == pytest.approx(drive.rbias, rel=1e-7)
    assert values["rph"] == pytest.approx(59.0)
    expected = tank_z(TANK_FREQUENCY, admittance, COILS, 0.3,
                      drive.drain_admittance(TANK_FREQUENCY))
    net = card_network(values, TANK_FREQUENCY)
    voltages = net.solve(net.injection("outp"))
    assert np.allclose(voltages[:, net.index["outp"]], expected[:, 0, 0], rtol=1e-6)
    assert np.allclose(voltages[:, net.index["outs"]], expected[:, 1, 0], rtol=1e-6)


def test_noise_figure_of_a_card_is_above_the_coil_loss(tmp_path):
    values = synthetic_card(tmp_path, 0)[0]
    nf = card_noise_figure(values, np.array([2.44e9]), 300.15)[0]
    assert 1.0 < nf < 6.0


def test_example_deck_against_the_cards(tmp_path):
    """model/example.sp as a user runs it, against the cards' S21 worked out in Python."""
    openvaf, ngspice = shutil.which("openvaf"), shutil.which("ngspice")
    assert openvaf, "openvaf is not on the path"
    assert ngspice, "ngspice is not on the path"
    osdi = tmp_path / "vglna.osdi"
    result = subprocess.run([openvaf, str(ROOT / "model" / "vglna.va"), "-o", str(osdi)],
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0 and osdi.is_file(), result.stdout + result.stderr

    deck = (ROOT / "model" / "example.sp").read_text()
    cards_file = ROOT / "model" / "vglna_tt.inc"
    for old, new in (("pre_osdi build/model/vglna.osdi", f"pre_osdi {osdi}"),
                     (".include model/vglna_tt.inc", f".include {cards_file}")):
        assert deck.count(old) == 1, old
        deck = deck.replace(old, new)
    (tmp_path / "example.sp").write_text(deck)
    result = subprocess.run([ngspice, "-b", "example.sp"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=300, env=dict(os.environ, HOME=str(tmp_path)))
    assert result.returncode == 0, result.stdout + result.stderr
    printed = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition("=")
        if equals:
            try:
                printed[name.strip()] = float(value)
            except ValueError:
                pass

    cards = read_cards(cards_file)
    for code in (0, 31):
        s = card_s_parameters(cards[f"vglna_c{code:02d}"], np.array([2.44e9]))
        expected = float(db20(s[0, 1, 0]))
        assert printed[f"s21_c{code:02d}_db"] == pytest.approx(expected, abs=0.1)


# -----------------------------------------------------------------------------
# IIP3 from the two-tone table
# -----------------------------------------------------------------------------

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
