# Loop 8: two faults of the new loop bench on its way

Runs: benches/loop.py parts at tt (first cut's band 25, trim 0, lock tap 3), one at a time.

1. Settling run judged before it had settled. The first version stopped once LOCKWIN had held 48
   REF edges. LOCKWIN sets at ~60 ps at tt (90 ps at ss, pfd-04-lockwin.md), and after the gear
   shift the error falls with a ~70-cycle tail, so the run stopped at cycle 160 with the error at
   29.8 ps and still falling, and its last 16 cycles read lock_phase_ps = 37.0: a figure of the
   stopping rule, not of the loop. Fix: a lock monitor in the deck (`lockmon`, the XOR of REF and
   DIV averaged: 2|e|/T) stops the run once it has read under 20 ps at 24 REF edges in a row; the
   figure is still measured from the edges over the last 16 cycles (tt: 16.0 ps at cycle 219).
2. Transistor run started with the pump still settling. C1 and C2 were preset, every other node
   started at 0 V (uic), and the divider was released at 14 ns. After a 149 ps step the error went
   126, 90, 51, 14, -17, -42, -61, -75, -82, -80 ps: three corrections with the wrong sign (the
   charge into C1 + C2 stayed positive, +1.17, +0.80, +0.23 fC, while DIV led), and a standing
   -80 ps. The pump's replica amplifier takes 42 ns (tt) to 59 ns (ss) to settle after its bias
   (cp-01-measured.md), so until then UP and DN were unequal. Fix: the settling run hands the pump's
   slow nodes (NG, PB, VREP, its capacitors) with C1 and C2 to the transistor run's .ic. Rerun (tt):
   153.6 ps down to 2.2 ps in ten cycles, no wrong sign.
