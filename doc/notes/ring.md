# Ring oscillator and clock buffers

## Design

The ring is four pseudo-differential stages of CMOS inverters whose PMOS sources sit on a common rail, `ctl`. Output ph(k) is the inverse of ph(k+3), so ph(k) and ph(k+4) are the two outputs of stage k and each phase lags the one before it by an eighth of a period. A weak cross-coupled inverter pair (0.35 of the delay inverter) holds every pair complementary.

The rail is fed by current only. A PMOS diode at `i_ring` carries the 50 µA that the bias block sinks, and wide mirror devices of the same unit copy it onto `ctl`: 452 units as the fixed base and a 7-bit binary DAC of 1 to 64 units behind PMOS switches. The ring settles at the rail voltage that passes this current, so the frequency rises with the fine code and with any current that the phase detector pushes into `ctl`.

The band code switches MIM loads on every output, and a set bit removes its load by opening the NMOS switch under the bottom plate. The same bit turns on a weak PMOS (0.15 µm by 3 µm) from each of its open plates to vdd. The open plate then follows the ring swing between about 0.65 V and 1.6 V, so the switch junction stays reverse-biased. Because the hold device adds a small load of its own to every set bit, the plates are 1, 1.95, 3.8 and 7.65 units of 3.3 µm square instead of a binary set, which keeps the band steps even. Over the corners, the fine range of every band is between 3.5 and 9 of its own band steps.

Note that the open plate rises about 0.36 V above vdd at the peak of its swing. The off switch and the hold device then see up to 1.5 V between drain and gate at ss and about 1.6 V at ff, which the layout review must check against the device ratings.

Each clock buffer couples ph(k) and ph(k+4) through MIM capacitors onto two inverter chains. A diode-connected replica of the first inverter holds both coupled nodes at the trip point through long, weakly conducting transistors, so the crossings sit at the middle of the ring swing whatever the corner. A weak cross-coupled pair after the first stage pulls the two chains together, and the last stage drives the clock loads rail to rail.

## Testbench

`benches/ring.sp` runs the ring, the four buffers, the clock devices of one sampler per clock (its tail switch and four precharge devices, see Bench cost below) and stand-ins for the flop and wire loads. It measures every band at fine codes 0 and 127, each in a transient of 6 ns settling and two to three periods of buffered clock, and then band 8 at fine code 64 with 0 and ±10 µA into `ctl`. You run it with

    signoff sim signoff/rx.toml ring --corner tt

which covers −40 and 105 °C at that corner. The deck carries no solver options. Method and tolerances come from `benches/solver.toml` through the corner header, as for every deck.

| Figure | Meaning |
|---|---|
| f_low_mhz | band 0, fine code 0 |
| f_high_mhz | band 15, fine code 127 |
| overlap_min_mhz | least of f(b, 127) − f(b+1, 0) over the 15 band pairs |
| fine_range_min_band_steps | least fine range of a band, ln(f(b, 127)/f(b, 0)) over ln(f(b+1, 0)/f(b, 0)), with the step from band 14 for band 15 |
| f_mid_mhz, v_ctl, i_ring_ma, i_clkbuf_ma | band 8, fine code 64 |
| ctl_gain_mhz_per_ua | frequency change per µA pushed into ctl, from ±10 µA |
| duty_pct, clkb_skew_ps, phase_error_ps | ck0 duty cycle, ck4 falling edge against ck0 rising edge, worst phase spacing error of ck1 to ck7 |
| plate_low_v | lowest level of the four open bottom plates on ph0 at band 15, fine code 127 |

A measure that fails sets f_low_mhz to 10000, f_high_mhz to 0, overlap_min_mhz to −1000 and fine_range_min_band_steps to −1, so that all four rows fail together. A band step that does not rise also sets the fine range to −1.

Each temperature point takes about 2.6 CPU minutes of ngspice at tt and 2.9 at ff, from the runs below (5.2 and 5.8 CPU minutes for both points). On a busy machine the tt point at −40 °C took 4.2 CPU minutes with 50 ps band steps, against 3.1 minutes for the earlier bench with 3 ns of settling and no hold devices, run beside it.

## Bench cost

