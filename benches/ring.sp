Ring oscillator band table with clock buffers

* Supply each block separately for the current readout
Vring vdd_ring 0 {vdd}
Vbuf vdd_buf 0 {vdd}
Vload vdd_load 0 {vdd}

* Sink 50 uA from i_ring in place of the bias block
Ibias vdd_load bias_in 50u
Rbias vdd_load bias_in 1meg
Xbias_diode bias_in bias_in 0 0 sg13_lv_nmos w=4u l=1u ng=2
Xbias_out i_ring bias_in 0 0 sg13_lv_nmos w=4u l=1u ng=2

* Drive the code pins through 100 ohm
Vband0 band0_src 0 pulse(0 0 0 50p 50p 1 2)
Vband1 band1_src 0 pulse(0 0 0 50p 50p 1 2)
Vband2 band2_src 0 pulse(0 0 0 50p 50p 1 2)
Vband3 band3_src 0 pulse(0 0 0 50p 50p 1 2)
Rband0 band0_src band0 100
Rband1 band1_src band1 100
Rband2 band2_src band2 100
Rband3 band3_src band3 100
Vfine0 fine0_src 0 pulse(0 0 0 50p 50p 1 2)
Vfine1 fine1_src 0 pulse(0 0 0 50p 50p 1 2)
Vfine2 fine2_src 0 pulse(0 0 0 50p 50p 1 2)
Vfine3 fine3_src 0 pulse(0 0 0 50p 50p 1 2)
Vfine4 fine4_src 0 pulse(0 0 0 50p 50p 1 2)
Vfine5 fine5_src 0 pulse(0 0 0 50p 50p 1 2)
Vfine6 fine6_src 0 pulse(0 0 0 50p 50p 1 2)
Vfine7 fine7_src 0 pulse(0 0 0 50p 50p 1 2)
Vfine8 fine8_src 0 pulse(0 0 0 50p 50p 1 2)
Rfine0 fine0_src fine0 100
Rfine1 fine1_src fine1 100
Rfine2 fine2_src fine2 100
Rfine3 fine3_src fine3 100
Rfine4 fine4_src fine4 100
Rfine5 fine5_src fine5 100
Rfine6 fine6_src fine6 100
Rfine7 fine7_src fine7 100
Rfine8 fine8_src fine8 100

* Step a current into ctl for the gain readout
Ictl 0 ctl_src 0
Rctl ctl_src ctl 10k

* Build the clock subcircuit
Xring ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 band0 band1 band2 band3
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 ctl i_ring vdd_ring 0 ring
Xbuf0 ph0 ph4 ck0 ck4 vdd_buf 0 clkbuf
Xbuf1 ph1 ph5 ck1 ck5 vdd_buf 0 clkbuf
Xbuf2 ph2 ph6 ck2 ck6 vdd_buf 0 clkbuf
Xbuf3 ph3 ph7 ck3 ck7 vdd_buf 0 clkbuf

* Load each clock with a sampler's clock devices, flop gates and wire.
* The sampler's clock pin drives its 3 um tail switch and four 0.6 um precharge
* devices, and these stand in for the whole sampler: with whole samplers on held
* inputs the bench took 419 CPU s at tt and -40 C against 222 s, and over the six
* temperature points the rows moved by at most 0.34% (f_high_mhz at ff and -40 C)
* and 0.11 band steps (doc/notes/ring.md).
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

* Read the temperature in the control section
Btemperature temperature 0 V=temper
Rtemperature temperature 0 1meg

* Kick the ring off its metastable point
* A pulse is used instead of an initial condition, because a forced level would be stored on the buffer coupling capacitors.
Ikick 0 ph0 pulse(0 100u 0 20p 20p 100p 1)

.control
let vhi = @vring[dc]
let vmid = vhi/2
* Skip the start-up, whose first periods run up to 1.2% fast
let settle = 6n
let guess = 180e6
let failures = 0

* Schedule the passes
* Passes 0 to 31 are both fine ends of every band, 32 to 34 band 8 at the search code 224 with 0,
* +10 and -10 uA into ctl, 35 to 44 both codes of five one-code steps of band 8, 45 to 47 bands 0,
* 8 and 15 at code 224, 48 to 50 the same at the other temperature end, and 51 to 56 band changes
* at code 224 while the ring runs.
compose step_low values 0 127 255 383 510
compose cover_band values 0 8 15
compose change_from values 0 15 8 12 7 8
compose change_to values 15 0 12 10 8 7
let passes = 57
let change_first = 51
let plate_passes = 57
let t_change = 8n
let change_window = 30n
let f_fine0 = vector(16)
let f_fine511 = vector(16)
let f_cover = 0*vector(3)
let f_moved = 0*vector(3)
let f_step_low = 0*vector(5)
let f_step_high = 0*vector(5)
let step_runs = 0*vector(5)
let fine_step_max_pct = 100
let fine_step_min_pct = -100
let plates_measured = 0
let plate_worst = 1e3
let plate_margin_mv = -1e3
let passes_written = 0
let rails_read = 0
let phase_below = -1e3
let phase_above = -1e3
let band_worst = -1e3
let static_phase_below = -1e3
let static_phase_above = -1e3
let static_band_worst = -1e3
let change_worst = 1e3
let change_worst_pass = -1

