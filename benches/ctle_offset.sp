CTLE input-referred offset at boost codes 0, 3 and 7

.param bit0=0 bit1=0 bit2=0
.param swing=0.1

* Context blocks
* Listed cells replace these copies, and a configuration with the CTLE alone takes them from here.
.include ../cells/bias.spice
.include ../cells/rx_pad.spice
.include ../cells/rx_term.spice
.include ../cells/sampler.spice

* Power the blocks
Vdd vdd 0 {vdd}
Vctle vdd_ctle 0 {vdd}
Ibias vdd ibias 50u

* Bias the CTLE, with stand-in diodes for the ring and the PD
Xbias ibias i_ctle1 i_ctle2 i_ring i_prop vdd 0 bias
Xringdiode i_ring i_ring vdd vdd sg13_lv_pmos w=10u l=1u
Xpropdiode i_prop i_prop vdd vdd sg13_lv_pmos w=10u l=1u

* Drive 50 ohm a side through the board couplings
Vtxp txp 0 dc 0 ac 0.5
Vtxn txn 0 dc 0 ac -0.5
Rtxp txp boardp 50
Rtxn txn boardn 50
Cboardp boardp padp 100n
Cboardn boardn padn 100n

* Receive through pads and termination
Xpadp padp corep vdd 0 rx_pad
Xpadn padn coren vdd 0 rx_pad
Xterm corep coren vcm vdd 0 rx_term
Xwirecorep corep 0 cparasitic c=9f
Xwirecoren coren 0 cparasitic c=9f

* Set the boost code through 100 ohm
Vboost0 code0 0 {bit0*vdd}
Vboost1 code1 0 {bit1*vdd}
Vboost2 code2 0 {bit2*vdd}
Rboost0 code0 boost0 100
Rboost1 code1 boost1 100
Rboost2 code2 boost2 100

* Equalize
Xdut corep coren outp outn boost0 boost1 boost2 i_ctle1 i_ctle2
+ midp midn tail1p tail1n tail2p tail2n vdd_ctle 0 ctle

* Hold the sampler clocks as at one instant
Vclkhigh clkhigh_src 0 {vdd}
Vclklow clklow_src 0 0
Rclkhigh clkhigh_src clkhigh 50
Rclklow clklow_src clklow 50

* Load with the eight samplers
Xsampler0 outp outn clkhigh q0 qb0 vdd 0 sampler
Xsampler1 outp outn clklow q1 qb1 vdd 0 sampler
Xsampler2 outp outn clkhigh q2 qb2 vdd 0 sampler
Xsampler3 outp outn clklow q3 qb3 vdd 0 sampler
Xsampler4 outp outn clkhigh q4 qb4 vdd 0 sampler
Xsampler5 outp outn clklow q5 qb5 vdd 0 sampler
Xsampler6 outp outn clkhigh q6 qb6 vdd 0 sampler
Xsampler7 outp outn clklow q7 qb7 vdd 0 sampler
Xwirep outp 0 cparasitic c=30f
Xwiren outn 0 cparasitic c=30f

.control
* Refer the output offset at each code to the pins
* The pins are AC-coupled, so the output at the operating point is divided by the gain at 1 MHz.
* The worst starts from a failing value and is printed only when all three codes were judged.
setplot const
let judged = 0
let worst = 1e3
foreach code 0 3 7
  let b0 = $code - 2*floor($code/2)
  let b1 = floor($code/2) - 2*floor($code/4)
  let b2 = floor($code/4)
  alterparam bit0=$&b0
  alterparam bit1=$&b1
  alterparam bit2=$&b2
  reset
  destroy all

  * Read the output at zero input
  let out_dc = 1e9
  op
  let out_dc = v(outp) - v(outn)

  * Take the low-frequency gain from the pins
  let gain = 0
  ac lin 1 1e6 1e6
  let gain = real((v(outp)-v(outn))/(v(corep)-v(coren)))
  if (abs(out_dc) gt 1) | (gain lt 0.1)
    echo "boost code $code: no operating point or gain, so no offset is judged"
    break
  end

  * Report the input that nulls the output
  let offset = -1000*out_dc/gain
  echo "gain_c$code = $&gain"
  echo "offset_mv_c$code = $&offset"
  if const.judged eq 0
    let const.worst = abs(offset)
  end
  if abs(offset) gt const.worst
    let const.worst = abs(offset)
  end
  let const.judged = const.judged + 1
end

* Report the largest offset
let judged = const.judged
let worst = const.worst
if judged eq 3
  echo "offset_max_mv = $&worst"
else
  echo "offset_max_mv withheld, $&judged of 3 codes judged"
end
.endc

.end
