Design review
=============

The plan was reviewed before design by reviewers who had no part in it. They worked concrete cases
through it by hand and reported only faults that they could show. Each finding of the first review
was fixed in the plan before the first circuit was drawn, and is covered by the test or run named in
the last column. A second review of the revised plan found four more cases, and a review of the plan
for the drawn core found five more (12 to 16); both are listed after the first eleven. Two more
reviews followed: one of the plan for the output port and the drawn macro (17 to 24), and one of the
ground plan (25 to 32), whose reviewer also tried the cases on copies of the stab deck. A review of
the integrator's ground (33 to 38) joined every ground pin on copies of the bias, noise and stab
decks, and a review of the revised plan for the output stage (39 to 43) worked its cases on a
stand-in of the redrawn core and on an estimate built from the drawing. Their findings are fixed in
the plan, and where a later step of the plan builds the fix, the last column names that step and the
run that will cover it. A fault found on the built macro after these reviews (44) is listed
last, with its fix and run. Figures named "extracted" come from the drawn core's
extraction with its wiring lumps, "schematic" from the schematic core with its estimated wiring.

.. list-table:: Findings of the first review
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix taken
     - Test or run
   * - 1
     - A replica of stage one cannot track it. The kit gives every npn13G2 instance its own 10%
       area error, so a 2-instance replica beside Q1 leaves 10 to 20% after trim in 20 samples.
     - serious
     - Stage one senses its own collector current through Rsense (AGC1), compared with Iref
       through the matched Rref. Both are built from one rppd unit.
     - ``trim`` (row ic1_trim, 20 seeds, four corners, extracted core with the sense path's lumps):
       worst 4.71%; the replica study (``make replica-study``, schematic core before the layout) over
       the same 20 seeds at typ: worst 8.63% against 2.72% as built
   * - 2
     - Shared arrays close loops that k cannot see, because S12 through Q1 and Q3 stays near
       -50 dB.
     - serious
     - The first fix kept two shared arrays, AGB23 around stage two and AGC23 around stage three.
       On the drawn core their necks and sheets measured 2.3 pH, and the loops read abs(T) of 0.22
       to 0.32 in the band against the budget of 0.1, so each inductor now returns to its own array
       (AGB1, AGC1, AGB2, AGB3, AGC2, AGC3), and the supply reaches the two collector arrays on
       their plates, so that they meet only through their capacitors.
     - ``stab`` (extracted) and ``stab_schematic`` print abs(T) of each stage-two and stage-three
       ground against the same amplifier unpowered: worst 0.33 at any frequency and 0.086 in the
       band (fast_cold); ``make derive`` on the drawn core
   * - 3
     - The 50 ohm rule must hold for the loaded input. Unloaded, it needs 40 to 47 emitters; loaded,
       the Miller conductance takes the input to a few ohm.
     - serious
     - Q1 was sized on the whole amplifier for S11 and NF together: 8 emitters at 0.34 mA.
     - ``make tables`` prints the loaded input resistance; ``sparam`` (row s11_band, extracted):
       -9.96 dB at typ, -8.82 dB at fast_cold
   * - 4
     - Equation 2 of the shunt-tuned amplifier reference assumes y12 = 0 and predicts near 70 dB.
     - serious
     - The derivation uses each stage's real terminations, keeps y12, the Q_L term and each
       array's own R and L, and returns the de-Q loads on the array plates.
     - ``make derive`` against ngspice on the drawn core: within 0.33 dB at all four corners; on the
       schematic at typ within 0.2 dB with every R_GND up to tenfold and 2.4 dB at a hundredfold,
       where Q_eff falls near 1; no tolerance gates CI yet
   * - 5
     - slow_hot takes 3.4 to 5 dB of gain, and fast_cold adds 4 to 6.5 dB.
     - serious
     - Typical S21 budget of 19 dB or more. The tables run at slow_hot and fast_cold.
     - ``make tables``; ``sparam`` at slow_hot and ``stab`` at fast_cold in every CI run
   * - 6
     - A DAC that sinks while its bit is high makes code 31 the least current, and the search ends at
       11111.
     - serious
     - Leg k sinks while TRIMk is low, so the sink is (31 - code) LSB.
     - ``trim`` prints falling_steps, held to zero by the project's row trim_monotonic; ``sar``
   * - 7
     - The MSB-first search truncates, so the error is up to 1 LSB.
     - moderate
     - A half-LSB offset makes the search round. It is placed in the reference, as 14 Rref units in
       parallel under Rref, because an offset that is always present in the DAC moves the held
       current with the compared one and cannot round.
     - ``trim``
   * - 8
     - Nothing hands the code over from the search to the static pins.
     - moderate
     - The trim logic drives the DAC with the search code while trim_start is high, and with
       trim_static while it is low, with no register in the static path, so the DAC takes the stored
       code after reset with the clock stopped.
     - ``logic`` (row logic_bench: the select, the hand-over and the static path with the clock
       stopped); ``sar`` plays the tester's hand-over on transistors and holds stage one's current
       across it (project row sar_handover, every corner)
   * - 9
     - A search stuck at its reset code passes the sar row on the nominal sample.
     - moderate
     - Reset code 00000 (-27% at typ). The sar figure is taken after the rising edge of trim_done, so a run
       without that edge gives no value, and the code is printed beside the DC bench's.
     - ``sar`` at every corner
   * - 10
     - R_GND from the DC sheet resistance is 2.5 to 5 times low at 60 GHz.
     - moderate
     - ``layout/lumps.py`` takes each layer's sheet resistance at 60 GHz from the finite-thickness
       formula (TopMetal1 92 mohm/sq, 5.1 times DC; TopMetal2 88 mohm/sq, 8.0 times DC).
     - ``tests/test_lumps.py``: straps of known size on Metal1 and TopMetal2 in both orientations,
       at DC and 60 GHz, and a doubled sheet resistance
   * - 11
     - The bias line was short of current.
     - moderate
     - Bias budget raised. D23 now runs at the density of Q2 and Q3, so the bias takes 3.6 mA.
     - ``power`` (row power, at the trimmed code): 22.0 mW at typ; ``bias`` (rows bias_feed_vb1 and bias_feed_vb23)

.. list-table:: Cases of the second review
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix taken
     - Test or run
   * - 1
     - The k and delta rows can pass while an inner stage oscillates, because an S-parameter run
       linearises about the operating point whatever its poles.
     - serious
     - Each interstage tank is loaded for stability (de-Q resistors), and a transient check now
       stands beside k and delta: every inner RF node is kicked with a 2 ps current pulse, and the
       ringing after 1.6 ns must be 40 dB below the ringing in the first 400 ps. The case held for
       the first chain: with the de-Q loads removed, the ringing at fast_cold does not decay
       (+0.5 dB).
     - ``ring`` (project row ring_down, every corner, extracted): -72.0 dB at typ, -71.2 dB at
       slow_hot
   * - 2
     - The inductance of a shared array is not modelled, and 1 pH is 0.38 ohm at 60 GHz.
     - serious
     - The lumps script computes the self and mutual inductance of every array, ground and emitter
       return and RF wire from the drawing, as a microstrip over its ground sheet where one lies
       under it; the arrays are no longer shared (finding 2).
     - ``stab`` on the extracted core prints loop_t_max with the drawn inductances and with them
       taken out (0.21 with them and 0.50 without at fast_cold, both under 1)
   * - 3
     - R_GND lives in the schematic while the binding rows run on the extracted netlist, which has
       none.
     - serious
     - ``layout/lumps.py`` moves named device terminals onto new nodes of the extraction and inserts
       the lumps; the models configuration simulates that netlist as the core, and LVS compares the
       layout with a view of devices only.
     - ``--check-strip`` in ``make layout`` (removing the lumps returns the extraction); the
       ``lumps`` bench stops when a lump is missing from the simulated netlist; every binding row
       runs on the lumped extraction
   * - 4
     - No trim clock limit ties the logic to the settling of the analog loop.
     - moderate
     - The trim clock is at most 10 MHz with 4 cycles per bit (WAIT_CYCLES), 200 ns from a bit
       change to the first synchroniser sample. By hand, the bias loop (RF1 into AGB1, 23 ns) needs
       about 95 ns to settle within half an LSB after the MSB step, and the comparator under 80 ns.
     - ``sar`` runs the logic at 10 MHz at every corner; ``flow`` times the routed logic against a
       100 ns clock at the slow and fast corners; the datasheet gives the clock limit in the tester's
       procedure

.. list-table:: Findings of the review of the drawn-core plan
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix taken
     - Test or run
   * - 12
     - Split ports leave the macro open, and two ports joined in the layout are one net for LVS.
     - serious
     - The core is drawn complete, every path connected. LVS compares it with a view of devices only
       (``circuits/gemshunt_core.sp``); the simulated netlist adds the ports AGC2, AGC3 and SENSE on
       lumps of the VCC and AGC1 nets.
     - ``signoff run signoff/gemshunt_core.toml``: DRC zero, LVS match; ``--check-strip`` in
       ``make layout``; ``tests/test_lumps.py`` strips a lumped case netlist
   * - 13
     - The trim's sense path has no metal resistance, and each 0.83 ohm in Rsense's path moves the
       trimmed current by 1%.
     - serious
     - Rsense and Rref tops meet VCC at one point, the comparator's input is a current-free Kelvin
       tap from Rsense's common node, and the sense path is among the lumps (2.6 mohm at DC).
     - ``trim`` on the extracted core with the lumps, 20 samples at every corner (row ic1_trim)
   * - 14
     - The shared-array budget leaves out inductance.
     - moderate
     - The budget is abs(T) below 1 at every frequency and at most 0.1 in the band, from the whole
       impedance of each ground. The drawn shared arrays missed it, so no array is shared now
       (finding 2).
     - ``stab`` prints abs(T) of each stage-two and stage-three ground with the drawn inductances and
       with none, at every corner; the project's rows ground_loop (at most 1) and ground_loop_band
       (at most 0.1) hold it
   * - 15
     - A lump of zero passes every row, so the lumps' values need a check of their own.
     - moderate
     - Each array's R and L are read back from the simulated netlist and held between bounds worked
       by hand from the drawn shapes (the lumps document, section Bounds of the array lumps).
     - ``lumps`` bench, rows lump_gb1_l to lump_gc3_r
   * - 16
     - 60 GHz resistance reaches the operating point.
     - moderate
     - Each lump keeps its DC resistance in series and its 60 GHz excess in a resistor shunted by an
       inductance, as the inductor model does.
     - ``tests/test_lumps.py``: the element network gives exactly R_dc at DC and R_60 at 60 GHz, in
       Python and in ngspice

.. list-table:: Findings of the review of the plan for the output port and the drawn macro
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix taken
     - Test or run
   * - 17
     - Retuning LC3 alone leaves S22 near -6 dB. The output node holds about 81 fF, and tuned by LC3
       alone (about 87 pH, whose own loss is 310 to 420 ohm) it rises to 130 to 175 ohm, so S22 is
       -5 to -7 dB at typ and worse at slow_hot.
     - serious
     - A fifth de-Q rppd of 150 to 200 ohm goes from C3 to its own array's plate and holds the node
       near 80 ohm, for S22 near -12 dB by hand. Q3's collector then sees about 31 ohm.
     - ``sparam`` (project row s22_band, every corner, extracted): LC3 94 pH with a 150 ohm C3 de-Q
       gives S22 of at most -11.3 dB at the four corners and -11.3 dB at the worst crossing
       (slow_cold_high), in the sign-off run of 2026-12-21 and ``make crossings``
   * - 18
     - A larger stage three does not raise input P1dB. Stage three compresses at its input (about
       0.12 V at B3), because the device's own 28.5 ohm degenerates it, so input P1dB moves only with
       the gain ahead of B3. Cutting 6 to 9 dB there raises NF at the ss_bcs crossing from 6.83 dB to
       7.0 to 7.2 dB.
     - serious
     - The gain of the output retune is spent in stage three itself (degeneration, current per
       emitter under the 2.25 mA knee, emitter count), which raises the swing that it takes at B3.
       The cut ahead of B3 is bounded by NF at ss_bcs (6.9 dB budget), and the stretch row prints
       what the circuit reaches.
     - ``model`` (rows ip1db_stretch, ip1db_floor and model_compression, every corner): the model's
       input P1dB is -18.4 dBm at typ and -22.6 dBm at fast_cold, with stage three degenerated by
       38 pH of emitter return; ``noise`` at the crossings gives 6.83 dB at ss_bcs
       (``doc/compression.md``)
   * - 19
     - A stage-two and stage-three bias that rises with temperature buys about 0.3 dB. Those stages
       lose 0.48 dB each from 27 to 85 C, and an rppd-defined PTAT current rises only 7% at slow_hot
       (31% at ss_bcs, past the high-injection knee).
     - serious
     - Dropped. Stages two and three stay on IREF, because 0.3 dB does not pay for a self-biased
       block with a zero-current state of its own.
     - None needed, as no block is added
   * - 20
     - The typical gain floor fails at ss_bcs, which sits 7.7 dB under typ, so 19 dB at typ leaves
       11.3 dB there.
     - moderate
     - Typical gain at least 21 dB (budget 22 dB), and at least 12.5 dB at ss_bcs.
     - ``sparam`` at every corner and at the crossings. Finding 38 replaced the typical floor by
       the gain's ends: ss_bcs 13.72 dB, slow_hot 14.67 dB
   * - 21
     - Layout keys would make the schematic stability rows partly extracted. ``benches/est.inc``
       calls bias_mirror, trim_dac and trim_comp by name, and feeds k_min_schematic and
       delta_max_schematic, which the specification holds on the schematic.
     - moderate
     - Schematic copies of the three blocks under names of their own for est.inc, compared with the
       blocks by the wiring test.
     - The step that draws the other blocks and the macro: ``stab_schematic`` on the schematic
       copies, and ``tests/test_bench_wiring.py``
   * - 22
     - A macro configuration listing its leaves checks no top cell, so no DRC or LVS reaches the
       macro's straps and pins. gemshunt.sp cannot be the LVS schematic (ideal inductor models, 20
       core nodes against 17 ports), and the routed logic has never met the kit's DRC deck.
     - moderate
     - The macro's configuration lists gemshunt_macro alone, against a devices-only macro
       schematic. The logic ships as its own routed block, with its GDS through the kit's DRC deck.
       Every RF row stays on the lumped core.
     - The step that draws the macro: DRC and LVS of the macro, and DRC of the logic's GDS
   * - 23
     - The macro's LEF would offer VCC at the LC2 and LC3 returns. The core labels the AGC2 and AGC3
       necks VCC on the top edge, so a router could join the two collector returns through the
       supply grid and rebuild the loop that read abs(T) of 0.22 to 0.32 in the band.
     - moderate
     - Obstructions over both necks in the LEF, with their places in the datasheet.
     - The step that draws the macro: the LEF's obstructions, and the datasheet's pin map
   * - 24
     - A gain step that moves stage two's bias cannot settle within a clock. RF2 (2.4 kohm) into
       AGB2 (26.4 pF) is 63 ns, about 0.3 us to settle, and the clock is stopped in the field.
     - moderate
     - The step must settle within 0.5 us of the pin with the clock stopped. A switched de-Q leaves
       the bias alone.
     - The modes step: the mode's transient bench

