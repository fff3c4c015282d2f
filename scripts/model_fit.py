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


# Sharpness of the knee that the fit and the compiled model accept; at 20 the limit is a clipper in
# all but name
SHARPNESS = (0.5, 20.0)


def limit(u, p):
    """Rapp's limit normalised to i_sat: u / (1 + |u|^(2p))^(1/(2p))."""
    size = abs(u)
    if size <= 1:
        return u / (1 + size ** (2 * p)) ** (1 / (2 * p))
    return math.copysign((1 + size ** (-2 * p)) ** (-1 / (2 * p)), u)


def limit_gain(x, p):
    """Fundamental of i_sat limit(x sin t, p) over its small-signal value, for a peak drive x = gm v / i_sat."""
    if x < 1e-6:
        return 1.0
    integral, _ = quad(lambda t: limit(x * math.sin(t), p) * math.sin(t), 0, math.pi / 2, limit=200)
    return 4 * integral / (math.pi * x)


def drive_for_drop(drop_db, p):
    """Peak drive x at which the limit has cut the fundamental by drop_db."""
    if not 1e-3 <= drop_db <= 20:
        raise ValueError(f"a compression of {drop_db:.3g} dB can't set the limit")
    return brentq(lambda x: 20 * math.log10(limit_gain(x, p)) + drop_db, 1e-6, 1e4, xtol=1e-12)


def tone_amplitude(level_dbm):
    """Open-circuit peak of a 50 ohm source that makes this much available power."""
    return math.sqrt(8 * Z0 * 1e-3 * 10 ** (level_dbm / 10))


def saturation_current(level_dbm, drop_db, y11, gm, shape_at_tone, p):
    """i_sat that gives the measured drop at this available input level, for a knee of sharpness p.
    The tank's voltage is the input node's voltage times the tank response, so the drive is known."""
    v_in = tone_amplitude(level_dbm) / abs(1 + Z0 * y11)
    return gm * v_in * abs(shape_at_tone) / drive_for_drop(drop_db, p)


def limit_fit(levels_dbm, drops_db, y11, gm, shape_at_tone):
    """i_sat and p that give the measured drops at two available input levels.
    With the lower level's drop held, the higher level's drop grows with p, so p is a root in SHARPNESS."""
    if len(levels_dbm) != 2 or len(drops_db) != 2:
        raise ValueError("the limit is fitted from exactly two levels")
    (low, low_drop), (high, high_drop) = sorted(zip(levels_dbm, drops_db))
    if not all(map(math.isfinite, (low, high, low_drop, high_drop))):
        raise ValueError("a fit level or drop is not finite")
    if high - low < 0.5:
        raise ValueError(f"the fit levels {low:.2f} and {high:.2f} dBm are too close to set a knee")
    if not 0 < low_drop < high_drop:
        raise ValueError(f"the drop does not grow with the level: {low_drop:.3f} dB at {low:.2f} dBm, "
                         f"{high_drop:.3f} dB at {high:.2f} dBm")
    ratio = 10 ** ((high - low) / 20)

    def miss(p):
        return -20 * math.log10(limit_gain(drive_for_drop(low_drop, p) * ratio, p)) - high_drop

    softest, sharpest = SHARPNESS
    if miss(softest) > 0 or miss(sharpest) < 0:
        raise ValueError(f"no knee of sharpness {softest:g} to {sharpest:g} gives {low_drop:.3f} dB at "
                         f"{low:.2f} dBm and {high_drop:.3f} dB at {high:.2f} dBm")
    p = brentq(miss, softest, sharpest, xtol=1e-9)
    return saturation_current(low, low_drop, y11, gm, shape_at_tone, p), p


# Drop windows (dB) of the two fit levels, and the drop that the level search aims at in each
FIT_WINDOWS = ((0.1, 0.3), (0.45, 0.8))
FIT_TARGETS = (0.2, 0.6)
# The drop's log10 rises about 0.12 a dB of input level up to 1 dB of compression (a knee near p = 1.2),
# which the search assumes until it has measured two levels
DROP_SLOPE = 0.12
SEARCH_STEP_DB = 6.0


def fit_pair(points):
    """The (level, drop) point nearest each window's target, or None while a window is empty."""
    pair = []
    for (lowest, highest), target in zip(FIT_WINDOWS, FIT_TARGETS):
        inside = [(level, drop) for level, drop in points if lowest <= drop <= highest]
        if not inside:
            return None
        pair.append(min(inside, key=lambda point: abs(math.log10(point[1] / target))))
    return pair


def next_fit_level(points):
    """Available input level (dBm) expected to fill the first empty fit window, from the measured
    (level, drop) points. The log of the drop is taken as straight against the level in dB."""
    if not points:
        raise ValueError("the level search needs a first measured level")
    for (lowest, highest), target in zip(FIT_WINDOWS, FIT_TARGETS):
        if not any(lowest <= drop <= highest for _, drop in points):
            break
    else:
        raise ValueError("both fit windows are already filled")
    usable = sorted(((level, drop) for level, drop in points if drop > 0.02),
                    key=lambda point: abs(math.log10(point[1] / target)))
    if not usable:
        return round(max(level for level, _ in points) + SEARCH_STEP_DB, 1)
    level, drop = usable[0]
    slope = DROP_SLOPE
    others = [point for point in usable[1:] if abs(point[0] - level) >= 0.1]
    if others:
        measured = (math.log10(drop) - math.log10(others[0][1])) / (level - others[0][0])
        if 0.03 <= measured <= 0.3:
            slope = measured
    step = min(max(math.log10(target / drop) / slope, -SEARCH_STEP_DB), SEARCH_STEP_DB)
    return round(level + step, 1)


def noise_density(nf_db):
    """Input noise current density (A^2/Hz) that gives this noise figure from a 50 ohm source."""
    factor = 10 ** (nf_db / 10)
    if factor < 1:
        raise ValueError(f"a noise figure of {nf_db:.3g} dB is below 0 dB")
    return (factor - 1) * 4 * BOLTZMANN * T0 / Z0