* Read the deck temperature and pick the other end
op
setplot const
let temp_here = op1.v(temperature)
destroy op1
if temp_here lt 32.5
  let temp_other = 105
else
  let temp_other = -40
end
echo "temperature $&temp_here C, other end $&temp_other C"

let band = 0
let band_after = 0
let fine = 0
let pair = 0
let pass = 0
while pass lt passes
  let band_after = -1
  if pass lt 32
    let band = floor(pass/2)
    let fine = 511*(pass - 2*floor(pass/2))
  end
  if (pass ge 32) & (pass lt 35)
    let band = 8
    let fine = 224
  end
  if (pass ge 35) & (pass lt 45)
    let band = 8
    let pair = floor((pass - 35)/2)
    let fine = step_low[pair] + pass - 35 - 2*pair
  end
  if (pass ge 45) & (pass lt 51)
    let band = cover_band[pass - 45 - 3*floor((pass - 45)/3)]
    let fine = 224
  end
  if pass ge change_first
    let band = change_from[pass - change_first]
    let band_after = change_to[pass - change_first]
    let fine = 224
  end

  * Size the window for the coming pass from code 0 of its band
  if (pass ge 32) & (f_fine0[band] gt 0)
    let guess = 0.95e6*f_fine0[band]
    if (pass ge 45) & (pass lt 51)
      let guess = 0.85e6*f_fine0[band]
    end
  end

  * Size a one-code step pass from its own code
  * The frequency is taken as growing by the same ratio every code between the two ends of the band,
  * which is below the ring's own between them, because ln f bends down towards code 511.
  if (pass ge 35) & (pass lt 45) & (f_fine0[band] gt 0) & (f_fine511[band] gt 0)
    let guess = 1e6*f_fine0[band]*exp(ln(f_fine511[band]/f_fine0[band])*fine/511)
  end

  * Set the fine code
  let bits = fine
  let level = vhi*(bits - 2*floor(bits/2))
  alter @vfine0[pulse] = [ $&level $&level 0 50p 50p 1 2 ]
  let bits = floor(bits/2)
  let level = vhi*(bits - 2*floor(bits/2))
  alter @vfine1[pulse] = [ $&level $&level 0 50p 50p 1 2 ]
  let bits = floor(bits/2)
  let level = vhi*(bits - 2*floor(bits/2))
  alter @vfine2[pulse] = [ $&level $&level 0 50p 50p 1 2 ]
  let bits = floor(bits/2)
  let level = vhi*(bits - 2*floor(bits/2))
  alter @vfine3[pulse] = [ $&level $&level 0 50p 50p 1 2 ]
  let bits = floor(bits/2)
  let level = vhi*(bits - 2*floor(bits/2))
  alter @vfine4[pulse] = [ $&level $&level 0 50p 50p 1 2 ]
  let bits = floor(bits/2)
  let level = vhi*(bits - 2*floor(bits/2))
  alter @vfine5[pulse] = [ $&level $&level 0 50p 50p 1 2 ]
  let bits = floor(bits/2)
  let level = vhi*(bits - 2*floor(bits/2))
  alter @vfine6[pulse] = [ $&level $&level 0 50p 50p 1 2 ]
  let bits = floor(bits/2)
  let level = vhi*(bits - 2*floor(bits/2))
  alter @vfine7[pulse] = [ $&level $&level 0 50p 50p 1 2 ]
  let bits = floor(bits/2)
  let level = vhi*(bits - 2*floor(bits/2))
  alter @vfine8[pulse] = [ $&level $&level 0 50p 50p 1 2 ]

  * Set the band code, stepping it at t_change with 50 ps edges in a change pass
  let before = band
  let after = band
  let t_step = 0
  if band_after ge 0
    let after = band_after
    let t_step = t_change
  end
  let level_before = vhi*(before - 2*floor(before/2))
  let level_after = vhi*(after - 2*floor(after/2))
  alter @vband0[pulse] = [ $&level_before $&level_after $&t_step 50p 50p 1 2 ]
  let before = floor(before/2)
  let after = floor(after/2)
  let level_before = vhi*(before - 2*floor(before/2))
  let level_after = vhi*(after - 2*floor(after/2))
  alter @vband1[pulse] = [ $&level_before $&level_after $&t_step 50p 50p 1 2 ]
  let before = floor(before/2)
  let after = floor(after/2)
  let level_before = vhi*(before - 2*floor(before/2))
  let level_after = vhi*(after - 2*floor(after/2))
  alter @vband2[pulse] = [ $&level_before $&level_after $&t_step 50p 50p 1 2 ]
  let before = floor(before/2)
  let after = floor(after/2)
  let level_before = vhi*(before - 2*floor(before/2))
  let level_after = vhi*(after - 2*floor(after/2))
  alter @vband3[pulse] = [ $&level_before $&level_after $&t_step 50p 50p 1 2 ]

  if pass = 33
    alter ictl dc = 10u
  end
  if pass = 34
    alter ictl dc = -10u
  end
  if pass = 35
    alter ictl dc = 0
  end

  * Move to the other temperature end for passes 48 to 50
  * option temp reaches the kit's devices and the temperature probe alike until it is set back.
  if (pass ge 48) & (pass lt 51)
    option temp=$&temp_other
  end

  * Simulate two to three periods after settling, six for a one-code step
  * The band points step at 40 ps, because gear at 50 ps stopped with a time step too small
  * at ff, 105 C and slow passives. A one-code step is a thousandth of the frequency. Read over
  * five periods at 20 ps it differed from the settled ring's by up to 0.009%, at 10 ps by 0.0015%.
  * A step pass ends 6.3 periods of its own code after settling, which holds the first rise and
  * five periods. Nothing that it reads comes later, so the points it reads are those of a longer run.
  let stop = settle + 2.6/guess
  if (pass lt 32) | ((pass ge 45) & (pass lt 51))
    tran 40p $&stop
  end
  if (pass ge 32) & (pass lt 35)
    tran 20p $&stop
  end
  if (pass ge 35) & (pass lt 45)
    let stop = settle + 6.3/guess
    tran 10p $&stop
  end
  if pass ge change_first
    let stop = t_change + change_window
    tran 40p $&stop
  end
  if (pass ge 48) & (pass lt 51)
    option temp=$&temp_here
  end

  * Hand every running pass to the device check of benches/ring_stress.py
  * The file holds every vector of the pass, so it is written before any measure adds its own.
  if pass lt plate_passes
    write ring_pass_{$&pass}.raw
    echo "device pass $&pass from $&settle s in ring_pass_{$&pass}.raw"
  end

  * Time the buffered clock, after the change in a change pass
  let t_start = settle
  if pass ge change_first
    let t_start = t_change + change_window - 10n
  end
  let t_first = -1
  let t_second = -1
  let t_last = -1
  meas tran t_first when v(ck0)=$&vmid rise=1 td=$&t_start
  meas tran t_second when v(ck0)=$&vmid rise=2 td=$&t_start
  meas tran t_last when v(ck0)=$&vmid rise=last
  let ok = (t_first gt 0) & (t_second gt t_first) & (t_last ge t_second)
  let cycles = floor((t_last - t_first)/(t_second - t_first) + 0.5)
  let freq = cycles/(t_last - t_first)/1e6

  * Read a one-code step over exactly five periods
  * The frequency still falls by a few tenths of a percent across the window, and a period
  * count that differed by one between the two codes of a pair moved their step by 0.03%.
  if (pass ge 35) & (pass lt 45)
    let t_sixth = -1
    meas tran t_sixth when v(ck0)=$&vmid rise=6 td=$&settle
    if (t_sixth le t_second) | (t_second le t_first)
      let ok = 0
    end
    let freq = 5/(t_sixth - t_first)/1e6
  end
  if ok = 0
    let freq = 0
    echo "measure failed at band $&band fine $&fine"
  end

  * Read duty cycle, phase spacing, currents and ctl at the search code
  if pass = 32
    let period = t_second - t_first
    let t_early = t_first - period/4
    let t_fall = -1
    let t_cross = -1
    meas tran t_fall when v(ck0)=$&vmid fall=1 td=$&t_first
    meas tran t_cross when v(ck4)=$&vmid fall=1 td=$&t_early
    let t_ph1 = -1
    meas tran t_ph1 when v(ck1)=$&vmid rise=1 td=$&t_early
    let t_ph2 = -1
    meas tran t_ph2 when v(ck2)=$&vmid rise=1 td=$&t_early
    let t_ph3 = -1
    meas tran t_ph3 when v(ck3)=$&vmid rise=1 td=$&t_early
    let t_ph4 = -1
    meas tran t_ph4 when v(ck4)=$&vmid rise=1 td=$&t_early
    let t_ph5 = -1
    meas tran t_ph5 when v(ck5)=$&vmid rise=1 td=$&t_early
    let t_ph6 = -1
    meas tran t_ph6 when v(ck6)=$&vmid rise=1 td=$&t_early
    let t_ph7 = -1
    meas tran t_ph7 when v(ck7)=$&vmid rise=1 td=$&t_early
    meas tran i_ring_avg avg i(vring) from=$&t_first to=$&t_last
    meas tran i_buf_avg avg i(vbuf) from=$&t_first to=$&t_last
    meas tran v_ctl avg v(ctl) from=$&t_first to=$&t_last
    meas tran ph_high max v(ph0) from=$&t_first to=$&t_last
    meas tran ph_low min v(ph0) from=$&t_first to=$&t_last
    let duty = 100*(t_fall - t_first)/period
    let skew = (t_cross - t_first)/1e-12
    let phase_error = 0
    let error = t_ph1 - t_first - 1*period/8
    let error = abs(error - period*floor(error/period + 0.5))/1e-12
    if error gt phase_error
      let phase_error = error
    end
    let error = t_ph2 - t_first - 2*period/8
    let error = abs(error - period*floor(error/period + 0.5))/1e-12
    if error gt phase_error
      let phase_error = error
    end
    let error = t_ph3 - t_first - 3*period/8
    let error = abs(error - period*floor(error/period + 0.5))/1e-12
    if error gt phase_error
      let phase_error = error
    end
    let error = t_ph4 - t_first - 4*period/8
    let error = abs(error - period*floor(error/period + 0.5))/1e-12
    if error gt phase_error
      let phase_error = error
    end
    let error = t_ph5 - t_first - 5*period/8
    let error = abs(error - period*floor(error/period + 0.5))/1e-12
    if error gt phase_error
      let phase_error = error
    end
    let error = t_ph6 - t_first - 6*period/8
    let error = abs(error - period*floor(error/period + 0.5))/1e-12
    if error gt phase_error
      let phase_error = error
    end
    let error = t_ph7 - t_first - 7*period/8
    let error = abs(error - period*floor(error/period + 0.5))/1e-12
    if error gt phase_error
      let phase_error = error
    end
    if (t_fall lt t_first) | (t_fall gt t_second) | (abs(skew) gt 200) | (phase_error gt 200)
      let ok = 0
    end
  end
  * Read every band plate against both rails
  * A plate is counted only in a timed window and when both measures replaced their failing starts.
  * A change pass reads the plates over the whole run after the change.
  let plate_from = t_first
  let plate_to = t_last
  if pass ge change_first
    let plate_from = t_change
    let plate_to = stop
  end
  let pass_plates = 0
  let pass_plate_worst = 1e3
  if (ok = 1) & (pass lt plate_passes)
    foreach plate xring.bottom0_0 xring.bottom0_1 xring.bottom0_2 xring.bottom0_3 xring.bottom1_0 xring.bottom1_1 xring.bottom1_2 xring.bottom1_3 xring.bottom2_0 xring.bottom2_1 xring.bottom2_2 xring.bottom2_3 xring.bottom3_0 xring.bottom3_1 xring.bottom3_2 xring.bottom3_3 xring.bottom4_0 xring.bottom4_1 xring.bottom4_2 xring.bottom4_3 xring.bottom5_0 xring.bottom5_1 xring.bottom5_2 xring.bottom5_3 xring.bottom6_0 xring.bottom6_1 xring.bottom6_2 xring.bottom6_3 xring.bottom7_0 xring.bottom7_1 xring.bottom7_2 xring.bottom7_3
      let plate_min = 1e3
      let plate_max = -1e3
      meas tran plate_min min v($plate) from=$&plate_from to=$&plate_to
      meas tran plate_max max v($plate) from=$&plate_from to=$&plate_to
      if (plate_min lt 1e2) & (plate_max gt -1e2)
        let pass_plates = pass_plates + 1
        let distance = plate_min
        if (vhi - plate_max) lt distance
          let distance = vhi - plate_max
        end
        if distance lt pass_plate_worst
          let pass_plate_worst = distance
        end
      end
    end
  end

  * Read how far the outputs and the band inverters leave their rails
  * The outputs and the hold gate inverters sit between vss and ctl, the band inverters between vss
  * and vdd. A node that is missing leaves its sentinel, so the pass counts as unread.
  let pass_rails = 0
  let pass_phase_below = -1e3
  let pass_phase_above = -1e3
  let pass_band_worst = -1e3
  if pass lt plate_passes
    let inside = time ge settle
    let outside = 1 - inside
    foreach node ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
      let below = -1e3
      let above = -1e3
      let below = -vecmin(v($node)*inside + 1e3*outside)
      let above = vecmax((v($node) - v(ctl))*inside - 1e3*outside)
      if (below gt -1e2) & (above gt -1e2)
        let pass_rails = pass_rails + 1
      end
      if below gt pass_phase_below
        let pass_phase_below = below
        set pass_phase_below_node = $node
      end
      if above gt pass_phase_above
        let pass_phase_above = above
        set pass_phase_above_node = $node
      end
    end
    foreach node xring.band_n0 xring.band_n1 xring.band_n2 xring.band_n3
      let below = -1e3
      let above = -1e3
      let below = -vecmin(v($node)*inside + 1e3*outside)
      let above = vecmax((v($node) - v(vdd_ring))*inside - 1e3*outside)
      if (below gt -1e2) & (above gt -1e2)
        let pass_rails = pass_rails + 1
      end
      if below gt pass_band_worst
        let pass_band_worst = below
        set pass_band_node = "$node below vss"
      end
      if above gt pass_band_worst
        let pass_band_worst = above
        set pass_band_node = "$node above vdd"
      end
    end
    foreach node xring.gate_n0 xring.gate_n1 xring.gate_n2 xring.gate_n3
      let below = -1e3
      let above = -1e3
      let below = -vecmin(v($node)*inside + 1e3*outside)
      let above = vecmax((v($node) - v(ctl))*inside - 1e3*outside)
      if (below gt -1e2) & (above gt -1e2)
        let pass_rails = pass_rails + 1
      end
      if below gt pass_band_worst
        let pass_band_worst = below
        set pass_band_node = "$node below vss"
      end
      if above gt pass_band_worst
        let pass_band_worst = above
        set pass_band_node = "$node above ctl"
      end
    end
  end

  * Keep the results
  setplot const
  if tran1.ok = 0
    let failures = failures + 1
  end
  if pass lt 32
    if fine = 0
      let f_fine0[band] = tran1.freq
      if tran1.freq gt 0
        let guess = 1.1e6*tran1.freq
      end
    else
      let f_fine511[band] = tran1.freq
      if f_fine0[band] gt 0
        let guess = 0.95e6*f_fine0[band]
      end
    end
  end
  let plates_measured = plates_measured + tran1.pass_plates
  if tran1.pass_plate_worst lt plate_worst
    let plate_worst = tran1.pass_plate_worst
  end
  if pass lt plate_passes
    let passes_written = passes_written + 1
  end
  let rails_read = rails_read + tran1.pass_rails
  if tran1.pass_phase_below gt phase_below
    let phase_below = tran1.pass_phase_below
    set phase_below_where = "$pass_phase_below_node in pass $&pass"
  end
  if tran1.pass_phase_above gt phase_above
    let phase_above = tran1.pass_phase_above
    set phase_above_where = "$pass_phase_above_node in pass $&pass"
  end
  if tran1.pass_band_worst gt band_worst
    let band_worst = tran1.pass_band_worst
    set band_where = "$pass_band_node in pass $&pass"
  end
  if pass lt change_first
    if tran1.pass_phase_below gt static_phase_below
      let static_phase_below = tran1.pass_phase_below
    end
    if tran1.pass_phase_above gt static_phase_above
      let static_phase_above = tran1.pass_phase_above
    end
    if tran1.pass_band_worst gt static_band_worst
      let static_band_worst = tran1.pass_band_worst
    end
  end
  if (pass ge change_first) & (tran1.pass_plate_worst lt change_worst)
    let change_worst = tran1.pass_plate_worst
    let change_worst_pass = pass
    let change_worst_from = band
    let change_worst_to = band_after
  end
  if pass = 32
    let f_mid = tran1.freq
    let duty_mid = tran1.duty
    let skew_mid = tran1.skew
    let phase_error_mid = tran1.phase_error
    let i_ring_mid = -tran1.i_ring_avg
    let i_buf_mid = -tran1.i_buf_avg
    let v_ctl_mid = tran1.v_ctl
    let swing_mid = tran1.ph_high - tran1.ph_low
  end
  if pass = 33
    let f_up = tran1.freq
  end
  if pass = 34
    let f_down = tran1.freq
  end
  if (pass ge 35) & (pass lt 45)
    if fine = step_low[pair]
      let f_step_low[pair] = tran1.freq
    else
      let f_step_high[pair] = tran1.freq
    end
    let step_runs[pair] = step_runs[pair] + 1
  end
  if (pass ge 45) & (pass lt 48)
    let f_cover[pass - 45] = tran1.freq
  end
  if (pass ge 48) & (pass lt 51)
    let f_moved[pass - 48] = tran1.freq
  end
  let pass_worst_mv = 1e3*tran1.pass_plate_worst
  let stop_ns = 1e9*stop
  if pass ge change_first
    echo "pass $&pass band $&band to $&band_after fine $&fine freq after $&tran1.freq MHz, plates $&tran1.pass_plates, nearest rail $&pass_worst_mv mV, $&stop_ns ns"
  end
  if pass lt change_first
    echo "pass $&pass band $&band fine $&fine freq $&tran1.freq MHz, nearest rail $&pass_worst_mv mV, $&stop_ns ns"
  end
  destroy tran1
  let pass = pass + 1