The bench first loaded every clock with a whole sampler on held inputs. It cost 419 CPU s at tt and −40 °C (`signoff sim signoff/rx.toml ring --corner tt --at temp=-40` on an idle machine), about 42 CPU minutes for the six temperature points of a sign-off run, where they ran beside the lane's block measurement. The samplers' clock devices (the 3 µm tail switch and the four 0.6 µm precharge devices that the clock pin drives) now stand in for them, as in the model bench's ring table. The same deck with the stand-ins, run in ngspice at tt and −40 °C, took 222 CPU s and read:

| Figure | Whole samplers | Clock devices | Difference |
|---|---|---|---|
| f_low_mhz | 256.242 | 256.251 | +35 ppm |
| f_high_mhz | 566.732 | 565.997 | −0.13% |
| overlap_min_mhz | 52.909 | 52.793 | −0.12 MHz |
| fine_range_min_band_steps | 3.794 | 3.817 | +0.023 |
| f_mid_mhz | 378.099 | 378.118 | +50 ppm |
| ctl_gain_mhz_per_ua | 0.28347 | 0.28262 | −0.3% |
| duty_pct | 50.152 | 50.143 | −0.01 |
| clkb_skew_ps | −3.91 | −4.07 | −0.16 ps |
| phase_error_ps | 4.23 | 4.37 | +0.14 ps |
| fine_lsb_pct | 0.16518 | 0.16548 | +0.2% |

The largest move, 0.13% at the top of band 15, is the kickback of a deciding sampler into its clock at the highest frequency. Over the six temperature points of the whole CI run below, against the same points with whole samplers from `signoff sim signoff/rx.toml ring` on the same cells (the results table this note gave before), f_high_mhz moved by at most 0.34% (636.0 to 638.2 MHz at ff and −40 °C), f_low_mhz by at most 0.07%, the least overlap by at most 0.2 MHz, and the fine range by at most 0.11 band steps (4.17 to 4.06 at ff and 105 °C). Every move is far inside its row's margin.

| Corner | Temperature | f_low_mhz | f_high_mhz | overlap_min_mhz | Fine range in band steps |
|---|---|---|---|---|---|
| tt | −40 °C | 256.2 → 256.3 | 566.7 → 566.0 | 52.9 → 52.8 | 3.79 → 3.82 |
| tt | 105 °C | 275.4 → 275.3 | 601.0 → 600.8 | 52.5 → 52.6 | 3.83 → 3.83 |
| ss | −40 °C | 208.6 → 208.6 | 485.6 → 485.6 | 42.0 → 42.0 | 3.63 → 3.62 |
| ss | 105 °C | 226.6 → 226.6 | 518.8 → 518.9 | 41.9 → 41.9 | 3.49 → 3.49 |
| ff | −40 °C | 301.5 → 301.3 | 636.0 → 638.2 | 63.7 → 63.7 | 4.18 → 4.11 |
| ff | 105 °C | 323.3 → 323.4 | 669.5 → 669.8 | 62.6 → 62.4 | 4.17 → 4.06 |
 The lane bench's quiet bits still measure the ring with whole samplers, pd and demux at each corner's own temperature.

## Results

Every point below is on the schematic, with the samplers' clock devices as loads, from the ring bench of the whole CI run of the README (`signoff run signoff/rx.toml`, the same decks as `signoff sim signoff/rx.toml ring --corner C --at temp=T`). Band 8 at fine code 64 gives the middle figures.

| Corner | Temperature | f_low_mhz | f_high_mhz | overlap_min_mhz | Fine range in band steps | f_mid_mhz | v_ctl | ctl_gain_mhz_per_ua | i_ring_ma | i_clkbuf_ma | duty_pct | plate_low_v |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | −40 °C | 256.3 | 566.0 | 52.8 | 3.82 | 378.1 | 0.823 V | 0.283 | 1.14 | 0.40 | 50.1 | 0.75 V |
| tt | 105 °C | 275.3 | 600.8 | 52.6 | 3.83 | 403.8 | 0.771 V | 0.280 | 1.15 | 0.45 | 50.1 | 0.80 V |
| ss | −40 °C | 208.6 | 485.6 | 42.0 | 3.62 | 313.0 | 0.876 V | 0.256 | 1.05 | 0.30 | 50.2 | 0.66 V |
| ss | 105 °C | 226.6 | 518.9 | 41.9 | 3.49 | 337.9 | 0.835 V | 0.253 | 1.07 | 0.34 | 50.1 | 0.71 V |
| ff | −40 °C | 301.3 | 638.2 | 63.7 | 4.11 | 436.9 | 0.764 V | 0.313 | 1.19 | 0.54 | 50.0 | 0.85 V |
| ff | 105 °C | 323.4 | 669.8 | 62.4 | 4.06 | 465.3 | 0.704 V | 0.306 | 1.19 | 0.62 | 50.0 | 0.88 V |

