# Loop 4: div on transistors

Run: `benches/loop.py --behavioural vco,dbl,outbuf` at tt (7nm_TT, 0.70 V, 25 C, kr = kc = 1):
pfd, cp, bias, lpf and div on transistors; ring, doubler and output buffer as B-source views. The
TSPC divider now counts the behavioural ring's CK through its own RSTB release. Presets as loop 1;
40 reference cycles.

Result: start_phase_ps = 251.6, lock_phase_ps = 12.8 (the last 16 of 40 reference cycles),
count_err = 0. The error fell under 30 ps by cycle 8 and was still creeping from -15 ps towards
-10 ps at the end: the transistor divider's CK-to-DIV delay (6-9 ps, `div-01-measured.md`) adds to
the behavioural views' offset. power_mw = 0.080. Wall time 1022 s (59333 time points, about
14 ms each, with another run on each core).

Nothing failed on this swap.
