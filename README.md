# lubber-retimer receive slice

lubber-retimer is the receive slice of a host-side retimer for a pluggable optical module. It takes 1.6 Gb/s NRZ from the host after 2 m of line-card and backplane stripline (14 dB at 800 MHz), equalizes it with a two-stage CTLE, recovers the clock with a quarter-rate bang-bang CDR on a four-stage ring oscillator at 400 MHz, and hands the data to the retimer's digital core. It is built in IHP SG13G2 1.2 V CMOS as hand-written SPICE subcircuits of the kit's devices.

The edge samplers do every timing job of the slice. Each Alexander vote of the phase detector steers a current straight into the ring, and each vote is retimed by a flip-flop so that it lasts exactly one ring period. The proportional gain therefore does not depend on the data pattern or on the gate delays of a corner. The same edge decisions are meant to feed the digital integral path and the CTLE adaptation, so no eye-monitor sampler is added.

```
 bench TX ── channel ── rx_pad ── rx_term ── ctle ──┬── 4 data samplers (ck0 ck2 ck4 ck6) ──┬── demux ── dw[7:0], ew[7:0], ck200 ── logic
 800 mVppd    14 dB      200 fF    100 Ω    2 stages └── 4 edge samplers (ck1 ck3 ck5 ck7) ──┘    │ rd, re
                                            boost[2:0] ▲                                         pd ── ctl ──┐
                                                       └──────────── clkbuf ×4 ◄── ring ◄────────────────────┘
                                                                                    band[3:0], fine[6:0]
```

## Status

The analog data path is complete as first-cut transistor netlists and carries PRBS7 through the channel at tt, ss and ff, from codes that the lane bench finds on its own ring table. The logic (sequencer, integral path, adaptation, word demux, PRBS checker, registers), the real-number model, the CTLE layout and the faults are not built yet. Everything that is not met or not built is listed in `signoff/pending`, which CI prints.

## Results

Every figure below comes from the schematic (transistor netlists with estimated wire loads, no extraction) and names the bench that made it, in a whole `signoff run signoff/rx.toml`. A lane figure comes from one transient of the whole lane, so a zero error count states the bits compared and proves no error rate.

| Row | Limit | tt | ss | ff | Source and run |
|---|---|---|---|---|---|
| PRBS7 errors, counted bits | 0 errors, at least 127 bits | 0 in 160 bits | 0 in 152 bits | 0 in 160 bits | schematic, lane bench |
| Edge words against the slicer | 0 mismatches | 0 of 78 | 0 of 73 | 0 of 78 | schematic, lane bench |
| Eye height at the slicer inputs | at least 70 mV at ss, on the extracted CTLE | 719 mV | 769 mV | 627 mV | schematic, lane bench |
| Eye width at the slicer inputs | at least 0.5 UI at ss, on the extracted CTLE | 0.89 UI | 0.91 UI | 0.91 UI | schematic, lane bench |
| Lane energy | at most 20 pJ/bit at tt | 4.73 pJ/bit | 4.12 pJ/bit | 5.32 pJ/bit | schematic, lane bench |
| Mean differential pin voltage | within ±10 mV | 2.7 mV | 2.9 mV | 2.6 mV | schematic, lane bench |
| Free-running ring error at the lane's codes | within ±1100 ppm | −494 ppm | +716 ppm | −495 ppm | schematic, lane bench |
| CTLE boost, top code | at least 11 dB at ss, on the extracted CTLE | 14.26 dB | 13.10 dB | 14.07 dB | schematic, ctle bench |
| Smallest boost step between codes | at least 0.1 dB at ss | 0.99 dB | 0.80 dB | 1.05 dB | schematic, ctle bench |
| Sampler offset, worst of 30 mismatch samples | at most 20 mV | 12.6 mV (sigma 5.7 mV) | | | schematic, sampler bench, 30 fixed seeds at tt |
| Lowest ring frequency, both temperature ends | at most 340 MHz | 269.3 MHz | 222.6 MHz | 316.7 MHz | schematic, ring bench at -40 and 105 C |
| Highest ring frequency, both temperature ends | at least 460 MHz | 573.8 MHz | 490.2 MHz | 645.5 MHz | schematic, ring bench at -40 and 105 C |
| Least overlap of adjacent bands | at least 0 MHz | 51.3 MHz | 39.9 MHz | 61.1 MHz | schematic, ring bench at -40 and 105 C |
| Demux bits against their samplers | 0 mismatches | | 0 of 144 | 0 of 144 | schematic, demux bench |
| dw and ew delay after the falling edge of ck200 | for the logic's input delays | | 0.38 ns | 0.20 ns | schematic, demux bench |

The ring and demux figures give the worse of the two temperature ends, or the worst point, at each corner. The lane figures come from one run of 388 bits a corner: 160 bits compared at tt and ff and 152 at ss, with the proportional path live and the codes chosen from the lane's own ring table (band 9 fine 76 at tt, band 12 fine 64 at ss, band 7 fine 54 at ff). A whole sign-off run takes about 37 minutes on 8 cores, most of it in the three lane runs. The eye and boost rows are stated on the extracted CTLE, which is not drawn yet. Their figures above are schematic figures, which `signoff` judges for now, and the drawn and extracted CTLE stands open under `layout` and `DR-12` in `signoff/pending`. The model, the logic and their rows are not built.

