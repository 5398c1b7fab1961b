v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tapbuf: inverter pair from a ring node to the doubler or divider (or a dummy load).
Every ring node carries one, so the ring is loaded evenly.} -40 -300 0 0 0.25 0.25 {}
C {devices/ipin.sym} -200 -220 0 0 {name=p1 lab=VDD}
C {devices/ipin.sym} -200 -200 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 -180 0 0 {name=p3 lab=IN}
C {devices/opin.sym} -200 -160 0 0 {name=p4 lab=OUT}
C {nfet.sym} 0 0 0 0 {name=N1 model=nmos_lvt l=20n nfin=64}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=M}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=IN}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {input, 64 fins: 4x the first cut with the ring, at its current density: threshold sigma 15 mV/sqrt(64)
over the ring node's slope; 16 fins left the tap buffers 33-41 % of the alternate period's variance} -20 45 0 0 0.15 0.15 {}
C {pfet.sym} 0 -150 0 0 {name=N2 model=pmos_lvt l=20n nfin=64}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l6 lab=IN}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l7 lab=M}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l8 lab=VDD}
C {nfet.sym} 500 0 0 0 {name=N3 model=nmos_lvt l=20n nfin=32}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l9 lab=OUT}
C {devices/lab_pin.sym} 480 0 0 0 {name=l10 lab=M}
C {devices/lab_pin.sym} 520 30 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 520 0 0 1 {name=l12 lab=VSS}
T {output, 32 fins: fanout 2 from the input stage; drives one doubler or divider input} 480 45 0 0 0.15 0.15 {}
C {pfet.sym} 500 -150 0 0 {name=N4 model=pmos_lvt l=20n nfin=32}
C {devices/lab_pin.sym} 520 -180 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 480 -150 0 0 {name=l14 lab=M}
C {devices/lab_pin.sym} 520 -120 0 1 {name=l15 lab=OUT}
C {devices/lab_pin.sym} 520 -150 0 1 {name=l16 lab=VDD}
C {devices/capa.sym} 0 200 0 0 {name=CW1 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 0 170 0 0 {name=l17 lab=M}
C {devices/lab_pin.sym} 0 230 0 0 {name=l18 lab=VSS}
C {devices/capa.sym} 60 200 0 0 {name=CW2 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 60 170 0 0 {name=l19 lab=IN}
C {devices/lab_pin.sym} 60 230 0 0 {name=l20 lab=VSS}
C {devices/capa.sym} 120 200 0 0 {name=CW3 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 120 170 0 0 {name=l21 lab=OUT}
C {devices/lab_pin.sym} 120 230 0 0 {name=l22 lab=VSS}
T {wire load: \{cw\} on every net but the supplies} 0 250 0 0 0.15 0.15 {}
