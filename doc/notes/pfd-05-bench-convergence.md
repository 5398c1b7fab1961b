# pfd and cp benches: three ways the scratch decks stopped

Runs: scratch decks `spe`, `wave`, `lws` (pfd + cp on transistors), trap.

1. ss, no operating point ("gmin stepping failed ... timestep too small, trouble with node nb"):
   the PULSE sources started with REF and DIV low, so both clocks were high at t = 0 and X and QB of
   each state element floated with only off devices around them. Fix in the benches: REF and DIV start
   high (clocks low, X precharged), EN starts low and rises at 0.5 ns (RST high, QB high), so every
   node has a driven level at t = 0.
2. ff, "timestep too small" at the first reset (node nb named): the bench's LOCKWIN load inverter
   had no capacitor on its output, and trap rang it to +-14 V within three steps. Fix: the bench gives
   {cw} to every node it adds, as the cells do to theirs (the same cause as div-05-timestep.md).
3. tt, "timestep too small" at 36.96 ns with DIV at a 4.01 ns period, and at tt and ss with DIV
   offset by exactly +-5 ps: a DIV edge began 5 ps or less from a REF edge. Fix: the sweep uses a
   4.0100003 ns period and the transfer curve +-5.3 ps.
4. ss at -40 C only: the operating point fails ("gmin stepping failed ... trouble with node nb") at
   some taps (1 and 4 of 0..7; with the bias fixture starting from 0 A, at most taps). The cp alone
   and the pfd alone converge; with NB from a voltage source every tap converges; .options rshunt,
   gmin, reltol, abstol, klu only move the failing taps. Cause not found. The ss, -40 C figures in
   pfd-01-measured.md come from the voltage-source NB (0.3159 V, the fixture diode's level). Every
   other pairing of tt, ss, ff with -40, 25, 125 C converges at all eight taps with either fixture.

No figure in pfd-01-measured.md or cp-01-measured.md comes from an aborted log; every log was read
for "too small" and "aborted".
