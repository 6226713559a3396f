# Ring oscillator and clock buffers

## Design

The ring is four pseudo-differential stages of CMOS inverters whose PMOS sources sit on a common rail, `ctl`. Output ph(k) is the inverse of ph(k+3), so ph(k) and ph(k+4) are the two outputs of stage k and each phase lags the one before it by an eighth of a period. A weak cross-coupled inverter pair (0.35 of the delay inverter) holds every pair complementary.

The rail is fed by current only. A reference of 43 PMOS fingers at `i_ring` carries the 50 µA that the bias block sinks, 1.16 µA a finger, and mirror fingers of the same size on the same gate copy it onto `ctl`: 700 as the fixed base and a 9-bit binary DAC of 1 to 256 fingers behind PMOS switches, with one 0.5 µm switch finger for each DAC finger. Every finger is 0.52 µm wide and 0.26 µm long, so one code is one finger and the DAC keeps its ratio to the base at every corner and temperature. The ring settles at the rail voltage that passes this current, so the frequency rises with the fine code and with any current that the phase detector pushes into `ctl`. A regulator drives the shared gate so that `i_ring` sits at `ctl`, and every finger then carries its share at any supply (Regulated mirror, below).

The finger counts follow from the band search and from the temperature move. The search runs at fine code 224, where the rail carries 924 fingers, 1.07 mA at 50 µA into the reference as the 8-bit DAC did at mid-scale, so the band table keeps its place. A code locked after the search lies up to half a band step (about 0.031 in ln f) from 224 and must then follow the ring's move of up to 0.14 in ln f between −40 and 105 °C at a fixed code (ss), so each side of code 224 needs about 0.19 in ln f. With 700 base fingers the current spans ln(1211/924) = 0.27 above code 224 and ln(924/700) = 0.28 below it, and the ring turns 0.73 to 0.84 of a ratio of currents into frequency. The base also sets the largest one-code step, one finger in 700 at code 0, against one in 619 before. A smaller base widens the range and the step together.

Over the corners and both temperature ends, ln(f(b, 511)/f(b, 224)) is at least 0.196 and ln(f(b, 224)/f(b, 0)) at least 0.207 at bands 0, 8 and 15, the mean LSB at band 8 is 0.082% to 0.093% of the frequency, and the largest one-code step of band 8 is 0.129%, at codes 0 to 1 at ss and −40 °C. The step is largest at code 0 because one finger is then the largest share of the current. At code 511 every mirror and DAC device is in saturation. The least V_SD − V_DSsat is 89.6 mV at ss and −40 °C, on the DAC fingers at band 15, whose switches drop about 10 mV, 196 mV at ff and 105 °C, on the reference, and 300 mV at ff and −40 °C (PSP's vsat over 20 to 30 ns at bands 0, 8 and 15, in a scratch deck of the bench circuit, ngspice, schematic). The 8-bit DAC gave 99 mV and 206 mV at its top code. The source of `mid` (16 fingers, 18.6 µA) keeps at least 0.58 V.

The reference, base, DAC and `mid` source now present 1270 fingers to `i_ring`, against 922 with the 8-bit DAC, and the node settles more slowly after the start. Band 8 at code 224, read over two periods from 6 ns, runs 1.32% above its frequency from 60 ns to 95 ns at tt and 27 °C and 0.90% at ss and −40 °C, where the 8-bit ring at code 128 read 0.67% and 0.69%. From 20 ns both read within 0.06% (scratch decks of the bench circuit, ngspice, schematic). The bench still reads from 6 ns. The fine range, the cover and the steps are ratios of passes read at the same time after the start, and f_low_mhz and f_high_mhz lie far inside their rows, but the absolute frequencies of the table below read up to about 1.3% high.

With the 8-bit DAC the fingers loaded `i_ring` with 1.36 pF, against 0.50 pF with the 7-bit DAC, and the reference's 0.68 mS gave it a time constant of 2.0 ns, against 1.2 ns (small-signal admittance at the bench's operating point, tt, 27 °C, band 8, code 128). A step from code 127 to 128 while that ring ran, driven through 100 Ω with a 50 ps edge, moved the frequency by up to 1% for one period, and the frequency was within 300 ppm of its final value from 8 ns and within 100 ppm from 12 ns after the step at tt and 27 °C, ss and −40 °C, and ff and 105 °C (scratch deck of the bench circuit, ngspice, schematic). The bench now steps the 9-bit ring across the carry of its top bit, from 255 to 256 (Fine carry).

The band code switches MIM loads on every output, and a set bit removes its load. The loads are binary, 1, 2, 4 and 8 units of 3.152 µm square. Each bit has one NMOS switch per stage, which joins the bottom plates of the loads on ph(k) and ph(k+4). Because the two outputs move in opposite directions, the joined plates carry only a common-mode ripple, and each output sees its whole load. A weak NMOS (0.15 µm by 1 µm) ties each joined pair to `mid`, a diode level of 0.27 to 0.43 V over the corners that a 16-finger mirror from `i_ring` (18.6 µA) feeds, and the joined plates swing by about ±0.2 V around it. A set bit turns its switch off and turns on a weak PMOS (0.15 µm by 1 µm) from each open plate to its own output, so the open plate follows that output from a few tens of mV above vss to the top of the swing. The hold gates are driven by inverters on `ctl`, and the hold wells sit on `ctl`, so an off hold sees little more than ctl across any pair. Over the corners, the fine range of every band is at least 7.08 of its own band steps.

Every band plate stays between the rails at every static code that the bench runs, at both temperature ends of every corner, with a least margin of 15.9 mV (tt, 105 °C). A band change while the ring runs takes an open plate far below vss (plate_margin_mv in the results below), and the ring does not meet the row `ring_plate_margin` for that reason (see Design failures and fixes). Note that the outputs themselves dip 16 to 22 mV below vss at the start of each rising edge, through the gate-drain capacitance of the delay inverters, and that the ripple of the joined plates moves the switch gates by up to 12 mV beyond the rails. A check of every terminal pair of every device of the ring with the 7-bit DAC (ngspice on the bench circuit, schematic, from 10 ns to 30 ns) at ff and −40 °C (bands 0, 8 and 15), ff and 105 °C (band 12), ss and −40 °C (band 0) and ss and 105 °C (band 11) read at most 1.269 V at ff with its 1.26 V supply and 1.152 V at ss with 1.14 V, both on a band inverter output, well under the 1.6 V of the lv model card. The bench now reads every terminal pair of every device of the 9-bit ring in each of its passes. The highest is 1.427 V at ss and −40 °C, across a band switch during a band change, and the outputs and inverters leave their rails much further during a band change than at a static code (Rails and terminal pairs).

Each clock buffer couples ph(k) and ph(k+4) through MIM capacitors onto two inverter chains. A diode-connected replica of the first inverter holds both coupled nodes at the trip point through long, weakly conducting transistors, so the crossings sit at the middle of the ring swing whatever the corner. A weak cross-coupled pair after the first stage pulls the two chains together, and the last stage drives the clock loads rail to rail.

## Lock over temperature

At a fixed code the ring moves by up to 15% between −40 and 105 °C (hot over cold ratios of 1.079 to 1.130 at tt, 1.094 to 1.150 at ss and 1.067 to 1.119 at ff over every band and code, on the parameter files of the 8-bit DAC). A code locked at one temperature end must follow that whole move, and the search can leave it up to half a band step (about 3.1%) from the search code. With the 8-bit DAC, ln(f(255)/f(128)) was 0.12 and ln(f(128)/f(0)) 0.15, so a lock half a band step above mid-scale at ss ran its fine code into the rail on a ramp to −40 °C (DR-4). Two fixes were weighed.

A band hop in lock steps the band by one when the fine code passes a threshold near a rail and shifts the integral path by that band step in fine codes. Band steps are ratios of frequency, while the DAC adds nearly the same current a code, so the shift must be converted from counts of both bands taken at the threshold's side of the DAC. One count of error in a 256-count window is already 0.39% of frequency, and a shift taken at mid-scale leaves 0.40 to 0.51%, against the 0.73 to 0.86% that the proportional path holds. Every hop would then spend about half of the loop's pull-in in one step, and band-pair windows long enough to halve the count error add about 4 µs of lock time.

A fine range that covers the move needs no mode change in lock and gives no phase hit, and its cost is a ninth DAC bit, 256 more mirror fingers and about 0.16 mA more at the top code (1.41 against 1.25 mA at 50 µA into the reference). Each side of the search code needs about 0.14 + 0.031 plus margin, 0.19 in ln f. The ring turns 0.73 to 0.84 of a ratio of rail currents into frequency, so 700 base fingers with a 9-bit DAC of 511 fingers give 0.27 in ln current on each side of code 224, and the largest one-code step, one finger in 700 at code 0, stays at 0.129% against the 0.16% of the row `ring_fine_step`. The wider range was chosen for these reasons. The search runs at code 224, the logarithmic centre of the DAC, rather than at 256. The row `ring_fine_cover` holds the result at both temperature ends of every corner, and the `edge` group of `make sweeps` ramps a lock made at every position across one band step through the whole move (`model-sweeps.md`).

