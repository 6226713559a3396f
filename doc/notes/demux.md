# Demux

## Design

The demux retimes the eight sampler outputs in ranks and hands them to the logic as two ring periods side by side, on a 200 MHz clock that it makes itself. Every flop is a true single-phase flop (edge triggered on the rising clock, eleven transistors with its output buffer), so a rank needs one clock phase and no local inversion.

| Rank | Flops | Clock | Hop from the previous launch |
|---|---|---|---|
| First (rd, re) | rd_k, re_k | ph(2k+4), ph(2k+5) | four phase steps (1.25 ns) |
| Second, early group | rd0, rd1, re0, re1 | ph2 | three to six steps |
| Second, late group | rd2, rd3, re2, re3 | ph6 | three to six steps |
| Hold | all eight | ck200 rising | two steps plus the divider delay |
| Launch (dw, ew) | sixteen | ck200 falling | one ring period from the hold rank |

The first rank also feeds the phase detector. ck200 is ph0 divided by two, buffered to drive the port and the hold rank, and inverted once more to clock the launch rank. At a falling edge of ck200 the launch rank takes the hold rank (the earlier ring period) into dw0 to dw3 and ew0 to ew3, and the second rank (the later period) into dw4 to dw7 and ew4 to ew7. The outputs then stay still for a whole ck200 period, and the logic captures them on the rising edge half a period later. The divider starts in either state, which only decides which pair of ring periods forms a word.

The dynamic nodes of the flops hold a level for at most half a clock period (1.25 ns on the ring phases, 2.5 ns on ck200), which leakage does not upset at 105 °C.

## Wire loads

The cell carries its own estimated wire loads on the kit's cparasitic, at 0.15 fF/um of Metal2 and Metal3 over substrate. They assume a block of about 70 um by 45 um with the flops in columns from the samplers towards the logic: first rank, second rank, the divider with its two inverters, hold rank, and two launch columns of eight. A column of eight flops is about 40 um tall.

| Nets | Route | Length | Load |
|---|---|---|---|
| div, divb, ck200n | divider flop and its first inverter | 10 um | 1.5 fF |
| ck200 | along the hold column and to the port | 60 um | 9 fF |
| ckfall | along both launch columns | 90 um | 14 fF |
| ad0, ad1, ae0, ae1, bd2, bd3, be2, be3 | second rank to a hold flop and a launch flop | 40 um | 6 fF |
| hd0 to hd3, he0 to he3 | hold rank to launch rank | 25 um | 4 fF |

The sampler outputs (d, e), the first rank (rd, re) and the clock phases are lane nets, which `lane/wires.spice` loads, so the cell must not load them again. The route of ck200 from the port to the logic is the testbench's 15 fF.

With these loads ck200 carries about 55 fF and ckfall about 55 fF, both driven by 4 um by 2 um inverters, which still keep dw and ew within 0.42 ns of the falling edge at every corner below.

## Testbench

benches/demux.sp drives four clkbuf copies from 400 MHz ring-like phases (0 to 0.8 V, 500 Ω), and eight real samplers from a differential data source (250 Ω per side, 0.85 V common mode). The sampler inputs carry one level per sampling instant, and every sampler sees each of ±2, 5, 10, 20, 30, 60, 150 and 300 mV. The phase detector loads rd and re with pd_en low. The clock phases, the sampler outputs and rd and re carry the lane's wire loads (22 fF, 6 fF and 9 fF). Each dw and ew output carries a gate and 10 fF of wire, and ck200 carries 15 fF. Every node has a 1 TΩ shunt to ground (`rshunt`), and the solver options come from `benches/solver.toml` like those of every other deck.

At every rising edge of ck200 the testbench compares each dw and ew bit with the decision of its own sampler in the same ring period. The expected bit is the sign of the input at the sampler's clock crossing when the input exceeds 25 mV, and the sampler's own latched output otherwise, because offset can flip a smaller input. It prints:

| Figure | Meaning |
|---|---|
| mismatches | dw and ew bits that differ from the expected bit |
| bits_checked, bits_strict | bits compared, and those compared with the input sign |
| dw_delay_ns, ew_delay_ns | latest output change after a falling edge of ck200 |
| setup_margin_ns | time from that change to the next rising edge |
| demux_current_ma, pd_current_ma | mean supply currents |

If any measurement fails, the testbench prints an error instead of mismatches.

## Results

Schematic with the wire loads above, 22 ring periods after a 15 ns flush, 8 or 9 rising edges of ck200. You reproduce a row with `signoff sim signoff/rx.toml demux --corner ss` (or tt, ff).

| Corner | mismatches | bits_checked | bits_strict | dw_delay_ns | setup_margin_ns | demux_current_ma | pd_current_ma |
|---|---|---|---|---|---|---|---|
| tt | 0 | 144 | 74 | 0.286 | 2.214 | 0.149 | 0.154 |
| ss | 0 | 144 | 73 | 0.403 | 2.097 | 0.143 | 0.145 |
| ff | 0 | 144 | 73 | 0.215 | 2.285 | 0.159 | 0.166 |

ew_delay_ns equals dw_delay_ns at every corner, because both groups are launched by the same flops on the same clock. The demux has 457 transistors.

The figures moved as follows at ss and ff. The first row gives the figures recorded with ngspice's default options, before the solver options moved into `benches/solver.toml` (gear, maxord 2, reltol 3e-3). The testbench itself never carried method or tolerance options.

