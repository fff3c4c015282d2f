# Design failures

Each entry gives what failed, why, and what fixed it. Figures are from ngspice on the schematic at
the corner named.

## Amplifier chain

**Negative input resistance and 40 dB of gain (first chain, typ).** The first chain had Q1 of 12
emitters, Q2 and Q3 at 1 mA per emitter and no loading but the Q = 12 inductors. S21 at 60 GHz was
40.5 dB, S11 was +8 dB and Rollett k fell below zero. Each common-emitter stage alone has k near
0.3 at 60 GHz, and a tuned collector that is inductive just below its resonance returns a negative
Miller conductance through Cbc to the base. The fix was rppd de-Q loads across the interstage tanks
(C1, B2, C2 and B3 to their AC grounds), which set the interstage gain, and fewer emitters in Q1.

**S11 and NF would not meet together with 12 emitters in Q1 (typ).** With 12 emitters the best
S11 found was -8 dB at 4.9 dB NF; 16 and 20 emitters were worse. With 8 emitters at the same
density the loaded input sits near 50 ohm and both meet (-12 dB, 4.2 dB). Stage one's target
current fell from 4.0 to 2.7 mA with it, and Rsense, Rref and the D1 base resistor were rescaled.

**Unstable at fast_cold after moving Q2 and Q3 to the density of highest gain.** With Q2 and Q3
at 2.2 mA per emitter (2 and 3 emitters), the chain tuned at typ had k = 7 there but k = -8 and
S11 = +1.8 dB near 40 GHz at fast_cold, where gm is higher and the interstage node C1/B2 is still
inductive. The inductors and de-Q loads were retuned with fast_cold and slow_hot in the
objective.

**Stage-one current read 3% low (typ).** The first inductor model had its 60 GHz series loss at DC
too (9 ohm in LC1), so 3% of Q1's collector current flowed through the de-Q resistor rc1 instead of
LC1, where the bench measured it. The inductor model now keeps a tenth of its loss at DC, as skin
effect does, and the benches sum Q1's collector currents instead.

**The first floorplan of the core put every pin far from its device (typ, extracted).** The
inductor pins sat on the top edge above the bypass arrays, 235 to 255 um of TopMetal2 from the
transistors, and each array's top plates were joined by 20 um TopMetal2 strips 200 um long, fed
through a header from one end. The lumps script gave 225 to 315 pH and 4 to 5.7 ohm on each RF wire,
240 to 344 pH on each array and 0.8 nH on the VCC feed to the AGC23 array, so the AC grounds were no
grounds and the wires were as large as the tuning inductors. On that extraction with its lumps
(`signoff sim signoff/gemshunt.toml sparam --corner typ`), S21 was -6.5 dB, S11 -1.6 dB, NF 18.1 dB
and k -4.0; the shared loops read abs(T) of 10 (0.16 with the lumped inductances taken out). The
core was redrawn with the devices on the top edge next to their pins and each array as a TopMetal1
sheet over its grounded Metal5 bottom plates, reaching its pin through a wide neck.

**The drawn core loaded its RF nodes with 50 to 100 fF (typ, extracted).** The Metal2 row buses, 9 um
wide, ran 0.54 um over a Metal1 ground with the emitter sheet (Metal4 and Metal5) or the Metal5 neck
ground above them, and the input coupling capacitor hung its Metal5 bottom plate on B1. Summed over
the extracted C elements, B1 carried 98 fF, C1 88 fF and B2, C2, B3 and C3 52 to 63 fF. The buses now
run on Metal3 (8 and 6 um on stage one, 4 um on stages two and three), the Metal4 sheet is gone,
stage one keeps Metal5 off its base bus and returns its emitters on the Metal1 ground, and the input
capacitor has its bottom plate on RFIN. The extraction then gives B1 58.8, C1 55.6, B2 33.8, C2 30.5,
B3 35.9 and C3 28.5 fF. What is left on stage one is mostly the Metal1 ground under the buses and the
AGB1 and AGC1 necks above the base bus, which need their ground for their inductance.
With the first retune for 98 fF on B1, LB1 fell to 42 pH and its loss alone put 190 ohm across the
input, so NF at slow_hot was 7.37 dB (`signoff sim signoff/gemshunt.toml noise --corner slow_hot`).
After the capacitance was cut and the inductors retuned (LB1 58 pH), it is 6.69 dB (both with the
source counted at 317 K, see below; 6.60 dB with the source at 290 K).

