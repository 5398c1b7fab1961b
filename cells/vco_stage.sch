v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vco_stage: one pseudo-differential starved stage of the four-stage ring.
OUTN = NOT INP, OUTP = NOT INN; cross-coupled keepers hold OUTP and OUTN complementary.
Both inverters and both keepers sit between the starved rails SN and SP (one footer, one header per stage).
Bank: bit Bk low turns its PMOS switch on and ties the far plate of Ck to VDD (cap present);
Bk high leaves the plate floating (cap removed). BAND = 31 is the fastest band.} -40 -300 0 0 0.25 0.25 {}
C {devices/ipin.sym} -200 -220 0 0 {name=p1 lab=VDD}
C {devices/ipin.sym} -200 -200 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 -180 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -200 -160 0 0 {name=p4 lab=INN}
C {devices/opin.sym} -200 -140 0 0 {name=p5 lab=OUTP}
C {devices/opin.sym} -200 -120 0 0 {name=p6 lab=OUTN}
C {devices/ipin.sym} -200 -100 0 0 {name=p7 lab=VN}
C {devices/ipin.sym} -200 -80 0 0 {name=p8 lab=VP}
C {devices/ipin.sym} -200 -60 0 0 {name=p9 lab=B0}
C {devices/ipin.sym} -200 -40 0 0 {name=p10 lab=B1}
C {devices/ipin.sym} -200 -20 0 0 {name=p11 lab=B2}
C {devices/ipin.sym} -200 0 0 0 {name=p12 lab=B3}
C {devices/ipin.sym} -200 20 0 0 {name=p13 lab=B4}
C {nfet.sym} 0 0 0 0 {name=N1 model=nmos_lvt l=40n nfin=128}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=OUTN}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=INP}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=SN}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {inverter, 128 fins l=40n: 2x min L for flicker noise; every device of the stage and tap buffer at 4x
the first cut's fins and current (same densities, same bands): offset sigma / 2 for the alternate period} -20 45 0 0 0.15 0.15 {}
C {pfet.sym} 0 -150 0 0 {name=N2 model=pmos_lvt l=40n nfin=128}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l5 lab=SP}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l6 lab=INP}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l7 lab=OUTN}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l8 lab=VDD}
C {nfet.sym} 500 0 0 0 {name=N3 model=nmos_lvt l=40n nfin=128}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l9 lab=OUTP}
C {devices/lab_pin.sym} 480 0 0 0 {name=l10 lab=INN}
C {devices/lab_pin.sym} 520 30 0 1 {name=l11 lab=SN}
C {devices/lab_pin.sym} 520 0 0 1 {name=l12 lab=VSS}
T {the same inverter on the other side} 480 45 0 0 0.15 0.15 {}
C {pfet.sym} 500 -150 0 0 {name=N4 model=pmos_lvt l=40n nfin=128}
C {devices/lab_pin.sym} 520 -180 0 1 {name=l13 lab=SP}
C {devices/lab_pin.sym} 480 -150 0 0 {name=l14 lab=INN}
C {devices/lab_pin.sym} 520 -120 0 1 {name=l15 lab=OUTP}
C {devices/lab_pin.sym} 520 -150 0 1 {name=l16 lab=VDD}
C {nfet.sym} 1000 0 0 0 {name=N5 model=nmos_lvt l=40n nfin=64}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l17 lab=OUTN}
C {devices/lab_pin.sym} 980 0 0 0 {name=l18 lab=OUTP}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l19 lab=SN}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l20 lab=VSS}
T {keeper, 64 fins l=40n: half the inverter; holds OUTP and OUTN complementary (one differential mode)
and is weak enough that the next edge overturns it} 980 45 0 0 0.15 0.15 {}
C {pfet.sym} 1000 -150 0 0 {name=N6 model=pmos_lvt l=40n nfin=64}
C {devices/lab_pin.sym} 1020 -180 0 1 {name=l21 lab=SP}
C {devices/lab_pin.sym} 980 -150 0 0 {name=l22 lab=OUTP}
C {devices/lab_pin.sym} 1020 -120 0 1 {name=l23 lab=OUTN}
C {devices/lab_pin.sym} 1020 -150 0 1 {name=l24 lab=VDD}
C {nfet.sym} 1500 0 0 0 {name=N7 model=nmos_lvt l=40n nfin=64}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l25 lab=OUTP}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l26 lab=OUTN}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l27 lab=SN}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l28 lab=VSS}
T {keeper, other side} 1480 45 0 0 0.15 0.15 {}
C {pfet.sym} 1500 -150 0 0 {name=N8 model=pmos_lvt l=40n nfin=64}
C {devices/lab_pin.sym} 1520 -180 0 1 {name=l29 lab=SP}
C {devices/lab_pin.sym} 1480 -150 0 0 {name=l30 lab=OUTN}
C {devices/lab_pin.sym} 1520 -120 0 1 {name=l31 lab=OUTP}
C {devices/lab_pin.sym} 1520 -150 0 1 {name=l32 lab=VDD}
C {nfet.sym} 2000 0 0 0 {name=N9 model=nmos_lvt l=40n nfin=512}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l33 lab=SN}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l34 lab=VN}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l36 lab=VSS}
T {footer, 512 fins l=40n: 1.23x the VN diode of vco_v2i; shared by both sides,
which pull down in turn. Sized to starve lightly: d ln f / d ln I is 0.4..0.75} 1980 45 0 0 0.15 0.15 {}
C {pfet.sym} 2000 -150 0 0 {name=N10 model=pmos_lvt l=40n nfin=512}
C {devices/lab_pin.sym} 2020 -180 0 1 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 1980 -150 0 0 {name=l38 lab=VP}
C {devices/lab_pin.sym} 2020 -120 0 1 {name=l39 lab=SP}
C {devices/lab_pin.sym} 2020 -150 0 1 {name=l40 lab=VDD}
T {header, 512 fins l=40n: 1.23x the VP diode; rise and fall starved alike} 1980 -105 0 0 0.15 0.15 {}
C {pfet.sym} 0 300 0 0 {name=N11 model=pmos_lvt l=20n nfin=8}
C {devices/lab_pin.sym} 20 270 0 1 {name=l41 lab=VDD}
C {devices/lab_pin.sym} -20 300 0 0 {name=l42 lab=B0}
C {devices/lab_pin.sym} 20 330 0 1 {name=l43 lab=XP0}
C {devices/lab_pin.sym} 20 300 0 1 {name=l44 lab=VDD}
C {pfet.sym} 150 300 0 0 {name=N12 model=pmos_lvt l=20n nfin=8}
C {devices/lab_pin.sym} 170 270 0 1 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 130 300 0 0 {name=l46 lab=B0}
C {devices/lab_pin.sym} 170 330 0 1 {name=l47 lab=XN0}
C {devices/lab_pin.sym} 170 300 0 1 {name=l48 lab=VDD}
C {pfet.sym} 300 300 0 0 {name=N13 model=pmos_lvt l=20n nfin=16}
C {devices/lab_pin.sym} 320 270 0 1 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 280 300 0 0 {name=l50 lab=B1}
C {devices/lab_pin.sym} 320 330 0 1 {name=l51 lab=XP1}
C {devices/lab_pin.sym} 320 300 0 1 {name=l52 lab=VDD}
C {pfet.sym} 450 300 0 0 {name=N14 model=pmos_lvt l=20n nfin=16}
C {devices/lab_pin.sym} 470 270 0 1 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 430 300 0 0 {name=l54 lab=B1}
C {devices/lab_pin.sym} 470 330 0 1 {name=l55 lab=XN1}
C {devices/lab_pin.sym} 470 300 0 1 {name=l56 lab=VDD}
C {pfet.sym} 600 300 0 0 {name=N15 model=pmos_lvt l=20n nfin=32}
C {devices/lab_pin.sym} 620 270 0 1 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 580 300 0 0 {name=l58 lab=B2}
C {devices/lab_pin.sym} 620 330 0 1 {name=l59 lab=XP2}
C {devices/lab_pin.sym} 620 300 0 1 {name=l60 lab=VDD}
C {pfet.sym} 750 300 0 0 {name=N16 model=pmos_lvt l=20n nfin=32}
C {devices/lab_pin.sym} 770 270 0 1 {name=l61 lab=VDD}
C {devices/lab_pin.sym} 730 300 0 0 {name=l62 lab=B2}
C {devices/lab_pin.sym} 770 330 0 1 {name=l63 lab=XN2}
C {devices/lab_pin.sym} 770 300 0 1 {name=l64 lab=VDD}
C {pfet.sym} 900 300 0 0 {name=N17 model=pmos_lvt l=20n nfin=64}
C {devices/lab_pin.sym} 920 270 0 1 {name=l65 lab=VDD}
C {devices/lab_pin.sym} 880 300 0 0 {name=l66 lab=B3}
C {devices/lab_pin.sym} 920 330 0 1 {name=l67 lab=XP3}
C {devices/lab_pin.sym} 920 300 0 1 {name=l68 lab=VDD}
C {pfet.sym} 1050 300 0 0 {name=N18 model=pmos_lvt l=20n nfin=64}
C {devices/lab_pin.sym} 1070 270 0 1 {name=l69 lab=VDD}
C {devices/lab_pin.sym} 1030 300 0 0 {name=l70 lab=B3}
C {devices/lab_pin.sym} 1070 330 0 1 {name=l71 lab=XN3}
C {devices/lab_pin.sym} 1070 300 0 1 {name=l72 lab=VDD}
C {pfet.sym} 1200 300 0 0 {name=N19 model=pmos_lvt l=20n nfin=128}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l73 lab=VDD}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l74 lab=B4}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l75 lab=XP4}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l76 lab=VDD}
C {pfet.sym} 1350 300 0 0 {name=N20 model=pmos_lvt l=20n nfin=128}
C {devices/lab_pin.sym} 1370 270 0 1 {name=l77 lab=VDD}
C {devices/lab_pin.sym} 1330 300 0 0 {name=l78 lab=B4}
C {devices/lab_pin.sym} 1370 330 0 1 {name=l79 lab=XN4}
C {devices/lab_pin.sym} 1370 300 0 1 {name=l80 lab=VDD}
T {bank switches N11..N20: bit k has 2^(k+3) fins (lvt, l=20n), so on-resistance x C_k is alike for every bit
(~4 ps, far below the stage delay); gate on Bk: on when the bit is 0, no inverter per bit} 0 370 0 0 0.15 0.15 {}
C {devices/capa.sym} 0 500 0 0 {name=C1 value="\{6.2f*kc\}" m=1}
C {devices/lab_pin.sym} 0 470 0 0 {name=l81 lab=OUTP}
C {devices/lab_pin.sym} 0 530 0 0 {name=l82 lab=XP0}
C {devices/capa.sym} 150 500 0 0 {name=C2 value="\{6.2f*kc\}" m=1}
C {devices/lab_pin.sym} 150 470 0 0 {name=l83 lab=OUTN}
C {devices/lab_pin.sym} 150 530 0 0 {name=l84 lab=XN0}
C {devices/capa.sym} 300 500 0 0 {name=C3 value="\{11.684f*kc\}" m=1}
C {devices/lab_pin.sym} 300 470 0 0 {name=l85 lab=OUTP}
C {devices/lab_pin.sym} 300 530 0 0 {name=l86 lab=XP1}
C {devices/capa.sym} 450 500 0 0 {name=C4 value="\{11.684f*kc\}" m=1}
C {devices/lab_pin.sym} 450 470 0 0 {name=l87 lab=OUTN}
C {devices/lab_pin.sym} 450 530 0 0 {name=l88 lab=XN1}
C {devices/capa.sym} 600 500 0 0 {name=C5 value="\{22.52f*kc\}" m=1}
C {devices/lab_pin.sym} 600 470 0 0 {name=l89 lab=OUTP}
C {devices/lab_pin.sym} 600 530 0 0 {name=l90 lab=XP2}
C {devices/capa.sym} 750 500 0 0 {name=C6 value="\{22.52f*kc\}" m=1}
C {devices/lab_pin.sym} 750 470 0 0 {name=l91 lab=OUTN}
C {devices/lab_pin.sym} 750 530 0 0 {name=l92 lab=XN2}
C {devices/capa.sym} 900 500 0 0 {name=C7 value="\{43.86f*kc\}" m=1}
C {devices/lab_pin.sym} 900 470 0 0 {name=l93 lab=OUTP}
C {devices/lab_pin.sym} 900 530 0 0 {name=l94 lab=XP3}
C {devices/capa.sym} 1050 500 0 0 {name=C8 value="\{43.86f*kc\}" m=1}
C {devices/lab_pin.sym} 1050 470 0 0 {name=l95 lab=OUTN}
C {devices/lab_pin.sym} 1050 530 0 0 {name=l96 lab=XN3}
C {devices/capa.sym} 1200 500 0 0 {name=C9 value="\{86.088f*kc\}" m=1}
C {devices/lab_pin.sym} 1200 470 0 0 {name=l97 lab=OUTP}
C {devices/lab_pin.sym} 1200 530 0 0 {name=l98 lab=XP4}
C {devices/capa.sym} 1350 500 0 0 {name=C10 value="\{86.088f*kc\}" m=1}
C {devices/lab_pin.sym} 1350 470 0 0 {name=l99 lab=OUTN}
C {devices/lab_pin.sym} 1350 530 0 0 {name=l100 lab=XN4}
T {bank capacitors C1..C10: C_k = 6.2, 11.684, 22.52, 43.86, 86.088 fF for bits 0..4, binary in effect;
the low bits are trimmed up because a removed capacitor leaves a residue (the floating plate's wire load
and switch drain in series with it), which is a larger share of a small capacitor} 0 560 0 0 0.15 0.15 {}
C {devices/capa.sym} 1650 500 0 0 {name=C11 value="\{21.8f*kc\}" m=1}
C {devices/lab_pin.sym} 1650 470 0 0 {name=l101 lab=OUTP}
C {devices/lab_pin.sym} 1650 530 0 0 {name=l102 lab=VSS}
T {fixed load 21.8f per side: BAND 31 at ~4.5 GHz (tt, centre tap),
so that ss with doubled wire loads still reaches 3.0 GHz inside band 30} 1660 490 0 0 0.15 0.15 {}
C {devices/capa.sym} 1800 500 0 0 {name=C12 value="\{21.8f*kc\}" m=1}
C {devices/lab_pin.sym} 1800 470 0 0 {name=l103 lab=OUTN}
C {devices/lab_pin.sym} 1800 530 0 0 {name=l104 lab=VSS}
C {devices/capa.sym} 0 750 0 0 {name=CW1 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 0 720 0 0 {name=l105 lab=OUTN}
C {devices/lab_pin.sym} 0 780 0 0 {name=l106 lab=VSS}
C {devices/capa.sym} 60 750 0 0 {name=CW2 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 60 720 0 0 {name=l107 lab=INP}
C {devices/lab_pin.sym} 60 780 0 0 {name=l108 lab=VSS}
C {devices/capa.sym} 120 750 0 0 {name=CW3 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 120 720 0 0 {name=l109 lab=SN}
C {devices/lab_pin.sym} 120 780 0 0 {name=l110 lab=VSS}
C {devices/capa.sym} 180 750 0 0 {name=CW4 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 180 720 0 0 {name=l111 lab=SP}
C {devices/lab_pin.sym} 180 780 0 0 {name=l112 lab=VSS}
C {devices/capa.sym} 240 750 0 0 {name=CW5 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 240 720 0 0 {name=l113 lab=OUTP}
C {devices/lab_pin.sym} 240 780 0 0 {name=l114 lab=VSS}
C {devices/capa.sym} 300 750 0 0 {name=CW6 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 300 720 0 0 {name=l115 lab=INN}
C {devices/lab_pin.sym} 300 780 0 0 {name=l116 lab=VSS}
C {devices/capa.sym} 360 750 0 0 {name=CW7 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 360 720 0 0 {name=l117 lab=VN}
C {devices/lab_pin.sym} 360 780 0 0 {name=l118 lab=VSS}
C {devices/capa.sym} 420 750 0 0 {name=CW8 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 420 720 0 0 {name=l119 lab=VP}
C {devices/lab_pin.sym} 420 780 0 0 {name=l120 lab=VSS}
C {devices/capa.sym} 480 750 0 0 {name=CW9 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 480 720 0 0 {name=l121 lab=B0}
C {devices/lab_pin.sym} 480 780 0 0 {name=l122 lab=VSS}
C {devices/capa.sym} 540 750 0 0 {name=CW10 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 540 720 0 0 {name=l123 lab=XP0}
C {devices/lab_pin.sym} 540 780 0 0 {name=l124 lab=VSS}
C {devices/capa.sym} 600 750 0 0 {name=CW11 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 600 720 0 0 {name=l125 lab=XN0}
C {devices/lab_pin.sym} 600 780 0 0 {name=l126 lab=VSS}
C {devices/capa.sym} 660 750 0 0 {name=CW12 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 660 720 0 0 {name=l127 lab=B1}
C {devices/lab_pin.sym} 660 780 0 0 {name=l128 lab=VSS}
C {devices/capa.sym} 720 750 0 0 {name=CW13 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 720 720 0 0 {name=l129 lab=XP1}
C {devices/lab_pin.sym} 720 780 0 0 {name=l130 lab=VSS}
C {devices/capa.sym} 780 750 0 0 {name=CW14 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 780 720 0 0 {name=l131 lab=XN1}
C {devices/lab_pin.sym} 780 780 0 0 {name=l132 lab=VSS}
C {devices/capa.sym} 840 750 0 0 {name=CW15 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 840 720 0 0 {name=l133 lab=B2}
C {devices/lab_pin.sym} 840 780 0 0 {name=l134 lab=VSS}
C {devices/capa.sym} 900 750 0 0 {name=CW16 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 900 720 0 0 {name=l135 lab=XP2}
C {devices/lab_pin.sym} 900 780 0 0 {name=l136 lab=VSS}
C {devices/capa.sym} 960 750 0 0 {name=CW17 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 960 720 0 0 {name=l137 lab=XN2}
C {devices/lab_pin.sym} 960 780 0 0 {name=l138 lab=VSS}
C {devices/capa.sym} 1020 750 0 0 {name=CW18 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 1020 720 0 0 {name=l139 lab=B3}
C {devices/lab_pin.sym} 1020 780 0 0 {name=l140 lab=VSS}
C {devices/capa.sym} 1080 750 0 0 {name=CW19 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 1080 720 0 0 {name=l141 lab=XP3}
C {devices/lab_pin.sym} 1080 780 0 0 {name=l142 lab=VSS}
C {devices/capa.sym} 1140 750 0 0 {name=CW20 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 1140 720 0 0 {name=l143 lab=XN3}
C {devices/lab_pin.sym} 1140 780 0 0 {name=l144 lab=VSS}
C {devices/capa.sym} 1200 750 0 0 {name=CW21 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 1200 720 0 0 {name=l145 lab=B4}
C {devices/lab_pin.sym} 1200 780 0 0 {name=l146 lab=VSS}
C {devices/capa.sym} 1260 750 0 0 {name=CW22 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 1260 720 0 0 {name=l147 lab=XP4}
C {devices/lab_pin.sym} 1260 780 0 0 {name=l148 lab=VSS}
C {devices/capa.sym} 1320 750 0 0 {name=CW23 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 1320 720 0 0 {name=l149 lab=XN4}
C {devices/lab_pin.sym} 1320 780 0 0 {name=l150 lab=VSS}
T {wire load: \{cw\} on every net but the supplies} 0 800 0 0 0.15 0.15 {}
