Demux and phase detector with samplers and clock buffers

* Supply each block on its own source to measure its current
Vdd vdd 0 {vdd}
Vclkbuf vdd_clkbuf 0 {vdd}
Vsampler vdd_sampler 0 {vdd}
Vdemux vdd_demux 0 {vdd}
Vpd vdd_pd 0 {vdd}

* Drive the ring phases at 400 MHz, ph_k starting k/8 of a period after ph0
* Each phase holds its mean until it starts, so the clock buffer couplings store no offset.
.param ring_cm=0.4 ring_amp=0.4 ring_freq=400meg
Vph0 ph0_src 0 sin({ring_cm} {ring_amp} {ring_freq} 0)
Vph1 ph1_src 0 sin({ring_cm} {ring_amp} {ring_freq} {1/(8*ring_freq)})
Vph2 ph2_src 0 sin({ring_cm} {ring_amp} {ring_freq} {2/(8*ring_freq)})
Vph3 ph3_src 0 sin({ring_cm} {ring_amp} {ring_freq} {3/(8*ring_freq)})
Vph4 ph4_src 0 sin({ring_cm} {ring_amp} {ring_freq} {4/(8*ring_freq)})
Vph5 ph5_src 0 sin({ring_cm} {ring_amp} {ring_freq} {5/(8*ring_freq)})
Vph6 ph6_src 0 sin({ring_cm} {ring_amp} {ring_freq} {6/(8*ring_freq)})
Vph7 ph7_src 0 sin({ring_cm} {ring_amp} {ring_freq} {7/(8*ring_freq)})
Rph0 ph0_src ph0 500
Rph1 ph1_src ph1 500
Rph2 ph2_src ph2 500
Rph3 ph3_src ph3 500
Rph4 ph4_src ph4 500
Rph5 ph5_src ph5 500
Rph6 ph6_src ph6 500
Rph7 ph7_src ph7 500

* Buffer the clocks and load them with wire
Xclkbuf0 ph0 ph4 ck0 ck4 vdd_clkbuf 0 clkbuf
Xclkbuf1 ph1 ph5 ck1 ck5 vdd_clkbuf 0 clkbuf
Xclkbuf2 ph2 ph6 ck2 ck6 vdd_clkbuf 0 clkbuf
Xclkbuf3 ph3 ph7 ck3 ck7 vdd_clkbuf 0 clkbuf
Xwire_ck0 ck0 0 cparasitic c=22f
Xwire_ck1 ck1 0 cparasitic c=22f
Xwire_ck2 ck2 0 cparasitic c=22f
Xwire_ck3 ck3 0 cparasitic c=22f
Xwire_ck4 ck4 0 cparasitic c=22f
Xwire_ck5 ck5 0 cparasitic c=22f
Xwire_ck6 ck6 0 cparasitic c=22f
Xwire_ck7 ck7 0 cparasitic c=22f