| Step | ss dw_delay_ns | ss setup_margin_ns | ff dw_delay_ns | ff setup_margin_ns | ss, ff demux_current_ma |
|---|---|---|---|---|---|
| Default solver options, no inner wire loads | 0.38 | 2.12 | 0.20 | 2.30 | 0.119, 0.133 |
| Options of `benches/solver.toml` | 0.388 | 2.112 | 0.205 | 2.295 | 0.118, 0.135 |
| Inner wire loads of the demux and the pd | 0.404 | 2.096 | 0.215 | 2.285 | 0.133, 0.150 |
| Lane wire loads on the clock phases, d, e, rd and re in the testbench, then the node shunt (final) | 0.403 | 2.097 | 0.215 | 2.285 | 0.143, 0.159 |

Every step kept 0 mismatches in 144 bits, and the node shunt moved no figure. The solver options moved the delays by less than 10 ps, and bits_strict at ff went from 75 to 72 and back to 73, because the data centring follows the measured clock buffer delay. The wire loads add 16 ps at ss and 10 ps at ff, and about 0.02 mA of switching current. At tt, where only the final state was run, dw_delay_ns reads 0.286 against 0.25 before all of these steps.

## Both temperature ends

The row demux_mismatches judges ss at 105 °C and ff at −40 °C, the temperatures of those corners. The rows demux_mismatches_cold and demux_mismatches_hot hold the same limit of 0 mismatches at each corner's other temperature end, ss at −40 °C and ff at 105 °C. You repeat them with `signoff sim signoff/rx.toml demux --corner ss` (or ff), which runs the other end by itself besides the corner's own run.

| Corner | Temperature | mismatches | bits_checked | bits_strict | ck200_edges | dw_delay_ns | setup_margin_ns | demux_current_ma |
|---|---|---|---|---|---|---|---|---|
| ss | −40 °C | 0 | 128 | 65 | 8 | 0.411 | 2.089 | 0.140 |
| ss | 105 °C | 0 | 144 | 73 | 9 | 0.403 | 2.097 | 0.143 |
| ff | −40 °C | 0 | 144 | 73 | 9 | 0.215 | 2.285 | 0.159 |
| ff | 105 °C | 0 | 144 | 75 | 9 | 0.213 | 2.287 | 0.163 |

These are schematic figures. ss at −40 °C checks 128 bits instead of 144, for the same reason as ss_cold below: its slower clock buffers put 8 rising edges of ck200 in the window. Because the corner's own temperature is one of the row's two ends, the runs at ss 105 °C and ff −40 °C repeat the corner's run and give the same figures.

## Crossed corners

The same testbench was run once at the crossed corners of `benches/crossings.toml` with `signoff sim benches/crossings.toml demux --corner ss_cold` (and the others). No row judges these runs, so the mismatches are read from the printed figures.

| Corner | Process, supply, temperature, passives | mismatches | bits_checked | dw_delay_ns | setup_margin_ns | demux_current_ma |
|---|---|---|---|---|---|---|
| ss_cold | ss, 1.14 V, −40 °C, wcs | 0 | 128 | 0.411 | 2.089 | 0.140 |
| ff_hot_low | ff, 1.14 V, 105 °C, bcs | 0 | 144 | 0.251 | 2.249 | 0.146 |
| ss_fast_passives | ss, 1.14 V, 105 °C, bcs | 0 | 144 | 0.388 | 2.112 | 0.136 |
| ff_slow_passives | ff, 1.26 V, −40 °C, wcs | 0 | 144 | 0.231 | 2.269 | 0.167 |

The ss_cold run has 8 rising edges of ck200 in the window instead of 9, because the slower clock buffers shift ck200 against the window. The ff_hot_low, ss_fast_passives and ff_slow_passives runs were made before the node shunt was added, which did not move any figure at ss or ff.

## Problems found and fixed

The first runs showed sampling instants up to 100 ps away from their nominal spacing during the first tens of nanoseconds. The ring phases started from their value at time zero, so the operating point stored a different offset on every AC coupling capacitor of the clock buffers. Each phase now holds its mean until it starts, k/8 of a period after ph0.

A sampler given −32 mV at ss decided a one, because the next level (+300 mV) arrived within its aperture, about 70 ps after the clock crossing. The clock buffer delay also moves the sampling instants by about 190 ps between ss and ff, more than the flat part of a data level. The testbench now measures the clock buffer delay in a short first run and delays the data so that each level is centred 30 ps after its sampling instant.

At ff the comparison reported ten mismatches, all on d0. The search for each sampler's clock edge started 20 ps before the edge already found on ck0, and at ff that point fell inside the time step holding the crossing, so the search returned the next period. The search now starts 100 ps early, and the ff run has no mismatches. Swapping dw4 and dw5 in the comparison gives 14 mismatches, so the check does see a wrong bit order.

At ss_cold the first run stopped before the transient: dynamic gmin stepping, true gmin stepping and source stepping all failed, and the transient's own start ended with every node at NaN, first reported on the bias node of a clock buffer. Gmin and source stepping fail the same way on the cells and testbench without the inner wire loads, so the loads are not the cause. The clock buffer alone converges at that corner. The testbench now puts a 1 TΩ shunt on every node (`rshunt`, as the lane bench does), with which dynamic gmin stepping finds the operating point. The circuit itself needed no change at any crossed corner.
