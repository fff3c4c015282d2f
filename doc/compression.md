# Input compression on transistors

The input 1 dB compression point was first measured on the transistor circuit (the schematic core
with its estimated wiring as it stood before the layout, trimmed at 1.2 V and 27 C) with `scripts/p1db.py`. Each input level is one
ngspice transient: a 60 GHz tone from a 50 ohm source into RFIN, a 50 ohm load on RFOUT, 3 ns
long, and the fundamental taken from a DFT of the last 30 whole cycles. The gain is the output
power over the power available from the source. The compression point is where the gain has
fallen 1 dB below its value at -50 dBm, interpolated between levels.

| Corner | Small-signal gain (dB) | Input P1dB (dBm) | Output P1dB (dBm) | Command |
|---|---|---|---|---|
| typ | 23.97 | -27.9 | -4.9 | `python3 scripts/p1db.py --corner typ --stop 3n` |
| fast_cold | 31.27 | -34.9 | -4.6 | `python3 scripts/p1db.py --corner fast_cold --stop 3n --levels=-50,-44,-40,-37,-34,-32,-30,-28,-26,-24` |

The same script on the drawn core (its extraction with the wiring lumps, one array for each
inductor, inductors retuned on it) gives, with the same commands:

| Corner | Small-signal gain (dB) | Input P1dB (dBm) | Output P1dB (dBm) |
|---|---|---|---|
| typ | 22.97 | -26.9 | -4.9 |
| fast_cold | 30.65 | -33.8 | -4.2 |

On the drawn core at typ (dBm in, dB): -50 22.97, -40 22.96, -36 22.90, -33 22.77, -30 22.51,
-28 22.22, -26 21.78, -24 21.08, -22 19.98, -20 18.60. These are the transistor figures that the
model will be held against.

On the schematic core before the layout, gain against input level at typ (dBm in, dB): -50 23.97, -40 23.94, -36 23.86, -33 23.72,
-30 23.38, -28 22.99, -26 22.45, -24 21.67, -22 20.52, -20 19.09.

The 3 ns record is long against the interstage tanks but short against the bias network, whose
slowest node is the base feed into the AGB1 array (1 kohm and 22.6 pF, 23 ns). A 20 ns run at
-28 dBm at typ (`--stop 20n --levels=-50,-28`) gave 22.92 dB against 22.99 dB at 3 ns, so the
rectified bias shift moves the compression point by under 0.1 dB.

## What limits it

The output compresses at about -5 dBm at both corners, so the limit is stage three: 6.6 mA into the
roughly 25 ohm of LC3 in parallel with the 50 ohm load through Cout gives a peak swing near 0.17 V
before the collector current clips. Input P1dB is then the output limit less the gain, which is
why fast_cold, with 7 dB more gain, compresses 7 dB earlier.

The stretch row of the specification asks for -22 dBm at typ from the model, about 6 dB above
this. Reaching it at the same gain needs about four times stage three's current (26 mA, which
alone takes the supply power past the 30 mW row), and reaching it by cutting the gain by 6 dB at
typ would leave slow_hot near 11 dB, under the 12 dB row. Neither stage three's current nor the
gain split was changed, and the stretch row is not met. The Verilog-A model, fitted to the drawn
core at each corner, gives -26.3 dBm at typ (`doc/model.md`), 0.6 dB above the transistor sweep
here, and transistors driven at that level compress by 1.1 dB.
