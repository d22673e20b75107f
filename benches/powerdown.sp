sumwake power-down supply current with the clock running
.include $ROOT/spice/sumwake_analog.spice
.include $ROOT/spice/sumwake.spice
.include $ROOT/build/seq/sumwake_seq.spice

.param period=15.625u
.param vcm={vdd/2}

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
vinsrc vin_src 0 {vcm + 0.2}
rin vin_src vin 1k
vclk clk_src 0 pulse(0 {dvdd} 0 5n 5n {period/2 - 5n} {period})
rclk clk_src clk 1k
vpd pd_src 0 {dvdd}
rpd pd_src pd 1k
rw2 dvdd wake_2 1k
rw1 dvdd wake_1 1k
rw0 dvdd wake_0 1k

* MACRO AND OUTPUT LOADS
xdut avdd dvdd 0 vin vcm vrefp vrefn clk pd wake_2 wake_1 wake_0 y ready sumwake
cy y 0 50f
cready ready 0 50f

* The operating point can leave the comparator's SR latch at its balance
* point (q = qb near mid-supply), where its gates draw crowbar current that
* no settled latch draws. The latch is started in one of its two states.
.ic v(xdut.xanalog.xcomp.q)=0 v(xdut.xanalog.xcomp.qb)={vdd}

* Idle currents are read from a transient, after the latches and the floating
* integrator nodes have settled, and averaged over whole clock periods. Four
* periods are enough because at fast the analog supply current came out the
* same within 0.1 pA in every period after the first.
.control
set num_threads=1
save i(vavdd) i(vdvdd)
tran 20n 187.5u 0 200n
meas tran iavdd avg i(vavdd) from=125u to=187.5u
meas tran idvdd avg i(vdvdd) from=125u to=187.5u
let ipd_ua = -iavdd * 1e6
let ipd_dvdd_ua = -idvdd * 1e6
print ipd_ua ipd_dvdd_ua
.endc
.end
