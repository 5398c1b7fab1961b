# div: cell 0 never swallowed a cycle

Run: scratch deck `divtest` (the cell alone on transistors, CK 15 ps edges through 200 ohm into a
4-fin inverter), ss (0.665 V, 125 C) and ff (0.735 V, -40 C), CK 5 GHz.

Symptom: N = 9 divided by 8 and N = 11 by 10; N = 8, 10 and 12 were right. Only the ratios with
P0 set failed.

Cause: the stage-1 gate of F0 (F0' = NOR(F0, P0*M0)) took its M0 input from a net named M0, while
the M0 flop drives the port OUT. The net M0 had nothing but its wire load on it, so P0*M0 was never
true and cell 0 always divided by 2.

Fix: F0's stage 1 takes OUT (which is M0). The netlist now has no net that only gates read; all
five ratios divide correctly at ss and ff, 5 GHz (div-01-measured.md).
