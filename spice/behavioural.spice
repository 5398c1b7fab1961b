* kilnpll behavioural views: ngspice B-sources with the ports of the transistor blocks, for closing
* the loop before (and, fitted to a corner's block benches, beside) the transistor blocks.
* Each is named <block>_beh; a bench swaps one in by renaming the instance's subcircuit.
* Logic levels are 0 and VDD; thresholds at VDD/2. State is held on 1 F or small capacitors
* charged by B-source currents; edges are smoothed with tanh so that Newton converges.

* Ring, as a quadrature oscillator with amplitude control: x = cos(phase), y = sin(phase).
* f = f0 + kv*(VCTRL - v0). I = x (stage 1), CK = (x+y)/sqrt(2) (stage 2), Q = y (stage 3).
* NBV starts it: until NBV rises the oscillator has no gain, as the ring has no current.
.subckt vco_beh VDD VSS VCTRL NBV B0 B1 B2 B3 B4 IP IN QP QN CK f0=3e9 kv=1.5e9 v0=0.35
Bx VSS xs I = 6.2832*max(0, {f0}+{kv}*(v(VCTRL,VSS)-{v0}))*(-v(ys)) + 2e9*(v(NBV,VSS)>0.15)*(1-v(xs)*v(xs)-v(ys)*v(ys))*v(xs) + 1e6*(v(NBV,VSS)>0.15)
By VSS ys I = 6.2832*max(0, {f0}+{kv}*(v(VCTRL,VSS)-{v0}))*v(xs) + 2e9*(v(NBV,VSS)>0.15)*(1-v(xs)*v(xs)-v(ys)*v(ys))*v(ys)
Cx xs VSS 1
Cy ys VSS 1
Rx xs VSS 1e12
Ry ys VSS 1e12
Bip IP VSS V = v(VDD,VSS)*0.5*(1+tanh(6*v(xs)))
Bin IN VSS V = v(VDD,VSS)*0.5*(1-tanh(6*v(xs)))
Bqp QP VSS V = v(VDD,VSS)*0.5*(1+tanh(6*v(ys)))
Bqn QN VSS V = v(VDD,VSS)*0.5*(1-tanh(6*v(ys)))
Bck CK VSS V = v(VDD,VSS)*0.5*(1+tanh(6*0.7071*(v(xs)+v(ys))))
.ends vco_beh

* Divider: a master-slave counter of CK cycles held as a voltage (1 V a count), N = 8 + P.
* While CK is above 0.6 VDD the master moves to slave+1 (0 after N-1); while CK is below 0.4 VDD the
* slave follows the master (the two never move together). A node that is not moving is pulled to the nearest whole count (v - sin(2 pi v)/(2 pi)).
* Each move has a 10 ps time constant (1 fF, 0.1 mS), so OUT falls ~7 ps after a CK falling edge.
* RSTB low clears both. The gain counter is the leaf gcnt, which has no behavioural view.
.subckt div_beh VDD VSS CK P0 P1 P2 RSTB OUT
Bn n VSS V = 8 + 4*(v(P2,VSS)>v(VDD,VSS)/2) + 2*(v(P1,VSS)>v(VDD,VSS)/2) + (v(P0,VSS)>v(VDD,VSS)/2)
Bckh ckh VSS V = 0.5*(1+tanh((v(CK,VSS)-0.6*v(VDD,VSS))/0.01))
Bckl ckl VSS V = 0.5*(1+tanh((0.4*v(VDD,VSS)-v(CK,VSS))/0.01))
Brs rs VSS V = 0.5*(1-tanh((v(RSTB,VSS)-v(VDD,VSS)/2)/0.03))
Bm VSS m I = 1e-4*( v(rs)*(-v(m)) + (1-v(rs))*( v(ckh)*(((v(s)+1.5)>v(n)) ? -v(m) : (v(s)+1-v(m))) - (1-v(ckh))*sin(6.2832*v(m))/6.2832 ) )
Cm m VSS 1f
Rm m VSS 1g
Bs VSS s I = 1e-4*( v(rs)*(-v(s)) + (1-v(rs))*( v(ckl)*(v(m)-v(s)) - (1-v(ckl))*sin(6.2832*v(s))/6.2832 ) )
Cs s VSS 1f
Rs s VSS 1g
Bout OUT VSS V = v(VDD,VSS)*0.5*(1+tanh(8*(v(n)/2-0.5-v(s))))
.ends div_beh

* PFD: falling edges of REF and DIV set UP and DN; both high set the reset, which clears both.
* An edge is the input below VDD/2 while its 20 ps RC-delayed copy is still above: a ~14 ps set
* pulse. Each state node has a 10 ps time constant (3.3 ps while set or reset) and pulls itself to
* 0 or 1 between events.
* EN low holds both low. LOCKWIN is not modelled: held low.
.subckt pfd_beh VDD VSS REF DIV EN UP UPB DN DNB LOCKWIN
Rrd REF rd 20k
Crd rd VSS 1f
Rdd DIV dd 20k
Cdd dd VSS 1f
Bsu su VSS V = 0.25*(1-tanh((v(REF,VSS)-v(VDD,VSS)/2)/0.03))*(1+tanh((v(rd,VSS)-v(VDD,VSS)/2)/0.03))
Bsd sd VSS V = 0.25*(1-tanh((v(DIV,VSS)-v(VDD,VSS)/2)/0.03))*(1+tanh((v(dd,VSS)-v(VDD,VSS)/2)/0.03))
Ben off VSS V = 0.5*(1-tanh((v(EN,VSS)-v(VDD,VSS)/2)/0.03))
Bu VSS u I = 1e-4*( v(off)*(-v(u)) + (1-v(off))*( 3*v(su)*(1-v(rr))*(1-v(u)) - 3*v(rr)*v(u) + (1-v(su))*(1-v(rr))*(0.5+0.5*tanh(10*(v(u)-0.5))-v(u)) ) )
Cu u VSS 1f
Ru u VSS 1g
Bd VSS d I = 1e-4*( v(off)*(-v(d)) + (1-v(off))*( 3*v(sd)*(1-v(rr))*(1-v(d)) - 3*v(rr)*v(d) + (1-v(sd))*(1-v(rr))*(0.5+0.5*tanh(10*(v(d)-0.5))-v(d)) ) )
Cd d VSS 1f
Rd d VSS 1g
* The reset is a state of its own: set when both are high, cleared once both are low; it acts on
* UP and DN once past its midpoint, so a late set pulse can't race it.
Bbh both VSS V = 0.25*(1+tanh((v(u)-0.6)/0.03))*(1+tanh((v(d)-0.6)/0.03))
Bnl none VSS V = 0.25*(1-tanh((v(u)-0.2)/0.03))*(1-tanh((v(d)-0.2)/0.03))
Brst VSS rst I = 1e-4*( 3*v(both)*(1-v(rst)) - v(none)*v(rst) + (1-v(both))*(1-v(none))*(0.5+0.5*tanh(10*(v(rst)-0.5))-v(rst)) )
Brr rr VSS V = 0.5*(1+tanh((v(rst)-0.5)/0.05))
Crst rst VSS 1f
Rrst rst VSS 1g
Bup UP VSS V = v(VDD,VSS)*0.5*(1+tanh(20*(v(u)-0.5)))
Bupb UPB VSS V = v(VDD,VSS)*0.5*(1-tanh(20*(v(u)-0.5)))
Bdn DN VSS V = v(VDD,VSS)*0.5*(1+tanh(20*(v(d)-0.5)))
Bdnb DNB VSS V = v(VDD,VSS)*0.5*(1-tanh(20*(v(d)-0.5)))
Vlw LOCKWIN VSS 0
.ends pfd_beh

* Charge pump: Icp = 1.5 uA/kr * (16 + T), x4 with BOOST, into OUT while UP or DN is high.
.subckt cp_beh VDD VSS UP UPB DN DNB NB T0 T1 T2 T3 T4 BOOST OUT
Bt t VSS V = 16 + 16*(v(T4,VSS)>v(VDD,VSS)/2) + 8*(v(T3,VSS)>v(VDD,VSS)/2) + 4*(v(T2,VSS)>v(VDD,VSS)/2) + 2*(v(T1,VSS)>v(VDD,VSS)/2) + (v(T0,VSS)>v(VDD,VSS)/2)
Bi VSS OUT I = 1.5e-6/{kr}*v(t)*(1+3*(v(BOOST,VSS)>v(VDD,VSS)/2))*(v(UP,VSS)-v(DN,VSS))/v(VDD,VSS)
.ends cp_beh

* Doubler: XOR of I and Q.
.subckt dbl_beh VDD VSS IP IN QP QN OUT
Bo OUT VSS V = v(VDD,VSS)*0.5*(1-tanh(8*(v(IP,IN)/v(VDD,VSS))*(v(QP,QN)/v(VDD,VSS))))
.ends dbl_beh

* Output buffer: an inverter's function with a 10 ps edge into the spine.
.subckt outbuf_beh VDD VSS IN OUT
Bo o VSS V = v(VDD,VSS)*0.5*(1-tanh(10*(v(IN,VSS)/v(VDD,VSS)-0.5)))
Ro o OUT 100
.ends outbuf_beh

* Bias: NB and NBV at the unit diode's voltage once EN is high; VPRE follows the tap while PRE is high.
.subckt bias_beh VDD VSS EN PRE SEL0 SEL1 SEL2 NB NBV VPRE
Bnb NB VSS V = 0.3*(v(EN,VSS)>v(VDD,VSS)/2)
Bnbv NBV VSS V = 0.3*(v(EN,VSS)>v(VDD,VSS)/2)
Bk k VSS V = 4*(v(SEL2,VSS)>v(VDD,VSS)/2) + 2*(v(SEL1,VSS)>v(VDD,VSS)/2) + (v(SEL0,VSS)>v(VDD,VSS)/2)
Bp VSS VPRE I = (v(PRE,VSS)>v(VDD,VSS)/2)*1e-2*((0.30+0.40*v(k)/7)*v(VDD,VSS)-v(VPRE,VSS))
.ends bias_beh
