v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lpf: passive second-order loop filter. R = 10k (two 5k halves) in series with C1 = 25p, C2 = 1p across.
GEAR shorts the second half of R (R/2 while the pump is boosted x4, so zeta holds).
PRE ties VPRE to VCTRL and to the R-C1 node X, so the bias buffer presets both capacitors.} -40 -260 0 0 0.25 0.25 {}
C {devices/ipin.sym} -200 -180 0 0 {name=p1 lab=VDD}
C {devices/ipin.sym} -200 -160 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -200 -140 0 0 {name=p3 lab=VCTRL}
C {devices/iopin.sym} -200 -120 0 0 {name=p4 lab=VPRE}
C {devices/ipin.sym} -200 -100 0 0 {name=p5 lab=PRE}
C {devices/ipin.sym} -200 -80 0 0 {name=p6 lab=GEAR}
C {devices/res.sym} 0 0 0 0 {name=R1 value="\{5k*kr\}" m=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=VCTRL}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=M}
T {R/2: first half of 10k} 10 -10 0 0 0.15 0.15 {}
C {devices/res.sym} 100 0 0 0 {name=R2 value="\{5k*kr\}" m=1}
C {devices/lab_pin.sym} 100 -30 0 0 {name=l3 lab=M}
C {devices/lab_pin.sym} 100 30 0 0 {name=l4 lab=X}
T {R/2: the half that GEAR shorts} 110 -10 0 0 0.15 0.15 {}
C {devices/capa.sym} 200 0 0 0 {name=C1 value="\{25p*kc\}" m=1}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l5 lab=X}
C {devices/lab_pin.sym} 200 30 0 0 {name=l6 lab=VSS}
T {C1 25p: the zero at 0.64 MHz, a tenth of the loop's 10-12 MHz, so a relock's slow tail ends in time (model-04); peaking <= 1 dB with R 10k} 210 -10 0 0 0.15 0.15 {}
C {devices/capa.sym} 300 0 0 0 {name=C2 value="\{1p*kc\}" m=1}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l7 lab=VCTRL}
C {devices/lab_pin.sym} 300 30 0 0 {name=l8 lab=VSS}
T {C2 = C1/25: third pole at 16.6 MHz, phase margin >= 55 deg over the spread (model-04)} 310 -10 0 0 0.15 0.15 {}
C {nfet.sym} 0 150 0 0 {name=N1 model=nmos_slvt l=20n nfin=4}
C {devices/lab_pin.sym} 20 120 0 1 {name=l9 lab=M}
C {devices/lab_pin.sym} -20 150 0 0 {name=l10 lab=GEAR}
C {devices/lab_pin.sym} 20 180 0 1 {name=l11 lab=X}
C {devices/lab_pin.sym} 20 150 0 1 {name=l12 lab=VSS}
C {pfet.sym} 150 150 0 0 {name=N2 model=pmos_slvt l=20n nfin=4}
C {devices/lab_pin.sym} 170 120 0 1 {name=l13 lab=M}
C {devices/lab_pin.sym} 130 150 0 0 {name=l14 lab=GEARB}
C {devices/lab_pin.sym} 170 180 0 1 {name=l15 lab=X}
C {devices/lab_pin.sym} 170 150 0 1 {name=l16 lab=VDD}
T {GEAR gate, slvt 4 fins each: ~0.5k against 4k over 0.2..0.5 V; its leakage stays inside R} 40 200 0 0 0.15 0.15 {}
C {nfet.sym} 400 150 0 0 {name=N3 model=nmos_lvt l=20n nfin=16}
C {devices/lab_pin.sym} 420 120 0 1 {name=l17 lab=VPRE}
C {devices/lab_pin.sym} 380 150 0 0 {name=l18 lab=PRE}
C {devices/lab_pin.sym} 420 180 0 1 {name=l19 lab=VCTRL}
C {devices/lab_pin.sym} 420 150 0 1 {name=l20 lab=VSS}
C {pfet.sym} 550 150 0 0 {name=N4 model=pmos_lvt l=20n nfin=16}
C {devices/lab_pin.sym} 570 120 0 1 {name=l21 lab=VPRE}
C {devices/lab_pin.sym} 530 150 0 0 {name=l22 lab=PREB}
C {devices/lab_pin.sym} 570 180 0 1 {name=l23 lab=VCTRL}
C {devices/lab_pin.sym} 570 150 0 1 {name=l24 lab=VDD}
C {nfet.sym} 700 150 0 0 {name=N5 model=nmos_lvt l=20n nfin=48}
C {devices/lab_pin.sym} 720 120 0 1 {name=l25 lab=VPRE}
C {devices/lab_pin.sym} 680 150 0 0 {name=l26 lab=PRE}
C {devices/lab_pin.sym} 720 180 0 1 {name=l27 lab=X}
C {devices/lab_pin.sym} 720 150 0 1 {name=l28 lab=VSS}
C {pfet.sym} 850 150 0 0 {name=N6 model=pmos_lvt l=20n nfin=48}
C {devices/lab_pin.sym} 870 120 0 1 {name=l29 lab=VPRE}
C {devices/lab_pin.sym} 830 150 0 0 {name=l30 lab=PREB}
C {devices/lab_pin.sym} 870 180 0 1 {name=l31 lab=X}
C {devices/lab_pin.sym} 870 150 0 1 {name=l32 lab=VDD}
T {PRE gates, lvt: 16 fins each into VCTRL (1p), 48 each into X (C1 25p: ~0.2-0.3k at ss, well under R); lvt, not slvt, so that at 125 C the open switches leak ~1 nA into the filter} 440 200 0 0 0.15 0.15 {}
C {pfet.sym} 0 350 0 0 {name=N7 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 320 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} -20 350 0 0 {name=l34 lab=PRE}
C {devices/lab_pin.sym} 20 380 0 1 {name=l35 lab=PREB}
C {devices/lab_pin.sym} 20 350 0 1 {name=l36 lab=VDD}
C {nfet.sym} 0 450 0 0 {name=N8 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 420 0 1 {name=l37 lab=PREB}
C {devices/lab_pin.sym} -20 450 0 0 {name=l38 lab=PRE}
C {devices/lab_pin.sym} 20 480 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 20 450 0 1 {name=l40 lab=VSS}
T {PREB made here (review R4): 2-fin inverter, it drives the 64 fins of the PMOS gates} 40 400 0 0 0.15 0.15 {}
C {pfet.sym} 150 350 0 0 {name=N9 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 170 320 0 1 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 130 350 0 0 {name=l42 lab=GEAR}
C {devices/lab_pin.sym} 170 380 0 1 {name=l43 lab=GEARB}
C {devices/lab_pin.sym} 170 350 0 1 {name=l44 lab=VDD}
C {nfet.sym} 150 450 0 0 {name=N10 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 170 420 0 1 {name=l45 lab=GEARB}
C {devices/lab_pin.sym} 130 450 0 0 {name=l46 lab=GEAR}
C {devices/lab_pin.sym} 170 480 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 170 450 0 1 {name=l48 lab=VSS}
T {GEARB: 1-fin inverter} 190 400 0 0 0.15 0.15 {}
C {devices/capa.sym} 400 450 0 0 {name=CW1 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 400 420 0 0 {name=l49 lab=VCTRL}
C {devices/lab_pin.sym} 400 480 0 0 {name=l50 lab=VSS}
C {devices/capa.sym} 460 450 0 0 {name=CW2 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 460 420 0 0 {name=l51 lab=VPRE}
C {devices/lab_pin.sym} 460 480 0 0 {name=l52 lab=VSS}
C {devices/capa.sym} 520 450 0 0 {name=CW3 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 520 420 0 0 {name=l53 lab=PRE}
C {devices/lab_pin.sym} 520 480 0 0 {name=l54 lab=VSS}
C {devices/capa.sym} 580 450 0 0 {name=CW4 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 580 420 0 0 {name=l55 lab=GEAR}
C {devices/lab_pin.sym} 580 480 0 0 {name=l56 lab=VSS}
C {devices/capa.sym} 640 450 0 0 {name=CW5 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 640 420 0 0 {name=l57 lab=X}
C {devices/lab_pin.sym} 640 480 0 0 {name=l58 lab=VSS}
C {devices/capa.sym} 700 450 0 0 {name=CW6 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 700 420 0 0 {name=l59 lab=M}
C {devices/lab_pin.sym} 700 480 0 0 {name=l60 lab=VSS}
C {devices/capa.sym} 760 450 0 0 {name=CW7 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 760 420 0 0 {name=l61 lab=PREB}
C {devices/lab_pin.sym} 760 480 0 0 {name=l62 lab=VSS}
C {devices/capa.sym} 820 450 0 0 {name=CW8 value="\{cw\}" m=1}
C {devices/lab_pin.sym} 820 420 0 0 {name=l63 lab=GEARB}
C {devices/lab_pin.sym} 820 480 0 0 {name=l64 lab=VSS}
T {wire load: {cw} on every net but the supplies} 400 500 0 0 0.15 0.15 {}
