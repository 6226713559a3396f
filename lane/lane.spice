* Receive lane top
* Instantiates every block of the slice with estimated wire loads. The blocks
* themselves come from cells/, which the lane bench includes first.

.subckt lane rxp rxn ibias boost0 boost1 boost2 band0 band1 band2 band3
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 pd_en
+ dw0 dw1 dw2 dw3 dw4 dw5 dw6 dw7 ew0 ew1 ew2 ew3 ew4 ew5 ew6 ew7 ck200 vdd vss

* pads and termination
xpadp rxp inp vdd vss rx_pad
xpadn rxn inn vdd vss rx_pad
xterm inp inn vcm vdd vss rx_term

* bias
xbias ibias i_ctle1 i_ctle2 i_ring i_prop vdd vss bias

* equalizer
xctle inp inn slp sln boost0 boost1 boost2 i_ctle1 i_ctle2
+ midp midn tail1p tail1n tail2p tail2n vdd vss ctle

* data samplers on ck0 ck2 ck4 ck6
xsd0 slp sln ck0 d0 d0b vdd vss sampler
xsd1 slp sln ck2 d1 d1b vdd vss sampler
xsd2 slp sln ck4 d2 d2b vdd vss sampler
xsd3 slp sln ck6 d3 d3b vdd vss sampler

* edge samplers on ck1 ck3 ck5 ck7
xse0 slp sln ck1 e0 e0b vdd vss sampler
xse1 slp sln ck3 e1 e1b vdd vss sampler
xse2 slp sln ck5 e2 e2b vdd vss sampler
xse3 slp sln ck7 e3 e3b vdd vss sampler

* ring and clock buffers
xring r0 r1 r2 r3 r4 r5 r6 r7 band0 band1 band2 band3
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 ctl i_ring vdd vss ring
xbuf0 r0 r4 ck0 ck4 vdd vss clkbuf
xbuf1 r1 r5 ck1 ck5 vdd vss clkbuf
xbuf2 r2 r6 ck2 ck6 vdd vss clkbuf
xbuf3 r3 r7 ck3 ck7 vdd vss clkbuf

* phase detector
xpd rd0 rd1 rd2 rd3 re0 re1 re2 re3 ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7
+ pd_en i_prop ctl vdd vss pd

* demux
xdmx d0 d1 d2 d3 e0 e1 e2 e3 ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7
+ rd0 rd1 rd2 rd3 re0 re1 re2 re3
+ dw0 dw1 dw2 dw3 dw4 dw5 dw6 dw7 ew0 ew1 ew2 ew3 ew4 ew5 ew6 ew7 ck200 vdd vss demux

* wire loads
xwire inp inn slp sln r0 r1 r2 r3 r4 r5 r6 r7 ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7
+ d0 d1 d2 d3 e0 e1 e2 e3 rd0 rd1 rd2 rd3 re0 re1 re2 re3 ctl vss lane_wires
.ends lane
