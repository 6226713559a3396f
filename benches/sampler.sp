Sampler offset and decision time

* Supply the sampler apart from the bench gates
Vdd vdd 0 {vdd}
Vdut vdd_dut 0 {vdd}

* Drive a 400 MHz clock through an inverter pair
Vck ck_src 0 pulse(0 {vdd} 1.2n 50p 50p 1.2n 2.5n)
XCI1 ck_mid ck_src 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XCI2 ck_mid ck_src vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XCO1 ck_drv ck_mid 0 0 sg13_lv_nmos w=2u l=0.13u ng=2
XCO2 ck_drv ck_mid vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
Vckm ck_drv clk 0

* Drive the inputs at 0.85 V common mode through the CTLE load resistance
* The pulse sources stay at zero during the search and step the input by 20 mV for the timing run.
Vinp inp_dc 0 dc 0.85 ac 1
Vinn inn_dc 0 dc 0.85
Vstp inp_src inp_dc dc 0 pulse(0 0 5n 80p 80p 2.42n 20n)
Vstn inn_src inn_dc dc 0 pulse(0 0 5n 80p 80p 2.42n 20n)
Rsp inp_src inp 250
Rsn inn_src inn 250

Xdut inp inn clk q qb vdd_dut 0 sampler

* Load each output with a flop input and its wire
XLP1 ql q 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XLP2 ql q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XLN1 qbl qb 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XLN2 qbl qb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XWP q 0 cparasitic c=5f
XWN qb 0 cparasitic c=5f

.control
set noaskquit
let vcm = 0.85
let lo = -0.064
let hi = 0.064
let steps = 10
let bad = 0
let search_bad = 0
let undecided = 0

* Read the supply
op
let vsup_op = v(vdd)
set vs = "$&vsup_op"
setplot const
destroy all
let vsup = $vs

* Check both ends of the search range
* Each run ends during the third evaluation, and every run keeps the sample's mismatch because only sources are altered.
let vd = hi
alter vinp dc = vcm + vd/2
alter vinn dc = vcm - vd/2
tran 10p 7.4n
let qv = v(q)[length(v(q))-1]
let qbv = v(qb)[length(v(qb))-1]
set qs = "$&qv"
set qbs = "$&qbv"
setplot const
destroy all
let qhi = $qs
let qbhi = $qbs
echo sampler: q = $&qhi V at +64 mV

let vd = lo
alter vinp dc = vcm + vd/2
alter vinn dc = vcm - vd/2
tran 10p 7.4n
let qv = v(q)[length(v(q))-1]
let qbv = v(qb)[length(v(qb))-1]
set qs = "$&qv"
set qbs = "$&qbv"
setplot const
destroy all
let qlo = $qs
let qblo = $qbs
echo sampler: q = $&qlo V at -64 mV

if qhi < 0.9*vsup or qbhi > 0.1*vsup or qlo > 0.1*vsup or qblo < 0.9*vsup
  echo sampler: error: no decision at the ends of the search range
  let bad = 1
  let search_bad = 1
end

* Bisect the threshold
let n = 0
while n < steps
  let vd = (lo + hi)/2
  alter vinp dc = vcm + vd/2
  alter vinn dc = vcm - vd/2
  tran 10p 7.4n
  let qv = v(q)[length(v(q))-1]
  set qs = "$&qv"
  setplot const
  destroy all
  let qm = $qs
  if qm > 0.1*vsup and qm < 0.9*vsup
    let undecided = undecided + 1
  end
  if qm > vsup/2
    let hi = vd
  else
    let lo = vd
  end
  let n = n + 1
  echo sampler: step $&n at $&vd V gives q = $&qm V
end
let offset = (lo + hi)/2

* Time a 20 mV decision in both directions
* Cycles 1 and 2 see -20 mV, cycle 3 sees +20 mV and cycle 4 -20 mV again.
* Both times start at 1 s, because a failed measure keeps its old value and must not pass.
let t_rise = 1
let t_fall = 1
let i_dut = 0
let q_clk = 0
alter vinp dc = vcm
alter vinn dc = vcm
alter @vstp[pulse] = [ -0.01 0.01 5n 80p 80p 2.42n 20n ]
alter @vstn[pulse] = [ 0.01 -0.01 5n 80p 80p 2.42n 20n ]
tran 10p 10n
let level_half = 0.5*vsup
let level_high = 0.9*vsup
let level_low = 0.1*vsup
set lh = "$&level_half"
set lq = "$&level_high"
set ll = "$&level_low"
meas tran t_rise trig v(clk) val=$lh rise=3 targ v(q) val=$lq rise=1 td=5n
meas tran t_fall trig v(clk) val=$lh rise=4 targ v(q) val=$ll fall=1 td=7.6n
meas tran i_dut avg i(vdut) from=2.5n to=7.5n
meas tran q_clk integ i(vckm) from=5.9n to=6.6n
let tq = max(t_rise, t_fall)
let iavg = -i_dut
let cclk = q_clk/vsup
set trs = "$&t_rise"
set tfs = "$&t_fall"
set tqs = "$&tq"
set is = "$&iavg"
set cs = "$&cclk"
setplot const
destroy all
let trise = $trs
let tfall = $tfs
let tq = $tqs
let iavg = $is
let cclk = $cs

* Judge each direction on its own
if trise <= 0 or trise > 1.25e-9 or tfall <= 0 or tfall > 1.25e-9
  echo sampler: error: no decision within half a period for 20 mV in both directions
  let bad = 1
end

* Find the input capacitance in reset
alter @vstp[pulse] = [ 0 0 5n 80p 80p 2.42n 20n ]
alter @vstn[pulse] = [ 0 0 5n 80p 80p 2.42n 20n ]
ac lin 1 800meg 800meg
let zin = -1/i(vinp) - 250
let cin = -1/(2*pi*800e6*imag(zin))
set cis = "$&cin"
setplot const
destroy all
let cin = $cis

* Report the offset apart from the timing
* An offset beyond the 20 mV timing input leaves no decision in one direction, and it must still print.
if search_bad = 0
  let offset_mv = abs(offset)*1000
  let offset_signed_mv = offset*1000
  echo offset_mv = $&offset_mv
  echo offset_signed_mv = $&offset_signed_mv
end
if bad = 0
  let t_q_ns = tq*1e9
  let t_q_rise_ns = trise*1e9
  let t_q_fall_ns = tfall*1e9
  let i_avg_ua = iavg*1e6
  let c_clk_ff = cclk*1e15
  let c_in_ff = cin*1e15
  echo t_q_ns = $&t_q_ns
  echo t_q_rise_ns = $&t_q_rise_ns
  echo t_q_fall_ns = $&t_q_fall_ns
  echo undecided_steps = $&undecided
  echo i_avg_ua = $&i_avg_ua
  echo c_clk_ff = $&c_clk_ff
  echo c_in_ff = $&c_in_ff
end
.endc

.end
