v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dbl: static XOR edge combiner, 8 devices, OUT = XNOR(I, Q) at 2 x f_vco.
The complements come from the taps, so no inverters are needed. Every stack has its I device and its
Q device; with Q 90 degrees behind I (stage 3 after stage 1), the input that moves always switches the
device next to OUT while its partner is already on:
Q edges (QP or QN falling) make the rising edges through the PMOS stacks, I edges (IP or IN rising)
the falling edges through the NMOS stacks. The two PMOS stacks and the two NMOS stacks are copies, and
each of IP, IN, QP, QN drives one NMOS and one PMOS gate, so an I half-period and the next
(or a Q half-period and the next) see the same path: alternate output periods are equal.} -40 -300 0 0 0.25 0.25 {}
C {devices/ipin.sym} -200 -180 0 0 {name=p1 lab=VDD}
C {devices/ipin.sym} -200 -160 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 -140 0 0 {name=p3 lab=IP}
C {devices/ipin.sym} -200 -120 0 0 {name=p4 lab=IN}
C {devices/ipin.sym} -200 -100 0 0 {name=p5 lab=QP}
C {devices/ipin.sym} -200 -80 0 0 {name=p6 lab=QN}
C {devices/opin.sym} -200 -60 0 0 {name=p7 lab=OUT}
C {pfet.sym} 0 0 0 0 {name=N1 model=pmos_slvt l=20n nfin=4}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=IP}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=UA}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
C {pfet.sym} 0 100 0 0 {name=N2 model=pmos_slvt l=20n nfin=4}
C {devices/lab_pin.sym} 20 70 0 1 {name=l5 lab=UA}
C {devices/lab_pin.sym} -20 100 0 0 {name=l6 lab=QP}
C {devices/lab_pin.sym} 20 130 0 1 {name=l7 lab=OUT}
C {devices/lab_pin.sym} 20 100 0 1 {name=l8 lab=VDD}
T {stack A (I low, Q low): I device at VDD, Q device at OUT (Q moves last). slvt, 4 fins: the Q edges come through here; with 15 mV/sqrt(nfin) Vt sigma the edge sigma stays under 0.35 ps at ss with doubled wires (lvt, or 3 fins, gave 0.37..0.44 ps)} 40 20 0 0 0.15 0.15 {}
C {pfet.sym} 300 0 0 0 {name=N3 model=pmos_slvt l=20n nfin=4}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 280 0 0 0 {name=l10 lab=IN}
C {devices/lab_pin.sym} 320 30 0 1 {name=l11 lab=UB}
C {devices/lab_pin.sym} 320 0 0 1 {name=l12 lab=VDD}
C {pfet.sym} 300 100 0 0 {name=N4 model=pmos_slvt l=20n nfin=4}
C {devices/lab_pin.sym} 320 70 0 1 {name=l13 lab=UB}
C {devices/lab_pin.sym} 280 100 0 0 {name=l14 lab=QN}
C {devices/lab_pin.sym} 320 130 0 1 {name=l15 lab=OUT}
C {devices/lab_pin.sym} 320 100 0 1 {name=l16 lab=VDD}
T {stack B (I high, Q high): copy of stack A on the complements} 340 20 0 0 0.15 0.15 {}
C {nfet.sym} 0 250 0 0 {name=N5 model=nmos_slvt l=20n nfin=3}
C {devices/lab_pin.sym} 20 220 0 1 {name=l17 lab=OUT}
C {devices/lab_pin.sym} -20 250 0 0 {name=l18 lab=IP}
C {devices/lab_pin.sym} 20 280 0 1 {name=l19 lab=DC}
C {devices/lab_pin.sym} 20 250 0 1 {name=l20 lab=VSS}
C {nfet.sym} 0 350 0 0 {name=N6 model=nmos_slvt l=20n nfin=3}
C {devices/lab_pin.sym} 20 320 0 1 {name=l21 lab=DC}
C {devices/lab_pin.sym} -20 350 0 0 {name=l22 lab=QN}
C {devices/lab_pin.sym} 20 380 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 20 350 0 1 {name=l24 lab=VSS}
T {stack C (I high, Q low): I device at OUT (I moves last), Q device at VSS. slvt, 3 fins: the I edges, same sigma as the Q edges; each input loads its tap with 4 + 3 = 7 fins} 40 270 0 0 0.15 0.15 {}
C {nfet.sym} 300 250 0 0 {name=N7 model=nmos_slvt l=20n nfin=3}
C {devices/lab_pin.sym} 320 220 0 1 {name=l25 lab=OUT}
C {devices/lab_pin.sym} 280 250 0 0 {name=l26 lab=IN}
C {devices/lab_pin.sym} 320 280 0 1 {name=l27 lab=DD}
C {devices/lab_pin.sym} 320 250 0 1 {name=l28 lab=VSS}
C {nfet.sym} 300 350 0 0 {name=N8 model=nmos_slvt l=20n nfin=3}
C {devices/lab_pin.sym} 320 320 0 1 {name=l29 lab=DD}
C {devices/lab_pin.sym} 280 350 0 0 {name=l30 lab=QP}
C {devices/lab_pin.sym} 320 380 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 320 350 0 1 {name=l32 lab=VSS}
T {stack D (I low, Q high): copy of stack C on the complements} 340 270 0 0 0.15 0.15 {}
C {devices/capa.sym} 0 500 0 0 {name=CW1 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 0 470 0 0 {name=l33 lab=IP}
C {devices/lab_pin.sym} 0 530 0 0 {name=l34 lab=VSS}
C {devices/capa.sym} 60 500 0 0 {name=CW2 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 60 470 0 0 {name=l35 lab=IN}
C {devices/lab_pin.sym} 60 530 0 0 {name=l36 lab=VSS}
C {devices/capa.sym} 120 500 0 0 {name=CW3 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 120 470 0 0 {name=l37 lab=QP}
C {devices/lab_pin.sym} 120 530 0 0 {name=l38 lab=VSS}
C {devices/capa.sym} 180 500 0 0 {name=CW4 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 180 470 0 0 {name=l39 lab=QN}
C {devices/lab_pin.sym} 180 530 0 0 {name=l40 lab=VSS}
C {devices/capa.sym} 240 500 0 0 {name=CW5 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 240 470 0 0 {name=l41 lab=OUT}
C {devices/lab_pin.sym} 240 530 0 0 {name=l42 lab=VSS}
C {devices/capa.sym} 300 500 0 0 {name=CW6 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 300 470 0 0 {name=l43 lab=UA}
C {devices/lab_pin.sym} 300 530 0 0 {name=l44 lab=VSS}
C {devices/capa.sym} 360 500 0 0 {name=CW7 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 360 470 0 0 {name=l45 lab=UB}
C {devices/lab_pin.sym} 360 530 0 0 {name=l46 lab=VSS}
C {devices/capa.sym} 420 500 0 0 {name=CW8 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 420 470 0 0 {name=l47 lab=DC}
C {devices/lab_pin.sym} 420 530 0 0 {name=l48 lab=VSS}
C {devices/capa.sym} 480 500 0 0 {name=CW9 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 480 470 0 0 {name=l49 lab=DD}
C {devices/lab_pin.sym} 480 530 0 0 {name=l50 lab=VSS}
T {wire load: {cw} on every net but the supplies} 0 550 0 0 0.15 0.15 {}
