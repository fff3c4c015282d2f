# Corners beyond the locked four

gemshunt is signed off at four locked corners (typ, slow_cold, slow_hot and fast_cold), in which
the process, the passives and the bipolars move together and the supply and temperature take the
ends that are hardest for each group of rows. The specification allows 1.14 to 1.26 V, -40 to
85 C and every process and passive corner, so four crossings that the locked corners do not cover
are run once before the corners are closed. They are not part of CI.

| Crossing | MOS | res, cap | hbt | VCC | Temperature |
|---|---|---|---|---|---|
| slow_cold_high | ss | wcs | wcs | 1.26 V | -40 C |
| fast_hot_low | ff | bcs | bcs | 1.14 V | 85 C |
| ss_bcs | ss | bcs | wcs | 1.14 V | 85 C |
| ff_wcs | ff | wcs | bcs | 1.26 V | -40 C |

## Running the crossings

The crossings are defined in `benches/crossings.toml`, which has the same cells and benches as the
sign-off configuration and copies of its rows' limits, but no locked include. It is kept out of
`signoff/` because CI runs every configuration there. If a limit changes in the sign-off
configuration, change it here too.

The shortest bench of each block runs once at each crossing, on the nominal sample:

```
make crossings
```

which runs

```
signoff sim -j 3 benches/crossings.toml bias comp startup trim sparam noise stab ring sar \
  --corner slow_cold_high,fast_hot_low,ss_bcs,ff_wcs --samples 0
```

`make crossings` first builds the drawn core's extraction with its wiring lumps
(`build/layout/gemshunt_core_lumped.sp`), which the configuration simulates as the core. The run
takes under two minutes on three cores. The comparator's offset row is a 3-sigma figure over 20
samples at typ, so it is not judged on the nominal sample here.

## Results

Every figure below comes from one run of `make crossings` on 2026-12-20 at commit 8833014 (with the noise figure taken from the added noise over a 290 K source and the sar bench
playing the tester's hand-over), with the drawn core's extraction and its lumps (one array for each
inductor, inductors retuned on the drawn core); the bias mirror, DAC and comparator are schematics.
Every row is met at every crossing.

| Row | Limit | slow_cold_high | fast_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| bias_feed_vb1 | >= 50 mV | 201 mV | 157 mV | 125 mV | 222 mV |
| bias_feed_vb23 | >= 50 mV | 261 mV | 222 mV | 128 mV | 329 mV |
| comp_delay_rise | <= 100 ns | 29.9 ns | 32.6 ns | 34.4 ns | 28.1 ns |
| comp_delay_fall | <= 100 ns | 68.6 ns | 70.1 ns | 76.6 ns | 57.9 ns |
| startup | <= 1000 ns | 469 ns | 457 ns | 491 ns | 441 ns |
| ic1_trim | <= 8% | 0.71% | 2.01% | 0.99% | 1.29% |
| trim_monotonic | 0 falling steps | 0 | 0 | 0 | 0 |
| sar_trim | <= 8% | 0.81% | 2.01% | 0.53% | 1.29% |
| sar_handover | <= 0.4% | 0.00% | 0.00% | 0.00% | 0.00% |
| s21_60g | >= 12 dB | 20.99 dB | 25.46 dB | 15.28 dB | 31.50 dB |
| s21_flatness | <= 3 dB | 0.59 dB | 1.20 dB | 1.03 dB | 0.81 dB |
| s11_band | <= -6 dB | -9.19 dB | -10.12 dB | -10.26 dB | -8.44 dB |
| nf_60g | <= 7.0 dB | 4.43 dB | 4.59 dB | 6.83 dB | 2.88 dB |
| k_min | > 1 | 9.00 | 7.80 | 24.0 | 2.08 |
| delta_max | < 1 | 0.9928 | 0.9932 | 0.9935 | 0.9925 |
| ring_down | <= -40 dB | -72.6 dB | -71.8 dB | -69.3 dB | -74.1 dB |

## What the crossings show

Two crossings are harder than any locked corner on RF rows. ss_bcs (slow bipolars with fast
passives, hot, low supply) has the least gain and the most noise: 15.3 dB of S21, 0.8 dB under
slow_hot, and 6.83 dB of NF, only 0.17 dB inside the row, against 6.60 dB at slow_hot. The fast
capacitors detune the input tank away from the noise match while the slow bipolars give the least
gain. ff_wcs (fast bipolars with slow passives, cold, high supply) has the least stability margin,
k of 2.08 at 47 GHz against 3.78 at fast_cold, and the worst S11 (-8.44 dB). Both still meet their
rows, so no block was changed for them; the NF margin at ss_bcs is the thinnest figure of the
design.

Before the VB23 feed was reworked (see the design failures), ss_bcs left the feed only 28 mV of
headroom at the nominal sample. The bias rows now keep at least 125 mV at every crossing.
