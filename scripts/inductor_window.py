#!/usr/bin/env python3
# Inductor window: the RF rows against the inductors' Q and value
import argparse
import csv
import datetime
import math
import re
import subprocess
import sys
import textwrap
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import datasheet  # noqa: E402
import gain_spread  # noqa: E402
import kit  # noqa: E402

CONFIG = kit.ROOT / "signoff" / "gemshunt.toml"
CROSSINGS = kit.ROOT / "benches" / "crossings.toml"
DOCUMENT = kit.ROOT / "doc" / "inductor_window.md"
TOP = kit.ROOT / "circuits" / "gemshunt.sp"
DRAWN_CORE = "build/layout/gemshunt_core_lumped.sp"
BENCHES = ("sparam", "noise")
LOCKED_CORNERS = ("typ", "slow_hot", "fast_cold")
CROSSING_CORNERS = ("ss_bcs", "ff_wcs")
CORNERS = LOCKED_CORNERS + CROSSING_CORNERS
INDUCTORS = ("lb1", "lc1", "lb2", "lc2", "lb3", "lc3")
NOMINAL_Q = 12
Q_STEPS = (10, 11, 15, 20)
# Value steps in percent, for each inductor swept alone
VALUE_STEPS = (-10, -5, 5, 10)
SWEPT = ("lb1", "lc3")

# Quantity, its label, and the row that holds it with the figure that row reads
QUANTITIES = (
    ("s21", "S21 at 60 GHz", "s21_60g", "sparam.s21_60g_db"),
    ("s11", "S11, 57 to 64 GHz", "s11_band", "sparam.s11_max_db"),
    ("s22", "S22, 57 to 64 GHz", "s22_band", "sparam.s22_max_db"),
    ("nf", "NF at 60 GHz", "nf_60g", "noise.nf_60g_db"),
)
# Budgets of the gemshunt architecture (Step 1), tighter than the rows at these corners
BUDGETS = {
    "s21": {"max": 28.0, "corners": ("fast_cold", "ff_wcs")},
    "s11": {"max": -8.0, "corners": ("typ", "ff_wcs")},
    "s22": {"max": -10.0, "corners": ("typ", "ff_wcs")},
}
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]


def say(text):
    print(f"window: {text}", flush=True)


# Cases

def cases():
    """The nominal case, all six inductors at each Q step, and each swept inductor at each value step."""
    found = {"nominal": {"axis": None, "step": None}}
    for q in Q_STEPS:
        found[f"q{q}"] = {"axis": "q", "step": q}
    for name in SWEPT:
        for step in VALUE_STEPS:
            found[f"{name}_{'p' if step > 0 else 'm'}{abs(step)}"] = {"axis": name, "step": step}
    return found


def case_label(case):
    if case["axis"] is None:
        return "nominal (Q 12)"
    if case["axis"] == "q":
        return f"all six at Q {case['step']:g}"
    return f"{case['axis'].upper()} {case['step']:+g}%"


INSTANCE = re.compile(r"(?i)^x(l[bc]\d)\s+(\S+)\s+(\S+)\s+ind_q12((?:\s+\w+=\S+)*)\s*(\$.*)?$")


def inductors(text):
    """Each inductor instance of a top netlist: line index, nodes, value in pH and Q (None for the default)."""
    found = {}
    for index, line in enumerate(text.splitlines()):
        match = INSTANCE.match(line.strip())
        if not match:
            if re.search(r"(?i)\bind_q12\b", line.split("$")[0]) and not line.lstrip().startswith("*"):
                raise ValueError(f"an inductor line that cannot be read: {line.strip()!r}")
            continue
        name = match[1].lower()
        parameters = dict(word.lower().split("=", 1) for word in match[4].split())
        value = re.fullmatch(r"([\d.]+)p", parameters.get("l", ""))
        if not value or set(parameters) - {"l", "q"}:
            raise ValueError(f"x{name}: parameters {match[4].strip()!r} are not l=...p and q")
        if name in found:
            raise ValueError(f"x{name} is placed twice")
        found[name] = {"index": index, "nodes": (match[2], match[3]), "l_ph": float(value[1]),
                       "q": float(parameters["q"]) if "q" in parameters else None}
    if sorted(found) != sorted(INDUCTORS):
        raise ValueError(f"the netlist has the inductors {sorted(found)}, not {sorted(INDUCTORS)}")
    return found


