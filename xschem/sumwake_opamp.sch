v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -560 -420 0 0 0.3 0.3 {}
C {iopin.sym} -540 -360 0 0 {name=p1 lab=avdd}
C {iopin.sym} -540 -330 0 0 {name=p2 lab=vss}
C {ipin.sym} -540 -300 0 0 {name=p3 lab=inp}
C {ipin.sym} -540 -270 0 0 {name=p4 lab=inn}
C {opin.sym} -540 -240 0 0 {name=p5 lab=out}
C {ipin.sym} -540 -210 0 0 {name=p6 lab=ibias}
C {ipin.sym} -540 -180 0 0 {name=p7 lab=pd}

T {INPUT PAIR} -360 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -300 0 0 {name=M1 l=2u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -330 0 0 {name=l1 lab=d1}
C {lab_pin.sym} -320 -300 0 0 {name=l2 lab=inn}
C {lab_pin.sym} -280 -270 0 0 {name=l3 lab=tail}
C {lab_pin.sym} -280 -300 0 1 {name=l4 lab=vss}
T {L 2u, W 12u: weak inversion for gm, and no wider, because its gate capacitance sits on inn} -360 -250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -140 -300 0 0 {name=M2 l=2u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -120 -330 0 0 {name=l5 lab=d2}
C {lab_pin.sym} -160 -300 0 0 {name=l6 lab=inp}
C {lab_pin.sym} -120 -270 0 0 {name=l7 lab=tail}
C {lab_pin.sym} -120 -300 0 1 {name=l8 lab=vss}
T {matched to M1} -200 -250 0 0 0.15 0.15 {}

T {CASCODES} -360 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -420 0 0 {name=M1C l=2u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -450 0 0 {name=l61 lab=nd}
C {lab_pin.sym} -320 -420 0 0 {name=l62 lab=vcasc}
C {lab_pin.sym} -280 -390 0 0 {name=l63 lab=d1}
C {lab_pin.sym} -280 -420 0 1 {name=l64 lab=vss}
T {L 2u, W 12u: weak inversion, so Vgs stays near threshold} -360 -380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -140 -420 0 0 {name=M2C l=2u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -120 -450 0 0 {name=l65 lab=n1}
C {lab_pin.sym} -160 -420 0 0 {name=l66 lab=vcasc}
C {lab_pin.sym} -120 -390 0 0 {name=l67 lab=d2}
C {lab_pin.sym} -120 -420 0 1 {name=l68 lab=vss}
T {matched to M1C} -200 -380 0 0 0.15 0.15 {}

T {CASCODE BIAS} -1340 -600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1000 -520 0 0 {name=MPS l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -980 -550 0 0 {name=l69 lab=avdd}
C {lab_pin.sym} -1020 -520 0 0 {name=l70 lab=vpc}
C {lab_pin.sym} -980 -490 0 0 {name=l71 lab=vcasc}
C {lab_pin.sym} -980 -520 0 1 {name=l72 lab=avdd}
T {matched to MPD} -1060 -470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1280 -520 0 0 {name=MPD l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1260 -550 0 0 {name=l85 lab=avdd}
C {lab_pin.sym} -1300 -520 0 0 {name=l86 lab=vpc}
C {lab_pin.sym} -1260 -490 0 0 {name=l87 lab=vpc}
C {lab_pin.sym} -1260 -520 0 1 {name=l88 lab=avdd}
T {Fed from the bias, not from nd, because the first stage carries no current until vcasc is up} -1340 -470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1280 -220 0 0 {name=M5C l=8u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1260 -250 0 0 {name=l89 lab=vpc}
C {lab_pin.sym} -1300 -220 0 0 {name=l90 lab=ibias}
C {lab_pin.sym} -1260 -190 0 0 {name=l91 lab=vss}
C {lab_pin.sym} -1260 -220 0 1 {name=l92 lab=vss}
T {one finger of M8: 0.25 uA} -1340 -170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 -380 0 0 {name=MCR l=5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -980 -410 0 0 {name=l73 lab=vcasc}
C {lab_pin.sym} -1020 -380 0 0 {name=l74 lab=vcasc}
C {lab_pin.sym} -980 -350 0 0 {name=l75 lab=tail}
C {lab_pin.sym} -980 -380 0 1 {name=l76 lab=vss}
T {Its source is the tail itself, so vcasc follows the input common mode. L 5u, W 0.3u: its Vgs exceeds M1C's by about M1's Vds, which is balanced against M1C's at ss 70 C and ff 0 C} -1060 -340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 -220 0 0 {name=M5B l=8u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -980 -250 0 0 {name=l77 lab=tail}
C {lab_pin.sym} -1020 -220 0 0 {name=l78 lab=ibias}
C {lab_pin.sym} -980 -190 0 0 {name=l79 lab=vss}
C {lab_pin.sym} -980 -220 0 1 {name=l80 lab=vss}
T {one finger of M8: sinks MCR's current, so the pair keeps its 1x} -1060 -170 0 0 0.15 0.15 {}

T {MIRROR LOAD} -360 -720 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -640 0 0 {name=M3 l=1u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -670 0 0 {name=l9 lab=avdd}
C {lab_pin.sym} -320 -640 0 0 {name=l10 lab=nd}
C {lab_pin.sym} -280 -610 0 0 {name=l11 lab=nd}
C {lab_pin.sym} -280 -640 0 1 {name=l12 lab=avdd}
T {L 1u, W 8u: weak inversion, so the low Vsg leaves room for the cascodes at 1.08 V} -360 -590 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -140 -640 0 0 {name=M4 l=1u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -120 -670 0 0 {name=l13 lab=avdd}
C {lab_pin.sym} -160 -640 0 0 {name=l14 lab=nd}
C {lab_pin.sym} -120 -610 0 0 {name=l15 lab=n1}
C {lab_pin.sym} -120 -640 0 1 {name=l16 lab=avdd}
T {matched to M3} -200 -590 0 0 0.15 0.15 {}

T {BIAS AND TAIL} -360 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -460 -80 0 0 {name=M8 l=8u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -440 -110 0 0 {name=l17 lab=ibias}
C {lab_pin.sym} -480 -80 0 0 {name=l18 lab=ibias}
C {lab_pin.sym} -440 -50 0 0 {name=l19 lab=vss}
C {lab_pin.sym} -440 -80 0 1 {name=l20 lab=vss}
T {input diode; W/L 2 keeps Vdsat near 0.1 V} -500 -30 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 -80 0 0 {name=M5 l=8u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -200 -110 0 0 {name=l21 lab=tail}
C {lab_pin.sym} -240 -80 0 0 {name=l22 lab=ibias}
C {lab_pin.sym} -200 -50 0 0 {name=l23 lab=vss}
C {lab_pin.sym} -200 -80 0 1 {name=l24 lab=vss}
T {tail, 1x} -260 -30 0 0 0.15 0.15 {}

T {OUTPUT STAGE} 40 -720 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -640 0 0 {name=M6 l=1u w=64u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -670 0 0 {name=l25 lab=avdd}
C {lab_pin.sym} 80 -640 0 0 {name=l26 lab=n1}
C {lab_pin.sym} 120 -610 0 0 {name=l27 lab=out}
C {lab_pin.sym} 120 -640 0 1 {name=l28 lab=avdd}
T {8x M3 for 8x its current: no systematic offset} 40 -590 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -80 0 0 {name=M7 l=8u w=64u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -110 0 0 {name=l29 lab=out}
C {lab_pin.sym} 80 -80 0 0 {name=l30 lab=ibias}
C {lab_pin.sym} 120 -50 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 120 -80 0 1 {name=l32 lab=vss}
T {current sink, 4x M8} 60 -30 0 0 0.15 0.15 {}

T {COMPENSATION} 240 -720 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 280 -620 0 0 {name=R1 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 280 -650 0 0 {name=l33 lab=n1}
C {lab_pin.sym} 280 -590 0 0 {name=l34 lab=nz}
T {nulling resistor, about 20 kOhm: zero near the second pole} 300 -640 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 280 -380 0 0 {name=C1 model=cap_cmim w=23e-6 l=23e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 280 -410 0 0 {name=l35 lab=nz}
C {lab_pin.sym} 280 -350 0 0 {name=l36 lab=out}
T {Cc 0.8 pF: unity gain near 2 MHz at 0.5 uA per input device} 300 -400 0 0 0.15 0.15 {}

T {POWER-DOWN CLAMPS} 40 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -240 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -270 0 0 {name=l37 lab=avdd}
C {lab_pin.sym} 80 -240 0 0 {name=l38 lab=pd}
C {lab_pin.sym} 120 -210 0 0 {name=l39 lab=pdb}
C {lab_pin.sym} 120 -240 0 1 {name=l40 lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 -240 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 -270 0 0 {name=l41 lab=pdb}
C {lab_pin.sym} 200 -240 0 0 {name=l42 lab=pd}
C {lab_pin.sym} 240 -210 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 240 -240 0 1 {name=l44 lab=vss}
T {pdb inverter, minimum size} 60 -190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -820 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -850 0 0 {name=l45 lab=avdd}
C {lab_pin.sym} -320 -820 0 0 {name=l46 lab=pdb}
C {lab_pin.sym} -280 -790 0 0 {name=l47 lab=nd}
C {lab_pin.sym} -280 -820 0 1 {name=l48 lab=avdd}
T {pd: mirror gate to avdd} -360 -770 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -140 -820 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -120 -850 0 0 {name=l49 lab=avdd}
C {lab_pin.sym} -160 -820 0 0 {name=l50 lab=pdb}
C {lab_pin.sym} -120 -790 0 0 {name=l51 lab=n1}
C {lab_pin.sym} -120 -820 0 1 {name=l52 lab=avdd}
T {pd: M6 gate to avdd} -200 -770 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -460 -220 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -440 -250 0 0 {name=l53 lab=ibias}
C {lab_pin.sym} -480 -220 0 0 {name=l54 lab=pd}
C {lab_pin.sym} -440 -190 0 0 {name=l55 lab=vss}
C {lab_pin.sym} -440 -220 0 1 {name=l56 lab=vss}
T {pd: bias gate to vss} -500 -170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 -240 0 0 {name=M14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -270 0 0 {name=l57 lab=out}
C {lab_pin.sym} 380 -240 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 340 -240 0 0 {name=l59 lab=pd}
C {lab_pin.sym} 380 -210 0 0 {name=l60 lab=vss}
T {pd: output to vss, so the next stage sees no floating gate} 300 -190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -240 0 0 {name=M15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -270 0 0 {name=l81 lab=vcasc}
C {lab_pin.sym} 520 -240 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 480 -240 0 0 {name=l83 lab=pd}
C {lab_pin.sym} 520 -210 0 0 {name=l84 lab=vss}
T {pd: cascode gates to vss} 460 -190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -240 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -270 0 0 {name=l93 lab=avdd}
C {lab_pin.sym} 620 -240 0 0 {name=l94 lab=pdb}
C {lab_pin.sym} 660 -210 0 0 {name=l95 lab=vpc}
C {lab_pin.sym} 660 -240 0 1 {name=l96 lab=avdd}
T {pd: MPD gate to avdd} 600 -190 0 0 0.15 0.15 {}
