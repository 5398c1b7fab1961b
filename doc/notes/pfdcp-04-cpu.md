# pfdcp: the bench's CPU, and two figures the cut made more accurate

**Case.** `benches/pfdcp.py` took 4.1-6.3 CPU minutes a run in the last whole CI (budget 2; ff ran
past its time-out). At tt: ring_search0 84 s, ring_kvco27_0 71 s, ring_ends 63 s, spe_a 49 s,
spe_b 53 s, spur 22 s, icp 17 s. Each ring run waited 36 ns (42 below 0 C) for the bias's filtered
NBV (bias-12) before its first point: 7,200 of its 8,000 steps.

Runs of this note: `signoff sim signoff/kilnpll.toml pfdcp --corner C -j 1` for C = tt and ss (each
the corner and its doubled-wire point), against the CI's logs (commit e8a8e3b). The machine was
shared by eight design runs (load average 8-11 on 8 cores); the step counts compare runs better.

## Cut

1. **Ring runs without the bias's start.** NBV comes from a bench source at the bias's operating
   point (`bias_nbv`: EN and PRE high, SEL 0, vco_v2i as its load) through 1 k and 0.1 pF, as in the
   model bench's ring runs (model-bench-01, -03); the first point is measured 3 ns into the run.
   ring_ends 7,987 to 1,384 steps, ring_kvco 8,025 to 1,981, ring_search0 11,843 to 1,222 (tt).
   PRE high because NBV's filter is bypassed then, as it is for ~70 ns after EN, when the ring
   runs with the bias cell read it: 0.29107 V at tt, the CI run's NBV at 36 ns to 10 uV. With PRE low
   the operating point has the filter's own level, 1.0 mV lower at tt (0.29005 V), and band 28 ran
   1.3 % slower there (2.9747 against 3.0125 GHz at tap 3): the first attempt of this change, caught
   by comparing with the CI's bands.
2. **Operating points by source stepping first** (spicerun.FAST_OP, model-bench-08): each static
   phase transient spent ~2,700 Newton iterations in failing gmin steppings, now ~190; the CI's
   spe_a deck rerun with it: the same charges to 1e-5 fC, the zeros within 0.001 ps, 34.9 against
   55 s. The icp deck also had a `.op` card and `run` in its .control, which solved the operating
   point twice (19.2 against 10.0 CPU s); now `op` once, by source stepping (the same currents).
3. **Spur run of 3 cycles, the last 2 judged** (was 5 and 4): in the CI's tt and ss records the
   harmonics over cycles 2-3 read within 0.4 % of those over cycles 2-5 (0.03 dB); the net charge a
   cycle is steady from the second cycle. 3,147 to about 2,030 steps.

