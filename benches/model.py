#!/usr/bin/env python3
# Verilog-A model: transistor runs, the fit, and the model's own runs at one corner
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import kit  # noqa: E402
import model_fit as fit  # noqa: E402
import p1db  # noqa: E402

ROOT = kit.ROOT
SOURCE = ROOT / "model" / "gemshunt_lna.va"
TONE = 60e9
BAND = (57e9, 64e9)
FIT_BAND = (54e9, 67e9)
SMALL_DBM = -50.0
# The level search starts 5 dB below the input level that would bring the output to 0 dBm
FIT_BACKOFF_DB = 5.0
FIT_TRIES = 6
STOP = "1n"
# ngspice can stop with 'timestep too small' on the last point of a hard-driven run, so a failed
# run is repeated once, 10 ps longer
STOP_RETRY = "1.01n"
CYCLES = 20

TRANSISTOR_HEAD = """{title}
.include {header}
.include {cells}
.include {root}/circuits/gemshunt.sp
.include {root}/benches/supply.inc
"""

SPARAM = """vport1 RFIN 0 dc 0 ac 1 portnum 1 z0 50
vport2 RFOUT 0 dc 0 ac 0 portnum 2 z0 50
.control
op
.include {root}/benches/search.inc
sp lin 81 50e9 70e9 0
wrdata sparam.txt s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end
"""

# Noiseless source and load: F = 1 + added noise over a 50 ohm source at 290 K
NOISE = """vsource src 0 dc 0 ac 1
rsource src RFIN 50 noisy=0
rload RFOUT 0 50 noisy=0
.control
op
.include {root}/benches/search.inc
noise v(RFOUT) vsource lin 1 60e9 60e9
let nf_db = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*50))
print nf_db
.endc
.end
"""


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"model: {', '.join(missing)} not set; run through signoff")
    return {name: os.environ[name] for name in names}


def transistor_deck(env, title, body):
    head = TRANSISTOR_HEAD.format(title=title, header=env["SIGNOFF_HEADER"], cells=env["SIGNOFF_NETLIST"], root=ROOT)
    return head + body.format(root=ROOT)


def transistor_tone(env, folder, level_dbm):
    """Gain at one available input level, from a one-tone transient on the transistors."""
    amplitude = fit.tone_amplitude(level_dbm)
    run_folder = folder / f"tone_{level_dbm:+.2f}dbm"
    for stop in (STOP, STOP_RETRY):
        deck = p1db.DECK.format(header=env["SIGNOFF_HEADER"], cells=env["SIGNOFF_NETLIST"], root=ROOT,
                                amplitude=f"{amplitude:.6g}", tone=TONE, stop=stop)
        try:
            kit.run(deck, run_folder)
            break
        except RuntimeError as error:
            if stop == STOP_RETRY:
                raise
            print(f"model: transient at {level_dbm:+.2f} dBm failed, repeating it {STOP_RETRY} long: {error}", flush=True)
    data = np.loadtxt(run_folder / "tone.txt", ndmin=2)
    out = p1db.fundamental(data[:, 0], data[:, 1], CYCLES)
    gain = 10 * math.log10(out ** 2 / (2 * 50) / 1e-3) - p1db.available_dbm(amplitude)
    print(f"model: transistors at {level_dbm:+.2f} dBm in, gain {gain:.3f} dB", flush=True)
    return gain


def compile_model(folder):
    target = folder / "gemshunt_lna.osdi"
    done = subprocess.run(["openvaf", str(SOURCE), "-o", str(target)], capture_output=True, text=True)
    if done.returncode or not target.exists():
        raise SystemExit(f"model: openvaf failed: {done.stdout}{done.stderr}")
    print(f"model: compiled {SOURCE.name}", flush=True)
    return target


def card(parameters, name="lna"):
    return f".model {name} gemshunt_lna " + " ".join(f"{key}={value:.6g}" for key, value in parameters.items())


