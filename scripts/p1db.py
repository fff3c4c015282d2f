#!/usr/bin/env python3
# Input compression point on transistors, one tone at 60 GHz
import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402

TONE = 60e9
PERIOD = 1 / TONE

DECK = """gemshunt one-tone compression
.include {header}
.include {cells}
.include {root}/circuits/gemshunt.sp

* DC supply through the bond wire, tester reference, trim pins for the search
vsupply vsrc 0 dc {{vdd}}
lbond vsrc vbond 0.5n
rbond vbond VCC 0.2
iref 0 IREF dc 100u
vtrim4 TRIM4 0 dc {{vdd}}
vtrim3 TRIM3 0 dc 0
vtrim2 TRIM2 0 dc 0
vtrim1 TRIM1 0 dc 0
vtrim0 TRIM0 0 dc 0
ccomp COMP 0 10f
btemp ntemp 0 v=temper
rtemp ntemp 0 1meg
* Every ground pin on the macro's ground, and both RF ports on ground 0
lground VSS 0 0
xdut RFIN RFOUT VCC VSS IREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 COMP VSS VSS gemshunt

* One tone from a 50 ohm source into a 50 ohm load
vsig src 0 dc 0 sin(0 {amplitude} {tone})
rsource src RFIN 50
rload RFOUT 0 50

.control
op
.include {root}/benches/search.inc
save v(RFOUT)
tran 0.25p {stop} 0 0.25p
wrdata tone.txt v(RFOUT)
.endc
.end
"""


def fundamental(time, wave, cycles):
    """Amplitude of the 60 GHz tone over the last whole cycles, from a DFT of a uniform resampling."""
    if time.size < 2 or time[-1] < cycles * PERIOD:
        raise ValueError("the record is shorter than the cycles asked for")
    start = time[-1] - cycles * PERIOD
    grid = np.linspace(start, time[-1], cycles * 64, endpoint=False)
    samples = np.interp(grid, time, wave)
    phase = np.exp(-2j * np.pi * TONE * (grid - start))
    return 2 * abs(np.mean(samples * phase))


def available_dbm(amplitude):
    """Power available from a 50 ohm source whose open-circuit peak is the amplitude."""
    return 10 * np.log10(amplitude ** 2 / (8 * 50) / 1e-3)


def one_level(corner_name, level_dbm, stop, cycles, work):
    corner = kit.corners()[corner_name]
    folder = Path(work) / f"{corner_name}_{level_dbm:+.2f}dbm".replace(".", "p")
    env = kit.command_environment(folder, corner)
    amplitude = np.sqrt(8 * 50 * 1e-3 * 10 ** (level_dbm / 10))
    deck = DECK.format(header=env["SIGNOFF_HEADER"], cells=env["SIGNOFF_NETLIST"], root=kit.ROOT,
                       amplitude=f"{amplitude:.6g}", tone=TONE, stop=stop)
    text = kit.run(deck, folder)
    data = np.loadtxt(folder / "tone.txt", ndmin=2)
    out = fundamental(data[:, 0], data[:, 1], cycles)
    gain = 10 * np.log10((out ** 2 / (2 * 50) / 1e-3)) - available_dbm(amplitude)
    code = kit.values(text).get("code")
    print(f"p1db: {corner_name} {level_dbm:+.1f} dBm in, gain {gain:.2f} dB, code {code:.0f}", flush=True)
    return level_dbm, gain


def compression_point(levels, gains):
    """Input level where the gain has fallen 1 dB below its small-signal value (the lowest level's)."""
    levels, gains = np.asarray(levels, float), np.asarray(gains, float)
    order = np.argsort(levels)
    levels, gains = levels[order], gains[order]
    drop = gains[0] - gains
    above = np.nonzero(drop >= 1)[0]
    if above.size == 0:
        raise ValueError("the gain never falls by 1 dB over the levels run")
    k = above[0]
    if k == 0:
        raise ValueError("the lowest level is already compressed")
    return float(np.interp(1.0, drop[k - 1:k + 1], levels[k - 1:k + 1]))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--levels", default="-50,-40,-34,-30,-27,-24,-22,-20,-18,-16,-14",
                        help="available input power, dBm")
    parser.add_argument("--stop", default="1.5n", help="transient length")
    parser.add_argument("--cycles", type=int, default=30, help="settled cycles taken at the end")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--work", default="build/p1db")
    args = parser.parse_args()
    levels = [float(level) for level in args.levels.split(",")]
    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda level: one_level(args.corner, level, args.stop, args.cycles, args.work), levels))
    point = compression_point(*zip(*results))
    print(f"gain_small_db = {min(results)[1]:.3f}")
    print(f"ip1db_dbm = {point:.3f}")


if __name__ == "__main__":
    main()
