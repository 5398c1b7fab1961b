v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pfd: falling-edge phase-frequency detector with NAND reset, 57 transistors.
REF and DIV each pass one equal inverter (RB, DB rise on the falling input edge) into a precharged
edge-triggered state element: X precharges while its clock is low, the rising clock with X high pulls QB low
(set), RST discharges X and QB returns high (clear). UP = INV(pass(QBU)) and UPB = INV(INV(QBU)) have equal
delays, so their edges align (DN, DNB alike). N = NAND(UP, DN), two inverters, RST = NAND(ND, EN): the reset
loop (NAND, 2 inverters, NAND, X, QB, pass, output) is 7 stages, so both outputs reach full level at zero
phase error (no dead zone); EN low holds RST high and UP = DN = 0.
LOCKWIN: H on CH ramps down only while exactly one of UP, DN is set and holds while both are; a clocked
inverter samples it into the latch while both are high (N low, NA high). LOCKWIN is high when the last
UP/DN pulse-width difference was under ~60 ps at tt (sets below ~60, clears above ~70; ~40/50 at ff,
~90/110 at ss). EN low clears it.} -40 -320 0 0 0.25 0.25 {}
C {devices/ipin.sym} -200 -100 0 0 {name=p1 lab=VDD}
C {devices/ipin.sym} -200 -80 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 -60 0 0 {name=p3 lab=REF}
C {devices/ipin.sym} -200 -40 0 0 {name=p4 lab=DIV}
C {devices/ipin.sym} -200 -20 0 0 {name=p5 lab=EN}
C {devices/opin.sym} -200 0 0 0 {name=p6 lab=UP}
C {devices/opin.sym} -200 20 0 0 {name=p7 lab=UPB}
C {devices/opin.sym} -200 40 0 0 {name=p8 lab=DN}
C {devices/opin.sym} -200 60 0 0 {name=p9 lab=DNB}
C {devices/opin.sym} -200 80 0 0 {name=p10 lab=LOCKWIN}
C {pfet.sym} 0 300 0 0 {name=NIRp model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 270 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 300 0 0 {name=l2 lab=REF}
C {devices/lab_pin.sym} 20 330 0 1 {name=l3 lab=RB}
C {devices/lab_pin.sym} 20 300 0 1 {name=l4 lab=VDD}
T {REF input buffer, 2+2 fins: a light load behind the 200 ohm source} 130 280 0 0 0.12 0.12 {}
C {nfet.sym} 520 300 0 0 {name=NIRn model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 540 270 0 1 {name=l5 lab=RB}
C {devices/lab_pin.sym} 500 300 0 0 {name=l6 lab=REF}
C {devices/lab_pin.sym} 540 330 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 540 300 0 1 {name=l8 lab=VSS}
T {REF buffer pull-down; RB rises on REF falling} 650 280 0 0 0.12 0.12 {}
C {pfet.sym} 1040 300 0 0 {name=NIDp model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1060 270 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 1020 300 0 0 {name=l10 lab=DIV}
C {devices/lab_pin.sym} 1060 330 0 1 {name=l11 lab=DB}
C {devices/lab_pin.sym} 1060 300 0 1 {name=l12 lab=VDD}
T {DIV input buffer: identical to REF's, so the paths match} 1170 280 0 0 0.12 0.12 {}
C {nfet.sym} 0 470 0 0 {name=NIDn model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 440 0 1 {name=l13 lab=DB}
C {devices/lab_pin.sym} -20 470 0 0 {name=l14 lab=DIV}
C {devices/lab_pin.sym} 20 500 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 20 470 0 1 {name=l16 lab=VSS}
T {DIV buffer pull-down} 130 450 0 0 0.12 0.12 {}
C {pfet.sym} 520 470 0 0 {name=NP1U model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 540 440 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 500 470 0 0 {name=l18 lab=RB}
C {devices/lab_pin.sym} 540 500 0 1 {name=l19 lab=XU}
C {devices/lab_pin.sym} 540 470 0 1 {name=l20 lab=VDD}
T {precharges X while the clock is low, 1 fin} 650 450 0 0 0.12 0.12 {}
C {nfet.sym} 1040 470 0 0 {name=NN1U model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1060 440 0 1 {name=l21 lab=XU}
C {devices/lab_pin.sym} 1020 470 0 0 {name=l22 lab=RST}
C {devices/lab_pin.sym} 1060 500 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 1060 470 0 1 {name=l24 lab=VSS}
T {clears X on RST, 2 fins: wins if the clock falls during reset} 1170 450 0 0 0.12 0.12 {}
C {pfet.sym} 0 640 0 0 {name=NP2U model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 610 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} -20 640 0 0 {name=l26 lab=XU}
C {devices/lab_pin.sym} 20 670 0 1 {name=l27 lab=QBU}
C {devices/lab_pin.sym} 20 640 0 1 {name=l28 lab=VDD}
T {returns QB high once X is low; holds it while the clock is high} 130 620 0 0 0.12 0.12 {}
C {nfet.sym} 520 640 0 0 {name=NN2U model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 540 610 0 1 {name=l29 lab=QBU}
C {devices/lab_pin.sym} 500 640 0 0 {name=l30 lab=RB}
C {devices/lab_pin.sym} 540 670 0 1 {name=l31 lab=MU}
C {devices/lab_pin.sym} 540 640 0 1 {name=l32 lab=VSS}
T {set stack, 2 fins: clock rising with X high pulls QB low in ~10 ps} 650 620 0 0 0.12 0.12 {}
C {nfet.sym} 1040 640 0 0 {name=NN3U model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1060 610 0 1 {name=l33 lab=MU}
C {devices/lab_pin.sym} 1020 640 0 0 {name=l34 lab=XU}
C {devices/lab_pin.sym} 1060 670 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 1060 640 0 1 {name=l36 lab=VSS}
T {lower half of the set stack, opened by X} 1170 620 0 0 0.12 0.12 {}
C {nfet.sym} 0 810 0 0 {name=NTNU model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 780 0 1 {name=l37 lab=QBU}
C {devices/lab_pin.sym} -20 810 0 0 {name=l38 lab=VDD}
C {devices/lab_pin.sym} 20 840 0 1 {name=l39 lab=QTU}
C {devices/lab_pin.sym} 20 810 0 1 {name=l40 lab=VSS}
T {always-on pass pair in the UP path: one inverter's delay} 130 790 0 0 0.12 0.12 {}
C {pfet.sym} 520 810 0 0 {name=NTPU model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 540 780 0 1 {name=l41 lab=QBU}
C {devices/lab_pin.sym} 500 810 0 0 {name=l42 lab=VSS}
C {devices/lab_pin.sym} 540 840 0 1 {name=l43 lab=QTU}
C {devices/lab_pin.sym} 540 810 0 1 {name=l44 lab=VDD}
T {so that UP lines up with UPB's two inverters} 650 790 0 0 0.12 0.12 {}
C {pfet.sym} 1040 810 0 0 {name=NOUp model=pmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 1060 780 0 1 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 1020 810 0 0 {name=l46 lab=QTU}
C {devices/lab_pin.sym} 1060 840 0 1 {name=l47 lab=UP}
C {devices/lab_pin.sym} 1060 810 0 1 {name=l48 lab=VDD}
T {UP driver, 3 fins: 16-fin twin switch, NAND, LOCKWIN stack} 1170 790 0 0 0.12 0.12 {}
C {nfet.sym} 0 980 0 0 {name=NOUn model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 20 950 0 1 {name=l49 lab=UP}
C {devices/lab_pin.sym} -20 980 0 0 {name=l50 lab=QTU}
C {devices/lab_pin.sym} 20 1010 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 20 980 0 1 {name=l52 lab=VSS}
T {UP pull-down, 3 fins} 130 960 0 0 0.12 0.12 {}
C {pfet.sym} 520 980 0 0 {name=NQUp model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 540 950 0 1 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 500 980 0 0 {name=l54 lab=QBU}
C {devices/lab_pin.sym} 540 1010 0 1 {name=l55 lab=Q1U}
C {devices/lab_pin.sym} 540 980 0 1 {name=l56 lab=VDD}
T {first stage to UPB, 1 fin up / 2 down: aligns UPB with UP} 650 960 0 0 0.12 0.12 {}
C {nfet.sym} 1040 980 0 0 {name=NQUn model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1060 950 0 1 {name=l57 lab=Q1U}
C {devices/lab_pin.sym} 1020 980 0 0 {name=l58 lab=QBU}
C {devices/lab_pin.sym} 1060 1010 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 1060 980 0 1 {name=l60 lab=VSS}
T {2 fins: UPB's rising edge as early as UP's falling one} 1170 960 0 0 0.12 0.12 {}
C {pfet.sym} 0 1150 0 0 {name=NBUp model=pmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 20 1120 0 1 {name=l61 lab=VDD}
C {devices/lab_pin.sym} -20 1150 0 0 {name=l62 lab=Q1U}
C {devices/lab_pin.sym} 20 1180 0 1 {name=l63 lab=UPB}
C {devices/lab_pin.sym} 20 1150 0 1 {name=l64 lab=VDD}
T {UPB driver, 3 fins: the 16-fin UP source switch} 130 1130 0 0 0.12 0.12 {}
C {nfet.sym} 520 1150 0 0 {name=NBUn model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 540 1120 0 1 {name=l65 lab=UPB}
C {devices/lab_pin.sym} 500 1150 0 0 {name=l66 lab=Q1U}
C {devices/lab_pin.sym} 540 1180 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 540 1150 0 1 {name=l68 lab=VSS}
T {UPB pull-down, 3 fins} 650 1130 0 0 0.12 0.12 {}
C {pfet.sym} 1040 1150 0 0 {name=NP1D model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1060 1120 0 1 {name=l69 lab=VDD}
C {devices/lab_pin.sym} 1020 1150 0 0 {name=l70 lab=DB}
C {devices/lab_pin.sym} 1060 1180 0 1 {name=l71 lab=XD}
C {devices/lab_pin.sym} 1060 1150 0 1 {name=l72 lab=VDD}
T {precharges X while the clock is low, 1 fin} 1170 1130 0 0 0.12 0.12 {}
C {nfet.sym} 0 1320 0 0 {name=NN1D model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 1290 0 1 {name=l73 lab=XD}
C {devices/lab_pin.sym} -20 1320 0 0 {name=l74 lab=RST}
C {devices/lab_pin.sym} 20 1350 0 1 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 20 1320 0 1 {name=l76 lab=VSS}
T {clears X on RST, 2 fins: wins if the clock falls during reset} 130 1300 0 0 0.12 0.12 {}
C {pfet.sym} 520 1320 0 0 {name=NP2D model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 540 1290 0 1 {name=l77 lab=VDD}
C {devices/lab_pin.sym} 500 1320 0 0 {name=l78 lab=XD}
C {devices/lab_pin.sym} 540 1350 0 1 {name=l79 lab=QBD}
C {devices/lab_pin.sym} 540 1320 0 1 {name=l80 lab=VDD}
T {returns QB high once X is low; holds it while the clock is high} 650 1300 0 0 0.12 0.12 {}
C {nfet.sym} 1040 1320 0 0 {name=NN2D model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1060 1290 0 1 {name=l81 lab=QBD}
C {devices/lab_pin.sym} 1020 1320 0 0 {name=l82 lab=DB}
C {devices/lab_pin.sym} 1060 1350 0 1 {name=l83 lab=MD}
C {devices/lab_pin.sym} 1060 1320 0 1 {name=l84 lab=VSS}
T {set stack, 2 fins: clock rising with X high pulls QB low in ~10 ps} 1170 1300 0 0 0.12 0.12 {}
C {nfet.sym} 0 1490 0 0 {name=NN3D model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 1460 0 1 {name=l85 lab=MD}
C {devices/lab_pin.sym} -20 1490 0 0 {name=l86 lab=XD}
C {devices/lab_pin.sym} 20 1520 0 1 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 20 1490 0 1 {name=l88 lab=VSS}
T {lower half of the set stack, opened by X} 130 1470 0 0 0.12 0.12 {}
C {nfet.sym} 520 1490 0 0 {name=NTND model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 540 1460 0 1 {name=l89 lab=QBD}
C {devices/lab_pin.sym} 500 1490 0 0 {name=l90 lab=VDD}
C {devices/lab_pin.sym} 540 1520 0 1 {name=l91 lab=QTD}
C {devices/lab_pin.sym} 540 1490 0 1 {name=l92 lab=VSS}
T {always-on pass pair in the DN path: one inverter's delay} 650 1470 0 0 0.12 0.12 {}
C {pfet.sym} 1040 1490 0 0 {name=NTPD model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1060 1460 0 1 {name=l93 lab=QBD}
C {devices/lab_pin.sym} 1020 1490 0 0 {name=l94 lab=VSS}
C {devices/lab_pin.sym} 1060 1520 0 1 {name=l95 lab=QTD}
C {devices/lab_pin.sym} 1060 1490 0 1 {name=l96 lab=VDD}
T {so that DN lines up with DNB's two inverters} 1170 1470 0 0 0.12 0.12 {}
C {pfet.sym} 0 1660 0 0 {name=NODp model=pmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l97 lab=VDD}
C {devices/lab_pin.sym} -20 1660 0 0 {name=l98 lab=QTD}
C {devices/lab_pin.sym} 20 1690 0 1 {name=l99 lab=DN}
C {devices/lab_pin.sym} 20 1660 0 1 {name=l100 lab=VDD}
T {DN driver, 3 fins up: DN's edges match UP's into the pump} 130 1640 0 0 0.12 0.12 {}
C {nfet.sym} 520 1660 0 0 {name=NODn model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 540 1630 0 1 {name=l101 lab=DN}
C {devices/lab_pin.sym} 500 1660 0 0 {name=l102 lab=QTD}
C {devices/lab_pin.sym} 540 1690 0 1 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 540 1660 0 1 {name=l104 lab=VSS}
T {4 fins down: the NMOS switch load ends DN as UPB's PMOS one ends UPB} 650 1640 0 0 0.12 0.12 {}
C {pfet.sym} 1040 1660 0 0 {name=NQDp model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 1060 1630 0 1 {name=l105 lab=VDD}
C {devices/lab_pin.sym} 1020 1660 0 0 {name=l106 lab=QBD}
C {devices/lab_pin.sym} 1060 1690 0 1 {name=l107 lab=Q1D}
C {devices/lab_pin.sym} 1060 1660 0 1 {name=l108 lab=VDD}
T {first stage to DNB, rvt 2+2: aligns DNB with DN} 1170 1640 0 0 0.12 0.12 {}
C {nfet.sym} 0 1830 0 0 {name=NQDn model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 1800 0 1 {name=l109 lab=Q1D}
C {devices/lab_pin.sym} -20 1830 0 0 {name=l110 lab=QBD}
C {devices/lab_pin.sym} 20 1860 0 1 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 20 1830 0 1 {name=l112 lab=VSS}
T {rvt pull-down of the same stage} 130 1810 0 0 0.12 0.12 {}
C {pfet.sym} 520 1830 0 0 {name=NBDp model=pmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 540 1800 0 1 {name=l113 lab=VDD}
C {devices/lab_pin.sym} 500 1830 0 0 {name=l114 lab=Q1D}
C {devices/lab_pin.sym} 540 1860 0 1 {name=l115 lab=DNB}
C {devices/lab_pin.sym} 540 1830 0 1 {name=l116 lab=VDD}
T {DNB driver, 3 fins: the 16-fin DN twin switch} 650 1810 0 0 0.12 0.12 {}
C {nfet.sym} 1040 1830 0 0 {name=NBDn model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 1060 1800 0 1 {name=l117 lab=DNB}
C {devices/lab_pin.sym} 1020 1830 0 0 {name=l118 lab=Q1D}
C {devices/lab_pin.sym} 1060 1860 0 1 {name=l119 lab=VSS}
C {devices/lab_pin.sym} 1060 1830 0 1 {name=l120 lab=VSS}
T {4 fins: DNB falls with DN rising} 1170 1810 0 0 0.12 0.12 {}
C {pfet.sym} 0 2000 0 0 {name=NRApa model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 1970 0 1 {name=l121 lab=VDD}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l122 lab=UP}
C {devices/lab_pin.sym} 20 2030 0 1 {name=l123 lab=N}
C {devices/lab_pin.sym} 20 2000 0 1 {name=l124 lab=VDD}
T {N = NAND(UP, DN): low once both are set} 130 1980 0 0 0.12 0.12 {}
C {pfet.sym} 520 2000 0 0 {name=NRApb model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 540 1970 0 1 {name=l125 lab=VDD}
C {devices/lab_pin.sym} 500 2000 0 0 {name=l126 lab=DN}
C {devices/lab_pin.sym} 540 2030 0 1 {name=l127 lab=N}
C {devices/lab_pin.sym} 540 2000 0 1 {name=l128 lab=VDD}
T {NAND pull-up, DN input} 650 1980 0 0 0.12 0.12 {}
C {nfet.sym} 1040 2000 0 0 {name=NRAna model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1060 1970 0 1 {name=l129 lab=N}
C {devices/lab_pin.sym} 1020 2000 0 0 {name=l130 lab=UP}
C {devices/lab_pin.sym} 1060 2030 0 1 {name=l131 lab=NRA}
C {devices/lab_pin.sym} 1060 2000 0 1 {name=l132 lab=VSS}
T {2-fin series pull-down} 1170 1980 0 0 0.12 0.12 {}
C {nfet.sym} 0 2170 0 0 {name=NRAnb model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 2140 0 1 {name=l133 lab=NRA}
C {devices/lab_pin.sym} -20 2170 0 0 {name=l134 lab=DN}
C {devices/lab_pin.sym} 20 2200 0 1 {name=l135 lab=VSS}
C {devices/lab_pin.sym} 20 2170 0 1 {name=l136 lab=VSS}
T {2-fin series pull-down} 130 2150 0 0 0.12 0.12 {}
C {pfet.sym} 520 2170 0 0 {name=NDAp model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 540 2140 0 1 {name=l137 lab=VDD}
C {devices/lab_pin.sym} 500 2170 0 0 {name=l138 lab=N}
C {devices/lab_pin.sym} 540 2200 0 1 {name=l139 lab=NA}
C {devices/lab_pin.sym} 540 2170 0 1 {name=l140 lab=VDD}
T {reset delay, 1 fin: with the next, UP and DN reach full level} 650 2150 0 0 0.12 0.12 {}
C {nfet.sym} 1040 2170 0 0 {name=NDAn model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1060 2140 0 1 {name=l141 lab=NA}
C {devices/lab_pin.sym} 1020 2170 0 0 {name=l142 lab=N}
C {devices/lab_pin.sym} 1060 2200 0 1 {name=l143 lab=VSS}
C {devices/lab_pin.sym} 1060 2170 0 1 {name=l144 lab=VSS}
T {NA = AND(UP, DN) also clocks the LOCKWIN sampler} 1170 2150 0 0 0.12 0.12 {}
C {pfet.sym} 0 2340 0 0 {name=NDBp model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 2310 0 1 {name=l145 lab=VDD}
C {devices/lab_pin.sym} -20 2340 0 0 {name=l146 lab=NA}
C {devices/lab_pin.sym} 20 2370 0 1 {name=l147 lab=ND}
C {devices/lab_pin.sym} 20 2340 0 1 {name=l148 lab=VDD}
T {second reset-delay inverter, 1 fin} 130 2320 0 0 0.12 0.12 {}
C {nfet.sym} 520 2340 0 0 {name=NDBn model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 540 2310 0 1 {name=l149 lab=ND}
C {devices/lab_pin.sym} 500 2340 0 0 {name=l150 lab=NA}
C {devices/lab_pin.sym} 540 2370 0 1 {name=l151 lab=VSS}
C {devices/lab_pin.sym} 540 2340 0 1 {name=l152 lab=VSS}
T {second reset-delay inverter} 650 2320 0 0 0.12 0.12 {}
C {pfet.sym} 1040 2340 0 0 {name=NRBpa model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1060 2310 0 1 {name=l153 lab=VDD}
C {devices/lab_pin.sym} 1020 2340 0 0 {name=l154 lab=ND}
C {devices/lab_pin.sym} 1060 2370 0 1 {name=l155 lab=RST}
C {devices/lab_pin.sym} 1060 2340 0 1 {name=l156 lab=VDD}
T {RST = NAND(ND, EN), 2 fins: drives the two 2-fin X reset devices} 1170 2320 0 0 0.12 0.12 {}
C {pfet.sym} 0 2510 0 0 {name=NRBpb model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 2480 0 1 {name=l157 lab=VDD}
C {devices/lab_pin.sym} -20 2510 0 0 {name=l158 lab=EN}
C {devices/lab_pin.sym} 20 2540 0 1 {name=l159 lab=RST}
C {devices/lab_pin.sym} 20 2510 0 1 {name=l160 lab=VDD}
T {EN low holds RST high: UP = DN = 0} 130 2490 0 0 0.12 0.12 {}
C {nfet.sym} 520 2510 0 0 {name=NRBna model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 540 2480 0 1 {name=l161 lab=RST}
C {devices/lab_pin.sym} 500 2510 0 0 {name=l162 lab=ND}
C {devices/lab_pin.sym} 540 2540 0 1 {name=l163 lab=NRB}
C {devices/lab_pin.sym} 540 2510 0 1 {name=l164 lab=VSS}
T {series pull-down} 650 2490 0 0 0.12 0.12 {}
C {nfet.sym} 1040 2510 0 0 {name=NRBnb model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1060 2480 0 1 {name=l165 lab=NRB}
C {devices/lab_pin.sym} 1020 2510 0 0 {name=l166 lab=EN}
C {devices/lab_pin.sym} 1060 2540 0 1 {name=l167 lab=VSS}
C {devices/lab_pin.sym} 1060 2510 0 1 {name=l168 lab=VSS}
T {series pull-down} 1170 2490 0 0 0.12 0.12 {}
C {pfet.sym} 0 2680 0 0 {name=NHpa model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 2650 0 1 {name=l169 lab=HM}
C {devices/lab_pin.sym} -20 2680 0 0 {name=l170 lab=UP}
C {devices/lab_pin.sym} 20 2710 0 1 {name=l171 lab=H}
C {devices/lab_pin.sym} 20 2680 0 1 {name=l172 lab=VDD}
T {recharges H while UP and DN are both low} 130 2660 0 0 0.12 0.12 {}
C {pfet.sym} 520 2680 0 0 {name=NHpb model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 540 2650 0 1 {name=l173 lab=VDD}
C {devices/lab_pin.sym} 500 2680 0 0 {name=l174 lab=DN}
C {devices/lab_pin.sym} 540 2710 0 1 {name=l175 lab=HM}
C {devices/lab_pin.sym} 540 2680 0 1 {name=l176 lab=VDD}
T {second half of the recharge stack} 650 2660 0 0 0.12 0.12 {}
C {nfet.sym} 1040 2680 0 0 {name=NHa1 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1060 2650 0 1 {name=l177 lab=H}
C {devices/lab_pin.sym} 1020 2680 0 0 {name=l178 lab=UP}
C {devices/lab_pin.sym} 1060 2710 0 1 {name=l179 lab=HA}
C {devices/lab_pin.sym} 1060 2680 0 1 {name=l180 lab=VSS}
T {UP set, DN not yet (QBD high): H ramps down, mid-rail after ~60 ps at tt} 1170 2660 0 0 0.12 0.12 {}
C {nfet.sym} 0 2850 0 0 {name=NHa2 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 2820 0 1 {name=l181 lab=HA}
C {devices/lab_pin.sym} -20 2850 0 0 {name=l182 lab=QBD}
C {devices/lab_pin.sym} 20 2880 0 1 {name=l183 lab=VSS}
C {devices/lab_pin.sym} 20 2850 0 1 {name=l184 lab=VSS}
T {QBD falls as DN sets: the ramp stops} 130 2830 0 0 0.12 0.12 {}
C {nfet.sym} 520 2850 0 0 {name=NHb1 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 540 2820 0 1 {name=l185 lab=H}
C {devices/lab_pin.sym} 500 2850 0 0 {name=l186 lab=DN}
C {devices/lab_pin.sym} 540 2880 0 1 {name=l187 lab=HB}
C {devices/lab_pin.sym} 540 2850 0 1 {name=l188 lab=VSS}
T {DN set, UP not yet: the mirror case} 650 2830 0 0 0.12 0.12 {}
C {nfet.sym} 1040 2850 0 0 {name=NHb2 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1060 2820 0 1 {name=l189 lab=HB}
C {devices/lab_pin.sym} 1020 2850 0 0 {name=l190 lab=QBU}
C {devices/lab_pin.sym} 1060 2880 0 1 {name=l191 lab=VSS}
C {devices/lab_pin.sym} 1060 2850 0 1 {name=l192 lab=VSS}
T {QBU falls as UP sets} 1170 2830 0 0 0.12 0.12 {}
C {pfet.sym} 0 3020 0 0 {name=NCpa model=pmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 20 2990 0 1 {name=l193 lab=VDD}
C {devices/lab_pin.sym} -20 3020 0 0 {name=l194 lab=H}
C {devices/lab_pin.sym} 20 3050 0 1 {name=l195 lab=CP}
C {devices/lab_pin.sym} 20 3020 0 1 {name=l196 lab=VDD}
T {clocked inverter, 4 fins: resolves H into LB within the ~50 ps window} 130 3000 0 0 0.12 0.12 {}
C {pfet.sym} 520 3020 0 0 {name=NCpb model=pmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 540 2990 0 1 {name=l197 lab=CP}
C {devices/lab_pin.sym} 500 3020 0 0 {name=l198 lab=N}
C {devices/lab_pin.sym} 540 3050 0 1 {name=l199 lab=LB}
C {devices/lab_pin.sym} 540 3020 0 1 {name=l200 lab=VDD}
T {clock: on while N is low (UP and DN both set)} 650 3000 0 0 0.12 0.12 {}
C {nfet.sym} 1040 3020 0 0 {name=NCna model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 1060 2990 0 1 {name=l201 lab=LB}
C {devices/lab_pin.sym} 1020 3020 0 0 {name=l202 lab=NA}
C {devices/lab_pin.sym} 1060 3050 0 1 {name=l203 lab=CN}
C {devices/lab_pin.sym} 1060 3020 0 1 {name=l204 lab=VSS}
T {clock: on while NA is high} 1170 3000 0 0 0.12 0.12 {}
C {nfet.sym} 0 3190 0 0 {name=NCnb model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 20 3160 0 1 {name=l205 lab=CN}
C {devices/lab_pin.sym} -20 3190 0 0 {name=l206 lab=H}
C {devices/lab_pin.sym} 20 3220 0 1 {name=l207 lab=VSS}
C {devices/lab_pin.sym} 20 3190 0 1 {name=l208 lab=VSS}
T {H sees only gates: no charge sharing onto it} 130 3170 0 0 0.12 0.12 {}
C {pfet.sym} 520 3190 0 0 {name=NLAp model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 540 3160 0 1 {name=l209 lab=VDD}
C {devices/lab_pin.sym} 500 3190 0 0 {name=l210 lab=LB}
C {devices/lab_pin.sym} 540 3220 0 1 {name=l211 lab=LOCKWIN}
C {devices/lab_pin.sym} 540 3190 0 1 {name=l212 lab=VDD}
T {latch and output inverter: LOCKWIN = H as sampled} 650 3170 0 0 0.12 0.12 {}
C {nfet.sym} 1040 3190 0 0 {name=NLAn model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1060 3160 0 1 {name=l213 lab=LOCKWIN}
C {devices/lab_pin.sym} 1020 3190 0 0 {name=l214 lab=LB}
C {devices/lab_pin.sym} 1060 3220 0 1 {name=l215 lab=VSS}
C {devices/lab_pin.sym} 1060 3190 0 1 {name=l216 lab=VSS}
T {output pull-down} 1170 3170 0 0 0.12 0.12 {}
C {pfet.sym} 0 3360 0 0 {name=NLKp model=pmos_rvt l=200n nfin=1}
C {devices/lab_pin.sym} 20 3330 0 1 {name=l217 lab=VDD}
C {devices/lab_pin.sym} -20 3360 0 0 {name=l218 lab=LOCKWIN}
C {devices/lab_pin.sym} 20 3390 0 1 {name=l219 lab=LB}
C {devices/lab_pin.sym} 20 3360 0 1 {name=l220 lab=VDD}
T {keeper, rvt l=200n: weak, the clocked inverter overrides it} 130 3340 0 0 0.12 0.12 {}
C {nfet.sym} 520 3360 0 0 {name=NLKn model=nmos_rvt l=200n nfin=1}
C {devices/lab_pin.sym} 540 3330 0 1 {name=l221 lab=LB}
C {devices/lab_pin.sym} 500 3360 0 0 {name=l222 lab=LOCKWIN}
C {devices/lab_pin.sym} 540 3390 0 1 {name=l223 lab=VSS}
C {devices/lab_pin.sym} 540 3360 0 1 {name=l224 lab=VSS}
T {keeper pull-down, rvt l=200n} 650 3340 0 0 0.12 0.12 {}
C {pfet.sym} 1040 3360 0 0 {name=NLc model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1060 3330 0 1 {name=l225 lab=VDD}
C {devices/lab_pin.sym} 1020 3360 0 0 {name=l226 lab=EN}
C {devices/lab_pin.sym} 1060 3390 0 1 {name=l227 lab=LB}
C {devices/lab_pin.sym} 1060 3360 0 1 {name=l228 lab=VDD}
T {EN low clears LOCKWIN} 1170 3340 0 0 0.12 0.12 {}
C {devices/capa.sym} 0 3570 0 0 {name=CH value="\{2.8f*kc\}" m=1}
C {devices/lab_pin.sym} 0 3540 0 0 {name=l229 lab=H}
C {devices/lab_pin.sym} 0 3600 0 0 {name=l230 lab=VSS}
T {sets H's ramp: mid-rail after ~60 ps of difference at tt} 30 3550 0 0 0.12 0.12 {}
C {devices/capa.sym} 0 3780 0 0 {name=CW1 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 0 3750 0 0 {name=l231 lab=REF}
C {devices/lab_pin.sym} 0 3810 0 0 {name=l232 lab=VSS}
C {devices/capa.sym} 60 3780 0 0 {name=CW2 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 60 3750 0 0 {name=l233 lab=DIV}
C {devices/lab_pin.sym} 60 3810 0 0 {name=l234 lab=VSS}
C {devices/capa.sym} 120 3780 0 0 {name=CW3 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 120 3750 0 0 {name=l235 lab=EN}
C {devices/lab_pin.sym} 120 3810 0 0 {name=l236 lab=VSS}
C {devices/capa.sym} 180 3780 0 0 {name=CW4 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 180 3750 0 0 {name=l237 lab=UP}
C {devices/lab_pin.sym} 180 3810 0 0 {name=l238 lab=VSS}
C {devices/capa.sym} 240 3780 0 0 {name=CW5 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 240 3750 0 0 {name=l239 lab=UPB}
C {devices/lab_pin.sym} 240 3810 0 0 {name=l240 lab=VSS}
C {devices/capa.sym} 300 3780 0 0 {name=CW6 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 300 3750 0 0 {name=l241 lab=DN}
C {devices/lab_pin.sym} 300 3810 0 0 {name=l242 lab=VSS}
C {devices/capa.sym} 360 3780 0 0 {name=CW7 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 360 3750 0 0 {name=l243 lab=DNB}
C {devices/lab_pin.sym} 360 3810 0 0 {name=l244 lab=VSS}
C {devices/capa.sym} 420 3780 0 0 {name=CW8 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 420 3750 0 0 {name=l245 lab=LOCKWIN}
C {devices/lab_pin.sym} 420 3810 0 0 {name=l246 lab=VSS}
C {devices/capa.sym} 480 3780 0 0 {name=CW9 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 480 3750 0 0 {name=l247 lab=RB}
C {devices/lab_pin.sym} 480 3810 0 0 {name=l248 lab=VSS}
C {devices/capa.sym} 540 3780 0 0 {name=CW10 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 540 3750 0 0 {name=l249 lab=DB}
C {devices/lab_pin.sym} 540 3810 0 0 {name=l250 lab=VSS}
C {devices/capa.sym} 600 3780 0 0 {name=CW11 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 600 3750 0 0 {name=l251 lab=XU}
C {devices/lab_pin.sym} 600 3810 0 0 {name=l252 lab=VSS}
C {devices/capa.sym} 660 3780 0 0 {name=CW12 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 660 3750 0 0 {name=l253 lab=RST}
C {devices/lab_pin.sym} 660 3810 0 0 {name=l254 lab=VSS}
C {devices/capa.sym} 0 3890 0 0 {name=CW13 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 0 3860 0 0 {name=l255 lab=QBU}
C {devices/lab_pin.sym} 0 3920 0 0 {name=l256 lab=VSS}
C {devices/capa.sym} 60 3890 0 0 {name=CW14 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 60 3860 0 0 {name=l257 lab=MU}
C {devices/lab_pin.sym} 60 3920 0 0 {name=l258 lab=VSS}
C {devices/capa.sym} 120 3890 0 0 {name=CW15 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 120 3860 0 0 {name=l259 lab=QTU}
C {devices/lab_pin.sym} 120 3920 0 0 {name=l260 lab=VSS}
C {devices/capa.sym} 180 3890 0 0 {name=CW16 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 180 3860 0 0 {name=l261 lab=Q1U}
C {devices/lab_pin.sym} 180 3920 0 0 {name=l262 lab=VSS}
C {devices/capa.sym} 240 3890 0 0 {name=CW17 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 240 3860 0 0 {name=l263 lab=XD}
C {devices/lab_pin.sym} 240 3920 0 0 {name=l264 lab=VSS}
C {devices/capa.sym} 300 3890 0 0 {name=CW18 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 300 3860 0 0 {name=l265 lab=QBD}
C {devices/lab_pin.sym} 300 3920 0 0 {name=l266 lab=VSS}
C {devices/capa.sym} 360 3890 0 0 {name=CW19 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 360 3860 0 0 {name=l267 lab=MD}
C {devices/lab_pin.sym} 360 3920 0 0 {name=l268 lab=VSS}
C {devices/capa.sym} 420 3890 0 0 {name=CW20 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 420 3860 0 0 {name=l269 lab=QTD}
C {devices/lab_pin.sym} 420 3920 0 0 {name=l270 lab=VSS}
C {devices/capa.sym} 480 3890 0 0 {name=CW21 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 480 3860 0 0 {name=l271 lab=Q1D}
C {devices/lab_pin.sym} 480 3920 0 0 {name=l272 lab=VSS}
C {devices/capa.sym} 540 3890 0 0 {name=CW22 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 540 3860 0 0 {name=l273 lab=N}
C {devices/lab_pin.sym} 540 3920 0 0 {name=l274 lab=VSS}
C {devices/capa.sym} 600 3890 0 0 {name=CW23 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 600 3860 0 0 {name=l275 lab=NRA}
C {devices/lab_pin.sym} 600 3920 0 0 {name=l276 lab=VSS}
C {devices/capa.sym} 660 3890 0 0 {name=CW24 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 660 3860 0 0 {name=l277 lab=NA}
C {devices/lab_pin.sym} 660 3920 0 0 {name=l278 lab=VSS}
C {devices/capa.sym} 0 4000 0 0 {name=CW25 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 0 3970 0 0 {name=l279 lab=ND}
C {devices/lab_pin.sym} 0 4030 0 0 {name=l280 lab=VSS}
C {devices/capa.sym} 60 4000 0 0 {name=CW26 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 60 3970 0 0 {name=l281 lab=NRB}
C {devices/lab_pin.sym} 60 4030 0 0 {name=l282 lab=VSS}
C {devices/capa.sym} 120 4000 0 0 {name=CW27 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 120 3970 0 0 {name=l283 lab=H}
C {devices/lab_pin.sym} 120 4030 0 0 {name=l284 lab=VSS}
C {devices/capa.sym} 180 4000 0 0 {name=CW28 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 180 3970 0 0 {name=l285 lab=HM}
C {devices/lab_pin.sym} 180 4030 0 0 {name=l286 lab=VSS}
C {devices/capa.sym} 240 4000 0 0 {name=CW29 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 240 3970 0 0 {name=l287 lab=HA}
C {devices/lab_pin.sym} 240 4030 0 0 {name=l288 lab=VSS}
C {devices/capa.sym} 300 4000 0 0 {name=CW30 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 300 3970 0 0 {name=l289 lab=HB}
C {devices/lab_pin.sym} 300 4030 0 0 {name=l290 lab=VSS}
C {devices/capa.sym} 360 4000 0 0 {name=CW31 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 360 3970 0 0 {name=l291 lab=CP}
C {devices/lab_pin.sym} 360 4030 0 0 {name=l292 lab=VSS}
C {devices/capa.sym} 420 4000 0 0 {name=CW32 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 420 3970 0 0 {name=l293 lab=LB}
C {devices/lab_pin.sym} 420 4030 0 0 {name=l294 lab=VSS}
C {devices/capa.sym} 480 4000 0 0 {name=CW33 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 480 3970 0 0 {name=l295 lab=CN}
C {devices/lab_pin.sym} 480 4030 0 0 {name=l296 lab=VSS}
T {wire load: {cw} on every net but the supplies} 0 4070 0 0 0.15 0.15 {}
