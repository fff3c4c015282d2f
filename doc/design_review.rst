Design review
=============

The plan was reviewed before design by reviewers who had no part in it. They worked concrete cases
through it by hand and reported only faults that they could show. Each finding of the first review
was fixed in the plan before the first circuit was drawn, and is covered by the test or run named in
the last column. A second review of the revised plan found four more cases, and a review of the plan
for the drawn core found five more (12 to 16); both are listed after the first eleven. Two more
reviews followed: one of the plan for the output port and the drawn macro (17 to 24), and one of the
ground plan (25 to 32), whose reviewer also tried the cases on copies of the stab deck. Their
findings are fixed in the plan, and where a later step of the plan builds the fix, the last column
names that step and the run that will cover it. Figures named "extracted" come from the drawn core's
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
     - Reset code 00000 (-25%). The sar figure is taken after the rising edge of trim_done, so a run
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
     - The next step of the plan (the output port and compression): ``sparam`` (project row
       s22_band, every corner), and the crossings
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
     - The next step: ``model`` (input P1dB and row model_compression, every corner), and ``noise``
       at the crossings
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
     - The next step: ``sparam`` at every corner, and the gain window at the crossings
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
     - ``stab`` (row ground_tolerance, every corner, extracted), which stands in the pending list
       until the next step of the plan (the output port and compression) brings the levers. On the
       split drawn ground the sign-off run of 2026-12-21 reads 0 pH at every corner: with every
       ground pin joined, k is below 1 at 50 GHz with no common inductance
   * - 26
     - ff_wcs, not fast_cold, is the worst case. It has 31.5 dB and k_min 2.08 (fast_cold 30.7 dB
       and 3.78), and tolerates about 0.14 pH against 0.19 pH at fast_cold. With the trial levers it
       reaches 28.3 dB and about 1.4 pH.
     - serious
     - The gain cap and the tolerance budget hold at ff_wcs too, and the crossings run the bisection.
     - ``make crossings``, whose ``stab`` prints stab.ground_tolerance_ph at ff_wcs and the other
       crossings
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
     - The next step: the gain window at the crossings (``sparam``)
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
