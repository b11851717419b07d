# =============================================================================
# measure/rf.py : figures of the rf bench, codes 00 to 31
# =============================================================================
import argparse
import sys
from pathlib import Path

import numpy as np

from .common import (BAND_CENTRE, BAND_HIGH, BAND_LOW, CODES, LAST_CODE, MeasureError,
                     band_indices, code_name, db20, format_figures, index_at, run_cli)
from .noise import (contribution_table, contributions_at, noise_gain, noise_figure_at,
                    read_code_noise, read_contributions)
from .twoport import (greatest_db, greatest_s11_db, group_delay, least_rollett_k,
                      least_s21_db, least_step_db, peak_frequency, phase_spread_deg,
                      read_two_port)
from .wrdata import read_table

OUTP_VECTOR = "v(xdut.outp)"


def s21_at(two_port, frequency):
    return two_port.s21[index_at(two_port.frequency, frequency, two_port.network.name)]


def gain_db_at(two_port, frequency):
    return float(db20(s21_at(two_port, frequency)))


def s11_db_at(two_port, frequency):
    return float(db20(two_port.s11[index_at(two_port.frequency, frequency, two_port.network.name)]))


def band_s11(two_port):
    return two_port.s11[band_indices(two_port.frequency, what=two_port.network.name)]


def band_s21(two_port):
    return two_port.s21[band_indices(two_port.frequency, what=two_port.network.name)]


def band_part(two_port, name):
    return getattr(two_port, name)[band_indices(two_port.frequency, what=two_port.network.name)]


def band_group_delay(two_port):
    """Group delay in ns over the band, taken on the whole band sweep."""
    delay = group_delay(two_port.frequency, two_port.s21) * 1e9
    return delay[band_indices(two_port.frequency, what=two_port.network.name)]


def effective_k(gain_low, gain_high, m2_fingers, code=LAST_CODE):
    """k_eff from the linear |S21| at code 0 and a code of one-finger units, alpha = code / M2 fingers."""
    if m2_fingers <= 0:
        raise MeasureError(f"--m2-fingers must be positive, not {m2_fingers}")
    alpha = code / m2_fingers
    return ((1.0 + alpha) * gain_high / gain_low - 1.0) / alpha


def peak_ghz(two_port, code, warnings=None):
    peak, at_end = peak_frequency(two_port.frequency, db20(two_port.s21))
    if at_end and warnings is not None:
        warnings.append(f"code {code:02d} gain peak at the end of the band sweep, "
                        f"{peak / 1e9:.4f} GHz")
    return peak / 1e9


def outp_gain(rundir, frequency=BAND_CENTRE):
    """|V(OUTP)| of the code 0 port 1 drive, the gain from the 1 V open-circuit source."""
    path = Path(rundir) / "ac_outp_c00.dat"
    table = read_table(path, "frequency", complex_vectors=True)
    if table.names != [OUTP_VECTOR]:
        raise MeasureError(
            f"{path}: vectors are {', '.join(table.names)}, expected {OUTP_VECTOR} alone"
        )
    return float(abs(table.vector(OUTP_VECTOR)[index_at(table.scale, frequency, str(path))]))


# -----------------------------------------------------------------------------
# One code
# -----------------------------------------------------------------------------

def measure_code(rundir, code):
    """Band and wide two-ports and the noise figure at 2.44 GHz of one code."""
    band = read_two_port(rundir, "band", code)
    wide = read_two_port(rundir, "wide", code)
    noise = read_code_noise(rundir, code)
    try:
        nf_db = noise_figure_at(noise, band.port1, BAND_CENTRE)
    except MeasureError as error:
        raise MeasureError(f"{rundir}: code {code:02d}: {error}") from None
    return {"band": band, "wide": wide, "noise": noise, "nf_db": nf_db}


def contribution_report(rundir, code, measured):
    path = Path(rundir) / f"noise_contrib_{code_name(code)}.dat"
    if not path.exists():
        return None
    frequency, densities = read_contributions(path)
    noise = measured["noise"]
    gains = noise_gain(noise, measured["band"].port1)
    index = index_at(noise.frequency, BAND_CENTRE, "noise sweep")
    try:
        rows = contributions_at(frequency, densities, noise.density[index], gains[index],
                                BAND_CENTRE)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None
    return contribution_table(rows, code, BAND_CENTRE)


# -----------------------------------------------------------------------------
# All codes
# -----------------------------------------------------------------------------