**The shared arrays closed loops of 0.2 to 0.3 in the band on the drawn core (fast_cold,
extracted).** The necks and sheets of AGB23 and AGC23 came to 2.3 pH each, 0.9 ohm at 60 GHz with the
capacitors, and stage three's whole transconductance (0.25 S) fed back through AGC23 and LC2 into
its own input. Measured against the same amplifier unpowered, abs(T) of AGC23 was 0.22 to 0.32 in
the band and 4.7 at 178 GHz; against the core alone, as measured before, it had read 0.02 in the
band in the schematic, because that reference also drops the bias network's loading of VCC and
hides the loop. Each inductor now returns to an array of its own, the base feed of stages two and
three is split into RF2 and RF3, and VCC reaches the two collector arrays on their plates, so that
they meet only through their capacitors. abs(T) is now at most 0.086 in the band and 0.33 anywhere.

**The lumps script first took every strap as an isolated bar.** The partial self inductance of a
200 um strap is about 140 pH whatever lies under it, while the same strap over a ground sheet 1 um
below has a loop inductance near 6 pH. Pieces that run over a continuous ground sheet now carry the
sheet's layer in their tag, and their inductance is that of a microstrip (Wheeler and Hammerstad),
with no mutual to other pieces.

**The split ground put 26 pH between the stages (fast_cold, extracted).** When the lumps script
first split the drawn ground by stage, nothing lay under the interstage paths from C1 to B2 and
from C2 to B3, so the return of each interstage current ran in the arrays' top rows about 50 um
below the row, and the sheet lumps s12 and s23 came to 26 pH each. With each port returned to its
own ground pins, S11 at fast_cold rose to -5.3 dB and S21 to 32.3 dB (`signoff sim
signoff/gemshunt.toml sparam --corner fast_cold`). Once the bottom VSS strap was widened (below),
k_min fell to 0.57 at 72 GHz and the in-band loop of AGC3 read 0.71 (`stab`, fast_cold). Trial
runs with s12 and s23 scaled down showed that 8 pH or less was needed. A ground plane on Metal1
(Metal1 to Metal4 beside the capacitors) now lies under each interstage path, joined to both rows'
grounds and to the arrays' top tiles, and the lumps script takes the return of each plane piece on
the signal strip above it, with its width and metal. s12 and s23 are 6.3 and 6.6 pH. The plane
adds 5 to 7 fF to C1, B2, C2 and B3, which put the S21 departure at 2.2 dB and NF at the ss_bcs
crossing at 7.08 dB, so LC1, LB2, LC2 and LB3 were retuned from 100, 145, 147 and 105 pH to 88,
130, 137 and 98 pH (NF 6.92 dB at ss_bcs, `signoff sim benches/crossings.toml noise --corner
ss_bcs`).

**The stage grounds sat 6 to 9 mV above the bias mirror's (typ, extracted).** The bottom VSS pin
reached AGC1's array through an 8 um Metal1 and Metal2 strap of 485 mohm, and every stage's current
returned through it, while D1 and D23 sit on the pin. Q1 ran about 24% low before trim, the search
ended at codes 26 to 28 of 31, and the trimmed error at slow_cold (nominal sample) grew from 2.7% to
4.6%. The strap now runs on Metal1 to TopMetal1 across the width of AGC1's two tile columns, with
slits, and is 13 mohm, so the stage grounds sit 0.2 to 0.3 mV above the pin in the lumped netlist
and the codes are back at 16 and 17. A resistor-grid solve of the drawn ground net, run once
outside the project, put the arrays' tops about 1 mV above the pin, because the arrays' own height
is in no lump at DC.

