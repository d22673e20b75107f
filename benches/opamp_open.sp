sumwake op-amp open-loop gain and phase margin
* sumwake_opamp is not a library cell of its own, so its subcircuit is taken
* from the netlist of sumwake_int1, which contains it.
.include $ROOT/build/xschem/sumwake_int1.spice

* SUPPLIES
vbias avddb 0 {vdd}
vamp avdd 0 {vdd}
vss vss 0 0
vpd pd 0 0
vcmsrc cmsrc 0 {vdd/2}
rcm cmsrc vcm 1k

* BIAS, ib2 INTO A COPY OF THE OP-AMP INPUT DIODE
xbias avddb vss pd ib1 ib2 sumwake_bias
vprobe ib1 ibias 0
xdiode ib2 ib2 vss vss sg13_lv_nmos w=16u l=8u ng=4

* OP-AMP, LOOP CLOSED FOR DC ONLY
xamp avdd vss vcm inn out ibias pd sumwake_opamp
lfb out inn 1e6
cinj inj inn 1
vinj inj 0 dc 0 ac 1

* PHASE-1 INTEGRATOR LOAD: Ci1 IN SERIES WITH C3, Cs2 OF THE NEXT STAGE
cint out nl 2p
cc3 nl vcm 0.5p
rnl nl vcm 1g
cs2 out vcm 0.2p
cwire out vss 5f

.control
set num_threads=1
save v(out) v(inn) vamp#branch vprobe#branch
op
let idd_ua = 1e6*(-vamp#branch + vprobe#branch)
print idd_ua

* FIRST-STAGE STACK
* PSP gives vds and vdss of a PMOS as positive numbers too.
let vds = @n.xamp.xm5.nsg13_lv_nmos[vds]
let vdsat = @n.xamp.xm5.nsg13_lv_nmos[vdss]
echo stack m5 $&vds $&vdsat
let vds = @n.xamp.xm1.nsg13_lv_nmos[vds]
let vdsat = @n.xamp.xm1.nsg13_lv_nmos[vdss]
echo stack m1 $&vds $&vdsat
let vds = @n.xamp.xm2.nsg13_lv_nmos[vds]
let vdsat = @n.xamp.xm2.nsg13_lv_nmos[vdss]
echo stack m2 $&vds $&vdsat
let vds = @n.xamp.xm1c.nsg13_lv_nmos[vds]
let vdsat = @n.xamp.xm1c.nsg13_lv_nmos[vdss]
echo stack m1c $&vds $&vdsat
let vds = @n.xamp.xm2c.nsg13_lv_nmos[vds]
let vdsat = @n.xamp.xm2c.nsg13_lv_nmos[vdss]
echo stack m2c $&vds $&vdsat
let vds = @n.xamp.xm4.nsg13_lv_pmos[vds]
let vdsat = @n.xamp.xm4.nsg13_lv_pmos[vdss]
echo stack m4 $&vds $&vdsat

ac dec 40 1 1g
let gain = -v(out)/v(inn)
let gmag = db(gain)
let gph = 180*cph(gain)/pi
meas ac gain_db find gmag at=10
meas ac ugb when gmag=0
meas ac phase_at_ugb find gph when gmag=0
let ugb_mhz = ugb/1e6
let pm_deg = 180 + phase_at_ugb
print gain_db ugb_mhz pm_deg
.endc
.end