end

* Step the fine code across the carry of its top bit while the ring runs
* The code goes from 255 to 256 at band 8. A second run holds 255 throughout and gives the edges that
* the stepped run is compared with, because the ring still drifts by about 0.2% after 20 ns from its
* start at ss and -40 C, more than the step itself. The edges are those of ck0 from two periods ahead
* of the step. The runs step at 20 ps, as the middle passes do.
let carry_low = 255
let t_carry = 20n
let carry_edges = 12
let carry_failures = 2
let edges_held = vector(carry_edges)
let edges_stepped = vector(carry_edges)
let carry_stop = 0
if f_step_low[2] gt 0
  let carry_failures = 0
  let carry_period = 1/(1e6*f_step_low[2])
  let t_read = t_carry - 2.5*carry_period
  let carry_stop = t_read + (carry_edges + 0.5)*carry_period
end
let carry_run = 0
while (carry_run lt 2) & (carry_stop gt 0)
  let before = carry_low
  let after = carry_low + carry_run
  let level_before = vhi*(before - 2*floor(before/2))
  let level_after = vhi*(after - 2*floor(after/2))
  alter @vfine0[pulse] = [ $&level_before $&level_after $&t_carry 50p 50p 1 2 ]
  let before = floor(before/2)
  let after = floor(after/2)
  let level_before = vhi*(before - 2*floor(before/2))
  let level_after = vhi*(after - 2*floor(after/2))
  alter @vfine1[pulse] = [ $&level_before $&level_after $&t_carry 50p 50p 1 2 ]
  let before = floor(before/2)
  let after = floor(after/2)
  let level_before = vhi*(before - 2*floor(before/2))
  let level_after = vhi*(after - 2*floor(after/2))
  alter @vfine2[pulse] = [ $&level_before $&level_after $&t_carry 50p 50p 1 2 ]
  let before = floor(before/2)
  let after = floor(after/2)
  let level_before = vhi*(before - 2*floor(before/2))
  let level_after = vhi*(after - 2*floor(after/2))
  alter @vfine3[pulse] = [ $&level_before $&level_after $&t_carry 50p 50p 1 2 ]
  let before = floor(before/2)
  let after = floor(after/2)
  let level_before = vhi*(before - 2*floor(before/2))
  let level_after = vhi*(after - 2*floor(after/2))
  alter @vfine4[pulse] = [ $&level_before $&level_after $&t_carry 50p 50p 1 2 ]
  let before = floor(before/2)
  let after = floor(after/2)
  let level_before = vhi*(before - 2*floor(before/2))
  let level_after = vhi*(after - 2*floor(after/2))
  alter @vfine5[pulse] = [ $&level_before $&level_after $&t_carry 50p 50p 1 2 ]
  let before = floor(before/2)
  let after = floor(after/2)
  let level_before = vhi*(before - 2*floor(before/2))
  let level_after = vhi*(after - 2*floor(after/2))
  alter @vfine6[pulse] = [ $&level_before $&level_after $&t_carry 50p 50p 1 2 ]
  let before = floor(before/2)
  let after = floor(after/2)
  let level_before = vhi*(before - 2*floor(before/2))
  let level_after = vhi*(after - 2*floor(after/2))
  alter @vfine7[pulse] = [ $&level_before $&level_after $&t_carry 50p 50p 1 2 ]
  let before = floor(before/2)
  let after = floor(after/2)
  let level_before = vhi*(before - 2*floor(before/2))
  let level_after = vhi*(after - 2*floor(after/2))
  alter @vfine8[pulse] = [ $&level_before $&level_after $&t_carry 50p 50p 1 2 ]
  let bits = 8
  let level = vhi*(bits - 2*floor(bits/2))
  alter @vband0[pulse] = [ $&level $&level 0 50p 50p 1 2 ]
  let bits = floor(bits/2)
  let level = vhi*(bits - 2*floor(bits/2))
  alter @vband1[pulse] = [ $&level $&level 0 50p 50p 1 2 ]
  let bits = floor(bits/2)
  let level = vhi*(bits - 2*floor(bits/2))
  alter @vband2[pulse] = [ $&level $&level 0 50p 50p 1 2 ]
  let bits = floor(bits/2)
  let level = vhi*(bits - 2*floor(bits/2))
  alter @vband3[pulse] = [ $&level $&level 0 50p 50p 1 2 ]

  tran 20p $&carry_stop
  let edges = vector(carry_edges)
  let found = 0
  let edge_index = 0
  while edge_index lt carry_edges
    let edge_time = -1
    let rise_count = edge_index + 1
    meas tran edge_time when v(ck0)=$&vmid rise=$&rise_count td=$&t_read
    if edge_time gt t_read
      let edges[edge_index] = edge_time
      let found = found + 1
    end
    let edge_index = edge_index + 1
  end

  setplot const
  if tran1.found lt carry_edges
    let carry_failures = carry_failures + 1
    echo "carry run $&carry_run found $&tran1.found of $&carry_edges edges"
  end
  if carry_run = 0
    let edges_held = tran1.edges
  else
    let edges_stepped = tran1.edges
  end
  destroy tran1
  let carry_run = carry_run + 1
