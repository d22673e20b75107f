clkgen_phases: two-phase generator with switch-gate loads, run gating
* SUPPLIES
vclk avdd 0 {vdd}
vcmp avddc 0 {vdd}
vcm vcm 0 {vdd/2}

* Equal comparator inputs leave the latch metastable in simulation and stall
* the time step, so inp sits 10 mV high.
vcp vcp 0 {vdd/2+0.01}

* CLOCK AND RUN
* clk rises at 2 us + k T. run starts low, rises mid phase 1, falls mid phase 1
* (cycle 6), rises late in phase 1 (cycle 8) and falls mid phase 2 (cycle 10).
.param per=15.625u
* The clock reaches the pin from a kit buffer over 20 fF of wiring, as in the
* whole-loop decks.
vclks clks 0 pulse(0 {vdd} 2u 0.2n 0.2n {per/2-0.2n} {per})
xclkbuf clk clks avdd 0 sg13g2_buf_4
xwclk clk 0 cparasitic c=20f
vruns runs 0 pwl(0 0 5u 0 5.01u {vdd} 99.75u {vdd} 99.76u 0 133.0u 0 133.01u {vdd} 170.0u {vdd} 170.01u 0)
rrun runs run 2k

* DEVICE UNDER TEST
xdut avdd 0 clk run p1 p1b p1a p1ab p2 p2b p2a p2ab hold holdb strobe sumwake_clkgen

* LOADS
* 100 fF on every phase net, more than the integrators' switch gates and the
* macro's wiring put on each. The strobe drives the real comparator.
cl1 p1 0 100f
cl2 p1b 0 100f
cl3 p1a 0 100f
cl4 p1ab 0 100f
cl5 p2 0 100f
cl6 p2b 0 100f
cl7 p2a 0 100f
cl8 p2ab 0 100f
cl10 hold 0 100f
cl11 holdb 0 100f
cl9 strobe 0 10f
rcp vcp inp 5k
rcn vcm inn 5k
xcmp avddc 0 inp inn strobe ycmp ybcmp sumwake_comp

.save v(avdd) v(clk) v(run) v(p1) v(p1b) v(p1a) v(p1ab) v(p2) v(p2b) v(p2a) v(p2ab) v(hold) v(holdb) v(strobe) i(vclk)


.control
set num_threads=1
tran 10n 185u
let vsup = v(avdd)[0]
let hv = vsup/2
let lo = 0.1*vsup
let hi = 0.9*vsup
let per = 15.625e-6

