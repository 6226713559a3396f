# Sampler design notes

These are the failures found while sizing the StrongARM sampler (cells/sampler.spice), with their causes and fixes. Run `signoff sim signoff/rx.toml sampler --corner tt` to repeat the offset figures over the 30 mismatch samples.

## Offset that followed the latch state

With the NAND SR latch wired straight to the StrongARM outputs, the nominal offset was 4 mV and a 20 mV input was decided wrongly when the latch held the opposite bit. The NAND input transistors present a different capacitance depending on whether their series partner is on, so om and op were loaded unequally according to the stored bit. An inverter pair now sits between each StrongARM output and the latch. The first inverter loads om and op equally in every state, and the nominal offset is below 0.1 mV.

## Latch mismatch referred to the input

The first sizing had minimum-length cross-coupled devices and gave 9.3 mV sigma over 30 samples. A gate shift on the cross-coupled NMOS moved the threshold by 0.85 of that shift, because the input pair is driven into triode early and the latch NMOS then sets the current split. The cross-coupled NMOS are now 5u/0.3u, the input pair is 12u/0.2u, and the tail switch was reduced to 3u so that the input pair integrates longer before regeneration. Over the 30 samples the sigma is now 5.7 mV and the worst sample is 12.6 mV.

## Decision memory without the inner precharge

Removing the precharge of the input pair drains (dm, dp) lowered the latch sensitivity and the supply current, but those nodes then recovered only through the cross-coupled NMOS in subthreshold. They started the next evaluation up to 50 mV apart, depending on the previous decision, which moved the threshold by 14 mV at ss and 2.6 mV at tt against the previous bit. XM9 and XM10 precharge dm and dp to vdd, and the threshold now moves by less than 0.2 mV with the previous bit.

## Slow decision at ss

The first sizing needed 0.69 ns at ss from the clock edge to q settled for a 20 mV input. Most of it was slow regeneration of om and op around half the supply, and a weak first inverter that drove a large second stage. A wider and shorter input pair (12u/0.2u in place of 4u/0.4u), a shorter cross-coupled PMOS (0.2u in place of 0.3u) and a resized buffer chain bring it to 0.54 ns at ss, and 0.56 ns at 1.0 V common mode. The slower case is q falling, because qb must rise first inside the latch.

## Crossed corners

The sampler testbench was run once at each crossed corner of `benches/crossings.toml` with `signoff sim benches/crossings.toml sampler --corner C --samples 0`, at its own 0.85 V input common mode. Every corner decided the ±64 mV checks and found no undecided step, so no change was needed. The offset is the nominal sample, at the resolution of the search.

| Corner | Clock to q, 20 mV input (ns) | Nominal offset (mV) | Supply current (µA) |
|---|---|---|---|
| ss_cold (ss, 1.14 V, −40 °C, slow passives) | 0.526 | 0.06 | 44 |
| ff_hot_low (ff, 1.14 V, 105 °C, fast passives) | 0.394 | 0.06 | 62 |
| ss_fast_passives (ss, 1.14 V, 105 °C, fast passives) | 0.532 | 0.06 | 49 |
| ff_slow_passives (ff, 1.26 V, −40 °C, slow passives) | 0.281 | 0.06 | 57 |

With the solver options of `benches/solver.toml` the decision time at ss reads 0.543 ns (`signoff sim signoff/rx.toml sampler --corner ss --samples 0`), the same 0.54 ns as before. In the lane the CTLE now holds the sampler inputs at 0.84 V (ss) to 0.97 V (ff), close to the 0.85 V of this testbench and below the 1.0 V of the slow-decision check.

## Decision time at both temperature ends

The row sampler_decision_time holds the sampler to the architecture's 0.6 ns for a 20 mV input at every corner, at −40 °C and at 105 °C. The testbench times q rising to 90% of the supply after the third clock edge and q falling to 10% after the fourth, and prints the slower of the two as t_q_ns, with t_q_rise_ns and t_q_fall_ns beside it. The row has no samples key, so it is judged on the nominal run of each corner and temperature, without mismatch. You repeat a row of the table with `signoff sim signoff/rx.toml sampler --corner ss --samples 0` (or tt, ff), which runs both temperatures of the row by itself.

