CTLE gain and boost over the boost codes

.param bit0=0 bit1=0 bit2=0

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

* Sense the CTLE input current
Vsensep corep ctle_inp 0
Vsensen coren ctle_inn 0

* Set the boost code through 100 ohm
Vboost0 code0 0 {bit0*vdd}
Vboost1 code1 0 {bit1*vdd}
Vboost2 code2 0 {bit2*vdd}
Rboost0 code0 boost0 100
Rboost1 code1 boost1 100
Rboost2 code2 boost2 100

* Equalize
Xdut ctle_inp ctle_inn outp outn boost0 boost1 boost2 i_ctle1 i_ctle2 vdd_ctle 0 ctle

* Hold the sampler clocks as at one instant
* Four samplers are in evaluate and four in reset at any time in the lane, so the load is taken half and half.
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

* Load each sampler output with a flop input and its route
Xloadq0 q0 0 cparasitic c=8f
Xloadqb0 qb0 0 cparasitic c=8f
Xloadq1 q1 0 cparasitic c=8f
Xloadqb1 qb1 0 cparasitic c=8f
Xloadq2 q2 0 cparasitic c=8f
Xloadqb2 qb2 0 cparasitic c=8f
Xloadq3 q3 0 cparasitic c=8f
Xloadqb3 qb3 0 cparasitic c=8f
Xloadq4 q4 0 cparasitic c=8f
Xloadqb4 qb4 0 cparasitic c=8f
Xloadq5 q5 0 cparasitic c=8f
Xloadqb5 qb5 0 cparasitic c=8f
Xloadq6 q6 0 cparasitic c=8f
Xloadqb6 qb6 0 cparasitic c=8f
Xloadq7 q7 0 cparasitic c=8f
Xloadqb7 qb7 0 cparasitic c=8f

* Load the route to the samplers
Xwirep outp 0 cparasitic c=30f
Xwiren outn 0 cparasitic c=30f

.control
* Check the operating point at the top code
alterparam bit0=1
alterparam bit1=1
alterparam bit2=1
reset
op
let supply_ma = -i(vctle)*1000
let out_cm_v = (v(outp)+v(outn))/2
let mid_cm_v = (v(xdut.midp)+v(xdut.midn))/2
let in_cm_v = (v(ctle_inp)+v(ctle_inn))/2
echo "supply_ma = $&supply_ma"
echo "out_cm_v = $&out_cm_v"
echo "mid_cm_v = $&mid_cm_v"
echo "in_cm_v = $&in_cm_v"

* Sweep the boost codes
setplot const
let step_min = 1e3
let boost_last = -1e3
let failures = 0
foreach code 0 1 2 3 4 5 6 7
  echo "Running boost code $code"
  let b0 = $code - 2*floor($code/2)
  let b1 = floor($code/2) - 2*floor($code/4)
  let b2 = floor($code/4)
  alterparam bit0=$&b0
  alterparam bit1=$&b1
  alterparam bit2=$&b2
  reset
  ac dec 50 1e6 2e10

  * Measure gain from the CTLE pins, with sentinels that a failed measure leaves behind
  let gain = db(v(outp)-v(outn)) - db(v(ctle_inp)-v(ctle_inn))
  let input_cap = imag(i(vsensep)/v(ctle_inp))/(2*pi*frequency)
  let gain_dc = 1e9
  let gain_800 = -1e9
  let freq_peak = -1e9
  let cin_800 = -1e9
  meas ac gain_dc find gain at=1e6
  meas ac gain_800 find gain at=800e6
  meas ac freq_peak max_at gain
  meas ac cin_800 find input_cap at=800e6
  let bad = (gain_dc gt 1e8) + (gain_800 lt -1e8) + (freq_peak lt 0) + (cin_800 lt -1)
  if bad gt 0
    echo "boost code $code: a measure failed"
    let const.failures = const.failures + 1
  end

  * Report this code
  let boost = gain_800 - gain_dc
  let peak_ghz = freq_peak/1e9
  let cin_ff = cin_800*1e15
  echo "dc_gain_db_c$code = $&gain_dc"
  echo "boost_db_c$code = $&boost"
  echo "peak_ghz_c$code = $&peak_ghz"
  echo "input_cap_ff_c$code = $&cin_ff"
  let rise = boost - const.boost_last
  if rise lt const.step_min
    let const.step_min = rise
  end
  let const.boost_last = boost
end

* Report the top code and the smallest step
let boost_top = const.boost_last
let step_min = const.step_min
if const.failures eq 0
  echo "boost_db = $&boost_top"
  echo "boost_step_min_db = $&step_min"
else
  echo "boost_db and boost_step_min_db withheld after failed measures"
end
.endc

.end
