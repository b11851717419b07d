# =============================================================================
# measure/model.py : fits the Verilog-A model and compares it
# =============================================================================
import argparse
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from .common import (BAND_CENTRE, BAND_HIGH, BAND_LOW, CODES, LAST_CODE, MeasureError,
                     band_indices, db20, format_figures, index_at, match_points)
from .modelfit import (InputResponses, fit_buffer, fit_coils, fit_drive, fit_k, fit_noise,
                       fit_tank, noise_error_db, resonance, tank_z)
from .noise import noise_figure_at, read_code_noise, read_noise
from .rf import gain_db_at
from .spicerun import ROOT, prepare_deck, run_ngspice, signoff_environment
from .twoport import read_two_port
from .twotone import node_iip3_dbm
from .wrdata import read_table

ENDS = (0, LAST_CODE)
K_CHECKS = (0.15, 0.45)
KPS_LINE = re.compile(r"^\s*\.param\s+kps\s*=", re.IGNORECASE)
VERILOG_A = ROOT / "model" / "vglna.va"
TWO_TONE = ROOT / "model" / "twotone_tt.csv"


# -----------------------------------------------------------------------------
# Block testbench results
# -----------------------------------------------------------------------------

def complex_vectors(path, names):
    table = read_table(path, "frequency", complex_vectors=True)
    return table.scale, [table.vector(name) for name in names]


def noise_at(path, frequency=BAND_CENTRE):
    sweep = read_noise(path)
    return float(sweep.density[index_at(sweep.frequency, frequency, str(path))])


def read_coils(folder):
    frequency, (z_gate, z_deg, z11, z21) = complex_vectors(
        folder / "coils_p.dat", ["v(rfin)", "v(s)", "v(outp)", "v(outs)"])
    _, (z12, z22) = complex_vectors(folder / "coils_s.dat", ["v(outp)", "v(outs)"])
    z_matrix = np.stack([np.stack([z11, z12], 1), np.stack([z21, z22], 1)], 1)
    return fit_coils(frequency, z_gate, z_deg, z_matrix)


def read_buffer(folder):
    frequency, (gain,) = complex_vectors(folder / "buffer_gain.dat", ["v(rfout)"])
    _, (reading,) = complex_vectors(folder / "buffer_zout.dat", ["v(rfout)"])
    z_out = reading * 50.0 / (50.0 - reading)
    return fit_buffer(frequency, gain, z_out, BAND_CENTRE, noise_at(folder / "buffer_noise.dat"))


def read_input(folder, code):
    frequency, (v_rfin, i_outp, i_outs, v_x) = complex_vectors(
        folder / f"input_c{code:02d}.dat", ["v(rfin)", "v(ip)", "v(is)", "v(xcore.x)"])
    _, (drive_p, rfin_p, x_p) = complex_vectors(
        folder / f"reverse_p_c{code:02d}.dat", ["v(outp)", "v(rfin)", "v(xcore.x)"])
    _, (drive_s, rfin_s, x_s) = complex_vectors(
        folder / f"reverse_s_c{code:02d}.dat", ["v(outs)", "v(rfin)", "v(xcore.x)"])
    return InputResponses(frequency, v_rfin, i_outp, i_outs, v_x, rfin_p / drive_p,
                          x_p / drive_p, rfin_s / drive_s, x_s / drive_s)


def drain_swing(data, tank_frequency, z_matrix):
    """|V(OUTP)| and |V(OUTS)| per volt of source, from the tank and the drain currents."""
    indices = match_points(data.frequency, tank_frequency, "input sweep", "tank sweep")
    currents = np.stack([data.i_outp, data.i_outs], 1)
    voltages = np.einsum("nij,nj->ni", z_matrix[indices], currents)
    return np.abs(voltages[:, 0]), np.abs(voltages[:, 1])


def read_drives(folder, coils, tank_frequency, z_by_code):
    drives, previous = [], None
    for code in CODES:
        data = read_input(folder, code)
        try:
            drive = fit_drive(data, coils, drain_swing(data, tank_frequency, z_by_code[code]),
                              start=previous)
        except MeasureError as error:
            raise MeasureError(f"input testbench, code {code:02d}: {error}") from None
        drives.append(drive)
        previous = drive
    return drives


