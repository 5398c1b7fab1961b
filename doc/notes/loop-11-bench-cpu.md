# Loop 11: ring runs from the bias's operating point, the settling run at 40 ps

Case: the loop bench cost 18.6 / 23.9 / 19.0 CPU minutes at tt / ss / ff in the last CI (budget 15 a
run, doc/ci-time.md): ring runs 2.7 / 3.3 / 3.5, settling run 10.3 / 15.9 / 7.6, transistor run
5.5 / 4.6 / 7.8.

## What was changed

1. Ring runs (benches/loop.py): the bias cell is out of the deck, as in the model bench's ring runs
   (benches/kvco.py, model-bench-01, -03). VCTRL steps through the bias's own tap voltages and NBV sits
   at its level, both from the bias's operating point at the corner (blocks.bias_op: EN and PRE high,
   VPRE loaded by the lpf and vco_v2i), from sources behind 100 ohm with 1 pF and 1 k with 0.1 pF. The
   first point's two windows start at 2.5 ns (was 32-50 ns, ring.START_AT) and must still agree within
   0.1 %; a tap change settles 1 ns (was 4.5 ns for the VPRE buffer's tail); each point's VCTRL must
   still sit near its tap, and now also within 0.5 % of VDD of the bias's own tap voltage. The deck
   was 154 devices with the bias, 90 without. The bias stays judged on transistors in the settling run
   (its start from EN, PRE driving VPRE through the lpf) and in the transistor run (NB, NBV, VPRE in
   the whole loop). Below 0 C the ring runs keep 2 ps: band 20 at ff -40 C stalled at 3 ps with the
   bias out of the deck as well (scratch run).
2. Settling run at a 40 ps step limit (was 20 ps) with a step guard in div_ph
   (spice/behavioural.spice): GD, DIV's own edge 30 ps earlier on 1 fF of its own, a node of no
   circuit. Its charge's truncation error cuts the step ahead of each DIV edge; DIV's edges, from the
   integrated phase, are unchanged. Why the run stalls without it is not known beyond loop-06's and the
   table below (the stall needs the transistor PFD; with pfd_beh the deck ran).
3. Below 0 C the settling run starts at 10 ps (benches/settle.py, `steps`): every ff -40 C run had
   stalled at 20 ps and run again at 10 ps (loop-10), and with the guard it stalled at 40 ps and again
   at 20 ps (152 ns).

## Runs

`signoff sim signoff/kilnpll.toml loop --corner C` (tt 25 C, ss 125 C, ff -40 C), 8 cores shared
with 3-6 other ngspice runs (load average 3-8). "main" is commit ba11d7c (runs of the same day; the
CI's are those of doc/ci-time.md and the datasheet, and the last CI's model_err_pct of 10.4 and
1.9 % at ss and ff), "ring" commit 8c50729 (changes 1 and 3, at 10 ps without the guard), "final"
commits 9c45ca0 (tt, ss) and cd5f3c8 (ff), which differ only in the cold steps (later commits change
names and comments only).

CPU minutes, as the bench prints them:

| corner | run | ring runs | settling run | transistor run | model | cpu_min |
|---|---|---|---|---|---|---|
| tt | CI | 2.7 | 10.3 | 5.5 | | 18.6 |
| tt | main | 3.42 | 11.62 (254 cycles) | 6.72 | 0.06 | 21.88 |
| tt | ring | 0.61 | 11.43 (253 cycles) | 5.54 | 0.05 | 17.71 |
| tt | final | 0.64 | 9.91 (252 cycles) | 5.77 | 0.04 | 16.42 |
| tt | final, again (eb4496c, load 2-4) | 0.58 | 9.46 (252 cycles) | 5.41 | 0.05 | 15.57 |
| ss | CI | 3.3 | 15.9 | 4.6 | | 23.9 |
| ss | main | 3.31 | 14.43 (399 cycles) | 6.15 | 0.05 | 24.00 |
| ss | ring | 0.58 | 16.64 (399 cycles) | 5.36 | 0.06 | 22.70 |
| ss | final | 0.53 | 13.89 (399 cycles) | 4.80 | 0.03 | 19.33 |
| ss | final, again (eb4496c, load 2-4) | 0.53 | 13.11 (399 cycles) | 4.63 | 0.05 | 18.39 |
| ff | CI | 3.5 | 7.6 | 7.8 | | 19.0 |
| ff | ring | 1.09 | 6.95 (105 cycles, 10 ps) | 8.33 | 0.06 | 16.49 |
| ff | final | 1.11 | 6.27 (105 cycles, 10 ps) | 7.39 | 0.03 | 14.86 |

Time steps (accepted, rejected), from the runs' logs, which do not depend on the load:

| corner | run | ring run | settling run | settling run, a cycle after release |
|---|---|---|---|---|
| tt | main | 25,080 (75.0 ns) | 98,204, 20,363 | 360, 179 of them at the limit |
| tt | ring | 7,088 (21.2 ns) | 97,818, 20,225 | 360 |
| tt | final | as ring | 75,296, 21,947 (iterations 350,696 -> 307,278) | 280, 83 at the limit |
| ss | main | 29,797 | 143,324, 28,314 (iterations 508,493) | 342 |
| ss | ring | 6,476 | 143,484, 28,368 | 342, 178 at the limit |
| ss | final | as ring | 109,334, 30,808 (iterations 508,800 -> 443,045) | 262, 84 at the limit |
| ff | ring | 12,666 (2 ps) | 70,715, 8,971 (10 ps) | 564, 373 at the limit |
| ff | final | 12,666 | 70,871, 9,397 (10 ps; the guard's cost) | 565, 370 at the limit |

The ring runs cost 72 % fewer steps (21 ns simulated against 75) at 31 % less a step (5.7 against
8.2 ms, tt). The settling run at 40 ps takes 23-24 % fewer accepted steps and 18 % fewer attempts than at 20 ps, with
8 % more rejected; its CPU fell 13-17 %.

## Figures

| corner | run | start_phase_ps | lock_phase_ps | cycles to settle | count_err | power_mw | model_err_pct |
|---|---|---|---|---|---|---|---|
| tt | CI, main | 248.86 | 12.59 | 254 | 0 | 0.6482 | 1.83 |
| tt | ring | 248.99 | 12.78 | 253 | 0 | 0.6482 | 1.36 |
| tt | final (both runs) | 249.00 | 12.90 | 252 | 0 | 0.6482 | 1.36 |
| ss | CI | | | | | | 10.4 |
| ss | main | 249.29 | 16.58 | 399 (MAX_CYCLES) | 0 | 0.5291 | 10.38 |
| ss | ring | 249.39 | 16.69 | 399 (MAX_CYCLES) | 0 | 0.5291 | 11.94 |
| ss | final (both runs) | 249.06 | 16.68 | 399 (MAX_CYCLES) | 0 | 0.5291 | 11.94 |
| ff | CI | | | | | | 1.9 |
| ff | ring | 248.80 | 17.13 | 105 | 0 | 0.8417 | 1.99 |
| ff | final | 248.78 | 17.14 | 105 | 0 | 0.8417 | 2.01 |

- Ring runs, bias out of the deck against in it (tt, main and ring runs): every tap within 0.07 %
  (2.5029 / 2.5032 GHz at tap 0 ... 3.9801 / 3.9812 at tap 7), band 28 at tap 3 3.0170 / 3.0198 GHz
  (+0.09 %), the same counts (366 and 509), lock tap (4) and trim (11); the lock voltage 0.3540 V both,
  Kvco there 6.126 / 6.115 GHz/V. At ss the taps read 0.01-0.05 % faster and tap 3 0.14 % faster
  (2.8931 / 2.8972 GHz), the same counts (370, 452), tap (4) and trim (21). The bias's operating point
  gives NBV 0.29107 V at tt and 0.26777 V at ss, the settled NBV of the settling run (0.2910 and
  0.2677 V), which the transistor run is preset to: the ring runs now run the ring at the NBV that the
  transistor run locks at. With the bias in the deck each point was read at its own time after EN,
  while the bias's start window closes (44-99 ns, bias-12): at ss tap 3 is the first point (48-50 ns),
  still rising 0.01-0.02 % every 2 ns (2.89191, 2.89242, 2.89273 GHz), the other taps 55-100 ns after
  EN. Why tap 3 alone reads 0.14 % below the new run, its neighbours 0.03-0.05 %, was not traced
  further.
- The settling run's per-cycle phase errors at 40 ps with the guard against 20 ps: within 0.12 ps
  over 252 cycles at tt; at ss 0.33 ps at the first edge after release (start_phase_ps) and within
  0.11 ps from the 10th edge on; the settled C1, C2 and slow nodes the same to 0.1 mV. At ff (10 ps
  both) within 0.09 ps. lock_phase_ps at tt moved 0.13 ps because the run stopped one edge earlier
  (252 cycles: the lock monitor's 16th edge), judging a window one cycle earlier on the tail.
- model_err_pct at ss rose from 10.4 (CI; main's run 10.38) to 11.94. The cause is Kvco, which the
  model takes from the ring runs (the spline's slope at the lock voltage, between taps 3 and 4):
  3.845 GHz/V now against 3.945 in main's run (chords 3.710 and 3.782). Recomputed without ngspice
  on one transistor table (transistor.txt, Icp, R, C1, C2 as printed): on the ring run's table 10.10 %
  with main's Kvco and 11.94 % with the new, on main's own table 10.38 % and 12.08 %: the whole move
  (with the chord's 3.710, 14.49 %). At tt the same gives 1.22 and 1.36 on the new table, 1.83 and
  1.97 on main's: the rest of tt's move (1.83 to 1.36) is the transistor run's, started from the
  settling run's slightly different presets. loop-09 found the ss transistor pump stronger than the
  model's (15.5 against 15.0 uA a ps of error); a higher Kvco makes the model correct faster as well,
  which would be why the old Kvco read closer. Not checked further.

## Measured and not taken

Scratch copies of the settling deck at tt 25 C (the main run's deck, 200 ns: 24 preset cycles and 26
after release under BOOST; main's full run had 16,509 accepted steps in those 200 ns):

| step limit | options | result |
|---|---|---|
| 40 ps, 50 ps | chgtol=1e-16 trtol=1 (the bench's) | stalled at 4.24 / 2.25 ns, at DIV edges before release ("timestep too small ... node ref") |
| 40 ps | and xmu=0.4 or 0.3 | stalled at 2.25 ns |
| 40 ps | and method=gear | stalled at 10.24 ns |
| 40 ps | and trtol=0.3 / 0.5 | stalled at 10.24 / 14.24 ns |
| 40 ps | and method=gear, trtol=0.3 | ran, 411 steps a cycle and 6,983 rejected to 20,551 accepted: dearer |
| 40 ps | and vntol=1e-5, or abstol=1e-10 | stalled at 2.25 ns |
| 40 ps | and reltol=3e-4 | stalled at 145.7 ns, 5 % fewer steps up to it |
| 40 ps, 80 ps | and reltol=1e-4 | 40 ps ran 40 ns at 300 steps a preset cycle (20 ps: 275); 80 ps stalled at 24.2 ns |
| 40 ps | cref 5 fF, or REF driven directly, or cdiv 20 fF | stalled at 6.25 / 10.25 / 6.26 ns |
| 40 ps | pfd_beh in place of the transistor PFD | ran (60 ns): the stall needs the transistor PFD |
| 40 ps | a guard with a wide edge, tanh(3 sin), on 1 pF | stalled at 6.25 ns: its truncation error did not cut the step |
| 20 ps | default options / chgtol=1e-15 / trtol=3 | stalled at 1.21 / 8.27 / 30.3 ns |
| 20 ps | bypass=1 | ran, the same steps and iterations (no gain) |
| 40 ps | guard, 30 ps early | ran, 12,571 steps; errors of the 25 cycles after release within 0.09 ps of main's |
| 60 ps | guard, 30 ps / 50 ps early | stalled at 34.2 / 133.7 ns |

- A shorter preset phase (PRESET_CYCLES = 24, 97 ns, 6.8 % of the tt run's steps, 4.6 % at ss, 16 %
  at ff at 10 ps). At release C1 and C2 are at the tap (tt from about 40 ns) and NBV from 20 ns, but
  the pump's replica (VREP 0.686 V against 0.358 V settled at tt, 0.603 against 0.349 at ss) and the
  bias's start window (END 0.43 and 0.32 V against 0.70 and 0.66) are still settling, and at ss the
  preset from 0 V takes 85 ns (model-bench-04). Presetting the bias's slow nodes (settle.SLOW_NODES)
  and cutting the preset to 12-20 cycles would save 1-3 % of the run (0.1-0.4 CPU minutes at tt);
  the run would stop showing the bias's start from EN and the loop released with the pump as it is
  after the chip's own preset, and the pump's nodes could be preset only from another run (benches
  share no results). Not done.
- The lock monitor (lockmon) reads above the edges' own error: at tt it counted from about cycle
  236 (errors -13 ps), at ff while they fell from 17 to 8.5 ps, and at ss, where the error levels at
  -16.3 ps, it never counted (lcount at most 0.05), so the ss run goes to MAX_CYCLES (399 cycles;
  main's ss run as well). With the edges' own errors, 16 in a row under 20 ps come at cycle 212 (tt), 333 (ss) and 101 (ff):
  a stop there would save 40 and 66 cycles at tt and ss (about 16 % of each run), but lock_phase_ps
  would be judged earlier on the tail, 19.9 and 20.0 ps against 12.9 and 16.7: a change to what the
  row reports. Not done; the cause of the monitor's offset (the edges' shapes in the XOR's average,
  the likely one) was not measured.
- Transistor run: left as it is.

## Not met, not run

The budget of 15 is met at ff only (14.9); tt read 16.4 and, run again with the load at 2-4, 15.6; ss
19.3 and 18.4 (main's ss run, load 3-4: 24.0). The ss run's settling part (13.9 minutes, 399 cycles) is most of it, and its length is the lock
monitor's (above). Not run: `make loop-full`, ff with the guard at 20 ps from the start, a full-length
settling run with the guard at 50 ps; the ring runs at ff keep 2 ps.
