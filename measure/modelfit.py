# =============================================================================
# measure/modelfit.py : model parameters from the block testbenches
# =============================================================================
from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import least_squares, minimize_scalar

from .common import MeasureError

BOLTZMANN = 1.380649e-23
SOURCE_RESISTANCE = 50.0
W0 = 1.5331e10            # 2 pi 2.44 GHz, as `W0 in model/vglna.va

FIT_LOW = 2.2e9
FIT_HIGH = 2.7e9

# The tank is fitted up to 3.0 GHz, so that at ff, where it peaks near 2.8 GHz,
# the fit holds its -3 dB points and with them its Q.
TANK_LOW = 2.2e9
TANK_HIGH = 3.0e9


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
# Input loop and cascode split, one code
# -----------------------------------------------------------------------------

@dataclass
class Drive:
    lg: float
    rlg: float
    cgs: float
    gm1: float
    cx: float
    gx: float
    alpha: float
    bxp: float
    bxs: float
    ldeg: float
    rdeg: float
    gamma1: float = 1.0
    gammac: float = 0.0

    def z_in(self, frequency):
        s = 2j * np.pi * np.asarray(frequency)
        z_deg = self.rdeg + s * self.ldeg
        return self.rlg + s * self.lg + 1 / (s * self.cgs) + z_deg * (1 + self.gm1 / (s * self.cgs))

    def x_admittance(self, frequency):
        s = 2j * np.pi * np.asarray(frequency)
        return self.gx + s * (self.bxp + self.bxs + self.cx)

    def drain_currents(self, frequency, source=SOURCE_RESISTANCE):
        """Currents into the OUTP and OUTS drains for 1 V behind the source."""
        s = 2j * np.pi * np.asarray(frequency)
        gate_current = 1 / (source + self.z_in(frequency))
        m1_current = self.gm1 * gate_current / (s * self.cgs)
        x_voltage = -m1_current / self.x_admittance(frequency)
        gxp = self.gx / (1 + self.alpha)
        gxs = self.gx * self.alpha / (1 + self.alpha)
        return -(gxp + s * self.bxp) * x_voltage, -(gxs + s * self.bxs) * x_voltage

    def noise_transfers(self, frequency, source=SOURCE_RESISTANCE):
        """From M1's drain noise and from a loop noise voltage to the summed drain current."""
        s = 2j * np.pi * np.asarray(frequency)
        loop = source + self.z_in(frequency)
        z_deg = self.rdeg + s * self.ldeg
        to_sum = (self.gx + s * (self.bxp + self.bxs)) / self.x_admittance(frequency)
        from_m1 = (1 - self.gm1 * z_deg / (s * self.cgs * loop)) * to_sum
        from_loop = self.gm1 / (s * self.cgs * loop) * to_sum
        return from_m1, from_loop


def cascode_admittances(frequency, current, x_voltage, inside):
    """g + jwb of a drain current over -V(X), least squares in the fit band."""
    omega = 2 * np.pi * frequency[inside]
    ratio = current[inside] / -x_voltage[inside]
    return float(np.mean(ratio.real)), float(np.sum(ratio.imag * omega) / np.sum(omega ** 2))


def fit_drive(frequency, v_rfin, i_outp, i_outs, v_x, coils, source=SOURCE_RESISTANCE):
    """Input loop and split of one code from the input testbench (1 V behind the source)."""
    inside = fit_band(frequency)
    gxp, bxp = cascode_admittances(frequency, i_outp, v_x, inside)
    gxs, bxs = cascode_admittances(frequency, i_outs, v_x, inside)
    if gxp <= 0:
        raise MeasureError(f"OUTP cascode conductance {gxp:.3g} S is not positive")
    alpha = max(gxs / gxp, 0.0)

    z_in = v_rfin / ((1 - v_rfin) / source)
    i_sum = i_outp + i_outs

    def drive(p):
        return Drive(p[0] * 1e-9, p[1], p[2] * 1e-12, p[3] * 1e-3, p[4] * 1e-12, gxp + gxs,
                     alpha, bxp, bxs, coils.ldeg, coils.rdeg)

    def residual(p):
        model = drive(p)
        z_error = (model.z_in(frequency) - z_in)[inside] / source
        outp, outs = model.drain_currents(frequency, source)
        i_error = ((outp + outs) - i_sum)[inside] / np.abs(i_sum[inside])
        return np.concatenate([z_error.real, z_error.imag, i_error.real, i_error.imag])

    start = [coils.lg * 1e9, coils.rlg, 0.35, 40.0, 0.2]
    fit = least_squares(residual, start, x_scale=[1.0, 10.0, 0.1, 10.0, 0.1],
                        bounds=([1.0, 0.0, 0.01, 1.0, -5.0], [30.0, 500.0, 5.0, 500.0, 5.0]))
    if not fit.success:
        raise MeasureError(f"input loop fit failed: {fit.message}")
    return drive(fit.x)


