* kilnpll: the whole PLL's analog part, hand-written above the leaf cells (cells/*.sch) and vco.
* REF enters through the PFD's input buffer; CLKOUT drives the clock spine, whose load is the bench's.
* EN starts the bias (and with it the ring); PFDEN enables the PFD. The logic's ports are pins here.
.subckt kilnpll VDD VSS REF CLKOUT DIV EN PFDEN PRE GEAR BOOST SEL0 SEL1 SEL2 B0 B1 B2 B3 B4
+ T0 T1 T2 T3 T4 P0 P1 P2 RSTB GATE C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 LOCKWIN
xbias VDD VSS EN PRE SEL0 SEL1 SEL2 NB NBV VPRE bias
xpfd VDD VSS REF DIV PFDEN UP UPB DN DNB LOCKWIN pfd
xcp VDD VSS UP UPB DN DNB NB T0 T1 T2 T3 T4 BOOST VCTRL cp
xlpf VDD VSS VCTRL VPRE PRE GEAR lpf
xvco VDD VSS VCTRL NBV B0 B1 B2 B3 B4 IP IN QP QN CK vco
xdbl VDD VSS IP IN QP QN DBL dbl
xout VDD VSS DBL CLKOUT outbuf
xdiv VDD VSS CK P0 P1 P2 RSTB DIV div
* the gain counter, a leaf of its own on the divider's clock
xgcnt VDD VSS CK RSTB GATE C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 gcnt
.ends kilnpll
