sumwake model parameters: comparator decision threshold
* The input steps from vcm - 8 mV to vcm + 8 mV in 1 mV steps, one strobe a
* step, and y is read just before the next strobe. The strobe comes from a
* source at the clock's 64 kHz and high for half the period, as from the
* clock generator. At 1 MHz the decisions at fast and 70 C followed the
* previous ones, because the latch's source nodes are not reset.
.param per=15.625u
.param first=-8m
.param step=1m

* SUPPLIES
vdd avdd 0 {vdd}
vcmsrc vcms 0 {vdd/2}

* STROBE
vstrobe strobes 0 pulse(0 {vdd} {0.5*per} 5n 5n {per/2-5n} {per})
rstrobe strobes strobe 1k

* INPUTS
* Each level is applied in the middle of the strobe's low half.
vinp vins 0 pwl(0 {vdd/2+first}
+ {1.25*per} {vdd/2+first} {1.25*per+10n} {vdd/2+first+1*step}
+ {2.25*per} {vdd/2+first+1*step} {2.25*per+10n} {vdd/2+first+2*step}
+ {3.25*per} {vdd/2+first+2*step} {3.25*per+10n} {vdd/2+first+3*step}
+ {4.25*per} {vdd/2+first+3*step} {4.25*per+10n} {vdd/2+first+4*step}
+ {5.25*per} {vdd/2+first+4*step} {5.25*per+10n} {vdd/2+first+5*step}
+ {6.25*per} {vdd/2+first+5*step} {6.25*per+10n} {vdd/2+first+6*step}
+ {7.25*per} {vdd/2+first+6*step} {7.25*per+10n} {vdd/2+first+7*step}
+ {8.25*per} {vdd/2+first+7*step} {8.25*per+10n} {vdd/2+first+8*step}
+ {9.25*per} {vdd/2+first+8*step} {9.25*per+10n} {vdd/2+first+9*step}
+ {10.25*per} {vdd/2+first+9*step} {10.25*per+10n} {vdd/2+first+10*step}
+ {11.25*per} {vdd/2+first+10*step} {11.25*per+10n} {vdd/2+first+11*step}
+ {12.25*per} {vdd/2+first+11*step} {12.25*per+10n} {vdd/2+first+12*step}
+ {13.25*per} {vdd/2+first+12*step} {13.25*per+10n} {vdd/2+first+13*step}
+ {14.25*per} {vdd/2+first+13*step} {14.25*per+10n} {vdd/2+first+14*step}
+ {15.25*per} {vdd/2+first+14*step} {15.25*per+10n} {vdd/2+first+15*step}
+ {16.25*per} {vdd/2+first+15*step} {16.25*per+10n} {vdd/2+first+16*step})
rinp vins inp 5k
cinp inp 0 200f
rinn vcms inn 5k
cinn inn 0 200f

* DEVICE UNDER TEST AND LOADS
xdut avdd 0 inp inn strobe y yb sumwake_comp
cy y 0 30f
cyb yb 0 30f

* KLU, as in comp_decide: with SPARSE the idle SR latch jumped at unrelated
* edges. At reltol 1e-4 the decisions at fast and 70 C did not follow the
* input (0 0 1 1 1 0 1 0 0 1 0 0 0 0 1 1 1 from -8 to +8 mV), because the
* error allowed on the latch nodes is as large as the imbalance that a mV
* leaves there. At 1e-5 they cross once.
.options klu reltol=1e-5

.control
set num_threads=1
save v(y) v(strobe)
tran 5n 273.5u 0 100n
let k = 0
while k < 17
  let t = (k + 1.45)*15.625u
  meas tran level find v(y) at=$&t
  echo "comp_y_$&k = $&level"
  let k = k + 1
end
.endc
.end
