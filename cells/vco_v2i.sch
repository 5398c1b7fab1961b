v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vco_v2i: VCTRL to the ring's starve biases.
VP diode current I = I(N1) + I(N7) + I(N2) + I(N8) - I(N3). The ring runs slower when hot at a fixed current
(by 9 % at 30 uA, 15 % at 46 uA: ss, band 29), so I rises with temperature where it must:
N1 (plain mirror, falls with Iu = Vgs/R) and N7 (degenerated mirror, rises about as kT/q) hold the floor
flat over temperature; N2 (lvt, below its zero-TC point up to the middle taps) rises with temperature there, N8 (rvt) up to tap 7.
N3 props up the low end; N5/N6 copy I into the VN diode. VCTRL sees gates only.} -40 -340 0 0 0.25 0.25 {}
C {devices/ipin.sym} -200 -220 0 0 {name=p1 lab=VDD}
C {devices/ipin.sym} -200 -200 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 -180 0 0 {name=p3 lab=VCTRL}
C {devices/ipin.sym} -200 -160 0 0 {name=p4 lab=NBV}
C {devices/opin.sym} -200 -140 0 0 {name=p5 lab=VN}
C {devices/opin.sym} -200 -120 0 0 {name=p6 lab=VP}
C {nfet.sym} 0 0 0 0 {name=N1 model=nmos_lvt l=80n nfin=768}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=VP}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=NBV}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {floor, plain: 384 units of the NBV diode (l=80n, 2 fins each): falls with Iu, 496 -> 454 uA at ss
from -40 to 125 C (752 -> 669 uA at ff); 12 and not 16 units in a first-cut converter, so that less of the ring's current
comes from NBV} -20 45 0 0 0.15 0.15 {}
C {nfet.sym} 300 0 0 0 {name=N7 model=nmos_lvt l=80n nfin=2048}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l33 lab=VP}
C {devices/lab_pin.sym} 280 0 0 0 {name=l34 lab=NBV}
C {devices/lab_pin.sym} 320 30 0 1 {name=l35 lab=SB}
C {devices/lab_pin.sym} 320 0 0 1 {name=l36 lab=VSS}
T {floor, rising: 1024 units with RS under them; I*RS = Vgs(unit at Iu) - Vgs(1024 units at I), a
difference of two gate voltages of the same device at 3-4x different densities, which grows about
as kT/q: 96 -> 128 uA at ss, 144 -> 189 uA at ff from -40 to 125 C. With N1 the floor holds within
2 % at ss; through RS it moves with NBV only weakly (gm/(1+gm*RS))} 280 45 0 0 0.15 0.15 {}
C {devices/res.sym} 320 160 0 0 {name=RS value="\{625*kr\}" m=1}
C {devices/lab_pin.sym} 320 130 0 0 {name=l37 lab=SB}
C {devices/lab_pin.sym} 320 190 0 0 {name=l38 lab=VSS}
T {625*kr: sets N7's share (20k at the first cut's 1/32 size); scales with kr like Iu} 330 150 0 0 0.15 0.15 {}
C {nfet.sym} 600 0 0 0 {name=N2 model=nmos_lvt l=160n nfin=128}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l5 lab=VP}
C {devices/lab_pin.sym} 580 0 0 0 {name=l6 lab=VCTRL}
C {devices/lab_pin.sym} 620 30 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 620 0 0 1 {name=l8 lab=VSS}
T {input, NMOS lvt 128 fins l=160n: adds current as VCTRL rises, near-exponentially (weak to moderate
inversion), so Kvco/f holds at the top where the hot ring saturates (>= 1.2 /V at ss 125 C);
lvt, not slvt: x2.2 from -40 to 125 C at tap 3 (ss), -5 % at tap 7 (slvt fell there); long for flicker} 580 45 0 0 0.15 0.15 {}
C {pfet.sym} 600 -250 0 0 {name=N3 model=pmos_lvt l=320n nfin=32}
C {devices/lab_pin.sym} 620 -280 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 580 -250 0 0 {name=l10 lab=VCTRL}
C {devices/lab_pin.sym} 620 -220 0 1 {name=l11 lab=VP}
C {devices/lab_pin.sym} 620 -250 0 1 {name=l12 lab=VDD}
T {input, PMOS lvt 32 fins l=320n: takes current away as VCTRL falls, holds the slope at the low end} 580 -205 0 0 0.15 0.15 {}
C {pfet.sym} 1200 -250 0 0 {name=N4 model=pmos_lvt l=40n nfin=416}
C {devices/lab_pin.sym} 1220 -280 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 1180 -250 0 0 {name=l14 lab=VP}
C {devices/lab_pin.sym} 1220 -220 0 1 {name=l15 lab=VP}
C {devices/lab_pin.sym} 1220 -250 0 1 {name=l16 lab=VDD}
T {VP diode, 416 fins l=40n: 3.25x a first-cut header's current (32x the first cut's 13-fin diode,
15 dB less relative noise: G1, H4; 20x left vco_v2i 2.38 ps of jitter at tt, vco-11); the 4x ring's headers are 1.23x} 1180 -205 0 0 0.15 0.15 {}
C {pfet.sym} 1800 -250 0 0 {name=N5 model=pmos_lvt l=40n nfin=416}
C {devices/lab_pin.sym} 1820 -280 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 1780 -250 0 0 {name=l18 lab=VP}
C {devices/lab_pin.sym} 1820 -220 0 1 {name=l19 lab=VN}
C {devices/lab_pin.sym} 1820 -250 0 1 {name=l20 lab=VDD}
T {copy of I into the VN diode} 1780 -205 0 0 0.15 0.15 {}
C {nfet.sym} 1800 0 0 0 {name=N6 model=nmos_lvt l=40n nfin=416}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l21 lab=VN}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l22 lab=VN}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l24 lab=VSS}
T {VN diode, 416 fins l=40n: as the VP diode; the ring footers are 1.23x} 1780 45 0 0 0.15 0.15 {}
C {devices/capa.sym} 0 250 0 0 {name=CW1 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 0 220 0 0 {name=l25 lab=VP}
C {devices/lab_pin.sym} 0 280 0 0 {name=l26 lab=VSS}
C {devices/capa.sym} 60 250 0 0 {name=CW2 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 60 220 0 0 {name=l27 lab=NBV}
C {devices/lab_pin.sym} 60 280 0 0 {name=l28 lab=VSS}
C {devices/capa.sym} 120 250 0 0 {name=CW3 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 120 220 0 0 {name=l29 lab=VCTRL}
C {devices/lab_pin.sym} 120 280 0 0 {name=l30 lab=VSS}
C {devices/capa.sym} 180 250 0 0 {name=CW4 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 180 220 0 0 {name=l31 lab=VN}
C {devices/lab_pin.sym} 180 280 0 0 {name=l32 lab=VSS}
C {devices/capa.sym} 240 250 0 0 {name=CW5 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 240 220 0 0 {name=l39 lab=SB}
C {devices/lab_pin.sym} 240 280 0 0 {name=l40 lab=VSS}
T {wire load: \{cw\} on every net but the supplies} 0 300 0 0 0.15 0.15 {}
C {nfet.sym} 900 0 0 0 {name=N8 model=nmos_rvt l=160n nfin=192}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l41 lab=VP}
C {devices/lab_pin.sym} 880 0 0 0 {name=l42 lab=VCTRL}
C {devices/lab_pin.sym} 920 30 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 920 0 0 1 {name=l44 lab=VSS}
T {input, NMOS rvt 192 fins l=160n: below its zero-TC point to tap 7, so it adds top current hot (ss: 2.5 uA at tap 3
and -40 C, 250 uA at tap 7, 125 C, 0.632 V): the hot ring's tuning above a band chosen cold (drift rule, crossings-02)} 880 45 0 0 0.15 0.15 {}