* Drive the differential data, one level per sampling instant
* Each sampler sees all of +-2, 5, 10, 20, 30, 60, 150 and 300 mV within 16 ring periods,
* in its own shuffled order. Levels are held 262.5 ps around each instant with 50 ps ramps.
.param data_cm=0.85 data_delay=150p
Vdata_cm data_cm 0 {data_cm}
Rdata_p data_p inp 250
Rdata_n data_n inn 250
Vdata_p data_p data_cm pwl(
+ 0.00p 10m 131.25p 10m 181.25p -15m 443.75p -15m 493.75p -75m 756.25p -75m 806.25p -5m 1068.75p -5m
+ 1118.75p -2.5m 1381.25p -2.5m 1431.25p -75m 1693.75p -75m 1743.75p 75m 2006.25p 75m 2056.25p -1m 2318.75p -1m
+ 2368.75p -75m 2631.25p -75m 2681.25p -2.5m 2943.75p -2.5m 2993.75p 30m 3256.25p 30m 3306.25p 75m 3568.75p 75m
+ 3618.75p 1m 3881.25p 1m 3931.25p -150m 4193.75p -150m 4243.75p -75m 4506.25p -75m 4556.25p -15m 4818.75p -15m
+ 4868.75p 150m 5131.25p 150m 5181.25p 5m 5443.75p 5m 5493.75p -30m 5756.25p -30m 5806.25p -15m 6068.75p -15m
+ 6118.75p -1m 6381.25p -1m 6431.25p 2.5m 6693.75p 2.5m 6743.75p -1m 7006.25p -1m 7056.25p 10m 7318.75p 10m
+ 7368.75p -2.5m 7631.25p -2.5m 7681.25p -5m 7943.75p -5m 7993.75p 150m 8256.25p 150m 8306.25p 5m 8568.75p 5m
+ 8618.75p 75m 8881.25p 75m 8931.25p -5m 9193.75p -5m 9243.75p 10m 9506.25p 10m 9556.25p 15m 9818.75p 15m
+ 9868.75p -30m 10131.25p -30m 10181.25p 15m 10443.75p 15m 10493.75p -2.5m 10756.25p -2.5m 10806.25p -30m 11068.75p -30m
+ 11118.75p -5m 11381.25p -5m 11431.25p 15m 11693.75p 15m 11743.75p 5m 12006.25p 5m 12056.25p 75m 12318.75p 75m
+ 12368.75p -10m 12631.25p -10m 12681.25p 30m 12943.75p 30m 12993.75p -15m 13256.25p -15m 13306.25p 15m 13568.75p 15m
+ 13618.75p 30m 13881.25p 30m 13931.25p -2.5m 14193.75p -2.5m 14243.75p 30m 14506.25p 30m 14556.25p -150m 14818.75p -150m
+ 14868.75p 15m 15131.25p 15m 15181.25p 150m 15443.75p 150m 15493.75p -5m 15756.25p -5m 15806.25p 30m 16068.75p 30m
+ 16118.75p -150m 16381.25p -150m 16431.25p -10m 16693.75p -10m 16743.75p 1m 17006.25p 1m 17056.25p -5m 17318.75p -5m
+ 17368.75p 30m 17631.25p 30m 17681.25p -10m 17943.75p -10m 17993.75p -150m 18256.25p -150m 18306.25p 150m 18568.75p 150m
+ 18618.75p 150m 18881.25p 150m 18931.25p 1m 19193.75p 1m 19243.75p -5m 19506.25p -5m 19556.25p -75m 19818.75p -75m
+ 19868.75p -15m 20131.25p -15m 20181.25p 1m 20443.75p 1m 20493.75p -10m 20756.25p -10m 20806.25p 10m 21068.75p 10m
+ 21118.75p -75m 21381.25p -75m 21431.25p -30m 21693.75p -30m 21743.75p -30m 22006.25p -30m 22056.25p -30m 22318.75p -30m
+ 22368.75p -1m 22631.25p -1m 22681.25p -75m 22943.75p -75m 22993.75p 75m 23256.25p 75m 23306.25p 1m 23568.75p 1m
+ 23618.75p 2.5m 23881.25p 2.5m 23931.25p 150m 24193.75p 150m 24243.75p 15m 24506.25p 15m 24556.25p 2.5m 24818.75p 2.5m
+ 24868.75p 2.5m 25131.25p 2.5m 25181.25p -1m 25443.75p -1m 25493.75p 15m 25756.25p 15m 25806.25p -2.5m 26068.75p -2.5m
+ 26118.75p -30m 26381.25p -30m 26431.25p -15m 26693.75p -15m 26743.75p -10m 27006.25p -10m 27056.25p -2.5m 27318.75p -2.5m
+ 27368.75p 1m 27631.25p 1m 27681.25p -150m 27943.75p -150m 27993.75p 5m 28256.25p 5m 28306.25p -75m 28568.75p -75m
+ 28618.75p 5m 28881.25p 5m 28931.25p 30m 29193.75p 30m 29243.75p 2.5m 29506.25p 2.5m 29556.25p 5m 29818.75p 5m
+ 29868.75p -150m 30131.25p -150m 30181.25p 10m 30443.75p 10m 30493.75p -1m 30756.25p -1m 30806.25p -150m 31068.75p -150m
+ 31118.75p -15m 31381.25p -15m 31431.25p 5m 31693.75p 5m 31743.75p 150m 32006.25p 150m 32056.25p 30m 32318.75p 30m
+ 32368.75p 75m 32631.25p 75m 32681.25p 2.5m 32943.75p 2.5m 32993.75p 1m 33256.25p 1m 33306.25p -1m 33568.75p -1m
+ 33618.75p 10m 33881.25p 10m 33931.25p 75m 34193.75p 75m 34243.75p -15m 34506.25p -15m 34556.25p 150m 34818.75p 150m
+ 34868.75p 5m 35131.25p 5m 35181.25p 75m 35443.75p 75m 35493.75p 10m 35756.25p 10m 35806.25p 2.5m 36068.75p 2.5m
+ 36118.75p 15m 36381.25p 15m 36431.25p -1m 36693.75p -1m 36743.75p -2.5m 37006.25p -2.5m 37056.25p 1m 37318.75p 1m
+ 37368.75p -5m 37631.25p -5m 37681.25p -30m 37943.75p -30m 37993.75p 2.5m 38256.25p 2.5m 38306.25p -10m 38568.75p -10m
+ 38618.75p -10m 38881.25p -10m 38931.25p 10m 39193.75p 10m 39243.75p -150m 39506.25p -150m 39556.25p -10m 39818.75p -10m
+ 39868.75p 10m 40131.25p 10m 40181.25p -15m 40443.75p -15m 40493.75p -75m 40756.25p -75m 40806.25p -5m 41068.75p -5m
+ 41118.75p -2.5m 41381.25p -2.5m 41431.25p -75m 41693.75p -75m 41743.75p 75m 42006.25p 75m 42056.25p -1m 42318.75p -1m
+ 42368.75p -75m 42631.25p -75m 42681.25p -2.5m 42943.75p -2.5m 42993.75p 30m 43256.25p 30m 43306.25p 75m 43568.75p 75m
+ 43618.75p 1m 43881.25p 1m 43931.25p -150m 44193.75p -150m 44243.75p -75m 44506.25p -75m 44556.25p -15m 44818.75p -15m
+ 44868.75p 150m 45131.25p 150m 45181.25p 5m 45443.75p 5m 45493.75p -30m 45756.25p -30m 45806.25p -15m 46068.75p -15m
+ 46118.75p -1m 46381.25p -1m 46431.25p 2.5m 46693.75p 2.5m 46743.75p -1m 47006.25p -1m 47056.25p 10m 47318.75p 10m
+ 47368.75p -2.5m 47631.25p -2.5m 47681.25p -5m 47943.75p -5m 47993.75p 150m 48256.25p 150m 48306.25p 5m 48568.75p 5m
+ 48618.75p 75m 48881.25p 75m 48931.25p -5m 49193.75p -5m 49243.75p 10m 49506.25p 10m 49556.25p 15m 49818.75p 15m
+ 49868.75p -30m 50131.25p -30m 50181.25p 15m 50443.75p 15m 50493.75p -2.5m 50756.25p -2.5m 50806.25p -30m 51068.75p -30m
+ 51118.75p -5m 51381.25p -5m 51431.25p 15m 51693.75p 15m 51743.75p 5m 52006.25p 5m 52056.25p 75m 52318.75p 75m
+ 52368.75p -10m 52631.25p -10m 52681.25p 30m 52943.75p 30m 52993.75p -15m 53256.25p -15m 53306.25p 15m 53568.75p 15m
+ 53618.75p 30m 53881.25p 30m 53931.25p -2.5m 54193.75p -2.5m 54243.75p 30m 54506.25p 30m 54556.25p -150m 54818.75p -150m
+ 54868.75p 15m 55131.25p 15m 55181.25p 150m 55443.75p 150m 55493.75p -5m 55756.25p -5m 55806.25p 30m 56068.75p 30m
+ 56118.75p -150m 56381.25p -150m 56431.25p -10m 56693.75p -10m 56743.75p 1m 57006.25p 1m 57056.25p -5m 57318.75p -5m
+ 57368.75p 30m 57631.25p 30m 57681.25p -10m 57943.75p -10m 57993.75p -150m 58256.25p -150m 58306.25p 150m 58568.75p 150m
+ 58618.75p 150m 58881.25p 150m 58931.25p 1m 59193.75p 1m 59243.75p -5m 59506.25p -5m 59556.25p -75m 59818.75p -75m
+ 59868.75p -15m 60131.25p -15m 60181.25p 1m 60443.75p 1m 60493.75p -10m 60756.25p -10m 60806.25p 10m 61068.75p 10m
+ 61118.75p -75m 61381.25p -75m 61431.25p -30m 61693.75p -30m 61743.75p -30m 62006.25p -30m 62056.25p -30m 62318.75p -30m
+ 62368.75p -1m 62631.25p -1m 62681.25p -75m 62943.75p -75m 62993.75p 75m 63256.25p 75m 63306.25p 1m 63568.75p 1m
+ 63618.75p 2.5m 63881.25p 2.5m 63931.25p 150m 64193.75p 150m 64243.75p 15m 64506.25p 15m 64556.25p 2.5m 64818.75p 2.5m
+ 64868.75p 0m
+ ) td={data_delay}
Vdata_n data_n data_cm pwl(
+ 0.00p -10m 131.25p -10m 181.25p 15m 443.75p 15m 493.75p 75m 756.25p 75m 806.25p 5m 1068.75p 5m
+ 1118.75p 2.5m 1381.25p 2.5m 1431.25p 75m 1693.75p 75m 1743.75p -75m 2006.25p -75m 2056.25p 1m 2318.75p 1m
+ 2368.75p 75m 2631.25p 75m 2681.25p 2.5m 2943.75p 2.5m 2993.75p -30m 3256.25p -30m 3306.25p -75m 3568.75p -75m
+ 3618.75p -1m 3881.25p -1m 3931.25p 150m 4193.75p 150m 4243.75p 75m 4506.25p 75m 4556.25p 15m 4818.75p 15m
+ 4868.75p -150m 5131.25p -150m 5181.25p -5m 5443.75p -5m 5493.75p 30m 5756.25p 30m 5806.25p 15m 6068.75p 15m
+ 6118.75p 1m 6381.25p 1m 6431.25p -2.5m 6693.75p -2.5m 6743.75p 1m 7006.25p 1m 7056.25p -10m 7318.75p -10m
+ 7368.75p 2.5m 7631.25p 2.5m 7681.25p 5m 7943.75p 5m 7993.75p -150m 8256.25p -150m 8306.25p -5m 8568.75p -5m
+ 8618.75p -75m 8881.25p -75m 8931.25p 5m 9193.75p 5m 9243.75p -10m 9506.25p -10m 9556.25p -15m 9818.75p -15m
+ 9868.75p 30m 10131.25p 30m 10181.25p -15m 10443.75p -15m 10493.75p 2.5m 10756.25p 2.5m 10806.25p 30m 11068.75p 30m
+ 11118.75p 5m 11381.25p 5m 11431.25p -15m 11693.75p -15m 11743.75p -5m 12006.25p -5m 12056.25p -75m 12318.75p -75m
+ 12368.75p 10m 12631.25p 10m 12681.25p -30m 12943.75p -30m 12993.75p 15m 13256.25p 15m 13306.25p -15m 13568.75p -15m
+ 13618.75p -30m 13881.25p -30m 13931.25p 2.5m 14193.75p 2.5m 14243.75p -30m 14506.25p -30m 14556.25p 150m 14818.75p 150m
+ 14868.75p -15m 15131.25p -15m 15181.25p -150m 15443.75p -150m 15493.75p 5m 15756.25p 5m 15806.25p -30m 16068.75p -30m
+ 16118.75p 150m 16381.25p 150m 16431.25p 10m 16693.75p 10m 16743.75p -1m 17006.25p -1m 17056.25p 5m 17318.75p 5m
+ 17368.75p -30m 17631.25p -30m 17681.25p 10m 17943.75p 10m 17993.75p 150m 18256.25p 150m 18306.25p -150m 18568.75p -150m
+ 18618.75p -150m 18881.25p -150m 18931.25p -1m 19193.75p -1m 19243.75p 5m 19506.25p 5m 19556.25p 75m 19818.75p 75m
+ 19868.75p 15m 20131.25p 15m 20181.25p -1m 20443.75p -1m 20493.75p 10m 20756.25p 10m 20806.25p -10m 21068.75p -10m
+ 21118.75p 75m 21381.25p 75m 21431.25p 30m 21693.75p 30m 21743.75p 30m 22006.25p 30m 22056.25p 30m 22318.75p 30m
+ 22368.75p 1m 22631.25p 1m 22681.25p 75m 22943.75p 75m 22993.75p -75m 23256.25p -75m 23306.25p -1m 23568.75p -1m
+ 23618.75p -2.5m 23881.25p -2.5m 23931.25p -150m 24193.75p -150m 24243.75p -15m 24506.25p -15m 24556.25p -2.5m 24818.75p -2.5m
+ 24868.75p -2.5m 25131.25p -2.5m 25181.25p 1m 25443.75p 1m 25493.75p -15m 25756.25p -15m 25806.25p 2.5m 26068.75p 2.5m
+ 26118.75p 30m 26381.25p 30m 26431.25p 15m 26693.75p 15m 26743.75p 10m 27006.25p 10m 27056.25p 2.5m 27318.75p 2.5m
+ 27368.75p -1m 27631.25p -1m 27681.25p 150m 27943.75p 150m 27993.75p -5m 28256.25p -5m 28306.25p 75m 28568.75p 75m
+ 28618.75p -5m 28881.25p -5m 28931.25p -30m 29193.75p -30m 29243.75p -2.5m 29506.25p -2.5m 29556.25p -5m 29818.75p -5m
+ 29868.75p 150m 30131.25p 150m 30181.25p -10m 30443.75p -10m 30493.75p 1m 30756.25p 1m 30806.25p 150m 31068.75p 150m
+ 31118.75p 15m 31381.25p 15m 31431.25p -5m 31693.75p -5m 31743.75p -150m 32006.25p -150m 32056.25p -30m 32318.75p -30m
+ 32368.75p -75m 32631.25p -75m 32681.25p -2.5m 32943.75p -2.5m 32993.75p -1m 33256.25p -1m 33306.25p 1m 33568.75p 1m
+ 33618.75p -10m 33881.25p -10m 33931.25p -75m 34193.75p -75m 34243.75p 15m 34506.25p 15m 34556.25p -150m 34818.75p -150m
+ 34868.75p -5m 35131.25p -5m 35181.25p -75m 35443.75p -75m 35493.75p -10m 35756.25p -10m 35806.25p -2.5m 36068.75p -2.5m
+ 36118.75p -15m 36381.25p -15m 36431.25p 1m 36693.75p 1m 36743.75p 2.5m 37006.25p 2.5m 37056.25p -1m 37318.75p -1m
+ 37368.75p 5m 37631.25p 5m 37681.25p 30m 37943.75p 30m 37993.75p -2.5m 38256.25p -2.5m 38306.25p 10m 38568.75p 10m
+ 38618.75p 10m 38881.25p 10m 38931.25p -10m 39193.75p -10m 39243.75p 150m 39506.25p 150m 39556.25p 10m 39818.75p 10m
+ 39868.75p -10m 40131.25p -10m 40181.25p 15m 40443.75p 15m 40493.75p 75m 40756.25p 75m 40806.25p 5m 41068.75p 5m
+ 41118.75p 2.5m 41381.25p 2.5m 41431.25p 75m 41693.75p 75m 41743.75p -75m 42006.25p -75m 42056.25p 1m 42318.75p 1m
+ 42368.75p 75m 42631.25p 75m 42681.25p 2.5m 42943.75p 2.5m 42993.75p -30m 43256.25p -30m 43306.25p -75m 43568.75p -75m
+ 43618.75p -1m 43881.25p -1m 43931.25p 150m 44193.75p 150m 44243.75p 75m 44506.25p 75m 44556.25p 15m 44818.75p 15m
+ 44868.75p -150m 45131.25p -150m 45181.25p -5m 45443.75p -5m 45493.75p 30m 45756.25p 30m 45806.25p 15m 46068.75p 15m
+ 46118.75p 1m 46381.25p 1m 46431.25p -2.5m 46693.75p -2.5m 46743.75p 1m 47006.25p 1m 47056.25p -10m 47318.75p -10m
+ 47368.75p 2.5m 47631.25p 2.5m 47681.25p 5m 47943.75p 5m 47993.75p -150m 48256.25p -150m 48306.25p -5m 48568.75p -5m
+ 48618.75p -75m 48881.25p -75m 48931.25p 5m 49193.75p 5m 49243.75p -10m 49506.25p -10m 49556.25p -15m 49818.75p -15m
+ 49868.75p 30m 50131.25p 30m 50181.25p -15m 50443.75p -15m 50493.75p 2.5m 50756.25p 2.5m 50806.25p 30m 51068.75p 30m
+ 51118.75p 5m 51381.25p 5m 51431.25p -15m 51693.75p -15m 51743.75p -5m 52006.25p -5m 52056.25p -75m 52318.75p -75m
+ 52368.75p 10m 52631.25p 10m 52681.25p -30m 52943.75p -30m 52993.75p 15m 53256.25p 15m 53306.25p -15m 53568.75p -15m
+ 53618.75p -30m 53881.25p -30m 53931.25p 2.5m 54193.75p 2.5m 54243.75p -30m 54506.25p -30m 54556.25p 150m 54818.75p 150m
+ 54868.75p -15m 55131.25p -15m 55181.25p -150m 55443.75p -150m 55493.75p 5m 55756.25p 5m 55806.25p -30m 56068.75p -30m
+ 56118.75p 150m 56381.25p 150m 56431.25p 10m 56693.75p 10m 56743.75p -1m 57006.25p -1m 57056.25p 5m 57318.75p 5m
+ 57368.75p -30m 57631.25p -30m 57681.25p 10m 57943.75p 10m 57993.75p 150m 58256.25p 150m 58306.25p -150m 58568.75p -150m
+ 58618.75p -150m 58881.25p -150m 58931.25p -1m 59193.75p -1m 59243.75p 5m 59506.25p 5m 59556.25p 75m 59818.75p 75m
+ 59868.75p 15m 60131.25p 15m 60181.25p -1m 60443.75p -1m 60493.75p 10m 60756.25p 10m 60806.25p -10m 61068.75p -10m
+ 61118.75p 75m 61381.25p 75m 61431.25p 30m 61693.75p 30m 61743.75p 30m 62006.25p 30m 62056.25p 30m 62318.75p 30m
+ 62368.75p 1m 62631.25p 1m 62681.25p 75m 62943.75p 75m 62993.75p -75m 63256.25p -75m 63306.25p -1m 63568.75p -1m
+ 63618.75p -2.5m 63881.25p -2.5m 63931.25p -150m 64193.75p -150m 64243.75p -15m 64506.25p -15m 64556.25p -2.5m 64818.75p -2.5m
+ 64868.75p -0m
+ ) td={data_delay}