* TIMING IN CYCLES 2 TO 4
* strobe_delay is the strobe rise less the p1 rise, so it is negative when the
* strobe leads p1. hold_strobe is the strobe rise less the hold rise, and
* strobe_p1 the p1 rise less the strobe rise, each at its smallest.
let gap = 1
let adv1 = 1
let adv2 = 1
let sdel = 1
let hstrobe = 1
let strobep1 = 1
let slead = 1
let settle = 1
let holdgap = 1
let gaphold = 1
let k = 2
while k < 5
  let tr = 2e-6 + k*per - 50e-9
  let tf = tr + per/2

  * phase 2 ends, phase 1 starts
  meas tran q2f when v(p2)=$&hv fall=1 td=$&tr
  meas tran q2bf when v(p2b)=$&hv rise=1 td=$&tr
  meas tran q2af when v(p2a)=$&hv fall=1 td=$&tr
  meas tran q2abf when v(p2ab)=$&hv rise=1 td=$&tr
  meas tran q1r when v(p1)=$&hv rise=1 td=$&tr
  meas tran q1br when v(p1b)=$&hv fall=1 td=$&tr
  meas tran q1ar when v(p1a)=$&hv rise=1 td=$&tr
  meas tran q1abr when v(p1ab)=$&hv fall=1 td=$&tr
  meas tran qsr when v(strobe)=$&hv rise=1 td=$&tr
  meas tran qhr when v(hold)=$&hv rise=1 td=$&tr
  meas tran qhbf when v(holdb)=$&hv fall=1 td=$&tr

  * phase 1 ends, phase 2 starts
  meas tran q1f when v(p1)=$&hv fall=1 td=$&tf
  meas tran q1bf when v(p1b)=$&hv rise=1 td=$&tf
  meas tran q1af when v(p1a)=$&hv fall=1 td=$&tf
  meas tran q1abf when v(p1ab)=$&hv rise=1 td=$&tf
  meas tran qsf when v(strobe)=$&hv fall=1 td=$&tf
  meas tran q2r when v(p2)=$&hv rise=1 td=$&tf
  meas tran q2br when v(p2b)=$&hv fall=1 td=$&tf
  meas tran q2ar when v(p2a)=$&hv rise=1 td=$&tf
  meas tran q2abr when v(p2ab)=$&hv fall=1 td=$&tf
  meas tran qhf when v(hold)=$&hv fall=1 td=$&tf
  meas tran qhbr when v(holdb)=$&hv rise=1 td=$&tf

  * A failed measure keeps its old value, so every edge must lie in its own
  * half period.
  let edges = vector(22)
  let edges[0] = q2f - tr
  let edges[1] = q2bf - tr
  let edges[2] = q2af - tr
  let edges[3] = q2abf - tr
  let edges[4] = q1r - tr
  let edges[5] = q1br - tr
  let edges[6] = q1ar - tr
  let edges[7] = q1abr - tr
  let edges[8] = qsr - tr
  let edges[9] = q1f - tf
  let edges[10] = q1bf - tf
  let edges[11] = q1af - tf
  let edges[12] = q1abf - tf
  let edges[13] = qsf - tf
  let edges[14] = q2r - tf
  let edges[15] = q2br - tf
  let edges[16] = q2ar - tf
  let edges[17] = q2abr - tf
  let edges[18] = qhr - tr
  let edges[19] = qhbf - tr
  let edges[20] = qhf - tf
  let edges[21] = qhbr - tf
  if (vecmin(edges) le 0) or (vecmax(edges) ge per/2)
    let gap = -1
  end

  compose t2off values $&q2f $&q2bf $&q2af $&q2abf
  compose t1on values $&q1r $&q1br $&q1ar $&q1abr
  compose t1off values $&q1f $&q1bf $&q1af $&q1abf
  compose t2on values $&q2r $&q2br $&q2ar $&q2abr
  compose th1on values $&qhr $&qhbf
  compose th1off values $&qhf $&qhbr

  * worst case over the cycles; every candidate here is positive in a
  * working generator except the strobe delay
  let cand = vector(8)
  let cand[0] = vecmin(t2on) - vecmax(t1off)
  let cand[1] = vecmin(t1on) - vecmax(t2off)
  if cand[1] lt cand[0]
    let cand[0] = cand[1]
  end
  if cand[0] lt gap
    let gap = cand[0]
  end
  let cand[2] = q1f - q1af
  if q1bf - q1abf lt cand[2]
    let cand[2] = q1bf - q1abf
  end
  if cand[2] lt adv1
    let adv1 = cand[2]
  end
  let cand[3] = q2f - q2af
  if q2bf - q2abf lt cand[3]
    let cand[3] = q2bf - q2abf
  end
  if cand[3] lt adv2
    let adv2 = cand[3]
  end
  if qsr - q1r lt sdel
    let sdel = qsr - q1r
  end
  if qsr - qhr lt hstrobe
    let hstrobe = qsr - qhr
  end
  if q1r - qsr lt strobep1
    let strobep1 = q1r - qsr
  end
  let cand[4] = q1f - qsf
  if cand[4] lt slead
    let slead = cand[4]
  end

  * hold opens after p1 and before p2 closes, and p2 opens before hold closes
  let cand[5] = vecmin(th1off) - vecmax(t1off)
  if cand[5] lt settle
    let settle = cand[5]
  end
  let cand[6] = vecmin(t2on) - vecmax(th1off)
  if cand[6] lt holdgap
    let holdgap = cand[6]
  end
  let cand[7] = vecmin(th1on) - vecmax(t2off)
  if cand[7] lt gaphold
    let gaphold = cand[7]
  end
  let k = k + 1
