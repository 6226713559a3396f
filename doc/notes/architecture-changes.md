# Changes from the architecture

These are the places where the first-cut blocks differ from the block table and budgets of the architecture, with the reason for each.

| Item | Architecture | Design | Reason |
|---|---|---|---|
| bias output i_buf | a bias current for the clock buffers | dropped | The clock buffer is an AC-coupled, self-biased CMOS buffer with no bias port, so no block takes the current. |
| pad strap | metal route | 2.5 Ω rsil | The sign-off netlister refuses the kit's Rparasitic, so the strap is a wide silicided poly resistor whose value and parasitics stand in for the route. |
| ring current | 2.0 mA | about 1.1 mA | At 1.6 mA the ring's supply rail rose to 1.16 V and the base mirror lost its headroom, which is worse at 1.14 V (`ring.md`). |
| fine DAC | 7 bits, LSB about 0.06% | 9 bits of identical fingers (43 reference, 700 base, 511 DAC), LSB about 0.08 to 0.13%, band search at code 224 | The binary band loads give a 6.4% step at the top band, so the fine range had to span three band steps at every corner. A 7-bit DAC with a 0.16% LSB left a one-code step of 0.24% on the lane (DR-47), and the 8-bit DAC left too little range on one side of the search code for the ring's move of up to 15% over temperature (DR-4, DR-60). The ninth bit covers the whole move on both sides of code 224, the logarithmic centre of the DAC, with no band hop in lock (`ring.md`, `doc/logic.md`). |
| proportional step | 1 MHz a vote | about 1.4 MHz a vote at tt | The pd sources 5 µA a vote, and the ring's gain is 0.28 MHz/µA at tt. A unit of 3.5 µA (`m = 14` on the pd's reference diode) would give 1 MHz. The larger step doubles as pull-in range while the lane has no integral path. |
| samplers | 0.3 mA | about 0.42 mA | The input pair is sized for the offset limit first (`sampler.md`). |
| lane run time | about 1 CPU second a bit, 10 minutes a corner | about 24 to 27 CPU minutes a corner: blocks 10, quiet run 2 to 2.5, transient of 294 bits 12 to 14 | The lane has about 1180 PSP transistors, and every bench measures its own blocks (`lane.md`, `model-bench.md`). |
| termination common mode | 0.7·vdd | 0.75·vdd | The CTLE tails left saturation at ss with the input pair's sources at 0.22 V. Wider tails alone stalled at 105 °C, so the common mode was raised with a twelve-unit divider and the loads lowered to 297 Ω (`ctle.md`). |
| band-capacitor bottom plates | floating when the switch is off | joined across opposite outputs by the band switch, tied weakly to a mid-level node, and held to their own output by a weak PMOS when the bit is set | A floating plate forward-biased the switch junction, a plate held towards vdd swung 0.36 V above it (DR-25), and a plate held from its own output dipped below vss when switched. Every plate now stays inside the rails (`ring.md`). |
| ring table for the model | measured on the lane's clock subcircuit | every band at fine code 256, and codes 0 and 511 at four bands whose shape the others take, with gate stand-ins for the sampler clock pins | Real samplers made the table cost 1109 CPU s at tt and moved it by only 14 to 53 ppm. The lane's quiet run corrects the table at the trained codes (`model-bench.md`, `lane.md`). |
| sampler noise in the model | input-referred noise of the sampler | the front end's noise at the slicer inputs from .noise | A .noise run cannot represent the sampler while it integrates, so its own noise is left out and the parameter file says so (`model-bench.md`). |
| adaptation at the top code | a decision inside the margin counts as converged at any code | not at code 7 | A 28 dB channel read inside the margin at code 7 with its eye shut and was granted lock (`doc/logic.md`). |
| lane bit budget | 22 quiet, 200 settling, 127 or more counted bits | 50 quiet, 100 settling, 144 counted bits | The ring is still settling up to 30 ns after start, so its free-running error is measured from 20 to 31 ns, and the slowest pull-in measured was 66 bits (`lane.md`). |
| model pulse grid | long enough for the channel | 160 ns, .ac to 12.8 GHz | The 80 ns grid aliased the 28 dB channel's tail to t = 0 (DR-37, `model-bench.md`). |
| ctle pins | inputs, outputs, codes, bias, supplies | also the tail drains and the interstage nets | The bench must probe nets that survive extraction (DR-28, `ctle.md`). |
| case beyond reach | the 28 dB channel | the 42 dB channel, with the 28 dB channel as the edge of reach | The model's eye on the 28 dB channel opens at codes 6 and 7 with the drawn CTLE, so its locks are correct (DR-59, `model-bench.md`). |
| restart | reloads the boost start code | keeps the code reached, unless written through the registers | One time-out on the 28 dB channel otherwise repeated itself for ever (DR-61, `doc/logic.md`). |
| word clock | ck200 divided by 2 | a divider flop driving two kit buffers, one for the word clock's tree and one for the word_clk port, and a kit flop loaded from the divider's inverter for the word register's load enable | With the divider's output as clock, port and enable at once, the stock flow built no tree for the word clock (DR-31, `logic.md`, `doc/logic.md`). |
