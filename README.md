# gemshunt

gemshunt is a 57 to 64 GHz low-noise amplifier hard macro on IHP SG13G2 for the receive path of a
radio chip. Three common-emitter npn13G2 stages are tuned only by shunt inductors returned to
cap_cmim AC grounds, and the resistance of those grounds sets the loaded Q of every inductor, and
with it the gain (1/Q_eff = 1/Q_L + R_GND/(wL)). Stage one's bias current is set at test by a 5-bit
current DAC, a comparator and a SystemVerilog successive-approximation search, which compare the
drop of stage one's own collector current across Rsense with the drop of the reference current
across a matched Rref.

The circuits are hand-written ngspice netlists in `circuits/`, the benches are ngspice decks in
`benches/`, the trim logic is SystemVerilog in `rtl/`, the behavioural model is Verilog-A in
`model/`, and the scripts are Python. The datasheet (`doc/datasheet.md`, built by `make
datasheet`) gives the pins, the operating conditions, the integration rules for the ground and the
inductors, every row with its typical and worst figure, the main curves and the tester's trim
procedure.

## Block diagram

```
RFIN -Cin-+- Q1 -+-Cc2-+- Q2 -+-Cc3-+- Q3 -+-Cout- RFOUT
          |  8   |     |  2   |     |  3   |          emitters (npn13G2, Nx=1)
         LB1    LC1   LB2    LC2   LB3    LC3          inductors, Q = 12, outside the core
          |      |     |      |     |      |
        AGB1   AGC1  AGB2   AGC2  AGB3   AGC3          one cap_cmim array each, behind its drawn R and L
          |      |     |      |     |      |
         RF1   Rsense RF2    VCC   RF3    VCC          rppd base feeds, sense resistor, supply on the plates
          |      |     |            |
         VB1    VCC   VB23         VB23

IREF -> reference diode (NBIAS) -+-> Iref copy into Rref from VCC ----------> VREFD -+
                                 +-> PMOS feed -> D1 (4 emitters) ---------> VB1     +-> comparator -> COMP
                                 |               ^ DAC sinks (31 - code) LSB          |
                                 +-> PMOS feed -> D23 (1 emitter) ---------> VB23    |
SENSE = VCC - Ic1 x Rsense (Kelvin tap of AGC1) ---------------------------------------+
COMP -> trim logic (clk, rst_n, trim_start) -> TRIM4..0, trim_done
```

Each de-Q rppd load (C1, B2, C2 and B3 to their AC grounds) sets the interstage gain, because each
common-emitter stage alone has a Rollett k near 0.3 at 60 GHz. A fifth, from C3 to AGC3's plate,
loads the output node.

RFIN and RFOUT each sit between two ground pins of their own (VSSIN and VSSOUT in the simulated
netlist, the VSS net in the layout), and the VSS pin below RFIN's lower ground pin carries the
supply's return.

## Design choices

The device tables (`make tables`, `doc/device_tables.txt`) set the densities. Stage one runs at
0.34 mA per emitter, on the flat bottom of NFmin (1.60 dB at typ from 0.25 to 0.4 mA). Its emitter
count was chosen on the whole amplifier, where its input is loaded by the first interstage node: 8
emitters bring the loaded input near 50 ohm and meet S11 and NF together, where 12, 16 and 20 did
not in the tuning runs.
Stages two and three run at 2.2 mA per emitter, where fT peaks at slow_hot and MSG is within 0.4 dB
of its peak at typ and within 0.2 dB at slow_hot (MSG rises by under 0.4 dB more up to 3.5 mA at
typ, at a falling fT).

Each common-emitter stage alone has k near 0.3 at 60 GHz. An rppd de-Q load across each interstage
tank (C1, B2, C2 and B3 to their AC grounds) sets the interstage gain and keeps k above 2 at every
corner. The inductors (41 to 137 pH) were tuned on the drawn core, whose RF nodes carry 28 to 62 fF
of wiring capacitance, and retuned once the interstage ground planes were drawn. They have not been
retuned for the port grounds drawn since (Layout).