def read_drain_noise(folder):
    """Noise densities of the OUTP, OUTS and summed drain currents, (n, 3) a code."""
    densities, frequency = {}, None
    for code in CODES:
        sweeps = [read_noise(folder / f"noise_{name}_c{code:02d}.dat") for name in "pst"]
        frequency = sweeps[0].frequency
        densities[code] = np.stack([sweep.density for sweep in sweeps], 1)
    return frequency, densities


def read_tank(folder):
    z_by_code = {}
    for code in CODES:
        frequency, (z11, z21) = complex_vectors(folder / f"tank_p_c{code:02d}.dat",
                                                ["v(outp)", "v(outs)"])
        _, (z12, z22) = complex_vectors(folder / f"tank_s_c{code:02d}.dat",
                                        ["v(outp)", "v(outs)"])
        z_by_code[code] = np.stack([np.stack([z11, z12], 1), np.stack([z21, z22], 1)], 1)
    return frequency, z_by_code


# -----------------------------------------------------------------------------
# Model cards
# -----------------------------------------------------------------------------

INPUT_CARD = ("lg", "rlg", "rin", "rbias", "cgs", "cgd", "gm1", "cm1", "ldeg", "rdeg", "gamma1",
              "cx", "gx", "alpha", "bxp", "bxs", "grp", "crp", "grs", "crs", "gammac")


def model_card(code, coils, k, drive, admittance, buffer):
    values = {name: getattr(drive, name) for name in INPUT_CARD}
    values.update({"lp": coils.lp, "rp": coils.rp, "ls": coils.ls, "rs": coils.rs, "k": k})
    for name, (g, g2, c, c2) in admittance.terms.items():
        values.update({f"g{name}": g, f"c{name}": c})
        if name in ("pp", "sp"):
            values.update({f"g{name}2": g2, f"c{name}2": c2})
    values.update({"rph": admittance.rph, "cph": admittance.cph})
    values.update({"abuf": buffer.abuf, "rbuf": buffer.rbuf, "csrc": buffer.csrc,
                   "cbuf": buffer.cbuf, "vnbuf": buffer.vnbuf})
    lines = [f".model vglna_c{code:02d} vglna_model"]
    items = [f"{name}={value:.8g}" for name, value in values.items()]
    for start in range(0, len(items), 5):
        lines.append("+ " + " ".join(items[start:start + 5]))
    return "\n".join(lines)


def write_cards(path, corner, cards):
    text = [f"* vglna model cards at {corner}, one a gain code",
            "* generated by measure.model (the model bench of signoff/vglna.toml); do not edit"]
    path.write_text("\n".join(text + cards) + "\n")


# -----------------------------------------------------------------------------
# Comparison
# -----------------------------------------------------------------------------

def read_ends(folder):
    return {code: read_two_port(folder, "band", code) for code in ENDS}


def noise_figures(folder, two_ports):
    """NF (dB) at the noise points, for each code of ENDS."""
    figures = {}
    for code in ENDS:
        noise = read_code_noise(folder, code)
        figures[code] = np.array([noise_figure_at(noise, two_ports[code].port1, frequency)
                                  for frequency in noise.frequency])
    return figures, noise.frequency


