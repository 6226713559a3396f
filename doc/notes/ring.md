# Ring oscillator and clock buffers

## Design

The ring is four pseudo-differential stages of CMOS inverters whose PMOS sources sit on a common rail, `ctl`. Output ph(k) is the inverse of ph(k+3), so ph(k) and ph(k+4) are the two outputs of stage k and each phase lags the one before it by an eighth of a period. A weak cross-coupled inverter pair (0.35 of the delay inverter) holds every pair complementary.

The rail is fed by current only. A PMOS diode of 35 fingers at `i_ring` carries the 50 µA that the bias block sinks, 1.43 µA a finger, and mirror fingers of the same size copy it onto `ctl`: 619 as the fixed base and an 8-bit binary DAC of 1 to 128 fingers behind PMOS switches, with one 0.5 µm switch finger for each DAC finger. Every finger is 0.52 µm wide and 0.26 µm long, so one code is one finger and the DAC keeps its ratio to the base at every corner and temperature. The ring settles at the rail voltage that passes this current, so the frequency rises with the fine code and with any current that the phase detector pushes into `ctl`.

Over the corners and both temperature ends, the mean LSB at band 8 is 0.104% to 0.116% of the frequency, the fine range of every band is at least 28.9% of its frequency at code 0 (ln(f(b, 255)/f(b, 0)) at least 0.254), and the largest one-code step of band 8 is 0.144%, at codes 0 to 1 at ss and −40 °C. The step is largest at code 0 because one finger is then the largest share of the current. At the top code every mirror device is in saturation. The least V_SD − V_DSsat is 99 mV at ss and −40 °C, on the DAC fingers, whose switches drop about 10 mV, and 206 mV at ff and 105 °C, on the reference (PSP's own figure, over 20 to 30 ns at bands 0, 8 and 15, in a scratch deck of the bench circuit, ngspice, schematic).

The fingers load `i_ring` with 1.36 pF, against 0.50 pF with the 7-bit DAC, and the reference's 0.68 mS gives it a time constant of 2.0 ns, against 1.2 ns (small-signal admittance at the bench's operating point, tt, 27 °C, band 8, code 128). A step from code 127 to 128 while the ring runs, driven through 100 Ω with a 50 ps edge, moves the frequency by up to 1% for one period, and the frequency is within 300 ppm of its final value from 8 ns and within 100 ppm from 12 ns after the step at tt and 27 °C, ss and −40 °C, and ff and 105 °C (scratch deck of the bench circuit, ngspice, schematic). The 7-bit ring settled a step from 63 to 64 to within 50 ppm in 4 ns.

The band code switches MIM loads on every output, and a set bit removes its load. The loads are binary, 1, 2, 4 and 8 units of 3.152 µm square. Each bit has one NMOS switch per stage, which joins the bottom plates of the loads on ph(k) and ph(k+4). Because the two outputs move in opposite directions, the joined plates carry only a common-mode ripple, and each output sees its whole load. A weak NMOS (0.15 µm by 1 µm) ties each joined pair to `mid`, a diode level of 0.27 to 0.43 V over the corners that a 13-finger mirror from `i_ring` (18.6 µA) feeds, and the joined plates swing by about ±0.2 V around it. A set bit turns its switch off and turns on a weak PMOS (0.15 µm by 1 µm) from each open plate to its own output, so the open plate follows that output from a few tens of mV above vss to the top of the swing. The hold gates are driven by inverters on `ctl`, and the hold wells sit on `ctl`, so an off hold sees little more than ctl across any pair. Over the corners, the fine range of every band is between 4.6 and 10.5 of its own band steps.

