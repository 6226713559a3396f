* Sampler demux

* Capture on the rising clock edge with a single clock phase
.subckt demux_dff d clk q qb vdd vss
* Track the input while clk is low
Xp1 n1 d vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ two in series, twice the nmos
Xp2 x clk n1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ matches xp1
Xn1 x d vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum width

* Precharge while clk is low and evaluate on the rising edge
Xp3 y clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ precharge within half a period
Xn2 y x n2 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ fast discharge keeps the qb dip small
Xn3 n2 clk vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ matches xn2

* Drive qb while clk is high
Xp4 qb y vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ one inverter load plus wire
Xn4 qb clk n3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ weak, so qb barely dips while y discharges
Xn5 n3 y vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ matches xn4

* Buffer the output
Xp5 q qb vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ drives about 15 fF of flop and wire
Xn6 q qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ half the pmos
.ends demux_dff

* Invert a clock
.subckt demux_inv a y vdd vss wp=1.2u wn=0.6u
Xp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 $ width from the instance
Xn y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 $ width from the instance
.ends demux_inv

.subckt demux d0 d1 d2 d3 e0 e1 e2 e3 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
+ rd0 rd1 rd2 rd3 re0 re1 re2 re3 dw0 dw1 dw2 dw3 dw4 dw5 dw6 dw7
+ ew0 ew1 ew2 ew3 ew4 ew5 ew6 ew7 ck200 vdd vss

* Retime each sampler four phase steps after its own clock
Xrd0 d0 ph4 rd0 rd0b vdd vss demux_dff
Xrd1 d1 ph6 rd1 rd1b vdd vss demux_dff
Xrd2 d2 ph0 rd2 rd2b vdd vss demux_dff
Xrd3 d3 ph2 rd3 rd3b vdd vss demux_dff
Xre0 e0 ph5 re0 re0b vdd vss demux_dff
Xre1 e1 ph7 re1 re1b vdd vss demux_dff
Xre2 e2 ph1 re2 re2b vdd vss demux_dff
Xre3 e3 ph3 re3 re3b vdd vss demux_dff

* Gather the early group on ph2 and the late group on ph6
Xad0 rd0 ph2 ad0 ad0b vdd vss demux_dff
Xad1 rd1 ph2 ad1 ad1b vdd vss demux_dff
Xae0 re0 ph2 ae0 ae0b vdd vss demux_dff
Xae1 re1 ph2 ae1 ae1b vdd vss demux_dff
Xbd2 rd2 ph6 bd2 bd2b vdd vss demux_dff
Xbd3 rd3 ph6 bd3 bd3b vdd vss demux_dff
Xbe2 re2 ph6 be2 be2b vdd vss demux_dff
Xbe3 re3 ph6 be3 be3b vdd vss demux_dff

* Divide ph0 by two
Xdiv divb ph0 div divb vdd vss demux_dff
Xckn div ck200n vdd vss demux_inv wp=1.2u wn=0.6u $ one stage of taper
Xck ck200n ck200 vdd vss demux_inv wp=4u wn=2u $ port, eight hold flops, the next inverter and 9 fF of wire, about 55 fF
Xckf ck200 ckfall vdd vss demux_inv wp=4u wn=2u $ sixteen launch flops and 14 fF of wire, about 55 fF

* Hold the earlier ring period on the rising edge of ck200
Xhd0 ad0 ck200 hd0 hd0b vdd vss demux_dff
Xhd1 ad1 ck200 hd1 hd1b vdd vss demux_dff
Xhd2 bd2 ck200 hd2 hd2b vdd vss demux_dff
Xhd3 bd3 ck200 hd3 hd3b vdd vss demux_dff
Xhe0 ae0 ck200 he0 he0b vdd vss demux_dff
Xhe1 ae1 ck200 he1 he1b vdd vss demux_dff
Xhe2 be2 ck200 he2 he2b vdd vss demux_dff
Xhe3 be3 ck200 he3 he3b vdd vss demux_dff

* Launch both periods on the falling edge of ck200
Xdw0 hd0 ckfall dw0 dw0b vdd vss demux_dff
Xdw1 hd1 ckfall dw1 dw1b vdd vss demux_dff
Xdw2 hd2 ckfall dw2 dw2b vdd vss demux_dff
Xdw3 hd3 ckfall dw3 dw3b vdd vss demux_dff
Xdw4 ad0 ckfall dw4 dw4b vdd vss demux_dff
Xdw5 ad1 ckfall dw5 dw5b vdd vss demux_dff
Xdw6 bd2 ckfall dw6 dw6b vdd vss demux_dff
Xdw7 bd3 ckfall dw7 dw7b vdd vss demux_dff
Xew0 he0 ckfall ew0 ew0b vdd vss demux_dff
Xew1 he1 ckfall ew1 ew1b vdd vss demux_dff
Xew2 he2 ckfall ew2 ew2b vdd vss demux_dff
Xew3 he3 ckfall ew3 ew3b vdd vss demux_dff
Xew4 ae0 ckfall ew4 ew4b vdd vss demux_dff
Xew5 ae1 ckfall ew5 ew5b vdd vss demux_dff
Xew6 be2 ckfall ew6 ew6b vdd vss demux_dff
Xew7 be3 ckfall ew7 ew7b vdd vss demux_dff

* Estimated wire loads at 0.15 fF/um
* The floorplan is about 70 um by 45 um: columns of first rank, second rank, divider, hold rank and two launch columns.
Xwire_div div vss cparasitic c=1.5f $ 10 um, divider to the first inverter
Xwire_divb divb vss cparasitic c=1.5f $ 10 um, divider feedback
Xwire_ck200n ck200n vss cparasitic c=1.5f $ 10 um, between the two inverters
Xwire_ck200 ck200 vss cparasitic c=9f $ 60 um, along the hold column and to the port
Xwire_ckfall ckfall vss cparasitic c=14f $ 90 um, along both launch columns
Xwire_ad0 ad0 vss cparasitic c=6f $ 40 um, second rank to hold and launch
Xwire_ad1 ad1 vss cparasitic c=6f $ 40 um, second rank to hold and launch
Xwire_ae0 ae0 vss cparasitic c=6f $ 40 um, second rank to hold and launch
Xwire_ae1 ae1 vss cparasitic c=6f $ 40 um, second rank to hold and launch
Xwire_bd2 bd2 vss cparasitic c=6f $ 40 um, second rank to hold and launch
Xwire_bd3 bd3 vss cparasitic c=6f $ 40 um, second rank to hold and launch
Xwire_be2 be2 vss cparasitic c=6f $ 40 um, second rank to hold and launch
Xwire_be3 be3 vss cparasitic c=6f $ 40 um, second rank to hold and launch
Xwire_hd0 hd0 vss cparasitic c=4f $ 25 um, hold to launch
Xwire_hd1 hd1 vss cparasitic c=4f $ 25 um, hold to launch
Xwire_hd2 hd2 vss cparasitic c=4f $ 25 um, hold to launch
Xwire_hd3 hd3 vss cparasitic c=4f $ 25 um, hold to launch
Xwire_he0 he0 vss cparasitic c=4f $ 25 um, hold to launch
Xwire_he1 he1 vss cparasitic c=4f $ 25 um, hold to launch
Xwire_he2 he2 vss cparasitic c=4f $ 25 um, hold to launch
Xwire_he3 he3 vss cparasitic c=4f $ 25 um, hold to launch
.ends demux
