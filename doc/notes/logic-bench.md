# Logic bench

The logic bench runs the receive logic inside the real-number slice model and checks it against the rules of the design review. `tb/logic_tb.sv` instantiates `slice_model`, which contains `rx_logic` unchanged, and drives the model's register bus (`register_bus`). The model closes the analog loops around the logic (samplers, proportional path, ring and demux), so the sequencer, the integral path, the CTLE adaptation and the PRBS7 checker run as they will on the chip, from the reference clock and the ck200, dw and ew that the model makes. The model reads its parameters from `tests/cases/model_params/tt.txt`, a test input that `model/params.py` wrote in the run folder of a model bench at tt, stamped with that run and the digest of the sources it was measured from (`make case-params`).

## Running the bench

Run every case with

    python3 benches/logic.py

or through signoff with `signoff sim signoff/rx.toml logic`. The bench compiles `rtl/*.sv`, `model/*.sv` and `tb/logic_tb.sv` with Verilator through `model/simulate.py` (the binary is kept in `build/sim/` under a digest of its sources, so `make build` has usually made it), and the same sources and the reset test `tb/reset_tb.sv` with `iverilog -g2012`. It runs the reset test, and then each case as its own simulation of the Verilator binary, whose flops and variables start from random values of a fixed seed:

    build/sim/logic_tb-*/Vlogic_tb +verilator+quiet +verilator+rand+reset+2 +verilator+seed+11 +params=tests/cases/model_params/tt.txt +case=lock_plus300

Verilator simulates two states, so the bench's tests for x and z can't fail there. The lock case `lock_plus300` therefore also runs in Icarus, in four states, beside the others (`vvp -n logic_tb.vvp +params=... +case=lock_plus300`), and its result is listed as the case `icarus_lock_plus300`; the reset test is Icarus alone.

It works in `$SIGNOFF_DIR` when signoff sets it, and in a new temporary folder otherwise, and leaves one log a case there (`case_NAME.log`). You can give another parameter file with `--params FILE`, run a few cases with `--case NAME` (repeated), and run cases side by side with `--jobs N`. By default four cases run side by side.

The bench prints one line a case as it finishes, then these lines:

| Line | Meaning |
|---|---|
| `case NAME: pass` or `case NAME: FAIL (reason)` | verdict of one case |
| `miss = NAME` | a case that failed, once for each |
| `failures = N` | failed checks over all cases, including the model's own assertions |
| `cases = N` | cases run |
| `reset_unknown_bits = N` | output bits of `rx_logic` that are x or z at any clock edge from the first one in reset on, from `tb/reset_tb.sv` |

In a case log every failed check is a line that begins with `FAIL`, and every assertion of the model a line that begins with `ASSERTION`. Both count in `failures`. A failed case stays in the count and is listed as a miss. The bench exits with an error, and prints no figures, on a compile error, a simulation that exits with a non-zero status (a `$fatal`, such as a parameter file that is missing or does not load), a case log without exactly one verdict for its own case, a log that stops before its last line (`end of case NAME`), a verdict that disagrees with the log's `FAIL` lines, or a reset log without exactly one count. `tests/test_logic_bench.py` tests this parsing.

## Conditions common to the cases

Every case holds `rst_n` low for 50 ns, waits four reference cycles, writes `BOOST_START` and then `CONTROL` = 0x000F (enable, restart, PRBS enable and PRBS clear). Times are taken from that write. The transmitter sends PRBS7 over the 14 dB channel at 0 ppm, with the model's fixed seeds and the reference starting at phase 0, unless the case says otherwise.

| Check | Rule |
|---|---|
| Lock | the lock port rises within 50 µs of the restart, and the time-out never rises on the way |
| Track start | half a word after the first word clock edge that follows each rise of the pd_en port, the fine port equals the fine result held by the sequencer. Lock must not rise before one track start has been checked |
| Lock time register | `LOCK_TIME` is within 0.1 µs of the rise seen on the port |
| Boost start | after every restart the boost port shows the code written to `BOOST_START` within 1 µs, long before adaptation may move it |
| Error-free bits | the testbench seeds its own PRBS7 checker from the first seven bits of the word port after lock and compares every later bit. Both its count and the logic's `PRBS_ERRORS`, cleared at lock, must read 0, `PRBS_WORDS` must show the checker in sync, and lock must hold until the count is reached |
| Refusal | a case that must not lock is decided when the sequencer goes from check back to band (a check failed twice) or when the time-out rises, whichever comes first, within 110 µs. Lock must not rise before then |
| Unknown values | every output port is tested for x and z on every reference cycle after reset, and the word port on every word clock while it is counted |

