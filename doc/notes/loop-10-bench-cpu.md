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

`signoff sim signoff/kilnpll.toml loop --corner C`, CPU minutes as the bench prints them (getrusage of
the bench and its ngspice runs), on 8 cores shared with 6-10 other ngspice runs throughout (a step
costs up to 1.8 times what it costs on a quiet machine, osc-03). "main": the tree before this change;
"fix": commit df51ff2 (one ring run, preset bias, 10 ns release, 16 judged edges); "final": commit
eb7e112 (as fix, with the band run's tap order and the spline's Kvco).

| corner | run | ring runs | settling run | transistor run | model comparison | cpu_min |
|---|---|---|---|---|---|---|
| tt | main | 6.76 (2 runs) | 14.06 (258 cycles) | 9.27 (release 40 ns) | 0.66 | 30.81 |
| tt | fix | 4.53 (1 run) | 12.86 (250 cycles) | 6.10 | 0.71 | 24.27 |
| tt | final | 3.97 (1 run) | 11.40 (249 cycles) | 4.53 (19,857 steps at 3 ps) | 0.46 | 20.41 |
| ss | main | 5.93 (2 runs) | 17.24 (338 cycles) | 9.10 (release 40 ns) | 0.47 | 32.79 |
| ss | fix | 4.02 (1 run) | 15.76 (330 cycles) | 5.86 | 0.43 | 26.13 |
| ss | final | 2.36 (1 run) | 11.93 (330 cycles) | 3.72 | 0.24 | 18.29 |
| ff | main | 19.56 (3 runs, each stalled at 3 ps) | 15.54 (10 ps after a stall at 20) | 13.49 (release 38 ns, 2 ps after a stall at 3) | 0.52 | 49.17 |
| ff | final | 5.70 (1 run at 2 ps) | 10.17 (186 cycles, 10 ps after a stall at 20) | 6.72 (2 ps) | 0.34 | 22.99 |

The machine's load fell while the final runs ran (load average 8 to 2-4), so their CPU minutes
flatter them; the time steps (accepted, from the runs' logs) do not depend on it:

| corner | ring runs, main -> final | settling run | transistor run | all |
|---|---|---|---|---|
| tt | 47,682 -> 29,462 (-38 %) | 101,859 -> 98,596 (-3 %) | 29,860 -> 19,857 (-34 %) | 179,401 -> 147,915 (-18 %) |
| ss | 46,299 -> 28,151 (-39 %) | 126,032 -> 123,367 (-2 %) | 29,860 -> 19,857 (-34 %) | 202,191 -> 171,375 (-15 %) |
| ff | 130,240 and three stalled starts -> 48,666 (-63 %) | 121,253 -> 116,903 (-4 %), each after a stall | 43,776 and a stalled start -> 29,773 (-32 %) | 295,269 -> 195,342 (-34 %) |

Scratch transistor deck at ff -40 C (release 10 ns, 2 ps, to 59.5 ns): 29,773 steps, 12.4 CPU minutes
on the shared machine, against 42,000 steps to 84.7 ns before.

Not met: the budget of 15 (final: 20.4 at tt, 18.3 at ss, 23.0 at ff, from 30.8, 32.8 and 49.2).
What is left is the settling run (11-17 minutes: 250-340 reference cycles of pfd, cp, lpf and bias
at about 360 accepted steps a cycle and 20 % rejected, 5.8 ms a step at tt on the shared machine:
98,596 and 20,274 in 684 s), which this change does not shorten beyond its last 8 cycles. Its length
is the loop's tail after the gear shift, and its step is set by the PFD's and the pump's edges and
the 20 ps limit (about 200 of the steps a cycle are the limit's in quiet time; loop-06 found 30-100
ps limits stall).
