# osc: the drift run holds the bias by its operating point; cold runs step at 2.5 ps

Case: osc cost 108.1 of the sign-off's 185.0 CPU minutes in the last CI (doc/ci-time.md: 13.9-15.4 a
plain run, 5.8-8.6 with doubled wires), and the sign-off must make room for about 45 CPU minutes of new
benches. The aim was osc <= 75 for its nine runs with every row as before. What was tried, one lever at
a time (tt 125 C first, then ss and the cold corners), what was kept and what not.

## What changed (benches/ring.py, benches/osc.py)

- The drift run (`osc.drift`) holds the bias cell by its operating point, as the band run does since
  osc-07: `ring.bias_taps` at the other temperature and at each supply (1.05 and 0.95 of the corner's),
  VCTRL from a bench source at each tap's VPRE there, NBV at its level; where the supply steps, both
  step with it (the supply's tanh, centred SUPPLY_DELAY in). The bias's temperature and supply
  behaviour is in that operating point (its reference, ladder and NBV at that temperature and supply);
  known.md's 3.3 % against 7-14 % was an ideal unit current against the bias, not against the bias's
  operating point. The run no longer waits for NBV's filtered start (24-50 ns, START_AT), 4.5 ns after
  each tap change and 12 ns after the supply step: 10 ns (DRIFT_START), 1 ns (TAP_SETTLE_SOURCES) and
  1.5 ns (SUPPLY_SETTLE_SOURCES). The check that the first point after the supply step reads the same
  at the run's end (RESETTLE, 0.3 %) is kept.
- `ring.bias_taps(..., scale)`: at a supply other than the corner's, a DC sweep of the supply in five
  steps from the corner's operating point (found as before), the select pins following the supply; it
  fails where the sweep does not end at the scaled supply. The plain operating point at ss, 125 C's
  other end (-40 C) with the supply 5 % up failed (gmin stepping, source stepping and the transient
  operating point: "Transient op failed, timestep too small"); the sweep found it (12.8 s on a loaded machine; each operating point or sweep of bias_taps takes 3-6 CPU seconds), and at
  5 % down the sweep and the plain operating point agreed to 1 uV.
- Runs without the bias below 0 C (the band runs of the -40 C corners, the drift runs of the 125 C
  corners) step at 2.5 ps, then 2 ps and 1.5 ps on a stall (`ring.STEPS_SOURCES_COLD`; was 2 ps, then
  1.5 ps).

## The drift run by the bias's operating point, against the drift run with the bias on transistors

Scratch runs of `osc.drift` alone (the worktree's benches, the picks from the stored osc-07 runs' band
tables, which reproduce every pick and, read again with main's code, every drift margin of osc-07 to
the last digit); the reference is osc-07's drift run at each corner (the CI's decks, commit cdd6431).
8 cores at load 8-12 (other members' runs beside these), so CPU minutes read high by up to 1.8 times;
points do not depend on the load. "Start" is the first point's wait; every other point as committed.

| corner (drift run at) | with the bias (osc-07): points, CPU, margin | by operating point: start, step, points, CPU, margin | per point (21): worst, rms |
|---|---|---|---|
| tt 125 C (-40 C) | 48,410, 5.31, 13.5180 | 5 ns, 2 ps: 24,389, 1.97, 13.5143 | -0.051 %, 0.022 % |
| tt 125 C (-40 C) | | 10 ns, 2.5 ps: 21,537, 1.97, 13.5245 | +0.033 %, 0.014 % |
| ss 125 C (-40 C) | 54,972, 5.83, 5.8700 | 5 ns, 2 ps: 21,952, 1.60, 5.8611 | -0.110 %, 0.033 % |
| ff 125 C (-40 C) | 50,956, 5.52, 20.6175 | 5 ns, 2 ps: 30,934, 2.42, 20.5834 | -0.067 %, 0.024 % |
| tt -40 C (125 C) | 32,798, 3.67, 9.6366 | 5 ns, 3 ps: 16,111, 1.01, 9.6142; 10 ns: 17,778, 1.37, 9.6160 | +0.060 %, 0.025 %; +0.048 %, 0.021 % |
| ss -40 C (125 C) | 36,691, 4.69, 6.5805 | 5 ns, 3 ps: 14,671, 1.26, 6.5485; 10 ns: 16,338, 1.35, 6.5679 | +0.078 %, 0.030 %; +0.048 %, 0.020 % |
| ff -40 C (125 C) | 34,126, 4.38, 13.9625 | 5 ns, 3 ps: 20,386, 1.89, 13.9438 | +0.046 %, 0.019 % |

Where a point differed by more than the band run's 0.09 % or a first point moved, the cause was found
before keeping it:

- ss 125 C, -0.110 %: the first point after the supply step (band 25, tap 7, supply 5 % down). The run
  with the bias read 2.39350 GHz there and 2.39050 GHz at its end (0.125 %, inside RESETTLE's 0.3 %),
  and its next four points -0.067, -0.043, -0.033 and -0.029 % against this run: the bias had not
  re-settled 12 ns after the supply step. This run read 2.39087 GHz after the step and at its end
  (0.000 %), 0.016 % over the other run's end.
- ss -40 C, +0.078 % (first point, band 25, tap 0, supply 5 % up, at 125 C): the ring's own start. A
  20 ns hold of that point (scratch) read periods -0.054 % of their 16-20 ns value at 5-6 ns, -0.039 %
  at 6-7, -0.023 % at 8-9 and -0.011 % at 9-10 ns, within 0.01 % after (a 3 ns time constant); at tt
  125 C (band 19) within 0.02 % from 4 ns. The first window of a drift run (a fast band at tap 0, 1.3 ns)
  began at 5 ns: DRIFT_START is 10 ns, and the first point then differs by +0.042 %. The run with the
  bias had its own residue there (periods still falling 556.86 -> 556.64 ps over its window at 50 ns).
  The band run's start (band 0, tap 0, a 3.1 ns window from 5 ns) is checked by check_start at every
  corner and is unchanged.
- The rest: this run's VCTRL sits 0.07-0.14 mV above the other's (the bias's VPRE without the running
  ring's v2i on its buffer, as osc-07 found in the band run: 54-63 uV), which at Kvco/f of 1.1-2.2 /V is
  +0.01 to +0.03 %: the points' mean is +0.005 to +0.015 %, and each margin, set by a V_lo case, falls
  by 0.004-0.034 (tt 125 C at 2.5 ps: +0.007).

After the supply step, the ring's periods were within 0.03 % of their settled value from 1.3-1.4 ns
after the step's centre (tt and ss at -40 C, ss and ff at 125 C); the window begins 1.4 ns after it
(SETTLE + SUPPLY_SETTLE_SOURCES - SUPPLY_DELAY).

## The cold step

Scratch band runs (`osc.bands` alone, worktree code, the bias by its operating point), against osc-07's
runs at 2 ps (the CI's decks; per band from their 4-decimal prints).

| corner | largest step | result | points (2 ps: 116,008) | rows against osc-07's | every band |
|---|---|---|---|---|---|
| tt -40 C | 3 ps | stalled at 207.9 ns of 230.9 (band 20, tap 7, 1.1 ns into the point, inside its window; node vctrl) | - | - | - |
| ss -40 C | 3 ps | ran, 5.62 CPU minutes | 77,590 | fout_max -0.052 %, Kvco/f -0.29 %, overlap -0.40 % | mean -0.010 %, worst -0.099 % (band 31, tap 7) |
| ff -40 C | 3 ps | stalled at 2.75 ns (osc-08) | - | - | - |
| tt -40 C | 2.5 ps | ran, 6.49 CPU minutes | 92,931 | fout_min -0.003 %, fout_max -0.041 %, overlap +0.19 %, Kvco/f -0.087 %, search +0.044 % | mean -0.011 %, worst -0.102 % (band 16, tap 0: the doubler's alternate periods, osc-07) |
| ss -40 C | 2.5 ps | ran, 5.70 CPU minutes | 92,931 | fout_min -0.003 %, fout_max -0.030 %, overlap +0.070 %, Kvco/f -0.092 %, search -0.040 % | mean -0.005 %, worst -0.041 % (band 31, tap 7) |
| ff -40 C | 2.5 ps | stalled at 10.9 ns (band 1, tap 0, inside its window): 4,390 points lost, then 2 ps | - | - | - |
| ff -40 C, doubled wires | 2.5 ps | ran, 6.38 CPU minutes | 92,931 | fout_min +0.003 %, fout_max -0.091 %, overlap +0.45 %, Kvco/f -0.054 %, search -0.076 % | mean -0.016 %, worst -0.080 % (band 30, tap 7) |
| tt 125 C's drift run, at -40 C | 2.5 ps | ran (above) | 21,537 | drift margin 13.5245 | |

3 ps stalls in a running ring, at any time of the run (tt -40 C at 208 ns, ff -40 C at 2.75 ns), so a
2 ps start and 3 ps after the ring has started would not hold at tt -40 C; it was not run (ngspice
cannot change its largest step inside one transient, and breakpoints cut the step to a tenth of
their spacing, osc-02). 2.5 ps reads every band 0.005-0.016 % lower on average than 2 ps (trap's
error grows about as the square of the step, osc-05; warm runs take 3 ps), at most 0.10 %; fout_max
moves most at ff -40 C with doubled wires (-0.091 %, a 13.4 GHz output at 30 steps a ring cycle).
Kept at 2.5 ps with 2 ps after a stall: ff -40 C's band run pays its 10.9 ns stall (about 0.35 CPU
minutes) and runs at 2 ps as before.

## Tried or looked at, not changed

- The divider and counter runs (div_slow, div_fast, gcnt_fast; 1.8-3.2 CPU minutes a run, div_slow most
  of it). Their windows are what the divider's restart takes: each ratio's RSTB (1 ns), 9.0-9.7 CK
  cycles to the first DIV edge after it (osc-06), one judged period and about one cycle to spare; the
  start is 2 ns (the supply and the clock up). A step above 3 ps stalled at tt, ff -40 C and ff 125 C
  (osc-06) and a stall reruns the whole run. No cut there was worth a run of its own: a 0.5 ns RSTB
  would save 2-3 % of div_slow (not run).
- A settle after a band change sized to the ring's period: osc-08 found 0.3 ns short at all-bit flips
  and at ss's slow bands, and sized to the period it saves about 10 ns of the band run's 231: not run.
- Cold 3 ps where it ran (ss -40 C only): a table of steps by corner would hold only as long as the
  decks stall where they did, and Kvco/f moved 0.29 % there: not kept.

## Runs of the committed code (`signoff sim ... osc`)

Commit 60d920b (the benches as committed; the later commits change documents only), `signoff sim
signoff/kilnpll.toml osc --corner C --at temp=T -j 1`, one ngspice at a time in each, three of these
at a time. The plain runs and ff -40 C's doubled-wire run shared the 8 cores with other members' runs
(load average 7-11); ss 125 C's and tt 25 C's doubled-wire runs ran on a nearly quiet machine (load 1-5),
where the same deck costs 15-20 % less (tt 25 C's band run, the same deck as the CI's: 4.76 against the
CI's 6.0). The doubled-wire points at tt 125 C, tt -40 C, ss -40 C and ff 125 C, which `--at temp`
adds and which are no sign-off points, were ended unfinished. CPU minutes are the bench's own; the CI's
are doc/ci-time.md's (commit 9483755), the parts and points osc-07's runs of the same decks.

| run | CI cpu_min | cpu_min | band run: CPU, points | divider and counter | drift run: CPU, points (osc-07's) |
|---|---|---|---|---|---|
| tt 125 C | 13.9 | 9.15 | 5.06, 77,590 (the CI's deck) | 2.22 | 1.87, 21,537 at 2.5 ps, at -40 C (5.31, 48,410) |
| ss 125 C | 14.7 | 11.09 | 5.67, 77,590 (the CI's deck) | 3.48 | 1.94, 19,585 at 2.5 ps (5.83, 54,972) |
| ff 125 C | 14.2 | 10.53 | 6.19, 77,590 (the CI's deck) | 1.86 | 2.48, 33,434 at 2 ps: 2.5 ps stalled at 7.95 ns (5.52, 50,956) |
| tt -40 C | 14.7 | 10.02 | 6.69, 92,931 at 2.5 ps (116,008) | 2.17 | 1.16, 17,778 at 3 ps, at 125 C (3.67, 32,798) |
| ss -40 C | 15.4 | 9.50 | 5.48, 92,931 at 2.5 ps | 2.65 | 1.37, 16,338 (4.69, 36,691) |
| ff -40 C | 14.9 | 10.69 | 7.28, 116,008 at 2 ps: 2.5 ps stalled at 10.9 ns (the CI's deck) | 1.83 | 1.58, 22,055 (4.38, 34,126) |
| tt 25 C, doubled wires | 6.0 | 4.76 | 77,590 (the CI's deck), quiet machine | - | - |
| ss 125 C, doubled wires | 5.8 | 5.10 | 77,590 (the CI's deck), quiet machine | - | - |
| ff -40 C, doubled wires | 8.6 | 7.53 | 92,931 at 2.5 ps (116,008) | - | - |
| nine runs | 108.1 | 78.4 | | | |

The divider and counter runs are the CI's decks (50,822 / 66,875 / 38,904 / 50,772 / 66,599 / 38,932
points, as osc-07's runs to 4 points). With the two quiet runs at the load of the others (about +1.9),
the nine come to about 80 CPU minutes; the aim of 75 is not met.

Figures (rows: range_low <= 4, range_high >= 6, band_overlap >= 25, divider_follows = 0,
search_margin >= 0, gain_count <= 1, drift_margin >= 0, and the _w2 rows), the CI's (osc-07's table,
the same decks) in brackets; "=" where the run is the CI's deck and every digit agrees:

| run | fout_min_ghz | fout_max_ghz | overlap_min_pct | kvco_min_per_v | search_margin_pct | div_err | gain_count_err | drift_margin_pct |
|---|---|---|---|---|---|---|---|---|
| tt 125 C | 2.07527 (=) | 9.30591 (=) | 542.567 (=) | 1.34102 (=) | 17.992 (=) | 0 (0) | 1 (1) | 13.5245 (13.518) |
| ss 125 C | 1.47795 (=) | 7.07438 (=) | 303.926 (=) | 1.08851 (=) | 11.1056 (=) | 0 (0) | 1 (1) | 5.89702 (5.87002) |
| ff 125 C | 2.98781 (=) | 11.9018 (=) | 904.285 (=) | 1.50148 (=) | 23.4811 (=) | 0 (0) | 0 (0) | 20.5848 (20.6175) |
| tt -40 C | 2.01441 (2.01446) | 10.8283 (10.8328) | 763.825 (762.405) | 1.90393 (1.90559) | 36.1948 (36.1788) | 0 (0) | 0 (0) | 9.61599 (9.63656) |
| ss -40 C | 1.44897 (1.44901) | 8.01654 (8.01898) | 424.831 (424.532) | 1.52907 (1.53047) | 24.3088 (24.3186) | 0 (0) | 0 (0) | 6.5679 (6.58046) |
| ff -40 C | 2.86448 (=) | 14.243 (=) | 1313.12 (=) | 2.17797 (=) | 45.8822 (=) | 0 (0) | 0 (0) | 13.9449 (13.9625) |
| tt 25 C, doubled wires | 2.01329 (=) | 9.41662 (=) | 764.494 (=) | 1.62459 (=) | 28.0313 (=) | - | - | - |
| ss 125 C, doubled wires | 1.46476 | 6.63063 | 363.003 | 1.0886 | 12.174 | - | - | - |
| ff -40 C, doubled wires | 2.83219 (2.8321) | 13.4171 (13.4294) | 1514.64 (1507.9) | 2.18258 (2.18377) | 47.1362 (47.1722) | - | - | - |

ss 125 C with doubled wires is the CI's deck (3 ps, the bias by its operating point) but osc-07 did
not run it, and the CI's figures of it are not kept here; the older deck with the bias in the run
read 1.46453, 6.63089, 363.019, 1.08848, 12.1863 (osc-06). check_start (band 0, tap 0 first and last)
held in every run: tt 125 C 1.03767 / 1.03761 GHz, ss 125 C 0.73898 / 0.73898, ff 125 C 1.49387 /
1.49390, tt -40 C 1.00724 / 1.00722, ss -40 C 0.72450 / 0.72449, ff -40 C 1.43230 / 1.43225; with
doubled wires tt 25 C 1.00669 / 1.00663, ss 125 C 0.73237 / 0.73237, ff -40 C 1.41614 / 1.41602.
Every margin to its limit is as before.

The drift runs' points against osc-07's (read again from their tables): tt 125 C worst +0.033 %
(rms 0.014 %), ss 125 C -0.117 % (0.041 %; the first point after the supply step, where the run with
the bias had not re-settled, above), ff 125 C -0.055 % (0.022 %), tt -40 C +0.048 % (0.021 %), ss -40 C
+0.048 % (0.020 %), ff -40 C +0.042 % (0.018 %). The margins move by -0.033 to +0.027: the V_lo
case that sets each moves with VCTRL's 0.1 mV (above) and, at -40 C, with the 2.5 ps step (lower
frequencies, a higher margin at ss 125 C).

## Not done

- osc <= 75 for the nine runs: 78.4 measured, about 80 at one load (above). Of the 78.4 the band runs
  take 53.8 (77,590 points warm, 92,931 cold, 116,008 at ff -40 C whose 2.5 ps run stalls), sized by
  the window rule (two periods of the slowest ring at any corner) and the largest step that runs;
  the divider and counter runs 14.2 (their decks unchanged); the drift runs 10.4.
- The cause of the stalls (3 ps cold, 2.5 ps at ff -40 C's band run and ff 125 C's drift run at
  -40 C) is not found. Two options at ff -40 C, 2.5 ps (scratch): itl4 = 20 stalled at the same
  instant (10.8956 ns, 1,414 iterations at the last point); cshunt = 1e-19 (98 capacitors, every
  netlist node) stalled at 9.10 ns.
- The band rows of ff -40 C keep their 2 ps figures (its 2.5 ps run stalls); at 2.5 ps ff -40 C
  with doubled wires reads fout_max 0.091 % under its 2 ps figure.
- signoff/pending and doc/ci-time.md are not edited here.