end

* Weigh the stepped run against the held one and an ideal step
* The settled step is read over the last six periods, which start two periods or more after the step,
* because over two periods the scatter of single edges moved it by up to 0.04%. The ideal step keeps
* the held run's edges up to the step and then runs faster by that ratio, so its lead over the held
* run grows with the time since the step. A period is judged once it ends after the step.
if carry_failures = 0
  let last_edge = carry_edges - 1
  let held_last = edges_held[last_edge] - edges_held[last_edge - 6]
  let stepped_last = edges_stepped[last_edge] - edges_stepped[last_edge - 6]
  let carry_step = held_last/stepped_last - 1
  let carry_freq_hit_pct = 0
  let carry_phase_peak_ps = 0
  let lag = 0
  let judged = 0
  let edge_index = 1
  while edge_index lt carry_edges
    if edges_held[edge_index] gt t_carry
      let held_period = edges_held[edge_index] - edges_held[edge_index - 1]
      let stepped_period = edges_stepped[edge_index] - edges_stepped[edge_index - 1]
      let deviation = 100*(held_period/stepped_period/(1 + carry_step) - 1)
      if abs(deviation) gt abs(carry_freq_hit_pct)
        let carry_freq_hit_pct = deviation
      end
      let lag = edges_stepped[edge_index] - edges_held[edge_index] + carry_step*(edges_held[edge_index] - t_carry)
      let lag_ps = 1e12*lag
      if abs(lag_ps) gt abs(carry_phase_peak_ps)
        let carry_phase_peak_ps = lag_ps
      end
      let judged = judged + 1
    end
    let edge_index = edge_index + 1
  end
  if judged lt 6
    let carry_failures = 1
    echo "carry: only $&judged periods after the step"
  end
