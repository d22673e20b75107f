sumwake model parameters: sampled noise of both integrators
* Each integrator sits in one static phase state, switches held by dc levels.
* The noise that a phase leaves on a capacitor is the total of .noise across
* it from 1 kHz to 1 GHz. Below 1 kHz the inductors that hold the op-amp's
* dc point take over, and C3's double sampling removes what lies there.
* KLU is left off, because it breaks .noise.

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
vin insrc 0 {vdd/2} ac 0
rin insrc vin 5k
xbias1 avdd vss pd ib1a ib2a sumwake_bias
xbias2 avdd vss pd ib1b ib2b sumwake_bias

* PHASE 1, CS AND C3 SAMPLING
* ports p1 p1b p1a p1ab p2 p2b p2a p2ab dp dpb dn dnb rst rstb
xs1 avdd vss vin vrefp vrefn vcm out1s hi vss hi vss vss hi vss hi hi vss vss hi vss hi vss hi ib1a pd sumwake_int1
ls1 out1s xs1.inn 1e6
xs2 avdd vss vin vrefp vrefn vcm out2s hi vss hi vss vss hi vss hi hi vss vss hi vss hi vss hi ib2a pd sumwake_int2
ls2 out2s xs2.inn 1e6

* PHASE 2, CHARGE TRANSFER WITH Y = 1
xt1 avdd vss vin vrefp vrefn vcm out1t vss hi vss hi hi vss hi vss vss hi hi vss vss hi vss hi ib1b pd sumwake_int1
lt1 out1t xt1.inn 1e6
lt1x xt1.x vcm 1e6
xt2 avdd vss vin vrefp vrefn vcm out2t vss hi vss hi hi vss hi vss vss hi hi vss vss hi vss hi ib2b pd sumwake_int2
lt2 out2t xt2.inn 1e6
lt2x xt2.x vcm 1e6

.control
set num_threads=1
op
noise v(xs1.a,xs1.b) vin dec 20 1k 1g
let total = 1e6*onoise_total
echo "int1_cs_uv = $&total"
noise v(xs1.inn,xs1.x) vin dec 20 1k 1g
let total = 1e6*onoise_total
echo "int1_c3_uv = $&total"
noise v(out1t,xt1.ci) vin dec 20 1k 1g
let total = 1e6*onoise_total
echo "int1_ci_uv = $&total"
noise v(xs2.a,xs2.b) vin dec 20 1k 1g
let total = 1e6*onoise_total
echo "int2_cs_uv = $&total"
noise v(xs2.d,xs2.b) vin dec 20 1k 1g
let total = 1e6*onoise_total
echo "int2_cd_uv = $&total"
noise v(xs2.inn,xs2.x) vin dec 20 1k 1g
let total = 1e6*onoise_total
echo "int2_c3_uv = $&total"
noise v(out2t,xt2.ci) vin dec 20 1k 1g
let total = 1e6*onoise_total
echo "int2_ci_uv = $&total"
.endc
.end
