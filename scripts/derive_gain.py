#!/usr/bin/env python3
# Gain of the shunt-tuned chain at 60 GHz, derived from its terminations and AC grounds
import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402
import rf  # noqa: E402
import tables  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import importlib.util  # noqa: E402

# The lumps bench reads each lump back from the simulated core
_spec = importlib.util.spec_from_file_location("lumps_bench", Path(__file__).resolve().parent.parent / "benches" / "lumps.py")
lumps_bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(lumps_bench)

ROOT = kit.ROOT
FREQUENCY = 60e9
OMEGA = 2 * np.pi * FREQUENCY
Q_INDUCTOR = 12.0
CAP_AREA = {"typ": 1.5e-15, "bcs": 0.9 * 1.5e-15, "wcs": 1.1 * 1.5e-15}   # cap_cmim F/um2 by corner
CAP_EDGE = 40e-18       # cap_cmim F/um of perimeter
Z0 = 50.0


ESTIMATED_CORE = ROOT / "circuits" / "gemshunt_core_est.sp"


def netlist_values(corner):
    """Element values of the core with its estimated wiring and of the top, read from the circuit files."""
    core = ESTIMATED_CORE.read_text()
    top = (ROOT / "circuits" / "gemshunt.sp").read_text()
    area = CAP_AREA[corner.get("cap", "typ")]
    values = {"emitters": {k: len(re.findall(rf"(?m)^xq{k}_\d+ ", core)) for k in (1, 2, 3)}}
    values["inductors"] = {name.upper(): float(value) * 1e-12
                           for name, value in re.findall(r"(?m)^x(l[bc]\d) \S+ \S+ ind_q12 l=([\d.]+)p", top)}
    values["wires"] = {name: float(value) for name, value in re.findall(r"(?m)^(rw[bc]\d) \S+ \S+ ([\d.]+)$", core)}
    for name, value in re.findall(r"(?m)^l(w[bc]\d) \S+ \S+ ([\d.]+)p$", core):
        values["wires"][f"r{name}"] += 1j * OMEGA * float(value) * 1e-12
    values["wire_caps"] = {name: float(value) * 1e-15 for name, value in re.findall(r"(?m)^(cw\w+) \S+ \S+ ([\d.]+)f", core)}
    values["emitter_returns"] = {
        k: {"r": float(re.search(rf"(?m)^rle{k} \S+ \S+ ([\d.]+)", core)[1]),
            "l": float(re.search(rf"(?m)^le{k} \S+ \S+ ([\d.]+)p", core)[1]) * 1e-12} for k in (1, 2, 3)}
    grounds = {}
    for node in ("agb1", "agc1", "agb2", "agb3", "agc2", "agc3"):
        resistance = float(re.search(rf"(?m)^rg{node[2:]} \S+ \S+ ([\d.]+)", core)[1])
        inductance = re.search(rf"(?m)^lg{node[2:]} \S+ \S+ ([\d.]+)p", core)
        w, l, m = re.search(rf"(?m)^x{node} \S+ \S+ cap_cmim w=([\d.]+)u l=([\d.]+)u m=(\d+)", core).groups()
        capacitance = int(m) * (float(w) * float(l) * area + 2 * (float(w) + float(l)) * CAP_EDGE)
        grounds[node.upper()] = {"r": resistance, "l": float(inductance[1]) * 1e-12 if inductance else 0.0, "c": capacitance}
    values["grounds"] = grounds
    w, l = re.search(r"(?m)^xcc2 \S+ \S+ cap_cmim w=([\d.]+)u l=([\d.]+)u", core).groups()
    values["coupling"] = float(w) * float(l) * area + 2 * (float(w) + float(l)) * CAP_EDGE
    values["deq"] = {name: (w, l) for name, w, l in re.findall(rf"(?m)^x(r[bc]\d) \S+ \S+ {kit.GROUND} rppd w=([\d.]+u) l=([\d.]+u)", core)}
    return values


WIRE_NODES = {"cwb1": "B1", "cwc1": "C1", "cwb2": "B2", "cwc2": "C2", "cwb3": "B3", "cwc3": "C3",
              "cwin": "RFIN", "cwout": "RFOUT"}
# Each array's lump and the node of its plates in the lumped core
ARRAY_LUMPS = {"AGB1": ("gb1", "agb1p"), "AGC1": ("gc1", "agc1p"), "AGB2": ("gb2", "agb2p"), "AGB3": ("gb3", "agb3p"),
               "AGC2": ("gc2", "agc2p"), "AGC3": ("gc3", "agc3p")}


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([-+\d.eE]+)([fpnumk]?)", text.lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text}")
    return float(match[1]) * scale.get(match[2], 1.0)