end
if carry_failures = 0
  let carry_phase_hit_ui = lag/625p
  let carry_step_pct = 100*carry_step
  let lag_ps = 1e12*lag
  echo "fine carry 255 to 256 of band 8: settled step $&carry_step_pct %, largest lag $&carry_phase_peak_ps ps, last lag $&lag_ps ps"
  echo "carry_freq_hit_pct = $&carry_freq_hit_pct"
  echo "carry_phase_hit_ui = $&carry_phase_hit_ui"
else
  echo "carry_failures = $&carry_failures"
end

* Find the least overlap of adjacent bands
let overlap = f_fine511[0] - f_fine0[1]
let band = 1
while band lt 15
  let gap = f_fine511[band] - f_fine0[band + 1]
  if gap lt overlap
    let overlap = gap
  end
  let band = band + 1
end

* Count each fine range in band steps
* A failed point or a band step that does not rise leaves -1, which fails the row.
let fine_steps = -1
let fine_lsb_pct = -1
if failures = 0
  let fine_steps = 100
  let band = 0
  while band lt 16
    if band lt 15
      let step = f_fine0[band + 1]/f_fine0[band]
    else
      let step = f_fine0[15]/f_fine0[14]
    end
    let fine_ratio = f_fine511[band]/f_fine0[band]
    if (step gt 1) & (fine_ratio gt 1)
      let steps = ln(fine_ratio)/ln(step)
    else
      let steps = -1
    end
    if steps lt fine_steps
      let fine_steps = steps
    end
    let band = band + 1
  end
  let fine_lsb_pct = 100*(exp(ln(f_fine511[8]/f_fine0[8])/511) - 1)
