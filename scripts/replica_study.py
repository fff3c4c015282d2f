#!/usr/bin/env python3
# Study: trim with a two-emitter replica in place of stage one's own current
import argparse
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402

ROOT = kit.ROOT

def replica_top():
    """The top with the comparator on a replica: 2 emitters beside Q1 (8), base and collector loads scaled by 4."""
    top = (ROOT / "circuits" / "gemshunt.sp").read_text()
    top = top.replace("xcomp SENSE VREFD COMP", "xcomp REPC VREFD COMP")
    lines = ["* replica of stage one, 2 of its 8 emitters, for the study only",
             f"xrep1 REPC REPB {kit.GROUND} {kit.GROUND} npn13G2 Nx=1", f"xrep2 REPC REPB {kit.GROUND} {kit.GROUND} npn13G2 Nx=1"]
    lines += [f"xrepb{k} {'VB1' if k == 1 else f'repb{k - 1}'} {'REPB' if k == 4 else f'repb{k}'} {kit.GROUND} rppd w=1u l=3.6u" for k in range(1, 5)]
    for group in range(4):
        upper = "VCC" if group == 0 else f"reps{group}"
        lower = "REPC" if group == 3 else f"reps{group + 1}"
        lines += [f"xreps{group}_{k} {upper} {lower} {kit.GROUND} rppd w=4u l=3.6u" for k in range(3)]
    return top.replace(".ends gemshunt", "\n".join(lines) + "\n.ends gemshunt")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--seeds", type=int, default=20)
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--work", default="build/replica")
    args = parser.parse_args()
    work = Path(args.work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    (work / "top.sp").write_text(replica_top())
    corner = kit.corners()[args.corner]
    errors = []
    for seed in range(1, args.seeds + 1):
        env = kit.command_environment(work / f"seed{seed}", corner, seed)
        done = subprocess.run([sys.executable, str(ROOT / "benches" / "trim.py"), "--top", str(work / "top.sp")],
                              env=env, capture_output=True, text=True, check=True)
        error = float(re.search(r"(?m)^ic1_err_pct = (\S+)", done.stdout)[1])
        errors.append(error)
        print(f"replica: seed {seed}: stage-one error after trim {error:.2f} %", flush=True)
    print(f"replica_worst_err_pct = {max(errors):.3f}")


if __name__ == "__main__":
    main()
