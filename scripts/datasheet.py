#!/usr/bin/env python3
# Datasheet from the last sign-off run
import argparse
import csv
import datetime
import fnmatch
import fractions
import json
import math
import os
import re
import shutil
import subprocess
import sys
import textwrap
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402
import plot_results  # noqa: E402
import rf  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "gemshunt.toml"
PENDING = ROOT / "signoff" / "pending"
RUN_COMMAND = "signoff run signoff/gemshunt.toml"
DESIGN = "gemshunt"

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
TABLE_STATUS = re.compile(r"^(met|not met|missed|measured|not measured)( on the [\w ]+)?( \(stretch\))?$")

# Operating conditions of the specification
SUPPLY = (1.14, 1.2, 1.26)
TEMPERATURE = (-40, 27, 85)
IREF_UA = 100
CLOCK_MHZ = 10

# Benches that simulate no netlist of the project's cells
NAMED_SOURCES = {
    "model": "model (Verilog-A), fitted to and compared with the extracted core",
    "logic": "logic simulation (Icarus)",
    "flow": "logic flow (OpenROAD)",
}

MACRO_PINS = {
    "RFIN": ("RF input", "from a 50 ohm source, AC-coupled"),
    "RFOUT": ("RF output", "into a 50 ohm load, AC-coupled, matched to 50 ohm (row s22_band)"),
    "VCC": ("supply", "1.14 to 1.26 V"),
    kit.GROUND: ("ground", "RF and supply ground; the pin below RFIN's lower ground pin carries the supply's return"),
    "IREF": ("input", "reference current, 100 uA sourced into the pin, the only reference"),
    "TRIM4": ("input", "trim code MSB, from the trim logic's trim[4]"),
    "TRIM3": ("input", "trim code, from trim[3]"),
    "TRIM2": ("input", "trim code, from trim[2]"),
    "TRIM1": ("input", "trim code, from trim[1]"),
    "TRIM0": ("input", "trim code LSB, from trim[0]"),
    "COMP": ("output", "high while stage one's current is below target, to the trim logic's comp"),
    "VSSIN": ("ground", "the two VSS pins above and below RFIN, drawn into stage one's ground; join them to the ground plane with every other VSS pin"),
    "VSSOUT": ("ground", "the two VSS pins above and below RFOUT, drawn into stage three's ground; join them to the ground plane with every other VSS pin"),
}

LOGIC_PINS = {
    "clk": ("input", "trim clock, 10 MHz at most, needed only during the search"),
    "rst_n": ("input", "asynchronous reset, active low, which clears the search code to 00000"),
    "trim_start": ("input", "high to run the search and hold its code on the DAC"),
    "comp": ("input", "from the macro's COMP"),
    "trim_static": ("input", "the stored code, which drives the DAC while trim_start is low"),
    "trim": ("output", "to the macro's TRIM4..TRIM0"),
    "trim_code": ("output", "the code found by the search, for the tester to read"),
    "trim_done": ("output", "high once the search has set every bit, while trim_start stays high"),
}

# Integration figures of the stab bench, each read through the row that prints it
GROUND_TOLERANCE = "stab.ground_tolerance_ph"
GROUND_MODE = "stab.ground_mode_ghz"
COUPLINGS = {
    "stab.coupling_lc3_lb1": ("LC3", "LB1"),
    "stab.coupling_lc3_lb2": ("LC3", "LB2"),
    "stab.coupling_lc2_lb1": ("LC2", "LB1"),
}
# The stab bench's supply feed of the copy whose ground it lifts: a source on the ports' reference,
# then a series inductance and resistance into VCC
FEED_LINES = {
    "source": re.compile(r"(?m)^vsupply_l\s+(\S+)\s+0\s"),
    "inductance": re.compile(r"(?m)^lbond_l\s+(\S+)\s+(\S+)\s+(\S+)\s*$"),
    "resistance": re.compile(r"(?m)^rbond_l\s+(\S+)\s+VCC_L\s+(\S+)\s*$"),
}
SPICE_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
# A run by hand with VCC held at the ports' reference, which no row holds: the fast_cold stab deck of
# the clean-clone sign-off run of commit 7a01952, with lbond_l set to 0 and rbond_l to 1 mohm
HELD_SUPPLY = ("With VCC decoupled on chip to the ports' reference instead, VCC is held to that reference and "
               "not to the macro's ground pins, so the common inductance also lies between VCC and the stages' "
               "grounds, and the tolerance is lower: at fast_cold, 3 pH of common inductance fails "
               "(least k 0.26, at 105 GHz), 2 pH holds k at 1.18, and the bisection ends at 2.25 pH. That "
               "figure comes from a run by hand of the fast_cold stab deck of the sign-off run of commit "
               "7a01952, with the feed's 0.5 nH set to 0 and its 0.2 ohm to 1 mohm; no row holds it, and "
               "the other corners were not run with that feed.")
# The probed die, each port on its own ground pins, printed beside the rows
OWN_PINS_K = "stab.k_min_own_pins"
OWN_PINS_DELTA = "stab.delta_max_own_pins"

# The integrator's load for the gain's range, at the centre of the band
LOAD_VSWR = 2.0
LOAD_FREQUENCY = 60e9

PLOTS = {
    "sparam": "sparam_corners.png",
    "stab": "stability_corners.png",
    "noise": "nf_corners.png",
    "trim": "trim_samples.png",
}
PNG_LIMIT = 100 * 1024


class DatasheetError(Exception):
    pass


def say(text):
    print(f"datasheet: {text}", flush=True)


def need(path, what):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"missing {what}: {path}")
    return path


# Configuration

