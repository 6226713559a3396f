# Logic design failures

The logic itself is described in `doc/logic.md`. These are the failures met while closing it around the model, with their causes and fixes.

## False lock on the 28 dB channel at the top code

On an early parameter file, a 28 dB run at +300 ppm from boost code 7 locked at 28.3 µs and then counted 235 PRBS errors in 16000 bits, and a second seed did the same (2 false locks in 20 runs). At code 7 the run-end and isolated late-crossing fractions differed by 0.059, just inside the 1/16 margin, and a decision inside the margin counted as converged at any code. That cleared the way for check on a channel whose eye was shut. A decision inside the margin now counts as converged only below the top code. At code 7 the adaptation converges only on a reversal, so a channel that needs exactly the top code is refused rather than risked. The same runs then timed out with no lock, on that parameter file and on the measured tt one.

## False lock at boost 0 after a slip through track

On the 28 dB channel at tt and −40 °C, runs from boost code 0 locked at code 0 and then counted 1836 to 7902 PRBS errors in about 16000 bits. In each of them the fine search left the ring about 0.3% fast, and on the shut eye at code 0 the loop slipped through track, by 6 to 12 UI over the first adaptation window. Both late fractions then read close to one half, the window decided down or inside the margin at code 0, and either counts as converged there. During check the loop pulled in and held its phase, so the ring count (1025 of 1024) and the invalid-edge ratio of check passed. The model's eye at code 0 is shut, so the lock carried errors.

An instrumented copy of the model logged the sampling phase and the statistics the logic already had. The invalid edges separated the two cases, and the vote balance did not (`doc/logic.md`, CTLE adaptation). A window with one invalid edge in 256 non-transitions or more is now taken as a slip and its decision is refused. With that rule alone, one run in 630 (seeds 6 to 20, +300 ppm, boost start 0, seed 16) still locked falsely. Its slipping window was refused, but the next window read no invalid edge while the integral path pulled the fine code back from 70 to 68 with a vote balance of −26%, and that window read inside the margin at code 0. The window after a slip is now refused as well, and a slip while adaptation holds withdraws convergence, so check cannot pass on it.

The table counts the model runs of the 28 dB channel from boost codes 0, 3 and 7 at +300 and −300 ppm, with the Verilator build of `model/simulate.py` on each parameter file in `tests/cases/model_params`. Locks after the change end at code 5, 6 or 7 with no error.

| Parameter file | Runs | Locks before | False locks before | Locks after | False locks after | Time-outs after |
|---|---|---|---|---|---|---|
| tt | 120 | 0 | 0 | 0 | 0 | 120 |
| tt_m40 | 120 | 57 | 35 | 22 | 0 | 98 |
| tt_105 | 120 | 0 | 0 | 0 | 0 | 120 |
| ss | 120 | 80 | 0 | 80 | 0 | 40 |
| ss_m40 | 120 | 120 | 0 | 120 | 0 | 0 |
| ff | 120 | 5 | 5 | 0 | 0 | 120 |
| ff_105 | 120 | 0 | 0 | 0 | 0 | 120 |

Each row holds seeds 1 to 20. On the 14 dB channel every run from each boost code at ±300 ppm (seed 1) still locks with no error, and the slowest lock at each parameter file is unchanged (34.76 µs at ss). `python3 model/sweeps.py --jobs 2` ends with the same four misses as before, the hot-to-cold ramps at tt and ss that end outside fine codes 16 to 111.

## False lock on the 42 dB channel at boost 0

On the tt parameter file, 42 dB runs from boost code 0 locked at code 0 (once at code 1) in 6 of 9 runs at 0, +300 and −300 ppm with seeds 1 to 3, each after a single adaptation decision, and then counted 4239 to 8476 PRBS errors in about 16000 bits. The model's linear eye on that channel is shut at every code, so the model bench rows no_false_lock and timeout_raised failed. After the first time-out the loop held its phase within 0.4 UI, no edge was invalid, and the isolated class filled as fast as the run-end class, so neither the slip rule nor the scarce-isolated rule fired. The late fractions differed by less than 1/16, which counted as converged at code 0. What did set the window apart was its transition density. The slicer output changed at about one boundary in five, against one in two for PRBS7 behind an open eye (`doc/logic.md`, CTLE adaptation).

The adaptation now counts the transitions of each window beside its non-transitions, and a window with fewer transitions than half its non-transitions asks for more boost. The far channel then climbs to code 7, sets beyond and times out. The new unit case "sparse shut eye from code 0" in `tb/unit/adapt_tb.sv` feeds such a window and ends converged at code 0 on the earlier logic. The older "shut eye" case now keeps its transitions dense while losing its single bits, so that it still covers the scarce-isolated rule alone.

The table counts the model runs with the Verilator build of `model/simulate.py`, for the 42 dB channel from codes 0, 3 and 7 at 0, +300 and −300 ppm with seeds 1 to 5, and for the 28 dB channel from the same codes at +300 and −300 ppm with seeds 1 to 5. The ff file was not run because it was being made again at the time.