## Regulated mirror

An amplifier in `ring_regulator` drives the shared gate of the reference, the base, the DAC and the `mid` source so that `i_ring`, the reference's drain, sits at `ctl`. Every finger then sees the same drain-source voltage, so the rail carries exactly 924/43 times the bias current at code 224 whatever the supply, and the finger ratio no longer spreads with the corner (0.90 to 1.03 of a reference finger before). A cascode or a series regulator does not fit, because the supply stands only 0.23 V above `ctl` at ss and −40 °C. Above the loop's bandwidth a 6 pF MIM capacitor from the gate to vdd holds the fingers' gate-source voltage. A finger's current follows that voltage about 20 times more steeply than its drain voltage, so the gate must track vdd closely against the fingers' gate-drain overlap to `ctl`.

| Device | Size | Reason |
|---|---|---|
| Input pair | NMOS 4 µm by 0.5 µm | `i_ring` on the diode side, so a rising `i_ring` lifts the gate, small on `i_ring` |
| Load | 34 mirror fingers a side | carries about a finger's share, so the output rests near the gate's running level when a high common mode takes the gain |
| Tail | rppd of about 8 kΩ into an NMOS diode of 16 µm by 1 µm, about 80 µA | flows from the first volts of the supply, bounded at every gate level |
| Tie | rppd of about 34 kΩ from `i_ring` to `ctl` | carries no current once settled, lowers the impedance of `i_ring` |
| Gate capacitor | MIM 64 µm by 64 µm, about 6 pF | holds the gate to vdd above the loop |
| Start-up | NMOS pull-down on the gate, released by a sense device on `i_ring` | at power-up the gate follows vdd and every finger is off |

The loop runs from the gate through the reference into `i_ring`, and with the opposite sign through the base and the ring's load into `ctl`, the amplifier's other input. At DC the path through `i_ring` is about five times stronger, because the ring loads `ctl` with 6.6 to 8.0 mS (measured, table below) against about 60 µS at `i_ring` with the tie (by hand). The gate node, at about 7.8 pF with the fingers' own 1.7 pF, sets the dominant pole. The ring's ports are unchanged. `ring` instantiates `ring_regulator` and `ring_mirror`, the source part, and keeps its stages in the top cell, so their nodes keep the names that `benches/ring.sp` probes.

