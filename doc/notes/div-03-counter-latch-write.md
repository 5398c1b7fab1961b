# div: the counter's latches could not be written

Run: scratch deck `cnttest` (the cell alone on transistors), tt, CK 3 GHz, RSTB pulse then GATE high
for 4 ns; the first form of the static counter bit, with lvt 1-fin pull-ups in the cross-coupled
pairs and 1-fin write stacks.

Symptom: the count read 1022 instead of 12, and the same after a second RSTB pulse. During the
reset C1 sat at 0.47 V and C2-C9 stayed high; bit 0's SB0 only reached 0.47-0.53 V when clocked.

Cause: each latch node is written by pulling it low through two NMOS in series (data and clock)
against the on PMOS of the other inverter. Two 1-fin lvt NMOS in series (about 21 uA) lose to a
1-fin lvt PMOS (about 39 uA), so the node stopped near 0.47 V, above the other inverter's trip point.

Fix: the pull-ups of the four latch inverters are weak (pmos_rvt, l = 40n, about 21 uA) and the six
write-stack NMOS have 2 fins (about 43 uA for the stack). Counts are now exact at tt, ss, ff
(div-01-measured.md).
