# Logic design failures

The logic itself is described in `doc/logic.md`. These are the failures met while closing it around the model, with their causes and fixes.

## False lock on the 28 dB channel at the top code

On an early parameter file, a 28 dB run at +300 ppm from boost code 7 locked at 28.3 µs and then counted 235 PRBS errors in 16000 bits, and a second seed did the same (2 false locks in 20 runs). At code 7 the run-end and isolated late-crossing fractions differed by 0.059, just inside the 1/16 margin, and a decision inside the margin counted as converged at any code. That cleared the way for check on a channel whose eye was shut. A decision inside the margin now counts as converged only below the top code. At code 7 the adaptation converges only on a reversal, so a channel that needs exactly the top code is refused rather than risked. The same runs then timed out with no lock, on that parameter file and on the measured tt one.

## Adaptation windows that mixed two codes

The first adaptation went on counting while a new boost code crossed to the word clock bank and the loop settled on it, so a window could hold transitions of two codes, and such windows falsely asked for more boost at the top code. Counting now pauses after every decision until the new code is applied, and for 8 words more. Each decision takes about 0.9 µs of PRBS7, so the track state allows up to 8.32 µs.

## Reference clock that starts after reset

If the reference clock starts only after rst_n is released, the reference domain's synchronised reset never asserts, and lock and timeout stay unknown. This is a testbench hazard, not a logic fault, and the reset test counts it as unknown bits. Every testbench holds rst_n low for at least four cycles of both ref_clk and ck200.
