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

## Testbench

benches/demux.sp drives four clkbuf copies from 400 MHz ring-like phases (0 to 0.8 V, 500 Ω), and eight real samplers from a differential data source (250 Ω per side, 0.85 V common mode). The sampler inputs carry one level per sampling instant, and every sampler sees each of ±2, 5, 10, 20, 30, 60, 150 and 300 mV. The phase detector loads rd and re with pd_en low. Each dw and ew output carries a gate and 10 fF of wire, and ck200 carries 15 fF.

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

Schematic, 22 ring periods after a 15 ns flush, 9 rising edges of ck200:

| Corner | mismatches | bits_checked | bits_strict | dw_delay_ns | setup_margin_ns | demux_current_ma | pd_current_ma |
|---|---|---|---|---|---|---|---|
| tt | 0 | 144 | 74 | 0.25 | 2.25 | 0.125 | 0.155 |
| ss | 0 | 144 | 73 | 0.38 | 2.12 | 0.119 | 0.146 |
| ff | 0 | 144 | 75 | 0.20 | 2.30 | 0.133 | 0.166 |

ew_delay_ns equals dw_delay_ns at both corners, because both groups are launched by the same flops on the same clock. The demux has 457 transistors.

## Problems found and fixed

The first runs showed sampling instants up to 100 ps away from their nominal spacing during the first tens of nanoseconds. The ring phases started from their value at time zero, so the operating point stored a different offset on every AC coupling capacitor of the clock buffers. Each phase now holds its mean until it starts, k/8 of a period after ph0.

A sampler given −32 mV at ss decided a one, because the next level (+300 mV) arrived within its aperture, about 70 ps after the clock crossing. The clock buffer delay also moves the sampling instants by about 190 ps between ss and ff, more than the flat part of a data level. The testbench now measures the clock buffer delay in a short first run and delays the data so that each level is centred 30 ps after its sampling instant.

At ff the comparison reported ten mismatches, all on d0. The search for each sampler's clock edge started 20 ps before the edge already found on ck0, and at ff that point fell inside the time step holding the crossing, so the search returned the next period. The search now starts 100 ps early, and the ff run has no mismatches. Swapping dw4 and dw5 in the comparison gives 14 mismatches, so the check does see a wrong bit order.
