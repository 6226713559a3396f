# Flow of the logic

The logic goes through OpenROAD-flow-scripts on its ihp-sg13g2 platform with the settings of `flow/config.mk` and the constraints of `flow/rx_logic.sdc` (`doc/logic.md` lists them). `make flow` runs it into `build/flow` and re-times the result, and the flow bench of `signoff/rx.toml` does the same in its own run folder.

## Size of the logic

Synthesis with the slang front end maps the RTL to 10,345 cells and 157,272 µm² on the typical library, 1,438 of them flops (70,446 µm², 45% of the area). The flops sit mostly in the CTLE adaptation (its four 24-bit products and their operands), the sequencer's window counts, and the two handshake buses, whose status word alone holds 104 bits on each side. The routed block adds the clock trees and the repair buffers.

The RTL before the enable flop was loaded from the divider's inverter (commit 0e7a2c9) mapped to 10,158 cells and 156,194 µm² in a synthesis-only run of the same flow. The flops and their area are the same in both, and the difference is spread over the combinational cells of the whole block, so it comes from ABC mapping a netlist that differs in one flop, not from added logic.

## Settings

| Setting | Value | Reason |
|---|---|---|
| CORNERS | slow fast | repair at both library corners, 1.08 V and 125 °C, 1.32 V and −40 °C |
| SETUP_SLACK_MARGIN, HOLD_SLACK_MARGIN | 0.05 ns | the flow's last slack sits within a few tens of picoseconds of the re-timing |
| CORE_UTILIZATION, PLACE_DENSITY | 50%, 0.60 | see the trial below |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 µm | the kit's Liberty allows a fanout of 8, on clock nets too |
| MAKE_TRACKS | 0.48 µm in x and 0.42 µm in y on Metal1 to Metal5 | the platform's tracks miss the cells' grid |
| FASTROUTE_TCL | layer adjustment 0.3 in place of the platform's 0.05 | a lighter global route; with the tracks above it is the setting that the kit's notes on this machine give for this logic |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | plain filler, without the platform's decap cells |
| PRE_FLOORPLAN_TCL | set_dont_touch on the two word clock buffers | the generated clock and the port must keep their own buffers |

## Results

`make flow` on this tree with FLOW_THREADS=2, outside CI, while seven model benches ran on the machine's other cores (its figures from the flow's `6_report.json` and the flow bench's re-timing):

| Figure | Value |
|---|---|
| Cells after routing, without fill | 10,408: 1,442 flops, 7,038 logic cells, 383 clock buffers and 119 clock inverters, 1,006 repair buffers, 418 inverters, 2 word clock buffers |
| Cell area, utilisation | 173,065 µm², 55% of the core in a die of 356,218 µm² (596.8 µm square) |
| Setup slack, slow and fast | 0.2193 ns and 0.8043 ns |
| Hold slack, slow and fast | 0.0909 ns and 0.0599 ns |
| Violations after detailed routing | 0 (2870, 1054, 887 and 0 over its four passes) |
| Time | 13.4 min wall and 23.7 CPU min, of which global routing 2.0 min wall and detailed routing 8.8 min wall (17.2 CPU min); re-timing of both corners 10 CPU s |

The run before it, on the RTL with `load_phase` loaded from the divider's inverter but the track state of 8 decisions, gave 10,515 cells (1,438 flops), 174,596 µm² at 56% in a die of 595.9 µm square, setup slack 0.2646 and 0.8011 ns, hold slack 0.1575 and 0.0577 ns and 0 violations (2838, 998, 913, 26 and 0), with clock trees of 96 sinks on ck200, 552 on ref_clk and 790 on the word clock, in 15.8 min wall and 27.4 CPU min.

The worst setup path at the slow corner runs from the word register's copy in the edge statistics (`statistics.received`) into the PRBS7 checker on the word clock, and the worst hold path at the fast corner is a synchroniser's first to second flop on the word clock (`control_bus.request_synchroniser`). In the routed netlist the divider drives its inverter and the two word clock buffers and nothing else, and the inverter drives the D pins of the divider and of `capture.load_flop`, both on the same ck200 leaf buffer.