def load_config(path=CONFIG):
    """Rows, benches and cells of a configuration and the files it includes, rows in file order."""
    path = need(path, "the sign-off configuration")
    table = tomllib.loads(path.read_text())
    rows, benches, cells, corners = [], {}, [], []
    includes = table.get("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        included = load_config(ROOT / name)
        rows += included["rows"]
        benches.update(included["benches"])
        cells += included["cells"]
        corners += included["corners"]
    origin = "specification" if path.name.endswith(".limits.toml") else "project"
    rows += [dict(entry, origin=origin) for entry in table.get("spec", [])]
    benches.update({entry["name"]: entry for entry in table.get("bench", [])})
    cells += table.get("cell", [])
    corners += table.get("corner", [])
    return {"rows": rows, "benches": benches, "cells": cells, "corners": corners,
            "library": table.get("library", {}).get("cells", [])}


def label(row):
    return row.get("about", row["name"])


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        text = f"{number(low)} to {number(high)}{unit}"
    elif low is not None:
        text = f"at least {number(low)}{unit}"
    elif high is not None:
        text = f"at most {number(high)}{unit}"
    else:
        text = "none, printed"
    return f"{text} (stretch)" if row.get("stretch") and (low is not None or high is not None) else text


def number(value):
    if value == 0:
        return "0"
    if abs(value) >= 1e4:
        return f"{value:,.0f}"
    return f"{value:.4g}"


# Run folder

def read_values(path, rows, corners):
    """Every value of the run, as {row: [(place, value)]}; an unknown row, corner or unit fails."""
    path = need(path, "the run's values")
    units = {row["name"]: row.get("unit", "") for row in rows}
    values = {}
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: the header is not {','.join(VALUES_HEADER)}")
    for number_, line in enumerate(lines[1:], start=2):
        if len(line) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}:{number_}: {len(line)} fields, expected {len(VALUES_HEADER)}")
        name, where, text, unit, _ = line
        if name not in units:
            raise DatasheetError(f"{path}:{number_}: row {name!r} is not in the configuration")
        if unit != units[name]:
            raise DatasheetError(f"{path}:{number_}: unit {unit!r} for {name}, the configuration gives {units[name]!r}")
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path}:{number_}: value {text!r} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}:{number_}: value {text!r} is not finite")
        try:
            place = parse_where(where, corners)
        except DatasheetError as error:
            raise DatasheetError(f"{path}:{number_}: {error}") from None
        values.setdefault(name, []).append((place, value))
    if not values:
        raise DatasheetError(f"{path}: no values")
    for name, found in values.items():
        if len(found) > 1 and any(place["corner"] is None for place, _ in found):
            raise DatasheetError(f"{path}: row {name} mixes corners with another place")
    return values


WHERE = re.compile(r"^(?P<corner>[A-Za-z]\w*)(?: sample (?P<sample>\d+)|, (?P<statistic>[\w ]+))?$")


def parse_where(where, corners):
    """Corner, sample and statistic of a value's place, or a place that is no corner (a cell's box)."""
    match = WHERE.match(where)
    if match and match["corner"] in corners:
        sample = int(match["sample"]) if match["sample"] else None
        return {"corner": match["corner"], "sample": sample, "statistic": match["statistic"], "text": where}
    head = re.match(r"^(\w+)[ ,]", where)
    if match or (head and head[1] in corners) or not where.strip():
        raise DatasheetError(f"unreadable place {where!r} (corners: {', '.join(corners)})")
    return {"corner": None, "sample": None, "statistic": None, "text": where}


def place_text(place):
    if place["sample"] is not None:
        return f"{place['corner']}, sample {place['sample']}"
    return place["text"]


def worst(found, low=None, high=None):
    """The value nearest its limit: least under a min, greatest under a max or with no limit."""
    if not found:
        raise DatasheetError("no value to pick the worst from")
    if low is not None and high is not None:
        return min(found, key=lambda item: min(item[1] - low, high - item[1]))
    if low is not None:
        return min(found, key=lambda item: item[1])
    return max(found, key=lambda item: item[1])


def read_table(path, rows):
    """Status of every row from the run's table, which must list exactly the configured rows."""
    path = need(path, "the run's table")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise DatasheetError(f"{path}: no table rows")
    cells = [split_row(line, path) for line in lines]
    if cells[0] != TABLE_HEADER or not all(re.fullmatch(r":?-+:?", cell) for cell in cells[1]):
        raise DatasheetError(f"{path}: the header is not {' | '.join(TABLE_HEADER)}")
    body = cells[2:]
    labels = [cell[0] for cell in body]
    expected = [label(row) for row in rows]
    if labels != expected:
        missing = [text for text in expected if text not in labels]
        extra = [text for text in labels if text not in expected]
        raise DatasheetError(f"{path}: the rows differ from the configuration "
                             f"(missing {missing[:3]}, not configured {extra[:3]})")
    status = {}
    for row, cell in zip(rows, body):
        match = TABLE_STATUS.match(cell[7])
        if not match:
            raise DatasheetError(f"{path}: unreadable status {cell[7]!r} of row {row['name']}")
        status[row["name"]] = match[1]
    return status


def split_row(line, path):
    if not (line.startswith("|") and line.endswith("|")):
        raise DatasheetError(f"{path}: not a table row: {line[:60]!r}")
    cells = [cell.strip().replace("\\|", "|") for cell in re.split(r"(?<!\\)\|", line[1:-1])]
    if len(cells) != len(TABLE_HEADER):
        raise DatasheetError(f"{path}: {len(cells)} columns, expected {len(TABLE_HEADER)}: {line[:60]!r}")
    return cells


def read_report(path, rows):
    """The run's verdict and the spec check's item of every row that gates."""
    path = need(path, "the run's report")
    try:
        report = json.loads(path.read_text())
        items = {item["name"]: item for item in report["checks"]["spec"]["items"]}
        verdict, version = report["verdict"], report["version"]
    except (ValueError, KeyError, TypeError) as error:
        raise DatasheetError(f"{path}: not a sign-off report ({error})") from None
    if report.get("name") != DESIGN:
        raise DatasheetError(f"{path}: a report of {report.get('name')!r}, not {DESIGN}")
    names = {row["name"] for row in rows}
    unknown = sorted(set(items) - names)
    missing = sorted(row["name"] for row in rows if not row.get("stretch") and row["name"] not in items)
    if unknown or missing:
        raise DatasheetError(f"{path}: items not configured {unknown[:3]}, rows without an item {missing[:3]}")
    when = datetime.datetime.fromtimestamp(path.stat().st_mtime, datetime.timezone.utc)
    return {"verdict": verdict, "version": version, "items": items, "date": when.strftime("%Y-%m-%d %H:%M UTC"),
            "not_run": report.get("not_run", []), "notes": report["checks"]["spec"].get("notes", [])}


def read_pending(path=PENDING):
    """The pending list as (key, reason) pairs."""
    path = need(path, "the pending list")
    entries = []
    for line in path.read_text().splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) != 2:
            raise DatasheetError(f"{path}: a pending row without a reason: {line!r}")
        entries.append((parts[0], parts[1].strip()))
    return entries


def pending_reason(name, pending):
    for key, reason in pending:
        if fnmatch.fnmatchcase(f"{DESIGN}:spec:{name}", key):
            return reason
    return None


# Sources of the figures

def bench_source(run, bench, config):
    """What a bench simulated, read from the cells that the run gave it."""
    if bench in NAMED_SOURCES:
        return NAMED_SOURCES[bench]
    if any(cell.get("name") == bench for cell in config["cells"]) or bench in config["library"]:
        return "drawn layout"
    folders = sorted((Path(run) / "spec" / bench).glob("*/cells.spice"))
    if not folders:
        return None
    return cells_source(folders[0].read_text(), config)