end

* Weigh the fine range around code 224 against the temperature move
* Each side is 100*ln of its frequency ratio. A ring that runs faster at the other end must be
* pulled down by the code, so the move is taken from the lower side, and a slower one from the
* upper side. Half the larger of the band's steps at codes 0 and 511 stands for the distance of a
* locked code from 224. Any failed point leaves -100, which fails the row.
let fine_cover_min_pct = -100
let covers_judged = 0
let cover_least = 1e3
let index = 0
while index lt 3
  let band = cover_band[index]
  if band lt 15
    let neighbour = band + 1
    let lower = band
  else
    let neighbour = 15
    let lower = 14
  end
  let judged = (f_cover[index] gt 0) & (f_moved[index] gt 0)
  let judged = judged & (f_fine0[lower] gt 0) & (f_fine0[neighbour] gt 0)
  let judged = judged & (f_fine511[lower] gt 0) & (f_fine511[neighbour] gt 0)
  if judged
    let up = 100*ln(f_fine511[band]/f_cover[index])
    let down = 100*ln(f_cover[index]/f_fine0[band])
    let half_step = 50*ln(f_fine0[neighbour]/f_fine0[lower])
    let step_top = 50*ln(f_fine511[neighbour]/f_fine511[lower])
    if step_top gt half_step
      let half_step = step_top
    end
    let move = 100*ln(f_moved[index]/f_cover[index])
    let cover_down = down - half_step
    let cover_up = up - half_step
    if move gt 0
      let cover_down = cover_down - move
    else
      let cover_up = cover_up + move
    end
    let cover = cover_down
    if cover_up lt cover
      let cover = cover_up
    end
    if cover lt cover_least
      let cover_least = cover
    end
    let covers_judged = covers_judged + 1
    echo "band $&band at code 224: up $&up %, down $&down %, half step $&half_step %, move to $&temp_other C $&move %"
  end
  let index = index + 1