Every band plate stays between the rails at every code that the bench runs, at both temperature ends of every corner (plate_margin_mv in the results below). The least margin is 17.0 mV, at tt and 105 °C. With the 7-bit DAC the least margins were read in passes where open plates were still settling from the operating point. At tt, 105 °C, band 11 and fine code 127 the open plates of bit 3 read 15.2 mV above vss from 8 ns to 18 ns and 38.3 mV from 35 ns to 60 ns (a 60 ns run of the bench circuit in ngspice, schematic). Note that the outputs themselves dip 16 to 22 mV below vss at the start of each rising edge, through the gate-drain capacitance of the delay inverters, and that the ripple of the joined plates moves the switch gates by up to 12 mV beyond the rails. No junction conducts at these levels. A check of every terminal pair of every device of the ring with the 7-bit DAC (ngspice on the bench circuit, schematic, from 10 ns to 30 ns) at ff and −40 °C (bands 0, 8 and 15), ff and 105 °C (band 12), ss and −40 °C (band 0) and ss and 105 °C (band 11) read at most 1.269 V at ff with its 1.26 V supply and 1.152 V at ss with 1.14 V, both on a band inverter output, well under the 1.6 V of the lv model card. The devices of the 8-bit DAC were not checked again. The bench starts every code from its operating point, so the path of the plates through a band change while the ring runs was not simulated.

Each clock buffer couples ph(k) and ph(k+4) through MIM capacitors onto two inverter chains. A diode-connected replica of the first inverter holds both coupled nodes at the trip point through long, weakly conducting transistors, so the crossings sit at the middle of the ring swing whatever the corner. A weak cross-coupled pair after the first stage pulls the two chains together, and the last stage drives the clock loads rail to rail.

## Testbench

`benches/ring.sp` runs the ring, the four buffers, the clock devices of one sampler per clock (its tail switch and four precharge devices, see Bench cost below) and stand-ins for the flop and wire loads. It measures every band at fine codes 0 and 255, each in a transient of 6 ns settling and two to three periods of buffered clock, then band 8 at fine code 128 with 0 and ±10 µA into `ctl`, and then both codes of five one-code steps of band 8 (0 and 1, 63 and 64, 127 and 128, 191 and 192, 254 and 255), each code in its own pass from its own operating point. The step passes step at 10 ps and read exactly five periods from the first rising edge after 6 ns, because the frequency still falls by a few tenths of a percent across the window and a step is only a thousandth of it. In the measuring window of every pass it also reads the lowest and highest level of all 32 band plates. You run it with

    signoff sim signoff/rx.toml ring --corner tt

which covers −40 and 105 °C at that corner. The deck carries no solver options. Method and tolerances come from `benches/solver.toml` through the corner header, as for every deck.

| Figure | Meaning |
|---|---|
| f_low_mhz | band 0, fine code 0 |
| f_high_mhz | band 15, fine code 255 |
| overlap_min_mhz | least of f(b, 255) − f(b+1, 0) over the 15 band pairs |
| fine_range_min_band_steps | least fine range of a band, ln(f(b, 255)/f(b, 0)) over ln(f(b+1, 0)/f(b, 0)), with the step from band 14 for band 15 |
| fine_lsb_pct | mean LSB of band 8, exp(ln(f(8, 255)/f(8, 0))/255) − 1, in percent |
| fine_step_max_pct, fine_step_min_pct | largest and smallest of the five one-code steps of band 8, f(8, c+1)/f(8, c) − 1, in percent |
| f_mid_mhz, v_ctl, i_ring_ma, i_clkbuf_ma | band 8, fine code 128 |
| ctl_gain_mhz_per_ua | frequency change per µA pushed into ctl, from ±10 µA |
| duty_pct, clkb_skew_ps, phase_error_ps | ck0 duty cycle, ck4 falling edge against ck0 rising edge, worst phase spacing error of ck1 to ck7 |
| plate_margin_mv | least distance of any band plate from the nearer rail, min(V, vdd − V), over the windows of all 45 passes |

A measure that fails sets f_low_mhz to 10000, f_high_mhz to 0, overlap_min_mhz to −1000 and fine_range_min_band_steps to −1, so that all four rows fail together. A band step that does not rise also sets the fine range to −1. A one-code step that does not rise, or a pair that lost a measure, sets fine_step_max_pct to 100, so the row `ring_fine_step` fails, and a lost measure enters fine_step_min_pct as −100. Both step figures are printed only when both passes of all five pairs were run, and otherwise the bench prints step_failures in their place.