def compare(amp_folder, model_folder):
    figures = {}
    amp, model = read_ends(amp_folder), read_ends(model_folder)
    band = band_indices(amp[0].frequency, what="model_amp band sweep")
    error = db20(model[0].s21) - db20(amp[0].s21)
    figures["s21_error_db"] = float(np.max(np.abs(error[band])))
    figures["s21_error_2p40_db"] = float(error[index_at(amp[0].frequency, BAND_LOW)])
    figures["s21_error_2p48_db"] = float(error[index_at(amp[0].frequency, BAND_HIGH)])

    for name, two_ports, folder in (("amp", amp, amp_folder), ("model", model, model_folder)):
        gains = [gain_db_at(two_ports[code], BAND_CENTRE) for code in ENDS]
        noise = [noise_figure_at(read_code_noise(folder, code), two_ports[code].port1,
                                 BAND_CENTRE) for code in ENDS]
        figures[f"{name}_s21_db"] = gains[0]
        figures[f"{name}_range_db"] = gains[0] - gains[1]
        figures[f"{name}_nf_db"] = noise[0]
        figures[f"{name}_nf_rise_db"] = noise[1] - noise[0]
        figures[f"{name}_s11_db"] = float(db20(two_ports[0].s11[index_at(
            two_ports[0].frequency, BAND_CENTRE)]))

    reflection = [np.abs(model[code].s11 - amp[code].s11)[band] for code in ENDS]
    figures["s11_error"] = float(np.max(reflection))
    for code, values in zip(ENDS, reflection):
        figures[f"s11_error_c{code:02d}"] = float(np.max(values))
    figures.update(k_errors("", amp, model, amp_folder, model_folder))
    return figures


def k_errors(prefix, amp, model, amp_folder, model_folder):
    """Greatest S21 error over the band and NF error over the noise points, at each end code."""
    figures = {}
    band = band_indices(amp[0].frequency, what="model_amp band sweep")
    amp_nf, _ = noise_figures(amp_folder, amp)
    model_nf, _ = noise_figures(model_folder, model)
    for code in ENDS:
        s21 = (db20(model[code].s21) - db20(amp[code].s21))[band]
        nf = model_nf[code] - amp_nf[code]
        figures[f"{prefix}s21_error_c{code:02d}_db"] = float(s21[np.argmax(np.abs(s21))])
        figures[f"{prefix}nf_error_c{code:02d}_db"] = float(nf[np.argmax(np.abs(nf))])
    return figures


def tank_check(frequency, z_matrix, coils, k, admittance, drive):
    """Code 0 tank: the model's peak and Q against the testbench's."""
    fine = np.linspace(frequency[0], frequency[-1], 20 * frequency.size)
    peak, quality = resonance(frequency, np.abs(z_matrix[:, 0, 0]))
    model_z = tank_z(fine, admittance, coils, k, drive.drain_admittance(fine))
    model_peak, model_quality = resonance(fine, np.abs(model_z[:, 0, 0]))
    return {"tank_f_error_pct": 100 * (model_peak / peak - 1),
            "tank_q_error_pct": 100 * (model_quality / quality - 1),
            "tank_f_ghz": peak / 1e9, "tank_q": quality}


# -----------------------------------------------------------------------------
# Command
# -----------------------------------------------------------------------------

BLOCKS = {
    "block_coils": ["coils_p.dat", "coils_s.dat"],
    "block_buffer": ["buffer_gain.dat", "buffer_zout.dat", "buffer_noise.dat"],
    "block_input": [f"noise_t_c{code:02d}.dat" for code in CODES],
    "block_tank": [f"tank_s_c{code:02d}.dat" for code in CODES],
    "model_amp": [f"ac_band_p2_c{LAST_CODE:02d}.dat"],
}


def compile_model(rundir):
    osdi = rundir / "vglna.osdi"
    result = subprocess.run(["openvaf", str(VERILOG_A), "-o", str(osdi)], capture_output=True,
                            text=True)
    if result.returncode != 0 or not osdi.is_file():
        raise MeasureError(f"openvaf failed on {VERILOG_A}: {result.stderr.strip()}")
    return osdi


def run_model(folder, corner, cards, header, netlist, osdi):
    folder.mkdir(exist_ok=True)
    write_cards(folder / "vglna_params.inc", corner, cards)
    run_ngspice(prepare_deck("benches/model_va.sp", folder, header, netlist),
                [f"ac_band_p2_c{LAST_CODE:02d}.dat"], osdi=osdi)


def run_amplifier_at(folder, k, header, netlist):
    """model_amp with the transformer's coupling set to k."""
    deck = prepare_deck("benches/model_amp.sp", folder, header, netlist)
    lines = deck.read_text().splitlines()
    found = [number for number, line in enumerate(lines) if KPS_LINE.match(line)]
    if len(found) != 1:
        raise MeasureError(f"{deck}: expected one .param kps line, found {len(found)}")
    lines[found[0]] = f".param kps = {k}"
    deck.write_text("\n".join(lines) + "\n")
    run_ngspice(deck, BLOCKS["model_amp"])


