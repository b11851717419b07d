# =============================================================================
# measure/noise.py : noise figure and per-device noise shares
# =============================================================================
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .common import MeasureError, code_name, index_at, match_points
from .wrdata import read_table

BOLTZMANN = 1.380649e-23
T0 = 290.0
SOURCE_RESISTANCE = 50.0
SOURCE_NOISE = 4.0 * BOLTZMANN * T0 * SOURCE_RESISTANCE

TOTAL_COLUMN = "onoise_spectrum"


@dataclass
class NoiseSweep:
    frequency: np.ndarray
    density: np.ndarray


def read_noise(path):
    """Output noise density (V/sqrt(Hz)) from noise_cNN.dat."""
    table = read_table(path, "frequency")
    if table.names != [TOTAL_COLUMN]:
        raise MeasureError(
            f"{path}: columns are {', '.join(table.names)}, expected {TOTAL_COLUMN} alone"
        )
    return NoiseSweep(table.scale, table.vector(TOTAL_COLUMN))


def noise_factor(output_density, gain):
    """F from the output density and the voltage gain from the port 1 source."""
    gain_power = np.abs(np.asarray(gain)) ** 2
    if np.any(gain_power == 0.0):
        raise MeasureError("zero gain from port 1, no noise figure")
    return 1.0 + np.asarray(output_density) ** 2 / (SOURCE_NOISE * gain_power)


def noise_figure_db(output_density, gain):
    return 10.0 * np.log10(noise_factor(output_density, gain))


def noise_gain(noise, port1):
    """V(NODE2) of the port 1 drive at each noise frequency."""
    indices = match_points(noise.frequency, port1.frequency, "noise sweep", "band AC sweep")
    return port1.v2[indices]


def noise_figure_at(noise, port1, frequency):
    gains = noise_gain(noise, port1)
    index = index_at(noise.frequency, frequency, "noise sweep")
    return float(noise_figure_db(noise.density[index], gains[index]))


def read_code_noise(rundir, code):
    return read_noise(Path(rundir) / f"noise_{code_name(code)}.dat")


# -----------------------------------------------------------------------------
# Per-device contributions
# -----------------------------------------------------------------------------

def device_columns(names):
    """Map device to column for whole-device totals among noise1 vector names.

    Resistors give onoise_<device> with _thermal and _1overf parts, BSIM4
    devices onoise.<device> with .id, .rd, .1overf and so on. A part is told
    from a total by extending another column's name by one undotted word.
    """
    candidates = [
        name for name in names
        if (name.startswith("onoise_") or name.startswith("onoise."))
        and name != TOTAL_COLUMN and not name.startswith("onoise_total")
    ]
    chosen = set(candidates)
    devices = {}
    for name in candidates:
        is_part = False
        for parent in chosen:
            if parent != name and len(name) > len(parent) + 1 and name.startswith(parent):
                rest = name[len(parent):]
                if rest[0] in "_." and "." not in rest[1:]:
                    is_part = True
                    break
        if not is_part:
            devices[name[len("onoise_"):]] = name
    return devices


def read_contributions(path):
    """Frequency and {device: output noise density} from noise_contrib_cNN.dat."""
    table = read_table(path, "frequency")
    devices = device_columns(table.names)
    if not devices:
        raise MeasureError(f"{path}: no onoise_<device> columns")
    return table.scale, {device: table.vector(column) for device, column in devices.items()}


@dataclass
class Contribution:
    device: str
    density: float
    share_percent: float
    noise_factor_part: float


def contributions_at(frequency, densities, output_density, gain, at):
    """Devices at one frequency, largest first, as shares of N_out and of F - 1."""
    index = index_at(frequency, at, "noise contribution sweep")
    total_power = float(output_density) ** 2
    if total_power == 0.0:
        raise MeasureError("zero output noise, no shares to give")
    gain_power = abs(gain) ** 2
    if gain_power == 0.0:
        raise MeasureError("zero gain from port 1, no noise figure")
    rows = []
    for device, density in densities.items():
        power = float(density[index]) ** 2
        rows.append(Contribution(
            device=device,
            density=float(density[index]),
            share_percent=100.0 * power / total_power,
            noise_factor_part=power / (SOURCE_NOISE * gain_power),
        ))
    rows.sort(key=lambda row: row.density, reverse=True)
    return rows


def contribution_table(rows, code, at):
    width = max([len("device"), len("total")] + [len(row.device) for row in rows])
    lines = [
        f"Output noise by device, code {code:02d}, {at / 1e9:.4f} GHz",
        "",
        f"{'device':<{width}}  {'nV/rtHz':>10}  {'share %':>8}  {'F-1 part':>10}",
    ]
    for row in rows:
        lines.append(
            f"{row.device:<{width}}  {row.density * 1e9:10.4f}  "
            f"{row.share_percent:8.2f}  {row.noise_factor_part:10.4f}"
        )
    total_share = sum(row.share_percent for row in rows)
    total_part = sum(row.noise_factor_part for row in rows)
    total_density = np.sqrt(sum(row.density ** 2 for row in rows))
    lines.append(
        f"{'total':<{width}}  {total_density * 1e9:10.4f}  {total_share:8.2f}  {total_part:10.4f}"
    )
    return "\n".join(lines) + "\n"