A plate is counted only in a pass whose clock was timed and only when both of its measures succeeded. Unless all 32 plates of all 45 passes were counted, the bench prints plate_failures, the number that were not, in place of plate_margin_mv, so the row `ring_plate_margin` fails for want of its figure. `tests/test_ring_bench.py` runs the bench on a stand-in ring whose plates have known levels: 45 mV from vss on one plate at band 15 and fine code 255 and 80 mV from vdd on another at band 0, the same distances on the opposite rails and plates, a plate 30 mV below vss at band 8 and fine code 128, a missing plate, and a clock that never toggles. The stand-in's frequency rises by 0.1% of 400 MHz a code, and the step tests add known jumps to it: a large step at codes 0 to 1 with a small one at 254 to 255, the same in the opposite order, a step that falls at 127 to 128, and a ring that stops at code 64. Each must give its largest and smallest step within 0.002%, or the failing values.

Each temperature point takes about 10 to 11 minutes of ngspice on a busy machine. `signoff sim signoff/rx.toml ring --corner tt`, `--corner ss` and `--corner ff` took 635 s, 670 s and 591 s for their two points side by side, run one corner after the other.

## Bench cost

The figures of this section were taken on the ring as it was before its band loads were rebuilt and before the 8-bit DAC (see Design failures and fixes), and they were not run again.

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

Every point below is on the schematic, with the samplers' clock devices as loads, from `signoff sim signoff/rx.toml ring --corner tt`, then `--corner ss` and `--corner ff`, each of which runs both temperature ends. Band 8 at fine code 128 gives the middle figures.

| Corner | Temperature | f_low_mhz | f_high_mhz | overlap_min_mhz | Fine range in band steps | plate_margin_mv | f_mid_mhz | v_ctl | ctl_gain_mhz_per_ua | i_ring_ma | i_clkbuf_ma | duty_pct |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | −40 °C | 231.6 | 579.3 | 73.0 | 5.07 | 43.4 | 367.5 | 0.817 V | 0.290 | 1.15 | 0.39 | 50.1 |
| tt | 105 °C | 262.5 | 625.6 | 75.5 | 4.84 | 17.0 | 407.3 | 0.772 V | 0.286 | 1.20 | 0.46 | 50.0 |
| ss | −40 °C | 180.9 | 493.2 | 59.4 | 4.72 | 39.6 | 296.5 | 0.866 V | 0.263 | 1.04 | 0.29 | 50.2 |
| ss | 105 °C | 209.9 | 541.6 | 61.6 | 4.64 | 33.4 | 335.2 | 0.833 V | 0.263 | 1.11 | 0.34 | 50.0 |
| ff | −40 °C | 287.8 | 674.7 | 91.0 | 5.78 | 44.7 | 442.6 | 0.765 V | 0.313 | 1.25 | 0.54 | 50.0 |
| ff | 105 °C | 322.4 | 714.5 | 92.0 | 5.59 | 36.8 | 484.3 | 0.712 V | 0.309 | 1.27 | 0.64 | 50.0 |

The fine DAC figures of the same runs follow. The least fine range is ln(f(b, 255)/f(b, 0)) of the band that gives the least, taken from the band table that the bench prints.

| Corner | Temperature | fine_lsb_pct | Least fine range | Band | fine_step_max_pct | fine_step_min_pct |
|---|---|---|---|---|---|---|
| tt | −40 °C | 0.1149 | 0.2775 | 15 | 0.1392 | 0.0943 |
| tt | 105 °C | 0.1064 | 0.2543 | 13 | 0.1306 | 0.0893 |
| ss | −40 °C | 0.1161 | 0.2882 | 15 | 0.1439 | 0.0962 |
| ss | 105 °C | 0.1103 | 0.2683 | 15 | 0.1321 | 0.0922 |
| ff | −40 °C | 0.1140 | 0.2758 | 15 | 0.1379 | 0.0976 |
| ff | 105 °C | 0.1035 | 0.2538 | 14 | 0.1268 | 0.0850 |