def case_inductors(nominal, case):
    """Value in pH and Q of each inductor in a case."""
    wanted = {name: {"l_ph": entry["l_ph"], "q": entry["q"] or NOMINAL_Q} for name, entry in nominal.items()}
    if case["axis"] == "q":
        for entry in wanted.values():
            entry["q"] = case["step"]
    elif case["axis"] is not None:
        wanted[case["axis"]]["l_ph"] = round(wanted[case["axis"]]["l_ph"] * (1 + case["step"] / 100), 6)
    return wanted


def case_netlist(text, name, case):
    """A copy of the top netlist with the case's inductors."""
    nominal = inductors(text)
    lines = text.splitlines()
    for inductor, entry in case_inductors(nominal, case).items():
        found = nominal[inductor]
        a, b = found["nodes"]
        lines[found["index"]] = f"x{inductor} {a} {b} ind_q12 l={entry['l_ph']:g}p q={entry['q']:g}"
    lines.insert(1, f"* inductor window, case {name} ({case_label(case)}), written by scripts/inductor_window.py")
    return "\n".join(lines) + "\n"


def check_run_deck(text, wanted):
    """The inductors that a run's deck placed must be the case's."""
    found = inductors(text)
    for name, entry in wanted.items():
        q = found[name]["q"] or NOMINAL_Q
        if not math.isclose(found[name]["l_ph"], entry["l_ph"], rel_tol=1e-6) or not math.isclose(q, entry["q"]):
            raise ValueError(f"x{name} is l={found[name]['l_ph']:g}p q={q:g} in the run, "
                             f"not l={entry['l_ph']:g}p q={entry['q']:g}")


# Configuration of each case

def rows_of(config):
    """The limit of each quantity's row, from the sign-off configuration and the limits it includes."""
    rows = {}
    for quantity, _, name, figure in QUANTITIES:
        found = [row for row in config["rows"] if row["name"] == name]
        if len(found) != 1 or found[0]["figure"] != figure:
            raise ValueError(f"the configuration has no single row {name} on {figure}")
        row = found[0]
        if ("min" in row) == ("max" in row):
            raise ValueError(f"row {name} has not exactly one of min and max")
        rows[quantity] = {"name": name, "figure": figure, "unit": row.get("unit", ""), "origin": row["origin"],
                          "min": row.get("min"), "max": row.get("max")}
    return rows


def study_corners(config, crossings):
    """The locked corners and crossings that the window runs, by name."""
    found = {corner["name"]: corner for corner in config["corners"] if corner["name"] in LOCKED_CORNERS}
    found.update({corner["name"]: corner for corner in crossings.get("corner", []) if corner["name"] in CROSSING_CORNERS})
    missing = [name for name in CORNERS if name not in found]
    if missing:
        raise ValueError(f"no corner {', '.join(missing)} in the configurations")
    return {name: found[name] for name in CORNERS}


def core_netlist(signoff):
    return next((cell.get("netlist") for cell in signoff.get("cell", []) if cell["name"] == "gemshunt_core"), None)


def copy_deck(deck, top):
    """A bench deck whose include of the top netlist names the case's copy and whose other includes
    name the project's files."""
    text = deck.read_text()
    tops = 0

    def include(match):
        nonlocal tops
        target = (deck.parent / match[2].strip('"')).resolve()
        if target == TOP.resolve():
            tops += 1
            target = top
        elif not target.is_file():
            raise ValueError(f"{deck}: the include {match[2]} is not a file")
        return f"{match[1]}{target}"

    text = re.sub(r"(?im)^(\s*\.include\s+)(\S+)\s*$", include, text)
    if tops != 1:
        raise ValueError(f"{deck}: includes the top netlist {tops} times, not once")
    return text


