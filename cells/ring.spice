* Ring oscillator

* Regulator of the mirror gate
* The amplifier drives the shared finger gate so that the reference finger's drain, i_ring, sits at
* ctl. Every finger then sees the same drain-source voltage and carries an exact multiple of the
* bias current at any supply.
.subckt ring_regulator i_ring ctl drive vdd vss

* Set the tail current with a resistor
* The tail flows from the first volts of the supply, so the amplifier needs no start-up of its own.
Xtail_source vdd tail_ref vss rppd w=0.5u l=15.5u $ about 8 kohm for about 80 uA, twice 34 fingers' share
Xtail_diode tail_ref tail_ref vss vss sg13_lv_nmos w=16u l=1u $ long, so the tail copies it closely
Xtail tail tail_ref vss vss sg13_lv_nmos w=16u l=1u $ same as the diode

* Compare i_ring with ctl
* The load is made of mirror fingers carrying about a finger's share each. When a high common mode
* takes the pair's gain, as at the operating point of a ring that does not run yet, the output then
* rests near the gate's running level instead of pulling every finger on.
Xin_ref load i_ring tail vss sg13_lv_nmos w=4u l=0.5u $ i_ring on the diode side, so a rising i_ring lifts the gate, small on i_ring
Xin_ctl drive ctl tail vss sg13_lv_nmos w=4u l=0.5u $ same as its pair
Xload_diode load load vdd vdd sg13_lv_pmos w=17.68u l=0.26u ng=34 $ mirror fingers at about their density, so load and drive sit at the gate's level
Xload_out drive load vdd vdd sg13_lv_pmos w=17.68u l=0.26u ng=34 $ same as the diode

* Tie i_ring to ctl
* The tie carries no current when the loop has settled. It lowers the impedance of i_ring, which
* moves the pole of i_ring above the crossover and weakens the opposite-sign path through ctl.
Xtie i_ring ctl vss rppd w=0.5u l=66u $ about 34 kohm, beside about 40 kohm of the reference fingers

* Start the gate from zero
* At power-up the gate follows vdd through its capacitance and every finger is off, so i_ring
* sits at vss and the amplifier has no input. The pull-down lets go once the reference lifts i_ring.
Xstart_pull drive start vss vss sg13_lv_nmos w=1u l=0.5u $ pulls the gate down in tens of ns
Xstart_bias start vss vdd vdd sg13_lv_pmos w=0.15u l=5u $ weak, so the sense device overrides it
Xstart_sense start i_ring vss vss sg13_lv_nmos w=0.5u l=0.5u $ small on i_ring
.ends ring_regulator

* Mirror, fine DAC and plate level
.subckt ring_mirror ctl i_ring gate mid fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 vdd vss

* Mirror the bias current onto ctl
* The reference, the base and every DAC bit are made of one finger, 0.52 um by 0.26 um, so their ratios hold
* at every corner and temperature. A narrower finger would carry less than its share (narrow-width effect).
Xref i_ring gate vdd vdd sg13_lv_pmos w=22.36u l=0.26u ng=43 $ 43 fingers share the 50 uA, 1.16 uA a finger and an LSB, so code 224 draws the old mid-scale current
Xbase ctl gate vdd vdd sg13_lv_pmos w=364u l=0.26u ng=700 $ 700 fingers at fine code 0, so each side of code 224 spans 0.27 in ln current
* Hold the gate to vdd above the regulator's loop
* A finger's current follows its gate-source voltage about 20 times more steeply than its drain
* voltage, so the gate must track vdd closely beside the fingers' 0.16 pF of gate-drain overlap.
Xgate_cap gate vdd cap_cmim w=64u l=64u $ about 6 pF beside the fingers' 1.7 pF

