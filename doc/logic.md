# Logic

The logic of the slice closes the digital half of the CDR and hands the received bits to the retimer core. It is synthesisable SystemVerilog under `rtl/`, one module a file, with `rx_logic` as its top. It runs on three clocks:

| Clock | Source | Runs |
|---|---|---|
| ck200 | demux, ring divided by 2 | capture of dw and ew, the word clock divider, the ring cycle counter |
| word clock | ck200 divided by 2, a divider flop and a kit buffer | votes, integral path, CTLE adaptation, edge statistics, PRBS7, the code flop bank |
| ref_clk | 100 MHz reference | sequencer, time-out, register block |

Before lock the ring can run in any band, so the ck200 logic must close timing at 2.5 ns and the word clock logic at 5.0 ns. Only the capture flops, the divider and a prescaled counter sit on ck200.

## Ports

| Port | Direction | Width | Clock | Meaning |
|---|---|---|---|---|
| rst_n | in | 1 | none | asynchronous reset, active low, released synchronously inside each domain |
| ref_clk | in | 1 | | 100 MHz reference |
| ck200 | in | 1 | | ring clock divided by 2 from the demux |
| dw, ew | in | 8 each | ck200 | data and edge bits, launched by the demux on the falling edge of ck200 |
| band | out | 4 | word clock | ring band code |
| fine | out | 9 | word clock | ring fine code |
| boost | out | 3 | word clock | CTLE boost code |
| pd_en | out | 1 | word clock | enables the analog proportional path |
| word_clk | out | 1 | | ck200 divided by 2, 100 MHz when locked |
| word | out | 16 | word clock | received bits, word[0] the earliest |
| lock | out | 1 | ref_clk | lock flag |
| timeout | out | 1 | ref_clk | time-out flag |
| reg_addr | in | 8 | ref_clk | register address |
| reg_wdata | in | 16 | ref_clk | write data |
| reg_write | in | 1 | ref_clk | write strobe, one ref_clk cycle |
| reg_rdata | out | 16 | ref_clk | read data of reg_addr |

band, fine, boost and pd_en come from one flop bank on the word clock, which takes every code and override from one handshake word, so a code port only ever shows its old or its new value. reg_rdata is a multiplexer of ref_clk flops selected by reg_addr, with no register stage, so you can sample it in the same cycle in which you set reg_addr.

## Registers

Addresses and data are in hexadecimal where marked 0x. A write to a read-only register or to an unused address is ignored, and an unused address reads 0.

| Address | Name | Access | Bits | Reset | Meaning |
|---|---|---|---|---|---|
| 0x00 | CONTROL | read, write | 0 enable | 1 | runs the sequencer; when cleared, the sequencer idles with pd_en and lock low |
| | | write | 1 restart | | writing 1 restarts acquisition from the band search, loads BOOST_START into the boost code, clears the time-out flag and starts the time-out and lock time counters; reads 0 |
| | | read, write | 2 prbs_enable | 1 | the PRBS7 checker counts errors while set |
| | | write | 3 prbs_clear | | writing 1 clears PRBS_ERRORS and PRBS_WORDS; reads 0 |
| | | read, write | 4 pattern | 0 | the word port carries the PRBS7 generator instead of the received bits |
| 0x01 | STATUS | read | 0 lock, 1 timeout, 2 pd_en, 6:4 state, 8 converged, 9 beyond, 10 prbs_sync, 15:12 decisions | | state codes are in the sequencer table; converged, beyond and decisions describe the adaptation of the current track (see CTLE adaptation) |
| 0x02 | BOOST_START | read, write | 2:0 | 3 | boost code loaded at reset and on every acquisition that you start through CONTROL (restart, or enable from idle) |
| 0x03 | INTEGRAL_GAIN | read, write | 7:0 | 8 | accumulator step per net vote, in units of 2^-9 of a fine LSB |
| 0x04 | MIN_TRANSITIONS | read, write | 15:0 | 256 | least number of transitions in a 128-cycle window; check needs four times this over its 512 cycles |
| 0x05 | OVERRIDE_BAND | read, write | 3:0 value, 15 enable | 0 | band port shows the value while enabled |
| 0x06 | OVERRIDE_FINE | read, write | 8:0 value, 15 enable | 0 | fine port shows the value while enabled; on release the integral path continues from it |
| 0x07 | OVERRIDE_BOOST | read, write | 2:0 value, 15 enable | 0 | boost port shows the value while enabled; adaptation steps are ignored, and on release adaptation continues from it |
| 0x08 | BAND | read | 3:0 | | band port |
| 0x09 | FINE | read | 8:0 | | fine port |
| 0x0A | BOOST | read | 2:0 | | boost port |
| 0x0B | LOCK_TIME | read | 15:0 | 0 | ref_clk cycles (10 ns) from the start of the last acquisition to the rise of lock, saturating at 0xFFFF |
| 0x0C | PRBS_ERRORS | read | 15:0 | 0 | bit errors counted by the checker, saturating |
| 0x0D | PRBS_WORDS | read | 15:0 | 0 | words checked while in sync and enabled, saturating |
| 0x0E | RING_COUNT | read | 15:0 | 0 | ck200 cycles in the last 512 reference cycles of check or locked (1024 on frequency) |