Every inductor returns to a cap_cmim array of its own: AGB1 and AGC1 of 24 cells (22.6 pF), AGB2,
AGB3, AGC2 and AGC3 of 28. An array shared by two inductors closes a loop around a stage through the
array's impedance, and on the drawn core the shared arrays of the first plan read an abs(T) of up to
0.32 in the band. The two collector arrays of stages two and three are both on VCC, so the supply
reaches each on its plates, away from the inductor's return, and they meet only through their
capacitors. Each array is a TopMetal1 sheet over its grounded Metal5 bottom plates, reached through
a neck from its pin; the necks and sheets come to 4.2 to 6.3 pH and 0.29 to 0.62 ohm at 60 GHz, which
the inductors absorb.

## Layout

`layout/core.py` draws the core (`gemshunt_core`: the three stages, coupling capacitors, de-Q and
feed resistors, the six arrays, and Rsense, Rref and the half-LSB piece in one common-centroid block)
with gdstk from the kit's npn13G2 cell and sized cap_cmim and rppd devices. The transistor rows run
along the top edge beside their inductor pins, and the arrays hang below. The core measures
358 x 464 um.

The ground is one drawn net, VSS, and is laid out as three stage grounds. Each stage's emitters,
substrate ring and two arrays share one stretch of the Metal1 to Metal5 ground, and a ground plane
under each interstage path (from C1 to B2 and from C2 to B3) joins the stage grounds right under the
signal, so that the interstage current returns beside its own path. RFIN and RFOUT each sit between
two ground pins on the core's edge (ground-signal-ground), on a column of Metal1 to Metal4 that a
ground plane under the port's own path joins to its stage's row, so that the port's return runs
beside its signal. The input and output capacitors keep a 25 um capacitor's area but stand tall
across their paths (23 x 27.2 and 19 x 33 um), and stage three's collector stack ends right at the
output capacitor. The VSS pin is a TopMetal1 pin on RFIN's column below its lower ground pin, so the
supply current returns through stage one's ground and the input plane.

Stage one's and stage three's emitters return through 28 and 38 pH of drawn strap, as the circuit
views ask. AGB1 and AGC3 hang one tile pitch lower than the other arrays, which leaves a band of
Metal1 under those two rows. Each row's emitters sit on a bar of their own that carries them to a
riser at the row's end, joined to no other metal, and a TopMetal2 strap runs from the riser over the
band to a landing on the stage's ground beside its port's ground column. C3's de-Q load stands in the
band under the output capacitor, hung from the capacitor's top plate onto AGC3's sheet.

![The drawn core](doc/layout.png)

Extraction here gives capacitance only, and one drawn net is one node, so `layout/lumps.py` computes
the resistance and inductance of the metal from tagged straps in the drawing (60 GHz sheet
resistance from the finite-thickness skin effect, microstrip inductance over a ground sheet, partial
inductance elsewhere), moves the named device terminals of the extraction onto new nodes and
inserts the lumps between them. The lumps script also splits the ground: each stage's emitters,
substrate, array plates and wiring capacitance go onto a stage ground node (vss1 to vss3), the
stage nodes are joined by sheet lumps (s12, s23) whose return runs on the signal path above the
plane, the two pairs of RF ground pins reach stages one and three along the planes under their
ports' paths (vssin, vssout), and the VSS pin reaches RFIN's ground pins across their column (vss).
The ground pins beside RFIN and RFOUT become the core's ports VSSIN and VSSOUT in that netlist.
Every bench simulates it as the core, with every ground pin on the ports' reference (stab also
prints a copy with each port on its own ground pins). LVS compares the drawing with a view of devices
only (`circuits/gemshunt_core.sp`); the view with estimated wiring (`circuits/gemshunt_core_est.sp`)
carries the same devices and is what `stab_schematic` simulates.
`doc/lumps.md` gives the method and the hand bounds that the lumps rows hold.

The port grounds keep vssin, vssout and vss at 1.75, 0.98 and 1.15 pH, and the emitter returns
come to 28.3 pH (0.32 ohm at DC, 1.05 ohm at 60 GHz) in stage one and 37.7 pH (0.27 and 1.35 ohm) in
stage three (`signoff sim signoff/gemshunt.toml lumps`). Their via fields add about 0.1 and 0.2 ohm at
DC, which no lump holds. Results gives the amplifier's figures on this drawing. The inductors were
tuned on a stand-in of it that gave S11 -10.0 dB and S22 -13.2 dB at typ, a better match than the
drawn core's (Results). The drawn core departs from the stand-in because the band adds 27 um to AGB1's and
AGC3's necks (4.4 and 6.3 pH against 3.1 and 4.6 pH), the straps' 60 GHz resistance is far above the
circuit view's 0.04 and 0.07 ohm, and the bars and risers add wiring capacitance to B1 and C3. With
those three put back on the same netlist, sparam at typ gave S21 20.1 dB, S11 -9.5 dB and S22 -13.3 dB,
in a run before the trim DAC was resized.