.. list-table:: Findings of the review of the ground plan
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix taken
     - Test or run
   * - 25
     - The 3 pH ground tolerance first planned is out of reach with the named levers. With LC3 at
       80 pH, an 80 ohm C3 de-Q and 6 ohm of stage-three degeneration, k_min at fast_cold is 0.95 at
       2 pH and 0.39 at 3 pH, at 51 GHz (about 1.9 pH). k_min sits at 50 to 52 GHz, below the band,
       where the ground's reverse path is -43 dB for 1 pH and the feedback lifts abs(S22) as the
       inductance grows.
     - serious
     - Project row ground_tolerance at least 1 pH at every corner, budget 2 pH. S22 and k are
       budgeted at k_min's frequency as well as in the band, and loading or less gain at 50 to
       52 GHz is the lever for 2 pH.
     - ``stab`` (row ground_tolerance, every corner, extracted, with every ground pin joined and VCC
       fed through 0.5 nH and 0.2 ohm): at least 3.67 pH (fast_cold) in the clean-clone sign-off
       run of 7a01952; with VCC held at the ports' reference, 2.25 pH at fast_cold in a run by hand
       that no row holds
   * - 26
     - ff_wcs, not fast_cold, is the worst case. It has 31.5 dB and k_min 2.08 (fast_cold 30.7 dB
       and 3.78), and tolerates about 0.14 pH against 0.19 pH at fast_cold. With the trial levers it
       reaches 28.3 dB and about 1.4 pH.
     - serious
     - The gain cap and the tolerance budget hold at ff_wcs too, and the crossings run the bisection.
     - ``make crossings``, whose ``stab`` prints stab.ground_tolerance_ph at ff_wcs and the other
       crossings: 3.33 pH at ff_wcs at 26.1 dB, and at least 4 pH at the other three
   * - 27
     - One common inductance cannot see the drawn ground, which extraction makes one node. With stage
       three's emitter return and array plates split onto a node of their own behind one inductor,
       k_min at typ is 9.8 at 3 pH and 0.00 at 3.5 pH with RFOUT returned to stage three's ground,
       near 100 to 112 GHz, in another mode.
     - serious
     - The lumps script splits the drawn ground by stage and joins the stage grounds with sheet lumps
       on a defined return path, and RFIN and RFOUT each return to ground-signal-ground pins of their
       own stage. Every extracted RF bench runs on that netlist, and the common inductance stays a
       separate row.
     - ``stab``, ``ring`` and ``sparam`` on the split-ground extracted netlist, and
       ``tests/test_lumps.py`` on the sheet lumps, with the ``lumps`` bench's rows. The first split
       put 26 pH between the stages and failed S11, k and the loop rows at fast_cold; ground planes
       under the interstage paths brought s12 and s23 to 6.3 and 6.6 pH, and the sign-off run of
       2026-12-21 meets every row there (k_min 3.91 at fast_cold)
   * - 28
     - A partial rename flatters every figure, because any node left named GND stays at ground 0.
       With the emitter lumps' ends left on GND, typ reads k_min 0.88 at 1 pH instead of 0.42.
     - moderate
     - One ground-name constant (VSS) in the scripts, and a wiring test that fails on any node named
       gnd, in any case.
     - ``tests/test_bench_wiring.py``: no node named gnd in the cells, the includes, the decks or
       the lumped core, and the planted ``tests/cases/wiring/partial_rename.sp``, which it must find
   * - 29
     - Figures from the decade sweep alone. It gives k_min 0.488, -0.454 and 2.587 at 1 pH (typ,
       fast_cold, slow_hot), where the bench's merged sweep gives 0.417, -0.481 and 2.460 at 51 to
       52 GHz.
     - moderate
     - The bisection reads the merged sweep, decade and linear points together, as the stability
       measurement does.
     - The bisection runs of ``stab`` on its merged sweep
   * - 30
     - The gain window is narrower than the spread. ss_bcs at 15.28 dB and ff_wcs at 31.50 dB are
       16.2 dB apart, more than the 12.5 to 28 dB window allows.
     - moderate
     - The spread from ss_bcs to ff_wcs is budgeted at 15 dB or less. The trial's degeneration cut it
       to 13.7 dB.
     - ``sparam`` at the crossings (``make crossings``): 13.72 dB at ss_bcs to 26.14 dB at ff_wcs,
       a spread of 12.4 dB
   * - 31
     - The macro plan still named GND in the macro's pins and in the README's and datasheet's pin
       tables.
     - moderate
     - VSS throughout.
     - The pins of the top, the README's pin table, and the datasheet's pin table from the
       ground-name constant, which ``make datasheet`` checks against the top's pins (the datasheet
       in the repository is regenerated from the next sign-off run)
   * - 32
     - No room for a ground pin beside RFIN. The RFIN TopMetal2 pin ends at y = 434 um and the core's
       edge is at 437 um, which leaves 3 um where a ground pin needs 4 um (TM2.a, TM2.b).
     - moderate
     - The redraw grows the core's top edge or lowers the row.
     - DRC of the core on the redrawn top edge (``signoff run signoff/gemshunt_core.toml``)