* Sample data on even phases and edges on odd ones
Xsampler_d0 inp inn ck0 d0 d0b vdd_sampler 0 sampler
Xsampler_e0 inp inn ck1 e0 e0b vdd_sampler 0 sampler
Xsampler_d1 inp inn ck2 d1 d1b vdd_sampler 0 sampler
Xsampler_e1 inp inn ck3 e1 e1b vdd_sampler 0 sampler
Xsampler_d2 inp inn ck4 d2 d2b vdd_sampler 0 sampler
Xsampler_e2 inp inn ck5 e2 e2b vdd_sampler 0 sampler
Xsampler_d3 inp inn ck6 d3 d3b vdd_sampler 0 sampler
Xsampler_e3 inp inn ck7 e3 e3b vdd_sampler 0 sampler

* Load the sampler outputs with the lane's wire
Xwire_d0 d0 0 cparasitic c=6f
Xwire_d1 d1 0 cparasitic c=6f
Xwire_d2 d2 0 cparasitic c=6f
Xwire_d3 d3 0 cparasitic c=6f
Xwire_e0 e0 0 cparasitic c=6f
Xwire_e1 e1 0 cparasitic c=6f
Xwire_e2 e2 0 cparasitic c=6f
Xwire_e3 e3 0 cparasitic c=6f

