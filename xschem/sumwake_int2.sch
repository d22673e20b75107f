v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -800 -1000 0 0 0.3 0.3 {}
C {iopin.sym} -780 -940 0 0 {name=p1 lab=avdd}
C {iopin.sym} -780 -910 0 0 {name=p2 lab=vss}
C {ipin.sym} -780 -880 0 0 {name=p3 lab=vin}
C {ipin.sym} -780 -850 0 0 {name=p4 lab=vrefp}
C {ipin.sym} -780 -820 0 0 {name=p5 lab=vrefn}
C {ipin.sym} -780 -790 0 0 {name=p6 lab=vcm}
C {opin.sym} -780 -760 0 0 {name=p7 lab=out}
C {ipin.sym} -780 -730 0 0 {name=p8 lab=p1}
C {ipin.sym} -780 -700 0 0 {name=p9 lab=p1b}
C {ipin.sym} -780 -670 0 0 {name=p10 lab=p1a}
C {ipin.sym} -780 -640 0 0 {name=p11 lab=p1ab}
C {ipin.sym} -780 -610 0 0 {name=p12 lab=p2}
C {ipin.sym} -780 -580 0 0 {name=p13 lab=p2b}
C {ipin.sym} -780 -550 0 0 {name=p14 lab=p2a}
C {ipin.sym} -780 -520 0 0 {name=p15 lab=p2ab}
C {ipin.sym} -860 -520 0 0 {name=p40 lab=hold}
C {ipin.sym} -860 -490 0 0 {name=p41 lab=holdb}
C {ipin.sym} -780 -490 0 0 {name=p16 lab=dp}
C {ipin.sym} -780 -460 0 0 {name=p17 lab=dpb}
C {ipin.sym} -780 -430 0 0 {name=p18 lab=dn}
C {ipin.sym} -780 -400 0 0 {name=p19 lab=dnb}
C {ipin.sym} -780 -370 0 0 {name=p20 lab=rst}
C {ipin.sym} -780 -340 0 0 {name=p21 lab=rstb}
C {ipin.sym} -780 -310 0 0 {name=p22 lab=ibias}
C {ipin.sym} -780 -280 0 0 {name=p23 lab=pd}

T {OP-AMP} 560 -1000 0 0 0.3 0.3 {}
C {sumwake_opamp.sym} 700 -860 0 0 {name=x1}
C {lab_pin.sym} 700 -950 0 0 {name=l1 lab=avdd}
C {lab_pin.sym} 700 -770 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 600 -840 0 0 {name=l3 lab=vcm}
C {lab_pin.sym} 600 -880 0 0 {name=l4 lab=inn}
C {lab_pin.sym} 820 -860 0 1 {name=l5 lab=out}
C {lab_pin.sym} 600 -810 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 740 -930 0 1 {name=l7 lab=pd}