| Parameter file | 42 dB runs | 42 dB false locks before | 42 dB locks after | 28 dB runs | 28 dB locks before and after | 28 dB false locks after |
|---|---|---|---|---|---|---|
| tt | 45 | 7 | 0 | 30 | 0 | 0 |
| tt_m40 | 45 | 2 | 0 | 30 | 2 | 0 |
| tt_105 | 45 | 1 | 0 | 30 | 0 | 0 |
| ss | 45 | 12 | 0 | 30 | 20 | 0 |
| ss_m40 | 45 | 14 | 0 | 30 | 30 | 0 |
| ff_105 | 45 | 15 | 0 | 30 | 0 | 0 |

Every 42 dB run after the change raised the time-out. The 14 dB channel from every code at +300 and −300 ppm (seed 1) locked on every file with no error, at the same codes and lock times as before (31.23 to 37.52 µs). From code 3 at 0 ppm it still trains to code 1 at tt, tt_m40 and tt_105, to code 0 at ss and ss_m40 and to code 2 at ff_105.

## Adaptation windows that mixed two codes

The first adaptation went on counting while a new boost code crossed to the word clock bank and the loop settled on it, so a window could hold transitions of two codes, and such windows falsely asked for more boost at the top code. Counting now pauses after every decision until the new code is applied, and for 8 words more. Each decision takes about 0.9 µs of PRBS7, so the track state allows up to 8.32 µs.

## Reference clock that starts after reset

If the reference clock starts only after rst_n is released, the reference domain's synchronised reset never asserts, and lock and timeout stay unknown. This is a testbench hazard, not a logic fault. Icarus gives a variable its declared value with no event, so a reset held low from time 0 reaches a flop only on that flop's clock edge. The reset test therefore asserts rst_n with a falling edge 1 ns in, before the first clock edge, and every testbench holds rst_n low for at least four cycles of both ref_clk and ck200.

## Track started from the last trial fine code

The fine search ends by sending its result and pd_en in the same control word. The integral path loaded its start code only while run was low, so on the word in which run rose it was still holding the last trial code and began to accumulate from there. From there only its votes could bring it back to the result. The logic bench's track start check (`signoff sim signoff/rx.toml logic --corner tt`, model with the RTL, parameters of tt) failed 38 times in 30 of the 31 cases. Every track started 2 codes from the result, for example `fine 76 at the first word, search result 74` in lock_plus300. The unit case "result and run in one word" of `tb/unit/integral_tb.sv` (Icarus, `sh tb/unit/run`) stopped at the last trial 44 of a search whose result was 46, with the line `integral_tb: miss, result and run in one word: fine 44, expected 46`.

The integral path now keeps run from the previous word and also loads the start code on the word in which run rises. integral_tb then shows fine 46 on that word and holds it with no vote, and the logic bench checked 37 track starts in 30 cases, each at the search result, with `failures = 0`. Lock times moved by no more than 0.05 µs.

## Reset test that forgave unknowns seen in reset

The reset test sampled the outputs once in reset, printed the count and then cleared its record, so only the samples after release counted. A copy of the logic with the word register out of reset printed `during reset, 16 unknown bits` and still ended with `reset_unknown_bits = 0`, because the word port is known once the word clock has run. The test now asserts rst_n with a falling edge before the first clock edge and, from the first clock edge in reset on, checks every output port on every edge of ref_clk and ck200 and reads the registers in turn. A bit that is ever x or z counts once. The clean logic reads 0. The same slip, planted as `tests/faults/logic_word_reset.patch`, reads 16 in the logic bench (`signoff sim signoff/rx.toml logic --corner tt` on a patched copy) and misses the row `logic_reset`.

## Restart that repeated the failed try

Every entry to band loaded BOOST_START, including the restarts that the sequencer makes on its own. On the 28 dB channel at tt from boost 0 at +300 ppm, boost climbed from 0 to 7 in 7 decisions, track ended on its limit before the adaptation converged, check failed twice, and the restart put boost back to 0. The next try did the same, so the run never locked in 400 µs and timed out four times, while the same case from codes 1 and 2 locked at code 7 with no error. These model runs were made on the 8-bit logic and have not been repeated on the 9-bit logic.

The sequencer now sends two toggles. A restart written through CONTROL (or enable written while idle, or reset) sends a reload, which loads BOOST_START and clears the adaptation state. A restart of its own (time-out, second failed check, fine code at a rail, two bad locked windows) sends a clear, which clears the state and keeps the code reached. Each crosses through its own `rtl/toggle_event.sv`.

