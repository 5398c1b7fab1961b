# Loop 5: dbl and outbuf on transistors

Run: `benches/loop.py --behavioural vco` at tt (7nm_TT, 0.70 V, 25 C, kr = kc = 1): every block but
the ring on transistors; the ring (with its tap buffers) as its B-source view. The doubler and the
output buffer are outside the loop's path (the divider counts CK), so the lock should not move;
count_err now counts their output edges at the spine (50 fF).

Result: start_phase_ps = 251.6, lock_phase_ps = 12.8 (the last 16 of 40 reference cycles),
count_err = 0 (every judged reference cycle held 24 output edges). The error track is the same as
loop 4 to 0.1 ps. power_mw = 0.267, of which the output buffer into the 50 fF spine at 6 GHz is
about C V^2 f = 0.15 mW. Wall time 1056 s.

Nothing failed on this swap. Loop 6, with the ring on transistors, is the whole transistor loop:
its figures are the `loop` bench's at tt (README, doc/datasheet.md).
