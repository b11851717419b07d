# =============================================================================
# measure/modelfit.py : model parameters from the block testbenches
# =============================================================================
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares, minimize_scalar

from .common import MeasureError

BOLTZMANN = 1.380649e-23
T0 = 290.0
SOURCE_RESISTANCE = 50.0
W0 = 1.5331e10            # 2 pi 2.44 GHz, as `W0 in model/vglna.va

FIT_LOW = 2.2e9
FIT_HIGH = 2.7e9

# The tank is fitted up to 3.0 GHz, so that at ff, where it peaks near 2.8 GHz,
# the fit holds its -3 dB points and with them its Q.
TANK_LOW = 2.2e9
TANK_HIGH = 3.0e9

# The reverse responses at X only set the drains' admittance, which the tank
# fit takes up again, so they are weighted a tenth of the path to the input.
X_WEIGHT = 0.1


def fit_band(frequency, low=FIT_LOW, high=FIT_HIGH):
    inside = (frequency >= low - 1.0) & (frequency <= high + 1.0)
    if np.count_nonzero(inside) < 8:
        raise MeasureError(f"fewer than 8 points between {low / 1e9} and {high / 1e9} GHz")
    return inside


def series_rl(frequency, impedance):
    """R and L of an impedance that should be R + jwL."""
    omega = 2 * np.pi * frequency
    resistance, inductance = np.mean(impedance.real), np.mean(impedance.imag / omega)
    spread = np.max(np.abs(impedance - (resistance + 1j * omega * inductance)))
    if spread > 1e-6 * np.max(np.abs(impedance)):
        raise MeasureError(f"coil impedance is not R + jwL (spread {spread:.3g} ohm)")
    return float(resistance), float(inductance)


# -----------------------------------------------------------------------------
# Nodal analysis
# -----------------------------------------------------------------------------

class Nodal:
    """Admittance matrix over a frequency sweep; node None is AC ground."""

    def __init__(self, frequency, nodes):
        self.s = 2j * np.pi * np.asarray(frequency, dtype=float)
        self.index = {name: number for number, name in enumerate(nodes)}
        self.y = np.zeros((self.s.size, len(nodes), len(nodes)), dtype=complex)

    def admittance(self, a, b, value):
        for first, second, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
            if first is not None and second is not None:
                self.y[:, self.index[first], self.index[second]] += sign * value

    def transconductance(self, out_from, out_to, plus, minus, value):
        """Current value * V(plus, minus) from node out_from to node out_to."""
        for node, sign in ((out_from, 1), (out_to, -1)):
            if node is None:
                continue
            for control, polarity in ((plus, 1), (minus, -1)):
                if control is not None:
                    self.y[:, self.index[node], self.index[control]] += sign * polarity * value

    def injection(self, node, value=1.0):
        vector = np.zeros((self.s.size, len(self.index)), dtype=complex)
        vector[:, self.index[node]] = value
        return vector

    def solve(self, currents):
        return np.linalg.solve(self.y, currents[..., None])[..., 0]


# -----------------------------------------------------------------------------
# Coils
# -----------------------------------------------------------------------------

@dataclass
class Coils:
    lg: float
    rlg: float
    ldeg: float
    rdeg: float
    lp: float
    rp: float
    ls: float
    rs: float
    k: float

    def z_transformer(self, frequency, k=None):
        k = self.k if k is None else k
        s = 2j * np.pi * np.asarray(frequency)
        mutual = k * np.sqrt(self.lp * self.ls)
        z = np.empty((s.size, 2, 2), dtype=complex)
        z[:, 0, 0] = self.rp + s * self.lp
        z[:, 1, 1] = self.rs + s * self.ls
        z[:, 0, 1] = z[:, 1, 0] = s * mutual
        return z


def fit_coils(frequency, z_gate, z_deg, z_matrix):
    """Coils from 1 A drives; z_matrix[:, i, j] is V(i) for the drive at j."""
    rlg, lg = series_rl(frequency, z_gate)
    rdeg, ldeg = series_rl(frequency, z_deg)
    rp, lp = series_rl(frequency, z_matrix[:, 0, 0])
    rs, ls = series_rl(frequency, z_matrix[:, 1, 1])
    omega = 2 * np.pi * frequency
    mutual = np.mean(z_matrix[:, 1, 0].imag / omega)
    return Coils(lg, rlg, ldeg, rdeg, lp, rp, ls, rs, float(mutual / np.sqrt(lp * ls)))