The codes read back through 0x08 to 0x0A and the PRBS counters reach the register block through the status snapshot, so they lag the ports by up to about 20 reference cycles. The override registers hold value and enable in one word, so you set a value and its enable in one write. A reset leaves every override released.

## Word capture

The demux launches dw and ew on the falling edge of ck200, and the capture flops take them on the rising edge, half a period later. In time order one capture is dw0, ew0, dw1, ew1 up to dw7, ew7, where ew7 lies between dw7 and dw0 of the next capture. Two captures in a row form a word, the earlier in word[7:0], and the edge bits form a matching 16-bit edge word.

The word clock comes from a divider flop on ck200 that toggles every cycle. The divider drives only its own inverter and two kit buffers (sg13g2_buf_8, `rtl/clock_buffer.sv`). The first buffer is the root of the word clock's tree and carries its generated clock, and the second drives the word_clk port. The flow keeps both buffers as they are. The 16-bit word register on ck200 is loaded on the edge where the word clock falls, and the word clock logic samples it on the next rising edge. That leaves a whole ck200 period of setup and of hold across the derived clock. Which two ring periods form a word depends on the start state of the demux and of the divider, and nothing downstream depends on it.

The word register's load enable (load_phase) comes from a flop of its own, so the divider's net never fans out into logic. That flop is loaded from the divider's inverter, the same net as the divider's own input, and resets to the divider's reset value. After every ck200 edge load_phase equals the divider, so it is high in the cycle that ends with the word clock's falling edge. A disturbed ck200 edge, such as a runt while the demux changes band, can reach one of the two flops and not the other. load_phase is then wrong for at most one cycle, the next edge loads it again from the inverter, and at most one word is lost or misframed. The multicycle hold on the word register (see Timing) relies on the register loading only as the word clock falls, and that holds again from the second ck200 edge after the disturbance, without a reset.

Synthesis would merge two flops with the same input, clock and reset into one, which would put the register's 32 load enables on the divider's net. Under `SG13G2_CELLS` the enable flop is therefore the kit's sg13g2_dfrbpq_1, instantiated as `capture.load_flop`, and in simulation it is the equivalent RTL flop.

`tb/unit/word_realign_tb.sv` checks the realignment on rx_logic. It drives a 16-bit pattern whose high byte is the complement of its low byte and whose low byte counts up one a word, framed on word_clk, and checks every word at the word port. From a fresh reset it holds load_phase through one ck200 edge (a dropped edge), or flips it between two edges (an added edge), each once with word_clk low and once with it high. The words that a load at the disturbed edge or at the next one produces are excused, at most one of them may be wrong, and every word after them must be the next of the pattern. In `tb/unit/run` on this RTL all four cases pass, with 235 words checked and 4 of the 6 excused words wrong. Compiled with `rtl/word_capture.sv` of commit 0e7a2c9, where load_phase toggled on its own, the same bench fails every case, 150 failures in all, because the framing stays shifted by one byte until the next reset.

In simulation the two buffers are plain assignments. The flow defines `SG13G2_CELLS`, which puts the kit's cell in their place.

## Sequencer

The sequencer runs on the reference clock and measures the ring by counting ck200 cycles over windows of reference cycles. At 400 MHz the ring gives 2 counts a reference cycle.

| State | Code | pd_en | Action | Window | Budget |
|---|---|---|---|---|---|
| idle | 0 | 0 | enable is low | | |
| band | 1 | 0 | binary search over the 16 bands with fine code 224, then a fifth window on the neighbour band, keeping whichever of the two counts is nearer 256 | 128 cycles against 256 counts (0.4% a count) | 5 windows, 7.7 µs |
| fine | 2 | 0 | binary search over fine bits 8 to 2 from code 256, one window a bit, then bits 1 and 0 set to 10, because their steps lie inside one count | 256 cycles against 512 counts (0.2% a count) | 7 windows, 19.4 µs |
| track | 3 | 1 | the integral path starts from the fine code, and after 0.64 µs of pull-in the CTLE adaptation starts, in steps of 512 counted transitions | ends on convergence but not before 1.28 µs, after 10 decisions, or at 10.6 µs | 1.7 to 10.8 µs |
| check | 4 | 1 | one window that must pass every lock test below; a failed check is repeated once, a second failure returns to band | 512 cycles against 1024 counts | 5.3 µs, 10.4 µs with the repeat |
| locked | 5 | 1 | lock high, CTLE adaptation in steps of 4096 counted transitions, the lock tests on every 128-cycle window | running sum of the last four windows | |

