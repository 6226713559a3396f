CTLE gain, boost, tail headroom and compression over the boost codes

.param bit0=0 bit1=0 bit2=0
.param ramp=0.8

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
* The ramp takes the pins from -ramp to +ramp differential for the DC transfer.
Vtxp txp 0 dc 0 ac 0.5 pwl(0 0 100n {-ramp} 150n {-ramp} 550n {ramp})
Vtxn txn 0 dc 0 ac -0.5 pwl(0 0 100n {ramp} 150n {ramp} 550n {-ramp})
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
Xdut ctle_inp ctle_inn outp outn boost0 boost1 boost2 i_ctle1 i_ctle2
+ midp midn tail1p tail1n tail2p tail2n vdd_ctle 0 ctle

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

* Replicate one finger of each tail
* Device names inside the CTLE change once it is extracted, so the saturation voltage is read from these
* copies, biased at the gate voltages and the tail-drain pins. Their length and finger width must follow
* the tails in cells/ctle.spice. Each tail has 120 fingers, so the four replicas carry 1/120 of the CTLE supply.
Vrepg1 repg1 0 0
Vrepg2 repg2 0 0
Vrepd1p repd1p 0 0
Vrepd1n repd1n 0 0
Vrepd2p repd2p 0 0
Vrepd2n repd2n 0 0
Xrep1p repd1p repg1 0 0 sg13_lv_nmos w=3.84u l=0.9u ng=1
Xrep1n repd1n repg1 0 0 sg13_lv_nmos w=3.84u l=0.9u ng=1
Xrep2p repd2p repg2 0 0 sg13_lv_nmos w=3.84u l=0.9u ng=1
Xrep2n repd2n repg2 0 0 sg13_lv_nmos w=3.84u l=0.9u ng=1

.control
* Check the operating point at the top code
alterparam bit0=1
alterparam bit1=1
alterparam bit2=1
reset
op
let supply_ma = -i(vctle)*1000
let out_cm_v = (v(outp)+v(outn))/2
let mid_cm_v = (v(midp)+v(midn))/2
let in_cm_v = (v(ctle_inp)+v(ctle_inn))/2
echo "supply_ma = $&supply_ma"
echo "out_cm_v = $&out_cm_v"
echo "mid_cm_v = $&mid_cm_v"
echo "in_cm_v = $&in_cm_v"

* Sweep the boost codes
* Every worst case starts from a failing value and is printed only once all eight codes were judged.
setplot const
let boost_judged = 0
let margin_judged = 0
let input_judged = 0
let step_min = -1e3
let boost_last = -1e3
let margin_min = -1e3
let input_margin_min = -1e3
let input_margin = 1e3
let input_signs = 0
let probes_failed = 0
let compression_c3 = -1