The unit bench `tb/unit/restart_tb.sv` judges the mechanism around a behavioural ring and a channel whose run-end crossings move 0.05 UI a code below an optimum. It prints `restart_tb: failures = 0` on the new RTL. Run against the RTL before the change (a copy in `/tmp` with the bench's fine port narrowed to 8 bits to match it), it printed `restart_tb: failures = 3`: boost fell to 0 after the own restart that followed a lock at 5, the second try took 5 steps again, and after the own restart that followed two failed checks at code 7, boost went back to the start code 1 and read 6 at the end of the 30 µs hold.

## Track state with no room for a refused decision

Cause: the track state ended after 8 decisions or 832 reference cycles, and a start at code 7 on the 14 dB channel needs exactly 8 decisions, which left about 0.6 µs of the 8.32 µs. A decision refused after a slip is not counted and the window after it is refused too, so a slip in track ran the state into its limit unconverged. Check holds the adaptation, so both checks failed and a second search followed. On the committed parameter files, with the ring 5% slow for 300 ns after the first or sixth decision from code 7, lock came at 79.9 to 80.9 µs at tt, ss and ff (model with the RTL, `model/sweeps.py --groups start` on a copy of the earlier RTL).

Fix: the track state allows 10 decisions and 1060 reference cycles with an 11-bit count. The same cases lock at 41.2 to 42.2 µs, and the bound with a repeated check is 48.2 µs (`doc/logic.md`, Sequencer). A return from check to track was not taken, because decisions clear only on an entry to band, so a track that ended on its decision cap would end again at once.

## Trained code that depended on the start code

Cause: the first reversal of the adaptation records the code it came from (back_code), and locked operation never stepped back to it. A track window of 256 transitions a class moves in steps of 1/32 on PRBS7, half the margin, so one window just over the margin could step the code past the code that locked windows asked for, and keep it there. On the committed parameter files at ±300 ppm the 18 dB channel ended on code 2 from starts 0 and 1 and on code 1 from most other starts at tt, while the locked windows at code 2 read −2.8 to −3.9 margins on average by run. It ended on code 1 from start 0 and code 0 from the others at ss, and the 14 dB channel on code 1 from start 0 and code 0 from the others at ff.

Fix: in locked, four windows in a row that ask for back_code return the code to it. A return up is allowed only as the first code change of locked operation, so two codes that each read across the margin toward the other (the 18 dB channel at ss reads +4.8 margins at code 0 and −2.6 at code 1) settle on the lower one after at most two changes instead of dithering. A first version allowed only the first return to go up but counted no locked step, and at ff over the 14 dB channel (code 0 at +5 margins, code 1 at −1.5) a start at code 0 converged on code 1 in track, stepped down on two locked windows, returned up and came back down, three changes in about 55 µs, which the logic bench's adapt_zero case refused at ff. Every start that locks then ends on the same code on each of the seven parameter files over the 14, 18 and 28 dB channels (`doc/notes/model-sweeps.md`).

## Word clock without a tree in the stock flow

Cause: the word clock was the output of the divider flop, which also drove the word_clk port, the 32 load enables of the word register and its own input. The flow put a port buffer on that net, the clock tree builder skipped the clock (CTS-0105), and about 728 word clock flops stayed on one unbuffered net, at −22.5 ns of setup slack after the tree (DR-31).

Fix: the divider drives only its inverter and two kit buffers, kept with set_dont_touch before floorplan (`flow/dont_touch.tcl`). The generated clock is defined on the first buffer's output and the port hangs on the second. The word register's enable first came from a second toggle flop that ran in step with the divider, reset to the opposite value so that synthesis could not merge the two. It is now a kit flop loaded from the divider's inverter every ck200 cycle, so it realigns itself after a disturbed edge (next note and `doc/logic.md`). The clock tree builder now finds ck200 (96 sinks), ref_clk (552) and the word clock (790), and skips only the port's net, which has no sink.

## Word register alignment that only reset made

Cause: the toggle flop that gave the word register its load enable ran beside the divider with nothing tying the two together after reset. A runt ck200 edge that reached one flop and not the other left the enable a half word out of step for good, so every word was framed one byte off and the multicycle hold of the word register rested on a relation that no longer held, until the next reset. `tb/unit/word_realign_tb.sv` on `rtl/word_capture.sv` of commit 0e7a2c9 reads 150 failures over its four cases.

Fix: the enable flop is loaded from the divider's inverter, the net that also feeds the divider, so after any disturbed edge the next edge puts it back in step. The same bench reads 0 failures on the present RTL, and the divider still drives only its inverter and the two buffers.

## Timing exceptions that would fail sign-off

Cause: the first list of exceptions put a false path into every synchroniser's first flop, which drops the bound that a crossing must keep (the ring count's Gray bus needs its bit skew under one ck200 period), a multicycle of 8 on the ring counter's upper bits, whose carry and Gray paths are single-cycle, and nothing on the ck200 to word clock capture, which STA then held to a zero-cycle hold check (DR-32).

Fix: every crossing has `set_max_delay -ignore_clock_latency` with `set_false_path -hold`, named cell by cell, the counter has no exception, and the word register has a multicycle hold of one ck200 period, because it loads only on the ck200 edge where the word clock falls. `doc/logic.md` lists them as built.
