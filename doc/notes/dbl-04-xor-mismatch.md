# dbl: XOR edge sigma over budget with small lvt devices

**Symptom.** Per-edge delay sigma of the XOR over the 0.35 ps budget (threshold mismatch
15 mV/sqrt(nfin) per device, `DELVTRAND` drawn with fixed seeds 1..20 on the dbl and outbuf devices,
ideal-quadrature stand-in taps, ring 3.0 GHz). The per-edge sigma is taken as the RMS of the
alternate-period error at the spine divided by 2*sqrt(2) (the error is twice the difference of two
independent edges). Scratch deck, transistors; the first two rows with a three-inverter outbuf
(5 + 4, 20 + 15, 80 + 60 fins), the others with the two-inverter one:

| XOR devices (PMOS / NMOS fins) | outbuf first inverter | corner | per-edge sigma, Q edges / I edges |
|---|---|---|---|
| lvt 2 / 2 | 5 + 4 fins | tt | 0.41 / 0.24 ps |
| lvt 3 / 2 | 5 + 4 fins | ss | 0.33 / 0.38 ps |
| slvt 3 / 2 | 7 + 5 fins | ss | 0.28 / 0.30 ps |
| slvt 3 / 2 | 7 + 5 fins | ss, wires and spine doubled | 0.42 / 0.44 ps |

**Cause.** The delay error of an edge is roughly the edge delay times the relative current error,
which grows as sigma(Vt) over the gate overdrive. The PMOS stacks (the Q edges) are the slower ones;
at ss the overdrive is smallest; and with the wire load doubled (0.3 fF on each of the small internal
nodes and on the XOR output) the edges slow down by a third again. More fins lower sigma(Vt) as
1/sqrt(nfin) and shorten the delay against the fixed wire load, so both terms fall.

**Fix.** slvt devices (more overdrive at the same mismatch) with 4 fins in the PMOS stacks and 3 in
the NMOS stacks, and the outbuf first inverter kept at 7 + 5 fins so that the XOR output stays
light. Per-edge sigma is now 0.29 ps at the worst row (ss, doubled wires) and 0.14 ps at tt. Cost:
each of IP, IN, QP, QN carries 4 + 3 = 7 fins of gate instead of 4, which the tap buffers drive;
no extra devices.
