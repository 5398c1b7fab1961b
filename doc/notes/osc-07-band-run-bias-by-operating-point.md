# osc: the band run holds the bias cell by its operating point

Case: osc cost 158 CPU minutes in the last CI (doc/ci-time.md), 18.4-22.7 a run against a budget of
6; its band run alone 10.0-10.8 CPU minutes warm and 14.8-15.4 at -40 C. The band run's deck held
154 devices, 64 of them the bias cell's, and waited 24-50 ns for the bias's filtered NBV start
(bias-12, osc-06). What was changed in `benches/ring.py` and `benches/osc.py`, the runs, and what
was found on the way.

## What changed

- `ring.bias_taps`: one operating point of eight bias cells, one at each tap (EN and PRE high, as in
  calibration), each driving a vco_v2i from VPRE and NBV as the bias drives the ring in the run.
  Returns VPRE at each tap and NBV; fails where VPRE does not rise with the tap, lies off the ladder's
  taps by more than TAP_TOLERANCE, or NBV is not one level at every tap (a missing print fails in
  spicerun).
- `ring.deck(..., sources=...)`: the bias cell out of the deck; VCTRL from a bench source stepping
  (tanh, 30 ps) through each point's tap VPRE behind 100 ohm onto C2's 1 pF x kc (as the lpf gives
  VCTRL in calibration), NBV from a source at its level behind 10 ohm onto CF's 10 pF x kc (the
  bias's filter capacitor). The ring, the doubler and the output buffer into the spine stay on
  transistors; fout is still read at the spine and the doubler still checked to give two output
  edges a ring cycle at every point.
- The schedule without the bias: the first point after START_SOURCES (5 ns, the ring's own start),
  a tap change settles TAP_SETTLE_SOURCES (1 ns) more than a band change either way (was 4.5 ns, the
  bias's VPRE buffer), steps STEPS (3 ps, 2 ps on a stall) at 0 C and above and STEPS_COLD (2 ps,
  1.5 ps) below.
- `ring.read(..., volts=...)`: each VCTRL must also lie within SOURCE_TOLERANCE (1 mV) of the bias's
  VPRE at its tap, besides the checks kept (held within 2 mV over the window, within 0.1 VDD of the
  tap). `osc.check_start` (band 0, tap 0 measured again at the run's end, 0.05 %) and `osc.rising`
  are kept.
- `osc.bands` runs the deck without the bias (`bias=False`); the drift run keeps the bias cell on
  transistors (known.md: the drift read 3.3 % with an ideal unit current, 7-14 % with the bias).

## Found on the way

| what | found |
|---|---|
| the bias's operating point at -40 C | blocks.bias_op (eight operating points, source stepping first) took 155 s at tt -40 C and 191 s at ss -40 C: source stepping and the transient operating point failed at every tap and gmin stepping then found each point in about 20 s. One operating point of the eight cells in one deck, in ngspice's default order, took 5.3 s (tt -40 C), 10.5 s (ss -40 C), 5.4 s (ff -40 C), 3-8 s warm, and gave the same VPRE to 1 uV. The same deck by source stepping first took 205 s at ss -40 C. A .nodeset from the 125 C point did not help (NaN at the first Newton step) |
| the lpf between VPRE and the v2i | blocks.bias_op holds it; the osc bench's cells do not (`unknown subckt` in the first `signoff sim` runs). Without it VPRE agreed to 5 nV at tt 125 C, ss -40 C and ss 125 C: bias_taps drives the v2i from VPRE, as the bias did in the old band run |
| the ring's own start | band 0, tap 0: periods within 0.005 % of the settled one from 3.4 ns (ff -40 C) and 3.8 ns (tt 125 C) on, VCTRL at its tap to 0.2 uV from 3 ns; START_SOURCES is 5 ns (the check at the run's end guards it) |
| 4 ps | the deck without the bias stalled at 4 ps at tt 125 C ("timestep too small", node vctrl) at 212 ns of 231, and the rerun at 3 ps cost the run again: kept at 3 ps |
| 3 ps at -40 C | stalled at ff -40 C (scratch run; where in the run and the CPU the stalled attempt cost were not kept, its log being overwritten by the 2 ps rerun): cold runs stay at 2 ps. tt -40 C at 3 ps was not tried |
| the kick of a band change | with the bias in the run, the change from band 15 to 16 (every bit toggles) moved VCTRL by 0.15 mV through the bias's VPRE buffer, and the ring's periods in band 16's window still moved (631.6, 630.5, 627.3 ps, tt 125 C); behind the source VCTRL moved 2 uV and the periods were 630.7, 630.5, 630.5 ps. That point's ring frequency differs by +0.089 % between the two decks, the largest of the 96 |
| band 16, tap 0's output | its output periods alternate (315.0 / 315.5 ps: the doubler's two edges a ring cycle are not evenly spaced), so a window holding an odd number of them reads f_out off by up to +-0.08 %: -0.13 % from twice the ring in this deck, +0.06 % in the old one; the figure's scatter, not the ring's |