The sequencer state, the converged flag and the decision count are read from `STATUS`, which the register bus addresses whenever it is idle.

A dead line is made by setting the transmitter amplitude to 0 and moving every sampler threshold 20 mV down, so that every sampler decides 1. That is the dead line of DR-10, whose CTLE settles at its own offset and gives no transition, no vote and no invalid edge. A line at exactly 0 V would instead give the fixed pattern of the eight sampler offsets, which has transitions and invalid edges, and which check refuses for its invalid edges alone.

## Cases

| Case | Review item | Set-up | Pass rule |
|---|---|---|---|
| lock_plus300, lock_minus300 | DR-3 | +300 or −300 ppm, boost start 3 | lock, lock time register, 16384 bits error-free |
| reacquire | | lock, 4096 bits, then a restart by register | lock falls within 1 µs of the restart and the band search starts within 1 µs, lock again within 50 µs, 4096 bits error-free |
| channel_42db | DR-1, DR-46 | 42 dB channel, boost start 0 | the time-out rises within 105 µs, lock never rises |
| ring_slow | | ring scale set so that the top of the table is 360 MHz (0.9 × 400 MHz) | the time-out rises within 105 µs, lock never rises |
| boost_zero | DR-1 | boost start 0 | lock, 4096 bits error-free |
| boost_converged | DR-11 | lock from boost 3, then a restart from the code held at lock | lock again, 4096 bits error-free |
| loss_locked | DR-10 | lock, 4096 bits, then a dead line | lock falls within 5 µs, then refusal |
| loss_track | DR-10 | boost start 0; the line dies as soon as `STATUS` shows a converged adaptation in track or check | refusal |
| dead_reacquire | DR-10 | lock, a dead line, then a restart by register | lock falls within 1 µs, then refusal |
| overrides | DR-7 | sequencer idle (`CONTROL` = 0x0004), ring scaled to about 373 MHz at band 7 fine 255, so the word clock walks across the reference; band 7 and 8, fine 255 and 256, boost 3 and 4 written in turn | each field is written at each of 16 word clock phases in both directions; on every change of a code port every port shows the old or the new value; the port shows the new value within 64 reference cycles |
| offset_plus2000_phaseK, offset_minus2000_phaseK | DR-3 | ±2000 ppm, reference start phase K/16 | lock, 8192 bits error-free |
| offset_plus6000_phaseK, offset_minus6000_phaseK | DR-3 | ±6000 ppm, reference start phase K/16 | refusal |
| fine_rail | DR-4 | lock, 4096 bits, then the ring table is moved toward the nearer rail by 0.1% every 0.25 µs, and by 0.01% every 0.5 µs for the last four codes | the fine code reaches 0 or 511 with lock held, lock falls within 2 µs of that and the band search starts within 1 µs more |
| adapt_zero, adapt_seven | DR-9 | boost start 0 or 7 | lock, twelve locked decisions within 75 µs, the boost code turns back at most once before lock and at most twice after it, and it holds over the last four decisions |
| adapt_seven_slip | | boost start 7; after the first track decision the ring runs 5% slow for 300 ns | lock within 50 µs with no refused check, more than eight track windows with at least one refused, 4096 bits error-free |
| ramp_band_edge | DR-4 | ring scaled so that the band nearest 400 MHz at fine 224 runs 0.45 band steps fast, boost start 3; after lock the ring table is sped up by 1.130 over 200 µs and held for 20 µs | the search lands 0.3 to 0.7 band steps from fine 224, lock holds through the ramp and 352000 bits are error-free |

The write phase of the overrides case is measured, not assumed. The testbench times the reference edge that takes each write against the last rising edge of the word clock and picks the next write for a phase not yet covered. Note that in a zero-delay simulation a bit-by-bit crossing would show only the old or the new value as well, so the case checks the values and the latency of the handshake at every phase, not the structure of the synchroniser.

