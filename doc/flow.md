# Trim logic flow

The trim logic (top module `trim_logic`, with the search `trim_search` inside) is taken through the
kit's stock OpenROAD flow, OpenROAD-flow-scripts on the platform ihp-sg13g2, from the SystemVerilog in
`rtl/` to a routed block. The flow reads the RTL at run time, and its constraint names only the ports,
so the insides of the logic can change without touching the flow.

![The routed trim logic](flow_routing.png)

## Running the flow

You run it with `make flow`, which calls `python3 flow/run.py`. `FLOW_HOME` must point at the flow
(`/opt/orfs/flow` on this machine). The script works in `build/flow`, which it empties first, and
prints its progress and then six figures. The `flow` bench of the sign-off configuration runs the same
script, so `signoff sim signoff/gemshunt.toml flow --corner typ` judges the figures against their rows.
The bench has no corners, because the flow times its own slow and fast corners.

The script does the following:

1. It runs the whole stock flow (synthesis with Yosys and its slang front end, floorplan, placement,
   clock tree, timing repair, global and detailed routing, fill cells and the final report). The log
   is `build/flow/flow.log`.
2. It counts routing violations in the detailed router's final report, in the router's last count in
   its log, and in a fresh check of the final database by the detailed router (`drt::check_drc`),
   which also sees the fill cells. The figure is the largest of the three.
3. It times the final database with the parasitics that the flow extracted from the routed wires
   (OpenRCX, the platform's rules), in one openroad session for each corner. Each session reads
   `flow/constraint.sdc` afresh with the clock tree built, and stops when a net that drives a load
   has no parasitics or when `check_setup` reports anything.
4. It reads the derate from the constraint that each session wrote back and from the flow's own
   final constraint, so the figure holds only if the flow used the derate too.

A failed flow step, a missing report or a figure that cannot be read stops the script with a
non-zero exit code, and no figure is printed.

| Figure | Meaning |
|---|---|
| `route_violations` | violations after detailed routing |
| `setup_slack_slow_ns`, `setup_slack_fast_ns` | worst setup, recovery and max-delay slack at the corner |
| `hold_slack_slow_ns`, `hold_slack_fast_ns` | worst hold and removal slack at the corner |
| `derate_pct` | the smaller of the early and late on-chip derate, cells and nets |

`build/venv/bin/python flow/run.py --picture doc/flow_routing.png` also writes the picture above,
the flow's own image of the routed block, shrunk.

## Flow settings

`flow/config.mk` holds the settings. Those that differ from the platform's defaults are these:

| Setting | Value | Reason |
|---|---|---|
| `CORNERS`, `SLOW_LIB_FILES`, `FAST_LIB_FILES` | slow (1.08 V, 125 C) and fast (1.32 V, -40 C) | the flow repairs both corners in one session instead of the typical one alone |
| `HOLD_SLACK_MARGIN` | 0.1 ns | the flow's two-corner session and the one-corner timing differ slightly |
| `SKIP_CTS_REPAIR_TIMING`, `POST_CTS_TCL` | 1, `flow/post_cts.tcl` | port delays count from the mean clock arrival, known only once the tree is built, so the constraint is read again before timing repair |
| `CTS_CLUSTER_SIZE`, `CTS_BUF_DISTANCE` | 8, 100 um | the Liberty fanout limit of 8 binds the clock tree too |
| `MAKE_TRACKS` | `flow/tracks.tcl` | the platform's tracks miss the cells' grid, so Metal1 to Metal5 get pitches of 0.48 um in x and 0.42 um in y |
| `FASTROUTE_TCL` | `flow/fastroute.tcl` | layer adjustment of 0.3 on the routing layers |
| `FILL_CELLS` | `sg13g2_fill_1`, `sg13g2_fill_2` | decap cells placed after routing break the router's rules |
| `SYNTH_HDL_FRONTEND` | slang | the RTL uses SystemVerilog types and casts |
| `ABC_CLOCK_PERIOD_IN_PS` | 100000 | the trim clock, given directly because the constraint names its period differently from the platform's pattern |
| `CORE_UTILIZATION`, `PLACE_DENSITY` | 30%, 0.60 | a small block with room for hold buffers |
| `OR_SEED`, `NUM_CORES` | 1, 2 | a repeatable router on two cores |

## Constraint

`flow/constraint.sdc` times the logic as a user of the trim interface would drive it. The trim clock
on `clk` has a period of 100 ns (10 MHz, the highest trim clock), with an uncertainty of 0.5 ns for
setup and 0.1 ns for hold. A derate of 5% applies to every cell and net delay (0.95 early, 1.05 late).
Every input is driven by `sg13g2_buf_4` and every output carries 10 fF. Port delays count from the
mean clock arrival at the registers (the sign-off tool's `at_mean_arrival`), so that they follow the
built tree.

| Port | Constraint | Reason |
|---|---|---|
| `rst_n` | input delay 20 ns max, 0 ns min | the tester releases reset within its input window, so recovery and removal are timed as data |
| `trim_code[4:0]`, `trim_done` | output delay 20 ns max, 0 ns min | the tester reads them, 20% of the period |
| `trim_start`, `comp` | max delay 10 ns to the first synchroniser stage, clock latency ignored, no hold check | asynchronous inputs, each into a two-register synchroniser, sampled no more than 10 ns after the settling time the search allows |
| `trim[4:0]` | max delay 10 ns from every start point | it drives the DAC inside the macro, and nothing samples it with `clk` |
| `trim_static[4:0]` | the 10 ns bound to `trim`, no hold check | no clock in the field, and the tester changes it only while `trim_start` is high and the DAC takes the search code |

The asynchronous and static inputs and `trim` also get zero port delays, so that every port is
constrained, and the max delays replace the setup check on their paths.

## Results

The figures below come from the `flow` bench of the clean-clone `.ci/run` at commit c605200
(`signoff run signoff/gemshunt.toml`), on the routed layout with the parasitics that OpenRCX
extracted from it.

| Figure | Slow | Fast | Limit |
|---|---|---|---|
| Setup slack | 8.808 ns | 9.492 ns | >= 0 |
| Hold slack | 0.389 ns | 0.104 ns | >= 0 |
| Routing violations | 0 | | 0 |
| Derate | 5% | | >= 5% |

The worst setup path is the 10 ns bound from trim_start to `trim[3]`, through the select. The worst
hold path at fast is the search's own state register loop (`state[1]`), after the 0.1 ns hold
uncertainty. Reset recovery has 78.0 ns of slack at slow and the tester's outputs 78.4 ns, and reset
removal 0.28 ns at fast. Synthesis gives 86 cells and 1,635 um2 of cell area for `trim_logic`.

An earlier run at commit efd32bc, before the select was gated by trim_start itself, gave 127 routed
standard cells (fill excluded, 39 of them buffers from port buffering and timing repair, 13 of those
hold buffers), 1,992 um2 of cell area in a die of 107.7 x 107.7 um, and took 160 s of wall time
(144 s user, 18 s system) with `NUM_CORES=2`; most steps of the flow use one thread.

## Limits of this run

Both corners use the platform's one set of extraction rules, which are nominal, so no corner has
maximum or minimum RC. The kit's DRC deck, LVS and an equivalence check were not run on this block,
and the block is not placed in the macro's layout. Its timing to the comparator and the DAC comes
only from the bounds in the constraint.
