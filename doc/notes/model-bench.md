# Model bench

The model bench measures every analog figure that the real-number model needs at one corner, writes them as a measurement JSON, turns that into the model's parameter file and then trains the logic on the model. It also runs the model over the channel beyond reach (42 dB) and the channel at the edge of reach (28 dB). Every figure comes from an ngspice run of the slice's own subcircuits through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, so the model at ss is the model of the ss netlist. The lane bench takes the same block measurement and training functions before it simulates the transistor lane, but measures the pulses of the 14 dB channel alone and leaves out the pulse check (`doc/notes/lane.md`).

You run it one corner at a time with

    signoff sim signoff/rx.toml model --corner tt

which calls `benches/slice.py model` and so `main_model` in `benches/model.py`. The run folder `build/signoff/rx.sim.model/spec/model/CORNER/` keeps every deck, log and data file, `measurements.json`, the parameter file `model_params.txt` and the compiled model.

## Block measurements

| Part | Circuit | Run | Result in the JSON |
|---|---|---|---|
| Pulse responses | bench transmitter (50 Ω a side, 200 fF pad, 100 nF coupling), each channel, rx_pad, rx_term, bias, ctle, eight samplers (four in evaluate, four in reset) and the lane's wire loads on inp, inn, slp and sln | one deck with all four channels (14, 18, 28 and 42 dB), `.ac` per boost code from 6.25 MHz to 12.8 GHz in 6.25 MHz steps, and one point at 1 MHz | `pulse`: slicer-input response to one UI of 0.8 V differential EMF with 80 ps (20 to 80%) edges, 8192 samples at UI/32 (160 ns) |
| DC transfer | the same receiver, driven from 50 Ω a side at the termination's own common mode | `.dc` of each side's EMF over ±1.2 V (±2.4 V differential) in 10 mV steps, per code | `dc_transfer`: output against G0 times the CTLE input, G0 fitted within ±12 mV |
| Pulse check | 14 dB front end at code 3, twice: full swing and 1/8 swing | 40 bits of PRBS7, transient | printed only, by the model bench alone |
| Noise | 14 dB front end at code 3 | `.noise` at slp−sln, 1 MHz to 25 GHz | `sampler.noise_v_rms` |
| Decision time | one sampler, 250 Ω source at the CTLE output common mode, clock through two inverters | ±20 mV that alternates every 2.5 ns clock cycle | `sampler.decision_time_s`, clock at vdd/2 to q at 90% (rise) or 10% (fall), the longer |
| Offsets | none | drawn | `sampler.offsets_v`: eight draws of sigma 5.7 mV with numpy seed 7 |
| Ring table | clock part of the lane: ring, four clock buffers, bias from the 50 µA bench current, codes through 100 Ω, the lane's wire loads, and the clock gates of the samplers, pd flops and demux flops on their phases | 24 points, each from its own operating point to 31.25 ns: every band at fine code 128, and fine codes 0 and 255 at bands 0, 5, 10 and 15 | `ring.frequency_hz` at fine codes 0, 128 and 255 in every band, from ck0 between 20 ns and 31 ns |
| Vote step | clock part with the real pd (pd_en high) and the real demux on real samplers | two runs to 16 ns with the first-rank inputs of the pd held through 100 Ω so that every leg votes late, or every leg votes early | `ring.vote_step_hz` = (f_late − f_early)/8, between 8 ns and 16 ns |
| Demux timing | the same two runs, with the slicer data toggled every 6.3 ns | from the first run | `demux.ck200_delay_s` (ph0 to either ck200 edge, mean) and `demux.launch_delay_s` (ck200 fall to any dw or ew edge, longest) |
| Latencies | clock part with the samplers, the demux and the pd wired as in the lane | one transient to 25 ns with one fall of the slicer data at 15 ns | `ring.vote_latency_phases`, `demux.latency_phases` |

The DC sweep must cover every linear slicer voltage the model can reach. The bench sums the magnitudes of each pulse's cursors at its worst phase (`linear_swing_mv`) and stops with an error when the linear prediction that the DC transfer covers at every code (`transfer_reach_mv`) is smaller, because the model holds the transfer at its end values and would clip the waveform without a warning.

The quiet window of 20 ns to 31 ns is exported as `RING_WINDOW_START` and `RING_WINDOW_STOP`, and the lane bench measures its quiet whole-lane run in the same window before it sets `ring.correction`. The model bench itself writes a correction of 1.