Every window starts 16 reference cycles after the new codes have reached the word clock bank. Each adaptation decision takes about 0.9 µs of PRBS7. Lock is therefore reached in about 34.1 µs when the boost code starts converged and about 40.3 µs after the eight decisions that a start at code 7 needs on the 14 dB channel.

The track state allows 10 decisions and 1060 reference cycles (11-bit count), so that the eight decisions from code 7 keep room for two more windows. That room is needed, because a decision refused after a slip is not counted and the window after it is refused too, and check holds the adaptation, so a track that ends unconverged fails both checks and starts a second search. With the eight decisions and a cap at 8.32 µs, a slip in track from code 7 gave lock at 80.9 µs on the model. Returning from check to track would not help, because decisions clear only on an entry to band, so a track that ended on the decision cap would end again at once and check and track would alternate until the time-out.

The longest acquisition that still locks is the sum of the longest stay in each state. The table gives the window lengths of the RTL and the handshake wait before each window as measured on the model at tt (42 dB channel, where track runs to its limit). The wait is about three word clock and three reference cycles, so a slow trial band of the search lengthens it by a few cycles.

| State | Reference cycles | Time |
|---|---|---|
| band | 5 × (128 + 16 + about 6) | 7.51 µs |
| fine | 7 × (256 + 16 + about 5) | 19.40 µs |
| track, to its limit | 16 + about 5 + 1061 | 10.82 µs |
| check | 16 + about 5 + 512 | 5.33 µs |
| lock bound | 4306 | 43.1 µs |
| repeated check | 512 | 5.12 µs |
| lock bound with a repeated check | 4818 | 48.2 µs |

A trial band far below 400 MHz lengthens the wait, and ten more cycles in each band window would add 0.5 µs, so the bound with a repeated check stays under the 50 µs limit at 48.7 µs. The slowest model lock from every start code at ±300 ppm on the 14 dB channel is 40.3 µs at tt, ss and ff, and a start at code 7 with a slip after its first or sixth decision locks in 41.2 to 42.2 µs (`doc/notes/model-sweeps.md`).

Check passes only if all of these hold over its 512 cycles:

| Test | Limit |
|---|---|
| ring count N | \|N − 1024\| ≤ 3 (±0.29%) |
| transitions | at least 4 × MIN_TRANSITIONS |
| invalid edges (an edge sample that differs from two equal neighbours) | 16 × invalid < non-transitions |
| fine code | 32 to 479 |
| adaptation | converged in the current track and the top code not asking for more boost |

In locked, every 128-cycle window is judged on the running sum of the last four ring counts (the same ±3 counts about 1024), on its own transition count against MIN_TRANSITIONS and on its own invalid-edge ratio. Two bad windows in a row return the sequencer to band, and so does a fine code at either rail (0 or 511). The first window of locked already has a full sum, because check counts in four 128-cycle windows too.

The lock flag rises only on a passed check. The time-out counter starts on reset, on a restart, on enable, on a loss of lock and on a time-out. If lock is not reached within 10000 reference cycles (100 µs), the timeout flag is set and the search restarts at band. The flag stays set until lock rises or you restart.

The sequencer's restart after a second failed check does not start the counter again, so the 100 µs are counted from the start of the acquisition, however many searches run inside it. You therefore see lock or the timeout flag within 100 µs of a restart, an enable or a loss of lock. After a time-out the search goes on with the code reached and a new count of 100 µs, and a later lock clears the flag. A channel that still asks for more boost at the top code never passes check, so it gives a time-out and never a lock.

Every entry to band clears the adaptation state, so check only accepts a decision made in the track that preceded it. A line that goes dead after the boost reversal therefore fails check twice over: it has no transitions, and after the return to band it never makes a decision.

What happens to the boost code depends on what started the acquisition:

| Start of the acquisition | Boost code |
|---|---|
| reset, a restart written to CONTROL, enable written while idle | loads BOOST_START |
| time-out, second failed check, fine code at a rail, two bad locked windows | keeps the code reached |

