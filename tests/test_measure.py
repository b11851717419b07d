# =============================================================================
# tests/test_measure.py : checks of the measurement code
# =============================================================================
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

# Run from any folder, the package is not installed.
sys.path.insert(0, str(ROOT))

from measure import MeasureError
from measure import rf, steps, tran
from measure.noise import SOURCE_NOISE, read_contributions
from measure.twoport import (PortDrive, greatest_db, greatest_s11_db, group_delay,
                             least_rollett_k, least_s21_db,
                             least_step_db, make_two_port, peak_frequency, phase_spread_deg,
                             read_two_port)
from measure.wrdata import read_table

BAND = np.linspace(2.00e9, 2.90e9, 181)
WIDE = np.geomspace(0.1e9, 10e9, 41)
NOISE_POINTS = np.array([2.40e9, 2.44e9, 2.48e9])


# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------

def simulate(deck, folder):
    result = subprocess.run(["ngspice", "-b", str(CASES / deck)], cwd=folder,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


def write_wrdata(path, scale_name, scale, vectors, digits=8):
    """Write a table as ngspice wrdata does, complex vectors as two columns."""
    names, columns = [scale_name], [np.asarray(scale, dtype=float)]
    for name, values in vectors:
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            columns += [values.real, values.imag]
        else:
            names.append(name)
            columns.append(values.astype(float))
    lines = [" " + " ".join(f"{name:<15}" for name in names)]
    for row in np.column_stack(columns):
        lines.append(" " + " ".join(f"{value:.{digits}e}" for value in row) + " ")
    Path(path).write_text("\n".join(lines) + "\n")


def write_two_port(folder, sweep, code, frequency, s):
    """Port voltages that give the S-parameters s (n, 2, 2) in the bench's drive."""
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    write_wrdata(folder / f"ac_{sweep}_p1_c{code:02d}.dat", "frequency", frequency,
                 [("v(rfin)", (1 + s11) / 2), ("v(rfout)", s21 / 2)])
    write_wrdata(folder / f"ac_{sweep}_p2_c{code:02d}.dat", "frequency", frequency,
                 [("v(rfin)", s12 / 2), ("v(rfout)", (1 + s22) / 2)])


def rollett_closed_form(s):
    delta = s[..., 0, 0] * s[..., 1, 1] - s[..., 0, 1] * s[..., 1, 0]
    return ((1 - abs(s[..., 0, 0]) ** 2 - abs(s[..., 1, 1]) ** 2 + abs(delta) ** 2)
            / (2 * abs(s[..., 0, 1] * s[..., 1, 0])))


def run_module(module, *arguments):
    return subprocess.run([sys.executable, "-m", module, *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def figures_of(stdout):
    figures = {}
    for line in stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


def assert_failed_cleanly(result, *words):
    assert result.returncode != 0
    assert "=" not in result.stdout
    message = result.stderr.strip()
    assert len(message.splitlines()) == 1, message
    assert "error" in message
    for word in words:
        assert word in message, message


# -----------------------------------------------------------------------------
# Synthetic 32-code rf run
# -----------------------------------------------------------------------------

CENTRE_GAIN_DB = 15.0 - np.cumsum(np.r_[0.0, [0.4] * 3, 0.25, [0.4] * 3, 0.45, [0.4] * 7, 0.35,
                                        [0.4] * 15])
LAST = 31
PEAK_HZ = 2.452e9
PEAK_LAST_HZ = 2.431e9
CURVATURE_DB = 400.0 / 1e18
NF_DB = {0: 2.5, 30: 3.35, LAST: 3.4}
WORST_S11_CODE = 9
LEAST_K_CODE = 12
S12 = 0.02
AV_OUTP = 3.2

# Phase at 2.44 GHz straddles 180 degrees, with the extremes inside the code range
PHASE_DEG = 170.0 + 25.0 * np.sin(np.pi * np.arange(LAST + 1) / LAST)


def band_gain_db(code, frequency):
    peak = PEAK_LAST_HZ if code == LAST else PEAK_HZ
    return CENTRE_GAIN_DB[code] - CURVATURE_DB * ((frequency - peak) ** 2
                                                  - (2.44e9 - peak) ** 2)


def synthetic_s(code, frequency):
    # A parabola in dB across the band, falling 10 dB a decade outside it
    gain_db = band_gain_db(code, frequency)
    outside = (frequency < BAND[0]) | (frequency > BAND[-1])
    gain_db[outside] = CENTRE_GAIN_DB[code] - 10.0 * np.abs(np.log10(frequency[outside] / PEAK_HZ))
    s11_db = np.full(frequency.shape, -16.0 - 0.05 * code)
    if code == WORST_S11_CODE:
        s11_db = -14.0 + 20.0 * (np.clip(frequency, BAND[0], BAND[-1]) - 2.44e9) / 1e9
    s = np.zeros((frequency.size, 2, 2), dtype=complex)
    s[:, 0, 0] = 10 ** (s11_db / 20) * np.exp(-1j * frequency / 1e9)
    phase = 2.0 * (frequency - 2.44e9) / 1e9 + np.radians(PHASE_DEG[code]) * frequency / 2.44e9
    s[:, 1, 0] = 10 ** (gain_db / 20) * np.exp(1j * phase)
    s[:, 0, 1] = S12 * (1 + 0.01 * code)
    if code == LEAST_K_CODE:
        # Least K below the band, so only the wide sweep holds it
        s[frequency < 1e9, 0, 1] = 0.3
    s[:, 1, 1] = 0.2 * np.exp(0.5j)
    return s


def synthetic_delay_ns(code):
    """-d(phase)/d(omega) of synthetic_s's S21, in ns."""
    return -1e9 * (2.0 / 1e9 + np.radians(PHASE_DEG[code]) / 2.44e9) / (2 * np.pi)


def write_outp(folder, frequency, name="v(xdut.outp)"):
    outp = AV_OUTP * (frequency / 2.44e9) ** 3 * np.exp(-1j * frequency / 1e9)
    write_wrdata(folder / "ac_outp_c00.dat", "frequency", frequency, [(name, outp)])


def write_rf_run(folder):
    for code in range(LAST + 1):
        band, wide = synthetic_s(code, BAND), synthetic_s(code, WIDE)
        write_two_port(folder, "band", code, BAND, band)
        write_two_port(folder, "wide", code, WIDE, wide)
        if code == 0:
            write_outp(folder, BAND)

        nf_db = NF_DB.get(code, 3.0)
        gain = band[np.searchsorted(BAND, NOISE_POINTS - 1), 1, 0] / 2
        density = np.sqrt((10 ** (nf_db / 10) - 1) * SOURCE_NOISE * abs(gain) ** 2)
        write_wrdata(folder / f"noise_c{code:02d}.dat", "frequency", NOISE_POINTS,
                     [("onoise_spectrum", density)])
        if code in NF_DB:
            transistor, resistor = np.sqrt(0.75) * density, np.sqrt(0.25) * density
            write_wrdata(folder / f"noise_contrib_c{code:02d}.dat", "frequency", NOISE_POINTS, [
                ("frequency", NOISE_POINTS),
                ("inoise_spectrum", 10 * density),
                ("onoise.m.xm1.msky130_fd_pr__nfet_01v8", transistor),
                ("onoise.m.xm1.msky130_fd_pr__nfet_01v8.id", 0.9 * transistor),
                ("onoise.m.xm1.msky130_fd_pr__nfet_01v8.1overf", 0.1 * transistor),
                ("onoise_r.xrb.r0", resistor),
                ("onoise_r.xrb.r0_thermal", resistor),
                ("onoise_spectrum", density),
            ])
    return folder


@pytest.fixture(scope="module")
def rf_run(tmp_path_factory):
    return write_rf_run(tmp_path_factory.mktemp("rf"))


@pytest.fixture
def rf_copy(rf_run, tmp_path):
    return Path(shutil.copytree(rf_run, tmp_path / "run"))


# -----------------------------------------------------------------------------
# Simulated two-ports
# -----------------------------------------------------------------------------

def test_pi_attenuator(tmp_path):
    run = simulate("pi_attenuator.cir", tmp_path)
    measured = rf.measure_code(run, 0)
    band = measured["band"]

    assert rf.gain_db_at(band, 2.44e9) == pytest.approx(-6.0206, abs=0.01)
    assert least_s21_db(rf.band_s21(band)) == pytest.approx(-6.0206, abs=0.01)
    assert measured["nf_db"] == pytest.approx(6.0206, abs=0.05)
    assert least_rollett_k([band, measured["wide"]]) > 1.0
    assert greatest_s11_db(rf.band_s11(band)) < -30.0

    # Shares of the pad's own resistors
    table = rf.contribution_report(run, 0, measured)
    total = table.splitlines()[-1].split()
    assert total[0] == "total"
    assert float(total[2]) == pytest.approx(100.0, abs=0.01)
    assert float(total[3]) == pytest.approx(3.0, abs=0.001)


def reflection(impedance):
    return (impedance - 50.0) / (impedance + 50.0)


def parallel(first, second):
    return first * second / (first + second)


def test_outp_gain_simulated(tmp_path):
    run = simulate("outp_probe.cir", tmp_path)
    assert rf.outp_gain(run) == pytest.approx(5.0, rel=1e-6)


def test_asymmetric_two_port_in_both_orders(tmp_path):
    folders = {name: tmp_path / name for name in ("forward", "reversed")}
    for folder in folders.values():
        folder.mkdir()
    forward = read_two_port(simulate("ladder_forward.cir", folders["forward"]), "band", 0)
    reversed_ = read_two_port(simulate("ladder_reversed.cir", folders["reversed"]), "band", 0)

    # Series 100 then shunt 50, each port seen with 50 ohm on the other
    series_side = reflection(100.0 + parallel(50.0, 50.0))
    shunt_side = reflection(parallel(50.0, 100.0 + 50.0))

    assert np.allclose(forward.s11, series_side, atol=1e-6)
    assert np.allclose(forward.s22, shunt_side, atol=1e-6)
    assert np.allclose(reversed_.s11, shunt_side, atol=1e-6)
    assert np.allclose(reversed_.s22, series_side, atol=1e-6)
    assert np.allclose(forward.s21, reversed_.s12, atol=1e-6)


def test_active_two_port_rollett_k(tmp_path):
    run = simulate("feedback_gm.cir", tmp_path)
    two_ports = [read_two_port(run, sweep, 0) for sweep in ("band", "wide")]

    # K from the Y-parameters of the deck, which does not depend on Z0
    feedback, shunt, transconductance = 1e3, 200.0, 50e-3
    y11 = y22 = 1 / shunt + 1 / feedback
    y12 = -1 / feedback
    y21 = -transconductance - 1 / feedback
    expected = (2 * y11 * y22 - y12 * y21) / abs(y12 * y21)

    least = least_rollett_k(two_ports)
    assert least < 1.0
    assert least == pytest.approx(expected, rel=1e-6)


# -----------------------------------------------------------------------------
# Worst-case picks
# -----------------------------------------------------------------------------

def test_least_s21_either_order():
    low, high = np.array([0.5, 3.0]), np.array([2.0, 1.5])
    assert least_s21_db([low, high]) == pytest.approx(20 * np.log10(0.5))
    assert least_s21_db([high, low]) == pytest.approx(20 * np.log10(0.5))
    assert least_s21_db(np.array([3.0, 0.5])) == pytest.approx(20 * np.log10(0.5))


def test_greatest_s11_either_order():
    low, high = np.array([0.05, 0.1]), np.array([0.3, 0.02])
    assert greatest_s11_db([low, high]) == pytest.approx(20 * np.log10(0.3))
    assert greatest_s11_db([high, low]) == pytest.approx(20 * np.log10(0.3))


def constant_two_port(s, points=3):
    frequency = np.linspace(2.40e9, 2.48e9, points)
    s = np.broadcast_to(np.asarray(s, dtype=complex), (points, 2, 2))
    port1 = PortDrive(frequency, (1 + s[:, 0, 0]) / 2, s[:, 1, 0] / 2)
    port2 = PortDrive(frequency, s[:, 0, 1] / 2, (1 + s[:, 1, 1]) / 2)
    return make_two_port(port1, port2)


def test_least_rollett_k_either_order():
    stable = np.array([[0.1, 0.05], [2.0, 0.1]])
    marginal = np.array([[0.5, 0.2], [3.0, 0.4]])
    first, second = constant_two_port(stable), constant_two_port(marginal)
    expected = rollett_closed_form(marginal)
    assert rollett_closed_form(stable) > expected
    assert least_rollett_k([first, second]) == pytest.approx(expected)
    assert least_rollett_k([second, first]) == pytest.approx(expected)


def test_least_step_either_order():
    assert least_step_db([10.0, 10.3, 9.0, 9.1, 8.0]) == pytest.approx(-0.3)
    assert least_step_db([10.0, 10.1, 9.0, 9.3, 8.0]) == pytest.approx(-0.3)
    assert least_step_db([10.0, 9.0, 8.9, 7.0]) == pytest.approx(0.1)


def phasors(degrees):
    return 2.0 * np.exp(1j * np.radians(degrees))


def test_phase_spread_either_order():
    across = [170.0, 200.0, 185.0]
    assert phase_spread_deg(phasors(across)) == pytest.approx(30.0)
    assert phase_spread_deg(phasors(across[::-1])) == pytest.approx(30.0)
    assert phase_spread_deg(phasors([10.0, -20.0, 5.0])) == pytest.approx(30.0)
    assert phase_spread_deg(phasors([-20.0, 10.0, 5.0])) == pytest.approx(30.0)


def test_phase_spread_beyond_one_turn():
    assert phase_spread_deg(phasors([0.0, 120.0, 240.0, 350.0])) == pytest.approx(350.0)
    with pytest.raises(MeasureError, match="more than once"):
        phase_spread_deg(phasors([0.0, 120.0, 240.0, 370.0]))


def test_group_delay_of_a_pure_delay():
    frequency = np.linspace(2.0e9, 2.9e9, 181)
    for delay in (0.35e-9, 1.7e-9):
        s21 = 0.5 * np.exp(-2j * np.pi * frequency * delay)
        assert group_delay(frequency, s21) == pytest.approx(delay, rel=1e-9)
    assert group_delay(frequency, np.exp(2j * np.pi * frequency * 1e-9)) == pytest.approx(-1e-9)
    with pytest.raises(MeasureError):
        group_delay(frequency[:2], np.ones(2))


def test_greatest_db_either_order():
    low, high = np.full(5, 0.01), np.full(5, 0.1)
    assert greatest_db([low, high]) == pytest.approx(-20.0)
    assert greatest_db([high, low]) == pytest.approx(-20.0)
    with pytest.raises(MeasureError):
        greatest_db([])


def test_peak_frequency():
    frequency = np.linspace(2.40e9, 2.48e9, 17)
    gain = 12.0 - CURVATURE_DB * (frequency - 2.4437e9) ** 2
    peak, at_end = peak_frequency(frequency, gain)
    assert not at_end
    assert peak == pytest.approx(2.4437e9, abs=1.0)
    assert peak_frequency(frequency, -gain) == (2.40e9, True)


# -----------------------------------------------------------------------------
# rf command line
# -----------------------------------------------------------------------------

def test_rf_cli(rf_copy):
    result = run_module("measure.rf", rf_copy)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)

    gain = CENTRE_GAIN_DB
    g0, g31 = 10 ** (gain[0] / 20), 10 ** (gain[LAST] / 20)

    # The least K lies in the wide sweep alone
    all_k = {(code, sweep.size): rollett_closed_form(synthetic_s(code, sweep)).min()
             for code in range(LAST + 1) for sweep in (BAND, WIDE)}
    least_k = min(all_k.values())
    assert least_k == all_k[(LEAST_K_CODE, WIDE.size)]
    assert least_k < min(all_k[(code, BAND.size)] for code in range(LAST + 1))

    spread = PHASE_DEG.max() - PHASE_DEG.min()
    expected = {
        "s21_db":             band_gain_db(0, 2.40e9),
        "range_db":           gain[0] - gain[LAST],
        "step_db":            0.25,
        "nf_db":              2.5,
        "nf_rise_db":         0.9,
        "s11_db":             -14.0 + 20.0 * 0.04,
        "rollett_k":          least_k,
        "k_eff":              (16.5 * g31 / g0 - 1) / 15.5,
        "s21_2p40_db":        band_gain_db(0, 2.40e9),
        "s21_2p44_db":        gain[0],
        "s21_2p48_db":        band_gain_db(0, 2.48e9),
        "f_peak_ghz":         PEAK_HZ / 1e9,
        "nf_last_db":         3.4,
        "s21_last_db":        gain[LAST],
        "range_c30_db":       gain[0] - gain[30],
        "nf_rise_c30_db":     0.85,
        "s11_c0_db":          -16.0,
        "step_7_8_db":        gain[7] - gain[8],
        "step_15_16_db":      0.35,
        "f_peak_last_ghz":    PEAK_LAST_HZ / 1e9,
        "range_2p40_db":      band_gain_db(0, 2.40e9) - band_gain_db(LAST, 2.40e9),
        "range_2p48_db":      band_gain_db(0, 2.48e9) - band_gain_db(LAST, 2.48e9),
        "phase_spread_deg":   spread,
        "phase_spread_2p40_deg": spread * 2.40 / 2.44,
        "phase_spread_2p48_deg": spread * 2.48 / 2.44,
        "av_outp":            AV_OUTP,
        "s21_flatness_db":    band_gain_db(0, 2.450e9) - band_gain_db(0, 2.40e9),
        "s22_db":             20 * np.log10(0.2),
        "s12_db":             20 * np.log10(S12 * 1.31),
        "gd_c00_ns":          synthetic_delay_ns(0),
        "gd_last_ns":         synthetic_delay_ns(LAST),
        "gd_ripple_ns":       synthetic_delay_ns(0) - synthetic_delay_ns(LAST // 2 + 1),
    }
    assert list(figures) == list(expected)
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, rel=1e-4, abs=1e-4), name

    table = (rf_copy / "noise_contrib_c00.txt").read_text().splitlines()
    assert [line.split()[0] for line in table[3:]] == [
        "m.xm1.msky130_fd_pr__nfet_01v8", "r.xrb.r0", "total"]
    assert float(table[3].split()[2]) == pytest.approx(75.0, abs=0.01)
    assert float(table[-1].split()[3]) == pytest.approx(10 ** 0.25 - 1, rel=1e-4)
    assert (rf_copy / "noise_contrib_c31.txt").exists()
    assert (rf_copy / "noise_contrib_c30.txt").exists()
    assert not (rf_copy / "noise_contrib_c07.txt").exists()


def test_rf_cli_peak_at_sweep_end(rf_copy):
    rising = synthetic_s(0, BAND)
    rising[:, 1, 0] = 10 ** ((CENTRE_GAIN_DB[0] + 5.0 * (BAND - 2.44e9) / 1e9) / 20)
    write_two_port(rf_copy, "band", 0, BAND, rising)
    result = run_module("measure.rf", rf_copy, "--m2-fingers", 6)
    assert result.returncode == 0, result.stderr
    assert "warning" in result.stderr and "code 00" in result.stderr and "end" in result.stderr
    figures = figures_of(result.stdout)
    assert figures["f_peak_ghz"] == pytest.approx(2.90)

    g0, g31 = 10 ** (CENTRE_GAIN_DB[0] / 20), 10 ** (CENTRE_GAIN_DB[LAST] / 20)
    alpha = LAST / 6
    assert figures["k_eff"] == pytest.approx(((1 + alpha) * g31 / g0 - 1) / alpha, rel=1e-4)


def test_contribution_columns(rf_run):
    _, densities = read_contributions(rf_run / "noise_contrib_c00.dat")
    assert sorted(densities) == ["m.xm1.msky130_fd_pr__nfet_01v8", "r.xrb.r0"]


def replace_line(path, number, text):
    lines = path.read_text().splitlines()
    lines[number] = text
    path.write_text("\n".join(lines) + "\n")


def drop_value(path):
    lines = path.read_text().splitlines()
    lines[5] = " ".join(lines[5].split()[:-1])
    path.write_text("\n".join(lines) + "\n")


def put_value(path, token):
    lines = path.read_text().splitlines()
    values = lines[7].split()
    values[2] = token
    lines[7] = " ".join(values)
    path.write_text("\n".join(lines) + "\n")


GARBLINGS = {
    "missing file": (lambda run: (run / "ac_wide_p2_c07.dat").unlink(),
                     "ac_wide_p2_c07.dat"),
    "missing code": (lambda run: [path.unlink() for path in run.glob("*_c31.dat")],
                     "c31"),
    "missing middle code": (lambda run: [path.unlink() for path in run.glob("*_c16.dat")],
                            "c16"),
    "short row": (lambda run: drop_value(run / "ac_band_p1_c03.dat"), "columns"),
    "text value": (lambda run: put_value(run / "ac_band_p2_c04.dat", "1.0e-01x"),
                   "not a number"),
    "nan value": (lambda run: put_value(run / "ac_wide_p1_c05.dat", "nan"), "nan"),
    "no frequency column": (lambda run: replace_line(
        run / "noise_c06.dat", 0, " time onoise_spectrum"), "frequency"),
    "no header": (lambda run: replace_line(
        run / "ac_band_p1_c02.dat", 0, " 2.00000000e+09 " + "0.0 " * 4), "header"),
    "unpaired header": (lambda run: replace_line(
        run / "ac_band_p1_c01.dat", 0, " frequency v(a) v(a) v(b) v(c)"), "complex"),
    "three vectors": (lambda run: write_wrdata(
        run / "ac_band_p1_c08.dat", "frequency", BAND,
        [(name, np.ones(BAND.size, dtype=complex)) for name in ("v(a)", "v(b)", "v(c)")]),
        "exactly two"),
    "noise off grid": (lambda run: write_wrdata(
        run / "noise_c09.dat", "frequency", NOISE_POINTS + 2.5e6,
        [("onoise_spectrum", np.ones(3) * 1e-9)]), "noise"),
    "band too narrow": (lambda run: [write_two_port(
        run, "band", 10, BAND[:95], synthetic_s(10, BAND[:95]))], "2.48"),
    "missing outp file": (lambda run: (run / "ac_outp_c00.dat").unlink(), "ac_outp_c00.dat"),
    "outp wrong node": (lambda run: write_outp(run, BAND, "v(xdut.outn)"), "v(xdut.outp)"),
    "outp two vectors": (lambda run: write_wrdata(
        run / "ac_outp_c00.dat", "frequency", BAND,
        [(name, np.ones(BAND.size, dtype=complex)) for name in ("v(xdut.outp)", "v(rfout)")]),
        "alone"),
    "outp off grid": (lambda run: write_outp(run, BAND + 2.5e6), "2.4400"),
}


@pytest.mark.parametrize("kind", list(GARBLINGS))
def test_rf_cli_fails_cleanly(rf_copy, kind):
    garble, word = GARBLINGS[kind]
    garble(rf_copy)
    assert_failed_cleanly(run_module("measure.rf", rf_copy), word)
    assert not list(rf_copy.glob("*.txt"))


# -----------------------------------------------------------------------------
# steps command line
# -----------------------------------------------------------------------------

def write_steps_run(folder, falls):
    gains = 16.0 - np.r_[0.0, np.cumsum(falls)]
    for code, gain_db in enumerate(gains):
        s21 = 10 ** (gain_db / 20) * np.exp(0.7j)
        write_wrdata(folder / f"ac_c{code:02d}.dat", "frequency", [2.44e9],
                     [("v(rfin)", np.array([0.55 + 0.1j])), ("v(rfout)", np.array([s21 / 2]))])
    return gains


@pytest.mark.parametrize("worst_first", [True, False])
def test_steps_cli(tmp_path, worst_first):
    falls = np.full(LAST, 0.3)
    falls[4], falls[27] = (-0.1, -0.05) if worst_first else (-0.05, -0.1)
    falls[7], falls[15] = 0.45, 0.35
    gains = write_steps_run(tmp_path, falls)

    result = run_module("measure.steps", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    gain_names = [f"gain_c{code:02d}_db" for code in range(LAST + 1)]
    step_names = [f"step_{code:02d}_{code + 1:02d}_db" for code in range(LAST)]
    assert list(figures) == (["range_db", "step_db", "step_7_8_db", "smallest_step_db"]
                             + gain_names + step_names)
    assert figures["range_db"] == pytest.approx(gains[0] - gains[LAST], abs=1e-5)
    assert figures["step_db"] == pytest.approx(-0.1, abs=1e-5)
    assert figures["smallest_step_db"] == figures["step_db"]
    assert figures["step_7_8_db"] == pytest.approx(0.45, abs=1e-5)
    assert figures["step_15_16_db"] == pytest.approx(0.35, abs=1e-5)
    assert [figures[name] for name in gain_names] == pytest.approx(gains, abs=1e-5)
    assert [figures[name] for name in step_names] == pytest.approx(falls, abs=1e-5)


def test_steps_cli_missing_code(tmp_path):
    write_steps_run(tmp_path, np.full(LAST, 0.3))
    (tmp_path / "ac_c23.dat").unlink()
    assert_failed_cleanly(run_module("measure.steps", tmp_path), "ac_c23.dat")


def test_steps_cli_garbled_code(tmp_path):
    write_steps_run(tmp_path, np.full(LAST, 0.3))
    path = tmp_path / "ac_c31.dat"
    lines = path.read_text().splitlines()
    values = lines[1].split()
    values[-1] = "0.5x"
    lines[1] = " ".join(values)
    path.write_text("\n".join(lines) + "\n")
    assert_failed_cleanly(run_module("measure.steps", tmp_path), "not a number")


@pytest.mark.parametrize("count", [16, 31, 33])
def test_steps_figures_need_every_code(count):
    with pytest.raises(MeasureError):
        steps.step_figures(np.arange(float(count)))


# -----------------------------------------------------------------------------
# tran
# -----------------------------------------------------------------------------

F0 = 2.44e9
VS_PEAK = 2e-3


def write_tran(folder, periods, harmonic_dbc=None, gain_db=12.0):
    period = 1 / F0
    rng = np.random.default_rng(11)
    steps_ = period * rng.uniform(1 / 90, 1 / 30, size=int(periods * 90))
    time = np.r_[0.0, np.cumsum(steps_)]
    time = time[time <= periods * period]
    amplitude = 10 ** (gain_db / 20) * VS_PEAK / 2
    output = 0.9 + amplitude * np.sin(2 * np.pi * F0 * time + 0.3)
    if harmonic_dbc is not None:
        output += amplitude * 10 ** (harmonic_dbc / 20) * np.sin(4 * np.pi * F0 * time + 1.0)
    write_wrdata(folder / "tran.dat", "time", time,
                 [("v(rfin)", 0.5 * output), ("v(rfout)", output)])


def test_tran_gain(tmp_path):
    write_tran(tmp_path, periods=50)
    figures = tran.tran_figures(tmp_path, VS_PEAK, F0, 40)
    assert figures["gain_db"] == pytest.approx(12.0, abs=0.01)
    assert figures["thd_db"] < -60.0


def test_tran_thd(tmp_path):
    write_tran(tmp_path, periods=50, harmonic_dbc=-30.0)
    result = run_module("measure.tran", tmp_path, "--vs-peak", VS_PEAK, "--f0", F0,
                        "--periods", 40)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert list(figures) == ["gain_db", "thd_db"]
    assert figures["gain_db"] == pytest.approx(12.0, abs=0.01)
    assert figures["thd_db"] == pytest.approx(-30.0, abs=0.05)


def test_tran_through_simulated(tmp_path):
    run = simulate("tran_through.cir", tmp_path)
    figures = tran.tran_figures(run, VS_PEAK, F0, 40)
    assert figures["gain_db"] == pytest.approx(0.0, abs=0.01)


def test_tran_short_record(tmp_path):
    write_tran(tmp_path, periods=30)
    result = run_module("measure.tran", tmp_path, "--periods", 40)
    assert_failed_cleanly(result, "shorter")


def test_tran_needs_rfout(tmp_path):
    write_wrdata(tmp_path / "tran.dat", "time", np.linspace(0, 1e-8, 500),
                 [("v(out)", np.zeros(500))])
    with pytest.raises(MeasureError, match=r"v\(rfout\)"):
        tran.tran_figures(tmp_path, VS_PEAK, F0, 4)


# -----------------------------------------------------------------------------
# Reader
# -----------------------------------------------------------------------------

def test_reader_names_missing_single_scale(tmp_path):
    path = tmp_path / "ac_band_p1_c00.dat"
    path.write_text(" frequency v(a) v(a) frequency v(b) v(b)\n"
                    " 2.44e9 0.5 0.0 2.44e9 0.25 0.0\n")
    with pytest.raises(MeasureError, match="wr_singlescale"):
        read_table(path, "frequency", complex_vectors=True)
