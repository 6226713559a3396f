Design review
=============

The plan of the slice was reviewed against the specification before design work, by reading and hand calculation. Each finding below was shown by a concrete failing case. The table gives the fix that the design carries and the test or run that covers it. Where that test does not exist yet, the finding is listed in ``signoff/pending`` under its identifier, and the column says so.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - On the 28 dB channel at ss the loop settles with many wrong decisions, yet invalid edges stay below 1/16 of non-transitions, so lock rises and no time-out follows.
     - blocker
     - CTLE adaptation runs in track with short steps. Check also needs the adaptation statistic to have reversed at a code below the top. A channel that still asks for more boost at the top code gets a time-out, never a lock.
     - Model bench rows ``no_false_lock`` and ``timeout_raised`` at tt, ss and ff (42 dB channel from boost codes 0, 3 and 7) and ``edge_false_locks`` (28 dB channel from the same codes at +300 and −300 ppm), the ``reach`` group of ``make sweeps`` on all seven parameter files, and the logic bench cases ``channel_42db`` and ``boost_zero``. The length sweep from 14 to 42 dB is not built yet.
   * - DR-2
     - Eight sampler outputs launched 312.5 ps apart cannot all be retimed on one phase at ss, so one lane is captured late or metastable.
     - blocker
     - The demux retimes each sampler output on its own phase plus four (1.25 ns), then gathers the groups onto common phases with hops of at least two phase steps.
     - Demux bench at ss and ff (``demux.mismatches``), the lane's PRBS count (``lane.errors``), and the lane's check of the edge words against edge decisions read off the slicer waveform (``lane.edge_mismatches``).
   * - DR-3
     - A 256-count window resolves 3906 ppm, so a 1000 ppm test fails a third of the checks at +300 ppm.
     - blocker
     - Check counts one 512-cycle window and accepts a count within 3 of 1024. A failed check is repeated once.
     - Logic bench cases at +300 and -300 ppm, and at +2000, -2000, +6000 and -6000 ppm from 16 reference phases, and the model bench's ``lock_time`` row at +300 and -300 ppm. The 1 ms locked run at +300 and -300 ppm and the lock from 16 reference phases at both offsets run on the tt, ss and ff models outside CI (``make sweeps``, ``doc/notes/model-sweeps.md``).
   * - DR-4
     - The fine code can end the search on a rail, and temperature drift then drops lock.
     - blocker
     - The fine range covers the ring's whole temperature move on both sides of the search code at every band (DR-60): a 9-bit DAC, the band search at code 224, a fifth band window that keeps the nearer band, and check needs the fine code within 32 to 479 of the 9-bit code.
     - Ring bench rows ``ring_overlap``, ``ring_fine_range`` and ``ring_fine_cover`` at both temperature ends, and the logic bench cases ``fine_rail`` and ``ramp_band_edge``. The model's lock-time sweep with the table moved across two band steps, a 200 µs ramp of the table between its −40 °C and 105 °C points after lock in both directions, and locks at six band positions across a band step ramped each way (``edge``), run on the tt, ss and ff models outside CI (``make sweeps``, ``doc/notes/model-sweeps.md``). On the 8-bit DAC 8 of 438 runs missed, ending at fine code 29 to 30 or 230 to 236 outside 32 to 223, and the edge group lost lock at ss. On the 9-bit DAC all 513 runs pass, every ramp ending inside 85 to 385 of the window 32 to 479 with no error.
   * - DR-5
     - A ring table measured without the lane's clock loads is 1 to 4% off, beyond the proportional path's pull-in, so the phase slips through the counted bits.
     - blocker
     - The lane takes its band and fine codes from a table measured on the lane's own netlist, with its clock buffers, clock loads and wire loads, and prints the free-running error at those codes.
     - Lane bench at tt: ``lane.ring_error_ppm`` (within 1100 ppm), the vote balance and ``lane.errors``.
   * - DR-6
     - A transmitter that starts at the first bit's level charges the 100 nF couplings at the operating point, so the pins sit half a swing off for the whole run.
     - major
     - The bench transmitter holds 0 V differential through the operating point and starts the pattern at t = 0.
     - Lane bench ``lane.pin_mean_mv`` within 10 mV, and a test in which a transmitter that starts at the '1' level fails the pin-mean check.
   * - DR-7
     - A fine override crossed bit by bit can show a far code for one word period, a phase hit larger than the eye.
     - major
     - Overrides cross by a toggle handshake with all bits captured together, and the integral accumulator loads the override on release.
     - Logic bench case ``overrides`` (each code written at 16 word clock phases in both directions) and the unit bench ``tb/unit/handshake_tb.sv``.
   * - DR-8
     - The demux outputs and the logic's capture both follow the same ck200 edge, so the capture slips by a cycle at random.
     - major
     - The demux launches dw and ew on the falling edge of ck200.
     - Demux bench at ss and ff prints the dw and ew delay after the falling edge and the setup margin. The flow's input delays on dw and ew are those delays (``flow/rx_logic.sdc``), and the flow bench's ``flow_setup`` and ``flow_hold`` rows hold their paths at the slow and fast corners with the 5% derate.
   * - DR-9
     - The adaptation statistic is outside the dead band on both sides of the best code at ss, so the code toggles.
     - minor
     - After the first reversal a step back needs two decisions of the same sign.
     - Logic bench cases ``adapt_zero`` and ``adapt_seven``, the unit bench ``tb/unit/adapt_tb.sv``, and the model bench's lock runs from every start code at tt, ss and ff.
   * - DR-10
     - The host signal stops while locked. The CTLE settles at its own offset, every sample is equal, no vote is made, and the frequency count stays in range, so the lock flag stays high over a constant word.
     - major
     - In locked the invalid-edge test keeps running and each window needs a minimum number of transitions. Two bad windows in a row drop lock and return to the band search.
     - Logic bench cases ``loss_locked``, ``loss_track`` and ``dead_reacquire``.
   * - DR-11
     - Re-acquisition starts with the boost code already right for the channel. The statistic stays inside the margin, nothing reverses, and check refuses lock on a good channel until the time-out.
     - major
     - A full-count decision inside the margin is accepted as convergence at any code. Lock is still refused while the top code asks for more boost.
     - Logic bench case ``boost_converged`` and the model bench's lock runs from every start code.
   * - DR-12
     - The boost and eye rows are met on the schematic CTLE, while the wiring of the drawn CTLE could take them below their limits.
     - major
     - The CTLE is drawn (``layout/ctle.py``, ``doc/notes/ctle_layout.md``) and has its layout key in ``signoff/ctle.toml`` and ``signoff/rx.toml``. The ctle bench, the model's parameter runs and the lane simulate its extraction, and each of them fails on a schematic CTLE: the slice benches and the post of the CTLE decks check that the ``ctle`` subcircuit they were handed calls no ``ctle_stage`` and carries parasitic capacitance, and print the netlist they simulated (``rxmeas/drawn.py``).
     - ``signoff run signoff/ctle.toml`` (drc, lvs, pex and ``ctle_boost_extracted`` at ss), the rows ``ctle_boost``, ``ctle_monotonic``, ``eye_height`` and ``eye_width`` of ``signoff/rx.toml`` on the extraction in the whole CI run, and ``tests/test_drawn.py`` (a schematic CTLE fails both checks).
   * - DR-13
     - At ss, code 3, with the eight sampler loads, the stage 1 tail of the CTLE sits at a V_DS of 0.218 V against a V_DSsat of 0.261 V. It carries 0.85 mA instead of 1 mA, and the common-mode gain at 1 MHz doubles from 0.15 to 0.30.
     - major
     - The tails run at a lower overdrive, so every tail keeps at least 50 mV above V_DSsat at the operating point of every corner and code.
     - ctle bench ``ctle.tail_margin_min_mv`` at tt, ss and ff (project row ``ctle_tail_margin``, at least 50 mV).
   * - DR-14
     - At ss the CTLE is 0.9 dB compressed at code 3 and 2.4 dB at code 0 at the pins' low-frequency level, so every code from 1 to 7 gives more than 590 mV of eye and a linear model disagrees with the transistors.
     - major
     - The ctle bench prints the input level for 1 dB compression, and the model applies the measured DC transfer of each code after its linear response. ``doc/notes/ctle.md`` says why the limiting is kept.
     - ctle bench ``ctle.compression_1db_mvpp``, the model's DC transfer from the model bench, and the lane's ``model_agreement`` row.
   * - DR-15
     - With a band bit set, the bottom plate of a switched ring MIM has no DC path. Its switch junction forward-biases on the negative swing, and the plate's level pumps over times far longer than a run.
     - minor
     - Each switched bottom plate has a DC path that keeps the junction reverse-biased when its switch is off, and the band table was measured again.
     - Ring bench rows ``ring_low``, ``ring_high`` and ``ring_overlap`` at both temperature ends of every corner.
   * - DR-16
     - The fine range of three band steps (DR-4) was printed by the ring bench but not gated, and 2.95 band steps were once recorded at ss and -40 C.
     - minor
     - The figure is held by a project row at both temperature ends of every corner.
     - Ring bench ``ring.fine_range_min_band_steps`` (project row ``ring_fine_range``, at least 3).
   * - DR-17
     - The demux's and the pd's inner clock and rank nets (ck200, its falling-edge clock, the divider, every rank-to-rank net, the votes) carried no wire load, so their timing was optimistic.
     - minor
     - Estimated wire loads on those nets inside both cells.
     - Demux bench ``demux.mismatches`` at ss and ff, and the lane at every corner.
   * - DR-18
     - The lane's codes were within 716 ppm of 400 MHz, and at ss the ring started 0.07 UI from its locked phase, so an open proportional path drifted only 0.28 UI over the run and still passed.
     - major
     - The fine code steps two codes away from the model's code once pd_en rises, and the recovered phase drift over the counted bits is held to 0.1 UI. A run with i_prop cut shows the row failing.
     - Lane ``lane.phase_drift_ui`` (project row ``phase_drift``, at most 0.1 UI) at every corner, and the open-loop run recorded in ``doc/notes/lane.md``.
   * - DR-19
     - The lane's ring error compared the table with itself in the ring's start-up window, where the period still lengthens by about 400 ppm.
     - major
     - The codes come from a model training run at 0 ppm. The clock-part ring table is corrected by one quiet run of the whole lane at a single code (the lane run's own first 50 bits, with pd_en low, at the first training's codes), and both are measured in the same window after the ring has settled.
     - Lane ``lane.ring_error_ppm`` (row ``ring_error``) and ``lane.ring_correction_ppm`` at every corner.
   * - DR-20
     - The pd and the demux are 62% of the lane's cost and the whole-lane ring table 30 to 42% of each lane bench, so a lane bench took about 27 CPU minutes a corner.
     - major
     - The ring table is measured on the clock part of the lane alone, and the lane runs about 50 quiet, 150 settling and at least 128 counted bits, saving only what it writes.
     - CPU time of the lane bench in ``doc/notes/lane.md`` and the CI run time in the README.
   * - DR-21
     - The eye height was taken at the best phase on the transmitted clock, not about the slicer threshold. The edge check passed with nothing judged, the channel's pulse check compared four points, the stale-channel test could not fail under make, and measure.py judged the pin-mean limit itself.
     - minor
     - The eye opening is taken about 0 V over the counted bits, the data samplers' own margin is printed, the edge check fails when no edge was judged, the pulse check covers the whole window, the stale-channel test compares the committed netlist without regenerating it, and only signoff judges the pin mean.
     - ``tests/test_measure.py`` and ``tests/test_channel.py``.
   * - DR-22
     - The signal is lost at 27.5 us, after the boost reversal. The fine code freezes within one code of the data rate, a dead line has no invalid edges, and the reversal is on record, so check grants lock at about 32.6 us with no input.
     - major
     - The minimum transition count applies in check as in locked, and check accepts only an adaptation decision made in the current track, cleared on every entry to band.
     - Logic bench cases of signal loss in track after the boost reversal and of re-acquisition on a dead line (``logic_bench``).
   * - DR-23
     - Up and dn swapped in one of four pd legs halves the net gain, but the lock time is set by fixed windows and stays at 33 to 38 us, so such a fault is not caught.
     - major
     - The planted circuit fault crosses up and dn in every leg, so the measured vote step is negative and the model cannot lock within 50 us.
     - ``[[fault]]`` ``pd_legs_crossed`` on the ``lock_time`` row.
   * - DR-24
     - A trapezoidal start once stopped with a time step too small at ff and -40 C, and gear at 40 ps runs the ring 0.17% fast.
     - major if it recurs
     - Trapezoidal steps were tried on the ring bench and on clock-part table points at ff and -40 C before any adoption, and the solver options of every deck are kept in one file, ``benches/solver.toml``.
     - The trial recorded in ``doc/notes/ring.md``.
   * - DR-25
     - With a band bit set, the hold device kept the open plate of a switched ring MIM near vdd, and the ring swing coupled through the MIM lifted the plate about 0.36 V above vdd. At ff, 1.26 V, −40 °C, band 15, fine 127 the plates peaked at 1.583 V, 17 mV under the 1.6 V that the lv model card gives for VGS, VGD, VDS, VDB and VSB (SWSOA is 0, so no simulation flags it), and the off switch and the hold saw it every cycle. Sourcing the hold from its own phase node keeps the open plates inside, but plates switched to vss then dip 18 to 26 mV below vss on every edge.
     - major
     - Each band bit's switch joins the bottom plates of a stage's two opposite outputs, so the joined plates sit near mid-swing, and a weak tie holds them at a node ``mid`` (a diode at 0.27 to 0.43 V from an 8-unit mirror of i_ring). A set bit opens the switch and turns on a weak PMOS (0.15/1 µm, well and gate on ``ctl``) from each open plate to its own output. The band loads are binary again (1, 2, 4 and 8 units) and the band inverters are four times wider. Every plate stays 15 to 45 mV or more inside the rails, and the top band is within −0.7% to +0.2% of before. The phase outputs still dip 16 to 22 mV below vss on each rising edge, as they did before, and the band inverters' outputs go up to 12 mV past the rails. The worst terminal pair of any ring device read 1.269 V at ff and 1.152 V at ss on scratch decks, against the 1.6 V rating.
     - Ring bench ``ring.plate_margin_mv`` over all 32 plates in every pass (project row ``ring_plate_margin``, at least 0 mV, at −40 and 105 °C of tt, ss and ff), and ``tests/test_ring_bench.py``. The phase outputs' and band inverters' excursions are not printed by a bench yet (``ring-rails`` in ``signoff/pending``).
   * - DR-26
     - After reset the sequencer starts an acquisition at once (enable resets high) and toggles its clear. A restart written about 50 ns later toggles the clear back before the control bus has sent a word, so the bus, which sends a word only when its data differs from the last word sent, carries no change of the clear. The word side sees no clear: the CTLE adaptation keeps boost code 3 and ignores ``BOOST_START``, and the integral path is not cleared. Seen when the model and the logic bench moved to Verilator, whose two-state start let the ring run from band 0 before reset and so shifted the word clock's first edges: cases ``boost_zero``, ``adapt_zero``, ``adapt_seven``, ``channel_28db`` and ``loss_track`` started from boost 3. The bench's checks passed them, because none looked at the code the adaptation started from.
     - major
     - Each clear crosses the bus in a word of its own (``rtl/toggle_event.sv``): the toggle that is sent flips only while the bus is settled, and events that come while it is busy wait and cross as one clear, which loads the start code written last.
     - The logic bench checks after every restart that the boost port shows the start code within 1 µs, long before adaptation may move it; with the old logic the five cases above fail in Verilator. The unit bench ``tb/unit/event_tb.sv`` sends two events 1 to 12 cycles apart while a code change is crossing, at 8 clock phases, and needs a clear on the word side for every pair (31 of 96 pairs lost with the toggle sent as it was).
   * - DR-27
     - Once the restart loaded ``BOOST_START`` (DR-26), the model bench at ss locked on the 28 dB channel from boost code 0: the first adaptation decision at code 0 read inside the 1/16 margin (late fractions 6.0% apart), counted as convergence, and check passed with 7864 PRBS errors after lock (``no_false_lock`` 1 and ``timeout_raised`` 0 at ss). A shut eye gives no usable late fractions, and the guard against a marginal read held only at the top code.
     - blocker
     - A shut eye loses its single bits first. Random data and PRBS7 end as many runs on a single bit as on two or more, so the adaptation now asks for more boost whenever the run-end transitions fill their quota before the isolated ones reach half of theirs (at ss on 28 dB at code 0: 93 isolated against 256 run ends; on 14 dB at code 0: 259 against 258). The shut eye then climbs to the top code, sets beyond and times out.
     - Model bench rows ``no_false_lock`` and ``timeout_raised`` at tt, ss and ff. The unit bench ``tb/unit/adapt_tb.sv`` case ``shut eye from code 0`` (three in four single bits lost, crossings at random): codes 0 to 7, beyond set, no convergence; the adaptation without the rule converged at code 0 on the first decision. Every 14 dB lock case of the model bench gave the same lock time and codes with and without the rule at tt, ss and ff.
   * - DR-28
     - The ctle bench read the tail drains as ``v(xdut.xstage1.srcp)`` and the like. In a deck whose stage instances are renamed, as an extraction renames them, no code was judged, and the bench still printed its starting value ``tail_margin_min_mv = 1000``, which passes the 50 mV row (plain ngspice at tt).
     - major
     - The tail drains and the interstage nets are pins of the ctle top cell (``tail1p tail1n tail2p tail2n midp midn``), and the bench probes only those. Each probe starts from a failing value, the tail replicas must carry the CTLE's supply current within 0.1%, a failed probe stops the sweep, and every worst case is printed only when all eight codes were judged. The degeneration MIM is split into two cross-connected halves, so both sources will carry the same bottom-plate capacitance once drawn (boost moved by at most 0.002 dB).
     - ``tests/test_ctle_bench.py``: renamed stages give the same 162.294 mV at tt, and renamed stages with the tail pins open, or tails 0.1 µm longer than their replicas, print no margin. The ctle bench's ``ctle.tail_margin_min_mv`` (project row ``ctle_tail_margin``) at tt, ss and ff.
   * - DR-29
     - The fine search ends with its result and pd_en in the same control word. The integral path loaded its start code only while run was low, so track started from the last trial code. The logic bench at tt showed 38 of 38 track starts 2 codes off the search result, and a rejected last trial can leave track up to 4 codes (0.6%) away, beyond the 0.5% that the proportional path holds.
     - major
     - The integral path also loads the start code on the word in which run rises (``rtl/integral_path.sv``).
     - ``tb/unit/integral_tb.sv`` case with the result and run in one word (fine 44 against 46 on the old logic), and the logic bench's check that the fine code one word after pd_en rises equals the search result, in every case that enters track (row ``logic_bench``, 37 track starts).
   * - DR-30
     - With the word register taken out of reset, the reset test printed 16 unknown bits during reset and still ended with ``reset_unknown_bits = 0``.
     - major
     - The reset test asserts reset with an edge and counts every unknown output bit from the first clock edge in reset on, on every edge of both clocks, with the registers read in turn. It stops when no clock edge came during reset.
     - Row ``logic_reset`` (``tb/reset_tb.sv`` in Icarus) and the planted fault ``logic_word_reset``, which reads 16 bits. ``tests/test_logic_bench.py`` holds the parsing of the reset line to a clean count.
   * - DR-31
     - In the stock flow the word-clock divider flop drives the word-clock flops, the word_clk port, 32 enable muxes and its own input. A port buffer on that net makes CTS skip the clock (CTS-0105), and about 728 flops stay on one unbuffered net (WNS −22.5 ns after CTS).
     - blocker for the flow
     - A kit buffer after the divider carries the generated clock, a second one drives the port, the word enable comes from a second toggle flop, and both buffers are kept through the flow.
     - The flow bench (``benches/flow.py``) runs the stock flow on the RTL: the clock tree builder finds ck200, ref_clk and the word clock, and the rows ``flow_setup``, ``flow_hold`` and ``flow_violations`` pass. The logic bench, the unit benches and the reset test pass on the changed RTL.
   * - DR-32
     - The planned timing exceptions put a false path into every synchroniser's first stage, which removes the bound a crossing must keep (the Gray bus needs its bit skew under one ck200 period), a multicycle of 8 on the counter's upper bits, whose carry and Gray paths are single-cycle, and none on the ck200 to word-clock capture, which STA then holds to a zero-cycle hold.
     - major
     - Bounded ``set_max_delay -ignore_clock_latency`` with ``set_false_path -hold`` on every crossing, no multicycle on the counter, and a proven multicycle hold on the data and edge words.
     - ``flow/rx_logic.sdc``, listed crossing by crossing in ``doc/logic.md``, re-timed by the flow bench at the slow and fast corners (``flow_setup``, ``flow_hold``). A start or end of a crossing that matches no cell stops the constraints, and the bench fails when ``check_setup`` finds an unconstrained endpoint other than the forwarded clock port.
   * - DR-33
     - The model bench kept its block measurements in ``build/blocks`` under a digest, and the model and lane benches read each other's. In a CI run the model bench read every part that the lane bench stored, and the pd fault's run read the clean run's front end and ring table. The digest took the kit's model files by size and time only.
     - major
     - No store. Every model and lane bench measures all of its blocks in its own run folder. The time is won back by judging the pd fault on the project row ``lock_time_tt`` (one model bench at tt instead of three), by one lane transient a corner after a quiet run of 50 bits, and by 100 settling bits instead of 150, against 45 bits to lock at most in the run before. A lane run only at the first training's codes, with the corrected codes printed, missed ``ring_error`` at tt by 190 ppm in one CI run, so the quiet run stays.
     - The whole CI run of the README, with no file under ``build/blocks``. The CPU time of each bench and the critical path are in ``doc/notes/lane.md``.
   * - DR-34
     - The eight sampler offsets are drawn from a typed-in tt sigma with a fixed seed and are the same in every parameter file, the vote and demux latencies are read from the netlist's text, and the ring jitter is a stated 1 ps. ``doc/model.md`` named a sampler mismatch run and a sampler .noise run that do not exist.
     - major
     - ``doc/model.md`` names the source of every parameter as it is: offsets drawn from a stated sigma, noise from the front end's .noise run without the latch, latencies read from the netlists, jitter stated. The offsets and latencies are to be simulated at the corner with the jitter-tolerance work.
     - Not covered yet: ``model-sources`` stands in ``signoff/pending``.
   * - DR-35
     - In a copy, the vote step changed to (early − late)/4 and min taken for max in the demux launch delay and the decision time, and all 141 tests of the model bench, measure and lane files still passed. A NaN sample or a vote file cut before its window gave a number or a plain ``ValueError``.
     - major
     - Known-answer tests with unequal values in both orders, and missing and garbled inputs. The vote step checks its window, and the demux and decision measurements reject a waveform that is not finite or not as long as its time axis.
     - ``tests/test_measurements.py``: each of the three mutations fails at least two of its tests.
   * - DR-36
     - The sampler bench started both decision times at −1 and checked only the larger, so a failed rise measure printed the fall time alone (0.373 ns at tt and −40 °C in a scratch copy with the rise made unreachable).
     - major
     - Both times start at a failing value, each direction must decide within half a period, and both are printed before the worse is judged.
     - Sampler bench ``sampler.t_q_ns`` (project row ``sampler_decision_time``, at most 0.6 ns at −40 and 105 °C of every corner).
   * - DR-37
     - The 80 ns pulse grid is shorter than the 28 dB channel's pulse (delay 27.3 ns plus its tail), so the tail wrapped to t = 0. Every parameter file put the 28 dB step start at 0 to 1.25 ns, and at tt the step moved by 1.0 to 1.9% of its peak before the line delay. The no_false_lock and timeout_raised rows were judged on that waveform.
     - major
     - A 160 ns grid (8192 points at UI/32) with the .ac run up to 12.8 GHz, at the same cost. The model bench stops when any channel or code has not died out over the window's last 10 ns (0.02% of its peak), moves before the line delay (0.5%) or reaches its 10% edge before the line delay. ``model/params.py`` refuses tables longer than the model's 512-bit history.
     - ``tests/test_pulse_grid.py``, the pulse part of every model and lane bench (``pulse_tail_max_pct``, ``pulse_lead_max_pct``, ``pulse_edge_ns_*``), and the 28 dB transient of the front end at tt against the new tables, run once outside CI (``doc/notes/model-bench.md``).
   * - DR-38
     - Block benches reached one temperature a corner, only the ring bench both ends, and a crossed corner gave 12.62 dB of boost against 14.49 dB at ss.
     - minor
     - Project rows at each corner's other temperature end with the specification's limits: ``ctle_boost_cold`` and ``ctle_monotonic_cold`` at ss and −40 °C, the tail margin at tt at −40 and 105 °C, at ss at −40 °C and at ff at 105 °C (``ctle_tail_margin_ends``, ``_cold``, ``_hot``), ``demux_mismatches_cold`` at ss and −40 °C and ``demux_mismatches_hot`` at ff and 105 °C, and ``sampler_decision_time`` at −40 and 105 °C of every corner.
     - The ctle, demux and sampler benches at both temperature ends in every CI run. The least boost judged is 14.50 dB at ss and 105 °C. The crossing ss_fast_passives still gives 12.62 dB (``doc/notes/ctle.md``).
   * - DR-39
     - The input common mode settles with a time constant of about 1.8 ms after power-up (8.8 kΩ of divider into 200 nF of board coupling), which no bench sees.
     - minor
     - None in the slice. Every bench holds the transmitter at 0 V through the operating point, so the couplings start charged. The time from power-up to the first acquisition must allow for it, and the datasheet will say so.
     - Not covered by a bench.
   * - DR-40
     - The logic bench and ``make sweeps`` ran on committed parameter files that nothing tied to the netlists of the run, one of them still holding the aliased 28 dB pulse.
     - major
     - The seven parameter files are test inputs in ``tests/cases/model_params/``. Each names the model bench run that made it and carries a digest of the cells, lane netlists, channel, bench scripts, solver options and corner definitions it was measured from. ``make case-params`` makes them anew.
     - ``tests/test_case_params.py`` fails when any of those files changes. The files were regenerated after the ring, CTLE and pulse-grid changes, and ``make sweeps`` was run on them (``doc/notes/model-sweeps.md``).
   * - DR-41
     - The half-swing eye on the front end scales linearly with the swing (322 mV at ss from 610 mV), so the lane's margin does not rest on the CTLE's limiting.
     - none
     - No change needed.
     - Lane eye figures at every corner, and ``ctle.compression`` figures in the ctle bench.
   * - DR-42
     - A CTLE circuit fault cannot be caught once the CTLE is drawn, because its rows then simulate the extraction of a layout that the patch does not touch.
     - major
     - The second circuit fault is aimed at ``sampler_decision_time``, a row of the sampler, which stays schematic (``sampler_tail_width``, the tail switch at 0.3u in place of 3u).
     - The whole CI run of the README: ``sampler_tail_width`` caught by ``sampler_decision_time`` at 1.098 ns (ss, 105 °C) against at most 0.6 ns, with five of its six runs outside (``doc/notes/sampler.md``).
   * - DR-43
     - Jitter runs under the pd fault never lock, and a bench that stops on a missed lock would crash, and a crash is no catch.
     - major
     - A jitter run that never locks will be a result with a failing figure.
     - Not built: comes with the jitter-tolerance work (``stretch-rows`` in ``signoff/pending``).
   * - DR-44
     - Flow slack from one session with both corners loaded mixes a forwarded clock's latency between the corners.
     - major
     - The flow bench times the routed database in one OpenROAD session a corner, with that corner's Liberty and extracted wires.
     - The rows ``flow_setup`` and ``flow_hold`` (the worse of the two sessions), and the reader's tests in ``tests/test_flow_report.py`` with unequal slacks in both orders.
   * - DR-45
     - No piece of work built a CTLE mismatch run, nor a source label for every lane figure once the CTLE is extracted.
     - minor
     - Both come with the CTLE layout: a DC deck of the input-referred offset over 30 fixed mismatch seeds on the extracted netlist, and the README marking every figure that comes through the extracted CTLE.
     - Not built: ``layout`` stands in ``signoff/pending``.
   * - DR-46
     - With the pulse grid long enough for the 28 dB channel (DR-37), the model bench at ss locks on the 28 dB channel from boost codes 3 and 7 (at codes 7 and 6) with no PRBS error, because the model's eye on it is open at codes 6 and 7 (131 mV at ss, 61 to 132 mV at every parameter file). At tt and −40 °C the same bench locks from boost 0 and 7, and on the parameter file of the ring's last trim but one its lock from boost 0 was followed by 1865 errors in 16057 bits: the ring ran 0.27% fast at track start, the loop slipped through track on the shut eye, both transition classes averaged towards one half, and the single adaptation decision at code 0 read 51% against 56% late, inside the 1/16 margin. Check then passed with a ring count of 1025. On the aliased 80 ns pulse both cases timed out.
     - blocker
     - Fixed. The adaptation counts invalid edges against non-transitions in every window. One in 256 or more marks a slip, and the decision of that window and of the next is refused and withdraws convergence in track. While the adaptation holds through check, blocks of 1024 non-transitions are judged the same way. On the model, windows that slipped by more than 1.5 UI read at least 1 in 80 and windows on an open eye read none, and on the parameter files of the ring before its 8-bit DAC the false locks on the 28 dB channel (lock followed by errors) fell from 40 to 0 in 840 runs over seven files and seeds 1 to 20. Project row ``edge_false_locks`` holds that figure on the model bench. A first candidate (1024 transitions a class in check, a call for more boost by over 1/4 refused) timed out the tt case at −40 °C but still locked falsely in 2 of 60 runs, so it was not adopted. The 28 dB channel's eye is open at codes 6 and 7 at tt and ss, so its locks are correct and it is the edge of reach, not the case beyond reach. The 42 dB channel, shut at every code, is the case beyond reach, and its pulse passes the check once the FFT's wrapped tail is judged per sample (DR-59). No out-of-reach entry is asked for.
     - Model bench rows ``no_false_lock`` and ``timeout_raised`` at tt, ss and ff on the 42 dB channel (boost starts 0, 3 and 7: no lock and a time-out at every corner in the model benches of the parameter files, linear eye at code 7 of −160, −159 and −168 mV), ``edge_false_locks`` on the 28 dB channel at tt, ss and ff, the ``reach`` group of ``make sweeps`` (126 runs on the 28 dB channel, no lock followed by an error), the logic bench case ``channel_42db``, and the slip cases of ``tb/unit/adapt_tb.sv``.
   * - DR-47
     - On the ring with its band plates held inside the rails, the lane at tt trains to band 10. Its quiet run at fine 55 read +1290.3 ppm, and the lane at fine 54, the code that the corrected table gives, read −1130.6 ppm. One fine code there moves the whole lane's ring by 0.24%, so no code of the band lies within the ±1100 ppm of the ``ring_error`` row. The ring bench's mean fine LSB is 0.16 to 0.17%, and the step at this code is half as large again.
     - major
     - An 8-bit fine DAC in which the reference (35), the base (619) and bit k (2^k) are all the same 0.52 µm by 0.26 µm finger, so the binary weights are ratios of identical devices. Bit 0 had been one 0.26 µm finger against 0.52 µm reference fingers and 2.61 µm base fingers. The mean LSB at band 8 is now 0.104 to 0.116% and the largest of five one-code steps across the range 0.127 to 0.144% over the corners and both temperature ends (ring bench, schematic). The extra bit keeps the fine range at 4.6 to 5.8 band steps, for the temperature move of DR-4. A first trial of a half-weight bit 0 as a series stack of two fingers was not kept (``ring.md``).
     - Ring bench row ``ring_fine_step`` (``ring.fine_step_max_pct`` at most 0.16% at −40 and 105 °C of every corner) with its known-answer tests in ``tests/test_ring_bench.py``, and the lane row ``ring_error`` at every corner in the whole CI run.
   * - DR-48
     - With the 8-bit fine code, a fine search that resolves every bit spends two more 2.56 µs windows on bits 1 and 0, whose steps (about 0.2% and 0.1%) lie inside one ring count of the window (0.2%). The slowest lock budgeted in ``doc/logic.md`` then comes to about 48.6 µs against the 50 µs row.
     - minor
     - The search resolves bits 7 to 2 and sets the middle of what bits 1 and 0 span, as the 7-bit search did with its bits 1 and 0, and leaves the rest to the integral path. On a scratch tt parameter file the logic bench started track from the same code and locked 5.5 µs sooner than with eight steps.
     - The logic bench (every track start at the search result) and ``acquisition_tb`` lock times. ``acquisition_tb`` now also reads back ``OVERRIDE_FINE`` and ``FINE``, and a copy whose ``FINE`` register drops bit 7 fails it on 8 read-backs.
   * - DR-49
     - Behind an eye shut by a long channel the slicer follows the slow average of the line. On the 42 dB channel from boost code 0, the model (tt parameter file of the 8-bit ring, seeds 1 to 3) locked at code 0 or 1 in 6 of 9 runs after a single decision inside the margin, with 4239 to 8476 errors in about 16,000 bits. Its window read no invalid edge and an isolated share of 0.50, so neither the slip rule nor the scarce-isolated rule fired, but only 0.20 of its bit boundaries carried a transition.
     - major
     - The adaptation counts the transitions of each window. Random data, PRBS7 and scrambled traffic change value at half of their bit boundaries, so a window with fewer transitions than half its non-transitions (under one boundary in three) asks for more boost. Every 14 dB window at codes 0 to 2 and every 28 dB window at codes 5 to 7 read 0.497 to 0.508. On six parameter files, 42 dB runs from codes 0, 3 and 7 at 0 and ±300 ppm with seeds 1 to 5 went from 51 false locks in 270 to none, each now reaching code 7 and timing out, and the 14 and 28 dB runs ended at the same codes and lock times as before (``doc/notes/logic.md``).
     - ``tb/unit/adapt_tb.sv`` case "sparse shut eye from code 0", which ends converged at code 0 on the RTL without the rule. The 42 dB channel is the model bench's case beyond reach at tt, ss and ff (DR-59).
   * - DR-50
     - Magic extracts one device a finger, and the lane ran its CTLE 18 times slower in a 40 ns transient (168 s against 9 s). Merging the fingers of a device into one instance with ``ng`` fingers lost a third of the input pair's gate capacitance (51.2 fF against 75.1 fF for 16 fingers at tt), because the kit's model divides the gate fringe capacitance by ``ng`` on an extracted device (``pre_layout=0``). On the merged netlist the CTLE's input capacitance at ss read 99 fF in place of 143 fF and its boost 14.70 dB in place of 14.41 dB.
     - major
     - ``layout/merge_fingers.py`` merges the transistors that share their nets, width, length and fingers into one device with the multiplicity ``m`` and the mean of their junction areas, and ``signoff/rx.toml`` takes that netlist as the CTLE's extraction. The CTLE offset is judged in ``signoff/ctle.toml`` on the extraction's own fingers, because the kit draws the width and length mismatch once an instance.
     - ``tests/test_merge_fingers.py``, whose gate-capacitance case (16 fingers, flat against merged, within 0.2%) fails on the merge into ``ng``, and the ctle bench at ss, which gave the same figures to six digits on the flat and the merged netlist.
   * - DR-51
     - The drawn CTLE with 64 µm input pairs and 4 µm loads had an input-referred offset of up to 21.5 mV at code 7 over 30 mismatch samples at tt (the schematic gave 9.2 mV), against the 10 mV project row. With one group of devices mismatched at a time, the pairs gave a sigma of 2.9 mV, the tails 1.9 mV and the loads 2.0 mV at code 7, where both stages have a gain below one and the second stage's offset is referred to the input enlarged.
     - major
     - Input pairs of 96 µm (24 fingers) and loads of 8 µm by 8.86 µm, which quarters the loads' mismatch and raises the DC gain by 0.56 dB. The input capacitance at code 3 rose from 146 to 216 fF (ss, extracted).
     - Project row ``ctle_offset`` in ``signoff/ctle.toml`` (``benches/ctle_offset.sp``, 30 fixed seeds at tt on the extraction's own fingers, at most 10 mV at codes 0, 3 and 7), with its known-answer tests in ``tests/test_ctle_offset.py``. The drawn CTLE gives 9.78 mV, met with little margin.
   * - DR-52
     - With the differential buses of the drawn CTLE 0.4 µm apart and every jumper running to the farthest bus, midp and midn were coupled by 15.5 fF and inp and inn by 6.5 fF.
     - minor
     - The buses stand 1.2 µm apart and each jumper stops at its own bus (8.0 and 3.3 fF at that time).
     - ``make layout`` and the ctle bench on the extraction.
   * - DR-53
     - The inn bus lay next to the source buses and its gate jumpers ran 1.9 µm longer beside the source jumpers than those of inp, so inn carried 28% more wiring capacitance than inp.
     - minor
     - The source buses moved 0.8 µm away from the input buses, and the gate jumpers of both inputs start at the lower bus. The inputs now differ by 5.5% and every p/n pair by at most 5.5%.
     - ``layout/symmetry.py`` on the extraction, run by ``tests/test_ctle_layout.py`` (every p/n pair within 10% of its mean), with known-answer tests of the count in both orders.
   * - DR-54
     - The output buses carry the load current to drains spread along the pair's row, and midp and outp were taken at the far end of theirs while midn and outn were taken beside their loads. With the vdd strap fed at one end, the drawn wiring gave midp − midn of about −0.9 mV and outp − outn of about −1.4 mV, about 2.6 mV at the input at code 7, which a capacitance-only extraction can't show.
     - major
     - Each output is taken by a riser that carries no current, on its own load's terminal pad, mirrored for p and n, and each stage's vdd strap is fed at its axis from a TopMetal1 bar, so no current of one stage passes between the loads of another. The hand estimate left is under 0.03 mV.
     - The hand estimate from the drawn geometry in ``doc/notes/ctle_layout.md``, and ``make layout`` with drc and lvs in ``signoff run signoff/ctle.toml``. No simulation covers IR drop.
   * - DR-55
     - Each bypass switch reached the string through one or two Via2 cuts, about 13 to 25 Ω in series with on-resistances of 28, 56 and 112 Ω, so the weight of bit 0 fell by about a fifth.
     - minor
     - Jumpers and taps 0.8 µm wide, with at least 4 cuts at the string and 10 at the switch.
     - drc and lvs of ``signoff/ctle.toml`` and the ctle bench's smallest step on the extraction. No test counts the cuts.
   * - DR-56
     - The input pair row of the drawn CTLE began and ended on an inp unit with nothing beside it, a systematic difference between the halves that the mismatch model does not hold.
     - minor
     - A dummy unit with every terminal on vss at each end of both rows. The pairs and the tails are common-centroid rows (D A B B A A B B A A B B A D, and eight tail rows alternating AB and BA with the diode in the middle), and the strings and MIM halves are mirrored about each stage's axis.
     - lvs of ``signoff/ctle.toml``, which drops the dummies, and ``ctle_offset``. The centroids were computed from the script's placement, by reading.
   * - DR-57
     - A capacitance-only extraction shows no IR drop, and the tail margin of 91 mV at ss could be eaten by the drop in the tail, source and supply wiring.
     - minor
     - Wide straps, trunks and cut arrays. By hand from the drawn widths and the kit's sheet and cut resistances, the worst tail loses 10.6 mV at ff and 9.0 mV at ss, against 91.3 mV of margin at ss.
     - The hand estimate in ``doc/notes/ctle_layout.md``. It is not simulated.
   * - DR-58
     - The layout fault's build first ran ``make layout``, whose extraction step refused the mismatched layout, so the faults check counted a build failure and no catch.
     - minor
     - The fault is built with ``make gds``, which only draws, and lvs judges the patched GDS.
     - ``ctle_layout_open_segment`` in the faults check of ``signoff/ctle.toml``, caught by ``lvs:ctle``.
   * - DR-59
     - On the 28 dB channel at tt, 18 of 27 model runs (boost starts 0, 3 and 7, 0 and ±300 ppm, seeds 1 to 3) locked at code 6 or 7 with no error in about 16,050 bits, and at ss all 27 did. The linear worst-case eye at code 7 is +85, +94 and +47 mV at tt, ss and ff, so these are correct locks and the rows ``no_false_lock`` and ``timeout_raised`` were judged on the wrong case. The 42 dB channel is shut at every code (−160, −159 and −168 mV at code 7), but the pulse check refused it at ff: a flat level of 8.4e-5 of the peak ahead of the arrival, summed over 61 UI, read 0.51% against 0.5%, and at ss that level changed sign, which is the FFT's wrapped tail.
     - blocker
     - The 42 dB channel is the model bench's case beyond reach (boost starts 0, 3 and 7 at 0 ppm), and the 28 dB channel stays the edge of reach behind ``edge_false_locks``. The pulse check judges a flat level ahead of the arrival per sample against the tail limit (2e-4 of the peak) and the lead on what remains. The bench prints the linear worst-case eye of both channels at the top code and the best over all codes.
     - Model bench rows ``no_false_lock`` and ``timeout_raised`` at tt, ss and ff on the 42 dB channel, ``edge_false_locks`` on the 28 dB channel, and the figures ``linear_eye_mv_42db_c7`` and ``linear_eye_best_mv_42db``. ``tests/test_pulse_grid.py`` has known-answer cases of a flat level, a real precursor and a wrapped tail, each of both signs.
   * - DR-60
     - The ss parameter file with the ring 3.17% fast made the search pick band 11 and fine code 158. A ramp of the ring table to ss at −40 °C over 200 µs drove the fine code to its rail, lock dropped and the slice re-acquired at band 13, with 53,956 errors in 399,465 bits at +300 ppm. At tt the worst band position ended at code 250 of 255. The ring moves by up to 15% between −40 and 105 °C at a fixed code, more than the 8-bit DAC leaves on one side of a code locked half a band step from mid-scale.
     - major
     - A fine range that covers the move, chosen over a band hop in lock by the analysis in ``doc/notes/ring.md`` (Lock over temperature). The DAC has a ninth bit, 700 base and 43 reference fingers of the same finger, and the search runs at code 224, the logarithmic centre of the DAC. Each side of code 224 spans 0.196 to 0.235 in ln f, and the largest one-code step is 0.129%. The check window is 32 to 479 of the 9-bit code.
     - Project row ``ring_fine_cover`` (at least 2, in 100 ln, at both temperature ends of every corner, with the move measured in the same deck), ``ring_fine_step``, the ``edge`` group of ``make sweeps`` (74 runs at tt, ss and ff, each a lock at one of six positions across a band step ramped each way through the whole move, the review's ss case included, with no miss: fine 85 to 385 at the end, window 32 to 479, no error in 29.6 million bits), and the logic bench case ``ramp_band_edge``.
   * - DR-61
     - On the 28 dB channel at tt from boost 0 at +300 ppm, boost climbed to 7 by 34 µs, track ended on its limit before the adaptation converged, check failed twice and the restart set boost back to the start code. The same sequence repeated, with four time-outs in 400 µs and no lock.
     - major
     - A restart that the sequencer makes itself (time-out, second failed check, fine code at a rail, two bad locked windows) sends a clear toggle, which keeps the boost code reached. The start code loads at reset and on a restart written through the register block, which sends a reload toggle over its own crossing.
     - ``tb/unit/restart_tb.sv``, which fails 3 checks on the RTL before the fix (boost back to 0 after an own restart, the second try repeating five steps, the start code after two failed checks), and the ``restart`` case of ``make sweeps`` (a time-out, then a lock at 80.86 µs at boost 6 with no error in 510,569 bits, where the old logic timed out four times in 400 µs).
   * - DR-62
     - On the per-finger extraction at tt the CTLE offset row's seeds 1 to 30 give a worst of 9.78 mV (σ 3.42 mV at code 7) and seeds 101 to 130 give 8.65 mV. Pooled σ is 3.25 mV, so a fresh set of 30 draws exceeds the 10 mV row about 6 to 8% of the time, and a redraw that renumbers the fingers can fail a row once met.
     - major
     - Fixed. Mismatch on one device group at a time showed the tails as the largest part (σ 2.22 mV at code 7 on seeds 1 to 30), because the degeneration refers a tail current difference δ to the input as δ·R/2, and twice the tail width at 0.5 µm gave no gain (2.26 mV) through its larger gm/I. The tails are now 0.9 µm long in 120 fingers of 3.84 µm at the earlier W/L (3.2 times the area), both input pairs 192 µm in 8 µm fingers and the loads 11.3 µm by 12.62 µm. On the per-finger extraction at tt, ``make ctle-offset`` gives σ 2.22 mV at code 7 pooled over seeds 1 to 30 and 101 to 130 (2.19 and 2.22 mV apart), worst 5.34 mV. The input capacitance at code 3 rose from 216 to 381 fF at ss and the CTLE current by 5.5% at tt; the rows of the ctle bench hold at tt, ss, ff, both temperature ends and the four crossings.
     - ``make ctle-offset`` outside CI (``benches/ctle_offset_spread.py``, 60 fixed seeds, statistics tested in ``tests/test_ctle_offset_spread.py`` with a planted half-sigma patch), and row ``ctle_offset`` of ``signoff/ctle.toml`` on seeds 1 to 30.
   * - DR-63
     - Stepping the band from 0 to 15 and back while the ring runs, an open plate of bit 3 fell to −0.374 V at ff and −40 °C for about 60 ns, and to −0.24 to −0.40 V at ss for about 115 ns. The row ``ring_plate_margin`` saw static codes only.
     - minor
     - The ring bench runs six band changes while the ring runs (0 to 15, 15 to 0, 8 to 12, 12 to 10, 7 to 8 and 8 to 7) and folds their plate levels into ``plate_margin_mv``, which now reads −339 to −439 mV. Setting a bit floats a plate with the charge it had plus about 0.23 V of switch charge injection, so no level of ``mid`` alone holds it. Seven fixes were tried and recorded in ``doc/notes/ring.md`` (a 4 µm NMOS hold, a stronger PMOS hold, a slow switch opening, slow opening with ``mid`` raised, per-bit slow opening with a ``mid`` diode, slow opening with a divider ``mid``, and a 1 ns pulsed hold); the best left −28 mV but lowered the top band by 15%.
     - Project row ``ring_plate_margin`` at both temperature ends, missed and standing in ``signoff/pending``.
   * - DR-64
     - The CTLE tail margin is judged at zero input. On the lane's DC transfer at ss and 105 °C the second stage's margin at code 0 falls from 87 to 22 mV at 0.35 V differential input, and at code 7 to +1 mV at 0.35 V and −38 mV at 0.6 V, while the lane's pins swing about ±0.33 V.
     - minor
     - Fixed. The ctle bench also judges every tail with 0.35 V of DC differential input of either sign, the 14 dB channel's settled pin level (``tail_margin_input_mv_cN``, worst ``tail_margin_input_min_mv``). On the resized extraction the least is 25.6 mV at ss and 105 °C, 38.7 mV at ss and −40 °C and 128 mV or more at tt and ff, and 38.7 mV at the worst crossing. The linear input range (1 dB compression, per code and corner) is tabled in ``doc/notes/ctle.md`` for the datasheet, 692 mVppd at code 3 at ss and −40 °C and 783 to 856 mVppd at the other corners and temperature ends.
     - Project rows ``ctle_tail_margin_input`` (tt, ss and ff) and ``ctle_tail_margin_input_ends`` (every corner at −40 and 105 °C) in ``signoff/rx.toml``, min 0 mV, from ``signoff sim signoff/rx.toml ctle --corner C``.
   * - DR-65
     - Deleting ``extracted =`` from ``signoff/rx.toml`` puts the schematic CTLE back into the model bench, and every digest test of the parameter files still passed.
     - minor
     - The digest of ``model/case_params.py`` takes in the model bench's cell list and the ``extracted`` keys of ``signoff/rx.toml`` in a canonical form, so a comment or a row edit leaves it alone.
     - ``tests/test_case_params.py``, whose cases remove ``extracted =`` from a copy and change the cell list, and must see the digest change.
   * - DR-66
     - The model has no CTLE offset, and its vote and demux latencies and ring jitter are stated, not simulated.
     - minor
     - The model's parameters come from simulations at the corner, the CTLE offset from the per-finger extraction by an operating point and a low-frequency AC run a code, because the kit draws the mismatch once an instance. Fixed. The model bench measures the eight sampler offsets by bisection with the kit's mismatch at a fixed seed, the same at every corner, the CTLE offset of every code on the per-finger extraction at its own seed, and the vote and demux latencies from a transient with one fall of the slicer data. The model adds the CTLE offset at the slicer input, and the link budget sees each sampler's threshold through it.
     - The seven model benches of ``make case-params`` on the resized CTLE (tt, ss and ff at their own temperatures, tt at −40 and 105 °C, ss at −40 °C and ff at 105 °C; schematic blocks around the extracted CTLE), whose parameter files are committed in ``tests/cases/model_params/``: the worst of the eight sampler offsets at seed 7 lies between 11.2 and 13.7 mV, the largest CTLE offset at the pins on ``ctle_fingers`` at seed 11 between 2.17 and 2.38 mV, the vote and demux latencies from the latency transient are 9 and 24 phases at every point, and the bound on the sampler's own noise, written into the noise line's source, lies between 0.50 and 1.02 mV rms beside 0.45 to 0.56 mV rms from the front end's .noise. The ring jitter stays stated, because ngspice transients carry no device noise. ``tests/test_model_bench.py``, ``tests/test_merge_fingers.py`` and ``tests/test_link_budget.py`` cover the measurements.
   * - DR-67
     - The plan said that an override's release loads the override value into the integral path. That holds only while run is high. A release during the search is overwritten by the search result at track start, which is correct.
     - minor
     - ``doc/logic.md`` states both cases.
     - ``acquisition_tb`` (release one code away while locked) and the logic bench's override cases at 16 clock phases.
   * - DR-68
     - A clean-clone CI run took 34 min 17 s and 224 CPU minutes. The 42 dB pulses in every block measurement, hop or range transients, the flow and sampler offsets in every block measurement would come to about 270 CPU minutes, beyond 8 cores in 30 minutes.
     - major
     - Each bench measures only what it reads. The lane bench measures the 14 dB pulses alone and no pulse check (−170 CPU s a corner), and only the model bench measures the 42 dB channel (+63 CPU s a corner). Every addition states its cost in ``doc/notes/lane.md``.
     - The cost table of ``doc/notes/lane.md`` and the time of the whole CI run in ``README.md``.
   * - DR-69
     - A band-hop shift taken in fine codes at mid-scale is 15 to 19% short at a threshold of 240, because the fine DAC adds nearly constant hertz a code while band steps are ratios. The residual is 0.40 to 0.51%, and each count of error in a 256-count window adds 0.39%, against the 0.73 to 0.86% that the proportional path holds.
     - major
     - No band hop is built. The fine range covers the move instead (DR-60), for the reasons in ``doc/notes/ring.md``.
     - ``ring_fine_cover`` and the ``edge`` group of ``make sweeps``.
   * - DR-70
     - The logic bench's unreachable case ran the 28 dB channel from boost 0 and passed only through the restart trap of DR-61, so it would fail once the repair landed, and a must-lock case at 28 dB sits at the edge of reach, where any change of the front end moves it.
     - major
     - The logic bench's unreachable case runs the 42 dB channel, the restart is judged by its mechanism in a unit case, and the 28 dB lock from boost 0 is a sweep result.
     - Logic bench case ``channel_42db`` (time-out and no lock), ``tb/unit/restart_tb.sv`` and the ``restart`` case of ``make sweeps``.
   * - DR-71
     - A hop judged on the port code would hop under a fine override and shift the accumulator under a band override, and the logic bench's rail case could then rail only at band 0 or 15.
     - minor
     - No band hop is built, so neither case arises. Under a fine override far from the locked code the lock check's frequency windows fail within two windows, as before.
     - The logic bench's override and ``fine_rail`` cases.
   * - DR-72
     - The ring bench prints a supply pushing of 25 %/V at ff and 105 °C and 67.9 %/V at ss and −40 °C. At ss one vote of the proportional path equals about 5.5 mV of supply and the path's whole range 11 to 13 mV. With that pushing added to the model's ring at ss and −40 °C (14 dB channel, +300 ppm, 48k bits a run), a 30 mVpp supply tone at 1 to 2 MHz made the loop slip with no sinusoidal jitter (18,511 to 23,929 errors), and 20 mVpp at 2 MHz failed at 0.6 UIpp of 4 MHz jitter, against no error up to 1.0 UIpp on a clean supply, while lock stayed high. The supply's 0.27 V of headroom over ``ctl`` at ss and −40 °C leaves no room for a cascode or a series regulator.
     - major
     - The mirror is regulated instead of the rail. An amplifier drives the shared finger gate so that the reference finger's drain sits at V(ctl), so every finger of the reference, the base and the DAC sees the same drain-source voltage at any supply, and a gate capacitor to vdd acts above the amplifier's loop. The amplifier's loop must be stable with the ``i_ring`` pole at every corner and start from zero. The model carries the pushing with a supply-tone input, so the jitter tolerance states the ripple it assumes.
     - Row ``ring_supply_pushing`` of the ``ring_supply`` bench (``benches/ring_supply.sp``), 3.60 to 8.45 %/V against at most 10 %/V at every corner and both temperature ends, with ``ring_regulator_margin`` (50.5 to 68.2°) and ``ring_supply_measures`` (0), in the whole CI run of 1159c02. The ``ripple`` group of ``make sweeps`` on the files of 1159c02: every tone up to the ladder's top of 160 mVpp at 0.1 to 10 MHz passed under 0.3 UIpp of 4 MHz jitter at tt, ss, ss at −40 °C and ff, against 20 to 34 mVpp least on the files of the unregulated ring, and the review's case (30 mVpp at 1 and 2 MHz on ss at −40 °C) reads 0 errors in 320,153 bits, against about 159,000 (``doc/notes/model-sweeps.md``).
   * - DR-73
     - Over 336 model runs (seven parameter files, start codes 0 to 7, ±300 ppm, seeds 1 to 3) the worst lock is 40.36 µs at every corner. Every run from code 7 locks with exactly 8 decisions, the track state's cap, with about 0.6 µs of its 8.32 µs left, and a track that ends unconverged fails both checks, so one decision more means a second search. From code 7 with 0.8 UIpp of jitter at 15 MHz lock came at 77.1 µs, and the logic document's slowest lock of about 46 µs is not a bound.
     - major
     - The track state holds 10 decisions with an 11-bit count (a limit near 1,060 cycles), so the longest walk of the adaptation from any start code has room for two more, and ``doc/logic.md`` gives the lock bound with its arithmetic (about 43.1 µs, 48.2 µs with a repeated check).
     - The ``start`` group of ``make sweeps`` on the seven files of 1159c02 (``doc/notes/model-sweeps.md``): the slowest 14 dB lock over every start code is 40.31 µs, and a start at code 7 whose track loses two windows to a slip locks at 40.28 to 42.13 µs at tt, ss and ff, against a second search at 80 µs on the earlier RTL. The logic bench's ``adapt_seven_slip`` case (42.10 µs at tt, no lock within 50 µs on the earlier RTL) and the model bench's ``lock_time`` rows at ±300 ppm.
   * - DR-74
     - By reading: the multicycle hold on the word register holds only while ``load_phase`` is the inverse of the word clock divider. Both toggle on every ck200 edge and only reset aligns them, so one disturbed ck200 edge (a runt from the demux's divider while the band changes) can toggle one flop and not the other. The register then loads on the word clock's rising edge, a same-edge race that static timing does not see, until the next reset.
     - major
     - ``load_phase`` is taken from the divider each cycle, so it realigns within one ck200 cycle (see DR-88 for the tap).
     - ``tb/unit/word_realign_tb.sv`` in ``sh tb/unit/run``: four disturbances (a dropped and an added edge, each with word_clk low and high), 235 words checked, at most one word lost each time, 0 failures on this RTL and 150 on ``rtl/word_capture.sv`` of 0e7a2c9. The flow on the changed RTL reads 0 violations and positive setup and hold slack (``doc/notes/flow.md``, and the flow bench of the whole CI run in the README).
   * - DR-75
     - On the model with the committed parameter files (PRBS7, ±300 ppm, seeds 1 and 2) the trained boost code depends on the start code: over the 18 dB channel start 0 ends at code 2 at tt and its two temperature ends while starts 3 and 7 end at 1, at ss and ss at −40 °C start 0 ends at 1 and starts 3 and 7 at 0, and over the 14 dB channel at ff and ff at 105 °C start 0 ends at 1 and starts 3 and 7 at 0. The first reversal records ``back_code`` and locked operation never returns to it, so one track window just over the margin moves the code for good. On PRBS7 each class sees only 32 transitions a period, so the fractions move in steps of half the margin.
     - major
     - Locked operation may return to ``back_code`` after several windows in a row that ask for it (for example four at the locked quota), which keeps away the dither that ``back_code`` was made to stop.
     - The ``start`` group of ``make sweeps`` on the seven files of 1159c02: every start code that locks ends on one code for each file, channel and offset (``doc/notes/model-sweeps.md``), with the locked windows' readings recorded. ``tb/unit/adapt_tb.sv`` (locked windows toward ``back_code``, a broken run of them, 0 failures in ``sh tb/unit/run``) and the logic bench's ``adapt_zero`` and ``adapt_seven`` cases at tt (33 cases, 0 failures).
   * - DR-76
     - On the 28 dB channel at ff and 105 °C none of 12 model runs locked in 400 µs (boost 0, 1, 2, 3, 5 and 7 at ±300 ppm). The boost sits at 7, where every decision reads up, which sets beyond and blocks check, while the model's noise-free eye at code 7 is 89 mV and 0.77 UI. Letting code 7 converge on a plain late fraction made the 42 dB channel lock falsely at tt and at ss and −40 °C (6 and 10 of 18 runs, 919 to 7,946 errors), so the edge statistics cannot tell a barely open eye from a shut one.
     - minor
     - None in the logic. The datasheet states the reach at each corner and temperature end with the time-out it raises. A vertical eye measurement (a data sampler with a threshold step) is the way to extend the reach.
     - The ``reach`` group of ``make sweeps`` on all seven parameter files (the 28 dB channel, ff and 105 °C among them) and the model bench rows ``no_false_lock`` and ``timeout_raised``. The datasheet is not built yet and stands in ``signoff/pending`` as ``datasheet``.
   * - DR-77
     - As a bound on DR-63: a deck of the ring bench at ss, 1.14 V and −40 °C with the band changed from 0 to 15 while the ring runs reproduces the −439 mV of the row. The switches' bulk current peaks at −533 µA for about 50 ps while the switch gates fall and adds up to −33 fC over 52 ns for all 32 plates, far from a latch-up trigger. No plate goes above 1.012 V, the highest terminal pair is 1.39 V across the bit-3 switch, under 1.6 V and across no oxide, and the plate is back above −0.1 V within 52 ns, before the search counts (160 ns after a change).
     - minor
     - The row stays pending as missed with its best figure, and the band-change passes also print the figures that bound the hazard: the switches' bulk charge, the highest terminal pair and the recovery time against the search's settle.
     - Ring bench row ``ring_terminal_pair`` (``terminal_pair_max_v``, at most 1.6 V; 1.25 to 1.49 V in the whole CI run of 1159c02) and the probe's figures in the same run: bulk current peaks of 0.17 to 0.94 mA, ``plate_bulk_charge_fc`` at most 37.8 fC, ``plate_pair_max_v`` at most 1.488 V and ``plate_recovery_ns`` at most 49.3 ns, against the search's 160 ns. ``ring_plate_margin`` stays in ``signoff/pending`` at −335 to −433 mV.
   * - DR-78
     - The ring's 9-bit DAC carry from 255 to 256 was never stepped with the ring running. On the 8-bit ring the step from 127 to 128 moved the frequency by up to 1% for one period, and a lock can drift across the carry with temperature.
     - minor
     - The ring bench steps the carry while the ring runs and prints the frequency and phase hit of the step.
     - Ring bench figures ``carry_freq_hit_pct`` and ``carry_phase_hit_ui``. The first run read a phase hit of 0.121 UI at ss and −40 °C, because one static inverter drove every DAC switch and bit 8's 128 µm switch turned on 1.3 ns after bits 0 to 7 turned off. Each code inverter now grows with its switch, and the whole CI run of 1159c02 reads at most 0.023 UI and −0.53% at ss and −40 °C and at most 0.021 UI over the other points (``doc/notes/ring.md``, Fine carry).
   * - DR-79
     - At the same codes (band 12, fine 218, ss) the whole lane's quiet run read 399.7694 MHz on the 14 dB channel and 399.9105 MHz on the same channel with a reflecting fixture at the pins, 353 ppm apart, so something data-dependent seemed to reach the ring while pd_en is low.
     - minor
     - No cell changes, because no coupling path was found. Scratch quiet runs at ss show the solver's truncation error on the ring: an electrically isolated clock part added to the same deck moved the lane's ring by +347 ppm with the project's options, and at reltol 1e-5 with 2 ps steps the data, a held pattern and a cut of i_prop agree within 9 ppm, so the data's paths together are under 10 ppm. The budget of ``ring_error`` in ``doc/notes/lane.md`` carries the solver's −50 to +310 ppm beside the fine code's rounding, and the earlier reading of an i_prop path (280 to 400 ppm) is withdrawn there.
     - The scratch quiet runs recorded in ``doc/notes/lane.md`` (Free-running ring error), which are outside the project's benches, and the lane bench's ``ring_error`` row at tt, ss and ff.
   * - DR-80
     - The CTLE's reason for its 1.8 pF zero capacitor said that the top code peaks at 1.1 to 1.5 GHz. The wider second pair and the drawn wiring put the peak at 0.76 GHz at ss, while the boost and the eye rows still hold.
     - minor
     - The comment in ``cells/ctle.spice`` now gives the top code's zero (195, 168 and 229 MHz at tt, ss and ff, on the degeneration network alone) and its peak on the merged extraction (0.854, 0.749 and 0.974 GHz). No device changed, and ``doc/notes/ctle.md`` gives the runs.
     - ``signoff sim signoff/rx.toml ctle --corner C`` at tt, ss and ff (``peak_ghz_c7`` and the code 7 gain file), and a scratch AC deck of the degeneration network on the same corner headers, recorded in ``doc/notes/ctle.md`` (Zero and peak of the top code).
   * - DR-81
     - The lane bench reniced itself to −10, which as root pre-empts every other job on the machine.
     - minor
     - Fixed. The bench runs at the niceness it was started with.
     - ``tests/test_lane_bench.py`` (``test_lane_runs_at_the_niceness_it_was_started_with``, which fails on the bench that asked for −10).
   * - DR-82
     - The model's recovered phase has no time series, so it cannot give the jitter transfer. Its sampler noise bound (0.50 to 1.02 mV rms) is written into the parameter files but not added, and its 1 ps ring jitter is stated, while a hand estimate from the current noise of the 21.5 times mirror through the measured ``ctl`` gain gives about 2 ps a period (−96 dBc/Hz at 1 MHz).
     - major
     - The ring's noise is simulated at its running point (DR-89), and the model carries white and flicker terms and a phase record from which the jitter transfer is taken.
     - Not built yet. ``stretch-rows`` in ``signoff/pending`` holds the jitter tolerance, the jitter transfer and the noise terms they rest on.
   * - DR-83
     - The README's results table had six rows shifted by one column, each with a stale figure (codes, fine step, data margin, 42 dB eye, vote step, compression). It gave the better temperature end for the lowest ring frequency (217.1, 169.1 and 269.8 MHz against the worse 246.9, 197.1 and 303.7 MHz), the wrong worst end for the tail margin under input (25.6 mV at ss and 105 °C, not 38.7 mV), the extraction as 252 capacitors and 1219 fF where the run printed 250 and 1658 fF, the flow bench as the source of the routed size, which only ``make flow`` prints, and σ of 2.22 mV with no run.
     - minor
     - Fixed. Every row gives its figures under their corners and its source and run in the last column, and the text above the table names the runs outside CI.
     - The whole CI run of af62745 and ``doc/notes/flow.md``, against which the table was read again. No test reads the README, and the table is taken again from each whole CI run.
   * - DR-84
     - ``doc/model.md`` still gave the 8-bit fine codes (table at 0, 128 and 255, an unknown port read as fine 128, codes within 0 to 255).
     - minor
     - Fixed. The document gives the 9-bit codes: 0 to 511, the table at 0, 256 and 511, and fine 224, the search code, for an unknown port.
     - Read against ``model/ring_osc.sv``, ``model/slice_model.sv``, ``model/slice_checks.sv`` and ``FINE_CODES`` of ``benches/model.py``. No test reads the document.
   * - DR-85
     - A clean-clone CI run took 49 min 18 s and 290 CPU minutes, so a machine with two cores would need at least 145 minutes, beyond CI's 120. The measured levers with no loss of coverage: ``make check`` builds twice (about 60 CPU s), the ff quiet and lane runs repeat their operating point (about 120 CPU s), ``ctle_tail_margin_input_ends`` reruns the nominal conditions of ss and ff (about 90 CPU s), and the tests' ring stand-ins keep 40 PSP load devices (up to about 300 CPU s). The large items are the lane bench's block measurement, which repeats the model bench's (1,799 CPU s over three corners), the ring bench's five one-code steps at 10 ps (about 40% of its 3,146 CPU s), the flow's detailed routing (2,163 of its 2,929 CPU s) and the pd fault's whole model bench (1,006 CPU s).
     - major
     - Open. The cost is to come down by structural cuts with coverage kept (DR-90).
     - ``ci-time`` in ``signoff/pending``.
   * - DR-86
     - By hand: a regulated mirror fixes the fingers' drain-source voltage only inside its loop, and above it the gate capacitor alone acts. 10 %/V at 4 MHz needs a loop gain of about 6 there (a crossover near 23 MHz), while the ``i_ring`` pole may sit at 30 to 110 MHz and the gate also reaches ``ctl``, the amplifier's other input, through the 21.5 to 28 times mirror with the opposite sign. A row read from the ±3% DC passes would pass a mirror regulated only below 1 MHz, and the bench's own 1 MΩ beside its 50 µA adds 1.4 to 1.7 %/V when every supply is stepped.
     - major
     - The row is judged on the largest pushing from 0.1 to 10 MHz (an AC run of the current into ``ctl`` at the running V(ctl), times the ring's frequency gain), with every bench supply driven and the bias source on a quiet rail. A 10 mV step while the ring runs shows the excursion in time, the model's pushing rises with frequency where the step says so, and the loop is broken at the gate with the ring running on ``ctl``.
     - Row ``ring_supply_pushing`` of the ``ring_supply`` bench (``benches/ring_supply.sp``): every pushing grid rises with frequency, so the row is read at 10 MHz, 3.60 to 8.45 %/V, and the regulator's loop, opened at the gate with the ring's measured load on ``ctl``, crosses at 57.6 to 134.7 MHz with 50.5 to 68.2° of margin, and every ring starts from 0 V within 60 ns (whole CI run of 1159c02, and ``doc/notes/ring.md`` for the step and the start-up). The model's pushing follows the same AC grid, and the ``ripple`` group of ``make sweeps`` on it passed every point.
   * - DR-87
     - By hand: the adaptation's decision count clears only on restart, and track exits on the cap before the adaptation turns on, so a check that returns to track makes no decision, and track and check alternate until the time-out. The 42 dB runs that read no change at code 7 fail on convergence alone and would get about twice the decisions.
     - major
     - The track state is lengthened to a cap of 10 decisions, with a limit near 1,060 cycles on an 11-bit count, which bounds lock at about 43.1 µs, 48.2 µs with a repeated check (``doc/logic.md``).
     - The ``start`` group of ``make sweeps`` on the files of 1159c02 (no miss in 396 runs; the 42 dB channel times out with no lock from every start at tt, ss and ff, and the slip cases lock by 42.13 µs), the logic bench's ``adapt_seven_slip`` case, and the model bench's ``lock_time``, ``no_false_lock`` and ``timeout_raised`` rows.
   * - DR-88
     - By reading: in the RTL a dropped or added ck200 edge moves the divider and ``load_phase`` alike, so the realignment case of DR-74 cannot fail.
     - major
     - The unit case forces ``load_phase`` alone for one edge, and ``load_phase`` is taken from the divider's inverter, so the divider still drives only its inverter and the two buffers.
     - ``tb/unit/word_realign_tb.sv`` in ``sh tb/unit/run``, which holds or flips ``load_phase`` alone: 0 failures on this RTL, 150 on the RTL where ``load_phase`` toggled on its own. ``capture.load_flop`` is the kit's sg13g2_dfrbpq_1 under ``SG13G2_CELLS``, so synthesis keeps it apart from the divider.
   * - DR-89
     - By hand: a .noise run linearises the ring where it does not oscillate, with ``ctl`` about 0.2 V above its running level, and at ss and −40 °C the fingers would leave saturation there. Fingers of 0.13 µm² at 1.16 µA also carry flicker noise at 1 MHz.
     - major
     - A source at the running V(ctl) stands in for the ring in the noise run, and the model carries white and flicker terms. The jitter tolerance states its pattern, offset, ripple, bits per point and the error-rate bound they support, and the jitter transfer its input amplitude against the limit cycle and the loop's noise.
     - Not built yet. ``stretch-rows`` in ``signoff/pending`` holds the jitter tolerance, the jitter transfer and their noise terms.
   * - DR-90
     - By hand: the levers of DR-85 save about 80 CPU minutes at realistic values, the repairs and stretch rows add passes not yet costed, and the 8-core run kept 81% of its cores busy, so 200 CPU minutes on two cores would take about 123 minutes. The benches' own pools are fixed (eight ngspice workers, pools of 7 and 4, the flow's 4 threads).
     - major
     - Structural cuts, every pool sized from the cores it may use, the pinned run on two cores that nothing else uses, and the budget counted with the repairs and stretch rows in.
     - Open, ``ci-time`` in ``signoff/pending``.
   * - DR-91
     - The README gave an unsettled ss top frequency, mirror-path pushing as the whole ring's, and one trained boost code as the return's property.
     - minor
     - Fixed. Each statement says what its run measured.
     - The cited runs. No test reads the README.
