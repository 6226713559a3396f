# Logic design failures

The logic itself is described in `doc/logic.md`. These are the failures met while closing it around the model, with their causes and fixes.

## False lock on the 28 dB channel at the top code

On an early parameter file, a 28 dB run at +300 ppm from boost code 7 locked at 28.3 µs and then counted 235 PRBS errors in 16000 bits, and a second seed did the same (2 false locks in 20 runs). At code 7 the run-end and isolated late-crossing fractions differed by 0.059, just inside the 1/16 margin, and a decision inside the margin counted as converged at any code. That cleared the way for check on a channel whose eye was shut. A decision inside the margin now counts as converged only below the top code. At code 7 the adaptation converges only on a reversal, so a channel that needs exactly the top code is refused rather than risked. The same runs then timed out with no lock, on that parameter file and on the measured tt one.

## Adaptation windows that mixed two codes

The first adaptation went on counting while a new boost code crossed to the word clock bank and the loop settled on it, so a window could hold transitions of two codes, and such windows falsely asked for more boost at the top code. Counting now pauses after every decision until the new code is applied, and for 8 words more. Each decision takes about 0.9 µs of PRBS7, so the track state allows up to 8.32 µs.

## Reference clock that starts after reset

If the reference clock starts only after rst_n is released, the reference domain's synchronised reset never asserts, and lock and timeout stay unknown. This is a testbench hazard, not a logic fault. Icarus gives a variable its declared value with no event, so a reset held low from time 0 reaches a flop only on that flop's clock edge. The reset test therefore asserts rst_n with a falling edge 1 ns in, before the first clock edge, and every testbench holds rst_n low for at least four cycles of both ref_clk and ck200.

## Track started from the last trial fine code

The fine search ends by sending its result and pd_en in the same control word. The integral path loaded its start code only while run was low, so on the word in which run rose it was still holding the last trial code and began to accumulate from there. From there only its votes could bring it back to the result. The logic bench's track start check (`signoff sim signoff/rx.toml logic --corner tt`, model with the RTL, parameters of tt) failed 38 times in 30 of the 31 cases. Every track started 2 codes from the result, for example `fine 76 at the first word, search result 74` in lock_plus300. The unit case "result and run in one word" of `tb/unit/integral_tb.sv` (Icarus, `sh tb/unit/run`) stopped at the last trial 44 of a search whose result was 46, with the line `integral_tb: miss, result and run in one word: fine 44, expected 46`.

The integral path now keeps run from the previous word and also loads the start code on the word in which run rises. integral_tb then shows fine 46 on that word and holds it with no vote, and the logic bench checked 37 track starts in 30 cases, each at the search result, with `failures = 0`. Lock times moved by no more than 0.05 µs.

## Reset test that forgave unknowns seen in reset

The reset test sampled the outputs once in reset, printed the count and then cleared its record, so only the samples after release counted. A copy of the logic with the word register out of reset printed `during reset, 16 unknown bits` and still ended with `reset_unknown_bits = 0`, because the word port is known once the word clock has run. The test now asserts rst_n with a falling edge before the first clock edge and, from the first clock edge in reset on, checks every output port on every edge of ref_clk and ck200 and reads the registers in turn. A bit that is ever x or z counts once. The clean logic reads 0. The same slip, planted as `tests/faults/logic_word_reset.patch`, reads 16 in the logic bench (`signoff sim signoff/rx.toml logic --corner tt` on a patched copy) and misses the row `logic_reset`.
