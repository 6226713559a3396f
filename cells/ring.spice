* Ring oscillator
.subckt ring ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 band0 band1 band2 band3
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 ctl i_ring vdd vss

* Mirror the bias current onto ctl
Xref i_ring i_ring vdd vdd sg13_lv_pmos w=5.72u l=0.26u ng=11 $ 22 units share the 50 uA, 2.273 uA a unit
Xbase ctl i_ring vdd vdd sg13_lv_pmos w=117.52u l=0.26u ng=45 $ 452 units, the base current at fine code 0

* Add the fine DAC
Xdac0 dac0 i_ring vdd vdd sg13_lv_pmos w=0.26u l=0.26u ng=1 $ 1 unit
Xswitch0 ctl fine_n0 dac0 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ twice the DAC width, so its drop stays small
Xdac1 dac1 i_ring vdd vdd sg13_lv_pmos w=0.52u l=0.26u ng=1 $ 2 units
Xswitch1 ctl fine_n1 dac1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ twice the DAC width, so its drop stays small
Xdac2 dac2 i_ring vdd vdd sg13_lv_pmos w=1.04u l=0.26u ng=1 $ 4 units
Xswitch2 ctl fine_n2 dac2 vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ twice the DAC width, so its drop stays small
Xdac3 dac3 i_ring vdd vdd sg13_lv_pmos w=2.08u l=0.26u ng=2 $ 8 units
Xswitch3 ctl fine_n3 dac3 vdd sg13_lv_pmos w=4u l=0.13u ng=1 $ twice the DAC width, so its drop stays small
Xdac4 dac4 i_ring vdd vdd sg13_lv_pmos w=4.16u l=0.26u ng=4 $ 16 units
Xswitch4 ctl fine_n4 dac4 vdd sg13_lv_pmos w=8u l=0.13u ng=2 $ twice the DAC width, so its drop stays small
Xdac5 dac5 i_ring vdd vdd sg13_lv_pmos w=8.32u l=0.26u ng=8 $ 32 units
Xswitch5 ctl fine_n5 dac5 vdd sg13_lv_pmos w=16u l=0.13u ng=4 $ twice the DAC width, so its drop stays small
Xdac6 dac6 i_ring vdd vdd sg13_lv_pmos w=16.64u l=0.26u ng=16 $ 64 units
Xswitch6 ctl fine_n6 dac6 vdd sg13_lv_pmos w=32u l=0.13u ng=8 $ twice the DAC width, so its drop stays small
Xfine_n0 fine_n0 fine0 vss vss sg13_lv_nmos w=0.5u l=0.13u $ static code inverter
Xfine_p0 fine_n0 fine0 vdd vdd sg13_lv_pmos w=1u l=0.13u $ twice the nmos for an even trip point
Xfine_n1 fine_n1 fine1 vss vss sg13_lv_nmos w=0.5u l=0.13u $ static code inverter
Xfine_p1 fine_n1 fine1 vdd vdd sg13_lv_pmos w=1u l=0.13u $ twice the nmos for an even trip point
Xfine_n2 fine_n2 fine2 vss vss sg13_lv_nmos w=0.5u l=0.13u $ static code inverter
Xfine_p2 fine_n2 fine2 vdd vdd sg13_lv_pmos w=1u l=0.13u $ twice the nmos for an even trip point
Xfine_n3 fine_n3 fine3 vss vss sg13_lv_nmos w=0.5u l=0.13u $ static code inverter
Xfine_p3 fine_n3 fine3 vdd vdd sg13_lv_pmos w=1u l=0.13u $ twice the nmos for an even trip point
Xfine_n4 fine_n4 fine4 vss vss sg13_lv_nmos w=0.5u l=0.13u $ static code inverter
Xfine_p4 fine_n4 fine4 vdd vdd sg13_lv_pmos w=1u l=0.13u $ twice the nmos for an even trip point
Xfine_n5 fine_n5 fine5 vss vss sg13_lv_nmos w=0.5u l=0.13u $ static code inverter
Xfine_p5 fine_n5 fine5 vdd vdd sg13_lv_pmos w=1u l=0.13u $ twice the nmos for an even trip point
Xfine_n6 fine_n6 fine6 vss vss sg13_lv_nmos w=0.5u l=0.13u $ static code inverter
Xfine_p6 fine_n6 fine6 vdd vdd sg13_lv_pmos w=1u l=0.13u $ twice the nmos for an even trip point