Two of the JSON's figures are stated rather than measured. ngspice transients carry no device noise, so the ring period jitter is stated as 1 ps rms and the bench transmitter's random jitter as 0, and `jitter.source` says so. The sampler noise is the front end's noise at the slicer inputs only. A `.noise` run can't see the StrongARM while it integrates, because at clk high its latch rests resolved and its pair passes about 1% of the input to its drains.

The vote latency follows an edge sample through its first-rank flop and the first-rank flops of the data bits on either side to the vote flop that is clocked next (9 phases for every leg). The demux latency follows dw0 through its first rank, the gathering rank and the hold rank on the next rising ck200 to the following fall (24 phases). Both are read from one transient of the clock part with the samplers, the demux and the pd, from the first sample that decides the new level (`latencies_from` in `benches/model.py`).

The vote step is measured at the code the logic would settle on, the band whose interpolated code for 400 MHz lies nearest mid-scale. At the measured point nearest 400 MHz (band 12, fine 0 at tt) the step read 1.84 MHz, against 1.50 MHz at band 9, fine 77, because the ring's gain from ctl current depends on the band.

## Model runs

After the measurements, the bench writes `model_params.txt` with `model/params.py`, takes the model's Verilator binary (`model/simulate.py`, compiled once for its sources in `build/sim/`), and runs these cases with seed 1, all 27 side by side, four at a time:

| Case | Runs | Figure |
|---|---|---|
| 14 dB channel at +300 and −300 ppm from every boost start code 0 to 7 | 16 | `lock_time_us`, the worst. A run that never locks counts with its stop time (60 µs), and a line says so |
| 42 dB channel (beyond reach) at 0 ppm from boost 0, 3 and 7 | 3 | `false_locks`, the runs in which lock rose, and `timeout_raised`, 1 only if every run raised the time-out flag |
| 28 dB channel (edge of reach) at +300 and −300 ppm from boost 0, 3 and 7 | 6 | `edge_false_locks`, the runs in which lock rose and a PRBS error followed in the 10 µs after it. A lock with no error and a time-out both pass this figure |
| 18 dB channel at 0 ppm from boost 3 | 1 | `errors_18db` and `bits_18db` after lock, printed only when the run locks |
| 14 dB channel at 0 ppm from boost 3 | 1 | the codes found, printed as a line |

The channels take their roles from `BEYOND_REACH_CHANNEL` and `EDGE_OF_REACH_CHANNEL` in `benches/model.py`, and the start codes from `REACH_STARTS`. A model assertion, a crash, a line the wrapper can't parse or a missing result stops the bench with a non-zero exit. The bench also refuses a case on a channel whose pulses its parameter file does not hold as measured (see Parameter file of the lane bench).

`train(env, measurements, ppm, boost_start)` runs the 0 ppm case on the measurements it is given and returns the band, the boost, the time-averaged fine code and that code rounded. `model_eye(env, measurements, codes, bits, first, count)` writes the model's slicer waveform for exactly those bits at the trained boost code and folds it with `rxmeas.measure.eye`. The lane bench uses both.

## Parameter file of the lane bench

`measure_blocks(env, channels, check)` measures the pulses of the given channels only, and runs the pulse check only with check. The JSON then lists the channels in `channels`. Because the model reads the tables of all four channels, `params.py` writes the lines of every channel that was not measured as a copy of the 14 dB tables, and says so in a comment line of the file:

    # channels measured 14db; the lines of 18db, 28db, 42db repeat the 14db tables so that the model loads, and no run may select them

`run_cases` reads that line and stops with an error before any run on a channel that is not listed, so the copied tables can never stand in for a measured channel. The model bench measures every channel and writes no such line.

## Figures

Every figure is printed as `name = value` and reaches signoff as `model.NAME`.

