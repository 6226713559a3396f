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

Every figure is from the schematic with estimated wire loads, from `signoff sim benches/crossings.toml BENCH --corner C` with the cells as committed.

| Bench | ss_cold | ff_hot_low | ss_fast_passives | ff_slow_passives |
|---|---|---|---|---|
| ctle: boost at the top code | at least 12.62 dB at every crossing | | | |
| ctle: least tail margin | at least 84 mV at every crossing | | | |
| ctle: 1 dB compression at code 3 | 660 mVpp | | | |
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