4. **REF's and DIV's breakpoint grids merged in the static runs.** Both grids run every 8 ps from
   -20 ps to +240 ps about their edges; with DIV 7.9 ps after REF they interleave 0.1 ps apart (the
   CI's offsets, -8.0 ps, were one grid step and let them coincide), and each breakpoint restarts
   the step: 1,862 steps a transient against the CI's 1,443. A time within 4 ps of the last kept one
   is now dropped: 985 steps. Against a 1 ps run of the same transient (tt, tap 0, offsets -7.6 and
   +8.2 ps): charges -0.0442 / +0.1320 fC, zero -3.647 ps; whole grid -0.0477 / +0.1263 fC, -3.261
   ps; merged -0.0475 / +0.1288 fC, -3.350 ps. So the static figure is 0.3-0.4 ps off a 1 ps run at
   tt either way (pfdcp-02 found 0.05 ps on the first cut's pump), the merged grid the nearer. The
   spur run keeps the whole grid: merged, its 250 MHz ripple read 5.047 uV against the 1 ps run's
   4.586; whole, 4.577.

## Mended on the way

- **The Kvco pair came from two runs at two time steps.** Tap 3's frequency came from the search run
  and the point above it from the Kvco run; at tt in the CI the search run had stalled at 5 ps and
  run at 3.3 ps, the Kvco run at 5 ps, and trap reads a ring slower at the larger step (osc-05), so
  the secant read 5.663 GHz/V where the same points from one run read 5.758. Now each Kvco run
  measures its own lower point first (tap 3, or the previous run's top point).
- **The band search walked one band a run.** When the guess lay above the target, the next guess was
  the band above the highest known band below the target: at tt with doubled wires and the low NBV
  of the first attempt it walked from band 17 to 22 and stopped after four runs. Now it interpolates
  1/f between the bands that bracket the target.
- **The CI's ring runs at ss read NBV still rising:** 0.26739 V at 36 ns and 0.26761 at 40 ns
  against 0.26776 settled; its bands read 0.2-0.35 % slow and its Kvco 3.5 % high (NBV rose between
  the pair's points). This change reads the settled NBV.

## Figures (the runs of this note against the CI's)

| figure | tt CI | tt | tt w2 CI | tt w2 | ss CI | ss | ss w2 CI | ss w2 |
|---|---|---|---|---|---|---|---|---|
| band (3.0 GHz) | 27 | 27 | 28 | 28 | 31 | 31 | 31 | 31 |
| band at tap 3, pick / pick+1 (GHz) | 2.8566 / 3.0125 | 2.8554 / 3.0110 | 2.8824 / 3.0348 | 2.8836 / 3.0361 | 2.8799 / - | 2.8862 / - | 2.6996 / - | 2.7065 / - |
| lock VCTRL (V) | 0.3553 | 0.3551 | 0.3501 | 0.3500 | 0.3469 | 0.3449 | 0.3937 | 0.3921 |
| Kvco ring (GHz/V) | 5.663 | 5.758 | 5.842 | 5.823 | 4.164 | 4.018 | 4.162 | 3.999 |
| static_phase_err_ps | 3.458 | 3.261 | 3.575 | 3.277 | 14.097 | 13.538 | 14.187 | 13.674 |
| ref_spur_dbc | -79.67 | -79.50 | -76.93 | -77.70 | -64.26 | -64.47 | -64.50 | -64.88 |
| CPU minutes | 6.25 | 2.02 | 6.11 | 2.35 | 4.11 | 1.76 | 5.85 | 2.16 |

(tt and tt w2: the runs before the spur run was cut to 3 cycles; ss and ss w2 with it.)

What moved, and why:
- Static phase, -0.2 to -0.3 ps at tt: the tree's pump decks now carry `.options rshunt=1e10`
  (model-bench-07, added after the CI run); with it the idle pumps' leakage at tt reads -0.004 to
  -0.31 nA (was +0.05 to +0.25), the offsets are placed 0.1 ps later, and the zero, interpolated
  between offsets 15.8 ps apart, moves 0.2 ps with them: the interpolation's own uncertainty, beside
  the first cycle's 0.19 ps (pfdcp-01). At ss, -0.5 ps: the lower Kvco makes the trim law's code
  23 instead of 22, 3.5 % more Icp against the same 44 nA leakage (pfdcp-03).
- Kvco at ss, -3.5 % and -3.9 %: the settled NBV (above); at tt +1.7 % (one time step, above) and
  -0.3 % (w2). The pfdcp ring points read the CK tap's rising edges at 5 ps steps, whose period
  scatters 0.1-0.2 % cycle to cycle (3.6 periods a point): a Kvco over 30 mV carries 2-4 %.
- Spur, within 0.8 dB (the Kvco and the lock voltage).

## What stands in the way of 2 minutes

The static-phase decks: four transients each of two whole reference cycles on a breakpoint grid
(pfdcp-02), 5,800-7,400 steps a deck at about 8 ms a step on the shared machine, 70-110 CPU s of
the 106-130 s a point takes. In this tree they take 5,824-7,448 steps against the CI's 5,772: the
first cycle's falling edges take 490 steps against 180 (spe_a, tt), with rshunt in the deck; not
studied further.