* Load the unused sampler outputs like the used ones
.subckt bench_gate a vdd vss
Xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends bench_gate
Xload_d0b d0b vdd 0 bench_gate
Xload_e0b e0b vdd 0 bench_gate
Xload_d1b d1b vdd 0 bench_gate
Xload_e1b e1b vdd 0 bench_gate
Xload_d2b d2b vdd 0 bench_gate
Xload_e2b e2b vdd 0 bench_gate
Xload_d3b d3b vdd 0 bench_gate
Xload_e3b e3b vdd 0 bench_gate

* Place the demux
Xdemux d0 d1 d2 d3 e0 e1 e2 e3 ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7
+ rd0 rd1 rd2 rd3 re0 re1 re2 re3 dw0 dw1 dw2 dw3 dw4 dw5 dw6 dw7
+ ew0 ew1 ew2 ew3 ew4 ew5 ew6 ew7 ck200 vdd_demux 0 demux

* Load rd and re with the phase detector, votes off, and the lane's wire
Xpd rd0 rd1 rd2 rd3 re0 re1 re2 re3 ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7
+ pd_en i_prop ctl vdd_pd 0 pd
Rpd_en pd_en 0 100
Iprop i_prop 0 50u
Vctl ctl_src 0 0.85
Rctl ctl_src ctl 1k
Xwire_rd0 rd0 0 cparasitic c=9f
Xwire_rd1 rd1 0 cparasitic c=9f
Xwire_rd2 rd2 0 cparasitic c=9f
Xwire_rd3 rd3 0 cparasitic c=9f
Xwire_re0 re0 0 cparasitic c=9f
Xwire_re1 re1 0 cparasitic c=9f
Xwire_re2 re2 0 cparasitic c=9f
Xwire_re3 re3 0 cparasitic c=9f