def cells_source(text, config):
    """Extracted layout or schematic, whole circuit or blocks, from a run's cells file."""
    names = set(config["library"]) | {cell["name"] for cell in config["cells"]}
    netlists = {cell["netlist"]: cell["name"] for cell in config["cells"] if "netlist" in cell}
    schematic, extracted = set(), set()
    for line in text.splitlines():
        include = re.match(r'\s*\.include\s+"?([^"\s]+)"?', line, re.I)
        header = re.match(r"\*\s+(\w+)\s*$", line)
        if include:
            cell = next((cell for netlist, cell in netlists.items() if include[1].endswith(netlist)), None)
            if cell is None:
                raise DatasheetError(f"an included netlist that no cell configures: {include[1]}")
            extracted.add(cell)
        elif header and header[1] in names:
            schematic.add(header[1])
    cells = schematic | extracted
    if not cells:
        raise DatasheetError("a cells file that names no configured cell")
    cores = {name for name in cells if name.startswith(f"{DESIGN}_core")}
    whole = bool(cores) and len(cells) > len(cores)
    if cores and cores <= extracted:
        return "extracted core with wiring lumps, whole circuit" if whole else "extracted core with wiring lumps"
    if cores:
        text = "schematic with estimated wiring" if all(name.endswith("_est") for name in cores) else "schematic"
        return f"{text}, whole circuit" if whole else f"{text}, core alone"
    return f"schematic, {' and '.join(sorted(cells))} alone"


# Rows of the datasheet

def summarise(config, values, status, report, pending, run):
    """One line of the datasheet for every row of the run, with notes for rows without a value."""
    lines, notes, sources = [], [], {}
    stretch_notes = dict(re.findall(r"^stretch row (\w+), not measured: (.+)$", "\n".join(report["notes"]), re.M))
    for row in config["rows"]:
        name = row["name"]
        bench = row["figure"].split(".", 1)[0]
        if bench not in sources:
            sources[bench] = bench_source(run, bench, config)
        low, high = row.get("min"), row.get("max")
        found = values.get(name, [])
        typical = worst_text = place = ""
        if found:
            at_typ = [item for item in found if item[0]["corner"] == "typ"]
            if at_typ:
                typical = number(worst(at_typ, low, high)[1])
                qualifier = at_typ[0][0]["statistic"] or (f"worst of {len(at_typ)}" if len(at_typ) > 1 else "")
                typical += f" ({qualifier})" if qualifier else ""
            where, value = worst(found, low, high)
            worst_text, place = number(value), place_text(where)
        reason = pending_reason(name, pending)
        item = report["items"].get(name)
        if item is None:
            state = {"met": "met (stretch)", "measured": "printed (stretch)",
                     "not met": "not met (stretch)", "missed": "not met (stretch)",
                     "not measured": "no value (stretch)"}[status[name]]
        elif item["status"] == "pass":
            state = "met"
        elif item["status"] == "fail":
            state = "not met"
        else:
            state = "no value"
        if reason and not state.startswith("met"):
            state = f"pending: {reason}"
        elif state.startswith("no value"):
            notes.append((name, item["text"].split("; see ")[0] if item else stretch_notes.get(name, "no figure")))
        if bool(found) == status[name].startswith("not measured"):
            raise DatasheetError(f"row {name}: the table says {status[name]!r} but the values hold {len(found)}")
        lines.append({"row": row, "limit": limit_text(row), "typical": typical, "worst": worst_text,
                      "place": place, "source": sources[bench] or "not run", "status": state})
    return lines, notes, sources


# Integration rules

def row_by_corner(values, name, corners, what):
    """One value of a row at each corner, with no samples; a second value or a missing corner fails."""
    by_corner = {}
    for place, value in values.get(name, []):
        if place["corner"] is None or place["sample"] is not None or place["corner"] in by_corner:
            raise DatasheetError(f"{what}: a second value or a sample at {place['text']}")
        by_corner[place["corner"]] = value
    missing = [corner for corner in corners if corner not in by_corner]
    if missing:
        raise DatasheetError(f"the run has no {what} at {', '.join(missing)}")
    return {corner: by_corner[corner] for corner in corners}


def figure_by_corner(config, values, figure, corners):
    """The row that prints a figure and its value at each corner; signoff writes only rows' figures to
    values.csv, so a figure that no row prints, or a corner without its value, fails."""
    found = [row for row in config["rows"] if row["figure"] == figure]
    if len(found) != 1:
        raise DatasheetError(f"{len(found)} rows of the configuration print {figure}, and the run's values "
                             f"hold only the figures of rows")
    row = found[0]
    return row, row_by_corner(values, row["name"], corners, f"{figure} (row {row['name']})")


def integration(config, values, lines, corners):
    """Ground tolerance, the frequency of least k past it and the coupling tolerances at every corner,
    with the status of the tolerance's row, and the probed die's least k and largest abs(delta)."""
    row, tolerance = figure_by_corner(config, values, GROUND_TOLERANCE, corners)
    mode_row, mode = figure_by_corner(config, values, GROUND_MODE, corners)
    couplings = {figure: figure_by_corner(config, values, figure, corners)[1] for figure in COUPLINGS}
    own_k_row, own_k = figure_by_corner(config, values, OWN_PINS_K, corners)
    own_delta_row, own_delta = figure_by_corner(config, values, OWN_PINS_DELTA, corners)
    status = {line["row"]["name"]: line["status"] for line in lines}
    if row["name"] not in status:
        raise DatasheetError(f"row {row['name']} is not among the run's rows")
    return {"row": row, "status": status[row["name"]], "tolerance": tolerance, "mode": mode,
            "mode_unit": mode_row.get("unit", ""), "couplings": couplings,
            "own_pins": {"rows": (own_k_row["name"], own_delta_row["name"]), "k": own_k, "delta": own_delta}}


def spice_value(text, what):
    """A SPICE number with its scale suffix; anything else fails."""
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", text.lower())
    if not found:
        raise DatasheetError(f"{what}: {text!r} is not a SPICE number")
    return float(found.group(1)) * SPICE_SCALE.get(found.group(2), 1.0)


def supply_feed(run, corners):
    """The series inductance and resistance through which the stab bench feeds VCC of the copy whose
    ground it lifts, read from the run's deck at every corner; a missing line or a feed that differs
    between corners fails."""
    feeds = {}
    for corner in corners:
        path = need(Path(run) / "spec" / "stab" / corner / "run.sp", f"the stab deck at {corner}")
        deck = path.read_text()
        found = {name: pattern.findall(deck) for name, pattern in FEED_LINES.items()}
        if any(len(lines) != 1 for lines in found.values()):
            raise DatasheetError(f"{path}: the lifted copy's supply feed is not one source, one lbond_l and "
                                 f"one rbond_l ({ {name: len(lines) for name, lines in found.items()} })")
        (source,), ((start, end, inductance),), ((middle, resistance),) = found.values()
        if (start, end) != (source, middle):
            raise DatasheetError(f"{path}: lbond_l does not run from the supply's source to rbond_l")
        feeds[corner] = (spice_value(inductance, f"{path} lbond_l"), spice_value(resistance, f"{path} rbond_l"))
    if len(set(feeds.values())) != 1:
        raise DatasheetError(f"the stab bench's supply feed differs between corners: {feeds}")
    inductance, resistance = feeds[corners[0]]
    return {"inductance": inductance, "resistance": resistance}


