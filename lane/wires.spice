* Lane wire loads
* Estimated from a floorplan of about 300 um by 200 um at 0.15 fF/um of
* Metal2/Metal3 over substrate; the kit's cparasitic carries the process spread.

.subckt lane_wires inp inn slp sln r0 r1 r2 r3 r4 r5 r6 r7
+ ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 d0 d1 d2 d3 e0 e1 e2 e3
+ rd0 rd1 rd2 rd3 re0 re1 re2 re3 ctl vss

* termination to ctle, 60 um
xcinp inp vss cparasitic c=9f
xcinn inn vss cparasitic c=9f

* ctle to eight samplers, 200 um spine
xcslp slp vss cparasitic c=30f
xcsln sln vss cparasitic c=30f

* ring to clock buffers, 40 um
xcr0 r0 vss cparasitic c=6f
xcr1 r1 vss cparasitic c=6f
xcr2 r2 vss cparasitic c=6f
xcr3 r3 vss cparasitic c=6f
xcr4 r4 vss cparasitic c=6f
xcr5 r5 vss cparasitic c=6f
xcr6 r6 vss cparasitic c=6f
xcr7 r7 vss cparasitic c=6f

* clock phases to sampler, pd and demux, 150 um
xcck0 ck0 vss cparasitic c=22f
xcck1 ck1 vss cparasitic c=22f
xcck2 ck2 vss cparasitic c=22f
xcck3 ck3 vss cparasitic c=22f
xcck4 ck4 vss cparasitic c=22f
xcck5 ck5 vss cparasitic c=22f
xcck6 ck6 vss cparasitic c=22f
xcck7 ck7 vss cparasitic c=22f

* sampler outputs to demux, 40 um
xcd0 d0 vss cparasitic c=6f
xcd1 d1 vss cparasitic c=6f
xcd2 d2 vss cparasitic c=6f
xcd3 d3 vss cparasitic c=6f
xce0 e0 vss cparasitic c=6f
xce1 e1 vss cparasitic c=6f
xce2 e2 vss cparasitic c=6f
xce3 e3 vss cparasitic c=6f

* first rank to pd, 60 um
xcrd0 rd0 vss cparasitic c=9f
xcrd1 rd1 vss cparasitic c=9f
xcrd2 rd2 vss cparasitic c=9f
xcrd3 rd3 vss cparasitic c=9f
xcre0 re0 vss cparasitic c=9f
xcre1 re1 vss cparasitic c=9f
xcre2 re2 vss cparasitic c=9f
xcre3 re3 vss cparasitic c=9f

* pd to ring control node, 80 um
xcctl ctl vss cparasitic c=12f
.ends lane_wires