def rf_figures(rundir, m2_fingers=2, warnings=None):
    """Figures of a whole rf run, and the contribution tables to write beside it."""
    rundir = Path(rundir)
    if not rundir.is_dir():
        raise MeasureError(f"missing run folder {rundir}")
    measured = [measure_code(rundir, code) for code in CODES]
    bands = [entry["band"] for entry in measured]
    first, last = bands[0], bands[-1]

    centre_gains = [gain_db_at(band, BAND_CENTRE) for band in bands]
    nf_first, nf_last = measured[0]["nf_db"], measured[-1]["nf_db"]

    spreads = {name: phase_spread_deg([s21_at(band, frequency) for band in bands])
               for name, frequency in (("2p40", BAND_LOW), ("2p44", BAND_CENTRE),
                                       ("2p48", BAND_HIGH))}
    before_last = LAST_CODE - 1
    first_db = db20(band_s21(first))
    delays = [band_group_delay(band) for band in bands]
    centre = index_at(first.frequency, BAND_CENTRE, first.network.name)
    band_start = band_indices(first.frequency, what=first.network.name)[0]

    figures = {
        "s21_db":             least_s21_db(band_s21(first)),
        "range_db":           centre_gains[0] - centre_gains[-1],
        "step_db":            least_step_db(centre_gains),
        "nf_db":              nf_first,
        "nf_rise_db":         nf_last - nf_first,
        "s11_db":             greatest_s11_db([band_s11(band) for band in bands]),
        "rollett_k":          least_rollett_k(bands + [entry["wide"] for entry in measured]),
        "k_eff":              effective_k(10 ** (centre_gains[0] / 20),
                                          10 ** (centre_gains[-1] / 20), m2_fingers),
        "s21_2p40_db":        gain_db_at(first, BAND_LOW),
        "s21_2p44_db":        centre_gains[0],
        "s21_2p48_db":        gain_db_at(first, BAND_HIGH),
        "f_peak_ghz":         peak_ghz(first, 0, warnings),
        "nf_last_db":         nf_last,
        "s21_last_db":        centre_gains[-1],
        "range_c30_db":       centre_gains[0] - centre_gains[before_last],
        "nf_rise_c30_db":     measured[before_last]["nf_db"] - nf_first,
        "s11_c0_db":          s11_db_at(first, BAND_CENTRE),
        "step_7_8_db":        centre_gains[7] - centre_gains[8],
        "step_15_16_db":      centre_gains[15] - centre_gains[16],
        "f_peak_last_ghz":    peak_ghz(last, LAST_CODE, warnings),
        "range_2p40_db":      gain_db_at(first, BAND_LOW) - gain_db_at(last, BAND_LOW),
        "range_2p48_db":      gain_db_at(first, BAND_HIGH) - gain_db_at(last, BAND_HIGH),
        "phase_spread_deg":   spreads["2p44"],
        "phase_spread_2p40_deg": spreads["2p40"],
        "phase_spread_2p48_deg": spreads["2p48"],
        "av_outp":            outp_gain(rundir),
        "s21_flatness_db":    float(np.max(first_db) - np.min(first_db)),
        "s22_db":             greatest_db([band_part(band, "s22") for band in bands]),
        "s12_db":             greatest_db([band_part(band, "s12") for band in bands]),
        "gd_c00_ns":          float(delays[0][centre - band_start]),
        "gd_last_ns":         float(delays[-1][centre - band_start]),
        "gd_ripple_ns":       float(np.max(np.concatenate(delays)) - np.min(np.concatenate(delays))),
    }

    tables = {}
    for code, entry in zip(CODES, measured):
        table = contribution_report(rundir, code, entry)
        if table is not None:
            tables[rundir / f"noise_contrib_{code_name(code)}.txt"] = table
    return figures, tables


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.rf", description="Figures of the rf bench.")
    parser.add_argument("rundir", type=Path)
    parser.add_argument("--m2-fingers", type=int, default=2,
                        help="fingers of the main cascode M2, for k_eff (default 2)")
    arguments = parser.parse_args(argv)

    def body():
        warnings = []
        figures, tables = rf_figures(arguments.rundir, arguments.m2_fingers, warnings)
        format_figures(figures)
        for path, text in tables.items():
            path.write_text(text)
        for warning in warnings:
            print(f"measure.rf: warning: {warning}", file=sys.stderr)
        return figures

    return run_cli("measure.rf", body)


if __name__ == "__main__":
    sys.exit(main())
