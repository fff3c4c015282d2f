#!/usr/bin/env python3
# npn13G2 device tables at 60 GHz
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402
import rf  # noqa: E402

BOLTZMANN = 1.380649e-23
T0 = 290.0
FREQUENCY = 60e9
VCE = 1.0
DENSITIES_MA = [0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.4, 0.5, 0.7, 1.0, 1.3, 1.7, 2.2, 2.8, 3.5, 4.5]
# Source impedances for the noise-parameter fit (ohm); any four distinct ones fix the four parameters
SOURCES = [50, 200, 800, 200 + 400j, 200 - 400j, 800 + 800j, 400 - 1200j]
# Q1 as built, and the real part of its collector load at 60 GHz from make derive at typ
Q1_EMITTERS = 8
Q1_LOAD_OHM = 65.0


def biased_emitter(title, corner, current_ma, gain, vce):
    """One emitter held at a collector current by a DC servo behind 1 uH chokes."""
    return [
        title,
        kit.header(corner),
        f".param itarget={current_ma}m gain={gain}",
        f"vcc vc 0 dc {vce}",
        "vmeas vc cx 0",
        "lc cx c 1u",
        "bservo bb 0 v = max(0.5, min(1.05, 0.8 + {gain}*(itarget - i(vmeas))))",
        ".nodeset v(bb)=0.8 v(b)=0.8",
        "lb bb b 1u",
        "xq c b 0 0 npn13G2 Nx=1",
    ]