def model_run(folder, osdi, name, body):
    return kit.run(f"gemshunt model {name}\n{body}", folder / name, extra_osdi=[osdi])


def model_sparam(folder, osdi, parameters):
    body = "\n".join([card(parameters), "n1 RFIN RFOUT 0 lna",
                      "vport1 RFIN 0 dc 0 ac 1 portnum 1 z0 50", "vport2 RFOUT 0 dc 0 ac 0 portnum 2 z0 50",
                      ".control", "sp lin 81 50e9 70e9 0", "wrdata sparam.txt s_1_1 s_2_1 s_1_2 s_2_2",
                      ".endc", ".end", ""])
    model_run(folder, osdi, "sparam", body)
    return kit.read_sparams(folder / "sparam" / "sparam.txt")


def model_noise(folder, osdi, parameters):
    body = "\n".join([card(parameters), "n1 RFIN RFOUT 0 lna", NOISE.replace(".include {root}/benches/search.inc\n", "")
                      .replace("op\n", "")])
    values = kit.values(model_run(folder, osdi, "noise", body))
    if "nf_db" not in values:
        raise SystemExit("model: the model's noise run printed no nf_db")
    return values["nf_db"]


def model_gains(folder, osdi, parameters, levels):
    """Gain at each level, from one transient that holds a copy of the model for each level."""
    lines = [card(parameters)]
    for k, level in enumerate(levels):
        lines += [f"vsig{k} src{k} 0 dc 0 sin(0 {fit.tone_amplitude(level):.6g} {TONE:g})",
                  f"rsource{k} src{k} in{k} 50", f"n{k} in{k} out{k} 0 lna", f"rload{k} out{k} 0 50"]
    outputs = " ".join(f"v(out{k})" for k in range(len(levels)))
    lines += [".control", f"tran 0.25p {STOP} 0 0.25p", f"wrdata tone.txt {outputs}", ".endc", ".end", ""]
    model_run(folder, osdi, "tone", "\n".join(lines))
    data = np.loadtxt(folder / "tone" / "tone.txt", ndmin=2)
    if data.shape[1] != 2 * len(levels):
        raise SystemExit(f"model: the tone run wrote {data.shape[1]} columns for {len(levels)} levels")
    gains = []
    for k, level in enumerate(levels):
        out = p1db.fundamental(data[:, 2 * k], data[:, 2 * k + 1], CYCLES)
        gains.append(10 * math.log10(out ** 2 / (2 * 50) / 1e-3) - p1db.available_dbm(fit.tone_amplitude(level)))
    return np.array(gains)


def band(frequency, low, high):
    chosen = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if chosen.sum() < 5:
        raise SystemExit(f"model: the sweep has too few points from {low / 1e9:g} to {high / 1e9:g} GHz")
    return chosen