* Add the fine DAC
Xdac0 dac0 gate vdd vdd sg13_lv_pmos w=0.52u l=0.26u ng=1 $ 1 finger, one finger an LSB
Xswitch0 ctl fine_n0 dac0 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ one 0.5 um finger for each DAC finger, so its drop stays small
Xdac1 dac1 gate vdd vdd sg13_lv_pmos w=1.04u l=0.26u ng=2 $ 2 fingers, one finger an LSB
Xswitch1 ctl fine_n1 dac1 vdd sg13_lv_pmos w=1u l=0.13u ng=2 $ one 0.5 um finger for each DAC finger, so its drop stays small
Xdac2 dac2 gate vdd vdd sg13_lv_pmos w=2.08u l=0.26u ng=4 $ 4 fingers, one finger an LSB
Xswitch2 ctl fine_n2 dac2 vdd sg13_lv_pmos w=2u l=0.13u ng=4 $ one 0.5 um finger for each DAC finger, so its drop stays small
Xdac3 dac3 gate vdd vdd sg13_lv_pmos w=4.16u l=0.26u ng=8 $ 8 fingers, one finger an LSB
Xswitch3 ctl fine_n3 dac3 vdd sg13_lv_pmos w=4u l=0.13u ng=8 $ one 0.5 um finger for each DAC finger, so its drop stays small
Xdac4 dac4 gate vdd vdd sg13_lv_pmos w=8.32u l=0.26u ng=16 $ 16 fingers, one finger an LSB
Xswitch4 ctl fine_n4 dac4 vdd sg13_lv_pmos w=8u l=0.13u ng=16 $ one 0.5 um finger for each DAC finger, so its drop stays small
Xdac5 dac5 gate vdd vdd sg13_lv_pmos w=16.64u l=0.26u ng=32 $ 32 fingers, one finger an LSB
Xswitch5 ctl fine_n5 dac5 vdd sg13_lv_pmos w=16u l=0.13u ng=32 $ one 0.5 um finger for each DAC finger, so its drop stays small
Xdac6 dac6 gate vdd vdd sg13_lv_pmos w=33.28u l=0.26u ng=64 $ 64 fingers, one finger an LSB
Xswitch6 ctl fine_n6 dac6 vdd sg13_lv_pmos w=32u l=0.13u ng=64 $ one 0.5 um finger for each DAC finger, so its drop stays small
Xdac7 dac7 gate vdd vdd sg13_lv_pmos w=66.56u l=0.26u ng=128 $ 128 fingers, one finger an LSB
Xswitch7 ctl fine_n7 dac7 vdd sg13_lv_pmos w=64u l=0.13u ng=128 $ one 0.5 um finger for each DAC finger, so its drop stays small
Xdac8 dac8 gate vdd vdd sg13_lv_pmos w=133.12u l=0.26u ng=256 $ 256 fingers, one finger an LSB
Xswitch8 ctl fine_n8 dac8 vdd sg13_lv_pmos w=128u l=0.13u ng=256 $ one 0.5 um finger for each DAC finger, so its drop stays small

* Drive the DAC switches
* Each inverter grows with its switch from bit 3, so at the carry from 255 to 256 bit 8 turns on
* as fast as bits 0 to 7 turn off, and ctl does not dip for a period.
Xfine_n0 fine_n0 fine0 vss vss sg13_lv_nmos w=0.5u l=0.13u $ static code inverter
Xfine_p0 fine_n0 fine0 vdd vdd sg13_lv_pmos w=1u l=0.13u $ twice the nmos for an even trip point
Xfine_n1 fine_n1 fine1 vss vss sg13_lv_nmos w=0.5u l=0.13u $ static code inverter
Xfine_p1 fine_n1 fine1 vdd vdd sg13_lv_pmos w=1u l=0.13u $ twice the nmos for an even trip point
Xfine_n2 fine_n2 fine2 vss vss sg13_lv_nmos w=0.5u l=0.13u $ static code inverter
Xfine_p2 fine_n2 fine2 vdd vdd sg13_lv_pmos w=1u l=0.13u $ twice the nmos for an even trip point
Xfine_n3 fine_n3 fine3 vss vss sg13_lv_nmos w=1u l=0.13u $ scaled with its 8-finger switch, so every switch turns in about the same time
Xfine_p3 fine_n3 fine3 vdd vdd sg13_lv_pmos w=2u l=0.13u $ twice the nmos for an even trip point
Xfine_n4 fine_n4 fine4 vss vss sg13_lv_nmos w=2u l=0.13u $ scaled with its 16-finger switch, so every switch turns in about the same time
Xfine_p4 fine_n4 fine4 vdd vdd sg13_lv_pmos w=4u l=0.13u $ twice the nmos for an even trip point
Xfine_n5 fine_n5 fine5 vss vss sg13_lv_nmos w=4u l=0.13u $ scaled with its 32-finger switch, so every switch turns in about the same time
Xfine_p5 fine_n5 fine5 vdd vdd sg13_lv_pmos w=8u l=0.13u $ twice the nmos for an even trip point
Xfine_n6 fine_n6 fine6 vss vss sg13_lv_nmos w=8u l=0.13u ng=2 $ scaled with its 64-finger switch, so every switch turns in about the same time
Xfine_p6 fine_n6 fine6 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=2 $ twice the nmos for an even trip point
Xfine_n7 fine_n7 fine7 vss vss sg13_lv_nmos w=16u l=0.13u ng=4 $ scaled with its 128-finger switch, so every switch turns in about the same time
Xfine_p7 fine_n7 fine7 vdd vdd sg13_lv_pmos w=32u l=0.13u ng=4 $ twice the nmos for an even trip point
Xfine_n8 fine_n8 fine8 vss vss sg13_lv_nmos w=32u l=0.13u ng=8 $ scaled with its 256-finger switch, so every switch turns in about the same time
Xfine_p8 fine_n8 fine8 vdd vdd sg13_lv_pmos w=64u l=0.13u ng=8 $ twice the nmos for an even trip point

