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
     - Model bench rows ``no_false_lock`` and ``timeout_raised`` at tt, ss and ff (28 dB channel from boost codes 0, 3 and 7), and the logic bench cases ``channel_28db`` and ``boost_zero``. The length sweep from 14 to 42 dB is not built yet.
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
     - The fine range spans at least three band steps, a fifth band window keeps the nearer band, and check needs the fine code within 8 to 119.
     - Ring bench rows ``ring_overlap`` and ``ring_fine_range`` at both temperature ends, and the logic bench case ``fine_rail``. The model's lock-time sweep with the table moved across two band steps, and a 200 µs ramp of the table between its -40 °C and 105 °C points after lock in both directions, run on the tt, ss and ff models outside CI (``make sweeps``, ``doc/notes/model-sweeps.md``). Every run passed. The temperature ends move the table by 1.4 to 2.1 band steps, more than the one band step assumed here, and the hot-to-cold ramps end at fine code 107 to 110, within 4 codes of the window.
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
     - Demux bench at ss and ff prints the dw and ew delay after the falling edge and the setup margin; the flow's input delays are not built yet.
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
     - The ctle and lane benches take the CTLE's extracted netlist once it is drawn, and fail without it. Until then the rows stand pending.
     - Not built yet: the CTLE layout and its extracted netlist in the ctle, model and lane benches. Its configuration of kind analog, ``signoff/ctle.toml``, runs the schematic with ``layout`` empty. Until then ``ctle_boost``, ``ctle_monotonic``, ``eye_height`` and ``eye_width`` are judged on the schematic, and DR-12 stands in ``signoff/pending``.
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
     - With a band bit set, the hold device keeps the open plate of a switched ring MIM near vdd, and the ring swing coupled through the MIM lifts the plate about 0.36 V above vdd. The off NMOS switch and the hold PMOS then see about 1.5 V drain-to-gate at ss and 1.6 V at ff, above the 1.2 V nominal of the thin-oxide devices.
     - major
     - None yet. Holding the plate at a lower level needs a divider or another rail, and a thick-oxide switch adds capacitance and resistance to every band load. The stress has not been checked against the kit's device ratings.
     - Not covered: ``DR-25`` stands in ``signoff/pending``. The ring bench prints ``ring.plate_low_v``, the open plate's lowest level.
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
