# pfdcp: the bench's CPU, and three figures made more accurate on the way

**Case.** `benches/pfdcp.py` took 4.1-6.3 CPU minutes a run in the last whole CI (budget 2; ff ran
past its time-out). At tt: ring_search0 84 s, ring_kvco27_0 71 s, ring_ends 63 s, spe_a 49 s,
spe_b 53 s, spur 22 s, icp 17 s. Each ring run waited 36 ns (42 below 0 C) for the bias's filtered
NBV (bias-12) before its first point: 7,200 of its 8,000 steps.

Runs of this note: `signoff sim signoff/kilnpll.toml pfdcp --corner C -j 1` for C = tt, ss and ff
(each the corner and its doubled-wire point, w2), against the CI's logs (commit e8a8e3b; its ff run
ended at the bench's time-out), and single transients of the bench's decks in a scratch folder. The
machine was shared by eight design runs (load average 8-11 on 8 cores); the step counts compare runs
better than the minutes.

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
   cycle is steady from the second cycle. 3,147 to about 2,600 steps (with the finer grid below).

## Mended on the way

- **The static runs' charge was 0.4 ps off at tt and 2 ps at ff.** The pump runs lay a breakpoint
  every 8 ps from -20 to +240 ps about every REF and DIV edge (pfdcp-02, within 0.05 ps of a 1 ps
  run on the first cut's pump). Against 1 ps runs of single transients of this tree (tt tap 0, ss
  tap 0, ff tap 7, the offsets of the bench's own runs), zero-charge offsets in ps:

  | grid over the pulses | tt | ss | ff | steps a transient (tt) |
  |---|---|---|---|---|
  | 1 ps run, no grid | -3.647 | -13.597 | -6.334 | 9,575 |
  | 8 ps, REF's and DIV's grids interleaved 0.1 ps apart (as in the tree) | -3.261 | -13.538 | -5.053 | 1,862 |
  | 8 ps, the two merged (no two breakpoints within 4 ps) | -3.350 | | -8.300 | 985 |
  | 4 ps | -3.526 | | -7.124 | 1,734 |
  | 2 ps everywhere | -3.685 | | -6.312 | 2,569 |
  | 2 ps from -4 to +160 ps about each falling edge, 8 ps elsewhere (kept) | -3.682 | -13.595 | -6.312 | 1,693 |

  The charge's error sits in the 100 ps after the falling edges, where the pulses and the reset run.
  The CI's offsets (-8.0 ps, one grid step) let REF's and DIV's grids coincide (1,443 steps); with
  -7.9 ps they interleave and double the breakpoints. The grid kept (PULSE_GRID, merged at 1 ps)
  costs about what the interleaved one did and is within 0.04 ps of the 1 ps runs. The spur run uses
  the same grid: VCTRL's 250 MHz ripple 4.579 uV against the 1 ps run's 4.586 (tt; the 8 ps grid
  merged read 5.047, as laid 4.577).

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
- **Ring runs below 0 C start at 3.3 ps:** every ring run at ff stalled at 5 ps, in the CI and here,
  and paid its partial run before the rerun: ff 2.81 to 2.34 CPU minutes, w2 2.30 to 2.10, every
  figure the same.

## Figures (the final runs against the CI's)

| figure | tt CI | tt | tt w2 CI | tt w2 | ss CI | ss | ss w2 CI | ss w2 | ff | ff w2 |
|---|---|---|---|---|---|---|---|---|---|---|
| band (3.0 GHz) | 27 | 27 | 28 | 28 | 31 | 31 | 31 | 31 | 21 | 21 (CI 22) |
| band at tap 3 (GHz) | 2.8566 | 2.8554 | 2.8824 | 2.8836 | 2.8799 | 2.8862 | 2.6996 | 2.7065 | 2.9984 | 2.9045 |
| lock VCTRL (V) | 0.3553 | 0.3551 | 0.3501 | 0.3500 | 0.3469 | 0.3449 | 0.3937 | 0.3921 | 0.3467 | 0.3577 |
| Kvco ring (GHz/V) | 5.663 | 5.758 | 5.842 | 5.823 | 4.164 | 4.018 | 4.162 | 3.999 | 8.806 | 8.520 |
| static_phase_err_ps | 3.458 | 3.680 | 3.575 | 3.255 | 14.097 | 13.595 | 14.187 | 13.659 | 6.310 | 5.232 |
| ref_spur_dbc | -79.67 | -79.39 | -76.93 | -77.77 | -64.26 | -64.36 | -64.50 | -64.90 | -74.53 | -73.41 |
| spur run's net charge, in ps of Icp | +0.19 | -0.09 | -0.40 | -0.03 | +0.17 | -0.12 | -0.15 | -0.13 | +1.17 | +1.54 |
| CPU minutes | 6.25 | 2.10 | 6.11 | 2.08 | 4.11 | 1.89 | 5.85 | 2.51 | 2.34 | 2.10 |

The CI's ff run stopped at its time-out after its ring runs (ff: band 21, 2.9965 GHz at tap 3; w2:
band 22, 0.3468 V, 8.975 GHz/V): at ff w2 band 22 now reads 3.0032 GHz at tap 3 against 2.9974, so
the search picks band 21. The CI's ff windows (42-46 ns) saw NBV fall 0.13 mV as the filter's bypass
ended; the bands read 0.06-0.2 % faster at the settled NBV.