* Set the level of the joined band plates
Xmid_source mid gate vdd vdd sg13_lv_pmos w=8.32u l=0.26u ng=16 $ 16 fingers (18.6 uA), so the joined plates settle within tens of ns
Xmid_diode mid mid vss vss sg13_lv_nmos w=8u l=1u ng=2 $ 0.27 to 0.43 V over the corners, low enough for the switch drive

.ends ring_mirror

* Ring with its regulated mirror
* The stages stay in the top cell, so their nodes keep the names that the ring bench probes.
.subckt ring ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 band0 band1 band2 band3
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 ctl i_ring vdd vss

* Regulate the mirror
Xregulator i_ring ctl gate vdd vss ring_regulator
Xmirror ctl i_ring gate mid fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 vdd vss ring_mirror

* Invert the band code
Xband_n0 band_n0 band0 vss vss sg13_lv_nmos w=4u l=0.13u $ wide, so the ripple of the joined plates barely moves the switch gates
Xband_p0 band_n0 band0 vdd vdd sg13_lv_pmos w=8u l=0.13u $ twice the nmos for an even trip point
Xband_n1 band_n1 band1 vss vss sg13_lv_nmos w=4u l=0.13u $ wide, so the ripple of the joined plates barely moves the switch gates
Xband_p1 band_n1 band1 vdd vdd sg13_lv_pmos w=8u l=0.13u $ twice the nmos for an even trip point
Xband_n2 band_n2 band2 vss vss sg13_lv_nmos w=4u l=0.13u $ wide, so the ripple of the joined plates barely moves the switch gates
Xband_p2 band_n2 band2 vdd vdd sg13_lv_pmos w=8u l=0.13u $ twice the nmos for an even trip point
Xband_n3 band_n3 band3 vss vss sg13_lv_nmos w=4u l=0.13u $ wide, so the ripple of the joined plates barely moves the switch gates
Xband_p3 band_n3 band3 vdd vdd sg13_lv_pmos w=8u l=0.13u $ twice the nmos for an even trip point

* Drive the hold gates from ctl
Xgate_n0 gate_n0 band0 vss vss sg13_lv_nmos w=0.5u l=0.13u $ static code inverter
Xgate_p0 gate_n0 band0 ctl ctl sg13_lv_pmos w=1u l=0.13u $ high level of ctl, so an off hold sees little more than ctl
Xgate_n1 gate_n1 band1 vss vss sg13_lv_nmos w=0.5u l=0.13u $ static code inverter
Xgate_p1 gate_n1 band1 ctl ctl sg13_lv_pmos w=1u l=0.13u $ high level of ctl, so an off hold sees little more than ctl
Xgate_n2 gate_n2 band2 vss vss sg13_lv_nmos w=0.5u l=0.13u $ static code inverter
Xgate_p2 gate_n2 band2 ctl ctl sg13_lv_pmos w=1u l=0.13u $ high level of ctl, so an off hold sees little more than ctl
Xgate_n3 gate_n3 band3 vss vss sg13_lv_nmos w=0.5u l=0.13u $ static code inverter
Xgate_p3 gate_n3 band3 ctl ctl sg13_lv_pmos w=1u l=0.13u $ high level of ctl, so an off hold sees little more than ctl