* Load every output with a capture flop input and wire
.subckt bench_capture a vdd vss
Xgate a vdd vss bench_gate
Xwire a vss cparasitic c=10f
.ends bench_capture
Xcap_dw0 dw0 vdd 0 bench_capture
Xcap_dw1 dw1 vdd 0 bench_capture
Xcap_dw2 dw2 vdd 0 bench_capture
Xcap_dw3 dw3 vdd 0 bench_capture
Xcap_dw4 dw4 vdd 0 bench_capture
Xcap_dw5 dw5 vdd 0 bench_capture
Xcap_dw6 dw6 vdd 0 bench_capture
Xcap_dw7 dw7 vdd 0 bench_capture
Xcap_ew0 ew0 vdd 0 bench_capture
Xcap_ew1 ew1 vdd 0 bench_capture
Xcap_ew2 ew2 vdd 0 bench_capture
Xcap_ew3 ew3 vdd 0 bench_capture
Xcap_ew4 ew4 vdd 0 bench_capture
Xcap_ew5 ew5 vdd 0 bench_capture
Xcap_ew6 ew6 vdd 0 bench_capture
Xcap_ew7 ew7 vdd 0 bench_capture
Xwire_ck200 ck200 0 cparasitic c=15f

* Shunt every node with 1 Tohm
* Without it neither gmin nor source stepping found the operating point at ss and -40 C.
.options rshunt=1e12