def lumped_values(corner):
    """The same values for the drawn core: wiring from its lumps, capacitance from its extraction."""
    values = netlist_values(corner)
    text = kit.CORE_NETLIST.read_text()
    found = lumps_bench.netlist_figures(lumps_bench.core_text(text))
    area = CAP_AREA[corner.get("cap", "typ")]
    values["wires"] = {f"r{name}": found[f"{name}_r_60g_mohm"] / 1e3 + 1j * OMEGA * found[f"{name}_l_ph"] * 1e-12
                       for name in ("wb1", "wc1", "wb2", "wc2", "wb3", "wc3")}
    values["emitter_returns"] = {k: {"r": found[f"e{k}_r_60g_mohm"] / 1e3, "l": found[f"e{k}_l_ph"] * 1e-12} for k in (1, 2, 3)}
    caps = {name: 0.0 for name in WIRE_NODES}
    for first, second, value in re.findall(r"(?im)^c\w*\s+(\S+)\s+(\S+)\s+(\S+)\s*$", text):
        for name, node in WIRE_NODES.items():
            if node.lower() in (first.lower(), second.lower()):
                caps[name] += spice_number(value)
    values["wire_caps"] = caps
    for node, (lump, plates) in ARRAY_LUMPS.items():
        units = [dict(re.findall(r"(\w+)=([\d.]+)", sizes.lower()))
                 for sizes in re.findall(rf"(?im)^x\S*\s+{plates}\s+\S+\s+cap_cmim((?:\s+\w+=[\d.]+u?)+)\s*$", text)]
        if not units:
            raise SystemExit(f"derive: no array capacitors on {node} in the lumped core")
        capacitance = sum(int(u.get("m", 1)) * (float(u["w"]) * float(u["l"]) * area + 2 * (float(u["w"]) + float(u["l"])) * CAP_EDGE)
                          for u in units)
        values["grounds"][node] = {"r": found[f"{lump}_r_60g_mohm"] / 1e3, "l": found[f"{lump}_l_ph"] * 1e-12, "c": capacitance}
    return values


def amplifier_run(corner, folder, core=None):
    """ngspice after the trim search: stage currents, collector voltages and S21 at 60 GHz."""
    search = (ROOT / "benches" / "search.inc").read_text()
    supply = (ROOT / "benches" / "supply.inc").read_text()
    files = [core or scaled_core(1.0, Path(folder).parent / "cores")]
    files += [ROOT / "circuits" / f"{name}.sp" for name in ("ind_q12", "bias_mirror", "trim_dac", "trim_comp", "gemshunt")]
    cells = "\n".join(f'.include "{path}"' for path in files)
    deck = "\n".join([
        "gemshunt derivation reference", kit.header(corner), cells, supply,
        "vport1 RFIN 0 dc 0 ac 1 portnum 1 z0 50", "vport2 RFOUT 0 dc 0 ac 0 portnum 2 z0 50",
        ".control", "op", search,
        "echo ic1 = $&i(l.xdut.xlc1.l1)", "echo ic2 = $&i(l.xdut.xlc2.l1)", "echo ic3 = $&i(l.xdut.xlc3.l1)",
        "echo vc1 = $&v(xdut.c1)", "echo vc2 = $&v(xdut.c2)", "echo vc3 = $&v(xdut.c3)",
        f"sp lin 3 {FREQUENCY - 1e9} {FREQUENCY + 1e9} 0", "wrdata sparam.txt s_1_1 s_2_1 s_1_2 s_2_2",
        ".endc", ".end", ""])
    found = kit.values(kit.run(deck, folder))
    frequency, s = kit.read_sparams(Path(folder) / "sparam.txt")
    return found, s[1]


def scaled_core(scale, folder):
    """A copy of the estimated core, under the core's name, with every R_GND multiplied by a factor."""
    text = ESTIMATED_CORE.read_text().replace("gemshunt_core_est", "gemshunt_core")
    text = re.sub(r"(?m)^(rg(?:b1|c1|b2|b3|c2|c3) \S+ \S+ )([\d.]+)", lambda match: f"{match[1]}{float(match[2]) * scale:g}", text)
    path = Path(folder).resolve() / f"core_rgnd_x{scale:g}.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def rppd_resistances(values, corner, folder):
    lines = ["rppd values", kit.header(corner)]
    for k, (name, (w, l)) in enumerate(values["deq"].items()):
        lines += [f"v{k} n{k} 0 dc 1", f"x{name} n{k} 0 0 rppd w={w} l={l}"]
    lines += [".control", "op"] + [f"echo {name} = $&i(v{k})" for k, name in enumerate(values["deq"])] + [".endc", ".end", ""]
    found = kit.values(kit.run("\n".join(lines), folder))
    return {name: -1 / found[name] for name in values["deq"]}


