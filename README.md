# lubber-retimer receive slice

lubber-retimer is the receive slice of a host-side retimer for a pluggable optical module. It takes 1.6 Gb/s NRZ from the host after 2 m of line-card and backplane stripline (14 dB at 800 MHz), equalizes it with a two-stage CTLE, recovers the clock with a quarter-rate bang-bang CDR on a four-stage ring oscillator at 400 MHz, and hands a 16-bit word at 100 MHz to the retimer's digital core. It is built in IHP SG13G2 1.2 V CMOS as hand-written SPICE subcircuits of the kit's devices and synthesisable SystemVerilog logic.

The edge samplers do every timing job of the slice. Each Alexander vote of the phase detector steers a current straight into the ring, and each vote is retimed by a flip-flop so that it lasts exactly one ring period, so the proportional gain does not depend on the data pattern or on the gate delays of a corner. The same edge samples feed the logic's integral path, its CTLE adaptation and its lock check, so no eye-monitor sampler is added.

```
 bench TX ── channel ── rx_pad ── rx_term ── ctle ──┬── 4 data samplers (ck0 ck2 ck4 ck6) ──┬── demux ── dw[7:0], ew[7:0], ck200 ── rx_logic ── word[15:0], word_clk
 800 mVppd    14 dB      200 fF    100 Ω    2 stages └── 4 edge samplers (ck1 ck3 ck5 ck7) ──┘    │ rd, re                            lock, timeout, registers
                                            boost[2:0] ▲                                         pd ── ctl ──┐                      │ band[3:0], fine[8:0], boost[2:0], pd_en
                                                       └──────────── clkbuf ×4 ◄── ring ◄────────────────────┴──────────────────────┘
```

## Status

The analog lane is complete as transistor netlists, and the logic trains it on a real-number model whose parameters come from block simulations at the same corner, with the eight sampler offsets and the CTLE offset of every code drawn from the kit's mismatch at fixed seeds and the vote and demux latencies taken from a transient. The CTLE's offset has margin, with σ of 2.22 mV at its top code over 60 mismatch seeds (`make ctle-offset` on the tree of af62745) against the 2.5 mV that its 10 mV row needs, and its tails keep their headroom under the 14 dB channel's settled input. At tt, ss and ff the transistor lane starts from the band, fine and boost codes that the logic found on that corner's model, steps the fine code three codes away once the proportional path is enabled, and carries PRBS7 through the channel with no error. The CTLE is drawn with the kit's PCells, is DRC and LVS clean, and every bench simulates its extraction. The ring's 9-bit fine DAC covers the ring's whole move between −40 and 105 °C on both sides of the search code, so a lock made anywhere in a band holds through a full temperature ramp (`ring_fine_cover`, and every run of `make sweeps`). On the model the 42 dB channel, the case beyond reach, times out with no lock at every corner, and no lock on the 28 dB channel, the edge of reach, is followed by an error (`edge_false_locks`). A restart that the sequencer makes itself keeps the boost code it reached. The ring's current mirror is regulated against its supply, so the supply moves the ring through the mirror's current path by at most 10 %/V from 0.1 to 10 MHz at every corner and temperature end (`ring_supply_pushing`). The ring stages' and clock buffers' own supply paths are not in that figure. The model carries the same mirror-path pushing against frequency with a supply-tone input. The track state allows ten adaptation decisions, which bounds lock at 43.1 µs (48.2 µs with a repeated check, `doc/logic.md`), and locked operation returns to the code that the search's first reversal recorded. On each of the model's seven parameter files, every start code that locks ends on the same boost code over the 14, 18 and 28 dB channels (start group of `make sweeps` on the files of 1159c02, `doc/notes/model-sweeps.md`). The word register's load enable is loaded from the word clock divider every ck200 cycle, so a disturbed ck200 edge costs at most one word. The logic goes through the kit's stock OpenROAD flow and is routed with no violation and positive setup and hold slack at the slow and fast library corners under a 5% derate. The datasheet and two stretch rows are not built yet. The ring's band plates leave the rails for tens of nanoseconds when the band changes while the ring runs (`ring_plate_margin`, DR-63). Everything that is not met or not built is listed in `signoff/pending`, which CI prints.

## Results