The rows `ring_low`, `ring_high`, `ring_overlap`, `ring_fine_range`, `ring_fine_step` and `ring_plate_margin` hold at both temperature ends of every corner. The table reaches 5.2% below 340 MHz (322.4 MHz) and 7.2% above 460 MHz (493.2 MHz) at every point, and the bands are monotonic with overlap. At every point the largest step is the one from code 0 to 1, and the steps shrink towards code 255 as the current grows.

The middle frequency spreads further over the corners than with the 7-bit DAC, 296.5 to 484.3 MHz against 304.1 to 462.9 MHz. A mirror finger at the ring's V_SD carries 0.90 (ss, −40 °C) to 1.03 (ff, 105 °C) times a reference finger (DC operating points in ngspice), and the 2.61 µm base fingers of the 7-bit ring, which carried relatively less at ff and more at ss, hid part of that spread.

The bench reads each point from 6 ns after the start, while `i_ring` still recovers from the fall of `ctl` at the start. In runs of the bench circuit at ss and −40 °C (ngspice, schematic), band 8 read 1.36% above its frequency from 60 ns to 100 ns at code 0 and 0.69% at code 128, where the 7-bit ring read 0.43% at code 0 and 0.34% at code 64. From 20 ns to 31 ns, the window in which the lane bench reads the free-running error, both rings read 670 to 830 ppm above their settled frequency. The one-code steps are read as differences within one window, and at 10 ps over five periods they agreed within 0.0015% with readings from 30 ns to 58 ns (ngspice, schematic, at tt and 105 °C, ss and −40 °C, and ff and 105 °C).

## Crossed corners

The crossed corners of `benches/crossings.toml` are run outside CI with `signoff sim benches/crossings.toml ring --corner C`, again at −40 and 105 °C. The figures below are on the schematic, from the bench with whole samplers, before the clock devices stood in for them; they were not run again, and they were taken on the ring as it was before its band loads were rebuilt and before the 8-bit DAC. Its plate_low_v column is the lowest level of the open plates of ph0 at band 15 and fine code 127, which that ring held near vdd. `ss_cold` builds the same decks as ss at both temperature ends and gives the same figures.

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

Every deck integrates with the options of `benches/solver.toml` (gear, maxord 2, reltol 3e-3). An early trapezoidal run of this bench stopped with a time step too small on a buffer output during start-up at ff and −40 °C, and gear was chosen for that reason. Trapezoidal steps with a 40 ps maximum were tried again at ff and −40 °C on the ring as it was before its band loads were rebuilt, in copies of the decks (schematic).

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

The first band table at ss and −40 °C gave a fine range of 2.95 band steps at the top band, because a binary load gives its largest step where the total load is smallest. The DAC unit of the 7-bit DAC was raised from 1.9 µA to 2.3 µA, which made the fine LSB about 0.16% of the frequency instead of the 0.06% that the plan proposed.

Eight inverters in one even loop can hold a static pattern with ph0, ph2, ph4 and ph6 high. A run at ss and −40 °C that forces this pattern left it within the first period and oscillated at the normal band 0 frequency, so the latches are strong enough to prevent it.

In the .control section of ngspice, `>` and `<` are read as redirections, and a comparison written with them sent its result to a file named after the right-hand side. The bench uses `gt`, `lt` and `ge`.

With a band bit set, the bottom plate of a switched MIM had no DC path. In a 100 ns run of the bench circuit at band 15, fine code 127, ss and −40 °C (schematic), the open plate swung from −0.41 V to +0.43 V, so its switch junction forward-biased on every low swing, and the frequency was still rising by 0.23% between 10 ns and 100 ns as the plate pumped up. A hold to `ctl` was tried first. Its level at the operating point (1.10 V) is far from the running level (0.89 V), and the PMOS conducts more above `ctl` than below it, so the plate drifted for more than 100 ns and took the top band 2% with it. The hold now goes to vdd, and in the same 100 ns run the open plate stays between 0.64 V and 1.50 V and the frequency moves by 0.11% after 10 ns.