![npn13G2 fT, NFmin and MSG against current density](doc/device_tables.png)

## Results

Every figure in this section comes from the `signoff run signoff/gemshunt.toml` of one clean-clone
`.ci/run` on 2026-12-24 (commit d421e38, the run of 04:12 UTC from which the datasheet is generated),
but where another run is named. The drawn core is simulated as its extraction with the wiring lumps
and the ground split by stage, with every ground pin (VSS, VSSIN and VSSOUT) joined on the ports'
reference, while the inductors, bias mirror, DAC and comparator, which stay undrawn, are schematics
(so the sign-off table calls these rows "met on the schematic"). The schematic stability rows run on
the schematic core with its estimated wiring, with the pins joined the same way. The model rows
compare the Verilog-A model with those transistors. "Typical" is the typ corner (tt, 1.2 V, 27 C);
"worst" is the worst of the four corners, and of the 20 mismatch samples where the row has them.

| Row | Limit | Typical | Worst | Met |
|---|---|---|---|---|
| S21 at 60 GHz after trim | >= 12 dB | 19.80 dB | 14.67 dB (slow_hot) | yes |
| S21 departure, 57 to 64 GHz | <= 3 dB | 1.35 dB | 1.36 dB (slow_hot) | yes |
| S11, 57 to 64 GHz | <= -6 dB | -9.36 dB | -8.60 dB (slow_cold) | yes |
| S22, 57 to 64 GHz (project row) | <= -6 dB | -11.94 dB | -11.29 dB (slow_cold) | yes |
| NF at 60 GHz (.noise) | <= 7.0 dB | 4.74 dB | 6.62 dB (slow_hot) | yes |
| Rollett k, 1 to 200 GHz | > 1 | 35.8 | 22.3 (fast_cold) | yes |
| abs(delta), 1 to 200 GHz | < 1 | 0.992 | 0.992 (fast_cold) | yes |
| Rollett k, schematic with estimated wiring | > 1 | 39.9 | 24.7 (fast_cold) | yes |
| abs(delta), schematic with estimated wiring | < 1 | 0.983 | 0.984 (fast_cold) | yes |
| Ground tolerance, common inductance of every ground pin (project row) | >= 1 pH | 4 pH or more | 3.67 pH (fast_cold) | yes |
| Stage-one current after trim | <= 8% | 3.06% (worst of 20) | 6.59% (slow_cold, sample 5) | yes |
| Stage-one current before trim | printed | 15.3% (worst of 20) | 19.4% (slow_cold, sample 1) | printed |
| Stage-one current after the SAR transient | <= 8% | 1.16% | 2.30% (fast_cold) | yes |
| Stage-one current step at the hand-over to trim_static (project row) | <= 0.4% | under 0.0001% | under 0.0001% | yes |
| Stage-one current at code 0 and code 31, 1.2 V and 27 C (project rows) | <= -25%, >= +25% | -27.27%, +27.31% | typ only | yes |
| Supply power at 1.2 V, 27 C | <= 30 mW | 22.06 mW | typ only | yes |
| Model against transistors, S21 at 60 GHz | <= 1.0 dB | 0.014 dB | 0.020 dB (fast_cold) | yes |
| Model against transistors, 57 to 64 GHz (project row) | <= 1.0 dB | 0.037 dB | 0.042 dB (slow_hot) | yes |
| Transistor compression at the model's input P1dB (project row) | 0.5 to 1.5 dB | 1.20 dB | 1.24 dB (fast_cold) | yes |
| Input P1dB of the model (project row) | >= -28 dBm | -18.4 dBm | -22.6 dBm (fast_cold) | yes |
| NF, stretch | <= 5.5 dB | 4.74 dB | typ only | yes |
| Input P1dB, stretch (from the model) | >= -22 dBm | -18.4 dBm (model) | typ only | yes |
| Logic bench, failed checks | 0 | 0 of 9,783 checks | | yes |
| Logic outputs unknown after reset | 0 | 0 | | yes |
| Routing violations after the stock flow | 0 | 0 | | yes |
| Setup and hold slack, slow corner | >= 0 | 8.81 ns, 0.389 ns | | yes |
| Setup and hold slack, fast corner | >= 0 | 9.49 ns, 0.104 ns | | yes |
| On-chip variation derate in the flow's timing | >= 5% | 5% | | yes |
| Core area | reported | 166,112 um2 | | |