The ratio 1.130 of ramp_band_edge is the largest ratio of the ring table at a fixed code between `tests/cases/model_params/tt_105.txt` and `tt_m40.txt` (1.1295), that is the whole move from −40 to 105 °C. The ring runs faster when hot, so the move drives the fine code down, and the case puts the search result below fine 224 to make rail 0 the near one. The ramp is applied at every fine code alike.

The four offsets start from four reference phases each (K = 0, 4, 8, 12 for +2000 ppm, 1, 5, 9, 13 for −2000 ppm, 2, 6, 10, 14 for +6000 ppm and 3, 7, 11, 15 for −6000 ppm), so that together they start from every one of the 16 phases once. At 2000 ppm the phase between ck200 and the reference turns once every 2.5 µs, so every window of check already meets many relative phases, and a run at each phase of each offset would take four times as long for little more.

The slip of adapt_seven_slip costs two track windows, because the adaptation refuses the window that reads the slip and the one after it, so the case needs ten windows of track where a start at code 7 otherwise needs eight. The adaptation's windows are counted from its own decide strobe inside the model (`dut.logic_top.adaptation`), because STATUS counts only applied decisions and saturates at 15. Twelve locked decisions leave room for the two code changes that locked operation may make (`doc/logic.md`, CTLE adaptation), four windows each, and four decisions more to show the final code.

## Run time

The unreachable cases run to their time-out (101 µs each), ramp_band_edge runs for 257 µs, adapt_zero and adapt_seven for about 99 and 104 µs, and the others stop as soon as their rule is decided. With the Verilator binary already built, the 32 Verilator cases, the Icarus case and the reset test took 23 s of CPU in all (16 s on two cores). By default the bench runs as many cases side by side as the cores it may use, at most four. A fresh Verilator build adds about 60 CPU s, and `make build` has usually made it already.

## Results

Model with the RTL, from the logic bench of the whole CI run of the earlier tree, before the track-start fix and on that tree's parameter file (`model/params/tt.txt`, since moved to `tests/cases/model_params/` and regenerated), 30 cases in Verilator and lock_plus300 again in Icarus:

| Case | Result | Figures |
|---|---|---|
| lock_plus300 | pass | lock at 30.25 µs (band 9, fine 72, boost 1), 16393 bits without error |
| icarus_lock_plus300 | pass | in Icarus: lock at 30.34 µs, 16393 bits without error, no unknown value on any port |
| lock_minus300 | pass | lock at 30.27 µs, 16393 bits without error |
| reacquire | pass | lock again 30.32 µs after the restart |
| channel_28db | pass | time-out at 100.02 µs from boost 0, no lock |
| ring_slow | pass | ring scale 0.634, time-out at 100.02 µs, no lock |
| boost_zero | pass | boost 0 after the restart, lock at 29.43 µs at boost 1 |
| boost_converged | pass | converged code 1, lock again at 28.57 µs |
| loss_locked | pass | lock falls 3.45 µs after the cut, check refused by 77.03 µs |
| loss_track | pass | line cut in track at 24.22 µs, check refused by 34.55 µs |
| dead_reacquire | pass | check refused 10.0 µs after the restart |
| overrides | pass | every code port showed only its old or new value at all 16 phases in both directions |
| fine_rail | pass | fine code 127 at 65.63 µs, band search 0.45 µs later |
| adapt_zero | pass | boost 0 at the restart, 1 at 23.14 µs, then held |
| adapt_seven | pass | boost 7 at the restart, down to 1 by 27.59 µs in track, then held; lock at 33.88 µs |
| offset_plus2000 (4 phases) | pass | lock at 30.25 to 30.30 µs, 8201 bits without error, ring count 1026 |
| offset_minus2000 (4 phases) | pass | lock at 30.25 to 30.30 µs, 8201 bits without error, ring count 1022 |
| offset_plus6000 (4 phases) | pass | check refused by 35.38 to 35.41 µs, ring count 1030 to 1031 |
| offset_minus6000 (4 phases) | pass | check refused by 35.44 to 35.45 µs, ring count 1018 |

