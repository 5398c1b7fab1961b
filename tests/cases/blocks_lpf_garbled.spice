** a small filter netlist in the form xschem writes (test case for benches/lpfread.py)
.subckt lpf VDD VSS VCTRL VPRE PRE GEAR
*.PININFO VDD:I VSS:I VCTRL:B VPRE:B PRE:I GEAR:I
R1 VCTRL M {3k*kr} m=1
R2 M X {5k*kr* m=1
C1 X VSS {20p*kc} m=2
C2 VCTRL VSS {1.5p*kc}
CW1 VCTRL VSS {cw} m=1
N1 M GEAR X VSS nmos_slvt l=20n nfin=4
N3 VPRE PRE VCTRL VSS nmos_lvt l=20n nfin=16
.ends
.subckt other A B
R1 A B 1k
.ends