def ground_search_top(run, corners, element="lground_l"):
    """The top of the bisection's bracket for the common ground inductance, read from the run's stab
    deck at every corner: a tolerance there means that nothing up to it was found unstable."""
    tops = set()
    for corner in corners:
        path = need(Path(run) / "spec" / "stab" / corner / "run.sp", f"the stab deck at {corner}")
        found, elements = [], None
        for line in path.read_text().splitlines():
            listed = re.match(r"\s*set bisect_(elements|high)\s*=\s*\((.*)\)\s*$", line)
            if not listed:
                continue
            words = listed.group(2).split()
            if listed.group(1) == "elements":
                elements = words
            elif elements and element in elements:
                if len(words) != len(elements):
                    raise DatasheetError(f"{path}: bisect_high has {len(words)} ends for {len(elements)} elements")
                found.append(spice_value(words[elements.index(element)], f"{path} bisect_high"))
                elements = None
        if len(found) != 1:
            raise DatasheetError(f"{path}: {len(found)} brackets of {element}, not one")
        tops.add(found[0])
    if len(tops) != 1:
        raise DatasheetError(f"the ground bisection's bracket differs between corners: {sorted(tops)}")
    return tops.pop()


def feed_text(feed):
    return f"{number(feed['inductance'] * 1e9)} nH and {number(feed['resistance'])} ohm"


def load_markdown(loads, source, run):
    lines = [f"| Corner | S21 into 50 ohm | abs(S22) | Least, VSWR {LOAD_VSWR:g} | Greatest, VSWR {LOAD_VSWR:g} |",
             "|---|---|---|---|---|"]
    for corner, found in loads.items():
        least, greatest = (found[key] - found["s21_db"] for key in ("least_db", "greatest_db"))
        lines.append(f"| {corner} | {found['s21_db']:.2f} dB | {found['s22']:.3f} | {found['least_db']:.2f} dB ({least:+.2f} dB) | "
                     f"{found['greatest_db']:.2f} dB ({greatest:+.2f} dB) |")
    table = "\n".join(lines)
    swing = [found[key] - found["s21_db"] for found in loads.values() for key in ("least_db", "greatest_db")]
    radius = fractions.Fraction((LOAD_VSWR - 1) / (LOAD_VSWR + 1)).limit_denominator(100)
    return f"""### Gain into a mismatched load

Your load sets the gain together with the macro's S22. From a 50 ohm source, the transducer gain
into a load of reflection coefficient Gamma_L is |S21|^2 (1 - |Gamma_L|^2) / |1 - S22 Gamma_L|^2,
whatever S11 and S12 are. Into a load of VSWR {LOAD_VSWR:g}, whose |Gamma_L| is r = {radius}, at any phase, the
gain lies between |S21|^2 (1 - r^2) / (1 + r |S22|)^2 and |S21|^2 (1 - r^2) / (1 - r |S22|)^2. At
{LOAD_FREQUENCY / 1e9:g} GHz, from the Touchstone files of the {source}, from {run}:

{table}

Over the run's corners, a load of VSWR {LOAD_VSWR:g} moves the gain at {LOAD_FREQUENCY / 1e9:g} GHz by {min(swing):+.2f} to
{max(swing):+.2f} dB from its figure into 50 ohm."""


def integration_markdown(figures, source, run, loads, load_source):
    row, tolerance = figures["row"], figures["tolerance"]
    unit = row.get("unit", "")
    header = " | ".join(f"Coupling, {first} to {second}" for first, second in COUPLINGS.values())
    feed = feed_text(figures["feed"])
    lines = [f"| Corner | Ground tolerance, VCC fed through {feed} | Least k just past it, at | {header} |",
             "|---|---|---|" + "---|" * len(COUPLINGS)]
    if unit != "pH":
        raise DatasheetError(f"row {row['name']} gives the ground tolerance in {unit!r}, not in pH")
    top = figures["ground_top"] * 1e12
    for corner, value in tolerance.items():
        if math.isclose(value, top, rel_tol=1e-6):
            cells = [corner, f"{number(value)} {unit} or more, the top of the search", "none found unstable"]
        else:
            cells = [corner, f"{number(value)} {unit}", f"{number(figures['mode'][corner])} {figures['mode_unit']}"]
        cells += [number(found[corner]) for found in figures["couplings"].values()]
        lines.append("| " + " | ".join(cells) + " |")
    table = "\n".join(lines)
    least_corner = min(tolerance, key=tolerance.get)
    least = f"{number(tolerance[least_corner])} {unit}"
    placement = []
    for figure, (first, second) in COUPLINGS.items():
        corner = min(figures["couplings"][figure], key=figures["couplings"][figure].get)
        placement.append(f"- {first} and {second}: {number(figures['couplings'][figure][corner])} ({corner})")
    placement = "\n".join(placement)
    status = re.sub(r"^pending: (.+)$", r"pending (\1)", figures["status"])
    own = figures["own_pins"]
    own_table = ["| Corner | Least k | Largest abs(delta) |", "|---|---|---|"]
    own_table += [f"| {corner} | {number(own['k'][corner])} | {number(own['delta'][corner])} |" for corner in tolerance]
    own_table = "\n".join(own_table)
    own_least = min(own["k"], key=own["k"].get)
    own_most = max(own["delta"], key=own["delta"].get)
    if own["k"][own_least] > 1 and own["delta"][own_most] < 1:
        own_verdict = (f"In that connection too, k stays above 1 (least {number(own['k'][own_least])}, {own_least}) and "
                       f"abs(delta) below 1 at every corner.")
    else:
        own_verdict = (f"In that connection k falls to {number(own['k'][own_least])} ({own_least}) and abs(delta) "
                       f"reaches {number(own['delta'][own_most])} ({own_most}), so a probed die can oscillate.")
    ground = kit.GROUND
    return f"""Join every {ground} pin to your ground plane: the bottom {ground} pin, which carries the supply's
return, and the two {ground} pins on either side of each RF pin (VSSIN and VSSOUT in the pin table).
Return the RF source and load to the same plane. The rows under Performance are simulated this way,
with every {ground} pin on one node and both ports returned to that node.

| Pin | Connect to |
|---|---|
| RFIN | a 50 ohm source returned to the ground plane |
| RFOUT | a 50 ohm load returned to the ground plane |
| {ground}, bottom pin | the ground plane |
| VSSIN, VSSOUT | the ground plane |

RFIN and RFOUT are DC-blocked inside the macro (Cin and Cout), so no DC current flows in either RF
pin. Each pair of RF ground pins is drawn into its own stage's ground, and the stage grounds are
joined inside the macro, so part of the supply's return also leaves through VSSIN and VSSOUT.

The ground tolerance is the integration rule for the ground. Any inductance that the joined {ground}
pins and the ports' reference share lies in both ports' loops, and the amplifier's gain turns it into
feedback from the output to the input. The six inductors lie outside the drawn core, and a magnetic
coupling from stage three's or stage two's collector inductor back to an earlier base inductor closes
a loop in the same way. The stab bench finds each tolerance by bisection: the largest common
inductance between every {ground} pin, joined, and the ports' reference, and the largest coupling
coefficient of each pair, for which Rollett k stays above 1 and |delta| below 1 from 1 to 200 GHz.
Just past the ground tolerance, where the search found the amplifier unstable, k is least at the
frequency in the third column. The bench feeds VCC from a supply on the ports' reference through
{feed} in series, as a bond wire does, so that at these frequencies VCC is held by the macro's own
decoupling to its ground pins. The tolerances hold with that feed. Figures from the {source}, from
{run}:

{table}

With VCC fed that way, keep the common inductance between the {ground} pins and the ports' reference
under {least}, the least of the corners ({least_corner}). Row `{row['name']}` asks for {limit_text(row)}
at every corner, and is {status} in this run.

{textwrap.fill(HELD_SUPPLY, 100)}

Place LC3 away from LB1 and LB2, and LC2 away from LB1, so that each pair's coupling coefficient stays
under the least of its column:

{placement}

A probed die is connected another way: each port lands between its RF pin and its own two {ground}
pins on a probe of its own, the probes' grounds meet only at the instrument, and the bottom {ground}
pin carries the supply's return. The stab bench prints that case beside the rows (rows
`{own['rows'][0]}` and `{own['rows'][1]}`, which hold no limit), from the same run:

{own_table}

{own_verdict} Figures from a probed die hold for that connection only, and never stand in for the rows above.

The run holds its own corners only. `make crossings` prints the same figures at the crossings of the
specification's ranges.

{load_markdown(loads, load_source, run)}"""