.control
* Centre the data levels on the sampling instants of this corner
* A short first run measures the clock buffer delay, and the data source is delayed by it plus 30 ps,
* about where the samplers settle their decision.
tran 5p 6n 0 25p
let failures = 0
let vsup = -1
meas tran vsup find v(vdd) at=1n
if vsup lt 0
  let failures = failures + 1
end
let half = vsup/2
let period = 2.5n
let clock_edge = -1
meas tran clock_edge when v(ck0)=$&half rise=1 from=3n
if clock_edge lt 0
  let failures = failures + 1
end
let clock_delay = clock_edge - period*floor(clock_edge/period)
let centre = clock_delay + 30p
set early_failures = $&failures
alterparam data_delay = $&centre
reset

* Run the pattern and restore the common values in the new plot
tran 5p 60n 0 25p
let failures = $early_failures
let vsup = -1
meas tran vsup find v(vdd) at=1n
if vsup lt 0
  let failures = failures + 1
end
let half = vsup/2
let period = 2.5n

* Set the common values
let start = 15n
let stop = 56n
set data_clocks = ( ck0 ck2 ck4 ck6 )
set edge_clocks = ( ck1 ck3 ck5 ck7 )
set data_outputs = ( d0 d1 d2 d3 )
set edge_outputs = ( e0 e1 e2 e3 )
set word_data = ( dw0 dw1 dw2 dw3 dw4 dw5 dw6 dw7 )
set word_edges = ( ew0 ew1 ew2 ew3 ew4 ew5 ew6 ew7 )

