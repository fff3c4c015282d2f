# Input compression on transistors

The input 1 dB compression point is measured on the transistor circuit with `scripts/p1db.py`.
Each input level is one ngspice transient: a 60 GHz tone from a 50 ohm source into RFIN, a 50 ohm
load on RFOUT, both returned to the macro's joined ground pins, 1.5 ns long, and the fundamental
taken from a DFT of the last 30 whole cycles. The gain is the output power over the power available
from the source, and the compression point is where the gain has fallen 1 dB below its value at
-50 dBm, interpolated between levels. The amplifier is trimmed at 1.2 V and 27 C first, as on the
tester. The script runs at ngspice's default tolerances, not at the sign-off configuration's
reltol of 1e-4, which moves the point by under 0.05 dB.

These figures come from runs on 2026-12-21 at commit 40defcd, on the drawn core's extraction with
its wiring lumps (the inductors, bias mirror, DAC and comparator schematic):

| Corner | Small-signal gain (dB) | Input P1dB (dBm) | Output P1dB (dBm) | Command |
|---|---|---|---|---|
| typ | 19.76 | -19.1 | -0.4 | `python3 scripts/p1db.py --corner typ` |
| fast_cold | 25.10 | -23.4 | +0.7 | `python3 scripts/p1db.py --corner fast_cold --levels=-50,-40,-34,-30,-28,-26,-24,-22,-20,-18` |

Gain against input level (dBm in, dB) at typ: -50 19.76, -40 19.75, -34 19.74, -30 19.71,
-27 19.66, -24 19.51, -22 19.34, -20 19.05, -18 18.37, -16 17.21, -14 15.77. At fast_cold: -50
25.10, -40 25.08, -34 25.05, -30 24.96, -28 24.86, -26 24.68, -24 24.35, -22 23.53, -20 22.21,
-18 20.68.

The Verilog-A model, fitted at each corner in the sign-off run (`doc/model.md`), gives -18.4 dBm at
typ and -22.6 dBm at fast_cold, 0.7 to 0.8 dB above these sweeps, and the transistors driven at the
model's level compress by 1.1 to 1.25 dB (row model_compression). The specification's stretch row
(-22 dBm at typ, from the model) is met, and so is the project's floor of -28 dBm at every corner
(row ip1db_floor).

## What limits it

The output compresses near 0 dBm at both corners, so the limit is still stage three's output
swing: 6.6 mA into the C3 node, which LC3 (94 pH), the C3 de-Q load (150 ohm) and the 50 ohm load
through Cout hold near 38 ohm. The stages ahead of B3 take part of the compression too, about 0.6 of
the 1.6 dB at -18 dBm in the stand-in's runs, so the gain falls more gradually than a single
clipping stage would.

Before the output was matched, the amplifier compressed at -26.9 dBm at typ and -33.8 dBm at
fast_cold (output P1dB -4.9 and -4.2 dBm) on the drawn core of the split ground. Three changes moved
it by 7.8 dB at typ, at 3.2 dB less gain:

| Change | Effect |
|---|---|
| 38 pH in stage three's emitters | the gain that the matched output adds, taken out in stage three itself, which raises the swing that it takes at B3 (about 0.22 V peak at the 1 dB point on the stand-in, against 0.12 V before) |
| 28 pH in stage one's emitters with a lighter first interstage | the input match without the extra de-Q loading, at about the same gain ahead of B3 |
| LC3 94 pH with the 150 ohm C3 de-Q | output swing into a node near 40 ohm instead of the 25 ohm of LC3 at 41 pH in parallel with the load |

Two attempts on a stand-in of the redrawn core (its access lumps scaled to 2, 1 and 2 pH) were not
taken. An 80 ohm C3 de-Q with LC3 at 88 pH gave -19.5 dBm at typ at 1.5 dB less gain, no better
than 150 ohm. A fourth emitter in Q3 at 8.8 mA gave -17.75 dBm at 20.2 dB, 1.75 dB better, but it
costs 2.6 mW, a sixth emitter on the VB23 line and a redrawn row.
