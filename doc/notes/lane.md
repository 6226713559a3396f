# Lane bench

The lane bench simulates the whole transistor lane (`lane/lane.spice` with every block of `cells/` and the wire loads of `lane/wires.spice`) at the codes that the logic finds on the real-number model at the same corner. The bench transmitter sends PRBS7 through the 14 dB channel, and the proportional path of the lane must pull the ring in and hold it while the bits are counted. You run it one corner at a time with

    signoff sim signoff/rx.toml lane --corner tt

which calls `benches/slice.py lane` and so `main_lane` in `benches/lane.py`. The run leaves its decks, logs and waveforms in `build/signoff/rx.sim.lane/`, and `benches/plot_lane.py RUN_FOLDER CORNER EYE.png [PULL_IN.png]` plots the eye and the pull-in from the lane run there.

## Sequence

1. `model.measure_blocks` measures the blocks at the corner in the bench's own run folder, the ring table among them, on the clock part of the lane (ring, clock buffers, bias and the lane's wire loads).
2. `model.train` runs the logic on the model at 0 ppm from boost code 3 on the clock-part table.
3. A quiet run of the whole lane at that training's codes (the 50 quiet bits alone, pd_en low) corrects the table. The ratio of its ring frequency to the table's at the same codes is `ring_correction_ppm`. Both frequencies are taken from 20 ns to 31 ns, after the ring has settled from its start. The table is read at a code as the model reads it, quadratic in the fine code through the measured codes 0, 256 and 511. `model.train` then runs again on the corrected table.
4. The lane runs once, from the corrected training's band and boost codes and its rounded time-averaged fine code. pd_en rises at 31.25 ns, and at the same instant the fine code steps by three codes (about 0.3%) through the same 100 Ω code drivers with a 100 ps edge. The step goes in the direction of the rounding of the averaged code, which is away from the code that the table puts at 400 MHz. The lane's own first 50 bits give the free-running ring error at its codes.
5. The model's eye is taken on exactly the bits of the lane's eye fold, and both are compared.

The ring table window must be the same in `benches/model.py` and `benches/lane.py`, and the bench stops with an error when they differ.

## Bit budget

| Stretch | Bits | Time |
|---|---|---|
| Quiet, pd_en low, ring error measured from 20 ns to 31 ns | 50 | 0 to 31.25 ns |
| Settling with the proportional path live | 100 | 31.25 to 93.75 ns |
| Counted, demux words captured on rising ck200 | at least 128 | 93.75 to 183.75 ns |
| Sent in all | 294 | 183.75 ns |

The settling stretch was 150 bits until the whole CI run of the earlier tree measured `bits_to_lock` of 45, 30 and 14 bits at tt, ss and ff. 100 bits leave more than twice the slowest pull-in, and the phase drift row fails a run that has not settled by the counted bits.

The eye is folded over 127 bits (one PRBS7 period), from the first sent bit whose trace lies inside the counted stretch at the slicer. The bench fails when the fold would run past the counted stretch. The channel delay is about 14 ns (22 bits), and the demux latency places the counted stretch at the slicer about 10 ns ahead of the first counted word.

## Figures

| Figure | Meaning |
|---|---|
| errors, bits, prbs_offset | demux data bits after the settling bits against the sent PRBS7 at the best cyclic alignment |
| data_slicer_mismatches | dw bits that differ from the slicer waveform at their phase instant, judged beyond 25 mV |
| edge_mismatches, edges_checked | ew bits between two equal data bits that differ from the slicer waveform, and the number judged. No edge judged is an error |
| eye_height_mv, eye_width_ui | eye about 0 V over the fold: twice the distance from 0 V to the nearest trace on its own side, at the best phase, and the phases where that is positive |
| data_margin_mv | least slicer voltage at the data instants of ck0, ck2, ck4 and ck6 over the counted bits, on the side of the sent bit (negative for a wrong decision) |
| energy_pj_per_bit | mean supply current over the counted bits times vdd, over the bit rate, bias current included |
| pin_mean_mv | mean differential pin voltage over exactly one PRBS7 period from the start of counting |
| ring_mhz, ring_error_ppm | free-running ring of the lane run at its own codes, pd_en low, 20 ns to 31 ns |
| ring_correction_ppm | the lane's quiet bits against the clock-part table at the same code |
| phase_drift_ui | mean recovered phase of the last 32 counted bits minus that of the first 32 |
| bits_to_lock | bits from pd_en until the recovered phase stays within 0.1 UI of its mean over the counted bits. A phase that ends outside is an error (no lock) |
| votes_up, votes_down, vote_balance | proportional votes over the counted stretch, in ring periods |
| band_code, fine_code, fine_step_code, boost_code | codes of the lane run, fine_step_code after pd_en |
| model_eye_height_mv, eye_height_error_pct | the model's eye on the same bits, and its difference from the lane's in percent of the lane's |

