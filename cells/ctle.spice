* Two-stage CTLE

.subckt ctle_stage inp inn outp outn sw0 sw1 sw2 iref vdd vss

* Load the outputs
* 335 ohm sets the output common mode at 0.82 to 0.95 V over the corners
Xloadp vdd outp vss rppd w=4u l=4.89u $ 335 ohm sets the output common mode
Xloadn vdd outn vss rppd w=4u l=4.89u $ 335 ohm sets the output common mode

* Steer with the input pair
* Wide devices keep vgs low, so the sources stay above 0.2 V for the tails at ss
Xinp outn inp srcp vss sg13_lv_nmos w=64u l=0.13u ng=16 $ wide for low vgs, tails stay in saturation at ss
Xinn outp inn srcn vss sg13_lv_nmos w=64u l=0.13u ng=16 $ wide for low vgs, tails stay in saturation at ss

* Mirror the split tails
* Each tail has 20 times the diode fingers for 1 mA a side, and runs 5 to 15% below it because its drain sits lower than the diode
Xdiode iref iref vss vss sg13_lv_nmos w=3.2u l=0.5u ng=2 $ one twentieth of a tail
Xtailp srcp iref vss vss sg13_lv_nmos w=64u l=0.5u ng=40 $ 20 times the diode, 1 mA a side
Xtailn srcn iref vss vss sg13_lv_nmos w=64u l=0.5u ng=40 $ 20 times the diode, 1 mA a side

* Bridge the sources with the zero capacitor
* 1.8 pF puts the zero near 200 MHz at the top code, so the response peaks at 1.0 to 1.4 GHz
Xcdeg srcp srcn cap_cmim w=34.6u l=34.6u $ 1.8 pF, zero near 200 MHz at the top code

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

.subckt ctle inp inn outp outn boost0 boost1 boost2 i_ctle1 i_ctle2 vdd vss

* Invert the boost code
* A set bit opens its bypass switch and adds its segment
Xinv0p sw0 boost0 vdd vdd sg13_lv_pmos w=1u l=0.13u $ twice the nmos, static code
Xinv0n sw0 boost0 vss vss sg13_lv_nmos w=0.5u l=0.13u $ small, the switch gates are static
Xinv1p sw1 boost1 vdd vdd sg13_lv_pmos w=1u l=0.13u $ twice the nmos, static code
Xinv1n sw1 boost1 vss vss sg13_lv_nmos w=0.5u l=0.13u $ small, the switch gates are static
Xinv2p sw2 boost2 vdd vdd sg13_lv_pmos w=1u l=0.13u $ twice the nmos, static code
Xinv2n sw2 boost2 vss vss sg13_lv_nmos w=0.5u l=0.13u $ small, the switch gates are static

* Cascade two equal stages
Xstage1 inp inn midp midn sw0 sw1 sw2 i_ctle1 vdd vss ctle_stage
Xstage2 midp midn outp outn sw0 sw1 sw2 i_ctle2 vdd vss ctle_stage

* Load the interstage route
Xwirep midp vss cparasitic c=10f $ interstage route, about 60 um
Xwiren midn vss cparasitic c=10f $ interstage route, about 60 um

.ends ctle
