* Ring to rail clock buffer
.subckt clkbuf inp inn clk clkb vdd vss

* Bias at the inverter trip point
Xtrip_n bias bias vss vss sg13_lv_nmos w=0.3u l=0.13u $ same ratio as the first inverter, so it sits at its trip point
Xtrip_p bias bias vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ twice the nmos, the first inverter's ratio

* Couple the ring outputs in
* The ring swings from ground to ctl only, so the inputs are AC coupled and centred on the trip point to keep the duty cycle.
Xcouple_p inp xp cap_cmim w=6u l=6u $ much larger than the first gate
Xhold_np xp vdd bias vss sg13_lv_nmos w=0.15u l=1.5u $ some hundred kohm, so the coupling corner sits far below 400 MHz
Xhold_pp xp vss bias vdd sg13_lv_pmos w=0.15u l=1.5u $ matches the nmos hold device
Xcouple_n inn xn cap_cmim w=6u l=6u $ much larger than the first gate
Xhold_nn xn vdd bias vss sg13_lv_nmos w=0.15u l=1.5u $ some hundred kohm, so the coupling corner sits far below 400 MHz
Xhold_pn xn vss bias vdd sg13_lv_pmos w=0.15u l=1.5u $ matches the nmos hold device

* Square up both sides
Xstage1_np ap xp vss vss sg13_lv_nmos w=0.5u l=0.13u $ small gate on the coupled node
Xstage1_pp ap xp vdd vdd sg13_lv_pmos w=1u l=0.13u $ twice the nmos for a centred crossing
Xstage2_np bp ap vss vss sg13_lv_nmos w=0.5u l=0.13u $ carries the aligned node
Xstage2_pp bp ap vdd vdd sg13_lv_pmos w=1u l=0.13u $ twice the nmos for a centred crossing
Xstage3_np cp bp vss vss sg13_lv_nmos w=1.2u l=0.13u $ fan-out of about three
Xstage3_pp cp bp vdd vdd sg13_lv_pmos w=2.4u l=0.13u $ twice the nmos for a centred crossing
Xstage4_np clk cp vss vss sg13_lv_nmos w=3u l=0.13u $ drives a sampler, flop gates and 25 fF of wire
Xstage4_pp clk cp vdd vdd sg13_lv_pmos w=6u l=0.13u $ twice the nmos for a centred crossing
Xstage1_nn an xn vss vss sg13_lv_nmos w=0.5u l=0.13u $ small gate on the coupled node
Xstage1_pn an xn vdd vdd sg13_lv_pmos w=1u l=0.13u $ twice the nmos for a centred crossing
Xstage2_nn bn an vss vss sg13_lv_nmos w=0.5u l=0.13u $ carries the aligned node
Xstage2_pn bn an vdd vdd sg13_lv_pmos w=1u l=0.13u $ twice the nmos for a centred crossing
Xstage3_nn cn bn vss vss sg13_lv_nmos w=1.2u l=0.13u $ fan-out of about three
Xstage3_pn cn bn vdd vdd sg13_lv_pmos w=2.4u l=0.13u $ twice the nmos for a centred crossing
Xstage4_nn clkb cn vss vss sg13_lv_nmos w=3u l=0.13u $ drives a sampler, flop gates and 25 fF of wire
Xstage4_pn clkb cn vdd vdd sg13_lv_pmos w=6u l=0.13u $ twice the nmos for a centred crossing

* Align the two sides
Xalign_nap ap an vss vss sg13_lv_nmos w=0.3u l=0.13u $ weak, pulls the crossings together
Xalign_pap ap an vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ twice the nmos, weak like it
Xalign_nan an ap vss vss sg13_lv_nmos w=0.3u l=0.13u $ weak, pulls the crossings together
Xalign_pan an ap vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ twice the nmos, weak like it
.ends clkbuf
