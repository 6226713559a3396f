# Phase detector

## Design

The phase detector takes the demux's first rank (rd0 to rd3, re0 to re3) and forms one Alexander vote for each of the four transitions of a ring period. Vote k compares re_k with rd_k and rd_(k+1), and vote 3 uses the next period's rd0. A vote is late (up) when the edge sample equals the later bit and early (dn) when it equals the earlier bit. With no transition, or with pd_en low, neither is asserted.

Each decoded vote is captured by a flop, so up and dn last exactly one ring period whatever the gate delays. The flops are clocked four phase steps after the last input of the vote is launched and two steps before the first one changes:

| Vote | Inputs | Flop clock |
|---|---|---|
| 0 | rd0, re0, rd1 | ph2 |
| 1 | rd1, re1, rd2 | ph4 |
| 2 | rd2, re2, rd3 | ph6 |
| 3 | rd3, re3, next rd0 | ph0 |

The flop outputs are the internal nets up0 to up3 and dn0 to dn3 (active high). You can probe them in a lane deck as v(xpd.up0), with xpd replaced by the instance name.

Every vote has its own leg with a PMOS source and an NMOS sink of one unit current. Both stay on and are steered, either into ctl or into a dump node that a rppd divider holds at about 0.7 vdd, decoupled by a cap_cmim. A late vote steers the source into ctl and raises the ring frequency, and an early vote steers the sink. The unit current is i_prop divided by the m of xdiode (10, so 5 uA). To retune the proportional gain, you change that m alone. The sink diode is fed by one source unit, so it follows.

## Wire loads

The cell carries its own estimated wire loads on the kit's cparasitic, at 0.15 fF/um of Metal2 and Metal3 over substrate. They assume a block of about 50 um by 40 um. The input inverters and the decode gates sit beside the lane's clock spine, the eight vote flops form one column behind them, and the four legs, the mirror, the dump divider and its 20 um MIM sit on the far side.

| Nets | Route | Length | Load |
|---|---|---|---|
| late0 to late3, early0 to early3 | decode gate to its flop | 10 um | 1.5 fF |
| up0 to up3, dn0 to dn3, and their complements up0n to dn3n | flop column to the leg | 25 um | 4 fF |
| ph0, ph2, ph4, ph6 | spine across the decode to two flops | 25 um | 4 fF |

The inputs rd and re, the clock phases up to the block edge and ctl are lane nets, which `lane/wires.spice` loads. They must not be loaded again inside the cell.

## Results

Current per vote into ctl, all four votes held active, ctl forced by a source (schematic, before the wire loads, which do not change a static current):

| Corner | ctl | up | dn |
|---|---|---|---|
| tt | 0.70 V | 5.02 uA | −5.07 uA |
| tt | 0.85 V | 4.94 uA | −5.08 uA |
| tt | 1.00 V | 4.79 uA | −5.09 uA |
| ss | 0.70 V | 4.99 uA | −4.92 uA |
| ss | 0.85 V | 4.90 uA | −4.94 uA |
| ss | 1.00 V | 4.51 uA | −4.95 uA |
| ff | 0.70 V | 5.09 uA | −5.28 uA |
| ff | 0.85 V | 5.00 uA | −5.30 uA |
| ff | 1.00 V | 4.86 uA | −5.31 uA |

The up current falls at high ctl because the source has only vdd minus ctl across it. Keep ctl below about 0.9 V at ss if you need up and dn within 5% of each other.

The frequency step of one vote was measured on the clock part of the lane with the phase detector: the ring, the four clock buffers, the bias block, the pd with its wire loads, and the lane's wire loads on the ring, clock and ctl nets. The ring ran at the lane's codes of each corner. The first rank was held static through 200 Ω with rd = 1010, so every vote sees a transition, and re = 0101 for four late votes or re = 1010 for four early ones, with pd_en high. The reference frequency was taken with pd_en low. Each frequency is the mean over eight periods of ck0 from 20 ns. They are schematic runs with the project's solver options (gear, maxord 2, reltol 3e-3), outside the project testbenches.

| Corner | Band, fine | pd_en low | Four late | Four early | Step of a late vote | Step of an early vote |
|---|---|---|---|---|---|---|
| tt, 1.2 V, 27 °C | 9, 76 | 399.63 MHz | 405.62 MHz | 393.49 MHz | +1.50 MHz | −1.54 MHz |
| ss, 1.14 V, 105 °C | 12, 64 | 400.73 MHz | 406.70 MHz | 394.70 MHz | +1.49 MHz | −1.51 MHz |
| ff, 1.26 V, −40 °C | 7, 54 | 400.37 MHz | 406.93 MHz | 393.51 MHz | +1.64 MHz | −1.72 MHz |

A static vote holds its leg for every ring period. The step is therefore close to the ring's ctl gain times the unit current, which the ring bench gives as about 0.28 MHz/uA times 5 uA at band 8.

A run at tt outside the project testbenches, with random first-rank patterns, ideal-edge clocks and pd_en high, gave all 84 votes as expected (28 up, 12 dn). With the wire loads, the demux testbench was also run outside the project testbenches with pd_en high, and each vote flop output was compared with the decode of rd and re at its own clock edge, 0.8 ns after the edge. All 67 votes were as expected at ss (105 °C), at ff (−40 °C) and at ss with 1.14 V and −40 °C, with 24, 30 and 28 of them active. The comparison reports all 24 active votes at ss when up and dn are read the other way round. In `benches/demux.sp` the phase detector is only the load of rd and re. There, with its wire loads, it draws 0.145 mA at ss and 0.166 mA at ff, with 261 transistors.

## Fault

`tests/faults/pd_legs_crossed.patch` is a deliberate test bug for the fault check. It crosses up and dn inside `pd_leg`, so that every leg steers its source into ctl on an early vote and its sink on a late vote. The patch applies with `patch -p1` from the project root and reverses cleanly. In the runs above it turns the step of a late vote into −1.54 MHz at tt, −1.51 MHz at ss and −1.72 MHz at ff, and that of an early vote into +1.50, +1.49 and +1.64 MHz, so the proportional path pushes the ring away from lock in every leg. A slip in one leg alone only halves the net gain, which is why all four legs are crossed.

## Problems found and fixed

The dn current was 20% larger than the up current (5.9 uA against 4.9 uA at tt). The NMOS sink unit (2 µm by 0.5 µm) ran in weak inversion at 0.32 V gate voltage, where drain-induced barrier lowering made its current rise by about 3 uA per volt of drain voltage. The sink drains sit near 0.6 V while the diode sat at 0.32 V. The PMOS unit that feeds the sink diode also saw a larger drain voltage than the sources. The sink unit is now 1 µm by 4 µm, which raises the diode to 0.57 V and flattens the output current, and the PMOS units are 16 µm by 1 µm. At tt the mismatch is now 3%.