* Delay inverters on the ctl rail
* Output ph(k) inverts ph(k+3), so ph(k) and ph(k+4) form stage k and ph(k+1) lags ph(k) by an eighth of a period.
Xdelay_n0 ph0 ph3 vss vss sg13_lv_nmos w=16u l=0.13u $ wide, so ctl stays low enough for the mirror
Xdelay_p0 ph0 ph3 ctl ctl sg13_lv_pmos w=32u l=0.13u $ twice the nmos for equal rise and fall
Xdelay_n1 ph1 ph4 vss vss sg13_lv_nmos w=16u l=0.13u $ wide, so ctl stays low enough for the mirror
Xdelay_p1 ph1 ph4 ctl ctl sg13_lv_pmos w=32u l=0.13u $ twice the nmos for equal rise and fall
Xdelay_n2 ph2 ph5 vss vss sg13_lv_nmos w=16u l=0.13u $ wide, so ctl stays low enough for the mirror
Xdelay_p2 ph2 ph5 ctl ctl sg13_lv_pmos w=32u l=0.13u $ twice the nmos for equal rise and fall
Xdelay_n3 ph3 ph6 vss vss sg13_lv_nmos w=16u l=0.13u $ wide, so ctl stays low enough for the mirror
Xdelay_p3 ph3 ph6 ctl ctl sg13_lv_pmos w=32u l=0.13u $ twice the nmos for equal rise and fall
Xdelay_n4 ph4 ph7 vss vss sg13_lv_nmos w=16u l=0.13u $ wide, so ctl stays low enough for the mirror
Xdelay_p4 ph4 ph7 ctl ctl sg13_lv_pmos w=32u l=0.13u $ twice the nmos for equal rise and fall
Xdelay_n5 ph5 ph0 vss vss sg13_lv_nmos w=16u l=0.13u $ wide, so ctl stays low enough for the mirror
Xdelay_p5 ph5 ph0 ctl ctl sg13_lv_pmos w=32u l=0.13u $ twice the nmos for equal rise and fall
Xdelay_n6 ph6 ph1 vss vss sg13_lv_nmos w=16u l=0.13u $ wide, so ctl stays low enough for the mirror
Xdelay_p6 ph6 ph1 ctl ctl sg13_lv_pmos w=32u l=0.13u $ twice the nmos for equal rise and fall
Xdelay_n7 ph7 ph2 vss vss sg13_lv_nmos w=16u l=0.13u $ wide, so ctl stays low enough for the mirror
Xdelay_p7 ph7 ph2 ctl ctl sg13_lv_pmos w=32u l=0.13u $ twice the nmos for equal rise and fall

* Hold each pair complementary
* The latches stop the eight inverters from settling into a static pattern, which they could as one even loop.
Xlatch_n0 ph0 ph4 vss vss sg13_lv_nmos w=5.6u l=0.13u $ 0.35 of the delay inverter
Xlatch_p0 ph0 ph4 ctl ctl sg13_lv_pmos w=11.2u l=0.13u $ twice the latch nmos, like the delay pair
Xlatch_n1 ph1 ph5 vss vss sg13_lv_nmos w=5.6u l=0.13u $ 0.35 of the delay inverter
Xlatch_p1 ph1 ph5 ctl ctl sg13_lv_pmos w=11.2u l=0.13u $ twice the latch nmos, like the delay pair
Xlatch_n2 ph2 ph6 vss vss sg13_lv_nmos w=5.6u l=0.13u $ 0.35 of the delay inverter
Xlatch_p2 ph2 ph6 ctl ctl sg13_lv_pmos w=11.2u l=0.13u $ twice the latch nmos, like the delay pair
Xlatch_n3 ph3 ph7 vss vss sg13_lv_nmos w=5.6u l=0.13u $ 0.35 of the delay inverter
Xlatch_p3 ph3 ph7 ctl ctl sg13_lv_pmos w=11.2u l=0.13u $ twice the latch nmos, like the delay pair
Xlatch_n4 ph4 ph0 vss vss sg13_lv_nmos w=5.6u l=0.13u $ 0.35 of the delay inverter
Xlatch_p4 ph4 ph0 ctl ctl sg13_lv_pmos w=11.2u l=0.13u $ twice the latch nmos, like the delay pair
Xlatch_n5 ph5 ph1 vss vss sg13_lv_nmos w=5.6u l=0.13u $ 0.35 of the delay inverter
Xlatch_p5 ph5 ph1 ctl ctl sg13_lv_pmos w=11.2u l=0.13u $ twice the latch nmos, like the delay pair
Xlatch_n6 ph6 ph2 vss vss sg13_lv_nmos w=5.6u l=0.13u $ 0.35 of the delay inverter
Xlatch_p6 ph6 ph2 ctl ctl sg13_lv_pmos w=11.2u l=0.13u $ twice the latch nmos, like the delay pair
Xlatch_n7 ph7 ph3 vss vss sg13_lv_nmos w=5.6u l=0.13u $ 0.35 of the delay inverter
Xlatch_p7 ph7 ph3 ctl ctl sg13_lv_pmos w=11.2u l=0.13u $ twice the latch nmos, like the delay pair