## Runs (`signoff sim ... osc`, schematic)

The machine was shared: other benches' runs (the loop's settling and transistor runs, the model
bench's) went on beside these, load average 4.5-8 on 8 cores, so CPU minutes read high by up to the
1.8 times of ci-time.md; the points do not depend on the load. The band run's schedule is now the
same at every corner of the table: 230.9 ns (was 260.4-286.4 ns: 174.9 ns of windows in both, the
first point's wait 8.1 ns where it was 27.1-53.1 ns, and 3 ns of tap settling where it was 13.5 ns).
Commits: tt 125 C and ss 125 C on c7746dd, ff -40 C on b5ddbb8, ss -40 C and the doubled wires on
df2b46c, tt -40 C and ff 125 C on f11b339 (the machine quieter then, load average 1-4); the warm deck
is the same in all of them, the cold step (2 ps) is b5ddbb8's.

| run | band run points (step) | band run CPU | divider runs | drift run | cpu_min | last CI's cpu_min |
|---|---|---|---|---|---|---|
| tt 125 C | 77,590 (3 ps) | 6.13 | 2.72 | 5.31 | 14.16 | 18.4 |
| ss 125 C | 77,590 (3 ps) | 5.90 | 3.21 | 5.83 | 14.94 | 19.6 |
| ff -40 C | 116,008 (2 ps) | 9.25 | 2.15 | 4.38 | 15.78 | 21.7 |
| ss -40 C | 116,008 (2 ps) | 7.72 | 2.77 | 4.69 | 15.18 | 22.7 |
| tt -40 C | 116,008 (2 ps) | 7.80 | 2.35 | 3.67 | 13.82 | 21.4 |
| ff 125 C | 77,590 (3 ps) | 5.95 | 1.82 | 5.52 | 13.29 | 19.1 |
| tt 25 C, doubled wires | 77,590 (3 ps) | 6.10 | - | - | 6.10 | 10.1 |
| ff -40 C, doubled wires | 116,008 (2 ps) | 9.25 | - | - | 9.25 | 15.2 |

The old deck (the bias cell in the run) on the same cells and code (ba11d7c), run beside these as
the reference for every band: tt 125 C 90,801 points at 2 ps (3 ps stalled at the start of the
run) in 11.2 CPU minutes; ss 125 C 96,135 points at 3 ps, 9.2; ff -40 C 130,778 points at 2 ps, 14.3.
Against it the deck without the bias takes 15-19 % fewer points and 18-28 % less of ngspice's
analysis time a point (its log's "Transient analysis time"; ss 125 C: 4.7 ms against 5.8; ff -40 C:
4.8 against 6.6), 34-35 % less in all. The reference reproduces
osc-06's ss 125 C run on fe956b2 to the last digit (1.47772, 7.07387, 303.899, 1.08707, 11.1186).

Figures, with osc-06's runs' (the committed code's runs in its table) and the old deck's beside them
in brackets:

| run | fout_min_ghz | fout_max_ghz | overlap_min_pct | kvco_min_per_v | search_margin_pct | div_err | gain_count_err | drift_margin_pct |
|---|---|---|---|---|---|---|---|---|
| tt 125 C | 2.07527 (2.07489; 2.07493) | 9.30591 (9.30607; 9.30498) | 542.567 (542.252; 542.871) | 1.34102 (1.34166; 1.3419) | 17.992 (17.9822; 17.9984) | 0 (0) | 1 (1) | 13.518 (13.522) |
| ss 125 C | 1.47795 (1.47772; 1.47772) | 7.07438 (7.07387; 7.07387) | 303.926 (303.899; 303.899) | 1.08851 (1.08707; 1.08707) | 11.1056 (11.1186; 11.1186) | 0 (0) | 1 (1) | 5.87002 (5.87002) |
| ff -40 C | 2.86448 (2.86436; 2.86428) | 14.243 (14.2409; 14.2394) | 1313.12 (1310.28; 1311.29) | 2.17797 (2.17783; 2.17892) | 45.8822 (45.8883; 45.9685) | 0 (0) | 0 (0) | 13.9625 (13.9459) |
| ss -40 C | 1.44901 (1.44888) | 8.01898 (8.01905) | 424.532 (424.427) | 1.53047 (1.52997) | 24.3186 (24.3326) | 0 (0) | 0 (0) | 6.58046 (6.58046) |
| tt -40 C | 2.01446 (2.0143) | 10.8328 (10.8327) | 762.405 (762.291) | 1.90559 (1.90622) | 36.1788 (36.2607) | 0 (0) | 0 (0) | 9.63656 (9.61303 at a 30 ns start) |
| ff 125 C | 2.98781 (2.98735) | 11.9018 (11.9013) | 904.285 (904.536) | 1.50148 (1.501) | 23.4811 (23.5072) | 0 (0) | 0 (0) | 20.6175 (20.6181) |
| tt 25 C, doubled wires | 2.01329 (2.01318) | 9.41662 (9.41443) | 764.494 (762.897) | 1.62459 (1.62165) | 28.0313 (27.991) | - | - | - |
| ff -40 C, doubled wires | 2.8321 (2.83188) | 13.4294 (13.4295) | 1507.9 (1511.54) | 2.18377 (2.18454) | 47.1722 (47.2005) | - | - | - |

The first point measured again at the band run's end (check_start, 0.05 %): tt 125 C 1.03767 /
1.03761 GHz, ss 125 C 0.73898 / 0.73898, ff -40 C 1.43230 / 1.43225, ss -40 C 0.72451 / 0.72449, tt
25 C with doubled wires 1.00669 / 1.00663 GHz, ff -40 C with doubled wires 1.41607 / 1.41605 GHz, tt
-40 C 1.00722 / 1.00724, ff 125 C 1.49387 / 1.49390 GHz. The drift, divider and counter runs are unchanged: their
figures are osc-06's, and ss -40 C's drift margin is osc-06's to the last digit (tt -40 C's drift run
waits START_AT's 34 ns, where osc-06's run of it waited 30 ns).

Every band's ring frequency (96 points) against the old deck's: tt 125 C rms 0.020 %, worst +0.088 %
(band 16, tap 0: the kick above); ss 125 C rms 0.010 %, worst +0.025 % (band 31, tap 7); ff -40 C rms
0.015 %, worst +0.044 % (band 21, tap 7). The output's: rms 0.019 / 0.017 / 0.013 %, worst -0.100 /
+0.104 / +0.067 %, each at band 16, tap 0 (the doubler's alternate periods, above). The mean is
+0.006 to +0.008 % in all three: VCTRL in the old deck sat 54-63 uV under the bias's operating point
(the running ring on the bias's VPRE buffer), which at Kvco/f of 1.1-2.2 /V is +0.006 to +0.013 %.
Kvco/f moves most (ss 125 C +0.13 %): band 31's windows are 1.1 ns, three or four periods whose
lengths scatter by 0.1-0.2 ps in either deck (378.39, 378.53, 378.45 ps against 378.35, 378.45,
378.43 at tap 0), and f7 - f0 is a third of f, so the slope moves three times its frequencies
(osc-06). The figures' margins to their limits are unchanged in every case.

## The drift run from presets: tried, not kept

The drift run keeps the bias cell on transistors and its wait for NBV's start (ring.START_AT). Tried
at tt 125 C (the run at -40 C, scratch, code not committed): NBV, the start window's END and then also
NVD preset by .ic with uic to the bias's operating point at -40 C and the supply 5 % up (bias_taps at
that supply), the supply up from the start and EN at once (loop-09), a 10 ns wait. The ring's periods
after the start still fell from 900 to 599 ps with a time constant of about 3 ns (600.3 ps at 10-11 ns
against the settled 598.7) with NVD preset or not: the fast leg and the reference start from 0 V and
pull the preset NBV, which CF then re-settles. The first point read 0.17 % slow, the next two -0.03 and
+0.05 %; drift_margin_pct 13.5103 against 13.518; 37,412 points for 48,410 (4.0 CPU minutes for 5.3).
To hold the 0.02 % that START_AT was set to, the wait would be about 20 ns (tt), so the cut is
10-25 ns of the drift run's 150-290 ns at tt and ss and none at ff: not kept. Presetting every node of
the bias from its operating point (not only the slow ones) is what might shorten it; not tried.

## Not done

- ss 125 C with doubled wires was not run with the new band run; its band run has ss 125 C's
  schedule and step (about 6 CPU minutes). With the eight runs above (102.5), the nine come to about
  108 CPU minutes, where the last CI's took 158 (at this round's load, lighter in the last two runs).
- 3 ps at tt -40 C and ss -40 C was not tried (ff -40 C stalled at 3 ps, so the cold runs stay at 2 ps).
- A shorter SETTLE after a band change (48 ns of the 231): behind the source, the first period that
  began 0.43 ns after the change from band 15 to 16 was within 0.03 % of the window's; not tried
  across the corners, so SETTLE stays 0.5 ns.
- The budget of 6 CPU minutes a run is not met: the band run is 174.9 ns of windows that the rule
  (two periods of the slowest ring at any corner, known.md) fixes, and 48 ns of band settles, at 3 ps
  (2 ps cold): 77,590 points warm, 116,008 cold. The divider runs (2.2-3.2) and the drift run
  (4.4-5.8) are as they were.