The bench printed `failures = 0`, `cases = 31` and `reset_unknown_bits = 0`. Before the move to Verilator and the two logic fixes, the Icarus bench printed the same verdicts in 30 cases. Its lock times lay within 0.1 µs of these, except the second lock of boost_converged (29.38 against 28.57 µs), and the fine codes within one code.

The table comes from a run before the track start check and the fix of the integral path's start (`doc/notes/logic.md`). With both, `signoff sim signoff/rx.toml logic --corner tt` checked 37 track starts in 30 cases, each at the search result, and printed the same three lines. Its lock, refusal and time-out times lie within 0.05 µs of the table, and its fine codes at lock within one code.

The table and the run above used the 7-bit fine code. With the 8-bit fine code, the six-window fine search, the slip and sparse rules of the adaptation and the parameter file regenerated on the 8-bit ring, `signoff sim signoff/rx.toml logic --corner tt` printed `failures = 0`, `cases = 31` and `reset_unknown_bits = 0`, and checked 37 track starts, each at the search result (model with the RTL).

| Case | Result on the 8-bit ring |
|---|---|
| lock_plus300, lock_minus300 | lock at 32.98 to 33.06 µs (band 10, fine 115 and 116, boost 1) |
| adapt_zero, boost_zero | lock at 32.20 µs at boost 1 |
| adapt_seven | lock at 36.65 µs at boost 1 |
| boost_converged | lock at 33.01 µs, then again at 31.28 µs |
| loss_locked | lock falls 3.46 µs after the cut, back to band by 82.48 µs |
| loss_track | check refused, back to band by 37.33 µs |
| fine_rail | fine code 0 at 85.41 µs with the ring scaled by 1.149 |
| offset_minus2000 | lock at 32.98 to 33.03 µs, ring count 1022 |
| channel_28db | time-out at 100.02 µs, no lock |

In the fault run of the whole CI run on the 8-bit RTL, `tests/faults/logic_check_transitions.patch` made loss_track fail with `lock rose on a dead line (at 32.310 µs)`, and the bench reported `miss = loss_track`.

### 9-bit fine code

On the parameter file that `make case-params` made on the 9-bit ring with the 42 dB channel (`tests/cases/model_params/tt.txt`), `python3 benches/logic.py` (model with the RTL) printed `failures = 0`, `cases = 32` and `reset_unknown_bits = 0`. channel_42db timed out at 100.02 µs at band 9, fine 256, with the adaptation at boost 6 from its start at 0 and no lock. ramp_band_edge scaled the ring by 1.0377, so the search landed 0.445 band steps from code 224 (band 9, fine 203), locked at 36.77 µs, and held lock with no error in 352,009 bits while the ramp by 1.130 took the fine code from 203 to 78. The table below and the next paragraph come from the scratch parameter file that stood in before the regeneration.

The scratch file was made from the committed tt file outside the repository. Its 16 ring rows were re-expressed at fine codes 0, 256 and 511 with the old code 128 moved to 224 and the range in ln made 1.6 times as wide (ln f(511)/f(224) and ln f(224)/f(0) of 0.22 to 0.23, an LSB of 0.087 to 0.091% at code 224). Its 42 dB pulses are the 28 dB pulses halved and averaged over 4 UI, whose linear worst-case eye is −364 mV at code 0 and −139 mV at code 7. `python3 benches/logic.py --params` on that file (model with the RTL) printed `failures = 0`, `cases = 32` and `reset_unknown_bits = 0`.

