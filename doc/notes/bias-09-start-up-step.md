# bias: start-up under trap with a 1 ns step

Run: scratch deck `su` (EN ramp over 2 us, trap, 1 ns maximum step), tt and ss at -40 C.

Symptom: "Timestep too small ... trouble with node en" as the reference starts, at EN near 0.40 V;
ngspice stopped the run.

Cause: numerical. The reference snaps on within about 2 ns once NPEN lets go of PG (a regenerative
edge of the loop), and trap with a 1 ns step could not follow it at -40 C. The same run passes with
a 0.1 ns maximum step, with gear, or with any change to the matrix (a 0 F capacitor on PG): the circuit
starts at every corner.

Fix: the start-up decks use a 0.1 ns maximum step. Benches that carry this cell with a coarse step
should use no more than 0.1 ns around EN rising; the loop's 5 ps step is far below it.

## Correction (bias-10)

The reference is up about 1 ns after EN at every corner (NB and NBV within 1 % of their level 0.4 to
1.1 ns after EN: scratch deck `f3`, first cut, tt, ss -40 C, ff 125 C). The slow preset seen at -40 C
in the ring benches (VPRE leaving 0 V only after ~19 ns at ss, 0.665 V, and reaching its tap after
~70 ns) was not this start-up: it was the VPRE buffer's input pair, starved at the low taps
(bias-10-buffer-input-range.md).
