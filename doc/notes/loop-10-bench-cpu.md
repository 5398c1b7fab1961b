# Loop 10: the loop bench over its 15 CPU minutes

Case: the loop bench cost 23-39 CPU minutes a corner in the last CI (budget 15, architecture.md,
CI time): ff 38.7 (ring runs 13.6 with a stall at 3 ps in each of three runs, settling run 12.7 at
10 ps after a stall at 20 ps, transistor run 12.3 at 2 ps after a stall at 3 ps), ss 32.8 and tt 30.8
in `signoff sim` runs on the current main beside 6-8 other ngspice runs on 8 cores.

## What was cut (benches/loop.py, benches/settle.py)

- Ring runs: one run where the corner's recorded band holds. The search's band (tt 27, ss 31, ff 20
  in loop-07 and every run since) is measured first, with the band above at tap 3 in the same run
  and then its taps 0..7; the search's rule is confirmed on those two points, and a wrong guess
  costs one more run, from the band that the two points predict (1/f linear in the code). Was: a
  search run at bands 16, 24 and 31, then a band run, and a third where the prediction was one off
  (ff). A band run visits each tap once (seven tap changes; tap 3 was measured twice).
- Ring runs below 0 C start at ring.py's cold steps (2 ps, then 1.5 ps): at 3 ps every ff -40 C run
  stalled and ran again at 2 ps.
- Transistor run: released at 10 ns instead of 38-40 ns (the bias preset in lock, loop-09), and
  started at 2 ps below 0 C (3 ps stalled in the bias's start at ff -40 C, loop-07).
- Settling run: stopped once the lock monitor has read under 20 ps at 16 REF edges in a row, the
  judged 16 cycles (was 24): 8 cycles of 200-340.

Not cut: the ring decks' step (osc-05), the ring runs' 45-50 ns start (the loop's own check of the
first point failed at ss 125 C with a shorter one, loop-07), the settling run's 20 ps step limit
(loop-06) and its length, which is the loop's slow tail after the gear shift (R*C1, gear-kick on
signoff/pending), and the ten judged cycles of the transistor run.

## The settling run's stall at ff (not mended)

At ff -40 C the settling run stalls at 20 ps in every run (3 of 3: "timestep too small ... trouble
with node ref" at 113.2, 113.2 and 109.1 ns, three cycles after the release under BOOST, each at a
rising edge of div_ph's DIV while REF is high) and runs again at 10 ps: about 1.5 CPU minutes lost
and the whole run at twice the steps. Scratch copies of the stalled deck:

| change | result |
|---|---|
| REF's driver capacitance 1 fF -> 5 fF (RC 0.2 -> 1 ps behind the 200 ohm) | past 109 ns; stalled at 220.5 ns, same node |
| 14 ps step limit | stalled at the same 109.105 ns |
| 10 ps (the bench's rerun) | runs |

Left as it is: the bench reruns at 10 ps. The cause is not found beyond loop-06's (a B-source's edge
sets no breakpoint).

## Runs

(filled in below)