The abs(delta) row holds at 1 GHz, where the shunt inductors short both ports and abs(delta)
approaches abs(S11 S22) of two nearly lossless shorts. The logic and flow rows have no corner of the
amplifier: the logic runs in Icarus, and the flow times the routed logic at the standard cells' slow
(1.08 V, 125 C) and fast (1.32 V, -40 C) corners.

The same run holds the project's own rows at every corner: every inner RF node rings down by at
least 71 dB after a 2 ps kick, the code sweep is monotonic in every sample, stage one reaches 90% of
its current within 524 ns of the start of the supply ramp, the VB1 and VB23 feeds keep at least 76
and 101 mV over saturation in every sample, the comparator has 1.54 mV of offset at 3 sigma and
decides within 77 ns, and the 29 wiring and ground lumps lie within their hand bounds. Each
stage-two and stage-three ground, driven against its own stage's ground node, has abs(T) of at most
0.047 in the band (row ground_loop_band, at most 0.1) and 0.20 at any frequency (row ground_loop, at
most 1). The planted faults are caught: a trim leg wired to the wrong side of its switch (row
trim_monotonic), stage three's collector inductor returned to the base array (row
model_compression, through the refitted model) and the comparator's sense inverted in the trim logic
(row logic_bench) in the amplifier's run, and a half-LSB unit drawn as a dummy (LVS) in the core's.
The crossings of the specification's ranges are in `doc/corners.md` (`make crossings` at commit
a39ec08): every row holds there, with NF at ss_bcs (6.83 dB) the thinnest margin, and k (16.5) and
the ground tolerance (3.33 pH) least at ff_wcs.

### Ground and coupling tolerance

The stab bench also finds, by bisection on its merged decade and linear sweeps, the largest common
inductance between the ports' reference and every ground pin (VSS, VSSIN and VSSOUT joined) for
which k > 1 and abs(delta) < 1 from 1 to 200 GHz, and the largest coupling coefficient between the
outside inductors LC3 and LB1, LC3 and LB2, and LC2 and LB1 for the same. The bench feeds VCC from
a supply on the ports' reference through 0.5 nH and 0.2 ohm in series, as a bond wire does, so that
at these frequencies VCC is held by the macro's own decoupling to its ground pins, and the
tolerances below hold with that feed. The search for the ground tolerance stops at 4 pH.

| Corner | Ground tolerance, VCC through 0.5 nH and 0.2 ohm | Least k just past it | LC3 to LB1 | LC3 to LB2 | LC2 to LB1 |
|---|---|---|---|---|---|
| typ | 4 pH or more | none found unstable (k 1.18 at 4 pH, 200 GHz) | 0.026 | 0.125 | 0.110 |
| slow_cold | 4 pH or more | none found unstable (k 1.18 at 4 pH, 200 GHz) | 0.032 | 0.133 | 0.125 |
| slow_hot | 4 pH or more | none found unstable (k 1.21 at 4 pH, 200 GHz) | 0.046 | 0.219 | 0.206 |
| fast_cold | 3.67 pH | 0.99 at 3.69 pH, 69 GHz | 0.014 | 0.071 | 0.059 |

With VCC decoupled on chip to the ports' reference instead, VCC is held to that reference and not to
the macro's ground pins, so the common inductance also lies between VCC and the stages' grounds, and
the tolerance is lower: 3 pH of common inductance fails at fast_cold. A copy of that run's fast_cold
stab deck, with the feed's 0.5 nH set to 0 and its 0.2 ohm to 1 mohm and run by hand with ngspice,
gave k 1.18 at 2 pH and 0.26 at 3 pH (at 105 GHz), and a tolerance of 2.25 pH; the other corners
were not run with that feed, and no row holds it. The same bench's own feed gives k 1.29 at 3 pH and
1.09 at 3.5 pH at fast_cold.

