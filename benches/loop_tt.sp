sumwake whole loop on transistors, 0.2 V sine at 218.75 Hz, sequencer RTL in d_cosim
.include $ROOT/spice/sumwake_analog.spice
.include $ROOT/spice/sumwake_seq_rtl.spice

* TOLERANCES, CLOCK PIN AND START
.include $ROOT/benches/loop_common.spice

.param period=15.625u
.param release=23.3u
.param vcm={vdd/2}
* 7 periods in 2048 samples
.param fin={7 / (2048 * period)}

* SUPPLIES AND REFERENCES
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vcmsrc vcm_src 0 {vcm}
vrefpsrc vrefp_src 0 {vcm + 0.4}
vrefnsrc vrefn_src 0 {vcm - 0.4}
rcm vcm_src vcm 200
rrefp vrefp_src vrefp 200
rrefn vrefn_src vrefn 200
ccm vcm 0 100p
crefp vrefp 0 100p
crefn vrefn 0 100p

* INPUT, CLOCK AND CONTROLS
vinsrc vin_src 0 sin({vcm} 0.2 {fin})
rin vin_src vin 1k
vclk clk_src 0 pulse(0 {dvdd} 0 0.2n 0.2n {period/2 - 0.2n} {period})
vpd pd_src 0 pwl(0 {dvdd} {release} {dvdd} {release + 10n} 0)
rpd pd_src pd 1k
rw2 dvdd wake_2 1k
rw1 dvdd wake_1 1k
rw0 dvdd wake_0 1k

* MACRO
xanalog avdd 0 vin vcm vrefp vrefn clk run rst rstb pd y sumwake_analog
xseq dvdd 0 clk pd wake_2 wake_1 wake_0 run rst rstb ready sumwake_seq_rtl
cy y 0 50f
cready ready 0 50f

* RECORD
* Release, 10 clocks to ready, 64 settling cycles and 2048 samples: 2125
* periods with margin, 33.23 ms. The integrator peaks, edge spikes included,
* are measured here over the sampled window.
.control
set num_threads=1
save v(clk) v(ready) v(y) v(vcm) v(xanalog.v1) v(xanalog.v2) v(xanalog.strobe)
tran 50n 33.23m 0 500n uic
meas tran tready when v(ready)=0.6 rise=1
let from = tready + 64 * 15.625u
meas tran v1max max v(xanalog.v1) from=$&from to=33.2m
meas tran v1min min v(xanalog.v1) from=$&from to=33.2m
meas tran v2max max v(xanalog.v2) from=$&from to=33.2m
meas tran v2min min v(xanalog.v2) from=$&from to=33.2m
let middle = v(vcm)[length(v(vcm)) - 1]
let high1 = abs(v1max - middle)
let low1 = abs(v1min - middle)
let high2 = abs(v2max - middle)
let low2 = abs(v2min - middle)
let v1_peak_mv = 500 * (high1 + low1 + abs(high1 - low1))
let v2_peak_mv = 500 * (high2 + low2 + abs(high2 - low2))
print v1_peak_mv v2_peak_mv
rusage all
set wr_singlescale
wrdata loop.dat v(clk) v(ready) v(y) v(xanalog.strobe) v(xanalog.v1) v(xanalog.v2) v(vcm)
.endc
.end
