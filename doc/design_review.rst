Design review
=============

The plan was reviewed before design by reviewers who had no part in it. They worked concrete cases
through it by hand and reported only faults that they could show. Each finding below was fixed in
the plan before the first circuit was drawn, and is covered by the test or run named in the last
column. A second review of the revised plan found four more cases, and a review of the plan for
the drawn core found five more (12 to 16); both are listed after the first eleven. Figures named
"extracted" come from the drawn core's extraction with its wiring lumps, "schematic" from the
schematic core with its estimated wiring.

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