# -----------------------------------------------------------------------------
# Buffer
# -----------------------------------------------------------------------------

@dataclass
class Buffer:
    abuf: float
    rbuf: float
    csrc: float
    cbuf: float
    vnbuf: float = 0.0

    def z_out(self, frequency):
        s = 2j * np.pi * np.asarray(frequency)
        return self.rbuf / (1 + s * self.rbuf * self.csrc) + 1 / (s * self.cbuf)

    def gain(self, frequency, load=SOURCE_RESISTANCE):
        """V(RFOUT) over V(OUTP) into the load."""
        s = 2j * np.pi * np.asarray(frequency)
        open_circuit = self.abuf / (1 + s * self.rbuf * self.csrc)
        return open_circuit * load / (load + self.z_out(frequency))


def fit_buffer(frequency, gain, z_out, noise_frequency, noise_density, load=SOURCE_RESISTANCE):
    """Follower from its gain and output impedance into the load, and its noise."""
    s = 2j * np.pi * frequency

    def residual(p):
        rbuf, csrc, cbuf = p[0], p[1] * 1e-12, p[2] * 1e-12
        model = rbuf / (1 + s * rbuf * csrc) + 1 / (s * cbuf)
        error = (model - z_out) / load
        return np.concatenate([error.real, error.imag])

    fit = least_squares(residual, [50.0, 0.2, 10.0], bounds=([1.0, 0.0, 0.1], [1e4, 10.0, 1e3]))
    buffer = Buffer(1.0, fit.x[0], fit.x[1] * 1e-12, fit.x[2] * 1e-12)
    shape = buffer.gain(frequency, load)
    scale = np.sum(gain * np.conj(shape)) / np.sum(np.abs(shape) ** 2)
    buffer.abuf = float(np.abs(scale))
    index = int(np.argmin(np.abs(frequency - noise_frequency)))
    buffer.vnbuf = float(noise_density ** 2 * np.abs(buffer.abuf / gain[index]) ** 2)
    return buffer


# -----------------------------------------------------------------------------
# Input stage and cascode split, one code
# -----------------------------------------------------------------------------

INPUT_NODES = ("rfin", "g", "s", "x")


