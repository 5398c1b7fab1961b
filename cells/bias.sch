v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: the unit currents NB and NBV, and the preset voltage VPRE.
Iu = Vgs(unit)/R: 1.5 uA at typical, scaling as 1/kr so that Icp*R of the filter holds.
VPRE = (0.30 + 0.40*k/7)*VDD, k = 4*SEL2 + 2*SEL1 + SEL0, driven only while PRE and EN are high.
EN low: mirrors off, NB = NBV = 0 V, buffer off, no current in the tap divider (with SEL low).} -300 -420 0 0 0.25 0.25 {}
C {devices/ipin.sym} -300 -260 0 0 {name=p1 lab=VDD}
C {devices/ipin.sym} -300 -240 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -300 -220 0 0 {name=p3 lab=EN}
C {devices/ipin.sym} -300 -200 0 0 {name=p4 lab=PRE}
C {devices/ipin.sym} -300 -180 0 0 {name=p5 lab=SEL0}
C {devices/ipin.sym} -300 -160 0 0 {name=p6 lab=SEL1}
C {devices/ipin.sym} -300 -140 0 0 {name=p7 lab=SEL2}
C {devices/opin.sym} -300 -120 0 0 {name=p8 lab=NB}
C {devices/opin.sym} -300 -100 0 0 {name=p9 lab=NBV}
C {devices/opin.sym} -300 -80 0 0 {name=p10 lab=VPRE}
T {Reference: NM2 is the unit device; the loop NM1-NM2 puts its Vgs across RREF, so Iu = Vgs(unit)/RREF} 0 -140 0 0 0.2 0.2 {}
C {pfet.sym} 0 0 0 0 {name=NP1 model=pmos_lvt l=80n nfin=2}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=PG}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=PG}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {mirror diode; l=80n 2 fins in all four legs} 40 50 0 0 0.15 0.15 {}
C {pfet.sym} 400 0 0 0 {name=NP2 model=pmos_lvt l=80n nfin=2}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=PG}
C {devices/lab_pin.sym} 420 30 0 1 {name=l7 lab=G}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 lab=VDD}
T {Iu into NM2} 440 50 0 0 0.15 0.15 {}
C {nfet.sym} 0 200 0 0 {name=NM1 model=nmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 170 0 1 {name=l9 lab=PG}
C {devices/lab_pin.sym} -20 200 0 0 {name=l10 lab=G}
C {devices/lab_pin.sym} 20 230 0 1 {name=l11 lab=S}
C {devices/lab_pin.sym} 20 200 0 1 {name=l12 lab=VSS}
T {slvt follower: G ~0.45 V keeps NP2 saturated at ss} 40 250 0 0 0.15 0.15 {}
C {nfet.sym} 400 200 0 0 {name=NM2 model=nmos_lvt l=80n nfin=2}
C {devices/lab_pin.sym} 420 170 0 1 {name=l13 lab=G}
C {devices/lab_pin.sym} 380 200 0 0 {name=l14 lab=S}
C {devices/lab_pin.sym} 420 230 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 420 200 0 1 {name=l16 lab=VSS}
T {the unit (lvt l=80n 2 fins) at Iu: V(S) = Vgs(Iu)} 440 250 0 0 0.15 0.15 {}
C {devices/res.sym} 800 200 0 0 {name=RREF value="\{200k*kr\}" m=1}
C {devices/lab_pin.sym} 800 170 0 0 {name=l17 lab=S}
C {devices/lab_pin.sym} 800 230 0 0 {name=l18 lab=VSS}
T {Iu = 0.30 V/(200k*kr): 1.50 uA at tt} 810 190 0 0 0.15 0.15 {}
C {devices/res.sym} 1040 200 0 0 {name=RST value="\{4Meg*kr\}" m=1}
C {devices/lab_pin.sym} 1040 170 0 0 {name=l19 lab=EN}
C {devices/lab_pin.sym} 1040 230 0 0 {name=l20 lab=G}
T {start-up: EN lifts G; EN low holds G at 0} 1050 190 0 0 0.15 0.15 {}
C {pfet.sym} 1280 0 0 0 {name=NPEN model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l22 lab=EN}
C {devices/lab_pin.sym} 1300 30 0 1 {name=l23 lab=PG}
C {devices/lab_pin.sym} 1300 0 0 1 {name=l24 lab=VDD}
T {EN low: PG to VDD, all legs off} 1320 50 0 0 0.15 0.15 {}
T {Outputs: two unit diodes on nodes of their own (pump NB, ring NBV); EN low pulls both to 0 V} 0 330 0 0 0.2 0.2 {}
C {pfet.sym} 0 450 0 0 {name=NP3 model=pmos_lvt l=80n nfin=2}
C {devices/lab_pin.sym} 20 420 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} -20 450 0 0 {name=l26 lab=PG}
C {devices/lab_pin.sym} 20 480 0 1 {name=l27 lab=NB}
C {devices/lab_pin.sym} 20 450 0 1 {name=l28 lab=VDD}
T {Iu to NB} 40 500 0 0 0.15 0.15 {}
C {nfet.sym} 0 650 0 0 {name=NDB model=nmos_lvt l=80n nfin=2}
C {devices/lab_pin.sym} 20 620 0 1 {name=l29 lab=NB}
C {devices/lab_pin.sym} -20 650 0 0 {name=l30 lab=NB}
C {devices/lab_pin.sym} 20 680 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 20 650 0 1 {name=l32 lab=VSS}
T {NB diode: the unit nmos_lvt l=80n nfin=2} 40 700 0 0 0.15 0.15 {}
C {pfet.sym} 400 450 0 0 {name=NP4 model=pmos_lvt l=80n nfin=2}
C {devices/lab_pin.sym} 420 420 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 380 450 0 0 {name=l34 lab=PG}
C {devices/lab_pin.sym} 420 480 0 1 {name=l35 lab=NBV}
C {devices/lab_pin.sym} 420 450 0 1 {name=l36 lab=VDD}
T {Iu to NBV} 440 500 0 0 0.15 0.15 {}
C {nfet.sym} 400 650 0 0 {name=NDV model=nmos_lvt l=80n nfin=2}
C {devices/lab_pin.sym} 420 620 0 1 {name=l37 lab=NBV}
C {devices/lab_pin.sym} 380 650 0 0 {name=l38 lab=NBV}
C {devices/lab_pin.sym} 420 680 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 420 650 0 1 {name=l40 lab=VSS}
T {NBV diode: the same unit} 440 700 0 0 0.15 0.15 {}
C {nfet.sym} 800 650 0 0 {name=NOB model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 820 620 0 1 {name=l41 lab=NB}
C {devices/lab_pin.sym} 780 650 0 0 {name=l42 lab=ENB}
C {devices/lab_pin.sym} 820 680 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 820 650 0 1 {name=l44 lab=VSS}
T {EN low: NB to 0 V; rvt leaks < 1 nA at 125 C} 840 700 0 0 0.15 0.15 {}
C {nfet.sym} 1200 650 0 0 {name=NOV model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 1220 620 0 1 {name=l45 lab=NBV}
C {devices/lab_pin.sym} 1180 650 0 0 {name=l46 lab=ENB}
C {devices/lab_pin.sym} 1220 680 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 1220 650 0 1 {name=l48 lab=VSS}
T {EN low: NBV to 0 V} 1240 700 0 0 0.15 0.15 {}
C {devices/res.sym} 1600 450 0 0 {name=REN value="\{10Meg*kr\}" m=1}
C {devices/lab_pin.sym} 1600 420 0 0 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 1600 480 0 0 {name=l50 lab=ENB}
T {ENB pull-up: 70 nA while EN is high} 1610 440 0 0 0.15 0.15 {}
C {nfet.sym} 1600 650 0 0 {name=NEN model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1620 620 0 1 {name=l51 lab=ENB}
C {devices/lab_pin.sym} 1580 650 0 0 {name=l52 lab=EN}
C {devices/lab_pin.sym} 1620 680 0 1 {name=l53 lab=VSS}
C {devices/lab_pin.sym} 1620 650 0 1 {name=l54 lab=VSS}
T {ENB: ratioed inverter, one device} 1640 700 0 0 0.15 0.15 {}
C {devices/res.sym} 2000 450 0 0 {name=RPE value="\{100k*kr\}" m=1}
C {devices/lab_pin.sym} 2000 420 0 0 {name=l55 lab=PRE}
C {devices/lab_pin.sym} 2000 480 0 0 {name=l56 lab=PE}
T {PE = PRE and EN: gates only, no DC load} 2010 440 0 0 0.15 0.15 {}
C {nfet.sym} 2000 650 0 0 {name=NPE model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2020 620 0 1 {name=l57 lab=PE}
C {devices/lab_pin.sym} 1980 650 0 0 {name=l58 lab=ENB}
C {devices/lab_pin.sym} 2020 680 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 2020 650 0 1 {name=l60 lab=VSS}
T {EN low: PE to 0} 2040 700 0 0 0.15 0.15 {}
T {Tap divider: legs weighted 21:21:4:8:16 to EN, VSS, SEL0, SEL1, SEL2 (full-swing CMOS at VDD),
so T = (21*EN + 4*SEL0 + 8*SEL1 + 16*SEL2)/70 = (0.30 + 0.40*k/7)*VDD; the SEL drivers are the selector.
Ratios of like resistors, so the taps hold over kr; 0.91 Meg seen at T (a few ns into the input gate).} 0 780 0 0 0.2 0.2 {}
C {devices/res.sym} 0 950 0 0 {name=RA value="\{64Meg/21*kr\}" m=1}
C {devices/lab_pin.sym} 0 920 0 0 {name=l61 lab=EN}
C {devices/lab_pin.sym} 0 980 0 0 {name=l62 lab=T}
T {21/70: the 0.30*VDD base; from EN, so EN and SEL low leave the divider idle} 10 940 0 0 0.15 0.15 {}
C {devices/res.sym} 560 950 0 0 {name=RB value="\{64Meg/21*kr\}" m=1}
C {devices/lab_pin.sym} 560 920 0 0 {name=l63 lab=T}
C {devices/lab_pin.sym} 560 980 0 0 {name=l64 lab=VSS}
T {21/70 to VSS} 570 940 0 0 0.15 0.15 {}
C {devices/res.sym} 880 950 0 0 {name=R0 value="\{16Meg*kr\}" m=1}
C {devices/lab_pin.sym} 880 920 0 0 {name=l65 lab=SEL0}
C {devices/lab_pin.sym} 880 980 0 0 {name=l66 lab=T}
T {4/70: one step, 0.40/7} 890 940 0 0 0.15 0.15 {}
C {devices/res.sym} 1200 950 0 0 {name=R1 value="\{8Meg*kr\}" m=1}
C {devices/lab_pin.sym} 1200 920 0 0 {name=l67 lab=SEL1}
C {devices/lab_pin.sym} 1200 980 0 0 {name=l68 lab=T}
T {8/70} 1210 940 0 0 0.15 0.15 {}
C {devices/res.sym} 1520 950 0 0 {name=R2 value="\{4Meg*kr\}" m=1}
C {devices/lab_pin.sym} 1520 920 0 0 {name=l69 lab=SEL2}
C {devices/lab_pin.sym} 1520 980 0 0 {name=l70 lab=T}
T {16/70} 1530 940 0 0 0.15 0.15 {}
T {Buffer: lvt pair and mirror, then a push-pull stage (NPO, NNO) with the sink switched by PE.
Input and output 0.20..0.52 V on 0.665..0.735 V; no compensation capacitor: B is the dominant pole.} 0 1080 0 0 0.2 0.2 {}
C {nfet.sym} 0 1400 0 0 {name=NI1 model=nmos_lvt l=40n nfin=8}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l71 lab=A}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l72 lab=VPRE}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l73 lab=CS}
C {devices/lab_pin.sym} 20 1400 0 1 {name=l74 lab=VSS}
T {lvt l=40n 8 fins, not slvt: CS sits lower, so B can pull NPO harder at tap 7} 40 1450 0 0 0.15 0.15 {}
C {nfet.sym} 400 1400 0 0 {name=NI2 model=nmos_lvt l=40n nfin=8}
C {devices/lab_pin.sym} 420 1370 0 1 {name=l75 lab=B}
C {devices/lab_pin.sym} 380 1400 0 0 {name=l76 lab=T}
C {devices/lab_pin.sym} 420 1430 0 1 {name=l77 lab=CS}
C {devices/lab_pin.sym} 420 1400 0 1 {name=l78 lab=VSS}
T {matched to NI1} 440 1450 0 0 0.15 0.15 {}
C {pfet.sym} 0 1220 0 0 {name=NL1 model=pmos_lvt l=80n nfin=4}
C {devices/lab_pin.sym} 20 1190 0 1 {name=l79 lab=VDD}
C {devices/lab_pin.sym} -20 1220 0 0 {name=l80 lab=A}
C {devices/lab_pin.sym} 20 1250 0 1 {name=l81 lab=A}
C {devices/lab_pin.sym} 20 1220 0 1 {name=l82 lab=VDD}
T {load 4 fins: A sits at the output stage trip, offset < 1.5 mV} 40 1270 0 0 0.15 0.15 {}
C {pfet.sym} 400 1220 0 0 {name=NL2 model=pmos_lvt l=80n nfin=4}
C {devices/lab_pin.sym} 420 1190 0 1 {name=l83 lab=VDD}
C {devices/lab_pin.sym} 380 1220 0 0 {name=l84 lab=A}
C {devices/lab_pin.sym} 420 1250 0 1 {name=l85 lab=B}
C {devices/lab_pin.sym} 420 1220 0 1 {name=l86 lab=VDD}
T {mirror to B} 440 1270 0 0 0.15 0.15 {}
C {nfet.sym} 400 1600 0 0 {name=NTL model=nmos_lvt l=80n nfin=4}
C {devices/lab_pin.sym} 420 1570 0 1 {name=l87 lab=CS}
C {devices/lab_pin.sym} 380 1600 0 0 {name=l88 lab=TB}
C {devices/lab_pin.sym} 420 1630 0 1 {name=l89 lab=VSS}
C {devices/lab_pin.sym} 420 1600 0 1 {name=l90 lab=VSS}
T {tail 4x NTD: ~8 uA} 440 1650 0 0 0.15 0.15 {}
C {nfet.sym} 0 1600 0 0 {name=NTD model=nmos_lvt l=80n nfin=1}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l91 lab=TB}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l92 lab=TB}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l93 lab=VSS}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l94 lab=VSS}
T {tail bias diode} 40 1650 0 0 0.15 0.15 {}
C {devices/res.sym} -160 1570 0 0 {name=RTD value="\{200k*kr\}" m=1}
C {devices/lab_pin.sym} -160 1540 0 0 {name=l95 lab=PRE}
C {devices/lab_pin.sym} -160 1600 0 0 {name=l96 lab=TB}
T {(PRE-Vgs)/200k: ~2 uA, only while PRE is high} -150 1560 0 0 0.15 0.15 {}
C {nfet.sym} 800 1600 0 0 {name=NTBP model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 820 1570 0 1 {name=l97 lab=TB}
C {devices/lab_pin.sym} 780 1600 0 0 {name=l98 lab=ENB}
C {devices/lab_pin.sym} 820 1630 0 1 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 820 1600 0 1 {name=l100 lab=VSS}
T {EN low: tail off} 840 1650 0 0 0.15 0.15 {}
C {pfet.sym} 800 1220 0 0 {name=NPU model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 820 1190 0 1 {name=l101 lab=VDD}
C {devices/lab_pin.sym} 780 1220 0 0 {name=l102 lab=PE}
C {devices/lab_pin.sym} 820 1250 0 1 {name=l103 lab=B}
C {devices/lab_pin.sym} 820 1220 0 1 {name=l104 lab=VDD}
T {PE low: B to VDD, NPO off} 840 1270 0 0 0.15 0.15 {}
C {pfet.sym} 1280 1220 0 0 {name=NPO model=pmos_rvt l=20n nfin=128}
C {devices/lab_pin.sym} 1300 1190 0 1 {name=l105 lab=VDD}
C {devices/lab_pin.sym} 1260 1220 0 0 {name=l106 lab=B}
C {devices/lab_pin.sym} 1300 1250 0 1 {name=l107 lab=VPRE}
C {devices/lab_pin.sym} 1300 1220 0 1 {name=l108 lab=VDD}
T {rvt 128 fins: ~500 uA at 0.7*VDD, ss; rvt for low off leakage} 1320 1270 0 0 0.15 0.15 {}
C {nfet.sym} 1280 1420 0 0 {name=NNO model=nmos_rvt l=40n nfin=40}
C {devices/lab_pin.sym} 1300 1390 0 1 {name=l109 lab=VPRE}
C {devices/lab_pin.sym} 1260 1420 0 0 {name=l110 lab=B}
C {devices/lab_pin.sym} 1300 1450 0 1 {name=l111 lab=NS}
C {devices/lab_pin.sym} 1300 1420 0 1 {name=l112 lab=VSS}
T {rvt l=40n 40 fins: trip near 0.40 V (= A), ~75 uA idle at tt, ~360 uA sink at 0.3*VDD, ss} 1320 1470 0 0 0.15 0.15 {}
C {nfet.sym} 1280 1620 0 0 {name=NSW model=nmos_lvt l=20n nfin=56}
C {devices/lab_pin.sym} 1300 1590 0 1 {name=l113 lab=NS}
C {devices/lab_pin.sym} 1260 1620 0 0 {name=l114 lab=PE}
C {devices/lab_pin.sym} 1300 1650 0 1 {name=l115 lab=VSS}
C {devices/lab_pin.sym} 1300 1620 0 1 {name=l116 lab=VSS}
T {PE low: sink off; lvt 56 fins leak as much as NPO, so idle VPRE floats mid-rail} 1320 1670 0 0 0.15 0.15 {}
C {devices/capa.sym} 2000 1250 0 0 {name=CW1 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 2000 1220 0 0 {name=l117 lab=EN}
C {devices/lab_pin.sym} 2000 1280 0 0 {name=l118 lab=VSS}
C {devices/capa.sym} 2060 1250 0 0 {name=CW2 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 2060 1220 0 0 {name=l119 lab=PRE}
C {devices/lab_pin.sym} 2060 1280 0 0 {name=l120 lab=VSS}
C {devices/capa.sym} 2120 1250 0 0 {name=CW3 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 2120 1220 0 0 {name=l121 lab=SEL0}
C {devices/lab_pin.sym} 2120 1280 0 0 {name=l122 lab=VSS}
C {devices/capa.sym} 2180 1250 0 0 {name=CW4 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 2180 1220 0 0 {name=l123 lab=SEL1}
C {devices/lab_pin.sym} 2180 1280 0 0 {name=l124 lab=VSS}
C {devices/capa.sym} 2240 1250 0 0 {name=CW5 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 2240 1220 0 0 {name=l125 lab=SEL2}
C {devices/lab_pin.sym} 2240 1280 0 0 {name=l126 lab=VSS}
C {devices/capa.sym} 2300 1250 0 0 {name=CW6 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 2300 1220 0 0 {name=l127 lab=NB}
C {devices/lab_pin.sym} 2300 1280 0 0 {name=l128 lab=VSS}
C {devices/capa.sym} 2360 1250 0 0 {name=CW7 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 2360 1220 0 0 {name=l129 lab=NBV}
C {devices/lab_pin.sym} 2360 1280 0 0 {name=l130 lab=VSS}
C {devices/capa.sym} 2420 1250 0 0 {name=CW8 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 2420 1220 0 0 {name=l131 lab=VPRE}
C {devices/lab_pin.sym} 2420 1280 0 0 {name=l132 lab=VSS}
C {devices/capa.sym} 2480 1250 0 0 {name=CW9 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 2480 1220 0 0 {name=l133 lab=PG}
C {devices/lab_pin.sym} 2480 1280 0 0 {name=l134 lab=VSS}
C {devices/capa.sym} 2540 1250 0 0 {name=CW10 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 2540 1220 0 0 {name=l135 lab=G}
C {devices/lab_pin.sym} 2540 1280 0 0 {name=l136 lab=VSS}
C {devices/capa.sym} 2000 1400 0 0 {name=CW11 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 2000 1370 0 0 {name=l137 lab=S}
C {devices/lab_pin.sym} 2000 1430 0 0 {name=l138 lab=VSS}
C {devices/capa.sym} 2060 1400 0 0 {name=CW12 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 2060 1370 0 0 {name=l139 lab=ENB}
C {devices/lab_pin.sym} 2060 1430 0 0 {name=l140 lab=VSS}
C {devices/capa.sym} 2120 1400 0 0 {name=CW13 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 2120 1370 0 0 {name=l141 lab=PE}
C {devices/lab_pin.sym} 2120 1430 0 0 {name=l142 lab=VSS}
C {devices/capa.sym} 2180 1400 0 0 {name=CW14 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 2180 1370 0 0 {name=l143 lab=T}
C {devices/lab_pin.sym} 2180 1430 0 0 {name=l144 lab=VSS}
C {devices/capa.sym} 2240 1400 0 0 {name=CW15 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 2240 1370 0 0 {name=l145 lab=A}
C {devices/lab_pin.sym} 2240 1430 0 0 {name=l146 lab=VSS}
C {devices/capa.sym} 2300 1400 0 0 {name=CW16 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 2300 1370 0 0 {name=l147 lab=B}
C {devices/lab_pin.sym} 2300 1430 0 0 {name=l148 lab=VSS}
C {devices/capa.sym} 2360 1400 0 0 {name=CW17 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 2360 1370 0 0 {name=l149 lab=CS}
C {devices/lab_pin.sym} 2360 1430 0 0 {name=l150 lab=VSS}
C {devices/capa.sym} 2420 1400 0 0 {name=CW18 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 2420 1370 0 0 {name=l151 lab=TB}
C {devices/lab_pin.sym} 2420 1430 0 0 {name=l152 lab=VSS}
C {devices/capa.sym} 2480 1400 0 0 {name=CW19 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 2480 1370 0 0 {name=l153 lab=NS}
C {devices/lab_pin.sym} 2480 1430 0 0 {name=l154 lab=VSS}
T {wire load: {cw} on every net but the supplies} 2000 1560 0 0 0.15 0.15 {}