The recovered phase of a data instant is its time, less the channel delay (`measure.channel_delay` at the slicer), from the centre of its bit in UI. The data instants are the ck0 rising edges and the three instants between each pair at quarter periods. A phase is unwrapped along the run, so a cycle slip reads as more than half a UI. A ring that runs fast makes the phase fall.

## Results

Each column comes from the lane bench of one whole CI run on a clean clone of this tree's code (`make check`, `signoff run signoff/rx.toml`), on the schematic (transistor netlists with estimated wire loads, no extraction), with the three corners and the other benches sharing 8 cores. A zero error count states the bits compared and proves no error rate.

| Figure | tt | ss | ff |
|---|---|---|---|
| First training: band, fine, boost | 10, 55, 1 | 12, 68, 0 | 7, 61, 2 |
| quiet_lane_mhz at those codes, ring_correction_ppm | 400.5161, +545.3 | 399.8005, −176.2 | 400.2071, +251.1 |
| Codes: band, fine, fine after pd_en, boost | 10, 54, 52, 1 | 12, 68, 66, 0 | 7, 61, 63, 2 |
| ring_error_ppm | −1130.6 | −498.8 | +517.7 |
| errors in bits | 0 in 144 | 0 in 144 | 0 in 144 |
| edge mismatches, edges checked | 0, 71 | 0, 71 | 0, 71 |
| eye_height_mv, eye_width_ui | 562.6, 0.859 | 585.4, 0.844 | 526.8, 0.891 |
| data_margin_mv | 267.6 | 277.4 | 259.8 |
| model_eye_height_mv, eye_height_error_pct | 586.1, 4.16 | 620.3, 5.97 | 544.6, 3.37 |
| phase_drift_ui | +0.029 | −0.035 | −0.016 |
| bits_to_lock | 0 | 12 | 66 |
| vote_balance | +0.575 | +0.549 | −0.493 |
| energy_pj_per_bit | 4.887 | 4.344 | 5.585 |
| pin_mean_mv | 2.729 | 2.870 | 2.589 |
| CPU s: blocks, quiet run, lane transient | 709, 120, 670 | 686, 146, 670 | 734, 159, 788 |
| CPU s in all | 1500 | 1502 | 1681 |

At tt the quiet run at fine 55 read +1290 ppm and the lane at fine 54, the code of the corrected table, read −1131 ppm, so one fine code there moves the whole lane's ring by 0.24% and the ring_error row is missed by 31 ppm (DR-47 in `doc/design_review.rst`, `signoff/pending`). The proportional path still pulls the lane in, with the phase inside 0.1 UI of its mean from pd_en on. In the CI run before the quiet run was restored, the lane ran at the first training's codes and read +1290.3 ppm at tt, with `corrected_codes_differ = 1`.

The lane transient of 184 ns costs 3.6 to 4.3 CPU seconds a simulated nanosecond in a sign-off run (3.9 to 4.6 for the 215 ns transient of the earlier tree), against 3.4 at tt with only two model benches beside it: each ngspice run has a vCPU to itself when it asks, but runs slower while the ring, demux and other block benches share the cores.

## Free-running ring error

The row `ring_error` holds the lane's free-running ring within ±1100 ppm of 400 MHz at the lane's own codes, read from the quiet bits of the lane run. The error has three parts:

| Part | Size | Source |
|---|---|---|
| Rounding of the fine code | up to half a code step, about 650 ppm at the largest one-code step of band 8 (0.129% at ss) | ring bench of the whole CI run of af62745 |
| Solver error of the quiet run, which the correction carries into the trained code | −50 to +310 ppm at the project's options, depending on what else the deck holds | scratch quiet runs at ss below |
| Data reaching the ring with pd_en low | under 10 ppm | scratch quiet runs at ss below |

Their sum, about 970 ppm, stays inside the row. The solver's part does not show in `ring_error_ppm`, because the quiet run and the lane run carry the same stimulus in the ring window and agree to four decimals, but a converged run of the same codes differs from the bench's figure by that much. It also moves whenever the deck changes, so you must not compare a ring frequency from one deck with one from another at better than a few hundred ppm.

The quiet run of the whole lane at ss (band 12, fine 218, boost 0, 1.14 V, 105 °C) read 399.7694 MHz on the 14 dB channel, and a scratch quiet run with a reflecting fixture at the pins of the same channel read 399.9105 MHz, 353 ppm apart. Scratch copies of the quiet run were made with `lane.fixture` on the ss corner header, the schematic cells of `cells/` and the merged CTLE extraction, each 50 bits with pd_en low, and the frequency of ck0 taken from 20 to 31 ns as the bench takes it. The first of them reproduces the 399.7694 MHz.