def table_markdown(lines):
    out = ["| Row | Limit | Typical | Worst | At | Source | Status |", "|---|---|---|---|---|---|---|"]
    for line in lines:
        name = line["row"]["name"]
        text = f"`{name}` {line['row']['about']}" if "about" in line["row"] else f"`{name}`"
        cells = [text, line["limit"], line["typical"], line["worst"],
                 line["place"], line["source"], line["status"]]
        out.append("| " + " | ".join(cell.replace("|", "\\|") for cell in cells) + " |")
    return "\n".join(out)


# Trim logic timing

def trim_timing(rtl=ROOT / "rtl", tb=ROOT / "tb"):
    """Cycles per bit, bits and search length, read from the logic and its bench; the select must
    hand the DAC to trim_static as soon as trim_start falls, as the procedure says."""
    search = need(Path(rtl) / "trim_search.sv", "the trim search").read_text()
    top = need(Path(rtl) / "trim_logic.sv", "the trim logic top").read_text()
    bench = need(Path(tb) / "trim_logic_tb.sv", "the trim logic bench").read_text()

    def one(pattern, text, what):
        found = re.findall(pattern, text)
        if len(found) != 1:
            raise DatasheetError(f"{what}: found {len(found)} times")
        return found[0]

    wait = int(one(r"parameter\s+int\s+WAIT_CYCLES\s*=\s*(\d+)", search, "WAIT_CYCLES in trim_search"))
    if int(one(r"parameter\s+int\s+WAIT_CYCLES\s*=\s*(\d+)", top, "WAIT_CYCLES in trim_logic")) != wait:
        raise DatasheetError("trim_logic and trim_search default to different WAIT_CYCLES")
    if int(one(r"localparam\s+int\s+WAIT_CYCLES\s*=\s*(\d+)", bench, "WAIT_CYCLES in the bench")) != wait:
        raise DatasheetError("the trim bench runs another WAIT_CYCLES than the logic's default")
    high, low = one(r"output\s+logic\s*\[(\d+):(\d+)\]\s*trim\s*,", search, "the trim output")
    bits = int(high) - int(low) + 1
    formula = one(r"localparam\s+int\s+SEARCH_CYCLES\s*=\s*([^;]+);", bench, "SEARCH_CYCLES in the bench")
    formula = formula.replace("WAIT_CYCLES", str(wait))
    if not re.fullmatch(r"[\d\s+*()-]+", formula):
        raise DatasheetError(f"SEARCH_CYCLES is not plain arithmetic: {formula!r}")
    cycles = eval(formula)  # digits and operators only, checked above
    if cycles <= bits * wait:
        raise DatasheetError(f"the bench's search length {cycles} is not longer than {bits} bits of {wait} cycles")
    one(r"assign\s+select_code\s*=\s*(trim_start\s*&)", top, "the select gated by trim_start")
    return {"wait": wait, "bits": bits, "cycles": cycles, "sync": cycles - bits * wait}


def ports(text, pattern, what):
    found = re.search(pattern, text, re.S | re.M)
    if not found:
        raise DatasheetError(f"no port list for {what}")
    return found


def check_pins(circuit=ROOT / "circuits" / "gemshunt.sp", logic=ROOT / "rtl" / "trim_logic.sv"):
    """The pins that the datasheet describes are exactly those of the macro and the logic."""
    line = ports(need(circuit, "the macro").read_text(), r"^\.subckt\s+gemshunt\s+([^\n]+)$", "gemshunt")
    macro = line[1].split()
    if macro != list(MACRO_PINS):
        raise DatasheetError(f"the macro's pins {macro} are not the datasheet's {list(MACRO_PINS)}")
    header = ports(need(logic, "the trim logic").read_text(), r"module\s+trim_logic\b.*?\)\s*\((.*?)\);", "trim_logic")
    found = re.findall(r"(input|output)\s+logic\s*(\[\d+:\d+\])?\s*(\w+)", header[1])
    names = [name for _, _, name in found]
    if names != list(LOGIC_PINS):
        raise DatasheetError(f"the trim logic's ports {names} are not the datasheet's {list(LOGIC_PINS)}")
    for direction, width, name in found:
        if direction != LOGIC_PINS[name][0]:
            raise DatasheetError(f"trim_logic's {name} is an {direction}")
    return {name: width for _, width, name in found}


def check_conditions(corners):
    supplies = [corner["vdd"] for corner in corners]
    temperatures = [corner["temp"] for corner in corners]
    if (min(supplies), max(supplies)) != (SUPPLY[0], SUPPLY[2]):
        raise DatasheetError(f"the corners span {min(supplies)} to {max(supplies)} V, not the supply range")
    if (min(temperatures), max(temperatures)) != (TEMPERATURE[0], TEMPERATURE[2]):
        raise DatasheetError(f"the corners span {min(temperatures)} to {max(temperatures)} C, not the temperature range")


def test_condition(path=ROOT / "benches" / "trim.py"):
    """Supply and temperature of the search, and the code that stands for no trim."""
    text = need(path, "the trim bench").read_text()
    condition = re.search(r"^TEST_VDD, TEST_TEMP = ([\d.]+), ([\d.-]+)$", text, re.M)
    middle = re.search(r"^MID_CODE = (\d+)$", text, re.M)
    if not (condition and middle):
        raise DatasheetError(f"{path}: no test condition or middle code")
    return float(condition[1]), float(condition[2]), int(middle[1])