| Figure | Meaning |
|---|---|
| lock_time_us, false_locks, timeout_raised, errors_18db | the rows above |
| ctle_gain_cN, ctle_compression_db_cN | G0 of code N from the CTLE inputs, and the DC transfer's compression at the full swing's low-frequency level behind the 14 dB channel (N = 0, 3, 7) |
| pulse_peak_mv_c3 | peak of the 14 dB pulse response at code 3 |
| pulse_tail_max_pct, pulse_level_max_pct, pulse_lead_max_pct, pulse_edge_ns_CH | settling of the pulse window, worst over every channel and code, and each channel's earliest leading edge (see Pulse window) |
| linear_eye_mv_CH_c7, linear_eye_best_mv_CH, linear_eye_best_code_CH | linear worst-case eye height of the 42 and 28 dB channels at the top boost code, and the best over all codes with its code, from the measured pulses (see Reach channels) |
| linear_swing_mv, transfer_reach_mv | largest linear slicer voltage of any pattern, and the range the DC transfer covers at every code |
| pulse_check_linear_max_pct | largest difference of the 1/8-swing transient from the pulse superposition, in % of its peak |
| pulse_check_full_max_pct, pulse_check_full_rms_pct, pulse_check_centre_mv | full-swing transient against the superposition followed by the DC transfer: largest and rms difference, and the largest difference at the pulse's peak phase |
| noise_mv_rms, decision_time_ps, offset_worst_mv | sampler figures |
| ring_table_points, ring_low_mhz, ring_high_mhz | table size, band 0 at fine 0 and band 15 at fine 127 |
| vote_band, vote_fine, vote_table_mhz, vote_step_mhz, vote_late_mhz, vote_early_mhz | the vote step and its runs |
| vote_latency_phases, demux_latency_phases, ck200_delay_ps, launch_delay_ps | pd and demux timing |
| cpu_s_PART, cpu_s_blocks, cpu_s_model | CPU seconds of each part |

## Results

The figures below come from `taskset -c 5-7 signoff sim signoff/rx.toml model --corner CORNER` on the tree of this note, one corner at a time on three cores. The block figures are schematic figures with the CTLE's extraction, and the lock figures are model figures on those measurements.

| Figure | tt | ss | ff |
|---|---|---|---|
| lock_time_us (limit 50) | 37.48 | 37.51 | 36.55 |
| false_locks on 42 dB (limit 0) | 0 | 0 | 0 |
| timeout_raised on 42 dB (at least 1) | 1, every run of boost 0, 3 and 7 | 1, every run | 1, every run |
| edge_false_locks on 28 dB (limit 0) | 0 of 4 locks | 0 of 6 locks | 0 of 0 locks |
| 28 dB runs at ±300 ppm | boost 3 and 7 lock at code 7 and 6 with 0 errors in 16041 to 16057 bits, boost 0 times out | all six lock at code 6 with 0 errors | all six time out |
| linear_eye_mv_42db_c7, best over codes | −159.8 mV, best at code 7 | −159.2 mV, best at code 7 | −167.6 mV, best at code 7 |
| linear_eye_mv_28db_c7, best over codes | +85.4 mV, best at code 7 | +93.9 mV, best at code 7 | +47.5 mV, best at code 7 |
| errors_18db, in bits_18db | 0 in 16041 | 0 in 16041 | 0 in 16057 |
| codes at 0 ppm (band, fine, boost) | 10, 115, 0 | 12, 133, 0 | 6, 134, 1 |
| pulse_tail_max_pct, pulse_level_max_pct, pulse_lead_max_pct | 0.0072, 0.0044, 0.021 | 0.0142, 0.0031, 0.043 | 0.0046, 0.0085, 0.055 |
| pulse_edge_ns_42db | 41.11 | 41.13 | 41.09 |
| ctle_gain_c3, pulse_peak_mv_c3 | 1.278, 399.5 | 1.281, 439.6 | 1.273, 360.5 |
| linear_swing_mv, transfer_reach_mv | 655.2, 963.7 | 651.6, 1036.0 | 651.3, 901.2 |
| pulse_check_linear_max_pct, full_max_pct, full_rms_pct, centre_mv | 1.85, 8.44, 2.81, 20.0 | 1.65, 8.02, 2.93, 24.0 | 2.05, 9.29, 2.60, 18.5 |
| noise_mv_rms, decision_time_ps | 0.569, 378.3 | 0.628, 540.5 | 0.513, 275.0 |
| vote code (band, fine), vote_step_mhz | 10, 115, 1.626 | 12, 133, 1.522 | 6, 134, 1.566 |
| cpu_s_blocks, of it cpu_s_pulse | 806, 126 | 818, 121 | 899, 140 |
| cpu_s_model (27 runs) | 7.6 | 9.1 | 9.1 |

At the other temperature ends of tt the same bench gave the same rows: no lock and a time-out in every 42 dB run, no 28 dB lock followed by errors, and lock_time_us 37.58 at −40 °C and 37.48 at 105 °C, with linear 42 dB eyes of −162.6 and −155.3 mV and 28 dB eyes of +100.7 and +67.2 mV at code 7. At ss and −40 °C it gave lock_time_us 37.55, no 42 dB lock, six 28 dB locks with no error, and eyes of −158.8 mV (42 dB) and +137.0 mV (28 dB) at code 7.