@dataclass
class Drive:
    lg: float
    rlg: float
    ldeg: float
    rdeg: float
    rin: float = 0.0
    rbias: float = 10e3
    cgs: float = 0.3e-12
    cgd: float = 30e-15
    gm1: float = 25e-3
    cm1: float = 0.0
    cx: float = 0.5e-12
    gx: float = 20e-3
    alpha: float = 0.0
    bxp: float = 0.0
    bxs: float = 0.0
    grp: float = 0.0
    crp: float = 0.0
    grs: float = 0.0
    crs: float = 0.0
    gamma1: float = 1.0
    gammac: float = 1.0

    @property
    def gxp(self):
        return self.gx / (1 + self.alpha)

    @property
    def gxs(self):
        return self.gx * self.alpha / (1 + self.alpha)

    def stamp(self, net, outp, outs):
        """Input loop, M1, X and the cascodes into net; outp and outs may be ground."""
        s = net.s
        net.admittance("rfin", "g", 1 / (self.rlg + self.rin + s * self.lg))
        net.admittance("g", None, 1 / self.rbias)
        net.admittance("g", "s", s * self.cgs)
        net.admittance("g", "x", s * self.cgd)
        net.transconductance("x", "s", "g", "s", self.gm1 + s * self.cm1)
        net.admittance("s", None, 1 / (self.rdeg + s * self.ldeg))
        net.admittance("x", None, s * self.cx)
        net.transconductance("x", outp, "x", None, self.gxp + s * self.bxp)
        net.transconductance("x", outs, "x", None, self.gxs + s * self.bxs)
        net.admittance(outp, "x", self.grp + s * self.crp)
        net.admittance(outs, "x", self.grs + s * self.crs)

    def network(self, frequency, source=SOURCE_RESISTANCE):
        net = Nodal(frequency, INPUT_NODES)
        net.admittance("rfin", None, 1 / source)
        self.stamp(net, None, None)
        return net

    def drain_currents(self, net, voltages, drains=(0.0, 0.0)):
        """Currents into the OUTP and OUTS drains from their nodes (held at drains)."""
        s = net.s
        v_x = voltages[:, net.index["x"]]
        i_outp = -(self.gxp + s * self.bxp) * v_x + (self.grp + s * self.crp) * (drains[0] - v_x)
        i_outs = -(self.gxs + s * self.bxs) * v_x + (self.grs + s * self.crs) * (drains[1] - v_x)
        return i_outp, i_outs

    def respond(self, frequency, source_emf=0.0, drains=(0.0, 0.0), source=SOURCE_RESISTANCE):
        """V(RFIN), V(X) and the drain currents with the drains held at given voltages."""
        net = self.network(frequency, source)
        s = net.s
        currents = net.injection("rfin", source_emf / source)
        currents[:, net.index["x"]] += ((self.grp + s * self.crp) * drains[0]
                                        + (self.grs + s * self.crs) * drains[1])
        voltages = net.solve(currents)
        i_outp, i_outs = self.drain_currents(net, voltages, drains)
        return voltages[:, net.index["rfin"]], voltages[:, net.index["x"]], i_outp, i_outs

    def z_in(self, frequency, source=SOURCE_RESISTANCE):
        v_rfin, _, _, _ = self.respond(frequency, 1.0, source=source)
        return v_rfin * source / (1 - v_rfin)

    def drain_admittance(self, frequency, source=SOURCE_RESISTANCE):
        """2x2 admittance of the drains into the stage, input ended in the source."""
        y = np.empty((np.size(frequency), 2, 2), dtype=complex)
        for column, drains in enumerate(((1.0, 0.0), (0.0, 1.0))):
            _, _, i_outp, i_outs = self.respond(frequency, 0.0, drains, source)
            y[:, 0, column], y[:, 1, column] = i_outp, i_outs
        return y

    def noise_parts(self, frequency, temperature, outp_noise=0.0, outs_noise=0.0):
        """Power densities of the OUTP, OUTS and summed drain currents, drains at AC ground.

        Returned as (fixed, per gamma1, per gammac), each of shape (n, 3), so
        that the densities are fixed + gamma1 * first + gammac * second.
        outp_noise and outs_noise are the drains' own conductance noise (A^2/Hz).
        """
        four_kt = 4 * BOLTZMANN * temperature
        net = self.network(frequency)
        s = net.s
        sources = []                    # injection, direct drain currents, density, part
        gate = 1 / (self.rlg + self.rin + s * self.lg)
        sources.append((net.injection("g", gate) - net.injection("rfin", gate), (0, 0),
                        four_kt * self.rlg, 0))
        sources.append((net.injection("g"), (0, 0), four_kt / self.rbias, 0))
        degeneration = 1 / (self.rdeg + s * self.ldeg)
        sources.append((net.injection("s", degeneration), (0, 0), four_kt * self.rdeg, 0))
        sources.append((net.injection("s") - net.injection("x"), (0, 0),
                        four_kt * self.gm1, 1))
        sources.append((net.injection("x"), (1, 0), four_kt * self.gxp, 2))
        sources.append((net.injection("x"), (0, 1), four_kt * self.gxs, 2))
        parts = np.zeros((3, net.s.size, 3))
        for injection, direct, density, kind in sources:
            voltages = net.solve(injection)
            i_outp, i_outs = self.drain_currents(net, voltages)
            i_outp, i_outs = i_outp + direct[0], i_outs + direct[1]
            parts[kind] += density * np.abs(np.stack([i_outp, i_outs, i_outp + i_outs], 1)) ** 2
        outp_noise, outs_noise = np.broadcast_arrays(outp_noise, outs_noise, net.s.real)[:2]
        parts[0] += np.stack([outp_noise, outs_noise, outp_noise + outs_noise], 1)
        return parts


