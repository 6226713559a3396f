* Alexander phase detector

* Capture on the rising clock edge with a single clock phase
.subckt pd_dff d clk q qb vdd vss
* Track the input while clk is low
Xp1 n1 d vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ two in series, twice the nmos
Xp2 x clk n1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ matches xp1
Xn1 x d vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum width

* Precharge while clk is low and evaluate on the rising edge
Xp3 y clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ precharge within half a period
Xn2 y x n2 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ fast discharge keeps the qb dip small
Xn3 n2 clk vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ matches xn2

* Drive qb while clk is high
Xp4 qb y vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ one inverter and one switch gate
Xn4 qb clk n3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ weak, so qb barely dips while y discharges
Xn5 n3 y vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ matches xn4

* Buffer the output
Xp5 q qb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ two switch gates
Xn6 q qb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ half the pmos
.ends pd_dff

.subckt pd_inv a y vdd vss
Xp y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ two xor inputs
Xn y a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ half the pmos
.ends pd_inv

* Compare two bits, both polarities supplied
.subckt pd_xor a an b bn y vdd vss
Xp1 y a p1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ two in series
Xp2 p1 bn vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ matches xp1
Xp3 y an p2 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ matches xp1
Xp4 p2 b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ matches xp1
Xn1 y a n1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ two in series
Xn2 n1 b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ matches xn1
Xn3 y an n2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ matches xn1
Xn4 n2 bn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ matches xn1
.ends pd_xor

.subckt pd_nor3 a b c y vdd vss
Xp1 p1 a vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 $ three in series, one flop input
Xp2 p2 b p1 vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 $ matches xp1
Xp3 y c p2 vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 $ matches xp1
Xn1 y a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum width
Xn2 y b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum width
Xn3 y c vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum width
.ends pd_nor3

* Steer a source and a sink between ctl and the dump node
.subckt pd_leg up upn dn dnn pbias nbias ctl dump vdd vss
Xsrc src pbias vdd vdd sg13_lv_pmos w=16u l=1u ng=4 $ unit of the i_prop mirror, low overdrive for headroom at ctl
Xup ctl upn src vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ small, to limit charge kicked into ctl
Xupd dump up src vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ matches xup
Xsnk snk nbias vss vss sg13_lv_nmos w=1u l=4u ng=1 $ long, so the sink holds its current as ctl moves
Xdn ctl dn snk vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ small, to limit charge kicked into ctl
Xdnd dump dnn snk vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ matches xdn
.ends pd_leg

.subckt pd rd0 rd1 rd2 rd3 re0 re1 re2 re3 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
+ pd_en i_prop ctl vdd vss

* Invert the inputs
Xird0 rd0 rd0n vdd vss pd_inv
Xird1 rd1 rd1n vdd vss pd_inv
Xird2 rd2 rd2n vdd vss pd_inv
Xird3 rd3 rd3n vdd vss pd_inv
Xire0 re0 re0n vdd vss pd_inv
Xire1 re1 re1n vdd vss pd_inv
Xire2 re2 re2n vdd vss pd_inv
Xire3 re3 re3n vdd vss pd_inv
Xien pd_en enn vdd vss pd_inv

* Compare each edge with the bits on either side
Xx0 rd0 rd0n re0 re0n x0 vdd vss pd_xor
Xx1 rd1 rd1n re1 re1n x1 vdd vss pd_xor
Xx2 rd2 rd2n re2 re2n x2 vdd vss pd_xor
Xx3 rd3 rd3n re3 re3n x3 vdd vss pd_xor
Xy0 re0 re0n rd1 rd1n y0 vdd vss pd_xor
Xy1 re1 re1n rd2 rd2n y1 vdd vss pd_xor
Xy2 re2 re2n rd3 rd3n y2 vdd vss pd_xor
Xy3 re3 re3n rd0 rd0n y3 vdd vss pd_xor
Xix0 x0 x0n vdd vss pd_inv
Xix1 x1 x1n vdd vss pd_inv
Xix2 x2 x2n vdd vss pd_inv
Xix3 x3 x3n vdd vss pd_inv
Xiy0 y0 y0n vdd vss pd_inv
Xiy1 y1 y1n vdd vss pd_inv
Xiy2 y2 y2n vdd vss pd_inv
Xiy3 y3 y3n vdd vss pd_inv

* Decode late and early, gated by pd_en
Xlate0 x0n y0 enn late0 vdd vss pd_nor3
Xlate1 x1n y1 enn late1 vdd vss pd_nor3
Xlate2 x2n y2 enn late2 vdd vss pd_nor3
Xlate3 x3n y3 enn late3 vdd vss pd_nor3
Xearly0 y0n x0 enn early0 vdd vss pd_nor3
Xearly1 y1n x1 enn early1 vdd vss pd_nor3
Xearly2 y2n x2 enn early2 vdd vss pd_nor3
Xearly3 y3n x3 enn early3 vdd vss pd_nor3