* Invert the band code
Xband_n0 band_n0 band0 vss vss sg13_lv_nmos w=1u l=0.13u $ drives the switch gates of one bit
Xband_p0 band_n0 band0 vdd vdd sg13_lv_pmos w=2u l=0.13u $ twice the nmos for an even trip point
Xband_n1 band_n1 band1 vss vss sg13_lv_nmos w=1u l=0.13u $ drives the switch gates of one bit
Xband_p1 band_n1 band1 vdd vdd sg13_lv_pmos w=2u l=0.13u $ twice the nmos for an even trip point
Xband_n2 band_n2 band2 vss vss sg13_lv_nmos w=1u l=0.13u $ drives the switch gates of one bit
Xband_p2 band_n2 band2 vdd vdd sg13_lv_pmos w=2u l=0.13u $ twice the nmos for an even trip point
Xband_n3 band_n3 band3 vss vss sg13_lv_nmos w=1u l=0.13u $ drives the switch gates of one bit
Xband_p3 band_n3 band3 vdd vdd sg13_lv_pmos w=2u l=0.13u $ twice the nmos for an even trip point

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
* A set bit also holds its open bottom plates near vdd through a weak PMOS. Without that path the
* switch junction forward-biases on the low swing and the plate level drifts for microseconds.
Xload0_0 ph0 bottom0_0 cap_cmim w=3.3u l=3.3u $ 1 unit
Xswitch0_0 bottom0_0 band_n0 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 $ on-resistance far below the stage delay
Xhold0_0 bottom0_0 band_n0 vdd vdd sg13_lv_pmos w=0.15u l=3u ng=1 $ weak, so its loss barely slows the ring, strong enough to settle the plate in a few ns
Xload0_1 ph0 bottom0_1 cap_cmim w=4.608u l=4.608u $ 1.95 units, short of binary because the hold adds to a set bit
Xswitch0_1 bottom0_1 band_n1 vss vss sg13_lv_nmos w=6u l=0.13u ng=1 $ on-resistance far below the stage delay
Xhold0_1 bottom0_1 band_n1 vdd vdd sg13_lv_pmos w=0.15u l=3u ng=1 $ weak, so its loss barely slows the ring, strong enough to settle the plate in a few ns
Xload0_2 ph0 bottom0_2 cap_cmim w=6.433u l=6.433u $ 3.8 units, short of binary because the hold adds to a set bit
Xswitch0_2 bottom0_2 band_n2 vss vss sg13_lv_nmos w=12u l=0.13u ng=2 $ on-resistance far below the stage delay
Xhold0_2 bottom0_2 band_n2 vdd vdd sg13_lv_pmos w=0.15u l=3u ng=1 $ weak, so its loss barely slows the ring, strong enough to settle the plate in a few ns
Xload0_3 ph0 bottom0_3 cap_cmim w=9.127u l=9.127u $ 7.65 units, short of binary because the hold adds to a set bit
Xswitch0_3 bottom0_3 band_n3 vss vss sg13_lv_nmos w=24u l=0.13u ng=4 $ on-resistance far below the stage delay
Xhold0_3 bottom0_3 band_n3 vdd vdd sg13_lv_pmos w=0.15u l=3u ng=1 $ weak, so its loss barely slows the ring, strong enough to settle the plate in a few ns
Xload1_0 ph1 bottom1_0 cap_cmim w=3.3u l=3.3u $ 1 unit
Xswitch1_0 bottom1_0 band_n0 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 $ on-resistance far below the stage delay
Xhold1_0 bottom1_0 band_n0 vdd vdd sg13_lv_pmos w=0.15u l=3u ng=1 $ weak, so its loss barely slows the ring, strong enough to settle the plate in a few ns
Xload1_1 ph1 bottom1_1 cap_cmim w=4.608u l=4.608u $ 1.95 units, short of binary because the hold adds to a set bit
Xswitch1_1 bottom1_1 band_n1 vss vss sg13_lv_nmos w=6u l=0.13u ng=1 $ on-resistance far below the stage delay
Xhold1_1 bottom1_1 band_n1 vdd vdd sg13_lv_pmos w=0.15u l=3u ng=1 $ weak, so its loss barely slows the ring, strong enough to settle the plate in a few ns
Xload1_2 ph1 bottom1_2 cap_cmim w=6.433u l=6.433u $ 3.8 units, short of binary because the hold adds to a set bit
Xswitch1_2 bottom1_2 band_n2 vss vss sg13_lv_nmos w=12u l=0.13u ng=2 $ on-resistance far below the stage delay
Xhold1_2 bottom1_2 band_n2 vdd vdd sg13_lv_pmos w=0.15u l=3u ng=1 $ weak, so its loss barely slows the ring, strong enough to settle the plate in a few ns
Xload1_3 ph1 bottom1_3 cap_cmim w=9.127u l=9.127u $ 7.65 units, short of binary because the hold adds to a set bit
Xswitch1_3 bottom1_3 band_n3 vss vss sg13_lv_nmos w=24u l=0.13u ng=4 $ on-resistance far below the stage delay
Xhold1_3 bottom1_3 band_n3 vdd vdd sg13_lv_pmos w=0.15u l=3u ng=1 $ weak, so its loss barely slows the ring, strong enough to settle the plate in a few ns
Xload2_0 ph2 bottom2_0 cap_cmim w=3.3u l=3.3u $ 1 unit
Xswitch2_0 bottom2_0 band_n0 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 $ on-resistance far below the stage delay
Xhold2_0 bottom2_0 band_n0 vdd vdd sg13_lv_pmos w=0.15u l=3u ng=1 $ weak, so its loss barely slows the ring, strong enough to settle the plate in a few ns
Xload2_1 ph2 bottom2_1 cap_cmim w=4.608u l=4.608u $ 1.95 units, short of binary because the hold adds to a set bit
Xswitch2_1 bottom2_1 band_n1 vss vss sg13_lv_nmos w=6u l=0.13u ng=1 $ on-resistance far below the stage delay
Xhold2_1 bottom2_1 band_n1 vdd vdd sg13_lv_pmos w=0.15u l=3u ng=1 $ weak, so its loss barely slows the ring, strong enough to settle the plate in a few ns
Xload2_2 ph2 bottom2_2 cap_cmim w=6.433u l=6.433u $ 3.8 units, short of binary because the hold adds to a set bit
Xswitch2_2 bottom2_2 band_n2 vss vss sg13_lv_nmos w=12u l=0.13u ng=2 $ on-resistance far below the stage delay
Xhold2_2 bottom2_2 band_n2 vdd vdd sg13_lv_pmos w=0.15u l=3u ng=1 $ weak, so its loss barely slows the ring, strong enough to settle the plate in a few ns
Xload2_3 ph2 bottom2_3 cap_cmim w=9.127u l=9.127u $ 7.65 units, short of binary because the hold adds to a set bit
Xswitch2_3 bottom2_3 band_n3 vss vss sg13_lv_nmos w=24u l=0.13u ng=4 $ on-resistance far below the stage delay
Xhold2_3 bottom2_3 band_n3 vdd vdd sg13_lv_pmos w=0.15u l=3u ng=1 $ weak, so its loss barely slows the ring, strong enough to settle the plate in a few ns
Xload3_0 ph3 bottom3_0 cap_cmim w=3.3u l=3.3u $ 1 unit
Xswitch3_0 bottom3_0 band_n0 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 $ on-resistance far below the stage delay
Xhold3_0 bottom3_0 band_n0 vdd vdd sg13_lv_pmos w=0.15u l=3u ng=1 $ weak, so its loss barely slows the ring, strong enough to settle the plate in a few ns
Xload3_1 ph3 bottom3_1 cap_cmim w=4.608u l=4.608u $ 1.95 units, short of binary because the hold adds to a set bit
Xswitch3_1 bottom3_1 band_n1 vss vss sg13_lv_nmos w=6u l=0.13u ng=1 $ on-resistance far below the stage delay
Xhold3_1 bottom3_1 band_n1 vdd vdd sg13_lv_pmos w=0.15u l=3u ng=1 $ weak, so its loss barely slows the ring, strong enough to settle the plate in a few ns
Xload3_2 ph3 bottom3_2 cap_cmim w=6.433u l=6.433u $ 3.8 units, short of binary because the hold adds to a set bit
Xswitch3_2 bottom3_2 band_n2 vss vss sg13_lv_nmos w=12u l=0.13u ng=2 $ on-resistance far below the stage delay
Xhold3_2 bottom3_2 band_n2 vdd vdd sg13_lv_pmos w=0.15u l=3u ng=1 $ weak, so its loss barely slows the ring, strong enough to settle the plate in a few ns
Xload3_3 ph3 bottom3_3 cap_cmim w=9.127u l=9.127u $ 7.65 units, short of binary because the hold adds to a set bit
Xswitch3_3 bottom3_3 band_n3 vss vss sg13_lv_nmos w=24u l=0.13u ng=4 $ on-resistance far below the stage delay
Xhold3_3 bottom3_3 band_n3 vdd vdd sg13_lv_pmos w=0.15u l=3u ng=1 $ weak, so its loss barely slows the ring, strong enough to settle the plate in a few ns
Xload4_0 ph4 bottom4_0 cap_cmim w=3.3u l=3.3u $ 1 unit
Xswitch4_0 bottom4_0 band_n0 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 $ on-resistance far below the stage delay
Xhold4_0 bottom4_0 band_n0 vdd vdd sg13_lv_pmos w=0.15u l=3u ng=1 $ weak, so its loss barely slows the ring, strong enough to settle the plate in a few ns
Xload4_1 ph4 bottom4_1 cap_cmim w=4.608u l=4.608u $ 1.95 units, short of binary because the hold adds to a set bit
Xswitch4_1 bottom4_1 band_n1 vss vss sg13_lv_nmos w=6u l=0.13u ng=1 $ on-resistance far below the stage delay
Xhold4_1 bottom4_1 band_n1 vdd vdd sg13_lv_pmos w=0.15u l=3u ng=1 $ weak, so its loss barely slows the ring, strong enough to settle the plate in a few ns
Xload4_2 ph4 bottom4_2 cap_cmim w=6.433u l=6.433u $ 3.8 units, short of binary because the hold adds to a set bit
Xswitch4_2 bottom4_2 band_n2 vss vss sg13_lv_nmos w=12u l=0.13u ng=2 $ on-resistance far below the stage delay
Xhold4_2 bottom4_2 band_n2 vdd vdd sg13_lv_pmos w=0.15u l=3u ng=1 $ weak, so its loss barely slows the ring, strong enough to settle the plate in a few ns
Xload4_3 ph4 bottom4_3 cap_cmim w=9.127u l=9.127u $ 7.65 units, short of binary because the hold adds to a set bit
Xswitch4_3 bottom4_3 band_n3 vss vss sg13_lv_nmos w=24u l=0.13u ng=4 $ on-resistance far below the stage delay
Xhold4_3 bottom4_3 band_n3 vdd vdd sg13_lv_pmos w=0.15u l=3u ng=1 $ weak, so its loss barely slows the ring, strong enough to settle the plate in a few ns
Xload5_0 ph5 bottom5_0 cap_cmim w=3.3u l=3.3u $ 1 unit
Xswitch5_0 bottom5_0 band_n0 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 $ on-resistance far below the stage delay
Xhold5_0 bottom5_0 band_n0 vdd vdd sg13_lv_pmos w=0.15u l=3u ng=1 $ weak, so its loss barely slows the ring, strong enough to settle the plate in a few ns
Xload5_1 ph5 bottom5_1 cap_cmim w=4.608u l=4.608u $ 1.95 units, short of binary because the hold adds to a set bit
Xswitch5_1 bottom5_1 band_n1 vss vss sg13_lv_nmos w=6u l=0.13u ng=1 $ on-resistance far below the stage delay
Xhold5_1 bottom5_1 band_n1 vdd vdd sg13_lv_pmos w=0.15u l=3u ng=1 $ weak, so its loss barely slows the ring, strong enough to settle the plate in a few ns
Xload5_2 ph5 bottom5_2 cap_cmim w=6.433u l=6.433u $ 3.8 units, short of binary because the hold adds to a set bit
Xswitch5_2 bottom5_2 band_n2 vss vss sg13_lv_nmos w=12u l=0.13u ng=2 $ on-resistance far below the stage delay
Xhold5_2 bottom5_2 band_n2 vdd vdd sg13_lv_pmos w=0.15u l=3u ng=1 $ weak, so its loss barely slows the ring, strong enough to settle the plate in a few ns
Xload5_3 ph5 bottom5_3 cap_cmim w=9.127u l=9.127u $ 7.65 units, short of binary because the hold adds to a set bit
Xswitch5_3 bottom5_3 band_n3 vss vss sg13_lv_nmos w=24u l=0.13u ng=4 $ on-resistance far below the stage delay
Xhold5_3 bottom5_3 band_n3 vdd vdd sg13_lv_pmos w=0.15u l=3u ng=1 $ weak, so its loss barely slows the ring, strong enough to settle the plate in a few ns
Xload6_0 ph6 bottom6_0 cap_cmim w=3.3u l=3.3u $ 1 unit
Xswitch6_0 bottom6_0 band_n0 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 $ on-resistance far below the stage delay
Xhold6_0 bottom6_0 band_n0 vdd vdd sg13_lv_pmos w=0.15u l=3u ng=1 $ weak, so its loss barely slows the ring, strong enough to settle the plate in a few ns
Xload6_1 ph6 bottom6_1 cap_cmim w=4.608u l=4.608u $ 1.95 units, short of binary because the hold adds to a set bit
Xswitch6_1 bottom6_1 band_n1 vss vss sg13_lv_nmos w=6u l=0.13u ng=1 $ on-resistance far below the stage delay
Xhold6_1 bottom6_1 band_n1 vdd vdd sg13_lv_pmos w=0.15u l=3u ng=1 $ weak, so its loss barely slows the ring, strong enough to settle the plate in a few ns
Xload6_2 ph6 bottom6_2 cap_cmim w=6.433u l=6.433u $ 3.8 units, short of binary because the hold adds to a set bit
Xswitch6_2 bottom6_2 band_n2 vss vss sg13_lv_nmos w=12u l=0.13u ng=2 $ on-resistance far below the stage delay
Xhold6_2 bottom6_2 band_n2 vdd vdd sg13_lv_pmos w=0.15u l=3u ng=1 $ weak, so its loss barely slows the ring, strong enough to settle the plate in a few ns
Xload6_3 ph6 bottom6_3 cap_cmim w=9.127u l=9.127u $ 7.65 units, short of binary because the hold adds to a set bit
Xswitch6_3 bottom6_3 band_n3 vss vss sg13_lv_nmos w=24u l=0.13u ng=4 $ on-resistance far below the stage delay
Xhold6_3 bottom6_3 band_n3 vdd vdd sg13_lv_pmos w=0.15u l=3u ng=1 $ weak, so its loss barely slows the ring, strong enough to settle the plate in a few ns
Xload7_0 ph7 bottom7_0 cap_cmim w=3.3u l=3.3u $ 1 unit
Xswitch7_0 bottom7_0 band_n0 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 $ on-resistance far below the stage delay
Xhold7_0 bottom7_0 band_n0 vdd vdd sg13_lv_pmos w=0.15u l=3u ng=1 $ weak, so its loss barely slows the ring, strong enough to settle the plate in a few ns
Xload7_1 ph7 bottom7_1 cap_cmim w=4.608u l=4.608u $ 1.95 units, short of binary because the hold adds to a set bit
Xswitch7_1 bottom7_1 band_n1 vss vss sg13_lv_nmos w=6u l=0.13u ng=1 $ on-resistance far below the stage delay
Xhold7_1 bottom7_1 band_n1 vdd vdd sg13_lv_pmos w=0.15u l=3u ng=1 $ weak, so its loss barely slows the ring, strong enough to settle the plate in a few ns
Xload7_2 ph7 bottom7_2 cap_cmim w=6.433u l=6.433u $ 3.8 units, short of binary because the hold adds to a set bit
Xswitch7_2 bottom7_2 band_n2 vss vss sg13_lv_nmos w=12u l=0.13u ng=2 $ on-resistance far below the stage delay
Xhold7_2 bottom7_2 band_n2 vdd vdd sg13_lv_pmos w=0.15u l=3u ng=1 $ weak, so its loss barely slows the ring, strong enough to settle the plate in a few ns
Xload7_3 ph7 bottom7_3 cap_cmim w=9.127u l=9.127u $ 7.65 units, short of binary because the hold adds to a set bit
Xswitch7_3 bottom7_3 band_n3 vss vss sg13_lv_nmos w=24u l=0.13u ng=4 $ on-resistance far below the stage delay
Xhold7_3 bottom7_3 band_n3 vdd vdd sg13_lv_pmos w=0.15u l=3u ng=1 $ weak, so its loss barely slows the ring, strong enough to settle the plate in a few ns
.ends ring
