# Loop 12: a lock monitor that reads the edges

Case: the loop bench cost 14.0 / 17.0 / 14.2 CPU minutes at tt / ss / ff in the last CI (commit
9483755, doc/ci-time.md; budget 15 a run): ring runs 0.5 / 0.5 / 0.9, settling run 8.0 / 11.8 / 5.8
(252, 399 and 105 reference cycles), transistor run 5.3 / 4.6 / 7.4. At ss the settling run went to
its 400-cycle end because its lock monitor never counted (loop-11). The sign-off must make room for
about 45 CPU minutes of new benches; the aim for the loop is 40 for its three runs.

## Why the lock monitor never counted at ss

The monitor (spice/behavioural.spice, lockmon) averaged the XOR of the raw REF and DIV waveforms at
the PFD's pins, r(1-d) + d(1-r), and read that average as 2|e|/T. Where the two edges overlap the
product is not a logic XOR: REF falls over 16 ps (10-90 %) and div_ph's DIV over 47 ps, so at 12-16
ps apart the mixed parts of both edges add to the pulse. Read from loop-11's final settling tables
(tt and ss at 9c45ca0, ff at cd5f3c8), over each run's last 16 cycles:

| corner | edges' own mean error | raw XOR, as ps | logic XOR of the same waveforms, as ps |
|---|---|---|---|
| tt | -12.11 ps | 18.70 | 12.58 |
| ss | -16.44 ps | 21.07 | 17.16 |
| ff | +12.51 ps | 19.13 | 12.81 |

So the raw XOR read 4-6 ps over the edges. At ss the error levels towards -13.8 ps (an exponential
tail, e(k) = -13.78 - 6.12 exp(-(k - 319)/85.6) ps fits cycles 319-398 within 0.03 ps), the monitor
read over its 20 ps there to the end, and the run went to MAX_CYCLES; at tt it counted only once
the edges were under about 13 ps (cycle 236), 40 cycles after the edges were under 20 ps.

## What was changed

1. **The lock monitor reads the edges' own error** (lockmon): REF and DIV each pass a comparator at
   VDD/2 (tanh over 3 % of VDD: 1.3 ps on REF's fall, 4 ps on DIV's), their XOR is averaged
   through two poles of 8 ns (ripple 2.9 % of the reading over a cycle in a scratch run at tt,
   250-284 ns, the error still falling; 24 % through one pole, which the counter sampled at REF's
   edges), and the averages sit on 1 fF, their charges under the run's chgtol (1e-16), so that they do
   not set the step: the scratch run took 20,002 steps to 300 ns against the first cut's 20,022, each
   cycle's error within 0.07 ps of loop-11's tt run. The rule is the one benches/settle.py always
   stated: stop once the monitor has read under SETTLED_PS (20 ps) at 16 REF edges in a row, or at
   400 cycles; lock_phase_ps is still the largest |error| of the edges over the last 16 cycles. The
   monitor lags the edges by about 4 cycles (two poles of 2 cycles), so it stops the run a few
   cycles after the edges are under 20 ps. Read offline on loop-11's tables, the new monitor stops at
   cycles 216 (tt), 337 (ss) and 104 (ff); the runs below stopped at 216 and 337.
   tests/test_loop.py: DIV with 60 ps edges 17 ps from REF must count and 23 ps must not (the old
   monitor failed the first, at -17 ps).
2. **The transistor run ends 0.5 ns after release + 12 reference cycles** (loop.TAIL; was 1.5 ns):
   the last judged REF edge comes at about release + 46.9 ns (DIV's first fall 2.9 ns after the
   release at tt and ff), its DIV edge within 0.2 ns; the nanosecond after it was read by no figure.
   A DIV edge missing from the run fails measure.phase_errors. 19,857 to 19,524 steps.

## Runs

`signoff sim signoff/kilnpll.toml loop --corner C` (tt 25 C, ss 125 C, ff -40 C), 8 cores shared with
six to eight other ngspice runs (load average 8.5-10.3), so the CPU minutes read high (ci-time.md);
the steps do not depend on the load. "CI": commit 9483755's CI run (doc/ci-time.md); "loop-11":
loop-11's final runs, whose decks the CI ran; "this": commit cb1da5c (changes 1 and 2) at every
corner, whose decks are those of the branch's last commit (later commits change comments, notes and
other benches). ff ran with six to nine others (load average 7.6-9).