def deck(corner, current_ma, gain, vce=VCE):
    """The emitter's noise at 60 GHz from each source impedance of the fit."""
    omega = 2 * np.pi * FREQUENCY
    lines = biased_emitter("npn13G2 one emitter at 60 GHz", corner, current_ma, gain, vce) + [
        "vin s0 0 dc 0 ac 1",
        "rs s0 s1 50 noisy=0",
        "ls s1 s2 1f",
        "cs s2 b 1",
        ".control",
        "op",
        "print i(vmeas)",
    ]
    for k, source in enumerate(SOURCES):
        resistance, reactance = source.real, source.imag
        inductance = max(reactance, 0) / omega + 1e-15
        capacitance = 1 / (omega * -reactance) if reactance < 0 else 1.0
        lines += [f"alter rs = {resistance}", f"alter ls = {inductance}", f"alter cs = {capacitance}",
                  f"noise v(c) vin lin 1 {FREQUENCY} {FREQUENCY}", f"echo noise{k} = $&inoise_spectrum"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def sparam_deck(corner, current_ma, gain, vce=VCE):
    """The same emitter between 50 ohm ports, for fT, gm and the y-parameters."""
    return "\n".join(biased_emitter("npn13G2 one emitter y-parameters", corner, current_ma, gain, vce) + [
        "cb b p1 1",
        "cc c p2 1",
        "v1 p1 0 dc 0 ac 1 portnum 1 z0 50",
        "v2 p2 0 dc 0 ac 0 portnum 2 z0 50",
        ".control",
        "op",
        "print i(vmeas)",
        "sp lin 3 1e9 59e9 0",
        "wrdata s_low.txt s_1_1 s_2_1 s_1_2 s_2_2",
        f"sp lin 3 20e9 {FREQUENCY} 0",
        "wrdata s_high.txt s_1_1 s_2_1 s_1_2 s_2_2",
        ".endc",
        ".end",
        "",
    ])


def noise_parameters(sources, factors):
    """Fit F = Fmin + Rn/Gs |Ys - Yopt|^2 to noise factors at known source impedances."""
    admittance = 1 / np.asarray(sources, complex)
    g, b = admittance.real, admittance.imag
    design = np.column_stack([np.ones_like(g), g, b, g * g + b * b])
    a0, a1, a2, a3 = np.linalg.lstsq(design, np.asarray(factors) * g, rcond=None)[0]
    rn = a3
    b_opt = -a2 / (2 * rn)
    g_opt = np.sqrt(max(a0 / rn - b_opt**2, 0.0))
    f_min = a1 + 2 * rn * g_opt
    return f_min, rn, g_opt + 1j * b_opt


def robust(make, corner, current_ma, folder):
    """Run a deck; the servo's operating point sometimes needs a softer loop gain to converge."""
    for gain in (1e5, 2e4, 5e3):
        try:
            return kit.run(make(corner, current_ma, gain), folder)
        except RuntimeError as error:
            print(f"tables: no operating point with servo gain {gain:g}, retrying softer: {error}", flush=True)
    raise RuntimeError(f"no operating point at {current_ma} mA in {folder}")


def point(corner_name, corner, current_ma, folder):
    out = robust(deck, corner, current_ma, folder / "noise")
    found = kit.values(out)
    factors = [1 + found[f"noise{k}"] ** 2 / (4 * BOLTZMANN * T0 * z.real) for k, z in enumerate(SOURCES)]
    f_min, rn, y_opt = noise_parameters(SOURCES, factors)
    sp_folder = folder / "sp"
    out = robust(sparam_deck, corner, current_ma, sp_folder)
    ic = kit.values(out)["i(vmeas)"]
    f_low, s_low = kit.read_sparams(sp_folder / "s_low.txt")
    f_high, s_high = kit.read_sparams(sp_folder / "s_high.txt")
    y_low, y_high = rf.s_to_y(s_low), rf.s_to_y(s_high)
    gm = y_low[0, 1, 0].real
    h21 = y_high[0, 1, 0] / y_high[0, 0, 0]
    y = y_high[-1]
    y_load = 1 / (Q1_LOAD_OHM * Q1_EMITTERS) - 1j * y[1, 1].imag
    loaded = y[0, 0] - y[0, 1] * y[1, 0] / (y[1, 1] + y_load)
    return {
        "corner": corner_name,
        "ic_ma": ic * 1e3,
        "ft_ghz": abs(h21) * f_high[0] / 1e9,
        "gm_over_ic": gm / ic,
        "msg_db": rf.msg_db(s_high[-1]),
        "nfmin_db": 10 * np.log10(f_min),
        "rn_ohm": rn,
        "zopt": 1 / y_opt,
        "rin_ohm": 1 / y[0, 0].real,
        "rin_loaded_ohm": 1 / loaded.real,
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="doc/device_tables.txt")
    parser.add_argument("--plot", default="doc/device_tables.png")
    parser.add_argument("--work", default="build/tables")
    parser.add_argument("--corners", default="typ,slow_hot,fast_cold")
    args = parser.parse_args()
    corners = kit.corners()
    rows = []
    for name in args.corners.split(","):
        for current in DENSITIES_MA:
            print(f"tables: {name} at {current} mA", flush=True)
            rows.append(point(name, corners[name], current, Path(args.work) / name / f"{current}"))
    write(rows, Path(args.out))
    plot(rows, Path(args.plot))


def write(rows, path):
    lines = ["# npn13G2, one emitter (Nx=1), VCE = 1.0 V, 60 GHz; generated by scripts/tables.py (make tables)",
             f"# rin_loaded: Re(y11 - y12 y21 / (y22 + YL)) for {Q1_EMITTERS} emitters into a tuned {Q1_LOAD_OHM:g} ohm load, per emitter",
             "corner     ic_ma  ft_ghz  gm/ic  msg_db  nfmin_db  rn_ohm      zopt_ohm  rin_ohm  rin_loaded_ohm"]
    for row in rows:
        lines.append(f"{row['corner']:<10} {row['ic_ma']:6.3f} {row['ft_ghz']:7.1f} {row['gm_over_ic']:6.1f} {row['msg_db']:7.2f}"
                     f" {row['nfmin_db']:9.2f} {row['rn_ohm']:7.1f} {row['zopt'].real:6.0f}{row['zopt'].imag:+6.0f}j {row['rin_ohm']:8.0f} {row['rin_loaded_ohm']:15.0f}")
    lines.append("")
    for name in dict.fromkeys(row["corner"] for row in rows):
        mine = [row for row in rows if row["corner"] == name]
        quiet = min(mine, key=lambda row: row["nfmin_db"])
        loud = max(mine, key=lambda row: row["msg_db"])
        lines.append(f"{name}: lowest NFmin {quiet['nfmin_db']:.2f} dB at {quiet['ic_ma']:.3f} mA per emitter"
                     f" (rin {quiet['rin_ohm']:.0f} ohm, loaded {quiet['rin_loaded_ohm']:.0f} ohm per emitter);"
                     f" highest MSG {loud['msg_db']:.2f} dB at {loud['ic_ma']:.3f} mA per emitter")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


def plot(rows, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(1, 3, figsize=(10, 3.2))
    for name in dict.fromkeys(row["corner"] for row in rows):
        mine = [row for row in rows if row["corner"] == name]
        current = [row["ic_ma"] for row in mine]
        axes[0].semilogx(current, [row["ft_ghz"] for row in mine], label=name)
        axes[1].semilogx(current, [row["nfmin_db"] for row in mine], label=name)
        axes[2].semilogx(current, [row["msg_db"] for row in mine], label=name)
    for axis, title in zip(axes, ["fT (GHz)", "NFmin at 60 GHz (dB)", "MSG at 60 GHz (dB)"]):
        axis.set_title(title, fontsize=9)
        axis.set_xlabel("Ic per emitter (mA)", fontsize=8)
        axis.grid(True, which="both", alpha=0.3)
        axis.tick_params(labelsize=7)
    axes[0].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=80, metadata={"Description": "generated by scripts/tables.py (make tables)"})


if __name__ == "__main__":
    main()
