# =============================================================================
# measure/twoport.py : S-parameters, stability and worst-case picks
# =============================================================================
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import skrf

from .common import FREQUENCY_TOLERANCE, MeasureError, code_name, db20
from .wrdata import read_table

Z0 = 50.0


@dataclass
class PortDrive:
    """Port voltages of one AC sweep, V(NODE1) and V(NODE2)."""
    frequency: np.ndarray
    v1: np.ndarray
    v2: np.ndarray


def read_port_drive(path):
    table = read_table(path, "frequency", complex_vectors=True)
    if len(table.names) != 2:
        raise MeasureError(
            f"{path}: {len(table.names)} complex vectors, expected exactly two (NODE1, NODE2)"
        )
    return PortDrive(table.scale, table.vector(table.names[0]), table.vector(table.names[1]))


def s_matrix(port1, port2):
    """S from the two drives, with AC 1 behind 50 ohm at the driven port."""
    if port1.frequency.shape != port2.frequency.shape or np.any(
        np.abs(port1.frequency - port2.frequency) > FREQUENCY_TOLERANCE
    ):
        raise MeasureError("the port 1 and port 2 sweeps have different frequencies")
    s = np.empty((port1.frequency.size, 2, 2), dtype=complex)
    s[:, 0, 0] = 2.0 * port1.v1 - 1.0
    s[:, 1, 0] = 2.0 * port1.v2
    s[:, 1, 1] = 2.0 * port2.v2 - 1.0
    s[:, 0, 1] = 2.0 * port2.v1
    return s


@dataclass
class TwoPort:
    network: skrf.Network
    port1: PortDrive

    @property
    def frequency(self):
        return self.network.f

    @property
    def s11(self):
        return self.network.s[:, 0, 0]

    @property
    def s21(self):
        return self.network.s[:, 1, 0]

    @property
    def s12(self):
        return self.network.s[:, 0, 1]

    @property
    def s22(self):
        return self.network.s[:, 1, 1]

    @property
    def rollett_k(self):
        with np.errstate(divide="ignore", invalid="ignore"):
            return self.network.stability


def make_two_port(port1, port2, name="two-port"):
    s = s_matrix(port1, port2)
    frequency = skrf.Frequency.from_f(port1.frequency, unit="Hz")
    network = skrf.Network(frequency=frequency, s=s, z0=Z0, name=name)
    return TwoPort(network=network, port1=port1)


def read_two_port(rundir, sweep, code):
    """Two-port of one code from ac_<sweep>_p1_cNN.dat and ac_<sweep>_p2_cNN.dat."""
    rundir = Path(rundir)
    suffix = code_name(code)
    port1 = read_port_drive(rundir / f"ac_{sweep}_p1_{suffix}.dat")
    port2 = read_port_drive(rundir / f"ac_{sweep}_p2_{suffix}.dat")
    try:
        return make_two_port(port1, port2, name=f"ac_{sweep}_{suffix}")
    except MeasureError as error:
        raise MeasureError(f"{rundir}: ac_{sweep} code {suffix}: {error}") from None


# -----------------------------------------------------------------------------
# Worst-case picks
# -----------------------------------------------------------------------------

def _points(values):
    if isinstance(values, (list, tuple)):
        parts = [np.ravel(np.asarray(part)) for part in values]
        flat = np.concatenate(parts) if parts else np.empty(0)
    else:
        flat = np.ravel(np.asarray(values))
    if flat.size == 0:
        raise MeasureError("no points to pick a worst case from")
    return flat


def least_s21_db(s21):
    """Least |S21| in dB over every point given (an array or a list of arrays)."""
    return float(np.min(db20(_points(s21))))


def greatest_s11_db(s11):
    """Greatest |S11| in dB over every point given."""
    return float(np.max(db20(_points(s11))))


def least_rollett_k(two_ports):
    """Least Rollett K over every point of every two-port given."""
    if not two_ports:
        raise MeasureError("no two-ports to take a Rollett K from")
    return float(np.min(np.concatenate([np.real(part.rollett_k) for part in two_ports])))


def least_step_db(s21_db_by_code):
    """Smallest fall S21(c) - S21(c+1) in dB; negative where gain rises with code."""
    gains = np.asarray(s21_db_by_code, dtype=float)
    if gains.size < 2:
        raise MeasureError("a step needs at least two codes")
    return float(np.min(gains[:-1] - gains[1:]))


def phase_spread_deg(s21_by_code):
    """Greatest less least phase of S21 in degrees over the codes given."""
    values = np.asarray(s21_by_code, dtype=complex)
    if values.size < 2:
        raise MeasureError("a phase spread needs at least two codes")

    # Unwrapping in code order is safe while neighbouring codes differ by less than
    # 180 degrees, which a one-code gain step stays far below. A larger step would be
    # read as a wrap and under-state the spread.
    phases = np.degrees(np.unwrap(np.angle(values)))
    spread = float(np.max(phases) - np.min(phases))
    if spread > 360.0:
        raise MeasureError(f"S21 phase turns more than once over the codes ({spread:.1f} deg)")
    return spread


def greatest_db(values):
    """Greatest magnitude in dB over every point given (S22, S12)."""
    return float(np.max(db20(_points(values))))


def group_delay(frequency, s21):
    """Group delay -d(phase)/d(omega) in seconds at every point of one sweep."""
    frequency = np.asarray(frequency, dtype=float)
    if frequency.size < 3:
        raise MeasureError("a group delay needs at least three frequency points")
    phase = np.unwrap(np.angle(np.asarray(s21, dtype=complex)))
    return -np.gradient(phase, 2.0 * np.pi * frequency)


# -----------------------------------------------------------------------------
# Peak of the gain
# -----------------------------------------------------------------------------

def peak_frequency(frequency, gain_db):
    """Frequency of the greatest gain, refined by a parabola through three points.

    Returns (frequency, at_end); at an end of the sweep the end point is returned.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    if frequency.size == 0:
        raise MeasureError("no points to find a gain peak in")
    index = int(np.argmax(gain_db))
    if index == 0 or index == frequency.size - 1:
        return float(frequency[index]), True

    x = frequency[index - 1:index + 2]
    y = gain_db[index - 1:index + 2]
    # Vertex of the parabola through three points of any spacing
    numerator = (x[1] - x[0]) ** 2 * (y[1] - y[2]) - (x[1] - x[2]) ** 2 * (y[1] - y[0])
    denominator = (x[1] - x[0]) * (y[1] - y[2]) - (x[1] - x[2]) * (y[1] - y[0])
    if denominator == 0.0:
        return float(x[1]), False
    return float(x[1] - 0.5 * numerator / denominator), False
