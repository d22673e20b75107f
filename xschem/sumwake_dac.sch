v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -420 -460 0 0 0.3 0.3 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=avdd}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=p2}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=y}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=yb}
C {opin.sym} -380 -200 0 0 {name=p6 lab=dp}
C {opin.sym} -380 -160 0 0 {name=p7 lab=dpb}
C {opin.sym} -380 -120 0 0 {name=p8 lab=dn}
C {opin.sym} -380 -80 0 0 {name=p9 lab=dnb}

T {VREFP SELECT} 0 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MPA1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=avdd}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=p2}
C {lab_pin.sym} 20 -370 0 1 {name=l3 lab=dpb}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=avdd}
T {NAND: 0.3u pulls 50 fF up in 1 ns} 60 -440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -400 0 0 {name=MPA2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -430 0 1 {name=l5 lab=avdd}
C {lab_pin.sym} 180 -400 0 0 {name=l6 lab=y}
C {lab_pin.sym} 220 -370 0 1 {name=l7 lab=dpb}
C {lab_pin.sym} 220 -400 0 1 {name=l8 lab=avdd}
T {same as MPA1} 260 -440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -260 0 0 {name=MNA1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -290 0 1 {name=l9 lab=dpb}
C {lab_pin.sym} -20 -260 0 0 {name=l10 lab=p2}
C {lab_pin.sym} 20 -230 0 1 {name=l11 lab=ps}
C {lab_pin.sym} 20 -260 0 1 {name=l12 lab=vss}
T {series pair: 0.3u each} 60 -300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -260 0 0 {name=MNA2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -290 0 1 {name=l13 lab=ps}
C {lab_pin.sym} 180 -260 0 0 {name=l14 lab=y}
C {lab_pin.sym} 220 -230 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 220 -260 0 1 {name=l16 lab=vss}
T {series pair} 260 -300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -400 0 0 {name=MPA3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -430 0 1 {name=l17 lab=avdd}
C {lab_pin.sym} 380 -400 0 0 {name=l18 lab=dpb}
C {lab_pin.sym} 420 -370 0 1 {name=l19 lab=dp}
C {lab_pin.sym} 420 -400 0 1 {name=l20 lab=avdd}
T {inverter: Wp/Wn 2 for even edges} 460 -440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -260 0 0 {name=MNA3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -290 0 1 {name=l21 lab=dp}
C {lab_pin.sym} 380 -260 0 0 {name=l22 lab=dpb}
C {lab_pin.sym} 420 -230 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 420 -260 0 1 {name=l24 lab=vss}
T {inverter} 460 -300 0 0 0.15 0.15 {}

T {VREFN SELECT} 0 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MPB1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l25 lab=avdd}
C {lab_pin.sym} -20 -100 0 0 {name=l26 lab=p2}
C {lab_pin.sym} 20 -70 0 1 {name=l27 lab=dnb}
C {lab_pin.sym} 20 -100 0 1 {name=l28 lab=avdd}
T {mirror of vrefp select} 60 -140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=MPB2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -130 0 1 {name=l29 lab=avdd}
C {lab_pin.sym} 180 -100 0 0 {name=l30 lab=yb}
C {lab_pin.sym} 220 -70 0 1 {name=l31 lab=dnb}
C {lab_pin.sym} 220 -100 0 1 {name=l32 lab=avdd}
T {same as MPA1} 260 -140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 40 0 0 {name=MNB1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 10 0 1 {name=l33 lab=dnb}
C {lab_pin.sym} -20 40 0 0 {name=l34 lab=p2}
C {lab_pin.sym} 20 70 0 1 {name=l35 lab=ns}
C {lab_pin.sym} 20 40 0 1 {name=l36 lab=vss}
T {series pair} 60 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 40 0 0 {name=MNB2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 10 0 1 {name=l37 lab=ns}
C {lab_pin.sym} 180 40 0 0 {name=l38 lab=yb}
C {lab_pin.sym} 220 70 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 220 40 0 1 {name=l40 lab=vss}
T {series pair} 260 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=MPB3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 1 {name=l41 lab=avdd}
C {lab_pin.sym} 380 -100 0 0 {name=l42 lab=dnb}
C {lab_pin.sym} 420 -70 0 1 {name=l43 lab=dn}
C {lab_pin.sym} 420 -100 0 1 {name=l44 lab=avdd}
T {inverter} 460 -140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 40 0 0 {name=MNB3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 10 0 1 {name=l45 lab=dn}
C {lab_pin.sym} 380 40 0 0 {name=l46 lab=dnb}
C {lab_pin.sym} 420 70 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 420 40 0 1 {name=l48 lab=vss}
T {inverter} 460 0 0 0 0.15 0.15 {}