T {CAPACITORS, 100 fF cap_cmim UNITS} -500 -1000 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} -460 -900 0 0 {name=C1[1:0] model=cap_cmim w=8.11e-6 l=8.11e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -460 -930 0 0 {name=l8 lab=b}
C {lab_pin.sym} -460 -870 0 0 {name=l9 lab=a}
T {Cs2 0.2 pF: b2 = 1/2 with Ci2; bottom plate on the driven side} -440 -900 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} -160 -900 0 0 {name=C8 model=cap_cmim w=8.11e-6 l=8.11e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -160 -930 0 0 {name=l118 lab=b}
C {lab_pin.sym} -160 -870 0 0 {name=l119 lab=d}
T {Cd2 0.1 pF: a2 b2 = 1/4 of the reference} -140 -900 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} -460 -760 0 0 {name=C2[3:0] model=cap_cmim w=8.11e-6 l=8.11e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -460 -790 0 0 {name=l10 lab=ci}
C {lab_pin.sym} -460 -730 0 0 {name=l11 lab=out}
T {Ci2 0.4 pF: bottom plate on the output} -440 -760 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} -460 -620 0 0 {name=C3[1:0] model=cap_cmim w=8.11e-6 l=8.11e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -460 -650 0 0 {name=l12 lab=inn}
C {lab_pin.sym} -460 -590 0 0 {name=l13 lab=x}
T {C3 0.2 pF: holds the op-amp input error} -440 -620 0 0 0.15 0.15 {}

T {WIRE LOAD ESTIMATES} 160 -1000 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 200 -900 0 0 {name=C4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 200 -930 0 0 {name=l14 lab=x}
C {lab_pin.sym} 200 -870 0 0 {name=l15 lab=vss}
T {summing node} 220 -900 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 200 -780 0 0 {name=C5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 200 -810 0 0 {name=l16 lab=inn}
C {lab_pin.sym} 200 -750 0 0 {name=l17 lab=vss}
T {op-amp input} 220 -780 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 200 -660 0 0 {name=C6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 200 -690 0 0 {name=l18 lab=out}
C {lab_pin.sym} 200 -630 0 0 {name=l19 lab=vss}
T {output, to the comparator} 220 -660 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 200 -540 0 0 {name=C7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 200 -570 0 0 {name=l20 lab=ci}
C {lab_pin.sym} 200 -510 0 0 {name=l21 lab=vss}
T {Ci2 inner plate} 220 -540 0 0 0.15 0.15 {}

T {INPUT SWITCHES (Cs2 driven plate)} -500 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -460 -380 0 0 {name=M1 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -440 -410 0 0 {name=l22 lab=vin}
C {lab_pin.sym} -480 -380 0 0 {name=l23 lab=p1}
C {lab_pin.sym} -440 -350 0 0 {name=l24 lab=a}
C {lab_pin.sym} -440 -380 0 1 {name=l25 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -340 -380 0 0 {name=M2 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -320 -410 0 0 {name=l26 lab=vin}
C {lab_pin.sym} -360 -380 0 0 {name=l27 lab=p1b}
C {lab_pin.sym} -320 -350 0 0 {name=l28 lab=a}
C {lab_pin.sym} -320 -380 0 1 {name=l29 lab=avdd}
T {v1: L 0.3u conducts at vcm at 1.08 V slow} -500 -330 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -380 0 0 {name=M3 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -410 0 0 {name=l30 lab=vcm}
C {lab_pin.sym} -220 -380 0 0 {name=l31 lab=p2}
C {lab_pin.sym} -180 -350 0 0 {name=l32 lab=a}
C {lab_pin.sym} -180 -380 0 1 {name=l33 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -80 -380 0 0 {name=M4 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -60 -410 0 0 {name=l34 lab=vcm}
C {lab_pin.sym} -100 -380 0 0 {name=l35 lab=p2b}
C {lab_pin.sym} -60 -350 0 0 {name=l36 lab=a}
C {lab_pin.sym} -60 -380 0 1 {name=l37 lab=avdd}
T {vcm in phase 2} -240 -330 0 0 0.15 0.15 {}
T {DAC SWITCHES (Cd2 driven plate)} 100 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -380 0 0 {name=M5 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -410 0 0 {name=l120 lab=vcm}
C {lab_pin.sym} 80 -380 0 0 {name=l121 lab=p1}
C {lab_pin.sym} 120 -350 0 0 {name=l122 lab=d}
C {lab_pin.sym} 120 -380 0 1 {name=l123 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 -380 0 0 {name=M6 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 -410 0 0 {name=l124 lab=vcm}
C {lab_pin.sym} 200 -380 0 0 {name=l125 lab=p1b}
C {lab_pin.sym} 240 -350 0 0 {name=l126 lab=d}
C {lab_pin.sym} 240 -380 0 1 {name=l127 lab=avdd}
T {vcm in phase 1} 60 -330 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 -380 0 0 {name=M25 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -410 0 0 {name=l128 lab=vrefp}
C {lab_pin.sym} 340 -380 0 0 {name=l129 lab=dp}
C {lab_pin.sym} 380 -350 0 0 {name=l130 lab=d}
C {lab_pin.sym} 380 -380 0 1 {name=l131 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -380 0 0 {name=M26 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 -410 0 0 {name=l132 lab=vrefp}
C {lab_pin.sym} 460 -380 0 0 {name=l133 lab=dpb}
C {lab_pin.sym} 500 -350 0 0 {name=l134 lab=d}
C {lab_pin.sym} 500 -380 0 1 {name=l135 lab=avdd}
T {vrefp, y = 1} 320 -330 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -380 0 0 {name=M27 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 -410 0 0 {name=l136 lab=vrefn}
C {lab_pin.sym} 600 -380 0 0 {name=l137 lab=dn}
C {lab_pin.sym} 640 -350 0 0 {name=l138 lab=d}
C {lab_pin.sym} 640 -380 0 1 {name=l139 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 -380 0 0 {name=M28 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 -410 0 0 {name=l140 lab=vrefn}
C {lab_pin.sym} 720 -380 0 0 {name=l141 lab=dnb}
C {lab_pin.sym} 760 -350 0 0 {name=l142 lab=d}
C {lab_pin.sym} 760 -380 0 1 {name=l143 lab=avdd}
T {vrefn, y = 0} 580 -330 0 0 0.15 0.15 {}

T {VIRTUAL-GROUND SIDE SWITCHES, ADVANCED PHASES} -500 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -460 -180 0 0 {name=M7 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -440 -210 0 0 {name=l46 lab=b}
C {lab_pin.sym} -480 -180 0 0 {name=l47 lab=p1a}
C {lab_pin.sym} -440 -150 0 0 {name=l48 lab=vcm}
C {lab_pin.sym} -440 -180 0 1 {name=l49 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -340 -180 0 0 {name=M8 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -320 -210 0 0 {name=l50 lab=b}
C {lab_pin.sym} -360 -180 0 0 {name=l51 lab=p1ab}
C {lab_pin.sym} -320 -150 0 0 {name=l52 lab=vcm}
C {lab_pin.sym} -320 -180 0 1 {name=l53 lab=avdd}
T {b to vcm: W L 0.15 um2 for low injection} -500 -130 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -180 0 0 {name=M9 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -210 0 0 {name=l54 lab=b}
C {lab_pin.sym} -220 -180 0 0 {name=l55 lab=p2a}
C {lab_pin.sym} -180 -150 0 0 {name=l56 lab=x}
C {lab_pin.sym} -180 -180 0 1 {name=l57 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -80 -180 0 0 {name=M10 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -60 -210 0 0 {name=l58 lab=b}
C {lab_pin.sym} -100 -180 0 0 {name=l59 lab=p2ab}
C {lab_pin.sym} -60 -150 0 0 {name=l60 lab=x}
C {lab_pin.sym} -60 -180 0 1 {name=l61 lab=avdd}
T {b to summing node x} -200 -130 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 -180 0 0 {name=M11 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 -210 0 0 {name=l62 lab=x}
C {lab_pin.sym} 40 -180 0 0 {name=l63 lab=p1a}
C {lab_pin.sym} 80 -150 0 0 {name=l64 lab=vcm}
C {lab_pin.sym} 80 -180 0 1 {name=l65 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 -180 0 0 {name=M12 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 200 -210 0 0 {name=l66 lab=x}
C {lab_pin.sym} 160 -180 0 0 {name=l67 lab=p1ab}
C {lab_pin.sym} 200 -150 0 0 {name=l68 lab=vcm}
C {lab_pin.sym} 200 -180 0 1 {name=l69 lab=avdd}
T {x to vcm} 60 -130 0 0 0.15 0.15 {}

T {LOOP SWITCHES, R_on 12 kOhm at 1.08 V slow} -500 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -460 20 0 0 {name=M13 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -440 -10 0 0 {name=l70 lab=ci}
C {lab_pin.sym} -480 20 0 0 {name=l71 lab=hold}
C {lab_pin.sym} -440 50 0 0 {name=l72 lab=inn}
C {lab_pin.sym} -440 20 0 1 {name=l73 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -340 20 0 0 {name=M14 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -320 -10 0 0 {name=l74 lab=ci}
C {lab_pin.sym} -360 20 0 0 {name=l75 lab=holdb}
C {lab_pin.sym} -320 50 0 0 {name=l76 lab=inn}
C {lab_pin.sym} -320 20 0 1 {name=l77 lab=avdd}
T {Ci2 to inn: W 1u for R_on under 20 kOhm} -500 70 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 20 0 0 {name=M15 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -10 0 0 {name=l78 lab=ci}
C {lab_pin.sym} -220 20 0 0 {name=l79 lab=p2}
C {lab_pin.sym} -180 50 0 0 {name=l80 lab=x}
C {lab_pin.sym} -180 20 0 1 {name=l81 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -80 20 0 0 {name=M16 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -60 -10 0 0 {name=l82 lab=ci}
C {lab_pin.sym} -100 20 0 0 {name=l83 lab=p2b}
C {lab_pin.sym} -60 50 0 0 {name=l84 lab=x}
C {lab_pin.sym} -60 20 0 1 {name=l85 lab=avdd}
T {Ci2 to x in phase 2} -200 70 0 0 0.15 0.15 {}


T {RESET} -500 340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -460 420 0 0 {name=M23 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -440 390 0 0 {name=l110 lab=ci}
C {lab_pin.sym} -480 420 0 0 {name=l111 lab=rst}
C {lab_pin.sym} -440 450 0 0 {name=l112 lab=out}
C {lab_pin.sym} -440 420 0 1 {name=l113 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -340 420 0 0 {name=M24 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -320 390 0 0 {name=l114 lab=ci}
C {lab_pin.sym} -360 420 0 0 {name=l115 lab=rstb}
C {lab_pin.sym} -320 450 0 0 {name=l116 lab=out}
C {lab_pin.sym} -320 420 0 1 {name=l117 lab=avdd}
T {shorts Ci2; only R C of a few clocks matters} -500 470 0 0 0.15 0.15 {}

T {REFERENCE DECOUPLING} -1240 -1000 0 0 0.3 0.3 {}
T {0.5 pF on each of vcm, vrefp and vrefn beside the switches that draw charge from them, so the pins' source impedance does not see the full kick of every phase edge} -1240 -970 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} -1200 -900 0 0 {name=CD1[4:0] model=cap_cmim w=8.11e-6 l=8.11e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -1200 -930 0 0 {name=ld1 lab=vcm}
C {lab_pin.sym} -1200 -870 0 0 {name=ld2 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -1200 -760 0 0 {name=CD2[4:0] model=cap_cmim w=8.11e-6 l=8.11e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -1200 -790 0 0 {name=ld3 lab=vrefp}
C {lab_pin.sym} -1200 -730 0 0 {name=ld4 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -1200 -620 0 0 {name=CD3[4:0] model=cap_cmim w=8.11e-6 l=8.11e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -1200 -650 0 0 {name=ld5 lab=vrefn}
C {lab_pin.sym} -1200 -590 0 0 {name=ld6 lab=vss}