CPU minutes as the bench prints them:

| corner | run | ring runs | settling run | transistor run | model | cpu_min |
|---|---|---|---|---|---|---|
| tt | CI | 0.5 | 8.0 (252 cycles) | 5.3 | | 14.0 |
| tt | loop-11, again (load 2-4) | 0.58 | 9.46 (252) | 5.41 | 0.05 | 15.57 |
| tt | this (load 8.5-10) | 0.54 | 7.20 (216) | 4.67 | 0.06 | 12.52 |
| ss | CI | 0.5 | 11.8 (399) | 4.6 | | 17.0 |
| ss | loop-11, again (load 2-4) | 0.53 | 13.11 (399) | 4.63 | 0.05 | 18.39 |
| ss | this (load 8.5-10) | 0.48 | 10.11 (337) | 4.92 | 0.06 | 15.63 |
| ff | CI | 0.9 | 5.8 (105, 10 ps) | 7.4 | | 14.2 |
| ff | loop-11 | 1.11 | 6.27 (105, 10 ps) | 7.39 | 0.03 | 14.86 |
| ff | this (load 7.6-9) | 0.94 | 5.67 (105, 10 ps) | 6.85 | 0.06 | 13.56 |

Time steps (accepted, rejected; Newton iterations) from the runs' logs:

| corner | run | settling run | transistor run |
|---|---|---|---|
| tt | loop-11 | 75,296, 21,947 (307,278) | 19,857 |
| tt | this | 65,448, 19,047 (264,132): -13 % | 19,524 |
| ss | loop-11 | 109,334, 30,808 (443,045) | 19,857 |
| ss | this | 93,304, 26,207 (371,832): -15 % | 19,524 |
| ff | loop-11 | 70,871, 9,397 (10 ps) | 29,773 (2 ps) |
| ff | this | 70,889, 9,447 (213,912; 10 ps) | 29,273 (2 ps) |

From the steps, a CI run of this change would cost about tt 0.5 + 6.9 + 5.2 = 12.6, ss 0.5 + 10.1 +
4.5 = 15.1 and ff 0.9 + 5.8 + 7.3 = 14.0, 41.7 for the three (the CI's minutes scaled by the steps;
an estimate, not a CI run). This round's three runs printed 41.7 on the loaded machine.

## Figures

| corner | run | start_phase_ps | lock_phase_ps | cycles | count_err | power_mw | model_err_pct |
|---|---|---|---|---|---|---|---|
| tt | CI, loop-11 | 249.00 | 12.90 | 252 | 0 | 0.6482 | 1.36 |
| tt | this | 248.99 | 19.19 | 216 | 0 | 0.6482 | 2.18 |
| ss | loop-11 | 249.06 | 16.68 | 399 | 0 | 0.5291 | 11.94 |
| ss | this | 249.40 | 19.77 | 337 | 0 | 0.5291 | 12.15 |
| ff | loop-11 | 248.78 | 17.14 | 105 | 0 | 0.8417 | 2.01 |
| ff | this | 248.59 | 17.14 | 105 | 0 | 0.8417 | 2.01 |

What moved, and why:
- **lock_phase_ps: tt 12.90 to 19.19, ss 16.68 to 19.77.** The row means what it meant: the largest
  |phase error| over the last 16 cycles of a run that stops once the lock monitor has held under
  20 ps for 16 REF edges, the tail falling monotonically towards the static offset (tt -6.0 ps, ss
  -13.8 ps, ff +2.9 ps by the fits above), so that |error| stays under the figure from then on and
  under the row's 30 ps. What moved is the monitor: it now reads the edges, so the run stops when the
  edges are under 20 ps, not when they are under 13 ps (tt) or at the 400-cycle end (ss). The judged
  window is earlier on the same tail: each run's per-cycle errors are those of loop-11's runs within
  0.07 ps (tt), and from the 10th edge on within 0.09 ps (ss) and 0.04 ps (ff), and the monitor's
  nodes change no circuit. At ff the run stopped at the same cycle as before (105), and lock_phase_ps
  is the same.
- **start_phase_ps: ss 249.06 to 249.40, ff 248.78 to 248.59 (tt -0.01).** The first edge after the
  release, where the PFD's pulses are widest: the monitor's nodes join the time-step control, and the
  first edge moves by the amount loop-11 saw there between its 20 and 40 ps runs (0.33 ps at ss).
