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
| Output current | i_out = gm v_tank / (1 + abs(gm v_tank / i_sat)^(2p))^(1/(2p)), v_tank = H v_in | gm (S), i_sat (A), p |
| Output port | Y22 = g_out + jw c_out + 1/(jw l_out) | g_out (S), c_out (F), l_out (H) |
| Noise | a white current of in_psd across the input, so F = 1 + in_psd 50 / (4 k 290) | in_psd (A^2/Hz) |

Between 50 ohm ports the model gives S21 = -2 Y21 Z0 / ((1 + Y11 Z0)(1 + Y22 Z0)) with
Y21 = gm H, and S12 = 0. The inductors are gyrator and capacitor pairs, and the gain shape is a
parallel tank of 1 ohm driven by the input voltage. The ports are shorted at DC, as the
amplifier's shunt inductors short them.

The output current limit is Rapp's. It is linear at small drive and tends to i_sat, and p sets
how sharp the knee between the two is. At small drive the gain falls as the drive to the power
2p, so p = 1 compresses like a cubic term, a larger p holds the gain flatter and then drops it
faster, and p = 20 is a clipper for any practical purpose. The model accepts p from 0.5 to 20
and refuses a card outside that range.

## Fit

The bench `model` (`benches/model.py`) fits the model at each corner from runs of the transistor
circuit at that corner, with the drawn core's extraction and its wiring lumps, after the trim
search at 1.2 V and 27 C:

1. S-parameters from 50 to 70 GHz. The input and output admittances are fitted as parallel G, C
   and L over 54 to 67 GHz (non-negative least squares, so the model stays passive and stable).
   gm, f0 and q are then fitted to |S21| in dB over the same band, with the fitted ports in place.
2. Noise figure at 60 GHz from `.noise`, which sets in_psd.
3. One-tone transients at 60 GHz (1 ns, the fundamental from the last 20 cycles): one at -50 dBm
   for the small-signal gain, and a search for two levels of compression, one whose gain has
   fallen by 0.1 to 0.3 dB and one by 0.45 to 0.8 dB. The search starts 5 dB below the input level
   that would bring the output to 0 dBm and aims at 0.2 and 0.6 dB. It takes the logarithm of the
   drop as a straight line against the level in dB, with a slope of 0.12 a dB until two levels are
   measured and their own slope after that, and it stops the bench after six transients without
   both levels.
4. The two drops set p and i_sat through the limit's describing function (the fundamental of the
   limit driven by a sine, over its small-signal value). With the lower level's drop held, the
   upper level's drop grows with p, so p is the one knee that gives both drops at the measured
   spacing of the levels, and i_sat then follows from the lower one.

The transistors compress in more than one place. Stage three's output swing and the stages ahead
of B3 each take a share, so the shape of the gain curve changes with level, and a limit fitted at
a single level is right there and nowhere else. With two levels the knee is measured, not
assumed. The lower level sits at 0.2 dB, where the drop is large against the few hundredths of a
dB by which the solver's tolerance moves it, and the upper one at 0.6 dB, below the 1 dB point
that the model is used for. The 1 dB point is thus a prediction from the fit, which the bench then
checks on the transistors.

The compiled model then runs in ngspice: S-parameters, noise, and one transient with a copy of the
model at each of 49 input levels, in 0.5 dB steps from 12 dB below to 12 dB above the upper fit
level, from which its input P1dB is taken. A last transistor transient at the model's input P1dB
measures the compression there. Nothing is carried between corners or runs. The fitted card of each
corner is written beside the run (`make model` copies them to `build/model/gemshunt_lna_CORNER.card`).

| Figure | Meaning |
|---|---|
| s21_err_db, band_err_db | model against transistors, S21 at 60 GHz and its worst from 57 to 64 GHz |
| fit_low_dbm, fit_low_drop_db | lower fit level and the transistors' drop there |
| fit_high_dbm, fit_high_drop_db | upper fit level and the transistors' drop there |
| limit_p, i_sat_ma | the fitted knee and current limit |
| ip1db_dbm, op1db_dbm | the model's input and output P1dB |
| p1db_check_db | the transistors' compression at the model's input P1dB |

The specification holds the model within 1.0 dB of the transistors on S21 at 60 GHz (row
model_s21). The project adds model_band (the same within 1.0 dB over 57 to 64 GHz) and
model_compression (the transistors compress by 0.5 to 1.5 dB at the model's input P1dB).

## Agreement with the transistors

The figures below come from the `model` bench of the sign-off run in the clean-clone `.ci/run` of
commit d421e38 (2026-12-24), fitted to the drawn core's extraction with its wiring lumps at each
corner. The model's S21 and NF are the model's own ngspice figures, and its NF equals the
transistors' within 0.0001 dB at every corner.

| Corner | S21 transistors (dB) | Error at 60 GHz (dB) | Error 57-64 GHz (dB) | NF (dB) | Fit levels, drops | p | i_sat (mA) |
|---|---|---|---|---|---|---|---|
| typ | 19.80 | 0.014 | 0.037 | 4.74 | -24.8 dBm 0.20 dB, -20.8 dBm 0.57 dB | 1.19 | 18.0 |
| slow_cold | 18.12 | 0.013 | 0.038 | 4.60 | -23.1 dBm 0.25 dB, -19.9 dBm 0.59 dB | 1.26 | 14.9 |
| slow_hot | 14.67 | 0.010 | 0.042 | 6.62 | -21.5 dBm 0.21 dB, -17.3 dBm 0.60 dB | 1.15 | 15.0 |
| fast_cold | 25.12 | 0.020 | 0.028 | 3.13 | -30.1 dBm 0.14 dB, -24.9 dBm 0.57 dB | 1.22 | 20.3 |

The model's 1 dB points from the same run, and the transistors' compression when driven at the
model's input P1dB (row model_compression):

| Corner | Model IP1dB (dBm) | Model OP1dB (dBm) | Transistor compression at the model's IP1dB (dB) |
|---|---|---|---|
| typ | -18.4 | 0.4 | 1.20 |
| slow_cold | -17.8 | -0.7 | 1.18 |
| slow_hot | -15.1 | -1.4 | 1.08 |
| fast_cold | -22.6 | 1.5 | 1.24 |

The transistors compress by more than 1 dB at the model's input P1dB at every corner, so the model
compresses a little late: the transistors' knee keeps sharpening past 0.6 dB of compression, where
one p no longer follows it. The transistors' own 1 dB point was measured with `scripts/p1db.py` on
the drawn core at typ and fast_cold only, at commit 40defcd before the trim DAC was resized: -19.1
and -23.4 dBm (`doc/compression.md`), 0.7 to 0.8 dB under the model. The stretch row of the
specification (-22 dBm at typ, from the model) is met.

## Limits of the model

- S12 is zero; the amplifier's reverse isolation is not modelled.
- The phase of S21 follows the tank alone, not the delay of three stages.
- NF is flat over frequency, fitted at 60 GHz.
- Compression is a memoryless limit on the output current, with no AM-PM conversion and no bias
  shift under drive. The fit and the check both use 1 ns transients, so a bias network that
  settles more slowly under drive is outside both.
- One p sets the whole knee, so compression well past 1 dB follows the transistors less closely
  than the 1 dB point.
- Each corner has its own card. The model has no temperature or supply dependence of its own.
