# model bench: the ring runs stalled at 4 ps steps with the bias cell in the transient

**Case.** The ring-tuning runs of the model bench (`benches/kvco.py`: ring, doubler, output buffer,
CK load), first built like `benches/ring.py` with the bias cell in the deck (EN ramp, PRE high, VPRE
driving VCTRL, SEL stepping the tap), tt.

**Failure.** At a 4 ps largest step every run stopped with `Timestep too small ... trouble with node
"en"` 2.4-4.8 ns into the run, also with the EN driver at 5 k or with 20 fF on the pin. At 2 ps the
same deck ran (run_stepped's retry), but the search run then cost 26.6 CPU seconds for 10 ns
(5,218 steps at 5.1 ms), and the whole model bench would have taken about twice its 3-minute budget.
With the bias out of the deck and every control made a smooth B-source step (no PWL breakpoints,
doc/notes/vco-07), the search deck still stalled at 4 ps (node "nbv", 3.67 ns, band 8) and ran at
3.5 ps and 3 ps (12.8 and 16.1 CPU seconds).

**Cause.** As in vco-07: a step cut short near a fast event, after which Newton does not converge
with ASAP7's OSDI devices; the node named is not the culprit. The bias's start-up (a 4 M start
resistor from EN, 64 M ladder) adds slow high-impedance nets that make it likelier.

**Fix.** The bias cell is measured by operating point (`bias_op`: VPRE at each tap, NBV, NB), and
the ring runs take VCTRL from a bench source stepping through those tap voltages (100 ohm, 1 pF) and
NBV from a source at its operating point (10 k, 0.1 pF): the ring's frequency at a tap is the same
DC point, without the bias's start-up (5 ns) and its tap settling (1.5 ns a tap). Largest step
3 ps, repeated at 2 ps if it stalls (kvco.STEPS); the kick run, two rings without the bias, ran at
4 ps (repeated at 3 ps if it stalls). The bias's own noise enters as FM through its measured gain
(noise.fm), not through these runs.

**Larger steps, rechecked with the smooth sources (tt decks of the signoff run).** The kick deck at
5 ps stalled at 2.28 ns (node "vctrl") and the tuning deck at 4 ps at 3.42 ns (node "nbv"), both in
the ring's start: the steps stay at 4 ps (kicks) and 3 ps (tuning), each with its finer retry.
