# bias: preset settling misses 80 ns at ss, set by the lpf's PRE switch

Runs: scratch decks `tr` (bias + lpf, transistors) and `bound` (the lpf preset by an ideal step on
VPRE, a limit only), tt/ss/ff; a scratch copy of the lpf netlist with larger PRE switches for the
last figures (the lpf schematic itself unchanged).

Symptom: from tap 0 to 7 and back at ss, X (the R-C1 node) settles to 2 mV in 188 / 126 ns; the
target is 80 ns. VPRE itself is there in 42 / 18 ns.

Cause: not the buffer. The lpf's PRE switch into C1 (N5/N6, 16 lvt fins each) is 0.58-0.91 kohm at
ss (0.42-0.62 at tt, 0.30-0.42 at ff) over 0.2-0.5 V, so X follows VPRE with a time constant of
28-44 ns at ss (C1 = 48 pF) and needs about five of them. An ideal step on VPRE settles X in
192 / 137 ns at ss, 114 / 84 ns at tt, 62 / 49 ns at ff. Even at tt, 0.5 kohm and 41 pF need 94 ns
to reach 1 %.

Fix in bias: the first cut's output stage (64 rvt / 20 rvt fins) sank 140-170 uA at the bottom tap
on ss; doubled to 128 / 40 / 56 fins it sources 500 uA and sinks 360 uA there, so that it does not
become the limit once the switch is fixed. With N5/N6 at 48 fins (N3/N4 left at 16) the cell settles
X in 71 / 52 ns at ss; with all four at 48 fins 71 / 52 ns, and the idle leakage into the filter
stays at 1.6 nA or less (25 C and 125 C, deck `misc`). The switch is the lpf's to change.