.. list-table:: Findings of the review of the integrator's ground
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix taken
     - Test or run
   * - 33
     - The rows held only with separate port returns. With VSS, VSSIN and VSSOUT joined and both
       ports on that node, as any chip's ground plane ties them, k_min was -0.30 at typ, -0.72 at
       fast_cold and -0.77 at ff_wcs at 49 to 51 GHz, and S22 read +0.2 dB at fast_cold, while each
       port on its own pins gave k of at least 3.91.
     - serious
     - Every RF bench ties the three ground ports to one node and returns both ports to it; the
       case of each port on its own pins is printed by ``stab`` (k_min_own_pins) for a probed die.
     - ``stab``, ``sparam``, ``noise`` and ``model`` at every corner on the joined pins, and
       ``make crossings``; ``tests/test_bench_wiring.py`` fails on a bench that returns a port to its
       own pins (``tests/cases/wiring/own_returns.sp``). In the sign-off run of 2026-12-21 k is at
       least 22.4 at the corners and 16.5 at ff_wcs
   * - 34
     - The port grounds reached their stages through long straps: vssin 24.1 pH, vssout 12.8 pH,
       vss 19.7 pH. With the pins joined at typ, each alone at 5% gave k_min 1.60, 3.70 and 1.72,
       while s12 or s23 at 5% gave -0.58 and -0.31.
     - serious
     - Each port's ground pins stand on a column of Metal1 to Metal4 joined to its stage's row by a
       plane under the port's own path, and the VSS pin stands on RFIN's column: vssin 1.75 pH,
       vssout 0.98 pH, vss 1.15 pH.
     - The ``lumps`` bench's rows lump_vssin_l (at most 2 pH), lump_vssout_l (at most 1 pH) and
       lump_vss_l (at most 2 pH, with hand bounds from 1.5 pH down), and ``tests/test_lumps.py``
   * - 35
     - D23 cannot follow stage-three degeneration, because it biases stages two and three from one
       line. With 10 ohm in Q3's emitters and D23 unchanged, Q3 fell from 5.75 to 3.69 mA at typ;
       with 30 ohm in D23 to match, Q2 rose to 7.27 mA and the VB23 feed's margin fell to 38.7 mV at
       slow_hot.
     - serious
     - Stage three is degenerated by 38 pH of drawn emitter strap, which drops only its DC
       resistance (0.27 ohm) in the mirror, and the bias line is unchanged.
     - ``bias`` (row bias_feed_vb23, 20 samples, four corners): at least 101 mV, at slow_hot; the
       lumps row lump_e3_r_dc (252 to 405 mohm)
   * - 36
     - Each access lump's own limit does not bound the tolerance. With the gain at 27.5 dB at ff_wcs
       and the three lumps at 2, 4 and 4 pH together, the tolerance is about 1.06 pH, and at the
       28 dB cap with the lumps at their limits k is about 1.00 at 1 pH.
     - serious
     - Limits of 1, 2 and 2 pH on vssout, vssin and vss, and the tolerance bisection on the extracted
       lumps as their joint check, budgeted at 1.3 pH at ff_wcs.
     - ``stab`` (row ground_tolerance) at every corner and at ff_wcs: at least 3.67 pH at the
       corners (fast_cold) and 3.33 pH at ff_wcs
   * - 37
     - Degeneration moves both matches at ff_wcs. With the pins joined and 0, 6 and 10 ohm of
       stage-three degeneration, the worst S11 was -8.05, -7.38 and -6.99 dB (at 57 GHz), and S22
       -13.4 dB at 0 ohm and -9.2 dB at 10 ohm.
     - moderate
     - The C3 de-Q, LB1 and stage one's emitter return were sized with stage three's degeneration in
       place, and LB1 was trimmed to 55 pH on the drawn core.
     - ``sparam`` at the crossings: S11 -8.41 dB and S22 -11.54 dB at ff_wcs
   * - 38
     - The typical gain floor conflicts with the cap. With 10 ohm, typ read 20.53 dB, slow_hot
       14.61, ss_bcs 13.82 and ff_wcs 27.52 dB, so ss_bcs sits 6.7 dB under typ and ff_wcs 7.0 to
       7.5 dB above, and a 21 dB floor at typ rejects the one case that meets the 28 dB cap.
     - moderate
     - The gain is budgeted at its ends (ss_bcs at least 12.5 dB, slow_hot at least 13 dB, fast_cold
       and ff_wcs at most 28 dB), and typ is printed.
     - ``sparam`` at every corner and crossing: 19.78 dB at typ, 14.67 dB at slow_hot, 25.12 dB at
       fast_cold, 13.72 dB at ss_bcs and 26.14 dB at ff_wcs; ``make spread`` (``doc/gain_spread.md``)