The rows `ring_low`, `ring_high` and `ring_overlap` and the fine range of at least 3 band steps hold at both temperature ends of every corner.

## Crossed corners

The crossed corners of `benches/crossings.toml` are run outside CI with `signoff sim benches/crossings.toml ring --corner C`, again at −40 and 105 °C. The figures below are on the schematic, from the bench with whole samplers, before the clock devices stood in for them; they were not run again. `ss_cold` builds the same decks as ss at both temperature ends and gives the same figures.

| Corner | Temperature | f_low_mhz | f_high_mhz | overlap_min_mhz | Fine range in band steps | plate_low_v |
|---|---|---|---|---|---|---|
| `ss_cold` | −40 °C | 208.6 | 485.6 | 42.0 | 3.63 | 0.66 V |
| `ss_cold` | 105 °C | 226.6 | 518.8 | 41.9 | 3.49 | 0.71 V |
| `ff_hot_low` | −40 °C | 286.9 | 602.8 | 60.0 | 4.15 | 0.74 V |
| `ff_hot_low` | 105 °C | 312.2 | 644.9 | 59.5 | 4.08 | 0.76 V |
| `ss_fast_passives` | −40 °C | 235.0 | 501.7 | 48.0 | 3.97 | 0.67 V |
| `ss_fast_passives` | 105 °C | 255.0 | 536.2 | 47.8 | 3.94 | 0.72 V |
| `ff_slow_passives` | −40 °C | 268.3 | 616.5 | 55.7 | 3.77 | 0.84 V |
| `ff_slow_passives` | 105 °C | 287.9 | 646.9 | 54.5 | 3.65 | 0.87 V |

Every crossed corner meets the ring rows and a fine range of 3 band steps. At `ff_slow_passives` and 105 °C the bench first stopped with a solver error, which the last design note describes.

## Integration method

Every deck integrates with the options of `benches/solver.toml` (gear, maxord 2, reltol 3e-3). An early trapezoidal run of this bench stopped with a time step too small on a buffer output during start-up at ff and −40 °C, and gear was chosen for that reason. Trapezoidal steps with a 40 ps maximum were tried again at ff and −40 °C on the present ring, in copies of the decks (schematic).

| Deck | Method and step | Points | Stopped | CPU time | Newton iterations | Frequency against the reference |
|---|---|---|---|---|---|---|
| Ring bench | gear, 40 ps band points, 20 ps middle points | 35 | none | about 175 s on a quieter machine | | reference |
| Ring bench | trap, 40 ps | 35 | none | 287 s | | −0.69% to +0.17%, mean magnitude 0.27% |
| Ring bench | gear, 50 ps band points, 20 ps middle points | 35 | none | 348 s | | −0.32% to +0.46%, mean magnitude 0.17% |
| Clock part | gear, 20 ps | 9 | none | 163 s | 79,943 | reference |
| Clock part | trap, 40 ps | 9 | none | 111 s | 53,211 | −0.067% to −0.008% |
| Clock part | gear, 40 ps | 9 | none | 135 s | 66,597 | −0.16% to +0.61% |

The two CPU times of 287 s and 348 s come from runs made side by side. The clock part is the ring, the four clock buffers and the bias block of `cells/bias.spice` with the wire loads of `lane/wires.spice`, fed with 50 µA through a PMOS mirror, with its codes driven through 100 Ω and a sampler on every clock. It runs 40 ns at bands 0, 8 and 15 and fine codes 0, 64 and 127, and the frequency is read on ck0 from 25 ns to 40 ns.

