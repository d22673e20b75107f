comp_decide: comparator on the real strobe, +/-1 mV about vcm
* SUPPLIES
* The comparator has its own source, so idd_off counts nothing else.
vclk avdd 0 {vdd}
vcmp avddc 0 {vdd}
vcm vcms 0 {vdd/2}

* CLOCK AND RUN
* clk rises at 2 us + k T. run rises at 0.5 us, with clk low, and falls at
* 125 us, in phase 2 of the last cycle.
.param per=15.625u
vclks clks 0 pulse(0 {vdd} 2u 10n 10n {per/2-10n} {per})
rclk clks clk 2k
vruns runs 0 pwl(0 0 0.5u 0 0.51u {vdd} 125u {vdd} 125.01u 0)
rrun runs run 2k
xclk avdd 0 clk run p1 p1b p1a p1ab p2 p2b p2a p2ab hold holdb strobe sumwake_clkgen
cl1 p1 0 100f
cl2 p1b 0 100f
cl3 p1a 0 100f
cl4 p1ab 0 100f
cl5 p2 0 100f
cl6 p2b 0 100f
cl7 p2a 0 100f
cl8 p2ab 0 100f

* INPUTS
* Decisions 0 to 7 see + - + + - - + - (1 mV about vcm). Each new value is
* applied in the middle of the phase 2 before its strobe.
.param d=1m
vinp vins 0 pwl(0 {vdd/2+d}
+ 13.71875u {vdd/2+d} 13.72875u {vdd/2-d}
+ 29.34375u {vdd/2-d} 29.35375u {vdd/2+d}
+ 60.59375u {vdd/2+d} 60.60375u {vdd/2-d}
+ 91.84375u {vdd/2-d} 91.85375u {vdd/2+d}
+ 107.46875u {vdd/2+d} 107.47875u {vdd/2-d})
rinp vins inp 5k
cinp inp 0 200f
rinn vcms inn 5k
cinn inn 0 200f

* DEVICE UNDER TEST
xdut avddc 0 inp inn strobe y yb sumwake_comp

* LOADS
* The DAC select is the comparator's real load.
cy y 0 10f
cyb yb 0 10f
xdac avdd 0 p2 y yb dp dpb dn dnb sumwake_dac
cd1 dp 0 50f
cd2 dpb 0 50f
cd3 dn 0 50f
cd4 dnb 0 50f

.save v(avddc) v(strobe) v(y) v(yb) v(inp) v(inn) i(vcmp)

* SOLVER
* KLU in place of SPARSE: with SPARSE the idle SR latch of the comparator
* jumped at unrelated clock edges or the run stopped with a too small step.
.options klu

.control
set num_threads=1
tran 10n 140u
let vsup = v(avddc)[0]
let hv = vsup/2
let lo = 0.1*vsup
let hi = 0.9*vsup
let per = 15.625e-6
compose expect values 1 0 1 1 0 0 1 0

let ok = 1
let worst = 0
let k = 0
while k < 8
  let tr = 2e-6 + k*per
  * Timed from the foot of the strobe edge, because the latch can settle
  * before the strobe reaches half supply.
  meas tran ts when v(strobe)=$&lo rise=1 td=$&tr
  if (ts le tr) or (ts gt tr + 1e-6)
    let ok = 0
  end

  * level after the decision and just before the next strobe
  let ta = ts + 1e-6
  let tb = tr + per - 20e-9
  meas tran ya find v(y) at=$&ta
  meas tran yba find v(yb) at=$&ta
  meas tran yb2 find v(y) at=$&tb
  meas tran ybb2 find v(yb) at=$&tb
  if expect[k] gt 0.5
    if (ya lt hi) or (yb2 lt hi) or (yba gt lo) or (ybb2 gt lo)
      let ok = 0
    end
  else
    if (ya gt lo) or (yb2 gt lo) or (yba lt hi) or (ybb2 lt hi)
      let ok = 0
    end
  end

  * delay on every decision that moves y
  if k gt 0
    if expect[k] ne expect[k-1]
      if expect[k] gt 0.5
        meas tran ty when v(y)=$&hi rise=1 td=$&ts
        meas tran tyb when v(yb)=$&lo fall=1 td=$&ts
      else
        meas tran ty when v(y)=$&lo fall=1 td=$&ts
        meas tran tyb when v(yb)=$&hi rise=1 td=$&ts
      end
      let settle = ty
      if tyb gt ty
        let settle = tyb
      end
      if (ty le ts) or (tyb le ts) or (settle gt ts + 1e-6)
        let ok = 0
      end
      if settle - ts gt worst
        let worst = settle - ts
      end
    end
  end
  let k = k + 1
end

* STROBE LOW, LATCH SETTLED
* run fell at 125 us. y must still hold the last decision.
meas tran yend find v(y) at=139e-6
meas tran ybend find v(yb) at=139e-6
if (yend gt lo) or (ybend lt hi)
  let ok = 0
end
meas tran ioff avg i(vcmp) from=130e-6 to=140e-6

let decide_ok = ok
let delay_ns = worst*1e9
let idd_off_na = -ioff*1e9
echo "decide_ok = $&decide_ok"
echo "delay_ns = $&delay_ns"
echo "idd_off_na = $&idd_off_na"
.endc
.end