def configuration(signoff, corners, rows, decks):
    """A models configuration with the cells of the sign-off configuration, the case's decks and the
    quantities' rows as stretch rows, so that signoff sim exits non-zero only when a run fails."""
    toml = gain_spread.toml_value
    lines = ['kind = "models"', 'kit = "ihp-sg13g2"', "", "[models]",
             'no_liberty = "a study of the inductor window; its rows are judged by scripts/inductor_window.py"', ""]
    for corner in corners.values():
        lines.append("[[corner]]")
        lines += [f"{key} = {toml(corner[key])}" for key in ("name",) + gain_spread.CORNER_KEYS if key in corner]
        if "params" in corner:
            lines.append(f"params = {{{', '.join(f'{key} = {toml(value)}' for key, value in corner['params'].items())}}}")
        lines.append("")
    lines.append("[library]")
    lines += [f"{key} = {toml(value)}" for key, value in signoff["library"].items()]
    lines.append("")
    for cell in signoff.get("cell", []):
        lines.append("[[cell]]")
        lines += [f"{key} = {toml(value)}" for key, value in cell.items()]
        lines.append("")
    if "spice" in signoff:
        lines.append("[spice]")
        lines += [f"{key} = {toml(value)}" for key, value in signoff["spice"].items()]
        lines.append("")
    benches = {bench["name"]: bench for bench in signoff.get("bench", [])}
    for name in BENCHES:
        if name not in benches:
            raise ValueError(f"the sign-off configuration has no bench {name}")
        lines.append("[[bench]]")
        lines += [f"{key} = {toml(str(decks[name]) if key == 'deck' else value)}" for key, value in benches[name].items()]
        lines.append("")
    for row in rows.values():
        lines += ["[[spec]]", f"name = {toml(row['name'])}", f"figure = {toml(row['figure'])}"]
        lines += [f"{key} = {toml(row[key])}" for key in ("min", "max") if row[key] is not None]
        lines += [f"unit = {toml(row['unit'])}", "stretch = true", ""]
    return "\n".join(lines)


# Reading a case's run

def read_values(path, rows, corners):
    """Every quantity at every corner from a case's values.csv; a missing, repeated or garbled value fails."""
    names = {row["name"]: quantity for quantity, row in rows.items()}
    found = {}
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUES_HEADER:
        raise ValueError(f"{path}: the header is not {','.join(VALUES_HEADER)}")
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(VALUES_HEADER):
            raise ValueError(f"{path}:{number}: {len(line)} fields, expected {len(VALUES_HEADER)}")
        name, where, text, unit = line[:4]
        if name not in names:
            raise ValueError(f"{path}:{number}: row {name!r} is not one of the window's")
        if where not in corners:
            raise ValueError(f"{path}:{number}: {name} at {where!r}, which the window does not run")
        if unit != rows[names[name]]["unit"]:
            raise ValueError(f"{path}:{number}: {name} in {unit!r}, not {rows[names[name]]['unit']!r}")
        try:
            value = float(text)
        except ValueError:
            raise ValueError(f"{path}:{number}: {name} at {where} is not a number: {text!r}") from None
        if not math.isfinite(value):
            raise ValueError(f"{path}:{number}: {name} at {where} is {text}")
        if names[name] in found.setdefault(where, {}):
            raise ValueError(f"{path}:{number}: a second {name} at {where}")
        found[where][names[name]] = value
    missing = [f"{rows[quantity]['name']} at {corner}" for corner in corners for quantity in rows
               if quantity not in found.get(corner, {})]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    return {corner: found[corner] for corner in corners}


def grounds_joined(deck):
    """Whether the deck's amplifier has every ground pin on one node (True) or its ports on their own (False)."""
    found = re.findall(r"(?im)^xdut\s+(.+?)\s+gemshunt\s*$", deck)
    if len(found) != 1:
        raise ValueError(f"the deck places the amplifier {len(found)} times, not once")
    nodes = found[0].split()
    if len(nodes) != 13:
        raise ValueError(f"the amplifier has {len(nodes)} nodes, not 13")
    return nodes[3] == nodes[11] == nodes[12]


# Judging and the window

def judge(quantity, corner, value, rows):
    """'row' when the row is missed, 'budget' when the row holds but a budget there is missed, else ''."""
    row = rows[quantity]
    if (row["min"] is not None and value < row["min"]) or (row["max"] is not None and value > row["max"]):
        return "row"
    budget = BUDGETS.get(quantity)
    if budget and corner in budget["corners"] and value > budget["max"]:
        return "budget"
    return ""


