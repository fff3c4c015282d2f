# Parameters of the Verilog-A model from transistor runs
import math

import numpy as np
from scipy.integrate import quad
from scipy.optimize import brentq, least_squares, nnls

Z0 = 50.0
BOLTZMANN = 1.380649e-23
T0 = 290.0


def admittance(s_ii):
    """Port admittance (S) that gives this reflection with the far port matched."""
    s_ii = np.asarray(s_ii, complex)
    return (1 - s_ii) / (1 + s_ii) / Z0


def port_fit(frequency, s_ii):
    """G, C and L of a parallel port admittance fitted to S11 or S22 by non-negative least squares.
    A negative C or inverse L would make an unstable model, so both are held at zero or above."""
    frequency = np.asarray(frequency, float)
    y = admittance(s_ii)
    omega = 2 * math.pi * frequency
    zero = np.zeros_like(omega)
    one = np.ones_like(omega)
    # Y = G + j(wC - Gamma/w), with G, C and Gamma = 1/L unknown
    design = np.vstack([np.column_stack([one, zero, zero]),
                        np.column_stack([zero, omega * 1e-12, -1 / omega * 1e12])])
    target = np.concatenate([y.real, y.imag])
    (g, c_pf, gamma), _ = nnls(design, target)
    if g <= 0:
        raise ValueError("the port fit found no conductance")
    inductance = 1e-12 / gamma if gamma > 0 else 1.0
    return g, c_pf * 1e-12, inductance


def port_admittance(frequency, g, c, l):
    omega = 2 * math.pi * np.asarray(frequency, float)
    return g + 1j * omega * c + 1 / (1j * omega * l)


def shape(frequency, f0, q):
    """Normalised response of the parallel tank: 1 / (1 + jq(f/f0 - f0/f))."""
    frequency = np.asarray(frequency, float)
    return 1 / (1 + 1j * q * (frequency / f0 - f0 / frequency))


def s21_of(frequency, y11, y22, gm, f0, q):
    """S21 of the unilateral model between 50 ohm ports: -2 Y21 Z0 / ((1 + Y11 Z0)(1 + Y22 Z0)).
    The model's output current leaves RFOUT, so Y21 = gm times the tank response."""
    y21 = gm * shape(frequency, f0, q)
    return -2 * y21 * Z0 / ((1 + y11 * Z0) * (1 + y22 * Z0))


def gain_fit(frequency, s21, y11, y22):
    """gm, f0 and q that fit |S21| in dB, with the model's own port admittances."""
    frequency = np.asarray(frequency, float)
    magnitude = np.abs(s21)
    if not (np.all(np.isfinite(magnitude)) and np.all(magnitude > 0)):
        raise ValueError("S21 holds a zero or a value that is not finite")
    target = 20 * np.log10(magnitude)
    ports = np.abs((1 + y11 * Z0) * (1 + y22 * Z0)) / (2 * Z0)
    peak = int(np.argmax(target))
    start = [10 ** (target[peak] / 20) * ports[peak], frequency[peak] / 1e9, 2.0]

    def error(p):
        gm, f0_ghz, q = p
        return 20 * np.log10(np.abs(s21_of(frequency, y11, y22, gm, f0_ghz * 1e9, q))) - target

    result = least_squares(error, start, bounds=([1e-6, frequency[0] / 2e9, 0.05], [1e3, frequency[-1] * 2e-9, 50]))
    if not result.success:
        raise ValueError(f"the gain fit did not converge: {result.message}")
    gm, f0_ghz, q = result.x
    return gm, f0_ghz * 1e9, q


def tanh_gain(x):
    """Fundamental of i_sat tanh(x sin t) over its small-signal value, for a peak drive x = gm v / i_sat."""
    if x < 1e-6:
        return 1.0
    integral, _ = quad(lambda t: math.tanh(x * math.sin(t)) * math.sin(t), 0, math.pi)
    return 2 * integral / (math.pi * x)


def drive_for_drop(drop_db):
    """Peak drive x at which the tanh limit has cut the fundamental by drop_db."""
    if not 0 < drop_db < 20:
        raise ValueError(f"a compression of {drop_db:.3g} dB can't set the limit")
    return brentq(lambda x: 20 * math.log10(tanh_gain(x)) + drop_db, 1e-3, 1e3)


def tone_amplitude(level_dbm):
    """Open-circuit peak of a 50 ohm source that makes this much available power."""
    return math.sqrt(8 * Z0 * 1e-3 * 10 ** (level_dbm / 10))


def saturation_current(level_dbm, drop_db, y11, gm, shape_at_tone):
    """i_sat that gives the measured drop at this available input level.
    The tank's voltage is the input node's voltage times the tank response, so the drive is known."""
    v_in = tone_amplitude(level_dbm) / abs(1 + Z0 * y11)
    return gm * v_in * abs(shape_at_tone) / drive_for_drop(drop_db)


def noise_density(nf_db):
    """Input noise current density (A^2/Hz) that gives this noise figure from a 50 ohm source."""
    factor = 10 ** (nf_db / 10)
    if factor < 1:
        raise ValueError(f"a noise figure of {nf_db:.3g} dB is below 0 dB")
    return (factor - 1) * 4 * BOLTZMANN * T0 / Z0