A figure from the schematic comes from transistor netlists with estimated wire loads and no extraction. Every CTLE figure and every lane and model figure comes through the CTLE's extraction (capacitance only, from `layout/ctle.py`) with the other blocks as schematics, and the table says so. A model figure is an estimate of the real-number model with the noise and jitter of its parameter file (`doc/model.md`). A lane figure comes from one transient of the whole lane, so a zero error count states the bits compared and proves no error rate.

The figures below come from the whole CI run of `make check` (`signoff run signoff/rx.toml` and `signoff run signoff/ctle.toml`) on a clean clone of 1159c02 (exit 0, rx SIGNOFF OPEN with 48 of 49 rows passed, ctle SIGNOFF PASS), in which the row marked as missed fails and stands in `signoff/pending`. Three figures come from runs outside CI, and their rows say so. The routed logic's cell count and area are printed only by `make flow` on the same RTL (`doc/notes/flow.md`), whose slacks equal those of the flow bench in the CI run, the CTLE offset's σ over 60 seeds comes from `make ctle-offset` on the tree of af62745, whose CTLE is unchanged, and the tolerated supply tone comes from `make sweeps` on the parameter files of 1159c02. The ring, ring supply, sampler and demux figures give the worse of the two temperature ends, or the worst point, at each corner, and the CTLE rows at the other temperature end are given below the table.