`benches/ring_supply.sp` runs the ring at band 8 and code 224 with its four clock buffers and the samplers' clock devices, as `benches/ring.sp` does, from one supply for the ring, the buffers and the loads, while the 50 µA of the bias current sits on a quiet rail of its own. Seven transients read the running ring 40 ns after the start: with 0 and ±10 µA into `ctl` through 10 kΩ (the frequency gain per ampere into the stages and their load at `ctl`, with the mirror's own move read from the ring's supply current), with every supply 3% above and below (`vdd_sensitivity_pct_per_v`), with a 10 mV step of every supply at 40 ns (each period weighed against the same period of the 0 µA pass, which holds the same start-up drift, and the period that holds the step counted in the peak and the settling), and with every supply and the bias current ramped from 0 V in 20 ns (`startup_ns`, from the first period after which every period stays within 1% of the running frequency). The source part alone then sits at the running `ctl`, loaded by the measured conductance, with every one of its supplies driven by the AC source. Its current into the load times the frequency gain over the running frequency gives the pushing through the mirror's current path, printed as `pushing F_MHZ PCT` from 0.1 to 40 MHz, and `supply_pushing_pct_per_v` is the largest value from 0.1 to 10 MHz. The ring stages' and clock buffers' own supply paths (the band-switch gates driven from vdd, the plate holds and the buffers) are not in this figure. The loop is opened at the gate with a voltage and a current probe (Tian's method), with the measured load on `ctl`, so the path through `ctl` stays in the loop. A figure that cannot be read prints a failing value and adds to `measure_failures`, which a row holds at 0. Through `signoff sim` on two cores with both temperature ends side by side, the bench took 634 CPU s at tt (5 min 24 s), 585 CPU s at ss (4 min 56 s) and 720 CPU s at ff (6 min 10 s) on a machine shared with other runs, and its time-out of 40 minutes leaves room for three corners on two loaded cores.

`tests/test_ring_supply.py` runs the bench on a stand-in ring whose frequency integrates to its phase, with a known gain and load at `ctl`, a known static pushing and a high-passed supply term of 15 ns, and on a stand-in source part with a known supply transfer and a known two-pole loop. The gain and load must read within 1%, the static pushing within 0.05 %/V, the step peak with its sign, the settled excursion and the settle time of 15 ln 10 ns within 3 ns, and the start-up within 3 ns of the closed form. A pushing that rises to 10 MHz and one that falls from 0.1 MHz must each give every grid line within 1% and their own largest value, and loops with a second pole at 10 MHz and 2 MHz must give their crossover within 2% and their margin within 1°. A clock that never toggles must fail every figure, and a ring that never starts with a source part held 50 mV off `ctl` must give three failed measures.

The table gives the figures of `signoff sim signoff/rx.toml ring_supply` at each corner (schematic). The pushing at 4 MHz is interpolated on the printed grid between 3 and 5 MHz. The step figures are per 10 mV, so 0.1% is 10 %/V.

| Corner | Temperature | f_run_mhz | Gain (Hz/A) | Load (mS) | Pushing, largest to 10 MHz (%/V) | At 4 MHz (%/V) | Static (%/V) | Crossover | Phase margin | Step peak | Settled | Settle | Start-up |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | −40 °C | 389.3 | 2.92e11 | 7.93 | 4.99 | 2.12 | −0.45 | 110.7 MHz | 55.8° | 0.517% | −0.006% | 2.3 ns | 38.3 ns |
| tt | 105 °C | 409.1 | 2.94e11 | 6.72 | 5.13 | 2.14 | −0.56 | 75.7 MHz | 61.4° | 0.322% | −0.002% | 3.3 ns | 43.4 ns |
| ss | −40 °C | 343.4 | 2.66e11 | 7.85 | 8.46 | 3.85 | 3.67 | 82.9 MHz | 64.6° | 0.508% | 0.035% | 4.3 ns | 49.3 ns |
| ss | 105 °C | 358.5 | 2.63e11 | 6.59 | 8.28 | 3.65 | 1.32 | 57.6 MHz | 68.2° | 0.582% | 0.013% | 5.4 ns | 57.3 ns |
| ff | −40 °C | 437.1 | 3.28e11 | 8.04 | 3.79 | 1.58 | −1.22 | 134.4 MHz | 50.5° | 0.265% | −0.013% | 5.0 ns | 29.4 ns |
| ff | 105 °C | 463.8 | 3.21e11 | 6.98 | 3.97 | 1.65 | −0.39 | 90.1 MHz | 57.9° | 0.240% | −0.007% | 86.7 ns | 36.7 ns |

The table comes from the cell before its DAC code inverters grew (Fine carry) and from the deck before its operating-point changes (Operating points of the supply bench). The whole CI run of 1159c02 (schematic) reads, at tt, ss and ff and −40 and 105 °C in turn: pushing to 10 MHz 4.98, 5.06, 8.45, 8.33, 3.60 and 3.96 %/V, static pushing −0.40, −0.06, 3.72, 1.34, −1.38 and −0.61 %/V, phase margin 55.8, 61.4, 64.6, 68.2, 50.5 and 57.9° at 110.7, 75.7, 82.9, 57.6, 134.7 and 90.0 MHz, step peak 0.52, 0.32, 0.50, 0.57, 0.27 and 0.23%, and start-up 38.3, 43.4, 49.3, 57.3, 29.4 and 36.8 ns, with no failed measure.

Every pushing grid rises with frequency, so the largest value is the one at 10 MHz, where the loop gain has fallen to about 6 (ss, 105 °C) to 17 (ff, −40 °C) in scratch runs of the source part with a load of 8 mS (ngspice, schematic). At ss the figure is 8.3 to 8.5 %/V against the 10 %/V of the row `ring_supply_pushing`. The DC pushing is 0.5 to 1.9 %/V on the AC run, and the static passes read −1.2 to 3.7 %/V. The step's peak falls in the period that holds its 50 ps edge, 0.24% to 0.58% for 10 mV, far above the loop's bandwidth, and the excursion is back within 10% of its peak from the settled value 2 to 6 ns later. At ff and 105 °C the settled excursion (−0.007%) lies inside the reading noise of a single period (about ±0.03% at 2.2 ns with 10 ps steps), so the settle figure of 86.7 ns reads the last noise excursion, and the trace is inside that noise 2 ns after the step. Every ring started from 0 V within 60 ns, and at every operating point of the source part `i_ring` sat within −1.1 to +2.6 mV of `ctl`.

The amplifier's gain is lost when both inputs stand near vdd, which is where the operating point of a ring that does not run yet puts them (`ctl` about 1.12 V at ss and −40 °C). The gate then starts 34 mV below its running level, and the ring draws 11% more than its running current 6 ns after the start, 3% at 8 ns, and its running current from about 10 ns (scratch deck of the bench circuit at ss and −40 °C, ngspice, schematic). `benches/ring.sp` reads its passes from 6 ns, so its absolute frequencies now read higher than the settled ring, while its ratios of passes read at the same time still cancel the start.

The ring rows before and after the regulated mirror follow (`signoff sim signoff/rx.toml ring --corner tt`, `--corner ss` and `--corner ff`, schematic, before from the Results below).

| Corner | Temperature | f_low_mhz | f_high_mhz | overlap_min_mhz | Fine range in band steps | fine_step_max_pct | fine_cover_min_pct | ctl_gain_mhz_per_ua | i_ring_ma | f_mid_mhz | plate_margin_mv |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | −40 °C | 217.1 → 226.1 | 646.4 → 687.8 | 125.3 → 141.1 | 8.03 → 8.50 | 0.1244 → 0.1322 | 10.93 → 18.11 | 0.293 → 0.295 | 1.17 → 1.44 | 372.6 → 393.2 | −421.4 → −415.6 |
| tt | 105 °C | 246.9 → 243.6 | 692.5 → 698.5 | 129.7 → 137.6 | 7.50 → 8.62 | 0.1159 → 0.1217 | 8.98 → 15.73 | 0.288 → 0.304 | 1.21 → 1.41 | 412.8 → 411.9 | −362.8 → −367.2 |
| ss | −40 °C | 169.1 → 193.1 | 550.6 → 711.2 | 99.9 → 144.9 | 7.50 → 8.90 | 0.1293 → 0.1360 | 9.10 → 18.67 | 0.267 → 0.339 | 1.06 → 1.43 | 300.6 → 356.9 | −439.1 → −433.6 |
| ss | 105 °C | 197.1 → 207.3 | 598.0 → 733.2 | 106.5 → 156.6 | 7.08 → 9.58 | 0.1209 → 0.1279 | 6.28 → 23.44 | 0.265 → 0.360 | 1.13 → 1.41 | 340.7 → 373.6 | −400.8 → −394.9 |
| ff | −40 °C | 269.8 → 261.8 | 744.5 → 744.1 | 153.0 → 160.5 | 8.80 → 9.47 | 0.1211 → 0.1305 | 12.64 → 17.47 | 0.316 → 0.311 | 1.27 → 1.49 | 449.3 → 442.3 | −399.2 → −392.9 |
| ff | 105 °C | 303.7 → 285.3 | 784.1 → 755.7 | 154.2 → 156.0 | 8.97 → 9.35 | 0.1152 → 0.1189 | 9.50 → 14.33 | 0.312 → 0.329 | 1.29 → 1.46 | 491.1 → 466.9 | −339.2 → −335.6 |

Every row that the ring met before is met again, and `ring_plate_margin` is missed as before. The temperature move at a fixed code shrinks, because the finger ratio no longer falls at the cold end, so the fine cover roughly doubles. The figures of `benches/ring.sp` are read 6 ns after the start, where the regulated ring still runs fast (above), and the middle frequency read there is 3.9% (ss, −40 °C) and 1.2% (ff, −40 °C) above the settled one that `benches/ring_supply.sp` reads at 40 ns. The ctl gain rises at ss, because the regulated mirror passes no part of a current pushed into `ctl`, and i_ring_ma now holds the regulator's tail of about 80 µA.

## Testbench

`benches/ring.sp` runs the ring, the four buffers, the clock devices of one sampler per clock (its tail switch and four precharge devices, see Bench cost below) and stand-ins for the flop and wire loads. Every code pin is driven through 100 Ω. The bench measures every band at fine codes 0 and 511, each in a transient of 6 ns settling and two to three periods of buffered clock, then band 8 at the search code 224 with 0 and ±10 µA into `ctl`, and then both codes of five one-code steps of band 8 (0 and 1, 127 and 128, 255 and 256, 383 and 384, 510 and 511), each code in its own pass from its own operating point. The step passes step at 10 ps and read exactly five periods from the first rising edge after 6 ns, because the frequency still falls by a few tenths of a percent across the window and a step is only a thousandth of it. Each step pass ends 6.3 periods after settling, at the frequency that its code would have if every code multiplied the frequency by the same ratio between codes 0 and 511 of band 8. That estimate lies below the ring's frequency, because ln f bends down towards code 511, and the run is cut only after the last edge that the pass reads. Bands 0, 8 and 15 are then measured at code 224, once at the deck's temperature and once at the corner's other temperature end. In the measuring window of every pass the bench also reads the lowest and highest level of all 32 band plates. You run it with

    signoff sim signoff/rx.toml ring --corner tt

which covers −40 and 105 °C at that corner. The deck carries no solver options. Method and tolerances come from `benches/solver.toml` through the corner header, as for every deck.

The passes at the other temperature end set `option temp` before their transient and set the deck's temperature back after it. The deck reads its own temperature from a B-source on `temper`. At tt the passes at 105 °C in the −40 °C run gave 309.105 MHz for band 0 and 564.501 MHz for band 15, exactly what the 105 °C run read in its own passes, and band 8 gave 412.53 against 413.23 MHz, because its window was sized from that run's own code-0 frequency. The other way round, bands 8 and 15 matched exactly and band 0 read 276.18 against 275.74 MHz.

Six further passes change the band code at 8 ns while the ring runs at fine code 224, with 50 ps edges at the sources of the same 100 Ω drivers: 0 to 15, 15 to 0, 8 to 12, 12 to 10, 7 to 8 and 8 to 7. Each runs for 30 ns after the change and reads all 32 plates over that whole window. Its clock is timed over the last 10 ns, and a pass whose clock does not run there counts as a failed measure.

The ring's supply pushing is measured by `benches/ring_supply.sp` (see Regulated mirror below).

In each of the 57 passes ahead of the supply passes the bench also reads how far the eight outputs leave their own rails, vss and `ctl`, and how far the band inverters (`band_n0` to `band_n3`, on vdd) and the hold gate inverters (`gate_n0` to `gate_n3`, on `ctl`) leave theirs, from 6 ns to the end of the pass. Right after each of these transients it writes every vector of the pass to `ring_pass_N.raw`. The bench's post script, `benches/ring_stress.py`, reads the ring subcircuit from the netlist that signoff hands the bench, follows every MOSFET inside `Xring`, through any subcircuit below it, to the bench's nets, and takes |vgs|, |vgd|, |vds|, |vdb| and |vsb| of each device over the same time in every pass. It removes each pass file once read (about 9 MB a pass). A device that the ring gains is judged with no change to the bench, and a net that a pass file lacks fails the figure.

The post script then reruns the band change that set the worst plate, as the deck names it, with the bulk of every NMOS on a plate (the band switches and the ties to `mid`) led through one 0 V source, for 100 ns after the change. From that run it prints the bulk charge into those devices from the change to the end of the run, the highest terminal pair of any device on a plate (switches, ties and holds) over the same time, and the time after the change from which every plate stays above −0.1 V.

After its passes the bench steps the fine code from 255 to 256 at band 8 while the ring runs, at 20 ns with 50 ps edges, and runs the same circuit once more with 255 held, both at 20 ps. The held run is needed because the ring still drifts by about 0.2% after 20 ns from its start at ss and −40 °C, more than one code. Twelve rising edges of ck0 from 2.5 periods before the step are read in both runs. The settled step is the ratio of the two runs' last six periods, which start two periods or more after the step. Over the last two periods alone, the scatter of single edges moved it by up to 0.04% (0.047% against the 0.081% of the one-code step pass at tt and −40 °C). The ideal step follows the held run up to 20 ns and then gains on it by that ratio times the time since the step. The frequency hit is the largest deviation of a single period of the stepped run from the held run's period shortened by the settled step, and the phase hit is the lag of the stepped run's last edge behind the ideal step, in UI of 625 ps, positive when the ring falls behind.

| Figure | Meaning |
|---|---|
| f_low_mhz | band 0, fine code 0 |
| f_high_mhz | band 15, fine code 511 |
| overlap_min_mhz | least of f(b, 511) − f(b+1, 0) over the 15 band pairs |
| fine_range_min_band_steps | least fine range of a band, ln(f(b, 511)/f(b, 0)) over ln(f(b+1, 0)/f(b, 0)), with the step from band 14 for band 15 |
| fine_lsb_pct | mean LSB of band 8, exp(ln(f(8, 511)/f(8, 0))/511) − 1, in percent |
| fine_step_max_pct, fine_step_min_pct | largest and smallest of the five one-code steps of band 8, f(8, c+1)/f(8, c) − 1, in percent |
| fine_cover_min_pct | least cover of bands 0, 8 and 15, defined below |
| f_mid_mhz, v_ctl, i_ring_ma, i_clkbuf_ma | band 8, fine code 224 |
| ctl_gain_mhz_per_ua | frequency change per µA pushed into ctl at band 8 and code 224, from ±10 µA |
| duty_pct, clkb_skew_ps, phase_error_ps | ck0 duty cycle, ck4 falling edge against ck0 rising edge, worst phase spacing error of ck1 to ck7 |
| plate_margin_mv | least distance of any band plate from the nearer rail, min(V, vdd − V), over the windows of the 57 passes |
| phase_overshoot_mv | farthest excursion of ph0 to ph7 below vss or above `ctl` over the 57 passes, from 6 ns to the end of each |
| band_overshoot_mv | farthest excursion of `band_n0` to `band_n3` past vss or vdd and of `gate_n0` to `gate_n3` past vss or `ctl`, over the same times |
| carry_freq_hit_pct | largest deviation of one period from the settled frequency after the fine code steps from 255 to 256 at band 8, in percent |
| carry_phase_hit_ui | lag of the ring behind an ideal step to the new frequency at the end of the carry run, in UI of 625 ps |
| terminal_pair_max_v | highest magnitude of vgs, vgd, vds, vdb or vsb of any MOSFET inside the ring over the 57 passes (post script) |
| plate_bulk_charge_fc | charge into the bulks of the NMOS devices on the plates from the worst band change to 100 ns after it, positive into the bulk terminals (post script) |
| plate_pair_max_v | highest terminal pair of any device on a plate over that run (post script) |
| plate_recovery_ns | time from that change until every plate stays above −0.1 V (post script) |

The cover of a band b is read in 100 ln units (percent of log range). Its upper side is 100 ln(f(b, 511)/f(b, 224)), its lower side 100 ln(f(b, 224)/f(b, 0)), its half step is half the larger of its band steps at codes 0 and 511 (from band 14 for band 15), and its move m is 100 ln of its frequency at code 224 at the other temperature end over that at the deck's temperature. A ring that runs faster at the other end (m > 0) must be pulled down by the code, so the cover is the lesser of (lower side − half step − m) and (upper side − half step), and a slower ring takes |m| from the upper side instead. The row `ring_fine_cover` asks for at least 2 at both temperature ends, which leaves a margin over the locked code's half step and the whole move. Bands 0, 8 and 15 stand for the table, because 13 more passes at code 224 would cost about 4 CPU minutes a corner (see Bench cost).

A measure that fails sets f_low_mhz to 10000, f_high_mhz to 0, overlap_min_mhz to −1000, fine_range_min_band_steps to −1 and fine_cover_min_pct to −100, so that all five rows fail together. A band step that does not rise also sets the fine range to −1. A one-code step that does not rise, or a pair that lost a measure, sets fine_step_max_pct to 100, so the row `ring_fine_step` fails, and a lost measure enters fine_step_min_pct as −100. Both step figures are printed only when both passes of all five pairs were run, and otherwise the bench prints step_failures in their place.

A plate is counted only in a pass whose clock was timed and only when both of its measures succeeded. Unless all 32 plates of all 57 passes were counted, the bench prints plate_failures, the number that were not, in place of plate_margin_mv, so the row `ring_plate_margin` fails for want of its figure.

The rail figures are printed only when all 16 watched nodes of all 57 passes were read, and otherwise the bench prints rail_failures. A missing node is also an ngspice error, which voids the run in signoff. The carry figures need the frequency of code 255 from its step pass and all twelve edges of both runs, and otherwise the bench prints carry_failures. The post script prints terminal_pair_failures when the netlist holds no ring with a MOSFET, when the run log and the pass files disagree in number, or when a pass file is cut short or lacks a net, plate_probe_failures when the deck names no worst change, no NMOS touches a plate or the probe run fails, and plate_recovery_failures when a plate is still below −0.1 V 100 ns after the change.

`tests/test_ring_bench.py` runs the bench on a stand-in ring whose plates have known levels: 45 mV from vss on one plate at band 15 and fine code 511 and 80 mV from vdd on another at band 0, the same distances on the opposite rails and plates, a plate 30 mV below vss at band 8 and fine code 224, a plate 30 mV below vss only in the last 2 ns of the change from band 0 to 15, a missing plate, and a clock that never toggles. The stand-in's frequency rises by 0.1% of 400 MHz a code, by 4% (in ln) a band, and the step tests add known jumps to it: a large step at codes 0 to 1 with a small one at 510 to 511, the same in the opposite order, a step that falls at 127 to 128, and a ring that stops at code 384. Each must give its largest and smallest step within 0.002%, or the failing values. For the cover, the stand-in's frequency grows with the temperature by a set slope for each band. A ring with no move, one that speeds up and one that slows down between 27 and 105 °C, and one in which band 0 moves twice as far as bands 8 and 15, then band 15, must each give the cover of the closed form within 0.05, and a ring that stops at band 15 and code 224 at the other end only must give −100 and one failed measure.

The stand-in also drives `ctl` at 1.25 V, 50 mV above its own vdd, and gives the band and hold gate inverters levels that follow their band pins, so a figure read against the wrong rail reads 50 mV or more. The rail tests put an output 25 mV below vss at the bottom code beside another 10 mV above `ctl` at the top code, the same the other way round, a band inverter 12 mV above vdd beside a hold gate inverter 8 mV below vss, the same the other way round, and a missing hold gate inverter, which must withhold both figures. For the carry the stand-in's phase is its frequency times the time, so the step moves its edges by a known amount, and a faster and a slower code 256 must each give the frequency and phase hit of the closed form within 0.01% and 0.0005 UI, with opposite signs. A ring that stops at code 256 after the step must withhold both. Two NMOS devices on nodes that rise to 1.45 V and 1.30 V, at the top and bottom codes and the other way round, must give 1.45 V on the right device, and a band switch between two plates whose gate rises 1.5 V high late in the change from band 0 to 15 must give 1.2 V in both the pass check and the probe. In that run one plate sits at −0.2 V from 9 to 20 ns, so the recovery must read 12 ns. A stand-in with no MOSFET must withhold every device figure. Further tests without a simulation cover the parts of the post script: devices found through a nested subcircuit, a deck with no ring, the worst pair and the recovery in both orders, a plate still low at the end, the bulk charge, the probe's netlist edit, and a missing and a cut-short pass file.

The plates are read apart from the frequencies, the steps only at the deck's own temperature and the cover from both ends, so one deck run carries a plate shape, a step shape and a cover shape together. The test makes eight runs of the deck, where it made one for each of 17 shapes before. A lost measure fails every frequency figure, so the clock that never toggles and the ring lost at the other temperature end each have a run of their own. The stand-in works out its frequency once, on a node of its own, for the eight phases to share.

On two cores, `python3 -m pytest -q tests/test_ring_bench.py` took 19 min 54 s and 2215 CPU s with 17 runs, and 4 min 27 s and 498 CPU s with eight (19 tests). With the rail, carry and device shapes it takes 3 min 33 s and 409 CPU s for 44 tests, on a quieter machine. One run of the present deck costs 111 CPU s on the stand-in that repeated the frequency in every phase and 67 CPU s on the one that shares it, and the deck's shorter step passes cut the rest, from about 130 CPU s a run before.

## Bench cost

Almost all of a run's CPU time is device evaluation. In a one-pass copy of the deck at tt and −40 °C, loading the matrix (1097 equations, about 290 PSP devices) took 10.1 of the 10.9 s of analysis, and factoring and solving took 0.5 s. Most passes also start from an operating point that needs dynamic gmin stepping, about 170 Newton iterations or 0.4 s. The cost of a pass therefore follows its simulated time at its step. The passes of the bench as it stood before the supply figure are listed below, from `signoff sim signoff/rx.toml ring --corner tt` with ngspice's transient counts printed after every pass (schematic, each temperature point on its own core). The seconds are ngspice's transient analysis time, which is elapsed time, so they hold only for a process that has its core to itself.

| Passes | Step | Count | Simulated ns | Time points | Newton iterations | Seconds | Share |
|---|---|---|---|---|---|---|---|
| Both fine ends of every band | 40 ps | 32 | 485.6 | 15,323 | 71,427 | 152.3 | 30% |
| Band 8 at code 224, 0 and ±10 µA into `ctl` | 20 ps | 3 | 46.0 | 2,352 | 9,188 | 20.4 | 4% |
| One-code steps of band 8 | 10 ps | 10 | 293.3 | 29,530 | 100,502 | 243.6 | 47% |
| Bands 0, 8 and 15 at code 224, both ends | 40 ps | 6 | 99.8 | 3,028 | 14,138 | 29.7 | 6% |
| Band changes | 40 ps | 6 | 228.0 | 6,947 | 33,121 | 67.1 | 13% |
| All | | 57 | 1152.6 | 57,180 | 228,376 | 513.1 | |

These are the passes at tt and −40 °C. At 105 °C the steps took 42% of 466 s, and at ss 51% and 52% of 560 s and 549 s.

The one-code step passes now end 6.3 periods of their own code after settling, instead of 6.5 periods of 0.95 times the frequency at code 0. Their reads end at the sixth rising edge, so the points that they read are those of the longer run, and every figure of both temperature ends at tt and ss came out the same to the last printed digit. The step passes of tt and −40 °C simulate 232.4 ns instead of 293.3 ns. The two supply passes add 30.7 ns at 20 ps.

| Run | Bench | Passes | Simulated ns | Newton iterations | CPU s |
|---|---|---|---|---|---|
| tt, −40 °C, plain ngspice on the deck that `signoff sim` wrote, both benches side by side on their own cores | before | 57 | 1152.6 | 228,376 | 530.6 |
| the same | after | 59 | 1122.4 | 213,400 | 502.8 |

The shorter step passes saved 46 of the 531 CPU s at tt and −40 °C (9%), and the supply passes cost 16 s, so the bench costs 5% less than before with one figure more. Through `signoff sim signoff/rx.toml ring` on two cores, with both temperature ends side by side, tt took 1005 CPU s (8 min 48 s) and ss 964 CPU s (8 min 35 s), against 1056 CPU s (9 min 55 s) for ss before, when scratch runs shared the two cores for part of the time. ff took 1082 CPU s (9 min 48 s) on a machine loaded by other runs, and gave the figures of the Results tables to their last printed digit. The bench keeps its time-out of 60 minutes, which is about three times a run at half a core.

Every figure that the bench printed before is printed again with the same value at both temperature ends of tt and ss (`signoff sim signoff/rx.toml ring --corner tt` and `--corner ss` before and after, schematic).

| Figure | tt, −40 °C | tt, 105 °C | ss, −40 °C | ss, 105 °C |
|---|---|---|---|---|
| measure_failures | 0 | 0 | 0 | 0 |
| f_low_mhz | 217.06 | 246.88 | 169.083 | 197.056 |
| f_high_mhz | 646.381 | 692.47 | 550.629 | 597.95 |
| overlap_min_mhz | 125.319 | 129.698 | 99.8662 | 106.488 |
| f_mid_mhz | 372.602 | 412.797 | 300.605 | 340.665 |
| i_ring_ma | 1.16874 | 1.21414 | 1.05852 | 1.12802 |
| i_clkbuf_ma | 0.401022 | 0.467427 | 0.296329 | 0.341217 |
| v_ctl | 0.819334 | 0.77513 | 0.868168 | 0.836035 |
| ctl_gain_mhz_per_ua | 0.292836 | 0.288004 | 0.266804 | 0.26547 |
| duty_pct | 49.9463 | 49.9126 | 50.1238 | 49.9148 |
| clkb_skew_ps | −2.615 | −7.349 | −2.147 | −9.872 |
| phase_error_ps | 6.36037 | 7.28925 | 5.98075 | 10.5722 |
| fine_range_min_band_steps | 8.02693 | 7.50088 | 7.49633 | 7.08258 |
| fine_lsb_pct | 0.091468 | 0.0847226 | 0.0928761 | 0.0867683 |
| fine_cover_min_pct | 10.9291 | 8.98113 | 9.1046 | 6.28435 |
| ring_swing | 0.86526 | 0.811704 | 0.915232 | 0.878561 |
| fine_step_max_pct | 0.124388 | 0.115945 | 0.129267 | 0.120868 |
| fine_step_min_pct | 0.0684755 | 0.0637055 | 0.069665 | 0.0659824 |
| plate_margin_mv | −421.426 | −362.763 | −439.145 | −400.789 |

The rail reads, the pass files and the two carry runs add 36.0 CPU s to the deck at ss and −40 °C (349.2 against 313.2 CPU s), and the post script takes 18.5 CPU s after it, together 54.5 CPU s or 17% (plain ngspice on the deck that `signoff sim` wrote, the decks before and after side by side on their own cores). The carry runs simulate about 53 ns each at 20 ps, and the post script's probe run 108 ns at 40 ps. The pass files hold about 500 MB at each temperature point until the post script removes them. Through `signoff sim signoff/rx.toml ring` on two cores, both temperature ends with the post script took 653 CPU s at tt (5 min 41 s), 684 CPU s at ss (5 min 58 s) and 628 CPU s at ff (5 min 33 s), on a quieter machine than the runs above.

The bench cannot be halved without changing what its figures read. The ten step passes at 20 ps moved the steps of tt and −40 °C by −0.011% to +0.004% (the step from 510 to 511 from 0.0685% to 0.0578%), and a five-period average over all eight clocks instead of ck0 left them up to 0.0056% away, against the 0.0015% that 10 ps gave on the 8-bit ring (scratch copies of the deck at tt, ngspice, schematic). A shorter settling moves every frequency with the start-up drift, which is still 1.32% at 6 ns. Two codes or two bands in one transient would read the second one at another time after its start, where the drift differs, while the fine range, the cover and the steps are ratios of passes read at the same time after the start. The six band changes are kept as they are for the row `ring_plate_margin`, which reads them.

The clock loads are the one lever left that the measurements above do not rule out. In a four-pass copy of the deck at tt and −40 °C (bands 0 and 1 at both fine ends), run side by side with the same copy without the 32 load devices and eight wire capacitors, the loads took 24% of the CPU time (33.3 against 25.4 s) and 8% of the Newton iterations. Without them the four frequencies moved by −0.12% to −0.002% (360.206 to 359.786 MHz at band 1, code 511), so the loads cannot simply go. One inverter of the same total width in place of each clock's two load inverters saved nothing (39.3 against 39.2 CPU s, side by side on a busier machine), so the number of load devices is not what costs the time. A cheaper load that keeps each clock's gate charge would have to be checked at every corner against the figures above before it replaces them.

The cost figures that follow are those of the bench before the step passes were shortened.

The 57 passes of the bench on the 9-bit ring took 1438, 1442 and 1675 CPU s at tt, ss and ff for the two temperature points of each corner, run side by side (752 s, 783 s and 963 s of wall time on a busy machine, where each point runs in its own process). The 45 passes of the previous bench on the 8-bit ring took 624 and 625 CPU s at tt and −40 and 105 °C, 1250 CPU s for the corner, run alone one after the other while the new bench ran beside it (plain ngspice on the same headers). The new bench thus costs about 15% more at tt. A pass at code 224 and 40 ps simulates 16 to 20 ns and costs about 10 CPU s (0.46 to 0.62 CPU s per ns in scratch runs of the same circuit), so the 13 bands left out of the cover would add about 4 CPU minutes a corner. Note that the slowest point, ff, took 963 s of wall time against a limit of 20 minutes for the bench.

The figures below were taken on the ring as it was before its band loads were rebuilt and before the 8-bit DAC (see Design failures and fixes), and they were not run again.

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

Every point below is on the schematic, with the samplers' clock devices as loads, from `signoff sim signoff/rx.toml ring --corner tt`, then `--corner ss` and `--corner ff`, each of which runs both temperature ends. Band 8 at fine code 224 gives the middle figures.

| Corner | Temperature | f_low_mhz | f_high_mhz | overlap_min_mhz | Fine range in band steps | fine_cover_min_pct | plate_margin_mv | f_mid_mhz | v_ctl | ctl_gain_mhz_per_ua | i_ring_ma | i_clkbuf_ma | duty_pct |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | −40 °C | 217.1 | 646.4 | 125.3 | 8.03 | 10.93 | −421.2 | 372.6 | 0.819 V | 0.293 | 1.17 | 0.40 | 49.9 |
| tt | 105 °C | 246.9 | 692.5 | 129.7 | 7.50 | 8.98 | −365.7 | 412.8 | 0.775 V | 0.288 | 1.21 | 0.47 | 49.9 |
| ss | −40 °C | 169.1 | 550.6 | 99.9 | 7.50 | 9.10 | −439.2 | 300.6 | 0.868 V | 0.267 | 1.06 | 0.30 | 50.1 |
| ss | 105 °C | 197.1 | 598.0 | 106.5 | 7.08 | 6.28 | −401.3 | 340.7 | 0.836 V | 0.265 | 1.13 | 0.34 | 49.9 |
| ff | −40 °C | 269.8 | 744.5 | 153.0 | 8.80 | 12.64 | −398.8 | 449.3 | 0.768 V | 0.316 | 1.27 | 0.55 | 49.9 |
| ff | 105 °C | 303.7 | 784.1 | 154.2 | 8.97 | 9.50 | −337.7 | 491.1 | 0.715 V | 0.312 | 1.29 | 0.65 | 49.9 |

The fine DAC figures of the same runs follow. The least fine range is ln(f(b, 511)/f(b, 0)) of the band that gives the least, from the band table that the bench prints. The two sides are the least over bands 0, 8 and 15 of ln(f(b, 511)/f(b, 224)) and ln(f(b, 224)/f(b, 0)), and the moves are 100 ln of the frequency at code 224 at the other temperature end over that at the deck's own.

| Corner | Temperature | fine_lsb_pct | Least fine range | Band | Least side above 224 | Least side below 224 | Move of bands 0, 8, 15 | fine_step_max_pct | fine_step_min_pct |
|---|---|---|---|---|---|---|---|---|---|
| tt | −40 °C | 0.0915 | 0.4429 | 15 | 0.218 | 0.225 | +11.4, +9.7, +8.3 | 0.1244 | 0.0685 |
| tt | 105 °C | 0.0847 | 0.4191 | 15 | 0.204 | 0.215 | −11.3, −9.9, −8.3 | 0.1159 | 0.0637 |
| ss | −40 °C | 0.0929 | 0.4626 | 15 | 0.227 | 0.235 | +13.6, +12.3, +10.1 | 0.1293 | 0.0697 |
| ss | 105 °C | 0.0868 | 0.4254 | 15 | 0.208 | 0.217 | −13.8, −12.1, −10.1 | 0.1209 | 0.0660 |
| ff | −40 °C | 0.0903 | 0.4359 | 15 | 0.209 | 0.227 | +9.9, +8.6, +6.3 | 0.1211 | 0.0665 |
| ff | 105 °C | 0.0824 | 0.4036 | 15 | 0.196 | 0.207 | −9.9, −8.4, −6.4 | 0.1152 | 0.0613 |

The rows `ring_low`, `ring_high`, `ring_overlap`, `ring_fine_range`, `ring_fine_step` and `ring_fine_cover` hold at both temperature ends of every corner. The row `ring_plate_margin` is missed at every point, because of the band changes (table below). The table reaches 10.7% below 340 MHz (303.7 MHz) and 19.7% above 460 MHz (550.6 MHz) at every point, and the bands are monotonic with overlap. Each side of code 224 spans at least 0.196 in ln f (ff, 105 °C, above the code), and the least cover is 6.28 (ss, 105 °C, band 0, whose move of 13.8 is the largest). At every point the largest step is the one from code 0 to 1, and the steps shrink towards code 511 as the current grows.

Against the 8-bit ring at its mid-scale code 128, the middle frequency at code 224 moved by +1.4% at tt and −40 °C (367.5 to 372.6 MHz), +1.4% at ss and −40 °C and +1.5% at ff and −40 °C, and i_ring_ma by 1% to 2%, of which 0.7% is the ratio of 924 fingers over 43 to 747 over 35. Band 0 at code 0 fell by 5.8% to 6.5% and band 15 at code 511 rose by 9.7% to 11.6%, as the wider fine range reaches further at both ends. The middle frequency spreads over the corners from 300.6 to 491.1 MHz. A mirror finger at the ring's V_SD carries 0.90 (ss, −40 °C) to 1.03 (ff, 105 °C) times a reference finger (DC operating points in ngspice, 8-bit ring).

The ring's supply pushing at band 8 and code 224, vdd_sensitivity_pct_per_v, reads 48.9 %/V at tt and −40 °C, 30.9 %/V at tt and 105 °C, 67.9 %/V at ss and −40 °C, 43.1 %/V at ss and 105 °C, 39.3 %/V at ff and −40 °C and 25.4 %/V at ff and 105 °C (`signoff sim signoff/rx.toml ring` at each corner with the supply passes, schematic). At ss and −40 °C the ring ran at 293.4 MHz with 1.106 V and 307.3 MHz with 1.174 V, against 300.6 MHz at 1.14 V. A 10 mV move of the ring's supply thus moves the ring by 0.25% to 0.7%, three to seven fine codes. The cold end, where `ctl` sits higher and leaves the mirrors less headroom, pushes most. The figure is read at DC, on the ring before its mirror was regulated.

The least plate margin of the static passes and of each band change follows, in mV, from the runs of Rails and terminal pairs, with the fine pins on pulse sources (plate_margin_mv above comes from the same runs). Every change that sets a bit takes an open plate 0.32 to 0.44 V below vss.

| Corner | Temperature | Least static margin | 0 to 15 | 15 to 0 | 8 to 12 | 12 to 10 | 7 to 8 | 8 to 7 |
|---|---|---|---|---|---|---|---|---|
| tt | −40 °C | 36.4 | −421.2 | 36.4 | −413.4 | −390.2 | −420.7 | −406.2 |
| tt | 105 °C | 15.9 | −365.7 | 51.2 | −356.5 | −354.7 | −358.4 | −349.2 |
| ss | −40 °C | 34.7 | −439.2 | 58.8 | −418.7 | −393.9 | −429.6 | −414.8 |
| ss | 105 °C | 26.2 | −400.1 | 44.9 | −401.3 | −386.8 | −392.4 | −392.4 |
| ff | −40 °C | 38.5 | −398.8 | 47.1 | −388.9 | −380.6 | −384.7 | −382.7 |
| ff | 105 °C | 36.4 | −333.6 | 42.3 | −337.7 | −330.8 | −318.7 | −332.4 |

The one-code steps are read as differences within one window. With the 8-bit ring, at 10 ps over five periods, they agreed within 0.0015% with readings from 30 ns to 58 ns (ngspice, schematic, at tt and 105 °C, ss and −40 °C, and ff and 105 °C), and this was not repeated on the 9-bit ring.

## Rails and terminal pairs

The figures below come from `signoff sim signoff/rx.toml ring --corner tt`, `--corner ss` and `--corner ff`, each at both temperature ends, on the schematic, over the bench's 57 passes from 6 ns to their ends. The static columns leave out the six band changes (an echo line of the bench). The device column names the MOSFET and pair that set terminal_pair_max_v.

| Corner | Temperature | phase_overshoot_mv | Outputs, static codes, below vss and above `ctl` | band_overshoot_mv | Inverters, static codes | terminal_pair_max_v | Device, pair and pass |
|---|---|---|---|---|---|---|---|
| tt | −40 °C | 81.7 (ph0 below vss, change 0 to 15) | 23.1 and 26.5 mV | 99.4 (`gate_n1` above `ctl`, change 12 to 10) | 13.8 mV | 1.268 V | `xband_n0`, vds from `band_n0` to vss, change 0 to 15 |
| tt | 105 °C | 111.4 (ph1 below vss, change 0 to 15) | 22.3 and 24.1 mV | 81.6 (`gate_n1` above `ctl`, change 12 to 10) | 11.8 mV | 1.255 V | `xfine_p7`, vds from vdd to `fine_n7`, change 0 to 15 |
| ss | −40 °C | 40.5 (ph1 below vss, change 8 to 7) | 23.5 and 29.2 mV | 103.7 (`gate_n1` above `ctl`, change 12 to 10) | 16.2 mV | 1.427 V | `xswitch2_2`, vds between its two plates, change 8 to 12 |
| ss | 105 °C | 34.9 (ph1 above `ctl`, change 15 to 0) | 22.7 and 25.3 mV | 89.2 (`gate_n2` above `ctl`, change 8 to 12) | 14.0 mV | 1.243 V | `xhold0_2`, vdb from its plate to its well on `ctl`, change 8 to 12 |
| ff | −40 °C | 123.7 (ph4 below vss, change 0 to 15) | 22.6 and 22.0 mV | 90.1 (`gate_n1` above `ctl`, change 12 to 10) | 11.2 mV | 1.325 V | `xfine_n7`, vgd from `fine7` to `fine_n7`, change 0 to 15 |
| ff | 105 °C | 124.4 (ph5 below vss, change 0 to 15) | 21.2 and 20.7 mV | 79.0 (`gate_n3` above `ctl`, change 7 to 8) | 9.9 mV | 1.326 V | `xfine_p7`, vds from vdd to `fine_n7`, change 0 to 15 |

At static codes the outputs dip 21 to 24 mV below vss and rise 21 to 29 mV above `ctl` at their edges, and the band and hold gate inverters leave their rails by 10 to 16 mV, close to what the scratch decks of the 7-bit ring read. Every worst figure, however, comes from a band change. When the switch gates fall, the plates and `ctl` are kicked, the outputs dip up to 124 mV below vss at ff, the hold gate inverters on `ctl` go up to 104 mV above it, and `fine_n7`, the gate of the 64 µm switch of DAC bit 7, is pulled about 65 mV below vss at ff. The highest pair is 1.427 V at ss and −40 °C, 0.29 V above that corner's supply, across a band switch whose plates are driven apart by the change, and it leaves 0.17 V to the 1.6 V of the lv model card. The row `ring_terminal_pair` holds it at both temperature ends of every corner. The band changes only during the search, never in lock.

## Fine carry

The bench's carry runs (`signoff sim signoff/rx.toml ring --corner tt`, `--corner ss` and `--corner ff`, schematic) gave:

| Corner | Temperature | Settled step | One-code step pass, 255 to 256 | carry_freq_hit_pct | Largest lag | carry_phase_hit_ui |
|---|---|---|---|---|---|---|
| tt | −40 °C | 0.088% | 0.081% | −1.82 | 48.3 ps | 0.048 |
| tt | 105 °C | 0.097% | 0.077% | −1.61 | 28.0 ps | 0.029 |
| ss | −40 °C | 0.082% | 0.081% | −2.97 | 98.1 ps | 0.121 |
| ss | 105 °C | 0.095% | 0.079% | −2.27 | 66.1 ps | 0.083 |
| ff | −40 °C | 0.094% | 0.082% | −0.72 | 24.5 ps | 0.022 |
| ff | 105 °C | 0.113% | 0.076% | −0.52 | 9.7 ps | 0.006 |

The carry from 255 to 256 slows the ring by 2 to 3% for one period at ss and leaves it up to 0.121 UI behind an ideal one-code step, well beyond 0.05 UI, while tt stays just under it (0.048 UI at −40 °C). The settled step of the carry runs lies up to 0.037 points above the step of the one-code step passes, which start from their own operating points. Taking the latter for the ideal step would lower the phase hit by about 0.01 UI at most (ff, 105 °C) and by less than 0.001 UI at ss and −40 °C. The cause is the order in which the switches move. Every DAC switch gate is driven by the same static inverter (0.5 µm NMOS, 1 µm PMOS), while the switches grow from 0.5 µm to 128 µm. In a scratch deck of the bench circuit at ss and −40 °C (ngspice, schematic, the same carry with the waveforms saved), the gates of bits 0 to 7 rose within about 0.4 ns of the step, while the gate of the 128 µm switch of bit 8 took about 1.3 ns to fall, so 255 fingers left `ctl` well before 256 joined it. `ctl` fell 40 mV below the held run for about half a nanosecond, and the next period was 97 ps longer than the held run's.

Fix: each code inverter now grows with its switch, the NMOS of bit k at 0.5 µm · 2^k/4 from bit 3 up (1 µm at bit 3, 32 µm in 8 fingers at bit 8) and each PMOS twice its NMOS (`cells/ring.spice`), so every bit switches within about the same 100 ps. A scratch deck of the bench circuit at ss and −40 °C first read a frequency hit of −0.34% and a phase hit of 0.014 UI (8.9 ps) with that change. The ring bench on the changed cell (`signoff sim signoff/rx.toml ring --corner ss`, schematic) reads:

| Corner | Temperature | carry_freq_hit_pct | carry_phase_hit_ui |
|---|---|---|---|
| ss | −40 °C | −0.53 (−2.97 before) | 0.023 (0.121 before) |
| ss | 105 °C | −0.25 (−2.27 before) | 0.010 (0.083 before) |

Every ring row of that run is met except `ring_plate_margin` (−433.3 mV at −40 °C, −394.6 mV at 105 °C), and `ring_terminal_pair` reads 1.488 V, the vds of a band switch during a band change at −40 °C. The tt and ff figures come from the whole CI run (README). The larger inverters load the fine pins with about 0.1 pF at bit 8, which a kit buffer of the logic carries. Thermometer-coded top bits would shrink the number of fingers that move at once, but they leave a make-before-break order to be set by the drivers as well, and they were not simulated.

## Band-change plates

For the change that sets the worst plate at each point, the post script's probe run (same runs, schematic) reads:

| Corner | Temperature | Change | plate_margin_mv | Bulk current peak | plate_bulk_charge_fc | plate_pair_max_v | plate_recovery_ns |
|---|---|---|---|---|---|---|---|
| tt | −40 °C | 0 to 15 | −421.2 | 812 µA at 8.056 ns | 44.7 | 1.244 V, vdb of `xhold4_3` | 44.4 |
| tt | 105 °C | 0 to 15 | −365.7 | 776 µA at 8.058 ns | 13.9 | 1.141 V, vdb of `xhold5_3` | 28.6 |
| ss | −40 °C | 0 to 15 | −439.2 | 534 µA at 8.058 ns | 8.4 | 1.406 V, vds of `xswitch3_2` | 64.1 |
| ss | 105 °C | 8 to 12 | −401.3 | 84 µA at 8.053 ns | −5.4 | 1.243 V, vdb of `xhold0_2` | 28.7 |
| ff | −40 °C | 0 to 15 | −398.8 | 1042 µA at 8.052 ns | 40.7 | 1.168 V, vdb of `xhold0_3` | 28.3 |
| ff | 105 °C | 8 to 12 | −337.7 | 239 µA at 8.054 ns | 6.3 | 1.108 V, vgs of `xswitch3_1` | 11.5 |

The bulk current of the 16 switches and 16 ties peaks about 50 ps after the band pins start to move, while the switch gates fall, so it is capacitive, and its integral over the 100 ns after the change is at most 45 fC for all 32 plates. Every pair of a device on a plate stays at or under 1.41 V, under the 1.6 V limit, and every plate is back above −0.1 V within 64 ns of the change, before the band search counts 160 ns after it. Because the band changes only during the search, these bound the hazard of the missed row `ring_plate_margin`. The change passes now see the fine pins' sources as pulse sources, which add time points at the start, and their plate margins moved by up to 2.9 mV (−362.8 to −365.7 mV at tt and 105 °C). At ss every other figure of the bench printed the same as in the table of Bench cost to its last digit.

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

The 7-bit DAC built bit 0 from one 0.26 µm finger, while the reference fingers were 0.52 µm and the base fingers 2.61 µm, so its weights were not ratios of identical fingers (narrow-width effect). The lane at tt trained to band 10, where fine code 55 read +1290 ppm and code 54 read −1131 ppm from 400 MHz on the whole lane (lane bench, schematic). That step of bit 0 is 0.24%, against the bench's mean LSB of 0.165%, and neither code met the ±1100 ppm of the row `ring_error`. Its 128 codes were also too few to keep the temperature ramps of `make sweeps` inside the fine window at tt and ss (model). The DAC then got 8 bits, and the reference, the base and every bit were made of one 0.52 µm by 0.26 µm finger, so a code is one finger at every corner. The largest step at band 8 became 0.144% (ss, −40 °C), and the row `ring_fine_step` holds it under 0.16%.

A DAC unit below one reference finger was first built as a stack of three fingers of the reference's length. Three 0.52 µm fingers in series carried 0.296 to 0.319 of a reference finger over the corners and both temperature ends, where a single 0.52 µm by 0.8 µm device carried 0.49 to 0.51 at −40 °C and 0.42 at 105 °C (DC operating points in ngspice). The stacks of the trial ring, three 0.57 µm fingers each, however loaded `i_ring` with 1.76 pF, its time constant grew to 4.1 ns, and at tt band 8 read 1.3% above its settled frequency at 6 ns. The reference then got 35 fingers instead of 11, so that one finger carries one LSB.

The first ring with one-finger units kept the base at 2.61 µm fingers. Over the corners a base finger carried 4.41 to 5.10 times a 0.52 µm finger (DC operating points in ngspice), which alone moves the LSB by ±7%, more than lies between the 0.247 fine range and the 0.16% step. The base then became 619 fingers of the same size.

The step passes first ran at 20 ps over 2.6 periods, as the middle passes do, and counted as many whole periods as the window held. At ff and 105 °C the step from 63 to 64 read −0.002%, against 0.107% from 30 ns to 60 ns. The frequency was still falling, and the two codes of a pair were read over different numbers of periods, which moved a step by 0.03% at tt and 105 °C. Gear at 20 ps also scattered single periods by about 0.02%. The step passes now step at 10 ps and read exactly five periods.


With the base, the reference and every DAC bit made of the same finger, the ring's frequency moves more over temperature at a fixed bias current. The parameter files of `make case-params` give hot over cold ratios of 1.079 to 1.130 at tt, 1.094 to 1.150 at ss and 1.067 to 1.119 at ff over every band and code, against 1.058 to 1.083 on the ring with 2.61 µm base fingers. The 8-bit DAC left ln(f(255)/f(128)) = 0.12 above mid-scale and 0.15 below it, less than the move and half a band step, so the model's temperature ramps ended outside the fine window (DR-4, `model-sweeps.md`). The DAC now has 9 bits around a base of 700 fingers, and the bench's cover figure checks that both sides of code 224 hold half a band step and the move at every corner.

The 9-bit DAC adds 348 fingers on `i_ring` while the reference still carries 50 µA, so the node recovers more slowly from the fall of `ctl` after the start. Band 8 at code 224 reads 1.32% above its settled frequency from 6 ns at tt and 27 °C, where the 8-bit ring read 0.67% (Design). This is not fixed. The bench still reads from 6 ns, because its ratios are read at the same time after the start, and every extra ns of settling costs about 0.5 CPU s in each band pass and more in the 10 ps step passes.

The bench's band changes take an open plate far outside the rails, because an open plate floats. While its bit is clear, a joined pair sits at `mid` with a ripple of about ±0.2 V. When the switch opens, each plate keeps the charge of that instant and follows its own output by capacitive coupling, and the weak hold takes 60 ns or more to bring it to the top of the swing. A plate that opens while its output is high is then taken down by the whole output swing on the next falling edge. At ff, −40 °C and fine code 224, the change from band 0 to 15 took the plates of bit 3 from 0.32 V to 0.09 V when the switch gates fell (charge of the 24 µm switches) and to −0.39 V on the first falling edge of ph0, 0.4 ns later (scratch deck of the bench circuit, ngspice, schematic). The bench reads −0.42 V at tt, −0.44 V at ss and −0.40 V at ff, all at −40 °C, in the change from band 0 to 15, and the changes from 8 to 12, 12 to 10, 7 to 8 and 8 to 7 read within 50 mV of it. Clearing bits (15 to 0) stays inside the rails. In the scratch run at ff and −40 °C, the switch of bit 3 in stage 0 saw at most 0.98 V between its plates and its holds at most 0.59 V between plate and output, and the other terminal pairs were not read. Because an open plate can start at any phase of its output, its range after the change spans twice the swing of `ctl` (1.4 to 1.7 V) around its level at the change, more than the supply, so no level of `mid` alone can keep it inside the rails. The attempts below were run in copies of the bench circuit at ff and −40 °C with the change from band 0 to 15 at 8 ns (ngspice, schematic), and none went into the ring. The fixes left to try are opening each stage's switch at the crossing of its two outputs, where the charge of both plates is near zero, or a hold that ties each open plate to its own output through a device whose junction load the top band can afford.

An NMOS hold of 4 µm by 0.13 µm from each plate to its own output, gated by the band pin beside the PMOS hold, kept the plates to −28 mV, the undershoot of the outputs themselves. With each open plate tied to its output, however, the plate's junctions load the output directly rather than in series with the MIM, and band 15 at code 224 fell from 599.2 to 508.9 MHz. The change from 15 to 0 also fell to −144 mV.

A PMOS hold of 1 µm by 0.13 µm in place of the 0.15 µm by 1 µm one still let the plates reach −0.36 V. The PMOS conducts only while its higher terminal is above its threshold, so it cannot lift a plate in the 0.4 ns before the first falling edge.

Slowing the band inverters' pull-down (0.3 µm by 1 µm instead of 4 µm by 0.13 µm, a fall of about 10 ns at bit 3) left −0.33 V. With `mid` raised from about 0.3 V to 0.65 to 0.74 V (diode of 0.5 µm by 4 µm) the low side held, but the plates of bit 3 reached 1.347 V against a supply of 1.26 V (−87 mV). With the pull-down scaled for a fall of about 10 ns at every bit and `mid` at 0.59 V (ff) and 0.66 V (ss) from a diode of 1 µm by 2 µm, the worst plates read −51 mV at ff (low side, bit 3), −51 mV at ss and −40 °C (1.191 V against 1.14 V) and −59 mV at ff with the change 0.6 ns later. `mid` from a divider of two equal rhigh resistors (0.57 V at ff, 0.48 V at ss) gave −57 mV at ff, −66 mV at ff with the later change and −135 mV at ss, where the plates spanned −0.135 V to 1.037 V during the opening, already more than the 1.14 V supply. At ff band 15 at code 224 stayed within 0.15% of the ring's 599.2 MHz in these runs.

A pulse that turned on an NMOS of 2 µm by 0.13 µm from each plate to its own output for about 1 ns after a bit was set (a NOR of band_n and the band pin delayed by a slow inverter loaded with a MIM) kept the plates to −76 mV, read at 8.24 ns while the switch was still turning off. The pulse devices and their gates also loaded the outputs, and band 15 at code 224 fell from 599.2 to 573.5 MHz.

## Ring runs stopped by the time-out

Cause: in a whole CI run four of the ring bench's six runs were stopped at the bench's time-out of 30 minutes, with 15 CPU minutes each done after 30 minutes of wall time. The ring runs start beside the three lane benches, the sampler's mismatch samples, the model benches' eight decks each and the tests' own ring runs, so on 8 cores each got about half a core. The two runs that finished took 23 and 30 minutes.

Fix: the ring bench's time-out is 60 minutes. It guards against a run that hangs and bounds no figure.

## Bench cost measured as elapsed time

Cause: ngspice's `rusage trantime` reports elapsed time, not CPU time. A four-pass copy of the deck that ran beside three other runs on two cores read 39.4 s of transient time against 22.6 CPU s.

Fix: the CPU seconds of this note come from `/usr/bin/time` around the whole run, and the passes of two decks are compared by their Newton iterations and time points, which do not depend on the load of the machine.

## Stand-in codes read against the moving supply

Cause: the stand-in ring of `tests/test_ring_bench.py` decoded its band and fine pins as fractions of its own vdd pin. The supply passes move that pin by 3% while the code drivers stay at the corner's supply, so every code would have been read as a fraction and the stand-in's frequency would have left its closed form.

Fix: the stand-in decodes its pins against the nominal 1.2 V, and its plates follow the phases against the same fixed level.

## Regulator tail taken from the gate

Cause: the first regulator took its tail current from eight mirror fingers on the gate that it drives. At the operating point of the source part with the ring's load, ngspice also found a state with the gate at 0.23 V, `ctl` at 1.12 V and `i_ring` at 1.13 V (ss, −40 °C, 1.14 V). The low gate gave the tail far more current than its share, the PMOS load pulled its own drain down to the tail node, and both input devices sat in triode with no gain left to raise the gate.

Fix: the tail is set by an rppd resistor from vdd into an NMOS diode, so it is bounded at every gate level and flows from the first volts of the supply.

## Low-pass filter on the ctl input

Cause: a 100 kΩ and 1 pF low-pass ahead of the amplifier's `ctl` input removed the opposite-sign path through `ctl` above 1.6 MHz and raised the loop gain at 10 MHz by about a third. The operating point of a ring that does not run yet puts `ctl` 0.2 V above its running level, and the filtered input took hundreds of ns to follow it, so at 40 ns the reference still saw 0.13 V of drain-source voltage against 0.23 V on the base and the ring ran 10% fast (ss, −40 °C).

Fix: the filter was dropped. A 34 kΩ rppd from `i_ring` to `ctl`, which carries no current once the loop has settled, lowers the impedance of `i_ring` instead, which weakens the path through `ctl` and moves the pole of `i_ring` up.

## Regulator output at a high common mode

Cause: with a plain PMOS mirror load (16 µm by 0.5 µm, then 32 µm), both inputs near vdd take the pair's gain and the output rests at the load's diode level, which lay 0.05 to 0.12 V below the gate's running level. At the operating point of a ring that does not run yet the gate therefore sat low, every finger carried too much current and `ctl` stayed high. With the 32 µm load the ring still drew 2.9 mA instead of 1.4 mA 50 ns after the start (ss, −40 °C).

Fix: the load is made of 34 mirror fingers on each side, which carry about a finger's share of the tail current, so the output rests near the gate's running level when the common mode takes the gain. The ring then draws its running current within about 10 ns of the start.

## Pass count raised twice

Cause: the count of passes written for the device check was first raised right after each pass's transient, while the pass's own plot was current, and again with the other results after `setplot const`. A `let` on a name that exists only in the const plot writes that vector whichever plot is current, so every pass counted twice, and the post script refused the run log of a stand-in run (57 passes named against 114 written).

Fix: the count is raised once, with the other results.

## Operating points of the supply bench at ff and −40 °C

Cause: once the DAC code inverters had grown, the model bench at ff (−40 °C, in `make case-params`) stopped twice in `benches/ring_supply.sp`, which had run at ff on the cell before. First the start-up pass, which ramps every supply from 0 V, sought an operating point with the supplies at 0 V: dynamic and true gmin stepping and source stepping failed, and the transient operating point that followed was still running after 21 CPU minutes. With that pass started from every node at 0 V, the small-signal part stopped next, on an operating point of the source part at its return level that failed with a time step too small at `i_ring`. Single operating points of the whole deck at return levels from 0.50 to 0.67 V failed at 0.54, 0.57, 0.58, 0.61 and 0.65 V and converged at the others, whatever the earlier runs, `noopiter`, `gmin`, `itl1`, the step counts or ngspice's transient operating point. The source part alone converged at every one of those levels, at some of them only by source stepping, and the running ring fails source stepping at low supply, so the one circuit had no method that served both.

Fix: the start-up pass starts from every node at 0 V (`uic`), which is the state of a circuit whose supplies are at 0 V at t = 0, and the running ring and the source part alone are two circuits of the deck, one on each side of `.if (small_only == 0)` / `.else`, so no operating point solves them together: the transient passes run the first, and the control part switches to the second with `alterparam small_only=1` and `reset` before the small-signal runs. With the ring alone left out of the small-signal circuit (the first form of the fix, which still carried the source part through the transient passes), a copy of the model bench's deck at tt and −40 °C printed every figure of the earlier deck to its last digit (pushing 4.98 %/V, margin 55.8° at 110.65 MHz, start-up 38.3 ns), and at ff and −40 °C it ran in 5 min 15 s of CPU with no failed measure: pushing 3.60 %/V, margin 50.5° at 134.7 MHz, start-up 29.4 ns (ngspice, schematic, scratch copies of the deck with the bench's headers). With both circuits apart, `make case-params` wrote the same seven parameter files apart from their digest line, with every pushing figure equal to 1e-6 of its value, and the deck took 275 to 302 CPU s a model bench against 327 to 347 CPU s with the source part in the transient passes.
