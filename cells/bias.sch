v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: the unit currents NB and NBV, and the preset voltage VPRE.
Iu = Vgs(unit)/R: 1.5 uA at typical, scaling as 1/kr so that Icp*R of the filter holds.
NBV is filtered (RF, CF: 200 Hz) for the ring; bypassed while PRE is high, for ~70 ns after EN rises, and while EN is low.
VPRE = (0.30 + 0.40*k/7)*VDD, k = 4*SEL2 + 2*SEL1 + SEL0, driven only while PRE and EN are high.
EN low: mirrors off, NB = NBV = 0 V, buffer off, no current in the tap divider (with SEL low).} -300 -520 0 0 0.25 0.25 {}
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
T {Reference: NM2 is four unit devices; the loop NM1-NM2 puts Vgs(unit at Iu) across RREF, so 4 Iu = Vgs/RREF.} 0 -140 0 0 0.2 0.2 {}
C {pfet.sym} 0 0 0 0 {name=NP1 model=pmos_lvt l=80n nfin=8}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=PG}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=PG}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {mirror diode: 4 units (6 uA at tt), 4x the first cut, for lower flicker on PG} 40 50 0 0 0.15 0.15 {}
C {pfet.sym} 440 0 0 0 {name=NP2 model=pmos_lvt l=80n nfin=8}
C {devices/lab_pin.sym} 460 -30 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 420 0 0 0 {name=l6 lab=PG}
C {devices/lab_pin.sym} 460 30 0 1 {name=l7 lab=G}
C {devices/lab_pin.sym} 460 0 0 1 {name=l8 lab=VDD}
T {4 Iu into NM2} 480 50 0 0 0.15 0.15 {}
C {nfet.sym} 880 0 0 0 {name=NM1 model=nmos_slvt l=20n nfin=8}
C {devices/lab_pin.sym} 900 -30 0 1 {name=l9 lab=PG}
C {devices/lab_pin.sym} 860 0 0 0 {name=l10 lab=G}
C {devices/lab_pin.sym} 900 30 0 1 {name=l11 lab=S}
C {devices/lab_pin.sym} 900 0 0 1 {name=l12 lab=VSS}
T {slvt follower: G ~0.45 V keeps NP2 saturated at ss; 8 fins for 4 Iu} 920 50 0 0 0.15 0.15 {}
C {nfet.sym} 1320 0 0 0 {name=NM2 model=nmos_lvt l=80n nfin=8}
C {devices/lab_pin.sym} 1340 -30 0 1 {name=l13 lab=G}
C {devices/lab_pin.sym} 1300 0 0 0 {name=l14 lab=S}
C {devices/lab_pin.sym} 1340 30 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 1340 0 0 1 {name=l16 lab=VSS}
T {four units (lvt l=80n 8 fins) at 4 Iu: V(S) = Vgs(unit at Iu)} 1360 50 0 0 0.15 0.15 {}
C {devices/res.sym} 1760 0 0 0 {name=RREF value="\{50k*kr\}" m=1}
C {devices/lab_pin.sym} 1760 -30 0 0 {name=l17 lab=S}
C {devices/lab_pin.sym} 1760 30 0 0 {name=l18 lab=VSS}
T {4 Iu = Vgs/(50k*kr): Iu = 1.5 uA at tt} 1770 -10 0 0 0.15 0.15 {}
C {devices/res.sym} 2200 0 0 0 {name=RST value="\{4Meg*kr\}" m=1}
C {devices/lab_pin.sym} 2200 -30 0 0 {name=l19 lab=EN}
C {devices/lab_pin.sym} 2200 30 0 0 {name=l20 lab=G}
T {start-up: EN lifts G; EN low holds G at 0} 2210 -10 0 0 0.15 0.15 {}
C {pfet.sym} 0 220 0 0 {name=NPEN model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 190 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} -20 220 0 0 {name=l22 lab=EN}
C {devices/lab_pin.sym} 20 250 0 1 {name=l23 lab=PG}
C {devices/lab_pin.sym} 20 220 0 1 {name=l24 lab=VDD}
T {EN low: PG to VDD, all legs off} 40 270 0 0 0.15 0.15 {}
T {Outputs: NB, the unit diode (pump); NVD, four units, filtered by RF-CF into NBV (ring). EN low pulls NB and NVD to 0 V.} 0 560 0 0 0.2 0.2 {}
C {pfet.sym} 0 700 0 0 {name=NP3 model=pmos_lvt l=80n nfin=2}
C {devices/lab_pin.sym} 20 670 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} -20 700 0 0 {name=l26 lab=PG}
C {devices/lab_pin.sym} 20 730 0 1 {name=l27 lab=NB}
C {devices/lab_pin.sym} 20 700 0 1 {name=l28 lab=VDD}
T {Iu to NB (1/4 of NP1)} 40 750 0 0 0.15 0.15 {}
C {nfet.sym} 440 700 0 0 {name=NDB model=nmos_lvt l=80n nfin=2}
C {devices/lab_pin.sym} 460 670 0 1 {name=l29 lab=NB}
C {devices/lab_pin.sym} 420 700 0 0 {name=l30 lab=NB}
C {devices/lab_pin.sym} 460 730 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 460 700 0 1 {name=l32 lab=VSS}
T {NB diode: the unit nmos_lvt l=80n nfin=2} 480 750 0 0 0.15 0.15 {}
C {nfet.sym} 880 700 0 0 {name=NOB model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 900 670 0 1 {name=l33 lab=NB}
C {devices/lab_pin.sym} 860 700 0 0 {name=l34 lab=ENB}
C {devices/lab_pin.sym} 900 730 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 900 700 0 1 {name=l36 lab=VSS}
T {EN low: NB to 0 V; rvt leaks < 1 nA at 125 C} 920 750 0 0 0.15 0.15 {}
C {pfet.sym} 1320 700 0 0 {name=NP4 model=pmos_lvt l=80n nfin=8}
C {devices/lab_pin.sym} 1340 670 0 1 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 1300 700 0 0 {name=l38 lab=PG}
C {devices/lab_pin.sym} 1340 730 0 1 {name=l39 lab=NVD}
C {devices/lab_pin.sym} 1340 700 0 1 {name=l40 lab=VDD}
T {4 Iu to NVD} 1360 750 0 0 0.15 0.15 {}
C {nfet.sym} 1760 700 0 0 {name=NDV model=nmos_lvt l=80n nfin=8}
C {devices/lab_pin.sym} 1780 670 0 1 {name=l41 lab=NVD}
C {devices/lab_pin.sym} 1740 700 0 0 {name=l42 lab=NVD}
C {devices/lab_pin.sym} 1780 730 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 1780 700 0 1 {name=l44 lab=VSS}
T {NBV diode: four units at 4 Iu, same Vgs as one, half the noise voltage} 1800 750 0 0 0.15 0.15 {}
C {nfet.sym} 2200 700 0 0 {name=NOV model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 2220 670 0 1 {name=l45 lab=NVD}
C {devices/lab_pin.sym} 2180 700 0 0 {name=l46 lab=ENB}
C {devices/lab_pin.sym} 2220 730 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 2220 700 0 1 {name=l48 lab=VSS}
T {EN low: NVD to 0 V, and NBV with it through NS1} 2240 750 0 0 0.15 0.15 {}
C {devices/res.sym} 0 920 0 0 {name=RF value="\{80Meg*kr\}" m=1}
C {devices/lab_pin.sym} 0 890 0 0 {name=l49 lab=NVD}
C {devices/lab_pin.sym} 0 950 0 0 {name=l50 lab=NBV}
T {NBV filter: 200 Hz with CF; noise at 1 MHz sqrt(4kT/R)/(2 pi f C) = 0.23 nV/rtHz at tt} 10 910 0 0 0.15 0.15 {}
C {devices/capa.sym} 440 920 0 0 {name=CF value="\{10p*kc\}" m=1}
C {devices/lab_pin.sym} 440 890 0 0 {name=l51 lab=NBV}
C {devices/lab_pin.sym} 440 950 0 0 {name=l52 lab=VSS}
T {R*C^2 sets the noise far above the corner; 10p keeps the start-up charge small} 450 910 0 0 0.15 0.15 {}
C {nfet.sym} 880 920 0 0 {name=NS1 model=nmos_lvt l=20n nfin=5}
C {devices/lab_pin.sym} 900 890 0 1 {name=l53 lab=NVD}
C {devices/lab_pin.sym} 860 920 0 0 {name=l54 lab=BY1}
C {devices/lab_pin.sym} 900 950 0 1 {name=l55 lab=NBV}
C {devices/lab_pin.sym} 900 920 0 1 {name=l56 lab=VSS}
T {bypass of RF (PRE, start window, EN low), N half; 5 fins: off, each fin leaks 0.16-0.42 pA from NBV (GIDL, gate edge) through RF} 920 970 0 0 0.15 0.15 {}
T {Bypass, P half: off, its gate at VDD leaks 0.007-0.03 pA a fin into NBV, against the N half's pull out of it;
5 + 64 fins keep the two within 1 pA of each other at every corner (NBV within 0.1 mV of NVD in lock, bias-15).} 0 1040 0 0 0.2 0.2 {}
C {pfet.sym} 0 1140 0 0 {name=NS1P model=pmos_lvt l=20n nfin=64}
C {devices/lab_pin.sym} 20 1110 0 1 {name=l367 lab=NBV}
C {devices/lab_pin.sym} -20 1140 0 0 {name=l368 lab=BY1B}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l369 lab=NVD}
C {devices/lab_pin.sym} 20 1140 0 1 {name=l370 lab=VDD}
T {bypass, P half: carries the bypass near NVD, where the N half has 0.4 V of drive} 40 1190 0 0 0.15 0.15 {}
C {pfet.sym} 440 1140 0 0 {name=NBI1 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 460 1110 0 1 {name=l371 lab=VDD}
C {devices/lab_pin.sym} 420 1140 0 0 {name=l372 lab=BY1}
C {devices/lab_pin.sym} 460 1170 0 1 {name=l373 lab=BY1B}
C {devices/lab_pin.sym} 460 1140 0 1 {name=l374 lab=VDD}
T {BY1B = not(BY1)} 480 1190 0 0 0.15 0.15 {}
C {nfet.sym} 880 1140 0 0 {name=NBI2 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 900 1110 0 1 {name=l375 lab=BY1B}
C {devices/lab_pin.sym} 860 1140 0 0 {name=l376 lab=BY1}
C {devices/lab_pin.sym} 900 1170 0 1 {name=l377 lab=VSS}
C {devices/lab_pin.sym} 900 1140 0 1 {name=l378 lab=VSS}
T {BY1B inverter} 920 1190 0 0 0.15 0.15 {}
T {Fast leg, on while bypassed: 256 units into NVD at the unit's density, so CF charges in ~15 ns and NVD holds its level.
Switches on the drains, so each leg's current is set by its gate alone; off, the middle nodes are pulled so that the switches see -0.25 V.} 0 1260 0 0 0.2 0.2 {}
C {pfet.sym} 0 1400 0 0 {name=NPF model=pmos_lvt l=80n nfin=512}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l57 lab=VDD}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l58 lab=GP}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l59 lab=PD}
C {devices/lab_pin.sym} 20 1400 0 1 {name=l60 lab=VDD}
T {fast leg: 256 units from PG, 384 uA at tt, charges CF in ~15 ns} 40 1450 0 0 0.15 0.15 {}
C {pfet.sym} 440 1400 0 0 {name=NPFD model=pmos_slvt l=20n nfin=128}
C {devices/lab_pin.sym} 460 1370 0 1 {name=l61 lab=PD}
C {devices/lab_pin.sym} 420 1400 0 0 {name=l62 lab=BYDB}
C {devices/lab_pin.sym} 460 1430 0 1 {name=l63 lab=NVD}
C {devices/lab_pin.sym} 460 1400 0 1 {name=l64 lab=VDD}
T {drain switch: NPF current set by Vsg alone; stacked with NPF when off} 480 1450 0 0 0.15 0.15 {}
C {nfet.sym} 880 1400 0 0 {name=NPDD model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 900 1370 0 1 {name=l65 lab=PD}
C {devices/lab_pin.sym} 860 1400 0 0 {name=l66 lab=BYDB}
C {devices/lab_pin.sym} 900 1430 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 900 1400 0 1 {name=l68 lab=VSS}
T {fast leg off: PD to 0, so NPFD sees Vgs = -0.25 V and leaks nothing into NVD} 920 1450 0 0 0.15 0.15 {}
C {pfet.sym} 1320 1400 0 0 {name=NPGU model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1340 1370 0 1 {name=l69 lab=VDD}
C {devices/lab_pin.sym} 1300 1400 0 0 {name=l70 lab=BYD}
C {devices/lab_pin.sym} 1340 1430 0 1 {name=l71 lab=GP}
C {devices/lab_pin.sym} 1340 1400 0 1 {name=l72 lab=VDD}
T {fast leg off: GP to VDD, NPF off} 1360 1450 0 0 0.15 0.15 {}
C {pfet.sym} 1760 1400 0 0 {name=NPGP model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1780 1370 0 1 {name=l73 lab=PG}
C {devices/lab_pin.sym} 1740 1400 0 0 {name=l74 lab=BYDB}
C {devices/lab_pin.sym} 1780 1430 0 1 {name=l75 lab=GP}
C {devices/lab_pin.sym} 1780 1400 0 1 {name=l76 lab=VDD}
T {GP to PG while the fast leg is on} 1800 1450 0 0 0.15 0.15 {}
C {nfet.sym} 2200 1400 0 0 {name=NPGN model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 2220 1370 0 1 {name=l77 lab=GP}
C {devices/lab_pin.sym} 2180 1400 0 0 {name=l78 lab=BYD}
C {devices/lab_pin.sym} 2220 1430 0 1 {name=l79 lab=PG}
C {devices/lab_pin.sym} 2220 1400 0 1 {name=l80 lab=VSS}
T {with NPGP: PG passed at every corner} 2240 1450 0 0 0.15 0.15 {}
C {nfet.sym} 0 1620 0 0 {name=NDF model=nmos_lvt l=80n nfin=512}
C {devices/lab_pin.sym} 20 1590 0 1 {name=l81 lab=ND}
C {devices/lab_pin.sym} -20 1620 0 0 {name=l82 lab=GF}
C {devices/lab_pin.sym} 20 1650 0 1 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 20 1620 0 1 {name=l84 lab=VSS}
T {fast leg diode: 256 units, same density as NDV, so NVD keeps its level} 40 1670 0 0 0.15 0.15 {}
C {nfet.sym} 440 1620 0 0 {name=NDFD model=nmos_slvt l=20n nfin=128}
C {devices/lab_pin.sym} 460 1590 0 1 {name=l85 lab=NVD}
C {devices/lab_pin.sym} 420 1620 0 0 {name=l86 lab=BYD}
C {devices/lab_pin.sym} 460 1650 0 1 {name=l87 lab=ND}
C {devices/lab_pin.sym} 460 1620 0 1 {name=l88 lab=VSS}
T {drain switch: stacked with NDF when off (no leak from NVD)} 480 1670 0 0 0.15 0.15 {}
C {pfet.sym} 880 1620 0 0 {name=NNDU model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 900 1590 0 1 {name=l89 lab=VDD}
C {devices/lab_pin.sym} 860 1620 0 0 {name=l90 lab=BYD}
C {devices/lab_pin.sym} 900 1650 0 1 {name=l91 lab=ND}
C {devices/lab_pin.sym} 900 1620 0 1 {name=l92 lab=VDD}
T {fast leg off: ND to VDD, so NDFD sees Vgs = -0.25 V} 920 1670 0 0 0.15 0.15 {}
C {nfet.sym} 1320 1620 0 0 {name=NSG model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 1340 1590 0 1 {name=l93 lab=NVD}
C {devices/lab_pin.sym} 1300 1620 0 0 {name=l94 lab=BYD}
C {devices/lab_pin.sym} 1340 1650 0 1 {name=l95 lab=GF}
C {devices/lab_pin.sym} 1340 1620 0 1 {name=l96 lab=VSS}
T {GF = NVD while on; rvt: < 1 nA from NVD when off} 1360 1670 0 0 0.15 0.15 {}
C {nfet.sym} 1760 1620 0 0 {name=NSGD model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1780 1590 0 1 {name=l97 lab=GF}
C {devices/lab_pin.sym} 1740 1620 0 0 {name=l98 lab=BYDB}
C {devices/lab_pin.sym} 1780 1650 0 1 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 1780 1620 0 1 {name=l100 lab=VSS}
T {fast leg off: GF to 0} 1800 1670 0 0 0.15 0.15 {}
T {Bypass logic: BYB = not(PE + EN*not(END)), low while PRE is high or within the start window after EN rises.
BY1 (NS1) = NAND(BYB, EN); the fast leg follows BYB 2 ns late (RDL, CDL), so NS1 opens first.} 0 1960 0 0 0.2 0.2 {}
C {devices/res.sym} 0 2100 0 0 {name=RD value="\{1Meg*kr\}" m=1}
C {devices/lab_pin.sym} 0 2070 0 0 {name=l101 lab=EN}
C {devices/lab_pin.sym} 0 2130 0 0 {name=l102 lab=END}
T {start window: EN delayed by RD*CD (~70 ns at tt)} 10 2090 0 0 0.15 0.15 {}
C {devices/capa.sym} 440 2100 0 0 {name=CD value="\{100f*kc\}" m=1}
C {devices/lab_pin.sym} 440 2070 0 0 {name=l103 lab=END}
C {devices/lab_pin.sym} 440 2130 0 0 {name=l104 lab=VSS}
T {with RD: 45 ns (ff) to 100 ns (ss) window} 450 2090 0 0 0.15 0.15 {}
C {pfet.sym} 880 2100 0 0 {name=NDI1 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 900 2070 0 1 {name=l105 lab=VDD}
C {devices/lab_pin.sym} 860 2100 0 0 {name=l106 lab=END}
C {devices/lab_pin.sym} 900 2130 0 1 {name=l107 lab=ENDB}
C {devices/lab_pin.sym} 900 2100 0 1 {name=l108 lab=VDD}
T {ENDB = not(END)} 920 2150 0 0 0.15 0.15 {}
C {nfet.sym} 1320 2100 0 0 {name=NDI2 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1340 2070 0 1 {name=l109 lab=ENDB}
C {devices/lab_pin.sym} 1300 2100 0 0 {name=l110 lab=END}
C {devices/lab_pin.sym} 1340 2130 0 1 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 1340 2100 0 1 {name=l112 lab=VSS}
T {ENDB = not(END)} 1360 2150 0 0 0.15 0.15 {}
C {pfet.sym} 1760 2100 0 0 {name=NBP1 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1780 2070 0 1 {name=l113 lab=VDD}
C {devices/lab_pin.sym} 1740 2100 0 0 {name=l114 lab=PE}
C {devices/lab_pin.sym} 1780 2130 0 1 {name=l115 lab=BX}
C {devices/lab_pin.sym} 1780 2100 0 1 {name=l116 lab=VDD}
T {BYB = not(PE + EN*ENDB): bypass while PRE or in the window} 1800 2150 0 0 0.15 0.15 {}
C {pfet.sym} 2200 2100 0 0 {name=NBP2 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 2220 2070 0 1 {name=l117 lab=BX}
C {devices/lab_pin.sym} 2180 2100 0 0 {name=l118 lab=EN}
C {devices/lab_pin.sym} 2220 2130 0 1 {name=l119 lab=BYB}
C {devices/lab_pin.sym} 2220 2100 0 1 {name=l120 lab=VDD}
T {pull-up, EN branch} 2240 2150 0 0 0.15 0.15 {}
C {pfet.sym} 0 2320 0 0 {name=NBP3 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 2290 0 1 {name=l121 lab=BX}
C {devices/lab_pin.sym} -20 2320 0 0 {name=l122 lab=ENDB}
C {devices/lab_pin.sym} 20 2350 0 1 {name=l123 lab=BYB}
C {devices/lab_pin.sym} 20 2320 0 1 {name=l124 lab=VDD}
T {pull-up, ENDB branch} 40 2370 0 0 0.15 0.15 {}
C {nfet.sym} 440 2320 0 0 {name=NBN1 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 460 2290 0 1 {name=l125 lab=BYB}
C {devices/lab_pin.sym} 420 2320 0 0 {name=l126 lab=PE}
C {devices/lab_pin.sym} 460 2350 0 1 {name=l127 lab=VSS}
C {devices/lab_pin.sym} 460 2320 0 1 {name=l128 lab=VSS}
T {pull-down by PE} 480 2370 0 0 0.15 0.15 {}
C {nfet.sym} 880 2320 0 0 {name=NBN2 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 900 2290 0 1 {name=l129 lab=BYB}
C {devices/lab_pin.sym} 860 2320 0 0 {name=l130 lab=EN}
C {devices/lab_pin.sym} 900 2350 0 1 {name=l131 lab=BN}
C {devices/lab_pin.sym} 900 2320 0 1 {name=l132 lab=VSS}
T {pull-down by EN*ENDB} 920 2370 0 0 0.15 0.15 {}
C {nfet.sym} 1320 2320 0 0 {name=NBN3 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1340 2290 0 1 {name=l133 lab=BN}
C {devices/lab_pin.sym} 1300 2320 0 0 {name=l134 lab=ENDB}
C {devices/lab_pin.sym} 1340 2350 0 1 {name=l135 lab=VSS}
C {devices/lab_pin.sym} 1340 2320 0 1 {name=l136 lab=VSS}
T {pull-down by EN*ENDB} 1360 2370 0 0 0.15 0.15 {}
C {pfet.sym} 1760 2320 0 0 {name=NG1 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1780 2290 0 1 {name=l137 lab=VDD}
C {devices/lab_pin.sym} 1740 2320 0 0 {name=l138 lab=BYB}
C {devices/lab_pin.sym} 1780 2350 0 1 {name=l139 lab=BY1}
C {devices/lab_pin.sym} 1780 2320 0 1 {name=l140 lab=VDD}
T {BY1 = NAND(BYB, EN): NS1 on in bypass and while EN is low} 1800 2370 0 0 0.15 0.15 {}
C {pfet.sym} 2200 2320 0 0 {name=NG2 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2220 2290 0 1 {name=l141 lab=VDD}
C {devices/lab_pin.sym} 2180 2320 0 0 {name=l142 lab=EN}
C {devices/lab_pin.sym} 2220 2350 0 1 {name=l143 lab=BY1}
C {devices/lab_pin.sym} 2220 2320 0 1 {name=l144 lab=VDD}
T {EN low: BY1 high} 2240 2370 0 0 0.15 0.15 {}
C {nfet.sym} 0 2540 0 0 {name=NG3 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 2510 0 1 {name=l145 lab=BY1}
C {devices/lab_pin.sym} -20 2540 0 0 {name=l146 lab=BYB}
C {devices/lab_pin.sym} 20 2570 0 1 {name=l147 lab=GN}
C {devices/lab_pin.sym} 20 2540 0 1 {name=l148 lab=VSS}
T {NAND pull-down} 40 2590 0 0 0.15 0.15 {}
C {nfet.sym} 440 2540 0 0 {name=NG4 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 460 2510 0 1 {name=l149 lab=GN}
C {devices/lab_pin.sym} 420 2540 0 0 {name=l150 lab=EN}
C {devices/lab_pin.sym} 460 2570 0 1 {name=l151 lab=VSS}
C {devices/lab_pin.sym} 460 2540 0 1 {name=l152 lab=VSS}
T {NAND pull-down} 480 2590 0 0 0.15 0.15 {}
C {devices/res.sym} 880 2540 0 0 {name=RDL value="\{100k*kr\}" m=1}
C {devices/lab_pin.sym} 880 2510 0 0 {name=l153 lab=BYB}
C {devices/lab_pin.sym} 880 2570 0 0 {name=l154 lab=BYBD}
T {fast leg follows BYB ~2 ns late: NS1 opens first, no charge step on CF} 890 2530 0 0 0.15 0.15 {}
C {devices/capa.sym} 1320 2540 0 0 {name=CDL value="\{20f*kc\}" m=1}
C {devices/lab_pin.sym} 1320 2510 0 0 {name=l155 lab=BYBD}
C {devices/lab_pin.sym} 1320 2570 0 0 {name=l156 lab=VSS}
T {with RDL: 2 ns} 1330 2530 0 0 0.15 0.15 {}
C {pfet.sym} 1760 2540 0 0 {name=NDL1 model=pmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 1780 2510 0 1 {name=l157 lab=VDD}
C {devices/lab_pin.sym} 1740 2540 0 0 {name=l158 lab=BYBD}
C {devices/lab_pin.sym} 1780 2570 0 1 {name=l159 lab=BYD}
C {devices/lab_pin.sym} 1780 2540 0 1 {name=l160 lab=VDD}
T {BYD: fast leg on} 1800 2590 0 0 0.15 0.15 {}
C {nfet.sym} 2200 2540 0 0 {name=NDL2 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 2220 2510 0 1 {name=l161 lab=BYD}
C {devices/lab_pin.sym} 2180 2540 0 0 {name=l162 lab=BYBD}
C {devices/lab_pin.sym} 2220 2570 0 1 {name=l163 lab=VSS}
C {devices/lab_pin.sym} 2220 2540 0 1 {name=l164 lab=VSS}
T {BYD inverter} 2240 2590 0 0 0.15 0.15 {}
C {pfet.sym} 0 2760 0 0 {name=NDL3 model=pmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 20 2730 0 1 {name=l165 lab=VDD}
C {devices/lab_pin.sym} -20 2760 0 0 {name=l166 lab=BYD}
C {devices/lab_pin.sym} 20 2790 0 1 {name=l167 lab=BYDB}
C {devices/lab_pin.sym} 20 2760 0 1 {name=l168 lab=VDD}
T {BYDB: fast leg on (low)} 40 2810 0 0 0.15 0.15 {}
C {nfet.sym} 440 2760 0 0 {name=NDL4 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 460 2730 0 1 {name=l169 lab=BYDB}
C {devices/lab_pin.sym} 420 2760 0 0 {name=l170 lab=BYD}
C {devices/lab_pin.sym} 460 2790 0 1 {name=l171 lab=VSS}
C {devices/lab_pin.sym} 460 2760 0 1 {name=l172 lab=VSS}
T {BYDB inverter} 480 2810 0 0 0.15 0.15 {}
C {devices/res.sym} 880 2760 0 0 {name=REN value="\{10Meg*kr\}" m=1}
C {devices/lab_pin.sym} 880 2730 0 0 {name=l173 lab=VDD}
C {devices/lab_pin.sym} 880 2790 0 0 {name=l174 lab=ENB}
T {ENB pull-up: 70 nA while EN is high} 890 2750 0 0 0.15 0.15 {}
C {nfet.sym} 1320 2760 0 0 {name=NEN model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1340 2730 0 1 {name=l175 lab=ENB}
C {devices/lab_pin.sym} 1300 2760 0 0 {name=l176 lab=EN}
C {devices/lab_pin.sym} 1340 2790 0 1 {name=l177 lab=VSS}
C {devices/lab_pin.sym} 1340 2760 0 1 {name=l178 lab=VSS}
T {ENB: ratioed inverter, one device} 1360 2810 0 0 0.15 0.15 {}
C {devices/res.sym} 1760 2760 0 0 {name=RPE value="\{100k*kr\}" m=1}
C {devices/lab_pin.sym} 1760 2730 0 0 {name=l179 lab=PRE}
C {devices/lab_pin.sym} 1760 2790 0 0 {name=l180 lab=PE}
T {PE = PRE and EN: gates only, no DC load} 1770 2750 0 0 0.15 0.15 {}
C {nfet.sym} 2200 2760 0 0 {name=NPE model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2220 2730 0 1 {name=l181 lab=PE}
C {devices/lab_pin.sym} 2180 2760 0 0 {name=l182 lab=ENB}
C {devices/lab_pin.sym} 2220 2790 0 1 {name=l183 lab=VSS}
C {devices/lab_pin.sym} 2220 2760 0 1 {name=l184 lab=VSS}
T {EN low: PE to 0} 2240 2810 0 0 0.15 0.15 {}
T {Tap divider: legs weighted 21:21:4:8:16 to EN, VSS, SEL0, SEL1, SEL2 (full-swing CMOS at VDD),
so T = (21*EN + 4*SEL0 + 8*SEL1 + 16*SEL2)/70 = (0.30 + 0.40*k/7)*VDD; the SEL drivers are the selector.
Ratios of like resistors, so the taps hold over kr; 0.91 Meg seen at T (a few ns into the input gates).} 0 3100 0 0 0.2 0.2 {}
C {devices/res.sym} 0 3240 0 0 {name=RA value="\{64Meg/21*kr\}" m=1}
C {devices/lab_pin.sym} 0 3210 0 0 {name=l185 lab=EN}
C {devices/lab_pin.sym} 0 3270 0 0 {name=l186 lab=T}
T {21/70: the 0.30*VDD base; from EN, so EN and SEL low leave the divider idle} 10 3230 0 0 0.15 0.15 {}
C {devices/res.sym} 440 3240 0 0 {name=RB value="\{64Meg/21*kr\}" m=1}
C {devices/lab_pin.sym} 440 3210 0 0 {name=l187 lab=T}
C {devices/lab_pin.sym} 440 3270 0 0 {name=l188 lab=VSS}
T {21/70 to VSS} 450 3230 0 0 0.15 0.15 {}
C {devices/res.sym} 880 3240 0 0 {name=R0 value="\{16Meg*kr\}" m=1}
C {devices/lab_pin.sym} 880 3210 0 0 {name=l189 lab=SEL0}
C {devices/lab_pin.sym} 880 3270 0 0 {name=l190 lab=T}
T {4/70: one step, 0.40/7} 890 3230 0 0 0.15 0.15 {}
C {devices/res.sym} 1320 3240 0 0 {name=R1 value="\{8Meg*kr\}" m=1}
C {devices/lab_pin.sym} 1320 3210 0 0 {name=l191 lab=SEL1}
C {devices/lab_pin.sym} 1320 3270 0 0 {name=l192 lab=T}
T {8/70} 1330 3230 0 0 0.15 0.15 {}
C {devices/res.sym} 1760 3240 0 0 {name=R2 value="\{4Meg*kr\}" m=1}
C {devices/lab_pin.sym} 1760 3210 0 0 {name=l193 lab=SEL2}
C {devices/lab_pin.sym} 1760 3270 0 0 {name=l194 lab=T}
T {16/70} 1770 3230 0 0 0.15 0.15 {}
T {Buffer: complementary input (lvt N pair for the upper taps, slvt P pair for the lower), folded by four mirrors
into one current-summing node B with rail-to-rail swing; then the push-pull stage (NPO, NNO), sink switched by PE.
No compensation capacitor: B is the dominant pole; the lpf's switch resistance gives the zero.} 0 3580 0 0 0.2 0.2 {}
C {nfet.sym} 0 3720 0 0 {name=NI1 model=nmos_lvt l=40n nfin=8}
C {devices/lab_pin.sym} 20 3690 0 1 {name=l195 lab=SR}
C {devices/lab_pin.sym} -20 3720 0 0 {name=l196 lab=VPRE}
C {devices/lab_pin.sym} 20 3750 0 1 {name=l197 lab=CS}
C {devices/lab_pin.sym} 20 3720 0 1 {name=l198 lab=VSS}
T {N pair, lvt: works from tap 3 up at ss -40 C; drain room at tap 7 (CS lower than slvt)} 40 3770 0 0 0.15 0.15 {}
C {nfet.sym} 440 3720 0 0 {name=NI2 model=nmos_lvt l=40n nfin=8}
C {devices/lab_pin.sym} 460 3690 0 1 {name=l199 lab=A2}
C {devices/lab_pin.sym} 420 3720 0 0 {name=l200 lab=T}
C {devices/lab_pin.sym} 460 3750 0 1 {name=l201 lab=CS}
C {devices/lab_pin.sym} 460 3720 0 1 {name=l202 lab=VSS}
T {matched to NI1} 480 3770 0 0 0.15 0.15 {}
C {pfet.sym} 880 3720 0 0 {name=NJ1 model=pmos_slvt l=40n nfin=8}
C {devices/lab_pin.sym} 900 3690 0 1 {name=l203 lab=CSP}
C {devices/lab_pin.sym} 860 3720 0 0 {name=l204 lab=VPRE}
C {devices/lab_pin.sym} 900 3750 0 1 {name=l205 lab=SK}
C {devices/lab_pin.sym} 900 3720 0 1 {name=l206 lab=VDD}
T {P pair, slvt: works up to tap 4 at ss -40 C, 0.665 V; takes over below the N pair} 920 3770 0 0 0.15 0.15 {}
C {pfet.sym} 1320 3720 0 0 {name=NJ2 model=pmos_slvt l=40n nfin=8}
C {devices/lab_pin.sym} 1340 3690 0 1 {name=l207 lab=CSP}
C {devices/lab_pin.sym} 1300 3720 0 0 {name=l208 lab=T}
C {devices/lab_pin.sym} 1340 3750 0 1 {name=l209 lab=AQ}
C {devices/lab_pin.sym} 1340 3720 0 1 {name=l210 lab=VDD}
T {matched to NJ1} 1360 3770 0 0 0.15 0.15 {}
C {pfet.sym} 1760 3720 0 0 {name=NSRD model=pmos_slvt l=80n nfin=4}
C {devices/lab_pin.sym} 1780 3690 0 1 {name=l211 lab=VDD}
C {devices/lab_pin.sym} 1740 3720 0 0 {name=l212 lab=SR}
C {devices/lab_pin.sym} 1780 3750 0 1 {name=l213 lab=SR}
C {devices/lab_pin.sym} 1780 3720 0 1 {name=l214 lab=VDD}
T {SR diode, slvt: SR high enough to keep NI1 saturated at tap 7} 1800 3770 0 0 0.15 0.15 {}
C {pfet.sym} 2200 3720 0 0 {name=NSRO model=pmos_slvt l=80n nfin=4}
C {devices/lab_pin.sym} 2220 3690 0 1 {name=l215 lab=VDD}
C {devices/lab_pin.sym} 2180 3720 0 0 {name=l216 lab=SR}
C {devices/lab_pin.sym} 2220 3750 0 1 {name=l217 lab=B}
C {devices/lab_pin.sym} 2220 3720 0 1 {name=l218 lab=VDD}
T {sources I(NI1) + I(NJ2) into B} 2240 3770 0 0 0.15 0.15 {}
C {nfet.sym} 0 3940 0 0 {name=NSKD model=nmos_lvt l=80n nfin=8}
C {devices/lab_pin.sym} 20 3910 0 1 {name=l219 lab=SK}
C {devices/lab_pin.sym} -20 3940 0 0 {name=l220 lab=SK}
C {devices/lab_pin.sym} 20 3970 0 1 {name=l221 lab=VSS}
C {devices/lab_pin.sym} 20 3940 0 1 {name=l222 lab=VSS}
T {SK diode, lvt 8 fins: SK near B, low systematic offset; NJ1 saturated at tap 0} 40 3990 0 0 0.15 0.15 {}
C {nfet.sym} 440 3940 0 0 {name=NSKO model=nmos_lvt l=80n nfin=8}
C {devices/lab_pin.sym} 460 3910 0 1 {name=l223 lab=B}
C {devices/lab_pin.sym} 420 3940 0 0 {name=l224 lab=SK}
C {devices/lab_pin.sym} 460 3970 0 1 {name=l225 lab=VSS}
C {devices/lab_pin.sym} 460 3940 0 1 {name=l226 lab=VSS}
T {sinks I(NJ1) + I(NI2) from B} 480 3990 0 0 0.15 0.15 {}
C {pfet.sym} 880 3940 0 0 {name=NA2D model=pmos_slvt l=80n nfin=4}
C {devices/lab_pin.sym} 900 3910 0 1 {name=l227 lab=VDD}
C {devices/lab_pin.sym} 860 3940 0 0 {name=l228 lab=A2}
C {devices/lab_pin.sym} 900 3970 0 1 {name=l229 lab=A2}
C {devices/lab_pin.sym} 900 3940 0 1 {name=l230 lab=VDD}
T {A2 diode: I(NI2)} 920 3990 0 0 0.15 0.15 {}
C {pfet.sym} 1320 3940 0 0 {name=NA2O model=pmos_slvt l=80n nfin=4}
C {devices/lab_pin.sym} 1340 3910 0 1 {name=l231 lab=VDD}
C {devices/lab_pin.sym} 1300 3940 0 0 {name=l232 lab=A2}
C {devices/lab_pin.sym} 1340 3970 0 1 {name=l233 lab=SK}
C {devices/lab_pin.sym} 1340 3940 0 1 {name=l234 lab=VDD}
T {I(NI2) into SK} 1360 3990 0 0 0.15 0.15 {}
C {nfet.sym} 1760 3940 0 0 {name=NAQD model=nmos_lvt l=80n nfin=8}
C {devices/lab_pin.sym} 1780 3910 0 1 {name=l235 lab=AQ}
C {devices/lab_pin.sym} 1740 3940 0 0 {name=l236 lab=AQ}
C {devices/lab_pin.sym} 1780 3970 0 1 {name=l237 lab=VSS}
C {devices/lab_pin.sym} 1780 3940 0 1 {name=l238 lab=VSS}
T {AQ diode: I(NJ2)} 1800 3990 0 0 0.15 0.15 {}
C {nfet.sym} 2200 3940 0 0 {name=NAQO model=nmos_lvt l=80n nfin=8}
C {devices/lab_pin.sym} 2220 3910 0 1 {name=l239 lab=SR}
C {devices/lab_pin.sym} 2180 3940 0 0 {name=l240 lab=AQ}
C {devices/lab_pin.sym} 2220 3970 0 1 {name=l241 lab=VSS}
C {devices/lab_pin.sym} 2220 3940 0 1 {name=l242 lab=VSS}
T {I(NJ2) out of SR} 2240 3990 0 0 0.15 0.15 {}
C {nfet.sym} 0 4160 0 0 {name=NTL model=nmos_lvt l=80n nfin=4}
C {devices/lab_pin.sym} 20 4130 0 1 {name=l243 lab=CS}
C {devices/lab_pin.sym} -20 4160 0 0 {name=l244 lab=TB}
C {devices/lab_pin.sym} 20 4190 0 1 {name=l245 lab=VSS}
C {devices/lab_pin.sym} 20 4160 0 1 {name=l246 lab=VSS}
T {N tail 4x NTD: ~8 uA} 40 4210 0 0 0.15 0.15 {}
C {nfet.sym} 440 4160 0 0 {name=NTD model=nmos_lvt l=80n nfin=1}
C {devices/lab_pin.sym} 460 4130 0 1 {name=l247 lab=TB}
C {devices/lab_pin.sym} 420 4160 0 0 {name=l248 lab=TB}
C {devices/lab_pin.sym} 460 4190 0 1 {name=l249 lab=VSS}
C {devices/lab_pin.sym} 460 4160 0 1 {name=l250 lab=VSS}
T {tail bias diode} 480 4210 0 0 0.15 0.15 {}
C {devices/res.sym} 880 4160 0 0 {name=RTD value="\{200k*kr\}" m=1}
C {devices/lab_pin.sym} 880 4130 0 0 {name=l251 lab=PRE}
C {devices/lab_pin.sym} 880 4190 0 0 {name=l252 lab=TB}
T {(PRE-Vgs)/200k: ~2 uA, only while PRE is high} 890 4150 0 0 0.15 0.15 {}
C {nfet.sym} 1320 4160 0 0 {name=NTBP model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1340 4130 0 1 {name=l253 lab=TB}
C {devices/lab_pin.sym} 1300 4160 0 0 {name=l254 lab=ENB}
C {devices/lab_pin.sym} 1340 4190 0 1 {name=l255 lab=VSS}
C {devices/lab_pin.sym} 1340 4160 0 1 {name=l256 lab=VSS}
T {EN low: tails off} 1360 4210 0 0 0.15 0.15 {}
C {pfet.sym} 1760 4160 0 0 {name=NTLP model=pmos_lvt l=80n nfin=4}
C {devices/lab_pin.sym} 1780 4130 0 1 {name=l257 lab=VDD}
C {devices/lab_pin.sym} 1740 4160 0 0 {name=l258 lab=TP}
C {devices/lab_pin.sym} 1780 4190 0 1 {name=l259 lab=CSP}
C {devices/lab_pin.sym} 1780 4160 0 1 {name=l260 lab=VDD}
T {P tail: ~8 uA} 1800 4210 0 0 0.15 0.15 {}
C {pfet.sym} 2200 4160 0 0 {name=NTPD model=pmos_lvt l=80n nfin=1}
C {devices/lab_pin.sym} 2220 4130 0 1 {name=l261 lab=VDD}
C {devices/lab_pin.sym} 2180 4160 0 0 {name=l262 lab=TP}
C {devices/lab_pin.sym} 2220 4190 0 1 {name=l263 lab=TP}
C {devices/lab_pin.sym} 2220 4160 0 1 {name=l264 lab=VDD}
T {P tail diode} 2240 4210 0 0 0.15 0.15 {}
C {nfet.sym} 0 4380 0 0 {name=NTN model=nmos_lvt l=80n nfin=1}
C {devices/lab_pin.sym} 20 4350 0 1 {name=l265 lab=TP}
C {devices/lab_pin.sym} -20 4380 0 0 {name=l266 lab=TB}
C {devices/lab_pin.sym} 20 4410 0 1 {name=l267 lab=VSS}
C {devices/lab_pin.sym} 20 4380 0 1 {name=l268 lab=VSS}
T {feeds NTPD from TB} 40 4430 0 0 0.15 0.15 {}
C {pfet.sym} 440 4380 0 0 {name=NTPU model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 460 4350 0 1 {name=l269 lab=VDD}
C {devices/lab_pin.sym} 420 4380 0 0 {name=l270 lab=PE}
C {devices/lab_pin.sym} 460 4410 0 1 {name=l271 lab=TP}
C {devices/lab_pin.sym} 460 4380 0 1 {name=l272 lab=VDD}
T {PE low: P tail off} 480 4430 0 0 0.15 0.15 {}
C {pfet.sym} 880 4380 0 0 {name=NPU model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 900 4350 0 1 {name=l273 lab=VDD}
C {devices/lab_pin.sym} 860 4380 0 0 {name=l274 lab=PE}
C {devices/lab_pin.sym} 900 4410 0 1 {name=l275 lab=B}
C {devices/lab_pin.sym} 900 4380 0 1 {name=l276 lab=VDD}
T {PE low: B to VDD, NPO off} 920 4430 0 0 0.15 0.15 {}
C {pfet.sym} 1320 4380 0 0 {name=NPO model=pmos_rvt l=20n nfin=320}
C {devices/lab_pin.sym} 1340 4350 0 1 {name=l277 lab=VDD}
C {devices/lab_pin.sym} 1300 4380 0 0 {name=l278 lab=B}
C {devices/lab_pin.sym} 1340 4410 0 1 {name=l279 lab=VPRE}
C {devices/lab_pin.sym} 1340 4380 0 1 {name=l280 lab=VDD}
T {rvt 320 fins: slews C1 + C2 (91 pF at kc = 1.2) from 0 V to tap 7 in ~20 ns at ss; rvt for low off leakage} 1360 4430 0 0 0.15 0.15 {}
C {nfet.sym} 1760 4380 0 0 {name=NNO model=nmos_rvt l=40n nfin=100}
C {devices/lab_pin.sym} 1780 4350 0 1 {name=l281 lab=VPRE}
C {devices/lab_pin.sym} 1740 4380 0 0 {name=l282 lab=B}
C {devices/lab_pin.sym} 1780 4410 0 1 {name=l283 lab=NS}
C {devices/lab_pin.sym} 1780 4380 0 1 {name=l284 lab=VSS}
T {rvt l=40n 100 fins: tap 7 to 0 on 91 pF in ~26 ns at ss} 1800 4430 0 0 0.15 0.15 {}
C {nfet.sym} 2200 4380 0 0 {name=NSW model=nmos_lvt l=20n nfin=128}
C {devices/lab_pin.sym} 2220 4350 0 1 {name=l285 lab=NS}
C {devices/lab_pin.sym} 2180 4380 0 0 {name=l286 lab=PE}
C {devices/lab_pin.sym} 2220 4410 0 1 {name=l287 lab=VSS}
C {devices/lab_pin.sym} 2220 4380 0 1 {name=l288 lab=VSS}
T {PE low: sink off. Hazard: lvt, so that off it out-leaks NPO and idle VPRE stays at 0.01-0.46 V, at or under the middle taps; an rvt sink lets VPRE float to ~0.58 V and the lpf's open PMOS leak ~100 nA into the filter} 2240 4430 0 0 0.15 0.15 {}
C {devices/capa.sym} 2800 0 0 0 {name=CW1 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 2800 -30 0 0 {name=l289 lab=EN}
C {devices/lab_pin.sym} 2800 30 0 0 {name=l290 lab=VSS}
C {devices/capa.sym} 2860 0 0 0 {name=CW2 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 2860 -30 0 0 {name=l291 lab=PRE}
C {devices/lab_pin.sym} 2860 30 0 0 {name=l292 lab=VSS}
C {devices/capa.sym} 2920 0 0 0 {name=CW3 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 2920 -30 0 0 {name=l293 lab=SEL0}
C {devices/lab_pin.sym} 2920 30 0 0 {name=l294 lab=VSS}
C {devices/capa.sym} 2980 0 0 0 {name=CW4 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 2980 -30 0 0 {name=l295 lab=SEL1}
C {devices/lab_pin.sym} 2980 30 0 0 {name=l296 lab=VSS}
C {devices/capa.sym} 3040 0 0 0 {name=CW5 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 3040 -30 0 0 {name=l297 lab=SEL2}
C {devices/lab_pin.sym} 3040 30 0 0 {name=l298 lab=VSS}
C {devices/capa.sym} 3100 0 0 0 {name=CW6 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 3100 -30 0 0 {name=l299 lab=NB}
C {devices/lab_pin.sym} 3100 30 0 0 {name=l300 lab=VSS}
C {devices/capa.sym} 3160 0 0 0 {name=CW7 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 3160 -30 0 0 {name=l301 lab=NBV}
C {devices/lab_pin.sym} 3160 30 0 0 {name=l302 lab=VSS}
C {devices/capa.sym} 3220 0 0 0 {name=CW8 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 3220 -30 0 0 {name=l303 lab=VPRE}
C {devices/lab_pin.sym} 3220 30 0 0 {name=l304 lab=VSS}
C {devices/capa.sym} 3280 0 0 0 {name=CW9 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 3280 -30 0 0 {name=l305 lab=A2}
C {devices/lab_pin.sym} 3280 30 0 0 {name=l306 lab=VSS}
C {devices/capa.sym} 3340 0 0 0 {name=CW10 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 3340 -30 0 0 {name=l307 lab=AQ}
C {devices/lab_pin.sym} 3340 30 0 0 {name=l308 lab=VSS}
C {devices/capa.sym} 2800 150 0 0 {name=CW11 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 2800 120 0 0 {name=l309 lab=B}
C {devices/lab_pin.sym} 2800 180 0 0 {name=l310 lab=VSS}
C {devices/capa.sym} 2860 150 0 0 {name=CW12 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 2860 120 0 0 {name=l311 lab=BN}
C {devices/lab_pin.sym} 2860 180 0 0 {name=l312 lab=VSS}
C {devices/capa.sym} 2920 150 0 0 {name=CW13 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 2920 120 0 0 {name=l313 lab=BX}
C {devices/lab_pin.sym} 2920 180 0 0 {name=l314 lab=VSS}
C {devices/capa.sym} 2980 150 0 0 {name=CW14 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 2980 120 0 0 {name=l315 lab=BY1}
C {devices/lab_pin.sym} 2980 180 0 0 {name=l316 lab=VSS}
C {devices/capa.sym} 3040 150 0 0 {name=CW15 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 3040 120 0 0 {name=l317 lab=BYB}
C {devices/lab_pin.sym} 3040 180 0 0 {name=l318 lab=VSS}
C {devices/capa.sym} 3100 150 0 0 {name=CW16 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 3100 120 0 0 {name=l319 lab=BYBD}
C {devices/lab_pin.sym} 3100 180 0 0 {name=l320 lab=VSS}
C {devices/capa.sym} 3160 150 0 0 {name=CW17 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 3160 120 0 0 {name=l321 lab=BYD}
C {devices/lab_pin.sym} 3160 180 0 0 {name=l322 lab=VSS}
C {devices/capa.sym} 3220 150 0 0 {name=CW18 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 3220 120 0 0 {name=l323 lab=BYDB}
C {devices/lab_pin.sym} 3220 180 0 0 {name=l324 lab=VSS}
C {devices/capa.sym} 3280 150 0 0 {name=CW19 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 3280 120 0 0 {name=l325 lab=CS}
C {devices/lab_pin.sym} 3280 180 0 0 {name=l326 lab=VSS}
C {devices/capa.sym} 3340 150 0 0 {name=CW20 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 3340 120 0 0 {name=l327 lab=CSP}
C {devices/lab_pin.sym} 3340 180 0 0 {name=l328 lab=VSS}
C {devices/capa.sym} 2800 300 0 0 {name=CW21 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 2800 270 0 0 {name=l329 lab=ENB}
C {devices/lab_pin.sym} 2800 330 0 0 {name=l330 lab=VSS}
C {devices/capa.sym} 2860 300 0 0 {name=CW22 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 2860 270 0 0 {name=l331 lab=END}
C {devices/lab_pin.sym} 2860 330 0 0 {name=l332 lab=VSS}
C {devices/capa.sym} 2920 300 0 0 {name=CW23 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 2920 270 0 0 {name=l333 lab=ENDB}
C {devices/lab_pin.sym} 2920 330 0 0 {name=l334 lab=VSS}
C {devices/capa.sym} 2980 300 0 0 {name=CW24 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 2980 270 0 0 {name=l335 lab=G}
C {devices/lab_pin.sym} 2980 330 0 0 {name=l336 lab=VSS}
C {devices/capa.sym} 3040 300 0 0 {name=CW25 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 3040 270 0 0 {name=l337 lab=GF}
C {devices/lab_pin.sym} 3040 330 0 0 {name=l338 lab=VSS}
C {devices/capa.sym} 3100 300 0 0 {name=CW26 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 3100 270 0 0 {name=l339 lab=GN}
C {devices/lab_pin.sym} 3100 330 0 0 {name=l340 lab=VSS}
C {devices/capa.sym} 3160 300 0 0 {name=CW27 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 3160 270 0 0 {name=l341 lab=GP}
C {devices/lab_pin.sym} 3160 330 0 0 {name=l342 lab=VSS}
C {devices/capa.sym} 3220 300 0 0 {name=CW28 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 3220 270 0 0 {name=l343 lab=ND}
C {devices/lab_pin.sym} 3220 330 0 0 {name=l344 lab=VSS}
C {devices/capa.sym} 3280 300 0 0 {name=CW29 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 3280 270 0 0 {name=l345 lab=NS}
C {devices/lab_pin.sym} 3280 330 0 0 {name=l346 lab=VSS}
C {devices/capa.sym} 3340 300 0 0 {name=CW30 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 3340 270 0 0 {name=l347 lab=NVD}
C {devices/lab_pin.sym} 3340 330 0 0 {name=l348 lab=VSS}
C {devices/capa.sym} 2800 450 0 0 {name=CW31 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 2800 420 0 0 {name=l349 lab=PD}
C {devices/lab_pin.sym} 2800 480 0 0 {name=l350 lab=VSS}
C {devices/capa.sym} 2860 450 0 0 {name=CW32 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 2860 420 0 0 {name=l351 lab=PE}
C {devices/lab_pin.sym} 2860 480 0 0 {name=l352 lab=VSS}
C {devices/capa.sym} 2920 450 0 0 {name=CW33 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 2920 420 0 0 {name=l353 lab=PG}
C {devices/lab_pin.sym} 2920 480 0 0 {name=l354 lab=VSS}
C {devices/capa.sym} 2980 450 0 0 {name=CW34 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 2980 420 0 0 {name=l355 lab=S}
C {devices/lab_pin.sym} 2980 480 0 0 {name=l356 lab=VSS}
C {devices/capa.sym} 3040 450 0 0 {name=CW35 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 3040 420 0 0 {name=l357 lab=SK}
C {devices/lab_pin.sym} 3040 480 0 0 {name=l358 lab=VSS}
C {devices/capa.sym} 3100 450 0 0 {name=CW36 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 3100 420 0 0 {name=l359 lab=SR}
C {devices/lab_pin.sym} 3100 480 0 0 {name=l360 lab=VSS}
C {devices/capa.sym} 3160 450 0 0 {name=CW37 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 3160 420 0 0 {name=l361 lab=T}
C {devices/lab_pin.sym} 3160 480 0 0 {name=l362 lab=VSS}
C {devices/capa.sym} 3220 450 0 0 {name=CW38 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 3220 420 0 0 {name=l363 lab=TB}
C {devices/lab_pin.sym} 3220 480 0 0 {name=l364 lab=VSS}
C {devices/capa.sym} 3280 450 0 0 {name=CW39 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 3280 420 0 0 {name=l365 lab=TP}
C {devices/lab_pin.sym} 3280 480 0 0 {name=l366 lab=VSS}
C {devices/capa.sym} 3340 450 0 0 {name=CW40 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 3340 420 0 0 {name=l379 lab=BY1B}
C {devices/lab_pin.sym} 3340 480 0 0 {name=l380 lab=VSS}
T {wire load: {cw} on every net but the supplies} 2800 -120 0 0 0.15 0.15 {}
