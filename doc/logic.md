# Trim logic

The trim logic (`rtl/trim_logic.sv`) sets stage one's bias at test. It contains the
successive-approximation search (`rtl/trim_search.sv`) and a select that hands the DAC either the
search's code or the static trim pins. The search starts on a rising edge of trim_start, sets the
code MSB first, keeps each bit while COMP is high (stage one below target) and raises trim_done
when the code is final. The tester then reads the code on trim_code, drives it on trim_static and
releases trim_start, after which the DAC takes trim_static with the trim clock stopped.

## Ports

| Port | Direction | Function |
|---|---|---|
| clk | input | trim clock, 10 MHz at most |
| rst_n | input | asynchronous reset, active low |
| trim_start | input | a rising edge starts a search; while it is high the DAC takes the search code |
| comp | input | the comparator's decision, high while stage one's current is below target |
| trim_static[4:0] | input | the code that the DAC takes while trim_start is low |
| trim[4:0] | output | the DAC's code (TRIM4..TRIM0) |
| trim_code[4:0] | output | the search's code, read by the tester |
| trim_done | output | high once a search has finished with trim_start still high |

trim_start and comp pass through two-flop synchronisers, so you can drive them off the clock grid.

## Select

| Condition | trim |
|---|---|
| rst_n low | trim_static |
| trim_start low | trim_static, at once and with or without a clock or a reset |
| trim_start high, from the second rising clock edge on | trim_code |
| trim_start high, after trim_done | trim_code, held |

The select takes the search's own synchronised trim_start, so the DAC takes the search code on the
same clock edge on which the search sees trim_start. It is gated with trim_start itself, so the DAC
takes trim_static as soon as trim_start falls and, in the field with trim_start tied low, whatever
state the flops power up in. The static path has no register. When trim_static equals the code, the
DAC does not change at the hand-over.

## Timing

Each bit takes 4 clock cycles (WAIT_CYCLES), because the bias loop and the comparator need about
200 ns to settle within half an LSB after the largest step, so the clock must not exceed 10 MHz.

| Event | Clock edges | At 10 MHz |
|---|---|---|
| trim_start rises to the DAC taking the search code | 2 | 0.2 us |
| trim_start rises to trim_done | 23 | 2.3 us |
| trim_start falls to the DAC taking trim_static | none | at once |
| trim_start falls to trim_done falling | 3 | 0.3 us |

The code stays on trim_code after trim_start falls. A search that loses trim_start runs to its end
with trim_done low. A new rising edge of trim_start restarts the search from the MSB, also in the
middle of a search. Reset clears the code to 00000 (-27% of target at typ). A reset with trim_start held
high starts a new search when rst_n is released, because the synchroniser sees trim_start rise.

## Tester procedure

1. Apply VCC and the 100 uA reference, hold rst_n low, then release it with the clock running.
2. Assert trim_start and wait for trim_done (at least 23 clock cycles).
3. Read trim_code and drive the same code on trim_static.
4. Release trim_start. The clock can stop once trim_done has fallen.

## Verification

`make logic-test`, or the command bench `logic` (`benches/logic.py`) that signoff runs, compiles
and runs both Icarus benches below and prints `failures` and `unknown_outputs`, which rows
logic_bench and logic_reset hold to zero. A missing iverilog or vvp, a compile error, a stopped
simulation or a missing figure line makes the bench exit with an error.

### Self-checking testbench

`tb/trim_logic_tb.sv` wraps the logic in a behavioural model of the analog side. Stage one's current
spans -27.3% to +27.3% of 2.7 mA over the 32 codes, as the trim bench measures it at typ on the
nominal sample, with an offset and a gain error. The comparator switches half an LSB above the
target, as the half-LSB piece under Rref places it (0.45 LSB at typ), plus an offset
of its own, and gives the wrong decision for 170 ns after every change of trim. The model reads
trim, not trim_code, so a wrong select also upsets the search. The expected code is the largest code
whose current lies below the threshold, found by a plain scan. In the middle of every clock cycle
the bench checks every output for X and Z and the select rule of the table above.