INPUT_PARAMETERS = {          # name: (start, scale, lower, upper)
    "rin":   (0.0, 1.0, -50.0, 50.0),
    "rbias": (10.0, 1e3, 0.1, 1e4),
    "cgs":   (0.3, 1e-12, 0.01, 5.0),
    "cgd":   (30.0, 1e-15, 0.0, 500.0),
    "gm1":   (25.0, 1e-3, 1.0, 500.0),
    "cm1":   (0.0, 1e-15, -1e3, 1e3),
    "cx":    (0.5, 1e-12, -5.0, 5.0),
    "grp":   (0.5, 1e-3, -50.0, 50.0),
    "crp":   (10.0, 1e-15, -1e3, 1e3),
    "grs":   (0.5, 1e-3, -50.0, 50.0),
    "crs":   (100.0, 1e-15, -1e3, 1e3),
}


def cascode_admittances(frequency, current, x_voltage, inside):
    """g + jwb of a drain current over -V(X), least squares in the fit band."""
    omega = 2 * np.pi * frequency[inside]
    ratio = current[inside] / -x_voltage[inside]
    return float(np.mean(ratio.real)), float(np.sum(ratio.imag * omega) / np.sum(omega ** 2))


@dataclass
class InputResponses:
    """One code of the input testbench; reverse_* are per volt on that drain."""
    frequency: np.ndarray
    v_rfin: np.ndarray
    i_outp: np.ndarray
    i_outs: np.ndarray
    v_x: np.ndarray
    reverse_p_rfin: np.ndarray
    reverse_p_x: np.ndarray
    reverse_s_rfin: np.ndarray
    reverse_s_x: np.ndarray


def fit_drive(data, coils, swing, start=None, source=SOURCE_RESISTANCE):
    """Input stage of one code from the input testbench (1 V behind the source).

    The gate coil and the degeneration are the coil block's. The reverse
    responses are weighted by swing, the drain voltages (OUTP, OUTS) per volt
    of source that the tank gives them, so each residual reads as an error
    of the amplifier's input reflection.
    """
    frequency = data.frequency
    inside = fit_band(frequency)
    f = frequency[inside]
    gfp, bfp = cascode_admittances(frequency, data.i_outp, data.v_x, inside)
    gfs, bfs = cascode_admittances(frequency, data.i_outs, data.v_x, inside)
    names = list(INPUT_PARAMETERS)
    scales = np.array([INPUT_PARAMETERS[name][1] for name in names])
    i_sum = (data.i_outp + data.i_outs)[inside]
    v_x = data.v_x[inside]
    swing_p, swing_s = swing[0][inside], swing[1][inside]

    def drive(p):
        values = dict(zip(names, p * scales))
        gxp, gxs = gfp - values["grp"], gfs - values["grs"]
        if gxp <= 0:
            raise MeasureError(f"OUTP cascode conductance {gxp:.3g} S is not positive")
        alpha = max(gxs / gxp, 0.0)
        return Drive(coils.lg, coils.rlg, coils.ldeg, coils.rdeg, gx=gxp + gxs, alpha=alpha,
                     bxp=bfp - values["crp"], bxs=bfs - values["crs"], **values)

    def residual(p):
        model = drive(p)
        v_rfin, x, i_outp, i_outs = model.respond(f, 1.0, source=source)
        rev_p_rfin, rev_p_x, _, _ = model.respond(f, 0.0, (1.0, 0.0), source)
        rev_s_rfin, rev_s_x, _, _ = model.respond(f, 0.0, (0.0, 1.0), source)
        parts = [2 * (v_rfin - data.v_rfin[inside]),
                 (i_outp + i_outs - i_sum) / np.abs(i_sum),
                 (x - v_x) / np.abs(v_x),
                 2 * swing_p * (rev_p_rfin - data.reverse_p_rfin[inside]),
                 2 * swing_s * (rev_s_rfin - data.reverse_s_rfin[inside]),
                 X_WEIGHT * swing_p * (rev_p_x - data.reverse_p_x[inside]) / np.abs(v_x),
                 X_WEIGHT * swing_s * (rev_s_x - data.reverse_s_x[inside]) / np.abs(v_x)]
        error = np.concatenate(parts)
        return np.concatenate([error.real, error.imag])

    if start is None:
        first = np.array([INPUT_PARAMETERS[name][0] for name in names])
    else:
        first = np.array([getattr(start, name) for name in names]) / scales
    lower = np.array([INPUT_PARAMETERS[name][2] for name in names])
    upper = np.array([INPUT_PARAMETERS[name][3] for name in names])
    first = np.clip(first, lower + 1e-9 * (upper - lower), upper - 1e-9 * (upper - lower))
    fit = least_squares(residual, first, bounds=(lower, upper), x_scale="jac")
    if not fit.success:
        raise MeasureError(f"input stage fit failed: {fit.message}")
    return drive(fit.x)


