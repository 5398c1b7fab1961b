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

* Charge pump: Icp = 0.75 uA/kr * (2 + T), x4 with BOOST, into OUT while UP or DN is high.
.subckt cp_beh VDD VSS UP UPB DN DNB NB T0 T1 T2 T3 T4 BOOST OUT
Bt t VSS V = 2 + 16*(v(T4,VSS)>v(VDD,VSS)/2) + 8*(v(T3,VSS)>v(VDD,VSS)/2) + 4*(v(T2,VSS)>v(VDD,VSS)/2) + 2*(v(T1,VSS)>v(VDD,VSS)/2) + (v(T0,VSS)>v(VDD,VSS)/2)
Bi VSS OUT I = 0.75e-6/{kr}*v(t)*(1+3*(v(BOOST,VSS)>v(VDD,VSS)/2))*(v(UP,VSS)-v(DN,VSS))/v(VDD,VSS)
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

* ---- Views for the loop bench (benches/settle.py, benches/loop.py): no ring edges in the settling
* run, so its time step is set by the PFD and the pump. ----

* Ring as a phase integrator: f(VCTRL) through the taps measured at the corner (v0..v7, f0..f7; linear
* between taps, extended with the end slopes, never below 0 Hz). PH is the ring's phase in cycles less
* fnom*time (its excess phase), on 1 F, so that it stays a few cycles at most and the solver's
* relative tolerance on it stays far under a picosecond. The bench starts it at 0 (uic). VCTRL's
* load (vco_v2i's two gates) is the bench's.
.subckt vco_ph VDD VSS VCTRL PH v0=0.21 v1=0.25 v2=0.29 v3=0.33 v4=0.37 v5=0.41 v6=0.45 v7=0.49
+ f0=2.4e9 f1=2.5e9 f2=2.6e9 f3=2.7e9 f4=2.8e9 f5=2.9e9 f6=3.0e9 f7=3.1e9 fnom=3e9
Bph VSS PH I = max(0, pwl(v(VCTRL,VSS), {v0},{f0}, {v1},{f1}, {v2},{f2}, {v3},{f3}, {v4},{f4}, {v5},{f5}, {v6},{f6}, {v7},{f7})) - {fnom}
Cph PH VSS 1
Rph PH VSS 1e12
.ends vco_ph

* Divider from the integrated phase: DIV falls each time the ring has run N more cycles. H tracks PH
* while RSTB is low (10 ps) and holds it from RSTB's release at trst, so the divider's phase in
* output cycles is u = 0.75 + (fnom*(time - trst) + PH - H)/N: before the release DIV runs at
* fnom/N (as the chip's divider does between its window resets, and so that the PFD's inputs keep
* moving), from it at the ring's frequency/N; high for the second half of each output cycle, it
* falls at each whole u, the first time N/4 ring cycles after release. Its edge is a tanh of
* sin(2 pi u) (about 20 ps), driven through 200 ohm.
* GD is the bench's step guard, no node of the circuit: DIV's own edge `early` sooner (in output cycles
* early*fnom/n), on 1 fF of its own. Its charge's truncation error cuts the time step ahead of each DIV
* edge. With it the settling run ran at a 40 ps step limit at tt and ss (stalled at 60 ps); without it
* the run stalled ("timestep too small") at a DIV edge at 40 ps and above, only with the transistor PFD
* in the deck (doc/notes/loop-06, loop-11).
.subckt div_ph VDD VSS PH RSTB OUT n=12 fnom=3e9 trst=0 early=30e-12
Brb rb VSS V = 0.5*(1+tanh((v(RSTB,VSS)-0.5*v(VDD,VSS))/0.03))
Bh VSS h I = 1e11*(1-v(rb))*(v(PH,VSS)-v(h))
Ch h VSS 1
Rh h VSS 1e12
Bu u VSS V = 0.75 + ({fnom}*(time-{trst}) + v(PH,VSS) - v(h))/{n}
Bo o VSS V = v(VDD,VSS)*0.5*(1-tanh(30*sin(6.283185307*v(u))))
Ro o OUT 200
Bgd gd VSS V = v(VDD,VSS)*0.5*(1-tanh(30*sin(6.283185307*(v(u)+{early}*{fnom}/{n}))))
Cgd gd VSS 1f
.ends div_ph

* Gear control as the logic will sequence it: OUT (BOOST and GEAR) is high while WIN is high (the
* bench's window: from release for 256 reference cycles) until LOCKWIN has been high at 8 REF rising
* edges in a row. S counts those edges (master M moves while REF is high, S follows while it is low;
* each settles to a whole count; LOCKWIN low clears the count; capped at 255); HELD latches at 8 and
* clears only with WIN. The bench also stops the run on S (benches/settle.py).
.subckt gear_beh VDD VSS REF LOCKWIN WIN OUT S
Bckh ckh VSS V = 0.5*(1+tanh((v(REF,VSS)-0.6*v(VDD,VSS))/0.01))
Bckl ckl VSS V = 0.5*(1+tanh((0.4*v(VDD,VSS)-v(REF,VSS))/0.01))
Blw lw VSS V = 0.5*(1+tanh((v(LOCKWIN,VSS)-0.5*v(VDD,VSS))/0.03))
Bw w VSS V = 0.5*(1+tanh((v(WIN,VSS)-0.5*v(VDD,VSS))/0.03))
Bm VSS m I = 1e-4*( (1-v(w))*(-v(m)) + v(w)*( v(ckh)*( v(lw)*(min(v(S)+1,255)-v(m)) - (1-v(lw))*v(m) ) - (1-v(ckh))*sin(6.2832*v(m))/6.2832 ) )
Cm m VSS 1f
Rm m VSS 1g
Bs VSS S I = 1e-4*( (1-v(w))*(-v(S)) + v(w)*( v(ckl)*(v(m)-v(S)) - (1-v(ckl))*sin(6.2832*v(S))/6.2832 ) )
Cs S VSS 1f
Rs S VSS 1g
Bhd VSS held I = 1e-4*( (1-v(w))*(-v(held)) + v(w)*( 3*(v(S)>7.5)*(1-v(held)) + (v(S)<7.5)*(0.5+0.5*tanh(10*(v(held)-0.5))-v(held)) ) )
Chd held VSS 1f
Rhd held VSS 1g
Bo o VSS V = v(VDD,VSS)*v(w)*0.5*(1-tanh(20*(v(held)-0.5)))
Ro o OUT 500
.ends gear_beh

* Bench reference for the loop bench's transistor run (test equipment, not a block of the chip): OUT
* is held high until DIV's first fall after ARM rises (a fall from high: SN marks DIV high since ARM,
* TG latches the fall through VDD/2, each a ~3 ps state). TD holds the trigger time (ns; it counts
* time until the trigger). From then OUT is a 1/tref clock that falls at TD - lag + k*tref (k >= 1):
* it drops at the trigger itself (PFDEN still low) and falls again lag before DIV's next fall would
* come at exactly tref. PFDEN rises 1.5 ns after the trigger. Edges are tanh of sin (about 20 ps).
.subckt ref_step VDD VSS DIV ARM OUT PFDEN lag=150e-12 tref=4e-9
Bar ar VSS V = 0.5*(1+tanh((v(ARM,VSS)-0.5*v(VDD,VSS))/0.03))
Bhi hi VSS V = 0.5*(1+tanh((v(DIV,VSS)-0.6*v(VDD,VSS))/0.01))
Blo lo VSS V = 0.5*(1+tanh((0.5*v(VDD,VSS)-v(DIV,VSS))/0.01))
Bsn VSS sn I = 1e-4*( (1-v(ar))*(-v(sn)) + v(ar)*( 3*v(hi)*(1-v(sn)) + (1-v(hi))*(0.5+0.5*tanh(10*(v(sn)-0.5))-v(sn)) ) )
Csn sn VSS 1f
Rsn sn VSS 1g
Bsg sg VSS V = 0.5*(1+tanh((v(sn)-0.5)/0.05))
Btg VSS tg I = 1e-4*( (1-v(ar))*(-v(tg)) + v(ar)*( 3*v(sg)*v(lo)*(1-v(tg)) + (1-v(sg)*v(lo))*(0.5+0.5*tanh(10*(v(tg)-0.5))-v(tg)) ) )
Ctg tg VSS 1f
Rtg tg VSS 1g
Bg g VSS V = 0.5*(1+tanh((v(tg)-0.5)/0.05))
Btd VSS td I = 1e9*(1-v(g))
Ctd td VSS 1
Rtd td VSS 1e15
Bu u VSS V = (time*1e9 - v(td) + {lag}*1e9)/({tref}*1e9)
Bo OUT VSS V = v(VDD,VSS)*((1-v(g)) + v(g)*0.5*(1-tanh(30*sin(6.283185307*v(u)))))
Bp PFDEN VSS V = v(VDD,VSS)*v(g)*0.5*(1+tanh((time*1e9 - v(td) - 1.5)/0.02))
.ends ref_step

* Lock monitor for the settling run (test equipment, not a block of the chip). REF and DIV each pass a
* comparator at VDD/2 (RH, DH: 1.3 ps on REF's 16 ps fall at the PFD's pin, 4 ps on DIV's 47 ps), and
* their XOR X is high for |e| at each pair of edges e apart. Averaged through two poles of time constant
* tau, AV2 reads 2|e|/T, about 4 reference cycles late, with under 3 % of ripple (one pole: 24 %). LK
* is high while AV2 is under thr (= 2*e_max/T); S counts the REF rising edges in a row with LK high
* (gear_beh's counter) while WIN is high. The XOR of the raw waveforms (the first cut) read the edges'
* overlap as error as well, 4-6 ps over the edges' own at 12-16 ps, so that at ss it never counted
* (doc/notes/loop-12). The averages sit on 1 fF, their charges under the settling run's chgtol: the
* run took 20,002 steps to 300 ns at tt, the first cut 20,022.
.subckt lockmon VDD VSS REF DIV WIN S thr=0.01 tau=8e-9
Brh rh VSS V = 0.5*(1+tanh((v(REF,VSS)-0.5*v(VDD,VSS))/(0.03*v(VDD,VSS))))
Bdh dh VSS V = 0.5*(1+tanh((v(DIV,VSS)-0.5*v(VDD,VSS))/(0.03*v(VDD,VSS))))
Bx x VSS V = v(rh)*(1-v(dh)) + v(dh)*(1-v(rh))
Bav VSS av I = 1e-15*(v(x)-v(av))/{tau}
Cav av VSS 1f
Rav av VSS 1e18
Bav2 VSS av2 I = 1e-15*(v(av)-v(av2))/{tau}
Cav2 av2 VSS 1f
Rav2 av2 VSS 1e18
Blk LK VSS V = v(VDD,VSS)*0.5*(1+tanh(({thr}-v(av2))/0.0005))
Xc VDD VSS REF LK WIN q S gear_beh
Cq q VSS 1f
.ends lockmon
