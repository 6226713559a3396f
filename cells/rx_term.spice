* Line termination
.subckt rx_term inp inn vcm vdd vss

* Terminate each line in 50 ohm
* Each contact head adds rzspec/w (4.4 ohm at 8 um), so the 1.27 um body carries 41 ohm of the 50
Xarmp inp vcm vss rppd w=8u l=1.27u $ 41 ohm body and two 4.4 ohm heads
Xarmn inn vcm vss rppd w=8u l=1.27u $ 41 ohm body and two 4.4 ohm heads

* Divide vcm to 0.75*vdd
* The CTLE's first tails take their headroom from this level, which 0.7*vdd left short at ss
Xtop1 vdd top1 vss rppd w=1u l=15u $ 3.9 kohm unit, twelve draw about 26 uA
Xtop2 top1 top2 vss rppd w=1u l=15u $ 3.9 kohm unit, twelve draw about 26 uA
Xtop3 top2 vcm vss rppd w=1u l=15u $ 3.9 kohm unit, twelve draw about 26 uA
Xbot1 vcm bot1 vss rppd w=1u l=15u $ 3.9 kohm unit, twelve draw about 26 uA
Xbot2 bot1 bot2 vss rppd w=1u l=15u $ 3.9 kohm unit, twelve draw about 26 uA
Xbot3 bot2 bot3 vss rppd w=1u l=15u $ 3.9 kohm unit, twelve draw about 26 uA
Xbot4 bot3 bot4 vss rppd w=1u l=15u $ 3.9 kohm unit, twelve draw about 26 uA
Xbot5 bot4 bot5 vss rppd w=1u l=15u $ 3.9 kohm unit, twelve draw about 26 uA
Xbot6 bot5 bot6 vss rppd w=1u l=15u $ 3.9 kohm unit, twelve draw about 26 uA
Xbot7 bot6 bot7 vss rppd w=1u l=15u $ 3.9 kohm unit, twelve draw about 26 uA
Xbot8 bot7 bot8 vss rppd w=1u l=15u $ 3.9 kohm unit, twelve draw about 26 uA
Xbot9 bot8 vss vss rppd w=1u l=15u $ 3.9 kohm unit, twelve draw about 26 uA

* Decouple vcm
* 2 pF holds vcm against common-mode steps on the line
Xdecap vcm vss cap_cmim w=36.5u l=36.5u $ 2 pF on vcm

.ends rx_term
