#!/usr/bin/env python3
# Gain spread at the typical corner, one corner factor at a time
import argparse
import csv
import datetime
import re
import subprocess
import sys
import textwrap
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402

CONFIG = kit.ROOT / "signoff" / "gemshunt.toml"
DOCUMENT = kit.ROOT / "doc" / "gain_spread.md"
BASE = "typ"
# Each factor with the corner keys it moves and its two ends, low end first
FACTORS = (
    ("process", ("process",), ("ss", "ff")),
    ("passives", ("res", "cap"), ("wcs", "bcs")),
    ("HBT", ("hbt",), ("wcs", "bcs")),
    ("supply", ("vdd",), (1.14, 1.26)),
    ("temperature", ("temp",), (-40, 85)),
)
CORNER_KEYS = ("process", "vdd", "temp", "res", "cap", "hbt")


def spread_corners(base):
    """The base corner and one corner for each end of each factor, by name."""
    corners = {BASE: dict(base, name=BASE)}
    for factor, keys, ends in FACTORS:
        for end in ends:
            name = f"{factor.lower()}_{str(end).replace('.', 'v').replace('-', 'm')}"
            corners[name] = dict(base, name=name, **{key: end for key in keys})
    return corners


def toml_value(value):
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    return repr(value)


def configuration(signoff, corners):
    """A models configuration with the spread's corners and the sign-off configuration's cells and sparam bench."""
    benches = [bench for bench in signoff.get("bench", []) if bench["name"] == "sparam"]
    if len(benches) != 1:
        raise SystemExit("spread: the sign-off configuration has no single sparam bench")
    lines = ['kind = "models"', 'kit = "ihp-sg13g2"', "", "[models]",
             'no_liberty = "a study of the S21 spread at the typical corner; it judges no row"', ""]
    for corner in corners.values():
        lines.append("[[corner]]")
        lines += [f"{key} = {toml_value(corner[key])}" for key in ("name",) + CORNER_KEYS if key in corner]
        lines.append("")
    lines.append("[library]")
    lines += [f"{key} = {toml_value(value)}" for key, value in signoff["library"].items()]
    lines.append("")
    for cell in signoff.get("cell", []):
        lines.append("[[cell]]")
        lines += [f"{key} = {toml_value(value)}" for key, value in cell.items()]
        lines.append("")
    if "spice" in signoff:
        lines.append("[spice]")
        lines += [f"{key} = {toml_value(value)}" for key, value in signoff["spice"].items()]
        lines.append("")
    lines.append("[[bench]]")
    lines += [f"{key} = {toml_value(value)}" for key, value in benches[0].items()]
    lines += ["", "[[spec]]", 'name = "s21_60g"', 'figure = "sparam.s21_60g_db"', "min = 12", 'unit = "dB"', ""]
    return "\n".join(lines)


def benches_deck(signoff):
    return next(bench["deck"] for bench in signoff["bench"] if bench["name"] == "sparam")


def read_gains(path, names):
    """S21 at 60 GHz of each named corner from a run's values.csv; a corner without a number fails."""
    gains = {}
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            if row.get("row") != "s21_60g":
                continue
            try:
                gains[row["where"]] = float(row["value"])
            except (KeyError, TypeError, ValueError):
                raise ValueError(f"{path}: S21 at {row.get('where')} is not a number: {row.get('value')!r}") from None
    missing = [name for name in names if name not in gains]
    if missing:
        raise ValueError(f"{path}: no S21 at {', '.join(missing)}")
    return gains


def spread_table(gains, corners):
    """Each factor's two ends with their S21 and its change from the base, largest swing first."""
    base = gains[BASE]
    names = list(corners)[1:]
    table = []
    for factor, keys, ends in FACTORS:
        found = []
        for end in ends:
            matches = [name for name in names if name.startswith(factor.lower() + "_")
                       and all(corners[name][key] == end for key in keys)]
            if len(matches) != 1:
                raise ValueError(f"{factor}: {len(matches)} corners at its end {end}")
            found.append((end, gains[matches[0]]))
        (low, low_gain), (high, high_gain) = found
        table.append({"factor": factor, "low": low, "low_db": low_gain - base, "high": high,
                      "high_db": high_gain - base, "swing_db": abs(high_gain - low_gain)})
    return sorted(table, key=lambda row: -row["swing_db"])


def end_text(factor, end):
    if factor == "supply":
        return f"{end:g} V"
    if factor == "temperature":
        return f"{end:g} C"
    return str(end)


def rppd_sizes(text, names):
    """Sizes of named rppd instances in a netlist, as sorted word tuples."""
    found = {}
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if len(words) > 4 and words[0].lower() in names and words[4].lower() == "rppd":
            found[words[0].lower()] = tuple(sorted(words[5:]))
    return found


def core_differences(view, netlist, estimated):
    """Where the simulated core departs from the devices-only view (de-Q loads) and the estimated view (emitter returns)."""
    names = {words[0].lower() for line in view.splitlines()
             if (words := line.split()) and re.match(r"(?i)xr[cb]\d$", words[0])}
    wanted, simulated = rppd_sizes(view, names), rppd_sizes(netlist, names)
    notes = []
    for name in sorted(wanted):
        if name not in simulated:
            notes.append(f"{name} is not in it")
        elif simulated[name] != wanted[name]:
            notes.append(f"{name} is drawn {' '.join(simulated[name])} against {' '.join(wanted[name])}")
    for lump, name in (("llump_e1", "le1"), ("llump_e3", "le3")):
        drawn = re.search(rf"(?m)^{lump}\s+\S+\s+\S+\s+([-+\d.eE]+)\s*$", netlist)
        target = re.search(rf"(?m)^{name}\s+\S+\s+\S+\s+([\d.]+)p\s*$", estimated)
        if drawn and target and abs(float(drawn[1]) * 1e12 - float(target[1])) > 0.5:
            notes.append(f"the emitter return {lump[6:]} is {float(drawn[1]) * 1e12:.1f} pH against {target[1]} pH")
    return notes


