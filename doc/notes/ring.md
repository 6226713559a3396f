# Ring oscillator and clock buffers

## Design

The ring is four pseudo-differential stages of CMOS inverters whose PMOS sources sit on a common rail, `ctl`. Output ph(k) is the inverse of ph(k+3), so ph(k) and ph(k+4) are the two outputs of stage k and each phase lags the one before it by an eighth of a period. A weak cross-coupled inverter pair (0.35 of the delay inverter) holds every pair complementary.

The rail is fed by current only. A PMOS diode at `i_ring` carries the 50 µA that the bias block sinks, and wide mirror devices of the same unit copy it onto `ctl`: 452 units as the fixed base and a 7-bit binary DAC of 1 to 64 units behind PMOS switches. The ring settles at the rail voltage that passes this current, so the frequency rises with the fine code and with any current that the phase detector pushes into `ctl`. The band code switches binary MIM loads on every output, and a set bit removes its load. The fine range is about six band steps at the bottom band and 3.3 to 4 at the top band, where the binary loads give the largest step.

Each clock buffer couples ph(k) and ph(k+4) through MIM capacitors onto two inverter chains. A diode-connected replica of the first inverter holds both coupled nodes at the trip point through long, weakly conducting transistors, so the crossings sit at the middle of the ring swing whatever the corner. A weak cross-coupled pair after the first stage pulls the two chains together, and the last stage drives the clock loads rail to rail.

## Testbench

`benches/ring.sp` runs the ring, the four buffers, one sampler per clock and stand-ins for the flop and wire loads. It measures every band at fine codes 0 and 127, each in a short transient of about 3 ns settling and two to three periods of buffered clock, and then band 8 at fine code 64 with 0 and ±10 µA into `ctl`. You run it with `signoff sim signoff/rx.toml ring --corner tt`, which covers −40 and 105 °C at that corner.

| Figure | Meaning |
|---|---|
| f_low_mhz | band 0, fine code 0 |
| f_high_mhz | band 15, fine code 127 |
| overlap_min_mhz | least of f(b, 127) − f(b+1, 0) over the 15 band pairs |
| fine_range_min_band_steps | least fine range of a band, counted in its own band steps |
| f_mid_mhz, v_ctl, i_ring_ma, i_clkbuf_ma | band 8, fine code 64 |
| ctl_gain_mhz_per_ua | frequency change per µA pushed into ctl, from ±10 µA |
| duty_pct, clkb_skew_ps, phase_error_ps | ck0 duty cycle, ck4 falling edge against ck0 rising edge, worst phase spacing error of ck1 to ck7 |

A measure that fails sets f_low_mhz to 10000, f_high_mhz to 0 and overlap_min_mhz to −1000, so that all three rows fail together.

## Results

Band 8 at fine code 64 gives the middle figures. Every point is on the schematic, with the sampler loads.

| Corner | Temperature | f_low_mhz | f_high_mhz | overlap_min_mhz | Fine range in band steps | v_ctl | ctl_gain_mhz_per_ua | i_ring_ma | i_clkbuf_ma | duty_pct |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | −40 °C | 250.3 | 573.8 | 51.3 | 3.84 | 0.824 V | 0.283 | 1.14 | 0.40 | 50.1 |
| tt | 105 °C | 269.3 | 608.1 | 51.8 | 3.57 | 0.772 V | 0.285 | 1.15 | 0.45 | 50.0 |
| ss | −40 °C | 204.4 | 489.5 | 40.8 | 3.49 | 0.876 V | 0.254 | 1.05 | 0.30 | 50.1 |
| ss | 105 °C | 222.3 | 524.7 | 39.5 | 3.29 | 0.835 V | 0.250 | 1.07 | 0.33 | 50.0 |
| ff | −40 °C | 294.9 | 645.5 | 61.2 | 4.08 | 0.765 V | 0.311 | 1.19 | 0.52 | 50.1 |
| ff | 105 °C | 316.7 | 681.7 | 61.1 | 4.05 | 0.705 V | 0.312 | 1.19 | 0.61 | 50.1 |

The ss rows were run before the bench moved to the gear method.

## Design failures and fixes

The first delay inverters were 2 µm and 4 µm wide. At 1.6 mA the rail rose to 1.16 V and the base mirror ran out of headroom. The inverters are now 16 µm and 32 µm, and the base current was lowered to about 1 mA, which keeps `ctl` between 0.70 and 0.88 V over the corners. The ring therefore draws about 1.1 mA instead of the 2 mA budget.

With the mirror devices at 1 µm length, the `i_ring` node carried about 5 pF and took over 10 ns to settle after the start. The ring then drifted by about 1% inside the measuring window. The mirror now uses 0.26 µm devices, and the frequency is within 0.2% of its final value by the third nanosecond.

The bench first started the ring with an initial condition on ph0 and ph4. The operating point then charged the buffer coupling capacitors to the forced levels, and the duty cycle of the buffered clocks read 55% to 72% until they discharged, far beyond the transient. The ring is now kicked by a 100 ps current pulse from its own operating point, and the hold devices of the buffer are 1.5 µm long instead of 4 µm, so the coupled nodes settle within a few nanoseconds. The duty cycle reads 50.1%.

The first band table at ss and −40 °C gave a fine range of 2.95 band steps at the top band, because a binary load gives its largest step where the total load is smallest. The DAC unit was raised from 1.9 µA to 2.3 µA. The fine LSB is now about 0.15% of the frequency instead of the 0.06% that the plan proposed, and rounding to the nearest code leaves at most 0.08%.

Eight inverters in one even loop can hold a static pattern with ph0, ph2, ph4 and ph6 high. A run at ss and −40 °C that forces this pattern left it within the first period and oscillated at the normal band 0 frequency, so the latches are strong enough to prevent it.

At ff and −40 °C one transient stopped with a time step too small on a buffer output during start-up. The bench now integrates with the gear method, which costs about 20% more time.

In the .control section of ngspice, `>` and `<` are read as redirections, and a comparison written with them sent its result to a file named after the right-hand side. The bench uses `gt`, `lt` and `ge`.
