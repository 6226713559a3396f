# Changes from the architecture

These are the places where the first-cut blocks differ from the block table and budgets of the architecture, with the reason for each.

| Item | Architecture | Design | Reason |
|---|---|---|---|
| bias output i_buf | a bias current for the clock buffers | dropped | The clock buffer is an AC-coupled, self-biased CMOS buffer with no bias port, so no block takes the current. |
| pad strap | metal route | 2.5 Ω rsil | The sign-off netlister refuses the kit's Rparasitic, so the strap is a wide silicided poly resistor whose value and parasitics stand in for the route. |
| ring current | 2.0 mA | about 1.1 mA | At 1.6 mA the ring's supply rail rose to 1.16 V and the base mirror lost its headroom, which is worse at 1.14 V (`ring.md`). |
| fine LSB | about 0.06% | about 0.15% | The binary band loads give a 6.4% step at the top band, so the fine range had to grow to about 24% to span three band steps at every corner (`ring.md`). |
| proportional step | 1 MHz a vote | about 1.4 MHz a vote at tt | The pd sources 5 µA a vote, and the ring's gain is 0.28 MHz/µA at tt. A unit of 3.5 µA (`m = 14` on the pd's reference diode) would give 1 MHz. The larger step doubles as pull-in range while the lane has no integral path. |
| boost code in the lane | from adaptation | code 3 at every corner | The logic is not built yet. Code 3 gave the widest eye at the slicer inputs in CTLE runs on the 14 dB channel at tt, ss and ff (`ctle.md`). |
| samplers | 0.3 mA | about 0.42 mA | The input pair is sized for the offset limit first (`sampler.md`). |
| lane run time | about 1 CPU second a bit, 10 minutes a corner | about 4 CPU seconds a bit, 26 minutes a corner | The lane has about 1180 PSP transistors, and each Newton iteration costs about 20 ms (`lane.md`). |