The first hold devices were 1 µm long. Their loss slowed the ring by a fixed amount for every set bit, so the band steps were no longer binary (bit 3 was worth 11 times bit 0 at ss and −40 °C), and the fine range fell to 3.03 to 3.06 band steps at bands 7 and 11 at ss. The hold devices are now 3 µm long, which cuts that loss, and the three larger loads are trimmed to 1.95, 3.8 and 7.65 units to even out what is left. Adding 0.23 units to every load instead, with the 1 µm hold, made bit 0 relatively larger, which widens the top band step, and gave 2.79 band steps at the top band at ss and 105 °C.

The bench first measured from 3 ns after the kick. The first periods run up to 1.2% fast while `ctl` settles, so the top band read 0.4% to 0.55% above its settled frequency at ss. The bench now settles for 6 ns. With 50 ps steps the top band at ss then read within 0.07% of a 100 ns run at the same step (485.4 against 485.8 MHz at −40 °C, 518.4 against 518.1 MHz at 105 °C).

At `ff_slow_passives` and 105 °C, the point at band 12, fine code 0 stopped with a time step too small on `i_ring` at 2.85 ns, while gear stepped at 50 ps. The same point runs at 40 ps or 20 ps, with reltol 1e-3 or with the trapezoidal rule, and lands within 0.5% on each. The band points now step at 40 ps, and the bench runs at every corner.

With a band bit set, the hold device kept the open plate near vdd, and the ring swing coupled through the MIM lifted the plate about 0.36 V above vdd. At ff, 1.26 V, −40 °C, band 15 and fine code 127 the open plates peaked at 1.583 V, 17 mV under the 1.6 V that the lv model card gives for every terminal pair, and the off switch and the hold device saw this on every cycle. SWSOA is 0 in the card, so ngspice gives no warning. Taking the hold's source from its own output instead of vdd keeps an open plate inside the rails (0.039 V to 0.76 V in that case), and the top band there fell from 638.2 to 629.0 MHz. A plate switched to vss, however, is pulled below vss through its switch on every edge. With the plate measure of the present bench, a copy of the decks read plate_margin_mv of −17.8 mV at ff and −26.2 mV at ss with that change, and −310.6 mV at ff with the old ring, all at −40 °C (ngspice, schematic). Each bit now joins the bottom plates of a stage's two outputs, as the Design section describes. The top band moved as follows, before from the whole CI run that this note gave earlier (`signoff run signoff/rx.toml`) and after from `signoff sim signoff/rx.toml ring` at each corner on the ring with the 7-bit DAC, both on the schematic.

| Corner | Temperature | f_high_mhz before | f_high_mhz after |
|---|---|---|---|
| tt | −40 °C | 566.0 | 566.0 |
| tt | 105 °C | 600.8 | 597.7 |
| ss | −40 °C | 485.6 | 486.5 |
| ss | 105 °C | 518.9 | 516.5 |
| ff | −40 °C | 638.2 | 637.7 |
| ff | 105 °C | 669.8 | 664.8 |

Band 0 is now 1.1% to 6.3% lower (208.6 to 195.4 MHz at ss and −40 °C, 323.4 to 319.8 MHz at ff and 105 °C), because a joined pair loads its outputs a little more than a plate switched to vss.

With the open-plate holds left on while their bit was clear, the holds charged the joined plates toward the top of the swing, to 0.69 V at ss and −40 °C, where the switch has little gate drive left. Band 0 then rose from 193.5 to 225.1 MHz over 500 ns (ngspice, schematic). The holds are now off while their bit is clear, and a weak tie to `mid` sets the level of every joined pair.

`mid` was first fed with one mirror unit (2.3 µA). After the start the joined plates sit about 0.1 V below `mid`, and one unit took about 300 ns to bring them up, while band 0 at ss and −40 °C fell by 0.5%. Stronger ties (0.3 µm by 0.5 µm and 1 µm by 0.5 µm) settled no faster and raised band 0 by 1.6% and 5%. With 8 units the joined plates settle within about 60 ns.