The sequencer's own restarts keep the code because a try that climbed to a code and then failed would otherwise climb again from the same start, and fail in the same way on every try. The second try goes on from the code the first one reached. The two kinds cross to the word clock as two toggles, a clear that keeps the code and a reload that loads BOOST_START, each through its own `rtl/toggle_event.sv`.

## Integral path

The word clock logic takes an Alexander vote at each of the 16 bit boundaries of a word, using the last bits of the previous word for the first boundary. A transition between bits k and k+1 votes late (the clock is late, fine code up) when the edge sample equals bit k+1, and early (fine code down) when it equals bit k. This is the sense of the analog phase detector, where a late vote raises the ring frequency.

The accumulator has 9 integer bits, which drive the fine code, and 9 fractional bits. Each word clock cycle it adds INTEGRAL_GAIN × (late − early) in units of its least bit, and it saturates at both rails. A vote reaches the fine port six word clock cycles after the word register. Up to a gain of 31 the fine code moves by at most one code a word. While pd_en is low, and on the word in which it rises, the accumulator loads the fine code of the search with the fraction at one half. The sequencer sends its fine result and pd_en in the same control word, and the load on that word makes track start from the result rather than from the last trial code. The fine port shows the start code one word after the pd_en port rises. While a fine override is enabled it holds the override value, so it continues from that value on release.

The analog proportional step is about 0.35% of frequency for one ring period per active vote, and the fine LSB of the 9-bit DAC at the search code is about 0.09 to 0.12%. The default gain of 8 moves the frequency by 1/64 of an LSB, 14 to 19 ppm, per net vote. Because the 9-bit LSB is close to the 8-bit one, the gain and the 9 fraction bits are kept.

## CTLE adaptation

The adaptation sorts every transition by the bit before it. A transition that ends a run of two or more equal bits is a run-end transition, and one that follows a single bit is an isolated transition. For each class it counts how often the edge sample equals the earlier bit, that is, how often the crossing lies after the edge sampling instant.

On an under-equalized channel the long runs settle at the rails, so their transitions start further from the threshold and cross later than those after a single bit, which never reached full swing. Boost therefore goes up one code when the run-end transitions cross later than the isolated ones, and down when they cross earlier:

| Fraction of late crossings | Decision |
|---|---|
| run-end − isolated > 1/16 | up, under-equalized |
| isolated − run-end > 1/16 | down, over-equalized |
| otherwise | inside the margin |

Each class counts until it holds half the step (256 transitions in track, 2048 in locked), and a decision is taken when both are full. Counting then pauses until the decision has been applied and for 8 words more, so that the loop settles on a new code and no window mixes two codes. The fractions are compared exactly, by cross-multiplying the counts, so the few transitions a word adds after a class is full do not bias the result. A pattern that lacks one class, such as a clock pattern, makes no decision.

A decision is applied as follows:

- Before convergence, the code steps up or down by one on every decision outside the margin.
- A decision against the direction of the last step is a reversal. The code holds where it is, and the adaptation counts as converged.
- A decision inside the margin also counts as converged, at any code below the top. At code 7 it does not, because a channel beyond reach can read inside the margin there while its eye is shut (a 28 dB run at +300 ppm from code 7 read 0.059 against the 1/16 margin and locked with 235 errors in 16000 bits). A channel that needs exactly code 7 therefore locks only after a reversal there.
- A down decision at code 0 counts as converged.
- After convergence, a step needs two decisions of the same sign in a row, and it never goes back to the code on the other side of the last reversal or step (back_code) in track. The code therefore cannot dither between the two codes around the optimum.
- In locked, four windows in a row that ask for back_code return the code to it, and the code left becomes back_code. A return up is allowed only as the first code change of locked operation, and a return down at any time, so two codes that each ask for the other settle on the lower one after at most two changes instead of dithering. A window inside the margin, a window that asks the other way and a refused window start the count again.
- An up decision at code 7 sets beyond, which holds until the next entry to band.

The return in locked keeps the trained code from depending on the start code. A track window holds 256 transitions of each class, and PRBS7 gives each class 32 a period, each with a fixed bit history, so its fractions move in steps of 1/32, half the margin. One track window just over the margin can then step the code past the code that locked windows, with eight times the count, would choose. Without the return that step held for good: on the model at tt over the 18 dB channel, starts at codes 0 and 1 ended on code 2 while its locked windows read about −3.8 margins on average, and most other starts ended on code 1. With it, every start that locks ends on the same code on each of the seven parameter files (tt, ss and ff and their temperature ends) over the 14, 18 and 28 dB channels (`doc/notes/model-sweeps.md`). The return up is kept because the opposite case occurs too: at ff over the 28 dB channel, code 6 reads about +3 margins and code 7 inside the margin, and runs that locked at code 6 stayed there before the change.

