# Flow of the logic

The logic goes through OpenROAD-flow-scripts on its ihp-sg13g2 platform with the settings of `flow/config.mk` and the constraints of `flow/rx_logic.sdc` (`doc/logic.md` lists them). `make flow` runs it into `build/flow` and re-times the result, and the flow bench of `signoff/rx.toml` does the same in its own run folder.

## Size of the logic

Synthesis with the slang front end maps the RTL to 10,158 cells and 156,194 µm² on the typical library, 1,438 of them flops (70,446 µm², 45% of the area). The flops sit mostly in the CTLE adaptation (its four 24-bit products and their operands), the sequencer's window counts, and the two handshake buses, whose status word alone holds 104 bits on each side. The routed block adds the clock trees and the repair buffers.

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

`make flow` on this tree, two threads on otherwise idle cores, outside CI, and once more on four threads (`flow/run build/flow4 4`):

| Figure | Value |
|---|---|
| Cells after routing, without fill | 10,263: 1,438 flops, 6,895 logic cells, 461 clock buffers and inverters, 1,071 repair buffers (80 of them hold delay cells), 396 inverters, 2 word clock buffers |
| Cell area, utilisation | 171,513 µm², 55% of a core in a die of 593.9 µm by 593.9 µm |
| Clock trees | ck200 96 sinks, ref_clk 552, word clock 790 |
| Setup slack, slow and fast | 0.2318 ns and 0.8068 ns |
| Hold slack, slow and fast | 0.1715 ns and 0.0589 ns |
| Violations after detailed routing | 0 (3045, 988, 902, 22 and 0 over its five passes) |
| Time | 27.7 min wall and 48.5 CPU min, of which detailed routing 19.7 min; re-timing of both corners 21 CPU s |
| Time on four threads | 20.6 min wall and 61 CPU min, of which detailed routing 11.9 min, with the same slacks and cell area |

The worst setup path at the slow corner runs through the integral path's accumulator on the word clock, and the worst hold path at the fast corner is a synchroniser's first to second flop on ref_clk. Of the 80 hold delay cells, 60 sit on the word and code outputs, where the flow, with both corners loaded in one session, mixes the forwarded clock's latency between the corners. Re-timed one corner at a time those paths keep 1.98 ns of hold slack at the slow corner and 0.72 ns at the fast one.

## Trial at a higher density

With CORE_UTILIZATION at 65% and PLACE_DENSITY at 0.72 the flow also closed, with a die of about 488 µm by 488 µm (0.24 mm² against 0.35 mm²): setup slack 0.1425 ns at the slow corner, hold slack 0.0534 ns at the fast one, and 0 violations after detailed routing. Detailed routing started from 3158 violations instead of 3045 and took 32.2 minutes instead of 19.7, and the whole flow 44.0 minutes instead of 27.7, on the same two threads. The flow runs in every CI run, so the lower density stays. The die area is the retimer core's to trade against that time.

A lower CORE_UTILIZATION does not buy the time back. At 40% on one thread (scratch run outside CI, PLACE_DENSITY unchanged), detailed routing started from 2957 violations, fell to 21 after four iterations and then held one violation for five more, and took 34.4 CPU minutes against 35.4 at 50% on four threads. On one thread global placement took 56 CPU s and global routing 335 CPU s, against 224 and 545 on four threads, so most of the flow's CPU is in detailed routing whatever the density, and its threads cost CPU in the shorter steps.

## Flow stopped by the caller's job server

Cause: in the first whole CI run the flow bench's flow stopped within seconds with `No rule to make target .../2_1_floorplan.sdc`. `make check` runs the tests and the sign-off with `make -j2`, and the flow's own make, started under it through signoff and the bench, inherited that job server through MAKEFLAGS. The flow's stages then ran side by side, and one asked for a file that its stage before had not written yet. `make flow` from a shell never showed it.

Fix: `flow/run` drops MAKEFLAGS, MFLAGS and MAKELEVEL and runs the flow's make with `-j1`, so its stages run in order whatever calls it, and each stage keeps its own threads. The flow, started with `MAKEFLAGS=-j2` set, then passes through synthesis and the floorplan as it does from a shell.