The full-swing check shows the limit of a linear response followed by a static transfer. Near the bit centres the model lies within 24 mV of the transistor front end (about 4% of the swing), but at the transitions it differs by up to 9.3% of the peak, because the CTLE's compression at the data edges is not the compression of a DC level.

## Reach channels

The 42 dB channel (`channel_42db`, 6 m of line) is the case beyond reach. Its worst-case eye is shut at every boost code and every corner, so no run on it may lock, and the rows `no_false_lock` and `timeout_raised` are judged on it from boost 0, 3 and 7 at 0 ppm. The 28 dB channel is the edge of reach. Its eye opens at the top codes at every corner, so a lock on it with no error is correct, and the row `edge_false_locks` counts only a lock that errors follow, at +300 and −300 ppm from boost 0, 3 and 7.

The bench prints the linear worst-case eye of both channels from the pulses it measured: at every sampling phase of the UI, twice the main cursor less the magnitudes of all other cursors, and the best phase of each code. `linear_eye_mv_42db_c7` is the top code, and `linear_eye_best_mv_42db` the best over the eight codes with its code, so you can see that the 42 dB eye stays shut at every code. The 28 dB figures are printed for information only, and no row reads them. Note that the eye is linear and leaves out the CTLE's compression, noise and offsets.

## Pulse window

The pulses are computed on 8192 samples at UI/32, a window of 160 ns that holds the 28 dB channel's delay and its tail, and the 42 dB channel's delay with all of its tail but a flat level below 1e-4 of its peak. The `.ac` sweep takes 2048 points a code in 6.25 MHz steps up to 12.8 GHz, and one point at 1 MHz for the DC bin. The bins above 12.8 GHz are set to zero, because the front end passes less than 1e-18 of its 800 MHz gain there, and dropping them changed no pulse by as much as 1 µV at tt. The sweep therefore has as many points as the earlier 80 ns window had up to 25.6 GHz.

Before the bench writes the measurements, it judges the window of every channel and boost code against that pulse's own peak, and it stops with an error that lists every pulse that fails:

| Criterion | Limit | Constants in `benches/model.py` |
|---|---|---|
| Largest pulse magnitude over the window's last 10 ns | 0.02% of the peak | PULSE_TAIL_SPAN, PULSE_TAIL_LIMIT |
| Flat level ahead of the channel's line delay (the median of those samples), a sample at a time | 0.02% of the peak | PULSE_TAIL_LIMIT |
| Largest step response ahead of the line delay, with that flat level taken out | 0.5% of the peak | PULSE_LEAD_LIMIT |
| Leading edge, the last rise through 10% of the peak | not ahead of the line delay | PULSE_EDGE_LEVEL |

A tail longer than the window comes back at t = 0 through the inverse FFT as a nearly flat level, of either sign. The check therefore judges that level a sample at a time against the tail limit, as it judges the window's end, and sums only what departs from it into the step. A real precursor (a ramp or a bump ahead of the arrival) covers less than half of the samples ahead of the delay, so the median leaves it out of the level and the step still catches it (`tests/test_pulse_grid.py`).

The line delay is the delay of the lossless line in each channel subcircuit of `channel/channel.spice` (12.68, 16.31, 25.36 and 38.04 ns). The fitted ladder, the connectors and the front end only add to it, so no part of a true response comes earlier. The bench prints the worst tail, flat level and lead as `pulse_tail_max_pct`, `pulse_level_max_pct` and `pulse_lead_max_pct`, and the earliest edge of each channel as `pulse_edge_ns_CH`. At ff the worst level over every channel and code is 0.0085% of the peak, and the worst lead after it 0.055% (Results).

The figures below are schematic figures from one run of the pulse deck a corner, outside CI. A scratch script called `measure_pulses` with the corner's model header (the lines that signoff puts ahead of the cells) and the cells of the working tree. The last column comes from one `.ac` run at tt at 3.125 MHz steps, whose every fourth bin gives the former 80 ns window.

| Figure | tt | ss | ff | 80 ns window, tt |
|---|---|---|---|---|
| pulse_tail_max_pct | 0.0034 | 0.0027 | 0.0047 | 0.187 |
| pulse_lead_max_pct | 0.184 | 0.132 | 0.239 | 1.905 |
| pulse_edge_ns_28db | 27.34 | 27.36 | 27.32 | 27.34 |
| 28 dB step start in the parameter file | 26.35 ns | 26.37 ns | 26.31 ns | 0 ns |
| 28 dB near and far table points | 380, 203 | 379, 203 | 382, 203 | 353, 118 |
| CPU s of the pulse deck | 43 | 34 | 36 | |