.. list-table:: Findings of the review of the revised plan for the output stage
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix taken
     - Test or run
   * - 39
     - The figures hold only in a window of inductor Q and value. On an estimate of the drawn core,
       all six inductors at Q 10 gave NF 7.06 dB at ss_bcs (row 7.0 dB), at Q 8 S21 11.86 dB there,
       and at Q 20 S11 -6.92 dB and S21 28.3 dB at ff_wcs; LB1 +10% gave S11 -7.2 dB at ff_wcs.
     - moderate
     - The rows stay on the specification's Q = 12 models, and the datasheet gives the window that
       holds them.
     - ``make window`` (``doc/inductor_window.md``, drawn core): every row holds with all six
       inductors from Q 11 to 20 and with LB1 or LC3 moved by up to 10%; Q 10 misses NF at ss_bcs
       (7.15 dB), and the budgets hold only from Q 11 to 12 and for LB1 up to its value
   * - 40
     - The stand-in flattered the input match and the tolerance. The drawing puts 20.5 fF on RFIN, 54.5
       fF on B1 and 28.4 fF on RFOUT against the stand-in's 15.0, 48.1 and 14.0 fF, and on an
       estimate from the drawing S11 at ff_wcs read -8.33 dB (stand-in -9.07 dB) and the tolerance
       3.42 pH.
     - moderate
     - The circuit was checked on the drawn core's extraction at every corner and crossing, and
       LB1 trimmed from 57 to 55 pH there.
     - ``sparam`` and ``stab`` at every corner and crossing on the drawn core: S11 at most -8.25 dB
       at the corners and -8.41 dB at ff_wcs
   * - 41
     - The emitter straps' resistance was neither modelled nor bounded. On Metal5 5 um wide the two
       returns would hold 1.36 and 1.84 ohm at DC, which moved the nominal trim code from 16 to 22,
       left the worst trim error at 6.59% at slow_cold and cut Q3 from 6.65 to 6.08 mA at typ.
     - moderate
     - Both returns are TopMetal2 straps over a band of Metal1, 28.3 pH with 0.32 ohm at DC and
       37.7 pH with 0.27 ohm, and the estimated view carries the same DC and 60 GHz resistance.
     - The ``lumps`` rows lump_e1_l, lump_e3_l and lump_e3_r_dc; ``trim`` (row ic1_trim, 20 samples,
       four corners, clean-clone CI at d6bf3f1): worst 6.59% at slow_cold, with the DAC of row 44
   * - 42
     - The drawn vssout of 0.979 pH left 0.02 pH of its 1 pH row while the stage-three strap and the
       larger C3 de-Q were still to be drawn beside its column.
     - minor
     - The strap lands on stage three's ground beside RFOUT's column without crossing it, and vssout
       stays at 0.98 pH.
     - The ``lumps`` row lump_vssout_l
   * - 43
     - Into a load that is not 50 ohm the gain moves: -1.2 to +0.3 dB at VSWR 2, and at VSWR 3 ss_bcs
       would fall to about 11.6 dB. S11 moves by under 0.25 dB, because S12 is about -58 dB.
     - minor
     - The datasheet gives the least and greatest gain at 60 GHz into a VSWR 2 load at every corner.
       k stays above 1, so any passive load is stable.
     - ``make datasheet`` (its integration section, from each corner's Touchstone file) and
       ``tests/test_datasheet.py``


.. list-table:: Found on the built macro
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix taken
     - Test or run
   * - 44
     - The DAC spanned -25.9% to +21.2% of target at typ; no row held the range's ends.
     - minor
     - Unit 24.5 uA, VB1 feed 1.76 mA: -27.3% to +27.3%.
     - ``trim`` (rows trim_span_low and trim_span_high at typ)
   * - 45
     - Datasheet and README described the core before the output match (22.8 dB, 0 pH joined).
     - minor
     - Rewritten from the sign-off run; the tolerance states its VCC feed.
     - ``make datasheet`` and ``tests/test_datasheet.py``