| Deck | gear, reltol 3e-3, 20 ps (the project's options) | reltol 1e-4, 5 ps | reltol 1e-5, 2 ps |
|---|---|---|---|
| PRBS7 through the 14 dB channel | 399.7694 MHz | 399.7892 MHz | 399.7893 MHz |
| all ones through the 14 dB channel | 399.8771 MHz | 399.7820 MHz | 399.7915 MHz |
| PRBS7, with an isolated clock part in the same deck | 399.9083 MHz | 399.7946 MHz | |
| all ones, with an isolated clock part in the same deck | 399.9156 MHz | 399.7910 MHz | |
| PRBS7, i_prop of the pd and the bias block on vdd | 399.9047 MHz | 399.8152 MHz | 399.7882 MHz |

The isolated clock part (`model.clock_part` with its own bias, codes and held samplers, joined to the lane only through the ideal supply and ground) has no electrical path to the lane. With the project's options it still moved the lane's ring by +347 ppm on PRBS7 and +96 ppm on all ones, and its own ring read 399.9490 and 399.9341 MHz in the two decks, 37 ppm apart. The data against all ones moved the lane's ring by −269 ppm with the project's options, +18 ppm at reltol 1e-4 and −5.5 ppm at reltol 1e-5. Tying i_prop to vdd, the cut of The proportional path, moved it by +338, +65 and −2.8 ppm.

The 353 ppm is therefore the solver's error and not a coupling path. The time steps that every event of the deck forces on the ring (the transmitter's edges among them) set the ring's truncation error, and even reltol 1e-4 with 5 ps steps leaves up to 65 ppm of it. At reltol 1e-5 with 2 ps steps the three decks agree within 9 ppm, so the data's own paths together (the samplers' kickback onto the clock buffers, the demux's dividers, the pd's gated decode and the shared bias) move the ring by less than 10 ppm. They were not cut one at a time, because no single one could stand out from that. The converged quiet ring at these codes is 399.79 MHz, and the project's options read it 50 ppm slow to 310 ppm fast.

Each run took 71 to 98 CPU s at the project's options, 221 to 358 CPU s at reltol 1e-4 and 469 to 510 CPU s at reltol 1e-5.

## Cost of the sign-off run

The whole CI run of 1159c02 (clean clone, ../shared beside it, empty HOME, 8 cores) took 2323 s (38 min 43 s) with 265 CPU minutes of user and system time (15,920 s) and exited 0, with rx SIGNOFF OPEN (48 of 49 rows, `ring_plate_margin` missed), its four faults caught and ctle SIGNOFF PASS. A `make sweeps` run with two jobs (326 CPU s) shared the machine with its first eight minutes. The table gives each bench's CPU and where it ran in that run. CPU figures marked (CI) are printed by the bench itself in that run. The plain-deck benches print none, and their figures come from `signoff sim` runs outside CI on this tree, marked with the run.

| Bench or job | Runs | CPU s | Start to end in the rx sign-off, minutes |
|---|---|---|---|
| lane | tt, ss, ff | 1251, 1222, 1419 (CI): blocks 748 to 805 (ring table 251 to 279, supply deck 348 to 377), quiet run 68 to 112, transient 397 to 502 | 0 to 24.2 to 24.6 |
| model | tt, ss, ff | 888, 876 and 911 (CI, the decks' own CPU): ring table 244 to 272, supply deck 339 to 347 | 12.5 to 13.5 to 22.7 to 23.3 |
| ring | both temperature ends of tt, ss and ff | 690 at ss for both ends (`signoff sim signoff/rx.toml ring --corner ss` on this tree, outside CI), about 2100 in all | 2.7 to 12.4 to 22.8, 10 to 20 minutes a run |
| ring_supply | both temperature ends of tt, ss and ff | 339 to 377 a run in the model and lane benches (CI), about 2100 in all | 26.3 to 32.6, 5.6 to 6.3 minutes a run |
| demux | ss, ff and their other ends | about 770 (earlier CI run) | within the rows |
| sampler | 30 mismatch samples at tt, six temperature ends | about 300 (earlier CI run) | 0 to 3.0, and 24.4 to 25 |
| ctle | seven runs | about 470 (earlier CI run) | within the rows |
| logic | tt, 33 cases | 14 (`signoff sim signoff/rx.toml logic --corner tt` on this tree) | 15.4 |
| flow | one, four threads | 1791 (CI, flow and both re-timing sessions) | 15.4 to 30.2 (14.8 minutes) |
| faults | pd fault (model bench at tt, 855 CPU s of decks), sampler fault, two logic faults | about 1000 | 33.4 to 38.1 (332 s) |
| ctle configuration | DRC, LVS, extraction, ctle bench, 30 offset samples, layout fault | about 900 | beside the rx sign-off (412 s of rows) |
| test suite | 762 tests | about 700 | 11.1 minutes beside the sign-off |
| build | synthesis, Icarus, two Verilator models, CTLE drawing and extraction | about 250 | before the rest |

The next clean-clone run, of 29e4533, where the supply deck runs the ring and its source part as two circuits, took 1851 s (30 min 50 s) and 218 CPU minutes (13,086 s) with nothing else on the machine, exited 0 with the same verdicts and figures, and ran its rows in 1572 s, its faults in 251 s and 762 tests in 8.8 minutes beside them. How much of the 47 CPU minutes between the two runs came from the sweep beside the first and how much from the cheaper deck (about 50 CPU s a run, 13 runs) was not separated.

The whole CPU total fell from 331 to 265 CPU minutes, although the supply deck now runs 13 times (six ring_supply runs, three model and three lane benches and the pd fault's model bench), because the ring with its regulated mirror costs less to simulate: the model bench's ring table took 244 to 272 CPU s against 467 to 498, and the lane's transient 397 to 502 against 659 to 733, at the same time step and tolerances; the cause in the solver was not measured. The critical path now ends with the ring_supply runs, which signoff starts only after the lanes, and the pd fault's model bench after them. A machine with 2 cores would need at least 133 minutes for the same CPU, beyond CI's limit of 120, so `ci-time` stays in `signoff/pending`. Every bench's `minutes` in `signoff/rx.toml` has room over its time in this run (lane 90, model 45, ring 60, ring_supply 40, demux 30, flow 90).

The whole CI run of af62745 before it took 3054 s (50 min 54 s) and 331 CPU minutes: lanes 1442 to 1635 CPU s (ring table 441 to 466, transient 659 to 733), model benches 988 to 1024, ring 3051 in all, flow about 3200, faults about 1200, 644 tests in 17.5 minutes. Its flow started 25.9 minutes in and set the end. The run of 6ea7a3a, which held the regulated ring with parameter files of the earlier cells, failed its tests on the files' digest and took 4822 s; its supply deck at ff and −40 °C ran on in a transient operating point (`ring.md`, Operating points of the supply bench).

What this tree changed in the cost, with the run of each figure:

| Change | CPU it adds or removes |
|---|---|
| sampler offsets by bisection with the kit's mismatch (model bench only) | +76 to +87 CPU s a model bench (`make case-params`) |
| CTLE offset on the per-finger extraction (model bench only) | +30 to +54 CPU s a model bench (`make case-params`) |
| vote and demux latencies from a transient (model and lane benches) | +66 to +110 CPU s a bench (CI and `make case-params`), in place of reading the netlists' text |
| bound on the sampler's own noise (model bench only) | under 1 CPU s |
| ctle bench judged again with 0.35 V of input | two more operating points a code, within the 474 CPU s of the seven runs |
| ring bench: step passes stopped after their own code's periods, and two supply passes | −9% and +3% of the bench, 964 against 1056 CPU s at ss (`doc/notes/ring.md`) |
| ring stand-in tests: eight deck runs in place of 17 on a cheaper stand-in | 498 against 2215 CPU s, 4.5 against 19.9 minutes alone |
| resized CTLE | no measurable change in the lane's cost |
| `make ctle-offset` (60 seeds, outside CI) | 24 CPU s a seed, not in CI |
| ring_supply bench: the regulated ring's supply deck at both temperature ends of tt, ss and ff | +339 to +377 CPU s a run, about +2100 CPU s (CI figures of the same deck in the model and lane benches) |
| the same supply deck in every model and lane bench, for the pushing against frequency | +339 to +377 CPU s a bench, seven runs in CI (three model benches, the pd fault's, three lanes) |
| regulated mirror in the ring | ring table −200 CPU s a model bench and lane transient −230 CPU s a lane against the CI run of af62745 |
| ring bench: rail reads, pass files, the two carry runs and the post script's device and plate probe | +54.5 CPU s at ss and −40 °C (17% of that point, `ring.md`) |
| supply deck with the source part left out of the transient passes (after the CI run of 1159c02) | about −50 CPU s a run, 275 to 302 against 327 to 347 CPU s in `make case-params` |
| latency run to 25 ns with the data falling at 15 ns (model and lane benches) | about +5 CPU s a bench (41 against 36 CPU s at tt and −40 °C) |
| logic bench case adapt_seven_slip | under 1 CPU s |
| ripple and start groups of `make sweeps` (outside CI) | the whole of `make sweeps`, 931 runs, took 326 CPU s with two jobs, the ripple group 26 of them |
| `tb/unit/word_realign_tb.sv` in `sh tb/unit/run` (outside CI) | under 1 CPU s; the whole of `tb/unit/run` took 155 CPU s |

Tried and left out, each recorded in its note:

- Detailed routing at 40% utilisation took 34.4 CPU minutes against 35.4 at 50%, so a larger die does not buy the flow's time back (`flow.md`).
- The ring bench's step passes at 20 ps moved the fine steps by up to 0.011%, shorter settling moves every frequency, and the clock loads cost 24% of the bench but move its frequencies by 0.12% when removed (`ring.md`).
- The lane bench still measures the model's whole ring table (441 to 466 CPU s a corner). The training reads only the bands of the binary search at the search code and the fine ends of the trained band, about 8 of the 24 points, but the model would then have to train at a forced band. That saves about 300 CPU s a lane and is not built.
- The pd fault reruns a whole model bench at tt (about 1000 CPU s). A row on the demux bench's phase detector, with the votes enabled on known data, would catch it for a fraction of that. It is not built.

The paragraphs and tables below come from earlier runs.

The whole CI run with the logic's flow (clean clone of 9b076a0) took 3163 s (52 min 43 s). Its lane benches ran 18 to 20 minutes, the ring bench's six runs 18 to 24 minutes each, the model benches 6 to 7 minutes, and the flow bench from 27.4 to 48.8 minutes into the run (20.1 minutes of flow on four threads and 53 CPU minutes with its re-timing). The rx rows took 2935 s, the four faults 187 s, and the test suite beside them 45.4 minutes. The sign-off set the end of the run. The whole CI run of the tree with the 9-bit fine DAC and the 42 dB channel in the model bench took 2976 s (49 min 36 s) on a clean clone. Its lane benches measured their blocks in 716, 709 and 763 CPU s at tt, ss and ff (pulses 12 to 13 s, the 14 dB channel alone), against 770, 777 and 798 CPU s in the run before, and its model benches in 839, 858 and 946 CPU s. The rx rows took 2442 s and the faults 278 s. The test suite beside the sign-off took 48.6 minutes and set the end of the run, most of it in the ring bench's stand-in cases (`ring.md`). The paragraphs and tables below come from earlier runs.

The whole CI run with the drawn CTLE, whose extraction the lane simulates with its fingers merged, took 2320 s, with lane CPU figures of 1680, 1833 and 1976 s at tt, ss and ff (blocks 770, 777 and 798, quiet run 146, 194 and 267, transient 763, 862 and 910). The extraction's 1219 fF of wiring did not move the lane's cost beyond the spread of the load. The figures of this section come from a whole CI run before the 8-bit fine DAC. That run, on a clean clone (`.ci/run`, 8 cores, exit 0), took 1554 s. The run of the present tree took 2262 s, with lane CPU figures of 1863, 1824 and 2166 s at tt, ss and ff (blocks 927, 897 and 943, quiet run 136, 149 and 262, transient 801, 777 and 961), ring benches of about 10 minutes a corner, and the three model benches started only after the lanes. `make check` runs pytest beside the sign-off (396 tests in 7.3 minutes under that load). The table gives each bench's own CPU figures where it prints them, and otherwise the time from the first file of a run to its last, which is wall time under the load of the run.

| Bench | Runs | CPU s, or wall time | Start to end in the rx sign-off |
|---|---|---|---|
| lane | tt, ss, ff | blocks 620, 598, 635; quiet run 123, 148, 151; transient 709, 716, 848; in all 1453, 1462, 1634 CPU s | 0 to 18.3, 18.8 and 21.2 min |
| model | tt, ss, ff | blocks 739, 713, 760 CPU s; model runs 3.6 to 4.9 CPU s | 8.8 to 18.1 min |
| ring | both temperature ends of tt, ss, ff | 3.6 to 9.4 min wall a run, 31.9 min summed | 5.1 to 18.2 min |
| demux | ss, ff and their other ends | 3.9 to 7.3 min wall a run, 20.0 min summed | 12.0 to 22.2 min |
| sampler | 30 mismatch samples at tt and six temperature-end runs | 21.9 min summed | 0 to 18.7 min |
| ctle | 7 runs | 0.6 to 4.8 min wall a run, 9.4 min summed | 0 to 20.2 min |
| logic | tt | 1.3 min wall | 10.8 to 12.0 min |
| faults | pd fault (one model bench at tt, 728 CPU s of blocks) and two logic faults | 193 s wall | after the rest |
| flow | the stock OpenROAD flow of the logic at 4 threads, then one re-timing session at each of the slow and fast corners | flow 20.6 min wall and 61 CPU min (detailed routing 11.9 min), re-timing 13 to 24 CPU s, measured on four otherwise idle cores outside CI; 27.7 min wall and 48.5 CPU min at 2 threads | 27.4 to 48.8 min |
| sampler fault | sampler_decision_time alone, nominal at −40 and 105 °C of tt, ss and ff | 61 to 65 CPU s, measured with `signoff sim` on one core outside CI | after the rest, with the other faults (all four in 290 s in a whole CI run) |

The critical path is the lane bench at ff: its blocks, the quiet run and a transient of 848 CPU s, which ended 21.2 minutes into the sign-off, before the faults phase of 3.2 minutes. The rx sign-off's rows took 1331 s in all. Against the earlier tree (25 min 21 s, with shared block measurements), every model bench now measures its own blocks (about 12 CPU minutes a corner more), and the time was won back by the pd fault on one model bench at tt instead of three, 100 settling bits instead of 150 and one lane transient a corner.

The lane bench measures only what the lane and its model comparison read: the ring table, the vote step, the DC transfer, the noise, the decision time and the pulses of the 14 dB channel. It leaves out the 18, 28 and 42 dB pulses and the pulse check, which only the model bench reads (`LANE_CHANNELS` in `benches/lane.py`). The table below gives what each block part costs at ff and what each addition or removal changes. The pulse deck's cost grows faster than its channel count, because every channel adds its ladder and front end to one matrix.

| Change or part | Run | CPU s |
|---|---|---|
| pulse deck, 14, 18, 28 and 42 dB | model bench at ff (`cpu_s_pulse`) | 140 |
| pulse deck, the same four channels | pulse deck alone at ff, four variants side by side under `taskset -c 5-7` | 141 |
| pulse deck, 14, 18 and 28 dB | the same | 78 |
| pulse deck, 14 and 42 dB | the same | 42 |
| pulse deck, 14 dB alone (the lane's) | the same | 13 |
| 42 dB channel added to the model bench | four channels against three, pulse decks alone | +63 |
| 18, 28 and 42 dB pulses removed from the lane bench | 14 dB alone against four channels, pulse decks alone | −128 |
| pulse check removed from the lane bench | model bench at ff (`cpu_s_pulse_check`) | −42 |
| DC transfer, noise, decision time | model bench at ff | 19, 1, 5 |
| ring table, 24 points | model bench at ff (`cpu_s_ring_table`) | 545 |
| vote step and demux timing | model bench at ff (`cpu_s_vote_step`) | 148 |
| block measurement of the model bench | model bench at ff (`cpu_s_blocks`) | 899 |
| block measurement of the lane bench, 14 dB pulses and no pulse check | lane bench at ff (`cpu_s_blocks`), beside model sweeps on the same cores | 838, of it pulse deck 15, ring table 636 |
| ring bench of the 9-bit DAC, 57 passes with the cover and band-change passes, both temperature ends | `signoff sim signoff/rx.toml ring` at tt, ss and ff, side by side | 1438, 1442, 1675 a corner, against 1250 at tt for the 45 passes of the 8-bit bench (+15%) |

The lane bench's ring table read 636 CPU s against the model bench's 545 s, because its decks shared the three cores with a sweep, so its block figure is not lower than the model bench's by the 170 CPU s that its pulse deck and pulse check save.

The same lane bench at ff (`taskset -c 5-7 signoff sim signoff/rx.toml lane --corner ff`, schematic with the CTLE's extraction) met every lane row on these blocks: 0 errors in 144 bits, an eye of 540.3 mV and 0.844 UI, a model eye within 2.84% of the lane's and a free-running error of +359.4 ppm at band 6, fine 134, boost 1. It took 2242 CPU s in all (blocks 838, quiet run 297, transient 1107) beside the test suite on the same cores.

How the lane bench's time in the sign-off run came down, from whole CI runs on a clean clone (each time the wall time of the bench at tt, ss and ff, from its start to its figures):

| CI run | Blocks | Quiet run | Lane transient | Lane bench | Whole CI |
|---|---|---|---|---|---|
| Shared blocks, decks four at a time, Icarus model and logic | 7.5 min | 2.5 min | 18 to 19 min | 29.5 to 33 min | 44 min 5 s |
| Verilator model and logic, lane beside the quiet run | about 9 min | beside the lane | about 13.5 to 15 min | about 23.5 to 25 min | 27 min 50 s |
| and ring bench on the samplers' clock devices, decks eight at a time | 7.7 min | beside the lane | 15 to 17 min | 23 to 25.5 min | 28 min 1 s |
| and the lane's own quiet bits, priority for the lane bench (since removed) | 4.2 min | none | 17 to 19 min | 21 to 23 min | 25 min 38 s |
| the same bench, with the logic's two fixes of DR-26 and DR-27 (the tree of the README) | 5.3 min | none | 14 to 16.6 min | 19.3 to 22.5 min | 25 min 21 s |

The block measurement of the three corners runs while the machine is oversubscribed (24 decks of the lane benches beside the sampler, ring and CTLE benches). It shortened from 7.7 to 4.2 minutes (5.3 in the run of the README) while the lane bench asked for a niceness of −10, which its ngspice runs inherited. That request has been removed, and the bench now runs at the niceness it was started with. Run as root, the request was granted, so the lane's decks pre-empted every other job on the machine, including work that had nothing to do with the sign-off run. The transient did not gain from it, because the runs beside it slow it on the shared cores whatever its priority, and the work held back during the block measurement runs beside the transient instead. An earlier run that asked for −5 during the transient alone did not shorten it either. The whole CI run of af62745 still ran with the request, so its lane block times are the last ones taken with it. Removing the separate quiet run took 133 to 204 CPU s a corner off the machine; its figures were the lane run's own to four decimals in every run (`quiet_lane_mhz` equal to `ring_mhz`: 400.2524, 400.0909 and 399.9074 MHz at tt, ss and ff).

![Slicer eye at tt](../eye_tt.png)

## The proportional path

Without the fine step, the codes leave the ring so close to 400 MHz that a lane with a dead proportional path would still pass its counted bits. The step of three fine codes at pd_en and the phase drift row (at most 0.1 UI) make the counted bits depend on the proportional path. A closed loop reads a drift of about 0 ± 0.05 UI.

The lane was run at tt with i_prop cut, outside CI, from a scratch copy of `lane/lane.spice` in which the pd's i_prop port and the bias block's i_prop output are tied to vdd, so no vote reaches ctl. The first run used band 9, fine 76 stepped to 78 and boost 3 on the cells of that time, and the second the codes that the lane bench trained at tt while its quiet run still used the table code nearest 400 MHz (band 9, fine 71 stepped to 69, boost 1).

| Lane at tt | phase_drift_ui | errors in 144 bits | data_margin_mv | ring_error_ppm |
|---|---|---|---|---|
| band 9, fine 76 to 78, as built | −0.005 | 0 | 338 | −692 |
| band 9, fine 76 to 78, i_prop cut | −0.294 | 2 | −118 | −1095 |
| band 9, fine 71 to 69, as built | −0.006 | 0 | 268 | −1030 |
| band 9, fine 71 to 69, i_prop cut | +0.455 | 0 | 107 | −748 |

Both open loops fail the phase drift row, as they must, and bits_to_lock reports no lock. Note that the second open loop still counts no error in 144 bits, so the error count alone would not have caught it. The cut also moved the free-running ring by 280 to 400 ppm at the same codes, which was read as the i_prop bias reaching the ring while pd_en is low. The same cut in a quiet run at ss moved it by +338 ppm with the project's options but by −2.8 ppm at reltol 1e-5 with 2 ps steps (Free-running ring error), so the move was the solver's and i_prop does not reach the ring. The quiet run of the whole lane still corrects the clock-part table for everything else that the table does not carry.

`doc/pull_in_tt.png` shows the pull-in of the tt lane run: the ring frequency from the periods of ck0, the net votes (up legs minus down legs) and the recovered phase, shifted by whole UI so that the locked phase reads near 0. The closed loop settles into a limit cycle of about ±0.05 UI with a period of about 25 ns, which is why the lock criterion is taken against the mean over the counted bits and not over a shorter span.

![Pull-in at tt](../pull_in_tt.png)

## Trapezoidal steps

To see whether the trapezoidal rule would shorten the sign-off run, the lane bench at tt was run outside CI in two scratch copies whose `benches/solver.toml` held `method=trap reltol=3e-3`: one with the 20 ps steps of the tree, one with 40 ps steps for the lane (`TIME_STEP`) and the ring table (`RING_STEP`). The two ran side by side, together with the ring bench at ff (trapezoidal, its own steps) and the model bench at ff and −40 °C with 40 ps steps (schematic). No run stopped. The gear figures are those of the whole CI run in the README.

| Lane at tt | gear, 20 ps | trap, 20 ps | trap, 40 ps |
|---|---|---|---|
| errors in 144 bits | 0 | 0 | 0 |
| eye_height_mv | 568.2 | 549.7 | 551.6 |
| data_margin_mv | 277.1 | 246.7 | 220.1 |
| eye_height_error_pct | 3.15 | 6.63 | 6.25 |
| phase_drift_ui | +0.003 | −0.022 | −0.060 |
| ring_error_ppm | +631 | +543 | +373 |
| CPU s: ring table, lane transient | 621, 1035 to 1205 in CI; 362, 737 beside two model benches | 553, 879 | 358, 618 |

With 40 ps steps the trapezoidal rule cut the ring table and the lane transient by about 35% and 30% against the trapezoidal rule at 20 ps run beside it. Against gear's 737 CPU s, measured beside two model benches, the 40 ps transient took 16% less under a load at least as heavy. In CI the load alone moved the gear transient between 737 and 1205 CPU s. Both trapezoidal runs lowered the eye by 17 to 19 mV and the data margin by 30 to 57 mV, and doubled the difference to the model's eye. The ring bench at ff gave 324.0 MHz, 636.2 MHz, 62.6 MHz and 4.07 band steps against 323.3, 636.0, 62.6 and 4.17 with gear, and the model bench at ff gave a lock time of 32.93 µs against 32.94 µs and a vote step of 1.651 MHz against 1.603 MHz. Gear stays for every deck, because the saving is small against the shift in the lane's margins, and a change of method would also have to be run again at the crossed corners.

## Design failures met

### Run time of the transistor lane

The first lane transient took 386 CPU seconds for 16 ns with a 2 ps step, because the .tran step also bounds the time step. The lane has about 1180 PSP transistors (demux 457, pd 261, ring 102, samplers 200, clock buffers 104), and each Newton iteration costs about 20 ms, nearly all of it in device evaluation. The .tran step is now 20 ps, which leaves the time step to the truncation error, and the solver options come from `benches/solver.toml` through the corner header. Only the vectors that are written are saved.

### Pin mean over the counted window

The first run printed a mean differential pin voltage of 9.7 mV. The window held 158 bits, not a whole PRBS7 period, so the pattern's own imbalance of ones and zeros set the mean, not the charge on the couplings. The mean is now taken over exactly 127 bits. The limit of ±10 mV is judged by signoff.

### Ring settling after the operating point

At the operating point the ring does not oscillate, and ctl sits at about 1.02 V. Once the ring starts, ctl falls to about 0.81 V within 8 ns, and the period keeps lengthening by about 400 ppm up to 30 ns. The first table averaged the period from 6 ns and read about 1000 ppm fast, and a window from 8 ns to 16 ns still lay in the settling. The free-running error is now taken from 20 ns to 31 ns, after 50 quiet bits, where the period moves by less than 100 ppm. The window holds only about four periods, so the frequency is taken from the rising and the falling edges of ck0 together.

### Ring table against the whole lane

A ring table taken on the whole lane at each code cost 30 to 42% of the bench, and the lane's error against it was only the table's rounding. The table is now measured on the clock part alone by the model bench. On the cells of that time it read −309 ppm against the whole lane at tt (band 9, fine 76), so one quiet run of the whole lane corrects it at each corner (results above).

### Operating point at ff

At ff and −40 °C one run stopped with a failed operating point: gmin and source stepping did not converge, and the transient's own start failed at an ESD diode. Every run now has a 1 TΩ shunt on each node (`rshunt`), and a run whose operating point still fails is repeated once with 10 GΩ.

### Edge check at ss

The first edge check judged every edge sample whose slicer voltage lay 25 mV or more from zero. At ss, 17 of 128 edges disagreed, all on transitions, where the slicer slews about 3 mV/ps and the sampler decides some 40 ps after the estimated instant. Only edges between two equal data bits are now judged, which do not hang on the sampling instant.

### Eye taken at the best phase of the transmitted clock

The eye height was the opening between the lowest one and the highest zero, wherever it lay. An eye offset far enough from 0 V still read open, although every sampler decided one way. The height is now twice the distance from 0 V to the nearest trace, and an eye of ±200 mV offset by +250 mV reads no opening (`tests/test_measure.py`).

### One transient at the first training's codes

To keep the lane to one transient, the bench once ran the lane at the codes of a training on the uncorrected clock-part table and only printed the codes of the corrected table. At tt the whole lane ran 545 ppm faster than the table at band 10, fine 55, and the lane read +1290.3 ppm against the ±1100 ppm of `ring_error`, while the corrected table trained to fine 54. A quiet run of the whole lane over the 50 quiet bits now corrects the table before the single transient, for about 120 to 160 CPU s a corner. At fine 54 the lane read −1130.6 ppm, because one fine code moved the ring by 0.24% there (DR-47). With the 8-bit fine DAC of identical fingers the whole CI run read −18.5, −207.9 and −27.3 ppm at tt, ss and ff (fine 115, 133 and 134).


### Fine pins of the 9-bit ring

The first lane run after the ring gained its ninth fine bit stopped in its quiet run with `Error: incomplete or empty netlist`, because `benches/lane.py` still drove eight fine pins into a lane top with nine. The bench now takes the width and the pin names from `FINE_BITS` of `benches/model.py`, as the clock part of the model bench does, and the tt lane then met every lane row.

### Solver error read as a coupling path

Two quiet runs of the whole lane at the same codes at ss, one with a reflecting fixture at the pins, read 353 ppm apart, which looked like data reaching the ring while pd_en is low. An electrically isolated clock part added to the same deck moved the lane's ring by as much, and at reltol 1e-5 with 2 ps steps the data, the held pattern and the cut of i_prop agree within 9 ppm (Free-running ring error). The cause is the solver's truncation error on the ring, which depends on every event in the deck. The bench keeps the project's options, and the budget of `ring_error` carries the error. Compare ring frequencies from different decks only at reltol 1e-5 with 2 ps steps.
