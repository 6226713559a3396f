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
