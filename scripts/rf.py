# Two-port measurements on scikit-rf networks
import numpy as np
import skrf

Z0 = 50.0


def network(frequency, s, z0=Z0):
    """A scikit-rf two-port from frequencies (Hz) and S matrices; bad input fails."""
    s = np.asarray(s, complex)
    frequency = np.asarray(frequency, float)
    if s.ndim == 2:
        s = s[None]
    if s.shape[1:] != (2, 2):
        raise ValueError(f"expected 2x2 S matrices, got shape {s.shape}")
    if len(frequency) != len(s):
        raise ValueError(f"{len(frequency)} frequencies for {len(s)} S matrices")
    if not (np.all(np.isfinite(s)) and np.all(np.isfinite(frequency))):
        raise ValueError("S-parameters or frequencies hold a value that is not finite")
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=z0)


def s_to_y(s, z0=Z0):
    s = np.asarray(s, complex)
    return skrf.network.s2y(s if s.ndim == 3 else s[None], z0)


def rollett(net):
    """Rollett k and |delta| at each frequency."""
    s = net.s
    delta = s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0]
    return net.stability, np.abs(delta)


def msg_db(s):
    s = np.asarray(s, complex)
    return 10 * np.log10(abs(s[..., 1, 0] / s[..., 0, 1]))


def db20(x):
    return 20 * np.log10(np.abs(x))


def at(net, frequency):
    """Index of the sweep point nearest a frequency; the sweep must hold it within 0.1%."""
    index = int(np.argmin(abs(net.f - frequency)))
    if abs(net.f[index] - frequency) > 1e-3 * frequency:
        raise ValueError(f"the sweep has no point at {frequency / 1e9:g} GHz")
    return index