# Curves rerun from the run's own decks

def noise_band(run, corners, work, nf_60g):
    """NF from 57 to 64 GHz at every corner, from the run's own noise deck with the sweep widened."""
    curves = {}
    for corner in corners:
        folder = Path(run) / "spec" / "noise" / corner
        deck = need(folder / "run.sp", f"the noise deck at {corner}").read_text()
        cells = need(folder / "cells.spice", f"the noise bench's cells at {corner}")
        deck, swept = re.subn(r"(?m)^noise v\(RFOUT\) vsource lin 1 60e9 60e9$",
                              "noise v(RFOUT) vsource lin 29 57e9 64e9\nsetplot previous", deck)
        deck, written = re.subn(r"(?m)^print nf_60g_db$", "wrdata nf_band.txt nf_60g_db", deck)
        if (swept, written) != (1, 1):
            raise DatasheetError(f"{folder / 'run.sp'}: the noise line or its print is not the bench's")
        target = Path(work) / corner
        target.mkdir(parents=True, exist_ok=True)
        (target / "nf_band.txt").unlink(missing_ok=True)
        (target / "run.sp").write_text(deck)
        shutil.copy(cells, target / "cells.spice")
        say(f"noise across the band at {corner}")
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=target, capture_output=True, text=True, timeout=600,
                              env=os.environ | {"SPICE_USERINIT_DIR": str((Path(run) / "spice").resolve())})
        output = done.stdout + done.stderr
        (target / "run.log").write_text(output)
        errors = [line for line in output.splitlines() if re.match(r"\s*(Error|Fatal)", line, re.I)]
        if done.returncode or errors or not (target / "nf_band.txt").exists():
            raise DatasheetError(f"ngspice failed on the noise band at {corner}: {errors[:2] or done.returncode}")
        data = np.loadtxt(target / "nf_band.txt", ndmin=2)
        if data.shape != (29, 2) or not np.all(np.isfinite(data)):
            raise DatasheetError(f"the noise band at {corner} has shape {data.shape}")
        centre = int(np.argmin(abs(data[:, 0] - 60e9)))
        if abs(data[centre, 1] - nf_60g[corner]) > 1e-3:
            raise DatasheetError(f"the rerun gives {data[centre, 1]:.4f} dB at 60 GHz at {corner}, "
                                 f"the run {nf_60g[corner]:.4f} dB")
        curves[corner] = (data[:, 0], data[:, 1])
    return curves


def band_peak(curves):
    """The highest NF of the band curves, with its corner and frequency."""
    corner, (frequency, nf) = max(curves.items(), key=lambda item: np.max(item[1][1]))
    index = int(np.argmax(nf))
    return f"{number(float(nf[index]))} dB ({corner}, {frequency[index] / 1e9:g} GHz)"


def write_touchstone(run, corners, out, identity, source):
    """One Touchstone file for each corner from the run's S-parameter sweeps, read back to check."""
    import skrf
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for corner in corners:
        path = need(Path(run) / "spec" / "sparam" / corner / "sparam.txt", f"the S-parameters at {corner}")
        frequency, s = kit.read_sparams(path)
        net = rf.network(frequency, s)
        net.name = f"{DESIGN}_{corner}"
        net.comments = (f"{DESIGN} after trim, corner {corner}, {source}\n"
                        f"from {identity}\nport 1 RFIN, port 2 RFOUT, 50 ohm")
        net.write_touchstone(filename=net.name, dir=str(out), skrf_comment=False)
        path = out / f"{net.name}.s2p"
        back = skrf.Network(str(path))
        same = back.s.shape == s.shape and np.allclose(back.s, s, rtol=1e-6, atol=1e-9) and np.allclose(back.f, frequency)
        if not same:
            raise DatasheetError(f"{path} does not read back as written")
        say(f"wrote {path} ({len(frequency)} points, {frequency[0] / 1e9:g} to {frequency[-1] / 1e9:g} GHz)")
        written.append((corner, path, frequency))
    return written


def load_gain_range(net, vswr=LOAD_VSWR, frequency=LOAD_FREQUENCY):
    """Transducer gain at one frequency from a 50 ohm source, into 50 ohm and at its least and greatest
    into a load of the given VSWR at every phase.

    With the source at the reference impedance, G_T = |S21|^2 (1 - |G|^2) / |1 - S22 G|^2 for a load of
    reflection G, whatever S11 and S12. At |G| = r and any phase, |1 - S22 G| runs from 1 - r |S22| to
    1 + r |S22|, so G_T runs from |S21|^2 (1 - r^2) / (1 + r |S22|)^2 to |S21|^2 (1 - r^2) / (1 - r |S22|)^2."""
    if not (math.isfinite(vswr) and vswr >= 1):
        raise DatasheetError(f"a load of VSWR {vswr} is not one")
    try:
        index = rf.at(net, frequency)
    except ValueError as error:
        raise DatasheetError(str(error)) from None
    s = net.s[index]
    if s.shape != (2, 2) or not np.all(np.isfinite(s)):
        raise DatasheetError(f"the S-parameters at {frequency / 1e9:g} GHz are not a finite two-port")
    radius = (vswr - 1) / (vswr + 1)
    s21, s22 = abs(s[1, 0]), abs(s[1, 1])
    if s21 == 0:
        raise DatasheetError(f"S21 is zero at {frequency / 1e9:g} GHz")
    if radius * s22 >= 1:
        raise DatasheetError(f"|S22| of {s22:.3g} at {frequency / 1e9:g} GHz has no bounded gain into VSWR {vswr:g}")
    gain = s21 ** 2 * (1 - radius ** 2)
    return {"s21_db": 20 * math.log10(s21), "s22": s22,
            "least_db": 10 * math.log10(gain / (1 + radius * s22) ** 2),
            "greatest_db": 10 * math.log10(gain / (1 - radius * s22) ** 2)}


def load_gains(touchstone, vswr=LOAD_VSWR, frequency=LOAD_FREQUENCY):
    """The gain's range into the load at every corner, read from the Touchstone files written."""
    import skrf
    found = {}
    for corner, path, _ in touchstone:
        path = need(path, f"the Touchstone file of {corner}")
        try:
            net = skrf.Network(str(path))
        except Exception as error:
            raise DatasheetError(f"{path}: not a Touchstone file ({error})") from None
        if net.nports != 2 or not np.allclose(net.z0, rf.Z0):
            raise DatasheetError(f"{path}: not a two-port on 50 ohm")
        try:
            found[corner] = load_gain_range(net, vswr, frequency)
        except DatasheetError as error:
            raise DatasheetError(f"{path}: {error}") from None
    if not found:
        raise DatasheetError("no Touchstone file to read the load's gain from")
    return found