The 42 dB channel (6 m) was first refused by this check. With the step summed from the raw samples, the model bench at ff stopped on the window: the 42 dB pulses at codes 0 and 1 stepped by 0.526% and 0.501% of their peak ahead of the line delay, over the 0.5% limit. The samples ahead of the arrival and over the window's last 10 ns held the same flat level of 8e-5 to 9e-5 of the peak, the slow tail of the 6 m line wrapped back by the FFT, and the step summed it over the 61 UI ahead of the delay. A 320 ns window read 0.608%, 0.578% and 0.546% at codes 0 to 2, so a longer window does not settle it. At ss the same level changes sign (−7.5e-6 of the peak), which no real signal ahead of the arrival does. The check now takes that level out and judges it a sample at a time (see Design failures).

In the 80 ns window all eight 28 dB pulses failed both the tail and the lead criterion, and the 14 and 18 dB pulses passed. The longer window gives the 14 and 18 dB channels far tables of 225 and 219 points. `params.py` stops when the near bits and the far table would not fit the line model's 512 bits of history, which a 320 ns window (514 bits) would not.

### Transient check on the 28 dB channel

This check was run once, at tt, outside CI, on the schematic. The front end was built by `front_end` with the `channel_28db` subcircuit at boost code 3, from the tt header and the working tree's cells, and ran in ngspice as two decks, each with a full-swing copy and a 1/8-swing copy side by side:

- one UI of 0.8 V differential EMF from 0 V with the transmitter's edges, 100 ns at a 19.5 ps step, compared with the measured pulse itself;
- `check_pulse(env, pulses, dc, "channel_28db", "pulse_check_28db")`, the bench's 40-bit PRBS7 check on that channel, compared with the superposition of the measured pulse.

| Figure | 160 ns pulse | 80 ns pulse |
|---|---|---|
| Single pulse, transient peak | 143.55 mV full swing, 144.81 mV at 1/8 swing (scaled), both at 28.086 ns | same |
| Single pulse, measured peak | 144.78 mV at 28.086 ns | 144.78 mV at 28.086 ns |
| Single pulse, 10% edge of the transient and of the pulse | 27.344 ns, 27.363 ns | 27.344 ns, 27.363 ns |
| Single pulse, largest difference from 3 ns to one UI before the edge | 0.006 mV | 0.148 mV |
| Single pulse, largest difference from there to the end, 1/8 swing | 1.07 mV (0.74% of the peak) | 1.07 mV |
| Single pulse, largest difference from there to the end, full swing | 1.94 mV (1.34%) | 1.94 mV |
| PRBS at 1/8 swing, largest difference ahead of the first arrival | 0.041 mV | 1.16 mV |
| PRBS at 1/8 swing, largest difference from three bits after the arrival | 2.91 mV (0.98% of 297 mV) | 3.74 mV (1.26%) |

On the 28 dB channel `check_pulse` gave small_max_pct 0.98, full_max_pct 4.42, full_rms_pct 0.90 and full_centre_mv 6.64. The same run gave 2.06, 9.53, 2.56 and 18.3 on the 14 dB channel, the tt figures of the table above. The wrapped pulse shows most where many bits add up. Its wrapped tail, at most 0.15 mV in a single pulse, summed to 1.16 mV over the PRBS bits ahead of the arrival, against 0.04 mV for the 160 ns pulse.

The comparisons start at 3 ns, because every front-end transient shows a differential glitch of 1.1 to 2 mV at about 1.3 ns, with or without a transmitter pulse. The four samplers held in evaluate start from their balanced operating point, resolve at that time, and kick back onto the slicer inputs. The glitch is gone when those samplers are taken out of the deck. `check_pulse` starts three bits after the first arrival, long after it.

The 28 dB rows of the model bench were not rerun. As a model estimate, the 28 dB tables of the tt pulses above were put in place of those in the committed tt parameter file, with every other parameter as committed. At 0 ppm from boost codes 0, 3 and 7 the model did not lock and raised the time-out in each run, as it did on the committed file. The committed parameter files still hold the 80 ns tables and were not regenerated.

## Ring table