def stage_y(corner, current, vce, emitters, base_wire, collector_wire, emitter_return, folder):
    """Y of one stage: one emitter at its share of the current, times the count, behind its wiring."""
    text = tables.sparam_deck(corner, current / emitters * 1e3, 1e5, vce)
    kit.run(text, folder)
    frequency, s = kit.read_sparams(Path(folder) / "s_high.txt")
    y = rf.s_to_y(s[-1:])[0] * emitters
    z = np.linalg.inv(y)
    z[0, 0] += base_wire
    z[1, 1] += collector_wire
    z += emitter_return["r"] + 1j * OMEGA * emitter_return["l"]   # common to input and output loops
    return np.linalg.inv(z)


def ground_impedance(ground):
    return ground["r"] + 1j * OMEGA * ground["l"] + 1 / (1j * OMEGA * ground["c"])


def branch(inductance):
    """An inductor of Q = 12 at 60 GHz."""
    return 1j * OMEGA * inductance * (1 - 1j / Q_INDUCTOR)


def q_effective(inductance, ground):
    """1/Q_eff = 1/Q_L + R_GND/(wL)."""
    return 1 / (1 / Q_INDUCTOR + ground["r"] / (OMEGA * inductance))


def series(y_shunt_after, coupling):
    """Admittance seen through a coupling capacitor into a shunt admittance."""
    return 1 / (1 / (1j * OMEGA * coupling) + 1 / y_shunt_after)


