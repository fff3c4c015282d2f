#!/usr/bin/env python3
"""Logic bench: the trim logic's self-checking testbench and its reset test in Icarus."""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "trim_logic.sv", ROOT / "rtl" / "trim_search.sv"]
BENCHES = {
    "trim_logic_tb": "failures",
    "trim_logic_reset_tb": "unknown_outputs",
}


def fail(message):
    print(f"logic: {message}", flush=True)
    sys.exit(1)


def tools():
    found = {name: shutil.which(name) for name in ("iverilog", "vvp")}
    missing = [name for name, path in found.items() if not path]
    if missing:
        fail(f"{' and '.join(missing)} not found")
    return found


def build(found, top, folder):
    image = folder / f"{top}.vvp"
    command = [found["iverilog"], "-g2012", "-Wall", "-s", top, "-o", str(image),
               str(ROOT / "tb" / f"{top}.sv"), *map(str, SOURCES)]
    done = subprocess.run(command, capture_output=True, text=True, timeout=300)
    (folder / f"{top}.build.log").write_text(done.stdout + done.stderr)
    if done.returncode or not image.exists():
        print(done.stdout + done.stderr, end="")
        fail(f"{top} does not compile")
    return image


def run(found, top, image, figure, folder):
    done = subprocess.run([found["vvp"], "-n", str(image)], capture_output=True, text=True,
                          timeout=600, cwd=folder)
    output = done.stdout + done.stderr
    (folder / f"{top}.log").write_text(output)
    for line in output.splitlines():
        print(f"  {line}")
    values = re.findall(rf"(?m)^logic\.{figure} = (\d+)\s*$", done.stdout)
    if done.returncode:
        fail(f"{top} stopped with exit code {done.returncode}")
    if len(values) != 1:
        fail(f"{top} printed {len(values)} lines of logic.{figure}, not one")
    return int(values[0])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "tb")
    folder.mkdir(parents=True, exist_ok=True)
    found = tools()

    figures = {}
    for top, figure in BENCHES.items():
        print(f"logic: compiling {top}", flush=True)
        image = build(found, top, folder)
        print(f"logic: running {top}", flush=True)
        figures[figure] = run(found, top, image, figure, folder)

    for figure, value in figures.items():
        print(f"{figure} = {value}")


if __name__ == "__main__":
    main()
