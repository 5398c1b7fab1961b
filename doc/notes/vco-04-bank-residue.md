# vco: binary bank capacitors gave a weak LSB (band 15 -> 16 step of 1.5 LSB)

**Design.** Bank capacitors 1.2, 2.4, 4.8, 9.6, 19.2 fF per side. Each has a PMOS switch from its far
plate to VDD (2, 4, 8, 16, 32 fins); a set bit leaves the plate floating.

**Failure.** Scratch runs, tt, centre tap, single-bit codes (30, 29, 27, 23, 15) against 31 and 0.
Per unit of nominal weight, the change of 1/f was 0.861, 0.921, 0.959, 0.983 and 1 of the MSB's. The
band 15 -> 16 step was 4.4 % where a binary bank gives 3.0 %. A removed capacitor leaves a residue:
the floating plate's {cw} and the switch drain stay in series with it. That residue is a larger share
of a small capacitor, so the low bits remove less than their weight.

**Fix.** The low bits are trimmed up: after a fit and one correction run, 1.55, 2.921, 5.63, 10.965,
21.522 fF (the last run also scaled all five by 1.02). Measured per-unit weights are within 3 % of
the MSB's. The step at the MSB transition is +0.17 LSB above a unit step. The frequencies rise
strictly with BAND at every tap and corner in the final sweeps.
