v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -840 -900 0 0 0.3 0.3 {}
C {iopin.sym} -820 -840 0 0 {name=p1 lab=avdd}
C {iopin.sym} -820 -810 0 0 {name=p2 lab=vss}
C {ipin.sym} -820 -780 0 0 {name=p3 lab=pd}
C {opin.sym} -820 -750 0 0 {name=p4 lab=ib1}
C {opin.sym} -820 -720 0 0 {name=p5 lab=ib2}

T {BETA MULTIPLIER} -360 -600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -500 0 0 {name=MP1 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -530 0 0 {name=l1 lab=avdd}
C {lab_pin.sym} -320 -500 0 0 {name=l2 lab=vpb}
C {lab_pin.sym} -280 -470 0 0 {name=l3 lab=vnb}
C {lab_pin.sym} -280 -500 0 1 {name=l4 lab=avdd}
T {mirror unit; L 4u for output resistance} -360 -455 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -500 0 0 {name=MP2 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -530 0 0 {name=l5 lab=avdd}
C {lab_pin.sym} -120 -500 0 0 {name=l6 lab=vpb}
C {lab_pin.sym} -80 -470 0 0 {name=l7 lab=vpb}
C {lab_pin.sym} -80 -500 0 1 {name=l8 lab=avdd}
T {diode, matched to MP1} -160 -455 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -300 0 0 {name=MN1 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -330 0 0 {name=l9 lab=vnb}
C {lab_pin.sym} -320 -300 0 0 {name=l10 lab=vnb}
C {lab_pin.sym} -280 -270 0 0 {name=l11 lab=vss}
C {lab_pin.sym} -280 -300 0 1 {name=l12 lab=vss}
T {diode unit; near weak inversion, so I is close to n VT ln 4 / R} -360 -255 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -300 0 0 {name=MN2[3:0] l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -330 0 0 {name=l13 lab=vpb}
C {lab_pin.sym} -120 -300 0 0 {name=l14 lab=vnb}
C {lab_pin.sym} -80 -270 0 0 {name=l15 lab=nr}
C {lab_pin.sym} -80 -300 0 1 {name=l16 lab=vss}
T {4 units of MN1, K = 4} -160 -255 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} -80 -150 0 0 {name=R1 w=0.5e-6 l=72e-6 model=rppd body=vss spiceprefix=X b=3 m=1}
C {lab_pin.sym} -80 -180 0 0 {name=l17 lab=nr}
C {lab_pin.sym} -80 -120 0 0 {name=l18 lab=nrb}
T {145 kOhm in 4 legs sets 0.5 uA a branch} -160 -100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -20 0 0 {name=MN10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -50 0 0 {name=l65 lab=nrb}
C {lab_pin.sym} -120 -20 0 0 {name=l66 lab=pdb}
C {lab_pin.sym} -80 10 0 0 {name=l67 lab=vss}
C {lab_pin.sym} -80 -20 0 1 {name=l68 lab=vss}
T {minimum L cuts the leak of the long MN2 in pd; 0.7 kOhm on} -160 25 0 0 0.15 0.15 {}

T {OUTPUT MIRRORS} 100 -600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -500 0 0 {name=MP3[1:0] l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -530 0 0 {name=l19 lab=avdd}
C {lab_pin.sym} 140 -500 0 0 {name=l20 lab=vpb}
C {lab_pin.sym} 180 -470 0 0 {name=l21 lab=ib1}
C {lab_pin.sym} 180 -500 0 1 {name=l22 lab=avdd}
T {ib1, 2 units} 100 -455 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -500 0 0 {name=MP4 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -530 0 0 {name=l23 lab=avdd}
C {lab_pin.sym} 340 -500 0 0 {name=l24 lab=vpb}
C {lab_pin.sym} 380 -470 0 0 {name=l25 lab=ib2}
C {lab_pin.sym} 380 -500 0 1 {name=l26 lab=avdd}
T {ib2, 1 unit} 300 -455 0 0 0.15 0.15 {}

T {POWER-DOWN} -360 -900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -800 0 0 {name=MP5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -830 0 0 {name=l27 lab=avdd}
C {lab_pin.sym} -320 -800 0 0 {name=l28 lab=pdb}
C {lab_pin.sym} -280 -770 0 0 {name=l29 lab=vpb}
C {lab_pin.sym} -280 -800 0 1 {name=l30 lab=avdd}
T {holds every PMOS gate at avdd} -360 -755 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -800 0 0 {name=MN5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -830 0 0 {name=l31 lab=vnb}
C {lab_pin.sym} -120 -800 0 0 {name=l32 lab=pd}
C {lab_pin.sym} -80 -770 0 0 {name=l33 lab=vss}
C {lab_pin.sym} -80 -800 0 1 {name=l34 lab=vss}
T {holds every NMOS gate at vss} -160 -755 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -850 0 0 {name=MP6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -880 0 0 {name=l35 lab=avdd}
C {lab_pin.sym} 140 -850 0 0 {name=l36 lab=pd}
C {lab_pin.sym} 180 -820 0 0 {name=l37 lab=pdb}
C {lab_pin.sym} 180 -850 0 1 {name=l38 lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -750 0 0 {name=MN6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -780 0 0 {name=l39 lab=pdb}
C {lab_pin.sym} 140 -750 0 0 {name=l40 lab=pd}
C {lab_pin.sym} 180 -720 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 180 -750 0 1 {name=l42 lab=vss}
T {pdb inverter, minimum size} 100 -705 0 0 0.15 0.15 {}

T {START-UP} 140 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -250 0 0 {name=MP7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -280 0 0 {name=l43 lab=avdd}
C {lab_pin.sym} 180 -250 0 0 {name=l44 lab=pdb}
C {lab_pin.sym} 220 -220 0 0 {name=l45 lab=st}
C {lab_pin.sym} 220 -250 0 1 {name=l46 lab=avdd}
T {precharges st during pd} 140 -205 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 400 -250 0 0 {name=C1 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -280 0 0 {name=l47 lab=avdd}
C {lab_pin.sym} 400 -220 0 0 {name=l48 lab=st}
T {96 fF: st follows a supply ramp} 360 -205 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -100 0 0 {name=MN7 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -130 0 0 {name=l49 lab=st}
C {lab_pin.sym} 180 -100 0 0 {name=l50 lab=vnb}
C {lab_pin.sym} 220 -70 0 0 {name=l51 lab=stf}
C {lab_pin.sym} 220 -100 0 1 {name=l52 lab=vss}
T {clears st once vnb is up} 140 -55 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 50 0 0 {name=MN11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 20 0 0 {name=l69 lab=stf}
C {lab_pin.sym} 180 50 0 0 {name=l70 lab=pdb}
C {lab_pin.sym} 220 80 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 220 50 0 1 {name=l72 lab=vss}
T {footer; MN7 leaks with st precharged} 140 95 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -100 0 0 {name=MN8 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 0 {name=l53 lab=vpb}
C {lab_pin.sym} 380 -100 0 0 {name=l54 lab=st}
C {lab_pin.sym} 420 -70 0 0 {name=l55 lab=kick}
C {lab_pin.sym} 420 -100 0 1 {name=l56 lab=vss}
T {kick from vpb into vnb while st is high} 340 -55 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -100 0 0 {name=MN9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -130 0 0 {name=l57 lab=kick}
C {lab_pin.sym} 580 -100 0 0 {name=l58 lab=pdb}
C {lab_pin.sym} 620 -70 0 0 {name=l59 lab=vnb}
C {lab_pin.sym} 620 -100 0 1 {name=l60 lab=vss}
T {opens the kick path in pd} 540 -55 0 0 0.15 0.15 {}

T {WIRE LOAD ESTIMATE} 600 -600 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 640 -500 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 640 -530 0 0 {name=l61 lab=vpb}
C {lab_pin.sym} 640 -470 0 0 {name=l62 lab=avdd}
C {sg13g2_pr/cap_cpara.sym} 760 -500 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 760 -530 0 0 {name=l63 lab=vnb}
C {lab_pin.sym} 760 -470 0 0 {name=l64 lab=vss}
T {vpb and vnb run to every mirror} 600 -455 0 0 0.15 0.15 {}