* Fixed load
Xfixed0 ph0 vss cap_cmim w=5u l=5u $ sets the top band with the devices
Xfixed1 ph1 vss cap_cmim w=5u l=5u $ sets the top band with the devices
Xfixed2 ph2 vss cap_cmim w=5u l=5u $ sets the top band with the devices
Xfixed3 ph3 vss cap_cmim w=5u l=5u $ sets the top band with the devices
Xfixed4 ph4 vss cap_cmim w=5u l=5u $ sets the top band with the devices
Xfixed5 ph5 vss cap_cmim w=5u l=5u $ sets the top band with the devices
Xfixed6 ph6 vss cap_cmim w=5u l=5u $ sets the top band with the devices
Xfixed7 ph7 vss cap_cmim w=5u l=5u $ sets the top band with the devices

* Switched band loads, a set bit removes its load
* Each bit joins the bottom plates of a stage's two outputs through one switch. The outputs move in
* opposite directions, so the joined plates stay near mid-swing, where a weak tie to mid holds them,
* while a plate switched to vss dips below it on every edge. A set bit opens the switch and turns on
* a weak PMOS from each open plate to its own output, so the open plate follows the output inside the
* rails. An off hold has its gate and its well on ctl, so none of its pairs sees much more than ctl.
Xload0_0 ph0 bottom0_0 cap_cmim w=3.152u l=3.152u $ 1 unit, binary
Xload4_0 ph4 bottom4_0 cap_cmim w=3.152u l=3.152u $ 1 unit, binary
Xswitch0_0 bottom0_0 band_n0 bottom4_0 vss sg13_lv_nmos w=3u l=0.13u ng=1 $ on-resistance far below the stage delay with the plates at mid-swing
Xtie0_0 bottom0_0 band_n0 mid vss sg13_lv_nmos w=0.15u l=1u ng=1 $ weak, so the swing of the joined plates loses little into mid
Xhold0_0 bottom0_0 gate_n0 ph0 ctl sg13_lv_pmos w=0.15u l=1u ng=1 $ weak, yet strong enough to lift an open plate to the top of the swing
Xhold4_0 bottom4_0 gate_n0 ph4 ctl sg13_lv_pmos w=0.15u l=1u ng=1 $ weak, yet strong enough to lift an open plate to the top of the swing
Xload0_1 ph0 bottom0_1 cap_cmim w=4.458u l=4.458u $ 2 units, binary
Xload4_1 ph4 bottom4_1 cap_cmim w=4.458u l=4.458u $ 2 units, binary
Xswitch0_1 bottom0_1 band_n1 bottom4_1 vss sg13_lv_nmos w=6u l=0.13u ng=1 $ on-resistance far below the stage delay with the plates at mid-swing
Xtie0_1 bottom0_1 band_n1 mid vss sg13_lv_nmos w=0.15u l=1u ng=1 $ weak, so the swing of the joined plates loses little into mid
Xhold0_1 bottom0_1 gate_n1 ph0 ctl sg13_lv_pmos w=0.15u l=1u ng=1 $ weak, yet strong enough to lift an open plate to the top of the swing
Xhold4_1 bottom4_1 gate_n1 ph4 ctl sg13_lv_pmos w=0.15u l=1u ng=1 $ weak, yet strong enough to lift an open plate to the top of the swing
Xload0_2 ph0 bottom0_2 cap_cmim w=6.304u l=6.304u $ 4 units, binary
Xload4_2 ph4 bottom4_2 cap_cmim w=6.304u l=6.304u $ 4 units, binary
Xswitch0_2 bottom0_2 band_n2 bottom4_2 vss sg13_lv_nmos w=12u l=0.13u ng=2 $ on-resistance far below the stage delay with the plates at mid-swing
Xtie0_2 bottom0_2 band_n2 mid vss sg13_lv_nmos w=0.15u l=1u ng=1 $ weak, so the swing of the joined plates loses little into mid
Xhold0_2 bottom0_2 gate_n2 ph0 ctl sg13_lv_pmos w=0.15u l=1u ng=1 $ weak, yet strong enough to lift an open plate to the top of the swing
Xhold4_2 bottom4_2 gate_n2 ph4 ctl sg13_lv_pmos w=0.15u l=1u ng=1 $ weak, yet strong enough to lift an open plate to the top of the swing
Xload0_3 ph0 bottom0_3 cap_cmim w=8.915u l=8.915u $ 8 units, binary
Xload4_3 ph4 bottom4_3 cap_cmim w=8.915u l=8.915u $ 8 units, binary
Xswitch0_3 bottom0_3 band_n3 bottom4_3 vss sg13_lv_nmos w=24u l=0.13u ng=4 $ on-resistance far below the stage delay with the plates at mid-swing
Xtie0_3 bottom0_3 band_n3 mid vss sg13_lv_nmos w=0.15u l=1u ng=1 $ weak, so the swing of the joined plates loses little into mid
Xhold0_3 bottom0_3 gate_n3 ph0 ctl sg13_lv_pmos w=0.15u l=1u ng=1 $ weak, yet strong enough to lift an open plate to the top of the swing
Xhold4_3 bottom4_3 gate_n3 ph4 ctl sg13_lv_pmos w=0.15u l=1u ng=1 $ weak, yet strong enough to lift an open plate to the top of the swing
Xload1_0 ph1 bottom1_0 cap_cmim w=3.152u l=3.152u $ 1 unit, binary
Xload5_0 ph5 bottom5_0 cap_cmim w=3.152u l=3.152u $ 1 unit, binary
Xswitch1_0 bottom1_0 band_n0 bottom5_0 vss sg13_lv_nmos w=3u l=0.13u ng=1 $ on-resistance far below the stage delay with the plates at mid-swing
Xtie1_0 bottom1_0 band_n0 mid vss sg13_lv_nmos w=0.15u l=1u ng=1 $ weak, so the swing of the joined plates loses little into mid
Xhold1_0 bottom1_0 gate_n0 ph1 ctl sg13_lv_pmos w=0.15u l=1u ng=1 $ weak, yet strong enough to lift an open plate to the top of the swing
Xhold5_0 bottom5_0 gate_n0 ph5 ctl sg13_lv_pmos w=0.15u l=1u ng=1 $ weak, yet strong enough to lift an open plate to the top of the swing
Xload1_1 ph1 bottom1_1 cap_cmim w=4.458u l=4.458u $ 2 units, binary
Xload5_1 ph5 bottom5_1 cap_cmim w=4.458u l=4.458u $ 2 units, binary
Xswitch1_1 bottom1_1 band_n1 bottom5_1 vss sg13_lv_nmos w=6u l=0.13u ng=1 $ on-resistance far below the stage delay with the plates at mid-swing
Xtie1_1 bottom1_1 band_n1 mid vss sg13_lv_nmos w=0.15u l=1u ng=1 $ weak, so the swing of the joined plates loses little into mid
Xhold1_1 bottom1_1 gate_n1 ph1 ctl sg13_lv_pmos w=0.15u l=1u ng=1 $ weak, yet strong enough to lift an open plate to the top of the swing
Xhold5_1 bottom5_1 gate_n1 ph5 ctl sg13_lv_pmos w=0.15u l=1u ng=1 $ weak, yet strong enough to lift an open plate to the top of the swing
Xload1_2 ph1 bottom1_2 cap_cmim w=6.304u l=6.304u $ 4 units, binary
Xload5_2 ph5 bottom5_2 cap_cmim w=6.304u l=6.304u $ 4 units, binary
Xswitch1_2 bottom1_2 band_n2 bottom5_2 vss sg13_lv_nmos w=12u l=0.13u ng=2 $ on-resistance far below the stage delay with the plates at mid-swing
Xtie1_2 bottom1_2 band_n2 mid vss sg13_lv_nmos w=0.15u l=1u ng=1 $ weak, so the swing of the joined plates loses little into mid
Xhold1_2 bottom1_2 gate_n2 ph1 ctl sg13_lv_pmos w=0.15u l=1u ng=1 $ weak, yet strong enough to lift an open plate to the top of the swing
Xhold5_2 bottom5_2 gate_n2 ph5 ctl sg13_lv_pmos w=0.15u l=1u ng=1 $ weak, yet strong enough to lift an open plate to the top of the swing
Xload1_3 ph1 bottom1_3 cap_cmim w=8.915u l=8.915u $ 8 units, binary
Xload5_3 ph5 bottom5_3 cap_cmim w=8.915u l=8.915u $ 8 units, binary
Xswitch1_3 bottom1_3 band_n3 bottom5_3 vss sg13_lv_nmos w=24u l=0.13u ng=4 $ on-resistance far below the stage delay with the plates at mid-swing
Xtie1_3 bottom1_3 band_n3 mid vss sg13_lv_nmos w=0.15u l=1u ng=1 $ weak, so the swing of the joined plates loses little into mid
Xhold1_3 bottom1_3 gate_n3 ph1 ctl sg13_lv_pmos w=0.15u l=1u ng=1 $ weak, yet strong enough to lift an open plate to the top of the swing
Xhold5_3 bottom5_3 gate_n3 ph5 ctl sg13_lv_pmos w=0.15u l=1u ng=1 $ weak, yet strong enough to lift an open plate to the top of the swing
Xload2_0 ph2 bottom2_0 cap_cmim w=3.152u l=3.152u $ 1 unit, binary
Xload6_0 ph6 bottom6_0 cap_cmim w=3.152u l=3.152u $ 1 unit, binary
Xswitch2_0 bottom2_0 band_n0 bottom6_0 vss sg13_lv_nmos w=3u l=0.13u ng=1 $ on-resistance far below the stage delay with the plates at mid-swing
Xtie2_0 bottom2_0 band_n0 mid vss sg13_lv_nmos w=0.15u l=1u ng=1 $ weak, so the swing of the joined plates loses little into mid
Xhold2_0 bottom2_0 gate_n0 ph2 ctl sg13_lv_pmos w=0.15u l=1u ng=1 $ weak, yet strong enough to lift an open plate to the top of the swing
Xhold6_0 bottom6_0 gate_n0 ph6 ctl sg13_lv_pmos w=0.15u l=1u ng=1 $ weak, yet strong enough to lift an open plate to the top of the swing
Xload2_1 ph2 bottom2_1 cap_cmim w=4.458u l=4.458u $ 2 units, binary
Xload6_1 ph6 bottom6_1 cap_cmim w=4.458u l=4.458u $ 2 units, binary
Xswitch2_1 bottom2_1 band_n1 bottom6_1 vss sg13_lv_nmos w=6u l=0.13u ng=1 $ on-resistance far below the stage delay with the plates at mid-swing
Xtie2_1 bottom2_1 band_n1 mid vss sg13_lv_nmos w=0.15u l=1u ng=1 $ weak, so the swing of the joined plates loses little into mid
Xhold2_1 bottom2_1 gate_n1 ph2 ctl sg13_lv_pmos w=0.15u l=1u ng=1 $ weak, yet strong enough to lift an open plate to the top of the swing
Xhold6_1 bottom6_1 gate_n1 ph6 ctl sg13_lv_pmos w=0.15u l=1u ng=1 $ weak, yet strong enough to lift an open plate to the top of the swing
Xload2_2 ph2 bottom2_2 cap_cmim w=6.304u l=6.304u $ 4 units, binary
Xload6_2 ph6 bottom6_2 cap_cmim w=6.304u l=6.304u $ 4 units, binary
Xswitch2_2 bottom2_2 band_n2 bottom6_2 vss sg13_lv_nmos w=12u l=0.13u ng=2 $ on-resistance far below the stage delay with the plates at mid-swing
Xtie2_2 bottom2_2 band_n2 mid vss sg13_lv_nmos w=0.15u l=1u ng=1 $ weak, so the swing of the joined plates loses little into mid
Xhold2_2 bottom2_2 gate_n2 ph2 ctl sg13_lv_pmos w=0.15u l=1u ng=1 $ weak, yet strong enough to lift an open plate to the top of the swing
Xhold6_2 bottom6_2 gate_n2 ph6 ctl sg13_lv_pmos w=0.15u l=1u ng=1 $ weak, yet strong enough to lift an open plate to the top of the swing
Xload2_3 ph2 bottom2_3 cap_cmim w=8.915u l=8.915u $ 8 units, binary
Xload6_3 ph6 bottom6_3 cap_cmim w=8.915u l=8.915u $ 8 units, binary
Xswitch2_3 bottom2_3 band_n3 bottom6_3 vss sg13_lv_nmos w=24u l=0.13u ng=4 $ on-resistance far below the stage delay with the plates at mid-swing
Xtie2_3 bottom2_3 band_n3 mid vss sg13_lv_nmos w=0.15u l=1u ng=1 $ weak, so the swing of the joined plates loses little into mid
Xhold2_3 bottom2_3 gate_n3 ph2 ctl sg13_lv_pmos w=0.15u l=1u ng=1 $ weak, yet strong enough to lift an open plate to the top of the swing
Xhold6_3 bottom6_3 gate_n3 ph6 ctl sg13_lv_pmos w=0.15u l=1u ng=1 $ weak, yet strong enough to lift an open plate to the top of the swing
Xload3_0 ph3 bottom3_0 cap_cmim w=3.152u l=3.152u $ 1 unit, binary
Xload7_0 ph7 bottom7_0 cap_cmim w=3.152u l=3.152u $ 1 unit, binary
Xswitch3_0 bottom3_0 band_n0 bottom7_0 vss sg13_lv_nmos w=3u l=0.13u ng=1 $ on-resistance far below the stage delay with the plates at mid-swing
Xtie3_0 bottom3_0 band_n0 mid vss sg13_lv_nmos w=0.15u l=1u ng=1 $ weak, so the swing of the joined plates loses little into mid
Xhold3_0 bottom3_0 gate_n0 ph3 ctl sg13_lv_pmos w=0.15u l=1u ng=1 $ weak, yet strong enough to lift an open plate to the top of the swing
Xhold7_0 bottom7_0 gate_n0 ph7 ctl sg13_lv_pmos w=0.15u l=1u ng=1 $ weak, yet strong enough to lift an open plate to the top of the swing
Xload3_1 ph3 bottom3_1 cap_cmim w=4.458u l=4.458u $ 2 units, binary
Xload7_1 ph7 bottom7_1 cap_cmim w=4.458u l=4.458u $ 2 units, binary
Xswitch3_1 bottom3_1 band_n1 bottom7_1 vss sg13_lv_nmos w=6u l=0.13u ng=1 $ on-resistance far below the stage delay with the plates at mid-swing
Xtie3_1 bottom3_1 band_n1 mid vss sg13_lv_nmos w=0.15u l=1u ng=1 $ weak, so the swing of the joined plates loses little into mid
Xhold3_1 bottom3_1 gate_n1 ph3 ctl sg13_lv_pmos w=0.15u l=1u ng=1 $ weak, yet strong enough to lift an open plate to the top of the swing
Xhold7_1 bottom7_1 gate_n1 ph7 ctl sg13_lv_pmos w=0.15u l=1u ng=1 $ weak, yet strong enough to lift an open plate to the top of the swing
Xload3_2 ph3 bottom3_2 cap_cmim w=6.304u l=6.304u $ 4 units, binary
Xload7_2 ph7 bottom7_2 cap_cmim w=6.304u l=6.304u $ 4 units, binary
Xswitch3_2 bottom3_2 band_n2 bottom7_2 vss sg13_lv_nmos w=12u l=0.13u ng=2 $ on-resistance far below the stage delay with the plates at mid-swing
Xtie3_2 bottom3_2 band_n2 mid vss sg13_lv_nmos w=0.15u l=1u ng=1 $ weak, so the swing of the joined plates loses little into mid
Xhold3_2 bottom3_2 gate_n2 ph3 ctl sg13_lv_pmos w=0.15u l=1u ng=1 $ weak, yet strong enough to lift an open plate to the top of the swing
Xhold7_2 bottom7_2 gate_n2 ph7 ctl sg13_lv_pmos w=0.15u l=1u ng=1 $ weak, yet strong enough to lift an open plate to the top of the swing
Xload3_3 ph3 bottom3_3 cap_cmim w=8.915u l=8.915u $ 8 units, binary
Xload7_3 ph7 bottom7_3 cap_cmim w=8.915u l=8.915u $ 8 units, binary
Xswitch3_3 bottom3_3 band_n3 bottom7_3 vss sg13_lv_nmos w=24u l=0.13u ng=4 $ on-resistance far below the stage delay with the plates at mid-swing
Xtie3_3 bottom3_3 band_n3 mid vss sg13_lv_nmos w=0.15u l=1u ng=1 $ weak, so the swing of the joined plates loses little into mid
Xhold3_3 bottom3_3 gate_n3 ph3 ctl sg13_lv_pmos w=0.15u l=1u ng=1 $ weak, yet strong enough to lift an open plate to the top of the swing
Xhold7_3 bottom7_3 gate_n3 ph7 ctl sg13_lv_pmos w=0.15u l=1u ng=1 $ weak, yet strong enough to lift an open plate to the top of the swing
.ends ring
