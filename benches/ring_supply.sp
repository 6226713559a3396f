Ring supply pushing, regulator loop, supply step and start-up with clock buffers

.param band=8 fine=224
.param step_size=10m

* Supply the ring and its loads from one source, with an ammeter on each rail
* The bias current has a quiet rail of its own, because the 1 Mohm beside it adds
* 1.4 to 1.7 %/V when it sits on a driven rail.
Vquiet vdd_quiet 0 pwl(0 {vdd} 1 {vdd})
Vlevel level 0 {vdd}
Rlevel level 0 1meg

* The running ring and the source part alone are two circuits, never solved together:
* the transient passes run the first, and the control part switches to the second
* (small_only=1) for the small-signal runs. In one circuit the operating point failed at
* some return levels at ff and -40 C: the source part alone needed source stepping there,
* which the ring does not pass at low supply.
.param small_only=0
.if (small_only == 0)
Vsupply supply 0 pwl(0 {vdd} 1 {vdd})
Vring supply vdd_ring 0
Vbuf supply vdd_buf 0
Vload supply vdd_load 0

* Sink 50 uA from i_ring with the bias block's own devices
Ibias vdd_quiet bias_in pwl(0 50u 1 50u)
Rbias vdd_quiet bias_in 1meg
Xbias_diode bias_in bias_in 0 0 sg13_lv_nmos w=16u l=4u ng=4
Xbias_out i_ring bias_in 0 0 sg13_lv_nmos w=16u l=4u ng=4

* Drive the code pins through 100 ohm from the driven supply
Eband0 band0_src 0 supply 0 {band - 2*floor(band/2)}
Eband1 band1_src 0 supply 0 {floor(band/2) - 2*floor(band/4)}
Eband2 band2_src 0 supply 0 {floor(band/4) - 2*floor(band/8)}
Eband3 band3_src 0 supply 0 {floor(band/8) - 2*floor(band/16)}
Rband0 band0_src band0 100
Rband1 band1_src band1 100
Rband2 band2_src band2 100
Rband3 band3_src band3 100
Efine0 fine0_src 0 supply 0 {fine - 2*floor(fine/2)}
Efine1 fine1_src 0 supply 0 {floor(fine/2) - 2*floor(fine/4)}
Efine2 fine2_src 0 supply 0 {floor(fine/4) - 2*floor(fine/8)}
Efine3 fine3_src 0 supply 0 {floor(fine/8) - 2*floor(fine/16)}
Efine4 fine4_src 0 supply 0 {floor(fine/16) - 2*floor(fine/32)}
Efine5 fine5_src 0 supply 0 {floor(fine/32) - 2*floor(fine/64)}
Efine6 fine6_src 0 supply 0 {floor(fine/64) - 2*floor(fine/128)}
Efine7 fine7_src 0 supply 0 {floor(fine/128) - 2*floor(fine/256)}
Efine8 fine8_src 0 supply 0 {floor(fine/256) - 2*floor(fine/512)}
Rfine0 fine0_src fine0 100
Rfine1 fine1_src fine1 100
Rfine2 fine2_src fine2 100
Rfine3 fine3_src fine3 100
Rfine4 fine4_src fine4 100
Rfine5 fine5_src fine5 100
Rfine6 fine6_src fine6 100
Rfine7 fine7_src fine7 100
Rfine8 fine8_src fine8 100

* Step a current into ctl for the gain and load readout
Ictl 0 ctl_src 0
Rctl ctl_src ctl 10k

* Run the ring with its four clock buffers
Xring ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 band0 band1 band2 band3
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 ctl i_ring vdd_ring 0 ring
Xbuf0 ph0 ph4 ck0 ck4 vdd_buf 0 clkbuf
Xbuf1 ph1 ph5 ck1 ck5 vdd_buf 0 clkbuf
Xbuf2 ph2 ph6 ck2 ck6 vdd_buf 0 clkbuf
Xbuf3 ph3 ph7 ck3 ck7 vdd_buf 0 clkbuf