| Case | Result on the 9-bit logic, scratch parameters |
|---|---|
| lock_plus300, lock_minus300 | lock at 36.77 µs (band 10, fine 209 and 207, boost 0), 16393 bits error-free |
| icarus_lock_plus300 | lock at 36.77 µs, 16393 bits error-free, no unknown value on any port |
| reacquire | lock again 36.74 µs after the restart |
| adapt_zero, boost_zero | lock at 34.98 µs at boost 1 |
| adapt_seven | boost 7 down to 0 by 34.03 µs, lock at 40.33 µs |
| boost_converged | lock at 36.77 µs at boost 0, then again at 34.99 µs |
| channel_42db | time-out at 100.02 µs from boost 0, no lock, boost still 0 and beyond clear |
| ring_slow | ring scale 0.561, time-out at 100.02 µs, no lock |
| loss_locked | lock falls 3.44 µs after the cut, back to band by 89.06 µs |
| loss_track | check refused, back to band by 40.10 µs |
| dead_reacquire | check refused, back to band by 45.91 µs |
| fine_rail | fine code 0 at 103.65 µs with the ring scaled by 1.233, band search 0.43 µs later |
| ramp_band_edge | ring scale 1.0046, search at band 10 fine 203 (0.45 band steps from 224), lock at 36.74 µs, fine 204 down to 76 over the ramp and 77 at the end, 352009 bits error-free |
| offset_plus2000, offset_minus2000 (4 phases each) | lock at 36.67 to 36.73 µs, 8201 bits error-free, ring count 1026 and 1022 |
| offset_plus6000, offset_minus6000 (4 phases each) | check refused by 41.80 to 41.90 µs, ring count 1030 to 1031 and 1017 to 1018 |

Lock comes about 2.8 µs later than on the 8-bit logic because of the seventh fine window. On the scratch 42 dB pulses the adaptation took no decision that moved the code within the 100 µs, so channel_42db timed out at its start code and never set beyond. The same held from boost starts 3 and 7 in `run_top` on that file. The scratch pulses are not the measured ones, so that behaviour says nothing about the 42 dB channel of the regenerated file.

## Failures found

The overrides case fails on an assertion of the model, not of the logic. `model/slice_checks.sv` tests `$isunknown` of a concatenation of its input ports (band, fine, boost, pd_en, lock and timeout), and in Icarus 13 that expression can read 1 while every part is known. The assertion prints known values (`band 0111 fine 0111111 boost 011 pd_en 0 lock 0 timeout 0`). The testbench's own test of every port, one port at a time, finds no unknown value in the same run, and with the model's test split into one `$isunknown` a port the case passes. The model now tests each port on its own, and the case passes.

The first fine_rail case could not tell whether the rail test worked. It moved the ring table by a steady 0.1% every 0.25 µs, and by the time the fine code reached the rail a lock window had already gone bad, so with the rail test removed from the logic lock still fell at the same moment, on two bad windows. The case now takes the last four codes at 0.01% every 0.5 µs, so the loop reaches the rail in lock and only the rail test can drop it.

The lost clear of DR-26 came to light when the bench moved to Verilator. Verilator starts from two states, so the model's ring ran from band 0 rather than from the band 8 that stands in for an unknown code, until reset set the code; the word clock's first edges came later, and the restart that the testbench writes about 50 ns after the sequencer's own start toggled the clear back before the control bus had sent a word. The cases still passed, because no check looked at the boost code that the adaptation started from: adapt_zero and adapt_seven read a trail of 3, 2, 1 as a start from 0 or 7 with a single turn. The restart now checks the start code on the boost port, and with it boost_zero, adapt_zero, adapt_seven, channel_28db and loss_track failed in Verilator with `boost 3 1 us after a restart from boost start 0` (or 7), while the Icarus run of lock_plus300 passed. With each clear crossing in a word of its own (`rtl/toggle_event.sv`) every case passes in both simulators.

With the start codes loaded, the model bench at ss then locked on the 28 dB channel from boost code 0 (DR-27): one marginal adaptation decision at code 0 counted as convergence on a shut eye. The logic bench's channel_28db case runs at tt from boost 0 and timed out as it should, so it did not show this; the model bench's rows did. The adaptation now asks for more boost when the isolated transitions fall behind the run-end ones, and the 28 dB runs from codes 0, 3 and 7 time out at every corner.

## Planted fault

`tests/faults/logic_check_transitions.patch` removes the minimum transition count from the check of `rtl/sequencer.sv`, a slip that leaves check with the other lock tests only. In the fault run of the whole CI run (`make check`, the tree of the README), it made loss_track fail: the line is cut at 24.20 µs, and lock rises on the dead line at 29.53 µs, which is the failing case of the review. The bench then reported `failures = 1` with `miss = loss_track`, against `failures = 0` on the clean tree. loss_locked and dead_reacquire still pass with the fault, because after a return to band a dead line never makes an adaptation decision, so check refuses it on the adaptation test as well.