| Row | Limit | tt | ss | ff | Source and run |
|---|---|---|---|---|---|
| PRBS7 errors, counted bits | 0 errors, at least 127 bits | 0 in 144 bits | 0 in 144 bits | 0 in 144 bits | schematic with the extracted CTLE, lane bench |
| Codes found by the logic on the corrected model (band, fine, boost) | | 9, 212, 0 | 11, 217, 0 | 6, 231, 0 | model, lane bench's training at 0 ppm |
| Fine code after pd_en (three-code step) | | 215 | 214 | 234 | schematic with the extracted CTLE, lane bench |
| Recovered phase drift over the counted bits | within ±0.1 UI (project row) | +0.042 UI | −0.002 UI | +0.016 UI | schematic with the extracted CTLE, lane bench |
| Free-running ring error at the lane's codes | within ±1100 ppm (project row) | +397.2 ppm | −409.1 ppm | +320.0 ppm | schematic with the extracted CTLE, lane bench |
| Edge words against the slicer | 0 mismatches | 0 of 71 | 0 of 70 | 0 of 70 | schematic with the extracted CTLE, lane bench |
| Eye height at the slicer inputs | at least 70 mV at ss, on the extracted CTLE | 640 mV | 760 mV | 539 mV | schematic with the extracted CTLE, lane bench |
| Eye width at the slicer inputs | at least 0.5 UI at ss, on the extracted CTLE | 0.859 UI | 0.891 UI | 0.797 UI | schematic with the extracted CTLE, lane bench |
| Model eye height against the lane's | within 20% | 5.4% | 5.1% | 5.7% | model and schematic with the extracted CTLE, lane bench |
| Data margin at the data samplers' own instants | | 261 mV | 367 mV | 202 mV | schematic with the extracted CTLE, lane bench |
| Lane energy | at most 20 pJ/bit at tt | 5.32 pJ/bit | 4.74 pJ/bit | 6.05 pJ/bit | schematic with the extracted CTLE, lane bench |
| Mean differential pin voltage | within ±10 mV | 2.7 mV | 2.9 mV | 2.6 mV | schematic with the extracted CTLE, lane bench |
| Lock time, every boost start code at ±300 ppm | at most 50 µs | 40.3 µs | 40.3 µs | 40.3 µs | model from the extracted CTLE, model bench |
| Locks and time-out on the 42 dB channel, the case beyond reach, at 0 ppm | 0 locks, time-out raised | 0, raised | 0, raised | 0, raised | model from the extracted CTLE, model bench (boost start 0, 3 and 7) |
| Linear worst-case eye of the 42 dB channel at code 7, its best code | | −159 mV | −155 mV | −170 mV | model's pulses from the extracted CTLE, model bench |
| Locks followed by errors on the 28 dB channel, the edge of reach, at ±300 ppm | 0 (project row) | 0 of 6 locks | 0 of 6 locks | 0 of 6 locks | model from the extracted CTLE, model bench (boost start 0, 3 and 7) |
| Errors over the 18 dB channel (stretch) | 0 | 0 in 16057 bits | 0 in 16041 bits | 0 in 16041 bits | model estimate from the extracted CTLE, model bench |
| Vote step of the proportional path | | 1.66 MHz | 1.37 MHz | 1.70 MHz | schematic (pd and clock part), model bench |
| CTLE boost, top code | at least 11 dB at ss, on the extracted CTLE | 14.37 dB | 14.24 dB | 14.31 dB | extracted CTLE, ctle bench (ss also in `signoff/ctle.toml`) |
| Smallest boost step between codes | at least 0.1 dB at ss | 0.92 dB | 0.85 dB | 0.96 dB | extracted CTLE, ctle bench |
| Least CTLE tail margin above V_DSsat | at least 50 mV (project row) | 233 mV | 127 mV | 323 mV | extracted CTLE, ctle bench (no IR drop, `doc/notes/ctle_layout.md`) |
| Least CTLE tail margin with 0.35 V of DC differential input, every corner and temperature end | at least 0 mV (project row) | 128 mV | 26 mV | 214 mV | extracted CTLE, ctle bench (worst: 25.6 mV at ss and 105 °C) |
| CTLE 1 dB compression at code 3 | | 831 mVpp | 824 mVpp | 821 mVpp | extracted CTLE, ctle bench |
| CTLE input-referred offset, worst of 30 mismatch samples at codes 0, 3 and 7 | at most 10 mV (project row) | 5.34 mV | | | extracted CTLE (one device a finger), ctle_offset bench in `signoff/ctle.toml`, 30 fixed seeds at tt; σ at code 7 is 2.22 mV over those seeds and 30 others (`make ctle-offset` on the tree of af62745, outside CI) |
| CTLE DRC, LVS and extraction | 0 errors, match | 0 errors, match, 250 capacitors and 1658 fF of wiring | | | `signoff run signoff/ctle.toml` |
| Sampler offset, worst of 30 mismatch samples | at most 20 mV | 12.7 mV | | | schematic, sampler bench, 30 fixed seeds at tt |
| Sampler decision time for 20 mV, both temperature ends | at most 0.6 ns (project row) | 0.394 ns | 0.543 ns | 0.333 ns | schematic, sampler bench at −40 and 105 °C |
| Lowest ring frequency, worse of the two temperature ends | at most 340 MHz | 243.6 MHz (105 °C) | 207.3 MHz (105 °C) | 285.3 MHz (105 °C) | schematic, ring bench at −40 and 105 °C (samplers' clock devices as loads) |
| Highest ring frequency, worse of the two temperature ends | at least 460 MHz | 688.0 MHz (−40 °C) | 711.3 MHz (−40 °C), read 6 ns after the start, before the regulated mirror settles, so above the settled ring | 744.3 MHz (−40 °C) | schematic, ring bench at −40 and 105 °C (`doc/notes/ring.md`, Regulated mirror) |
| Least overlap of adjacent bands | at least 0 MHz | 137.7 MHz | 144.9 MHz | 155.8 MHz | schematic, ring bench at −40 and 105 °C |
| Least fine range of a band | at least 3 band steps (project row) | 8.57 | 8.89 | 9.27 | schematic, ring bench at −40 and 105 °C |
| Largest one-code fine step of band 8 | at most 0.16% (project row) | 0.133% | 0.136% | 0.130% | schematic, ring bench at −40 and 105 °C |
| Least fine range left on either side of code 224 after half a band step and the move to the other temperature end (bands 0, 8 and 15) | at least 2, in 100 ln (project row) | 15.68 | 18.71 | 14.27 | schematic, ring bench at −40 and 105 °C |
| Least distance of a band plate from the rails, static codes and six band changes | at least 0 mV (project row) | −415.6 mV, missed | −433.3 mV, missed | −392.5 mV, missed | schematic, ring bench at −40 and 105 °C |
| Highest terminal pair of any ring device, every pass | at most 1.6 V (project row) | 1.269 V | 1.488 V | 1.342 V | schematic, ring bench's post script at −40 and 105 °C |
| Phase hit of the fine carry from 255 to 256 while the ring runs | | 0.008 UI | 0.023 UI | 0.021 UI | schematic, ring bench at −40 and 105 °C (largest magnitude; the review's bound was 0.05 UI) |
| Ring supply pushing through the mirror's current path, largest from 0.1 to 10 MHz | at most 10 %/V (project row) | 5.06 %/V | 8.45 %/V | 3.96 %/V | schematic, ring_supply bench at −40 and 105 °C, without the ring stages' and clock buffers' own supply paths |
| Phase margin of the ring's regulator loop | at least 45° (project row) | 55.8° | 64.6° | 50.5° | schematic, ring_supply bench at −40 and 105 °C, loop opened at the gate with the ring's measured load |
| Failed measures of the ring supply bench | 0 (project row) | 0 | 0 | 0 | schematic, ring_supply bench at −40 and 105 °C |
| Largest supply tone with no error from 0.1 to 10 MHz, under 0.3 UIpp of 4 MHz jitter | | at least 160 mVpp | at least 160 mVpp (and ss at −40 °C) | at least 160 mVpp | model estimate, ripple group of `make sweeps` on the files of 1159c02, outside CI (320,000 bits a run, the top of its ladder), with the tone moving the ring by the mirror path's pushing alone |
| Demux bits against their samplers, both temperature ends | 0 mismatches | | 0 of 128 and 144 | 0 of 144 and 144 | schematic, demux bench |
| dw and ew delay after the falling edge of ck200 | for the logic's input delays | | 0.41 ns | 0.22 ns | schematic, demux bench |
| Logic bench failed checks, cases | 0 failures, at least 4 cases | 0 in 33 cases | | | model with the RTL, logic bench (parameters of tt; 32 cases in Verilator, one in Icarus) |
| Output bits unknown from the first clock edge in reset | 0 | 0 | | | RTL in Icarus, logic bench's reset test |
| Worst setup slack of the routed logic, slow and fast library corners, 5% derate | at least 0 ns | 0.2193 ns (slow), 0.8043 ns (fast) | | | routed logic with OpenRCX wires, flow bench, one OpenSTA session a corner |
| Worst hold slack of the routed logic, slow and fast library corners, 5% derate | at least 0 ns | 0.0909 ns (slow), 0.0599 ns (fast) | | | routed logic with OpenRCX wires, flow bench, one OpenSTA session a corner |
| Violations after detailed routing | 0 | 0 | | | flow bench |
| Logic cells and area after routing | | 10,408 cells, 1,442 of them flops, 173,065 µm² at 55% utilisation in a die of 356,218 µm² (596.8 µm square) | | | routed logic, `make flow` outside CI on the RTL of 1159c02 (`doc/notes/flow.md`), which the flow bench does not print |

At the other temperature end the extracted CTLE gives 15.33 dB of boost, a smallest step of 0.97 dB, a tail margin of 151 mV and 38.7 mV under 0.35 V of input at ss and −40 °C, tail margins of 238 and 225 mV at tt and −40 and 105 °C, and 327 mV at ff and 105 °C (ctle bench in the same run). `signoff run signoff/ctle.toml` ends SIGNOFF PASS: zero DRC errors, an LVS match, the extraction, `ctle_boost_extracted` at 14.24 dB at ss and `ctle_offset` at 5.34 mV. The five planted faults were caught, the four of rx in 332 s and `ctle_layout_open_segment` by LVS in 11 s.

The lane at each corner runs 294 bits: 50 quiet bits with pd_en low, in which the free-running ring error is measured from 20 to 31 ns, 100 settling bits and 144 counted bits. The eye is folded over one PRBS7 period inside the counted bits. The eye height and width rows are stated on the extracted CTLE, and their figures above come from the lane with the CTLE's extraction in place of its schematic. The lane bench prints the netlist it simulated (`ctle: extracted netlist in ..., 24 transistors, 250 parasitic capacitors, 1658 fF` in the run of 1159c02). In that run the recovered phase settled within 0.1 UI of its mean from the first counted bit at tt and ss, and at ff 119 bits after pd_en, 19 bits into the counted stretch, with no error.

The eye below is the slicer input of the tt lane run of the CI run of 1159c02 (schematic with the extracted CTLE), folded on the transmitted bit clock over the counted bits, with the slicer threshold at 0 V (`benches/plot_lane.py`). The pull-in plot shows the same run from pd_en: ring frequency, net votes and recovered phase.

![Slicer eye at tt](doc/eye_tt.png)

![Pull-in at tt](doc/pull_in_tt.png)

## Drawn CTLE

The CTLE is the one drawn block. `layout/ctle.py` places the kit's PCells and draws the wiring, and `make layout` writes `build/gds/ctle.gds`, extracts it with `signoff extract` and merges its parallel transistors into `build/extracted/ctle_merged.spice` (`layout/merge_fingers.py`). `signoff/ctle.toml` judges DRC, LVS and the extraction and simulates Magic's extraction, one device a finger, for the boost row and the CTLE offset over 30 mismatch seeds. `signoff/rx.toml` simulates the merged netlist, which gives the same figures and runs three times faster, in the ctle, model and lane benches, and each of them fails on a schematic CTLE. The cell covers 18567 µm² with 1658 fF of wiring capacitance. The layout and its hand estimates of IR drop are in `doc/notes/ctle_layout.md`, and the extraction against the schematic in `doc/notes/ctle.md`.

![CTLE layout](doc/ctle_layout.png)

![CTLE response at ss, extracted](doc/ctle_response.png)

## Blocks

| Block | File | Function |
|---|---|---|
| rx_pad | cells/rx_pad.spice | ESD diodes and a MIM capacitor that bring each pin to 200 fF, with a short strap to the core |
| rx_term | cells/rx_term.spice | two 50 Ω rppd arms to a 0.75·vdd common mode decoupled by 2 pF |
| bias | cells/bias.spice | mirrors of the 50 µA bench current for the CTLE tails, the ring DAC and the proportional current |
| ctle | cells/ctle.spice, layout/ctle.py | two NMOS stages with rppd loads and switched rppd and MIM source degeneration, boost code 0 to 7, drawn (`doc/notes/ctle_layout.md`) |
| sampler | cells/sampler.spice | StrongARM latch with an NMOS input pair and a NAND SR latch |
| ring | cells/ring.spice | four current-fed pseudo-differential stages, 4-bit switched MIM loads with held bottom plates, 9-bit current DAC of identical fingers whose range covers the temperature move, a mirror whose shared gate an amplifier regulates so that the fingers ignore the supply, proportional current at ctl |
| clkbuf | cells/clkbuf.spice | AC-coupled, self-biased buffer from a ring output pair to rail-to-rail clocks |
| pd | cells/pd.spice | Alexander votes on the demux's first rank, each retimed to one ring period, steering ±5 µA into ctl |
| demux | cells/demux.spice | first rank on each sampler's own phase plus four, gathering ranks, divide-by-2 to ck200, dw and ew launched on the falling edge of ck200 |
| rx_logic | rtl/*.sv | word capture, ring cycle counter, sequencer, integral path, CTLE adaptation, PRBS7 generator and checker, registers (`doc/logic.md`) |
| model | model/*.sv | real-number model of the analog slice around rx_logic, its parameter generator and link budget (`doc/model.md`) |

Every transistor is simulated with its drain and source junctions, which the kit's model wrapper derives from W and the finger count when no area is given. The lane top `lane/lane.spice` instantiates the blocks, and `lane/wires.spice` adds the estimated wire loads on the kit's parasitic capacitor. The demux and the pd carry their inner wire loads themselves. The CTLE is drawn, and its extraction takes the place of its schematic in every bench. Design notes and the design failures met on the way are in `doc/notes/`, and the findings of the design review with the run that covers each are in `doc/design_review.rst`.

## Model and lane benches

One script, `benches/slice.py`, serves two command benches with every block in their cell lists. Both read the corner's model header and the block netlists from `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, so every figure is simulated at the corner from the netlists signoff hands them.

As `model` (`benches/model.py`), it measures the blocks: the pulse response from the transmitter to the slicer inputs for every boost code over the 14, 18, 28 and 42 dB channels, the CTLE's DC transfer, the noise at the slicer inputs, the sampler's decision time, the ring table on the clock part of the lane (every band at fine code 256, and fine codes 0 and 511 at four bands, whose shape the other bands take), and the frequency step of one vote on the pd and the ring, and it runs the ring's supply deck (`benches/ring_supply.sp`) for the pushing through the mirror's current path against frequency, which the model's supply-tone input goes through. The same deck is the `ring_supply` bench, which runs it at both temperature ends of every corner for the pushing, the regulator's loop, a 10 mV supply step and the start-up from 0 V (`doc/notes/ring.md`, Regulated mirror). The decks run up to eight at a time. It writes the model's parameter file with `model/params.py` and runs the model with the real logic in Verilator (`model/simulate.py`, `doc/model.md`). It locks from every boost start code at +300 and −300 ppm (`lock_time_us` is the worst), runs the 42 dB channel, the case beyond reach, from boost codes 0, 3 and 7 at 0 ppm (`false_locks`, `timeout_raised`), and runs the 28 dB channel, the edge of reach, from the same codes at +300 and −300 ppm (`edge_false_locks`, the runs in which lock rose and an error followed). It prints the linear worst-case eye of both channels at the top code and the best over all codes, so you can see that the 42 dB eye is shut at every code.

As `lane` (`benches/lane.py`), it takes in its own run folder the block measurements that the lane and its comparison read, with the pulses of the 14 dB channel alone, trains the model at 0 ppm, runs the whole lane quietly for 50 bits at the trained codes to correct the clock-part ring table, trains again on the corrected table and runs the transistor lane once, from the band, the boost and the integral path's time-averaged fine code. At pd_en the fine code steps three codes further from the corrected table's 400 MHz code, so the counted bits depend on the proportional path. No bench reads a result that another bench or an earlier run wrote. The bench compares the received words with the sent PRBS7, checks the edge words against decisions read off the slicer waveform, and folds the eye at the slicer inputs about 0 V. It prints the recovered phase drift over the counted bits, the free-running ring error, the energy per bit, the mean differential pin voltage and the model's eye on the same bits (`eye_height_error_pct`). The bench runs at the niceness it was started with. It used to ask for −10, which as root pre-empted every other job on the machine, and that request was removed (DR-81).

The bench transmitter gives 800 mVppd across 100 Ω from 50 Ω per side with 80 ps edges, a 200 fF pad per pin and 100 nF board coupling. It holds 0 V differential through the operating point and starts the pattern at t = 0, because the couplings would otherwise store the first bit's level for the whole run. The channel is an RLGC ladder per line with skin and dielectric branches, fitted with the delay taken out, then a lossless line for the delay and two connectors (`channel/fit.py`, which writes `channel/channel.spice`).

![Channel loss](doc/channel_loss.png)

The logic bench (`benches/logic.py`) closes the logic's loops around the model with the parameter file `tests/cases/model_params/tt.txt`, a test input that a model bench at tt made. Its header names that run and a digest of the cells, decks and bench scripts it was measured from, and `tests/test_case_params.py` fails when any of them changes (`make case-params` makes it and the six files of `make sweeps` anew). It runs 32 cases (lock at ±300 ppm, re-acquisition, the 42 dB channel beyond reach and a ring that can't reach 400 MHz, boost starting at 0 and at the converged code, signal loss, overrides at 16 clock phases, ±2000 and ±6000 ppm from 16 reference phases, the fine code at a rail, adaptation from codes 0 and 7, a start at code 7 whose track loses two windows to a slip of the ring, and a lock half a band step from the search code ramped through the whole temperature move) in Verilator, the lock case at +300 ppm once more in Icarus, whose four states its tests for unknown values need, and the Icarus reset test (`doc/notes/logic-bench.md`).

## Logic flow

`flow/run` takes the RTL through OpenROAD-flow-scripts on its ihp-sg13g2 platform with the settings of `flow/config.mk` and the constraints of `flow/rx_logic.sdc`, repairing with the slow and fast libraries both loaded. The flow bench (`benches/flow.py`) runs it in its own run folder on four threads and then re-times the routed database in one OpenSTA session a corner, slow (1.08 V, 125 °C) and fast (1.32 V, −40 °C), each with its own Liberty, the routed wires extracted by OpenRCX and scaled by 1.1 and 0.9, and the constraints with their 5% derate. It prints `setup_slack_ns` and `hold_slack_ns`, the worse of the two sessions, and `route_violations`, and fails when a log it reads is missing, cut short or unreadable, or when anything but the forwarded clock port is unconstrained. `make flow` does the same into `build/flow`. The clocks, ports, crossings and exceptions are listed in `doc/logic.md`, and the settings, the size and the run times in `doc/notes/flow.md`.

![Routed logic](doc/logic_layout.png)

## Running

You need the tools of the machine image: ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Icarus Verilog 13, Verilator 5 with a C++ compiler, Yosys with its built-in slang front end, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME` (its ihp-sg13g2 platform), KLayout 0.30 with the kit's PCells, Magic and Netgen, Python 3 with the packages of `requirements.txt`, and `signoff`, the project's sign-off command. Only a run of `signoff` whose last line is SIGNOFF PASS is signed off. While anything stands in `signoff/pending`, a clean run ends SIGNOFF OPEN.

The test command is

    make check

which compiles and synthesises the logic, compiles the model, and runs the project's own tests (`pytest`, which also fails when `channel/channel.spice` differs from what `channel/fit.py` writes, or when a model parameter file of `tests/cases/model_params/` was measured from other sources) beside `signoff run` on each configuration in `signoff/`. CI (`.ci/run`) installs what is missing and calls it. Solver options for every deck are kept in `benches/solver.toml`. A whole CI run on a clean clone of 1159c02, with ../shared beside it and an empty HOME, took 38 minutes 43 seconds and 265 CPU minutes on 8 cores (exit 0, rx SIGNOFF OPEN with 48 of 49 items passed and only `ring_plate_margin` failing, the four rx faults caught in 332 s, ctle SIGNOFF PASS, 762 tests in 11.1 minutes beside the sign-off), which misses the aim of 30 minutes; a `make sweeps` run with two jobs shared its first eight minutes. The six ring_supply runs started 26.3 minutes into the rx sign-off, after the lanes, and the pd fault's model bench after them set the end. On two cores that CPU would need at least 133 minutes, beyond CI's 120. `doc/notes/lane.md` gives each bench's CPU, the critical path and what was tried, and `signoff/pending` holds the missed aim as `ci-time`. The clean-clone run of 29e4533, whose supply deck keeps the ring and its source part in two circuits and whose figures are those of the table to every printed digit, took 30 minutes 50 seconds and 218 CPU minutes on the same 8 cores with nothing beside it (exit 0, rx 48 of 49 rows, faults caught in 251 s, 762 tests in 8.8 minutes), 50 seconds over the aim; on two cores its CPU alone needs at least 109 minutes, and no two-core run was made. The run of af62745 before them took 50 minutes 54 seconds and 331 CPU minutes, and the ring with its regulated mirror since cut the model bench's ring table and the lane's transient by about 40%. The lane benches simulate the CTLE with its fingers merged, without which the CTLE alone ran 18 times slower (DR-50). The ring bench reads five one-code steps at a 10 ps time step. `doc/notes/lane.md` has each bench's cost.

While designing, you run one bench at one corner, or a block bench at one of the crossed corners of `benches/crossings.toml` (`doc/notes/corners.md`). `make ctle-offset` runs the CTLE offset deck on the per-finger extraction at tt over the offset row's 30 seeds and 30 others and prints the spread at codes 0, 3 and 7 (`doc/notes/ctle.md`). `make sweeps` runs the long model checks at tt, ss and ff outside CI: 1 ms in lock at ±300 ppm, 16 reference phases, the ring table moved across two band steps, a ramp of the table between its −40 °C and 105 °C points after lock, locks at band positions across one band step ramped each way through the whole temperature move (each band by its own end-temperature table), the 28 dB channel from boost codes 0, 3 and 7 at ±300 ppm with three seeds on all seven parameter files, the 28 dB channel at tt from boost 0 at +300 ppm over 400 µs, every boost start code over the 14, 18 and 28 dB channels on all seven files with the code reached and the locked windows' readings, and the largest supply tone from 0.1 to 10 MHz that the model tolerates under 0.3 UIpp of 4 MHz jitter (`doc/notes/model-sweeps.md`; `make ripple RIPPLE_PARAMS=FOLDER` runs the last on other files). `make case-params` runs the model bench at the seven corner and temperature points of the logic bench and the sweeps and writes their parameter files into `tests/cases/model_params/`, which you must do after any change to the cells, the lane netlists or the model bench.

    make layout
    make bench BENCH=ctle CORNER=ss
    make model CORNER=tt
    make lane CORNER=tt
    make logic
    make flow
    make crossing BENCH=ring CORNER=ff_hot_low
    make ctle-offset
    make sweeps
    make case-params
    sh tb/unit/run
