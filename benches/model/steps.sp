sumwake model parameters: int1 and int2 steps
* int1 runs the int1_step sequence with int2 on its output as its load. A
* second int2 (xint2m) has its own input, DAC and reset, and steps three
* times, twice with y = 1 at two inputs and once with y = 0, so its input
* gain, its DAC gain and its offset can be told apart.

.param per=15.625u
.param vin_a={vdd/2+0.35}
.param vin_b={vdd/2+0.05}
.param vin2_a={vdd/2+0.3}
.param vin2_b={vdd/2+0.1}
.param vin2_c={vdd/2-0.3}

* SUPPLIES AND REFERENCES
vdd avdd 0 {vdd}
vss vss 0 0
vcmsrc cmsrc 0 {vdd/2}
rcm cmsrc vcm 1k
vrpsrc rpsrc 0 {vdd/2+0.4}
rrp rpsrc vrefp 1k
vrnsrc rnsrc 0 {vdd/2-0.4}
rrn rnsrc vrefn 1k
vinsrc insrc 0 pwl(0 {vin_a} {7.25*per} {vin_a} {7.25*per+20n} {vin_b})
rin insrc vin 5k
vin2src in2src 0 pwl(0 {vin2_a} {6.25*per} {vin2_a} {6.25*per+20n} {vin2_b}
+ {10.25*per} {vin2_b} {10.25*per+20n} {vin2_c})
rin2 in2src vin2 5k

* CONTROLS
vclk clksrc 0 pulse(0 {vdd} 0 10n 10n {per/2-10n} {per})
rclk clksrc clk 1k
vrun runsrc 0 {vdd}
rrun runsrc run 1k
vpd pdsrc 0 0
rpd pdsrc pd 1k
vrst rstsrc 0 pwl(0 {vdd} {3*per+20n} {vdd} {3*per+30n} 0 {7*per+20n} 0 {7*per+30n} {vdd} {10*per+20n} {vdd} {10*per+30n} 0)
rrst rstsrc rst 1k
vrstb rstbsrc 0 pwl(0 0 {3*per+20n} 0 {3*per+30n} {vdd} {7*per+20n} {vdd} {7*per+30n} 0 {10*per+20n} 0 {10*per+30n} {vdd})
rrstb rstbsrc rstb 1k
vy ysrc 0 {vdd}
ry ysrc y 1k
vyb ybsrc 0 0
ryb ybsrc yb 1k

* int2's own reset: [0, 3], [6, 7] and [10, 11] periods
vrst2 rst2src 0 pwl(0 {vdd} {3*per+20n} {vdd} {3*per+30n} 0 {6*per+20n} 0 {6*per+30n} {vdd}
+ {7*per+20n} {vdd} {7*per+30n} 0 {10*per+20n} 0 {10*per+30n} {vdd} {11*per+20n} {vdd} {11*per+30n} 0)
rrst2 rst2src rst2 1k
vrstb2 rstb2src 0 pwl(0 0 {3*per+20n} 0 {3*per+30n} {vdd} {6*per+20n} {vdd} {6*per+30n} 0
+ {7*per+20n} 0 {7*per+30n} {vdd} {10*per+20n} {vdd} {10*per+30n} 0 {11*per+20n} 0 {11*per+30n} {vdd})
rrstb2 rstb2src rstb2 1k
vy2 y2src 0 pwl(0 {vdd} {10.75*per} {vdd} {10.75*per+20n} 0)
ry2 y2src y2 1k
vyb2 yb2src 0 pwl(0 0 {10.75*per} 0 {10.75*per+20n} {vdd})
ryb2 yb2src yb2 1k

* BLOCKS
xclk avdd vss clk run p1 p1b p1a p1ab p2 p2b p2a p2ab hold holdb strobe sumwake_clkgen
xdac avdd vss p2 y yb dp dpb dn dnb sumwake_dac
xbias avdd vss pd ib1 ib2 sumwake_bias
xint1 avdd vss vin vrefp vrefn vcm v1 p1 p1b p1a p1ab p2 p2b p2a p2ab hold holdb dp dpb dn dnb rst rstb ib1 pd sumwake_int1
xint2 avdd vss v1 vrefp vrefn vcm v2 p1 p1b p1a p1ab p2 p2b p2a p2ab hold holdb dp dpb dn dnb rst rstb ib2 pd sumwake_int2
cstrobe strobe vss 10f
cv2 v2 vss 5f

* SECOND INTEGRATOR UNDER TEST
* ib2 feeds both int2 op-amps, so the measured one draws through its own
* copy of the bias, and the int2 on v1 keeps the bias of int1_step.
xbiasm avdd vss pd ib1m ib2m sumwake_bias
xdiodem ib1m ib1m vss vss sg13_lv_nmos w=16u l=8u ng=4
xdacm avdd vss p2 y2 yb2 dp2 dpb2 dn2 dnb2 sumwake_dac
xint2m avdd vss vin2 vrefp vrefn vcm v2m p1 p1b p1a p1ab p2 p2b p2a p2ab hold holdb dp2 dpb2 dn2 dnb2 rst2 rstb2 ib2m pd sumwake_int2
cv2m v2m vss 5f

* int1's step is about 0.1 mV off in a 75 mV difference, which reltol 1e-4
* does not resolve (int1_step runs at 1e-5 for the same reason).
.option reltol=1e-5

.control
set num_threads=1
save v(v1) v(v2m) v(vcm)
tran 20n 210.8u uic
let per = 15.625u

* FIRST INTEGRATOR
let t = 3.5*per - 0.3u
meas tran a0 find v(v1) at=$&t
let t = 6.5*per - 0.3u
meas tran a3 find v(v1) at=$&t
let t = 10.5*per - 0.3u
meas tran b0 find v(v1) at=$&t
let t = 13.5*per - 0.3u
meas tran b3 find v(v1) at=$&t
let step1_a_mv = 1000*(a3 - a0)/3
let step1_b_mv = 1000*(b3 - b0)/3
print step1_a_mv step1_b_mv

* SECOND INTEGRATOR
let t = 3.5*per - 0.3u
meas tran c0 find v(v2m) at=$&t
let t = 5.5*per - 0.3u
meas tran c2 find v(v2m) at=$&t
let t = 7.5*per - 0.3u
meas tran d0 find v(v2m) at=$&t
let t = 9.5*per - 0.3u
meas tran d2 find v(v2m) at=$&t
let t = 11.5*per - 0.3u
meas tran e0 find v(v2m) at=$&t
let t = 13.5*per - 0.3u
meas tran e2 find v(v2m) at=$&t
let step2_a_mv = 1000*(c2 - c0)/2
let step2_b_mv = 1000*(d2 - d0)/2
let step2_c_mv = 1000*(e2 - e0)/2
print step2_a_mv step2_b_mv step2_c_mv
.endc
.end