**The rows held only with each port on its own ground pins (every corner, extracted).** Every bench
returned RFIN to VSSIN and RFOUT to VSSOUT, a probed die with separate probe grounds. An integrator's
ground plane joins VSS, VSSIN and VSSOUT, and on that node k was below 1 at 49 to 51 GHz at every
corner with no common inductance (least k -0.30 at typ, -0.72 at fast_cold and -0.77 at ff_wcs,
`stab`). Stage three's return current then split between vssout (12.8 pH) and the path through s23,
s12 and vssin (24.1 pH) in parallel with vss (19.7 pH), so the drop across stage one's access landed
in its input loop. Every RF bench now joins the three pins and returns both ports to that node. The
port grounds were drawn into their stages (vssin 1.75 pH, vssout 0.98 pH, vss 1.15 pH, with the VSS
pin on RFIN's ground column), the output was matched, and the gain was placed with emitter returns
in stages one and three (the entries below). k is now at least 16.5 with the pins joined, at ff_wcs,
and the amplifier tolerates at least 3.3 pH of common ground inductance.

**The stage-two and stage-three ground loops rose in the band on the joined pins (typ, extracted).**
With the pins joined on the circuit of the split ground, the loops of AGB2 to AGC3 read abs(T) of
0.133 in the band at typ and 0.228 at fast_cold, over the 0.1 row. With the port grounds drawn but
the circuit not yet retuned, AGB3 still read 0.111 at typ, and 0.098 with vssin put back at 24 pH.
The retuned first interstage and the matched output brought every loop to at most 0.047 in the
band at every corner.

**The port grounds cost 3.3 dB of S11 (typ, extracted).** With the port grounds drawn into their
stages and the circuit unchanged, S11 rose from -10.5 to -7.2 dB at typ and to -6.7 dB at
fast_cold. Part of the old input match was the 22 pH of ground in stage one's input loop, which
gave the input a real part, and the plane under the input path added 5 to 7 fF on RFIN and B1.
Stage one's emitters now return through 28 pH of drawn strap, which gives the input a real part
(about wT x Le) without noise, and LB1 was retuned.

**Matching the output alone put ff_wcs over the gain cap (a stand-in of the redrawn core,
extracted).** With LC3 at 80 to 88 pH and a C3 de-Q of 80 to 200 ohm, S22 fell to -19 to -6 dB as
the load rose, but S21 at ff_wcs was 31.9 to 33.8 dB against the 28 dB that the ground tolerance
needs there.

**Stage-three emitter inductance alone moved the input match (stand-in, ff_wcs).** 10, 20 and 35 pH
in stage three's emitters narrowed the spread from ss_bcs to ff_wcs to 15.3, 14.4 and 13.4 dB, but
S11 at ff_wcs rose to -6.6 to -7.5 dB. No change of stage three, its de-Q loads or its inductors
moved k at ff_wcs with 1.3 pH of common inductance off 0.92 to 0.94: the mode came from stage one's
input going reactive below the band, through the Miller feedback of an inductive C1/B2 node.

**The named levers alone could not meet the noise budget (stand-in, ss_bcs).** With stage one's
return at 3 pH, loading the first interstage enough for the ground tolerance cost NF: xrb2 at 152
ohm gave k 0.94 at 1.3 pH at ff_wcs and NF 6.91 dB at ss_bcs, and at about 126 ohm k 1.38 and NF
7.09 dB. A search of 22 steps over the interstage values found no point with NF at most 6.9 dB and
k above 1 at 1.3 pH. The 28 pH emitter return in stage one holds the input resistive below the band
without noise, which allows a lighter de-Q (xrc1 390 ohm, xrb2 270 ohm) and a first interstage
tuned higher (LC1 76 pH, LB2 108 pH), where the NF comes back from. Without that return the final
tuning reads k of -14.8 at ff_wcs.

**A resistor in LB2's return looked like free noise margin (stand-in, ss_bcs).** A series rppd at
the AGB2 pin read 0.4 dB better NF, but the pin was then no AC ground (ground_loop_band 0.28), and
part of the gain came from the neck's 0.2 pF sitting on the pin node. Moved to LB2's hot end, 20 ohm
cost 0.7 dB of NF and 2 dB of gain. It was dropped.

**The drawn emitter returns cost 1 dB of S11 against the stand-in (typ, extracted).** Drawn as
TopMetal2 straps over a band of Metal1 under the rows of stages one and three, the returns came to
28.3 and 37.7 pH as designed, but S11 at typ read -8.9 dB against the stand-in's -10.0 dB, and
-8.0 dB at ff_wcs. The band lowered AGB1 and AGC3 by one tile pitch, which lengthened their necks
(4.4 and 6.3 pH against 3.1 and 4.6 pH), the emitter bars and risers added about 4 fF to B1 and
0.8 fF to C3, and the straps' 60 GHz resistance (1.05 and 1.35 ohm) is well above the stand-in's.
LB1 went from 57 to 55 pH, which brought S11 to -8.4 dB at ff_wcs for 0.01 dB of NF at slow_hot.

## Bias and trim

**A replica does not track stage one (typ, 20 samples).** The replica scheme of the first plan was
run once as a study (`make replica-study`): a 2-emitter replica beside Q1's 8 emitters, with its base
and collector loads scaled by 4, under the same search and the same seeds 1 to 20. Its worst
stage-one error after trim was 8.63% (15.0% with the chain's earlier bias), against 2.72% for the
scheme as built, which senses Q1's own collector current. The kit gives every npn13G2 instance its
own area error, so the replica and Q1 differ by about 8% sigma whatever the trim does.

**Stage one took 2.3 us to start at slow_cold.** The cascode bias of the first bias_mirror was fed
by a PMOS mirrored from the PMOS gate line, whose current needs the cascode bias in turn, so the
block had a rest state at zero current. At -40 C leakage alone pulled it out, 2.3 us after the supply
ramp, and the search ran on a stage that was still off (code 24, +8.6% after the SAR transient). The
cascode bias is now fed from VCC through a 14 kohm rppd, and the project row startup holds the
start-up time at every corner.

**The VB23 feed left saturation at slow_cold.** With D23 at 2.2 mA (the density of Q2 and Q3), VB23
sits 0.13 V below VCC at 1.14 V and -40 C, and the feed's margin was -24 mV. The VB23 line now has
its own PMOS diode and feed at l = 0.5 um; the margin is +21 mV at slow_cold and +20 mV at slow_hot.

**The code drifted 5.8% between the test condition and slow_cold.** The code is found at 1.2 V and
27 C and held at -40 C and 1.14 V, where VB1 rises and the feed's drain voltage falls by 0.14 V. With
a 0.5 um feed the held current fell 5.8% at the nominal sample and one sample reached 7.3%. The VB1
feed and its diode now use l = 2 um, which leaves 2.9% of drift and a worst sample of 4.95% over
every corner.

**The VB23 feed left saturation in one mismatch sample at slow_hot.** Once the feed rows were run
over the 20 mismatch samples at every corner, sample 10 had -3.3 mV of margin at slow_hot and
+3.0 mV at slow_cold, and VB23 moved by up to 36 mV between samples. Widening did not help enough: the
diode and feed at four times the width and l = 0.25 um left 17 mV at slow_hot and 24 mV at
slow_cold. VB23 is set by Q2 and Q3, so a feed into VB23 has only 0.10 to 0.15 V of drain voltage at
the slow corners, and a feed of 16 times the width at l = 0.5 um still had a saturation voltage of
84 mV at slow_cold and 126 mV at slow_hot (sample 10).

The VB23 line's main feed now enters D23's collector, which the rppd RS23 holds about 0.1 V below
VB23, and a small feed (1.6 mm wide, about 0.25 mA) carries the base currents and RS23's current
into VB23. Both are at l = 0.25 um. Over the 20 samples the main feed keeps at least 101 mV
(slow_hot) and 117 mV (slow_cold), and the small feed stays in saturation by at least 17 mV. The
main feed's width was set so that Q2 and Q3 keep 2.2 mA per emitter at typ. On the nominal sample
they stay within 1% of their former current at typ and at the slow corners, and run 2.7% above it at
fast_cold, where S21, k and the noise figure moved by under 0.11 dB, 0.01 and 0.01 dB. A follower
that drove VB23 from the collector was tried first and rejected, because it left D23 with 0.3 to
0.5 V across it, and stage two's current doubled at fast_cold (sample 10).

## Benches

**Every bench ran the amplifier on an ideal ground (held-out trial runs on copies of the stab deck,
extracted).** The amplifier's ground port was named GND, and ngspice makes any node named GND ground
0, even a subcircuit's port. A two-resistor divider whose port GND is tied to a lifted node still
returns to ground 0. Every bench therefore tied the amplifier's ground to the ports' reference
exactly, and every figure assumed a perfect ground. Trial runs on copies of the stab deck, with the
drawn core and its lumps, the port renamed and one common inductance between the amplifier's ground
and the ports' reference, showed what it hid. k stays above 1 and abs(delta) below 1 only up to
about 0.6 pH at typ, 0.19 pH at fast_cold and 0.14 pH at ff_wcs, and at 1 pH k_min is 0.42 at typ,
-0.48 at fast_cold and 2.46 at slow_hot, at 51 to 52 GHz. Coupling between the outside inductors
matters as much. A coupling coefficient of 0.003 between LC3 and LB1 leaves k_min at 0.65 at
fast_cold (1.69 at 0.001), 0.003 between LC3 and LB2 gives 1.32, and 0.03 between LC2 and LB1 gives
-2.8, while coupling within a stage (LC1 with LB1, up to 0.1) is harmless.

The ground is now VSS in every cell, label and bench, from one constant in the scripts, and every
bench ties VSS to ground 0 through an explicit element (`lground`, zero for the specification's
rows). A wiring test fails on any node named gnd left in the cells, the includes, the decks or the
lumped core. The lumps script splits the drawn ground by stage and returns each RF port to its own
stage's ground pins, and the stab bench finds the largest common inductance that the amplifier
tolerates by bisection (row ground_tolerance, at least 1 pH, pending until the output port's levers
are built).

**The gain derivation read 0.5 to 0.7 dB high on the drawn core.** It returned each de-Q load
through the array's neck and sheet with its inductor, while the drawn loads land on the array's
plates past them. With 4.6 pH in each neck and sheet the error reached 0.69 dB at slow_cold. The
derivation now returns the de-Q loads on the plates and agrees with ngspice within 0.33 dB at every
corner on the extracted core.

**The lumps bench could not fit a series L and C to each array.** A fit of the array impedance at
two frequencies was ill-conditioned wherever 1/(wC) was small beside wL, and at 1 GHz the VCC
branches joined the two collector arrays, so it once called an array inductive and stopped. The
bench now reads each lump back from the simulated netlist and prints the whole impedance at
60 GHz that each inductor's return sees, with no fit.

**Loop gain of AGC23 read 0.7 at 2.5 GHz.** The copy of the amplifier that the loop measurement
drives shared its supply node with the amplifier under test, so the other amplifier's AGC23 array
sat in parallel through the feed. The copy now has its own bond wire and source.

**The DC search lost its code after every operating point.** Each `op` in an ngspice control block
starts a new plot, so vectors set before it are out of reach. The search keeps its code in shell
variables.

**sar read bit 0 half-way through its edge.** The last bit settles on the clock edge that raises
trim_done, so reading the code at that instant gave 0.6 V on TRIM0. The code is read 10 ns after
the edge and the current 400 ns after it.

**Device-table operating points failed at a few densities.** The collector-current servo started
far from its solution and the HBT's self-heating ran away. The servo is clamped to 0.5 to 1.05 V,
starts from a node set, and retries with a softer loop gain.

**The noise figure counted the source at 317 K.** The noise bench and the device tables set the
50 ohm source to 290 K with the resistor's instance temperature (`temp=16.85`). In ngspice 45's
`.noise` that value acts as an offset above 27 C, so the source made the noise of 317 K at every
corner, and F carried an extra 0.093. NF was reported about 0.14 dB high at typical (4.73 against
4.60 dB) and NFmin in the tables likewise. The source resistor is now noiseless, and F is one plus
the added noise over the noise of a 50 ohm source at 290 K.

**The planted LC3 fault crashed the model bench at slow_hot.** With stage three's collector
inductor on the wrong array the amplifier has -6.7 dB of gain, so the compression fit drove the
transistors at -2 dBm, and ngspice stopped with 'timestep too small' on the last point of the 1 ns
transient (at reltol=1e-4). A crash is no catch, so signoff did not count the fault as caught.
A failed transistor transient in the model bench is now repeated once, 10 ps longer; the faulted
bench then runs at all four corners and fails model_compression at each.

**The model's tanh limit put the 1 dB point 1.3 to 1.9 dB deep on the retuned amplifier (stand-in,
every corner).** Once the output was matched, compression was shared between stage three's output
swing and the stages ahead of B3, and the gain fell more gradually than one tanh fitted 0.3 dB into
compression allows. The model gave -17.7 dBm at typ, and the transistors driven there compressed
1.33 to 1.91 dB, outside model_compression at three of four corners. The limit is now Rapp's, with
its current limit and the sharpness of its knee fitted from two levels (about 0.2 and 0.6 dB into
compression), and the transistors compress 1.09 to 1.24 dB at the model's 1 dB point.

**The planted LC3 fault no longer failed model_compression (stand-in, every corner).** With the C3
de-Q load in place, LC3 on AGB3 leaves Q3 fed from the supply through that load, so the fault costs
only about 1 dB of gain and moves the 1 dB point 9 to 11 dB lower, in a compression curve of the
same shape, which a faithful model follows (1.00 to 1.08 dB at its 1 dB point). The fault is now
held by the project row ip1db_floor (the model's input P1dB at least -28 dBm at every corner), which
it misses at fast_cold (-32.9 dBm against -22.6 dBm without the fault).

**The trim DAC spanned -25.9% to +21.2% of the stage-one target at typ, not +/-25% (drawn core,
nominal sample).** Every bit had its binary weight and the current rose at every code, but the 31
units of 21.5 uA moved stage one by 47% of target in all, and the middle of the range sat 2.3% low,
so the VB1 feed's sizing (code 15.5 at target) no longer held on the drawn core. No row held the ends of the range (trim_monotonic checks only each
step), so the project rows trim_span_low and trim_span_high now hold code 0 at -25% or below and code
31 at +25% or above at typ, and trim_code0 and trim_code31 print them at every corner. The first
attempt mended it: the DAC's mirror legs 14% wider (one unit 24.5 uA, 25.0 uA measured) and the VB1
feed 5.3% wider (1.76 mA), for -27.3% to +27.3% at typ and at least -26.4% to +25.3% at every
corner. The larger step (1.76% against 1.52%) costs the rounding search part of its margin: the
worst trimmed sample moved from 6.15% to 6.59% (slow_cold, sample 5, limit 8%), and the half-LSB
piece under Rref, drawn in the core, now lifts the threshold by 0.45 of a step.

**The drawn core broke the wide-metal space rules Mn.e and Mn.f (drawn core).** Each transistor's
base and collector drops on Metal2, 1.8 um wide, ended 0.215 and 0.23 um from the emitter bar's
Metal2, 1.555 um wide: 26 spaces under Mn.e's 0.24 um. Stage two's Metal5 sheet over its collectors
stood 0.23 um from the band over the bar between the bridges that join them: three spaces under
Mn.e, one of which, over a run of more than 10 um beside a sheet 11.5 um tall, is also under Mn.f's
0.6 um. The kit's KLayout deck, as signoff runs it, reported none of the 30, because it checks these
rules with KLayout's shielding; the same check without shielding finds every one. The drops now end
0.24 um from the bar, the sheet stands 0.6 um above the band on longer bridges, and
`tests/test_core_wide_space.py` holds the drawn core to M1.e, M1.f, Mn.e and Mn.f without shielding.
