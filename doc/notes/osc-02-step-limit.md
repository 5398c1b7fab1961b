# osc: the plan's time step (50 a ring cycle) stalls ngspice on this kit

The plan for osc's cost was a largest time step of 1/50 of the ring's cycle at each point (4 ps at
5 GHz to 20 ps at 1 GHz). It does not run.

Runs: scratch decks of `benches/ring.py` (bias, ring, doubler, output buffer into the spine, no
divider), tt, 25 C, points (band 0, tap 0), (31, 7), (31, 0), first dwell 10 ns, trap; and the
divider deck of `benches/osc.py` (tap buffer from a bench source, divider).

| largest step | what else | result |
|---|---|---|
| 2 ps | six points, 58.7 ns | runs: 29,379 steps, 4.95 ms a step |
| 3 ps | | runs: 6,030 steps for 18 ns; band 31 tap 7 at 5.0083 GHz (2 ps: 5.0124, LTE-bound 0.5 ps: 5.0176) |
| 4 ps | | stalls at 8.08 ns (band 0, tap 0, at an output edge) |
| 4 ps | spine as 20 ohm + C; or no output buffer | stalls at 5.38 ns; at 14.9 ns |
| 5 ps, 8 ps | | stall at 3.57 ns and 2.38 ns (the bias starting) |
| 8 ps | EN over 2 ns | stalls at 1.66 ns |
| 10, 20 ps | | stall at 1.40 ns (EN rising) |
| 20 ps | 50 fF on EN or on every pin; sparse; itl4 = 60; abstol 1e-10, vntol 1e-5; trtol 1; method gear | stall at 0.50-1.57 ns |
| 10, 20 ps | breakpoints every 10 ps over the first 4 or 8 ns | stall inside or just after the dense span, which costs as much as a 2 ps limit |
| 20 ps | chgtol 1e-18 (truncation error on the wire capacitors) | stalls at 2.24 ns |
| 20 ps | chgtol 1e-19, trtol 1 | runs, but the truncation error holds the step near 0.5 ps: 32,292 steps for 18 ns, 5x the 3 ps run |
| 10 ps | ideal VCTRL and NBV in place of the bias | stalls at 2.25 ns (the ring alone) |
| 10 ps | divider deck, CK at 1.1 GHz | stalls at 3.5 ns |

Every stall is "Timestep too small", the step cut to 1e-23 s, and exit 0 (the benches catch it).
The node that ngspice names is always the deck's first node after the supply (en, b0, ring_s), so
it does not point at the cause. With no rejected steps at 2 and 3 ps, the step is never bound by
the truncation error: the wire capacitors' charge sits below chgtol, and the devices' own charges
did not cut it either.

Cause: not found. It is numerical: the same decks run at 3 ps, and at 4 and 20 ps the same deck
stalls at the same instant (8.08 ns).

Fix: a 3 ps limit (66 steps a cycle of the fastest ring at tt), and 2 ps for a run that stalls
there (`ring.STEPS`, `osc.DIV_STEPS`). The cost of a run then follows its simulated time, and the
bench keeps that short (doc/notes/osc-03).
