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

Every vote has its own leg with a PMOS source and an NMOS sink of one unit current. Both stay on and are steered, either into ctl or into a dump node that a rppd divider holds at about 0.7 vdd, decoupled by a cap_cmim. The unit current is i_prop divided by the m of xdiode (10, so 5 uA). To retune the proportional gain, you change that m alone. The sink diode is fed by one source unit, so it follows.

## Results

Current per vote into ctl, all four votes held active, ctl forced by a source (schematic):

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

A run at tt outside the project testbenches, with random first-rank patterns, ideal-edge clocks and pd_en high, gave all 84 votes as expected (28 up, 12 dn). No project testbench runs the phase detector with pd_en high yet. In benches/demux.sp it is only the load of rd and re, and it draws 0.15 mA at ss and 0.17 mA at ff, with 261 transistors.

## Problems found and fixed

The dn current was 20% larger than the up current (5.9 uA against 4.9 uA at tt). The NMOS sink unit (2 µm by 0.5 µm) ran in weak inversion at 0.32 V gate voltage, where drain-induced barrier lowering made its current rise by about 3 uA per volt of drain voltage. The sink drains sit near 0.6 V while the diode sat at 0.32 V. The PMOS unit that feeds the sink diode also saw a larger drain voltage than the sources. The sink unit is now 1 µm by 4 µm, which raises the diode to 0.57 V and flattens the output current, and the PMOS units are 16 µm by 1 µm. At tt the mismatch is now 3%.
