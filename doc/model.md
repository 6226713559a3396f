# Real-number model

The model carries the analog half of the slice in real numbers around the real logic, so that the logic can train itself in a fraction of a second a run where the transistor lane needs minutes a few hundred bits. `model/slice_model.sv` instantiates `rx_logic` from `rtl/` unchanged and drives its ck200, dw and ew from a model of the transmitter, channel, CTLE, samplers, phase detector, ring and demux. Every number of the analog blocks comes from a plain-text parameter file, which `model/params.py` writes from the block measurements of one corner.

The model steps from one ring phase to the next, never on a fixed time step. Each of the eight phases of a ring period is one event, at which its sampler decides, the first rank and the vote flops move, and the ring computes the time to the next phase. A lock run of 110 µs takes about 25 s of CPU.

## Equations

### Transmitter

The transmitter sends PRBS7 (x^7 + x^6 + 1, seeded with all ones, the order of `rxmeas/tx.py`) as levels a_k = ±1. Bit k starts at

t_k = k · UI / (1 + ppm · 10^-6) + (J_sj / 2) · UI · sin(2π f_sj · k · UI) + σ_tx · n_k

where J_sj is the sinusoidal jitter in UIpp, σ_tx the random jitter and n_k a seeded unit Gaussian. The transmitter starts from 0 V at t = 0 (a_-1 = 0), as the bench transmitter does.

### Channel, pads, termination and CTLE

The path from the transmitter EMF to the slicer inputs is the measured linear pulse response p_c(t) of boost code c, followed by the measured DC transfer F_c of the CTLE:

v(t) = F_c( A · Σ_k (a_k − a_(k−1)) · s_c(t − t_k) ) + V_ctle,c,  with s_c(t) = Σ_(m≥0) p_c(t − m · UI)

s_c is the step response, built from the pulse by `params.py`, and A is the amplitude knob (0 is a lost signal). V_ctle,c is the CTLE's own offset at the slicer inputs at code c, which every sampler sees alike and the waveform runs include. The amplitude acts on the whole sum at once, not through the channel. F_c is interpolated linearly on its grid and held at its end values beyond it. The step response is taken as settled after the end of the pulse window, so the board coupling's droop (τ about 11 µs) is not modelled.

Transitions within the last ten UI after the channel delay are summed at their own (jittered) times, from a table on the pulse grid. Older transitions are summed once per bit at the bit's start and end and interpolated linearly in between. With no jitter the sum repeats every 127 bits once the first transitions are out of reach, so it is kept on a grid of 64 points a UI per code and bit of the pattern and looked up from then on. The model waveform agrees with a direct convolution of the same pulse within 1 mV.

### Samplers

Sampler p (data on even phases, edges on odd ones) decides at its phase instant t_p:

d_p = [ v(t_p) + σ_n · n > V_os,p ]

with its own input-referred offset V_os,p and a seeded unit Gaussian n for the input-referred noise σ_n. A decision is ready t_dec after the clock. A flop that samples it earlier takes the sampler's previous decision.

### Phase detector

