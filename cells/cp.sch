v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------------
cp: charge pump, switched mirrors, replica-held off branch
----------------------------------------------------------------------
Icp = Iu_cp*(2+T), Iu_cp = 2*Iu (3 uA at tt); BOOST x4; 44 transistors.
Trim legs sink Iref = 2*Icp from the diode PB; every PMOS mirror copies PB, every NMOS one NG.
Every mirror device has an rvt source switch at 1 fin per 8 mirror fins: all see the same drop.
Replica NRP/NRN and amplifier A hold R at OUT, so Idn = Iup at the present OUT.
The off twins, copies of the replica, hold VREP at OUT: turning on moves no charge.} -40 -320 0 0 0.25 0.25 {}
C {devices/ipin.sym} -200 -100 0 0 {name=p1 lab=VDD}
C {devices/ipin.sym} -200 -80 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 -60 0 0 {name=p3 lab=UP}
C {devices/ipin.sym} -200 -40 0 0 {name=p4 lab=UPB}
C {devices/ipin.sym} -200 -20 0 0 {name=p5 lab=DN}
C {devices/ipin.sym} -200 0 0 0 {name=p6 lab=DNB}
C {devices/ipin.sym} -200 20 0 0 {name=p7 lab=NB}
C {devices/ipin.sym} -200 40 0 0 {name=p8 lab=T0}
C {devices/ipin.sym} -200 60 0 0 {name=p9 lab=T1}
C {devices/ipin.sym} -200 80 0 0 {name=p10 lab=T2}
C {devices/ipin.sym} -200 100 0 0 {name=p11 lab=T3}
C {devices/ipin.sym} -200 120 0 0 {name=p12 lab=T4}
C {devices/ipin.sym} -200 140 0 0 {name=p13 lab=BOOST}
C {devices/iopin.sym} -200 160 0 0 {name=p14 lab=OUT}
C {nfet.sym} 0 380 0 0 {name=NTB model=nmos_lvt l=80n nfin=16}
C {devices/lab_pin.sym} 20 350 0 1 {name=l1 lab=DB}
C {devices/lab_pin.sym} -20 380 0 0 {name=l2 lab=NB}
C {devices/lab_pin.sym} 20 410 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 380 0 1 {name=l4 lab=VSS}
T {B = 2 units, 8 fins a unit (4 bias units: Iu_cp = 2 Iu)} 130 360 0 0 0.12 0.12 {}
C {nfet.sym} 1560 380 0 0 {name=NSB model=nmos_slvt l=20n nfin=4}
C {devices/lab_pin.sym} 1580 350 0 1 {name=l253 lab=PB}
C {devices/lab_pin.sym} 1540 380 0 0 {name=l254 lab=VDD}
C {devices/lab_pin.sym} 1580 410 0 1 {name=l255 lab=DB}
C {devices/lab_pin.sym} 1580 380 0 1 {name=l256 lab=VSS}
T {always-on drain switch, as T1's} 1690 360 0 0 0.12 0.12 {}
C {nfet.sym} 520 380 0 0 {name=NT0 model=nmos_lvt l=80n nfin=8}
C {devices/lab_pin.sym} 540 350 0 1 {name=l5 lab=D0}
C {devices/lab_pin.sym} 500 380 0 0 {name=l6 lab=NB}
C {devices/lab_pin.sym} 540 410 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 540 380 0 1 {name=l8 lab=VSS}
T {T0: 1 unit} 650 360 0 0 0.12 0.12 {}
C {nfet.sym} 1040 380 0 0 {name=NS0 model=nmos_slvt l=20n nfin=4}
C {devices/lab_pin.sym} 1060 350 0 1 {name=l9 lab=PB}
C {devices/lab_pin.sym} 1020 380 0 0 {name=l10 lab=T0}
C {devices/lab_pin.sym} 1060 410 0 1 {name=l11 lab=D0}
C {devices/lab_pin.sym} 1060 380 0 1 {name=l12 lab=VSS}
T {T0 drain switch (at the source it would cut the leg's current)} 1170 360 0 0 0.12 0.12 {}
C {nfet.sym} 0 550 0 0 {name=NT1 model=nmos_lvt l=80n nfin=16}
C {devices/lab_pin.sym} 20 520 0 1 {name=l13 lab=D1}
C {devices/lab_pin.sym} -20 550 0 0 {name=l14 lab=NB}
C {devices/lab_pin.sym} 20 580 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 20 550 0 1 {name=l16 lab=VSS}
T {T1: 2 units} 130 530 0 0 0.12 0.12 {}
C {nfet.sym} 520 550 0 0 {name=NS1 model=nmos_slvt l=20n nfin=4}
C {devices/lab_pin.sym} 540 520 0 1 {name=l17 lab=PB}
C {devices/lab_pin.sym} 500 550 0 0 {name=l18 lab=T1}
C {devices/lab_pin.sym} 540 580 0 1 {name=l19 lab=D1}
C {devices/lab_pin.sym} 540 550 0 1 {name=l20 lab=VSS}
T {T1 drain switch} 650 530 0 0 0.12 0.12 {}
C {nfet.sym} 1040 550 0 0 {name=NT2 model=nmos_lvt l=80n nfin=32}
C {devices/lab_pin.sym} 1060 520 0 1 {name=l21 lab=D2}
C {devices/lab_pin.sym} 1020 550 0 0 {name=l22 lab=NB}
C {devices/lab_pin.sym} 1060 580 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 1060 550 0 1 {name=l24 lab=VSS}
T {T2: 4 units} 1170 530 0 0 0.12 0.12 {}
C {nfet.sym} 0 720 0 0 {name=NS2 model=nmos_slvt l=20n nfin=4}
C {devices/lab_pin.sym} 20 690 0 1 {name=l25 lab=PB}
C {devices/lab_pin.sym} -20 720 0 0 {name=l26 lab=T2}
C {devices/lab_pin.sym} 20 750 0 1 {name=l27 lab=D2}
C {devices/lab_pin.sym} 20 720 0 1 {name=l28 lab=VSS}
T {T2 drain switch} 130 700 0 0 0.12 0.12 {}
C {nfet.sym} 520 720 0 0 {name=NT3 model=nmos_lvt l=80n nfin=64}
C {devices/lab_pin.sym} 540 690 0 1 {name=l29 lab=D3}
C {devices/lab_pin.sym} 500 720 0 0 {name=l30 lab=NB}
C {devices/lab_pin.sym} 540 750 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 540 720 0 1 {name=l32 lab=VSS}
T {T3: 8 units} 650 700 0 0 0.12 0.12 {}
C {nfet.sym} 1040 720 0 0 {name=NS3 model=nmos_slvt l=20n nfin=8}
C {devices/lab_pin.sym} 1060 690 0 1 {name=l33 lab=PB}
C {devices/lab_pin.sym} 1020 720 0 0 {name=l34 lab=T3}
C {devices/lab_pin.sym} 1060 750 0 1 {name=l35 lab=D3}
C {devices/lab_pin.sym} 1060 720 0 1 {name=l36 lab=VSS}
T {T3 drain switch} 1170 700 0 0 0.12 0.12 {}
C {nfet.sym} 0 890 0 0 {name=NT4 model=nmos_lvt l=80n nfin=128}
C {devices/lab_pin.sym} 20 860 0 1 {name=l37 lab=D4}
C {devices/lab_pin.sym} -20 890 0 0 {name=l38 lab=NB}
C {devices/lab_pin.sym} 20 920 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 20 890 0 1 {name=l40 lab=VSS}
T {T4: 16 units} 130 870 0 0 0.12 0.12 {}
C {nfet.sym} 520 890 0 0 {name=NS4 model=nmos_slvt l=20n nfin=16}
C {devices/lab_pin.sym} 540 860 0 1 {name=l41 lab=PB}
C {devices/lab_pin.sym} 500 890 0 0 {name=l42 lab=T4}
C {devices/lab_pin.sym} 540 920 0 1 {name=l43 lab=D4}
C {devices/lab_pin.sym} 540 890 0 1 {name=l44 lab=VSS}
T {T4 drain switch} 650 870 0 0 0.12 0.12 {}
C {pfet.sym} 1040 890 0 0 {name=NPD1 model=pmos_lvt l=80n nfin=120}
C {devices/lab_pin.sym} 1060 860 0 1 {name=l45 lab=SD1}
C {devices/lab_pin.sym} 1020 890 0 0 {name=l46 lab=PB}
C {devices/lab_pin.sym} 1060 920 0 1 {name=l47 lab=PB}
C {devices/lab_pin.sym} 1060 890 0 1 {name=l48 lab=VDD}
T {diode, 120 of 512 fins: alone with BOOST (x4.27 on paper; the drops at 4x density take it to about x4)} 1170 870 0 0 0.12 0.12 {}
C {pfet.sym} 0 1060 0 0 {name=NSD1 model=pmos_rvt l=20n nfin=15}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l49 lab=VDD}
C {devices/lab_pin.sym} -20 1060 0 0 {name=l50 lab=VSS}
C {devices/lab_pin.sym} 20 1090 0 1 {name=l51 lab=SD1}
C {devices/lab_pin.sym} 20 1060 0 1 {name=l52 lab=VDD}
T {always-on source switch: rvt, 1 fin per 8 mirror fins, as every mirror device's} 130 1040 0 0 0.12 0.12 {}
C {pfet.sym} 520 1060 0 0 {name=NPD3 model=pmos_lvt l=80n nfin=392}
C {devices/lab_pin.sym} 540 1030 0 1 {name=l53 lab=SD3}
C {devices/lab_pin.sym} 500 1060 0 0 {name=l54 lab=PB}
C {devices/lab_pin.sym} 540 1090 0 1 {name=l55 lab=PB}
C {devices/lab_pin.sym} 540 1060 0 1 {name=l56 lab=VDD}
T {diode, the other 392 fins: 512 in all, 0.2 uA/fin at T = 15 (tt)} 650 1040 0 0 0.12 0.12 {}
C {pfet.sym} 1040 1060 0 0 {name=NSD3 model=pmos_rvt l=20n nfin=49}
C {devices/lab_pin.sym} 1060 1030 0 1 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 1020 1060 0 0 {name=l58 lab=BOOST}
C {devices/lab_pin.sym} 1060 1090 0 1 {name=l59 lab=SD3}
C {devices/lab_pin.sym} 1060 1060 0 1 {name=l60 lab=VDD}
T {opened by BOOST} 1170 1040 0 0 0.12 0.12 {}
C {pfet.sym} 0 1230 0 0 {name=NUA model=pmos_lvt l=80n nfin=256}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l61 lab=SUA}
C {devices/lab_pin.sym} -20 1230 0 0 {name=l62 lab=PB}
C {devices/lab_pin.sym} 20 1260 0 1 {name=l63 lab=OUT}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l64 lab=VDD}
T {UP into OUT, 256 of the diode's 512 fins: Icp = Iref/2} 130 1210 0 0 0.12 0.12 {}
C {pfet.sym} 520 1230 0 0 {name=NSUA model=pmos_rvt l=20n nfin=32}
C {devices/lab_pin.sym} 540 1200 0 1 {name=l65 lab=VDD}
C {devices/lab_pin.sym} 500 1230 0 0 {name=l66 lab=UPB}
C {devices/lab_pin.sym} 540 1260 0 1 {name=l67 lab=SUA}
C {devices/lab_pin.sym} 540 1230 0 1 {name=l68 lab=VDD}
T {UP source switch, rvt 32 fins: off, its leakage goes into OUT (H2)} 650 1210 0 0 0.12 0.12 {}
C {pfet.sym} 1040 1230 0 0 {name=NUB model=pmos_lvt l=80n nfin=256}
C {devices/lab_pin.sym} 1060 1200 0 1 {name=l69 lab=SUB}
C {devices/lab_pin.sym} 1020 1230 0 0 {name=l70 lab=PB}
C {devices/lab_pin.sym} 1060 1260 0 1 {name=l71 lab=VREP}
C {devices/lab_pin.sym} 1060 1230 0 1 {name=l72 lab=VDD}
T {UP twin into VREP} 1170 1210 0 0 0.12 0.12 {}
C {pfet.sym} 0 1400 0 0 {name=NSUB model=pmos_rvt l=20n nfin=32}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l73 lab=VDD}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l74 lab=UP}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l75 lab=SUB}
C {devices/lab_pin.sym} 20 1400 0 1 {name=l76 lab=VDD}
T {twin switch, on while UP is low} 130 1380 0 0 0.12 0.12 {}
C {pfet.sym} 520 1400 0 0 {name=NRP model=pmos_lvt l=80n nfin=64}
C {devices/lab_pin.sym} 540 1370 0 1 {name=l77 lab=SRP}
C {devices/lab_pin.sym} 500 1400 0 0 {name=l78 lab=PB}
C {devices/lab_pin.sym} 540 1430 0 1 {name=l79 lab=R}
C {devices/lab_pin.sym} 540 1400 0 1 {name=l80 lab=VDD}
T {replica UP, 1/4 of NUA} 650 1380 0 0 0.12 0.12 {}
C {pfet.sym} 1040 1400 0 0 {name=NSRP model=pmos_rvt l=20n nfin=8}
C {devices/lab_pin.sym} 1060 1370 0 1 {name=l81 lab=VDD}
C {devices/lab_pin.sym} 1020 1400 0 0 {name=l82 lab=VSS}
C {devices/lab_pin.sym} 1060 1430 0 1 {name=l83 lab=SRP}
C {devices/lab_pin.sym} 1060 1400 0 1 {name=l84 lab=VDD}
T {always-on, NSUA's drop} 1170 1380 0 0 0.12 0.12 {}
C {nfet.sym} 0 1570 0 0 {name=NRN model=nmos_lvt l=80n nfin=64}
C {devices/lab_pin.sym} 20 1540 0 1 {name=l85 lab=R}
C {devices/lab_pin.sym} -20 1570 0 0 {name=l86 lab=NG}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l87 lab=SRN}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l88 lab=VSS}
T {replica DN, 1/4 of NDA} 130 1550 0 0 0.12 0.12 {}
C {nfet.sym} 520 1570 0 0 {name=NSRN model=nmos_rvt l=20n nfin=8}
C {devices/lab_pin.sym} 540 1540 0 1 {name=l89 lab=SRN}
C {devices/lab_pin.sym} 500 1570 0 0 {name=l90 lab=VDD}
C {devices/lab_pin.sym} 540 1600 0 1 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 540 1570 0 1 {name=l92 lab=VSS}
T {always-on, NSDA's drop} 650 1550 0 0 0.12 0.12 {}
C {pfet.sym} 1040 1570 0 0 {name=NPC model=pmos_lvt l=80n nfin=32}
C {devices/lab_pin.sym} 1060 1540 0 1 {name=l93 lab=SPC}
C {devices/lab_pin.sym} 1020 1570 0 0 {name=l94 lab=PB}
C {devices/lab_pin.sym} 1060 1600 0 1 {name=l95 lab=NG}
C {devices/lab_pin.sym} 1060 1570 0 1 {name=l96 lab=VDD}
T {Iref/16 = Icp/8 into the DN diode} 1170 1550 0 0 0.12 0.12 {}
C {pfet.sym} 0 1740 0 0 {name=NSPC model=pmos_rvt l=20n nfin=4}
C {devices/lab_pin.sym} 20 1710 0 1 {name=l97 lab=VDD}
C {devices/lab_pin.sym} -20 1740 0 0 {name=l98 lab=VSS}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l99 lab=SPC}
C {devices/lab_pin.sym} 20 1740 0 1 {name=l100 lab=VDD}
T {always-on, 1 per 8} 130 1720 0 0 0.12 0.12 {}
C {nfet.sym} 520 1740 0 0 {name=NND model=nmos_lvt l=80n nfin=32}
C {devices/lab_pin.sym} 540 1710 0 1 {name=l101 lab=NG}
C {devices/lab_pin.sym} 500 1740 0 0 {name=l102 lab=NG}
C {devices/lab_pin.sym} 540 1770 0 1 {name=l103 lab=SND}
C {devices/lab_pin.sym} 540 1740 0 1 {name=l104 lab=VSS}
T {DN diode at Icp/8, the outputs' density: A's +-Icp/32 trims it +-25 %} 650 1720 0 0 0.12 0.12 {}
C {nfet.sym} 1040 1740 0 0 {name=NSND model=nmos_rvt l=20n nfin=4}
C {devices/lab_pin.sym} 1060 1710 0 1 {name=l105 lab=SND}
C {devices/lab_pin.sym} 1020 1740 0 0 {name=l106 lab=VDD}
C {devices/lab_pin.sym} 1060 1770 0 1 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 1060 1740 0 1 {name=l108 lab=VSS}
T {always-on, 1 per 8} 1170 1720 0 0 0.12 0.12 {}
C {nfet.sym} 0 1910 0 0 {name=NDA model=nmos_lvt l=80n nfin=256}
C {devices/lab_pin.sym} 20 1880 0 1 {name=l109 lab=OUT}
C {devices/lab_pin.sym} -20 1910 0 0 {name=l110 lab=NG}
C {devices/lab_pin.sym} 20 1940 0 1 {name=l111 lab=SDA}
C {devices/lab_pin.sym} 20 1910 0 1 {name=l112 lab=VSS}
T {DN out of OUT} 130 1890 0 0 0.12 0.12 {}
C {nfet.sym} 520 1910 0 0 {name=NSDA model=nmos_rvt l=20n nfin=32}
C {devices/lab_pin.sym} 540 1880 0 1 {name=l113 lab=SDA}
C {devices/lab_pin.sym} 500 1910 0 0 {name=l114 lab=DN}
C {devices/lab_pin.sym} 540 1940 0 1 {name=l115 lab=VSS}
C {devices/lab_pin.sym} 540 1910 0 1 {name=l116 lab=VSS}
T {DN source switch, rvt 32 fins: off, its leakage comes out of OUT (H2)} 650 1890 0 0 0.12 0.12 {}
C {nfet.sym} 1040 1910 0 0 {name=NDB model=nmos_lvt l=80n nfin=256}
C {devices/lab_pin.sym} 1060 1880 0 1 {name=l117 lab=VREP}
C {devices/lab_pin.sym} 1020 1910 0 0 {name=l118 lab=NG}
C {devices/lab_pin.sym} 1060 1940 0 1 {name=l119 lab=SDB}
C {devices/lab_pin.sym} 1060 1910 0 1 {name=l120 lab=VSS}
T {DN twin out of VREP} 1170 1890 0 0 0.12 0.12 {}
C {nfet.sym} 0 2080 0 0 {name=NSDB model=nmos_rvt l=20n nfin=32}
C {devices/lab_pin.sym} 20 2050 0 1 {name=l121 lab=SDB}
C {devices/lab_pin.sym} -20 2080 0 0 {name=l122 lab=DNB}
C {devices/lab_pin.sym} 20 2110 0 1 {name=l123 lab=VSS}
C {devices/lab_pin.sym} 20 2080 0 1 {name=l124 lab=VSS}
T {twin switch, on while DN is low} 130 2060 0 0 0.12 0.12 {}
C {nfet.sym} 520 2080 0 0 {name=NAT model=nmos_lvt l=80n nfin=16}
C {devices/lab_pin.sym} 540 2050 0 1 {name=l125 lab=AT}
C {devices/lab_pin.sym} 500 2080 0 0 {name=l126 lab=TD}
C {devices/lab_pin.sym} 540 2110 0 1 {name=l127 lab=VSS}
C {devices/lab_pin.sym} 540 2080 0 1 {name=l128 lab=VSS}
T {A's tail, 1:1 of NTD: Icp/16, x4 with BOOST} 650 2060 0 0 0.12 0.12 {}
C {nfet.sym} 1040 2080 0 0 {name=NTD model=nmos_lvt l=80n nfin=16}
C {devices/lab_pin.sym} 1060 2050 0 1 {name=l129 lab=TD}
C {devices/lab_pin.sym} 1020 2080 0 0 {name=l130 lab=TD}
C {devices/lab_pin.sym} 1060 2110 0 1 {name=l131 lab=VSS}
C {devices/lab_pin.sym} 1060 2080 0 1 {name=l132 lab=VSS}
T {tail diode, the outputs' density} 1170 2060 0 0 0.12 0.12 {}
C {pfet.sym} 0 2250 0 0 {name=NPT model=pmos_lvt l=80n nfin=16}
C {devices/lab_pin.sym} 20 2220 0 1 {name=l133 lab=SPT}
C {devices/lab_pin.sym} -20 2250 0 0 {name=l134 lab=PB}
C {devices/lab_pin.sym} 20 2280 0 1 {name=l135 lab=TD}
C {devices/lab_pin.sym} 20 2250 0 1 {name=l136 lab=VDD}
T {Iref/32 = Icp/16 for A's tail} 130 2230 0 0 0.12 0.12 {}
C {pfet.sym} 1560 2080 0 0 {name=NSPT model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 1580 2050 0 1 {name=l247 lab=VDD}
C {devices/lab_pin.sym} 1540 2080 0 0 {name=l248 lab=VSS}
C {devices/lab_pin.sym} 1580 2110 0 1 {name=l249 lab=SPT}
C {devices/lab_pin.sym} 1580 2080 0 1 {name=l250 lab=VDD}
T {always-on, 1 per 8} 1690 2060 0 0 0.12 0.12 {}
C {nfet.sym} 520 2250 0 0 {name=NA1 model=nmos_slvt l=20n nfin=16}
C {devices/lab_pin.sym} 540 2220 0 1 {name=l137 lab=A1}
C {devices/lab_pin.sym} 500 2250 0 0 {name=l138 lab=R}
C {devices/lab_pin.sym} 540 2280 0 1 {name=l139 lab=AT}
C {devices/lab_pin.sym} 540 2250 0 1 {name=l140 lab=VSS}
T {input pair, slvt: the tail still conducts at OUT = 0.21 V} 650 2230 0 0 0.12 0.12 {}
C {nfet.sym} 1040 2250 0 0 {name=NA2 model=nmos_slvt l=20n nfin=16}
C {devices/lab_pin.sym} 1060 2220 0 1 {name=l141 lab=A2}
C {devices/lab_pin.sym} 1020 2250 0 0 {name=l142 lab=OUT}
C {devices/lab_pin.sym} 1060 2280 0 1 {name=l143 lab=AT}
C {devices/lab_pin.sym} 1060 2250 0 1 {name=l144 lab=VSS}
T {input on OUT} 1170 2230 0 0 0.12 0.12 {}
C {pfet.sym} 0 2420 0 0 {name=NA3 model=pmos_lvt l=80n nfin=8}
C {devices/lab_pin.sym} 20 2390 0 1 {name=l145 lab=VDD}
C {devices/lab_pin.sym} -20 2420 0 0 {name=l146 lab=A1}
C {devices/lab_pin.sym} 20 2450 0 1 {name=l147 lab=A1}
C {devices/lab_pin.sym} 20 2420 0 1 {name=l148 lab=VDD}
T {diode load} 130 2400 0 0 0.12 0.12 {}
C {pfet.sym} 520 2420 0 0 {name=NA4 model=pmos_lvt l=80n nfin=8}
C {devices/lab_pin.sym} 540 2390 0 1 {name=l149 lab=VDD}
C {devices/lab_pin.sym} 500 2420 0 0 {name=l150 lab=A2}
C {devices/lab_pin.sym} 540 2450 0 1 {name=l151 lab=A2}
C {devices/lab_pin.sym} 540 2420 0 1 {name=l152 lab=VDD}
T {diode load} 650 2400 0 0 0.12 0.12 {}
C {pfet.sym} 1040 2420 0 0 {name=NA5 model=pmos_lvt l=80n nfin=8}
C {devices/lab_pin.sym} 1060 2390 0 1 {name=l153 lab=VDD}
C {devices/lab_pin.sym} 1020 2420 0 0 {name=l154 lab=A1}
C {devices/lab_pin.sym} 1060 2450 0 1 {name=l155 lab=NG}
C {devices/lab_pin.sym} 1060 2420 0 1 {name=l156 lab=VDD}
T {R side into NG} 1170 2400 0 0 0.12 0.12 {}
C {pfet.sym} 0 2590 0 0 {name=NA6 model=pmos_lvt l=80n nfin=8}
C {devices/lab_pin.sym} 20 2560 0 1 {name=l157 lab=VDD}
C {devices/lab_pin.sym} -20 2590 0 0 {name=l158 lab=A2}
C {devices/lab_pin.sym} 20 2620 0 1 {name=l159 lab=A3}
C {devices/lab_pin.sym} 20 2590 0 1 {name=l160 lab=VDD}
T {OUT side, mirrored down} 130 2570 0 0 0.12 0.12 {}
C {nfet.sym} 520 2590 0 0 {name=NA7 model=nmos_lvt l=80n nfin=8}
C {devices/lab_pin.sym} 540 2560 0 1 {name=l161 lab=A3}
C {devices/lab_pin.sym} 500 2590 0 0 {name=l162 lab=A3}
C {devices/lab_pin.sym} 540 2620 0 1 {name=l163 lab=VSS}
C {devices/lab_pin.sym} 540 2590 0 1 {name=l164 lab=VSS}
T {its diode} 650 2570 0 0 0.12 0.12 {}
C {nfet.sym} 1040 2590 0 0 {name=NA8 model=nmos_lvt l=80n nfin=8}
C {devices/lab_pin.sym} 1060 2560 0 1 {name=l165 lab=NG}
C {devices/lab_pin.sym} 1020 2590 0 0 {name=l166 lab=A3}
C {devices/lab_pin.sym} 1060 2620 0 1 {name=l167 lab=VSS}
C {devices/lab_pin.sym} 1060 2590 0 1 {name=l168 lab=VSS}
T {sinks from NG} 1170 2570 0 0 0.12 0.12 {}
C {devices/capa.sym} 0 2800 0 0 {name=CNG value="\{4p*kc\}" m=1}
C {devices/lab_pin.sym} 0 2770 0 0 {name=l169 lab=NG}
C {devices/lab_pin.sym} 0 2830 0 0 {name=l170 lab=VSS}
T {NG's pole, the replica loop's dominant one: 4x the C with 4x the gm keeps its time constants} 30 2780 0 0 0.12 0.12 {}
C {devices/capa.sym} 520 2800 0 0 {name=CPB value="\{2p*kc\}" m=1}
C {devices/lab_pin.sym} 520 2770 0 0 {name=l171 lab=PB}
C {devices/lab_pin.sym} 520 2830 0 0 {name=l172 lab=VSS}
T {quiets PB at the switch edges} 550 2780 0 0 0.12 0.12 {}
C {devices/capa.sym} 1040 2800 0 0 {name=CREP value="\{0.8p*kc\}" m=1}
C {devices/lab_pin.sym} 1040 2770 0 0 {name=l173 lab=VREP}
C {devices/lab_pin.sym} 1040 2830 0 0 {name=l174 lab=VSS}
T {holds VREP through the reset overlap} 1070 2780 0 0 0.12 0.12 {}
C {devices/capa.sym} 0 3010 0 0 {name=CW1 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 0 2980 0 0 {name=l175 lab=UP}
C {devices/lab_pin.sym} 0 3040 0 0 {name=l176 lab=VSS}
C {devices/capa.sym} 60 3010 0 0 {name=CW2 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 60 2980 0 0 {name=l177 lab=UPB}
C {devices/lab_pin.sym} 60 3040 0 0 {name=l178 lab=VSS}
C {devices/capa.sym} 120 3010 0 0 {name=CW3 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 120 2980 0 0 {name=l179 lab=DN}
C {devices/lab_pin.sym} 120 3040 0 0 {name=l180 lab=VSS}
C {devices/capa.sym} 180 3010 0 0 {name=CW4 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 180 2980 0 0 {name=l181 lab=DNB}
C {devices/lab_pin.sym} 180 3040 0 0 {name=l182 lab=VSS}
C {devices/capa.sym} 240 3010 0 0 {name=CW5 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 240 2980 0 0 {name=l183 lab=NB}
C {devices/lab_pin.sym} 240 3040 0 0 {name=l184 lab=VSS}
C {devices/capa.sym} 300 3010 0 0 {name=CW6 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 300 2980 0 0 {name=l185 lab=T0}
C {devices/lab_pin.sym} 300 3040 0 0 {name=l186 lab=VSS}
C {devices/capa.sym} 360 3010 0 0 {name=CW7 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 360 2980 0 0 {name=l187 lab=T1}
C {devices/lab_pin.sym} 360 3040 0 0 {name=l188 lab=VSS}
C {devices/capa.sym} 420 3010 0 0 {name=CW8 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 420 2980 0 0 {name=l189 lab=T2}
C {devices/lab_pin.sym} 420 3040 0 0 {name=l190 lab=VSS}
C {devices/capa.sym} 480 3010 0 0 {name=CW9 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 480 2980 0 0 {name=l191 lab=T3}
C {devices/lab_pin.sym} 480 3040 0 0 {name=l192 lab=VSS}
C {devices/capa.sym} 540 3010 0 0 {name=CW10 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 540 2980 0 0 {name=l193 lab=T4}
C {devices/lab_pin.sym} 540 3040 0 0 {name=l194 lab=VSS}
C {devices/capa.sym} 600 3010 0 0 {name=CW11 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 600 2980 0 0 {name=l195 lab=BOOST}
C {devices/lab_pin.sym} 600 3040 0 0 {name=l196 lab=VSS}
C {devices/capa.sym} 660 3010 0 0 {name=CW12 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 660 2980 0 0 {name=l197 lab=OUT}
C {devices/lab_pin.sym} 660 3040 0 0 {name=l198 lab=VSS}
C {devices/capa.sym} 0 3120 0 0 {name=CW13 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 0 3090 0 0 {name=l199 lab=PB}
C {devices/lab_pin.sym} 0 3150 0 0 {name=l200 lab=VSS}
C {devices/capa.sym} 60 3120 0 0 {name=CW14 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 60 3090 0 0 {name=l201 lab=D0}
C {devices/lab_pin.sym} 60 3150 0 0 {name=l202 lab=VSS}
C {devices/capa.sym} 120 3120 0 0 {name=CW15 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 120 3090 0 0 {name=l203 lab=D1}
C {devices/lab_pin.sym} 120 3150 0 0 {name=l204 lab=VSS}
C {devices/capa.sym} 180 3120 0 0 {name=CW16 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 180 3090 0 0 {name=l205 lab=D2}
C {devices/lab_pin.sym} 180 3150 0 0 {name=l206 lab=VSS}
C {devices/capa.sym} 240 3120 0 0 {name=CW17 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 240 3090 0 0 {name=l207 lab=D3}
C {devices/lab_pin.sym} 240 3150 0 0 {name=l208 lab=VSS}
C {devices/capa.sym} 300 3120 0 0 {name=CW18 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 300 3090 0 0 {name=l209 lab=D4}
C {devices/lab_pin.sym} 300 3150 0 0 {name=l210 lab=VSS}
C {devices/capa.sym} 360 3120 0 0 {name=CW19 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 360 3090 0 0 {name=l211 lab=SD1}
C {devices/lab_pin.sym} 360 3150 0 0 {name=l212 lab=VSS}
C {devices/capa.sym} 420 3120 0 0 {name=CW20 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 420 3090 0 0 {name=l213 lab=SD3}
C {devices/lab_pin.sym} 420 3150 0 0 {name=l214 lab=VSS}
C {devices/capa.sym} 480 3120 0 0 {name=CW21 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 480 3090 0 0 {name=l215 lab=SUA}
C {devices/lab_pin.sym} 480 3150 0 0 {name=l216 lab=VSS}
C {devices/capa.sym} 540 3120 0 0 {name=CW22 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 540 3090 0 0 {name=l217 lab=VREP}
C {devices/lab_pin.sym} 540 3150 0 0 {name=l218 lab=VSS}
C {devices/capa.sym} 600 3120 0 0 {name=CW23 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 600 3090 0 0 {name=l219 lab=SUB}
C {devices/lab_pin.sym} 600 3150 0 0 {name=l220 lab=VSS}
C {devices/capa.sym} 660 3120 0 0 {name=CW24 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 660 3090 0 0 {name=l221 lab=R}
C {devices/lab_pin.sym} 660 3150 0 0 {name=l222 lab=VSS}
C {devices/capa.sym} 0 3230 0 0 {name=CW25 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 0 3200 0 0 {name=l223 lab=SRP}
C {devices/lab_pin.sym} 0 3260 0 0 {name=l224 lab=VSS}
C {devices/capa.sym} 60 3230 0 0 {name=CW26 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 60 3200 0 0 {name=l225 lab=NG}
C {devices/lab_pin.sym} 60 3260 0 0 {name=l226 lab=VSS}
C {devices/capa.sym} 120 3230 0 0 {name=CW27 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 120 3200 0 0 {name=l227 lab=SRN}
C {devices/lab_pin.sym} 120 3260 0 0 {name=l228 lab=VSS}
C {devices/capa.sym} 180 3230 0 0 {name=CW28 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 180 3200 0 0 {name=l229 lab=SPC}
C {devices/lab_pin.sym} 180 3260 0 0 {name=l230 lab=VSS}
C {devices/capa.sym} 240 3230 0 0 {name=CW29 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 240 3200 0 0 {name=l231 lab=SND}
C {devices/lab_pin.sym} 240 3260 0 0 {name=l232 lab=VSS}
C {devices/capa.sym} 300 3230 0 0 {name=CW30 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 300 3200 0 0 {name=l233 lab=SDA}
C {devices/lab_pin.sym} 300 3260 0 0 {name=l234 lab=VSS}
C {devices/capa.sym} 360 3230 0 0 {name=CW31 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 360 3200 0 0 {name=l235 lab=SDB}
C {devices/lab_pin.sym} 360 3260 0 0 {name=l236 lab=VSS}
C {devices/capa.sym} 420 3230 0 0 {name=CW32 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 420 3200 0 0 {name=l237 lab=AT}
C {devices/lab_pin.sym} 420 3260 0 0 {name=l238 lab=VSS}
C {devices/capa.sym} 480 3230 0 0 {name=CW33 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 480 3200 0 0 {name=l239 lab=TD}
C {devices/lab_pin.sym} 480 3260 0 0 {name=l240 lab=VSS}
C {devices/capa.sym} 540 3230 0 0 {name=CW34 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 540 3200 0 0 {name=l241 lab=A1}
C {devices/lab_pin.sym} 540 3260 0 0 {name=l242 lab=VSS}
C {devices/capa.sym} 600 3230 0 0 {name=CW35 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 600 3200 0 0 {name=l243 lab=A2}
C {devices/lab_pin.sym} 600 3260 0 0 {name=l244 lab=VSS}
C {devices/capa.sym} 660 3230 0 0 {name=CW36 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 660 3200 0 0 {name=l245 lab=A3}
C {devices/lab_pin.sym} 660 3260 0 0 {name=l246 lab=VSS}
C {devices/capa.sym} 720 3230 0 0 {name=CW37 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 720 3200 0 0 {name=l251 lab=SPT}
C {devices/lab_pin.sym} 720 3260 0 0 {name=l252 lab=VSS}
C {devices/capa.sym} 780 3230 0 0 {name=CW38 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 780 3200 0 0 {name=l257 lab=DB}
C {devices/lab_pin.sym} 780 3260 0 0 {name=l258 lab=VSS}
T {wire load: {cw} on every net but the supplies} 0 3300 0 0 0.15 0.15 {}