# -----------------------------------------------------------------------------
# Noise: one gamma1 and one gammac for every code
# -----------------------------------------------------------------------------

def drain_noise(admittance, frequency, temperature):
    """Noise (A^2/Hz) into the OUTP and OUTS shorts from the drains' own conductances."""
    four_kt = 4 * BOLTZMANN * temperature
    g_pp, g_pp2, _, _ = admittance.terms["pp"]
    phase = series_rc(frequency, admittance.rph, admittance.cph).real
    return four_kt * abs(g_pp + g_pp2), four_kt * (abs(admittance.terms["ss"][0]) + phase)


def noise_model(drive, admittance, frequency, temperature):
    return drive.noise_parts(frequency, temperature,
                             *drain_noise(admittance, frequency, temperature))


def fit_noise(drives, admittances, frequency, densities, temperature):
    """gamma1 and gammac from the drain-current noise of every code.

    densities[code] is (n, 3): the OUTP, OUTS and summed drain-current noise
    (A/sqrt(Hz)) at the frequencies given. Each density is weighted by its
    own size, so every code and every drain counts alike.
    """
    rows, targets = [], []
    for code, drive in enumerate(drives):
        fixed, first, second = noise_model(drive, admittances[code], frequency, temperature)
        measured = np.asarray(densities[code]) ** 2
        weight = 1 / measured
        rows.append(np.stack([(first * weight).ravel(), (second * weight).ravel()], 1))
        targets.append(((measured - fixed) * weight).ravel())
    (gamma1, gammac), *_ = np.linalg.lstsq(np.concatenate(rows), np.concatenate(targets),
                                          rcond=None)
    if gamma1 <= 0 or gammac < 0:
        raise MeasureError(f"noise fit gives gamma1 {gamma1:.3g} and gammac {gammac:.3g}")
    for drive in drives:
        drive.gamma1, drive.gammac = float(gamma1), float(gammac)
    return float(gamma1), float(gammac)


def noise_error_db(drives, admittances, frequency, densities, temperature):
    """Greatest error of the fitted drain-current noise densities over every code, in dB."""
    worst = 0.0
    for code, drive in enumerate(drives):
        fixed, first, second = noise_model(drive, admittances[code], frequency, temperature)
        model = fixed + drive.gamma1 * first + drive.gammac * second
        error = 10 * np.log10(model / np.asarray(densities[code]) ** 2)
        worst = max(worst, float(np.max(np.abs(error))))
    return worst


# -----------------------------------------------------------------------------
# Tank: transformer k and the drains' admittance, per code
# -----------------------------------------------------------------------------

ENTRIES = {"pp": (0, 0), "ps": (0, 1), "sp": (1, 0), "ss": (1, 1)}


def series_rc(frequency, resistance, capacitance):
    s = 2j * np.pi * np.asarray(frequency)
    return s * capacitance / (1 + s * resistance * capacitance)


@dataclass
class DrainAdmittance:
    terms: dict = field(default_factory=dict)    # name: (g, g2, c, c2)
    rph: float = 50.0                            # phase network on OUTS, series R and C
    cph: float = 0.0

    def matrix(self, frequency):
        omega = 2 * np.pi * np.asarray(frequency)
        ratio = (omega / W0) ** 2
        y = np.zeros((omega.size, 2, 2), dtype=complex)
        for name, (i, j) in ENTRIES.items():
            g, g2, c, c2 = self.terms[name]
            y[:, i, j] = g + g2 * ratio + 1j * omega * (c + c2 * ratio)
        y[:, 1, 1] += series_rc(frequency, self.rph, self.cph)
        return y


