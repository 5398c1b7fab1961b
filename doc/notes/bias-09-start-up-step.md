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
