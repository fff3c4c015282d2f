#!/usr/bin/env python3
# Datasheet curves from a sign-off run: S21 and S11 at every corner
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402
import rf  # noqa: E402

CORNERS = ["typ", "slow_cold", "slow_hot", "fast_cold"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/gemshunt", help="folder of a signoff run")
    parser.add_argument("--out", default="doc/sparam_corners.png")
    args = parser.parse_args()
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(1, 2, figsize=(9, 3.2))
    for corner in CORNERS:
        path = Path(args.run) / "spec" / "sparam" / corner / "sparam.txt"
        frequency, s = kit.read_sparams(path)
        print(f"plot: {corner} from {path}", flush=True)
        axes[0].plot(frequency / 1e9, rf.db20(s[:, 1, 0]), label=corner)
        axes[1].plot(frequency / 1e9, rf.db20(s[:, 0, 0]), label=corner)
    for axis, title in zip(axes, ["S21 (dB)", "S11 (dB)"]):
        axis.axvspan(57, 64, color="0.9")
        axis.set_title(title, fontsize=9)
        axis.set_xlabel("frequency (GHz)", fontsize=8)
        axis.grid(True, alpha=0.3)
        axis.tick_params(labelsize=7)
    axes[0].legend(fontsize=7)
    figure.suptitle("gemshunt after trim, schematic, from the sign-off run", fontsize=9)
    figure.tight_layout()
    figure.savefig(args.out, dpi=80)


if __name__ == "__main__":
    main()