The first rank takes each sampler four phase steps after its own clock. The vote of the edge sampled at phase event e compares it with the first-rank data on either side. It is late (+1) when the edge equals the later bit, early (−1) when it equals the earlier bit, and 0 without a transition or while pd_en is low. The vote flop of that edge is clocked at event e + L_vote (9 in the model bench's latency run, so votes 0 to 3 are clocked on ph2, ph4, ph6 and ph0), and its leg holds the vote for exactly one ring period until the same flop clocks again.

### Ring

The ring is a phase accumulator. The time from one phase to the next is

Δt = 1 / (8 · f) + (σ_T / √8) · n,  f = (f_table(band, fine) · K_corr · K_scale + Δf_vote · Σ_legs vote) · (1 + P(f_s) / 100 · v_s(t))

f_table is the measured table at fine codes 0, 256 and 511 of every band, with a quadratic in the 9-bit fine code (0 to 511) through the three points. K_corr is the whole-lane correction of the clock-part table, K_scale the testbench's ring scale knob, Δf_vote the measured frequency step of one vote and σ_T the period jitter. Codes are read from the logic's ports at every phase, and a port that is unknown reads band 8, fine 224 (the search code) and boost 3 while the assertions report it.

The last factor is the ring's supply pushing. A supply tone of A volts peak-to-peak at f_s gives v_s(t) = (A / 2) · sin(2π f_s (t − t_s)) from its start t_s and zero before it, and P(f_s) is the pushing in %/V at that frequency, interpolated linearly in log f_s between the points of the parameter file's table. The table holds the pushing through the ring's mirror alone, the current that the regulator and mirror put into `ctl` times the ring's frequency gain there (`benches/ring_supply.sp`), so the supply paths of the ring stages and the clock buffers are not in the term. A tone outside the table's frequencies is an assertion, because the table gives no figure there, and so is a negative amplitude. Without a tone the factor is not applied, and every result is the same as on a model without the term: a lock run with 0.3 UIpp of 4 MHz jitter on the ss file at −40 °C and on the tt file printed the same results before and after the term was added. The pushing is taken in phase with the supply, so the table's magnitude is all that a single tone needs.

### Demux and reference

ck200 toggles at every ph0, ck200_delay after it, so it rises on every other ring period. At each falling edge (ring period P) the demux launches dw0 to dw3 and ew0 to ew3 of period P − L_demux/8 and dw4 to dw7 and ew4 to ew7 of the next period, launch_delay after the edge. So a word holds sixteen phases of data samples, dw0 the oldest. With L_demux = 24 this is the hold rank (P − 3) and the second rank (P − 2) of `cells/demux.spice`. The 100 MHz reference starts at its phase knob times 10 ns.

## Parameter file

`model/params.py` writes the file from the measurement JSON of one corner:

    python3 model/params.py build/signoff/rx.sim.model/measurements.json params.txt

Each line holds a name, the number of values and the values, and may end with `#` and the source of the value. Lines that begin with `#` are comments. The first line says that the file is generated and by which command. The model reads the file at time 0 from `+params=FILE`, and every name must appear exactly as often as the table below says, or the model prints an assertion.

| Name | Lines | Meaning | Unit | Source |
|---|---|---|---|---|
| unit_interval_s | 1 | nominal UI | s | the specification's 1.6 Gb/s |
| step_grid_s | 1 | grid of the near step tables, a whole fraction of the UI | s | params.py, from the pulse step |
| step_start_s_CH | 4 | time of the first near table point after a transition (channel delay less one UI) | s | params.py, from the pulses |
| near_bits_CH | 4 | bits covered by the near table (older transitions use the far table) | | params.py, from the pulses |
| step_near_CH_cN | 32 | step response of code N from step_start on the grid | V | front-end .ac run per code at the corner, on the CTLE's extraction with its fingers merged |
| step_far_CH_cN | 32 | step response at whole UI from near_bits UI to the end of the pulse window | V | front-end .ac run per code at the corner, on the CTLE's extraction with its fingers merged |
| transfer_first_v, transfer_grid_v | 1 each | uniform grid of the linear prediction | V | params.py, from the DC transfer |
| transfer_v_cN | 8 | CTLE output against the linear prediction | V | CTLE DC transfer run per code at the corner, on the CTLE's extraction |
| ctle_offset_v | 1 | CTLE offset at the slicer inputs, code 0 first, common to the eight samplers | V | operating point of the per-finger CTLE extraction (`ctle_fingers`) at the corner with the kit's mismatch sections, seed 11; zero in the lane bench |
| sampler_offset_v | 1 | input-referred offset of each of the eight samplers, phase 0 first | V | bisection of each sampler's decision at the corner with the kit's mismatch sections, seed 7, the lane's clock buffers and loads; zero in the lane bench |
| sampler_noise_v_rms | 1 | input-referred noise | V rms | the front end's .noise run at the slicer inputs (code 3) at the corner, on the CTLE's extraction. The sampler's own noise is left out, and its source text gives a bound (see below) |
| sampler_decision_time_s | 1 | clock to settled output for 20 mV | s | sampler transient at the corner |
| ring_band_B | 16 | frequency at fine 0, 256 and 511 | Hz | clock-part table at the corner |
| ring_correction | 1 | whole lane over clock part | | 1, the clock-part table stands for the lane |
| ring_period_jitter_rms_s | 1 | random jitter of one ring period | s rms | stated, see below |
| tx_random_jitter_rms_s | 1 | random jitter of each transmitted edge | s rms | stated, see below |
| vote_step_hz | 1 | ring frequency change of one active vote | Hz | pd and ring transients at the corner |
| pushing_frequency_hz | 1 | frequencies of the pushing table, rising | Hz | AC run of `benches/ring_supply.sp` at the corner |
| pushing_pct_per_v | 1 | ring frequency change per volt of its supply at each of those frequencies | %/V | AC run of `benches/ring_supply.sp` at the corner |
| vote_latency_phases | 1 | phase steps from an edge sample to its vote flop | | latency transient at the corner, in the model and lane benches |
| demux_latency_phases | 1 | phase steps from the dw0 sample to the ck200 fall that launches it | | latency transient at the corner, in the model and lane benches |
| ck200_delay_s | 1 | ph0 to the ck200 edge | s | demux transients at the corner |
| launch_delay_s | 1 | ck200 fall to dw and ew | s | demux transients at the corner |

Every line ends with `#` and its source, written from the measurement file, so a parameter file says by itself which run and which corner each number comes from.

### Supply pushing

The model bench runs `benches/ring_supply.sp`, the plain deck of the ring_supply bench, in its own run folder with the corner's header and the bench's netlists placed under the deck's title line, as signoff places them. The deck prints one line `pushing F_MHZ PCT` for each of 0.1, 0.2, 0.3, 0.5, 1, 2, 3, 5, 10, 20 and 40 MHz, and the line `supply_pushing_pct_per_v = X`. The bench stops before any other run when the deck is missing, and after it when a point is missing, printed twice, not one of those frequencies or not a finite number, or when the figure line is missing or garbled. The figure goes into the source text of both pushing lines, and the bench prints the largest magnitude of the table as pushing_max_pct_per_v. The lane bench runs the same deck, because its training writes a parameter file as well.

A parameter file without both pushing lines, with a count that differs between them, with fewer than two points or with frequencies that do not rise fails to load, so a file made before the pushing table can't run as a ring with no pushing.

### Unregulated ring

`tests/cases/model_params_unregulated_ring/` holds the seven parameter files of the ring with the unregulated mirror, for comparison with the regulated one. Each is the file of the same name in `tests/cases/model_params/` at commit 0e7a2c9, with a comment line and the two pushing lines added at the deck's eleven frequencies. The pushing is the ring bench's static figure, vdd_sensitivity_pct_per_v (band 8 at code 224, the ring's own supply moved by ±3%), at the file's corner and temperature, held flat against frequency. The unregulated mirror has no loop, so its pushing is assumed flat well past 10 MHz. No AC run of the unregulated ring checks this.

| File | Pushing (%/V) | Run (schematic) |
|---|---|---|
| tt | 39.3 | `signoff sim signoff/rx.toml ring --corner tt --at temp=27` (f_mid 388.93 MHz, 383.24 and 394.24 MHz at ±3%) |
| tt_m40, tt_105 | 48.9, 30.9 | `signoff sim signoff/rx.toml ring --corner tt` (`doc/notes/ring.md`) |
| ss_m40, ss | 67.9, 43.1 | `signoff sim signoff/rx.toml ring --corner ss` (`doc/notes/ring.md`) |
| ff, ff_105 | 39.3, 25.4 | `signoff sim signoff/rx.toml ring --corner ff` (`doc/notes/ring.md`) |

CH is one of 14db, 18db, 28db and 42db, N is the boost code 0 to 7 and B the band 0 to 15. The logic bench and `make sweeps` run on parameter files kept as test inputs in `tests/cases/model_params/`. Each was written by `model/params.py` in the run folder of one model bench and stamped by `model/case_params.py` with that run's command and a digest of the cells, lane netlists, channel, bench scripts, solver options and corner definitions it was measured from. The digest also takes in the model bench's cell list and each `[[cell]]` table's name and `extracted` key in `signoff/rx.toml`, read with `tomllib` in a canonical form, so a drawn cell that falls back to its schematic changes the digest while a comment or a row edit does not. `tests/test_case_params.py` fails when any of those files changes, and `make case-params` runs the seven model benches again and writes the files anew.

## Measurement JSON

The model bench writes one JSON object a corner. `params.py` rejects a file with a missing, mistyped or implausible field.

| Field | Meaning |
|---|---|
| corner, vdd, temp | corner name, supply (V) and temperature (°C) |
| unit_interval_s | 625e-12 |
| channels | optional list of the channels measured, 14db first among them. Without it every channel must be there. The lines of a channel not listed repeat the 14 dB tables, with a comment line that says so, and the model bench runs no case on it |
| pulse.channel_CH.step_s | time step of the pulse samples, at most UI/4 |
| pulse.channel_CH.codes | eight pulse responses, sample 0 at t = 0. Each is the slicer-input differential response to one UI of +0.8 V differential EMF (the level a_k = +1) with the transmitter's edges, from 0 V, through board coupling, channel, pads, termination and the CTLE with its eight sampler loads, from the linear (.ac) response. The window must hold the whole response, quiet ahead of the channel delay and died out at its end, and the model bench stops when it does not (`doc/notes/model-bench.md`, Pulse window). A tail that outlasts the window wraps to t = 0 as a flat level, which is judged a sample at a time against the same limit as the window's end (2e-4 of the peak), and only the rest is summed into the step ahead of the delay (at most 0.5% of the peak). `params.py` stops when the near and far tables would not fit the line model's 512 bits of history |
| dc_transfer.codes | eight objects with linear_v (small-signal prediction, G0 times the input) and output_v (CTLE output), both rising, spanning both signs |
| pulse_source, dc_transfer.source | the runs of the pulses and of the DC transfer |
| ctle.offset_v, input_offset_v, offset_source | the CTLE offset at the slicer inputs per code, the same referred to the pins through the gain at 1 MHz, and the run they come from |
| sampler.noise_v_rms, noise_source | input-referred noise and the run it comes from, with the bound of the sampler's own noise |
| sampler.decision_time_s, decision_source | clock to output for 20 mV, and its run |
| sampler.offsets_v, offset_source | eight offsets (phase 0 first) and the run they come from |
| ring.fine_codes | [0, 256, 511] |
| ring.frequency_hz | 16 rows of three frequencies, rising with the fine code |
| ring.correction, correction_source | whole lane over clock part, and why it is 1 |
| ring.vote_step_hz, vote_step_source | frequency step of one vote, negative if the pd steers the wrong way, and its runs |
| ring.vote_latency_phases | phases from an edge sample to its vote flop |
| ring.source | the run of the table |
| ring.pushing_frequency_hz, pushing_pct_per_v, pushing_source | the pushing table, two points at least with rising frequencies and one value each, and its run |
| jitter.ring_period_rms_s, jitter.transmitter_rms_s, jitter.source | stated random jitter of the ring period and of the transmitter, and why |
| demux.latency_phases | phases from the dw0 sample to the ck200 fall that launches it |
| demux.ck200_delay_s, demux.launch_delay_s, timing_source | ph0 to ck200, ck200 fall to dw and ew, and their runs |
| latency_source | the run of both latencies |

## Noise and jitter

A rate from the model is an estimate with exactly the noise and jitter below, and a run that counts no error proves only the bits it counts.

| Source | Value in the model | Origin |
|---|---|---|
| sampler input noise | sampler_noise_v_rms, one Gaussian draw a decision | the front end's noise at the slicer inputs from a .noise run at code 3, 1 MHz to 25 GHz. The sampler's own noise is not included, because a .noise run cannot represent the latch while it integrates. Its bound is given in the line's source text |
| sampler offset | sampler_offset_v, fixed per sampler | the kit's mismatch at the corner with seed 7, the same seed at every corner |
| CTLE offset | ctle_offset_v, fixed per code, common to the samplers | the kit's mismatch at the corner on the per-finger extraction with seed 11 |
| ring period jitter | ring_period_jitter_rms_s, one draw a phase step, so it accumulates as a random walk | stated in the JSON as 1 ps rms. ngspice transients have no device noise, so no run gives it |
| transmitter random jitter | tx_random_jitter_rms_s, one draw an edge | stated in the JSON. The bench transmitter's edges are ideal |
| sinusoidal jitter | knob only, 0 unless the testbench sets it | |
| supply tone | knob only, 0 unless the testbench sets it, moving the ring by the pushing table | the table of the parameter file |
| supply noise other than one tone, substrate noise, crosstalk, coupling droop | not modelled | |

### Mismatch, latency and noise-bound runs

The model bench (`measure_blocks(..., sources=True)`) runs three decks that the lane bench leaves out: the sampler offsets, the CTLE offset and the noise bound. The lane's measurement file carries zero offsets, and its source texts say so. Both benches run the latency transient, because the lane's training depends on the latencies.

- Mismatch runs load the corner header with each of the kit's MOS, resistor, capacitor and HBT libraries swapped to its `_mismatch` section and `.option seed=N`. The bench fails when a library is missing, already swapped or has no such section in the kit. The kit draws once a device instance, and sources are only altered between runs, so every run of a deck keeps its draw.
- The sampler offsets come from a bisection of all eight samplers at once (9 steps over ±40 mV, 0.16 mV), each behind 250 Ω at the CTLE's output common mode, clocked by the lane's clock buffers with the lane's clock and output loads. Eight offsets within 0.3 mV of each other fail the bench, because they would mean that no mismatch was drawn.
- The CTLE offset is the differential output at the operating point of the per-finger extraction (`ctle_fingers`, which `layout/merge_fingers.py` writes into the merged file), and the same divided by the gain at 1 MHz from the pins. A merged device carries one finger's draw over all its fingers, which would overstate the offset.
- The latencies come from a transient of the clock part with the samplers, the demux and the pd wired as in the lane. The slicer data falls once at 10 ns, after the samplers and the demux have settled from the operating point and one whole dw word of the old level has been launched. The word before the first changed one must read the old level in every bit, or the run fails. The run is 20 ns long. The first sampler that decides the new level gives one vote, and the vote latency runs from that leg's edge sample to the last phase edge before the vote flop's output crosses half the supply. The first dw word that changes and its first changed bit give the phases from the dw0 sample to the ck200 fall that launches it.
- The sampler noise bound takes the tail current, the input pair's gm and the latch devices' threshold from an operating point of one sampler with its clock high and its integrating nodes held at the supply, and the capacitance of the dm node from a 1 MHz AC run. The pair integrates until dm and dp have fallen by the threshold, T = C·V_th/(I/2), which gives 4kTγ/(gm·T) at the input with γ = 1, and the reset noise of both nodes adds 2kT·C/(gm·T)².

At tt the model bench's run (`signoff sim signoff/rx.toml model --corner tt`, schematic blocks around the extracted CTLE) gave sampler offsets from −7.6 to 12.9 mV, CTLE offsets at the pins from −0.63 mV at code 0 to −0.02 mV at code 7, latencies of 9 and 24 phases, and a sampler noise bound of 0.71 mV rms beside the front end's 0.57 mV rms. The four decks took 61, 42, 43 and 0.3 CPU s of the bench's 782 CPU s of block measurements.

Every random draw comes from `$dist_normal` with its own seed, set from the `+seed` plusarg, so a run repeats exactly.

## Running

`model/simulate.py` compiles and runs the model for the benches:

```python
import simulate
binary = simulate.compile()
results = simulate.run(binary, "tests/cases/model_params/tt.txt", {"ppm": 300, "boost_start": 0, "channel": "14db"})
```

`compile(top="run_top", extra_sources=(), include=())` compiles `model/*.sv`, `rtl/*.sv` and any extra sources with Verilator (`--binary --timing`) and returns the binary's path. The binary is kept in `build/sim/TOP-DIGEST/`, where the digest covers the top, the flags, the Verilator and C++ compiler versions and every source's name and content. A bench on the same sources takes the binary that is there, a changed source compiles a new one, and a lock file lets one process compile while the others wait. `make build` compiles the model's top and the logic bench's top (`python3 model/simulate.py`). `run(binary, params_file, plusargs)` runs one case and returns the results as a dictionary. It raises on a binary that can't run, a non-zero exit, an `ASSERTION` line, a line that is not `name = value`, a missing result or a non-zero assertion count. `tests/test_simulate.py` tests the key, the store and the failures.

Verilator simulates two states. Every flop and variable starts from a random value of a fixed seed (`+verilator+rand+reset+2 +verilator+seed+11`), not from zero, so a run repeats exactly and a logic that needs its reset to start would show it. An x or z can't appear, so the model's and the testbench's tests for unknown values can't fail in Verilator; the logic bench runs one lock case in Icarus as well, whose four states those tests see, and the reset test runs in Icarus alone.

Icarus and Verilator gave the same figures on the tt parameter file within the spread of the reference phase. All 21 cases of the model bench, with their plusargs and seed, were run in both on the same sources (before the logic fixes of DR-26 and DR-27): lock times agreed within 0.03 µs in 20 cases and by 0.88 µs in one (−300 ppm from boost 1, which Icarus locked one window earlier), the worst lock time was 33.825 µs in Icarus and 33.855 µs in Verilator, band, locked, time-out, false lock and PRBS errors were equal in every case, the trained boost code was equal in all but that case (1 against 2), and the fine code at the end differed by one code in 8 cases. A case took about 0.2 CPU s in Verilator against 13 to 25 CPU s in Icarus.

You can also run a case by hand:

    python3 model/simulate.py
    build/sim/run_top-*/Vrun_top +params=tests/cases/model_params/tt.txt +ppm=300 +boost_start=0

### Lock runs

`model/run_top.sv` releases reset after 50 ns and four reference cycles, writes BOOST_START and then CONTROL with enable, restart and prbs_enable, and measures from that write. It stops at stop_us, or after_lock_us after lock rises.

| Plusarg | Default | Meaning |
|---|---|---|
| params | | parameter file |
| mode | lock | lock or wave |
| ppm | 0 | data rate offset against the reference |
| boost_start | 3 | BOOST_START register |
| channel | 14db | 14db, 18db, 28db or 42db |
| ref_phase | 0 | reference start phase, in reference periods |
| stop_us | 110 | end of the run |
| after_lock_us | 10 | run time after lock |
| amplitude | 1 | transmitter amplitude scale, 0 for a lost signal |
| ring_scale | 1 | ring frequency scale |
| ramp_low, ramp_mid, ramp_high, ramp_us | none | from the first rise of lock, move the table over ramp_us toward its product with these ratios, given at fine codes 0, 256 and 511 and quadratic in between. All four or none |
| sj_uipp, sj_mhz | 0, 1 | sinusoidal jitter |
| supply_mvpp, supply_mhz | 0, 1 | supply tone of the ring, in mV peak-to-peak and MHz |
| supply_from_lock | 0 | 1 starts the supply tone at the first rise of lock, at zero phase |
| seed | 1 | seed of every random draw |
| integral_gain | register default | INTEGRAL_GAIN register, written before the restart |

| Result | Meaning |
|---|---|
| locked | 1 if lock rose |
| lock_time_us | restart write to the rise of lock, printed only when locked |
| lock_time_register_us | LOCK_TIME register times 10 ns, printed only when locked |
| timeout_raised | 1 if the time-out flag rose |
| false_lock | 1 if lock rose and PRBS errors followed |
| lock_drops | falls of lock after its first rise |
| band, boost, fine | code ports at the end |
| fine_average | mean of the fine port over every word clock from 1 µs after lock to the end, or over the last 10 µs without lock. It is missing, and the run fails in simulate.py, when that stretch is empty |
| prbs_errors, prbs_bits | errors and bits of the word port after lock, against a PRBS7 seeded from its first seven bits |
| state, converged, beyond, decisions | STATUS fields at the end |
| phase_mean_ui, phase_rms_ui | circular mean and spread of the data sampling instants against the sent bits, from 1 µs after lock, printed only when locked |
| late_votes, early_votes | analog votes over the run |
| simulated_us | end time |
| ramp_fraction_end | share of the ramp reached at the end, printed only with a ramp |
| supply_pushing_pct_per_v, supply_tone_start_us | pushing at the tone's frequency and the tone's start, printed only with a tone |
| assertion_failures | assertions that fired |

### Waveform runs

With `+mode=wave +bits=FILE +wave=FILE +code=N +channel=CH` the model writes the slicer-input voltage for the bits in FILE (one 0 or 1 a line, from t = 0) on 32 points a UI, as lines of time (s) and voltage (V), with no CDR and no logic. It prints points and bits. You fold it with `rxmeas.measure.eye` on the same bits to compare the model's eye with the transistor lane's.

### Knobs

A testbench can also set these variables hierarchically at time 0, before the model reads its parameters at 1 fs:

| Variable | Meaning |
|---|---|
| line.ppm, line.channel (0, 1, 2, 3), line.sj_amplitude_ui, line.sj_frequency_hz | transmitter and channel, fixed for the run |
| line.amplitude | transmitter amplitude, may change at any time |
| line.random_jitter_rms_s | overrides tx_random_jitter_rms_s when not negative |
| ring.scale | ring frequency scale, may change at any time |
| ring.supply_tone_vpp, ring.supply_tone_hz, ring.supply_tone_start_s | supply tone in V peak-to-peak, its frequency and its start, fixed for the run |
| reference.phase | reference start phase |
| line.seed, samplers.seed, ring.seed | seeds |
| demux.divider_start | start state of the ck200 divider |
| params_file | parameter file, in place of +params |

## Assertions

`model/slice_checks.sv` prints a line beginning `ASSERTION` and counts it when any of these fail, from four reference cycles after reset release:

- band, fine, boost, pd_en, lock, timeout, word_clk and reg_rdata are known at every reference clock, and word at every word clock
- the codes stay within band 0 to 15, fine 0 to 511 and boost 0 to 7
- the sequencer state read from STATUS (bits 6:4) is defined and moves only idle or any state to band, band to fine, fine to track, track to check and check to locked, or to idle. The state is followed while the register bus rests on STATUS, which `model/register_bus.sv` does between accesses.

The parameter reader and the line model also report a missing or damaged parameter file and impossible knobs as assertions.

## Link budget

`model/link_budget.py` computes the worst-case eye of each channel and boost code from the same JSON:

    python3 model/link_budget.py measurements.json

At each of 64 phases of the UI around the pulse peak, the lowest one is the main cursor less the sum of the other cursors' magnitudes, and the eye height is F_c of it less F_c of its negative. The eye width is the longest run of open phases. The voltage margin is half the height less the worst sampler threshold seen through the code's CTLE offset (the largest |offset of a sampler − CTLE offset|) and 7.03 times the noise (10^-12 per side), and the timing margin is the width less 0.22 UIpp of bang-bang dither. A pulse that peaks negative is an error, because its sign is swapped.