Random data and PRBS7 end as many runs on a single bit as on two or more, so the two classes fill at about the same rate on an open eye. An eye shut by too little boost loses its single bits first. When the run-end class fills its quota before the isolated class has reached half of its own, the window asks for more boost whatever its late fractions read (DR-27). A channel beyond reach then climbs to the top code and sets beyond, instead of converging on a late fraction that a shut eye reads inside the margin. The rule assumes data with single bits about as often as random data; a line code with few of them would need another threshold.

A channel far beyond reach can shut the eye without starving the isolated class. Behind the 42 dB channel at code 0 the slicer follows the slow average of the line, so its output changes at only about one bit boundary in five, and half of those changes still follow a single bit. Such a window reads inside the margin with no invalid edge, and it used to count as converged at code 0. Random data, PRBS7 and scrambled traffic change value at half of their bit boundaries, so the adaptation also counts the transitions of each window. A window with fewer transitions than half its non-transitions (under one boundary in three) asks for more boost whatever its late fractions read. The far channel then climbs to the top code and sets beyond. Like the rule above, this assumes data with about as many transitions as random data.

The table gives the decision windows of an instrumented copy of the model, on the tt parameter file for the 14 dB channel from every boost code at +300 and −300 ppm (seed 1), on the tt, tt_m40 and ss_m40 files for the 28 dB channel from codes 0, 3 and 7 at +300 and −300 ppm, and on the tt file for the 42 dB channel from code 0 at 0, +300 and −300 ppm with seeds 1 to 3. Transition density is the share of bit boundaries with a transition. The phase walk is the span of the sampling phase over the window.

| Decision windows (model) | Windows | Transition density | Isolated share of transitions | Invalid edges per non-transition | Phase walk (UI) | Late fraction, run-end − isolated |
|---|---|---|---|---|---|---|
| 14 dB, codes 0 to 2 | 68 | 0.498 to 0.508 | 0.496 to 0.505 | none | 0.10 to 0.23 | −0.75 to 0.52 |
| 28 dB, codes 5 to 7 | 225 | 0.497 to 0.508 | 0.496 to 0.505 | none | 0.10 to 0.22 | −0.44 to 0.51 |
| 28 dB, code 0, no slip | 18 | 0.319 to 0.335 | 0.497 to 0.503 | none | 0.18 to 0.29 | 0.61 to 0.76 |
| 42 dB, codes 0 and 1, no slip | 7 | 0.202 to 0.205 | 0.499 to 0.505 | none | 0.18 to 0.41 | −0.02 to 0.10 |
| 42 dB, code 0, slipping | 24 | 0.183 to 0.188 | 0.498 to 0.505 | 1 in 143 to 1 in 100 | 14.8 to 27.7 | −0.10 to 0.03 |

The vote balance stayed under 10% on every window without a slip, so it does not separate these cases either. The 28 dB windows at code 0 that fall under the threshold already ask for more boost on their late fractions, so the rule changes no decision there.

A decision is only as good as the lock it was taken under. While the loop slips, the sampling phase sweeps through the whole bit, both late fractions tend to one half, and a window reads inside the margin whatever the boost. The adaptation therefore also counts the invalid edges (an edge sample that differs from two equal neighbours) and the non-transitions of each window. A slipping loop sweeps its data samplers across the crossings and reads many invalid edges, while a locked loop reads one only when a decision is wrong. A window with at least one invalid edge in 256 non-transitions is taken as a slip (DR-46). Its decision is refused, and so is the decision of the next window. After a slip the integral path still has to pull the fine code back, and until it has, the proportional path holds the phase off the crossing, which biases both late fractions. A refused decision does not step the code and is not counted in decisions, and in track it withdraws convergence. While the adaptation holds, as it does in check, the two counts run on in blocks of 1024 non-transitions. A block that shows a slip withdraws convergence, so check fails on a loop that starts to slip after its adaptation has converged.

The threshold comes from model runs on the seven parameter files in `tests/cases/model_params`, with the 28 dB channel from boost codes 0, 3 and 7 at seeds 1 to 5, the 14 dB channel from every code at seeds 1 to 3 and the 18 dB channel from codes 0, 3 and 7 at seed 1, each at +300 and −300 ppm. They ran on a copy of the model that also logged the sampling phase against the sent bits.

| Decision windows (model) | Windows | Invalid edges per non-transition | Vote balance, magnitude |
|---|---|---|---|
| 14 dB channel | 1640 | none | up to 15% |
| 18 dB channel | 212 | none | up to 11% |
| 28 dB channel, boost 1 to 7 | 2480 | none | up to 14% |
| 28 dB channel, boost 0, phase span under 0.4 UI | 138 | at most 1 in 320 | up to 22% |
| 28 dB channel, boost 0, phase walk over 1.5 UI | 18 | at least 1 in 80 | 1% to 25% |

