* Two-stage CTLE

.subckt ctle_stage inp inn outp outn srcp srcn sw0 sw1 sw2 iref vdd vss

* Load the outputs
* 297 ohm holds the output common mode near 0.84 V at ss, where the second stage's tails need it.
Xloadp vdd outp vss rppd w=11.3u l=12.62u $ 297 ohm, twice the area of 8 by 8.86 um for the offset at the top code
Xloadn vdd outn vss rppd w=11.3u l=12.62u $ 297 ohm, twice the area of 8 by 8.86 um for the offset at the top code

* Steer with the input pair
* The sources sit one pair vgs below the input common mode
Xinp outn inp srcp vss sg13_lv_nmos w=192u l=0.13u ng=24 $ 8 um fingers, twice the area of 96 um for the offset at the top code
Xinn outp inn srcn vss sg13_lv_nmos w=192u l=0.13u ng=24 $ 8 um fingers, twice the area of 96 um for the offset at the top code

* Mirror the split tails
* The tails are wide for a low saturation voltage.
* The degeneration refers a tail's current mismatch to the input, R/2 times the difference, which is largest at the top code.
* Widening alone barely helps, because a wider tail runs at a larger gm/I.
* The 3.84 um finger, 0.9 um length and 120 fingers are copied by the replicas in benches/ctle.sp,
* which stops when the replicas' current differs from the CTLE supply.
Xdiode iref iref vss vss sg13_lv_nmos w=23.04u l=0.9u ng=6 $ one twentieth of a tail
Xtailp srcp iref vss vss sg13_lv_nmos w=460.8u l=0.9u ng=120 $ W/L of 256 by 0.5 um at 0.9 um, 3.2 times the area for the offset
Xtailn srcn iref vss vss sg13_lv_nmos w=460.8u l=0.9u ng=120 $ W/L of 256 by 0.5 um at 0.9 um, 3.2 times the area for the offset

* Bridge the sources with the zero capacitor
* 1.8 pF puts the top code's zero at 170 to 230 MHz, which sets the boost at 800 MHz. The top code
* peaks at 0.75 to 0.97 GHz once drawn, where the second pair's gates and the wiring load the
* interstage nets.
* It is split into two halves with opposite plates on each source, so that both sources carry
* the same bottom-plate capacitance once drawn.
Xcdegp srcp srcn cap_cmim w=24.45u l=24.45u $ 0.9 pF with its fringe, half the zero capacitor
Xcdegn srcn srcp cap_cmim w=24.45u l=24.45u $ 0.9 pF with its fringe, half the zero capacitor

* Bridge the sources with the degeneration resistor
* Every segment is a series string of one 56 ohm unit, so the binary weights hold despite the head resistance
Xfix srcp seg0 vss rppd w=4u l=0.6u $ one 56 ohm unit always in the string
Xseg0 seg0 seg1 vss rppd w=4u l=0.6u $ one 56 ohm unit
Xseg1a seg1 mid1 vss rppd w=4u l=0.6u $ one 56 ohm unit
Xseg1b mid1 seg2 vss rppd w=4u l=0.6u $ one 56 ohm unit
Xseg2a seg2 mid2a vss rppd w=4u l=0.6u $ one 56 ohm unit
Xseg2b mid2a mid2b vss rppd w=4u l=0.6u $ one 56 ohm unit
Xseg2c mid2b mid2c vss rppd w=4u l=0.6u $ one 56 ohm unit
Xseg2d mid2c srcn vss rppd w=4u l=0.6u $ one 56 ohm unit

* Bypass the segments
* Switch width falls as its segment grows, so every switch has about half its segment's resistance and the codes stay evenly spaced
Xsw0 seg0 sw0 seg1 vss sg13_lv_nmos w=40u l=0.13u ng=8 $ about half of its one-unit segment
Xsw1 seg1 sw1 seg2 vss sg13_lv_nmos w=20u l=0.13u ng=4 $ about half of its two-unit segment
Xsw2 seg2 sw2 srcn vss sg13_lv_nmos w=10u l=0.13u ng=2 $ about half of its four-unit segment

.ends ctle_stage

.subckt ctle inp inn outp outn boost0 boost1 boost2 i_ctle1 i_ctle2
+ midp midn tail1p tail1n tail2p tail2n vdd vss

* Invert the boost code
* A set bit opens its bypass switch and adds its segment
Xinv0p sw0 boost0 vdd vdd sg13_lv_pmos w=1u l=0.13u $ twice the nmos, static code
Xinv0n sw0 boost0 vss vss sg13_lv_nmos w=0.5u l=0.13u $ small, the switch gates are static
Xinv1p sw1 boost1 vdd vdd sg13_lv_pmos w=1u l=0.13u $ twice the nmos, static code
Xinv1n sw1 boost1 vss vss sg13_lv_nmos w=0.5u l=0.13u $ small, the switch gates are static
Xinv2p sw2 boost2 vdd vdd sg13_lv_pmos w=1u l=0.13u $ twice the nmos, static code
Xinv2n sw2 boost2 vss vss sg13_lv_nmos w=0.5u l=0.13u $ small, the switch gates are static

* Cascade two equal stages
* The interstage nets and the tail drains are pins, so that a testbench can still reach them
* once the extraction has renamed every inner instance and net. Leave them open in the lane.
Xstage1 inp inn midp midn tail1p tail1n sw0 sw1 sw2 i_ctle1 vdd vss ctle_stage
Xstage2 midp midn outp outn tail2p tail2n sw0 sw1 sw2 i_ctle2 vdd vss ctle_stage

* The interstage route is drawn in layout/ctle.py, so its capacitance now comes from the extraction
* and the estimated 10 fF loads on midp and midn are gone.

.ends ctle