def fit_entry(frequency, admittance, second_order):
    omega = 2 * np.pi * frequency
    ratio = (omega / W0) ** 2
    if second_order:
        real = np.linalg.lstsq(np.stack([np.ones_like(ratio), ratio], 1), admittance.real,
                               rcond=None)[0]
        imag = np.linalg.lstsq(np.stack([omega, omega * ratio], 1), admittance.imag, rcond=None)[0]
        return float(real[0]), float(real[1]), float(imag[0]), float(imag[1])
    g = float(np.mean(admittance.real))
    c = float(np.sum(admittance.imag * omega) / np.sum(omega ** 2))
    return g, 0.0, c, 0.0


def core_admittance(frequency, z_matrix, coils, k, stage=None):
    """The drains' admittance once the coils and the input stage are taken out."""
    core = np.linalg.inv(z_matrix) - np.linalg.inv(coils.z_transformer(frequency, k))
    if stage is not None:
        core = core - stage
    return core


def fit_drain_admittance(frequency, z_matrix, coils, k, second_order, inside, stage=None,
                         phase=(50.0, 0.0)):
    """Drains' admittance beyond the coils, the input stage and the phase network.

    Only the V(OUTP) column gets second-order terms. stage is the input
    stage's own 2x2 admittance at the drains, or None.
    """
    core = core_admittance(frequency, z_matrix, coils, k, stage)
    core[:, 1, 1] -= series_rc(frequency, *phase)
    admittance = DrainAdmittance(rph=phase[0], cph=phase[1])
    for name, (i, j) in ENTRIES.items():
        admittance.terms[name] = fit_entry(frequency[inside], core[inside, i, j],
                                           second_order and j == 0)
    return admittance


def tank_z(frequency, admittance, coils, k, stage=None):
    y = admittance.matrix(frequency) + np.linalg.inv(coils.z_transformer(frequency, k))
    if stage is not None:
        y = y + stage
    return np.linalg.inv(y)


def tank_residual(frequency, z_by_code, coils, k, inside, stages, phase=(50.0, 0.0)):
    parts = []
    for code, z_matrix in z_by_code.items():
        stage = stages.get(code)
        admittance = fit_drain_admittance(frequency, z_matrix, coils, k, False, inside, stage,
                                          phase)
        scale = np.abs(z_matrix[inside, 0, 0])[:, None, None]
        parts.append(((tank_z(frequency, admittance, coils, k, stage)[inside]
                       - z_matrix[inside]) / scale).ravel())
    error = np.concatenate(parts)
    return np.concatenate([error.real, error.imag])


def start_phase_network(frequency, core_ss):
    """Series R and C on OUTS, with g + jwc beside them, from one code's OUTS admittance."""
    s = 2j * np.pi * frequency

    def residual(p):
        model = p[0] * 1e-3 + s * p[1] * 1e-12 + series_rc(frequency, p[2], p[3] * 1e-12)
        error = (model - core_ss) / np.abs(core_ss)
        return np.concatenate([error.real, error.imag])

    fit = least_squares(residual, [1.0, 0.5, 50.0, 5.0],
                        bounds=([-50.0, -5.0, 1.0, 0.1], [50.0, 5.0, 1e4, 100.0]))
    return float(fit.x[2]), float(fit.x[3] * 1e-12)