Steps at tt: ring runs 1,222-1,981 each (were 7,987-11,843), static decks 6,700-6,750 each (5,772 in
the CI, on coinciding grids), spur 2,620 (3,147). ss w2 ran a third static deck (taps 0 and 1 at
-34.5 ps, their zeros outside the first pair of offsets, as in the CI).

What moved, and why:
- Static phase: the finer grid over the pulses (above): tt tap 0 -3.680 ps, the 1 ps run -3.647;
  tt w2 tap 0 -3.255, the 1 ps run -3.262. At ss -0.5 ps: also the lower Kvco, which makes the trim
  law's code 23 instead of 22 (ss) and so 3.5 % more Icp against the same 44 nA leakage (pfdcp-03).
  The tree's pump decks now carry `.options rshunt=1e10` (model-bench-07, after the CI run): with
  it the idle pumps' leakage at tt reads -0.004 to -0.31 nA (was +0.05 to +0.25), which places the
  offsets 0.1 ps later; rshunt does not change the steps (1,862 with and without it).
- Kvco at ss, -3.5 % and -3.9 %: the settled NBV (above); at tt +1.7 % (one time step) and -0.3 %
  (w2). The ring points read the CK tap's rising edges at 5 ps steps, whose period scatters 0.1-0.2 %
  cycle to cycle (3.6 periods a point), so a Kvco over 30 mV carries 2-4 % of its own.
- Spur, within 0.8 dB (the Kvco and the lock voltage); the spur run's net charge a cycle, the check
  on the static runs' zero, is within 0.13 ps of Icp at tt and ss. At ff it is +1.2 and +1.5 ps
  (tap 7's zero, -6.310 ps, agrees with a 1 ps run's -6.334 to 0.02 ps): there the one cycle after
  the release from the operating point is not yet the steady state (pfdcp-01 found -0.79 ps at ff);
  a lead cycle would take it out at half as much again of the static runs' cost. Not done.

## What stands in the way of 2 minutes

The static-phase decks: four transients each of two whole reference cycles, about 1,690 steps a
transient on the breakpoint grid that the 0.04 ps accuracy needs, 70-100 CPU s of the 115-150 s a
point takes on this shared machine. The 8 ps grid merged cost 985 steps a transient (tt 1.30 CPU
minutes a point) but read the zero 2 ps off at ff. A point where the zeros fall outside the first
pair of offsets runs a third deck (ss w2: 2.51 minutes).