The vote balance does not separate a slip from a lock, because the pull-in at the start of track biases it as strongly as a slip does. The few locked windows that read invalid edges are at boost 0 on the 28 dB channel, where the eye is shut and a refused decision only delays the climb to a higher code.

The adaptation holds (no steps, class counts cleared) in band, fine and check. While the boost override is enabled its decisions are ignored. STATUS shows converged, beyond and the number of decisions since the last entry to band, which saturates at 15. Check needs converged set and beyond clear.

## PRBS7

Both the generator and the checker use x^7 + x^6 + 1, the bench transmitter's polynomial (bit n equals bit n − 6 xor bit n − 7), and take 16 bits a word with word[0] the earliest. The generator starts from all ones and drives the word port while pattern is set.

While out of sync the checker tests each received word against the bits before it. On the first word that obeys the recurrence and does not end in seven zeros, it loads its own state from the last seven received bits and from then on compares every bit with its own sequence, so one line error counts as one error. Eight words in a row with more than four errors each make it drop sync and seed again. One clean word is enough to seed, so the checker also syncs and counts on a closed eye with an error in every few bits. Errors and words are counted only in sync and while prbs_enable is set.

## Clock crossings

| From | To | Signal | Scheme |
|---|---|---|---|
| ck200 | word clock | 16-bit data and edge words | derived clock, the word register is loaded on the edge opposite the word clock's rising edge |
| ck200 | ref_clk | ring cycle count, 14 bits | Gray-coded counter, two-flop synchroniser, Gray to binary in ref_clk |
| ref_clk | word clock | codes of the sequencer, overrides, gain, pd_en, adaptation mode, adaptation clear and reload, PRBS controls | toggle handshake, all bits captured together |
| word clock | ref_clk | fine and boost codes, adaptation status, edge statistics, PRBS counters | toggle handshake, free-running snapshot |
| rst_n | every domain | reset | asynchronous assertion, two-flop synchronised release |

The ring counter is prescaled. A 3-bit counter increments every ck200 cycle, the upper 11 bits increment on a carry that is registered one cycle ahead, and the Gray code is a register of the binary count, so exactly one bit of it changes every ck200 cycle. The reference domain samples it at most one count away from the truth at each end of a window.

The adaptation clear, the adaptation reload and the PRBS clear cross as toggles inside the handshake word, so the word clock logic acts once on every change, however often the word is resent. The handshake sends a word only when its data differs from the last word sent, so two flips of a toggle before a word leaves would cancel. Each toggle therefore passes through `rtl/toggle_event.sv`, which flips the toggle that is sent only while the bus is settled: every clear crosses in a word of its own, and events that come while the bus is busy wait and cross as one clear (DR-26). The sequencer starts a window only after a handshake launched with its latest codes has been acknowledged.

## Reset

rst_n clears every flop asynchronously. Each domain releases its own reset two of its own clock cycles after rst_n rises. The word clock domain takes its reset from the ck200 domain, because the word clock stands still while the divider is held in reset. In simulation, hold rst_n low for at least four cycles of ref_clk and of ck200 with both clocks running, so that every domain sees its reset asserted.

After reset band is 8, fine is 224, boost is 3, pd_en, lock and timeout are low, and word is 0. The sequencer starts the band search as soon as its reset is released, because enable resets to 1.

## Timing

The logic goes through the kit's stock OpenROAD flow with one set of constraints, `flow/rx_logic.sdc`. You run it with `make flow`, which writes its work folder to `build/flow` and then re-times the routed block at each library corner in a session of its own. The flow bench of `signoff/rx.toml` runs the same flow in its own run folder.