def fit_k(frequency, z_by_code, coils, stages=None):
    """Signed k and the OUTS phase network from the drains' impedance matrices of every code.

    The coupling shows in the transimpedance between OUTS and OUTP, so k is
    searched over both signs with first-order drain admittances, which it
    cannot trade itself against. The phase network's series RC bends the
    OUTS admittance beyond first order, and k takes up that bend (7 percent
    of k at tt) unless the RC is fitted with it, so both are refined together.
    """
    stages = stages or {}
    inside = fit_band(frequency, TANK_LOW, TANK_HIGH)

    def error(k):
        return np.sum(tank_residual(frequency, z_by_code, coils, k, inside, stages) ** 2)

    grid = np.linspace(-0.9, 0.9, 37)
    errors = [error(k) for k in grid]
    best = int(np.argmin(errors))
    bounds = (grid[max(best - 1, 0)], grid[min(best + 1, grid.size - 1)])
    k = minimize_scalar(error, bounds=bounds, method="bounded", options={"xatol": 1e-6}).x

    first = min(z_by_code)
    core = core_admittance(frequency, z_by_code[first], coils, k, stages.get(first))
    rph, cph = start_phase_network(frequency[inside], core[inside, 1, 1])

    def residual(p):
        return tank_residual(frequency, z_by_code, coils, p[0], inside, stages,
                             (p[1], p[2] * 1e-12))

    fit = least_squares(residual, [k, rph, cph * 1e12], x_scale=[0.01, 1.0, 0.1],
                        bounds=([-1.0, 0.1, 0.01], [1.0, 1e4, 100.0]))
    if not fit.success:
        raise MeasureError(f"k and phase network fit failed: {fit.message}")
    return float(fit.x[0]), (float(fit.x[1]), float(fit.x[2] * 1e-12))


def fit_tank(frequency, z_matrix, coils, k, stage=None, phase=(50.0, 0.0)):
    """Second-order drain admittance of one code at the fitted k and phase network."""
    inside = fit_band(frequency, TANK_LOW, TANK_HIGH)
    return fit_drain_admittance(frequency, z_matrix, coils, k, True, inside, stage, phase)


def resonance(frequency, magnitude):
    """Peak frequency (parabola through the top three points) and Q from the -3 dB width."""
    top = int(np.argmax(magnitude))
    if top == 0 or top == magnitude.size - 1:
        raise MeasureError("the tank's peak is at the end of the sweep")
    y0, y1, y2 = np.log(magnitude[top - 1:top + 2])
    shift = 0.5 * (y0 - y2) / (y0 - 2 * y1 + y2)
    step = frequency[top + 1] - frequency[top]
    peak = frequency[top] + shift * step
    level = np.exp(y1 - 0.25 * (y0 - y2) * shift) / np.sqrt(2)
    below = np.flatnonzero(magnitude[:top] < level)
    above = np.flatnonzero(magnitude[top:] < level)
    if below.size == 0 or above.size == 0:
        raise MeasureError("the tank's -3 dB points are outside the sweep")
    i, j = below[-1], top + above[0]
    low = np.interp(level, magnitude[i:i + 2], frequency[i:i + 2])
    high = np.interp(level, magnitude[j - 1:j + 1][::-1], frequency[j - 1:j + 1][::-1])
    return float(peak), float(peak / (high - low))


# -----------------------------------------------------------------------------
# One card as a circuit
# -----------------------------------------------------------------------------

CARD = re.compile(r"^\.model\s+(\S+)\s+vglna_model\b(.*)$", re.IGNORECASE)
ASSIGNMENT = re.compile(r"([A-Za-z]\w*)\s*=\s*([-+0-9.eE]+)")
CARD_NODES = ("rfin", "g", "s", "x", "outp", "outs", "src", "rfout")


def read_cards(path):
    """{card name: {parameter: value}} from a file of vglna_model cards."""
    cards, name = {}, None
    for line in Path(path).read_text().splitlines():
        match = CARD.match(line.strip())
        if match:
            name = match.group(1).lower()
            cards[name], text = {}, match.group(2)
        elif line.startswith("+") and name is not None:
            text = line[1:]
        else:
            if not line.startswith("*"):
                name = None
            continue
        for key, value in ASSIGNMENT.findall(text):
            cards[name][key.lower()] = float(value)
    if not cards:
        raise MeasureError(f"{path}: no vglna_model cards")
    return cards


def card_drive(values):
    return Drive(**{name: values[name] for name in Drive.__dataclass_fields__})


def card_admittance(values):
    terms = {name: tuple(values.get(key, 0.0)
                         for key in (f"g{name}", f"g{name}2", f"c{name}", f"c{name}2"))
             for name in ENTRIES}
    return DrainAdmittance(terms, values["rph"], values["cph"])


