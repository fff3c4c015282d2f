#!/usr/bin/env python3
# Trim search on transistors for one mismatch sample
import argparse
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--seed", type=int, required=True, help="mismatch sample, 1 or more")
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--work", default="build/trim")
    args = parser.parse_args()
    if args.seed < 1:
        raise SystemExit("trim: the seed must be 1 or more")
    corner = kit.corners()[args.corner]
    env = kit.command_environment(Path(args.work) / f"{args.corner}_seed{args.seed}", corner, args.seed)
    print(f"trim: sample {args.seed} at {args.corner}", flush=True)
    done = subprocess.run([sys.executable, str(kit.ROOT / "benches" / "trim.py")], env=env)
    return done.returncode


if __name__ == "__main__":
    sys.exit(main())
