# Kit and ngspice helpers for the project's own scripts
import os
import re
import subprocess
import tempfile
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "gemshunt.limits.toml"
# The macro's ground port in every cell, in the drawn label and in the benches. ngspice takes any node
# named gnd as ground 0, even a subcircuit's port, so the ground must never carry that name.
GROUND = "VSS"


def pdk_models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("PDK_ROOT is not set")
    folder = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not (folder / "models" / "cornerHBT.lib").exists():
        raise SystemExit(f"no ihp-sg13g2 models under {folder}")
    return folder


def corners():
    """The locked corners, by name."""
    table = tomllib.loads(LIMITS.read_text())
    return {entry["name"]: entry for entry in table["corner"]}


def header(corner, seed=None):
    """Model and condition lines for one corner, as the sign-off tool writes them."""
    folder = pdk_models() / "models"
    end = "_mismatch" if seed else ""
    process = corner["process"]
    parts = {
        "MOSlv": f"mos_{process}{end}",
        "MOShv": f"mos_{process}{end}",
        "RES": f"res_{corner.get('res', 'typ')}{end}",
        "CAP": f"cap_{corner.get('cap', 'typ')}{end}",
        "HBT": f"hbt_{corner.get('hbt', 'typ')}{end}",
        "DIO": f"dio_{process if process in ('ss', 'ff') else 'tt'}",
    }
    lines = [f".lib {folder}/corner{name}.lib {section}" for name, section in parts.items()]
    lines += [f".option seed={seed or 1}", f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    return "\n".join(lines) + "\n"


def spiceinit(folder, extra_osdi=()):
    """Write the start-up file that loads the kit's compiled models, and any of the project's."""
    osdi = sorted((pdk_models() / "osdi").glob("*.osdi"))
    if not osdi:
        raise SystemExit("no compiled OSDI models in the kit")
    osdi += [Path(path).resolve() for path in extra_osdi]
    lines = ["set num_threads=1", "set ng_nomodcheck", *(f"osdi {path}" for path in osdi)]
    Path(folder, ".spiceinit").write_text("\n".join(lines) + "\n")


def run(deck, folder=None, timeout=None, extra_osdi=()):
    """Run one ngspice deck in batch mode and return its output; any error fails."""
    folder = Path(folder or tempfile.mkdtemp(prefix="gemshunt-")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder, extra_osdi)
    path = folder / "run.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True,
                          timeout=timeout, env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    text = done.stdout + done.stderr
    (folder / "run.log").write_text(text)
    bad = [line for line in text.splitlines() if re.match(r"\s*(Error|Fatal)", line, re.I)]
    if done.returncode or bad:
        raise RuntimeError(f"ngspice failed in {folder}: {bad[:3] or done.returncode}")
    return text


def values(text):
    """Every 'name = number' line of an ngspice output."""
    found = {}
    for name, number in re.findall(r"(?m)^\s*([\w.()#\[\]@-]+)\s*=\s*([-+]?[\d.]+(?:[eE][-+]?\d+)?)\s*$", text):
        found[name.lower()] = float(number)
    return found


def read_sparams(path):
    """Frequencies and S matrices from a wrdata file of s_1_1 s_2_1 s_1_2 s_2_2."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 12:
        raise ValueError(f"{path}: expected 4 complex columns, found {data.shape[1]} columns")
    frequency = data[:, 0]
    s = np.zeros((len(frequency), 2, 2), complex)
    for k, (i, j) in enumerate([(0, 0), (1, 0), (0, 1), (1, 1)]):
        s[:, i, j] = data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2]
    return frequency, s


CELLS = ("gemshunt_core", "ind_q12", "bias_mirror", "trim_dac", "trim_comp")
# The core is simulated as its extraction with the lumped wiring, as in the sign-off configuration
CORE_NETLIST = ROOT / "build" / "layout" / "gemshunt_core_lumped.sp"


def cell_file(cell):
    """The netlist that simulations use for one cell."""
    path = CORE_NETLIST if cell == "gemshunt_core" else ROOT / "circuits" / f"{cell}.sp"
    if not path.exists():
        raise SystemExit(f"no netlist for {cell}: {path} (make layout builds the core's)")
    return path


def command_environment(folder, corner, seed=None):
    """What the sign-off tool gives a command bench, for running one by hand: header, netlist, folder."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    (folder / "header.spice").write_text(header(corner, seed))
    (folder / "cells.spice").write_text("\n".join(cell_file(cell).read_text() for cell in CELLS))
    return os.environ | {"SIGNOFF_HEADER": str(folder / "header.spice"), "SIGNOFF_NETLIST": str(folder / "cells.spice"),
                         "SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(corner["vdd"]), "SIGNOFF_TEMP": str(corner["temp"]),
                         "SIGNOFF_SEED": str(seed or ""), "SPICE_USERINIT_DIR": str(folder)}