def trim_span(values, corners):
    """Stage one at code 0 and code 31 at every corner, from the rows that print the DAC's span."""
    return tuple(row_by_corner(values, name, corners, name) for name in ("trim_code0", "trim_code31"))


def trim_series(values, corners):
    """Before and after trim, every sample of every trim corner, in sample order."""
    series = {}
    for name in ("ic1_untrimmed", "ic1_trim"):
        found = {}
        for place, value in values.get(name, []):
            if place["sample"] is None:
                raise DatasheetError(f"{name}: a value at {place['text']} without a sample")
            found.setdefault(place["corner"], []).append((place["sample"], value))
        if not found:
            raise DatasheetError(f"the run has no values of {name}")
        series[name] = {corner: [value for _, value in sorted(found[corner])] for corner in corners if corner in found}
    counts = [{corner: len(found) for corner, found in series[name].items()} for name in ("ic1_untrimmed", "ic1_trim")]
    if counts[0] != counts[1]:
        raise DatasheetError("the samples before and after trim differ")
    return series["ic1_untrimmed"], series["ic1_trim"]


# Document

def render(context):
    c = context
    timing, run = c["timing"], c["identity"]
    widths = c["widths"]
    corners = c["corners"]
    corner_rows = "\n".join(
        f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} V | {corner['temp']:g} C | "
        f"{corner.get('res', 'typ')}, {corner.get('cap', 'typ')}, {corner.get('hbt', 'typ')} |" for corner in corners)
    macro_rows = "\n".join(f"| {name} | {direction} | {text} |" for name, (direction, text) in MACRO_PINS.items())
    logic_rows = "\n".join(f"| {name}{widths[name]} | {direction} | {text} |" for name, (direction, text) in LOGIC_PINS.items())
    spec_lines = [line for line in c["lines"] if line["row"]["origin"] == "specification"]
    own_lines = [line for line in c["lines"] if line["row"]["origin"] == "project"]
    notes = "\n".join(f"- `{name}`: {text}." for name, text in c["notes"])
    notes = f"\nThe run gave no value for these rows:\n\n{notes}\n" if notes else ""
    touchstone = "\n".join(f"| `{shown(path)}` | {corner} | "
                           f"{len(frequency)} points, {frequency[0] / 1e9:g} to {frequency[-1] / 1e9:g} GHz |"
                           for corner, path, frequency in c["touchstone"])
    clock_us = timing["cycles"] / CLOCK_MHZ
    vdd_test, temp_test, middle = c["test_condition"]
    startup_value, startup_place, startup_limit = c["startup"]
    src = c["sources"]
    low, high = c["span"]
    generated = f"Generated by `make datasheet` (scripts/datasheet.py) from {run}, {c['verdict']}"
    return f"""<!-- {generated}. Do not edit it; run make datasheet again. -->
# gemshunt datasheet

gemshunt is a 57 to 64 GHz low-noise amplifier hard macro on IHP SG13G2 for the receive path of a
radio chip. Three common-emitter npn13G2 stages are tuned by shunt inductors, each returned to its own
cap_cmim AC ground. Stage one's bias current is set once at production test. A 5-bit current DAC
moves it from {low['typ']:+.1f}% to {high['typ']:+.1f}% of its target of 27 times the reference current (at typ), a comparator compares
its drop across Rsense with the reference's drop across a matched Rref, and a successive-approximation
search in the trim logic finds the code. The tester then stores the code and drives it on the
logic's static trim pins, which hold it without a clock.

Every figure here comes from {run} ({c['verdict']}), but for the tolerance with VCC decoupled to the ports' reference, whose run is named where it stands.
In that run the drawn core is simulated as its extraction with the wiring resistance and inductance
lumped from its geometry, while the inductors, bias mirror, DAC and comparator, which are not drawn,
are schematics. Every RF bench joins all of the macro's ground pins on one node and returns both
ports to it, as your ground plane does.

## Pins

The amplifier macro (`gemshunt`):

| Pin | Direction | Function |
|---|---|---|
{macro_rows}

The trim logic (`trim_logic`), whose trim and comp connect to TRIM4..TRIM0 and COMP:

| Pin | Direction | Function |
|---|---|---|
{logic_rows}

## Operating conditions

| Quantity | Minimum | Typical | Maximum |
|---|---|---|---|
| Supply VCC | {SUPPLY[0]:g} V | {SUPPLY[1]:g} V | {SUPPLY[2]:g} V |
| Temperature | {TEMPERATURE[0]} C | {TEMPERATURE[1]} C | {TEMPERATURE[2]} C |
| Reference current into IREF | | {IREF_UA} uA | |
| Trim clock | | | {CLOCK_MHZ} MHz |

The sign-off corners span these ranges:

| Corner | Process | Supply | Temperature | Resistors, capacitors, HBT |
|---|---|---|---|---|
{corner_rows}

## Integration

{integration_markdown(c['integration'], src['stab'], run, c['loads'], src['sparam'])}

## Trimming at production test

The code is searched at {vdd_test:g} V and {temp_test:g} C on the part's own process and mismatch,
and is then held over the whole supply and temperature range. At that condition, on the nominal
sample, code 0 gives {min(low.values()):.1f}% to {max(low.values()):.1f}% and code 31 {min(high.values()):+.1f}% to {max(high.values()):+.1f}% of the target over
the corners (rows trim_code0 and trim_code31). The search reaches the target on a part whose code 0 and
code 31 currents, with its own process and mismatch, lie either side of it. Run these steps on every part:

1. Apply the supply and source {IREF_UA} uA into IREF. Hold rst_n low through the supply ramp and
   for at least {startup_limit / 1000:g} us from its start. Stage one reaches 90% of its current
   within {startup_value} ns of the start of the ramp at the worst corner ({startup_place}).
2. Release rst_n and run clk at {CLOCK_MHZ} MHz at most. The logic needs {timing['wait']} cycles
   a bit to let the bias loop and the comparator settle, and a faster clock can give a wrong code.
3. Assert trim_start and keep it high.
4. Wait for trim_done. It rises on the {ordinal(timing['cycles'])} rising clock edge after trim_start is asserted
   ({timing['wait']} for each of the {timing['bits']} bits, and {timing['sync']} for the
   synchroniser and the edge detector), which is {clock_us:g} us at {CLOCK_MHZ} MHz. A part whose
   trim_done is still low after that has failed.
5. Read trim_code[4:0].
6. Drive the code on trim_static[4:0].
7. Release trim_start. The DAC takes trim_static at once, trim_done falls, and trim_code keeps its
   value. The clock can then stop.

Once trim_start is low, the DAC follows trim_static without a clock, and
after every reset, so a part in the field needs no trim clock. If trim_start falls before trim_done
rises, the search runs to its end and leaves trim_done low, and the search must be started again.

## Performance

Every row of the run is listed, with its limit from the specification or the project. "Typical" is
the typ corner, and "worst" is the value nearest the limit over every corner, and over the mismatch
samples where the row has them (for a row with no limit, the largest). The source says what was
simulated: the extracted layout with its wiring lumps, the schematic, the model, or the logic's own
runs. A row whose part is not built yet is pending, with the reason from the pending list.

Rows of the specification:

{table_markdown(spec_lines)}

The project's own rows:

{table_markdown(own_lines)}
{notes}
## Curves

![S21 and S11 at every corner]({PLOTS['sparam']})

S21 and S11 after trim at every corner, {src['sparam']}, from {run}. The band is shaded.

![NF from 57 to 64 GHz at every corner]({PLOTS['noise']})

Noise figure from 57 to 64 GHz at every corner, {src['noise']}. The run's own noise deck of each
corner was run again by `make datasheet` with its sweep widened from 60 GHz alone to 57 to 64 GHz,
and its 60 GHz point equals the figure of {run}. The highest NF in the band is {c['nf_peak']}, while the
specification's NF row holds at 60 GHz.

![Rollett k and delta from 1 to 200 GHz]({PLOTS['stab']})

Rollett k and |delta| from 1 to 200 GHz at every corner, {src['stab']}, from {run}.

![Stage-one current error before and after trim]({PLOTS['trim']})

Stage-one current error of every mismatch sample at every trim corner, before trim (code {middle}
held) and after trim, {src['trim']}, from {run}.

![The drawn core](layout.png)

The drawn core (`gemshunt_core`) as `make layout-png` draws it, from the layout script, not from a run.

## S-parameter files

`make datasheet` writes the S-parameters of every corner as Touchstone files (real and imaginary
parts, 50 ohm, port 1 RFIN and port 2 RFOUT), from the S-parameter bench of {run}, after trim, on the
{src['sparam']}:

| File | Corner | Sweep |
|---|---|---|
{touchstone}

You can simulate your receive chain with them in place of the macro. They cover the S-parameter
bench's sweep only, and hold no noise parameters.
"""


