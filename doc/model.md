# Verilog-A model

`model/gemshunt_lna.va` is a two-port behavioural model of the amplifier for receive-chain
simulations, where the transistor circuit would be too slow: long transients, two-tone and
spectral runs, and sweeps of input level. It is built with OpenVAF and loaded in ngspice as an
OSDI device (instance names start with `n`). It uses continuous-time constructs only.

## Equations

| Part | Equation | Parameters |
|---|---|---|
| Input port | Y11 = g_in + jw c_in + 1/(jw l_in) | g_in (S), c_in (F), l_in (H) |
| Gain shape | H(f) = 1 / (1 + jq (f/f0 - f0/f)) | f0 (Hz), q |
| Output current | i_out = i_sat tanh(gm v_tank / i_sat), v_tank = H v_in | gm (S), i_sat (A) |
| Output port | Y22 = g_out + jw c_out + 1/(jw l_out) | g_out (S), c_out (F), l_out (H) |
| Noise | a white current of in_psd across the input, so F = 1 + in_psd 50 / (4 k 290) | in_psd (A^2/Hz) |

Between 50 ohm ports the model gives S21 = -2 Y21 Z0 / ((1 + Y11 Z0)(1 + Y22 Z0)) with
Y21 = gm H, and S12 = 0. The inductors are gyrator and capacitor pairs, and the gain shape is a
parallel tank of 1 ohm driven by the input voltage. The ports are shorted at DC, as the
amplifier's shunt inductors short them.

## Fit

The bench `model` (`benches/model.py`) fits the model at each corner from runs of the transistor
circuit at that corner, with the drawn core's extraction and its wiring lumps, after the trim
search at 1.2 V and 27 C:

1. S-parameters from 50 to 70 GHz. The input and output admittances are fitted as parallel G, C
   and L over 54 to 67 GHz (non-negative least squares, so the model stays passive and stable).
   gm, f0 and q are then fitted to |S21| in dB over the same band, with the fitted ports in place.
2. Noise figure at 60 GHz from `.noise`, which sets in_psd.
3. Two one-tone transients at 60 GHz (1 ns, the fundamental from the last 20 cycles): one at
   -50 dBm and one 8 dB below the level at which the output would reach 0 dBm, where the gain has
   fallen about 0.3 dB. The drop sets i_sat through the tanh's describing function.

The compiled model then runs in ngspice: S-parameters, noise, and one transient with a copy of the
model at each of 26 input levels, from which its input P1dB is taken. A last transistor
transient at the model's input P1dB checks the compression there, a level the fit did not use.
Nothing is carried between corners or runs. The fitted card of each corner is written beside the
run (`make model` copies them to `build/model/gemshunt_lna_CORNER.card`).

## Agreement with the transistors

Run `signoff sim -j 3 signoff/gemshunt.toml model --corner typ,slow_cold,slow_hot,fast_cold`
(extracted core). The model's S21 and NF are the model's own ngspice figures.

| Corner | S21 transistors (dB) | S21 model (dB) | Error at 60 GHz (dB) | Error 57-64 GHz (dB) | NF (dB) | Model IP1dB (dBm) | Transistor compression there (dB) |
|---|---|---|---|---|---|---|---|
| typ | 22.99 | 22.94 | 0.05 | 0.23 | 4.60 | -26.3 | 1.11 |
| slow_cold | 20.56 | 20.53 | 0.03 | 0.24 | 4.49 | -24.9 | 1.17 |
| slow_hot | 16.10 | 16.06 | 0.03 | 0.16 | 6.60 | -20.3 | 1.12 |
| fast_cold | 30.68 | 30.62 | 0.06 | 0.31 | 2.93 | -33.1 | 1.18 |

The specification holds the model within 1.0 dB of the transistors on S21 at 60 GHz (row
model_s21). The project adds model_band (the same within 1.0 dB over 57 to 64 GHz) and
model_compression (the transistors compress by 0.5 to 1.5 dB at the model's input P1dB).

The model's input P1dB at typ is -26.3 dBm, against -26.9 dBm from the transistor sweep of
`scripts/p1db.py` on the drawn core (3 ns records, ten levels). At fast_cold it is -33.1 dBm against
-33.8 dBm. The model is about 0.6 to 0.7 dB optimistic, because the tanh limit is fitted 0.3 dB
into compression and the transistors compress a little faster beyond it. The stretch row of the
specification (-22 dBm at typ, from the model) is not met; `doc/compression.md` gives the reason.

## Limits of the model

- S12 is zero; the amplifier's reverse isolation is not modelled.
- The phase of S21 follows the tank alone, not the delay of three stages.
- NF is flat over frequency, fitted at 60 GHz.
- Compression is a memoryless limit on the output current, with no AM-PM conversion and no bias
  shift under drive.
- Each corner has its own card. The model has no temperature or supply dependence of its own.
