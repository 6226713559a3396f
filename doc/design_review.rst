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
     - Not built yet: model rows ``no_false_lock`` and ``timeout_raised``, the length sweep, and a logic case with boost starting at 0.
   * - DR-2
     - Eight sampler outputs launched 312.5 ps apart cannot all be retimed on one phase at ss, so one lane is captured late or metastable.
     - blocker
     - The demux retimes each sampler output on its own phase plus four (1.25 ns), then gathers the groups onto common phases with hops of at least two phase steps.
     - Demux bench at ss and ff (``demux.mismatches``), the lane's PRBS count (``lane.errors``), and the lane's check of the edge words against edge decisions read off the slicer waveform (``lane.edge_mismatches``).
   * - DR-3
     - A 256-count window resolves 3906 ppm, so a 1000 ppm test fails a third of the checks at +300 ppm.
     - blocker
     - Check counts one 512-cycle window and accepts a count within 3 of 1024. A failed check is repeated once.
     - Not built yet: logic cases at several offsets and reference phases, and a 1 ms locked model run.
   * - DR-4
     - The fine code can end the search on a rail, and temperature drift then drops lock.
     - blocker
     - The fine range spans at least three band steps, a fifth band window keeps the nearer band, and check needs the fine code within 8 to 119.
     - Ring bench rows ``ring_overlap`` at both temperature ends; the model's lock-time sweep is not built yet.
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
     - Not built yet: logic case writing each override at 16 clock phases.
   * - DR-8
     - The demux outputs and the logic's capture both follow the same ck200 edge, so the capture slips by a cycle at random.
     - major
     - The demux launches dw and ew on the falling edge of ck200.
     - Demux bench at ss and ff prints the dw and ew delay after the falling edge and the setup margin; the flow's input delays are not built yet.
   * - DR-9
     - The adaptation statistic is outside the dead band on both sides of the best code at ss, so the code toggles.
     - minor
     - After the first reversal a step back needs two decisions of the same sign.
     - Not built yet: model adaptation runs from codes 0 and 7.
   * - DR-10
     - The host signal stops while locked. The CTLE settles at its own offset, every sample is equal, no vote is made, and the frequency count stays in range, so the lock flag stays high over a constant word.
     - major
     - In locked the invalid-edge test keeps running and each window needs a minimum number of transitions. Two bad windows in a row drop lock and return to the band search.
     - Not built yet: a signal-loss case in the logic bench.
   * - DR-11
     - Re-acquisition starts with the boost code already right for the channel. The statistic stays inside the margin, nothing reverses, and check refuses lock on a good channel until the time-out.
     - major
     - A full-count decision inside the margin is accepted as convergence at any code. Lock is still refused while the top code asks for more boost.
     - Not built yet: logic and model cases that start at the converged code.
   * - DR-12
     - The boost and eye rows are met on the schematic CTLE, while the wiring of the drawn CTLE could take them below their limits.
     - major
     - The ctle and lane benches take the CTLE's extracted netlist once it is drawn, and fail without it. Until then the rows stand pending.
     - Not built yet: the CTLE layout, its configuration of kind analog, and its extracted netlist in the ctle and lane benches. Until then ``ctle_boost``, ``ctle_monotonic``, ``eye_height`` and ``eye_width`` are judged on the schematic, and DR-12 stands in ``signoff/pending``.
