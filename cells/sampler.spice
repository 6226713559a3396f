* StrongARM sampler

.subckt sampler inp inn clk q qb vdd vss

* Evaluate while clk is high
XMT tail clk vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ; small tail lengthens integration, so latch mismatch is divided down

* Sense the input
XM1 dm inp tail vss sg13_lv_nmos w=12u l=0.2u ng=8 ; 2.4 um2 for 3.5 mV pair sigma, Vt is flat in L at 0.2u
XM2 dp inn tail vss sg13_lv_nmos w=12u l=0.2u ng=8 ; matches XM1

* Regenerate
XM3 om op dm vss sg13_lv_nmos w=5u l=0.3u ng=2 ; 1.5 um2, its offset reaches the input at about 0.7
XM4 op om dp vss sg13_lv_nmos w=5u l=0.3u ng=2 ; matches XM3
XM5 om op vdd vdd sg13_lv_pmos w=2.5u l=0.2u ng=1 ; L above minimum keeps length spread small
XM6 op om vdd vdd sg13_lv_pmos w=2.5u l=0.2u ng=1 ; matches XM5

* Precharge while clk is low
XM7 om clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; settles well within the 1.25 ns reset
XM8 op clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; matches XM7
XM9 dm clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; needed, without it dm keeps the last decision
XM10 dp clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; matches XM9

* Buffer om and op
XM11 om1 om vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ; threshold below the common-mode dip of om and op
XM12 om1 om vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; load on om independent of the latch state
XM13 op1 op vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ; matches XM11
XM14 op1 op vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; matches XM12
XM15 sn om1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ; drives the nand pair
XM16 sn om1 vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ; fast fall of the set input
XM17 rn op1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ; matches XM15
XM18 rn op1 vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ; matches XM16

* Hold the decision through reset
XM19 q sn vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ; drives one flop input and its wire
XM20 q qb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ; matches XM19
XM21 q sn ns vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; stacked pair, same width as the pull-up
XM22 ns qb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; matches XM21
XM23 qb rn vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ; mirror of XM19
XM24 qb q vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ; mirror of XM20
XM25 qb rn nr vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; mirror of XM21
XM26 nr q vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; mirror of XM22

.ends sampler