| Case | Searches | What is checked |
|---|---|---|
| Static path before any reset, clock stopped | | trim follows trim_static |
| Reset with the clock stopped, then with the clock running | | code 00000, trim_done low, trim on trim_static |
| Static path with the clock stopped after reset | | trim follows trim_static; trim_start alone changes nothing |
| Nominal sample, target on each code, threshold just above and exactly on each code | 95 | code, 23 cycles to trim_done, tester hand-over |
| Targets below code 0 and above code 31, and target and threshold exactly on both end codes | 6 | codes 0, 31, 0, 31, 0 and 30 |
| 12 seeded samples (offset 6%, gain 4%, comparator 0.15 LSB, 1 sigma; seed 20) | 12 | code, rounding within half an LSB plus the comparator offset |
| Release onto a code other than the search's | 1 | trim takes trim_static at once |
| Search cut short by trim_start falling after 9 cycles | 1 | trim_done stays low for 40 cycles, trim on trim_static |
| Restart after a finished search, and within a search | 3 | code and cycle count of the new search |
| Reset during a search, trim_start dropped or held through reset | 2 | code 00000, trim on trim_static, then idle or a new search |

Most searches end with the tester's hand-over: the code is held with comp pushed away, trim_static
is set to trim_code, trim_start falls, and trim must not change at all.
`signoff sim signoff/gemshunt.toml logic --corner typ` gave `failures = 0` out of 9783 checks.
No case is listed as missed.

### Reset test

`tb/trim_logic_reset_tb.sv` runs three copies of the logic from power-up, with every flop unknown,
and counts each output bit (trim, trim_code and trim_done, 11 bits) that is X or Z at each sample
point.

| Copy | Inputs | Sample points |
|---|---|---|
| driven | clock running, trim_start low, comp high, trim_static 01101; rst_n low from power-up | before the first clock edge, after 4 edges in reset, 10 edges after release, reset again during a search with comp unknown |
| unknown | as driven, with trim_start and comp unknown until just before release | before the first clock edge, after 4 edges in reset, 10 edges after release |
| stopped | clock stopped, rst_n asserted from high | in reset, after release |

The same run gave `unknown_outputs = 0`.

### Transient with the amplifier

The `sar` bench (`benches/sar.sp`) runs the logic in Icarus through d_cosim
(`build/rtl/trim_logic.vvp`, built by `make rtl`) with the whole amplifier. It plays the tester's
procedure: supply ramp, reset released at 1 us, a 10 MHz clock and every tester pin driven through
50 ohm with 2 ns edges into 2 pF, trim_start from 1.5 us to 4.6 us, trim_code captured at a read
strobe at 4.3 us and driven back on trim_static, and the clock stopped after 50 cycles. The run
stops with an error if any measurement finds no value, if the code read, the code on trim_static or
the DAC code after the hand-over differs from the code the search left, or if a DAC pin leaves its
rail after the search. It prints `ic1_err_pct` (row sar_trim) and `ic1_step_pct`, the largest
departure of stage one's current from 500 ns after trim_start falls to the end of the run, against
the current held by the search in the 200 ns before, in % of target (row sar_handover, at most
0.4%, under a quarter of one LSB of 1.76%).

`signoff sim signoff/gemshunt.toml sar --corner typ`, on the drawn core's extraction with its
wiring lumps and the schematics of the undrawn blocks, nominal sample:

| Figure | Value |
|---|---|
| code | 16 |
| trim_done after trim_start rises | 2.25 us (at 3.752 us) |
| ic1_err_pct | 1.16% |
| ic1_step_pct | 0% |
| trim_done falls after trim_start | 251 ns |

In a copy of that deck whose tester register drives bit 0 inverted (code 17 on trim_static), with
the code checks and the check that the DAC bits keep their rails left out, ic1_step_pct reads 1.76%. In the clean-clone `.ci/run` at commit d6bf3f1,
the sar bench gave at most 0.0001% for ic1_step_pct at all four corners, and at most 2.30% for
ic1_err_pct (fast_cold); the logic bench gave the same 0 failures of 9783 checks and 0 unknown outputs.

## Planted fault

`tests/cases/faults/logic_comp_inverted.patch` inverts the search's comparator sense, so each bit is
kept while stage one is already above target. The fault entry logic_comp_inverted expects row
logic_bench to fail. In signoff's planted copy the row read 138 failed checks (the clean reference
pass of that run, which reruns every row, was not run here), and `benches/logic.py` in a copy with
the patch applied gives the same 138.
