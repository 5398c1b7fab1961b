* vco: the four-stage pseudo-differential ring of kilnpll, its control-voltage converter and the
* eight tap buffers. f_vco = 2.0..3.0 GHz in the product (N*250 MHz, N = 8..12); the doubler makes
* 4.0..6.0 GHz from the quadrature pair I (stage 1) and Q (stage 3); the divider counts CK (stage 2).
*
* Ring: every vco_stage makes OUTN = NOT INP and OUTP = NOT INN, so a stage passes the differential
* signal without inversion; stage 4 feeds stage 1 crossed (OUTP to INN, OUTN to INP), the one
* inversion of the loop. Each stage is an eighth of the period: stage 1 to stage 3 is 90 degrees.
* Needs the leaf netlists vco_stage, vco_v2i and tapbuf (build/cells/*.spice, from cells/*.sch).
*
* Loading: every ring node carries one tapbuf, and every tapbuf output the load of a used one. IP IN QP
* QN each drive a doubler input (4 + 3 fins of slvt gate: 0.445 fF as an edge's charge at tt, and its
* wire), CK the divider's clock input (17 fins and wire, 1.0 fF: ring.DIV_CK_LOAD); D4P and D4N carry a
* doubler input's, D2 (CK's other side) the divider's.
.subckt vco VDD VSS VCTRL NBV B0 B1 B2 B3 B4 IP IN QP QN CK
* control: VCTRL (loop filter node, gates only) to the starve biases VN, VP
xvco_v2i VDD VSS VCTRL NBV VN VP vco_v2i
* ring: stage k drives stage k+1 straight; stage 4 returns to stage 1 crossed
xvco_stage1 VDD VSS R4N R4P R1P R1N VN VP B0 B1 B2 B3 B4 vco_stage
xvco_stage2 VDD VSS R1P R1N R2P R2N VN VP B0 B1 B2 B3 B4 vco_stage
xvco_stage3 VDD VSS R2P R2N R3P R3N VN VP B0 B1 B2 B3 B4 vco_stage
xvco_stage4 VDD VSS R3P R3N R4P R4N VN VP B0 B1 B2 B3 B4 vco_stage
* tap buffers: I from stage 1, CK from stage 2, Q from stage 3
xtapbuf_ip VDD VSS R1P IP tapbuf
xtapbuf_in VDD VSS R1N IN tapbuf
xtapbuf_ck VDD VSS R2P CK tapbuf
xtapbuf_qp VDD VSS R3P QP tapbuf
xtapbuf_qn VDD VSS R3N QN tapbuf
* dummies: same cell, output loaded as a used tap's
xtapbuf_d2 VDD VSS R2N D2 tapbuf
xtapbuf_d4p VDD VSS R4P D4P tapbuf
xtapbuf_d4n VDD VSS R4N D4N tapbuf
CD2 D2 VSS {1.0f*kc}
CD4P D4P VSS {0.445f*kc}
CD4N D4N VSS {0.445f*kc}
CWD4P D4P VSS {cw}
CWD4N D4N VSS {cw}
* wire load on the ring nodes between the cells and on the bias nets
CWR1P R1P VSS {cw}
CWR1N R1N VSS {cw}
CWR2P R2P VSS {cw}
CWR2N R2N VSS {cw}
CWR3P R3P VSS {cw}
CWR3N R3N VSS {cw}
CWR4P R4P VSS {cw}
CWR4N R4N VSS {cw}
CWVN VN VSS {cw}
CWVP VP VSS {cw}
.ends vco
