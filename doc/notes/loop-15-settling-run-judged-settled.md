# Loop 15: the settling run judged on the filter's tail

Case: the settling run stopped once the bench's lock monitor had read under 20 ps at 16 REF edges in
a row, and lock_phase_ps was the largest error of those 16 cycles. With R 10k and C1 25p the error's
last part is the R*C1 tail (250 ns), so the figure was a point on the tail: at tt the run on main
(commit e483185's bench, old pump and filter, run lead-loop-tt) went on falling 0.13 ps a cycle from
29 ps at cycle 90 to 0.7 ps at cycle 185; at ss the landed runs were judged at 19 ps while still falling.

Fix (benches/settle.py): after the monitor's stop, the deck goes on in steps of CHECK_CYCLES = 4 REF
cycles (ngspice's `stop when time > ...` and `resume` in its control loop) and measures the last 16
errors with meas at the PFD's pins after each step; it stops once they lie within STILL_PS = 2 ps of
each other. The bench then takes the same 16 errors from the table (judge's `spread`) and fails if
they span more than 2 ps, so a run that reaches MAX_CYCLES still moving fails, not passes.

Tests (tests/test_loop.py): the spread's known answer in both orders, too few or a NaN error failing,
the deck's loop in ngspice on a toy DIV whose lag decays as 40 ps exp(-t/60 ns) (it stops within a
check of 216 ns, where the 16 errors first span under 2 ps), and the log with the loop's stops read
as a run to its end.

Runs (loop bench at tt, one each):

| run | filter, pump | cycles after release | spread of the last 16 | lock_phase_ps | settling run CPU |
|---|---|---|---|---|---|
| lead-loop-tt (e483185) | R 10k, C1 25p, C2 1p; about 10 uA | 186 | 1.93 ps | 2.67 ps | 2.84 min |
| integ-loop-tt (the new pump and filter, K 157) | R 2.5k, C1 75p, C2 1.25p; about 43 uA | 142 | 1.96 ps | 1.93 ps | 2.27 min |

With the old filter the judged window's error still fell about 0.12 ps a cycle when the spread
reached 2 ps: 2 ps over 16 cycles on a 250 ns tail leaves up to about 8 ps to go. On the new filter
(R*C1 188 ns) the error had reached 0.0-2 ps. The other corners are judged in the CI run
(doc/ci-time.md).