def document(gains, table, command, commit, core, differences=()):
    now = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    lines = [f"<!-- Generated by scripts/gain_spread.py (`make spread`) on {now} at commit {commit}. "
             "Do not edit it; run make spread again. -->",
             "# Gain spread at the typical corner", "",
             f"S21 at 60 GHz is {gains[BASE]:.2f} dB at typ (tt, 1.2 V, 27 C). Each row below moves one factor of the "
             "corners to each end of its range and leaves the others at typ, so you can see which factor spends "
             "the gain window between the crossings. Passives means the rppd and cap_cmim corners together.", "",
             "| Factor | Low end | Change | High end | Change | Swing |", "|---|---|---|---|---|---|"]
    for row in table:
        lines.append(f"| {row['factor']} | {end_text(row['factor'], row['low'])} | {row['low_db']:+.2f} dB | "
                     f"{end_text(row['factor'], row['high'])} | {row['high_db']:+.2f} dB | {row['swing_db']:.2f} dB |")
    first = table[0]
    lines += ["", f"The {first['factor']} factor moves S21 the most ({first['swing_db']:.2f} dB from one end to "
              "the other). The swings do not add exactly, because the factors interact in the bias and in the tuning.", "",
              "## How it was run", "",
              f"{command} runs the sparam bench of the sign-off configuration on {core}. "
              "The inductors, the bias mirror, the DAC and the comparator are schematics, and the trim code is "
              "found at 1.2 V and 27 C and then held, as on the tester."]
    if differences:
        lines[-1] += (" The simulated core is not yet drawn as the circuit views give it: "
                      + "; ".join(differences) + ". The figures hold for that combination.")
    wrapped = []
    for line in lines:
        if line.startswith(("|", "<!--", "#")) or not line:
            wrapped.append(line)
        else:
            wrapped += textwrap.wrap(line, 100, break_on_hyphens=False)
    return "\n".join(wrapped) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default=str(kit.ROOT / "build" / "spread"))
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--output", default=str(DOCUMENT))
    parser.add_argument("--config", default=str(CONFIG), help="the configuration whose cells and sparam bench are run")
    args = parser.parse_args()
    work = Path(args.work).resolve()
    work.mkdir(parents=True, exist_ok=True)

    signoff = tomllib.loads(Path(args.config).read_text())
    corners = spread_corners(kit.corners()[BASE])
    config = work / "spread.toml"
    config.write_text(configuration(signoff, corners))
    print(f"spread: {len(corners)} corners in {config.relative_to(kit.ROOT)}", flush=True)

    out = work / "run"
    command = ["signoff", "sim", "-j", str(args.jobs), str(config.relative_to(kit.ROOT)), "sparam",
               "--corner", ",".join(corners), "--out", str(out.relative_to(kit.ROOT))]
    print("spread: " + " ".join(command), flush=True)
    done = subprocess.run(command, cwd=kit.ROOT, text=True, capture_output=True)
    (work / "sim.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise SystemExit(f"spread: signoff sim failed ({done.returncode}); see {work / 'sim.log'}")

    gains = read_gains(out / "spec" / "values.csv", list(corners))
    table = spread_table(gains, corners)
    for row in table:
        print(f"spread: {row['factor']} {row['low']} {row['low_db']:+.2f} dB, {row['high']} {row['high_db']:+.2f} dB")
    commit = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=kit.ROOT, text=True,
                            capture_output=True).stdout.strip() or "unknown"
    netlist = next((cell.get("netlist") for cell in signoff.get("cell", []) if cell["name"] == "gemshunt_core"), None)
    drawing = subprocess.run(["git", "log", "-1", "--format=%h", "--", "layout/core.py", "layout/lumps.py"], cwd=kit.ROOT,
                             text=True, capture_output=True).stdout.strip() or "unknown"
    deck = (kit.ROOT / benches_deck(signoff)).read_text()
    wiring = ("each RF port returned to its own ground pins" if "RFIN VSSIN" in deck
              else "VSS, VSSIN and VSSOUT joined and both ports returned to them")
    core = (f"the drawn core's extraction with its wiring lumps (`{netlist}`, drawn by the layout scripts of commit "
            f"{drawing}), with {wiring}" if netlist else f"the schematic core, with {wiring}")
    differences = []
    if netlist:
        differences = core_differences((kit.ROOT / "circuits" / "gemshunt_core.sp").read_text(),
                                       (kit.ROOT / netlist).read_text(),
                                       (kit.ROOT / "circuits" / "gemshunt_core_est.sp").read_text())
    for note in differences:
        print(f"spread: note: {note}")
    Path(args.output).write_text(document(gains, table, "`make spread` (scripts/gain_spread.py)", commit, core,
                                          differences))
    print(f"spread: wrote {args.output}")


if __name__ == "__main__":
    main()
