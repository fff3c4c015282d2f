#!/usr/bin/env python3
# Trim bench: code sweep at the test condition, search rule, code held at the corner
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
TARGET_MA = 2.7
TEST_VDD, TEST_TEMP = 1.2, 27.0
MID_CODE = 16


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"trim: {', '.join(missing)} not set; run it through signoff")
    return {name: os.environ[name] for name in names}


def header_at(header, vdd, temp):
    """The corner's models and mismatch sample, at another supply and temperature."""
    lines = [line for line in Path(header).read_text().splitlines()
             if not re.match(r"(?i)\s*\.temp\b|\s*\.param\s+vdd\s*=", line)]
    return "\n".join(lines + [f".temp {temp}", f".param vdd={vdd}"]) + "\n"


def stimulus(vdd):
    """Supply, reference and the five trim pins decoded from one swept code source."""
    lines = [
        f"vsupply vsrc 0 dc {vdd}",
        "lbond vsrc vbond 0.5n",
        "rbond vbond VCC 0.2",
        "iref 0 IREF dc 100u",
        "vcode code 0 dc 0",
        "ccomp COMP 0 10f",
    ]
    for bit in range(5):
        weight = 2 ** bit
        lines.append(f"btrim{bit} TRIM{bit} 0 v = {vdd}*(floor(v(code)/{weight}+0.01) - 2*floor(v(code)/{2 * weight}+0.01))")
    lines.append("lground VSS 0 0")
    lines.append("xdut RFIN RFOUT VCC VSS IREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 COMP VSS VSS gemshunt")
    lines += ["rin RFIN 0 50", "rout RFOUT 0 50"]
    return "\n".join(lines) + "\n"


def run(text, folder, name):
    path = folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=1200)
    output = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(output)
    errors = [line for line in output.splitlines() if re.match(r"\s*(Error|Fatal)", line, re.I)]
    if done.returncode or errors:
        raise SystemExit(f"trim: ngspice failed on {name}: {errors[:2] or done.returncode}")
    return output


TOP = ROOT / "circuits" / "gemshunt.sp"


def deck(env, vdd, temp, control):
    return "\n".join([
        "gemshunt trim",
        header_at(env["SIGNOFF_HEADER"], vdd, temp),
        f'.include "{env["SIGNOFF_NETLIST"]}"',
        f'.include "{TOP}"',
        stimulus(vdd),
        ".control",
        control,
        ".endc",
        ".end",
        "",
    ])


Q1 = [f"@q.xdut.xcore.xq1_{k}.qnpn13g2[ic]" for k in range(1, 9)]
STAGE_ONE = " + ".join(Q1)


def sweep(env, folder):
    """COMP and Ic1 (the sum of Q1's collector currents) for every code at the test condition."""
    control = "\n".join([
        "save v(comp) " + " ".join(Q1),
        "dc vcode 0 31 1",
        f"let ic1 = {STAGE_ONE}",
        "wrdata sweep.txt v(comp) ic1",
    ])
    run(deck(env, TEST_VDD, TEST_TEMP, control), folder, "sweep")
    data = np.loadtxt(folder / "sweep.txt", ndmin=2)
    if data.shape != (32, 4):
        raise SystemExit(f"trim: the code sweep gave {data.shape[0]} rows, not 32")
    return data[:, 1], data[:, 3] * 1e3


def search(comp, vdd):
    """The logic's rule: MSB first, keep a bit while COMP is high (current below target)."""
    code = 0
    for weight in (16, 8, 4, 2, 1):
        if comp[code + weight] > vdd / 2:
            code += weight
    return code


def hold(env, folder, codes):
    """Ic1 with each code held at the corner's supply and temperature."""
    vdd, temp = float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_TEMP"])
    lines = []
    for code in codes:
        lines += [f"alter vcode dc = {code}", "op", f"let ic1 = {STAGE_ONE}", f"echo held{code} = $&ic1"]
    output = run(deck(env, vdd, temp, "\n".join(lines)), folder, "hold")
    found = dict(re.findall(r"(?m)^held(\d+) = (\S+)$", output))
    if set(found) != {str(code) for code in codes}:
        raise SystemExit(f"trim: the held runs gave {sorted(found)} for codes {codes}")
    return {int(code): float(value) * 1e3 for code, value in found.items()}


def main():
    global TOP
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--top", type=Path, default=TOP, help="another top level, for studies")
    TOP = parser.parse_args().top.resolve()
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    print("trim: sweeping 32 codes at 1.2 V and 27 C", flush=True)
    comp, current = sweep(env, folder)
    steps = np.diff(current)
    code = search(comp, TEST_VDD)
    print(f"trim: search rule gives code {code}; holding it at {env['SIGNOFF_VDD']} V and {env['SIGNOFF_TEMP']} C", flush=True)
    held = hold(env, folder, sorted({code, MID_CODE}))
    print(f"code = {code}")
    print(f"ic1_ma = {held[code]:.6g}")
    print(f"ic1_err_pct = {abs(held[code] - TARGET_MA) / TARGET_MA * 100:.6g}")
    print(f"ic1_err_untrimmed_pct = {abs(held[MID_CODE] - TARGET_MA) / TARGET_MA * 100:.6g}")
    print(f"ic1_code0_pct = {(current[0] - TARGET_MA) / TARGET_MA * 100:.6g}")
    print(f"ic1_code31_pct = {(current[31] - TARGET_MA) / TARGET_MA * 100:.6g}")
    print(f"ic1_step_max_pct = {steps.max() / TARGET_MA * 100:.6g}")
    print(f"falling_steps = {int(np.sum(steps <= 0))}")


if __name__ == "__main__":
    sys.exit(main())
