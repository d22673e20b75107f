sumwake op-amp start-up after power-down release
* sumwake_opamp is taken from the netlist of sumwake_int1, as in opamp_open.
.include $ROOT/build/xschem/sumwake_int1.spice

* SUPPLIES AND CONTROL
* pd is high for the first 10 us, so the run starts from the power-down state.
vdd avdd 0 {vdd}
vss vss 0 0
vpd pdsrc 0 pwl(0 {vdd} 10u {vdd} 10.01u 0)
rpd pdsrc pd 1k
vcmsrc cmsrc 0 {vdd/2}
rcm cmsrc vcm 1k

* BIAS AND OP-AMP AS A FOLLOWER
xbias avdd vss pd ib1 ib2 sumwake_bias
xdiode ib2 ib2 vss vss sg13_lv_nmos w=16u l=8u ng=4
xamp avdd vss vcm out out ib1 pd sumwake_opamp
cload out vss 2p

.control
set num_threads=1
save v(out) v(pd) v(vcm)
tran 10n 40u
meas tran release when v(pd)=0.5 fall=1
let out_error = abs(v(out) - v(vcm))
meas tran error_end max out_error from=35u to=40u

* A follower that never reaches vcm prints no start_us, so the row fails.
if error_end < 5m
  meas tran settled when out_error=5m cross=last from=$&release
  let start_us = (settled - release)*1e6
  print start_us
else
  echo opamp_start: out still away from vcm at the end of the run
end
.endc
.end