end

* RUN GATING
* Windows start 1 us after run falls and span the rest of that phase and all
* of the next one. The first window is the start-up with run low.
let woff = vector(3)
let woff[0] = 0.2e-6
let woff[1] = 99.76e-6 + 1e-6
let woff[2] = 170.01e-6 + 1e-6
let wlen = vector(3)
let wlen[0] = 4.5e-6
let wlen[1] = 10e-6
let wlen[2] = 10e-6
let runoff = 1
let j = 0
while j < 3
  let ta = woff[j]
  let tb = woff[j] + wlen[j]
  meas tran h1 max v(p1) from=$&ta to=$&tb
  meas tran h2 max v(p1a) from=$&ta to=$&tb
  meas tran h3 max v(p2) from=$&ta to=$&tb
  meas tran h4 max v(p2a) from=$&ta to=$&tb
  meas tran h5 max v(strobe) from=$&ta to=$&tb
  meas tran h6 max v(hold) from=$&ta to=$&tb
  meas tran l5 min v(holdb) from=$&ta to=$&tb
  meas tran l1 min v(p1b) from=$&ta to=$&tb
  meas tran l2 min v(p1ab) from=$&ta to=$&tb
  meas tran l3 min v(p2b) from=$&ta to=$&tb
  meas tran l4 min v(p2ab) from=$&ta to=$&tb
  compose hs values $&h1 $&h2 $&h3 $&h4 $&h5 $&h6
  compose ls values $&l1 $&l2 $&l3 $&l4 $&l5
  if (vecmax(hs) gt lo) or (vecmin(ls) lt hi)
    let runoff = 0
  end
  let j = j + 1
end

* CLEAN START
* run rises at 5.01 us and again at 133.01 us with clk high. Phase 2 must stay
* off until clk falls, and the first p1 must be a whole pulse.
meas tran s2a max v(p2a) from=5.0e-6 to=9.8e-6
meas tran s2b max v(p2a) from=133.0e-6 to=134.8e-6
meas tran sp1a when v(p1) =$&hv rise=1 td=5e-6
meas tran sp1b when v(p1) =$&hv fall=1 td=5e-6
meas tran sp2a when v(p1) =$&hv rise=1 td=133e-6
meas tran sp2b when v(p1) =$&hv fall=1 td=133e-6
let startok = 1
if (s2a gt lo) or (s2b gt lo) or (sp1b - sp1a lt 2e-6) or (sp2b - sp2a lt 1e-6)
  let startok = 0
end
if (sp1a lt 5e-6) or (sp2a lt 133e-6) or (sp1b le sp1a) or (sp2b le sp2a)
  let startok = 0
end

* SUPPLY CURRENT
* Two whole periods while running, loads included
meas tran iavg avg i(vclk) from=33.25e-6 to=64.5e-6

let gap_ns = gap*1e9
let adv1_ns = adv1*1e9
let adv2_ns = adv2*1e9
let p1_hold_ns = settle*1e9
let hold_p2_ns = holdgap*1e9
let p2_hold_ns = gaphold*1e9
let strobe_delay_ns = sdel*1e9
let strobe_lead_ns = slead*1e9
let hold_strobe_ns = hstrobe*1e9
let strobe_p1_ns = strobep1*1e9
let idd_run_ua = -iavg*1e6
echo "gap_ns = $&gap_ns"
echo "adv1_ns = $&adv1_ns"
echo "adv2_ns = $&adv2_ns"
echo "p1_hold_ns = $&p1_hold_ns"
echo "hold_p2_ns = $&hold_p2_ns"
echo "p2_hold_ns = $&p2_hold_ns"
echo "strobe_delay_ns = $&strobe_delay_ns"
echo "strobe_lead_ns = $&strobe_lead_ns"
echo "hold_strobe_ns = $&hold_strobe_ns"
echo "strobe_p1_ns = $&strobe_p1_ns"
echo "run_off_ok = $&runoff"
echo "start_ok = $&startok"
echo "idd_run_ua = $&idd_run_ua"
.endc
.end