def predict(values, y_stage, deq, ideal_ground=False):
    """Cascade from the load back to the source with each stage's real terminations."""
    grounds = {name: dict(g, r=0.0, l=0.0) if ideal_ground else g for name, g in values["grounds"].items()}
    caps = values["wire_caps"]
    inductors = values["inductors"]
    coupling = values["coupling"]
    z_g = {name: ground_impedance(g) for name, g in grounds.items()}

    # inductors return through the whole ground (pin, neck and sheet); the de-Q loads land on the
    # array's plates, past the neck and sheet, so they see only the capacitors
    alone = lambda y, z: y / (1 + z * y)
    plates = {name: 1 / (1j * OMEGA * g["c"]) for name, g in grounds.items()}
    y_lb1 = alone(1 / branch(inductors["LB1"]), z_g["AGB1"])
    y_lc1 = alone(1 / branch(inductors["LC1"]), z_g["AGC1"]) + 1 / (deq["rc1"] + plates["AGC1"])
    self_b2 = alone(1 / branch(inductors["LB2"]), z_g["AGB2"]) + 1 / (deq["rb2"] + plates["AGB2"])
    self_b3 = alone(1 / branch(inductors["LB3"]), z_g["AGB3"]) + 1 / (deq["rb3"] + plates["AGB3"])
    self_c2 = alone(1 / branch(inductors["LC2"]), z_g["AGC2"]) + 1 / (deq["rc2"] + plates["AGC2"])
    self_c3 = alone(1 / branch(inductors["LC3"]), z_g["AGC3"]) + 1 / (deq["rc3"] + plates["AGC3"])

    jw = 1j * OMEGA
    y1, y2, y3 = y_stage

    # stage three into the 50 ohm load through Cout
    y_node_c3 = self_c3 + jw * (caps["cwc3"] + caps["cwout"]) + series(1 / Z0, coupling)
    gain3 = -y3[1, 0] / (y3[1, 1] + y_node_c3)
    y_in3 = y3[0, 0] + y3[0, 1] * gain3

    # node C2/B3
    y_node_b3 = self_b3 + jw * caps["cwb3"] + y_in3
    y_c2_load = series(y_node_b3, coupling)
    divider_23 = y_c2_load / y_node_b3
    y_node_c2 = self_c2 + jw * caps["cwc2"] + y_c2_load
    gain2 = -y2[1, 0] / (y2[1, 1] + y_node_c2)
    y_in2 = y2[0, 0] + y2[0, 1] * gain2

    # node B2
    y_node_b2 = self_b2 + jw * caps["cwb2"] + y_in2
    y_c1_load = series(y_node_b2, coupling)
    divider_12 = y_c1_load / y_node_b2
    y_node_c1 = y_lc1 + jw * caps["cwc1"] + y_c1_load
    gain1 = -y1[1, 0] / (y1[1, 1] + y_node_c1)
    y_in1 = y1[0, 0] + y1[0, 1] * gain1

    # input: source through Cin onto node B1
    y_node_b1 = y_lb1 + jw * caps["cwb1"] + y_in1
    y_port = series(y_node_b1, coupling) + jw * caps["cwin"]
    v_port = 2 / (1 + Z0 * y_port)           # per volt of the 2 V open-circuit source behind 50 ohm, S21 = 2 Vout / Vs
    v_b1 = v_port * series(y_node_b1, coupling) / y_node_b1
    v_out = v_b1 * gain1 * divider_12 * gain2 * divider_23 * gain3 * (series(1 / Z0, coupling) * Z0)
    s11 = (1 - Z0 * y_port) / (1 + Z0 * y_port)
    return {"s21": v_out, "s11": s11, "gains": (gain1, gain2 * divider_23, gain3), "load1": 1 / y_node_c1.real}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default="build/derive")
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--rgnd-scale", default="", help="factors on every R_GND for a sweep against ngspice, as 1,10,30")
    parser.add_argument("--core", choices=["extracted", "schematic"], default="extracted",
                        help="the drawn core with its lumps, or the schematic with estimated wiring")
    args = parser.parse_args()
    corner = kit.corners()[args.corner]
    work = Path(args.work) / args.core / args.corner
    if args.core == "extracted" and args.rgnd_scale:
        raise SystemExit("derive: the R_GND sweep runs on the schematic core")
    values = lumped_values(corner) if args.core == "extracted" else netlist_values(corner)
    print(f"derive: running the amplifier at {args.corner} after trim, {args.core} core", flush=True)
    found, s_spice = amplifier_run(corner, work / "amplifier", kit.CORE_NETLIST if args.core == "extracted" else None)
    deq = rppd_resistances(values, corner, work / "rppd")
    currents = [-found[f"ic{k}"] for k in (1, 2, 3)]
    collectors = [found[f"vc{k}"] for k in (1, 2, 3)]
    y_stage = []
    for k in (1, 2, 3):
        print(f"derive: stage {k} at {currents[k - 1] * 1e3:.3f} mA, VCE {collectors[k - 1]:.3f} V", flush=True)
        y_stage.append(stage_y(corner, currents[k - 1], collectors[k - 1], values["emitters"][k],
                               values["wires"][f"rwb{k}"], values["wires"][f"rwc{k}"],
                               values["emitter_returns"][k], work / f"stage{k}"))

    print()
    print("node  L (pH)  ground  R_GND (ohm)  Q_eff  R_p (ohm)")
    pairs = [("LB1", "AGB1"), ("LC1", "AGC1"), ("LB2", "AGB2"), ("LC2", "AGC2"), ("LB3", "AGB3"), ("LC3", "AGC3")]
    for inductor, ground in pairs:
        g = values["grounds"][ground]
        q = q_effective(values["inductors"][inductor], g)
        print(f"{inductor:<5} {values['inductors'][inductor] * 1e12:6.1f}  {ground:<6} {g['r']:11.3f}  {q:5.2f}  {q * OMEGA * values['inductors'][inductor]:9.1f}")
    full = predict(values, y_stage, deq)
    ideal = predict(values, y_stage, deq, ideal_ground=True)
    spice_db = rf.db20(s_spice[1, 0])
    print()
    print("stage voltage gains (dB): " + ", ".join(f"{rf.db20(g):.2f}" for g in full["gains"]))
    print(f"stage-one collector load {full['load1']:.1f} ohm (real part, at 60 GHz)")
    print(f"predicted S21 with ideal grounds  = {rf.db20(ideal['s21']):.2f} dB")
    print(f"s21_predicted_db = {rf.db20(full['s21']):.4f}")
    print(f"s21_ngspice_db = {spice_db:.4f}")
    print(f"s21_difference_db = {rf.db20(full['s21']) - spice_db:.4f}")
    print(f"s11_predicted_db = {rf.db20(full['s11']):.4f}")
    print(f"s11_ngspice_db = {rf.db20(s_spice[0, 0]):.4f}")

    # sweep R_GND with the stages' Y held, as the relation predicts, against ngspice
    if args.rgnd_scale:
        print()
        print("R_GND x  Q_eff LB1  Q_eff LC3  predicted (dB)  ngspice (dB)  difference (dB)")
        for scale in (float(word) for word in args.rgnd_scale.split(",")):
            print(f"derive: R_GND times {scale:g}", flush=True)
            scaled = dict(values, grounds={name: dict(g, r=g["r"] * scale) for name, g in values["grounds"].items()})
            _, s_scaled = amplifier_run(corner, work / f"rgnd_x{scale:g}", scaled_core(scale, work / "cores"))
            predicted = rf.db20(predict(scaled, y_stage, deq)["s21"])
            measured = rf.db20(s_scaled[1, 0])
            q_in = q_effective(values["inductors"]["LB1"], scaled["grounds"]["AGB1"])
            q_out = q_effective(values["inductors"]["LC3"], scaled["grounds"]["AGC3"])
            print(f"{scale:7g}  {q_in:9.2f}  {q_out:9.2f}  {predicted:14.2f}  {measured:12.2f}  {predicted - measured:15.2f}")


if __name__ == "__main__":
    main()