Every row of the specification is met with every ground pin joined (the Results table). With each
port on its own ground pins instead (a probed die), the stab bench prints k and abs(delta) beside
the rows: least k 28.8 at typ and 18.3 at fast_cold, and abs(delta) at most 0.9921, so the stability
rows' limits hold in that wiring too; the other RF benches are not run in it. The couplings bound
where the integrator may place the inductors; coupling within a stage (LC1 with LB1) is harmless.

Across the band the noise figure rises to 6.81 dB at 64 GHz at slow_hot (the datasheet's NF curve);
the specification holds NF at 60 GHz, where it is 6.62 dB. The stretch row on input P1dB is met from
the model; stage three's output swing still sets the compression (`doc/compression.md`).

![S21 and S11 at every corner](doc/sparam_corners.png)

The gain derivation (`make derive`) predicts S21 at 60 GHz from each stage's real terminations and
each inductor's effective Q with its own array's R and L, on the drawn core with the lumps' figures
and the extraction's node capacitance. The tables below are from the runs of 2026-12-20, on the
drawn core before its ground was split and its interstage tanks retuned (LC1 100 pH, LB2 145 pH, LC2
147 pH, LB3 105 pH); they have not been rerun, and the derivation does not model the split ground:

| Corner | Predicted | ngspice, extracted | Difference |
|---|---|---|---|
| typ | 23.19 dB | 22.99 dB | 0.20 dB |
| slow_cold | 20.89 dB | 20.56 dB | 0.33 dB |
| slow_hot | 16.28 dB | 16.10 dB | 0.18 dB |
| fast_cold | 30.94 dB | 30.68 dB | 0.26 dB |

On the schematic core at typ it sweeps every R_GND against ngspice:

| R_GND times | Q_eff of LB1 | Q_eff of LC3 | S21 predicted | S21 from ngspice |
|---|---|---|---|---|
| 1 | 10.9 | 8.8 | 23.12 dB | 22.98 dB |
| 3 | 9.1 | 5.8 | 21.97 dB | 21.81 dB |
| 10 | 5.9 | 2.6 | 18.59 dB | 18.51 dB |
| 30 | 2.9 | 1.0 | 12.44 dB | 13.09 dB |
| 100 | 1.1 | 0.3 | 5.03 dB | 7.46 dB |

The inductors of that circuit were small (41 to 147 pH, wL of 15 to 55 ohm), so the drawn R_GND of 0.19 to
0.46 ohm already holds the effective Q of LC3 near 9, and a threefold R_GND costs 1.2 dB. The
relation holds within 0.2 dB while Q_eff stays above about 2.5.

## Getting started

Two commands do all the set-up on a fresh machine of this project's kind (they create a Python
environment in `build/venv` from `requirements.txt`, build the logic with Icarus, draw the core and
build its lumped extraction):

```
make typ    # the whole amplifier at typical on the drawn core: S-parameters, noise, stability, power, start-up, SAR, gain derivation
make test   # what CI runs: unit tests, the logic's testbench and reset test, the core's DRC and LVS, and signoff run on every corner with the planted faults
```

Other targets:

| Target | What it does |
|---|---|
| `make layout` | draws the core, extracts it, inserts the wiring lumps (and checks that removing them returns the extraction), and runs `signoff run signoff/gemshunt_core.toml` (DRC, LVS, the sense-ratio row, the planted layout fault) |
| `make corners` | `signoff run signoff/gemshunt.toml` alone: every bench at every corner, with the mismatch samples |
| `make trim SEED=3` | the trim search on transistors for one mismatch sample at typ; prints the code and currents |
| `make derive` | the gain derivation against ngspice at every corner on the drawn core, and an R_GND sweep on the schematic |
| `make spread` | S21 at 60 GHz at typ with one corner factor (process, passives, HBT, supply, temperature) moved to each end (`doc/gain_spread.md`) |
| `make window` | the sparam and noise benches at typ, slow_hot, fast_cold, ss_bcs and ff_wcs with all six inductors at Q 10, 11, 15 and 20, and with LB1 and LC3 each moved by -10 to +10%, and the window of Q and value that holds the RF rows (`doc/inductor_window.md`) |
| `make crossings` | each block's shortest bench at the four crossings of the specification's ranges (`doc/corners.md`) |
| `make schematic-figures` | the RF, trim and power benches on the schematic core with estimated wiring, at the four corners |
| `make tables` | npn13G2 sweeps of fT, gm/IC, MSG and NFmin against current density (`doc/device_tables.txt`) |
| `make replica-study` | the trim through a two-emitter replica over 20 samples, kept as the reason for sensing stage one's own current |
| `make layout-png` | redraws `doc/layout.png` |
| `make model` | fits the Verilog-A model to the transistors at the four corners, compares them, and copies each corner's card to `build/model/` |
| `make datasheet` | writes `doc/datasheet.md`, its plots and the Touchstone files of every corner (`build/datasheet/gemshunt_CORNER.s2p`) from the last sign-off run (after `make test` or `make corners`) |
| `make flow` | the trim logic through the kit's stock OpenROAD flow, with its timing at the slow and fast corners (`doc/flow.md`) |