def misses(results, rows):
    """Every miss of one case as (kind, quantity, corner, value), rows before budgets, in corner order."""
    found = [(judge(quantity, corner, value, rows), quantity, corner, value)
             for corner in CORNERS if corner in results for quantity, value in results[corner].items()]
    found = [item for item in found if item[0]]
    return sorted(found, key=lambda item: (item[0] != "row", CORNERS.index(item[2]), list(rows).index(item[1])))


def holds(results, rows, budgets):
    return not [item for item in misses(results, rows) if budgets or item[0] == "row"]


def window(points, nominal):
    """The steps that hold, contiguous about the nominal step: least and greatest step, and the first
    failing step beyond each (None at the sweep's end); None when the nominal step fails."""
    steps = sorted(points)
    if nominal not in points:
        raise ValueError(f"no nominal step {nominal} among {steps}")
    if not points[nominal]:
        return None
    low = high = steps.index(nominal)
    while low > 0 and points[steps[low - 1]]:
        low -= 1
    while high < len(steps) - 1 and points[steps[high + 1]]:
        high += 1
    return {"low": steps[low], "high": steps[high],
            "below": steps[low - 1] if low > 0 else None,
            "above": steps[high + 1] if high < len(steps) - 1 else None}


def axes(results, rows, budgets):
    """The window of each axis: the Q of all six inductors, and each swept inductor's value step."""
    by_axis = {"q": {NOMINAL_Q: "nominal"}} | {name: {0: "nominal"} for name in SWEPT}
    for name, case in cases().items():
        if case["axis"] is not None:
            by_axis[case["axis"]][case["step"]] = name
    found = {}
    for axis, steps in by_axis.items():
        missing = [name for name in steps.values() if name not in results]
        if missing:
            raise ValueError(f"no results of {', '.join(missing)}")
        points = {step: holds(results[name], rows, budgets) for step, name in steps.items()}
        found[axis] = {"window": window(points, NOMINAL_Q if axis == "q" else 0), "cases": steps}
    return found


# Document

SHORT = {"s21": "S21", "s11": "S11", "s22": "S22", "nf": "NF"}


def miss_text(item, rows):
    kind, quantity, corner, value = item
    what = f"row {rows[quantity]['name']}" if kind == "row" else f"the {SHORT[quantity]} budget"
    return f"{what} at {corner} ({value:.2f} {rows[quantity]['unit']})"


def listed(words):
    return " and ".join([", ".join(words[:-1]), words[-1]]) if len(words) > 1 else "".join(words)


def step_text(axis, step, nominal_ph=None):
    if axis == "q":
        return f"Q {step:g}"
    text = f"{step:+g}%" if step else "0%"
    return f"{text} ({nominal_ph * (1 + step / 100):.4g} pH)" if nominal_ph else text


def window_cell(axis, found, nominal_ph):
    span = found["window"]
    if span is None:
        return "none, the nominal case misses"
    if span["low"] == span["high"]:
        return f"only {step_text(axis, span['low'], nominal_ph)}"
    if axis == "q":
        return f"{span['low']:g} to {span['high']:g}"
    low, high = (nominal_ph * (1 + step / 100) for step in (span["low"], span["high"]))
    return f"{span['low']:+g}% to {span['high']:+g}% ({low:.4g} to {high:.4g} pH)"


def edge_sentence(axis, found, results, rows, budgets, nominal_ph):
    """What ends a window at each side: the first step beyond it that misses, or the end of the sweep."""
    span = found["window"]
    what = "all six inductors" if axis == "q" else axis.upper()

    def missed(case):
        return listed([miss_text(item, rows) for item in misses(results[case], rows) if budgets or item[0] == "row"])

    if span is None:
        return f"For {what}, the nominal case misses {missed('nominal')}."
    if span["below"] is None and span["above"] is None:
        return (f"For {what}, every step run holds, from {step_text(axis, span['low'], nominal_ph)} to "
                f"{step_text(axis, span['high'], nominal_ph)}, so the window may reach past both ends.")
    parts = []
    for end, beyond, word in (("low", "below", "lowest"), ("high", "above", "highest")):
        if span[beyond] is None:
            parts.append(f"{step_text(axis, span[end], nominal_ph)} is the {word} step run")
        else:
            parts.append(f"{step_text(axis, span[beyond], nominal_ph)} misses {missed(found['cases'][span[beyond]])}")
    return f"For {what}, {parts[0]}, and {parts[1]}."