With the holds 3 µm long, the open plates of bit 3 at ss, 105 °C, band 8 and fine code 127 sat only 13.5 mV above vss, because the weak hold could not lift the top of the plate to the top of the swing. At 1 µm the least margin there is about 33 mV. The stronger hold also lets an open plate follow its output more closely, which raised the top band at ss by 2%, and the fixed load went back from 4.66 µm to 5 µm square to take that back.

The hold gates were first driven by band_n, which sits at vdd while the bit is clear. Because the outputs dip about 20 mV below vss on every rising edge, an off hold then saw up to vdd + 20 mV between gate and source. The hold gates now come from inverters on `ctl`.

The ripple of the joined plates couples into the switch gates. With the band inverters at 1 µm and 2 µm, band_n rose 19 mV above vdd at ff, −40 °C and band 0. The inverters are now four times as wide, which leaves 9 mV there and 12 mV at ss, −40 °C and band 0.

With binary loads, bits 1 to 3 weigh 2.04, 4.23 and 8.64 times bit 0 at ss, so the top band, whose step is bit 0, sets the least fine range there. Adding 0.08 units to every load gave binary steps at ss but a fine range of 3.13 band steps at ss and 105 °C, against 3.36 with binary loads, so the binary loads were kept.

The 7-bit DAC built bit 0 from one 0.26 µm finger, while the reference fingers were 0.52 µm and the base fingers 2.61 µm, so its weights were not ratios of identical fingers (narrow-width effect). The lane at tt trained to band 10, where fine code 55 read +1290 ppm and code 54 read −1131 ppm from 400 MHz on the whole lane (lane bench, schematic). That step of bit 0 is 0.24%, against the bench's mean LSB of 0.165%, and neither code met the ±1100 ppm of the row `ring_error`. Its 128 codes were also too few to keep the temperature ramps of `make sweeps` inside the fine window at tt and ss (model). The DAC now has 8 bits, and the reference, the base and every bit are made of one 0.52 µm by 0.26 µm finger, so a code is one finger at every corner. The largest step at band 8 is now 0.144% (ss, −40 °C), and the row `ring_fine_step` holds it under 0.16%.

A DAC unit below one reference finger was first built as a stack of three fingers of the reference's length. Three 0.52 µm fingers in series carried 0.296 to 0.319 of a reference finger over the corners and both temperature ends, where a single 0.52 µm by 0.8 µm device carried 0.49 to 0.51 at −40 °C and 0.42 at 105 °C (DC operating points in ngspice). The stacks of the trial ring, three 0.57 µm fingers each, however loaded `i_ring` with 1.76 pF, its time constant grew to 4.1 ns, and at tt band 8 read 1.3% above its settled frequency at 6 ns. The reference now has 35 fingers instead of 11, so that one finger carries one LSB.

The first ring with one-finger units kept the base at 2.61 µm fingers. Over the corners a base finger carried 4.41 to 5.10 times a 0.52 µm finger (DC operating points in ngspice), which alone moves the LSB by ±7%, more than lies between the 0.247 fine range and the 0.16% step. The base is now 619 fingers of the same size.

The step passes first ran at 20 ps over 2.6 periods, as the middle passes do, and counted as many whole periods as the window held. At ff and 105 °C the step from 63 to 64 read −0.002%, against 0.107% from 30 ns to 60 ns. The frequency was still falling, and the two codes of a pair were read over different numbers of periods, which moved a step by 0.03% at tt and 105 °C. Gear at 20 ps also scattered single periods by about 0.02%. The step passes now step at 10 ps and read exactly five periods.


With the base, the reference and every DAC bit made of the same finger, the ring's frequency moves more over temperature at a fixed bias current. The parameter files of `make case-params` give hot over cold ratios of 1.079 to 1.130 at tt, 1.094 to 1.150 at ss and 1.067 to 1.119 at ff over every band and code, against 1.058 to 1.083 on the ring with 2.61 µm base fingers. That base's ratio to the reference fingers moved between 4.41 and 5.10 (above), and it may have taken part of the move out, but its temperature dependence was not measured apart. The model's temperature ramps then end outside the fine window (DR-4, `model-sweeps.md`). This is not fixed yet. A mirror ratio that falls with temperature by design, or a band step taken while tracking, are the fixes to try.
