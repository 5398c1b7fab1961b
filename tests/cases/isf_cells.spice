* isf_cells: stand-ins for vco_stage, vco_v2i and tapbuf on level-1 MOSFETs (no kit)
* Same ports as the built cells; no device capacitance (level 1 without TOX), so a ring node holds
* C1 or C2 and the wire loads alone. C2 is 1 fF above C1 so that both rings of a deck start the same way.
.model nstand nmos level=1 vto=0.25 kp=400u lambda=0.05
.model pstand pmos level=1 vto=-0.25 kp=200u lambda=0.05
.subckt vco_stage VDD VSS INP INN OUTP OUTN VN VP B0 B1 B2 B3 B4
M1 OUTN INP SN VSS nstand w=2u l=0.1u
M2 OUTN INP SP VDD pstand w=4u l=0.1u
M3 OUTP INN SN VSS nstand w=2u l=0.1u
M4 OUTP INN SP VDD pstand w=4u l=0.1u
M5 OUTN OUTP SN VSS nstand w=1u l=0.1u
M6 OUTN OUTP SP VDD pstand w=2u l=0.1u
M7 OUTP OUTN SN VSS nstand w=1u l=0.1u
M8 OUTP OUTN SP VDD pstand w=2u l=0.1u
M9 SN VN VSS VSS nstand w=8u l=0.1u
M10 SP VP VDD VDD pstand w=16u l=0.1u
C1 OUTP VSS 20f
C2 OUTN VSS 21f
.ends vco_stage
.subckt vco_v2i VDD VSS VCTRL NBV VN VP
M1 VP NBV VSS VSS nstand w=1u l=0.1u
M2 VP VCTRL VSS VSS nstand w=2u l=0.1u
M4 VP VP VDD VDD pstand w=4u l=0.1u
M5 VN VP VDD VDD pstand w=4u l=0.1u
M6 VN VN VSS VSS nstand w=2u l=0.1u
.ends vco_v2i
.subckt tapbuf VDD VSS IN OUT
M1 M IN VSS VSS nstand w=0.2u l=0.1u
M2 M IN VDD VDD pstand w=0.4u l=0.1u
M3 OUT M VSS VSS nstand w=0.2u l=0.1u
M4 OUT M VDD VDD pstand w=0.4u l=0.1u
.ends tapbuf