end
if (covers_judged = 3) & (failures = 0)
  let fine_cover_min_pct = cover_least
end

* Report
let band = 0
while band lt 16
  let low = f_fine0[band]
  let high = f_fine511[band]
  echo "band $&band fine 0 to 511: $&low to $&high MHz"
  let band = band + 1
end
let f_low_mhz = f_fine0[0]
let f_high_mhz = f_fine511[15]
let overlap_min_mhz = overlap
if failures gt 0
  let f_low_mhz = 1e4
  let f_high_mhz = 0
  let overlap_min_mhz = -1e3
end
let ctl_gain_mhz_per_ua = (f_up - f_down)/20
let i_ring_ma = i_ring_mid*1e3
let i_clkbuf_ma = i_buf_mid*1e3
echo "measure_failures = $&failures"
echo "f_low_mhz = $&f_low_mhz"
echo "f_high_mhz = $&f_high_mhz"
echo "overlap_min_mhz = $&overlap_min_mhz"
echo "f_mid_mhz = $&f_mid"
echo "i_ring_ma = $&i_ring_ma"
echo "i_clkbuf_ma = $&i_clkbuf_ma"
echo "v_ctl = $&v_ctl_mid"
echo "ctl_gain_mhz_per_ua = $&ctl_gain_mhz_per_ua"
echo "duty_pct = $&duty_mid"
echo "clkb_skew_ps = $&skew_mid"
echo "phase_error_ps = $&phase_error_mid"
echo "fine_range_min_band_steps = $&fine_steps"
echo "fine_lsb_pct = $&fine_lsb_pct"
echo "fine_cover_min_pct = $&fine_cover_min_pct"
echo "ring_swing = $&swing_mid"