* Load each clock as benches/ring.sp does
Xsclk_n0 sclk0 ck0 0 0 sg13_lv_nmos w=3u l=0.13u
Xsclk_p0 sclk0 ck0 vdd_load vdd_load sg13_lv_pmos w=0.6u l=0.13u m=4
Xflop_n0 flop0 ck0 0 0 sg13_lv_nmos w=2u l=0.13u
Xflop_p0 flop0 ck0 vdd_load vdd_load sg13_lv_pmos w=4u l=0.13u
Xwire0 ck0 0 cparasitic c=25f
Xsclk_n1 sclk1 ck1 0 0 sg13_lv_nmos w=3u l=0.13u
Xsclk_p1 sclk1 ck1 vdd_load vdd_load sg13_lv_pmos w=0.6u l=0.13u m=4
Xflop_n1 flop1 ck1 0 0 sg13_lv_nmos w=2u l=0.13u
Xflop_p1 flop1 ck1 vdd_load vdd_load sg13_lv_pmos w=4u l=0.13u
Xwire1 ck1 0 cparasitic c=25f
Xsclk_n2 sclk2 ck2 0 0 sg13_lv_nmos w=3u l=0.13u
Xsclk_p2 sclk2 ck2 vdd_load vdd_load sg13_lv_pmos w=0.6u l=0.13u m=4
Xflop_n2 flop2 ck2 0 0 sg13_lv_nmos w=2u l=0.13u
Xflop_p2 flop2 ck2 vdd_load vdd_load sg13_lv_pmos w=4u l=0.13u
Xwire2 ck2 0 cparasitic c=25f
Xsclk_n3 sclk3 ck3 0 0 sg13_lv_nmos w=3u l=0.13u
Xsclk_p3 sclk3 ck3 vdd_load vdd_load sg13_lv_pmos w=0.6u l=0.13u m=4
Xflop_n3 flop3 ck3 0 0 sg13_lv_nmos w=2u l=0.13u
Xflop_p3 flop3 ck3 vdd_load vdd_load sg13_lv_pmos w=4u l=0.13u
Xwire3 ck3 0 cparasitic c=25f
Xsclk_n4 sclk4 ck4 0 0 sg13_lv_nmos w=3u l=0.13u
Xsclk_p4 sclk4 ck4 vdd_load vdd_load sg13_lv_pmos w=0.6u l=0.13u m=4
Xflop_n4 flop4 ck4 0 0 sg13_lv_nmos w=2u l=0.13u
Xflop_p4 flop4 ck4 vdd_load vdd_load sg13_lv_pmos w=4u l=0.13u
Xwire4 ck4 0 cparasitic c=25f
Xsclk_n5 sclk5 ck5 0 0 sg13_lv_nmos w=3u l=0.13u
Xsclk_p5 sclk5 ck5 vdd_load vdd_load sg13_lv_pmos w=0.6u l=0.13u m=4
Xflop_n5 flop5 ck5 0 0 sg13_lv_nmos w=2u l=0.13u
Xflop_p5 flop5 ck5 vdd_load vdd_load sg13_lv_pmos w=4u l=0.13u
Xwire5 ck5 0 cparasitic c=25f
Xsclk_n6 sclk6 ck6 0 0 sg13_lv_nmos w=3u l=0.13u
Xsclk_p6 sclk6 ck6 vdd_load vdd_load sg13_lv_pmos w=0.6u l=0.13u m=4
Xflop_n6 flop6 ck6 0 0 sg13_lv_nmos w=2u l=0.13u
Xflop_p6 flop6 ck6 vdd_load vdd_load sg13_lv_pmos w=4u l=0.13u
Xwire6 ck6 0 cparasitic c=25f
Xsclk_n7 sclk7 ck7 0 0 sg13_lv_nmos w=3u l=0.13u
Xsclk_p7 sclk7 ck7 vdd_load vdd_load sg13_lv_pmos w=0.6u l=0.13u m=4
Xflop_n7 flop7 ck7 0 0 sg13_lv_nmos w=2u l=0.13u
Xflop_p7 flop7 ck7 vdd_load vdd_load sg13_lv_pmos w=4u l=0.13u
Xwire7 ck7 0 cparasitic c=25f

* Kick the ring off its metastable point
Ikick 0 ph0 pulse(0 100u 0 20p 20p 100p 1)
.else