def model_figures(rundir, header, netlist, corner, temperature):
    rundir = Path(rundir)
    osdi = compile_model(rundir)
    for deck, expect in BLOCKS.items():
        run_ngspice(prepare_deck(f"benches/{deck}.sp", rundir / deck, header, netlist), expect)

    coils = read_coils(rundir / "block_coils")
    buffer = read_buffer(rundir / "block_buffer")
    frequency, z_by_code = read_tank(rundir / "block_tank")
    drives = read_drives(rundir / "block_input", coils, frequency, z_by_code)
    stages = {code: drives[code].drain_admittance(frequency) for code in CODES}
    k, phase = fit_k(frequency, z_by_code, coils, stages)
    admittances = [fit_tank(frequency, z_by_code[code], coils, k, stages[code], phase)
                   for code in CODES]
    noise_frequency, densities = read_drain_noise(rundir / "block_input")
    gamma1, gammac = fit_noise(drives, admittances, noise_frequency, densities, temperature)

    cards = [model_card(code, coils, k, drives[code], admittances[code], buffer)
             for code in CODES]
    write_cards(rundir / "vglna_params.inc", corner, cards)
    run_model(rundir / "model_va", corner, cards, header, netlist, osdi)

    figures = compare(rundir / "model_amp", rundir / "model_va")
    figures["k_fit"] = k
    figures["k_coil"] = coils.k
    figures["alpha_last"] = drives[LAST_CODE].alpha
    figures["gamma1"] = gamma1
    figures["gammac"] = gammac
    figures["noise_fit_error_db"] = noise_error_db(drives, admittances, noise_frequency,
                                                   densities, temperature)
    figures["rph"], figures["cph_pf"] = phase[0], phase[1] * 1e12
    figures.update(tank_check(frequency, z_by_code[0], coils, k, admittances[0], drives[0]))

    if corner == "tt":
        figures.update(k_law(rundir, corner, coils, drives, admittances, buffer, header, netlist,
                             osdi))
        if not TWO_TONE.is_file():
            raise MeasureError(f"missing {TWO_TONE}, the recorded two-tone run (make twotone)")
        # The cubic is fitted at OUTP, code 0, over the powers whose products
        # rise 3 dB/dB clear of the numerical floor.
        figures["iip3_dbm"], figures["iip3_points"] = node_iip3_dbm(TWO_TONE, "outp", 0)
    return figures


def k_law(rundir, corner, coils, drives, admittances, buffer, header, netlist, osdi):
    """The amplifier with other coils beside the cards with only k changed."""
    figures = {}
    for k in K_CHECKS:
        name = f"k{k:g}".replace(".", "p")
        amp_folder, model_folder = rundir / f"model_amp_{name}", rundir / f"model_va_{name}"
        run_amplifier_at(amp_folder, k, header, netlist)
        cards = [model_card(code, coils, k, drives[code], admittances[code], buffer)
                 for code in CODES]
        run_model(model_folder, corner, cards, header, netlist, osdi)
        amp, model = read_ends(amp_folder), read_ends(model_folder)
        figures.update(k_errors(f"{name}_", amp, model, amp_folder, model_folder))
    figures["k_law_s21_error_db"] = max(abs(value) for name, value in figures.items()
                                        if "_s21_error_" in name)
    figures["k_law_nf_error_db"] = max(abs(value) for name, value in figures.items()
                                       if "_nf_error_" in name)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.model",
                                     description="Fit the Verilog-A model and compare it.")
    parser.parse_args(argv)
    try:
        environment = signoff_environment()
        temperature = float(environment["SIGNOFF_TEMP"]) + 273.15
        figures = model_figures(environment["SIGNOFF_DIR"], environment["SIGNOFF_HEADER"],
                                environment["SIGNOFF_NETLIST"], environment["SIGNOFF_CORNER"],
                                temperature)
        lines = format_figures(figures)
    except (MeasureError, OSError, ValueError) as error:
        print(f"measure.model: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