* Settled level of the pins
* The 14 dB channel settles the pins at the 700 mVppd low-frequency level on a long run, so the tails are
* also judged with 0.35 V of DC differential input, of either sign, applied by the sense sources.
let input_dc = 0.35
foreach code 0 1 2 3 4 5 6 7
  echo "Running boost code $code"
  let b0 = $code - 2*floor($code/2)
  let b1 = floor($code/2) - 2*floor($code/4)
  let b2 = floor($code/4)
  alterparam bit0=$&b0
  alterparam bit1=$&b1
  alterparam bit2=$&b2
  reset

  * Judge the tails at zero input, then at the settled level of either sign
  let const.input_signs = 0
  let const.input_margin = 1e3
  let const.probes_failed = 0
  foreach sign 0 1 -1
    let polarity = $sign
    let sensep = -polarity*const.input_dc/2
    let sensen = polarity*const.input_dc/2
    set input_sensep = "$&sensep"
    set input_sensen = "$&sensen"
    alter vsensep dc = $input_sensep
    alter vsensen dc = $input_sensen

    * Read the tails' bias at the CTLE pins
    * Each value is set to a failing one first, because a probe that does not exist leaves a vector as it was.
    destroy all
    op
    let vgate1 = -1
    let vgate2 = -1
    let vtail1p = -1
    let vtail1n = -1
    let vtail2p = -1
    let vtail2n = -1
    let supply = -1
    let vin = 1e3
    let vgate1 = v(i_ctle1)
    let vgate2 = v(i_ctle2)
    let vtail1p = v(tail1p)
    let vtail1n = v(tail1n)
    let vtail2p = v(tail2p)
    let vtail2n = v(tail2n)
    let supply = -i(vctle)
    let vin = v(ctle_inp) - v(ctle_inn)
    set op_vgate1 = "$&vgate1"
    set op_vgate2 = "$&vgate2"
    set op_vtail1p = "$&vtail1p"
    set op_vtail1n = "$&vtail1n"
    set op_vtail2p = "$&vtail2p"
    set op_vtail2n = "$&vtail2n"
    set op_supply = "$&supply"
    set op_vin = "$&vin"

    * Bias the replicas there
    alter vrepg1 dc = $op_vgate1
    alter vrepg2 dc = $op_vgate2
    alter vrepd1p dc = $op_vtail1p
    alter vrepd1n dc = $op_vtail1n
    alter vrepd2p dc = $op_vtail2p
    alter vrepd2n dc = $op_vtail2n
    destroy all
    op
    let copy_error = 1e3
    let replica_current = -1
    let vdsat1p = -1
    let vdsat1n = -1
    let vdsat2p = -1
    let vdsat2n = -1
    let vgate1 = $op_vgate1
    let vgate2 = $op_vgate2
    let vtail1p = $op_vtail1p
    let vtail1n = $op_vtail1n
    let vtail2p = $op_vtail2p
    let vtail2n = $op_vtail2n
    let supply = $op_supply
    let vin = $op_vin
    let copy_error = abs(v(repd1p)-vtail1p) + abs(v(repd1n)-vtail1n) + abs(v(repd2p)-vtail2p) + abs(v(repd2n)-vtail2n) + abs(v(repg1)-vgate1) + abs(v(repg2)-vgate2)
    let replica_current = -(i(vrepd1p) + i(vrepd1n) + i(vrepd2p) + i(vrepd2n))*120
    let vdsat1p = @n.xrep1p.nsg13_lv_nmos[vdss]
    let vdsat1n = @n.xrep1n.nsg13_lv_nmos[vdss]
    let vdsat2p = @n.xrep2p.nsg13_lv_nmos[vdss]
    let vdsat2n = @n.xrep2n.nsg13_lv_nmos[vdss]

    * Take each tail's headroom above its saturation voltage
    let margin1p = (vtail1p - vdsat1p)*1000
    let margin1n = (vtail1n - vdsat1n)*1000
    let margin2p = (vtail2p - vdsat2p)*1000
    let margin2n = (vtail2n - vdsat2n)*1000
    let margin = margin1p
    if margin1n lt margin
      let margin = margin1n
    end
    if margin2p lt margin
      let margin = margin2p
    end
    if margin2n lt margin
      let margin = margin2n
    end

    * Judge the probes before the margin
    * A pin that is not its tail's drain puts a replica at another bias, so the replicas no longer carry
    * the supply current. They agree within 1e-5 at every corner, and tails 0.1 um longer than the
    * replicas already differ by 5%.
    let current_error = abs(replica_current/supply - 1)
    if $sign eq 0
      echo "replica_current_error_c$code = $&current_error"
    end
    let vdsat_ok = (vdsat1p gt 0) & (vdsat1n gt 0) & (vdsat2p gt 0) & (vdsat2n gt 0)
    let bias_ok = (vgate1 gt 0) & (vgate2 gt 0) & (supply gt 0) & (replica_current gt 0)
    let polarity = $sign
    let input_ok = abs(vin - polarity*const.input_dc) lt 1e-3
    let judged = 0
    if (copy_error gt 1e-6) | (vdsat_ok eq 0) | (bias_ok eq 0) | (input_ok eq 0)
      echo "boost code $code, input sign $sign: the tail replicas did not take the bias of the tail pins"
    else
      if current_error gt 1e-3
        echo "boost code $code, input sign $sign: the replicas carry $&replica_current A for a supply of $&supply A, so a tail pin is not its drain"
      else
        let judged = 1
      end
    end
    if judged eq 0
      let const.probes_failed = 1
      break
    end

    * Keep the zero-input margin and the lesser margin under input
    if $sign eq 0
      echo "tail_margin_mv_c$code = $&margin"
      if (const.margin_judged eq 0) | (margin lt const.margin_min)
        let const.margin_min = margin
      end
      let const.margin_judged = const.margin_judged + 1
    else
      if margin lt const.input_margin
        let const.input_margin = margin
      end
      let const.input_signs = const.input_signs + 1
    end
  end
  alter vsensep dc = 0
  alter vsensen dc = 0

  * Stop the sweep on a failed probe
  * The netlist is then not the CTLE that the bench was written for, so no figure is printed.
  if const.probes_failed eq 1
    echo "boost code $code: tail probes failed, the sweep stops"
    break
  end
  let input_margin = const.input_margin
  if const.input_signs eq 2
    echo "tail_margin_input_mv_c$code = $&input_margin"
    if (const.input_judged eq 0) | (input_margin lt const.input_margin_min)
      let const.input_margin_min = input_margin
    end
    let const.input_judged = const.input_judged + 1
  end

  * Measure gain from the CTLE pins, with sentinels that a failed measure leaves behind
  ac dec 50 1e6 2e10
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
  set gain_file = ctle_gain_c{$code}.dat
  wrdata $gain_file gain
  let bad = (gain_dc gt 1e8) + (gain_800 lt -1e8) + (freq_peak lt 0) + (cin_800 lt -1)
  if bad gt 0
    echo "boost code $code: a gain measure failed"
  end

  * Report the gain of this code
  let boost = gain_800 - gain_dc
  let peak_ghz = freq_peak/1e9
  let cin_ff = cin_800*1e15
  echo "dc_gain_db_c$code = $&gain_dc"
  echo "boost_db_c$code = $&boost"
  echo "peak_ghz_c$code = $&peak_ghz"
  echo "input_cap_ff_c$code = $&cin_ff"
  if bad eq 0
    let rise = boost - const.boost_last
    if $code gt 0
      if (const.boost_judged eq 1) | (rise lt const.step_min)
        let const.step_min = rise
      end
    end
    let const.boost_last = boost
    let const.boost_judged = const.boost_judged + 1
  end

  * Drive the pins in common mode at the lane's code
  if $code eq 3
    alter @vtxn[acmag] = 0.5
    ac lin 1 1e6 1e6
    let cm_gain = abs((v(outp)+v(outn))/(v(ctle_inp)+v(ctle_inn)))
    echo "cm_gain_c3 = $&cm_gain"
    alter @vtxn[acmag] = -0.5
  end

  * Ramp the pins slowly through the DC transfer
  tran 1n 550n
  let vin = v(ctle_inp) - v(ctle_inn)
  let vout = v(outp) - v(outn)
  let level_top = 0.9*vecmax(vin)
  if -vecmin(vin) lt vecmax(vin)
    let level_top = -0.9*vecmin(vin)
  end
  if level_top lt 0.3
    echo "boost code $code: the ramp did not reach the pins"
  else

    * Take the small-signal slope across zero
    let out_high = 1e9
    let out_low = 1e9
    meas tran out_high find vout when vin=0.005 from=150n
    meas tran out_low find vout when vin=-0.005 from=150n
    let slope = (out_high - out_low)/0.01

    * Step the level until the output falls 1 dB short of the slope
    * Opposite levels are differenced, so the offset and the ramp's own slew drop out.
    let level = 0
    let level_1db = -1
    let shortfall_last = 0
    while (level lt level_top) & (level_1db lt 0) & (out_high lt 1e8) & (out_low lt 1e8)
      let level = level + 0.01
      let at_high = 1e9
      let at_low = 1e9
      meas tran at_high find vout when vin=level from=150n
      meas tran at_low find vout when vin=-level from=150n
      if (at_high gt 1e8) | (at_low gt 1e8)
        break
      end
      let shortfall = db(slope*2*level/(at_high - at_low))
      if shortfall ge 1
        let level_1db = level - 0.01 + 0.01*(1 - shortfall_last)/(shortfall - shortfall_last)
      end
      let shortfall_last = shortfall
    end
    if level_1db gt 0
      let compression = 2000*level_1db
      echo "compression_1db_mvpp_c$code = $&compression"
      if $code eq 3
        let const.compression_c3 = compression
      end
    else
      echo "boost code $code: no 1 dB compression below the ramp's top level, or a level measure failed"
    end
  end
end

* Report the top code, the smallest step, the least headroom and the lane code's compression
let boost_top = const.boost_last
let step_min = const.step_min
let margin_min = const.margin_min
let compression_c3 = const.compression_c3
let boost_judged = const.boost_judged
let margin_judged = const.margin_judged
let input_margin_min = const.input_margin_min
let input_judged = const.input_judged
if boost_judged eq 8
  echo "boost_db = $&boost_top"
  echo "boost_step_min_db = $&step_min"
else
  echo "boost_db and boost_step_min_db withheld, $&boost_judged of 8 codes judged"
end
if margin_judged eq 8
  echo "tail_margin_min_mv = $&margin_min"
else
  echo "tail_margin_min_mv withheld, $&margin_judged of 8 codes judged"
end
if input_judged eq 8
  echo "tail_margin_input_min_mv = $&input_margin_min"
else
  echo "tail_margin_input_min_mv withheld, $&input_judged of 8 codes judged"
end
if compression_c3 gt 0
  echo "compression_1db_mvpp = $&compression_c3"
else
  echo "compression_1db_mvpp withheld, code 3 gave no compression point"
end
.endc

.end
