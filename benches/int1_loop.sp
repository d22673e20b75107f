sumwake int1 op-amp loop gain in both phase states
* A series source at the op-amp gate breaks the loop, which the cell itself
* cannot offer, so int1_network repeats every device of sumwake_int1 except
* the op-amp and must be kept in step with it. The op-amp subcircuit comes
* from the cell's own netlist.
.include $ROOT/build/xschem/sumwake_int1.spice

* INTEGRATOR WITHOUT ITS OP-AMP
.subckt int1_network avdd vss vin vrefp vrefn vcm out inn x p1 p1b p1a p1ab p2 p2b p2a p2ab dp dpb dn dnb rst rstb
XC1[4] b a cap_cmim w=8.11e-6 l=8.11e-6
XC1[3] b a cap_cmim w=8.11e-6 l=8.11e-6
XC1[2] b a cap_cmim w=8.11e-6 l=8.11e-6
XC1[1] b a cap_cmim w=8.11e-6 l=8.11e-6
XC1[0] b a cap_cmim w=8.11e-6 l=8.11e-6
XC2[19] ci out cap_cmim w=8.11e-6 l=8.11e-6
XC2[18] ci out cap_cmim w=8.11e-6 l=8.11e-6
XC2[17] ci out cap_cmim w=8.11e-6 l=8.11e-6
XC2[16] ci out cap_cmim w=8.11e-6 l=8.11e-6
XC2[15] ci out cap_cmim w=8.11e-6 l=8.11e-6
XC2[14] ci out cap_cmim w=8.11e-6 l=8.11e-6
XC2[13] ci out cap_cmim w=8.11e-6 l=8.11e-6
XC2[12] ci out cap_cmim w=8.11e-6 l=8.11e-6
XC2[11] ci out cap_cmim w=8.11e-6 l=8.11e-6
XC2[10] ci out cap_cmim w=8.11e-6 l=8.11e-6
XC2[9] ci out cap_cmim w=8.11e-6 l=8.11e-6
XC2[8] ci out cap_cmim w=8.11e-6 l=8.11e-6
XC2[7] ci out cap_cmim w=8.11e-6 l=8.11e-6
XC2[6] ci out cap_cmim w=8.11e-6 l=8.11e-6
XC2[5] ci out cap_cmim w=8.11e-6 l=8.11e-6
XC2[4] ci out cap_cmim w=8.11e-6 l=8.11e-6
XC2[3] ci out cap_cmim w=8.11e-6 l=8.11e-6
XC2[2] ci out cap_cmim w=8.11e-6 l=8.11e-6
XC2[1] ci out cap_cmim w=8.11e-6 l=8.11e-6
XC2[0] ci out cap_cmim w=8.11e-6 l=8.11e-6
XC3[4] inn x cap_cmim w=8.11e-6 l=8.11e-6
XC3[3] inn x cap_cmim w=8.11e-6 l=8.11e-6
XC3[2] inn x cap_cmim w=8.11e-6 l=8.11e-6
XC3[1] inn x cap_cmim w=8.11e-6 l=8.11e-6
XC3[0] inn x cap_cmim w=8.11e-6 l=8.11e-6
XC4 x vss cparasitic C=5f
XC5 inn vss cparasitic C=3f
XC6 out vss cparasitic C=5f
XC7 ci vss cparasitic C=2f
XM1 vin p1 a vss sg13_lv_nmos w=0.5u l=0.3u ng=1
XM2 a p1b vin avdd sg13_lv_pmos w=0.5u l=0.3u ng=1
XM3 vrefp dp a vss sg13_lv_nmos w=0.5u l=0.3u ng=1
XM4 a dpb vrefp avdd sg13_lv_pmos w=0.5u l=0.3u ng=1
XM5 vrefn dn a vss sg13_lv_nmos w=0.5u l=0.3u ng=1
XM6 a dnb vrefn avdd sg13_lv_pmos w=0.5u l=0.3u ng=1
XM7 b p1a vcm vss sg13_lv_nmos w=0.5u l=0.3u ng=1
XM8 vcm p1ab b avdd sg13_lv_pmos w=0.5u l=0.3u ng=1
XM9 b p2a x vss sg13_lv_nmos w=0.5u l=0.3u ng=1
XM10 x p2ab b avdd sg13_lv_pmos w=0.5u l=0.3u ng=1
XM11 x p1a vcm vss sg13_lv_nmos w=0.5u l=0.3u ng=1
XM12 vcm p1ab x avdd sg13_lv_pmos w=0.5u l=0.3u ng=1
XM13 ci p2b inn vss sg13_lv_nmos w=1u l=0.3u ng=1
XM14 inn p2 ci avdd sg13_lv_pmos w=1u l=0.3u ng=1
XM15 ci p2 x vss sg13_lv_nmos w=1u l=0.3u ng=1
XM16 x p2b ci avdd sg13_lv_pmos w=1u l=0.3u ng=1
XM23 ci rst out vss sg13_lv_nmos w=0.5u l=0.3u ng=1
XM24 out rstb ci avdd sg13_lv_pmos w=0.5u l=0.3u ng=1
.ends

* SUPPLIES AND REFERENCES
vdd avdd 0 {vdd}
vss vss 0 0
vpd pd 0 0
vhi hi 0 {vdd}
vcmsrc cmsrc 0 {vdd/2}
rcm cmsrc vcm 1k
vrp rpsrc 0 {vdd/2+0.4}
rrp rpsrc vrefp 1k
vrn rnsrc 0 {vdd/2-0.4}
rrn rnsrc vrefn 1k
rin cmsrc vin 5k
ib1 avdd ibias1 1u
ib2 avdd ibias2 1u

* PHASE 1 STATE
xn1 avdd vss vin vrefp vrefn vcm out1 n1 x1 hi vss hi vss vss hi vss hi vss hi vss hi vss hi int1_network
xa1 avdd vss vcm g1 out1 ibias1 pd sumwake_opamp
vinj1 g1 n1 dc 0 ac 1
ldc1 out1 g1 1e6
rnext1 out1 s1 30k
cnext1 s1 vcm 0.2p

* PHASE 2 STATE
xn2 avdd vss vin vrefp vrefn vcm out2 n2 x2 vss hi vss hi hi vss hi vss hi vss vss hi vss hi int1_network
xa2 avdd vss vcm g2 out2 ibias2 pd sumwake_opamp
vinj2 g2 n2 dc 0 ac 1
ldc2 out2 g2 1e6
lx2 x2 vcm 1e6
cnext2 out2 vss 10f

.control
set num_threads=1
save v(n1) v(g1) v(n2) v(g2)
ac dec 50 1k 100meg
let t1 = -v(n1)/v(g1)
let t2 = -v(n2)/v(g2)
let m1 = db(t1)
let m2 = db(t2)
let ph1 = 180*cph(t1)/pi
let ph2 = 180*cph(t2)/pi
meas ac ugb_p1 when m1=0
meas ac ugb_p2 when m2=0
meas ac ph_p1 find ph1 when m1=0
meas ac ph_p2 find ph2 when m2=0
let pm_p1_deg = 180 + ph_p1
let pm_p2_deg = 180 + ph_p2
let pm_deg = pm_p1_deg
if pm_p2_deg < pm_p1_deg
  let pm_deg = pm_p2_deg
end
let ugb_mhz = ugb_p1/1e6
if ugb_p2 < ugb_p1
  let ugb_mhz = ugb_p2/1e6
end
print pm_p1_deg pm_p2_deg pm_deg ugb_mhz
.endc
.end
