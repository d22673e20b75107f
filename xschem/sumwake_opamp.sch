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
C {lab_pin.sym} -280 -330 0 0 {name=l1 lab=nd}
C {lab_pin.sym} -320 -300 0 0 {name=l2 lab=inn}
C {lab_pin.sym} -280 -270 0 0 {name=l3 lab=tail}
C {lab_pin.sym} -280 -300 0 1 {name=l4 lab=vss}
T {L 1u: low threshold keeps the tail in saturation at 1.08 V slow; W 6u: weak inversion for gm} -360 -250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -140 -300 0 0 {name=M2 l=2u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -120 -330 0 0 {name=l5 lab=n1}
C {lab_pin.sym} -160 -300 0 0 {name=l6 lab=inp}
C {lab_pin.sym} -120 -270 0 0 {name=l7 lab=tail}
C {lab_pin.sym} -120 -300 0 1 {name=l8 lab=vss}
T {matched to M1} -200 -250 0 0 0.15 0.15 {}

T {MIRROR LOAD} -360 -600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -520 0 0 {name=M3 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -550 0 0 {name=l9 lab=avdd}
C {lab_pin.sym} -320 -520 0 0 {name=l10 lab=nd}
C {lab_pin.sym} -280 -490 0 0 {name=l11 lab=nd}
C {lab_pin.sym} -280 -520 0 1 {name=l12 lab=avdd}
T {W/L 1: Vsg matches M6 at 8x the current} -360 -470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -140 -520 0 0 {name=M4 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -120 -550 0 0 {name=l13 lab=avdd}
C {lab_pin.sym} -160 -520 0 0 {name=l14 lab=nd}
C {lab_pin.sym} -120 -490 0 0 {name=l15 lab=n1}
C {lab_pin.sym} -120 -520 0 1 {name=l16 lab=avdd}
T {matched to M3} -200 -470 0 0 0.15 0.15 {}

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

T {OUTPUT STAGE} 40 -600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -520 0 0 {name=M6 l=2u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -550 0 0 {name=l25 lab=avdd}
C {lab_pin.sym} 80 -520 0 0 {name=l26 lab=n1}
C {lab_pin.sym} 120 -490 0 0 {name=l27 lab=out}
C {lab_pin.sym} 120 -520 0 1 {name=l28 lab=avdd}
T {8x M3 for 8x its current: no systematic offset} 40 -470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -80 0 0 {name=M7 l=8u w=64u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -110 0 0 {name=l29 lab=out}
C {lab_pin.sym} 80 -80 0 0 {name=l30 lab=ibias}
C {lab_pin.sym} 120 -50 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 120 -80 0 1 {name=l32 lab=vss}
T {current sink, 4x M8} 60 -30 0 0 0.15 0.15 {}

T {COMPENSATION} 240 -600 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 280 -500 0 0 {name=R1 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 280 -530 0 0 {name=l33 lab=n1}
C {lab_pin.sym} 280 -470 0 0 {name=l34 lab=nz}
T {nulling resistor, about 20 kOhm: zero near the second pole} 300 -520 0 0 0.15 0.15 {}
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
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -700 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -730 0 0 {name=l45 lab=avdd}
C {lab_pin.sym} -320 -700 0 0 {name=l46 lab=pdb}
C {lab_pin.sym} -280 -670 0 0 {name=l47 lab=nd}
C {lab_pin.sym} -280 -700 0 1 {name=l48 lab=avdd}
T {pd: mirror gate to avdd} -360 -650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -140 -700 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -120 -730 0 0 {name=l49 lab=avdd}
C {lab_pin.sym} -160 -700 0 0 {name=l50 lab=pdb}
C {lab_pin.sym} -120 -670 0 0 {name=l51 lab=n1}
C {lab_pin.sym} -120 -700 0 1 {name=l52 lab=avdd}
T {pd: M6 gate to avdd} -200 -650 0 0 0.15 0.15 {}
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
