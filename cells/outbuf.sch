v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {outbuf: two tapered inverters from the doubler into the clock spine ({cspine}, the bench's load).
OUT is in phase with IN. The doubler node sees only the first inverter; the second drives the spine.} -40 -260 0 0 0.25 0.25 {}
C {devices/ipin.sym} -200 -180 0 0 {name=p1 lab=VDD}
C {devices/ipin.sym} -200 -160 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 -140 0 0 {name=p3 lab=IN}
C {devices/opin.sym} -200 -120 0 0 {name=p4 lab=OUT}
C {pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt l=20n nfin=7}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=IN}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=OB}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
C {nfet.sym} 0 100 0 0 {name=N2 model=nmos_lvt l=20n nfin=5}
C {devices/lab_pin.sym} 20 70 0 1 {name=l5 lab=OB}
C {devices/lab_pin.sym} -20 100 0 0 {name=l6 lab=IN}
C {devices/lab_pin.sym} 20 130 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 100 0 1 {name=l8 lab=VSS}
T {first inverter, 7 + 5 fins: ~0.7 fF on the doubler node, light enough that the XOR edges (and their mismatch) stay small; fanout ~10 into the second} 40 20 0 0 0.15 0.15 {}
C {pfet.sym} 300 0 0 0 {name=N3 model=pmos_lvt l=20n nfin=72}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 280 0 0 0 {name=l10 lab=OB}
C {devices/lab_pin.sym} 320 30 0 1 {name=l11 lab=OUT}
C {devices/lab_pin.sym} 320 0 0 1 {name=l12 lab=VDD}
C {nfet.sym} 300 100 0 0 {name=N4 model=nmos_lvt l=20n nfin=54}
C {devices/lab_pin.sym} 320 70 0 1 {name=l13 lab=OUT}
C {devices/lab_pin.sym} 280 100 0 0 {name=l14 lab=OB}
C {devices/lab_pin.sym} 320 130 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 320 100 0 1 {name=l16 lab=VSS}
T {spine driver, 72 + 54 fins (PMOS 4:3 for equal edges): 20-80 % edges ~21 ps into 50 fF at ss 125 C, ~35 ps into 100 fF} 340 20 0 0 0.15 0.15 {}
C {devices/capa.sym} 0 250 0 0 {name=CW1 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 0 220 0 0 {name=l17 lab=IN}
C {devices/lab_pin.sym} 0 280 0 0 {name=l18 lab=VSS}
C {devices/capa.sym} 60 250 0 0 {name=CW2 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 60 220 0 0 {name=l19 lab=OB}
C {devices/lab_pin.sym} 60 280 0 0 {name=l20 lab=VSS}
C {devices/capa.sym} 120 250 0 0 {name=CW3 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 120 220 0 0 {name=l21 lab=OUT}
C {devices/lab_pin.sym} 120 280 0 0 {name=l22 lab=VSS}
T {wire load: {cw} on every net but the supplies} 0 300 0 0 0.15 0.15 {}
