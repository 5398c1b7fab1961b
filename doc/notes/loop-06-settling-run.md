# Loop 6: the settling run stalled at a coarse time step

Run: `benches/settle.py` (pfd, cp, lpf and bias on transistors; ring and divider as `vco_ph` and
`div_ph` of `spice/behavioural.spice`) at tt, with the first cut's tt ring taps (band 25), N = 12,
lock tap 3, trim 0. Scratch decks cut to 6 preset and 6 released cycles, one change at a time.

Case: with a 20 ps step limit the run stopped ("timestep too small ... trouble with node ref"):
first at EN's edge, then at the first DIV fall after release.

What was tried (each a scratch run of the cut deck):
1. DIV idled low while RSTB was low: with REF high the PFD's state elements had nodes held only by
   off devices (as in pfd-05-bench-convergence.md). DIV now runs before the release too (at the
   nominal rate, as the chip's divider does between its window resets) and high at its start.
2. Without the PFD the deck ran; with a PULSE source in place of div_ph's DIV it ran at 20 and 50 ps
   steps. With any B-source edge on DIV (a sharp tanh, a slow sine, a time node in place of `time`)
   it stalled at 10-100 ps, also with `method=gear`, `xmu`, `rshunt`, `itl4` or more capacitance on
   REF and DIV; the XSPICE `square` oscillator (its phase integrates its control exactly, and it
   sets breakpoints at its edges) stalled as well, at 20 and 50 ps.
3. The run passes with the step limit at 5 ps (800 steps a reference cycle: over the budget), or at
   20 ps with a tighter truncation-error control, `.options chgtol=1e-16 trtol=1`, which cuts the
   step ahead of the edge (about 360 steps a cycle). At 30, 50 and 100 ps it stalled again.

Fix: 20 ps with those options; the bench reruns at 10 and then 5 ps if a run stalls. Cause not
found beyond this: a PULSE's edge sets breakpoints, a B-source's does not, and the XSPICE oscillator's
breakpoints did not help.

Cost, tt, the first whole settling run (stopped when LOCKWIN had held 48 edges, 186 cycles after
release): 66,002 steps, 391 CPU s with 11 runs on 8 cores (5.9 ms a step, 2.1 s a cycle).