The eye below is the slicer input of the tt lane run, folded on the transmitted bit clock over the counted bits (`benches/plot_lane.py`, from the lane bench's run folder).

![Slicer eye at tt](doc/eye_tt.png)

## Blocks

| Block | File | Function |
|---|---|---|
| rx_pad | cells/rx_pad.spice | ESD diodes and a MIM capacitor that bring each pin to 200 fF, with a short strap to the core |
| rx_term | cells/rx_term.spice | two 50 Ω rppd arms to a 0.7·vdd common mode decoupled by 2 pF |
| bias | cells/bias.spice | mirrors of the 50 µA bench current for the CTLE tails, the ring DAC and the proportional current |
| ctle | cells/ctle.spice | two NMOS stages with rppd loads and switched rppd and MIM source degeneration, boost code 0 to 7 |
| sampler | cells/sampler.spice | StrongARM latch with an NMOS input pair and a NAND SR latch |
| ring | cells/ring.spice | four current-fed pseudo-differential stages, 4-bit switched MIM loads, 7-bit current DAC, proportional current at ctl |
| clkbuf | cells/clkbuf.spice | AC-coupled, self-biased buffer from a ring output pair to rail-to-rail clocks |
| pd | cells/pd.spice | Alexander votes on the demux's first rank, each retimed to one ring period, steering ±5 µA into ctl |
| demux | cells/demux.spice | first rank on each sampler's own phase plus four, gathering ranks, divide-by-2 to ck200, dw and ew launched on the falling edge of ck200 |

Every transistor is simulated with its drain and source junctions, which the kit's model wrapper derives from W and the finger count when no area is given. The lane top `lane/lane.spice` instantiates the blocks, and `lane/wires.spice` adds the estimated wire loads on the kit's parasitic capacitor. Design notes and the design failures met on the way are in `doc/notes/`, and the findings of the design review with the run that covers each are in `doc/design_review.rst`.

## Lane bench

`benches/lane.py lane` is a command bench with every block in its cell list. It reads the corner's model header and the block netlists from `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, and runs in two steps.

1. It chooses the band and fine codes from a ring table measured on the lane's own netlist (ring, clock buffers, all clock loads and the lane's wire loads). Each table run is the first 16 ns of the lane run itself at one code, while the phase detector is still off. The band is found by bisection at fine code 64 and the nearer neighbour band is kept. The fine code is then taken on the secant of the two measured codes nearest the target, at most twice, and the measured code nearest 400 MHz is used. Each table run averages the period from 8 ns to 16 ns, after the ring has settled from the operating point.
2. It runs the whole lane for 388 bits of PRBS7 from the bench transmitter. The phase detector stays off for the first 30 bits (18.75 ns), which cover the channel delay of 13.7 ns, and the free-running ring error at the chosen codes is measured from 8 ns to 16 ns, the window of the ring table. The proportional path then settles for 200 bits, and every bit captured on a rising edge of ck200 after that is compared with the sent PRBS7. The edge words are checked against decisions read off the slicer waveform at the eight phase instants of each ring period. Only edges between two equal data bits are judged, because an edge on a transition hangs on the exact sampling instant, which the phase detector itself sets.

Until the logic and the model exist, the boost code follows a fixed rule: code 3 at every corner. It gave the widest eye at the slicer inputs in CTLE runs on the 14 dB channel at tt, ss and ff (`doc/notes/ctle.md`).

The bench prints errors, bits, edge mismatches, eye height and width at the slicer inputs (folded on the transmitted bit clock over 128 bits), energy per bit (mean supply current over the counted bits times vdd, over the bit rate, bias current included), the mean differential pin voltage over one PRBS7 period, the ring error in ppm and the early and late vote counts.

The bench transmitter gives 800 mVppd across 100 Ω from 50 Ω per side with 80 ps edges, a 200 fF pad per pin and 100 nF board coupling. It holds 0 V differential through the operating point and starts the pattern at t = 0, because the couplings would otherwise store the first bit's level for the whole run. The channel is an RLGC ladder per line with skin and dielectric branches, fitted with the delay taken out, then a lossless line for the delay and two connectors (`channel/fit.py`, which writes `channel/channel.spice`).

![Channel loss](doc/channel_loss.png)

## Running

You need the tools of the machine image: ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with the packages of `requirements.txt`, and `signoff`, the project's sign-off command. Only a run of `signoff` whose last line is SIGNOFF PASS is signed off. While anything stands in `signoff/pending`, a clean run ends SIGNOFF OPEN.

The test command is

    make check

which regenerates the channel netlist, runs the project's own tests (`pytest`) and then `signoff run` on each configuration in `signoff/`. CI (`.ci/run`) installs the Python packages and calls it.

While designing, you run one bench at one corner:

    make bench BENCH=ctle CORNER=ss
    make lane CORNER=tt
