#!/usr/bin/env python3
# Trim logic through the stock flow
import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
WORK = ROOT / "build" / "flow"
CORNERS = ("slow", "fast")


def fail(message):
    print(f"flow: {message}", file=sys.stderr, flush=True)
    sys.exit(1)


def environment():
    env = dict(os.environ)
    if not env.get("FLOW_HOME"):
        fail("FLOW_HOME is not set")
    env.update(PDK="ihp-sg13g2", TMPDIR="/tmp", NUM_CORES="2")
    return env


def make_command(env, *targets):
    return ["make", "-f", f"{env['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={FLOW / 'config.mk'}",
            f"WORK_HOME={WORK}", "NUM_CORES=2", *targets]


def flow_variables(env, *names):
    """Values of the flow's own variables, as its Makefile sets them."""
    result = subprocess.run(make_command(env, *(f"print-{name}" for name in names)), env=env, cwd=WORK,
                            capture_output=True, text=True)
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            values[name] = value.split()
    missing = [name for name in names if not values.get(name)]
    if result.returncode or missing:
        fail(f"could not read {' '.join(missing) or 'the flow variables'} from the flow's Makefile")
    return values


def run_flow(env):
    log = WORK / "flow.log"
    print(f"flow: running the stock flow, log in {log.relative_to(ROOT)}", flush=True)
    with open(log, "w") as out:
        process = subprocess.Popen(make_command(env), env=env, cwd=WORK, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            out.write(line)
            match = re.match(r"Running (\S+)\.tcl, stage (\S+)", line)
            if match:
                print(f"flow: stage {match[2]}", flush=True)
        process.wait()
    if process.returncode:
        print("".join(log.read_text().splitlines(keepends=True)[-30:]), file=sys.stderr)
        fail(f"the stock flow stopped with exit code {process.returncode}")


def openroad(env, script, log, **variables):
    """One openroad session on a script of ours; a Tcl error stops it with a non-zero code."""
    result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)],
                            env={**env, **variables}, cwd=WORK, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode:
        print(result.stdout[-3000:] + result.stderr[-3000:], file=sys.stderr)
        fail(f"{script.name} stopped with exit code {result.returncode}, log in {log.relative_to(ROOT)}")
    return result.stdout


def violations(report):
    if not report.is_file():
        fail(f"no report {report}")
    return len(re.findall(r"(?m)^violation type:", report.read_text()))


def route_violations(env, results, reports, logs):
    """Violations in the router's final report, its log, and a check of the final database."""
    router = violations(reports / "5_route_drc.rpt")

    route_log = logs / "5_2_route.log"
    counts = re.findall(r"Number of violations = (\d+)", route_log.read_text()) if route_log.is_file() else []
    if not counts:
        fail(f"no violation count in {route_log}")

    final = WORK / "final_drc.rpt"
    final.unlink(missing_ok=True)
    openroad(env, FLOW / "drc.tcl", WORK / "final_drc.log", FLOW_RESULTS=str(results), FLOW_DRC_REPORT=str(final))
    checked = violations(final)

    print(f"flow: router report {router}, router log {counts[-1]}, final database {checked} violations", flush=True)
    return max(router, int(counts[-1]), checked)


def worst_slack(text, side, corner):
    match = re.search(rf"(?m)^worst slack {side} (\S+)$", text)
    value = float(match[1]) if match else math.nan
    if not math.isfinite(value):
        fail(f"no {side} slack at the {corner} corner")
    return value


def derates(sdc):
    """Global early and late derate factors of cell and net delays that one SDC file sets."""
    if not sdc.is_file():
        fail(f"no constraint {sdc}")
    found = {}
    for line in sdc.read_text().splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        try:
            factor = float(words[-1])
        except ValueError:
            continue
        kinds = [kind for kind in ("cell", "net") if f"-{kind}_delay" in words] or ["cell", "net"]
        sides = [side for side in ("early", "late") if f"-{side}" in words]
        for kind in kinds:
            for side in sides:
                found[kind, side] = factor
    missing = [f"{side} {kind}" for kind in ("cell", "net") for side in ("early", "late") if (kind, side) not in found]
    if missing:
        fail(f"{sdc.name} sets no {', '.join(missing)} derate")
    return min(min(100 * (1 - found[kind, "early"]), 100 * (found[kind, "late"] - 1)) for kind in ("cell", "net"))


def picture(reports, path):
    """The flow's own picture of the routed block, shrunk for the documents."""
    from PIL import Image

    source = reports / "final_routing.webp.png"
    if not source.is_file():
        fail(f"no picture {source}")
    image = Image.open(source).convert("RGB")
    image.thumbnail((560, 560))
    image.quantize(colors=64).save(path, optimize=True)
    print(f"flow: picture of the routed block in {path}", flush=True)


def main():
    arguments = argparse.ArgumentParser(description="Trim logic through the stock flow")
    arguments.add_argument("--picture", type=Path, help="also write a small PNG of the routed block here")
    options = arguments.parse_args()
    env = environment()

    # Start from an empty work folder, so no earlier run's report is read
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)

    paths = flow_variables(env, "RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "SLOW_LIB_FILES", "FAST_LIB_FILES")
    results, reports, logs = (Path(paths[name][0]) for name in ("RESULTS_DIR", "REPORTS_DIR", "LOG_DIR"))

    run_flow(env)
    routed = route_violations(env, results, reports, logs)

    # Time each corner in a session of its own
    slack = {}
    sdc_files = [results / "6_final.sdc"]
    for corner in CORNERS:
        print(f"flow: timing the routed design at the {corner} corner", flush=True)
        sdc = WORK / f"timing_{corner}.sdc"
        text = openroad(env, FLOW / "timing.tcl", WORK / f"timing_{corner}.log",
                        FLOW_LIB_FILES=" ".join(paths[f"{corner.upper()}_LIB_FILES"]), FLOW_RESULTS=str(results),
                        TRIM_SDC_FILE=str(FLOW / "constraint.sdc"), FLOW_TIMING_SDC=str(sdc))
        slack[corner] = (worst_slack(text, "max", corner), worst_slack(text, "min", corner))
        sdc_files.append(sdc)
    derate = min(derates(sdc) for sdc in sdc_files)

    # Size of the routed block
    metrics = json.loads((logs / "6_report.json").read_text())
    print(f"flow: {metrics['finish__design__instance__count__stdcell']} standard cells (no fill), "
          f"{metrics['finish__design__instance__area__stdcell']:.1f} um2, "
          f"die {metrics['finish__design__die__area']:.0f} um2", flush=True)

    if options.picture:
        picture(reports, options.picture)

    print(f"route_violations = {routed}")
    print(f"setup_slack_slow_ns = {slack['slow'][0]:.4f}")
    print(f"hold_slack_slow_ns = {slack['slow'][1]:.4f}")
    print(f"setup_slack_fast_ns = {slack['fast'][0]:.4f}")
    print(f"hold_slack_fast_ns = {slack['fast'][1]:.4f}")
    print(f"derate_pct = {derate:.4g}")


if __name__ == "__main__":
    main()