`tests/faults/logic_word_reset.patch` takes the word register of `rtl/rx_logic.sv` out of reset. On a copy of the tree with the patch, `signoff sim signoff/rx.toml logic --corner tt` printed `reset_unknown_bits = 16` and missed the row `logic_reset`, against 0 on the clean tree. Every case of the bench still passed with it, so the reset test is the only check that sees this slip.

Both patches were made again on the 9-bit RTL, and each applies with `patch -p1 --dry-run` from the top of the tree. On copies of the tree with the scratch parameter file, `logic_check_transitions` made loss_track fail with `lock rose on a dead line (at 35.090 µs)` after the cut at 29.77 µs, and the bench printed `failures = 1` and `miss = loss_track`. `logic_word_reset` made the bench print `reset_unknown_bits = 16` (run with `--case lock_plus300`). Neither has been run through `signoff` on the 9-bit RTL.

Other slips were tried on copies in the same way, with the committed parameters, and each was caught:

| Slip | Case that fails |
|---|---|
| frequency window of check widened to \|N − 1024\| ≤ 30 | offset_plus6000_phase2 and offset_minus6000_phase3 lock at 30.35 µs |
| Alexander vote sense swapped in the integral path | lock_plus300 and boost_zero have no lock within 50 µs |
| fine code rail removed from the locked tests | fine_rail holds lock at the rail for 2 µs |
| two-decision rule of the adaptation removed | adapt_seven steps from boost 1 to 2 on one decision, in the last two locked decisions |

### Track of 10 decisions and the return to back_code

With the track state of 10 decisions and 1060 reference cycles and the return to back_code in locked operation, `signoff sim signoff/rx.toml logic --corner tt` (model with the RTL, parameters of `tests/cases/model_params/tt.txt`) printed `failures = 0`, `cases = 33` and `reset_unknown_bits = 0` in 23 CPU s (16 s on two cores, Verilator binary built beforehand by `make sim`). `python3 benches/logic.py --params` on `ss.txt` and on `ff.txt` printed the same three lines, in 23 CPU s each. The figures below come from those three runs.

| Case | tt | ss | ff |
|---|---|---|---|
| adapt_seven_slip | 8 track decisions and 2 refused windows, lock at 42.10 µs at boost 0 | the same, 42.10 µs | the same, 42.10 µs |
| adapt_seven | lock at 40.30 µs at boost 0, held over 12 locked decisions | 40.34 µs, held | 40.30 µs at boost 0, up to 1 at 61.65 µs and back to 0 at 82.97 µs, then held |
| adapt_zero | lock at 34.09 µs at boost 0, held | 34.09 µs, held | 34.95 µs at boost 1, down to 0 at 45.64 µs on two locked windows, then held |
| channel_42db | time-out at 100.02 µs, no lock, boost 0 | time-out at 100.02 µs, boost 2 | time-out at 100.02 µs, boost 1 |
| slowest lock of the bench | 42.10 µs (adapt_seven_slip) | 42.10 µs | 42.10 µs |

Before the change, on the same three parameter files, the 32 cases of the earlier bench passed at each corner and the slowest lock was adapt_seven at 40.30, 40.34 and 40.30 µs. The new case adapt_seven_slip, run on the earlier RTL at tt, found no lock within 50 µs (`no lock within 50 us (state 1, boost 1)`): the two refused windows ran the track state into its limit of 832 cycles, check failed twice and a second search began. At ff the first version of the locked return made adapt_zero fail with `boost turned 3 times in lock` (`doc/notes/logic.md`).

In the fault run of `tests/faults/logic_check_transitions.patch`, applied to a copy of the new RTL, loss_track failed with `lock rose on a dead line (at 34.210 us)` and the bench reported `miss = loss_track` (`python3 benches/logic.py --case loss_track` on the copy).

On the parameter file that `make case-params` made on the regulated ring (`tests/cases/model_params/tt.txt` of 1159c02), the logic bench of the whole CI run of 1159c02 (model with the RTL) printed `failures = 0`, `cases = 33` and `reset_unknown_bits = 0`, and adapt_seven_slip locked at 42.13 µs at band 9, fine 212 and boost 0, with 0 errors in 4105 bits after lock. Both logic faults of that run were caught.
