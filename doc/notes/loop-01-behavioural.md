# Loop 1: closed on behavioural blocks

Run: `benches/loop.py --behavioural vco,div,pfd,cp,dbl,outbuf,bias` at tt (7nm_TT, 0.70 V, 25 C,
kr = kc = 1), with the lpf on transistors (its switches) and every other block the B-source view of
`spice/behavioural.spice`. Ring view: 3.006 GHz at 0.35 V, 1.5 GHz/V (Kvco/N 125 MHz/V); trim 11
(Icp 40.5 uA); VCTRL preset to 0.3460 V for 3.000 GHz; DIV released 250 ps behind REF.

Result: start_phase_ps = 252.4, lock_phase_ps = 11.3 (the last 16 of 48 reference cycles),
count_err = 0. The phase error fell under 30 ps by cycle 11 and settled at -10 ps, the static offset
of the behavioural PFD's edge detection (REF's 20 ps ramp against DIV's tanh edge). Power reads 0:
the B-sources draw nothing from VDD. 57 s of wall time for both runs (open-loop probe and loop).

## Failures on the way, each a fault of the behavioural views

1. PFD stuck with UP high. Cause: the UP/DN state nodes were set by a 5 ps edge pulse with a 1 ps
   time constant; trapezoidal integration rang at 3 ps steps and the node stopped at 0.45, below the
   reset's threshold. Fix: 10 ps time constants, a 14 ps set pulse, and a restoring term that pulls a
   node to 0 or 1 between events.
2. Divider gaining a count every few periods (11 and 10 CK cycles a period). Cause: master and slave
   of the behavioural counter both moved during CK's edge, so the count ran through twice. Fix: the
   master moves only above 0.6 VDD and the slave only below 0.4 VDD.
3. PFD left DN high after a reset. Cause: the reset was a delayed AND of UP and DN, which ended as soon
   as the first of them fell, before the second had crossed its midpoint. Fix: the reset is a state of
   its own, set when both are high and cleared only when both are low, acting once past its midpoint.