| Item | Constraint | Reason |
|---|---|---|
| ck200 | clock of 2.5 ns on the port | the ring may run up to 800 MHz before lock |
| ref_clk | clock of 10 ns on the port | the 100 MHz reference |
| word_clock | generated clock, ck200 divided by 2, on the output of `word_clock_root.buffer` | a generated clock on the divider flop's own output stops the clock tree builder |
| word_clk | generated clock, ck200 divided by 2, on the port | the forwarded word clock, against which the core takes the word |
| uncertainty | 0.10 ns for setup and 0.05 ns for hold on every clock | |
| derate | 5% on cell and net delays, early and late | |
| dw, ew | input delay against the falling edge of ck200, 0.411 ns max and 0.213 ns min | the demux bench's latest output change after that edge, at ss and −40 °C and at ff and 105 °C |
| reg_addr, reg_wdata, reg_write | input delay against ref_clk, 2.0 ns max and 0.5 ns min | |
| reg_rdata, lock, timeout | output delay against ref_clk, 2.0 ns max and 0.0 ns min | |
| word, band, fine, boost, pd_en | output delay against word_clk, 1.0 ns max and −0.2 ns min | the core takes the word on the rising edge of word_clk with 0.2 ns of hold |
| rst_n | input delay of 0 against ref_clk, `set_max_delay 2.5 -ignore_clock_latency` and no hold check | asserted asynchronously, released by each domain's own synchroniser |
| data_word, edge_word to word_clock | `set_multicycle_path -hold 1 -start` | loaded only on the ck200 edge where the word clock falls, so they hold for one ck200 period after each rising word clock edge. load_phase is loaded from the divider's inverter on every edge, which restores this one ck200 cycle after a disturbed edge |
| every crossing below | `set_max_delay -ignore_clock_latency` with `set_false_path -hold` | keeps a bound on delay and skew without a meaningless hold check |
| ring counter | no exception | its carry and Gray paths are single-cycle on ck200 |

The crossings as built are listed below. A listed start or end that matches no cell stops the constraints with an error.

| From | To | Bound |
|---|---|---|
| `counter.gray` (ck200) | `ring_sync.gray_synchroniser.meta` (ref_clk) | 2.5 ns, one ck200 period, so the reference samples at most one changing bit |
| `control_bus.hold` (ref_clk) | `control_bus.dst_data` (word clock) | 5.0 ns |
| `control_bus.request` (ref_clk) | `control_bus.request_synchroniser.meta` (word clock) | 5.0 ns |
| `control_bus.acknowledge` (word clock) | `control_bus.acknowledge_synchroniser.meta` (ref_clk) | 5.0 ns |
| `status_bus.hold` (word clock) | `status_bus.dst_data` (ref_clk) | 5.0 ns |
| `status_bus.request` (word clock) | `status_bus.request_synchroniser.meta` (ref_clk) | 5.0 ns |
| `status_bus.acknowledge` (ref_clk) | `status_bus.acknowledge_synchroniser.meta` (word clock) | 5.0 ns |

A handshake's held word stays still for at least two destination cycles before it is taken, so one word clock period bounds it with margin. The paths from ck200 to the word clock (the word register and the word domain's reset synchroniser) are timed as ordinary paths between related clocks. A report of every path between two clocks of the routed block, from each clock to each other, ends only at the cells of the table above, at those ck200 to word clock paths, at the ports and at the reset synchronisers of ck200 and ref_clk, which the bound on rst_n covers.

The flow (`flow/config.mk`) repairs with the slow and fast libraries both loaded (`CORNERS = slow fast`) and 0.05 ns of setup and hold margin. With both corners in one session a generated clock's latency mixes the corners, so the flow bench (`benches/flow.py`) re-times the routed database once at each corner with only that corner's Liberty. Each session extracts the routed wires with OpenRCX and the flow's rules, scaled by 1.1 at the slow corner and 0.9 at the fast one, and reads the constraints and their derate. The bench fails when a log it reads is missing or cut short, when a line it expects cannot be read, and when `check_setup` finds anything unconstrained other than the forwarded clock port.

## Verification

`tb/reset_tb.sv` runs rx_logic alone in Icarus with every input at a known value. It asserts rst_n with a falling edge 1 ns in, before the first clock edge, holds it for 40 reference cycles and runs both clocks for about 630 reference cycles after release. From the first clock edge in reset on, it checks every output port on every edge of ref_clk and ck200, and it reads every register in turn, one address a reference cycle. A bit that is x or z at any of these instants counts once, whether it was seen in reset or after release. It prints `reset_unknown_bits = N`. The directed benches in `tb/unit/` cover the sequencer windows, the integral path, the handshake, the clear events over it, the PRBS7 checker, the adaptation sign, the boost code across restarts and the word register's realignment after a disturbed ck200 edge. You run them all, with the reset test and the synthesis check, with `tb/unit/run`. It prints each bench's result and exits non-zero if any bench misses or cannot run.

The results below come from `tb/unit/run` on the RTL alone. acquisition_tb and restart_tb close the loop around a behavioural ring (6.4% a band, 0.1% a fine code, 0.35% for one ring period per vote, 12 ps rms sampling jitter, no intersymbol interference in acquisition_tb), so their lock times check the sequencer's windows and not the slice.

