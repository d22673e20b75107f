sumwake model parameters: op-amp gain and output swing
* Each op-amp is an inverting amplifier of gain -1 around vcm, op-amp 1 on
* ib1 and op-amp 2 on ib2 of one bias cell. The sweep drives both outputs
* from rail to rail at every corner's supply. The feedback resistors draw at most 0.06 uA.
.param rf=10meg

* SUPPLIES
vdd avdd 0 {vdd}
vss vss 0 0
vpd pd 0 0
vcmsrc cmsrc 0 {vdd/2}
rcm cmsrc vcm 1k
vsweep sweep 0 dc {vdd/2} ac 1
xbias avdd vss pd ib1 ib2 sumwake_bias

* OP-AMP 1
rin1 sweep inn1 {rf}
rfb1 inn1 out1 {rf}
xamp1 avdd vss vcm inn1 out1 ib1 pd sumwake_opamp
cout1 out1 vss 200f

* OP-AMP 2
rin2 sweep inn2 {rf}
rfb2 inn2 out2 {rf}
xamp2 avdd vss vcm inn2 out2 ib2 pd sumwake_opamp
cout2 out2 vss 200f

.control
set num_threads=1
save v(sweep) v(out1) v(inn1) v(out2) v(inn2)
ac lin 1 10 10
let gain1 = -v(out1)/v(inn1)
let gain2 = -v(out2)/v(inn2)
let opamp1_gain_db = db(gain1)
let opamp2_gain_db = db(gain2)
print opamp1_gain_db opamp2_gain_db
dc vsweep 0 1.32 2m
set wr_singlescale
wrdata swing.dat v(out1) v(out2)
.endc
.end