`scripts/p1db.py` measures the input compression point in transient (`doc/compression.md`). The
tools come from the machine: ngspice 45 with its Icarus bridge (ivlng), Icarus Verilog 13, OpenVAF,
Magic, Netgen, KLayout, Yosys, OpenROAD and OpenROAD-flow-scripts (`$FLOW_HOME`), the IHP SG13G2
kit under `$PDK_ROOT`, and `signoff`. gdstk, scikit-rf and matplotlib are installed from PyPI into
the project's environment.

## Sign-off

The project needs the `signoff` command, the sign-off tool of this machine. Two configurations are
signed off. `signoff/gemshunt_core.toml` (kind analog) holds the drawn core: zero DRC errors in the
kit's KLayout deck, an LVS match with the view of devices only, its extraction, the sense-ratio row
and a planted layout fault. The kit's deck runs the wide-metal space rules (M1.e, M1.f, Mn.e and
Mn.f of the kit's layout rules, SG13G2 Layout Rules, sections 5.16 and 5.17) with KLayout's
shielding; `tests/test_core_wide_space.py`, which `make test` runs, holds the drawn core to those
four rules as they are worded, without shielding. `signoff/gemshunt.toml` (kind models) holds every row of the
specification: it runs every bench at the four locked corners and the mismatch samples, with the
drawn core simulated as its extraction with the wiring lumps, and holds each figure to the
specification and to the project's own rows. The last line of each run is its verdict, and only
SIGNOFF PASS is signed off. Each configuration also plants its faults in a copy of the project and
requires a passing row to fail: the half-LSB unit drawn as a dummy in the core's, and the swapped
trim leg, stage three's collector inductor on the wrong array and the comparator's sense inverted
in the logic in the amplifier's. Rows not met and parts not built stand in `signoff/pending`, which
`make test` prints before the runs. The list is empty, and both runs end in SIGNOFF PASS: the core's
with its five checks passed, and the amplifier's with 68 of 68 items of its spec check and 3 of 3
planted faults. On a clean clone with an empty HOME, the whole `.ci/run` (Python set-up, the logic's benches,
the drawing, extraction and lumps, unit tests and both sign-off runs) took 6 min 15 s on 8 cores at
commit d421e38, of which the amplifier's benches took 3 min 10 s and its three planted faults 1 min
56 s.

## Ports

| Pin | Direction | Function |
|---|---|---|
| RFIN, RFOUT | RF | input from a 50 ohm source (S11 in the results) and output into a 50 ohm load, both AC-coupled; RFOUT is matched to 50 ohm, with S22 from 57 to 64 GHz of at most -11.94 dB at typ and -11.29 dB at the worst corner (slow_cold; project row s22_band, at most -6 dB) |
| VCC, VSS | supply | 1.14 to 1.26 V on VCC; VSS is the RF and supply ground, and its TopMetal1 pin below RFIN's lower ground pin carries the supply return |
| VSSIN, VSSOUT | ground | the two VSS pins on either side of RFIN (VSSIN) and of RFOUT (VSSOUT), each drawn into its own stage's ground; they carry the ports' returns and are the VSS net in the layout |
| IREF | input | the tester sources 100 uA into this pin; it is the only reference |
| TRIM4..TRIM0 | input | trim code, CMOS levels; at 1.2 V and 27 C code 0 gives -27.3% and code 31 +27.3% of the stage-one target at typ, and -26.4% or less and +25.3% or more at every corner (rows trim_span_low and trim_span_high hold -25% and +25% at typ) |
| COMP | output | high while stage one's current is below target (Ic1 x Rsense < Iref x Rref) |