def card_coils(values):
    return Coils(values["lg"], values["rlg"], values["ldeg"], values["rdeg"], values["lp"],
                 values["rp"], values["ls"], values["rs"], values["k"])


def card_network(values, frequency, source=SOURCE_RESISTANCE):
    """Whole card with 50 ohm ports at RFIN and RFOUT, VDD and VSS at AC ground."""
    net = Nodal(frequency, CARD_NODES)
    s = net.s
    card_drive(values).stamp(net, "outp", "outs")
    drains = [net.index["outp"], net.index["outs"]]
    net.y[:, drains[0]:drains[1] + 1, drains[0]:drains[1] + 1] += (
        np.linalg.inv(card_coils(values).z_transformer(frequency))
        + card_admittance(values).matrix(frequency))
    net.admittance("src", None, 1 / values["rbuf"] + s * values["csrc"])
    net.transconductance("src", None, "outp", None, -values["abuf"] / values["rbuf"])
    net.admittance("src", "rfout", s * values["cbuf"])
    net.admittance("rfin", None, 1 / source)
    net.admittance("rfout", None, 1 / source)
    return net


def card_s_parameters(values, frequency, source=SOURCE_RESISTANCE):
    """S (n, 2, 2) of one card, from AC 1 behind each 50 ohm port as the benches drive it."""
    net = card_network(values, frequency, source)
    s = np.empty((np.size(frequency), 2, 2), dtype=complex)
    for column, port in enumerate(("rfin", "rfout")):
        voltages = net.solve(net.injection(port, 1 / source))
        v1, v2 = voltages[:, net.index["rfin"]], voltages[:, net.index["rfout"]]
        if column == 0:
            s[:, 0, 0], s[:, 1, 0] = 2 * v1 - 1, 2 * v2
        else:
            s[:, 0, 1], s[:, 1, 1] = 2 * v1, 2 * v2 - 1
    return s


def card_noise_figure(values, frequency, temperature, source=SOURCE_RESISTANCE):
    """Noise figure (dB) of one card with noiseless ports, as the benches take it."""
    net = card_network(values, frequency, source)
    drive = card_drive(values)
    s = net.s
    four_kt = 4 * BOLTZMANN * temperature
    out = net.index["rfout"]
    gain = net.solve(net.injection("rfin", 1 / source))[:, out]

    def injected(*pairs):
        vector = np.zeros((s.size, len(CARD_NODES)), dtype=complex)
        for node, value in pairs:
            vector[:, net.index[node]] += value
        return vector

    gate = 1 / (drive.rlg + drive.rin + s * drive.lg)
    y_coils = np.linalg.inv(card_coils(values).z_transformer(frequency))
    outp_noise, outs_noise = drain_noise(card_admittance(values), frequency, temperature)
    sources = [
        (injected(("g", gate), ("rfin", -gate)), four_kt * drive.rlg),
        (injected(("g", 1.0)), four_kt / drive.rbias),
        (injected(("s", 1 / (drive.rdeg + s * drive.ldeg))), four_kt * drive.rdeg),
        (injected(("s", 1.0), ("x", -1.0)), four_kt * drive.gamma1 * drive.gm1),
        (injected(("x", 1.0), ("outp", -1.0)), four_kt * drive.gammac * drive.gxp),
        (injected(("x", 1.0), ("outs", -1.0)), four_kt * drive.gammac * drive.gxs),
        (injected(("outp", y_coils[:, 0, 0]), ("outs", y_coils[:, 1, 0])), four_kt * values["rp"]),
        (injected(("outp", y_coils[:, 0, 1]), ("outs", y_coils[:, 1, 1])), four_kt * values["rs"]),
        (injected(("outp", 1.0)), outp_noise),
        (injected(("outs", 1.0)), outs_noise),
        (injected(("src", 1.0)), values["vnbuf"] / values["rbuf"] ** 2),
    ]
    density = np.zeros(s.size)
    for vector, power in sources:
        density = density + power * np.abs(net.solve(vector)[:, out]) ** 2
    factor = 1 + density / (4 * BOLTZMANN * T0 * source * np.abs(gain) ** 2)
    return 10 * np.log10(factor)
