# cp: the replica loop was slow, then let NG bounce

Runs: scratch decks `a2` (pump static, OUT stepped 0.21 <-> 0.49 V, bias fixture ramped from 0),
`bt` (BOOST toggled, DN held on, current of OUT's source) and `spe` (static phase), tt, ss.

1. NG driven only by the amplifier onto 1 pF (its compensation): after the bias came up, NG took
   ~200 ns to reach its level (1.5 uA of tail into 1 pF); a BOOST step would have taken ~60 ns (from
   the same slew).
2. NG set by a diode (NND, fed Iref/16 from PB through NPC) with the amplifier adding its correction,
   and the dominant pole moved to R (0.2 pF): R reached OUT within 5 ns of the bias, but NG now
   bounced 49 mV p-p at each switch edge (the source nodes' swing through the DN devices' gate
   capacitance, and PB's own bounce through NPC), and the static phase error went from within
   +-3 ps to -7..-15 ps.

Cause: one node served both as the loop's slow integrator and as the mirror gate that must stand
still through 50 ps edges.

Fix: the diode stays (now Iref/8, ~6 kohm) and 1 pF sits on NG again, with the amplifier at one unit
of tail (four with BOOST): NG's pole (~27 MHz) is the loop's dominant one and the unity gain
~160 MHz (estimated), below the replica node's ~380 MHz; NG follows trim and BOOST through the diode
with a ~6 ns time constant. A 0.5 pF on PB (tau ~0.4 ns) stops PB's 30 mV bounce. Measured (deck
`bt`): DN within 2 % of its final current 12 / 24 / 6 ns (tt / ss / ff) after BOOST rises, 20 / 34 /
12 ns after it falls, 42 / 59 / 23 ns after the bias fixture's ramp ends; NG bounce 0.25 mV p-p,
PB 0.6 mV p-p (deck `spe`, tt, tap 4). An OUT step from 0.3*VDD to 0.7*VDD in 1 ns (deck `a2`): R
follows within 10 ns (tt) / 20 ns (ss) without overshoot.
