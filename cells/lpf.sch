v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lpf: passive second-order loop filter. R = 2.5k (two 1.25k halves) in series with C1 = 75p, C2 = 1.25p across.
GEAR shorts the second half of R (R/2 while the pump is boosted x4, so zeta holds).
PRE ties VPRE to VCTRL and to the R-C1 node X, so the bias buffer presets both capacitors.} -40 -260 0 0 0.25 0.25 {}
C {devices/ipin.sym} -200 -180 0 0 {name=p1 lab=VDD}
C {devices/ipin.sym} -200 -160 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -200 -140 0 0 {name=p3 lab=VCTRL}
C {devices/iopin.sym} -200 -120 0 0 {name=p4 lab=VPRE}
C {devices/ipin.sym} -200 -100 0 0 {name=p5 lab=PRE}
C {devices/ipin.sym} -200 -80 0 0 {name=p6 lab=GEAR}
C {devices/res.sym} 0 0 0 0 {name=R1 value="\{1.25k*kr\}" m=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=VCTRL}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=M}
T {R/2: first half of 2.5k} 10 -10 0 0 0.15 0.15 {}
C {devices/res.sym} 100 0 0 0 {name=R2 value="\{1.25k*kr\}" m=1}
C {devices/lab_pin.sym} 100 -30 0 0 {name=l3 lab=M}
C {devices/lab_pin.sym} 100 30 0 0 {name=l4 lab=X}
T {R/2: the half that GEAR shorts} 110 -10 0 0 0.15 0.15 {}
C {devices/capa.sym} 200 0 0 0 {name=C1 value="\{75p*kc\}" m=1}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l5 lab=X}
C {devices/lab_pin.sym} 200 30 0 0 {name=l6 lab=VSS}
T {C1 75p: zero at 0.85 MHz, a twelfth of the 10.3 MHz loop; settling tail R*C1 188 ns} 210 -10 0 0 0.15 0.15 {}
C {devices/capa.sym} 300 0 0 0 {name=C2 value="\{1.25p*kc\}" m=1}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l7 lab=VCTRL}
C {devices/lab_pin.sym} 300 30 0 0 {name=l8 lab=VSS}
T {C2 = C1/60: third pole at 52 MHz, over 4x the 10-12 MHz loop} 310 -10 0 0 0.15 0.15 {}
C {nfet.sym} 0 150 0 0 {name=N1 model=nmos_slvt l=20n nfin=96}
C {devices/lab_pin.sym} 20 120 0 1 {name=l9 lab=M}
C {devices/lab_pin.sym} -20 150 0 0 {name=l10 lab=GEAR}
C {devices/lab_pin.sym} 20 180 0 1 {name=l11 lab=X}
C {devices/lab_pin.sym} 20 150 0 1 {name=l12 lab=VSS}
C {pfet.sym} 150 150 0 0 {name=N2 model=pmos_slvt l=20n nfin=96}
C {devices/lab_pin.sym} 170 120 0 1 {name=l13 lab=M}
C {devices/lab_pin.sym} 130 150 0 0 {name=l14 lab=GEARB}
C {devices/lab_pin.sym} 170 180 0 1 {name=l15 lab=X}
C {devices/lab_pin.sym} 170 150 0 1 {name=l16 lab=VDD}
T {GEAR gate, slvt 96 fins each: <= 105 ohm against R2's 1.25k over 0.3..0.7 VDD at every corner; slvt: off, it sees no Vds in lock, so only its gate leakage reaches the filter} 40 200 0 0 0.15 0.15 {}
C {nfet.sym} 400 150 0 0 {name=N3 model=nmos_rvt l=20n nfin=16}
C {devices/lab_pin.sym} 420 120 0 1 {name=l17 lab=VPRE}
C {devices/lab_pin.sym} 380 150 0 0 {name=l18 lab=PRE}
C {devices/lab_pin.sym} 420 180 0 1 {name=l19 lab=VCTRL}
C {devices/lab_pin.sym} 420 150 0 1 {name=l20 lab=VSS}
C {pfet.sym} 550 150 0 0 {name=N4 model=pmos_lvt l=20n nfin=16}
C {devices/lab_pin.sym} 570 120 0 1 {name=l21 lab=VPRE}
C {devices/lab_pin.sym} 530 150 0 0 {name=l22 lab=PREB}
C {devices/lab_pin.sym} 570 180 0 1 {name=l23 lab=VCTRL}
C {devices/lab_pin.sym} 570 150 0 1 {name=l24 lab=VDD}
C {nfet.sym} 700 150 0 0 {name=N5 model=nmos_rvt l=20n nfin=192}
C {devices/lab_pin.sym} 720 120 0 1 {name=l25 lab=VPRE}
C {devices/lab_pin.sym} 680 150 0 0 {name=l26 lab=PRE}
C {devices/lab_pin.sym} 720 180 0 1 {name=l27 lab=X}
C {devices/lab_pin.sym} 720 150 0 1 {name=l28 lab=VSS}
C {pfet.sym} 850 150 0 0 {name=N6 model=pmos_lvt l=20n nfin=160}
C {devices/lab_pin.sym} 870 120 0 1 {name=l29 lab=VPRE}
C {devices/lab_pin.sym} 830 150 0 0 {name=l30 lab=PREB}
C {devices/lab_pin.sym} 870 180 0 1 {name=l31 lab=X}
C {devices/lab_pin.sym} 870 150 0 1 {name=l32 lab=VDD}
T {PRE gates: nmos rvt, pmos lvt. Into VCTRL 16 fins each (<= 1.5 k). Into X 192 / 160 fins: <= 140 ohm (mid taps, ss -40 C), so C1 (91p at kc = 1.2) is within 2 mV in 80 ns.
Hazard, leakage: idle VPRE sits at 0.01-0.46 V (the bias's sink out-leaks its source), at or under the middle taps, so an open nmos leaks at every tap with Vgs = -VPRE: rvt, 6 pA a fin at ff 125 C;
the open pmos leaks only near tap 7 (Vsg = -0.3 VDD): lvt, for the mid taps. Both open: <= 5.1 nA out of the filter at ff 125 C, 0.665 V (tap 7), <= 2.2 nA at taps 0-6} 440 200 0 0 0.15 0.15 {}
C {pfet.sym} 0 350 0 0 {name=N7 model=pmos_lvt l=20n nfin=6}
C {devices/lab_pin.sym} 20 320 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} -20 350 0 0 {name=l34 lab=PRE}
C {devices/lab_pin.sym} 20 380 0 1 {name=l35 lab=PREB}
C {devices/lab_pin.sym} 20 350 0 1 {name=l36 lab=VDD}
C {nfet.sym} 0 450 0 0 {name=N8 model=nmos_lvt l=20n nfin=6}
C {devices/lab_pin.sym} 20 420 0 1 {name=l37 lab=PREB}
C {devices/lab_pin.sym} -20 450 0 0 {name=l38 lab=PRE}
C {devices/lab_pin.sym} 20 480 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 20 450 0 1 {name=l40 lab=VSS}
T {PREB made here: 6-fin inverter for the 176 fins of the PMOS gates} 40 400 0 0 0.15 0.15 {}
C {pfet.sym} 150 350 0 0 {name=N9 model=pmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 170 320 0 1 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 130 350 0 0 {name=l42 lab=GEAR}
C {devices/lab_pin.sym} 170 380 0 1 {name=l43 lab=GEARB}
C {devices/lab_pin.sym} 170 350 0 1 {name=l44 lab=VDD}
C {nfet.sym} 150 450 0 0 {name=N10 model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 170 420 0 1 {name=l45 lab=GEARB}
C {devices/lab_pin.sym} 130 450 0 0 {name=l46 lab=GEAR}
C {devices/lab_pin.sym} 170 480 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 170 450 0 1 {name=l48 lab=VSS}
T {GEARB: 4-fin inverter for the 96-fin PMOS gate} 190 400 0 0 0.15 0.15 {}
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