* Compare every word bit with its own sampler at each rising edge of ck200
* The bit in dw4 was sampled on ck0 three ring periods plus the divider delay before the edge.
let checked = 0
let strict = 0
let mismatches = 0
let edge_count = 0
let n = 1
while n le 40
  let rise_time = -1
  meas tran rise_time when v(ck200)=$&half rise=$&n from=$&start
  if rise_time lt 0
    let failures = failures + 1
    break
  end
  if rise_time gt stop
    break
  end
  let edge_count = edge_count + 1
  echo "checking the word at ck200 edge $&edge_count"
  let h = 0
  while h le 1
    let search = rise_time - 3.5*period - (1 - h)*period
    let first = -1
    meas tran first when v(ck0)=$&half rise=1 from=$&search
    if first lt 0
      let failures = failures + 1
    end
    let from_time = first - 100p
    let k = 1
    while k le 4
      let bit = 4*h + k
      let kind = 0
      while kind le 1
        if kind eq 0
          set clock_net = $data_clocks[$&k]
          set sampler_net = $data_outputs[$&k]
          set word_net = $word_data[$&bit]
        else
          set clock_net = $edge_clocks[$&k]
          set sampler_net = $edge_outputs[$&k]
          set word_net = $word_edges[$&bit]
        end
        let sample_time = -1
        meas tran sample_time when v($clock_net)=$&half rise=1 from=$&from_time
        if sample_time lt 0
          let failures = failures + 1
        end
        let latch_time = sample_time + period/2 - 100p
        let latch = -10
        let word = -10
        let vin_p = -1
        let vin_n = -1
        meas tran vin_p find v(inp) at=$&sample_time
        meas tran vin_n find v(inn) at=$&sample_time
        if vin_p lt 0
          let failures = failures + 1
        end
        if vin_n lt 0
          let failures = failures + 1
        end
        let vin = vin_p - vin_n
        meas tran latch find v($sampler_net) at=$&latch_time
        meas tran word find v($word_net) at=$&rise_time
        if latch lt -5
          let failures = failures + 1
        end
        if word lt -5
          let failures = failures + 1
        end
        if abs(vin) gt 25m
          let expected = vin gt 0
          let strict = strict + 1
        else
          let expected = latch gt half
        end
        let got = word gt half
        if got ne expected
          let mismatches = mismatches + 1
          echo "mismatch at $&rise_time: $word_net is $&got, $sampler_net saw $&vin V at $&sample_time and held $&latch V"
        end
        let checked = checked + 1
        let kind = kind + 1
      end
      let k = k + 1
    end
    let h = h + 1
  end
  if rise_time gt stop - 2*period
    break
  end
  let n = n + 1