def fit_drive_noise(drive, frequency, density_outp, density_outs, density_sum, temperature):
    """gamma1 and gammac from the drain-current noise densities (A/sqrt(Hz)) at one frequency."""
    four_kt = 4 * BOLTZMANN * temperature
    from_m1, from_loop = drive.noise_transfers(frequency)
    loop_noise = four_kt * (drive.rlg + drive.rdeg) * np.abs(from_loop) ** 2
    m1_noise = density_sum ** 2 - loop_noise
    if m1_noise <= 0:
        raise MeasureError("summed drain noise is below the loop resistances' own")
    drive.gamma1 = float(m1_noise / (four_kt * drive.gm1 * np.abs(from_m1) ** 2))

    outp, outs = drive.drain_currents(frequency)
    share_p = np.abs(outp / (outp + outs)) ** 2
    share_s = np.abs(outs / (outp + outs)) ** 2
    partition = (density_outp ** 2 + density_outs ** 2
                 - (share_p + share_s) * density_sum ** 2) / 2
    weight = drive.gx * drive.alpha / (1 + drive.alpha) ** 2
    drive.gammac = float(max(partition, 0.0) / (four_kt * weight)) if drive.alpha > 0.01 else 0.0
    return drive


# -----------------------------------------------------------------------------
# Tank: transformer k and the drains' admittance, per code
# -----------------------------------------------------------------------------

ENTRIES = {"pp": (0, 0), "ps": (0, 1), "sp": (1, 0), "ss": (1, 1)}


@dataclass
class DrainAdmittance:
    terms: dict = field(default_factory=dict)    # name: (g, g2, c, c2)

    def matrix(self, frequency):
        omega = 2 * np.pi * np.asarray(frequency)
        ratio = (omega / W0) ** 2
        y = np.zeros((omega.size, 2, 2), dtype=complex)
        for name, (i, j) in ENTRIES.items():
            g, g2, c, c2 = self.terms[name]
            y[:, i, j] = g + g2 * ratio + 1j * omega * (c + c2 * ratio)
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


def fit_drain_admittance(frequency, z_matrix, coils, k, second_order, inside):
    """Core admittance at the drains; only the V(OUTP) column gets second-order terms."""
    core = np.linalg.inv(z_matrix) - np.linalg.inv(coils.z_transformer(frequency, k))
    admittance = DrainAdmittance()
    for name, (i, j) in ENTRIES.items():
        admittance.terms[name] = fit_entry(frequency[inside], core[inside, i, j],
                                           second_order and j == 0)
    return admittance


def tank_z(frequency, admittance, coils, k):
    y = admittance.matrix(frequency) + np.linalg.inv(coils.z_transformer(frequency, k))
    return np.linalg.inv(y)


def tank_error(frequency, z_by_code, coils, k, inside, second_order=False):
    total = 0.0
    for z_matrix in z_by_code.values():
        admittance = fit_drain_admittance(frequency, z_matrix, coils, k, second_order, inside)
        scale = np.abs(z_matrix[inside, 0, 0])[:, None, None]
        total += np.sum(np.abs(tank_z(frequency, admittance, coils, k)[inside]
                               - z_matrix[inside]) ** 2 / scale ** 2)
    return total


def fit_k(frequency, z_by_code, coils):
    """Signed k from the drains' impedance matrices of every code.

    The coupling shows in the transimpedance between OUTS and OUTP, so k is
    searched over both signs with first-order drain admittances, which it
    cannot trade itself against.
    """
    inside = fit_band(frequency, TANK_LOW, TANK_HIGH)
    grid = np.linspace(-0.9, 0.9, 37)
    errors = [tank_error(frequency, z_by_code, coils, k, inside) for k in grid]
    best = int(np.argmin(errors))
    bounds = (grid[max(best - 1, 0)], grid[min(best + 1, grid.size - 1)])
    fit = minimize_scalar(lambda k: tank_error(frequency, z_by_code, coils, k, inside),
                          bounds=bounds, method="bounded", options={"xatol": 1e-6})
    return float(fit.x)


def fit_tank(frequency, z_matrix, coils, k):
    """Second-order drain admittance of one code at the fitted k."""
    inside = fit_band(frequency, TANK_LOW, TANK_HIGH)
    return fit_drain_admittance(frequency, z_matrix, coils, k, True, inside)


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
