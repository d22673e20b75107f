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
C {opin.sym} -380 -920 0 0 {name=p13 lab=hold}
C {opin.sym} -380 -880 0 0 {name=p14 lab=holdb}
C {opin.sym} -380 -840 0 0 {name=p15 lab=strobe}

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
T {min size, three gate loads} 260 -1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -1260 0 0 {name=MCN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -1290 0 1 {name=l13 lab=clki}
C {lab_pin.sym} 180 -1260 0 0 {name=l14 lab=clkn}
C {lab_pin.sym} 220 -1230 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 220 -1260 0 1 {name=l16 lab=vss}
T {min size} 260 -1300 0 0 0.15 0.15 {}

T {PHASE REQUESTS} 0 -1160 0 0 0.3 0.3 {}
T {p1ab = NAND(clki, run, hold) and p2ab = NAND(clkn, run, hl): a phase starts only once the hold gate has reached the state it needs (hold high for phase 1, hl high, that is hold low, for phase 2).} 0 -1130 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -1040 0 0 {name=MNP1[1:0] l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -1070 0 1 {name=l17 lab=avdd}
C {lab_pin.sym} -20 -1040 0 0 {name=l18 lab=clki,clkn}
C {lab_pin.sym} 20 -1010 0 1 {name=l19 lab=p1ab,p2ab}
C {lab_pin.sym} 20 -1040 0 1 {name=l20 lab=avdd}
T {parallel PMOS, W 0.6u: 100 fF phase net} 60 -1080 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -1040 0 0 {name=MNP2[1:0] l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -1070 0 1 {name=l21 lab=avdd}
C {lab_pin.sym} 180 -1040 0 0 {name=l22 lab=run}
C {lab_pin.sym} 220 -1010 0 1 {name=l23 lab=p1ab,p2ab}
C {lab_pin.sym} 220 -1040 0 1 {name=l24 lab=avdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -1040 0 0 {name=MNP3[1:0] l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -1070 0 1 {name=l25 lab=avdd}
C {lab_pin.sym} 380 -1040 0 0 {name=l26 lab=hold,hl}
C {lab_pin.sym} 420 -1010 0 1 {name=l27 lab=p1ab,p2ab}
C {lab_pin.sym} 420 -1040 0 1 {name=l28 lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -900 0 0 {name=MNN1[1:0] l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -930 0 1 {name=l29 lab=p1ab,p2ab}
C {lab_pin.sym} -20 -900 0 0 {name=l30 lab=clki,clkn}
C {lab_pin.sym} 20 -870 0 1 {name=l31 lab=a1,a2}
C {lab_pin.sym} 20 -900 0 1 {name=l32 lab=vss}
T {series NMOS, W 0.6u: three in a stack} 60 -940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -900 0 0 {name=MNN2[1:0] l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -930 0 1 {name=l33 lab=a1,a2}
C {lab_pin.sym} 180 -900 0 0 {name=l34 lab=run}
C {lab_pin.sym} 220 -870 0 1 {name=l35 lab=b1,b2}
C {lab_pin.sym} 220 -900 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -900 0 0 {name=MNN3[1:0] l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -930 0 1 {name=l37 lab=b1,b2}
C {lab_pin.sym} 380 -900 0 0 {name=l38 lab=hold,hl}
C {lab_pin.sym} 420 -870 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 420 -900 0 1 {name=l40 lab=vss}

T {PHASE DRIVERS} 0 -760 0 0 0.3 0.3 {}
T {p1b = NOR(p1a, d1b), with d1b p1a through two slow inverters: p1 rises one stage after p1a, and falls about 2 ns after it at typical with 100 fF on each phase net, so p1a opens first at the end of the phase. p2 follows p2a the same way.} 0 -730 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -640 0 0 {name=MOP[4:0] l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -670 0 1 {name=l41 lab=avdd}
C {lab_pin.sym} -20 -640 0 0 {name=l42 lab=p1ab,p1b,p2ab,p2b,holdb}
C {lab_pin.sym} 20 -610 0 1 {name=l43 lab=p1a,p1,p2a,p2,hold}
C {lab_pin.sym} 20 -640 0 1 {name=l44 lab=avdd}
T {100 fF phase net in about 0.3 ns} 60 -680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -500 0 0 {name=MON[4:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -530 0 1 {name=l45 lab=p1a,p1,p2a,p2,hold}
C {lab_pin.sym} -20 -500 0 0 {name=l46 lab=p1ab,p1b,p2ab,p2b,holdb}
C {lab_pin.sym} 20 -470 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 20 -500 0 1 {name=l48 lab=vss}
T {Wp/Wn 2} 60 -540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -640 0 0 {name=MDP[3:0] l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -670 0 1 {name=l49 lab=avdd}
C {lab_pin.sym} 380 -640 0 0 {name=l50 lab=p1a,d1a,p2a,d2a}
C {lab_pin.sym} 420 -610 0 1 {name=l51 lab=d1a,d1b,d2a,d2b}
C {lab_pin.sym} 420 -640 0 1 {name=l52 lab=avdd}
T {L 0.5u: about 0.7 ns a stage, sets the advance} 460 -680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -500 0 0 {name=MDN[3:0] l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -530 0 1 {name=l53 lab=d1a,d1b,d2a,d2b}
C {lab_pin.sym} 380 -500 0 0 {name=l54 lab=p1a,d1a,p2a,d2a}
C {lab_pin.sym} 420 -470 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 420 -500 0 1 {name=l56 lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 800 -640 0 0 {name=MQP1[1:0] l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -670 0 1 {name=l141 lab=avdd}
C {lab_pin.sym} 780 -640 0 0 {name=l142 lab=p1a,p2a}
C {lab_pin.sym} 820 -610 0 1 {name=l143 lab=q1,q2}
C {lab_pin.sym} 820 -640 0 1 {name=l144 lab=avdd}
T {NOR p1b, p2b: series PMOS W 1.2u, 100 fF} 860 -680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -640 0 0 {name=MQP2[1:0] l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -670 0 1 {name=l145 lab=q1,q2}
C {lab_pin.sym} 980 -640 0 0 {name=l146 lab=d1b,d2b}
C {lab_pin.sym} 1020 -610 0 1 {name=l147 lab=p1b,p2b}
C {lab_pin.sym} 1020 -640 0 1 {name=l148 lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -500 0 0 {name=MQN1[1:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -530 0 1 {name=l149 lab=p1b,p2b}
C {lab_pin.sym} 780 -500 0 0 {name=l150 lab=p1a,p2a}
C {lab_pin.sym} 820 -470 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 820 -500 0 1 {name=l152 lab=vss}
T {parallel NMOS} 860 -540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -500 0 0 {name=MQN2[1:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -530 0 1 {name=l153 lab=p1b,p2b}
C {lab_pin.sym} 980 -500 0 0 {name=l154 lab=d1b,d2b}
C {lab_pin.sym} 1020 -470 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 1020 -500 0 1 {name=l156 lab=vss}

T {STROBE} 0 -380 0 0 0.3 0.3 {}
T {strobe = NOR(rq1n, p1b), with rq1n = NAND(clki, run): high from the rise of p1 until clk falls, so the comparator is reset before p1a opens.} 0 -350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -260 0 0 {name=MRP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -290 0 1 {name=l57 lab=avdd}
C {lab_pin.sym} -20 -260 0 0 {name=l58 lab=clki}
C {lab_pin.sym} 20 -230 0 1 {name=l59 lab=rq1n}
C {lab_pin.sym} 20 -260 0 1 {name=l60 lab=avdd}
T {NAND rq1n: min size} 60 -300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -260 0 0 {name=MRP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -290 0 1 {name=l61 lab=avdd}
C {lab_pin.sym} 180 -260 0 0 {name=l62 lab=run}
C {lab_pin.sym} 220 -230 0 1 {name=l63 lab=rq1n}
C {lab_pin.sym} 220 -260 0 1 {name=l64 lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -120 0 0 {name=MRN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -150 0 1 {name=l65 lab=rq1n}
C {lab_pin.sym} -20 -120 0 0 {name=l66 lab=clki}
C {lab_pin.sym} 20 -90 0 1 {name=l67 lab=rq1s}
C {lab_pin.sym} 20 -120 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -120 0 0 {name=MRN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -150 0 1 {name=l69 lab=rq1s}
C {lab_pin.sym} 180 -120 0 0 {name=l70 lab=run}
C {lab_pin.sym} 220 -90 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 220 -120 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -260 0 0 {name=MSP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -290 0 1 {name=l73 lab=avdd}
C {lab_pin.sym} 380 -260 0 0 {name=l74 lab=p1b}
C {lab_pin.sym} 420 -230 0 1 {name=l75 lab=sm}
C {lab_pin.sym} 420 -260 0 1 {name=l76 lab=avdd}
T {NOR series PMOS, W 1u: fast strobe rise} 460 -300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -260 0 0 {name=MSP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -290 0 1 {name=l77 lab=sm}
C {lab_pin.sym} 580 -260 0 0 {name=l78 lab=rq1n}
C {lab_pin.sym} 620 -230 0 1 {name=l79 lab=strobe}
C {lab_pin.sym} 620 -260 0 1 {name=l80 lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -120 0 0 {name=MSN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -150 0 1 {name=l81 lab=strobe}
C {lab_pin.sym} 380 -120 0 0 {name=l82 lab=rq1n}
C {lab_pin.sym} 420 -90 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 420 -120 0 1 {name=l84 lab=vss}
T {NOR parallel NMOS} 460 -160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -120 0 0 {name=MSN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -150 0 1 {name=l85 lab=strobe}
C {lab_pin.sym} 580 -120 0 0 {name=l86 lab=p1b}
C {lab_pin.sym} 620 -90 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 620 -120 0 1 {name=l88 lab=vss}

T {SETTLING DELAY} 0 20 0 0 0.3 0.3 {}
T {p1l follows p1 through two long-channel inverters, each loaded by the next one's gate, and three shorter ones. Op-amp 1 settles the kick of int2's sampling switch on v1 in that time, before hold opens and C3 keeps the input error. The shorter stages sharpen the slow ramp step by step, because a ramp of many ns straight into a minimum gate made ngspice take one long step across the gate's switching and stop. MFN and MFP reset the chain within a gate delay as p1 rises, so the delay ramps only after the falling clock edge and the rising edge gets no second cluster of time points 20 ns late.} 0 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 140 0 0 {name=MTP[1:0] l=6u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 110 0 1 {name=l89 lab=avdd}
C {lab_pin.sym} -20 140 0 0 {name=l90 lab=p1,t1}
C {lab_pin.sym} 20 170 0 1 {name=l91 lab=t1,t2}
C {lab_pin.sym} 20 140 0 1 {name=l92 lab=avdd}
T {L 6u: a few ns a stage on the next gate} 60 100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 280 0 0 {name=MTN[1:0] l=6u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 250 0 1 {name=l93 lab=t1,t2}
C {lab_pin.sym} -20 280 0 0 {name=l94 lab=p1,t1}
C {lab_pin.sym} 20 310 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 20 280 0 1 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 140 0 0 {name=MKP1 l=1.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 110 0 1 {name=l900 lab=avdd}
C {lab_pin.sym} 180 140 0 0 {name=l901 lab=t2}
C {lab_pin.sym} 220 170 0 1 {name=l902 lab=t3}
C {lab_pin.sym} 220 140 0 1 {name=l903 lab=avdd}
T {L 1.5u: first taper} 260 100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 280 0 0 {name=MKN1 l=1.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 250 0 1 {name=l904 lab=t3}
C {lab_pin.sym} 180 280 0 0 {name=l905 lab=t2}
C {lab_pin.sym} 220 310 0 1 {name=l906 lab=vss}
C {lab_pin.sym} 220 280 0 1 {name=l907 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 140 0 0 {name=MKP2 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 110 0 1 {name=l908 lab=avdd}
C {lab_pin.sym} 380 140 0 0 {name=l909 lab=t3}
C {lab_pin.sym} 420 170 0 1 {name=l910 lab=t4}
C {lab_pin.sym} 420 140 0 1 {name=l911 lab=avdd}
T {L 0.5u} 460 100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 280 0 0 {name=MKN2 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 250 0 1 {name=l912 lab=t4}
C {lab_pin.sym} 380 280 0 0 {name=l913 lab=t3}
C {lab_pin.sym} 420 310 0 1 {name=l914 lab=vss}
C {lab_pin.sym} 420 280 0 1 {name=l915 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 140 0 0 {name=MKP3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 110 0 1 {name=l916 lab=avdd}
C {lab_pin.sym} 580 140 0 0 {name=l917 lab=t4}
C {lab_pin.sym} 620 170 0 1 {name=l918 lab=p1l}
C {lab_pin.sym} 620 140 0 1 {name=l919 lab=avdd}
T {min size} 660 100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 280 0 0 {name=MKN3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 250 0 1 {name=l920 lab=p1l}
C {lab_pin.sym} 580 280 0 0 {name=l921 lab=t4}
C {lab_pin.sym} 620 310 0 1 {name=l922 lab=vss}
C {lab_pin.sym} 620 280 0 1 {name=l923 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 280 0 0 {name=MFN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 250 0 1 {name=l924 lab=t1}
C {lab_pin.sym} 780 280 0 0 {name=l925 lab=p1}
C {lab_pin.sym} 820 310 0 1 {name=l926 lab=vss}
C {lab_pin.sym} 820 280 0 1 {name=l927 lab=vss}
T {reset of t1 as p1 rises} 860 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 140 0 0 {name=MFP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 110 0 1 {name=l928 lab=avdd}
C {lab_pin.sym} 780 140 0 0 {name=l929 lab=t1}
C {lab_pin.sym} 820 170 0 1 {name=l930 lab=t2}
C {lab_pin.sym} 820 140 0 1 {name=l931 lab=avdd}
T {reset of t2} 860 100 0 0 0.15 0.15 {}

T {HOLD GATE} 0 400 0 0 0.3 0.3 {}
T {holdb = NAND(an, p2ab, p2l, run), with an = NAND(clkn, run, p1l). hold falls in phase 2 once p1l has risen, and rises only once p2a and p2 are both low. With run low, hold stays low, so pd opens Ci's switch to inn as the sequencer clears run.} 0 430 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=MEP[2:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l115 lab=avdd}
C {lab_pin.sym} -20 520 0 0 {name=l116 lab=clkn,run,p1l}
C {lab_pin.sym} 20 550 0 1 {name=l117 lab=an}
C {lab_pin.sym} 20 520 0 1 {name=l118 lab=avdd}
T {NAND an: parallel PMOS, min size} 60 480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 660 0 0 {name=MEN[2:0] l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l119 lab=an,e1,e2}
C {lab_pin.sym} -20 660 0 0 {name=l120 lab=clkn,run,p1l}
C {lab_pin.sym} 20 690 0 1 {name=l121 lab=e1,e2,vss}
C {lab_pin.sym} 20 660 0 1 {name=l122 lab=vss}
T {series NMOS, W 0.45u} 60 620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 520 0 0 {name=MGP[3:0] l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 490 0 1 {name=l123 lab=avdd}
C {lab_pin.sym} 380 520 0 0 {name=l124 lab=an,p2ab,p2l,run}
C {lab_pin.sym} 420 550 0 1 {name=l125 lab=holdb}
C {lab_pin.sym} 420 520 0 1 {name=l126 lab=avdd}
T {NAND holdb: parallel PMOS drive 100 fF} 460 480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 660 0 0 {name=MGN[3:0] l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 630 0 1 {name=l127 lab=holdb,g1,g2,g3}
C {lab_pin.sym} 380 660 0 0 {name=l128 lab=an,p2ab,p2l,run}
C {lab_pin.sym} 420 690 0 1 {name=l129 lab=g1,g2,g3,vss}
C {lab_pin.sym} 420 660 0 1 {name=l130 lab=vss}
T {four in a stack, W 0.8u} 460 620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 520 0 0 {name=MLP[1:0] l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 490 0 1 {name=l131 lab=avdd}
C {lab_pin.sym} 780 520 0 0 {name=l132 lab=hold,p2}
C {lab_pin.sym} 820 550 0 1 {name=l133 lab=hl,p2l}
C {lab_pin.sym} 820 520 0 1 {name=l134 lab=avdd}
T {L 1u: hold settles 1 ns or more before p2 moves, and p2 before hold, with 100 fF on each phase net} 860 480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 660 0 0 {name=MLN[1:0] l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 630 0 1 {name=l135 lab=hl,p2l}
C {lab_pin.sym} 780 660 0 0 {name=l136 lab=hold,p2}
C {lab_pin.sym} 820 690 0 1 {name=l137 lab=vss}
C {lab_pin.sym} 820 660 0 1 {name=l138 lab=vss}

T {WIRE LOAD ESTIMATES} 1100 -1460 0 0 0.3 0.3 {}
T {Every inner net carries 1 fF of wiring. The series nodes of the NAND and NOR stacks float while their upper device is off, and with junction charge alone ngspice stalls at the phase edges.} 1100 -1430 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1100 -1300 0 0 {name=CW[27:0] model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1100 -1330 0 0 {name=l139 lab=clkn,clki,rq1n,rq1s,sm,a1,a2,b1,b2,d1a,d1b,d2a,d2b,an,e1,e2,g1,g2,g3,hl,p2l,p1l,q1,q2,t1,t2,t3,t4}
C {lab_pin.sym} 1100 -1270 0 0 {name=l140 lab=vss}
