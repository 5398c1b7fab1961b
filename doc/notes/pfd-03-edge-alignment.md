# pfd: UPB and DNB one inverter late

Run: scratch deck `spe` (pfd + cp on transistors, OUT held at each tap), tt, ss, ff; edges timed at
half swing on the outputs with the pump's switches as their load.

Symptom: with UP = INV(QB) and UPB = INV(UP), UPB lagged UP by 4.0..8.2 ps on the rising edge and
7.3..11.7 ps on the falling one (ff..ss); DN/DNB the same. The pump's twin switch and its main switch
then moved 4-12 ps apart, so the two source nodes did not swing together: at ff PB jumped +-20 mV at
each edge and the replica node R was knocked 45 mV off OUT.

Cause: the complement was taken one stage after the output.

Fix: both outputs from QB through equal delays: UP = INV(pass(QB)), the pass being an always-on NMOS
plus PMOS pair, and UPB = INV(INV(QB)). The UP and DN sides drive different switches (PMOS for UP,
UPB; NMOS for DN, DNB), so their first stages are sized apart: UP side 1 fin up / 2 down, DN side rvt
2 + 2; DN's driver 3 up / 4 down so that the DN pulse ends as UPB's does. Measured skews at tap 4
(deck `spe`, dt = +10 ps): UP/UPB 0.9 and 0.0 ps, DN/DNB 1.2 and 1.8 ps at tt; up to 2.4 / 3.5 ps at
ss and 1.1 ps at ff. PB then still moved 30 mV p-p through the source nodes' own unequal slopes; a
0.5 pF capacitor on PB (cp) took it to 0.6 mV (cp-04-replica-loop-speed.md).