def limits_table(rows):
    lines = ["| Quantity | Row | Budget |", "|---|---|---|"]
    for quantity, label, _, _ in QUANTITIES:
        row = rows[quantity]
        limit = f"at least {row['min']:g}" if row["min"] is not None else f"at most {row['max']:g}"
        owner = "" if row["origin"] == "specification" else ", the project's row"
        budget = BUDGETS.get(quantity)
        budget = (f"at most {budget['max']:g} {row['unit']} at {' and '.join(budget['corners'])}" if budget else "none")
        lines.append(f"| {label} | {limit} {row['unit']} (`{row['name']}`{owner}) | {budget} |")
    return lines


def figures_table(results, rows):
    lines = ["| Case | Corner | S21 at 60 GHz | S11 in band | S22 in band | NF at 60 GHz | Holds |",
             "|---|---|---|---|---|---|---|"]
    for name, case in cases().items():
        for corner in CORNERS:
            cells = []
            for quantity, _, _, _ in QUANTITIES:
                value = results[name][corner][quantity]
                mark = judge(quantity, corner, value, rows)
                cells.append(f"{value:.2f}" + (f" ({mark})" if mark else ""))
            kinds = {judge(quantity, corner, value, rows) for quantity, value in results[name][corner].items()}
            verdict = "no" if "row" in kinds else "rows only" if "budget" in kinds else "rows and budgets"
            lines.append(f"| {case_label(case)} | {corner} | " + " | ".join(cells) + f" | {verdict} |")
    return lines


def core_description(netlist, text):
    """Which core a run simulated, and whether it is the drawn core's extraction."""
    if netlist is None:
        return "the schematic core (`circuits/gemshunt_core.sp`, devices only)", False
    extracted = "extracted" in text.splitlines()[0].lower() if text.strip() else False
    kind = "an extraction" if extracted else "a netlist"
    if "* lumps begin" in text:
        kind += " with its wiring lumps"
    added = re.search(r"(?ms)^\* stand-in additions\s*$(.*?)^\* lumps end", text)
    if added:
        names = [line.split()[0] for line in added[1].splitlines() if line.strip() and not line.startswith("*")]
        kind += f", with {listed(names)} added after extraction"
    drawn = netlist == DRAWN_CORE
    where = "the drawn core's" if drawn else "a stand-in core's"
    return f"{where} {kind.removeprefix('an ').removeprefix('a ')} (`{netlist}`)", drawn


def wrap(lines):
    out = []
    for line in lines:
        if line.startswith(("|", "<!--", "#", ">")) or not line:
            out.append(line)
        else:
            out += textwrap.wrap(line, 100, break_on_hyphens=False)
    return "\n".join(out) + "\n"