* Retime each vote to one ring period
* Clock vote k four phase steps after its last input is launched and two before its first input changes.
Xup0 late0 ph2 up0 up0n vdd vss pd_dff
Xup1 late1 ph4 up1 up1n vdd vss pd_dff
Xup2 late2 ph6 up2 up2n vdd vss pd_dff
Xup3 late3 ph0 up3 up3n vdd vss pd_dff
Xdn0 early0 ph2 dn0 dn0n vdd vss pd_dff
Xdn1 early1 ph4 dn1 dn1n vdd vss pd_dff
Xdn2 early2 ph6 dn2 dn2n vdd vss pd_dff
Xdn3 early3 ph0 dn3 dn3n vdd vss pd_dff

* Mirror i_prop to the legs
* Set i_prop per vote with the m of xdiode alone (50 uA / m).
Xdiode i_prop i_prop vdd vdd sg13_lv_pmos w=16u l=1u ng=4 m=10 $ 5 uA per vote
Xpref nbias i_prop vdd vdd sg13_lv_pmos w=16u l=1u ng=4 $ one unit feeds the sink diode
Xndiode nbias nbias vss vss sg13_lv_nmos w=1u l=4u ng=1 $ same unit as the sinks

* Hold the dump node near the ctl level
Xrtop vdd dump vss rppd w=0.5u l=19.4u $ 10 kohm, dump at 0.7 vdd
Xrbot dump vss vss rppd w=0.5u l=47u $ 24 kohm
Xcdump dump vss cap_cmim w=20u l=20u $ holds dump while the legs change over

* Steer one unit current per vote
Xleg0 up0 up0n dn0 dn0n i_prop nbias ctl dump vdd vss pd_leg
Xleg1 up1 up1n dn1 dn1n i_prop nbias ctl dump vdd vss pd_leg
Xleg2 up2 up2n dn2 dn2n i_prop nbias ctl dump vdd vss pd_leg
Xleg3 up3 up3n dn3 dn3n i_prop nbias ctl dump vdd vss pd_leg

* Estimated wire loads at 0.15 fF/um
* The floorplan is about 50 um by 40 um: decode beside the clock spine, a column of vote flops, then the legs and the dump capacitor.
Xwire_late0 late0 vss cparasitic c=1.5f $ 10 um, decode to flop
Xwire_early0 early0 vss cparasitic c=1.5f $ 10 um, decode to flop
Xwire_late1 late1 vss cparasitic c=1.5f $ 10 um, decode to flop
Xwire_early1 early1 vss cparasitic c=1.5f $ 10 um, decode to flop
Xwire_late2 late2 vss cparasitic c=1.5f $ 10 um, decode to flop
Xwire_early2 early2 vss cparasitic c=1.5f $ 10 um, decode to flop
Xwire_late3 late3 vss cparasitic c=1.5f $ 10 um, decode to flop
Xwire_early3 early3 vss cparasitic c=1.5f $ 10 um, decode to flop
Xwire_up0 up0 vss cparasitic c=4f $ 25 um, flop column to leg 0
Xwire_up0n up0n vss cparasitic c=4f $ 25 um, flop column to leg 0
Xwire_dn0 dn0 vss cparasitic c=4f $ 25 um, flop column to leg 0
Xwire_dn0n dn0n vss cparasitic c=4f $ 25 um, flop column to leg 0
Xwire_up1 up1 vss cparasitic c=4f $ 25 um, flop column to leg 1
Xwire_up1n up1n vss cparasitic c=4f $ 25 um, flop column to leg 1
Xwire_dn1 dn1 vss cparasitic c=4f $ 25 um, flop column to leg 1
Xwire_dn1n dn1n vss cparasitic c=4f $ 25 um, flop column to leg 1
Xwire_up2 up2 vss cparasitic c=4f $ 25 um, flop column to leg 2
Xwire_up2n up2n vss cparasitic c=4f $ 25 um, flop column to leg 2
Xwire_dn2 dn2 vss cparasitic c=4f $ 25 um, flop column to leg 2
Xwire_dn2n dn2n vss cparasitic c=4f $ 25 um, flop column to leg 2
Xwire_up3 up3 vss cparasitic c=4f $ 25 um, flop column to leg 3
Xwire_up3n up3n vss cparasitic c=4f $ 25 um, flop column to leg 3
Xwire_dn3 dn3 vss cparasitic c=4f $ 25 um, flop column to leg 3
Xwire_dn3n dn3n vss cparasitic c=4f $ 25 um, flop column to leg 3
Xwire_ph0 ph0 vss cparasitic c=4f $ 25 um, spine across the decode to two flops
Xwire_ph2 ph2 vss cparasitic c=4f $ 25 um, spine across the decode to two flops
Xwire_ph4 ph4 vss cparasitic c=4f $ 25 um, spine across the decode to two flops
Xwire_ph6 ph6 vss cparasitic c=4f $ 25 um, spine across the decode to two flops
.ends pd