The stage-one target is 27 x Iref = 2.7 mA, fixed by the ratio of Rref to Rsense, which are built
from one rppd unit. A half-LSB piece under Rref lifts the comparator threshold by 0.8% of target, 0.45 of
the DAC's 1.76% step at typ, so the MSB-first search rounds instead of truncating.

The trim logic (`rtl/trim_logic.sv`, with the search in `rtl/trim_search.sv`) sits beside the
macro:

| Pin | Direction | Function |
|---|---|---|
| clk | input | trim clock, 10 MHz at most, needed only during the search |
| rst_n | input | asynchronous reset, active low; clears the search code to 00000 |
| trim_start | input | a rising edge starts a search; while it is high the DAC takes the search code |
| comp | input | from the macro's COMP |
| trim_static[4:0] | input | the stored code, which the DAC takes while trim_start is low |
| trim[4:0] | output | to the macro's TRIM4..TRIM0 |
| trim_code[4:0] | output | the code found by the search, for the tester to read |
| trim_done | output | high once the search has set every bit, while trim_start stays high |

The search spends 4 clock cycles on each bit, because the bias loop and the comparator need about
200 ns to settle within half an LSB after the largest step, so trim_done rises 23 clock cycles after
trim_start. The static path has no register, so the DAC takes trim_static as soon as trim_start
falls, and after every reset with the clock stopped, as in the field. The tester's procedure is in
the datasheet, and `doc/logic.md` gives the select, the timing and the logic's testbench. The `sar`
bench plays the whole procedure on transistors at every corner: search, read trim_code, drive it on
trim_static through the tester's 50 ohm drivers, release trim_start, and hold stage one's current
across the hand-over (project row sar_handover, 0.4%, under a quarter of an LSB).

## Verilog-A model

`model/gemshunt_lna.va` is a two-port model for receive-chain simulations: a parallel G, C and L
at each port, a transadmittance with the response of a parallel tank about f0, Rapp's limit on the
output current (a current limit and the sharpness of its knee), and a white noise current at the
input. The bench `model` fits it at each corner from transistor runs of the same corner
(S-parameters, noise, and one-tone transients at two levels of compression), runs the model in
ngspice, and checks its input P1dB on the transistors (`doc/model.md`). In the sign-off run of
commit d421e38 the model's S21 is within 0.020 dB of the transistors' at 60 GHz and 0.042 dB from
57 to 64 GHz, its input P1dB is -18.4 dBm at typ and -22.6 dBm at fast_cold (output P1dB 0.4 and
1.5 dBm), and transistors driven at the model's input P1dB compress by 1.08 to 1.24 dB over the
corners. The transistor sweep of `scripts/p1db.py` on the drawn core at commit 40defcd, before the
trim DAC was resized, gave -19.1 and -23.4 dBm (`doc/compression.md`), 0.7 to 0.8 dB under the model.

## Files

| Folder | Contents |
|---|---|
| `circuits/` | one subcircuit a file: `gemshunt` (top), `gemshunt_core` (devices only, for LVS), `gemshunt_core_est` (the same with estimated wiring), `ind_q12`, `bias_mirror`, `trim_dac`, `trim_comp` |
| `layout/` | the core's drawing script and the lumps script |
| `benches/` | sign-off benches (decks, and the command benches of the trim sweep, the model, the logic and the lumps), the block benches in `blocks/`, and the configurations of the crossings and the schematic figures |
| `rtl/`, `tb/` | the trim logic (search and select), its self-checking Icarus testbench and its reset test |
| `model/` | the Verilog-A model |
| `flow/` | the stock OpenROAD flow's configuration, constraint and script for the trim logic |
| `scripts/` | device tables, measurements (scikit-rf), the model fit, gain derivation, compression, plots, the datasheet, studies |
| `signoff/` | the two configurations, the project's copy of the locked limits, and the pending list |
| `tests/` | unit tests of the measurements, the stability bisection (in ngspice), the lumps, the trim rule, the model fit and the datasheet; `cases/` holds a hand-written extraction, datasheet inputs, a netlist with a node left on the old ground name, and the planted faults |
| `doc/` | the datasheet (generated), design review, design failures, corners, compression, lumps, model, logic, flow, device tables, gain spread, inductor window, plots |
