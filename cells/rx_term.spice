* Line termination
.subckt rx_term inp inn vcm vdd vss

* Terminate each line in 50 ohm
* 8 um wide so that the 8.75 ohm head resistance at each end leaves a 1.27 um body
Xarmp inp vcm vss rppd w=8u l=1.27u $ 8 um wide, 50 ohm with both heads
Xarmn inn vcm vss rppd w=8u l=1.27u $ 8 um wide, 50 ohm with both heads

* Divide vcm to 0.7*vdd
* Ten equal 3.9 kohm units, three above and seven below, draw about 30 uA and keep the ratio over process
Xtop1 vdd top1 vss rppd w=1u l=15u $ 3.9 kohm unit, ten draw about 30 uA
Xtop2 top1 top2 vss rppd w=1u l=15u $ 3.9 kohm unit, ten draw about 30 uA
Xtop3 top2 vcm vss rppd w=1u l=15u $ 3.9 kohm unit, ten draw about 30 uA
Xbot1 vcm bot1 vss rppd w=1u l=15u $ 3.9 kohm unit, ten draw about 30 uA
Xbot2 bot1 bot2 vss rppd w=1u l=15u $ 3.9 kohm unit, ten draw about 30 uA
Xbot3 bot2 bot3 vss rppd w=1u l=15u $ 3.9 kohm unit, ten draw about 30 uA
Xbot4 bot3 bot4 vss rppd w=1u l=15u $ 3.9 kohm unit, ten draw about 30 uA
Xbot5 bot4 bot5 vss rppd w=1u l=15u $ 3.9 kohm unit, ten draw about 30 uA
Xbot6 bot5 bot6 vss rppd w=1u l=15u $ 3.9 kohm unit, ten draw about 30 uA
Xbot7 bot6 vss vss rppd w=1u l=15u $ 3.9 kohm unit, ten draw about 30 uA

* Decouple vcm
* 2 pF holds vcm against common-mode steps on the line
Xdecap vcm vss cap_cmim w=36.5u l=36.5u $ 2 pF on vcm

.ends rx_term