* Source part alone for the small-signal runs
* Every supply of this part is driven by the AC source, the bias current stays on the quiet rail,
* and the ring is replaced by its load measured while it runs. The loop is opened at the gate
* with a voltage and a current probe (Tian's method), so the path through ctl stays in the loop.
Vsmall small_supply 0 dc {vdd} ac 0
Ismall_bias vdd_quiet small_bias_in 50u
Rsmall_bias vdd_quiet small_bias_in 1meg
Xsmall_bias_diode small_bias_in small_bias_in 0 0 sg13_lv_nmos w=16u l=4u ng=4
Xsmall_bias_out small_i_ring small_bias_in 0 0 sg13_lv_nmos w=16u l=4u ng=4
Esmall_fine0 small_fine0_src 0 small_supply 0 {fine - 2*floor(fine/2)}
Esmall_fine1 small_fine1_src 0 small_supply 0 {floor(fine/2) - 2*floor(fine/4)}
Esmall_fine2 small_fine2_src 0 small_supply 0 {floor(fine/4) - 2*floor(fine/8)}
Esmall_fine3 small_fine3_src 0 small_supply 0 {floor(fine/8) - 2*floor(fine/16)}
Esmall_fine4 small_fine4_src 0 small_supply 0 {floor(fine/16) - 2*floor(fine/32)}
Esmall_fine5 small_fine5_src 0 small_supply 0 {floor(fine/32) - 2*floor(fine/64)}
Esmall_fine6 small_fine6_src 0 small_supply 0 {floor(fine/64) - 2*floor(fine/128)}
Esmall_fine7 small_fine7_src 0 small_supply 0 {floor(fine/128) - 2*floor(fine/256)}
Esmall_fine8 small_fine8_src 0 small_supply 0 {floor(fine/256) - 2*floor(fine/512)}
Rsmall_fine0 small_fine0_src small_fine0 100
Rsmall_fine1 small_fine1_src small_fine1 100
Rsmall_fine2 small_fine2_src small_fine2 100
Rsmall_fine3 small_fine3_src small_fine3 100
Rsmall_fine4 small_fine4_src small_fine4 100
Rsmall_fine5 small_fine5_src small_fine5 100
Rsmall_fine6 small_fine6_src small_fine6 100
Rsmall_fine7 small_fine7_src small_fine7 100
Rsmall_fine8 small_fine8_src small_fine8 100
Xsmall_regulator small_i_ring small_ctl small_drive small_supply 0 ring_regulator
Vprobe small_drive small_gate dc 0 ac 0
Iprobe 0 small_gate dc 0 ac 0
Xsmall_mirror small_ctl small_i_ring small_gate small_mid small_fine0 small_fine1 small_fine2
+ small_fine3 small_fine4 small_fine5 small_fine6 small_fine7 small_fine8 small_supply 0 ring_mirror
Rsmall_mid small_mid 0 20k
Rsmall_load small_ctl small_return 1k
Vsmall_return small_return 0 0.5
.endif

.control
let vhi = @vlevel[dc]
let vmid = vhi/2
let failures = 0

* Passes: 0 the reference, run as long as the step pass, 1 and 2 with +10 and -10 uA into ctl,
* 3 and 4 with every supply 3% above and below, 5 the 10 mV step on every supply, 6 the start-up
* from 0 V. Every pass reads its window at the same time after its start.
let passes = 7
let settle = 40n
let read_window = 12n
let t_step = 40n
let step_window = 120n
let ramp = 20n
let startup_stop = 200n
let supply_step = 0.03
let f_pass = vector(7)
let v_ctl_pass = vector(7)
let i_ring_pass = vector(7)

let pass = 0
while pass lt passes
  let stop = settle + read_window
  if f_pass[0] gt 0
    let stop = settle + 4.6/f_pass[0]
  end
  let level = vhi
  if pass = 1
    alter ictl dc = 10u
  end
  if pass = 2
    alter ictl dc = -10u
  end
  if pass = 3
    let level = vhi*(1 + supply_step)
  end
  if pass = 4
    let level = vhi*(1 - supply_step)
  end
  alter @vsupply[pwl] = [ 0 $&level 1 $&level ]
  if (pass = 0) | (pass = 5)
    let stop = t_step + step_window
  end
  if pass = 5
    let stepped = vhi + 1e-2
    let step_end = t_step + 50p
    alter @vsupply[pwl] = [ 0 $&vhi $&t_step $&vhi $&step_end $&stepped 1 $&stepped ]
  end
  if pass = 6
    let stop = startup_stop
    alter @vsupply[pwl] = [ 0 0 $&ramp $&vhi 1 $&vhi ]
    alter @vquiet[pwl] = [ 0 0 $&ramp $&vhi 1 $&vhi ]
    alter @ibias[pwl] = [ 0 0 $&ramp 50u 1 50u ]
    alter @ikick[pulse] = [ 0 100u $&ramp 20p 20p 100p 1 ]
  end

  * Step finely in the passes that read the step response. The start-up pass begins
  * from every node at 0 V, where its supplies are at t = 0: at ff and -40 C an
  * operating point with the supplies at 0 V fails every stepping method, and the
  * transient operating point that follows ran for over 20 minutes.
  if (pass = 0) | (pass = 5)
    tran 10p $&stop
  else
    if pass = 6
      tran 20p $&stop uic
    else
      tran 20p $&stop
    end
  end
  alter ictl dc = 0

  * Time three periods of ck0 from the end of the settling
  let t_first = -1
  let t_fourth = -1
  let freq = 0
  let v_ctl = 0
  let i_ring_supply = 0
  if pass lt 6
    meas tran t_first when v(ck0)=$&vmid rise=1 td=$&settle
    meas tran t_fourth when v(ck0)=$&vmid rise=4 td=$&settle
  end
  let ok = (t_first gt 0) & (t_fourth gt t_first)
  if ok
    let freq = 3/(t_fourth - t_first)
    meas tran v_ctl avg v(ctl) from=$&t_first to=$&t_fourth
    meas tran i_ring_supply avg i(vring) from=$&t_first to=$&t_fourth
  end
  if pass = 6
    let ok = 1
  end
  if ok = 0
    echo "measure failed in pass $&pass"
  end

  * Read each period of the reference and step passes from 8 ns before the step
  * The count of edges is taken two periods short of the window, so every measure finds its edge.
  let count = 0
  let edges = vector(200)*0
  let rises = vector(400)*0
  if ((pass = 0) | (pass = 5)) & ok
    let t_begin = t_step - 8n
    let period = (t_fourth - t_first)/3
    let count = floor((stop - 1n - t_begin)/period) - 2
    if count gt 200
      let count = 200
    end
    let rise = 1
    while rise le count
      let t_edge = -1
      meas tran t_edge when v(ck0)=$&vmid rise=$&rise td=$&t_begin
      let edges[rise - 1] = t_edge
      let rise = rise + 1
    end
  end

  * Count the rising edges of the start-up pass on the samples, and read all but the last
  if pass = 6
    let above = v(ck0) gt vmid
    let last_index = length(above) - 1
    let previous_index = last_index - 1
    let later = above[1,$&last_index]
    let earlier = above[0,$&previous_index]
    let ups = later gt earlier
    let crossings = floor(mean(ups)*length(ups) + 0.5)
    let count = crossings - 1
    if count gt 400
      let count = 400
    end
    let rise = 1
    while rise le count
      let t_edge = -1
      meas tran t_edge when v(ck0)=$&vmid rise=$&rise
      let rises[rise - 1] = t_edge
      let rise = rise + 1
    end
    if count lt 0
      let count = 0
    end
  end

  * Keep the results
  setplot const
  if tran1.ok = 0
    let failures = failures + 1
  end
  let f_pass[pass] = tran1.freq
  let v_ctl_pass[pass] = tran1.v_ctl
  let i_ring_pass[pass] = tran1.i_ring_supply
  if pass = 0
    let ref_edges = tran1.edges
    let ref_count = tran1.count
  end
  if pass = 5
    let step_edges = tran1.edges
    let step_count = tran1.count
  end
  if pass = 6
    let startup_rises = tran1.rises
    let startup_count = tran1.count
  end
  let f_mhz = f_pass[pass]/1e6
  let stop_ns = 1e9*tran1.stop
  echo "pass $&pass freq $&f_mhz MHz, v(ctl) $&tran1.v_ctl V, $&stop_ns ns"
  destroy tran1
  let pass = pass + 1
end

* Weigh the ring at ctl
* The mirror's own move is read from the ring's supply current, so the gain and the load
* are per ampere into the stages.
let f_run = f_pass[0]
let v_ctl_run = v_ctl_pass[0]
let ctl_gain_hz_per_a = 0
let ctl_load_ms = 0
let gain_ok = (f_pass[1] gt 0) & (f_pass[2] gt 0) & (v_ctl_pass[1] gt v_ctl_pass[2])
if gain_ok
  let current_step = 20u + i_ring_pass[1] - i_ring_pass[2]
  let ctl_gain_hz_per_a = (f_pass[1] - f_pass[2])/current_step
  let ctl_load_ms = 1e3*current_step/(v_ctl_pass[1] - v_ctl_pass[2])
  if (ctl_gain_hz_per_a le 0) | (ctl_load_ms le 0)
    let gain_ok = 0
  end
end
if gain_ok = 0
  let failures = failures + 1
  echo "ctl gain or load not measured"
end
let f_run_mhz = f_run/1e6
echo "f_run_mhz = $&f_run_mhz"
echo "v_ctl = $&v_ctl_run"
echo "ctl_gain_hz_per_a = $&ctl_gain_hz_per_a"
echo "ctl_load_ms = $&ctl_load_ms"

* Weigh the static supply passes
let vdd_sensitivity_pct_per_v = 1e3
if (f_pass[3] gt 0) & (f_pass[4] gt 0) & (f_run gt 0)
  let vdd_sensitivity_pct_per_v = 100*(f_pass[3] - f_pass[4])/(f_run*2*supply_step*vhi)
else
  let failures = failures + 1
end
echo "vdd_sensitivity_pct_per_v = $&vdd_sensitivity_pct_per_v"

* Follow the frequency excursion after the supply step
* Period k of the step pass is weighed against period k of the reference, which holds the same
* start-up drift, and the excursion is printed against the time of its period's start. The period
* that holds the step counts towards the peak and the settling, because the step's fastest part
* falls inside it.
let step_peak_pct = 1e3
let step_settled_pct = 1e3
let step_settle_ns = 1e3
let periods = step_count - 1
if ref_count - 1 lt periods
  let periods = ref_count - 1
end
if (periods ge 20) & (f_run gt 0)
  let excursion = vector(periods)*0
  let at_ns = vector(periods)*0
  let end_ns = vector(periods)*0
  let index = 0
  while index lt periods
    let ref_period = ref_edges[index + 1] - ref_edges[index]
    let step_period = step_edges[index + 1] - step_edges[index]
    let excursion[index] = 100*(ref_period/step_period - 1)
    let at_ns[index] = 1e9*(step_edges[index] - t_step)
    let end_ns[index] = 1e9*(step_edges[index + 1] - t_step)
    let value = excursion[index]
    let time_ns = at_ns[index]
    echo "step $&time_ns $&value"
    let index = index + 1
  end

  * Settle on the mean of the last 20 ns and find the peak after the step
  let settled_sum = 0
  let settled_count = 0
  let peak = 0
  let index = 0
  while index lt periods
    if at_ns[index] ge 1e9*step_window - 23
      let settled_sum = settled_sum + excursion[index]
      let settled_count = settled_count + 1
    end
    if (end_ns[index] gt 0) & (abs(excursion[index]) gt abs(peak))
      let peak = excursion[index]
    end
    let index = index + 1
  end
  if settled_count ge 3
    let settled = settled_sum/settled_count
    let band_pct = 0.1*abs(peak - settled)
    let last_out = 0
    let index = 0
    while index lt periods
      if (end_ns[index] gt 0) & (abs(excursion[index] - settled) gt band_pct)
        let last_out = end_ns[index]
      end
      let index = index + 1
    end
    let step_peak_pct = peak
    let step_settled_pct = settled
    let step_settle_ns = last_out
  else
    let failures = failures + 1
  end
else
  let failures = failures + 1
  echo "step response not measured"
end
echo "step_peak_pct = $&step_peak_pct"
echo "step_settled_pct = $&step_settled_pct"
echo "step_settle_ns = $&step_settle_ns"

* Find when the ring settles after the supplies ramp up from 0 V
* The ring is taken as running from the first period after which every period stays within 1%
* of the reference's frequency.
let startup_ns = 1e4
if (startup_count ge 10) & (f_run gt 0)
  let settled_from = -1
  let index = startup_count - 2
  let inside = 1
  while (index ge 0) & inside
    let period_freq = 1/(startup_rises[index + 1] - startup_rises[index])
    if abs(period_freq/f_run - 1) le 0.01
      let settled_from = startup_rises[index]
    else
      let inside = 0
    end
    let index = index - 1
  end
  if (settled_from ge 0) & (startup_rises[startup_count - 1] gt startup_stop - 2*read_window)
    let startup_ns = 1e9*settled_from
  else
    let failures = failures + 1
    echo "the ring did not settle after start-up"
  end
else
  let failures = failures + 1
  echo "the ring did not start"
end
echo "startup_ns = $&startup_ns"

* Set the source part at the running ctl with the ring's measured load, in its own
* circuit; every vector made so far stays in the const plot
setplot const
alterparam small_only=1
reset
let pushing_ok = 0
let regulator_ok = 0
if gain_ok
  let load_ohm = 1e3/ctl_load_ms
  alter rsmall_load = $&load_ohm
  let return_level = 0.5
  let attempt = 0
  while attempt lt 4
    alter vsmall_return dc = $&return_level
    op
    let return_level = return_level + v_ctl_run - v(small_ctl)
    setplot const
    let small_ctl_error = op1.v(small_ctl) - v_ctl_run
    let small_offset = op1.v(small_i_ring) - op1.v(small_ctl)
    destroy op1
    let attempt = attempt + 1
  end
  alter vsmall_return dc = $&return_level
  let small_ctl_error_mv = 1e3*small_ctl_error
  let small_offset_mv = 1e3*small_offset
  echo "source part at ctl $&small_ctl_error_mv mV from the running level, i_ring $&small_offset_mv mV from ctl"
  if (abs(small_ctl_error) lt 5m) & (abs(small_offset) lt 20m)
    let pushing_ok = 1
    let regulator_ok = 1
  end
end
if pushing_ok = 0
  let failures = failures + 1
  echo "source part not at the running level"
end

* Drive every supply of the source part and read the current into the load
let supply_pushing_pct_per_v = 1e3
if pushing_ok
  alter vsmall ac = 1
  ac dec 40 10k 100meg
  alter vsmall ac = 0
  let pushing = 100*mag(i(vsmall_return))*const.ctl_gain_hz_per_a/const.f_run
  foreach f_mhz 0.1 0.2 0.3 0.5 1 2 3 5 10 20 40
    let f_hz = $f_mhz*1e6
    meas ac push_at find pushing at=$&f_hz
    echo "pushing $f_mhz $&push_at"
  end
  let in_range = (frequency ge 0.99999e5) & (frequency le 1.00001e7)
  let supply_pushing = vecmax(pushing*in_range)
  set push_plot = $curplot
  setplot const
  let supply_pushing_pct_per_v = {$push_plot}.supply_pushing
end
echo "supply_pushing_pct_per_v = $&supply_pushing_pct_per_v"

* Open the regulator's loop at the gate
let regulator_phase_margin_deg = -180
let regulator_crossover_mhz = 0
if regulator_ok
  alter vprobe ac = 1
  ac dec 40 10k 1g
  alter vprobe ac = 0
  let forward = -v(small_drive)/v(small_gate)
  set forward_plot = $curplot
  alter iprobe ac = 1
  ac dec 40 10k 1g
  alter iprobe ac = 0
  let backward = -i(vprobe)/(1 + i(vprobe))
  let loop = ({$forward_plot}.forward*backward - 1)/({$forward_plot}.forward + backward + 2)
  let loop_db = db(loop)
  let loop_phase = 180*cph(loop)/pi
  let crossover = -1
  let phase_there = -1e3
  meas ac crossover when loop_db=0 fall=1
  meas ac phase_there find loop_phase when loop_db=0 fall=1
  let loop_low_db = loop_db[0]
  echo "regulator loop gain at 10 kHz: $&loop_low_db dB"
  set loop_plot = $curplot
  setplot const
  let loop_crossover = {$loop_plot}.crossover
  let loop_phase_there = {$loop_plot}.phase_there
  let loop_low = {$loop_plot}.loop_low_db
  if (loop_crossover gt 0) & (loop_low gt 20)
    let regulator_crossover_mhz = loop_crossover/1e6
    let regulator_phase_margin_deg = 180 + loop_phase_there
  else
    let failures = failures + 1
    echo "regulator loop has no crossover"
  end
else
  let failures = failures + 1
end
echo "regulator_phase_margin_deg = $&regulator_phase_margin_deg"
echo "regulator_crossover_mhz = $&regulator_crossover_mhz"
echo "measure_failures = $&failures"
.endc
.end
