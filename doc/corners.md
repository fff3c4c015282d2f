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
takes about ten minutes on three cores, most of it in the stab bench's bisections. The comparator's offset row is a 3-sigma figure over 20
samples at typ, so it is not judged on the nominal sample here.

## Results

Every figure below comes from one run of `make crossings` on 2026-12-21 at commit 8636a32, with
the drawn core's extraction, its wiring lumps and its ground split by stage, each RF port returned
to its own ground pins; the bias mirror, DAC and comparator are schematics. Every row is met at
every crossing but ground_tolerance, which is pending at the locked corners too, so the make target
ends with a miss.

| Row | Limit | slow_cold_high | fast_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| bias_feed_vb1 | >= 50 mV | 201 mV | 157 mV | 125 mV | 222 mV |
| bias_feed_vb23 | >= 50 mV | 261 mV | 222 mV | 128 mV | 329 mV |
| comp_delay_rise | <= 100 ns | 29.9 ns | 32.6 ns | 34.4 ns | 28.1 ns |
| comp_delay_fall | <= 100 ns | 68.6 ns | 70.1 ns | 76.6 ns | 57.9 ns |
| startup | <= 1000 ns | 469 ns | 457 ns | 491 ns | 441 ns |
| ic1_trim | <= 8% | 0.26% | 1.56% | 0.21% | 0.63% |
| trim_monotonic | 0 falling steps | 0 | 0 | 0 | 0 |
| sar_trim | <= 8% | 0.26% | 1.56% | 0.21% | 0.63% |
| s21_60g | >= 12 dB | 20.91 dB | 25.25 dB | 15.08 dB | 31.45 dB |
| s21_flatness | <= 3 dB | 1.28 dB | 1.73 dB | 1.42 dB | 1.65 dB |
| s11_band | <= -6 dB | -9.82 dB | -10.86 dB | -10.89 dB | -9.34 dB |
| nf_60g | <= 7.0 dB | 4.54 dB | 4.69 dB | 6.92 dB | 2.98 dB |
| k_min | > 1 | 11.07 | 9.70 | 30.9 | 1.87 |
| delta_max | < 1 | 0.9915 | 0.9921 | 0.9924 | 0.9912 |
| ring_down | <= -40 dB | -79.6 dB | -79.0 dB | -78.5 dB | -78.4 dB |
| ground_tolerance | >= 1 pH | 0 pH | 0 pH | 0 pH | 0 pH |

The stab bench also prints the ground loops, which the crossings' configuration holds to no row:
abs(T) in the band of 0.074 at slow_cold_high, 0.089 at fast_hot_low, 0.063 at ss_bcs and 0.097 at
ff_wcs, and at most 0.46 at any frequency. The coupling tolerances at ff_wcs
are 0.0020 (LC3 to LB1), 0.00095 (LC3 to LB2) and 0.0014 (LC2 to LB1), the least of every corner
and crossing.

## What the crossings show

Two crossings are harder than any locked corner on RF rows. ss_bcs (slow bipolars with fast
passives, hot, low supply) has the least gain and the most noise: 15.1 dB of S21, 0.8 dB under
slow_hot, and 6.92 dB of NF, only 0.08 dB inside the row, against 6.71 dB at slow_hot. The fast
capacitors detune the input tank away from the noise match while the slow bipolars give the least
gain. The ground planes under the interstage paths first raised it to 7.08 dB, and the interstage
tanks were retuned for their capacitance (see the design failures). ff_wcs (fast bipolars with slow
passives, cold, high supply) has the least stability margin, k of 1.87 at 48 GHz against 3.91 at
fast_cold, the worst S11 (-9.34 dB) and the least coupling tolerance. The NF margin at ss_bcs is
the thinnest figure of the design.

With every ground pin joined (the ground tolerance's wiring), k with no common inductance is
-0.25 at slow_cold_high, -0.40 at fast_hot_low, 0.69 at ss_bcs and -0.77 at ff_wcs, at 49 to
51 GHz.

Before the VB23 feed was reworked (see the design failures), ss_bcs left the feed only 28 mV of
headroom at the nominal sample. The bias rows now keep at least 125 mV at every crossing.