def document(results, rows, nominal, info):
    """The window document: the windows, the limits, every figure, and how it was run."""
    now = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    lines = [f"<!-- Generated by scripts/inductor_window.py (`make window`) on {now} at commit {info['commit']}. "
             "Do not edit it; run make window again. -->"]
    if not info["drawn"]:
        lines += ["", f"> **Stand-in run.** Every figure on this page comes from {info['core']}, not from the drawn "
                  "core's extraction. Run `make window` on the drawn core before you use the window.", ""]
    lines += ["# Inductor window", "",
              "The six shunt inductors (LB1, LC1, LB2, LC2, LB3 and LC3) are built outside the drawn core, and "
              "every row of the specification is held with each of them modelled at a Q of 12 at 60 GHz, with a "
              "tenth of that loss at DC (`ind_q12`). This page gives the window of Q and of value over which the "
              "rows of S21, S11, S22 and NF still hold at typ, slow_hot and fast_cold and at the crossings ss_bcs "
              "and ff_wcs, so that you can hold your inductors to it. Each case changes one thing: the Q of all six "
              "inductors together, or the value of LB1 (the input match) or of LC3 (the output match) alone.", "",
              "| Inductors | Nominal | Every row holds | Every row and budget holds |", "|---|---|---|---|"]
    windows = {budgets: axes(results, rows, budgets) for budgets in (False, True)}
    for axis in ("q",) + SWEPT:
        nominal_ph = None if axis == "q" else nominal[axis]["l_ph"]
        first = "Q at 60 GHz, all six" if axis == "q" else axis.upper()
        value = f"{NOMINAL_Q}" if axis == "q" else f"{nominal_ph:g} pH"
        lines.append(f"| {first} | {value} | {window_cell(axis, windows[False][axis], nominal_ph)} | "
                     f"{window_cell(axis, windows[True][axis], nominal_ph)} |")
    lines.append("")
    edges = {False: [], True: []}
    for axis in ("q",) + SWEPT:
        nominal_ph = None if axis == "q" else nominal[axis]["l_ph"]
        edges[False].append(edge_sentence(axis, windows[False][axis], results, rows, False, nominal_ph))
        if windows[True][axis]["window"] != windows[False][axis]["window"]:
            edges[True].append(edge_sentence(axis, windows[True][axis], results, rows, True, nominal_ph))
    lines += [" ".join(edges[False]), ""]
    if edges[True]:
        lines += ["The budgets end some windows sooner. " + " ".join(edges[True]), ""]
    lines += ["Each window holds for its own change alone, with every other inductor at its value and at Q 12. "
              "Two changes together (a low Q with a large LB1, say) were not run, and can miss a row that "
              "neither misses alone. The rows are taken to hold between the steps that were run.", "",
              "## Limits", "",
              "Each row must hold at every corner. The budgets are those of the gemshunt architecture (Step 1). "
              "The S21 budget keeps room for the ground tolerance at the corners of most gain, and the S11 and S22 "
              "budgets keep a margin on the match.", ""]
    lines += limits_table(rows)
    lines += ["", "## Figures", "",
              "Each figure is in dB. A figure marked (row) misses its row, and one marked (budget) holds its row "
              "but misses its budget.", ""]
    lines += figures_table(results, rows)
    lines += ["", "## How it was run", "",
              f"{info['command']} writes a copy of the top netlist (`circuits/gemshunt.sp`) in `{info['work']}` for "
              "each case, with the case's inductors, and runs the sparam and noise benches of the sign-off "
              f"configuration (`{info['config']}`) on it with `signoff sim`, the crossings taken from "
              f"`{info['crossings']}`. The simulated core is {info['core']}, so the figures come from {info['source']}. "
              "The inductors, the bias mirror, the DAC and the comparator are schematics, and the trim code is "
              "found at 1.2 V and 27 C and then held, as on the tester. "
              f"{info['wiring']} Each run's deck was read back, and its inductors are the case's."]
    if info["differences"]:
        lines[-1] += (" The simulated core is not drawn as the circuit views give it: "
                      + "; ".join(info["differences"]) + ". The figures hold for that combination.")
    return wrap(lines)


# Running

def run_case(name, case, top_text, signoff, corners, rows, work, jobs):
    folder = work / name
    folder.mkdir(parents=True, exist_ok=True)
    top = folder / "gemshunt.sp"
    top.write_text(case_netlist(top_text, name, case))
    benches = {bench["name"]: bench for bench in signoff["bench"]}
    decks = {}
    for bench in BENCHES:
        decks[bench] = (folder / f"{bench}.sp").relative_to(kit.ROOT)
        (folder / f"{bench}.sp").write_text(copy_deck(kit.ROOT / benches[bench]["deck"], top))
    config = folder / "window.toml"
    config.write_text(configuration(signoff, corners, rows, decks))
    out = folder / "run"
    command = ["signoff", "sim", "-j", str(jobs), str(config.relative_to(kit.ROOT)), *BENCHES,
               "--corner", ",".join(corners), "--out", str(out.relative_to(kit.ROOT))]
    say(f"{name}: {case_label(case)}: " + " ".join(command))
    done = subprocess.run(command, cwd=kit.ROOT, text=True, capture_output=True)
    (folder / "sim.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise SystemExit(f"window: signoff sim failed on {name} ({done.returncode}); see {folder / 'sim.log'}")
    return out


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(kit.ROOT)) if path.is_relative_to(kit.ROOT) else str(path)


