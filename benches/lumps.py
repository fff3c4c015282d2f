#!/usr/bin/env python3
# Wiring lumps of the drawn core, read from the simulated netlist and measured in ngspice
import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import kit  # noqa: E402

LUMPS = ("wb1", "wc1", "wb2", "wc2", "wb3", "wc3", "e1", "e2", "e3",
         "gb1", "gc1", "gb2", "gb3", "gc2", "gc3", "sense", "tap", "vsense", "feed2", "feed3",
         "s12", "s23", "vss", "vssin", "vssout")
PORTS = (f"RFIN RFOUT VCC {kit.GROUND} VB1 VB23 VREFD AGC1 B1 C1 B2 C2 B3 C3 AGB1 AGB2 AGB3 AGC2 AGC3 SENSE "
         "VSSIN VSSOUT").split()
# Each array and the ground of its stage inside the core
ARRAYS = {"AGB1": "vss1", "AGC1": "vss1", "AGB2": "vss2", "AGB3": "vss3", "AGC2": "vss2", "AGC3": "vss3"}
FREQUENCY = 60e9
OMEGA = 2 * math.pi * 60e9


def core_text(netlist):
    match = re.search(r"(?ims)^\.subckt\s+gemshunt_core\s.*?^\.ends\b", netlist)
    if not match:
        raise SystemExit("lumps: no gemshunt_core subcircuit in the simulated netlist")
    return match.group()


def expanded(path, depth=0):
    """A netlist with its .include lines replaced by the files they name."""
    if depth > 4:
        raise SystemExit(f"lumps: includes nest too deep at {path}")
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r'(?i)\s*\.include\s+"?([^"\s]+)"?', line)
        lines.append(expanded((path.parent / match[1]).resolve(), depth + 1) if match else line)
    return "\n".join(lines)


def element(core, name):
    """Value of one two-terminal element of the core, by name."""
    match = re.search(rf"(?im)^{name}\s+\S+\s+\S+\s+([-+\d.eE]+)\s*$", core)
    if not match:
        raise SystemExit(f"lumps: the simulated core has no element {name}")
    return float(match[1])


def netlist_figures(core):
    """R at DC and 60 GHz and L of each lump, from the elements that the core holds."""
    figures = {}
    for name in LUMPS:
        r_dc = element(core, f"rlump_{name}_dc")
        series = element(core, f"llump_{name}")
        rx = element(core, f"rlump_{name}_ex")
        lx = element(core, f"llump_{name}_ex")
        shunt = rx * 1j * OMEGA * lx / (rx + 1j * OMEGA * lx)
        figures[f"{name}_r_dc_mohm"] = r_dc * 1e3
        figures[f"{name}_r_60g_mohm"] = (r_dc + shunt.real) * 1e3
        figures[f"{name}_l_ph"] = (series + shunt.imag / OMEGA) * 1e12
    return figures


def array_deck(header, netlist, port):
    """The unpowered core with one array port driven by 1 A; the other ports on VCC, and SENSE, left open.
    The figures are the whole impedance that the inductor's return sees from the port to its stage's ground,
    capacitors and parallel paths included."""
    nodes = []
    lines = []
    for name in PORTS:
        if name == kit.GROUND:
            nodes.append("vss")
        elif name == port:
            nodes.append("drive")
        elif name in ("VCC", "AGC2", "AGC3", "SENSE"):
            nodes.append(name.lower())
            lines.append(f"rleak_{name.lower()} {name.lower()} 0 1g")
        else:
            nodes.append("0")
    return "\n".join([
        f"gemshunt_core array {port}", f".include {header}", f".include {netlist}",
        "lground vss 0 0", "xcore " + " ".join(nodes) + " gemshunt_core", "idrive 0 drive dc 0 ac 1", *lines,
        ".control",
        f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}", f"let zr = real(v(drive) - v(xcore.{ARRAYS[port]}))",
        f"let zi = imag(v(drive) - v(xcore.{ARRAYS[port]}))",
        "echo z_re = $&zr", "echo z_im = $&zi",
        ".endc", ".end", ""])


def main():
    header, netlist, folder = (os.environ.get(key) for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    if not (header and netlist and folder):
        raise SystemExit("lumps: SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR must be set")
    core = core_text(expanded(Path(netlist)))

    print("lumps: elements of the simulated core", flush=True)
    figures = netlist_figures(core)

    for port in ARRAYS:
        print(f"lumps: driving {port} at 60 GHz", flush=True)
        text = kit.run(array_deck(header, netlist, port), Path(folder) / port.lower())
        found = kit.values(text)
        if "z_re" not in found or "z_im" not in found:
            raise SystemExit(f"lumps: could not read the impedance of {port}")
        name = port.lower()
        figures[f"{name}_r_60g_mohm"] = found["z_re"] * 1e3
        figures[f"{name}_x_60g_ohm"] = found["z_im"]

    for name, value in figures.items():
        print(f"{name} = {value:.5g}")


if __name__ == "__main__":
    main()
