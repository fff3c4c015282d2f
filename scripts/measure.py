#!/usr/bin/env python3
# Figures from the benches' S-parameter files
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402
import rf  # noqa: E402

BAND = (57e9, 64e9)
CENTRE = 60e9
# The decade sweep covers 1 to 200 GHz; the linear one adds 1 GHz steps from 20 GHz to 200 GHz itself
STAB_SWEEPS = ("stab_dec.txt", "stab_lin.txt")
STAB_SPAN = (1e9, 200e9)
# The same sweeps of the copy with each port on its own ground pins
OWN_PINS_SWEEPS = ("stab_own_dec.txt", "stab_own_lin.txt")
# AC grounds of stages two and three, whose loops the stability bench measures
GROUNDS = ("agb2", "agb3", "agc2", "agc3")


def sparam_figures(net):
    """S21 at 60 GHz, its largest departure across the band, and the worst S11 and S22 in the band."""
    centre = rf.at(net, CENTRE)
    low, high = rf.at(net, BAND[0]), rf.at(net, BAND[1])
    s21 = rf.db20(net.s[:, 1, 0])
    s11 = rf.db20(net.s[:, 0, 0])
    s22 = rf.db20(net.s[:, 1, 1])
    return {
        "s21_60g_db": s21[centre],
        "s21_dev_db": float(np.max(np.abs(s21[low:high + 1] - s21[centre]))),
        "s11_max_db": float(np.max(s11[low:high + 1])),
        "s22_max_db": float(np.max(s22[low:high + 1])),
    }


def stability_figures(net):
    """Least Rollett k and largest |delta| over the whole sweep."""
    k, delta = rf.rollett(net)
    return {"k_min": float(np.min(k)), "delta_max": float(np.max(delta))}


def merged_sweeps(sweeps):
    """One sweep from several, in rising frequency, each frequency once."""
    if not sweeps:
        raise ValueError("no sweep to merge")
    frequency = np.concatenate([f for f, _ in sweeps])
    s = np.concatenate([m for _, m in sweeps])
    frequency, first = np.unique(frequency, return_index=True)
    return frequency, s[first]


def k_min_frequency(net):
    """Frequency of the least Rollett k."""
    k, _ = rf.rollett(net)
    return float(net.f[int(np.argmin(k))])


def s22_at_least_k(net):
    """S22 in dB at the frequency of the least Rollett k."""
    k, _ = rf.rollett(net)
    return float(rf.db20(net.s[int(np.argmin(k)), 1, 1]))


def stab_sweep(folder, names):
    """One network from a copy's decade and linear sweeps, which must reach both ends of 1 to 200 GHz."""
    frequency, s = merged_sweeps([kit.read_sparams(Path(folder) / name) for name in names])
    if frequency[0] > STAB_SPAN[0] * 1.001 or frequency[-1] < STAB_SPAN[1] * 0.999:
        raise ValueError(f"{', '.join(names)}: the sweeps span {frequency[0] / 1e9:g} to {frequency[-1] / 1e9:g} GHz, "
                         f"not {STAB_SPAN[0] / 1e9:g} to {STAB_SPAN[1] / 1e9:g} GHz")
    return rf.network(frequency, s)


def own_pins_figures(net):
    """Least k, largest abs(delta) and the frequency of that k, for the copy on its own ground pins."""
    figures = stability_figures(net)
    return {"k_min_own_pins": figures["k_min"], "delta_max_own_pins": figures["delta_max"],
            "k_min_own_pins_ghz": k_min_frequency(net) / 1e9}


def loop_figure(node, array, frequency=None, band=None):
    """Largest |T| of a shared ground: T = 1 - Z_array / Z_node, from the two driving-point impedances."""
    node, array = np.asarray(node, complex), np.asarray(array, complex)
    if band is not None:
        inside = (np.asarray(frequency) >= band[0]) & (np.asarray(frequency) <= band[1])
        if not inside.any():
            raise ValueError("the sweep has no point in the band")
        node, array = node[inside], array[inside]
    if node.shape != array.shape or node.size == 0:
        raise ValueError("the node and array impedances must be sweeps of the same length")
    if not (np.all(np.isfinite(node)) and np.all(np.isfinite(array))) or np.any(node == 0):
        raise ValueError("an impedance is not finite or is zero")
    return float(np.max(np.abs(1 - array / node)))


def read_impedances(path):
    """Frequency and complex columns of a wrdata file (one pair a vector)."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] % 3 or data.shape[0] < 2:
        raise ValueError(f"{path}: not a wrdata file of complex vectors")
    return data[:, 0], [data[:, k + 1] + 1j * data[:, k + 2] for k in range(0, data.shape[1], 3)]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=["sparam", "stab"])
    parser.add_argument("folder", help="the run's folder ($SIGNOFF_DIR)")
    parser.add_argument("--without-inductance", action="store_true",
                        help="stab: also read the loops measured with the lumped inductances taken out")
    parser.add_argument("--own-pins", action="store_true",
                        help="stab: also read the copy with each port on its own ground pins")
    args = parser.parse_args()
    folder = Path(args.folder)
    if args.kind == "sparam":
        frequency, s = kit.read_sparams(folder / "sparam.txt")
        figures = sparam_figures(rf.network(frequency, s))
    else:
        net = stab_sweep(folder, STAB_SWEEPS)
        figures = stability_figures(net)
        figures["k_min_ghz"] = k_min_frequency(net) / 1e9
        figures["s22_kmin_db"] = s22_at_least_k(net)
        if args.own_pins:
            figures.update(own_pins_figures(stab_sweep(folder, OWN_PINS_SWEEPS)))
        for name in GROUNDS:
            frequency, (node, array) = read_impedances(folder / f"loop_{name}.txt")
            figures[f"loop_t_{name}"] = loop_figure(node, array)
            figures[f"loop_t_band_{name}"] = loop_figure(node, array, frequency, BAND)
        figures["loop_t_max"] = max(figures[f"loop_t_{name}"] for name in GROUNDS)
        figures["loop_t_band_max"] = max(figures[f"loop_t_band_{name}"] for name in GROUNDS)
        if args.without_inductance:
            for name in GROUNDS:
                frequency, (node, array) = read_impedances(folder / f"loop_{name}_no_l.txt")
                figures[f"loop_t_{name}_no_l"] = loop_figure(node, array)
            figures["loop_t_max_no_l"] = max(figures[f"loop_t_{name}_no_l"] for name in GROUNDS)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