| Bench | Cases | Result |
|---|---|---|
| handshake_tb | codes whose bits all move, written at 16 clock phases | 128 transfers, the destination never shows a third value |
| event_tb | a code change, then two clear events 1 to 12 cycles apart while it crosses, at 8 clock phases | a clear on the word side for each of the 96 pairs (161 clears); with the toggle sent as it is, 31 pairs are lost |
| integral_tb | follow, step size, both rails, override and release, search result and run in one word | first code step after 32 words at gain 8 and one net vote, rails 0 and 511 held with no wrap at gain 31, release continues from the override, the result (346) loaded on the word run rises instead of the last trial (347) |
| prbs_tb | generator against the transmitter's sequence, sync, clean words, single errors, dead line, 1 error in 16 bits, disabled | sync in 2 words, 0 errors in 1000 clean words, 3 of 3 single errors, 89 errors in 100 words at 1 in 16 |
| adapt_tb | optimum 3.5 from codes 0 and 7, beyond reach and a clear after it, a shut eye with few single bits and a sparse shut eye (one boundary in five) from code 0, start at the optimum, locked windows from below and from above the optimum 3.5, a locked step followed by windows toward back_code, three locked windows toward back_code broken by one inside the margin, track windows after convergence, a slipping loop at code 0 and its end, locked windows with one invalid edge in 362 and in 181 non-transitions, a slip while adaptation holds, dead line | codes 0 1 2 3 4 then held over 11 decisions, 7 6 5 4 3 then held, 0 to 7 with beyond set and no convergence, the clear keeps code 7 and clears beyond, convergence and decisions, each shut eye 0 to 7 with beyond set and no convergence, converged at code 3, locked codes 4 4 4 then 3 held over 9 windows from below and 3 3 3, 4 4 4 4, then 3 held over 7 windows from above, 3 then 2 held over 8 windows after the locked step, no return after the broken run and a return on the next window, code 4 held over 7 track windows after convergence, no decision in 712 words of slip, the first decision 178 words (two windows) after it and convergence at code 4, 2 decisions at 1 in 362 and none at 1 in 181, convergence withdrawn by the slip in hold |
| acquisition_tb | lock at 0, ±300 and ±2000 ppm, band and fine overrides written at 16 phases (255 and 256, 7 and 8) with OVERRIDE_FINE and FINE read back, and a release, no lock at ±6000 ppm and with the ring 50% slow, signal loss while locked and in track after convergence | lock in 34.1 µs (band 7.7, fine 19.4, track 1.8, check 5.3 µs), band nearest 400 MHz, 0 PRBS errors over 100 µs locked, every search window within 1 count of the bench's own count, code ports only at the old or the new override, all 9 fine bits read back, no jump after release, time-outs and no lock where required |
| restart_tb | a channel whose run-end crossings move 0.05 UI a code below an optimum, lock from boost 0 with the optimum at 4.5, a dead line until the sequencer restarts on its own, the line back, then a restart written from start code 1 with the optimum at 9.5, two failed checks, and a restart written from start code 2 | first lock at boost 5 after 5 steps, boost 5 held through the own restart and 3 µs of dead line, second lock after 1 step (to 4), start code 1 loaded, boost 7 held for 30 µs after the own restart that follows two failed checks, start code 2 loaded |
| word_realign_tb | a 16-bit pattern framed on word_clk, with load_phase held through one ck200 edge or flipped between two, each with word_clk low and high, from a fresh reset | 235 words checked, 6 excused around the four disturbances (4 of them wrong), every later word the next of the pattern, failures = 0 (150 on the RTL where load_phase toggled on its own) |
| reset_tb | every output on every edge of both clocks and every register read in turn, from the first clock edge in reset to about 630 reference cycles after release | reset_unknown_bits = 0 |
| yosys | synth -top rx_logic, check -assert, no latch cell | pass |

restart_tb, run against the RTL before the restart change, fails on 3 checks (`doc/notes/logic.md`). A copy of the RTL with the word register left out of reset (`tests/faults/logic_word_reset.patch`) reads `reset_unknown_bits = 16`. These are the bits of the word port, which stay unknown from reset until the word clock runs after release. A copy with the adaptation counting the wrong edge sample fails adapt_tb on 15 checks. A copy without the sparse-transition rule fails it on 3, and so does a copy without the scarce-isolated rule. A copy of the adaptation without the slip rule, with only its two invalid-edge inputs added, fails it on 5, and copies with the slip threshold at 1 in 128 or 1 in 512, without the refusal of the window after a slip or without the withdrawal in hold each fail it on 1. A copy whose check ignores the transition count lets lock rise 5.3 µs after the line is lost in track, which acquisition_tb reports as a miss. A copy whose FINE register drops bit 8 of the code fails acquisition_tb on the 8 read-backs at code 256.
