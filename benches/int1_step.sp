* sumwake int1 charge transfer per step
* Two stepping runs with vin = vcm + 0.35 V and vcm + 0.05 V, both with
* y = 1, are separated by a reset. The difference of their mean steps is
* compared with 0.25 times the difference of the inputs, so offset and
* charge injection drop out (int1_offset measures those).

.param per=15.625u
.param vin_a={vdd/2+0.35}
.param vin_b={vdd/2+0.05}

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

* BLOCKS
xclk avdd vss clk run p1 p1b p1a p1ab p2 p2b p2a p2ab hold holdb strobe sumwake_clkgen
xdac avdd vss p2 y yb dp dpb dn dnb sumwake_dac
xbias avdd vss pd ib1 ib2 sumwake_bias
xint1 avdd vss vin vrefp vrefn vcm v1 p1 p1b p1a p1ab p2 p2b p2a p2ab hold holdb dp dpb dn dnb rst rstb ib1 pd sumwake_int1
xint2 avdd vss v1 vrefp vrefn vcm v2 p1 p1b p1a p1ab p2 p2b p2a p2ab hold holdb dp dpb dn dnb rst rstb ib2 pd sumwake_int2
cstrobe strobe vss 10f
cv2 v2 vss 5f

* The error is about 0.1 mV in a 75 mV difference of steps, which reltol
* 1e-4 does not resolve, so this deck runs at 1e-5.
.option reltol=1e-5

* The run starts from zero node voltages (uic): with the integrators' inner
* nodes held only by capacitors, the operating point failed for some
* mismatch samples.
.control
set num_threads=1
save v(v1) v(vcm)
tran 20n 210.8u uic
let per = 15.625u
let tend = 13.49*per
let t = 3.5*per - 0.3u
meas tran a0 find v(v1) at=$&t
let t = 6.5*per - 0.3u
meas tran a3 find v(v1) at=$&t
let t = 10.5*per - 0.3u
meas tran b0 find v(v1) at=$&t
let t = 13.5*per - 0.3u
meas tran b3 find v(v1) at=$&t
let t = 3*per
meas tran vcm_avg avg v(vcm) from=$&t to=$&tend
meas tran v1_max max v(v1) from=$&t to=$&tend
meas tran v1_min min v(v1) from=$&t to=$&tend
let step_a = (a3 - a0)/3
let step_b = (b3 - b0)/3
let ideal = 0.25*(0.05 - 0.35)
let measured = step_b - step_a
let cte_pct = 100*abs(measured - ideal)/abs(ideal)
let step_a_mv = 1000*step_a
let step_b_mv = 1000*step_b
let v1_peak_mv = 1000*(v1_max - vcm_avg)
if vcm_avg - v1_min > v1_max - vcm_avg
  let v1_peak_mv = 1000*(vcm_avg - v1_min)
end
print cte_pct step_a_mv step_b_mv v1_peak_mv
.endc
.end
