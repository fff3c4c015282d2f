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

Every figure below comes from one run of `make crossings` on 2026-12-21 at commit a39ec08, with the
drawn core's extraction, its wiring lumps and its ground split by stage, every ground pin (VSS, VSSIN
and VSSOUT) joined on the ports' reference as an integrator ties them; the inductors, bias mirror,
DAC and comparator are schematics. Every row is met at every crossing.

| Row | Limit | slow_cold_high | fast_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| bias_feed_vb1 | >= 50 mV | 199 mV | 154 mV | 122 mV | 220 mV |
| bias_feed_vb23 | >= 50 mV | 261 mV | 222 mV | 128 mV | 329 mV |
| comp_delay_rise | <= 100 ns | 29.9 ns | 32.6 ns | 34.4 ns | 28.1 ns |
| comp_delay_fall | <= 100 ns | 68.6 ns | 70.1 ns | 76.6 ns | 57.9 ns |
| startup | <= 1000 ns | 487 ns | 477 ns | 513 ns | 458 ns |
| ic1_trim | <= 8% | 0.44% | 1.10% | 0.24% | 1.07% |
| trim_monotonic | 0 falling steps | 0 | 0 | 0 | 0 |
| sar_trim | <= 8% | 0.45% | 1.10% | 0.24% | 1.07% |
| s21_60g | >= 12 dB | 18.44 dB | 21.51 dB | 13.71 dB | 26.15 dB |
| s21_flatness | <= 3 dB | 1.28 dB | 1.44 dB | 1.32 dB | 1.36 dB |
| s11_band | <= -6 dB | -8.63 dB | -10.04 dB | -10.11 dB | -8.40 dB |
| s22_band | <= -6 dB | -11.34 dB | -12.50 dB | -12.55 dB | -11.54 dB |
| nf_60g | <= 7.0 dB | 4.56 dB | 4.75 dB | 6.83 dB | 3.04 dB |
| k_min | > 1 | 31.7 | 36.1 | 74.8 | 16.5 |
| delta_max | < 1 | 0.9916 | 0.9921 | 0.9924 | 0.9912 |
| ring_down | <= -40 dB | -72.3 dB | -71.3 dB | -70.3 dB | -72.5 dB |
| ground_tolerance | >= 1 pH | >= 4 pH | >= 4 pH | >= 4 pH | 3.33 pH |

The trim bench's code sweep at the test condition (1.2 V, 27 C, each crossing's process and
passives) puts code 0 at -28.2%, -26.4%, -27.4% and -27.3% of target and code 31 at +25.3%, +29.4%,
+26.3% and +28.0% (slow_cold_high, fast_hot_low, ss_bcs, ff_wcs), so the DAC spans -25% to +25% at
every crossing.

A ground tolerance of 4 pH is the top of the bisection's range, so those crossings stay stable
beyond it. The stab bench also prints the ground loops, which the crossings' configuration holds to
no row: abs(T) in the band of at most 0.047 at every crossing, and at most 0.18 at any frequency. The
coupling tolerances between the outside inductors are least at ff_wcs: 0.012 (LC3 to LB1), 0.055
(LC3 to LB2) and 0.049 (LC2 to LB1). With each port on its own ground pins (a probed die), k is at
least 13.9, at ff_wcs.

## What the crossings show

ss_bcs (slow bipolars with fast passives, hot, low supply) has the least gain and the most noise:
13.71 dB of S21, 0.95 dB under slow_hot, and 6.83 dB of NF, 0.17 dB inside the row, against 6.62 dB
at slow_hot. ff_wcs (fast bipolars with slow passives, cold, high supply) has the most gain (26.15
dB), the least stability margin (k of 16.5 at 56 GHz, a ground tolerance of 3.33 pH), the worst S11
(-8.40 dB) and the least coupling tolerance. The gain from ss_bcs to ff_wcs spans 12.4 dB, inside
the 12.5 to 28 dB window that the ground tolerance needs. The NF margin at ss_bcs stays the thinnest
figure of the design.

Before the port grounds were drawn into their stages and the output was matched, the amplifier with
every ground pin joined had k of -0.25 at slow_cold_high, -0.40 at fast_hot_low, 0.69 at ss_bcs and
-0.77 at ff_wcs, at 49 to 51 GHz (the design failures).

Before the VB23 feed was reworked (see the design failures), ss_bcs left the feed only 28 mV of
headroom at the nominal sample. The bias rows now keep at least 122 mV at every crossing.