def main():
    parser = argparse.ArgumentParser(description="the RF rows against the inductors' Q and value")
    parser.add_argument("--config", default=str(CONFIG), help="the configuration whose cells and benches are run")
    parser.add_argument("--crossings", default=str(CROSSINGS), help="the configuration that gives the crossings")
    parser.add_argument("--work", default=str(kit.ROOT / "build" / "window"))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--output", default=str(DOCUMENT))
    args = parser.parse_args()
    work = Path(args.work).resolve()
    work.mkdir(parents=True, exist_ok=True)

    # Read the configurations
    config_path, crossings_path = Path(args.config).resolve(), Path(args.crossings).resolve()
    signoff = tomllib.loads(config_path.read_text())
    crossings = tomllib.loads(crossings_path.read_text())
    config = datasheet.load_config(config_path)
    rows = rows_of(config)
    corners = study_corners(config, crossings)
    netlist = core_netlist(signoff)
    if core_netlist(crossings) != netlist:
        raise SystemExit(f"window: the crossings simulate the core {core_netlist(crossings)}, "
                         f"the configuration {netlist}")
    if netlist and not (kit.ROOT / netlist).is_file():
        raise SystemExit(f"window: no core netlist {netlist}")
    top_text = TOP.read_text()
    nominal = inductors(top_text)
    say(f"{len(cases())} cases at {', '.join(corners)} on {netlist or 'the schematic core'}")

    # Run every case and read it back
    results, sources = {}, set()
    for name, case in cases().items():
        out = run_case(name, case, top_text, signoff, corners, rows, work, args.jobs)
        results[name] = read_values(out / "spec" / "values.csv", rows, list(corners))
        wanted = case_inductors(nominal, case)
        for bench in BENCHES:
            for corner in corners:
                folder = out / "spec" / bench / corner
                deck = (folder / "run.sp").read_text()
                check_run_deck(deck, wanted)
                sources.add(datasheet.cells_source((folder / "cells.spice").read_text(), config))
                sources.add("joined" if grounds_joined(deck) else "own pins")
        worst = misses(results[name], rows)
        say(f"{name}: " + ("; ".join(miss_text(item, rows) for item in worst) if worst else "holds every row and budget"))
    wiring = {item for item in sources if item in ("joined", "own pins")}
    source = sources - wiring
    if len(source) != 1 or len(wiring) != 1:
        raise SystemExit(f"window: the runs simulated {sorted(source)} with {sorted(wiring)} grounds, not one of each")

    # Write the document
    view = (TOP.parent / "gemshunt_core.sp").read_text()
    core_text = (kit.ROOT / netlist).read_text() if netlist else ""
    core, drawn = core_description(netlist, core_text)
    estimated = (TOP.parent / "gemshunt_core_est.sp").read_text()
    differences = gain_spread.core_differences(view, core_text, estimated) if netlist else []
    for note in differences:
        say(f"note: {note}")
    commit = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=kit.ROOT, text=True,
                            capture_output=True).stdout.strip() or "unknown"
    source = source.pop()
    info = {"commit": commit, "core": core, "drawn": drawn,
            "source": "an extracted layout" if source.startswith("extracted") else "the schematic",
            "command": "`make window` (scripts/inductor_window.py)", "work": shown(work),
            "config": shown(config_path), "crossings": shown(crossings_path), "differences": differences,
            "wiring": ("Every ground pin is joined on one node and both ports are returned to it."
                       if wiring == {"joined"} else "Each RF port is returned to its own ground pins.")}
    for budgets in (False, True):
        for axis, found in axes(results, rows, budgets).items():
            say(f"{'rows and budgets' if budgets else 'rows'}, {axis}: {found['window']}")
    Path(args.output).write_text(document(results, rows, nominal, info))
    say(f"wrote {args.output}")


if __name__ == "__main__":
    main()