No run stopped. In the clock part the trapezoidal rule at 40 ps needed 1.50 times fewer Newton iterations and 32% less CPU time than gear at 20 ps, and every point stayed within 0.07% of it. Gear at 40 ps was both slower and further off. The ring bench reads two or three periods after 6 ns, so its points move by a few tenths of a percent with any change of method or step, and the fine range in band steps by about 0.2. The trapezoidal rows at ff and −40 °C were f_low_mhz 301.6, f_high_mhz 636.2, overlap_min_mhz 63.8 and a fine range of 4.07 band steps, against 301.5, 636.0, 63.7 and 4.18 with gear.

## Design failures and fixes

The first delay inverters were 2 µm and 4 µm wide. At 1.6 mA the rail rose to 1.16 V and the base mirror ran out of headroom. The inverters are now 16 µm and 32 µm, and the base current was lowered to about 1 mA, which keeps `ctl` between 0.70 and 0.88 V over the corners. The ring therefore draws about 1.1 mA instead of the 2 mA budget.

With the mirror devices at 1 µm length, the `i_ring` node carried about 5 pF and took over 10 ns to settle after the start. The ring then drifted by about 1% inside the measuring window. The mirror now uses 0.26 µm devices.

The bench first started the ring with an initial condition on ph0 and ph4. The operating point then charged the buffer coupling capacitors to the forced levels, and the duty cycle of the buffered clocks read 55% to 72% until they discharged, far beyond the transient. The ring is now kicked by a 100 ps current pulse from its own operating point, and the hold devices of the buffer are 1.5 µm long instead of 4 µm, so the coupled nodes settle within a few nanoseconds. The duty cycle reads 50.1%.

The first band table at ss and −40 °C gave a fine range of 2.95 band steps at the top band, because a binary load gives its largest step where the total load is smallest. The DAC unit was raised from 1.9 µA to 2.3 µA. The fine LSB is now about 0.16% of the frequency instead of the 0.06% that the plan proposed, and rounding to the nearest code leaves at most 0.08%.

Eight inverters in one even loop can hold a static pattern with ph0, ph2, ph4 and ph6 high. A run at ss and −40 °C that forces this pattern left it within the first period and oscillated at the normal band 0 frequency, so the latches are strong enough to prevent it.

In the .control section of ngspice, `>` and `<` are read as redirections, and a comparison written with them sent its result to a file named after the right-hand side. The bench uses `gt`, `lt` and `ge`.

With a band bit set, the bottom plate of a switched MIM had no DC path. In a 100 ns run of the bench circuit at band 15, fine code 127, ss and −40 °C (schematic), the open plate swung from −0.41 V to +0.43 V, so its switch junction forward-biased on every low swing, and the frequency was still rising by 0.23% between 10 ns and 100 ns as the plate pumped up. A hold to `ctl` was tried first. Its level at the operating point (1.10 V) is far from the running level (0.89 V), and the PMOS conducts more above `ctl` than below it, so the plate drifted for more than 100 ns and took the top band 2% with it. The hold now goes to vdd, and in the same 100 ns run the open plate stays between 0.64 V and 1.50 V and the frequency moves by 0.11% after 10 ns.

The first hold devices were 1 µm long. Their loss slowed the ring by a fixed amount for every set bit, so the band steps were no longer binary (bit 3 was worth 11 times bit 0 at ss and −40 °C), and the fine range fell to 3.03 to 3.06 band steps at bands 7 and 11 at ss. The hold devices are now 3 µm long, which cuts that loss, and the three larger loads are trimmed to 1.95, 3.8 and 7.65 units to even out what is left. Adding 0.23 units to every load instead, with the 1 µm hold, made bit 0 relatively larger, which widens the top band step, and gave 2.79 band steps at the top band at ss and 105 °C.

The bench first measured from 3 ns after the kick. The first periods run up to 1.2% fast while `ctl` settles, so the top band read 0.4% to 0.55% above its settled frequency at ss. The bench now settles for 6 ns. With 50 ps steps the top band at ss then read within 0.07% of a 100 ns run at the same step (485.4 against 485.8 MHz at −40 °C, 518.4 against 518.1 MHz at 105 °C).

At `ff_slow_passives` and 105 °C, the point at band 12, fine code 0 stopped with a time step too small on `i_ring` at 2.85 ns, while gear stepped at 50 ps. The same point runs at 40 ps or 20 ps, with reltol 1e-3 or with the trapezoidal rule, and lands within 0.5% on each. The band points now step at 40 ps, and the bench runs at every corner.