* Judge the one-code steps of band 8
* A step whose frequency does not rise, or that lost a measure, makes the largest step 100%.
let steps_judged = 0
let steps_falling = 0
let step_largest = -1e3
let step_smallest = 1e3
let pair = 0
while pair lt 5
  if step_runs[pair] = 2
    let steps_judged = steps_judged + 1
  end
  let low = step_low[pair]
  let high = low + 1
  if (f_step_low[pair] gt 0) & (f_step_high[pair] gt 0)
    let step = 100*(f_step_high[pair]/f_step_low[pair] - 1)
  else
    let step = -100
  end
  if step le 0
    let steps_falling = steps_falling + 1
  end
  if step gt step_largest
    let step_largest = step
  end
  if step lt step_smallest
    let step_smallest = step
  end
  echo "fine step $&low to $&high of band 8: $&step %"
  let pair = pair + 1
end
if steps_falling gt 0
  let step_largest = 100
end

* Print the steps only when both codes of all five pairs were run
if steps_judged = 5
  let fine_step_max_pct = step_largest
  let fine_step_min_pct = step_smallest
  echo "fine_step_max_pct = $&fine_step_max_pct"
  echo "fine_step_min_pct = $&fine_step_min_pct"
else
  let step_failures = 5 - steps_judged
  echo "step_failures = $&step_failures"
end

* Print the plate margin only when all 32 plates of all passes were read
let plate_failures = plate_passes*32 - plates_measured
if plate_failures = 0
  let plate_margin_mv = 1e3*plate_worst
  echo "plate_margin_mv = $&plate_margin_mv"
else
  echo "plate_failures = $&plate_failures"
end

* Print the rails only when every watched node of every pass was read
let rail_failures = plate_passes*16 - rails_read
if rail_failures = 0
  let phase_below_mv = 1e3*phase_below
  let phase_above_mv = 1e3*phase_above
  let phase_overshoot_mv = phase_below_mv
  if phase_above_mv gt phase_overshoot_mv
    let phase_overshoot_mv = phase_above_mv
  end
  let band_overshoot_mv = 1e3*band_worst
  echo "phase outputs: $&phase_below_mv mV below vss, $phase_below_where, and $&phase_above_mv mV above ctl, $phase_above_where"
  echo "phase_overshoot_mv = $&phase_overshoot_mv"
  echo "band and hold gate inverters: $&band_overshoot_mv mV past a rail, $band_where"
  echo "band_overshoot_mv = $&band_overshoot_mv"
  let static_below_mv = 1e3*static_phase_below
  let static_above_mv = 1e3*static_phase_above
  let static_band_mv = 1e3*static_band_worst
  echo "static codes alone: outputs $&static_below_mv mV below vss and $&static_above_mv mV above ctl, inverters $&static_band_mv mV past a rail"
else
  echo "rail_failures = $&rail_failures"
end

* Name the passes of the device check and the change that sets the worst plate
echo "device passes written: $&passes_written"
if change_worst_pass ge 0
  let change_worst_mv = 1e3*change_worst
  echo "worst plate change: pass $&change_worst_pass, band $&change_worst_from to $&change_worst_to, fine 224, change at $&t_change s, window $&change_window s, nearest rail $&change_worst_mv mV"
end
.endc
.end