end

* Find the latest output change after a falling edge of ck200
let fall_time = -1
meas tran fall_time when v(ck200)=$&half fall=1 from=$&start
if fall_time lt 0
  let failures = failures + 1
end
let count = length(time)
let later = time[1,count-1]
let window = (later gt start)*(later lt stop)
let phase = (later - fall_time) - 2*period*floor((later - fall_time)/(2*period))
let dw_delay = 0
foreach net dw0 dw1 dw2 dw3 dw4 dw5 dw6 dw7
  let level = v($net) gt half
  let change = abs(level[1,count-1] - level[0,count-2])
  let latest = vecmax(change*window*phase)
  if latest gt dw_delay
    let dw_delay = latest
  end
end
let ew_delay = 0
foreach net ew0 ew1 ew2 ew3 ew4 ew5 ew6 ew7
  let level = v($net) gt half
  let change = abs(level[1,count-1] - level[0,count-2])
  let latest = vecmax(change*window*phase)
  if latest gt ew_delay
    let ew_delay = latest
  end
end
if dw_delay eq 0
  let failures = failures + 1
end
if ew_delay eq 0
  let failures = failures + 1
end
let setup_margin = period - max(dw_delay, ew_delay)

* Average the block currents over whole ck200 cycles
let i_demux = 1
let i_pd = 1
let i_clkbuf = 1
let i_sampler = 1
meas tran i_demux avg i(Vdemux) from=15n to=55n
meas tran i_pd avg i(Vpd) from=15n to=55n
meas tran i_clkbuf avg i(Vclkbuf) from=15n to=55n
meas tran i_sampler avg i(Vsampler) from=15n to=55n
if i_demux gt 0
  let failures = failures + 1
end
if i_pd gt 0
  let failures = failures + 1
end
if i_clkbuf gt 0
  let failures = failures + 1
end
if i_sampler gt 0
  let failures = failures + 1
end
if edge_count lt 8
  let failures = failures + 1
end

* Print the figures
let dw_delay_ns = dw_delay*1e9
let ew_delay_ns = ew_delay*1e9
let setup_margin_ns = setup_margin*1e9
let demux_current_ma = -i_demux*1e3
let pd_current_ma = -i_pd*1e3
let clkbuf_current_ma = -i_clkbuf*1e3
let sampler_current_ma = -i_sampler*1e3
let bits_checked = checked
let bits_strict = strict
let ck200_edges = edge_count
if failures gt 0
  echo "error: $&failures measurements failed, no verdict"
else
  print mismatches
end
print bits_checked bits_strict ck200_edges
print dw_delay_ns ew_delay_ns setup_margin_ns
print demux_current_ma pd_current_ma clkbuf_current_ma sampler_current_ma
.endc

.end