| Corner | Temperature | t_q_rise_ns | t_q_fall_ns | t_q_ns | Supply current (µA) |
|---|---|---|---|---|---|
| tt | −40 °C | 0.317 | 0.373 | 0.373 | 50 |
| tt | 105 °C | 0.333 | 0.394 | 0.394 | 58 |
| ss | −40 °C | 0.447 | 0.526 | 0.526 | 44 |
| ss | 105 °C | 0.465 | 0.543 | 0.543 | 49 |
| ff | −40 °C | 0.233 | 0.276 | 0.276 | 57 |
| ff | 105 °C | 0.248 | 0.333 | 0.333 | 69 |

These are schematic figures. The worst case is ss at 105 °C, 57 ps inside the limit, and q falling is the slower direction at every point.

A run with the mismatch samples, `signoff sim signoff/rx.toml sampler --corner tt`, judges sampler_offset on its 30 samples at 27 °C and sampler_decision_time on the two nominal runs alone. The samples print t_q_ns from 0.367 to 0.412 ns, which no row judges.

## Decision time that passed on one direction

Both times used to start at −1 before their measures, and the check only looked at the larger one. A measure that finds no crossing keeps its old value, so a rise that never reached 90% left t_q_ns equal to the fall time, and the figure passed. This was shown on a copy of the tt deck at −40 °C whose rise target was set to 2 V: it printed t_q_ns = 0.373. Both times now start at 1 s, and each direction must decide within half a clock period before any figure is printed. The same broken copy of the new deck prints its error and no t_q_ns.

## Planted fault: tail switch a tenth as wide

The circuit fault of the sampler is `tests/faults/sampler_tail_width.patch`, entry `sampler_tail_width` in `signoff/rx.toml`. It enters the tail switch XMT as 0.3u wide in place of 3u, a slip of one decimal place. signoff applies it to a copy of the project and reruns sampler_decision_time alone, which must then fail. That row has no samples, so the rerun is the six nominal runs at −40 and 105 °C of tt, ss and ff.

The table gives t_q_ns from `signoff sim signoff/rx.toml sampler --corner C --samples 0`, run in this tree and in a scratch copy with the patch applied by `patch -p1`. Both are schematic figures.

| Corner | Temperature | t_q_ns, as built | t_q_ns, with the patch | Supply current with the patch (µA) |
|---|---|---|---|---|
| tt | −40 °C | 0.373 | 0.729 | 43 |
| tt | 105 °C | 0.394 | 0.792 | 45 |
| ss | −40 °C | 0.526 | 1.055 | 35 |
| ss | 105 °C | 0.543 | 1.098 | 36 |
| ff | −40 °C | 0.276 | 0.538 | 49 |
| ff | 105 °C | 0.333 | 0.614 | 54 |

Five of the six points miss the 0.6 ns limit, ss by about 0.5 ns. Every patched run still decides both directions within the testbench's half period of 1.25 ns, so each prints its figure and the row fails on a value. The offset stays at the nominal 0.06 mV. The rerun took 61 to 65 CPU s, 20 to 22 CPU s a corner for its two runs, on one core with `-j 1` outside CI. The same command on the unpatched tree took 50 CPU s.

A sample whose threshold lies more than 20 mV from zero can't decide the 20 mV timing input in both directions. The testbench used to print no figure at all for such a sample, so sampler_offset could fail only for want of a value, never on one. The offset is now printed on its own as soon as the bisection has decided both ends of its range, and `t_rise` and `t_fall` are listed under `may_fail`, so such a sample reads its offset and gives no decision time. With XM2 at l=0.13u in place of 0.2u in a scratch copy, `signoff sim signoff/rx.toml sampler --corner tt --samples 30` reads sampler_offset missed at 55.8 mV, with all 30 samples between 29.7 and 55.8 mV, and sampler_decision_time without a value at both temperatures. That slip costs 242 CPU s to rerun, against about 65 for the tail switch, so the planted fault stays on the tail. A demux first rank clocked one phase early (rd on ph(2k+3), re on ph(2k+4)) was also simulated for demux_mismatches. It gave 1 mismatch at ss and 105 °C, an edge bit whose sampler saw −2 mV, and none at ff and −40 °C, for 213 and 207 CPU s.