def shown(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def ordinal(count):
    suffix = "th" if 10 <= count % 100 <= 20 else {1: "st", 2: "nd", 3: "rd"}.get(count % 10, "th")
    return f"{count}{suffix}"


def identity_of(report):
    return f"`{RUN_COMMAND}` of {report['date']}"


def verdict_of(report):
    extent = "a whole run" if not report["not_run"] and report["verdict"] != "PARTIAL" else "a partial run"
    return f"{extent} with signoff {report['version']}, verdict {report['verdict']}"


def row_named(rows, name):
    found = [row for row in rows if row["name"] == name]
    if len(found) != 1:
        raise DatasheetError(f"the configuration has {len(found)} rows named {name}")
    return found[0]


def build_datasheet(run, doc, build):
    if not run.is_dir():
        raise DatasheetError(f"no sign-off run in {run}: run make test or make corners first")

    # Read the run
    say(f"reading the run in {run}")
    config = load_config()
    corners = [corner["name"] for corner in config["corners"]]
    check_conditions(config["corners"])
    report = read_report(run / "report.json", config["rows"])
    status = read_table(run / "spec" / "table.md", config["rows"])
    values = read_values(run / "spec" / "values.csv", config["rows"], corners)
    lines, notes, sources = summarise(config, values, status, report, read_pending(), run)
    identity = identity_of(report)
    say(f"{len(lines)} rows from {identity}")
    for bench in ("sparam", "noise", "stab", "trim"):
        if not sources.get(bench):
            raise DatasheetError(f"the run has no outputs of bench {bench}")
    say("reading the ground and coupling tolerances")
    figures = integration(config, values, lines, corners)
    figures["feed"] = supply_feed(run, corners)
    figures["ground_top"] = ground_search_top(run, corners)
    say(f"the stab bench feeds VCC through {feed_text(figures['feed'])}")
    startup = {line["row"]["name"]: line for line in lines}.get("startup")
    if not (startup and startup["worst"]):
        raise DatasheetError("the run has no start-up figure")

    # Read the logic's timing and the pins
    say("reading the trim logic and its bench")
    timing = trim_timing()
    widths = check_pins()
    condition = test_condition()

    # Plot the curves
    plain = identity.replace("`", "")
    sizes = {
        "sparam": plot_results.sparam_corners(run, doc / PLOTS["sparam"], f"{sources['sparam']}, {plain}"),
        "stab": plot_results.stability_corners(run, doc / PLOTS["stab"], f"{sources['stab']}, {plain}"),
    }
    nf_60g = {place["corner"]: value for place, value in values.get("nf_60g", [])}
    if set(nf_60g) != set(corners):
        raise DatasheetError(f"the run has NF at {sorted(nf_60g)}, not at every corner")
    curves = noise_band(run, corners, build / "noise", nf_60g)
    sizes["noise"] = plot_results.noise_corners(curves, doc / PLOTS["noise"], f"{sources['noise']}, {plain}",
                                                row_named(config["rows"], "nf_60g")["max"])
    before, after = trim_series(values, corners)
    sizes["trim"] = plot_results.trim_samples(before, after, doc / PLOTS["trim"], f"{sources['trim']}, {plain}",
                                              row_named(config["rows"], "ic1_trim")["max"], f"before trim (code {condition[2]})")
    sizes["layout"] = need(doc / "layout.png", "the layout picture").stat().st_size
    large = {name: size for name, size in sizes.items() if size >= PNG_LIMIT}
    if large:
        raise DatasheetError(f"plots of 100 kB or more: {large}")

    # Write the Touchstone files and the datasheet
    touchstone = write_touchstone(run, corners, build, plain, sources["sparam"])
    loads = load_gains(touchstone)
    for corner, found in loads.items():
        say(f"gain into VSWR {LOAD_VSWR:g} at {corner}: {found['least_db']:.2f} to {found['greatest_db']:.2f} dB")
    text = render({"identity": identity, "verdict": verdict_of(report), "lines": lines, "notes": notes,
                   "sources": sources, "integration": figures, "timing": timing, "widths": widths, "corners": config["corners"],
                   "touchstone": touchstone, "loads": loads, "span": trim_span(values, corners), "test_condition": condition, "nf_peak": band_peak(curves),
                   "startup": (startup["worst"], startup["place"], startup["row"]["max"])})
    (doc / "datasheet.md").write_text(text)
    say(f"wrote {doc / 'datasheet.md'}")


def main():
    parser = argparse.ArgumentParser(description="datasheet from the last sign-off run")
    parser.add_argument("--run", default=str(ROOT / "build" / "signoff" / DESIGN), help="folder of the sign-off run")
    parser.add_argument("--doc", default=str(ROOT / "doc"), help="folder of the datasheet and its plots")
    parser.add_argument("--build", default=str(ROOT / "build" / "datasheet"), help="folder of the Touchstone files and reruns")
    args = parser.parse_args()
    try:
        build_datasheet(Path(args.run), Path(args.doc), Path(args.build))
    except (DatasheetError, OSError, ValueError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
