v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -420 -1460 0 0 0.3 0.3 {}
C {ipin.sym} -400 -1400 0 0 {name=p1 lab=avdd}
C {ipin.sym} -400 -1360 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -1320 0 0 {name=p3 lab=clk}
C {ipin.sym} -400 -1280 0 0 {name=p4 lab=run}
C {opin.sym} -380 -1240 0 0 {name=p5 lab=p1}
C {opin.sym} -380 -1200 0 0 {name=p6 lab=p1b}
C {opin.sym} -380 -1160 0 0 {name=p7 lab=p1a}
C {opin.sym} -380 -1120 0 0 {name=p8 lab=p1ab}
C {opin.sym} -380 -1080 0 0 {name=p9 lab=p2}
C {opin.sym} -380 -1040 0 0 {name=p10 lab=p2b}
C {opin.sym} -380 -1000 0 0 {name=p11 lab=p2a}
C {opin.sym} -380 -960 0 0 {name=p12 lab=p2ab}
C {opin.sym} -380 -920 0 0 {name=p13 lab=strobe}

T {CLOCK INPUT} 0 -1460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -1400 0 0 {name=MCP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -1430 0 1 {name=l1 lab=avdd}
C {lab_pin.sym} -20 -1400 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 -1370 0 1 {name=l3 lab=clkn}
C {lab_pin.sym} 20 -1400 0 1 {name=l4 lab=avdd}
T {squares up the slow clk edge} 60 -1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -1260 0 0 {name=MCN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -1290 0 1 {name=l5 lab=clkn}
C {lab_pin.sym} -20 -1260 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 20 -1230 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 -1260 0 1 {name=l8 lab=vss}
T {Wp/Wn 2} 60 -1300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -1400 0 0 {name=MCP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -1430 0 1 {name=l9 lab=avdd}
C {lab_pin.sym} 180 -1400 0 0 {name=l10 lab=clkn}
C {lab_pin.sym} 220 -1370 0 1 {name=l11 lab=clki}
C {lab_pin.sym} 220 -1400 0 1 {name=l12 lab=avdd}
T {min size, one gate load} 260 -1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -1260 0 0 {name=MCN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -1290 0 1 {name=l13 lab=clki}
C {lab_pin.sym} 180 -1260 0 0 {name=l14 lab=clkn}
C {lab_pin.sym} 220 -1230 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 220 -1260 0 1 {name=l16 lab=vss}
T {min size} 260 -1300 0 0 0.15 0.15 {}

T {RUN GATING} 0 -1160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -1100 0 0 {name=MRP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -1130 0 1 {name=l17 lab=avdd}
C {lab_pin.sym} -20 -1100 0 0 {name=l18 lab=clki}
C {lab_pin.sym} 20 -1070 0 1 {name=l19 lab=rq1n}
C {lab_pin.sym} 20 -1100 0 1 {name=l20 lab=avdd}
T {NAND rq1n: min size} 60 -1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -1100 0 0 {name=MRP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -1130 0 1 {name=l21 lab=avdd}
C {lab_pin.sym} 180 -1100 0 0 {name=l22 lab=run}
C {lab_pin.sym} 220 -1070 0 1 {name=l23 lab=rq1n}
C {lab_pin.sym} 220 -1100 0 1 {name=l24 lab=avdd}
T {NAND rq1n} 260 -1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -960 0 0 {name=MRN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -990 0 1 {name=l25 lab=rq1n}
C {lab_pin.sym} -20 -960 0 0 {name=l26 lab=clki}
C {lab_pin.sym} 20 -930 0 1 {name=l27 lab=rq1s}
C {lab_pin.sym} 20 -960 0 1 {name=l28 lab=vss}
T {NAND rq1n} 60 -1000 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -960 0 0 {name=MRN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -990 0 1 {name=l29 lab=rq1s}
C {lab_pin.sym} 180 -960 0 0 {name=l30 lab=run}
C {lab_pin.sym} 220 -930 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 220 -960 0 1 {name=l32 lab=vss}
T {NAND rq1n} 260 -1000 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -1100 0 0 {name=MRP3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -1130 0 1 {name=l33 lab=avdd}
C {lab_pin.sym} 380 -1100 0 0 {name=l34 lab=clkn}
C {lab_pin.sym} 420 -1070 0 1 {name=l35 lab=rq2n}
C {lab_pin.sym} 420 -1100 0 1 {name=l36 lab=avdd}
T {NAND rq2n: as rq1n} 460 -1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -1100 0 0 {name=MRP4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -1130 0 1 {name=l37 lab=avdd}
C {lab_pin.sym} 580 -1100 0 0 {name=l38 lab=run}
C {lab_pin.sym} 620 -1070 0 1 {name=l39 lab=rq2n}
C {lab_pin.sym} 620 -1100 0 1 {name=l40 lab=avdd}
T {NAND rq2n} 660 -1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -960 0 0 {name=MRN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -990 0 1 {name=l41 lab=rq2n}
C {lab_pin.sym} 380 -960 0 0 {name=l42 lab=clkn}
C {lab_pin.sym} 420 -930 0 1 {name=l43 lab=rq2s}
C {lab_pin.sym} 420 -960 0 1 {name=l44 lab=vss}
T {NAND rq2n} 460 -1000 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -960 0 0 {name=MRN4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -990 0 1 {name=l45 lab=rq2s}
C {lab_pin.sym} 580 -960 0 0 {name=l46 lab=run}
C {lab_pin.sym} 620 -930 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 620 -960 0 1 {name=l48 lab=vss}
T {NAND rq2n} 660 -1000 0 0 0.15 0.15 {}

T {NON-OVERLAP} 0 -860 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -800 0 0 {name=MXP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -830 0 1 {name=l49 lab=avdd}
C {lab_pin.sym} -20 -800 0 0 {name=l50 lab=rq1n}
C {lab_pin.sym} 20 -770 0 1 {name=l51 lab=x1s}
C {lab_pin.sym} 20 -800 0 1 {name=l52 lab=avdd}
T {NOR x1: series PMOS 0.6u} 60 -840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -800 0 0 {name=MXP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -830 0 1 {name=l53 lab=x1s}
C {lab_pin.sym} 180 -800 0 0 {name=l54 lab=p2}
C {lab_pin.sym} 220 -770 0 1 {name=l55 lab=x1}
C {lab_pin.sym} 220 -800 0 1 {name=l56 lab=avdd}
T {NOR x1: waits for p2 low} 260 -840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -660 0 0 {name=MXN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -690 0 1 {name=l57 lab=x1}
C {lab_pin.sym} -20 -660 0 0 {name=l58 lab=rq1n}
C {lab_pin.sym} 20 -630 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 20 -660 0 1 {name=l60 lab=vss}
T {NOR x1: min size} 60 -700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -660 0 0 {name=MXN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -690 0 1 {name=l61 lab=x1}
C {lab_pin.sym} 180 -660 0 0 {name=l62 lab=p2}
C {lab_pin.sym} 220 -630 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 220 -660 0 1 {name=l64 lab=vss}
T {NOR x1} 260 -700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -800 0 0 {name=MXP3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -830 0 1 {name=l65 lab=avdd}
C {lab_pin.sym} 380 -800 0 0 {name=l66 lab=rq2n}
C {lab_pin.sym} 420 -770 0 1 {name=l67 lab=x2s}
C {lab_pin.sym} 420 -800 0 1 {name=l68 lab=avdd}
T {NOR x2: as x1} 460 -840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -800 0 0 {name=MXP4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -830 0 1 {name=l69 lab=x2s}
C {lab_pin.sym} 580 -800 0 0 {name=l70 lab=p1}
C {lab_pin.sym} 620 -770 0 1 {name=l71 lab=x2}
C {lab_pin.sym} 620 -800 0 1 {name=l72 lab=avdd}
T {NOR x2: waits for p1 low} 660 -840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -660 0 0 {name=MXN3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -690 0 1 {name=l73 lab=x2}
C {lab_pin.sym} 380 -660 0 0 {name=l74 lab=rq2n}
C {lab_pin.sym} 420 -630 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 420 -660 0 1 {name=l76 lab=vss}
T {NOR x2} 460 -700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -660 0 0 {name=MXN4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -690 0 1 {name=l77 lab=x2}
C {lab_pin.sym} 580 -660 0 0 {name=l78 lab=p1}
C {lab_pin.sym} 620 -630 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 620 -660 0 1 {name=l80 lab=vss}
T {NOR x2} 660 -700 0 0 0.15 0.15 {}

T {DELAY CHAINS} 0 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -500 0 0 {name=MD1P[3:0] l=6u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -530 0 1 {name=l81 lab=avdd}
C {lab_pin.sym} -20 -500 0 0 {name=l82 lab=a1[3:1],x1}
C {lab_pin.sym} 20 -470 0 1 {name=l83 lab=a1[4:1]}
C {lab_pin.sym} 20 -500 0 1 {name=l84 lab=avdd}
T {L 6u: 34 to 52 ns a stage with CD1, low crowbar; W 0.6u matches the NMOS} 60 -540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -360 0 0 {name=MD1N[3:0] l=6u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -390 0 1 {name=l85 lab=a1[4:1]}
C {lab_pin.sym} -20 -360 0 0 {name=l86 lab=a1[3:1],x1}
C {lab_pin.sym} 20 -330 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 20 -360 0 1 {name=l88 lab=vss}
T {L 6u: long-channel delay} 60 -400 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 300 -430 0 0 {name=CD1[3:0] model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -460 0 0 {name=l89 lab=a1[4:1]}
C {lab_pin.sym} 300 -400 0 0 {name=l90 lab=vss}
T {about 100 fF: sets most of the stage delay} 320 -440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -500 0 0 {name=MD2P[3:0] l=6u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -530 0 1 {name=l91 lab=avdd}
C {lab_pin.sym} 580 -500 0 0 {name=l92 lab=a2[3:1],x2}
C {lab_pin.sym} 620 -470 0 1 {name=l93 lab=a2[4:1]}
C {lab_pin.sym} 620 -500 0 1 {name=l94 lab=avdd}
T {as MD1P} 660 -540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -360 0 0 {name=MD2N[3:0] l=6u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -390 0 1 {name=l95 lab=a2[4:1]}
C {lab_pin.sym} 580 -360 0 0 {name=l96 lab=a2[3:1],x2}
C {lab_pin.sym} 620 -330 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 620 -360 0 1 {name=l98 lab=vss}
T {as MD1N} 660 -400 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 900 -430 0 0 {name=CD2[3:0] model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 -460 0 0 {name=l99 lab=a2[4:1]}
C {lab_pin.sym} 900 -400 0 0 {name=l100 lab=vss}
T {as CD1} 920 -440 0 0 0.15 0.15 {}

T {P1A DRIVER} 0 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MBP1 l=1u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l101 lab=avdd}
C {lab_pin.sym} -20 -200 0 0 {name=l102 lab=a1[2]}
C {lab_pin.sym} 20 -170 0 1 {name=l103 lab=e1a}
C {lab_pin.sym} 20 -200 0 1 {name=l104 lab=avdd}
T {L 1u: limits crowbar on the slow tap} 60 -240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -60 0 0 {name=MBN1 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -90 0 1 {name=l105 lab=e1a}
C {lab_pin.sym} -20 -60 0 0 {name=l106 lab=a1[2]}
C {lab_pin.sym} 20 -30 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 20 -60 0 1 {name=l108 lab=vss}
T {L 1u} 60 -100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=MBP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=l109 lab=avdd}
C {lab_pin.sym} 180 -200 0 0 {name=l110 lab=e1a}
C {lab_pin.sym} 220 -170 0 1 {name=l111 lab=f1a}
C {lab_pin.sym} 220 -200 0 1 {name=l112 lab=avdd}
T {min size} 260 -240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -60 0 0 {name=MBN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -90 0 1 {name=l113 lab=f1a}
C {lab_pin.sym} 180 -60 0 0 {name=l114 lab=e1a}
C {lab_pin.sym} 220 -30 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 220 -60 0 1 {name=l116 lab=vss}
T {min size} 260 -100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=MBP3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=l117 lab=avdd}
C {lab_pin.sym} 380 -200 0 0 {name=l118 lab=f1a}
C {lab_pin.sym} 420 -170 0 1 {name=l119 lab=p1ab}
C {lab_pin.sym} 420 -200 0 1 {name=l120 lab=avdd}
T {100 fF load in about 1 ns} 460 -240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -60 0 0 {name=MBN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -90 0 1 {name=l121 lab=p1ab}
C {lab_pin.sym} 380 -60 0 0 {name=l122 lab=f1a}
C {lab_pin.sym} 420 -30 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 420 -60 0 1 {name=l124 lab=vss}
T {Wp/Wn 2} 460 -100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=MBP4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l125 lab=avdd}
C {lab_pin.sym} 580 -200 0 0 {name=l126 lab=p1ab}
C {lab_pin.sym} 620 -170 0 1 {name=l127 lab=p1a}
C {lab_pin.sym} 620 -200 0 1 {name=l128 lab=avdd}
T {100 fF load} 660 -240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -60 0 0 {name=MBN4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -90 0 1 {name=l129 lab=p1a}
C {lab_pin.sym} 580 -60 0 0 {name=l130 lab=p1ab}
C {lab_pin.sym} 620 -30 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 620 -60 0 1 {name=l132 lab=vss}
T {Wp/Wn 2} 660 -100 0 0 0.15 0.15 {}

T {P1 DRIVER} 0 40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=MBP5 l=1u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l133 lab=avdd}
C {lab_pin.sym} -20 100 0 0 {name=l134 lab=a1[4]}
C {lab_pin.sym} 20 130 0 1 {name=l135 lab=e1}
C {lab_pin.sym} 20 100 0 1 {name=l136 lab=avdd}
T {as p1a driver} 60 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=MBN5 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l137 lab=e1}
C {lab_pin.sym} -20 240 0 0 {name=l138 lab=a1[4]}
C {lab_pin.sym} 20 270 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 20 240 0 1 {name=l140 lab=vss}
T {L 1u} 60 200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 100 0 0 {name=MBP6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l141 lab=avdd}
C {lab_pin.sym} 180 100 0 0 {name=l142 lab=e1}
C {lab_pin.sym} 220 130 0 1 {name=l143 lab=f1}
C {lab_pin.sym} 220 100 0 1 {name=l144 lab=avdd}
T {min size} 260 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 240 0 0 {name=MBN6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 210 0 1 {name=l145 lab=f1}
C {lab_pin.sym} 180 240 0 0 {name=l146 lab=e1}
C {lab_pin.sym} 220 270 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 220 240 0 1 {name=l148 lab=vss}
T {min size} 260 200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 100 0 0 {name=MBP7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=l149 lab=avdd}
C {lab_pin.sym} 380 100 0 0 {name=l150 lab=f1}
C {lab_pin.sym} 420 130 0 1 {name=l151 lab=p1b}
C {lab_pin.sym} 420 100 0 1 {name=l152 lab=avdd}
T {100 fF load} 460 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 240 0 0 {name=MBN7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 210 0 1 {name=l153 lab=p1b}
C {lab_pin.sym} 380 240 0 0 {name=l154 lab=f1}
C {lab_pin.sym} 420 270 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 420 240 0 1 {name=l156 lab=vss}
T {Wp/Wn 2} 460 200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 100 0 0 {name=MBP8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l157 lab=avdd}
C {lab_pin.sym} 580 100 0 0 {name=l158 lab=p1b}
C {lab_pin.sym} 620 130 0 1 {name=l159 lab=p1}
C {lab_pin.sym} 620 100 0 1 {name=l160 lab=avdd}
T {100 fF load plus NOR x2} 660 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 240 0 0 {name=MBN8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 210 0 1 {name=l161 lab=p1}
C {lab_pin.sym} 580 240 0 0 {name=l162 lab=p1b}
C {lab_pin.sym} 620 270 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 620 240 0 1 {name=l164 lab=vss}
T {Wp/Wn 2} 660 200 0 0 0.15 0.15 {}

T {P2A DRIVER} 0 340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MBP9 l=1u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l165 lab=avdd}
C {lab_pin.sym} -20 400 0 0 {name=l166 lab=a2[2]}
C {lab_pin.sym} 20 430 0 1 {name=l167 lab=e2a}
C {lab_pin.sym} 20 400 0 1 {name=l168 lab=avdd}
T {as p1a driver} 60 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 540 0 0 {name=MBN9 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 510 0 1 {name=l169 lab=e2a}
C {lab_pin.sym} -20 540 0 0 {name=l170 lab=a2[2]}
C {lab_pin.sym} 20 570 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 20 540 0 1 {name=l172 lab=vss}
T {L 1u} 60 500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 400 0 0 {name=MBP10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l173 lab=avdd}
C {lab_pin.sym} 180 400 0 0 {name=l174 lab=e2a}
C {lab_pin.sym} 220 430 0 1 {name=l175 lab=f2a}
C {lab_pin.sym} 220 400 0 1 {name=l176 lab=avdd}
T {min size} 260 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 540 0 0 {name=MBN10 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 510 0 1 {name=l177 lab=f2a}
C {lab_pin.sym} 180 540 0 0 {name=l178 lab=e2a}
C {lab_pin.sym} 220 570 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 220 540 0 1 {name=l180 lab=vss}
T {min size} 260 500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 400 0 0 {name=MBP11 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l181 lab=avdd}
C {lab_pin.sym} 380 400 0 0 {name=l182 lab=f2a}
C {lab_pin.sym} 420 430 0 1 {name=l183 lab=p2ab}
C {lab_pin.sym} 420 400 0 1 {name=l184 lab=avdd}
T {100 fF load} 460 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 540 0 0 {name=MBN11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 510 0 1 {name=l185 lab=p2ab}
C {lab_pin.sym} 380 540 0 0 {name=l186 lab=f2a}
C {lab_pin.sym} 420 570 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 420 540 0 1 {name=l188 lab=vss}
T {Wp/Wn 2} 460 500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=MBP12 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l189 lab=avdd}
C {lab_pin.sym} 580 400 0 0 {name=l190 lab=p2ab}
C {lab_pin.sym} 620 430 0 1 {name=l191 lab=p2a}
C {lab_pin.sym} 620 400 0 1 {name=l192 lab=avdd}
T {100 fF load} 660 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 540 0 0 {name=MBN12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 510 0 1 {name=l193 lab=p2a}
C {lab_pin.sym} 580 540 0 0 {name=l194 lab=p2ab}
C {lab_pin.sym} 620 570 0 1 {name=l195 lab=vss}
C {lab_pin.sym} 620 540 0 1 {name=l196 lab=vss}
T {Wp/Wn 2} 660 500 0 0 0.15 0.15 {}

T {P2 DRIVER} 0 640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 700 0 0 {name=MBP13 l=1u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l197 lab=avdd}
C {lab_pin.sym} -20 700 0 0 {name=l198 lab=a2[4]}
C {lab_pin.sym} 20 730 0 1 {name=l199 lab=e2}
C {lab_pin.sym} 20 700 0 1 {name=l200 lab=avdd}
T {as p1a driver} 60 660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 840 0 0 {name=MBN13 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 810 0 1 {name=l201 lab=e2}
C {lab_pin.sym} -20 840 0 0 {name=l202 lab=a2[4]}
C {lab_pin.sym} 20 870 0 1 {name=l203 lab=vss}
C {lab_pin.sym} 20 840 0 1 {name=l204 lab=vss}
T {L 1u} 60 800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 700 0 0 {name=MBP14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 670 0 1 {name=l205 lab=avdd}
C {lab_pin.sym} 180 700 0 0 {name=l206 lab=e2}
C {lab_pin.sym} 220 730 0 1 {name=l207 lab=f2}
C {lab_pin.sym} 220 700 0 1 {name=l208 lab=avdd}
T {min size} 260 660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 840 0 0 {name=MBN14 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 810 0 1 {name=l209 lab=f2}
C {lab_pin.sym} 180 840 0 0 {name=l210 lab=e2}
C {lab_pin.sym} 220 870 0 1 {name=l211 lab=vss}
C {lab_pin.sym} 220 840 0 1 {name=l212 lab=vss}
T {min size} 260 800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 700 0 0 {name=MBP15 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 670 0 1 {name=l213 lab=avdd}
C {lab_pin.sym} 380 700 0 0 {name=l214 lab=f2}
C {lab_pin.sym} 420 730 0 1 {name=l215 lab=p2b}
C {lab_pin.sym} 420 700 0 1 {name=l216 lab=avdd}
T {100 fF load} 460 660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 840 0 0 {name=MBN15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 810 0 1 {name=l217 lab=p2b}
C {lab_pin.sym} 380 840 0 0 {name=l218 lab=f2}
C {lab_pin.sym} 420 870 0 1 {name=l219 lab=vss}
C {lab_pin.sym} 420 840 0 1 {name=l220 lab=vss}
T {Wp/Wn 2} 460 800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 700 0 0 {name=MBP16 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 670 0 1 {name=l221 lab=avdd}
C {lab_pin.sym} 580 700 0 0 {name=l222 lab=p2b}
C {lab_pin.sym} 620 730 0 1 {name=l223 lab=p2}
C {lab_pin.sym} 620 700 0 1 {name=l224 lab=avdd}
T {100 fF load plus NOR x1} 660 660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 840 0 0 {name=MBN16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 810 0 1 {name=l225 lab=p2}
C {lab_pin.sym} 580 840 0 0 {name=l226 lab=p2b}
C {lab_pin.sym} 620 870 0 1 {name=l227 lab=vss}
C {lab_pin.sym} 620 840 0 1 {name=l228 lab=vss}
T {Wp/Wn 2} 660 800 0 0 0.15 0.15 {}

T {STROBE} 0 940 0 0 0.3 0.3 {}
T {strobe = NOR(rq1n, p1b): high from the rise of p1 until clk falls. int2 has then settled in its phase-1 loop on its phase-2 result, and y changes only while the DAC selects are low.} 0 970 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1040 0 0 {name=MSP5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1010 0 1 {name=l261 lab=avdd}
C {lab_pin.sym} 780 1040 0 0 {name=l262 lab=p1b}
C {lab_pin.sym} 820 1070 0 1 {name=l263 lab=sm}
C {lab_pin.sym} 820 1040 0 1 {name=l264 lab=avdd}
T {NOR series PMOS, W 1u: fast strobe rise} 860 1000 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1160 0 0 {name=MSP6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1130 0 1 {name=l269 lab=sm}
C {lab_pin.sym} 780 1160 0 0 {name=l270 lab=rq1n}
C {lab_pin.sym} 820 1190 0 1 {name=l271 lab=strobe}
C {lab_pin.sym} 820 1160 0 1 {name=l272 lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1160 0 0 {name=MSN5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1130 0 1 {name=l265 lab=strobe}
C {lab_pin.sym} 980 1160 0 0 {name=l266 lab=rq1n}
C {lab_pin.sym} 1020 1190 0 1 {name=l267 lab=vss}
C {lab_pin.sym} 1020 1160 0 1 {name=l268 lab=vss}
T {NOR parallel NMOS} 1060 1120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1160 0 0 {name=MSN6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1130 0 1 {name=l273 lab=strobe}
C {lab_pin.sym} 1180 1160 0 0 {name=l274 lab=p1b}
C {lab_pin.sym} 1220 1190 0 1 {name=l275 lab=vss}
C {lab_pin.sym} 1220 1160 0 1 {name=l276 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 1160 0 0 {name=CW1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1400 1130 0 0 {name=l277 lab=sm}
C {lab_pin.sym} 1400 1190 0 0 {name=l278 lab=vss}
T {stack node wiring} 1440 1140 0 0 0.15 0.15 {}

T {WIRE LOAD ESTIMATES} 1100 -1460 0 0 0.3 0.3 {}
T {Every inner net carries 1 fF of wiring. The series nodes of the NAND and NOR stacks float while their upper device is off, and with junction charge alone ngspice stalls at the strobe edges.} 1100 -1430 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1100 -1300 0 0 {name=CW[15:0] model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1100 -1330 0 0 {name=l300 lab=clkn,clki,rq1n,rq1s,rq2n,rq2s,x1s,x2s,e1a,f1a,e1,f1,e2a,f2a,e2,f2}
C {lab_pin.sym} 1100 -1270 0 0 {name=l301 lab=vss}