The fine DAC scales the ring current, so the shape of a band's fine curve (its frequency at fine codes 0 and 127 over that at 64) hardly depends on the band. All 48 points (16 bands at codes 0, 64 and 127), each run as its own deck at tt, gave end ratios of 0.89483 to 0.89557 and 1.09866 to 1.09928, a spread of at most 0.08% with no trend over the bands. The bench therefore measures every band at code 64 and the two ends at bands 0, 5, 10 and 15 only. The ends of any other band are its own code-64 frequency times the ratios interpolated between those bands. Against the 48 measured points at tt the table built this way lies within 335 ppm at the ends of the fine range and exactly on the code-64 points. Near the locking codes (53 to 78) the difference is below about 80 ppm, and the lane's quiet run corrects the table at the code it uses. `ring.source` in the JSON and the parameter file state which points were measured.

## Block measurements and cost

The decks run side by side, at most eight ngspice runs at a time for one bench (`WORKERS` in `rxmeas/ngspice.py`; four until the sign-off run's time was cut, see below), each with one thread. The ring table is split into eight decks of three points. The front end's four decks start beside them, the pulse check and the decision time start when the pulses and the DC transfer are in, and the two vote decks start when the table has given the code nearest 400 MHz. Each run's CPU time is read from its own process when it ends, so the `cpu_s_*` figures hold while runs overlap.

Every model bench and every lane bench measures all of its blocks in its own run folder, from the netlists that signoff hands it, and reads nothing that another bench or an earlier run wrote. An earlier version kept the front end, the ring table and the vote step in `build/blocks/` under a digest, so that the model and lane benches at a corner measured each part once. The pd fault's model bench then read the clean run's front end and ring table, and the digest took the kit's model files by size and time only, so the store was removed. The cost of measuring twice is won back in the sign-off run by judging the pd fault on a lock-time row at tt alone, by one lane transient a corner after a short quiet run, and by 100 settling bits instead of 150 (`lane.md`).

CPU seconds a corner from `taskset -c 5-7 signoff sim signoff/rx.toml model` at tt and at ff, one bench at a time on three cores (schematic with the CTLE's extraction, four channels in the pulse deck):

| Part | tt | ff |
|---|---|---|
| pulse responses, four channels | 126 | 140 |
| DC transfer | 19 | 19 |
| pulse check | 39 | 42 |
| noise | 2 | 1 |
| decision time | 4 | 5 |
| ring table, 24 points | 497 | 545 |
| vote step and demux timing | 119 | 148 |
| block measurements | 806 | 899 |
| model: 27 runs in Verilator | 7.6 | 9.1 |

The 42 dB channel adds about a third to the pulse deck. The deck's cost by channel set, and what the lane bench saves by measuring the 14 dB channel alone, are in the cost table of `doc/notes/lane.md`.

The 48-point table of the earlier bench cost 328 to 447 CPU s a corner with its decks under a heavier load, and all 48 points as single decks at tt cost 811 CPU s, against 402 s for the 24 points of the present table.

## Circuit fault

`tests/faults/pd_legs_crossed.patch` crosses up and dn inside `pd_leg`, so that every leg steers its source into ctl on an early vote. The fault is judged on the project row `lock_time_tt`, which holds `model.lock_time_us` to 50 µs at tt alone, so the fault costs one whole model bench. In the fault phase of the whole CI run of the README the faulted model bench at tt measured all of its blocks afresh (615 CPU s) and printed a vote step of −1.607 MHz and lock_time_us = 60.035. Each leg now pushes the ring away from the data, so none of the 16 lock runs locks and each one counts with its stop time of 60 µs. The fault is caught through the measured vote step alone, because the ring table does not contain the pd. The three faults took 169 s of the sign-off run.

| Figure at tt | Clean | With the fault |
|---|---|---|
| vote_step_mhz | 1.633 | −1.607 |
| lock_time_us (limit 50) | 33.83 | 60.04, no run locked |
| false_locks, timeout_raised | 0, 1 | 0, 1 |

## Failures and fixes

The model's first Verilator build ran, but no lock case locked: the band search ended at band 15 and fine code 112 with the ring counted too slow. The demux model delayed ck200, dw and ew with intra-assignment delays (`ck200 <= #d divider`) inside a task that the ring's loop calls. Icarus schedules such an assignment and goes on; Verilator 5.046 holds the calling process for the delay, so the ring's loop lost 0.3 ns at every eighth phase and twice 0.6 ns at every sixteenth, and ran about a third slow (373 ps a phase against the 242 ps asked at band 15). A four-line test module showed the same in isolation. Each delayed output now has a process of its own, which waits for an event from the task, then for its delay, and makes the assignment; an output changes at most once a ring period, far longer than its delay, and an assertion says so if it ever does not. Icarus gives the same figures as before on the new model (lock at 30.32 µs in the logic bench's lock case).

The first shared block measurement was keyed on the whole netlist that signoff hands a bench. Its first line is a comment that names the bench, so in a whole CI run the model and lane benches at each corner got different keys and each measured the blocks again. Comments are now left out of the key, and the key covers only the subcircuits that a part simulates, so the faulted pd also leaves the front end and the ring table alike.

The first CPU figures summed the decks whose names began with a part's name, so `cpu_s_pulse` also held the pulse check. Each figure now sums the decks whose whole names match.

The first pulse responses carried a baseline of about −6 mV over the whole 80 ns window. The board couplings block DC, and a zero at the DC bin of the inverse FFT spreads the pulse's whole area over the window. The coupling corner lies near 30 kHz, far below the first bin of the grid, so the bench now takes the response's magnitude at 1 MHz for the DC bin, and the tail at the end of the window fell from 6 mV to below 0.3 mV.

The pulse window was first 80 ns (4096 samples at UI/32), shorter than the 28 dB channel's pulse, whose delay alone is 27.3 ns. Its tail wrapped to t = 0, the step response moved from the first sample, and every parameter file put the 28 dB step start at 0 to 1.25 ns instead of about 26.3 ns. At tt the wrapped pulses stepped by 1.0 to 1.9% of their peak ahead of the line delay. The window became 160 ns, with the `.ac` sweep stopped at 12.8 GHz so that the deck cost no more, and the bench judges every pulse's settling before it writes the measurements (see Pulse window).

The first DC sweep held the source's common mode at 0 V, and the 50 Ω source pulled the termination's common mode from 0.84 V to 5 mV. The bench now opens the source resistors for an operating point, reads the termination's common mode and sets the source's common mode to it before the sweep.

A `.noise` run of a sampler in evaluate reads its resolved latch, where the pair passes 1.1% of the slicer voltage to its drains (4.6% with the clock held at vdd/2), and gave an input-referred figure of 4 to 27 mV that describes no real decision. The sampler noise is therefore the front end's noise at the slicer only, and the source line in the JSON says that the latch noise is left out.

Four ring points as four instances in one deck cost 100 CPU s against 64 s as four runs, and moved the frequency by 80 ppm, because every instance then takes the time steps of all of them. The points now run one at a time from a `.control` loop that alters the code sources.

A point run from a `.control` loop read 100 ppm below the same point run through `rxmeas.ngspice.run_deck`, whose decks carry a node shunt of 1 TΩ. The table decks now carry the same shunt, which leaves 29 ppm between the two.

With real samplers on every phase, the 48 points took 1109 CPU s at tt on the loaded machine, 60% of it in the samplers. The clock gates of each sampler (its 3 µm tail switch and four 0.6 µm precharge devices) now stand in for it. The table then moved by 43 ppm at band 0 and 14 ppm at band 15 and took 456 CPU s under the same load. The remaining difference to the whole lane is carried by the lane bench's correction.

The first transient check read 5.1% of the peak at 1/8 swing, all of it at the first arriving bit. The bench transmitter's first edge leaves 0 V and takes half the edge time, which a superposition of whole pulses can't follow. The check now starts three bits after the first arrival and reads 2.1%.

The training case at 0 ppm first raised an error when it did not lock, so a faulted run would have printed no lock time and the fault would have counted as a crash. A case that does not lock is now a result: the lock time of a run that never locks is its stop time, and the 0 ppm codes line says that it never locked. Only `train`, which the lane bench needs for its codes, still stops on a missed lock.

### The 28 dB channel within reach

Once the pulse grid covered the whole 28 dB channel, the model's eye on it opened at boost codes 6 and 7 (61 to 132 mV over the seven parameter files), where the aliased tail had shut it. The model bench at ss then locked on 28 dB from boost 3 and 7 with no error, so `no_false_lock` and `timeout_raised` fail there, and at tt and −40 °C a loop that slipped through track locked from boost 0 and was followed by errors. The cause was the channel, not the measurement. The case beyond reach now runs on the 42 dB channel, whose linear eye is shut at every code (−160 mV at tt and −168 mV at ff at code 7), and the 28 dB channel is judged by `edge_false_locks` alone. In the runs of the Results section, no 42 dB run locked and each raised the time-out at tt, ss and ff (DR-46).

### The 42 dB pulses refused by the window check

The first model bench with the 42 dB channel stopped at ff on the pulse window, with 0.526% against the 0.5% lead limit, although the pulse had settled. The step summed a flat level of 8.4e-5 of the peak over the 61 UI ahead of the line delay. That level is the tail past the 160 ns window, wrapped to t = 0 by the inverse FFT, and it changed sign at ss, which a real precursor would not. The check now judges the median of the samples ahead of the delay a sample at a time against the tail limit of 2e-4, and sums only the rest into the step. At ff the worst pulse then read a level of 8.5e-5 and a lead of 0.055%, and a ramp or a bump ahead of the arrival still fails (`tests/test_pulse_grid.py`).


### Latency run that stalled at ff

Cause: the latency deck wires the demux's first rank to the pd, as the lane does, and its operating point at ff (`signoff sim signoff/rx.toml model --corner ff`) stopped with a time step too small at the start, at node `ibias`. The vote decks hold the pd's inputs from sources and never met it.

A first fix repeated a failed latency run once with a shunt of 10 GΩ on every node in place of 1 TΩ, as the lane's runs are repeated. At ss and −40 °C (`make case-params`, `ss_m40`) the operating point did not fail but ran on. Gmin and source stepping failed, and ngspice's transient start then ran for 17 minutes until the bench's time-out.

Fix: the latency deck always shunts every node with 10 GΩ. At ss and −40 °C its run then took about 100 CPU s, and at ff 42 CPU s. The shunt draws under 0.1 nA from a node at the supply, which moves no edge of the run.

### Latency read from a word taken before the samplers settled

Cause: at tt and −40 °C (`make case-params`, `tt_m40`) the slicer data fell at 4.2 ns, and the first dw word that changed read 0 in dw1 and dw2 and 1 in dw3 to dw7. Its samples reached back to 2.5 ns, before the samplers had decided their first 1 (d2 only at 3.9 ns), so dw1 and dw2 still held the operating point's level.

Fix: the data falls at 10 ns and the run lasts 20 ns, so a whole word of settled samples is launched before the fall, and the word before the first changed one must read 1 in every bit. The same deck at tt and −40 °C then gave 9 and 24 phases. The longer run costs about 49 CPU s in place of 40.

### Latency read from a word taken while the ring started

Cause: once the regulated mirror and the larger DAC inverters were in the ring cell, the latency deck at tt and −40 °C (`make case-params`, `tt_m40`, which had passed on the cell before them) gave its first ck0 edge only at 3.6 ns and periods of 2.08 and 2.46 ns before the ring ran at 2.5 ns. The word launched at the ck200 fall of 8.47 ns still held a 0 in dw0 from a sample taken while the ring started, so the word before the fall at 10 ns read [0, 1, 1, 1, 1, 1, 1, 1] and the bench stopped.

Fix: the data falls at 15 ns and the run lasts 25 ns. The same deck at tt and −40 °C then gave 9 and 24 phases, the figures of every other corner (scratch copy of the bench's deck, ngspice, read by `latencies_from`). The longer run costs about 41 CPU s in place of 36 at that point.

### DC transfer flattened by rounding

Cause: the resized CTLE has 8.6 dB of DC gain at code 0 at ss and −40 °C, and its output limits at about 0.62 V, where it still rises by 49 nV to 0.1 µV a 10 mV input step. The measurement file kept seven significant digits, which made neighbouring outputs equal, and `model/params.py` refused the curve as not rising (`make case-params`, `ss_m40`).

Fix: the measurement file keeps nine digits of the pulses and the DC transfer. The same run's DC data then rise at every code, by at least 49 nV a step.

### Vote decks wired to the demux in phase order

Cause: the vote decks connected the eight samplers to the demux in their phase order (d0, e0, d1 and so on), while the demux's ports take d0 to d3 and then e0 to e3, so the demux's first rank, which drives the pd, saw edge and data samples exchanged.

Fix: both vote decks and the latency deck connect the samplers in the demux's port order (`DEMUX_INPUTS`). The vote step at tt moved from 1.437 to 1.577 MHz (late 410.33 MHz, early 397.71 MHz, `signoff sim signoff/rx.toml model --corner tt`), and the lock time stayed at 40.295 µs. The lane and model benches of the CI run of af62745 read 1.53 to 1.58 MHz.
