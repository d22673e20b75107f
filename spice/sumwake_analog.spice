* sumwake analog core: every analog block of the modulator, without the sequencer
.subckt sumwake_analog avdd vss vin vcm vrefp vrefn clk run rst rstb pd y

* BIAS AND CLOCKS
xbias avdd vss pd ib1 ib2 sumwake_bias
xclock avdd vss clk run p1 p1b p1a p1ab p2 p2b p2a p2ab hold holdb strobe sumwake_clkgen

* INTEGRATORS
xint1 avdd vss vin vrefp vrefn vcm v1 p1 p1b p1a p1ab p2 p2b p2a p2ab hold holdb
+ dp dpb dn dnb rst rstb ib1 pd sumwake_int1
xint2 avdd vss v1 vrefp vrefn vcm v2 p1 p1b p1a p1ab p2 p2b p2a p2ab hold holdb
+ dp dpb dn dnb rst rstb ib2 pd sumwake_int2

* QUANTIZER AND FEEDBACK
xcomp avdd vss v2 vcm strobe y yb sumwake_comp
xdac avdd vss p2 y yb dp dpb dn dnb sumwake_dac

* WIRE LOADS
* Estimates for the nets between blocks, about 0.2 fF/um of Metal2 over the
* expected run lengths: phases and selects cross both integrators (100 um),
* the integrator outputs and the bias lines run 30 um.
xwp1 p1 vss cparasitic c=20f
xwp1b p1b vss cparasitic c=20f
xwp1a p1a vss cparasitic c=20f
xwp1ab p1ab vss cparasitic c=20f
xwp2 p2 vss cparasitic c=20f
xwp2b p2b vss cparasitic c=20f
xwp2a p2a vss cparasitic c=20f
xwp2ab p2ab vss cparasitic c=20f
xwhold hold vss cparasitic c=20f
xwholdb holdb vss cparasitic c=20f
xwdp dp vss cparasitic c=20f
xwdpb dpb vss cparasitic c=20f
xwdn dn vss cparasitic c=20f
xwdnb dnb vss cparasitic c=20f
xwrst rst vss cparasitic c=20f
xwrstb rstb vss cparasitic c=20f
xwstrobe strobe vss cparasitic c=6f
xwv1 v1 vss cparasitic c=6f
xwv2 v2 vss cparasitic c=6f
xwib1 ib1 vss cparasitic c=6f
xwib2 ib2 vss cparasitic c=6f
xwy y vss cparasitic c=6f
xwyb yb vss cparasitic c=6f
.ends sumwake_analog
