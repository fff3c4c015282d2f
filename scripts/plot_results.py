#!/usr/bin/env python3
# Datasheet curves from a sign-off run
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402
import measure  # noqa: E402
import rf  # noqa: E402

BAND = (57, 64)


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def corner_names():
    return list(kit.corners())


def style(axis, title, xlabel="frequency (GHz)"):
    axis.set_title(title, fontsize=9)
    axis.set_xlabel(xlabel, fontsize=8)
    axis.grid(True, alpha=0.3)
    axis.tick_params(labelsize=7)


def save(figure, out, title, note):
    """Write a small PNG with the run named under the title."""
    figure.suptitle(f"{title}\n{note}", fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=80, metadata={"Description": f"{title}; {note}"})
    plt = pyplot()
    plt.close(figure)
    size = Path(out).stat().st_size
    print(f"plot: wrote {out} ({size // 1024} kB)", flush=True)
    return size


def sparam_corners(run, out, note="from the sign-off run"):
    """S21 and S11 after trim at every corner."""
    plt = pyplot()
    figure, axes = plt.subplots(1, 2, figsize=(9, 3.4))
    for corner in corner_names():
        path = Path(run) / "spec" / "sparam" / corner / "sparam.txt"
        frequency, s = kit.read_sparams(path)
        print(f"plot: {corner} from {path}", flush=True)
        axes[0].plot(frequency / 1e9, rf.db20(s[:, 1, 0]), label=corner)
        axes[1].plot(frequency / 1e9, rf.db20(s[:, 0, 0]), label=corner)
    for axis, title in zip(axes, ["S21 (dB)", "S11 (dB)"]):
        axis.axvspan(*BAND, color="0.9")
        style(axis, title)
    axes[0].legend(fontsize=7)
    return save(figure, out, "gemshunt S21 and S11 after trim", note)


def stability_corners(run, out, note="from the sign-off run", bench="stab"):
    """Rollett k and |delta| from the two stability sweeps at every corner."""
    plt = pyplot()
    figure, axes = plt.subplots(1, 2, figsize=(9, 3.4))
    for corner in corner_names():
        folder = Path(run) / "spec" / bench / corner
        frequency, s = measure.merged_sweeps([kit.read_sparams(folder / name) for name in measure.STAB_SWEEPS])
        print(f"plot: {corner} from {folder}", flush=True)
        k, delta = rf.rollett(rf.network(frequency, s))
        axes[0].semilogx(frequency / 1e9, k, label=corner)
        axes[1].semilogx(frequency / 1e9, delta, label=corner)
    axes[0].set_yscale("log")
    for axis, title, limit in zip(axes, ["Rollett k (at least 1)", "|delta| (below 1)"], [1, 1]):
        axis.axhline(limit, color="k", linewidth=0.8, linestyle="--")
        axis.axvspan(*BAND, color="0.9")
        style(axis, title)
    axes[1].set_ylim(0, 1.05)
    axes[0].legend(fontsize=7)
    return save(figure, out, "gemshunt stability after trim, 1 to 200 GHz", note)


def noise_corners(curves, out, note, limit=None):
    """NF across the band at every corner, from {corner: (frequency in Hz, NF in dB)}; the limit holds at 60 GHz."""
    plt = pyplot()
    figure, axis = plt.subplots(figsize=(7, 3.4))
    for corner, (frequency, nf) in curves.items():
        axis.plot(np.asarray(frequency) / 1e9, nf, marker=".", markersize=3, label=corner)
    if limit is not None:
        axis.plot([60], [limit], "kv", label=f"limit at 60 GHz ({limit:g} dB)")
    style(axis, "NF (dB)")
    axis.legend(fontsize=7, loc="center right")
    return save(figure, out, "gemshunt noise figure after trim", note)


def trim_samples(before, after, out, note, limit=None, before_label="before trim"):
    """Stage-one current error of every sample before and after trim, {corner: [percent]} each."""
    plt = pyplot()
    figure, axis = plt.subplots(figsize=(7, 3.4))
    for position, corner in enumerate(after):
        if len(before[corner]) != len(after[corner]):
            raise ValueError(f"{corner}: {len(before[corner])} samples before trim, {len(after[corner])} after")
        count = len(after[corner])
        x = position + np.linspace(-0.3, 0.3, count)
        axis.plot(x, before[corner], "x", color="0.55", markersize=4, label=before_label if position == 0 else None)
        axis.plot(x, after[corner], "o", color="C0", markersize=3, label="after trim" if position == 0 else None)
    if limit is not None:
        axis.axhline(limit, color="k", linewidth=0.8, linestyle="--", label=f"limit after trim ({limit:g}%)")
    axis.set_xticks(range(len(after)), list(after))
    style(axis, "|stage-one current - target| (%)", xlabel="corner, one point per mismatch sample")
    axis.legend(fontsize=7)
    return save(figure, out, "gemshunt stage-one current before and after trim", note)


def main():
    parser = argparse.ArgumentParser(description="S21 and S11 at every corner from a sign-off run")
    parser.add_argument("--run", default="build/signoff/gemshunt", help="folder of a signoff run")
    parser.add_argument("--out", default="doc/sparam_corners.png")
    args = parser.parse_args()
    sparam_corners(args.run, args.out)


if __name__ == "__main__":
    main()