def main():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"]).resolve()
    corner = os.environ.get("SIGNOFF_CORNER", "?")

    # Run the transistors: S-parameters and noise after the trim search
    print(f"model: transistor runs at {corner}", flush=True)
    kit.run(transistor_deck(env, "gemshunt S-parameters for the model", SPARAM), folder / "sparam")
    frequency, s = kit.read_sparams(folder / "sparam" / "sparam.txt")
    noise = kit.values(kit.run(transistor_deck(env, "gemshunt noise for the model", NOISE), folder / "noise"))
    if "nf_db" not in noise:
        raise SystemExit("model: the transistor noise run printed no nf_db")
    tone_index = int(np.argmin(abs(frequency - TONE)))
    s21_transistor_db = 20 * math.log10(abs(s[tone_index, 1, 0]))

    # Fit the ports and the gain shape
    chosen = band(frequency, *FIT_BAND)
    g_in, c_in, l_in = fit.port_fit(frequency[chosen], s[chosen, 0, 0])
    g_out, c_out, l_out = fit.port_fit(frequency[chosen], s[chosen, 1, 1])
    y11 = fit.port_admittance(frequency, g_in, c_in, l_in)
    y22 = fit.port_admittance(frequency, g_out, c_out, l_out)
    gm, f0, q = fit.gain_fit(frequency[chosen], s[chosen, 1, 0], y11[chosen], y22[chosen])

    # Run the transistors into compression at two levels, one in each fit window
    small_gain = transistor_tone(env, folder, SMALL_DBM)
    points = []
    level = round(-FIT_BACKOFF_DB - s21_transistor_db, 1)
    for _ in range(FIT_TRIES):
        points.append((level, small_gain - transistor_tone(env, folder, level)))
        pair = fit.fit_pair(points)
        if pair:
            break
        level = fit.next_fit_level(points)
    else:
        found = ", ".join(f"{drop:.3f} dB at {level:+.1f} dBm" for level, drop in points)
        raise SystemExit(f"model: no fit level in each window after {FIT_TRIES} transients: {found}")
    (low, low_drop), (high, high_drop) = pair
    y11_tone = fit.port_admittance(TONE, g_in, c_in, l_in)
    try:
        i_sat, p = fit.limit_fit([low, high], [low_drop, high_drop], y11_tone, gm, fit.shape(TONE, f0, q))
    except ValueError as error:
        raise SystemExit(f"model: the limit fit failed: {error}")

    parameters = {"g_in": g_in, "c_in": c_in, "l_in": l_in, "g_out": g_out, "c_out": c_out, "l_out": l_out,
                  "gm": gm, "f0": f0, "q": q, "i_sat": i_sat, "p": p, "in_psd": fit.noise_density(noise["nf_db"])}
    (folder / "gemshunt_lna.card").write_text(f"* gemshunt_lna fitted to the transistors at {corner}\n"
                                              f"{card(parameters, f'gemshunt_lna_{corner}')}\n")

    # Run the model itself
    osdi = compile_model(folder)
    model_frequency, model_s = model_sparam(folder, osdi, parameters)
    if not np.allclose(model_frequency, frequency):
        raise SystemExit("model: the model's sweep differs from the transistors'")
    model_nf = model_noise(folder, osdi, parameters)
    levels = [SMALL_DBM] + [high + step / 2 for step in range(-24, 25)]
    gains = model_gains(folder, osdi, parameters, levels)
    ip1db = p1db.compression_point(levels, gains)

    # Check the model's compression point on the transistors
    check_drop = small_gain - transistor_tone(env, folder, round(ip1db, 2))

    in_band = band(frequency, *BAND)
    error = 20 * np.log10(abs(model_s[:, 1, 0])) - 20 * np.log10(abs(s[:, 1, 0]))
    s21_model_db = 20 * math.log10(abs(model_s[tone_index, 1, 0]))
    print(f"model: gm {gm * 1e3:.1f} mS, f0 {f0 / 1e9:.2f} GHz, q {q:.2f}, i_sat {i_sat * 1e3:.2f} mA, p {p:.3f}",
          flush=True)
    print(f"s21_transistor_db = {s21_transistor_db:.6g}")
    print(f"s21_db = {s21_model_db:.6g}")
    print(f"s21_err_db = {abs(error[tone_index]):.6g}")
    print(f"band_err_db = {abs(error[in_band]).max():.6g}")
    print(f"nf_transistor_db = {noise['nf_db']:.6g}")
    print(f"nf_db = {model_nf:.6g}")
    print(f"gain_small_db = {small_gain:.6g}")
    print(f"fit_low_dbm = {low:.6g}")
    print(f"fit_low_drop_db = {low_drop:.6g}")
    print(f"fit_high_dbm = {high:.6g}")
    print(f"fit_high_drop_db = {high_drop:.6g}")
    print(f"ip1db_dbm = {ip1db:.6g}")
    print(f"op1db_dbm = {ip1db + gains[0] - 1:.6g}")
    print(f"p1db_check_db = {check_drop:.6g}")
    print(f"i_sat_ma = {i_sat * 1e3:.6g}")
    print(f"limit_p = {p:.6g}")


if __name__ == "__main__":
    main()
