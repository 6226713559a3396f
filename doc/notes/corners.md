# Crossed corners

The locked corners are tt (1.2 V, 27 °C), ss (1.14 V, 105 °C, slow passives) and ff (1.26 V, −40 °C, fast passives). They pair the process with the passives and the supply with the temperature in the usual way. The specification allows every combination of 1.2 V ±5%, −40 to 105 °C and the kit's process and passive corners, so each block's shortest bench was also run once at four crossings, outside CI. The crossings are defined in `benches/crossings.toml`, which includes the locked limits, so every block row is judged there as it is at the locked corners.

| Corner | MOS | Supply | Temperature | Resistors, capacitors, bipolars |
|---|---|---|---|---|
| ss_cold | ss | 1.14 V | −40 °C | wcs |
| ff_hot_low | ff | 1.14 V | 105 °C | bcs |
| ss_fast_passives | ss | 1.14 V | 105 °C | bcs |
| ff_slow_passives | ff | 1.26 V | −40 °C | wcs |

You run one bench at one crossing with

    make crossing BENCH=ctle CORNER=ss_cold

The ring rows force both temperature ends at every corner, so at ss_cold the ring bench builds the same decks as at ss and adds no coverage there.

## Results

The crossings simulate the CTLE as drawn, with the merged extraction that `signoff/rx.toml` uses, and the ctle bench's drawn-block check fails a run on the schematic CTLE. The other blocks are schematics with estimated wire loads.

### CTLE on the extraction

These figures come from `make crossing BENCH=ctle CORNER=C`, run once for each crossing on the extraction of the resized CTLE (192 µm pairs, 0.9 µm tails). Each run took 45 to 63 CPU seconds.

| Figure | ss_cold | ff_hot_low | ss_fast_passives | ff_slow_passives |
|---|---|---|---|---|
| Boost, top code (dB) | 15.33 | 13.02 | 13.11 | 15.49 |
| Smallest step (dB) | 0.968 | 0.787 | 0.752 | 1.047 |
| DC gain at code 3 (dB) | 4.41 | 0.67 | 0.79 | 4.69 |
| Least tail margin (mV) | 151.4 | 234.8 | 167.8 | 274.2 |
| Least tail margin with 0.35 V of input (mV) | 38.7 | 145.1 | 67.5 | 155.9 |
| 1 dB compression, code 3 (mVpp) | 692 | 818 | 860 | 741 |
| Input capacitance, code 3 (fF) | 405 | 370 | 359 | 424 |
| Supply current (mA) | 3.65 | 4.52 | 4.03 | 4.52 |

The rows `ctle_boost` and `ctle_monotonic` hold at every crossing. The lowest boost is 13.02 dB at ff_hot_low, 2.02 dB above the 11 dB row, and the least tail margin with input is 38.7 mV at ss_cold. ss_cold is the ss corner at its −40 °C end and reads the same figures as `signoff sim signoff/rx.toml ctle --corner ss` there.

### Other blocks

Every figure of this table is from the schematic with estimated wire loads, from `signoff sim benches/crossings.toml BENCH --corner C` with the cells as committed at the time.

| Bench | ss_cold | ff_hot_low | ss_fast_passives | ff_slow_passives |
|---|---|---|---|---|
| sampler: clock to q, 20 mV | 0.28 to 0.53 ns over the crossings, no undecided step | | | |
| ring: f_low at −40 / 105 °C (MHz) | as ss | 286.9 / 312.2 | 235.0 / 255.0 | 268.3 / 287.9 |
| ring: f_high at −40 / 105 °C (MHz) | as ss | 602.8 / 644.9 | 501.7 / 536.2 | 616.5 / 646.9 |
| ring: least overlap at −40 / 105 °C (MHz) | as ss | 60.0 / 59.5 | 48.0 / 47.8 | 55.7 / 54.5 |
| ring: fine range at −40 / 105 °C (band steps) | as ss | 4.15 / 4.08 | 3.97 / 3.94 | 3.77 / 3.65 |
| demux: mismatches | 0 of 128 | 0 of 144 | 0 of 144 | 0 of 144 |
| demux: dw delay after the falling ck200 edge | 0.411 ns | 0.251 ns | 0.388 ns | 0.231 ns |

Every block row holds at every crossing with the committed cells. The lane, the model and the logic were not run at the crossings.

## What failed and was mended

The CTLE of the first lane lost its tails out of saturation at three crossings: the least tail margin was −22 mV at ss_cold, −39 mV at ss_fast_passives and 43 mV at ff_hot_low, against the 50 mV the project row asks for, and the top code gave 11.69 dB at ss_fast_passives. The tail fix (wider tails, a higher termination common mode and lower loads, `ctle.md`) mends all three.

The demux bench's operating point did not converge at ss_cold. Gmin and source stepping failed with the old cells and the old bench too, while the clock buffer alone converged. A 1 TΩ shunt on every node, as the lane bench already uses, converged it and moved no figure at ss or ff.

The ring bench stopped once at ff_slow_passives and 105 °C with a time step too small on `i_ring` (band 12, fine code 0, gear with a 50 ps step). The same point ran at 40 ps and at 20 ps, so the band points now use a 40 ps step, and every corner was run again.