The flow's own final report, with both corners loaded in one session, lists 35 hold violations, because a generated clock's latency there mixes the corners. Its worst, on the word domain's reset synchroniser, reads −0.73 ns with the divider's clock-to-output delay at 0.67 ns in the fast corner's hold check, against 0.25 ns in the slow corner's setup report. Re-timed one corner at a time, as the flow bench judges it, that path keeps 0.40 ns of hold slack at the slow corner and 0.15 ns at the fast one, and the word and code outputs keep 1.69 ns and 0.56 ns.

The RTL of commit 0e7a2c9, before the enable flop was loaded from the divider's inverter, went through the same flow on the same machine right after, in a scratch folder with two threads. It gave the figures of the earlier run of that RTL exactly: 10,263 cells and 171,513 µm², setup slack 0.2318 and 0.8068 ns, hold slack 0.1715 and 0.0589 ns at the slow and fast corners, 0 violations (3045, 988, 902, 22 and 0), and also 35 hold violations in the flow's own final report. It took 16.5 min wall and 28.7 CPU min. The earlier run of that RTL took 27.7 min wall and 48.5 CPU min on two threads, and 20.6 min wall and 61 CPU min on four threads (`flow/run build/flow4 4`), with detailed routing at 19.7 and 11.9 min, so the flow's time depends on the machine's load far more than on this change.

## Trial at a higher density

With CORE_UTILIZATION at 65% and PLACE_DENSITY at 0.72 the flow also closed, with a die of about 488 µm by 488 µm (0.24 mm² against 0.35 mm²): setup slack 0.1425 ns at the slow corner, hold slack 0.0534 ns at the fast one, and 0 violations after detailed routing. Detailed routing started from 3158 violations instead of 3045 and took 32.2 minutes instead of 19.7, and the whole flow 44.0 minutes instead of 27.7, on the same two threads. The flow runs in every CI run, so the lower density stays. The die area is the retimer core's to trade against that time.

A lower CORE_UTILIZATION does not buy the time back. At 40% on one thread (scratch run outside CI, PLACE_DENSITY unchanged), detailed routing started from 2957 violations, fell to 21 after four iterations and then held one violation for five more, and took 34.4 CPU minutes against 35.4 at 50% on four threads. On one thread global placement took 56 CPU s and global routing 335 CPU s, against 224 and 545 on four threads, so most of the flow's CPU is in detailed routing whatever the density, and its threads cost CPU in the shorter steps.

## Flow stopped by the caller's job server

Cause: in the first whole CI run the flow bench's flow stopped within seconds with `No rule to make target .../2_1_floorplan.sdc`. `make check` runs the tests and the sign-off with `make -j2`, and the flow's own make, started under it through signoff and the bench, inherited that job server through MAKEFLAGS. The flow's stages then ran side by side, and one asked for a file that its stage before had not written yet. `make flow` from a shell never showed it.

Fix: `flow/run` drops MAKEFLAGS, MFLAGS and MAKELEVEL and runs the flow's make with `-j1`, so its stages run in order whatever calls it, and each stage keeps its own threads. The flow, started with `MAKEFLAGS=-j2` set, then passes through synthesis and the floorplan as it does from a shell.

## Enable flop merged into the divider

Cause: with load_phase loaded from the divider's inverter, the enable flop and the divider have the same input, clock and reset, and Yosys merges two such flops into one (shown on a small module in a plain `synth -flatten`). Resetting load_phase high to keep them apart did not help. A synthesis-only run of the flow (`make synth` into a scratch folder) mapped the set flop as a reset flop with its input and output inverted, ABC cancelled the input's inversion against the divider's inverter, and the enable flop's D pin hung on the divider's net itself.

Fix: under `SG13G2_CELLS` the enable flop is the kit's sg13g2_dfrbpq_1, instantiated in `rtl/word_capture.sv` as `capture.load_flop`, which synthesis keeps as a cell of its own. In the synthesis-only run the divider's net then drives one sg13g2_inv_1 and the two sg13g2_buf_8, and the inverter's output drives the D pins of the divider and of `capture.load_flop`. The simulated RTL keeps the plain flop.