- **model_err_pct: tt 1.36 to 2.18, ss 11.94 to 12.15.** The transistor run starts from the settling
  run's settled C1, C2 and slow nodes (means over its last 16 cycles), which now come from 36 (tt) and
  62 (ss) cycles earlier on the tail: at tt C1 0.35422 V and C2 0.35391 V. The transistor run's
  state at its first edge moved with them (v1 -1.11 mV, v2 -1.32 mV against -1.20 and -1.39). The
  comparison recomputed offline from the transistor tables with the printed loop values gives the
  bench's figures for both runs (1.364 and 2.185), so the move is the transistor run's start, as
  loop-11's 1.83 to 1.36 was.

## Tried and not kept

- **The ff -40 C settling run at 20 ps with the step guard 50 ps ahead of DIV's edge** (div_ph's
  `early`, was 30 ps; the run is at 10 ps below 0 C). With the guard 30 ps ahead the deck stalled at
  20 ps at 164 ns ("timestep too small ... node ref", scratch run on loop-11's deck; loop-11: 152
  ns). 50 ps ahead ran a scratch deck to 250 ns at 20 ps: 22,301 steps against 33,344 at 10 ps, each
  cycle's error within 0.08 ps. The bench run (commit a95c48f) then stalled at 256.04 ns, 36 ps after
  a rising edge of REF (node ref; 22,949 steps lost) and ran again at 10 ps; it was stopped and the
  change taken back (a0dad16).
- **The transistor run with the bias preset from its own operating point** (all 32 of the bias's
  nodes by .ic from an .op of the bias alone at ff -40 C, EN high from t = 0, 3 ps): stalled at the
  same 7.7 ps, node xdut.xbias.pg. (An .op of the whole loop at ff -40 C fails, known.md.)
- **The transistor run at 3 ps at ff -40 C** (loop-11's deck, scratch): stalled at 7.7 ps in the
  bias's start ("trouble with node xdut.xbias.pg", all nodes from 0 V with the supply up); with a
  breakpoint every 1 ps over the first 200 ps it passed there and stalled at 0.69 ns, the same node.
  Left at 2 ps below 0 C.
- **Releasing the transistor run at 4 ns** (was 10 ns; scratch decks of loop-11's runs, released at
  4 ns and ending 6 ns sooner): 11-12 % fewer steps (tt 17,524 against 19,857; ff 26,773 against
  29,773 at 2 ps) and count_err and power_mw unchanged, but model_err_pct moved +0.33 (tt), +1.68
  (ss) and -0.12 (ff) and the phase errors by up to 1.9 (tt) and 4 ps (ss). The cause is VCTRL's start:
  at t = 0 VCTRL falls 0.78 mV under its preset as the nodes around it start from 0 V (ff: preset
  0.35841 V, 0.35763 V at 0.01 ns), then relaxes towards C1 through R (R times C2 in series with C1:
  6.2 ns at ff, 9.6 ns at tt): 0.35790 V at 10 ns, 0.35797 at 16 ns against C1's 0.35803; the ring's
  frequency rose 0.08 % from 1 to 10 ns with it. Released at 4 ns, the loop starts 0.2 mV further
  from C1, and the comparison's v2 moved with it (-1.55 against -1.39 mV at tt). Which nodes take
  the charge was not looked into.
- **Holding VCTRL at C1 for the first nanosecond and releasing at 4 ns** (scratch decks of this
  change's tt and ss runs: a bench source into VCTRL through 100 ohm, let go over 50 ps at 1 ns, so
  that the start's kick is taken by the source): VCTRL then sits within 0.05 mV of C1 at tt, but at ss
  the idle pump's leakage still moves it 0.17 mV in 8 ns, and model_err_pct moved +0.24 (tt, 2.42) and
  +1.22 (ss, 13.38) against this change's 10 ns runs, the phase errors by up to 3.6 ps. The
  comparison follows the transistor run's start state by a point or two at ss, so the release stays
  at 10 ns, as the CI's figures were made. An ff scratch run was stopped unfinished.

## Not done

- The settling run's 24 preset cycles (loop-11: 1-3 % of the run) and the ring runs were left.
- No CI run, no `make loop-full`. The datasheet's loop rows (doc/datasheet.md, written by `make`)
  still carry the figures of the runs before this change.
