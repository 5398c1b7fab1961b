v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {div: the divider of kilnpll (its gain counter is the leaf gcnt).
Three modular 2/3 cells of TSPC flops, N = 8 + 4*P2 + 2*P1 + P0 (8..15; 8..12 used).
Cell i: F' = NOR(F, Pi*Mi) (F clocks the next cell), M' = F*Mnext (M of cell 2: M2' = F2).
OUT = M0, a one-CK-cycle high pulse per N cycles from a flop on CK: its falling edge is CK rising
through the OUT flop's clocked pull-down, whatever the ratio (the PFD acts on that edge).
RSTB low: F0 held low through its stage 1 (synchronous, CK keeps running), then F1, F2, M1, M2
forced with the cells' clocks stopped low; the first OUT falling edge comes on the 9th CK rising
edge after RSTB rises (the 10th if RSTB rises within about a tenth of a CK period before an edge).} -40 -420 0 0 0.25 0.25 {}
C {devices/ipin.sym} -200 -180 0 0 {name=p1 lab=VDD}
C {devices/ipin.sym} -200 -160 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 -140 0 0 {name=p3 lab=CK}
C {devices/ipin.sym} -200 -120 0 0 {name=p4 lab=P0}
C {devices/ipin.sym} -200 -100 0 0 {name=p5 lab=P1}
C {devices/ipin.sym} -200 -80 0 0 {name=p6 lab=P2}
C {devices/ipin.sym} -200 -60 0 0 {name=p7 lab=RSTB}
C {devices/opin.sym} -200 -40 0 0 {name=p8 lab=OUT}
T {RST = !RSTB} 0 -10 0 0 0.2 0.2 {}
C {pfet.sym} 20 60 0 0 {name=NIRp model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 40 30 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 0 60 0 0 {name=l2 lab=RSTB}
C {devices/lab_pin.sym} 40 90 0 1 {name=l3 lab=RST}
C {devices/lab_pin.sym} 40 60 0 1 {name=l4 lab=VDD}
T {1 fin: RST drives 4
gates, no speed need} -10 105 0 0 0.1 0.1 {}
C {nfet.sym} 190 60 0 0 {name=NIRn model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 210 30 0 1 {name=l5 lab=RST}
C {devices/lab_pin.sym} 170 60 0 0 {name=l6 lab=RSTB}
C {devices/lab_pin.sym} 210 90 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 210 60 0 1 {name=l8 lab=VSS}
T {1 fin: RST drives 4
gates, no speed need} 160 105 0 0 0.1 0.1 {}
T {cell 0, F0 = NOR(F0, P0*M0) at CK; RST holds X low (synchronous reset); F0 clocks cell 1} 0 220 0 0 0.2 0.2 {}
C {pfet.sym} 20 290 0 0 {name=NF0u0RST model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 40 260 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 0 290 0 0 {name=l10 lab=RST}
C {devices/lab_pin.sym} 40 320 0 1 {name=l11 lab=UF00}
C {devices/lab_pin.sym} 40 290 0 1 {name=l12 lab=VDD}
T {1 fin: 4-high stack still
settles in 100 ps (5 GHz,
ss)} -10 335 0 0 0.1 0.1 {}
C {pfet.sym} 190 290 0 0 {name=NF0u1F0 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 210 260 0 1 {name=l13 lab=UF00}
C {devices/lab_pin.sym} 170 290 0 0 {name=l14 lab=F0}
C {devices/lab_pin.sym} 210 320 0 1 {name=l15 lab=UF01}
C {devices/lab_pin.sym} 210 290 0 1 {name=l16 lab=VDD}
T {1 fin: 4-high stack still
settles in 100 ps (5 GHz,
ss)} 160 335 0 0 0.1 0.1 {}
C {pfet.sym} 360 290 0 0 {name=NF0u2P0 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 380 260 0 1 {name=l17 lab=UF01}
C {devices/lab_pin.sym} 340 290 0 0 {name=l18 lab=P0}
C {devices/lab_pin.sym} 380 320 0 1 {name=l19 lab=UF02}
C {devices/lab_pin.sym} 380 290 0 1 {name=l20 lab=VDD}
T {1 fin: 4-high stack still
settles in 100 ps (5 GHz,
ss)} 330 335 0 0 0.1 0.1 {}
C {pfet.sym} 530 290 0 0 {name=NF0u2OUT model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 550 260 0 1 {name=l21 lab=UF01}
C {devices/lab_pin.sym} 510 290 0 0 {name=l22 lab=OUT}
C {devices/lab_pin.sym} 550 320 0 1 {name=l23 lab=UF02}
C {devices/lab_pin.sym} 550 290 0 1 {name=l24 lab=VDD}
T {1 fin: 4-high stack still
settles in 100 ps (5 GHz,
ss)} 500 335 0 0 0.1 0.1 {}
C {pfet.sym} 700 290 0 0 {name=NF0uc model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 720 260 0 1 {name=l25 lab=UF02}
C {devices/lab_pin.sym} 680 290 0 0 {name=l26 lab=CK}
C {devices/lab_pin.sym} 720 320 0 1 {name=l27 lab=XF0}
C {devices/lab_pin.sym} 720 290 0 1 {name=l28 lab=VDD}
T {1 fin: clocked pull-up
next to X} 670 335 0 0 0.1 0.1 {}
C {nfet.sym} 870 290 0 0 {name=NF0d0F0 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 890 260 0 1 {name=l29 lab=XF0}
C {devices/lab_pin.sym} 850 290 0 0 {name=l30 lab=F0}
C {devices/lab_pin.sym} 890 320 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 890 290 0 1 {name=l32 lab=VSS}
T {1 fin: stage-1 logic} 840 335 0 0 0.1 0.1 {}
C {nfet.sym} 1040 290 0 0 {name=NF0d1P0 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1060 260 0 1 {name=l33 lab=XF0}
C {devices/lab_pin.sym} 1020 290 0 0 {name=l34 lab=P0}
C {devices/lab_pin.sym} 1060 320 0 1 {name=l35 lab=DF010}
C {devices/lab_pin.sym} 1060 290 0 1 {name=l36 lab=VSS}
T {1 fin: stage-1 logic} 1010 335 0 0 0.1 0.1 {}
C {nfet.sym} 1210 290 0 0 {name=NF0d1OUT model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1230 260 0 1 {name=l37 lab=DF010}
C {devices/lab_pin.sym} 1190 290 0 0 {name=l38 lab=OUT}
C {devices/lab_pin.sym} 1230 320 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 1230 290 0 1 {name=l40 lab=VSS}
T {1 fin: stage-1 logic} 1180 335 0 0 0.1 0.1 {}
C {nfet.sym} 1380 290 0 0 {name=NF0d2RST model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1400 260 0 1 {name=l41 lab=XF0}
C {devices/lab_pin.sym} 1360 290 0 0 {name=l42 lab=RST}
C {devices/lab_pin.sym} 1400 320 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 1400 290 0 1 {name=l44 lab=VSS}
T {1 fin: stage-1 logic} 1350 335 0 0 0.1 0.1 {}
C {pfet.sym} 1550 290 0 0 {name=NF0yp model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1570 260 0 1 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 1530 290 0 0 {name=l46 lab=CK}
C {devices/lab_pin.sym} 1570 320 0 1 {name=l47 lab=YF0}
C {devices/lab_pin.sym} 1570 290 0 1 {name=l48 lab=VDD}
T {2 fins: drives the 3-fin
output stage} 1520 335 0 0 0.1 0.1 {}
C {nfet.sym} 1720 290 0 0 {name=NF0yx model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1740 260 0 1 {name=l49 lab=YF0}
C {devices/lab_pin.sym} 1700 290 0 0 {name=l50 lab=XF0}
C {devices/lab_pin.sym} 1740 320 0 1 {name=l51 lab=EF0}
C {devices/lab_pin.sym} 1740 290 0 1 {name=l52 lab=VSS}
T {2 fins: drives the 3-fin
output stage} 1690 335 0 0 0.1 0.1 {}
C {nfet.sym} 1890 290 0 0 {name=NF0yc model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1910 260 0 1 {name=l53 lab=EF0}
C {devices/lab_pin.sym} 1870 290 0 0 {name=l54 lab=CK}
C {devices/lab_pin.sym} 1910 320 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 1910 290 0 1 {name=l56 lab=VSS}
T {2 fins: drives the 3-fin
output stage} 1860 335 0 0 0.1 0.1 {}
C {pfet.sym} 2060 290 0 0 {name=NF0qp model=pmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 2080 260 0 1 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 2040 290 0 0 {name=l58 lab=YF0}
C {devices/lab_pin.sym} 2080 320 0 1 {name=l59 lab=F0}
C {devices/lab_pin.sym} 2080 290 0 1 {name=l60 lab=VDD}
T {3 fins: F0 is cell 1's
clock (12 fins of gates);
a sharp edge, for margin} 2030 335 0 0 0.1 0.1 {}
C {nfet.sym} 2230 290 0 0 {name=NF0qc model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 2250 260 0 1 {name=l61 lab=F0}
C {devices/lab_pin.sym} 2210 290 0 0 {name=l62 lab=CK}
C {devices/lab_pin.sym} 2250 320 0 1 {name=l63 lab=OF0}
C {devices/lab_pin.sym} 2250 290 0 1 {name=l64 lab=VSS}
T {3 fins: F0 is cell 1's
clock (12 fins of gates);
a sharp edge, for margin} 2200 335 0 0 0.1 0.1 {}
C {nfet.sym} 2400 290 0 0 {name=NF0qy model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 2420 260 0 1 {name=l65 lab=OF0}
C {devices/lab_pin.sym} 2380 290 0 0 {name=l66 lab=YF0}
C {devices/lab_pin.sym} 2420 320 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 2420 290 0 1 {name=l68 lab=VSS}
T {3 fins: F0 is cell 1's
clock (12 fins of gates);
a sharp edge, for margin} 2370 335 0 0 0.1 0.1 {}
T {F0B for the M0 gate} 0 450 0 0 0.2 0.2 {}
C {pfet.sym} 20 520 0 0 {name=NIF0p model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 40 490 0 1 {name=l69 lab=VDD}
C {devices/lab_pin.sym} 0 520 0 0 {name=l70 lab=F0}
C {devices/lab_pin.sym} 40 550 0 1 {name=l71 lab=F0B}
C {devices/lab_pin.sym} 40 520 0 1 {name=l72 lab=VDD}
T {1 fin: F0B drives 2 gates} -10 565 0 0 0.1 0.1 {}
C {nfet.sym} 190 520 0 0 {name=NIF0n model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 210 490 0 1 {name=l73 lab=F0B}
C {devices/lab_pin.sym} 170 520 0 0 {name=l74 lab=F0}
C {devices/lab_pin.sym} 210 550 0 1 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 210 520 0 1 {name=l76 lab=VSS}
T {1 fin: F0B drives 2 gates} 160 565 0 0 0.1 0.1 {}
T {cell 0, OUT = M0 = F0*M1 = NOR(F0B, MB1) at CK; a one-CK-cycle pulse, never high twice: glitch-free} 0 680 0 0 0.2 0.2 {}
C {pfet.sym} 20 750 0 0 {name=NM0u0F0B model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 40 720 0 1 {name=l77 lab=VDD}
C {devices/lab_pin.sym} 0 750 0 0 {name=l78 lab=F0B}
C {devices/lab_pin.sym} 40 780 0 1 {name=l79 lab=UM00}
C {devices/lab_pin.sym} 40 750 0 1 {name=l80 lab=VDD}
T {1 fin: stage-1 logic,
settles in half a clock} -10 795 0 0 0.1 0.1 {}
C {pfet.sym} 190 750 0 0 {name=NM0u1MB1 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 210 720 0 1 {name=l81 lab=UM00}
C {devices/lab_pin.sym} 170 750 0 0 {name=l82 lab=MB1}
C {devices/lab_pin.sym} 210 780 0 1 {name=l83 lab=UM01}
C {devices/lab_pin.sym} 210 750 0 1 {name=l84 lab=VDD}
T {1 fin: stage-1 logic,
settles in half a clock} 160 795 0 0 0.1 0.1 {}
C {pfet.sym} 360 750 0 0 {name=NM0uc model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 380 720 0 1 {name=l85 lab=UM01}
C {devices/lab_pin.sym} 340 750 0 0 {name=l86 lab=CK}
C {devices/lab_pin.sym} 380 780 0 1 {name=l87 lab=XM0}
C {devices/lab_pin.sym} 380 750 0 1 {name=l88 lab=VDD}
T {1 fin: clocked pull-up
next to X} 330 795 0 0 0.1 0.1 {}
C {nfet.sym} 530 750 0 0 {name=NM0d0F0B model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 550 720 0 1 {name=l89 lab=XM0}
C {devices/lab_pin.sym} 510 750 0 0 {name=l90 lab=F0B}
C {devices/lab_pin.sym} 550 780 0 1 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 550 750 0 1 {name=l92 lab=VSS}
T {1 fin: stage-1 logic} 500 795 0 0 0.1 0.1 {}
C {nfet.sym} 700 750 0 0 {name=NM0d1MB1 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 720 720 0 1 {name=l93 lab=XM0}
C {devices/lab_pin.sym} 680 750 0 0 {name=l94 lab=MB1}
C {devices/lab_pin.sym} 720 780 0 1 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 720 750 0 1 {name=l96 lab=VSS}
T {1 fin: stage-1 logic} 670 795 0 0 0.1 0.1 {}
C {pfet.sym} 870 750 0 0 {name=NM0yp model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 890 720 0 1 {name=l97 lab=VDD}
C {devices/lab_pin.sym} 850 750 0 0 {name=l98 lab=CK}
C {devices/lab_pin.sym} 890 780 0 1 {name=l99 lab=YM0}
C {devices/lab_pin.sym} 890 750 0 1 {name=l100 lab=VDD}
T {1 fin: evaluate stage} 840 795 0 0 0.1 0.1 {}
C {nfet.sym} 1040 750 0 0 {name=NM0yx model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1060 720 0 1 {name=l101 lab=YM0}
C {devices/lab_pin.sym} 1020 750 0 0 {name=l102 lab=XM0}
C {devices/lab_pin.sym} 1060 780 0 1 {name=l103 lab=EM0}
C {devices/lab_pin.sym} 1060 750 0 1 {name=l104 lab=VSS}
T {1 fin: evaluate stage} 1010 795 0 0 0.1 0.1 {}
C {nfet.sym} 1210 750 0 0 {name=NM0yc model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1230 720 0 1 {name=l105 lab=EM0}
C {devices/lab_pin.sym} 1190 750 0 0 {name=l106 lab=CK}
C {devices/lab_pin.sym} 1230 780 0 1 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 1230 750 0 1 {name=l108 lab=VSS}
T {1 fin: evaluate stage} 1180 795 0 0 0.1 0.1 {}
C {pfet.sym} 1380 750 0 0 {name=NM0qp model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1400 720 0 1 {name=l109 lab=VDD}
C {devices/lab_pin.sym} 1360 750 0 0 {name=l110 lab=YM0}
C {devices/lab_pin.sym} 1400 780 0 1 {name=l111 lab=OUT}
C {devices/lab_pin.sym} 1400 750 0 1 {name=l112 lab=VDD}
T {2 fins: OUT drives the PFD
buffer and one logic gate;
its falling edge is CK
through this stack} 1350 795 0 0 0.1 0.1 {}
C {nfet.sym} 1550 750 0 0 {name=NM0qc model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1570 720 0 1 {name=l113 lab=OUT}
C {devices/lab_pin.sym} 1530 750 0 0 {name=l114 lab=CK}
C {devices/lab_pin.sym} 1570 780 0 1 {name=l115 lab=OM0}
C {devices/lab_pin.sym} 1570 750 0 1 {name=l116 lab=VSS}
T {2 fins: OUT drives the PFD
buffer and one logic gate;
its falling edge is CK
through this stack} 1520 795 0 0 0.1 0.1 {}
C {nfet.sym} 1720 750 0 0 {name=NM0qy model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1740 720 0 1 {name=l117 lab=OM0}
C {devices/lab_pin.sym} 1700 750 0 0 {name=l118 lab=YM0}
C {devices/lab_pin.sym} 1740 780 0 1 {name=l119 lab=VSS}
C {devices/lab_pin.sym} 1740 750 0 1 {name=l120 lab=VSS}
T {2 fins: OUT drives the PFD
buffer and one logic gate;
its falling edge is CK
through this stack} 1690 795 0 0 0.1 0.1 {}
T {cell 1, F1 = NOR(F1, P1*M1) at F0; F1 clocks cell 2} 0 910 0 0 0.2 0.2 {}
C {pfet.sym} 20 980 0 0 {name=NF1u0F1 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 40 950 0 1 {name=l121 lab=VDD}
C {devices/lab_pin.sym} 0 980 0 0 {name=l122 lab=F1}
C {devices/lab_pin.sym} 40 1010 0 1 {name=l123 lab=UF10}
C {devices/lab_pin.sym} 40 980 0 1 {name=l124 lab=VDD}
T {1 fin: stage-1 logic,
settles in half a clock} -10 1025 0 0 0.1 0.1 {}
C {pfet.sym} 190 980 0 0 {name=NF1u1P1 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 210 950 0 1 {name=l125 lab=UF10}
C {devices/lab_pin.sym} 170 980 0 0 {name=l126 lab=P1}
C {devices/lab_pin.sym} 210 1010 0 1 {name=l127 lab=UF11}
C {devices/lab_pin.sym} 210 980 0 1 {name=l128 lab=VDD}
T {1 fin: stage-1 logic,
settles in half a clock} 160 1025 0 0 0.1 0.1 {}
C {pfet.sym} 360 980 0 0 {name=NF1u1M1 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 380 950 0 1 {name=l129 lab=UF10}
C {devices/lab_pin.sym} 340 980 0 0 {name=l130 lab=M1}
C {devices/lab_pin.sym} 380 1010 0 1 {name=l131 lab=UF11}
C {devices/lab_pin.sym} 380 980 0 1 {name=l132 lab=VDD}
T {1 fin: stage-1 logic,
settles in half a clock} 330 1025 0 0 0.1 0.1 {}
C {pfet.sym} 530 980 0 0 {name=NF1uc model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 550 950 0 1 {name=l133 lab=UF11}
C {devices/lab_pin.sym} 510 980 0 0 {name=l134 lab=F0}
C {devices/lab_pin.sym} 550 1010 0 1 {name=l135 lab=XF1}
C {devices/lab_pin.sym} 550 980 0 1 {name=l136 lab=VDD}
T {1 fin: clocked pull-up
next to X} 500 1025 0 0 0.1 0.1 {}
C {nfet.sym} 700 980 0 0 {name=NF1d0F1 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 720 950 0 1 {name=l137 lab=XF1}
C {devices/lab_pin.sym} 680 980 0 0 {name=l138 lab=F1}
C {devices/lab_pin.sym} 720 1010 0 1 {name=l139 lab=VSS}
C {devices/lab_pin.sym} 720 980 0 1 {name=l140 lab=VSS}
T {1 fin: stage-1 logic} 670 1025 0 0 0.1 0.1 {}
C {nfet.sym} 870 980 0 0 {name=NF1d1P1 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 890 950 0 1 {name=l141 lab=XF1}
C {devices/lab_pin.sym} 850 980 0 0 {name=l142 lab=P1}
C {devices/lab_pin.sym} 890 1010 0 1 {name=l143 lab=DF110}
C {devices/lab_pin.sym} 890 980 0 1 {name=l144 lab=VSS}
T {1 fin: stage-1 logic} 840 1025 0 0 0.1 0.1 {}
C {nfet.sym} 1040 980 0 0 {name=NF1d1M1 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1060 950 0 1 {name=l145 lab=DF110}
C {devices/lab_pin.sym} 1020 980 0 0 {name=l146 lab=M1}
C {devices/lab_pin.sym} 1060 1010 0 1 {name=l147 lab=VSS}
C {devices/lab_pin.sym} 1060 980 0 1 {name=l148 lab=VSS}
T {1 fin: stage-1 logic} 1010 1025 0 0 0.1 0.1 {}
C {pfet.sym} 1210 980 0 0 {name=NF1yp model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1230 950 0 1 {name=l149 lab=VDD}
C {devices/lab_pin.sym} 1190 980 0 0 {name=l150 lab=F0}
C {devices/lab_pin.sym} 1230 1010 0 1 {name=l151 lab=YF1}
C {devices/lab_pin.sym} 1230 980 0 1 {name=l152 lab=VDD}
T {1 fin: evaluate stage} 1180 1025 0 0 0.1 0.1 {}
C {nfet.sym} 1380 980 0 0 {name=NF1yx model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1400 950 0 1 {name=l153 lab=YF1}
C {devices/lab_pin.sym} 1360 980 0 0 {name=l154 lab=XF1}
C {devices/lab_pin.sym} 1400 1010 0 1 {name=l155 lab=EF1}
C {devices/lab_pin.sym} 1400 980 0 1 {name=l156 lab=VSS}
T {1 fin: evaluate stage} 1350 1025 0 0 0.1 0.1 {}
C {nfet.sym} 1550 980 0 0 {name=NF1yc model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1570 950 0 1 {name=l157 lab=EF1}
C {devices/lab_pin.sym} 1530 980 0 0 {name=l158 lab=F0}
C {devices/lab_pin.sym} 1570 1010 0 1 {name=l159 lab=VSS}
C {devices/lab_pin.sym} 1570 980 0 1 {name=l160 lab=VSS}
T {1 fin: evaluate stage} 1520 1025 0 0 0.1 0.1 {}
C {pfet.sym} 1720 980 0 0 {name=NF1qp model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1740 950 0 1 {name=l161 lab=VDD}
C {devices/lab_pin.sym} 1700 980 0 0 {name=l162 lab=YF1}
C {devices/lab_pin.sym} 1740 1010 0 1 {name=l163 lab=F1}
C {devices/lab_pin.sym} 1740 980 0 1 {name=l164 lab=VDD}
T {2 fins: F1 clocks cell 2
(8 fins)} 1690 1025 0 0 0.1 0.1 {}
C {nfet.sym} 1890 980 0 0 {name=NF1qc model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1910 950 0 1 {name=l165 lab=F1}
C {devices/lab_pin.sym} 1870 980 0 0 {name=l166 lab=F0}
C {devices/lab_pin.sym} 1910 1010 0 1 {name=l167 lab=OF1}
C {devices/lab_pin.sym} 1910 980 0 1 {name=l168 lab=VSS}
T {2 fins: F1 clocks cell 2
(8 fins)} 1860 1025 0 0 0.1 0.1 {}
C {nfet.sym} 2060 980 0 0 {name=NF1qy model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 2080 950 0 1 {name=l169 lab=OF1}
C {devices/lab_pin.sym} 2040 980 0 0 {name=l170 lab=YF1}
C {devices/lab_pin.sym} 2080 1010 0 1 {name=l171 lab=VSS}
C {devices/lab_pin.sym} 2080 980 0 1 {name=l172 lab=VSS}
T {2 fins: F1 clocks cell 2
(8 fins)} 2030 1025 0 0 0.1 0.1 {}
C {nfet.sym} 2230 980 0 0 {name=NF1r model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2250 950 0 1 {name=l173 lab=F1}
C {devices/lab_pin.sym} 2210 980 0 0 {name=l174 lab=RST}
C {devices/lab_pin.sym} 2250 1010 0 1 {name=l175 lab=VSS}
C {devices/lab_pin.sym} 2250 980 0 1 {name=l176 lab=VSS}
T {1 fin: RST clears F1 while
F0 is held low} 2200 1025 0 0 0.1 0.1 {}
T {cell 1, MB1 = NAND(F1, M2) at F0} 0 1140 0 0 0.2 0.2 {}
C {pfet.sym} 20 1210 0 0 {name=NM1u0F1 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 40 1180 0 1 {name=l177 lab=VDD}
C {devices/lab_pin.sym} 0 1210 0 0 {name=l178 lab=F1}
C {devices/lab_pin.sym} 40 1240 0 1 {name=l179 lab=UM10}
C {devices/lab_pin.sym} 40 1210 0 1 {name=l180 lab=VDD}
T {1 fin: stage-1 logic,
settles in half a clock} -10 1255 0 0 0.1 0.1 {}
C {pfet.sym} 190 1210 0 0 {name=NM1u0M2 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 210 1180 0 1 {name=l181 lab=VDD}
C {devices/lab_pin.sym} 170 1210 0 0 {name=l182 lab=M2}
C {devices/lab_pin.sym} 210 1240 0 1 {name=l183 lab=UM10}
C {devices/lab_pin.sym} 210 1210 0 1 {name=l184 lab=VDD}
T {1 fin: stage-1 logic,
settles in half a clock} 160 1255 0 0 0.1 0.1 {}
C {pfet.sym} 360 1210 0 0 {name=NM1uc model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 380 1180 0 1 {name=l185 lab=UM10}
C {devices/lab_pin.sym} 340 1210 0 0 {name=l186 lab=F0}
C {devices/lab_pin.sym} 380 1240 0 1 {name=l187 lab=XM1}
C {devices/lab_pin.sym} 380 1210 0 1 {name=l188 lab=VDD}
T {1 fin: clocked pull-up
next to X} 330 1255 0 0 0.1 0.1 {}
C {nfet.sym} 530 1210 0 0 {name=NM1d0F1 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 550 1180 0 1 {name=l189 lab=XM1}
C {devices/lab_pin.sym} 510 1210 0 0 {name=l190 lab=F1}
C {devices/lab_pin.sym} 550 1240 0 1 {name=l191 lab=DM100}
C {devices/lab_pin.sym} 550 1210 0 1 {name=l192 lab=VSS}
T {1 fin: stage-1 logic} 500 1255 0 0 0.1 0.1 {}
C {nfet.sym} 700 1210 0 0 {name=NM1d0M2 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 720 1180 0 1 {name=l193 lab=DM100}
C {devices/lab_pin.sym} 680 1210 0 0 {name=l194 lab=M2}
C {devices/lab_pin.sym} 720 1240 0 1 {name=l195 lab=VSS}
C {devices/lab_pin.sym} 720 1210 0 1 {name=l196 lab=VSS}
T {1 fin: stage-1 logic} 670 1255 0 0 0.1 0.1 {}
C {pfet.sym} 870 1210 0 0 {name=NM1yp model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 890 1180 0 1 {name=l197 lab=VDD}
C {devices/lab_pin.sym} 850 1210 0 0 {name=l198 lab=F0}
C {devices/lab_pin.sym} 890 1240 0 1 {name=l199 lab=YM1}
C {devices/lab_pin.sym} 890 1210 0 1 {name=l200 lab=VDD}
T {1 fin: evaluate stage} 840 1255 0 0 0.1 0.1 {}
C {nfet.sym} 1040 1210 0 0 {name=NM1yx model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1060 1180 0 1 {name=l201 lab=YM1}
C {devices/lab_pin.sym} 1020 1210 0 0 {name=l202 lab=XM1}
C {devices/lab_pin.sym} 1060 1240 0 1 {name=l203 lab=EM1}
C {devices/lab_pin.sym} 1060 1210 0 1 {name=l204 lab=VSS}
T {1 fin: evaluate stage} 1010 1255 0 0 0.1 0.1 {}
C {nfet.sym} 1210 1210 0 0 {name=NM1yc model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1230 1180 0 1 {name=l205 lab=EM1}
C {devices/lab_pin.sym} 1190 1210 0 0 {name=l206 lab=F0}
C {devices/lab_pin.sym} 1230 1240 0 1 {name=l207 lab=VSS}
C {devices/lab_pin.sym} 1230 1210 0 1 {name=l208 lab=VSS}
T {1 fin: evaluate stage} 1180 1255 0 0 0.1 0.1 {}
C {pfet.sym} 1380 1210 0 0 {name=NM1qp model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1400 1180 0 1 {name=l209 lab=VDD}
C {devices/lab_pin.sym} 1360 1210 0 0 {name=l210 lab=YM1}
C {devices/lab_pin.sym} 1400 1240 0 1 {name=l211 lab=MB1}
C {devices/lab_pin.sym} 1400 1210 0 1 {name=l212 lab=VDD}
T {1 fin: output stage} 1350 1255 0 0 0.1 0.1 {}
C {nfet.sym} 1550 1210 0 0 {name=NM1qc model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1570 1180 0 1 {name=l213 lab=MB1}
C {devices/lab_pin.sym} 1530 1210 0 0 {name=l214 lab=F0}
C {devices/lab_pin.sym} 1570 1240 0 1 {name=l215 lab=OM1}
C {devices/lab_pin.sym} 1570 1210 0 1 {name=l216 lab=VSS}
T {1 fin: output stage} 1520 1255 0 0 0.1 0.1 {}
C {nfet.sym} 1720 1210 0 0 {name=NM1qy model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1740 1180 0 1 {name=l217 lab=OM1}
C {devices/lab_pin.sym} 1700 1210 0 0 {name=l218 lab=YM1}
C {devices/lab_pin.sym} 1740 1240 0 1 {name=l219 lab=VSS}
C {devices/lab_pin.sym} 1740 1210 0 1 {name=l220 lab=VSS}
T {1 fin: output stage} 1690 1255 0 0 0.1 0.1 {}
C {pfet.sym} 1890 1210 0 0 {name=NM1r model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1910 1180 0 1 {name=l221 lab=VDD}
C {devices/lab_pin.sym} 1870 1210 0 0 {name=l222 lab=RSTB}
C {devices/lab_pin.sym} 1910 1240 0 1 {name=l223 lab=MB1}
C {devices/lab_pin.sym} 1910 1210 0 1 {name=l224 lab=VDD}
T {1 fin: RSTB low sets MB1
(M1 = 0)} 1860 1255 0 0 0.1 0.1 {}
T {M1} 0 1370 0 0 0.2 0.2 {}
C {pfet.sym} 20 1440 0 0 {name=NIM1p model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 40 1410 0 1 {name=l225 lab=VDD}
C {devices/lab_pin.sym} 0 1440 0 0 {name=l226 lab=MB1}
C {devices/lab_pin.sym} 40 1470 0 1 {name=l227 lab=M1}
C {devices/lab_pin.sym} 40 1440 0 1 {name=l228 lab=VDD}
T {1 fin: M1 drives 2 gates} -10 1485 0 0 0.1 0.1 {}
C {nfet.sym} 190 1440 0 0 {name=NIM1n model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 210 1410 0 1 {name=l229 lab=M1}
C {devices/lab_pin.sym} 170 1440 0 0 {name=l230 lab=MB1}
C {devices/lab_pin.sym} 210 1470 0 1 {name=l231 lab=VSS}
C {devices/lab_pin.sym} 210 1440 0 1 {name=l232 lab=VSS}
T {1 fin: M1 drives 2 gates} 160 1485 0 0 0.1 0.1 {}
T {cell 2, F2 = NOR(F2, P2*M2) at F1 (last cell, its mod input is high)} 0 1600 0 0 0.2 0.2 {}
C {pfet.sym} 20 1670 0 0 {name=NF2u0F2 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 40 1640 0 1 {name=l233 lab=VDD}
C {devices/lab_pin.sym} 0 1670 0 0 {name=l234 lab=F2}
C {devices/lab_pin.sym} 40 1700 0 1 {name=l235 lab=UF20}
C {devices/lab_pin.sym} 40 1670 0 1 {name=l236 lab=VDD}
T {1 fin: stage-1 logic,
settles in half a clock} -10 1715 0 0 0.1 0.1 {}
C {pfet.sym} 190 1670 0 0 {name=NF2u1P2 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 210 1640 0 1 {name=l237 lab=UF20}
C {devices/lab_pin.sym} 170 1670 0 0 {name=l238 lab=P2}
C {devices/lab_pin.sym} 210 1700 0 1 {name=l239 lab=UF21}
C {devices/lab_pin.sym} 210 1670 0 1 {name=l240 lab=VDD}
T {1 fin: stage-1 logic,
settles in half a clock} 160 1715 0 0 0.1 0.1 {}
C {pfet.sym} 360 1670 0 0 {name=NF2u1M2 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 380 1640 0 1 {name=l241 lab=UF20}
C {devices/lab_pin.sym} 340 1670 0 0 {name=l242 lab=M2}
C {devices/lab_pin.sym} 380 1700 0 1 {name=l243 lab=UF21}
C {devices/lab_pin.sym} 380 1670 0 1 {name=l244 lab=VDD}
T {1 fin: stage-1 logic,
settles in half a clock} 330 1715 0 0 0.1 0.1 {}
C {pfet.sym} 530 1670 0 0 {name=NF2uc model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 550 1640 0 1 {name=l245 lab=UF21}
C {devices/lab_pin.sym} 510 1670 0 0 {name=l246 lab=F1}
C {devices/lab_pin.sym} 550 1700 0 1 {name=l247 lab=XF2}
C {devices/lab_pin.sym} 550 1670 0 1 {name=l248 lab=VDD}
T {1 fin: clocked pull-up
next to X} 500 1715 0 0 0.1 0.1 {}
C {nfet.sym} 700 1670 0 0 {name=NF2d0F2 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 720 1640 0 1 {name=l249 lab=XF2}
C {devices/lab_pin.sym} 680 1670 0 0 {name=l250 lab=F2}
C {devices/lab_pin.sym} 720 1700 0 1 {name=l251 lab=VSS}
C {devices/lab_pin.sym} 720 1670 0 1 {name=l252 lab=VSS}
T {1 fin: stage-1 logic} 670 1715 0 0 0.1 0.1 {}
C {nfet.sym} 870 1670 0 0 {name=NF2d1P2 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 890 1640 0 1 {name=l253 lab=XF2}
C {devices/lab_pin.sym} 850 1670 0 0 {name=l254 lab=P2}
C {devices/lab_pin.sym} 890 1700 0 1 {name=l255 lab=DF210}
C {devices/lab_pin.sym} 890 1670 0 1 {name=l256 lab=VSS}
T {1 fin: stage-1 logic} 840 1715 0 0 0.1 0.1 {}
C {nfet.sym} 1040 1670 0 0 {name=NF2d1M2 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1060 1640 0 1 {name=l257 lab=DF210}
C {devices/lab_pin.sym} 1020 1670 0 0 {name=l258 lab=M2}
C {devices/lab_pin.sym} 1060 1700 0 1 {name=l259 lab=VSS}
C {devices/lab_pin.sym} 1060 1670 0 1 {name=l260 lab=VSS}
T {1 fin: stage-1 logic} 1010 1715 0 0 0.1 0.1 {}
C {pfet.sym} 1210 1670 0 0 {name=NF2yp model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1230 1640 0 1 {name=l261 lab=VDD}
C {devices/lab_pin.sym} 1190 1670 0 0 {name=l262 lab=F1}
C {devices/lab_pin.sym} 1230 1700 0 1 {name=l263 lab=YF2}
C {devices/lab_pin.sym} 1230 1670 0 1 {name=l264 lab=VDD}
T {1 fin: evaluate stage} 1180 1715 0 0 0.1 0.1 {}
C {nfet.sym} 1380 1670 0 0 {name=NF2yx model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1400 1640 0 1 {name=l265 lab=YF2}
C {devices/lab_pin.sym} 1360 1670 0 0 {name=l266 lab=XF2}
C {devices/lab_pin.sym} 1400 1700 0 1 {name=l267 lab=EF2}
C {devices/lab_pin.sym} 1400 1670 0 1 {name=l268 lab=VSS}
T {1 fin: evaluate stage} 1350 1715 0 0 0.1 0.1 {}
C {nfet.sym} 1550 1670 0 0 {name=NF2yc model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1570 1640 0 1 {name=l269 lab=EF2}
C {devices/lab_pin.sym} 1530 1670 0 0 {name=l270 lab=F1}
C {devices/lab_pin.sym} 1570 1700 0 1 {name=l271 lab=VSS}
C {devices/lab_pin.sym} 1570 1670 0 1 {name=l272 lab=VSS}
T {1 fin: evaluate stage} 1520 1715 0 0 0.1 0.1 {}
C {pfet.sym} 1720 1670 0 0 {name=NF2qp model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1740 1640 0 1 {name=l273 lab=VDD}
C {devices/lab_pin.sym} 1700 1670 0 0 {name=l274 lab=YF2}
C {devices/lab_pin.sym} 1740 1700 0 1 {name=l275 lab=F2}
C {devices/lab_pin.sym} 1740 1670 0 1 {name=l276 lab=VDD}
T {1 fin: output stage} 1690 1715 0 0 0.1 0.1 {}
C {nfet.sym} 1890 1670 0 0 {name=NF2qc model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1910 1640 0 1 {name=l277 lab=F2}
C {devices/lab_pin.sym} 1870 1670 0 0 {name=l278 lab=F1}
C {devices/lab_pin.sym} 1910 1700 0 1 {name=l279 lab=OF2}
C {devices/lab_pin.sym} 1910 1670 0 1 {name=l280 lab=VSS}
T {1 fin: output stage} 1860 1715 0 0 0.1 0.1 {}
C {nfet.sym} 2060 1670 0 0 {name=NF2qy model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2080 1640 0 1 {name=l281 lab=OF2}
C {devices/lab_pin.sym} 2040 1670 0 0 {name=l282 lab=YF2}
C {devices/lab_pin.sym} 2080 1700 0 1 {name=l283 lab=VSS}
C {devices/lab_pin.sym} 2080 1670 0 1 {name=l284 lab=VSS}
T {1 fin: output stage} 2030 1715 0 0 0.1 0.1 {}
C {nfet.sym} 2230 1670 0 0 {name=NF2r model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2250 1640 0 1 {name=l285 lab=F2}
C {devices/lab_pin.sym} 2210 1670 0 0 {name=l286 lab=RST}
C {devices/lab_pin.sym} 2250 1700 0 1 {name=l287 lab=VSS}
C {devices/lab_pin.sym} 2250 1670 0 1 {name=l288 lab=VSS}
T {1 fin: RST clears F2 while
F1 is held low} 2200 1715 0 0 0.1 0.1 {}
T {cell 2, MB2 = !F2 at F1} 0 1830 0 0 0.2 0.2 {}
C {pfet.sym} 20 1900 0 0 {name=NM2u0F2 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 40 1870 0 1 {name=l289 lab=VDD}
C {devices/lab_pin.sym} 0 1900 0 0 {name=l290 lab=F2}
C {devices/lab_pin.sym} 40 1930 0 1 {name=l291 lab=UM20}
C {devices/lab_pin.sym} 40 1900 0 1 {name=l292 lab=VDD}
T {1 fin: stage-1 logic,
settles in half a clock} -10 1945 0 0 0.1 0.1 {}
C {pfet.sym} 190 1900 0 0 {name=NM2uc model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 210 1870 0 1 {name=l293 lab=UM20}
C {devices/lab_pin.sym} 170 1900 0 0 {name=l294 lab=F1}
C {devices/lab_pin.sym} 210 1930 0 1 {name=l295 lab=XM2}
C {devices/lab_pin.sym} 210 1900 0 1 {name=l296 lab=VDD}
T {1 fin: clocked pull-up
next to X} 160 1945 0 0 0.1 0.1 {}
C {nfet.sym} 360 1900 0 0 {name=NM2d0F2 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 380 1870 0 1 {name=l297 lab=XM2}
C {devices/lab_pin.sym} 340 1900 0 0 {name=l298 lab=F2}
C {devices/lab_pin.sym} 380 1930 0 1 {name=l299 lab=VSS}
C {devices/lab_pin.sym} 380 1900 0 1 {name=l300 lab=VSS}
T {1 fin: stage-1 logic} 330 1945 0 0 0.1 0.1 {}
C {pfet.sym} 530 1900 0 0 {name=NM2yp model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 550 1870 0 1 {name=l301 lab=VDD}
C {devices/lab_pin.sym} 510 1900 0 0 {name=l302 lab=F1}
C {devices/lab_pin.sym} 550 1930 0 1 {name=l303 lab=YM2}
C {devices/lab_pin.sym} 550 1900 0 1 {name=l304 lab=VDD}
T {1 fin: evaluate stage} 500 1945 0 0 0.1 0.1 {}
C {nfet.sym} 700 1900 0 0 {name=NM2yx model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 720 1870 0 1 {name=l305 lab=YM2}
C {devices/lab_pin.sym} 680 1900 0 0 {name=l306 lab=XM2}
C {devices/lab_pin.sym} 720 1930 0 1 {name=l307 lab=EM2}
C {devices/lab_pin.sym} 720 1900 0 1 {name=l308 lab=VSS}
T {1 fin: evaluate stage} 670 1945 0 0 0.1 0.1 {}
C {nfet.sym} 870 1900 0 0 {name=NM2yc model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 890 1870 0 1 {name=l309 lab=EM2}
C {devices/lab_pin.sym} 850 1900 0 0 {name=l310 lab=F1}
C {devices/lab_pin.sym} 890 1930 0 1 {name=l311 lab=VSS}
C {devices/lab_pin.sym} 890 1900 0 1 {name=l312 lab=VSS}
T {1 fin: evaluate stage} 840 1945 0 0 0.1 0.1 {}
C {pfet.sym} 1040 1900 0 0 {name=NM2qp model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1060 1870 0 1 {name=l313 lab=VDD}
C {devices/lab_pin.sym} 1020 1900 0 0 {name=l314 lab=YM2}
C {devices/lab_pin.sym} 1060 1930 0 1 {name=l315 lab=MB2}
C {devices/lab_pin.sym} 1060 1900 0 1 {name=l316 lab=VDD}
T {1 fin: output stage} 1010 1945 0 0 0.1 0.1 {}
C {nfet.sym} 1210 1900 0 0 {name=NM2qc model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1230 1870 0 1 {name=l317 lab=MB2}
C {devices/lab_pin.sym} 1190 1900 0 0 {name=l318 lab=F1}
C {devices/lab_pin.sym} 1230 1930 0 1 {name=l319 lab=OM2}
C {devices/lab_pin.sym} 1230 1900 0 1 {name=l320 lab=VSS}
T {1 fin: output stage} 1180 1945 0 0 0.1 0.1 {}
C {nfet.sym} 1380 1900 0 0 {name=NM2qy model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1400 1870 0 1 {name=l321 lab=OM2}
C {devices/lab_pin.sym} 1360 1900 0 0 {name=l322 lab=YM2}
C {devices/lab_pin.sym} 1400 1930 0 1 {name=l323 lab=VSS}
C {devices/lab_pin.sym} 1400 1900 0 1 {name=l324 lab=VSS}
T {1 fin: output stage} 1350 1945 0 0 0.1 0.1 {}
C {pfet.sym} 1550 1900 0 0 {name=NM2r model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1570 1870 0 1 {name=l325 lab=VDD}
C {devices/lab_pin.sym} 1530 1900 0 0 {name=l326 lab=RSTB}
C {devices/lab_pin.sym} 1570 1930 0 1 {name=l327 lab=MB2}
C {devices/lab_pin.sym} 1570 1900 0 1 {name=l328 lab=VDD}
T {1 fin: RSTB low sets MB2
(M2 = 0)} 1520 1945 0 0 0.1 0.1 {}
T {M2} 0 2060 0 0 0.2 0.2 {}
C {pfet.sym} 20 2130 0 0 {name=NIM2p model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 40 2100 0 1 {name=l329 lab=VDD}
C {devices/lab_pin.sym} 0 2130 0 0 {name=l330 lab=MB2}
C {devices/lab_pin.sym} 40 2160 0 1 {name=l331 lab=M2}
C {devices/lab_pin.sym} 40 2130 0 1 {name=l332 lab=VDD}
T {1 fin: M2 drives 4 gates} -10 2175 0 0 0.1 0.1 {}
C {nfet.sym} 190 2130 0 0 {name=NIM2n model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 210 2100 0 1 {name=l333 lab=M2}
C {devices/lab_pin.sym} 170 2130 0 0 {name=l334 lab=MB2}
C {devices/lab_pin.sym} 210 2160 0 1 {name=l335 lab=VSS}
C {devices/lab_pin.sym} 210 2130 0 1 {name=l336 lab=VSS}
T {1 fin: M2 drives 4 gates} 160 2175 0 0 0.1 0.1 {}
T {wire load: {cw} on every net but the supplies} 0 5050 0 0 0.2 0.2 {}
C {devices/capa.sym} 20 5110 0 0 {name=CW1 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 20 5080 0 0 {name=l337 lab=RST}
C {devices/lab_pin.sym} 20 5140 0 0 {name=l338 lab=VSS}
C {devices/capa.sym} 100 5110 0 0 {name=CW2 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 100 5080 0 0 {name=l339 lab=RSTB}
C {devices/lab_pin.sym} 100 5140 0 0 {name=l340 lab=VSS}
C {devices/capa.sym} 180 5110 0 0 {name=CW3 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 180 5080 0 0 {name=l341 lab=UF00}
C {devices/lab_pin.sym} 180 5140 0 0 {name=l342 lab=VSS}
C {devices/capa.sym} 260 5110 0 0 {name=CW4 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 260 5080 0 0 {name=l343 lab=UF01}
C {devices/lab_pin.sym} 260 5140 0 0 {name=l344 lab=VSS}
C {devices/capa.sym} 340 5110 0 0 {name=CW5 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 340 5080 0 0 {name=l345 lab=F0}
C {devices/lab_pin.sym} 340 5140 0 0 {name=l346 lab=VSS}
C {devices/capa.sym} 420 5110 0 0 {name=CW6 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 420 5080 0 0 {name=l347 lab=UF02}
C {devices/lab_pin.sym} 420 5140 0 0 {name=l348 lab=VSS}
C {devices/capa.sym} 500 5110 0 0 {name=CW7 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 500 5080 0 0 {name=l349 lab=P0}
C {devices/lab_pin.sym} 500 5140 0 0 {name=l350 lab=VSS}
C {devices/capa.sym} 580 5110 0 0 {name=CW8 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 580 5080 0 0 {name=l351 lab=OUT}
C {devices/lab_pin.sym} 580 5140 0 0 {name=l352 lab=VSS}
C {devices/capa.sym} 660 5110 0 0 {name=CW9 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 660 5080 0 0 {name=l353 lab=XF0}
C {devices/lab_pin.sym} 660 5140 0 0 {name=l354 lab=VSS}
C {devices/capa.sym} 740 5110 0 0 {name=CW10 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 740 5080 0 0 {name=l355 lab=CK}
C {devices/lab_pin.sym} 740 5140 0 0 {name=l356 lab=VSS}
C {devices/capa.sym} 820 5110 0 0 {name=CW11 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 820 5080 0 0 {name=l357 lab=DF010}
C {devices/lab_pin.sym} 820 5140 0 0 {name=l358 lab=VSS}
C {devices/capa.sym} 900 5110 0 0 {name=CW12 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 900 5080 0 0 {name=l359 lab=YF0}
C {devices/lab_pin.sym} 900 5140 0 0 {name=l360 lab=VSS}
C {devices/capa.sym} 980 5110 0 0 {name=CW13 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 980 5080 0 0 {name=l361 lab=EF0}
C {devices/lab_pin.sym} 980 5140 0 0 {name=l362 lab=VSS}
C {devices/capa.sym} 1060 5110 0 0 {name=CW14 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 1060 5080 0 0 {name=l363 lab=OF0}
C {devices/lab_pin.sym} 1060 5140 0 0 {name=l364 lab=VSS}
C {devices/capa.sym} 1140 5110 0 0 {name=CW15 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 1140 5080 0 0 {name=l365 lab=F0B}
C {devices/lab_pin.sym} 1140 5140 0 0 {name=l366 lab=VSS}
C {devices/capa.sym} 1220 5110 0 0 {name=CW16 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 1220 5080 0 0 {name=l367 lab=UM00}
C {devices/lab_pin.sym} 1220 5140 0 0 {name=l368 lab=VSS}
C {devices/capa.sym} 1300 5110 0 0 {name=CW17 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 1300 5080 0 0 {name=l369 lab=UM01}
C {devices/lab_pin.sym} 1300 5140 0 0 {name=l370 lab=VSS}
C {devices/capa.sym} 1380 5110 0 0 {name=CW18 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 1380 5080 0 0 {name=l371 lab=MB1}
C {devices/lab_pin.sym} 1380 5140 0 0 {name=l372 lab=VSS}
C {devices/capa.sym} 1460 5110 0 0 {name=CW19 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 1460 5080 0 0 {name=l373 lab=XM0}
C {devices/lab_pin.sym} 1460 5140 0 0 {name=l374 lab=VSS}
C {devices/capa.sym} 1540 5110 0 0 {name=CW20 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 1540 5080 0 0 {name=l375 lab=YM0}
C {devices/lab_pin.sym} 1540 5140 0 0 {name=l376 lab=VSS}
C {devices/capa.sym} 20 5220 0 0 {name=CW21 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 20 5190 0 0 {name=l377 lab=EM0}
C {devices/lab_pin.sym} 20 5250 0 0 {name=l378 lab=VSS}
C {devices/capa.sym} 100 5220 0 0 {name=CW22 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 100 5190 0 0 {name=l379 lab=OM0}
C {devices/lab_pin.sym} 100 5250 0 0 {name=l380 lab=VSS}
C {devices/capa.sym} 180 5220 0 0 {name=CW23 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 180 5190 0 0 {name=l381 lab=UF10}
C {devices/lab_pin.sym} 180 5250 0 0 {name=l382 lab=VSS}
C {devices/capa.sym} 260 5220 0 0 {name=CW24 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 260 5190 0 0 {name=l383 lab=F1}
C {devices/lab_pin.sym} 260 5250 0 0 {name=l384 lab=VSS}
C {devices/capa.sym} 340 5220 0 0 {name=CW25 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 340 5190 0 0 {name=l385 lab=UF11}
C {devices/lab_pin.sym} 340 5250 0 0 {name=l386 lab=VSS}
C {devices/capa.sym} 420 5220 0 0 {name=CW26 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 420 5190 0 0 {name=l387 lab=P1}
C {devices/lab_pin.sym} 420 5250 0 0 {name=l388 lab=VSS}
C {devices/capa.sym} 500 5220 0 0 {name=CW27 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 500 5190 0 0 {name=l389 lab=M1}
C {devices/lab_pin.sym} 500 5250 0 0 {name=l390 lab=VSS}
C {devices/capa.sym} 580 5220 0 0 {name=CW28 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 580 5190 0 0 {name=l391 lab=XF1}
C {devices/lab_pin.sym} 580 5250 0 0 {name=l392 lab=VSS}
C {devices/capa.sym} 660 5220 0 0 {name=CW29 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 660 5190 0 0 {name=l393 lab=DF110}
C {devices/lab_pin.sym} 660 5250 0 0 {name=l394 lab=VSS}
C {devices/capa.sym} 740 5220 0 0 {name=CW30 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 740 5190 0 0 {name=l395 lab=YF1}
C {devices/lab_pin.sym} 740 5250 0 0 {name=l396 lab=VSS}
C {devices/capa.sym} 820 5220 0 0 {name=CW31 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 820 5190 0 0 {name=l397 lab=EF1}
C {devices/lab_pin.sym} 820 5250 0 0 {name=l398 lab=VSS}
C {devices/capa.sym} 900 5220 0 0 {name=CW32 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 900 5190 0 0 {name=l399 lab=OF1}
C {devices/lab_pin.sym} 900 5250 0 0 {name=l400 lab=VSS}
C {devices/capa.sym} 980 5220 0 0 {name=CW33 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 980 5190 0 0 {name=l401 lab=UM10}
C {devices/lab_pin.sym} 980 5250 0 0 {name=l402 lab=VSS}
C {devices/capa.sym} 1060 5220 0 0 {name=CW34 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 1060 5190 0 0 {name=l403 lab=M2}
C {devices/lab_pin.sym} 1060 5250 0 0 {name=l404 lab=VSS}
C {devices/capa.sym} 1140 5220 0 0 {name=CW35 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 1140 5190 0 0 {name=l405 lab=XM1}
C {devices/lab_pin.sym} 1140 5250 0 0 {name=l406 lab=VSS}
C {devices/capa.sym} 1220 5220 0 0 {name=CW36 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 1220 5190 0 0 {name=l407 lab=DM100}
C {devices/lab_pin.sym} 1220 5250 0 0 {name=l408 lab=VSS}
C {devices/capa.sym} 1300 5220 0 0 {name=CW37 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 1300 5190 0 0 {name=l409 lab=YM1}
C {devices/lab_pin.sym} 1300 5250 0 0 {name=l410 lab=VSS}
C {devices/capa.sym} 1380 5220 0 0 {name=CW38 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 1380 5190 0 0 {name=l411 lab=EM1}
C {devices/lab_pin.sym} 1380 5250 0 0 {name=l412 lab=VSS}
C {devices/capa.sym} 1460 5220 0 0 {name=CW39 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 1460 5190 0 0 {name=l413 lab=OM1}
C {devices/lab_pin.sym} 1460 5250 0 0 {name=l414 lab=VSS}
C {devices/capa.sym} 1540 5220 0 0 {name=CW40 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 1540 5190 0 0 {name=l415 lab=UF20}
C {devices/lab_pin.sym} 1540 5250 0 0 {name=l416 lab=VSS}
C {devices/capa.sym} 20 5330 0 0 {name=CW41 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 20 5300 0 0 {name=l417 lab=F2}
C {devices/lab_pin.sym} 20 5360 0 0 {name=l418 lab=VSS}
C {devices/capa.sym} 100 5330 0 0 {name=CW42 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 100 5300 0 0 {name=l419 lab=UF21}
C {devices/lab_pin.sym} 100 5360 0 0 {name=l420 lab=VSS}
C {devices/capa.sym} 180 5330 0 0 {name=CW43 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 180 5300 0 0 {name=l421 lab=P2}
C {devices/lab_pin.sym} 180 5360 0 0 {name=l422 lab=VSS}
C {devices/capa.sym} 260 5330 0 0 {name=CW44 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 260 5300 0 0 {name=l423 lab=XF2}
C {devices/lab_pin.sym} 260 5360 0 0 {name=l424 lab=VSS}
C {devices/capa.sym} 340 5330 0 0 {name=CW45 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 340 5300 0 0 {name=l425 lab=DF210}
C {devices/lab_pin.sym} 340 5360 0 0 {name=l426 lab=VSS}
C {devices/capa.sym} 420 5330 0 0 {name=CW46 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 420 5300 0 0 {name=l427 lab=YF2}
C {devices/lab_pin.sym} 420 5360 0 0 {name=l428 lab=VSS}
C {devices/capa.sym} 500 5330 0 0 {name=CW47 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 500 5300 0 0 {name=l429 lab=EF2}
C {devices/lab_pin.sym} 500 5360 0 0 {name=l430 lab=VSS}
C {devices/capa.sym} 580 5330 0 0 {name=CW48 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 580 5300 0 0 {name=l431 lab=OF2}
C {devices/lab_pin.sym} 580 5360 0 0 {name=l432 lab=VSS}
C {devices/capa.sym} 660 5330 0 0 {name=CW49 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 660 5300 0 0 {name=l433 lab=UM20}
C {devices/lab_pin.sym} 660 5360 0 0 {name=l434 lab=VSS}
C {devices/capa.sym} 740 5330 0 0 {name=CW50 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 740 5300 0 0 {name=l435 lab=XM2}
C {devices/lab_pin.sym} 740 5360 0 0 {name=l436 lab=VSS}
C {devices/capa.sym} 820 5330 0 0 {name=CW51 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 820 5300 0 0 {name=l437 lab=YM2}
C {devices/lab_pin.sym} 820 5360 0 0 {name=l438 lab=VSS}
C {devices/capa.sym} 900 5330 0 0 {name=CW52 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 900 5300 0 0 {name=l439 lab=EM2}
C {devices/lab_pin.sym} 900 5360 0 0 {name=l440 lab=VSS}
C {devices/capa.sym} 980 5330 0 0 {name=CW53 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 980 5300 0 0 {name=l441 lab=MB2}
C {devices/lab_pin.sym} 980 5360 0 0 {name=l442 lab=VSS}
C {devices/capa.sym} 1060 5330 0 0 {name=CW54 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 1060 5300 0 0 {name=l443 lab=OM2}
C {devices/lab_pin.sym} 1060 5360 0 0 {name=l444 lab=VSS}
