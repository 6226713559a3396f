# Board channel and lane measurements

## Channel model

Each line of the pair is a 50 Ω stripline in FR4-class laminate (Dk 4.2 and loss tangent 0.025 at 1 GHz) with a connector at each end. The two lines are identical and uncoupled, so SDD21 equals the single-ended S21 between 50 Ω ports. `channel/fit.py` fits the per-meter loss and writes `channel/channel.spice`. You regenerate the netlist with `python3 channel/fit.py`, and `tests/test_channel.py` fails when the committed netlist differs from what the script writes.

The skin effect is three parallel R-L branches in series with the DC resistance, fitted to Rdc·sqrt(1 + j·f/f0) from 30 MHz to 5 GHz. The dielectric loss is three series R-C branches to ground, fitted to ω·C·tanδ over the same range. The conductor loss is scaled so that the nominal channel meets the 14 dB target at 800 MHz. That scale comes out at 0.52 of Rs/w for a 4-mil trace.

The delay is taken out of the ladder. The ladder keeps the whole series loss and dielectric loss but only 3% of the line's bulk capacitance plus the capacitance that the dielectric branches add, with its inductance set for 50 Ω. The rest of the 13.67 ns travels in a lossless T line with rel=10. The connectors are 0.4 nH of series inductance split around 0.25 pF to ground.

| Subcircuit | Length | SDD21 at 800 MHz | Delay | Ladder sections per line |
|---|---|---|---|---|
| channel | 2.000 m | −14.00 dB | 13.67 ns | 17 |
| channel_18db | 2.573 m | −18.00 dB | 17.59 ns | 22 |
| channel_28db | 4.000 m | −27.97 dB | 27.34 ns | 34 |
| channel_42db | 6.000 m | −41.94 dB | 41.02 ns | 50 |

The 42 dB channel is the far end of the channel length sweep, which the model bench does not run yet. On pulses of the model bench's front end at tt (schematic, a scratch run of its `.ac` deck with the four channels), the worst-case linear eye (main cursor less the sum of every other cursor's magnitude, at the best phase) reads −187 to +34 mV over codes 0 to 7 on the 28 dB channel and −298 to −80 mV on the 42 dB channel. The 42 dB channel was tried as the model bench's channel beyond reach and not kept, because its pulse does not settle in the model's window (`model-bench.md`).

The numbers come from the ngspice .ac run in `tests/test_channel.py`, which also checks the transient pulse response (one UI of 625 ps, 80 ps edges) against an inverse FFT of the same netlist's S21. Peak, peak time and the first three post-cursors must agree within 2% of the peak and 10 ps. Against the same per-meter line solved as a distributed line, the netlist is 0.2 dB lossier at 800 MHz and 1.2 dB lossier at 1.6 GHz, and its pulse response is within 1.6% of the peak. `doc/channel_loss.png` is drawn by `channel/plot.py` from the .ac runs.

A 220 ns transient of the channel alone, driven by the bench transmitter and terminated in 100 Ω, takes 18 s of CPU with a 2 ps maximum step and 51 s with a 1 ps step. The lossless line and the sources alone take 3.4 s at 2 ps.

## Bench transmitter

`rxmeas/tx.py` writes the transmitter as a subcircuit `tx outp outn`. Each side is a PWL source of ±0.4 V behind 50 Ω, with a 200 fF pad to ground and a 100 nF coupling capacitor to the board. The edges are linear ramps of 133 ps from rail to rail, which is 80 ps from 20% to 80%. The pattern is PRBS7 (x^7 + x^6 + 1, seeded with all ones), and bit k starts at k·UI. The sources hold 0 V through the operating point, so the coupling capacitors store no data level. The option `start="one"` holds the '1' level instead, and it exists only to show that the pin check catches a stored level.

## Design failures and fixes

The first ladder kept 0.5 ns of delay per meter and dielectric branches up to 100 GHz. The branches added more capacitance at 1 GHz than the ladder had, so its bulk capacitor came out negative. The ladder delay is now derived from the branch capacitance plus a fixed fraction of the bulk capacitance, and the fit stops at 5 GHz.

With pi sections that carried loss, inductance and capacitance together, 13 sections were 3.2 dB lossier than the distributed line at 1.6 GHz. Each section now applies the series loss and the dielectric branches first and the bulk L and C after them, which converges faster with section count. Lumping the loss into every fourth section was tried and rejected, because the large lumped resistors reflected and cost 6 dB at 1.6 GHz.

The first working netlist had 31 sections with five skin and four dielectric branches, and its 220 ns transient took 35 s of CPU at a 2 ps step. Three branches of each kind and 17 sections bring it to 18 s with the pulse response still within 1.6% of the distributed line.

The eye measurement first re-centred the fold on the first phase of maximum opening. On a clean eye that phase lies at the start of the flat top, so the re-centred window cut the eye and reported 0.64 UI instead of the full width. Each bit is now classified by its own sent value over two UI around its start plus the delay, and the widest run of positive openings is taken from that span.

## Measurement notes

The PRBS alignment never flips polarity. An inverted PRBS7 stream matches no offset and scores about half its bits wrong at its best offset, not all of them. The supply current that ngspice reports for a source is negative while the source delivers power, so `energy_per_bit` negates it and raises when the result is not positive.
