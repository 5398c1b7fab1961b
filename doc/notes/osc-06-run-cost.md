# osc: the run's CPU cut by sized windows and a split counter run; ss's start was short

Case: osc runs 9 times in the sign-off at 21-27 CPU minutes (10-20 at the doubled-wire points), against
a plan budget of 6 (osc-03). The step stays where osc-02 and osc-05 put it (3 ps, 2 ps below 0 C), so
the cost follows the simulated time. What was changed in `benches/ring.py` and `benches/osc.py`, what
each did, and what was found on the way.

## Levers

| lever | what | found |
|---|---|---|
| windows | each point measured for PERIODS (2) periods of the slowest ring its process can run at that band and tap (`ring.SLOWEST_AT`: tt, ss, ff; taps 0, 3, 7; 1/f linear in band, the least of the CI runs at -40 C, 125 C and doubled wires, times MARGIN 0.9, and SUPPLY_SLOWING 2.5 per unit the supply is down), never less than MEASURE 1.1 ns; a corner with other kr, kc or wires over doubled falls back to SLOWEST (every corner) | the band run's simulated time falls from 300-312 ns to 198-228 ns at tt and ff; at ss, with its longer start, to 286 ns. read() still fails a window with fewer than two ring edges |
| start | the wait for NBV's filtered start by corner (`ring.START_AT`), and the band run's first point measured again at its end (`osc.check_start`: within 0.05 %) | see "ss's start" below: tt 32/34 ns, ss 50 ns, ff 24/25 ns at -40/125 C (were 42 cold, 30 warm) |
| shortest window | 0.8 ns first | Kvco/f at tt 125 C moved up to 0.19 % from the CI run's (a window's frequency is good to about 0.19 ps over its length: one period's edges scatter by 0.1-0.19 ps at 2-3 ps steps, bands 16-31, tap 7); 1.1 ns keeps every point as good as the old shortest (band 31, 1.11 ns) |
| settling | SETTLE 0.5 ns after a band change, cut? | no: in the CI runs the first period that starts 0.5 ns after a band change still differs from the window's frequency by up to 0.07-0.12 % (tt 125 C, ff -40 C, ss -40 C; no trend with the bits that toggle); kept |
| drift order | the tap and the supply change as few times as the points allow | the run already changes the tap 0 to 7, the supply, 7 to 0 and 0 to 7 for the re-settle check; any order that keeps that check needs three tap changes. Measuring only V_lo at +5 % and V_hi at -5 % would halve the run, but f does not always rise with the supply (ff 125 C's drift run: band 5 at tap 0 read 1.5867 GHz at +5 % and 1.5971 at -5 %; tt 125 C's least case is V_lo at -5 %): not done |
| divider step | 50 steps a CK cycle, within 3 ps..DIV_STEP_MAX, at 0 C and above | tried, taken back: div_slow at 6 ps ran at ss 125 C (0.74 GHz; the 3 ps run's DIV edges to 0.01 cycle, 25,175 points for 50,274) but stalled at tt 125 C (1.04 GHz, at 67 ns of 108: 36 s lost) and at ff -40 C (1.43 GHz); at 4.5 ps it ran at tt 125 C (24,118 points for 36,144, edges as at 3 ps to 0.001 cycle) and stalled at ff 125 C (1.49 GHz). div_fast and the counter ran at 4.3 ps (tt) and 5.65 ps (ss), saving some 20 s. Each stall reruns the whole run at 3 ps, so the divider runs stay at 3 ps (DIV_STEPS) |
| counter run | the gain counter (166 devices) out of div_fast, into a run of its own (`gcnt_fast`, 14 ns) with the divider replaced by its clock input's load (13 fins, 0.75 fF x kc); its gated counts meet CK at the phases they met after the five ratios | div_fast 7,000-12,300 points at 3-5 ms, not 11,400-16,400 at 9-10.5 ms; the counter run 2,600-4,800 points. With the counts begun at a plain 2 ns, ss 125 C read 14 for 14 (CI: 15 for 14); at the same phase, 15 for 14 again |
| output | 4 saved vectors, written once | not a cost: the band run's 10 MB table is read in about a second |
| divider length | the 11 CK cycles allowed before the first DIV edge, and one judged period | the first DIV edge comes 9.0-9.7 CK cycles after a ratio's start (RSTB included, ss 125 C), so those 11 cycles leave about one to spare; kept |

## ss's start was short (a measurement fault, mended)

At ss 125 C the ring was still speeding up when the band run's first window (30-33.3 ns) was measured:
its periods before the window were 0.95 %, 0.40 % and 0.17 % long of the settled one, falling with a
4 ns time constant (NBV's filter through the bypass, R x C at kr x kc = 1.44). The CI run's band 0 at
tap 0 read 0.95 % slow (band 1 0.4 %, band 2 0.2 %): fout_min_ghz 1.4626 where the settled ring gives
1.4777 (1.4477 / 1.4645 with doubled wires). ss -40 C's drift run (at 125 C, 30 ns) had the same fault: its
first five points (taps 0, supply +5 %, bands 25-31) read 1.07, 0.61, 0.37, 0.27 and 0.20 % slow against
the run with a 50 ns start (every other point within 0.02 %), so its drift_margin_pct read 6.95 where it
is 6.58 (N = 10, V_lo at +5 %: 2.2960 GHz, settled 2.3045). ss -40 C's own band run was within 0.03 %
at 42 ns. Fix: START_AT, from the CI runs'
periods (the time from which every period is within 0.02 % of the settled one, about 10 % added; at
ss extrapolated to 0.01 %). The check at the end of the band run (first and last reading of band 0,
tap 0) read 0.73886 / 0.73898 GHz at ss 125 C (0.73227 / 0.73239 with doubled wires), 1.03750 /
1.03752 at tt 125 C, 1.43221 / 1.43213 at ff -40 C (1.41597 / 1.41599 with doubled wires).

## Runs (`signoff sim ... osc`, schematic; 8-10 other ngspice runs shared the 8 cores)

CPU minutes are the bench's `cpu_min`; with the machine loaded as it was, a point cost 9-10 ms against
the CI run's 6-7.5 (the CI run had 8 sign-off runs and up to four more beside it), so the points, which
do not depend on the load, are given too. `est.` is the points times the CI run's ms a point.

| run | code | bands points (CI) | div_slow / div_fast / gcnt_fast points | drift points (CI) | cpu_min (CI) | est. at the CI run's ms a point |
|---|---|---|---|---|---|---|
| ss 125 C | 9647ef8 (0.8 ns floor; divider at 3 ps) | 95,159 (100,609) | 49,769 / 12,295 / 4,754 (CI: 50,274 / 16,375 with the counter) | 53,664 (52,635) | 23.1 (21.8) | 20.4 |
| ss 125 C, doubled wires | 9647ef8 | 95,159 (100,609) | - | - | 12.2 (10.0) | 9.5 |
| ff -40 C | 9647ef8 (divider cold: 6 ps stalled, 3 ps) | 90,459 (156,505) | 26,837 / 7,314 / 4,754 (CI: 26,838 / 11,393) | 27,469 (38,574) | 18.5 (27.0) | 17.2 |
| tt 125 C | c57c7b1 (0.8 ns floor; divider to 6 ps: div_slow stalled, 3 ps) | 73,720 (100,609) | 36,134 / 6,942 / 3,348 (CI: 36,144 / 14,004) | 44,538 (56,621) | 18.4 (21.4) | 15.8 |
| ff -40 C, doubled wires | bd44c30 (0.8 ns floor) | 90,459 (156,505) | - | - | 11.4 (20.0) | 11.8 |
| ss -40 C | a52ee24 (as committed; its divider runs are cold, at 3 ps) | 143,778 (156,505) | 50,713 / 11,129 / 4,758 (CI: 50,731 / 15,209) | 36,691 (31,138) | 23.8 (25.1) | 23.6 |
| ff 125 C | a52ee24 (div_slow stalled at 4.5 ps, rerun at 3 ps; since taken back) | 66,721 (100,609) | 25,829 / 7,402 / 4,291 (CI: 25,829 / 12,359) | 42,308 (64,243) | 16.6 (22.7) | 15.3 |
| tt -40 C | a71fa77 (as committed) | 113,451 (156,505) | 37,154 / 8,860 / 4,759 (CI: 37,149 / 12,940) | 31,352 (33,583) | 16.7 (25.1) | 19.3 |
| tt 25 C, doubled wires | a71fa77 | 76,491 (100,609) | - | - | 6.5 (11.0) | 8.3 |
| ss 125 C | fe956b2 (as committed; the machine nearly quiet, 5.5 ms a band point) | 96,135 (100,609) | 49,769 / 12,295 / 4,819 (CI: 50,274 / 16,375) | 54,972 (52,635) | 15.0 (21.8) | 20.6 |

Figures against the CI runs (commit e8a8e3b, the same cells):

| run | fout_min_ghz | fout_max_ghz | overlap_min_pct | kvco_min_per_v | search_margin_pct | div_err | gain_count_err | drift_margin_pct |
|---|---|---|---|---|---|---|---|---|
| ss 125 C | 1.47772 (1.46257: start, above) | 7.07385 (7.07384) | 304.113 (303.89) | 1.08715 (1.08717) | 11.1088 (11.1114) | 0 (0) | 0 (1: phase, above) | 5.89422 (5.86253) |
| ss 125 C, fe956b2 | 1.47772 (1.46257: start) | 7.07387 (7.07384) | 303.899 (303.89) | 1.08707 (1.08717) | 11.1186 (11.1114) | 0 (0) | 1 (1) | 5.87002 (5.86253) |
| ss 125 C, doubled wires | 1.46453 (1.44774: start) | 6.63089 (6.63045) | 363.019 (362.678) | 1.08848 (1.08857) | 12.1863 (12.1711) | - | - | - |
| ff -40 C | 2.86436 (2.86429) | 14.2409 (14.2389) | 1310.28 (1311.03) | 2.17783 (2.17881) | 45.8883 (45.8889) | 0 (0) | 0 (0) | 13.9459 (13.963) |
| tt 125 C | 2.07489 (2.07434) | 9.30607 (9.30464) | 542.252 (542.946) | 1.34166 (1.33994) | 17.9822 (18.0073) | 0 (0) | 1 (1) | 13.522 (13.5154) |
| ss -40 C | 1.44888 (1.44831) | 8.01905 (8.01905) | 424.427 (424.309) | 1.52997 (1.5299) | 24.3326 (24.3236) | 0 (0) | 0 (0) | 6.58046 (6.95084: start, above) |
| ff 125 C | 2.98735 (2.98744) | 11.9013 (11.902) | 904.536 (912.697) | 1.501 (1.50129) | 23.5072 (23.4601) | 0 (0) | 0 (0) | 20.6181 (20.5834) |
| tt -40 C | 2.0143 (2.01438) | 10.8327 (10.8326) | 762.291 (762.387) | 1.90622 (1.90616) | 36.2607 (36.203) | 0 (0) | 0 (0) | 9.61303 (9.66076: start, below) |
| tt 25 C, doubled wires | 2.01318 (2.01289) | 9.41443 (9.41479) | 762.897 (761.857) | 1.62165 (1.62487) | 27.991 (28.0136) | - | - | - |
| ff -40 C, doubled wires | 2.83188 (2.83189) | 13.4295 (13.4285) | 1511.54 (1510.11) | 2.18454 (2.18373) | 47.2005 (47.142) | - | - | - |

Every band's ring frequency against the CI run's (96 points): ff -40 C within 0.076 % (rms 0.020 %), with
doubled wires within 0.046 % (rms 0.018 %), tt 125 C within 0.069 % (rms 0.023 %), ss 125 C within 0.06 % (rms 0.05 %) but for bands 0-3 at tap 0
(+1.07, +0.41, +0.23, +0.06 %: the CI run's short start). Kvco/f amplifies its frequencies' scatter
three times (f7 - f0 is a third of f): hence the 1.1 ns floor. overlap_min_pct divides by the step
between two bands' tap-3 frequencies, 2-5 % of f, so it moves 20-50 times its frequencies: at ff 125 C
its 904.5 against 912.7 comes from band 31's tap-3 output frequency, 9.0239 GHz against 9.0205
(+0.038 %, a window of the same 1.1 ns in both runs: the scatter of one run's edges against the other's
time grid). ss -40 C: every band within 0.067 % (rms 0.012 %); ff 125 C within 0.046 % (rms 0.012 %); tt -40 C
within 0.070 % (rms 0.013 %); tt 25 C with doubled wires within 0.059 % (rms 0.020 %; its Kvco/f, -0.2 %,
is band 31's tap 7 at -0.059 %, in a window as long as the CI run's). tt -40 C's drift margin, 9.613
against 9.661, is its first point at 125 C (band 19, tap 0, supply +5 %): 1.7885 GHz against 1.7877
(+0.045 %), the ring at tt 125 C still 0.02-0.05 % slow 30 ns after EN; START_AT waits 34 ns there.

## The committed code at every point (estimate)

The schedule gives each run's points exactly (`ring.windows`); at the CI run's ms a point (divider
runs as measured above), CPU minutes a run, with the CI run's in brackets: tt -40 C 19.2 (25.3), tt
125 C 16.5 (21.6), ss -40 C 23.5 (25.3), ss 125 C 20.5 (22.0), ff -40 C 18.3 (27.5), ff 125 C 15.3
(22.9); doubled wires tt 8.3 (11.0), ss 9.5 (10.0), ff 12.9 (20.4): 144 for the nine runs, against
186. Band-run points: 75,908-143,186 (CI 100,609-156,505); drift runs 28,391-54,836 (31,138-64,243).
ss gains least: its start (50 ns, was 30-42) is longer, and its ring the slowest.

## Not met

osc <= 12 CPU minutes at every point is not met: by the estimate above, 15-19 at tt and ff, 20.5 and
23.5 at ss; only the doubled-wire points (band run only) come to 8-13. 6 is met nowhere. What stands in
the way, at ss 125 C: NBV's filtered start (bias-12), 50 ns at ss in each of the two
ring runs (the band run and the drift run), a quarter of the simulated time; the ring itself, whose
windows are two periods of a 0.72-2.5 GHz ring (170 ns of the band run's 283); the drift run's 2 ps
step at -40 C (3 ps stalled three times of three, osc-03); and 96 band changes that each need 0.5 ns.
At tt and ff the band run's 96 windows and changes (113,000 points at 2 ps
cold) and the drift run (28,000-46,000 points) remain. A shorter NBV start (a bias change: a faster
bypass into the filter capacitor), a ring deck that steps at 6-10 ps (osc-05), and a cold run that
steps at 3 ps are what would reach 12.

Changed after these runs: the windows are now two periods of the slowest ring that the point's band
and tap reach at ANY corner (the least of the table's three lines at that tap, ss's, times MARGIN),
not only at the corner's own process (known.md: a window holds two periods of the slowest ring the
point can reach at any corner). tt and ff so keep ss's windows, about 1.4 and 1.9 times their own
at tap 0; the per-tap sizing, the start per corner, the counter's own run and the first point
measured again are kept. The CPU of the sign-off's runs with it is in doc/ci-time.md.
